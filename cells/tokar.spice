.subckt tokar vdd vss vreg trim0 trim1 trim2 trim3 trim4 cmp_clk cmp_out vref_test code_valid cell_ok

XPTAT vdd vss ilim ip ib1 ib2 ibod tokar_ptat
* the shunt base joins the follower output
XCORE vdd vreg vss ilim ip ib1 ib1 ib2 trim0 trim1 trim2 trim3 trim4 iok tokar_core
XBOD vdd vss vreg ibod iok code_valid cell_ok tokar_bod
XCMP vreg vss vreg vref_test cmp_clk cmp_out tokar_comparator

* estimated wire loads between ptat and core
CWl ilim vss 40f
CWp ip vss 40f
CW1 ib1 vss 40f
CW2 ib2 vss 40f
CWb ibod vss 40f
CWk iok vss 40f

.ends
