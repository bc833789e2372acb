.subckt tokar_bod vdd vss vreg ibod iok code_valid cell_ok

* divider, 61 kohm rhigh units: ra 11, rb 27.5, rh 2.5
* vfall = vreg 41/30 = 1.230 V, vrise = vreg 38.5/27.5 = 1.260 V
* 1 um wide for a ratio sigma near 0.07 %
XRa1 vdd a1 vss rhigh w=1u l=43u
XRa2 a1 a2 vss rhigh w=1u l=43u
XRa3 a2 a3 vss rhigh w=1u l=43u
XRa4 a3 a4 vss rhigh w=1u l=43u
XRa5 a4 a5 vss rhigh w=1u l=43u
XRa6 a5 a6 vss rhigh w=1u l=43u
XRa7 a6 a7 vss rhigh w=1u l=43u
XRa8 a7 a8 vss rhigh w=1u l=43u
XRa9 a8 a9 vss rhigh w=1u l=43u
XRa10 a9 a10 vss rhigh w=1u l=43u
XRa11 a10 tap vss rhigh w=1u l=43u
XRb1 tap b1 vss rhigh w=1u l=43u
XRb2 b1 b2 vss rhigh w=1u l=43u
XRb3 b2 b3 vss rhigh w=1u l=43u
XRb4 b3 b4 vss rhigh w=1u l=43u
XRb5 b4 b5 vss rhigh w=1u l=43u
XRb6 b5 b6 vss rhigh w=1u l=43u
XRb7 b6 b7 vss rhigh w=1u l=43u
XRb8 b7 b8 vss rhigh w=1u l=43u
XRb9 b8 b9 vss rhigh w=1u l=43u
XRb10 b9 b10 vss rhigh w=1u l=43u
XRb11 b10 b11 vss rhigh w=1u l=43u
XRb12 b11 b12 vss rhigh w=1u l=43u
XRb13 b12 b13 vss rhigh w=1u l=43u
XRb14 b13 b14 vss rhigh w=1u l=43u
XRb15 b14 b15 vss rhigh w=1u l=43u
XRb16 b15 b16 vss rhigh w=1u l=43u
XRb17 b16 b17 vss rhigh w=1u l=43u
XRb18 b17 b18 vss rhigh w=1u l=43u
XRb19 b18 b19 vss rhigh w=1u l=43u
XRb20 b19 b20 vss rhigh w=1u l=43u
XRb21 b20 b21 vss rhigh w=1u l=43u
XRb22 b21 b22 vss rhigh w=1u l=43u
XRb23 b22 b23 vss rhigh w=1u l=43u
XRb24 b23 b24 vss rhigh w=1u l=43u
XRb25 b24 b25 vss rhigh w=1u l=43u
XRb26 b25 b26 vss rhigh w=1u l=43u
XRb27 b26 b27 vss rhigh w=1u l=43u
XRb28 b27 foot vss rhigh w=1u l=43u
XRb29 b27 foot vss rhigh w=1u l=43u
XRh1 foot h1 vss rhigh w=1u l=43u
XRh2 h1 h2 vss rhigh w=1u l=43u
XRh3 h2 vss vss rhigh w=1u l=43u
XRh4 h2 vss vss rhigh w=1u l=43u

* hysteresis switch, near 0.1 V across it
* 2 kohm on, 1 % of rh
XMh foot okb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias from ibod, 0.25 uA; nmos units of 50 nA
XMpb ibod ibod vdd vdd sg13_hv_pmos w=5u l=4u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMpr nbias ibod vdd vdd sg13_hv_pmos w=5u l=4u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMnr nbias nbias vss vss sg13_hv_nmos w=5u l=4u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* comparator, hv nmos pair on vdd
* 40 um2 a side, near 1.1 mV offset sigma; weak inversion leaves the pair
* 0.15 V of vds at 1.21 V, ss, 0 C
XMt tail nbias vss vss sg13_hv_nmos w=5u l=4u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XM1 out1 tap tail vss sg13_hv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=21.52u pd=21.52u
XM2 mir vreg tail vss sg13_hv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=21.52u pd=21.52u
XM3 mir mir vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=21.52u pd=21.52u
XM4 out1 mir vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=21.52u pd=21.52u

* second stage, high while tap is above vreg
XM5 above out1 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=21.52u pd=21.52u
XM6 above nbias vss vss sg13_hv_nmos w=2.5u l=4u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u

* regulation sense, ibias/10 from the core against 50 nA
XMk iok nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* gate and filter: x falls only while all three hold, and rises otherwise, at some 25 nA
* either way into cf; cf to vdd holds x high through a supply ramp
* from the comparator's turn to cell_ok, x up 8.5 us and down 9.1 us at tt, 11.2 and
* 12.6 us at slow, 6.5 and 6.3 us at fast, so an event under 4 us does not get through
* a tenth of Mpb; long, for 2 % of current mismatch
XMf x ibod vdd vdd sg13_hv_pmos w=2u l=14u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMs1 x above s1 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMs2 s1 iok s2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* twice the current of Mf, so x falls as fast as it rises
XMs3 s2 nbias s3 vss sg13_hv_nmos w=2.4u l=10u ng=1 as=0.91p ad=0.91p ps=5.56u pd=5.56u
XMs4 s3 code_valid vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XCf x vdd cap_cmim w=14u l=14u

* trip at half of vdd
* pmos six times the nmos, within 3 % of vdd/2 at every corner; l=4u keeps the
* crossover current under 0.4 uA while x passes
XMvp y x vdd vdd sg13_hv_pmos w=6u l=4u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMvn y x vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* to vreg level
XMlp okb y vreg vreg sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMln okb y vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMi2p cell_ok okb vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n cell_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds cell_ok low from the vdd side while vreg comes up, when the lv inverter
* has too little gate drive; without it cell_ok followed vreg to 67 mV
XMx cell_ok x vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

.ends
