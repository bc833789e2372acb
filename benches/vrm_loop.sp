TOKAR Vbe/R source local loop gain, from current injections at nc and nbc
.include tokar_cells.spice
.include hookup.spice
.param iload=0 code=16

vsup vdd0 0 {vdd}
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}

* injections into two labelled nets of the loop, no dc current
iinjc 0 xdut.xcore.xvrm_nc dc 0 ac 1
iinjb 0 xdut.xcore.xvrm_nbc dc 0 ac 0
.option reltol=1e-4

.control
save v(xdut.xcore.xvrm_nc) v(xdut.xcore.xvrm_nbc)
ac dec 20 100 100meg
let forward = v(xdut.xcore.xvrm_nbc)/v(xdut.xcore.xvrm_nc)
alter iinjc ac = 0
alter iinjb ac = 1
ac dec 20 100 100meg
let back = v(xdut.xcore.xvrm_nc)/v(xdut.xcore.xvrm_nbc)

* each transfer is read with no injection at its own output node, so it is the gain of
* that part of the loop as loaded in the closed loop
* loop gain broken at the gate of mn, but for the feedthrough of device capacitances across the stages
let t = -ac1.forward*back
let mag = db(t)
let ph = 180*cph(t)/pi
meas ac fc_hz when mag=0 fall=last
meas ac phc find ph at=fc_hz
let pm = 180 + phc
let pm_deg = pm - 360*floor((pm + 180)/360)
let fc_khz = fc_hz/1000
let dc_gain_db = mag[0]
print pm_deg fc_khz dc_gain_db
.endc
.end
