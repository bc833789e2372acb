TOKAR trim sweep, codes 0 to 31
.include tokar_cells.spice
.include hookup.spice
.param iload=50u code=0

vsup vdd0 0 {vdd}
rsup vdd0 vdd 20
vclk clk 0 0
.option reltol=1e-4

.control
dc vcode 0 31 1
let vr = v(vreg)
let n = length(vr)
let step = vr[1,n-1] - vr[0,n-2]
let span_mv = 1000*(vr[n-1] - vr[0])
let step_min_mv = 1000*vecmin(step)
let step_max_mv = 1000*vecmax(step)
let vreg_code0_v = vr[0]
let vreg_code31_v = vr[n-1]
print span_mv step_min_mv step_max_mv vreg_code0_v vreg_code31_v
.endc
.end
