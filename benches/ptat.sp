tokar_ptat block bench
.include ../cells/tokar_ptat.spice

.param tramp=10u
.csparam tsettle={tramp+80u}
.csparam tend={tramp+100u}

* supply through the cell resistance
vsupply supply 0 pwl(0 10m {tramp} {vdd})
rsupply supply vddsense 20
vddmeter vddsense vdd 0

* ports held at the voltages of their loads
vholdip holdip 0 0.65
vholdilim holdilim 0 0.4
vholdib1 holdib1 0 0.7
bholdib2 holdib2 0 v=max(v(vdd)-0.75, 0)
vip holdip ip 0
vilim holdilim ilim 0
vib1 holdib1 ib1 0
vib2 holdib2 ib2 0

xptat vdd 0 ilim ip ib1 ib2 tokar_ptat

.control
option method=gear reltol=1e-4

* start-up from the supply ramp
save vdd i(vip) i(vilim) i(vib1) i(vib2) i(vddmeter)
tran 100n $&tend
meas tran ip_avg avg i(vip) from=$&tsettle to=$&tend
meas tran ilim_avg avg i(vilim) from=$&tsettle to=$&tend
meas tran ib1_avg avg i(vib1) from=$&tsettle to=$&tend
meas tran ib2_avg avg i(vib2) from=$&tsettle to=$&tend
meas tran supply_avg avg i(vddmeter) from=$&tsettle to=$&tend
let i_ip_ua = ip_avg*1e6
let i_ilim_ua = ilim_avg*1e6
let i_ib1_ua = ib1_avg*1e6
let i_ib2_ua = ib2_avg*1e6
let iq_ua = supply_avg*1e6
print i_ip_ua i_ilim_ua i_ib1_ua i_ib2_ua iq_ua

* line sensitivity
* reset first, because a dc sweep that follows the transient without it
* returns a non-physical solution
reset
dc vsupply 1.2 1.45 0.25
let ip_line_pct_per_v = 100*(i(vip)[1]-i(vip)[0])/i(vip)[0]/0.25
let ilim_line_pct_per_v = 100*(i(vilim)[1]-i(vilim)[0])/i(vilim)[0]/0.25
let ib1_line_pct_per_v = 100*(i(vib1)[1]-i(vib1)[0])/i(vib1)[0]/0.25
let ib2_line_pct_per_v = 100*(i(vib2)[1]-i(vib2)[0])/i(vib2)[0]/0.25
print ip_line_pct_per_v ilim_line_pct_per_v ib1_line_pct_per_v ib2_line_pct_per_v
.endc
.end
