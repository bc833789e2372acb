# TOKAR

TOKAR is a trimmed current-mode 0.9 V supply regulator on IHP SG13G2 for the microphone preamplifier of a hearing-aid chip. It runs from one zinc-air cell (1.2 V to 1.45 V, seen through 20 ohm), needs no external component, limits its own load current and is trimmed once, at 27 C, by five bits.

The circuit is the current-mode series regulator of van der Woerd, Serdijn, van Beynhem and Janse, "Low-Power Current-Mode 0.9-V Voltage Regulator" (Sections II and III). A follower of two npn13G2 (Q2, Q1) holds `vreg = Vbe(Q2) + Vrm` across a low-ohmic reference whose current `Ibias` flows in the shunt Q1. A quarter-size copy Q3 senses it, the sense mirror returns it to node S against the PTAT current `Ilim`, and the amplifying mirror M6:M7 feeds 30 (Ilim - Ibias) back into vreg, so the load current is limited to about 30 Ilim. Vrm is a PTAT current Ip through the whole of R1 less a Vbe/R current Ic taken out of its upper part Rtop, which gives a blend of Vbe and PTAT with no first-order temperature coefficient. Five binary-weighted segments of the lower part of R1, which carries Ip alone, trim the output in steps near 3.4 mV.

The brown-out flag `tokar_bod` tells the rest of the chip whether it can rely on vreg. Its output `cell_ok` is 1 while vdd is above the falling threshold, the regulator regulates and `code_valid` is high, and it stays 0 after any of them fails until vdd is back above the rising threshold. A divider of rhigh units (Ra 11, Rb 27.5, Rh 2.5) sets the thresholds at `vreg (Ra + Rb + Rh) / (Rb + Rh)` falling and `vreg (Ra + Rb) / Rb` rising, 1.230 V and 1.260 V by design at 0.900 V, and a filter that charges 0.29 pF at some 25 nA either way keeps any turn of its comparator shorter than 4 us from cell_ok.

```
 vdd ─┬────────────────────┬──────────────────────────┐
      tokar_ptat           tokar_mirror               │
      ΔVbe 4:96, start-up  M4:M5 1:4  ──► S ◄── ilim   M6:M7 1:30 ──► vreg
      │ ilim ─────────────────────────────┘                         │
      │ ip, ib2 ──► tokar_vrm: vreg ─ Rtop ─ tap ─ Rbot + trim ─ b  │
      │                                  ▲ Ic (Vbe/R)           │    │
      │ ib1 ──────► tokar_vbe: Q2 (base b) ─ M8:M9 ─ Q1 shunt on vreg, Q3 sense ─► M4
      │                                   Cc from vreg to Q1's base
      │ ibod ─────► tokar_bod: vdd divider against vreg, gated by iok (Ibias/10 from M4k) and code_valid ──► cell_ok
   vref_test ──► tokar_comparator (inp = vreg) ──► rtl/tokar_trim.sv ──► trim0..4
```

## Results

