* The cells of bench bod_threshold
* tokar_ptat
.subckt tokar_ptat vdd vss ilim ibod
XM1 ibod ilim vss vss sg13_hv_nmos w=1u l=2u
.ends tokar_ptat

* tokar_bod
.subckt tokar_bod vdd vss vreg ibod iok code_valid cell_ok
XRa1 vdd tap vss rhigh w=1u l=43u
XM1 cell_ok tap vss vss sg13_hv_nmos w=1u l=1u
.ends tokar_bod
