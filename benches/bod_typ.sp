TOKAR brown-out flag thresholds of the nominal part at tt, the short check of its hysteresis
.include ../cells/tokar_ptat.spice
.include ../cells/tokar_bod.spice

* the threshold bench's circuit and ramps at one vreg, 0.900 V (the trimmed target) through
* the regulator's 5 ohm of output resistance; steps of at most 50 ns, because a flag whose
* hysteresis has turned round oscillates between its thresholds, and at 1 us steps such a
* run stopped on a bias-cell npn where at 50 ns it ran through (Design failures, "The
* planted hysteresis slip stopped its bench")
vvreg vreg0 0 0.9
rvreg vreg0 vreg 5

* bias cell, loaded as in the core
vsupply supply 0 pwl(0 10m 10u 1.45)
rsupply supply vdd 20
xptat vdd 0 ilim ip ib1 ib2 ibod tokar_ptat
XMb1 ib2 ib2 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM6 ilim ilim vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.14p ad=1.14p ps=6.8u pd=6.8u
XRip vreg ip 0 rppd w=1u l=165u
XRib1 vreg ib1 0 rppd w=0.5u l=481u
CWl ilim 0 40f
CWp ip 0 40f
CW1 ib1 0 40f
CW2 ib2 0 40f
CWb ibod 0 40f

* sense mirror at 2 uA of ibias, its small unit into iok from the flag's supply
XM4 sense sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
isense sense 0 2u
XM4k iok sense vflag vflag sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
CWk iok 0 40f

* code valid from the fuses, and a gate on the output
rcv vreg cv 1k
* the flag's own supply through an ammeter, the small unit's current included
vflag vdd vflag 0
XBOD vflag 0 vreg ibod iok cv cellok tokar_bod
cok cellok 0 5f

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
