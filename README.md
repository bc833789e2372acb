# TOKAR

TOKAR is a trimmed current-mode 0.9 V supply regulator on IHP SG13G2 for the microphone preamplifier of a hearing-aid chip. It runs from one zinc-air cell (1.2 V to 1.45 V, seen through 20 ohm), needs no external component, limits its own load current and is trimmed once, at 27 C, by five bits.

The circuit is the current-mode series regulator of van der Woerd, Serdijn, van Beynhem and Janse, "Low-Power Current-Mode 0.9-V Voltage Regulator" (Sections II and III). A follower of two npn13G2 (Q2, Q1) holds `vreg = Vbe(Q2) + Vrm` across a low-ohmic reference whose current `Ibias` flows in the shunt Q1. A quarter-size copy Q3 senses it, the sense mirror returns it to node S against the PTAT current `Ilim`, and the amplifying mirror M6:M7 feeds 30 (Ilim - Ibias) back into vreg. The load current is therefore limited to about 30 Ilim. TOKAR builds Vrm from a PTAT current Ip through the whole of R1 less a Vbe/R current Ic taken out of its upper part, so vreg is a blend of Vbe and PTAT with no first-order temperature coefficient. Five binary-weighted segments of the lower part of R1, which carries Ip alone, trim the output in steps near 3.4 mV.

```
 vdd ─┬────────────────────┬──────────────────────────┐
      tokar_ptat           tokar_mirror               │
      ΔVbe 4:96, start-up  M4:M5 1:4  ──► S ◄── ilim   M6:M7 1:30 ──► vreg
      │ ilim ─────────────────────────────┘                         │
      │ ip, ib2 ──► tokar_vrm: vreg ─ Rtop ─ tap ─ Rbot + trim ─ b  │
      │                                  ▲ Ic (Vbe/R)           │    │
      │ ib1 ──────► tokar_vbe: Q2 (base b) ─ M8:M9 ─ Q1 shunt on vreg, Q3 sense ─► M4
      │                                   Cc from vreg to Q1's base
   vref_test ──► tokar_comparator (inp = vreg) ──► rtl/tokar_trim.sv ──► trim0..4
```

## Results

Every figure below comes from the whole sign-off run of CI on a clean clone (`.ci/run` of commit ecd0541, 2026-12-23, which ended SIGNOFF PASS for `tokar` and for `tokar_core`), whose table is `build/signoff/tokar/spec/table.md`. In every bench of the whole circuit the regulation core is its drawn and extracted netlist (Magic, capacitance only, `parasitics = "c"`), while the bias cell and the comparator, not drawn yet, run from their schematics; signoff therefore prints these rows as "met on the schematic". The bias cell's and the comparator's own rows are schematic runs of those blocks. The specification marks accuracy, load regulation, supply rejection, noise and phase margin "extracted core": all five are judged on it. Every figure of the regulator is the same, to the digits printed, as in the earlier clean-clone runs of commits b20b6a5, 5c7cdee and 7c8eb4c; the drift holds' shorter windows of 7c8eb4c moved its figures by less than 1 uV, and the default trtol of the trim runs in ecd0541 (see Run time) moved only lv_max_system, the peak of a transient, by less than 0.3 mV.

