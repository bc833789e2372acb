TOKAR output noise, 100 Hz to 8 kHz
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

vsup vdd0 0 dc {vdd} ac 1
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}
* klu breaks .noise
.option reltol=1e-4 sparse

.control
noise v(vreg) vsup dec 20 100 8k
setplot noise2
let vn_uv = 1e6*onoise_total
print vn_uv
.endc
.end
