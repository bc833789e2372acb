TOKAR start-up from a supply ramp
.include tokar_cells.spice
.include hookup.spice
.param iload=100u code=16 tramp=10u

vsup vdd0 0 pwl(0 0.05 {tramp} {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}
.option reltol=1e-4 method=gear
.tran 50n {tramp+150u}
.save v(vreg) v(vdd) v(trn) v(xdut.xcore.xvbe.e1a) v(xdut.xcore.xvbe.nc2) v(xdut.xcore.sense) v(xdut.xcore.xvbe.e3) v(xdut.xcore.xvrm.nc)
.save @q.xdut.xcore.xvbe.xq1a.qnpn13g2[ic] @q.xdut.xcore.xvbe.xq2.qnpn13g2[ic] @q.xdut.xcore.xvbe.xq3.qnpn13g2[ic] @q.xdut.xcore.xvrm.xqc.qnpn13g2[ic]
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
let lv_max_v = vmax
* largest vce of a core npn that carries more than 1 uA
let vce1 = (v(vreg) - v(xdut.xcore.xvbe.e1a))*(@q.xdut.xcore.xvbe.xq1a.qnpn13g2[ic] gt 1e-6)
let vce2 = v(xdut.xcore.xvbe.nc2)*(@q.xdut.xcore.xvbe.xq2.qnpn13g2[ic] gt 1e-6)
let vce3 = (v(xdut.xcore.sense) - v(xdut.xcore.xvbe.e3))*(@q.xdut.xcore.xvbe.xq3.qnpn13g2[ic] gt 1e-6)
let vcec = v(xdut.xcore.xvrm.nc)*(@q.xdut.xcore.xvrm.xqc.qnpn13g2[ic] gt 1e-6)
let npn_vce_max_v = vecmax(vce1)
if vecmax(vce2) gt npn_vce_max_v
  let npn_vce_max_v = vecmax(vce2)
end
if vecmax(vce3) gt npn_vce_max_v
  let npn_vce_max_v = vecmax(vce3)
end
if vecmax(vcec) gt npn_vce_max_v
  let npn_vce_max_v = vecmax(vcec)
end
* a dead output settles at once and has no ripple, so it gives no figures
if abs(vfinal - 0.9) lt 0.06
  print settle_us ripple_mv lv_max_v npn_vce_max_v
else
  echo "dead output: final vreg outside 0.900 V +-60 mV"
  print vfinal
end
.endc
.end
