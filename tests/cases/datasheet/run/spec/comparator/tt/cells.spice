* The cells of bench comparator
* tokar_comparator
.subckt tokar_comparator vreg vss inp inn clk out
XM1 out inp vss vss sg13_lv_nmos w=1u l=1u
.ends tokar_comparator
