* devices of known area, for the area estimate
.subckt pair a b vss
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 as=1p ad=1p ps=4u pd=4u
XR1 a b vss rppd w=1u l=10u
.ends
.subckt top a b vss
X1 a b vss pair
X2 a b vss pair
XC1 a vss cap_cmim w=10u
+ l=10u
XQ1 a b vss vss npn13G2 Nx=1
.ends
.subckt odd a vss
XQ1 a a vss vss npn13G2 Nx=2
.ends
.subckt plain a vss
C1 a vss 1p
.ends
.subckt divider a b vss
XR1 a m vss rhigh w=1u l=43u
XR2 m b vss rhigh w=1u l=43u
.ends
