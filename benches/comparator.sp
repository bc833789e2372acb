tokar_comparator offset, polarity and idle current
.include ../cells/tokar_comparator.spice

.param vlevel=0.9

* supply and regulator output model
* the regulator draws its output current from the supply
* full output from 80% of the supply ramp on, to keep the kink of min() off the operating point, where it stalls the timestep
Vsupply supply 0 pwl(0 0.05 5u {vdd})
Bregulator regulated 0 v={vlevel}*min(1, v(supply)/(0.8*{vdd}))
Fsupply supply 0 Vregulator 1
Vregulator regulated source 0
Rsource source vreg 20
Cload vreg 0 100p
Vsense vreg vreg_pin 0

* tester reference at vreg - (inp - inn)
* a coarse ramp of 1 mV steps finds the trip point, then a fine ramp of 0.125 mV steps is centred on it
Vcoarse coarse 0 pwl(0u -5m 18u -5m 98u 5m)
Vfine fine 0 pwl(0u -5m 11.5u -5m 11.6u 5m 19.5u 5m 19.6u -5m 27.5u -5m 27.6u -0.75m 34u -0.75m 130u 0.75m 138u 0.75m 234u -0.75m)
Vmask mask 0 pwl(0u 0 27.5u 0 27.6u 1)
Vpass pass 0 0
Vcentre centre 0 0
Btester tester regulated v=-((1 - v(pass)) * v(coarse) + v(pass) * (v(fine) + v(mask) * v(centre)))
Rtester tester inn 50
Ctester inn 0 1.5p

* strobe
* 8 us period instead of the 16 us of the trim logic, a 10 mV step across the input filters has settled to about 10 uV by the next strobe
Vclock clock_source 0 pulse(0 {vlevel} 10u 5n 5n 0.995u 8u 30)
Rclock clock_source clk 1k

Xcomparator vreg_pin 0 vreg inn clk out tokar_comparator
Cout out 0 5f

* chgtol below its default, because with it one strobe in a few stalled the timestep at 2.5e-19 s
.options method=gear reltol=1e-4 chgtol=1e-16

.control
save v(vreg) v(inn) v(clk) v(out) i(vsense) v(xcomparator.inp_filtered) v(xcomparator.inn_filtered) v(xcomparator.set) v(xcomparator.reset)

* coarse ramp of 11 strobes from -5 mV to +5 mV
* out holds each decision for one strobe period, so its mean over a ramp counts the strobes that returned 1
tran 5n 106.5u 0 0.2u
meas tran out_coarse avg v(out) from=18.3u to=106.3u
meas tran vreg_coarse avg v(vreg) from=18.3u to=106.3u
let ones_coarse = 11 * out_coarse / vreg_coarse
let centre_mv = -5 + 10.5 - ones_coarse
let centre_v = centre_mv * 1e-3
set centre = $&centre_mv
alter vpass dc = 1
alter vcentre dc = $&centre_v

* polarity, then fine ramps of 13 strobes around the coarse trip point, up and back down
tran 5n 249.9u 0 0.2u

* polarity at +5 mV and -5 mV
meas tran out_plus find v(out) at=22u
meas tran out_minus find v(out) at=30u
let polarity_errors = (out_plus lt 0.45) + (out_minus gt 0.45)

meas tran out_up avg v(out) from=34.3u to=138.3u
meas tran out_down avg v(out) from=138.3u to=242.3u
meas tran vreg_up avg v(vreg) from=34.3u to=138.3u
meas tran vreg_down avg v(vreg) from=138.3u to=242.3u
let ones_up = 13 * out_up / vreg_up
let ones_down = 13 * out_down / vreg_down
let centre_mv = $centre
let trip_up = centre_mv - 0.75 + 0.125 * (12.5 - ones_up)
let trip_down = centre_mv - 0.75 + 0.125 * (12.5 - ones_down)
let offset_mv = (trip_up + trip_down) / 2
let hysteresis_mv = trip_up - trip_down

* decision time at +5 mV
* taken at the latch buffers, one of which rises on every strobe, so that a stuck output cannot void the run
let latched = v(xcomparator.set) + v(xcomparator.reset)
meas tran decision trig v(clk) val=0.45 rise=1 td=17u targ latched val=0.45 rise=1 td=17u
let decision_ns = decision * 1e9

* kickback, and what is left of it across the gates before the next strobe
meas tran kick_vreg pp v(vreg) from=17.9u to=19.4u
meas tran kick_tester pp v(inn) from=17.9u to=19.4u
meas tran residue_p find v(xcomparator.inp_filtered) at=25.99u
meas tran residue_n find v(xcomparator.inn_filtered) at=25.99u
let residue = residue_p - residue_n
let kick_inp_mv = kick_vreg * 1e3
let kick_inn_mv = kick_tester * 1e3
let settling_error_uv = (residue + 5m) * 1e6

* supply charge and peak current of one strobe
meas tran strobe_charge integ i(vsense) from=17.9u to=25.9u
meas tran strobe_peak max i(vsense) from=17.9u to=19.4u
let charge_pc = strobe_charge * 1e12
let ipeak_ua = strobe_peak * 1e6

* idle current, clock low
meas tran idle avg i(vsense) from=245u to=249.8u
let iq_idle_na = idle * 1e9

echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "polarity_errors = $&polarity_errors"
echo "iq_idle_na = $&iq_idle_na"
echo "decision_ns = $&decision_ns"
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "settling_error_uv = $&settling_error_uv"
echo "charge_pc = $&charge_pc"
echo "ipeak_ua = $&ipeak_ua"
.endc