Every figure below comes from the clean-clone CI run of commit 2cd55ab (`.ci/run` with an empty HOME, 2026-12-24, 50.8 minutes on 8 cores, 338.0 bench-minutes, over the 40 minutes and the 200 bench-minutes that CI is held to: Design failures, "CI run over its 40 minutes" and Sign-off runs). That run ended SIGNOFF FAIL for `tokar`: the drift run at fast, sample 4, ran out of its segment reruns, and the flag's model row missed at slow; both are mended in commits 570a241 and bbf4abb (Design failures, "Clean-clone CI run of 2cd55ab: a drift sample out of reruns, and the flag's model"), whose clean-clone CI run the closing note of the bench-cost issue reports. "Extracted core" means the whole circuit with the regulation core as its drawn and extracted netlist (capacitance only, the fingers of each MOS as one device) and the bias cell, comparator and flag as schematics, which signoff prints as "met on the schematic". Rows with mismatch give the range over 10 samples a corner (9 at fast for the drift rows).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| function (system: start-up, self-trim, load steps) | 15 mV | 0.57 mV | 0.45 mV | 2.53 mV | extracted core |
| accuracy (drift: trim at 27 C, hold over 0 to 70 C, supply and load) | 15 mV | 0.61 to 3.17 mV | 0.89 to 3.32 mV | 0.43 to 2.95 mV | extracted core |
| untrimmed, code 16 (stretch) | 40 mV | 0.73 to 11.22 mV | 1.55 to 15.41 mV | 1.44 to 9.49 mV | extracted core |
| trim code found (no row) | | 13 to 18 | 12 to 17 | 13 to 18 | extracted core |
| drift_startup (own), each hold's power-up at 0, 27 and 70 C | 100 us | 13.1 to 24.6 us | 19.9 to 34.4 us | 7.5 to 16.5 us | extracted core |
| load_regulation | 10 mV | 0.50 mV | 0.72 mV | 0.37 mV | extracted core |
| current_limit, current_limit_short | 150 to 600 uA | 280, 277 uA | 217, 218 uA | 367, 362 uA | extracted core |
| psrr, 1.2 V and 100 uA | 40 dB | 53.5 dB | 52.3 dB | 54.8 dB | extracted core |
| noise, 0 and 100 uA | 20 uV | 14.7, 14.8 uV | 14.5, 14.7 uV | 15.0, 15.1 uV | extracted core |
| quiescent, with the flag | 60 uA | 41.8 uA | | | extracted core |
| phase_margin, 0 and 100 uA | 45 deg | 53.6, 69.8 deg | 54.2, 70.3 deg | 53.5, 68.8 deg | extracted core |
| startup, 10 us ramp (1 ms ramp settles with the supply) | 100 us | 21.6 us | 35.6 us | 12.4 us | extracted core |
| no_oscillation | 1 mV | under 2 nV | under 2 nV | under 2 nV | extracted core |
| comparator_offset, 30 samples | 1 mV sigma | 0.50 mV | | | schematic |
| trim_span | 100 mV | 105.2 mV | 104.2 mV | 106.3 mV | extracted core |
| trim_step_min, trim_step_max | 2.4, 4.0 mV | 3.39, 3.43 mV | 3.35, 3.43 mV | 3.43, 3.43 mV | extracted core |
| model_agreement | 3 mV | 0.50 mV | 0.76 mV | 0.58 mV | model against extracted core |
| lv_max_system, lv_max_startup, lv_max_limit (own) | 1.2 V | 0.98, 1.03, 1.11 V | 0.98, 1.04, 1.10 V | 0.96, 1.03, 1.10 V | extracted core |
| ptat_ip, ptat_ilim, ptat_ib1, ptat_ib2 (own) | 4-9, 6-15, 0.25-0.65, 0.6-1.6 uA | 6.00, 9.73, 0.398, 0.973 uA | 4.96, 7.73, 0.329, 0.785 uA | 7.62, 12.67, 0.501, 1.255 uA | schematic |
| vrm_startup_ic (own) | 1.0 to 2.5 uA | 1.81 uA | 1.79 uA | 1.75 uA | extracted core |
| vrm_phase_margin (own) | 45 deg | 75.5 deg | 77.9 deg | 72.7 deg | extracted core |
| strobe_shift (own, kick bench) | 2 mV | 0.88 mV | 0.71 mV | 1.25 mV | extracted core, logic as kit cells |
| logic_bench, logic_reset, logic_routed | 0 | 0, 0, 0 | | | RTL, routed logic |
| logic_slack_slow, logic_slack_fast (hold) | 0 ns | 0.747, 0.244 ns | | | routed logic |

The noise stretch (8 uV) is missed at every corner. `core_vreg`, the drawn core's own row, ran in `tokar_core`, which that run did not reach after `tokar` failed; in the `signoff run` of `tokar_core` at commit 9cc360a it passed with every check (DRC, LVS, extraction, core_vreg and its layout fault). The trim logic's benches and flow are described in the Trim logic page, and the run's time and each bench's share in the Sign-off runs page.

## Brown-out flag results

