* The cells of bench bod
* tokar_core, extracted by Magic
.subckt tokar_core vdd vreg vss
X0 vreg vdd vss vss sg13_lv_nmos w=1u l=1u
.ends tokar_core

* tokar_bod
.subckt tokar_bod vdd vss vreg ibod iok code_valid cell_ok
XM1 cell_ok vreg vss vss sg13_hv_nmos w=1u l=1u
.ends tokar_bod
