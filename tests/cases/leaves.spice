* leaf cells as a run's netlist gives them, for the include tests
.subckt tokar_ptat vdd vss ilim ip ib1 ib2
.ends
.subckt tokar_vbe vdd vreg vss b ib1 base sense
.ends
