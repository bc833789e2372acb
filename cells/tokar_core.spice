.subckt tokar_core vdd vreg vss ilim ip ib1 base ib2 trim0 trim1 trim2 trim3 trim4 iok

* base is joined to ib1 one level up, so that the loop bench can open it
XVBE vdd vreg vss ip ib1 base sense tokar_vbe
XVRM vdd vreg vss ip ib2 trim0 trim1 trim2 trim3 trim4 tokar_vrm
XMIR vdd vreg vss sense ilim iok tokar_mirror

.ends
