.subckt tokar_core vdd vreg vss ilim ip ib1 ib2 trim0 trim1 trim2 trim3 trim4

* the shunt base joins the follower output here; the loop bench opens it
XVBE vdd vreg vss ip ib1 ib1 sense tokar_vbe
XVRM vdd vreg vss ip ib2 trim0 trim1 trim2 trim3 trim4 tokar_vrm
XMIR vdd vreg vss sense ilim tokar_mirror

* estimated wire loads, removed once the core is extracted
CWa ib1 vss 30f
CWs ilim vss 30f
CWn sense vss 20f
CWb ip vss 40f

.ends
