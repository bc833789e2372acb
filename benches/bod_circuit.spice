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
