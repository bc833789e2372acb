.include load_stage.spice
.include trim_pins.spice
.param code=16 tramp=10u
* code 16 is the centred code, within a step or two of the trimmed one at each corner

* tramp, code and the corner's supply as source values, for the control block
vtr trn 0 {tramp}
rtr trn 0 1meg
vcd cdn 0 {code}
rcd cdn 0 1meg
vvd vdn 0 {vdd}
rvd vdn 0 1meg

* code_valid from the fuse logic at vreg level; 0 V while the code is not loaded
vcvset cvset 0 0
bcv cvd 0 v=v(vreg)*v(cvset)
rcv cvd cv 1k
XDUT vdd 0 vreg t0 t1 t2 t3 t4 clk cmpout vref cv cellok tokar
cok cellok 0 5f

* the code_valid-low run's supply; the control blocks set the others. The supply
* moves between levels over 50 us, because a 10 us move from 1.2 V to 1.45 V at slow
* stopped on a nan in the thermal node of a Q1 unit
vsup vdd0 0 pwl(0 0 {tramp} {vdd} {tramp+100u} {vdd} {tramp+150u} 1.45 {tramp+250u} 1.45 {tramp+300u} 1.3)
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 0
vils ilset 0 pwl(0 0 1 0)
* trapezoidal steps of at most 200 ns: under gear, or at 1 us, the start-up sense npn
* lost its thermal node to nan
.option reltol=1e-4 method=trap klu
.save v(vreg) v(vdd) v(cellok)

* the two power-ups, each judged; the second settles at 1.30 V and 100 uA on the trimmed
* code, the state that the overload and the slow fall start from
.control
let tr = @vtr[dc]
let trimmed = @vcd[dc]
let supply = @vvd[dc]
let t1 = tr + 100u
let t2 = t1 + 50u
let t3 = t2 + 100u
let t4 = t3 + 50u

* reset code and code_valid low: ramp to the corner's supply, then 1.45 V and 1.30 V
let stop = t4 + 50u
tran 100n $&stop 0 200n uic
meas tran cvlow_v max v(cellok)

* trimmed code and code_valid high: the same ramp at no load, then 100 uA at 1.30 V
alter vcode dc = $&trimmed
alter vcvset dc = 1
let o1 = t4 + 40u
alter @vsup[pwl] = [ 0 0 $&tr $&supply $&t1 $&supply $&t2 1.45 $&t3 1.45 $&t4 1.3 ]
alter @vils[pwl] = [ 0 0 $&t3 0 $&t4 10.5u ]
tran 100n $&o1 0 200n uic

* the times again, in the new run's plot
let tr = @vtr[dc]
let t1 = tr + 100u
let t2 = t1 + 50u
let t3 = t2 + 100u
let t4 = t3 + 50u
let o1 = t4 + 40u
let ramp = v(cellok)*(v(vdd) lt 1.23)
let ramp_v = vecmax(ramp)
meas tran ok_set find v(cellok) at=$&t3
if ok_set lt 0.45
  echo "the flag never rose on the trimmed code at 1.45 V"
else
  * the code_valid-low run and the ramp, each judged
  let failsafe_v = tran1.cvlow_v
  print failsafe_v
  let failsafe_v = ramp_v
  print failsafe_v
  wrnodev settled.ic
end
.endc

* the lowest rising threshold that the flag's limits allow is 1.230 V (1.210 V and 20 mV),
* and the lowest falling one 1.210 V; the slow fall at 1 V/ms moves 20 mV in the 20 us
* that the flag may take, so its window ends at 1.19 V
* from the settled state: an overload at 1.30 V, and the slow fall from 1.45 V
.control
let trimmed = @vcd[dc]
alter vcode dc = $&trimmed
alter vcvset dc = 1
let o1 = 10u
let o2 = o1 + 10u
let o3 = o2 + 60u
let o4 = o3 + 10u
let f0 = o4 + 80u
let f1 = f0 + 50u
let f2 = f1 + 30u
let f3 = f2 + 1.45m
alter @vsup[pwl] = [ 0 1.3 $&f0 1.3 $&f1 1.45 $&f2 1.45 $&f3 0 ]
alter @vils[pwl] = [ 0 10.5u $&o1 10.5u $&o2 73.7u $&o3 73.7u $&o4 10.5u $&f3 10.5u ]
tran 100n $&f3 0 200n

* the times again, in the new run's plot
let o1 = 10u
let o2 = o1 + 10u
let o3 = o2 + 60u
let o4 = o3 + 10u
let f0 = o4 + 80u
let f1 = f0 + 50u
let f2 = f1 + 30u
let overload = v(cellok)*(time gt (o2 + 20u))*(time lt o3)
let overload_v = vecmax(overload)
let below_fall = v(cellok)*(v(vdd) lt 1.19)*(time gt f2)
let fall_v = vecmax(below_fall)
meas tran ok_settled find v(cellok) at=$&o1
meas tran ok_recovered find v(cellok) at=$&f2
if ok_settled lt 0.45
  echo "the flag is not set at 1.30 V in the settled state"
else
  if ok_recovered lt 0.45
    echo "the flag did not rise again at 1.45 V after the overload"
  else
    * the overload and the slow fall, each judged
    let failsafe_v = overload_v
    print failsafe_v
    let failsafe_v = fall_v
    print failsafe_v
  end
end
.endc
