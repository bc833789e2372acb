TOKAR whole circuit: start-up, self-trim, load steps
.include tokar_cells.spice
.include trim_run.spice
.param iload=50u
.save v(vreg) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)

.control
* default trtol beside xspice bridges
set xtrtol=7
tran 250n 270u uic
meas tran v_trim avg v(vreg) from=150u to=158u
meas tran v_noload avg v(vreg) from=200u to=208u
meas tran v_fullload avg v(vreg) from=260u to=268u
meas tran done_v find v(done) at=158u
meas tran vmax max v(vreg)
let code = (v(t0) gt 0.45) + 2*(v(t1) gt 0.45) + 4*(v(t2) gt 0.45) + 8*(v(t3) gt 0.45) + 16*(v(t4) gt 0.45)
meas tran code_final find code at=158u
let e1 = abs(v_trim - 0.9)
let e2 = abs(v_noload - 0.9)
let e3 = abs(v_fullload - 0.9)
let worst = e1
if e2 gt worst
  let worst = e2
end
if e3 gt worst
  let worst = e3
end
let lv_max_v = vmax
* an unfinished search gives no figure
if done_v gt 0.45
  let error_mv = 1000*worst
  print error_mv code_final lv_max_v
else
  echo "trim search did not finish"
end
.endc
.end