| Row | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| function_typ, function (system.error_mv) | 15 mV | 0.43 mV | 1.11 mV | 0.94 mV | system: start-up, self-trim through the co-simulated logic, load steps | extracted core |
| accuracy (drift.error_mv), 10 samples each | 15 mV | 1.2 to 3.4 mV | 1.3 to 3.2 mV | 1.7 to 3.8 mV | drift: trim at 27 C, hold at 0, 27, 70 C, 1.2 and 1.45 V, 0 and 100 uA | extracted core |
| untrimmed (stretch), code 16 | 40 mV | 7.7 to 26.3 mV | 11.9 to 30.6 mV | 6.4 to 24.6 mV | drift | extracted core |
| load_regulation | 10 mV | 0.50 mV | 0.72 mV | 0.37 mV | load | extracted core |
| current_limit, current_limit_short | 150 to 600 uA | 279, 277 uA | 216, 218 uA | 366, 362 uA | limit | extracted core |
| psrr at 1.2 V, 100 uA | 40 dB | 53.0 dB | 51.7 dB | 54.3 dB | psrr | extracted core |
| noise at 0 and 100 uA | 20 uV | 14.8, 14.9 uV | 14.6, 14.8 uV | 15.2, 15.2 uV | noise | extracted core |
| noise_low (stretch) | 8 uV | missed | missed | missed | noise | extracted core |
| quiescent | 60 uA | 39.9 uA | | | iq | extracted core |
| phase_margin at 0 and 100 uA | 45 deg | 54.0, 70.2 deg | 54.8, 70.9 deg | 53.7, 69.2 deg | loop, opened at the joint base of Q1 and Q3 | extracted core |
| startup (10 us and 1 ms ramps) | 100 us | 21.1 us | 35.0 us | 12.0 us | startup | extracted core |
| no_oscillation | 1 mV | under 1 nV | under 1 nV | under 1 nV | startup | extracted core |
| comparator_offset, 30 samples | 1 mV sigma | 0.50 mV | | | comparator | schematic |
| trim_span | 100 mV | 105.2 mV | 104.1 mV | 106.3 mV | sweep | extracted core |
| trim_step_min, trim_step_max | 2.4 mV, 4.0 mV | 3.39, 3.43 mV | 3.35, 3.44 mV | 3.43, 3.43 mV | sweep | extracted core |
| lv_max_system, lv_max_startup, lv_max_limit (own rows) | 1.2 V | 0.99, 1.04, 1.13 V | 0.99, 1.05, 1.11 V | 0.97, 1.04, 1.12 V | system, startup, limit | extracted core |
| ptat_ip, ptat_ilim, ptat_ib1, ptat_ib2 (own rows), both ramps | 4-9, 6-15, 0.25-0.65, 0.6-1.6 uA | 6.00, 9.73, 0.398, 0.973 uA | 4.96, 7.73, 0.329, 0.785 uA | 7.62, 12.67, 0.501, 1.255 uA | ptat: the bias cell alone, loaded as by the core | schematic |
| vrm_startup_ic (own row), both ramps | 1.0 to 2.5 uA | 1.65 uA | 1.63 uA | 1.60 uA | startup | extracted core |
| vrm_phase_margin (own row) at 0 and 100 uA | 45 deg | 73.9 deg | 76.4 deg | 70.9 deg | vrm_loop: the Vbe/R source's local loop, current injections at two labelled nets | extracted core |
| model_agreement, model_agreement_typ (own row, tt, for the planted R2 slip) | 3 mV | 0.41 mV | 0.75 mV | 0.49 mV | model: block runs fit the model, whose code is then held in the whole regulator at 0, 27, 70 C | model against extracted core |
| strobe_shift (own row), at 27 C, 1.3 V, 50 uA | 2 mV | 1.36 mV | 1.12 mV | 1.80 mV | kick: the trim logic as the kit's cells on vreg through the first strobe (design review finding 10) | extracted core, logic as kit cells |
| logic_bench (sar_bench.failures) | 0 | 0 of 73 cases | | | sar_bench: cocotb bench of the search | RTL |
| logic_reset (sar_reset.unknown_outputs) | 0 | 0 | | | sar_reset: Icarus | RTL |
| logic_routed (sar_flow.violations) | 0 | 0 | | | sar_flow: stock OpenROAD flow, routed | routed logic |
| logic_slack_slow, logic_slack_fast | 0 ns | 0.747 ns, 0.244 ns (hold) | | | sar_flow, 5% derate, each corner timed alone | routed logic |
| core_vreg (`signoff/tokar_core.toml`) | 0.85 to 0.95 V | 0.914 V | 0.919 V | 0.909 V | core: the core alone at code 16 and 50 uA, ideal bias sinks | extracted core |

The small-signal benches (psrr, noise, loop, vrm_loop) run through `scripts/settled.py`, which settles the deck's own circuit by a supply-ramp transient and starts Newton from that state, with every bipolar that the settled state leaves off flagged off and a 1e14 ohm shunt on every node (Design failures, "Small-signal operating point failed on the extracted core"). The drift bench (`benches/drift.py`) trims through the co-simulated logic and then holds the code in short transients at each temperature; a hold that stalls on its supply ramp is run once more at a 50 ns step, and both logs are kept; in the CI run above two holds, of slow samples 1 and 2, were rerun (Design failures, "Shunt npn stalled at the larger step").

