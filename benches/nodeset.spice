* starting guess for dc analyses, from the typical start-up run
* from all-zero the self-heating npn13G2 models of the bias cell stop newton
* nodes that hang from a pmos diode are given against vdd
.nodeset v(xdut.xptat.base)=0.657 v(xdut.xptat.emitter)=0.083 v(xdut.xptat.emitter1)=0.083 v(xdut.xptat.emitter2)=0.083
.nodeset v(xdut.xptat.mirror)={vdd-0.737} v(xdut.xptat.nref)=0.546 v(xdut.xptat.start)=0.0005
.nodeset v(xdut.ip)=0.642 v(xdut.ilim)={vdd-0.78} v(xdut.ib1)=0.81 v(xdut.ib2)={vdd-0.834} v(vreg)=0.909
.nodeset v(xdut.xcore.xvbe.e1a)=0.12 v(xdut.xcore.sense)={vdd-0.86} v(xdut.xcore.xvbe.nc2)={vdd-0.70}
.nodeset v(xdut.xcore.xvrm.nc)=0.75 v(xdut.xcore.xvrm.ns)=0.08 v(xdut.xcore.xvrm.nsu)=0.01 v(xdut.xcore.xvrm.nsi)={vdd} v(xdut.xcore.xvrm.ng)={vdd-0.80} v(xdut.xcore.xvrm.nbc)=0.588 v(xdut.xcore.xvrm.tap)=0.699
* comparator in its clock-low state
.nodeset v(xdut.xcmp.clk_n)=0.909 v(xdut.xcmp.delay_n)=0.909 v(xdut.xcmp.late_n)=0.909 v(xdut.xcmp.inp_filtered)=0.909 v(xdut.xcmp.first_p)=0.909 v(xdut.xcmp.first_n)=0.909 v(xdut.xcmp.second_p)=0.909 v(xdut.xcmp.second_n)=0.909
.nodeset v(xdut.xcmp.tail)=0.909 v(xdut.xcmp.drain_p)=0.909 v(xdut.xcmp.drain_n)=0.909 v(xdut.xcmp.latch_p)=0.909 v(xdut.xcmp.latch_n)=0.909 v(xdut.xcmp.hold_n)=0.909 v(xdut.xcmp.stack_1)=0.909 v(xdut.xcmp.stack_2)=0.909 v(xdut.xcmp.inn_filtered)=0.9017
.nodeset v(xdut.xcmp.enable)=0 v(xdut.xcmp.delay)=0 v(xdut.xcmp.late)=0 v(xdut.xcmp.strobe)=0 v(xdut.xcmp.set)=0 v(xdut.xcmp.reset)=0 v(xdut.xcmp.hold)=0
.nodeset v(xdut.xcmp.first_source)=0.87 v(xdut.xcmp.first_tail)=0.87 v(xdut.xcmp.second_source)=0.86 v(xdut.xcmp.second_tail)=0.86 v(xdut.xcmp.strobe_stack)=0.86
