* tester reference, held half a step above 0.900 V
vtst vtst0 0 0.9017
rtst vtst0 vref 50
ctst vref 0 1.5p

* the regulator before the load: mismatch is drawn in the order of the instances, and
* the drift bench's holds must draw the same sample as its trim run, which has this order
XDUT vdd 0 vreg t0 t1 t2 t3 t4 clk cmpout vref tokar

* preamplifier input stage, through an ammeter
* each bench sets the reference as v(ilset); the stage draws 9.5 times it
vld vreg vload 0
* the reference current fades below 50 mV so that it cannot hold vreg negative
* a 1 nA floor keeps the stage out of an exact zero-current state, in which the slow
* corner's transient crawled (30 us took four minutes); at no load it draws some 10 nA
bil vload ref i=(v(ilset)+1n)*(1-exp(-max(v(vload),0)/0.05))
vcm cm 0 0.6
XLOAD vload 0 ref cm preamp_load

* trim pins at vreg level, set by the code on node codev (each bench drives it)
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
* bit k of the code on node codev, continuous while codev moves between codes, so that
* Newton meets no step (a floor() step stopped the sweep's transient at a code change)
.func trimbit(y, k) {max(0, min(1, k*(0.25 - min(abs(y - floor(y) - 0.75), 1 - abs(y - floor(y) - 0.75))) + 0.5))}
bt0 t0s 0 v=0.9*trimbit((v(codev)+0.5)/2, 100)
bt1 t1s 0 v=0.9*trimbit((v(codev)+0.5)/4, 200)
bt2 t2s 0 v=0.9*trimbit((v(codev)+0.5)/8, 400)
bt3 t3s 0 v=0.9*trimbit((v(codev)+0.5)/16, 800)
bt4 t4s 0 v=0.9*trimbit((v(codev)+0.5)/32, 1600)

