.subckt preamp_load vreg vss ref cm

* nmos pair of a microphone preamplifier, tail at 9x the reference
* wide enough to draw 700 uA at 0.8 V for the limit bench
XMr ref ref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMt tail ref vss vss sg13_lv_nmos w=18u l=1u ng=9 as=6.84p ad=6.84p ps=42.8u pd=42.8u
XM1 d1 cm tail vss sg13_lv_nmos w=80u l=0.5u ng=16 as=30.4p ad=30.4p ps=172u pd=172u
XM2 d2 cm tail vss sg13_lv_nmos w=80u l=0.5u ng=16 as=30.4p ad=30.4p ps=172u pd=172u
XM3 d1 d1 vreg vreg sg13_lv_pmos w=80u l=0.5u ng=16 as=30.4p ad=30.4p ps=172u pd=172u
XM4 d2 d1 vreg vreg sg13_lv_pmos w=80u l=0.5u ng=16 as=30.4p ad=30.4p ps=172u pd=172u

* 100 pF of decoupling in 16 plates
XCd0 vreg vss cap_cmim w=64.5u l=64.5u
XCd1 vreg vss cap_cmim w=64.5u l=64.5u
XCd2 vreg vss cap_cmim w=64.5u l=64.5u
XCd3 vreg vss cap_cmim w=64.5u l=64.5u
XCd4 vreg vss cap_cmim w=64.5u l=64.5u
XCd5 vreg vss cap_cmim w=64.5u l=64.5u
XCd6 vreg vss cap_cmim w=64.5u l=64.5u
XCd7 vreg vss cap_cmim w=64.5u l=64.5u
XCd8 vreg vss cap_cmim w=64.5u l=64.5u
XCd9 vreg vss cap_cmim w=64.5u l=64.5u
XCd10 vreg vss cap_cmim w=64.5u l=64.5u
XCd11 vreg vss cap_cmim w=64.5u l=64.5u
XCd12 vreg vss cap_cmim w=64.5u l=64.5u
XCd13 vreg vss cap_cmim w=64.5u l=64.5u
XCd14 vreg vss cap_cmim w=64.5u l=64.5u
XCd15 vreg vss cap_cmim w=64.5u l=64.5u

.ends
