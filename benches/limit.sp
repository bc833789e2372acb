TOKAR current limit and short circuit
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

vsup vdd0 0 {vdd}
rsup vdd0 vdd 20
vclk clk 0 0
* output short, opened by a large resistance until the short is applied
vsh vreg shn 0
rsh shn 0 1e12
.option reltol=1e-4

.control
* load current drawn through the preamplifier stage
dc vils 0 70u 0.25u
let iout = i(vld)
let vr = v(vreg)
let vdrop = vr[0] - vr
let k = 0
let knee_ua = -1
while k < length(vr)
  if vdrop[k] ge 0.05
    let knee_ua = 1e6*iout[k]
    break
  end
  let k = k + 1
end
print knee_ua
alter vils dc = 0
alter rsh = 1
op
let short_ua = 1e6*i(vsh)
print short_ua
let vreg_short_mv = 1000*v(vreg)
print vreg_short_mv
.endc
.end
