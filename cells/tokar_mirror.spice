.subckt tokar_mirror vdd vreg vss sense ilim

* sense mirror 1:4 returns ibias into s
* wide, so that q3 keeps its collector within 0.4 V of its base at 1.2 V, ss, 0 C
XM4 sense sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5a ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5b ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5c ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5d ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u

* amplifying mirror 1:30
* short and narrow so that s stays light: m6 carries only 0.5 uA at no load
* and the pole at s must sit well above the 2 MHz crossover
XM6 ilim ilim vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.14p ad=1.14p ps=6.8u pd=6.8u
* 110 uA at 1.2 V, ss, 0 C with vdd - vreg of 0.3 V
XM7 vreg ilim vdd vdd sg13_hv_pmos w=90u l=0.5u ng=30 as=34.2p ad=34.2p ps=203u pd=203u

.ends