### Run time

The clean-clone CI run of commit ecd0541 took 38.5 minutes (2,310 s from the first apt step to the printed pending list) on 8 cores: 35.6 minutes for the specification's rows and 100 s for the planted faults of `tokar`, the rest for the venv, the logic, the layout and `tokar_core`. The time of each bench, from the run folders of that run (`python3 scripts/bench_times.py`; the sign-off report holds no time per bench):

| Bench | Runs | Summed run time | Longest run |
|---|---|---|---|
| drift | 30 | 166.8 min | 7.3 min |
| startup | 6 | 22.1 min | 6.6 min |
| comparator | 33 | 19.6 min | 0.7 min |
| limit | 3 | 16.2 min | 5.8 min |
| sweep | 3 | 12.7 min | 4.3 min |
| system | 3 | 12.4 min | 4.2 min |
| kick | 3 | 10.0 min | 3.4 min |
| model | 3 | 5.5 min | 1.9 min |
| loop | 6 | 3.3 min | 0.6 min |
| vrm_loop | 6 | 2.9 min | 0.5 min |
| noise | 6 | 2.9 min | 0.6 min |
| ptat | 6 | 1.6 min | 0.5 min |
| psrr | 3 | 1.4 min | 0.5 min |
| sar_flow | 1 | 1.3 min | 1.3 min |
| load | 3 | 1.1 min | 0.4 min |
| iq | 1 | 0.4 min | 0.4 min |
| sar_bench | 1 | 0.0 min | 0.0 min |
| sar_reset | 1 | 0.0 min | 0.0 min |
| all | 118 | 280.1 min | |

The clean-clone CI run of commit 376b909, which changed only how the benches rerun a stalled run and read the logic's netlist, gave the same values in every row and took 35.3 minutes (2,119 s). The run before, of commit 7c8eb4c, took 46.4 minutes, with 346.5 minutes of bench time. ngspice cuts its trtol from 7 to 1 for the whole circuit once an XSPICE device is in it, here the bridges of the co-simulated logic, so that the trim runs of drift and system took far shorter steps than every other bench. Both now keep the default (`set xtrtol=7`); in the two runs every drift sample at every corner trims to the same code, and every figure but lv_max_system is the same to the digits printed, while the drift bench fell from 236.8 to 166.8 minutes and system from 18.3 to 12.4. The drift bench still takes 60 % of the time, mostly at the comparator's strobes and the trim switches' carries.

## Blocks

| Block | File | Ports |
|---|---|---|
| PTAT source | `cells/tokar_ptat.spice` | vdd vss ilim ip ib1 ib2 |
| Vbe generator | `cells/tokar_vbe.spice` | vdd vreg vss b ib1 base sense |
| Vrm network | `cells/tokar_vrm.spice` | vdd vreg vss b ib2 trim0..trim4 |
| Mirrors | `cells/tokar_mirror.spice` | vdd vreg vss sense ilim |
| Comparator | `cells/tokar_comparator.spice` | vreg vss inp inn clk out |
| Core (drawn) | `cells/tokar_core.spice`, `layout/tokar_core.py` | vdd vreg vss ilim ip ib1 base ib2 trim0..trim4 |
| Top | `cells/tokar.spice` | vdd vss vreg trim0..trim4 cmp_clk cmp_out vref_test |
| Trim logic | `rtl/tokar_trim.sv` | clk rst_n start cmp_out trim[4:0] cmp_clk done |

The Vbe generator brings the joint base of Q1 and Q3 out as `base`, a pin of the core that `tokar` joins to `ib1` and that the loop bench opens at the top level around the real core. The Vrm network takes the Ip sink on `b` itself, so it has no separate `ip` pin.

