* vreg is held at the worst trimmed values of the drift bench (2.78 mV from 0.900 V in
* the clean-clone run of 3857efb), rounded out to 0.897 V and 0.903 V, through the
* regulator's 5 ohm of output resistance; the flag runs at each in turn
vvreg vreg0 0 0.897
rvreg vreg0 vreg 5

.include bod_circuit.spice

.option method=gear reltol=1e-4 klu
.save v(vdd) v(cellok) i(vflag) v(xbod.above)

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
  * then the filter: the supply 25 mV above the falling threshold dips 50 mV for 4.2 us
  * between the midpoints of its 0.2 us edges, settles below it (the flag falls), and 25 mV
  * below the rising threshold jumps 50 mV for 4.2 us; each turns the comparator round for
  * 4 us or a little more, which must not reach cell_ok
  let p1 = t6 + 30u
  let p2 = p1 + 0.2u
  let p3 = p2 + 4u
  let p4 = p3 + 0.2u
  let p5 = p4 + 30u
  let p6 = p5 + 0.2u
  let p7 = p6 + 40u
  let p8 = p7 + 10u
  let p9 = p8 + 30u
  let p10 = p9 + 0.2u
  let p11 = p10 + 4u
  let p12 = p11 + 0.2u
  let p13 = p12 + 30u
  compose start values $&start $&t1 1.45 $&t2 $&fhi $&t3 $&flo $&t4 $&rlo $&t5 $&rhi $&t6 1.45
  compose start values $&start $&p1 $&fhi $&p2 $&flo $&p3 $&flo $&p4 $&fhi $&p5 $&fhi $&p6 $&flo
  compose start values $&start $&p7 $&flo $&p8 $&rlo $&p9 $&rlo $&p10 $&rhi $&p11 $&rhi $&p12 $&rlo $&p13 $&rlo
  alter @vsupply[pwl] = start
  * steps of at most 2 us, 0.1 mV of the slow ramp; at 10 us a run stopped where the flag rose
  tran 100n $&p13 0 2u uic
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
    * how far cell_ok moves toward its other state through each pulse, and how long the
    * comparator stays turned (its output above against half of vdd)
    let held = (time gt p1)*(time lt p5)*($vr - v(cellok))
    let filter_v = vecmax(held)
    print filter_v
    let held = (time gt p9)*(time lt p13)*v(cellok)
    let filter_v = vecmax(held)
    print filter_v
    let half = $&fhi/2
    meas tran turn_a when v(xbod.above)=$&half fall=1 from=$&p1 to=$&p5
    meas tran back_a when v(xbod.above)=$&half rise=1 from=$&p1 to=$&p5
    let half = $&rlo/2
    meas tran turn_b when v(xbod.above)=$&half rise=1 from=$&p9 to=$&p13
    meas tran back_b when v(xbod.above)=$&half fall=1 from=$&p9 to=$&p13
    let comparator_us = 1e6*(back_a - turn_a)
    print comparator_us
    let comparator_us = 1e6*(back_b - turn_b)
    print comparator_us
  end
end
.endc
