* vreg is held at the worst trimmed values of the drift bench (2.78 mV from 0.900 V in
* the clean-clone run of 3857efb), rounded out to 0.897 V and 0.903 V, through the
* regulator's 5 ohm of output resistance; the flag runs at each in turn
vvreg vreg0 0 0.897
rvreg vreg0 vreg 5

.include bod_circuit.spice

.option method=gear reltol=1e-4 klu
.save v(vdd) v(cellok) i(vflag)

.control
* 0.05 mV/us, so that the filter's 13 us at slow reads a threshold 0.65 mV late
let slope = 0.05e-3/1e-6
let names = 0
foreach vr 0.897 0.903
  * nominal thresholds of the 11 and 30 unit divider, and a window 25 mV either side
  let fall0 = $vr*41/30
  let rise0 = $vr*38.5/27.5
  let slow = 50e-3/slope
  let t1 = 100u
  let t2 = t1 + 10u
  let t3 = t2 + slow
  let t4 = t3 + 10u
  let t5 = t4 + slow
  let t6 = t5 + 10u
  let fhi = fall0 + 25e-3
  let flo = fall0 - 25e-3
  let rlo = rise0 - 25e-3
  let rhi = rise0 + 25e-3
  alter vvreg dc = $vr
  * a breakpoint every microsecond while the bias cell starts, which holds its steps near
  * 1 us there; at 4 and 10 us steps its npn13G2 units turned to nan at 16 us
  compose start values 0 10m 10u 1.45
  let k = 11
  repeat 30
    let moment = k*1u
    compose start values $&start $&moment 1.45
    let k = k + 1
  end
  compose start values $&start $&t1 1.45 $&t2 $&fhi $&t3 $&flo $&t4 $&rlo $&t5 $&rhi $&t6 1.45
  alter @vsupply[pwl] = start
  * steps of at most 2 us, 0.1 mV of the slow ramp; at 10 us a run stopped where the flag rose
  tran 100n $&t6 0 2u uic
  meas tran ok_before find v(cellok) at=$&t1
  meas tran flag_current avg i(vflag) from=80u to=$&t1
  meas tran fall_v find v(vdd) when v(cellok)=0.45 fall=1 from=$&t2 to=$&t3
  meas tran rise_v find v(vdd) when v(cellok)=0.45 rise=1 from=$&t4 to=$&t5
  if ok_before lt 0.45
    echo "the flag is not set at 1.45 V before the threshold ramps"
  else
    let hysteresis_mv = 1000*(rise_v - fall_v)
    let current_ua = 1e6*flag_current
    print fall_v rise_v hysteresis_mv current_ua
  end
end
.endc
