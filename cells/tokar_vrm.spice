.subckt tokar_vrm vdd vreg vss b ib2 trim0 trim1 trim2 trim3 trim4

* vbe/r source, ic = vbe(qc)/r2 near 1.5 uA
* qc at 50 nA (20:1 from ib2) keeps the local loop slow
XMb1 ib2 ib2 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
XMb2 nc ib2 vdd vdd sg13_hv_pmos w=1u l=10u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XQc nc nbc vss vss npn13G2 Nx=1
* 330 kohm, ratio to rtop sets the tempco
XR2 nbc vss vss rppd w=1u l=1263.56u
XMn ng nc ns vss sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
* 50 kohm degeneration puts the local crossover near 0.3 MHz, below the poles at ng
* and nbc; without it the loop rang at 1.4 MHz at ss and 0 C
XRs ns vss vss rppd w=1u l=192u
* 400 um2 each for the flicker of ic
XMd ng ng vdd vdd sg13_hv_pmos w=40u l=10u ng=4 as=15.2p ad=15.2p ps=83u pd=83u
XMc1 nbc ng vdd vdd sg13_hv_pmos w=40u l=10u ng=4 as=15.2p ad=15.2p ps=83u pd=83u
XMo tap ng vdd vdd sg13_hv_pmos w=40u l=10u ng=4 as=15.2p ad=15.2p ps=83u pd=83u
* local dominant pole, 7.5 pF
XCn nc vss cap_cmim w=50u l=100u

* start-up
* while nbc is low, qs is off and xmsc charges cn, which turns mn on; xmb2 alone
* would take some 65 us to lift nc at ss and 0 C
* sense at ib2/160, a sixth of qc's current, so that undershoots of nbc during
* settling do not fire the start-up again
XMsl nsu ib2 vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XQs nsu nbc vss vss npn13G2 Nx=1
* once vreg is up, holds nsu 0.2 to 0.3 V above vss so that qs leaves deep saturation,
* where its thermal node went to nan on short steps; idle during start-up
XMq vdd vreg nsu vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMi nsi nsu vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* ib2/40 pull-up
XMsi nsi ib2 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
* kick of ib2/5, slow enough for the loop to follow; a kick straight from vdd
* overshot and fired the start-up again
XMsk nk ib2 vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMsc nc nsi nk vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* r1: rtop, fixed part and 31 trim units from tap to b
XRt vreg tap vss rppd w=1u l=183.42u
XRf tap s5 vss rppd w=1u l=1u
* bit 4, 16 units of 3.4 mV at 6 uA
XRu4_0 s5 u4_1 vss rppd w=2u l=4.1u
XRu4_1 u4_1 u4_2 vss rppd w=2u l=4.1u
XRu4_2 u4_2 u4_3 vss rppd w=2u l=4.1u
XRu4_3 u4_3 u4_4 vss rppd w=2u l=4.1u
XRu4_4 u4_4 u4_5 vss rppd w=2u l=4.1u
XRu4_5 u4_5 u4_6 vss rppd w=2u l=4.1u
XRu4_6 u4_6 u4_7 vss rppd w=2u l=4.1u
XRu4_7 u4_7 u4_8 vss rppd w=2u l=4.1u
XRu4_8 u4_8 u4_9 vss rppd w=2u l=4.1u
XRu4_9 u4_9 u4_10 vss rppd w=2u l=4.1u
XRu4_10 u4_10 u4_11 vss rppd w=2u l=4.1u
XRu4_11 u4_11 u4_12 vss rppd w=2u l=4.1u
XRu4_12 u4_12 u4_13 vss rppd w=2u l=4.1u
XRu4_13 u4_13 u4_14 vss rppd w=2u l=4.1u
XRu4_14 u4_14 u4_15 vss rppd w=2u l=4.1u
XRu4_15 u4_15 m4 vss rppd w=2u l=4.1u
* bit 3, 8 units of 3.4 mV at 6 uA
XRu3_0 s4 u3_1 vss rppd w=2u l=4.1u
XRu3_1 u3_1 u3_2 vss rppd w=2u l=4.1u
XRu3_2 u3_2 u3_3 vss rppd w=2u l=4.1u
XRu3_3 u3_3 u3_4 vss rppd w=2u l=4.1u
XRu3_4 u3_4 u3_5 vss rppd w=2u l=4.1u
XRu3_5 u3_5 u3_6 vss rppd w=2u l=4.1u
XRu3_6 u3_6 u3_7 vss rppd w=2u l=4.1u
XRu3_7 u3_7 m3 vss rppd w=2u l=4.1u
* bit 2, 4 units of 3.4 mV at 6 uA
XRu2_0 s3 u2_1 vss rppd w=2u l=4.1u
XRu2_1 u2_1 u2_2 vss rppd w=2u l=4.1u
XRu2_2 u2_2 u2_3 vss rppd w=2u l=4.1u
XRu2_3 u2_3 m2 vss rppd w=2u l=4.1u
* bit 1, 2 units of 3.4 mV at 6 uA
XRu1_0 s2 u1_1 vss rppd w=2u l=4.1u
XRu1_1 u1_1 m1 vss rppd w=2u l=4.1u
* bit 0, 1 unit of 3.4 mV at 6 uA
XRu0_0 s1 m0 vss rppd w=2u l=4.1u

* trim switches, ron 15 to 40 ohm
* a bypass switch (on for a 0) and a series switch (on for a 1) per bit keep five
* switches in every path, so that a carry does not add ron to the step
* own well tied to the source, no body effect; 10 um fingers (see design failures,
* "Extracted core ran at half the speed")
XS4 s4 g4 s5 s5 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XS3 s3 g3 s4 s4 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XS2 s2 g2 s3 s3 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XS1 s1 g1 s2 s2 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XS0 b g0 s1 s1 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
* series switches, matched to the bypass ones
XP4 s4 gn4 m4 m4 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XP3 s3 gn3 m3 m3 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XP2 s2 gn2 m2 m2 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XP1 s1 gn1 m1 m1 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u
XP0 b gn0 m0 m0 sg13_lv_pmos w=400u l=0.13u ng=40 as=152p ad=152p ps=830u pd=830u

* bypass across r1, b follows vreg above a few khz
XCb vreg b cap_cmim w=50u l=50u

* pin buffers on vreg
XB0 trim0 g0 gn0 vreg vss tokar_vrm_buf
XB1 trim1 g1 gn1 vreg vss tokar_vrm_buf
XB2 trim2 g2 gn2 vreg vss tokar_vrm_buf
XB3 trim3 g3 gn3 vreg vss tokar_vrm_buf
XB4 trim4 g4 gn4 vreg vss tokar_vrm_buf

.ends

* trim bit gate drive at vreg level
* gb (bypass) is low for a 0 and gs (series) low for a 1; the cross-coupled nor
* gates let a switch turn off only once the other is on, because an open string
* lets the ip sink pull b down
.subckt tokar_vrm_buf a gb gs vreg vss
XMpi an a vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMni an a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u
* 1 um channels slow the switch gates to tens of ns, so that a carry moves b gently
* gs = nor(a, gb)
XMps1 ps a vreg vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMps2 gs gb ps vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMns1 gs a vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u
XMns2 gs gb vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u
* gb = nor(an, gs)
XMpb1 pb an vreg vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMpb2 gb gs pb vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMnb1 gb an vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u
XMnb2 gb gs vss vss sg13_lv_nmos w=0.6u l=1u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u
.ends
