.subckt tokar_ptat vdd vss ilim ip ib1 ib2

* delta-vbe pair, 4 against 96 units
XQ1_1 base base vss vss npn13G2 Nx=1
XQ1_2 base base vss vss npn13G2 Nx=1
XQ1_3 base base vss vss npn13G2 Nx=1
XQ1_4 base base vss vss npn13G2 Nx=1
XQ2_1 mirror base emitter vss npn13G2 Nx=1
XQ2_2 mirror base emitter vss npn13G2 Nx=1
XQ2_3 mirror base emitter vss npn13G2 Nx=1
XQ2_4 mirror base emitter vss npn13G2 Nx=1
XQ2_5 mirror base emitter vss npn13G2 Nx=1
XQ2_6 mirror base emitter vss npn13G2 Nx=1
XQ2_7 mirror base emitter vss npn13G2 Nx=1
XQ2_8 mirror base emitter vss npn13G2 Nx=1
XQ2_9 mirror base emitter vss npn13G2 Nx=1
XQ2_10 mirror base emitter vss npn13G2 Nx=1
XQ2_11 mirror base emitter vss npn13G2 Nx=1
XQ2_12 mirror base emitter vss npn13G2 Nx=1
XQ2_13 mirror base emitter vss npn13G2 Nx=1
XQ2_14 mirror base emitter vss npn13G2 Nx=1
XQ2_15 mirror base emitter vss npn13G2 Nx=1
XQ2_16 mirror base emitter vss npn13G2 Nx=1
XQ2_17 mirror base emitter vss npn13G2 Nx=1
XQ2_18 mirror base emitter vss npn13G2 Nx=1
XQ2_19 mirror base emitter vss npn13G2 Nx=1
XQ2_20 mirror base emitter vss npn13G2 Nx=1
XQ2_21 mirror base emitter vss npn13G2 Nx=1
XQ2_22 mirror base emitter vss npn13G2 Nx=1
XQ2_23 mirror base emitter vss npn13G2 Nx=1
XQ2_24 mirror base emitter vss npn13G2 Nx=1
XQ2_25 mirror base emitter vss npn13G2 Nx=1
XQ2_26 mirror base emitter vss npn13G2 Nx=1
XQ2_27 mirror base emitter vss npn13G2 Nx=1
XQ2_28 mirror base emitter vss npn13G2 Nx=1
XQ2_29 mirror base emitter vss npn13G2 Nx=1
XQ2_30 mirror base emitter vss npn13G2 Nx=1
XQ2_31 mirror base emitter vss npn13G2 Nx=1
XQ2_32 mirror base emitter vss npn13G2 Nx=1
XQ2_33 mirror base emitter vss npn13G2 Nx=1
XQ2_34 mirror base emitter vss npn13G2 Nx=1
XQ2_35 mirror base emitter vss npn13G2 Nx=1
XQ2_36 mirror base emitter vss npn13G2 Nx=1
XQ2_37 mirror base emitter vss npn13G2 Nx=1
XQ2_38 mirror base emitter vss npn13G2 Nx=1
XQ2_39 mirror base emitter vss npn13G2 Nx=1
XQ2_40 mirror base emitter vss npn13G2 Nx=1
XQ2_41 mirror base emitter vss npn13G2 Nx=1
XQ2_42 mirror base emitter vss npn13G2 Nx=1
XQ2_43 mirror base emitter vss npn13G2 Nx=1
XQ2_44 mirror base emitter vss npn13G2 Nx=1
XQ2_45 mirror base emitter vss npn13G2 Nx=1
XQ2_46 mirror base emitter vss npn13G2 Nx=1
XQ2_47 mirror base emitter vss npn13G2 Nx=1
XQ2_48 mirror base emitter vss npn13G2 Nx=1
XQ2_49 mirror base emitter vss npn13G2 Nx=1
XQ2_50 mirror base emitter vss npn13G2 Nx=1
XQ2_51 mirror base emitter vss npn13G2 Nx=1
XQ2_52 mirror base emitter vss npn13G2 Nx=1
XQ2_53 mirror base emitter vss npn13G2 Nx=1
XQ2_54 mirror base emitter vss npn13G2 Nx=1
XQ2_55 mirror base emitter vss npn13G2 Nx=1
XQ2_56 mirror base emitter vss npn13G2 Nx=1
XQ2_57 mirror base emitter vss npn13G2 Nx=1
XQ2_58 mirror base emitter vss npn13G2 Nx=1
XQ2_59 mirror base emitter vss npn13G2 Nx=1
XQ2_60 mirror base emitter vss npn13G2 Nx=1
XQ2_61 mirror base emitter vss npn13G2 Nx=1
XQ2_62 mirror base emitter vss npn13G2 Nx=1
XQ2_63 mirror base emitter vss npn13G2 Nx=1
XQ2_64 mirror base emitter vss npn13G2 Nx=1
XQ2_65 mirror base emitter vss npn13G2 Nx=1
XQ2_66 mirror base emitter vss npn13G2 Nx=1
XQ2_67 mirror base emitter vss npn13G2 Nx=1
XQ2_68 mirror base emitter vss npn13G2 Nx=1
XQ2_69 mirror base emitter vss npn13G2 Nx=1
XQ2_70 mirror base emitter vss npn13G2 Nx=1
XQ2_71 mirror base emitter vss npn13G2 Nx=1
XQ2_72 mirror base emitter vss npn13G2 Nx=1
XQ2_73 mirror base emitter vss npn13G2 Nx=1
XQ2_74 mirror base emitter vss npn13G2 Nx=1
XQ2_75 mirror base emitter vss npn13G2 Nx=1
XQ2_76 mirror base emitter vss npn13G2 Nx=1
XQ2_77 mirror base emitter vss npn13G2 Nx=1
XQ2_78 mirror base emitter vss npn13G2 Nx=1
XQ2_79 mirror base emitter vss npn13G2 Nx=1
XQ2_80 mirror base emitter vss npn13G2 Nx=1
XQ2_81 mirror base emitter vss npn13G2 Nx=1
XQ2_82 mirror base emitter vss npn13G2 Nx=1
XQ2_83 mirror base emitter vss npn13G2 Nx=1
XQ2_84 mirror base emitter vss npn13G2 Nx=1
XQ2_85 mirror base emitter vss npn13G2 Nx=1
XQ2_86 mirror base emitter vss npn13G2 Nx=1
XQ2_87 mirror base emitter vss npn13G2 Nx=1
XQ2_88 mirror base emitter vss npn13G2 Nx=1
XQ2_89 mirror base emitter vss npn13G2 Nx=1
XQ2_90 mirror base emitter vss npn13G2 Nx=1
XQ2_91 mirror base emitter vss npn13G2 Nx=1
XQ2_92 mirror base emitter vss npn13G2 Nx=1
XQ2_93 mirror base emitter vss npn13G2 Nx=1
XQ2_94 mirror base emitter vss npn13G2 Nx=1
XQ2_95 mirror base emitter vss npn13G2 Nx=1
XQ2_96 mirror base emitter vss npn13G2 Nx=1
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
* xmsu sources a steady 20 nA (ss) to 130 nA (ff) into start; xmsd copies the
* 1 uA reference and holds start low while the cell runs, and lets it rise while
* the reference carries less than xmsu; with its gate on nref, xmsu turned off in
* a state near 10 pA (nref at 0.47 V, ss and 0 C) that crept for 400 us
XMSU start vss vdd vdd sg13_hv_pmos w=0.3u l=50u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
XMSD start nref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* pulls the mirror gate down until nref rises
XMS mirror start vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* ip sinks, two copies of the 96-unit side
XQP1_1 ip base emitter1 vss npn13G2 Nx=1
XQP1_2 ip base emitter1 vss npn13G2 Nx=1
XQP1_3 ip base emitter1 vss npn13G2 Nx=1
XQP1_4 ip base emitter1 vss npn13G2 Nx=1
XQP1_5 ip base emitter1 vss npn13G2 Nx=1
XQP1_6 ip base emitter1 vss npn13G2 Nx=1
XQP1_7 ip base emitter1 vss npn13G2 Nx=1
XQP1_8 ip base emitter1 vss npn13G2 Nx=1
XQP1_9 ip base emitter1 vss npn13G2 Nx=1
XQP1_10 ip base emitter1 vss npn13G2 Nx=1
XQP1_11 ip base emitter1 vss npn13G2 Nx=1
XQP1_12 ip base emitter1 vss npn13G2 Nx=1
XQP1_13 ip base emitter1 vss npn13G2 Nx=1
XQP1_14 ip base emitter1 vss npn13G2 Nx=1
XQP1_15 ip base emitter1 vss npn13G2 Nx=1
XQP1_16 ip base emitter1 vss npn13G2 Nx=1
XQP1_17 ip base emitter1 vss npn13G2 Nx=1
XQP1_18 ip base emitter1 vss npn13G2 Nx=1
XQP1_19 ip base emitter1 vss npn13G2 Nx=1
XQP1_20 ip base emitter1 vss npn13G2 Nx=1
XQP1_21 ip base emitter1 vss npn13G2 Nx=1
XQP1_22 ip base emitter1 vss npn13G2 Nx=1
XQP1_23 ip base emitter1 vss npn13G2 Nx=1
XQP1_24 ip base emitter1 vss npn13G2 Nx=1
XQP1_25 ip base emitter1 vss npn13G2 Nx=1
XQP1_26 ip base emitter1 vss npn13G2 Nx=1
XQP1_27 ip base emitter1 vss npn13G2 Nx=1
XQP1_28 ip base emitter1 vss npn13G2 Nx=1
XQP1_29 ip base emitter1 vss npn13G2 Nx=1
XQP1_30 ip base emitter1 vss npn13G2 Nx=1
XQP1_31 ip base emitter1 vss npn13G2 Nx=1
XQP1_32 ip base emitter1 vss npn13G2 Nx=1
XQP1_33 ip base emitter1 vss npn13G2 Nx=1
XQP1_34 ip base emitter1 vss npn13G2 Nx=1
XQP1_35 ip base emitter1 vss npn13G2 Nx=1
XQP1_36 ip base emitter1 vss npn13G2 Nx=1
XQP1_37 ip base emitter1 vss npn13G2 Nx=1
XQP1_38 ip base emitter1 vss npn13G2 Nx=1
XQP1_39 ip base emitter1 vss npn13G2 Nx=1
XQP1_40 ip base emitter1 vss npn13G2 Nx=1
XQP1_41 ip base emitter1 vss npn13G2 Nx=1
XQP1_42 ip base emitter1 vss npn13G2 Nx=1
XQP1_43 ip base emitter1 vss npn13G2 Nx=1
XQP1_44 ip base emitter1 vss npn13G2 Nx=1
XQP1_45 ip base emitter1 vss npn13G2 Nx=1
XQP1_46 ip base emitter1 vss npn13G2 Nx=1
XQP1_47 ip base emitter1 vss npn13G2 Nx=1
XQP1_48 ip base emitter1 vss npn13G2 Nx=1
XQP1_49 ip base emitter1 vss npn13G2 Nx=1
XQP1_50 ip base emitter1 vss npn13G2 Nx=1
XQP1_51 ip base emitter1 vss npn13G2 Nx=1
XQP1_52 ip base emitter1 vss npn13G2 Nx=1
XQP1_53 ip base emitter1 vss npn13G2 Nx=1
XQP1_54 ip base emitter1 vss npn13G2 Nx=1
XQP1_55 ip base emitter1 vss npn13G2 Nx=1
XQP1_56 ip base emitter1 vss npn13G2 Nx=1
XQP1_57 ip base emitter1 vss npn13G2 Nx=1
XQP1_58 ip base emitter1 vss npn13G2 Nx=1
XQP1_59 ip base emitter1 vss npn13G2 Nx=1
XQP1_60 ip base emitter1 vss npn13G2 Nx=1
XQP1_61 ip base emitter1 vss npn13G2 Nx=1
XQP1_62 ip base emitter1 vss npn13G2 Nx=1
XQP1_63 ip base emitter1 vss npn13G2 Nx=1
XQP1_64 ip base emitter1 vss npn13G2 Nx=1
XQP1_65 ip base emitter1 vss npn13G2 Nx=1
XQP1_66 ip base emitter1 vss npn13G2 Nx=1
XQP1_67 ip base emitter1 vss npn13G2 Nx=1
XQP1_68 ip base emitter1 vss npn13G2 Nx=1
XQP1_69 ip base emitter1 vss npn13G2 Nx=1
XQP1_70 ip base emitter1 vss npn13G2 Nx=1
XQP1_71 ip base emitter1 vss npn13G2 Nx=1
XQP1_72 ip base emitter1 vss npn13G2 Nx=1
XQP1_73 ip base emitter1 vss npn13G2 Nx=1
XQP1_74 ip base emitter1 vss npn13G2 Nx=1
XQP1_75 ip base emitter1 vss npn13G2 Nx=1
XQP1_76 ip base emitter1 vss npn13G2 Nx=1
XQP1_77 ip base emitter1 vss npn13G2 Nx=1
XQP1_78 ip base emitter1 vss npn13G2 Nx=1
XQP1_79 ip base emitter1 vss npn13G2 Nx=1
XQP1_80 ip base emitter1 vss npn13G2 Nx=1
XQP1_81 ip base emitter1 vss npn13G2 Nx=1
XQP1_82 ip base emitter1 vss npn13G2 Nx=1
XQP1_83 ip base emitter1 vss npn13G2 Nx=1
XQP1_84 ip base emitter1 vss npn13G2 Nx=1
XQP1_85 ip base emitter1 vss npn13G2 Nx=1
XQP1_86 ip base emitter1 vss npn13G2 Nx=1
XQP1_87 ip base emitter1 vss npn13G2 Nx=1
XQP1_88 ip base emitter1 vss npn13G2 Nx=1
XQP1_89 ip base emitter1 vss npn13G2 Nx=1
XQP1_90 ip base emitter1 vss npn13G2 Nx=1
XQP1_91 ip base emitter1 vss npn13G2 Nx=1
XQP1_92 ip base emitter1 vss npn13G2 Nx=1
XQP1_93 ip base emitter1 vss npn13G2 Nx=1
XQP1_94 ip base emitter1 vss npn13G2 Nx=1
XQP1_95 ip base emitter1 vss npn13G2 Nx=1
XQP1_96 ip base emitter1 vss npn13G2 Nx=1
XRP1 emitter1 vss vss rppd w=1u l=107u
XQP2_1 ip base emitter2 vss npn13G2 Nx=1
XQP2_2 ip base emitter2 vss npn13G2 Nx=1
XQP2_3 ip base emitter2 vss npn13G2 Nx=1
XQP2_4 ip base emitter2 vss npn13G2 Nx=1
XQP2_5 ip base emitter2 vss npn13G2 Nx=1
XQP2_6 ip base emitter2 vss npn13G2 Nx=1
XQP2_7 ip base emitter2 vss npn13G2 Nx=1
XQP2_8 ip base emitter2 vss npn13G2 Nx=1
XQP2_9 ip base emitter2 vss npn13G2 Nx=1
XQP2_10 ip base emitter2 vss npn13G2 Nx=1
XQP2_11 ip base emitter2 vss npn13G2 Nx=1
XQP2_12 ip base emitter2 vss npn13G2 Nx=1
XQP2_13 ip base emitter2 vss npn13G2 Nx=1
XQP2_14 ip base emitter2 vss npn13G2 Nx=1
XQP2_15 ip base emitter2 vss npn13G2 Nx=1
XQP2_16 ip base emitter2 vss npn13G2 Nx=1
XQP2_17 ip base emitter2 vss npn13G2 Nx=1
XQP2_18 ip base emitter2 vss npn13G2 Nx=1
XQP2_19 ip base emitter2 vss npn13G2 Nx=1
XQP2_20 ip base emitter2 vss npn13G2 Nx=1
XQP2_21 ip base emitter2 vss npn13G2 Nx=1
XQP2_22 ip base emitter2 vss npn13G2 Nx=1
XQP2_23 ip base emitter2 vss npn13G2 Nx=1
XQP2_24 ip base emitter2 vss npn13G2 Nx=1
XQP2_25 ip base emitter2 vss npn13G2 Nx=1
XQP2_26 ip base emitter2 vss npn13G2 Nx=1
XQP2_27 ip base emitter2 vss npn13G2 Nx=1
XQP2_28 ip base emitter2 vss npn13G2 Nx=1
XQP2_29 ip base emitter2 vss npn13G2 Nx=1
XQP2_30 ip base emitter2 vss npn13G2 Nx=1
XQP2_31 ip base emitter2 vss npn13G2 Nx=1
XQP2_32 ip base emitter2 vss npn13G2 Nx=1
XQP2_33 ip base emitter2 vss npn13G2 Nx=1
XQP2_34 ip base emitter2 vss npn13G2 Nx=1
XQP2_35 ip base emitter2 vss npn13G2 Nx=1
XQP2_36 ip base emitter2 vss npn13G2 Nx=1
XQP2_37 ip base emitter2 vss npn13G2 Nx=1
XQP2_38 ip base emitter2 vss npn13G2 Nx=1
XQP2_39 ip base emitter2 vss npn13G2 Nx=1
XQP2_40 ip base emitter2 vss npn13G2 Nx=1
XQP2_41 ip base emitter2 vss npn13G2 Nx=1
XQP2_42 ip base emitter2 vss npn13G2 Nx=1
XQP2_43 ip base emitter2 vss npn13G2 Nx=1
XQP2_44 ip base emitter2 vss npn13G2 Nx=1
XQP2_45 ip base emitter2 vss npn13G2 Nx=1
XQP2_46 ip base emitter2 vss npn13G2 Nx=1
XQP2_47 ip base emitter2 vss npn13G2 Nx=1
XQP2_48 ip base emitter2 vss npn13G2 Nx=1
XQP2_49 ip base emitter2 vss npn13G2 Nx=1
XQP2_50 ip base emitter2 vss npn13G2 Nx=1
XQP2_51 ip base emitter2 vss npn13G2 Nx=1
XQP2_52 ip base emitter2 vss npn13G2 Nx=1
XQP2_53 ip base emitter2 vss npn13G2 Nx=1
XQP2_54 ip base emitter2 vss npn13G2 Nx=1
XQP2_55 ip base emitter2 vss npn13G2 Nx=1
XQP2_56 ip base emitter2 vss npn13G2 Nx=1
XQP2_57 ip base emitter2 vss npn13G2 Nx=1
XQP2_58 ip base emitter2 vss npn13G2 Nx=1
XQP2_59 ip base emitter2 vss npn13G2 Nx=1
XQP2_60 ip base emitter2 vss npn13G2 Nx=1
XQP2_61 ip base emitter2 vss npn13G2 Nx=1
XQP2_62 ip base emitter2 vss npn13G2 Nx=1
XQP2_63 ip base emitter2 vss npn13G2 Nx=1
XQP2_64 ip base emitter2 vss npn13G2 Nx=1
XQP2_65 ip base emitter2 vss npn13G2 Nx=1
XQP2_66 ip base emitter2 vss npn13G2 Nx=1
XQP2_67 ip base emitter2 vss npn13G2 Nx=1
XQP2_68 ip base emitter2 vss npn13G2 Nx=1
XQP2_69 ip base emitter2 vss npn13G2 Nx=1
XQP2_70 ip base emitter2 vss npn13G2 Nx=1
XQP2_71 ip base emitter2 vss npn13G2 Nx=1
XQP2_72 ip base emitter2 vss npn13G2 Nx=1
XQP2_73 ip base emitter2 vss npn13G2 Nx=1
XQP2_74 ip base emitter2 vss npn13G2 Nx=1
XQP2_75 ip base emitter2 vss npn13G2 Nx=1
XQP2_76 ip base emitter2 vss npn13G2 Nx=1
XQP2_77 ip base emitter2 vss npn13G2 Nx=1
XQP2_78 ip base emitter2 vss npn13G2 Nx=1
XQP2_79 ip base emitter2 vss npn13G2 Nx=1
XQP2_80 ip base emitter2 vss npn13G2 Nx=1
XQP2_81 ip base emitter2 vss npn13G2 Nx=1
XQP2_82 ip base emitter2 vss npn13G2 Nx=1
XQP2_83 ip base emitter2 vss npn13G2 Nx=1
XQP2_84 ip base emitter2 vss npn13G2 Nx=1
XQP2_85 ip base emitter2 vss npn13G2 Nx=1
XQP2_86 ip base emitter2 vss npn13G2 Nx=1
XQP2_87 ip base emitter2 vss npn13G2 Nx=1
XQP2_88 ip base emitter2 vss npn13G2 Nx=1
XQP2_89 ip base emitter2 vss npn13G2 Nx=1
XQP2_90 ip base emitter2 vss npn13G2 Nx=1
XQP2_91 ip base emitter2 vss npn13G2 Nx=1
XQP2_92 ip base emitter2 vss npn13G2 Nx=1
XQP2_93 ip base emitter2 vss npn13G2 Nx=1
XQP2_94 ip base emitter2 vss npn13G2 Nx=1
XQP2_95 ip base emitter2 vss npn13G2 Nx=1
XQP2_96 ip base emitter2 vss npn13G2 Nx=1
XRP2 emitter2 vss vss rppd w=1u l=107u

* nmos sinks
* 1 uA reference, kept small so that the sinks add little capacitance to their nodes
XMN0 nref nref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* 0.4 of the reference
XMN1 ib1 nref vss vss sg13_hv_nmos w=1.6u l=2u ng=1 as=0.608p ad=0.608p ps=3.96u pd=3.96u
* 10 % wider for its low vds under the cascode
XMN2 ib2_cascode nref vss vss sg13_hv_nmos w=4.4u l=2u ng=1 as=1.672p ad=1.672p ps=9.56u pd=9.56u
* cascode on the base line, because the ib2 port follows vdd
XMN2C ib2 base ib2_cascode vss sg13_hv_nmos w=400u l=2u ng=1 as=152p ad=152p ps=800.8u pd=800.8u
* saturated down to 0.3 V at 10 uA, ss 0 C
* its drain is the slow node s of the current loop, so it is no wider than that needs
XMN3 ilim nref vss vss sg13_hv_nmos w=42.4u l=2u ng=1 as=16.11p ad=16.11p ps=85.56u pd=85.56u
.ends
