TOKAR regulation loop gain, opened at the joint base of q1 and q3
.include tokar_cells.spice
.param iload=0 code=16

* tokar with the joint base of q1 and q3 split from ib1
.subckt tokar_open vdd vss vreg trim0 trim1 trim2 trim3 trim4 cmp_clk cmp_out vref_test code_valid cell_ok base ib1
XPTAT vdd vss ilim ip ib1 ib2 ibod tokar_ptat
XCORE vdd vreg vss ilim ip ib1 base ib2 trim0 trim1 trim2 trim3 trim4 iok tokar_core
XBOD vdd vss vreg ibod iok code_valid cell_ok tokar_bod
XCMP vreg vss vreg vref_test cmp_clk cmp_out tokar_comparator
CWl ilim vss 40f
CWp ip vss 40f
CW1 ib1 vss 40f
CW2 ib2 vss 40f
CWb ibod vss 40f
CWk iok vss 40f
.ends

vsup vdd0 0 {vdd}
rsup vdd0 vdd 20
vclk clk 0 0
vils ilset 0 {iload/9.5}
vcode codev 0 {code}

XDUT vdd 0 vreg t0 t1 t2 t3 t4 clk cmpout vref cv cellok base ib1 tokar_open
rcv vreg cv 1k
cok cellok 0 5f
.include load_stage.spice
.include trim_pins.spice

* loop opening for the double injection (voltage, then current)
vinj base ib1 dc 0 ac 1
iinj 0 ib1 dc 0 ac 0
.option reltol=1e-4

.control
ac dec 20 100 100meg
let tv = -v(ib1)/v(base)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 100 100meg
let iab = -i(vinj)
let ti = (1 - iab)/iab
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(t)
let ph = 180*cph(t)/pi
* crossover is the last fall through 0 dB
meas ac fc_hz when mag=0 fall=last
meas ac phc find ph at=fc_hz
let pm = 180 + phc
let pm_deg = pm - 360*floor((pm + 180)/360)
let dc_gain_db = mag[0]
print pm_deg dc_gain_db
.endc
.end
