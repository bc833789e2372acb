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
print knee_ua short_ua lv_max_v
.endc
.end
