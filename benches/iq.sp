TOKAR quiescent current at no load, comparator idle
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

* supply ramp, then the current is averaged once the bias has settled
vsup vdd0 0 pwl(0 0.05 10u {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}
.option reltol=1e-4 method=gear
.save i(vsup)

.control
tran 500n 150u uic
meas tran isup avg i(vsup) from=100u to=150u
let iq_ua = -1e6*isup
print iq_ua
.endc
.end
