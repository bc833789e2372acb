TOKAR regulation loop gain, opened at the joint base of q1 and q3
.include tokar_cells.spice
.param iload=0 code=16

* tokar_core with the shunt base brought out to the pin base
.subckt tokar_core_open vdd vreg vss ilim ip ib1 base ib2 trim0 trim1 trim2 trim3 trim4
XVBE vdd vreg vss ip ib1 base sense tokar_vbe
XVRM vdd vreg vss ip ib2 trim0 trim1 trim2 trim3 trim4 tokar_vrm
XMIR vdd vreg vss sense ilim tokar_mirror
CWa ib1 vss 30f
CWs ilim vss 30f
CWn sense vss 20f
CWb ip vss 40f
.ends

* tokar with the open core
.subckt tokar_open vdd vss vreg trim0 trim1 trim2 trim3 trim4 cmp_clk cmp_out vref_test base ib1
XPTAT vdd vss ilim ip ib1 ib2 tokar_ptat
XCORE vdd vreg vss ilim ip ib1 base ib2 trim0 trim1 trim2 trim3 trim4 tokar_core_open
XCMP vreg vss vreg vref_test cmp_clk cmp_out tokar_comparator
CWl ilim vss 40f
CWp ip vss 40f
CW1 ib1 vss 40f
CW2 ib2 vss 40f
.ends

vsup vdd0 0 {vdd}
rsup vdd0 vdd 20
vclk clk 0 0

* tester reference, preamplifier load and trim pins
vtst vtst0 0 0.9017
rtst vtst0 vref 50
ctst vref 0 1.5p
vld vreg vload 0
* the reference current fades below 50 mV so that it cannot hold vreg negative
vils ilset 0 {iload/9.5}
* a 1 nA floor keeps the stage out of an exact zero-current state, in which the slow
* corner's transient crawled (30 us took four minutes); at no load it draws some 10 nA
bil vload ref i=(v(ilset)+1n)*(1-exp(-max(v(vload),0)/0.05))
vcm cm 0 0.6
XLOAD vload 0 ref cm preamp_load
vcode codev 0 {code}
* bit k of the code on node codev, continuous while codev moves between codes, so that
* Newton meets no step (a floor() step stopped the sweep's transient at a code change)
.func trimbit(y, k) {max(0, min(1, k*(0.25 - min(abs(y - floor(y) - 0.75), 1 - abs(y - floor(y) - 0.75))) + 0.5))}
bt0 t0 0 v=0.9*trimbit((v(codev)+0.5)/2, 100)
bt1 t1 0 v=0.9*trimbit((v(codev)+0.5)/4, 200)
bt2 t2 0 v=0.9*trimbit((v(codev)+0.5)/8, 400)
bt3 t3 0 v=0.9*trimbit((v(codev)+0.5)/16, 800)
bt4 t4 0 v=0.9*trimbit((v(codev)+0.5)/32, 1600)

XDUT vdd 0 vreg t0 t1 t2 t3 t4 clk cmpout vref base ib1 tokar_open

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
