* the regulator before the load: mismatch is drawn in the order of the instances, and
* the drift bench's holds must draw the same sample as its trim run, which has this order
XDUT vdd 0 vreg t0 t1 t2 t3 t4 clk cmpout vref cv cellok tokar
* code valid from the fuses at vreg level, and a gate on the flag
rcv vreg cv 1k
cok cellok 0 5f
.include load_stage.spice
.include trim_pins.spice
