TOKAR start-up from a supply ramp
.include tokar_cells.spice
.include hookup.spice
.param iload=100u code=16 tramp=10u

vsup vdd0 0 pwl(0 0.05 {tramp} {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}

* copy of r2 held at v(nbc) by a probe source, so that its current is the vbe/r source's
* ic at this corner and temperature; under mismatch it has its own draw, not that of r2
bcopy copy 0 v=v(xdut.xcore.xvrm_nbc)
vcopy copy copy_r2 0
XR2copy copy_r2 0 0 rppd w=1u l=1263.56u
* trapezoidal steps: under gear the start-up sense npn lost its thermal node to nan at ss
.option reltol=1e-4 method=trap
.tran 50n {tramp+150u} uic
.save v(vreg) v(vdd) v(trn) v(xdut.ip) v(xdut.xcore.xvbe_e1a) v(xdut.xcore.xvbe_e3) v(xdut.xcore.xvbe_nc2) v(xdut.xcore.sense)
.save v(xdut.xcore.xvrm_nc) v(xdut.xcore.xvrm_nbc) v(xdut.xcore.xvrm_nsu) i(vcopy)
* tramp as a node voltage, for the control block
vtr trn 0 {tramp}

.control
run
let tr = v(trn)[0]
let tend = tr + 150u
let tsettled = tr + 130u
meas tran vfinal avg v(vreg) from=$&tsettled to=$&tend
meas tran vpp pp v(vreg) from=$&tsettled to=$&tend
meas tran vmax max v(vreg)
let e = abs(v(vreg) - vfinal)/vfinal
let tlast = 0
meas tran tlast when e=0.01 cross=last
let settle_us = 1e6*(tlast - tr)
if settle_us lt 0
  let settle_us = 0
end
let ripple_mv = 1000*vpp
* the vbe/r source's own start-up: ic over the settled end
meas tran ic_avg avg i(vcopy) from=$&tsettled to=$&tend
let ic_ua = 1e6*ic_avg
let lv_max_v = vmax
* largest vce of each core npn while it conducts (10 nA and up): q1 and q3 by the drop
* on their 52 kohm emitter resistors, q2, qc and qs, which have none, by a vbe above 0.45 V
let vce_q1_v = vecmax((v(vreg) - v(xdut.xcore.xvbe_e1a))*(v(xdut.xcore.xvbe_e1a) gt 0.52m))
let vce_q3_v = vecmax((v(xdut.xcore.sense) - v(xdut.xcore.xvbe_e3))*(v(xdut.xcore.xvbe_e3) gt 0.52m))
let vce_q2_v = vecmax(v(xdut.xcore.xvbe_nc2)*(v(xdut.ip) gt 0.45))
let vce_qc_v = vecmax(v(xdut.xcore.xvrm_nc)*(v(xdut.xcore.xvrm_nbc) gt 0.45))
let vce_qs_v = vecmax(v(xdut.xcore.xvrm_nsu)*(v(xdut.xcore.xvrm_nbc) gt 0.45))
compose vce_all values $&vce_q1_v $&vce_q2_v $&vce_q3_v $&vce_qc_v $&vce_qs_v
let npn_vce_max_v = vecmax(vce_all)
* a dead output settles at once and has no ripple, so it gives no figures
if abs(vfinal - 0.9) lt 0.06
  print settle_us ripple_mv lv_max_v ic_ua
  print vce_q1_v vce_q2_v vce_q3_v vce_qc_v vce_qs_v npn_vce_max_v
else
  echo "dead output: final vreg outside 0.900 V +-60 mV"
  print vfinal
end
.endc
.end
