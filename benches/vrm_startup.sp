TOKAR Vbe/R source start-up from a supply ramp
.include tokar_cells.spice
.include hookup.spice
.param iload=100u code=16 tramp=10u

vsup vdd0 0 pwl(0 0.05 {tramp} {vdd})
rsup vdd0 vdd 20
vclk clk 0 0
vcode codev 0 {code}
vils ilset 0 {iload/9.5}

* copy of r2 held at v(nbc) by a probe source, so that its current is ic at this
* corner, temperature and voltage; under mismatch it has its own draw, not that of r2
bcopy copy 0 v=v(xdut.xcore.xvrm.nbc)
vcopy copy copy_r2 0
XR2copy copy_r2 0 0 rppd w=1u l=1383u

* tramp as a node voltage, for the control block
vtr trn 0 {tramp}
.option reltol=1e-4 method=gear
.tran 50n {tramp+100u} uic
.save v(xdut.xcore.xvrm.nbc) v(trn) i(vcopy)

.control
run
* ic over the last 10 us of a run that ends 100 us after the ramp
let tend = v(trn)[0] + 100u
let tfirst = v(trn)[0] + 90u
meas tran ic_avg avg i(vcopy) from=$&tfirst to=$&tend
meas tran nbc_avg avg v(xdut.xcore.xvrm.nbc) from=$&tfirst to=$&tend
meas tran ic_min min i(vcopy) from=$&tfirst to=$&tend
meas tran ic_max max i(vcopy) from=$&tfirst to=$&tend
let ic_ua = ic_avg*1e6
let ic_pp_na = (ic_max - ic_min)*1e9
print ic_ua ic_pp_na nbc_avg
* r2 itself, where there is current to read it by
if ic_avg gt 1e-9
  let r2_kohm = nbc_avg/ic_avg/1000
  print r2_kohm
end
.endc
.end
