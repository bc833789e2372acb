TOKAR current limit and short circuit
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

* supply ramp; the load then rises to 700 uA, and at 420 us the output is shorted
vsup vdd0 0 pwl(0 0.05 10u {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 pwl(0 0 100u 0 400u 70u 410u 0)
* the short: 1 ohm to ground from 420 us
vgs gshort 0 pwl(0 0 420u 0 421u 1)
vshm vreg shn 0
bsh shn 0 i=v(shn)*v(gshort)
.option reltol=1e-4 method=gear
.tran 50n 480u
.save v(vreg) v(vdd) i(vld) i(vshm) v(xdut.xcore.xvbe.e1a) v(xdut.xcore.xvbe.nc2) v(xdut.xcore.sense) v(xdut.xcore.xvbe.e3) v(xdut.xcore.xvrm.nc)
.save @q.xdut.xcore.xvbe.xq1a.qnpn13g2[ic] @q.xdut.xcore.xvbe.xq2.qnpn13g2[ic] @q.xdut.xcore.xvbe.xq3.qnpn13g2[ic] @q.xdut.xcore.xvrm.xqc.qnpn13g2[ic]

.control
run
meas tran v0 avg v(vreg) from=90u to=100u
let vknee = v0 - 0.05
meas tran tknee when v(vreg)=vknee fall=1 from=100u to=405u
meas tran iknee find i(vld) at=tknee
meas tran ishort avg i(vshm) from=460u to=480u
meas tran vmax max v(vreg)
let knee_ua = 1e6*iknee
let short_ua = 1e6*ishort
let lv_max_v = vmax
* largest vce of a core npn that carries more than 1 uA, through the limit and the short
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
print knee_ua short_ua lv_max_v npn_vce_max_v
.endc
.end
