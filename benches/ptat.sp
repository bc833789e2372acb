TOKAR bias cell start-up from a supply ramp
.include ../cells/tokar_ptat.spice
.param tramp=10u

* supply through the cell resistance
vsupply supply 0 pwl(0 10m {tramp} {vdd})
rsupply supply vdd 20

* vreg stand-in, rising with the supply and below it throughout
vrail rail 0 pwl(0 0 {tramp} 0.9)

* loads of the core, through ammeters
* ib2 feeds a copy of mb1, the diode of the vbe/r source
vib2 nib2 ib2 0
XMb1 nib2 nib2 vdd vdd sg13_hv_pmos w=20u l=10u ng=2 as=7.6p ad=7.6p ps=41u pd=41u
* ilim feeds one m6 unit, which carries the whole of ilim at the current limit and
* so holds s at its lowest, where the ilim sink has the least headroom
vilim nilim ilim 0
XM6 nilim nilim vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.14p ad=1.14p ps=6.8u pd=6.8u
* ip and ib1 end on nodes that the follower holds near b and the shunt base; from
* the rail, 43 kohm puts ip near 0.64 V and 250 kohm puts ib1 near 0.8 V, as in the core at tt
vip nip ip 0
XRip rail nip 0 rppd w=1u l=165u
vib1 nib1 ib1 0
XRib1 rail nib1 0 rppd w=0.5u l=481u
* ibod feeds a copy of the brown-out flag's bias diode
vibod nibod ibod 0
XMpb nibod nibod vdd vdd sg13_hv_pmos w=5u l=4u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u

* tramp as a node voltage, for the control block
vtr trn 0 {tramp}

* estimated wire loads between ptat and core
CWl ilim 0 40f
CWp ip 0 40f
CW1 ib1 0 40f
CW2 ib2 0 40f
CWb ibod 0 40f

xptat vdd 0 ilim ip ib1 ib2 ibod tokar_ptat
.option method=gear reltol=1e-4
.tran 100n {tramp+50u} uic

.control
save vdd ip ilim ib1 ib2 trn i(vip) i(vilim) i(vib1) i(vib2) i(vibod) i(vsupply)
run
* currents over the last 10 us of a run that ends 50 us after the ramp
let tend = v(trn)[0] + 50u
let tfirst = v(trn)[0] + 40u
meas tran ip_avg avg i(vip) from=$&tfirst to=$&tend
meas tran ilim_avg avg i(vilim) from=$&tfirst to=$&tend
meas tran ib1_avg avg i(vib1) from=$&tfirst to=$&tend
meas tran ib2_avg avg i(vib2) from=$&tfirst to=$&tend
meas tran ibod_avg avg i(vibod) from=$&tfirst to=$&tend
meas tran supply_avg avg i(vsupply) from=$&tfirst to=$&tend
meas tran v_ip avg v(ip) from=$&tfirst to=$&tend
meas tran v_ilim avg v(ilim) from=$&tfirst to=$&tend
meas tran v_ib1 avg v(ib1) from=$&tfirst to=$&tend
meas tran v_ib2 avg v(ib2) from=$&tfirst to=$&tend
let ip_ua = ip_avg*1e6
let ilim_ua = ilim_avg*1e6
let ib1_ua = ib1_avg*1e6
let ib2_ua = ib2_avg*1e6
let ibod_ua = ibod_avg*1e6
* the supply also feeds the ilim, ib2 and ibod loads
let cell_ua = -supply_avg*1e6 - ilim_ua - ib2_ua - ibod_ua
print ip_ua ilim_ua ib1_ua ib2_ua ibod_ua cell_ua v_ip v_ilim v_ib1 v_ib2
.endc
.end
