* trim pins at vreg level, set by the code on node codev
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
* bit k of codev, continuous between codes so that Newton meets no step
.func trimbit(y, k) {max(0, min(1, k*(0.25 - min(abs(y - floor(y) - 0.75), 1 - abs(y - floor(y) - 0.75))) + 0.5))}
bt0 t0s 0 v=0.9*trimbit((v(codev)+0.5)/2, 100)
bt1 t1s 0 v=0.9*trimbit((v(codev)+0.5)/4, 200)
bt2 t2s 0 v=0.9*trimbit((v(codev)+0.5)/8, 400)
bt3 t3s 0 v=0.9*trimbit((v(codev)+0.5)/16, 800)
bt4 t4s 0 v=0.9*trimbit((v(codev)+0.5)/32, 1600)
