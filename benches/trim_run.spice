* supply from a small value, through the cell's 20 ohm
vsup vdd0 0 pwl(0 0.05 10u {vdd})
rsup vdd0 vdd 20

* 1 MHz clock, reset and start
vclk clk 0 pulse(0 0.9 0 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 40u 0 40.01u 0.9)
vstart start 0 pwl(0 0 45.2u 0 45.21u 0.9 47.2u 0.9 47.21u 0)

* trim logic in d_cosim, on vreg-level bridges
.model to_logic adc_bridge in_low=0.3 in_high=0.6
ain [clk rst_n start cmpout] [clk_d rst_n_d start_d cmp_out_d] to_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tokar_trim.vvp"]
alogic [cmp_out_d start_d rst_n_d clk_d] [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_logic
.model from_logic dac_bridge out_low=0 out_high=0.9 t_rise=1n t_fall=1n
aout [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cmpclk_l t4_l t3_l t2_l t1_l t0_l] from_logic

* logic outputs through their drive resistance
rck cmpclk_l cmpclk 1k
rt4 t4_l t4 1k
rt3 t3_l t3 1k
rt2 t2_l t2 1k
rt1 t1_l t1 1k
rt0 t0_l t0 1k

* the code is valid once the search is done
rcv done cv 1k
XDUT vdd 0 vreg t0 t1 t2 t3 t4 cmpclk cmpout vref cv cellok tokar
cok cellok 0 5f

.include load_stage.spice
* load reference: iload while trimming, then 0 and 100 uA
vils ilset 0 pwl(0 {iload/9.5} 160u {iload/9.5} 165u 0 210u 0 215u 10.5u)
.option reltol=1e-4 method=gear
