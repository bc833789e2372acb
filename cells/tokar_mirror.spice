.subckt tokar_mirror vdd vreg vss sense ilim iok

* sense mirror 1:4 returns ibias into s
* wide, q3's collector within 0.4 V of its base at ss
XM4 sense sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5a ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5b ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5c ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XM5d ilim sense vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
* one small unit, ibias/10, tells the brown-out flag that the loop regulates
XM4k iok sense vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* amplifying mirror 1:30
* small, so that s stays light with 0.5 uA in m6 at no load
* no miller capacitor here, a cap from s to vreg cost 13 to 20 deg of margin
XM6 ilim ilim vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.14p ad=1.14p ps=6.8u pd=6.8u
* 110 uA at 1.2 V, ss, 0 C with vdd - vreg of 0.3 V
XM7 vreg ilim vdd vdd sg13_hv_pmos w=90u l=0.5u ng=30 as=34.2p ad=34.2p ps=203u pd=203u

.ends