The one pole-splitting capacitor is Cc, 3.75 pF of MIM in the Vbe generator, from vreg to the joint base of Q1 and Q3 (`base`, joined to `ib1`). It sets the follower loop's unity-gain frequency near gm(Q2)/Cc, about 0.6 MHz by hand; the loop bench, opened at `base`, measures the whole loop's crossover at 1.6 to 2.7 MHz on the extracted core (results below). The amplifying mirror has no Miller capacitor at S: emitter resistors of 52 kohm on Q1 and Q3 cap the shunt's transconductance, and M6 and M7 of small 3u/0.5u units keep S light, so its pole lies above 10 MHz (Design failures, "Follower loop oscillated at 250 kHz"). A capacitor from S to vreg with a nulling resistor was tried again in four sizes and lost 13 to 20 deg at the slow corner and no load (Design failures, "Miller capacitor at the amplifying mirror, tried again"). The comparator has a two-stage preamplifier in front of its StrongARM latch, because a StrongARM alone with its inputs at the top of the 0.9 V rail had 3.5 mV of offset.

| Pin of `tokar` | Direction | Range |
|---|---|---|
| vdd | supply | 1.2 V to 1.45 V, 20 ohm source |
| vss | ground | |
| vreg | output | 0.900 V, 0 to 100 uA, 100 pF on chip belonging to the load |
| trim0..trim4 | input | vreg-level logic, code 0 gives the lowest output |
| cmp_clk | input | vreg-level strobe, compares while high |
| cmp_out | output | 1 when vreg is above vref_test, held until the next strobe |
| vref_test | input | 0.9017 V from the tester during trim |

## Layout of the core

![tokar_core](doc/tokar_core.png)

`layout/tokar_core.py` places the kit's PCells one at a time with `klayout.db` and draws every wire itself; the npn13G2 is the kit's fixed cell from `sg13g2_pr.gds`, since the PCell fails the kit's rule deck. Seven rows, each device group in its own well or guard strip with its substrate or well tap:

| Row | Devices | Matching |
|---|---|---|
| 0 | M8:M9, M4:M5, M6:M7, Vbe/R bias mirror | common centroid (M8 M9 M9 M8, M5 M5 M4 M5 M5), end dummies |
| 1 | Md, Mc1, Mo of the Vbe/R source, start-up bias | interdigitated about Md (c o d o c d d c o d o c), end dummies |
| 2 | local-loop NMOS; Q1 (four units) and Q3; Q2, Qc, Qs | Q3 in the middle of Q1's units, dummy npn13G2 at both ends |
| 3 | emitter resistors in the order of their npn, Rf, trim units | units of one resistor side by side, end dummies |
| 4 | R2 with Rtop's units spread through it, Rs | interleaved, end dummies |
| 5 | ten 400 um trim switches, each in its own well tied to its source | 40 fingers of 10 um |
| 6 | trim pin buffers on vreg | |

