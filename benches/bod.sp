TOKAR brown-out flag response to supply steps
.include tokar_cells.spice
.include hookup.spice
.param iload=100u code=16

* start at the corner's supply, then 1.30 V from 100 us; the step to 1.20 V at 200 us
* and back at 260 us has edges of 1 us
vsup vdd0 0 pwl(0 0.05 10u {vdd} 100u {vdd} 101u 1.3 200u 1.3 201u 1.2 260u 1.2 261u 1.3 320u 1.3)
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}
.option reltol=1e-4 method=gear
.save v(vreg) v(vdd) v(cellok)

.control
tran 100n 320u uic
meas tran ok_before find v(cellok) at=199u
meas tran fall_at when v(cellok)=0.45 fall=1 from=200u
meas tran rise_at when v(cellok)=0.45 rise=1 from=260u
if ok_before lt 0.45
  echo "the flag is not set at 1.30 V before the step"
else
  * the fall, then the rise, each judged
  let response_us = 1e6*(fall_at - 200u)
  print response_us
  let response_us = 1e6*(rise_at - 260u)
  print response_us
end
.endc
.end
