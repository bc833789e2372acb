TOKAR regulation core alone, biased by ideal sinks in place of the ptat cell
.param tramp=10u

* supply through the cell resistance, ramped from a small value
vsupply supply 0 pwl(0 50m {tramp} {vdd})
rsupply supply vdd 20

* reference of the bias cell: vt ln 24 across an rp of the cell's size, near 3 uA at 27 C,
* so that the sinks follow temperature and the resistor corner as the cell's do
bref nref 0 v=(temper + 273.15)*8.617e-5*ln(24)
vref nref nrp 0
XRP nrp 0 0 rppd w=1u l=107u

* the cell's sinks in their ratios to the reference, each with the output resistance and
* wiring of its transistor; the tanh lets a sink collapse smoothly near 0 V, as a
* transistor leaving saturation does
bilim ilim 0 i=3.53*i(vref)*tanh(v(ilim)/0.05)
rilim ilim 0 20meg
cilim ilim 0 40f
bip ip 0 i=2*i(vref)*tanh(v(ip)/0.05)
rip ip 0 20meg
cip ip 0 40f
bib1 ib1 0 i=0.133*i(vref)*tanh(v(ib1)/0.05)
rib1 ib1 0 50meg
cib1 ib1 0 40f
bib2 ib2 0 i=0.367*i(vref)*tanh(v(ib2)/0.05)
rib2 ib2 0 50meg
cib2 ib2 0 40f

* output load, 50 uA at 0.9 V
cload vreg 0 100p
rload vreg 0 18k

* code 16 at vreg level
rt4 vreg trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* brown-out flag's sink
iiok iok 0 50n

* the shunt base joins the follower output, as in tokar
xcore vdd vreg 0 ilim ip ib1 ib1 ib2 trim0 trim1 trim2 trim3 trim4 iok tokar_core
.option method=gear reltol=1e-4

.control
tran 250n 80u
meas tran vreg_v avg v(vreg) from=70u to=80u
meas tran vreg_early avg v(vreg) from=55u to=65u
meas tran tap_v avg v(xcore.xvrm.tap) from=70u to=80u
let ip_ua = 2e6*i(vref)[length(time) - 1]
print vreg_v vreg_early tap_v ip_ua
.endc
.end
