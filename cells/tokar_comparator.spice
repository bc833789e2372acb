.subckt tokar_comparator vreg vss inp inn clk out

* input filters
* 100 kohm and 10 pF on each input (about 1 us), identical so that the strobe kick stays common mode and has settled long before the next strobe
XR1 inp inp_filtered vss rppd w=0.5u l=190u
XR2 inn inn_filtered vss rppd w=0.5u l=190u
XC1 inp_filtered vss cap_cmim w=57u l=57u
XC2 inp_filtered vss cap_cmim w=57u l=57u
XC3 inn_filtered vss cap_cmim w=57u l=57u
XC4 inn_filtered vss cap_cmim w=57u l=57u

* clock buffer
XM1 clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM2 clk_n clk vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM3 enable clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM4 enable clk_n vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* strobe delay
* 210 kohm and 2.2 pF put the strobe about 230 ns after clk, once the preamplifier has settled
XR3 enable delay vss rppd w=0.5u l=400u
XC5 delay vss cap_cmim w=27u l=27u
XC6 delay vss cap_cmim w=27u l=27u
* discharges the delay at once when clk falls
XM5 delay clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* long channel, limits the current while the slow ramp crosses the threshold
XM6 delay_n delay vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM7 delay_n delay vreg vreg sg13_lv_pmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM8 late delay_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM9 late delay_n vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM10 late_n late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM11 late_n late vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* strobe gate
* clk and the delayed clk, so that the strobe falls with clk
XM12 strobe clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM13 strobe late_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM14 strobe_stack clk_n vreg vreg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XM15 strobe late_n strobe_stack vreg sg13_lv_pmos w=4u l=0.13u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* first stage
* 150 um2 each for 0.32 mV sigma
XM16 first_n inp_filtered first_source vss sg13_lv_nmos w=30u l=5u ng=6 as=7.98p ad=5.7p ps=43.56u pd=32.28u
XM17 first_p inn_filtered first_source vss sg13_lv_nmos w=30u l=5u ng=6 as=7.98p ad=5.7p ps=43.56u pd=32.28u
* 50 kohm, 0.1 V drop and a gain of about 2.3; with the sources near 0.63 V a larger drop puts the pair in triode at ff and 70 C
XR4 vreg first_n vss rppd w=1u l=195u
XR5 vreg first_p vss rppd w=1u l=195u
* 150 kohm, about 4 uA
XR6 first_source first_tail vss rppd w=1u l=580u
XM18 first_tail enable vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* second stage
* 60 um2 each, its mismatch reaches the input divided by the first stage gain
XM19 second_n first_p second_source vss sg13_lv_nmos w=12u l=5u ng=2 as=4.56p ad=2.28p ps=25.52u pd=12.76u
XM20 second_p first_n second_source vss sg13_lv_nmos w=12u l=5u ng=2 as=4.56p ad=2.28p ps=25.52u pd=12.76u
* 90 kohm, outputs near 0.7 V and a total gain of about 8
XR7 vreg second_n vss rppd w=1u l=350u
XR8 vreg second_p vss rppd w=1u l=350u
* 110 kohm, about 4.5 uA
XR9 second_source second_tail vss rppd w=1u l=428u
XM21 second_tail enable vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* 0.45 pF each, the strongarm tail edges move the outputs by 0.1 V instead of 0.25 V
XC7 second_n vss cap_cmim w=17.3u l=17.3u
XC8 second_p vss cap_cmim w=17.3u l=17.3u
* clamp to vreg while clk is low, because the strongarm tail rising at the end of the strobe otherwise lifts the outputs to 1.3 V
XM22 second_n enable vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XM23 second_p enable vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* strongarm
XM24 tail strobe vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* 16 um2 each, small for a small kick on the second stage, its offset is divided by the gain of 8
XM25 drain_p second_p tail vss sg13_lv_nmos w=8u l=2u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XM26 drain_n second_n tail vss sg13_lv_nmos w=8u l=2u ng=2 as=3.04p ad=1.52p ps=17.52u pd=8.76u
XM27 latch_n latch_p drain_p vss sg13_lv_nmos w=16u l=4u ng=2 as=6.08p ad=3.04p ps=33.52u pd=16.76u
XM28 latch_p latch_n drain_n vss sg13_lv_nmos w=16u l=4u ng=2 as=6.08p ad=3.04p ps=33.52u pd=16.76u
XM29 latch_n latch_p vreg vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XM30 latch_p latch_n vreg vreg sg13_lv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* reset
XM31 latch_n strobe vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM32 latch_p strobe vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM33 drain_p strobe vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM34 drain_n strobe vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* holds the tail at vreg between strobes, where it would float once the second stage pulls the gates below it
XM35 tail strobe vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* latch buffers
* skewed to trip near 0.2 V, below the common-mode dip of both latch nodes before they split
XM36 set latch_n vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XM37 set latch_n vreg vreg sg13_lv_pmos w=0.3u l=2u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u
XM38 reset latch_p vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XM39 reset latch_p vreg vreg sg13_lv_pmos w=0.3u l=2u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u

* sr latch
* minimum gates, the held state carries no timing
XM40 stack_1 reset vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM41 hold hold_n stack_1 vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM42 hold reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM43 hold hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM44 stack_2 set vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM45 hold_n hold stack_2 vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XM46 hold_n set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM47 hold_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* output
* drives the logic input only
XM48 out hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XM49 out hold_n vreg vreg sg13_lv_pmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

.ends
