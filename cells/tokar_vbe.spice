.subckt tokar_vbe vdd vreg vss b ib1 base sense

* follower input, 0.4 uA set by ib1 through m8:m9
XQ2 nc2 b vss vss npn13G2 Nx=1
XM8 nc2 nc2 vdd vdd sg13_hv_pmos w=20u l=5u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
* 100 um2 pair, flicker of the fold stays under 2 uV at vreg
XM9 ib1 nc2 vdd vdd sg13_hv_pmos w=20u l=5u ng=2 as=7.6p ad=7.6p ps=41u pd=41u

* shunt q1 (four units) and sense q3 (one unit)
XQ1a vreg base e1a vss npn13G2 Nx=1
XQ1b vreg base e1b vss npn13G2 Nx=1
XQ1c vreg base e1c vss npn13G2 Nx=1
XQ1d vreg base e1d vss npn13G2 Nx=1
XQ3 sense base e3 vss npn13G2 Nx=1

* 52 kohm per unit caps gm of the x31 current path
XRe1a e1a vss vss rppd w=0.5u l=100u
XRe1b e1b vss vss rppd w=0.5u l=100u
XRe1c e1c vss vss rppd w=0.5u l=100u
XRe1d e1d vss vss rppd w=0.5u l=100u
XRe3 e3 vss vss rppd w=0.5u l=100u

* miller cap, 3.75 pF, follower loop gbw gm2/cc near 0.6 MHz
XCc ib1 vreg cap_cmim w=50u l=50u

.ends
