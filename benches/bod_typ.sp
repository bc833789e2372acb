TOKAR brown-out flag thresholds of the nominal part at tt, the short check of its hysteresis
.include ../cells/tokar_ptat.spice
.include ../cells/tokar_bod.spice

* vreg at its 0.900 V target
* 50 ns: the slip stalled at 1 us
vvreg vreg0 0 0.9
rvreg vreg0 vreg 5

.include bod_circuit.spice

.option method=gear reltol=1e-4
.save v(vdd) v(cellok) i(vflag)

.control
let slope = 0.1e-3/1e-6
let names = 0
foreach vr 0.9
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
  alter @vsupply[pwl] = [ 0 10m 10u 1.45 $&t1 1.45 $&t2 $&fhi $&t3 $&flo $&t4 $&rlo $&t5 $&rhi $&t6 1.45 ]
  tran 50n $&t6 uic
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
.end
