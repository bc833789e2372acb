TOKAR load regulation, 0 to 100 uA
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

* supply ramp, then the load rises from 0 to 100 uA once the output has settled
vsup vdd0 0 pwl(0 0.05 10u {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 pwl(0 0 100u 0 140u 10.5u)
.option reltol=1e-4 method=gear
.tran 500n 200u uic
.save v(vreg) i(vld)

.control
run
meas tran v_noload avg v(vreg) from=90u to=100u
meas tran v_fullload avg v(vreg) from=190u to=200u
meas tran i_fullload avg i(vld) from=190u to=200u
let delta_mv = 1000*abs(v_fullload - v_noload)
let iload_ua = 1e6*i_fullload
print delta_mv iload_ua
.endc
.end
