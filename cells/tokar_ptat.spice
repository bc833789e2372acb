.subckt tokar_ptat vdd vss ilim ip ib1 ib2 ibod

* delta-vbe pair, 4 against 96 units
XQ1_1 base base vss vss npn13G2 Nx=1
XQ1_2 base base vss vss npn13G2 Nx=1
XQ1_3 base base vss vss npn13G2 Nx=1
XQ1_4 base base vss vss npn13G2 Nx=1
XQ2_1 mirror base emitter vss tokar_ptat_row
XQ2_2 mirror base emitter vss tokar_ptat_row
XQ2_3 mirror base emitter vss tokar_ptat_row
XQ2_4 mirror base emitter vss tokar_ptat_row
XQ2_5 mirror base emitter vss tokar_ptat_row
XQ2_6 mirror base emitter vss tokar_ptat_row
XQ2_7 mirror base emitter vss tokar_ptat_row
XQ2_8 mirror base emitter vss tokar_ptat_row
XQ2_9 mirror base emitter vss tokar_ptat_row
XQ2_10 mirror base emitter vss tokar_ptat_row
XQ2_11 mirror base emitter vss tokar_ptat_row
XQ2_12 mirror base emitter vss tokar_ptat_row
* vt ln24 at 3 uA
XRP emitter vss vss rppd w=1u l=107u

* pmos mirror
* vsg near 0.8 V at ss 0 C, flicker area above 400 um2
XM1 mirror mirror vdd vdd sg13_hv_pmos w=120u l=7u ng=1 as=45.6p ad=45.6p ps=240.8u pd=240.8u
XM2 base_cascode mirror vdd vdd sg13_hv_pmos w=120u l=7u ng=1 as=45.6p ad=45.6p ps=240.8u pd=240.8u
* 1 uA for the nmos reference
XM3 nref_cascode mirror vdd vdd sg13_hv_pmos w=40u l=7u ng=1 as=15.2p ad=15.2p ps=80.76u pd=80.76u
* wide cascodes on the mirror gate leave 0.1 V to 0.15 V across xm2 and xm3
XM2C base mirror base_cascode vdd sg13_hv_pmos w=200u l=1u ng=1 as=76p ad=76p ps=400.8u pd=400.8u
XM3C nref mirror nref_cascode vdd sg13_hv_pmos w=60u l=1u ng=1 as=22.8p ad=22.8p ps=120.8u pd=120.8u

* start-up
* xmsu has its gate on vss and sources a steady 20 nA to 130 nA; with its gate on
* nref it turned off in a 10 pA state that crept for 400 us at ss and 0 C
XMSU start vss vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
XMSD start nref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* pulls the mirror gate down until nref rises
XMS mirror start vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* ip sinks, two copies of the 96-unit side
XQP1_1 ip base emitter1 vss tokar_ptat_row
XQP1_2 ip base emitter1 vss tokar_ptat_row
XQP1_3 ip base emitter1 vss tokar_ptat_row
XQP1_4 ip base emitter1 vss tokar_ptat_row
XQP1_5 ip base emitter1 vss tokar_ptat_row
XQP1_6 ip base emitter1 vss tokar_ptat_row
XQP1_7 ip base emitter1 vss tokar_ptat_row
XQP1_8 ip base emitter1 vss tokar_ptat_row
XQP1_9 ip base emitter1 vss tokar_ptat_row
XQP1_10 ip base emitter1 vss tokar_ptat_row
XQP1_11 ip base emitter1 vss tokar_ptat_row
XQP1_12 ip base emitter1 vss tokar_ptat_row
XRP1 emitter1 vss vss rppd w=1u l=107u
XQP2_1 ip base emitter2 vss tokar_ptat_row
XQP2_2 ip base emitter2 vss tokar_ptat_row
XQP2_3 ip base emitter2 vss tokar_ptat_row
XQP2_4 ip base emitter2 vss tokar_ptat_row
XQP2_5 ip base emitter2 vss tokar_ptat_row
XQP2_6 ip base emitter2 vss tokar_ptat_row
XQP2_7 ip base emitter2 vss tokar_ptat_row
XQP2_8 ip base emitter2 vss tokar_ptat_row
XQP2_9 ip base emitter2 vss tokar_ptat_row
XQP2_10 ip base emitter2 vss tokar_ptat_row
XQP2_11 ip base emitter2 vss tokar_ptat_row
XQP2_12 ip base emitter2 vss tokar_ptat_row
XRP2 emitter2 vss vss rppd w=1u l=107u

* nmos sinks
* 1 uA reference, small sinks on light nodes
XMN0 nref nref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* 0.4 of the reference
XMN1 ib1 nref vss vss sg13_hv_nmos w=1.6u l=2u ng=1 as=0.608p ad=0.608p ps=3.96u pd=3.96u
* a quarter of the reference for the brown-out flag
XMN4 ibod nref vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* 10 % wider for its low vds under the cascode
XMN2 ib2_cascode nref vss vss sg13_hv_nmos w=4.4u l=2u ng=1 as=1.672p ad=1.672p ps=9.56u pd=9.56u
* cascode on the base line, because the ib2 port follows vdd
XMN2C ib2 base ib2_cascode vss sg13_hv_nmos w=400u l=2u ng=1 as=152p ad=152p ps=800.8u pd=800.8u
* saturated down to 0.3 V at 10 uA, ss 0 C
* no wider, its drain is the slow node s
XMN3 ilim nref vss vss sg13_hv_nmos w=42.4u l=2u ng=1 as=16.11p ad=16.11p ps=85.56u pd=85.56u
.ends

* eight npn13G2 units, each with its own mismatch draw
.subckt tokar_ptat_row c b e vss
XQ1 c b e vss npn13G2 Nx=1
XQ2 c b e vss npn13G2 Nx=1
XQ3 c b e vss npn13G2 Nx=1
XQ4 c b e vss npn13G2 Nx=1
XQ5 c b e vss npn13G2 Nx=1
XQ6 c b e vss npn13G2 Nx=1
XQ7 c b e vss npn13G2 Nx=1
XQ8 c b e vss npn13G2 Nx=1
.ends
