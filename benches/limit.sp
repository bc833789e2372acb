TOKAR current limit, short circuit and overload release
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

* supply ramp, load ramp to 700 uA and release in 10 us, 1 ohm short from 420 us to 480 us,
* then 700 uA again, released over 100 us from 540 us and over 1 ms from 800 us
vsup vdd0 0 pwl(0 0.05 10u {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 pwl(0 0 100u 0 400u 70u 410u 0 490u 0 500u 70u 540u 70u 640u 0 700u 0 710u 70u 800u 70u 1800u 0)
vgs gshort 0 pwl(0 0 420u 0 421u 1 479u 1 480u 0)
vshm vreg shn 0
bsh shn 0 i=v(shn)*v(gshort)
.option reltol=1e-4 method=gear
.tran 100n 1850u uic
.save v(vreg) v(vdd) v(xdut.ip) v(xdut.xcore.xvbe_e1a) v(xdut.xcore.xvbe_e3) v(xdut.xcore.xvbe_nc2) v(xdut.xcore.sense)
.save v(xdut.xcore.xvrm_nc) v(xdut.xcore.xvrm_nbc) v(xdut.xcore.xvrm_nsu)
.save i(vld) i(vshm)

.control
run
meas tran v0 avg v(vreg) from=90u to=100u
let vknee = v0 - 0.05
meas tran tknee when v(vreg)=vknee fall=1 from=100u to=405u
meas tran iknee find i(vld) at=tknee
meas tran ishort avg i(vshm) from=460u to=480u
meas tran release_10us_v max v(vreg) from=400u to=420u
meas tran release_100us_v max v(vreg) from=540u to=700u
meas tran release_1ms_v max v(vreg) from=800u to=1850u
meas tran vmax max v(vreg)
let knee_ua = 1e6*iknee
let short_ua = 1e6*ishort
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
print knee_ua short_ua lv_max_v release_10us_v release_100us_v release_1ms_v
print vce_q1_v vce_q2_v vce_q3_v vce_qc_v vce_qs_v npn_vce_max_v
.endc
.end