The flag's figures come from the same run. Its steady row is met at tt and slow and pending at fast, where every run of its rerun ladder stopped at 265.000 us on a strobe edge; a copy of that deck with `selft=0` on every npn13G2 ran through with 0 toggles (Design failures, "Steady bench at fast stops on a strobe edge"). The core is extracted, and the bias cell, comparator and flag are schematics.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| bod_fall, 10 samples at 0, 27 and 70 C, vreg 0.897 and 0.903 V | 1.210 to 1.250 V | 1.219 to 1.237 V | 1.219 to 1.237 V | 1.219 to 1.238 V | schematic flag and bias cell |
| bod_hysteresis, same runs | 20 to 40 mV | 30.8 to 32.3 mV | 31.1 to 32.6 mV | 30.4 to 31.9 mV | schematic flag and bias cell |
| bod_filter (own), same runs: cell_ok's move while a 4.2 us supply pulse turns the comparator | 0.1 V | 0.06 mV | 0.04 mV | 0.42 mV | schematic flag and bias cell |
| bod_hysteresis_typ, nominal part at vreg 0.900 V | 20 to 40 mV | 33.5 mV | | | schematic flag and bias cell |
| bod_current, at 1.45 V | 2.5 uA | 1.55 uA | 1.24 uA | 2.07 uA | schematic flag and bias cell |
| bod_response, 1.30 V to 1.20 V and back | 20 us | 10.2 to 10.6 us | 12.9 to 14.5 us | 7.6 to 8.1 us | extracted core |
| bod_failsafe, 10 us and 1 ms ramps | 0.1 V | 0.019 V | 0.025 V | 0.031 V | extracted core |
| bod_steady | 0 toggles | 0 | 0 | no figure (pending, 'tool:') | extracted core |
| bod_model | 5 mV | 3.76 mV | 7.92 mV (1.22 mV in a `signoff sim` run at commit bbf4abb) | 0.94 mV | model against schematic flag |

## Blocks and pins

| Block | File | Ports |
|---|---|---|
| PTAT source | `cells/tokar_ptat.spice` | vdd vss ilim ip ib1 ib2 ibod |
| Vbe generator | `cells/tokar_vbe.spice` | vdd vreg vss b ib1 base sense |
| Vrm network | `cells/tokar_vrm.spice` | vdd vreg vss b ib2 trim0..trim4 |
| Mirrors | `cells/tokar_mirror.spice` | vdd vreg vss sense ilim iok |
| Comparator | `cells/tokar_comparator.spice` | vreg vss inp inn clk out |
| Brown-out flag | `cells/tokar_bod.spice` | vdd vss vreg ibod iok code_valid cell_ok |
| Core (drawn) | `cells/tokar_core.spice`, `layout/tokar_core.py` | vdd vreg vss ilim ip ib1 base ib2 trim0..trim4 iok |
| Top | `cells/tokar.spice` | vdd vss vreg trim0..trim4 cmp_clk cmp_out vref_test code_valid cell_ok |
| Trim logic | `rtl/tokar_trim.sv` | clk rst_n start cmp_out trim[4:0] cmp_clk done |

| Pin of `tokar` | Direction | Range |
|---|---|---|
| vdd | supply | 1.2 V to 1.45 V, 20 ohm source |
| vss | ground | |
| vreg | output | 0.900 V, 0 to 100 uA, 100 pF on chip belonging to the load |
| trim0..trim4 | input | vreg-level logic, code 0 gives the lowest output |
| cmp_clk | input | vreg-level strobe, compares while high |
| cmp_out | output | 1 when vreg is above vref_test, held until the next strobe |
| vref_test | input | 0.9017 V from the tester during trim |
| code_valid | input | vreg-level logic, high once the code is valid: fuses loaded, or the trim logic's done at test |
| cell_ok | output | vreg level, 1 while vdd is above the brown-out threshold, the regulator regulates and code_valid is high |

The joint base of Q1 and Q3 is a pin of the core (`base`), which `tokar` joins to `ib1` and which the loop bench opens around the extracted core. The Vrm network sinks Ip at `b` itself, so it has no `ip` pin. The bias cell sinks the flag's 0.25 uA of bias at `ibod`, and the small unit M4k of the sense mirror gives the flag a tenth of Ibias at `iok`, which the core brings out. In the Vrm network the start-up sense Qs, a Vbe/R detector that can sink far more than its 6 nA load, is kept out of deep saturation by Mq, an hv NMOS follower from vdd with its gate on vreg, which holds its collector 0.21 to 0.32 V above vss once vreg is up and is off while vreg is low (Design failures, "Flag benches stopped on an npn13G2 thermal node").

