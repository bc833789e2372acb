TOKAR trim sweep, codes 0 to 31
.include tokar_cells.spice
.include hookup.spice
.param iload=50u code=0

* supply ramp, then code k from 100 us + 8k us, each change over 10 ns as from logic;
* the ramp's corners are breakpoints, so the step shrinks where the trim switches move
vsup vdd0 0 pwl(0 0.05 10u {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 pwl(0 0 108u 0 108.01u 1 116u 1 116.01u 2 124u 2 124.01u 3 132u 3 132.01u 4 140u 4 140.01u 5 148u 5 148.01u 6 156u 6 156.01u 7
+ 164u 7 164.01u 8 172u 8 172.01u 9 180u 9 180.01u 10 188u 10 188.01u 11 196u 11 196.01u 12 204u 12 204.01u 13 212u 13 212.01u 14 220u 14 220.01u 15
+ 228u 15 228.01u 16 236u 16 236.01u 17 244u 17 244.01u 18 252u 18 252.01u 19 260u 19 260.01u 20 268u 20 268.01u 21 276u 21 276.01u 22
+ 284u 22 284.01u 23 292u 23 292.01u 24 300u 24 300.01u 25 308u 25 308.01u 26 316u 26 316.01u 27 324u 27 324.01u 28 332u 28 332.01u 29
+ 340u 29 340.01u 30 348u 30 348.01u 31)
vils ilset 0 {iload/9.5}
* trapezoidal steps: under gear, ngspice lost the npn13G2 thermal node to NaN three steps
* into some code edges and stopped there, at the same instant for every step size
.option reltol=1e-4 method=trap
.tran 100n 356u uic
.save v(vreg)

.control
run
* the output 5 us to 8 us after each code change
let k = 0
let step_min_mv = 1e9
let step_max_mv = -1e9
while k lt 32
  let t1 = 105u + 8u*k
  let t2 = 108u + 8u*k
  meas tran vcode_k avg v(vreg) from=$&t1 to=$&t2
  if k gt 0
    let step = 1000*(vcode_k - vprev)
    if step lt step_min_mv
      let step_min_mv = step
    end
    if step gt step_max_mv
      let step_max_mv = step
    end
  else
    let vfirst = vcode_k
  end
  let vprev = vcode_k
  let k = k + 1
end
let span_mv = 1000*(vprev - vfirst)
print span_mv step_min_mv step_max_mv
.endc
.end
