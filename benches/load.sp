TOKAR load regulation, 0 to 100 uA
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

vsup vdd0 0 {vdd}
rsup vdd0 vdd 20
vclk clk 0 0
.option reltol=1e-4

.control
dc vils 0 10u 0.5u
let vr = v(vreg)
let delta_mv = 1000*(vecmax(vr) - vecmin(vr))
let vreg_noload_v = vr[0]
let vreg_fullload_v = vr[length(vr)-1]
print delta_mv vreg_noload_v vreg_fullload_v
.endc
.end
