.include hookup.spice
.param iload=0 code=16

* the settling run powers up at the corner's supply and sets the flag at 1.30 V; the regulator
* settles within 36 us of the 10 us ramp at every corner
vsup vdd0 0 pwl(0 0.05 10u {vdd} 60u {vdd} 70u 1.3)
rsup vdd0 vdd 20
* strobes as the trim logic gives them, 1 us long every 17 us through its 1 kohm of drive
vclk clks 0 pulse(0 0 0 1n 1n 1u 17u)
rck clks clk 1k
vcode codev 0 {code}
vils ilset 0 pwl(0 0 1 0)
.option reltol=1e-4 method=gear klu
.save v(vreg) v(vdd) v(cellok)

.control
tran 200n 110u uic
wrnodev settled.ic
.endc

* from the settled state, the first run finds both thresholds on slow ramps with the
* comparator idle; the second holds the supply 5 mV inside each and steps the load while
* the comparator strobes
.control
* 0.05 mV/us, so that the filter's 13 us at slow reads a threshold 0.7 mV late
alter @vsup[pwl] = [ 0 1.3 5u 1.3 10u 1.25 710u 1.215 715u 1.245 1415u 1.28 ]
tran 200n 1415u 0 2u
meas tran ok_set find v(cellok) at=5u
meas tran fall_v find v(vdd) when v(cellok)=0.45 fall=1 from=10u to=710u
meas tran rise_v find v(vdd) when v(cellok)=0.45 rise=1 from=715u to=1415u
if ok_set lt 0.45
  echo "the flag is not set at 1.30 V"
else
  let above = fall_v + 5m
  let below = rise_v - 5m
  let h1 = 10u
  let h2 = h1 + 150u
  let h3 = h2 + 10u
  let h4 = h3 + 30u
  let h5 = h4 + 10u
  let h6 = h5 + 150u
  alter @vsup[pwl] = [ 0 1.3 $&h1 $&above $&h2 $&above $&h3 1.15 $&h4 1.15 $&h5 $&below $&h6 $&below ]

  * 0 to 100 uA and back every 20 us in 100 ns, from 30 us into each hold
  let s1 = h1 + 30u
  let s2 = h5 + 30u
  alter @vclk[pulse] = [ 0 0.9 $&h1 1n 1n 1u 17u ]
  let e = s1
  compose edges values 0 0 $&s1 0
  repeat 3
    let e1 = e + 100n
    let e2 = e + 20u
    let e3 = e2 + 100n
    let e = e2 + 20u
    compose edges values $&edges $&e1 10.5u $&e2 10.5u $&e3 0 $&e 0
  end
  let e = s2
  compose edges values $&edges $&s2 0
  repeat 3
    let e1 = e + 100n
    let e2 = e + 20u
    let e3 = e2 + 100n
    let e = e2 + 20u
    compose edges values $&edges $&e1 10.5u $&e2 10.5u $&e3 0 $&e 0
  end
  alter @vils[pwl] = edges
  tran 200n $&h6

  * the times again, in the new run's plot
  let h1 = 10u
  let h2 = h1 + 150u
  let h5 = h2 + 50u
  let h6 = h5 + 150u
  let s1 = h1 + 30u
  let s2 = h5 + 30u

  * toggles of cell_ok inside each hold, once the supply has settled there
  let high = v(cellok) gt 0.45
  let n = length(high)
  let change = abs(high[1,n-1] - high[0,n-2])
  let t = time[1,n-1]
  let in_holds = ((t gt (h1 + 20u))*(t lt h2)) + ((t gt (h5 + 20u))*(t lt h6))
  let counted = change*in_holds
  let toggles = mean(counted)*length(counted)
  meas tran ok_above find v(cellok) at=$&s1
  meas tran ok_below find v(cellok) at=$&s2
  if ok_above lt 0.45
    echo "the flag is not set 5 mV above its falling threshold"
  else
    if ok_below gt 0.45
      echo "the flag is set 5 mV below its rising threshold"
    else
      let fall_v = tran1.fall_v
      let rise_v = tran1.rise_v
      print fall_v rise_v toggles
    end
  end
end
.endc
