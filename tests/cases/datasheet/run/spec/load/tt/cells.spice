* The cells of bench load
* tokar_core, extracted by Magic
.subckt tokar_core vdd vreg vss
X0 vreg vdd vss vss sg13_lv_nmos w=1u l=1u
.ends tokar_core

* tokar_ptat
.subckt tokar_ptat_row c b e vss
XQ1 c b e vss npn13G2 nx=1
.ends tokar_ptat_row
.subckt tokar_ptat vdd vss ilim
XQ2 ilim vss vss vss tokar_ptat_row
.ends tokar_ptat