Every pin is strapped on metal3 to its net's metal4 track in the channel above or below its row, metal5 spines join a net's tracks, and the three MIM capacitors (Cc; Cb, the bypass across R1 from vreg to b; Cn, the Vbe/R source's dominant pole at nc) lie over the rows on topmetal1. Every pin, and every inner net that a bench probes, is labelled on metal4 in the top cell. `signoff/tokar_core.toml` runs the kit's DRC (clean), LVS (a match), the capacitive extraction, and one row on the core alone (`benches/core.sp`, biased by ideal sinks: 0.909 to 0.919 V at code 16 and 50 uA over the three corners); it also plants a layout fault (one M5 unit wired to the wrong net), which LVS catches. Core area 48,831 um2 and wiring 2,578 fF, from the extracted layout in the clean-clone CI run of 5c7cdee (`signoff/tokar_core.toml`). The whole circuit's configuration simulates the extracted core in every bench; the bias cell and the comparator are not drawn yet and run from their schematics.

## Model

`model/tokar.py` computes the output from the plan's equations,

```
Ip(T)  = a(T) Vt ln(24) / Rp(T)
Ic(T)  = Vbe(Qc, T) / R2(T)
vreg   = Vbe(Q2, T) + Ip (Rtop + Rf + k Ru + 5 ron) - Ic Rtop - Zout Iload + Sline (vdd - 1.3 V)
Vbe(T) = Eg - (Eg - Vbe(T0)) T/T0 - (eta - 1) Vt ln(T/T0)
```

and from them the trim code that the search finds (the largest code whose output at 27 C, 1.3 V and 50 uA is at or below 0.9017 V plus the comparator's offset), the trimmed and untrimmed error over 0 to 70 C, 1.2 to 1.45 V and 0 to 100 uA, and the output noise from 100 Hz to 8 kHz. The `model` bench (`benches/model_bench.py`) fits every parameter to block runs at the bench's corner and then holds the model's code in the whole regulator.

| Parameter | Block run (`model/blocks.py`), at 0, 27 and 70 C unless noted |
|---|---|
| a(T), near 2, linear in T | Ip of the bias cell with ip held on Q2's base, against Rp |
| Rp, R2, Rtop, Rf, Ru, each linear in T | one unit of each resistor as the core draws it, times the number of units |
| ron, linear in T | one 400 um trim switch at its gate and source voltages in the core |
| Eg and eta of Q2 | one npn13G2 unit at ib1 from the bias cell, plus the base current of Q1 and Q3 where the limit loop settles at 50 uA, from ilim and the beta of one unit |
| Eg and eta of Qc | one npn13G2 unit at ib2/20 |
| Zout, Sline | the whole regulator at 27 C, holding the model's code, from the drift bench's hold windows (the code is held again if they move it) |
| noise of ip and ib1 | `.noise` of the bias cell at 27 C, from its settled state |

The model's noise adds the thermal noise of R1, ip's noise through R1, the shot noise of Q2 and ib1's noise through Vt/Ic(Q2), and R2's thermal current through Rtop. The flicker noise of the M8:M9 and Md, Mc1, Mo mirrors is not in it, so it reads some 1 to 2 uV below the noise bench.

The bench prints `agreement_mv`, the largest difference between the model and the transistors at the model's code over the three temperatures and five supply and load points of the hold (row model_agreement, 3 mV), with the model's `code`, `error_mv`, `untrimmed_mv`, `vn_uv`, `zout_ohm` and `step_mv`. A patch that makes R2 1053 um long in the schematic and the drawn core (`tests/faults/r2_length.patch`) moves Ic by a third and is caught by model_agreement.

`make yield` (`scripts/trim_yield.py`) reads a whole sign-off run. It measures the mismatch of the block runs with the kit's mismatch models (40 draws at 27 C) and takes the comparator's offset from the run's 30 comparator samples. It then draws 10,000 parts at each corner around that corner's fitted model, trims and holds each, and sets the predicted spread beside the drift bench's transistor samples of the same run. The result is in the Trim yield page (`doc/yield.rst`, generated).

## Trim procedure

The part is trimmed at 27 C, 1.3 V and 50 uA of load. The tester holds vref_test at 0.9017 V, half a step above 0.900 V, and clocks the trim logic at 1 MHz. After `start`, the logic sets each bit from the most significant on a rising clock edge, waits 16 clocks, strobes the comparator on a falling edge and clears the bit if cmp_out is 1. After five bits `done` rises and the code is held; the chip's fuses then supply it. The whole search takes 86 clocks.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit (start-up, self-trim through the co-simulated logic, load steps) at the typical corner and prints its result |
| `make layout` | draws the regulation core with `layout/tokar_core.py` (KLayout and the kit's PCells) into `build/gds/tokar_core.gds`, and its picture `doc/tokar_core.png` |
| `make yield` | outside CI: the trim yield from the model and the mismatch of block runs, after a whole sign-off run (`SIGNOFF_RUN=build/signoff/tokar`), into `doc/yield.rst` |
| `make plots`, `make datasheet` | outside CI: the datasheet's plots from simulations of a whole sign-off run's netlists at tt, and `doc/datasheet.md` from that run's figures and the trim yield (`SIGNOFF_RUN=build/signoff/tokar`) |
| `make crossings` | outside CI: runs the shortest bench of each block once at the four crossings of the specification's ranges and writes `doc/crossings.rst` |
| `make test` | what CI runs: builds the logic, runs the project's own tests in `tests/`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

The benches in `benches/` are plain ngspice decks, one per figure of the specification. `drift` is a command bench (`benches/drift.py`) that trims at 27 C and holds the code at 0, 27 and 70 C; psrr, noise and loop are decks run through `scripts/settled.py`. `signoff/tokar.limits.toml` is a copy of the locked limits and is never edited. The Design review, with the test that covers each finding, Design failures, each failure met so far with its cause and fix, the datasheet and the Trim yield page are in `doc/`.

## Trim logic

`rtl/tokar_trim.sv` runs the successive-approximation search of the five trim bits against the comparator. A rising edge of `start` begins a search: the logic sets trim4 on the next rising clock edge, waits 16 clocks for vreg and the comparator's input filters to settle, raises `cmp_clk` on a falling edge and clears the bit on the following rising edge if `cmp_out` is 1, then moves to the next bit. `done` rises on the 86th rising clock edge after `start` is raised (one clock for the start and 17 for each bit), and the code is then held until the next rising edge of `start` or a reset. A level on `start` does nothing, so a `start` held high after `done` leaves the code alone. A rising edge of `start` during a search is ignored, and the search runs to its end. A `start` that is already high when `rst_n` is released counts as no edge, so the tester must lower and raise it again.

| Port | Direction | Function |
|---|---|---|
| clk | input | tester clock, 1 MHz at most |
| rst_n | input | asynchronous reset, active low: trim 0, `cmp_clk` and `done` low |
| start | input | a rising edge begins a search |
| cmp_out | input | comparator output, 1 when vreg is above vref_test |
| trim[4:0] | output | trim code, held after `done` |
| cmp_clk | output | comparator strobe, launched on a falling clock edge, high for one clock |
| done | output | high from the end of a search until the next one begins |

The logic sits on vreg in the chip (0.900 V), as do the trim pin buffers of the Vrm network. In the whole-circuit benches it runs in d_cosim, whose bridges read its inputs at vreg level and drive its outputs to a fixed 0.9 V through 1 kohm. The flow times the logic with the platform's slow Liberty (1.08 V, 125 C) and fast Liberty (1.32 V, -40 C). The kit has no standard-cell Liberty below 1.08 V, so no timing run covers the 0.9 V on which the logic runs, and the slack figures below hold at the Liberty's supplies, not at vreg. The longest path between flip-flops takes 3.2 ns at the slow Liberty against the 1000 ns period, and no path has less than 299 ns of setup slack, so the cells would have to be about a hundred times slower at 0.9 V to use up the setup margin. Hold at 0.9 V has not been timed.

### Verification

| Bench | Command | Figure | Result | Run time |
|---|---|---|---|---|
| sar_bench | `build/venv/bin/python benches/logic_bench.py` | failures | 0 of 73 cases | 1 s |
| sar_reset | `python3 benches/logic_reset.py` | unknown_outputs | 0 of 7 output bits | 1 s |
| sar_flow | `python3 benches/logic_flow.py` | violations | 0 | 50 s |
| | | slack_slow_ns | 0.747 ns (hold) | |
| | | slack_fast_ns | 0.244 ns (hold) | |

The figures come from the clean-clone CI runs of commits 5c7cdee, 7c8eb4c and ecd0541, which agree. The first two are RTL simulations in Icarus. The slacks are worst setup or hold slack of the routed layout with parasitics extracted by OpenRCX. Setup slack is 299.1 ns at slow and 299.6 ns at fast. All three benches are command benches with `no_corners`, since no process corner of the regulator bears on them, and each runs once.

The cocotb bench (`tests/logic/trim_bench.py`, cocotb 2.1 on Icarus) checks the RTL against the Python model of the search in `tests/logic/trim_model.py`. Its comparator model answers 50 ns after each rising edge of `cmp_clk` and holds its answer until the next one. It decides on the trimmed code only once the code has settled for 16 clocks, and on the previous code before that. Every strobe must come on a falling clock edge and after the settling wait. Each search must end with `done` after exactly 86 clocks, five strobes, the code that the model gives from the same five decisions, and the code held for 40 clocks or more afterwards with no strobe. The random draws use fixed seeds. Each case is one cocotb test, and every case that does not pass is printed as a miss and counted in `failures`.

| Case | Count | What it adds |
|---|---|---|
| every_code | 32 | comparator threshold between code N and N + 1 for every N, code N expected |
| noisy_comparator | 32 | a threshold drawn between two codes, with a coin toss within one code of it, code within one of the noise-free result |
| start_held_high | 4 | `start` held high through the search and 150 clocks after `done`, then a new edge starts the next search |
| reset_mid_search | 3 | reset asserted 5.3, 17.6 (during the first strobe) and 60.3 clocks after `start`: every output low at once, nothing moves until `start` rises again, then a whole search |
| start_edges_during_search | 1 | `start` raised again during the search and left high: same result, no restart |
| start_high_at_reset_release | 1 | no search begins for 100 clocks, then one does after a fresh edge |

The reset test (`tests/logic/trim_reset.sv`) drives every input to x, clock included, and clocks the logic with x on its other inputs so that the flip-flops load x. It then asserts reset, gives known inputs and releases reset between clock edges. From 10 ns after reset is asserted to the end of a whole search after the release, it checks every output bit on both clock edges and counts those that were ever unknown.

The kick bench (`benches/kick.py`, a command bench at every corner, row strobe_shift) runs the synthesised logic as the kit's standard cells on vreg beside the whole regulator through the first strobe, at the trim conditions (27 C, 1.3 V, 50 uA). A settling run powers the chip up, begins a search and lets the regulator settle at code 16; the kick run starts from that state with the settling count's flip-flops set to 15, so that it simulates only the rising edge that ends the count and the falling edge that raises cmp_clk. It prints `strobe_shift_mv`, the move of the comparator's filtered input difference from that falling edge to the latch's decision, with the kicks on vreg and the logic's charge at both edges. In the CI run of commit ecd0541 the logic draws 0.17 to 0.26 pC from vreg at the strobe's falling edge and 0.27 to 0.34 pC at the rising edge before it, and vreg dips by 6.5 to 12.1 mV after the strobe, mostly from the comparator's own preamplifier enable, which moves its filtered input difference by 1.12 to 1.80 mV toward "vreg low" when it decides, against the own limit of 2 mV (Design failures, "Comparator enable moves vreg at the strobe").

The planted fault `tests/faults/logic_cmp_sense.patch` reads `cmp_out` the wrong way round in the bit decision. Every search then runs to code 0 or 31, and sar_bench reports 73 failures.

### Flow

`benches/logic_flow.py` runs the stock OpenROAD flow of the kit (`$FLOW_HOME`, platform ihp-sg13g2) from `flow/config.mk` through `make finish` in `build/logic/flow`, on 2 cores, and stops with an error if any step fails. It then times the routed design once for each corner with `flow/timing.tcl`, which reads only that corner's Liberty, extracts the parasitics with the platform's OpenRCX rules, and scales R and C by 1.11 at slow and 0.89 at fast because the kit ships one set of rules. `violations` is the sum of the detailed router's DRC count, the antenna-violating nets, the flow's final slew, capacitance, fanout, setup and hold violation counts, and the slew, capacitance and fanout violations of each corner. The DRC report and the route metrics must agree on the count.

| Setting | Value | Reason |
|---|---|---|
| clock | 1000 ns (1 MHz), 0.1 ns uncertainty | the tester clock |
| derate | 0.95 early, 1.05 late, in `flow/tokar_trim.sdc` | kept in the SDC that every step after synthesis reads, and read by the final timing |
| input delay | 200 ns for `start` and `rst_n`, 100 ns after the falling edge for `cmp_out` | `cmp_out` answers the strobe, which leaves on the falling edge |
| output delay | 200 ns, 10 fF load | |
| CORNERS | slow fast, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES | the flow repairs both corners |
| HOLD_SLACK_MARGIN | 0.25 ns | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing (`flow/fill.tcl`) | no decap cells, and the router then routes around the fillers cleanly |
| die, core | 110 um square, 70 um square | 115 cells and 19 flip-flops at 54% utilization |

Note that this OpenSTA crashes in its fanout count unless the fanout limit has been looked up first, which `flow/timing.tcl` does.

| Command | What it does |
|---|---|
| `make logic-bench` | runs the cocotb bench and prints each miss and `failures` |
| `make logic-reset` | runs the reset test and prints `unknown_outputs` |
| `make logic-flow` | runs the flow and the timing of both corners, about one minute |
