tokar_trim in d_cosim against a fixed target code

.param target=19

* supplies and tester signals
vclk clk 0 pulse(0 0.9 0 1n 1n 499n 1u)
vrst rst_n 0 pwl(0 0 1.5u 0 1.501u 0.9)
vstart start 0 pwl(0 0 2.2u 0 2.201u 0.9 4.2u 0.9 4.201u 0)

* into the logic
.model to_logic adc_bridge in_low=0.3 in_high=0.6
aclk [clk rst_n start] [clk_d rst_n_d start_d] to_logic

* logic under test
* The .vvp path is relative to the working folder, so run ngspice from the
* repository root after make logic.
.model trim_logic d_cosim simulation="ivlng" sim_args=["build/cosim/tokar_trim.vvp"]
alogic [cmp_out_d start_d rst_n_d clk_d] [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_logic

* out of the logic
.model from_logic dac_bridge out_low=0 out_high=0.9 t_rise=1n t_fall=1n
aout [done_d cmp_clk_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done cmp_clk trim4 trim3 trim2 trim1 trim0] from_logic

* regulator stand-in
bcode code 0 v=(16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / 0.9
bcmp above 0 v=0.45 * (1 + tanh(20 * (v(code) - target - 0.5)))

* comparator latch, held between strobes
acmp [above] [above_d] to_logic
.model cmp_latch d_dff ic=0
alatch above_d cmp_clk_d null null cmp_out_d null cmp_latch

.control
set num_threads=1

* target code from the command line (-D target=N)
if $?target
  alterparam target = $target
  reset
end
tran 10n 100u

* final code, held for 11 clocks after done
meas tran code_final find v(code) at=99u
meas tran done_final find v(done) at=99u
let code_int = floor(code_final + 0.5)
let done_int = floor(done_final / 0.9 + 0.5)
echo "code = $&code_int"
echo "done = $&done_int"

* A missing or unreadable .vvp leaves the logic outputs at zero and ngspice
* still exits 0, so an unfinished search is turned into a failed run here.
if done_int < 1
  echo "error: search did not finish"
  quit 1
end

meas tran strobe_time when v(cmp_clk)=0.45 rise=1
let strobe_us = strobe_time * 1e6
echo "strobe_us = $&strobe_us"
quit 0
.endc

.end