The one pole-splitting capacitor is Cc, 3.75 pF of MIM from vreg to the joint base of Q1 and Q3. The amplifying mirror has no Miller capacitor at S, because emitter resistors of 52 kohm on Q1 and Q3 and small M6 and M7 keep the pole at S above 10 MHz, and a capacitor there with a nulling resistor lost 13 to 20 deg at the slow corner and no load on the schematic core (Design failures, "Miller capacitor at the amplifying mirror, tried again"). The comparator has a two-stage preamplifier in front of its StrongARM latch, because a StrongARM alone with its inputs near the top of the 0.9 V rail had 3.5 mV of offset.

## Layout of the core

![tokar_core](doc/tokar_core.png)

`layout/tokar_core.py` places the kit's PCells with `klayout.db` and draws every wire itself. The npn13G2 is the kit's fixed cell, since the PCell fails the kit's rule deck. Seven rows hold the mirrors (M8:M9, M4:M5 and M6:M7 in common centroid), the interdigitated Vbe/R mirror Md, Mc1, Mo, the npn13G2 row with Q3 in the middle of Q1's four units, the emitter resistors and trim units, R2 (62 units of 20.38 um) with Rtop's nine equal units spread through it, the ten 400 um trim switches (40 fingers of 10 um each, the widest finger that the kit's lv MOS model covers) and the pin buffers. Every array has end dummies. `scripts/merge_fingers.py` writes Magic's extraction with the fingers of each MOS as one device of ng fingers, which the kit's MOS subcircuits hand to the model as nf, so the whole-circuit runs simulate 235 devices for the core's 681 and each trim switch as one; signoff matches that netlist against the schematic in every run (Design failures, "Trim switches: one device a switch in the simulated netlist").

The MIM capacitors Cc, Cb (the bypass across R1) and Cn lie over the rows. Every pin, and every inner net that a bench probes, is labelled on metal4 in the top cell. `signoff/tokar_core.toml` runs the kit's DRC, LVS, the capacitive extraction and the row core_vreg, and plants a layout fault (one M5 unit wired to the wrong net) that LVS catches. In the CI run of commit 791eb38 the drawn core covers 49,474 um2 with 2,579 fF of extracted wiring.

## Trim procedure

The part is trimmed at 27 C, 1.3 V and 50 uA of load. The tester holds vref_test at 0.9017 V, half a step above 0.900 V, and clocks the trim logic at 1 MHz. After a rising edge of `start`, the logic sets each bit from the most significant on a rising clock edge, waits 16 clocks, strobes the comparator on a falling edge and clears the bit if cmp_out is 1. After five bits, 86 clocks in all, `done` rises and the code is held. The chip's fuses then supply the code. Code 16 is the untrimmed setting, and the mean part trims within one step of it.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys, OpenROAD, KLayout and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | what CI runs: the build, the tests in `tests/`, `signoff run` on each configuration in `signoff/`, and `signoff/pending` |
| `make sim` | the whole circuit (start-up, self-trim through the co-simulated logic, load steps) at tt |
| `make layout` | draws the core into `build/gds/tokar_core.gds` and its picture `doc/tokar_core.png`, and writes the core's extraction with the fingers of each MOS as one device (`build/extracted/tokar_core_merged.spice`), which the whole-circuit runs simulate |
| `make crossings` | outside CI: each block's shortest bench at the four crossings of the ranges, into `doc/crossings.rst` |
| `make yield` | outside CI: the trim yield from the model and a whole sign-off run (`SIGNOFF_RUN`), into `doc/yield.rst` |
| `make plots`, `make datasheet` | outside CI: the datasheet's plots and `doc/datasheet.md` from a whole sign-off run |

The benches are in `benches/`: ngspice decks, one for each figure, and the command benches (`drift.py`, `kick.py`, `model_bench.py` and the logic's `logic_bench.py`, `logic_reset.py`, `logic_flow.py`). `scripts/` holds the runners that the benches share, the generators of the documents, `merge_fingers.py` (the core netlist that the whole-circuit runs simulate), `bench_times.py` (each bench's time and rerun share in a run) and `last_point.py` (the last accepted time point of a stopped transient). `signoff/tokar.limits.toml` is a copy of the locked limits and is never edited.

The pages in `doc/` are the datasheet, the Model, Trim yield, Trim logic, Sign-off runs (how the benches run and each bench's time) and Crossings pages, the Design review with the run that covers each finding, and Design failures, each with its cause and fix. The datasheet, Trim yield and Crossings pages are generated.
