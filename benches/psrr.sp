TOKAR supply rejection, DC to 10 kHz
.include tokar_cells.spice
.include hookup.spice
.param iload=100u code=16

vsup vdd0 0 dc {vdd} ac 1
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}
.option reltol=1e-4

.control
ac dec 20 1 10k
let rej = -db(v(vreg)/v(vdd0))
let min_db = vecmin(rej)
let dc_db = rej[0]
print min_db dc_db
.endc
.end
