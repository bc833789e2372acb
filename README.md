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

Every figure below comes from the whole sign-off run of CI on a clean clone (`.ci/run` of commit b20b6a5, 2026-12-22, which ended SIGNOFF OPEN for `tokar` with only the rows of `signoff/pending` open and SIGNOFF PASS for `tokar_core`), whose table is `build/signoff/tokar/spec/table.md`. In every bench of the whole circuit the regulation core is its drawn and extracted netlist (Magic, capacitance only, `parasitics = "c"`), while the bias cell and the comparator, not drawn yet, run from their schematics; signoff therefore prints these rows as "met on the schematic". The bias cell's and the comparator's own rows are schematic runs of those blocks. The specification marks accuracy, load regulation, supply rejection, noise and phase margin "extracted core": all five are judged on it.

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
| core_vreg (`signoff/tokar_core.toml`) | 0.85 to 0.95 V | 0.914 V | 0.919 V | 0.909 V | core: the core alone at code 16 and 50 uA, ideal bias sinks | extracted core |

The small-signal benches (psrr, noise, loop, vrm_loop) run through `scripts/settled.py`, which settles the deck's own circuit by a supply-ramp transient and starts Newton from that state, with every bipolar that the settled state leaves off flagged off and a 1e14 ohm shunt on every node (Design failures, "Small-signal operating point failed on the extracted core"). The drift bench (`scripts/drift.py`) trims through the co-simulated logic and then holds the code in short transients at each temperature; a hold that stalls on its supply ramp is run once more at a 50 ns step, and both logs are kept; in the CI run above two holds, of slow samples 1 and 2, were rerun (Design failures, "Shunt npn stalled at the larger step").

### Run time

The clean-clone CI run took 39.2 minutes (2,351 s from the first apt step to the printed pending list) on 8 cores. The time of each bench, from the run folders of that run (`python3 scripts/bench_times.py`; the sign-off report holds no time per bench):

| Bench | Runs | Summed run time | Longest run |
|---|---|---|---|
| drift | 30 | 213.0 min | 8.8 min |
| system | 3 | 17.1 min | 5.9 min |
| startup | 6 | 16.5 min | 4.8 min |
| comparator | 33 | 15.0 min | 0.5 min |
| limit | 3 | 13.6 min | 4.7 min |
| sweep | 3 | 8.8 min | 3.0 min |
| loop | 6 | 2.6 min | 0.5 min |
| vrm_loop | 6 | 2.5 min | 0.4 min |
| noise | 6 | 2.3 min | 0.4 min |
| ptat | 6 | 1.4 min | 0.4 min |
| psrr | 3 | 1.3 min | 0.5 min |
| load | 3 | 1.0 min | 0.4 min |
| iq | 1 | 0.3 min | 0.3 min |
| all | 109 | 295.3 min | |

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

Every pin is strapped on metal3 to its net's metal4 track in the channel above or below its row, metal5 spines join a net's tracks, and the three MIM capacitors (Cc; Cb, the bypass across R1 from vreg to b; Cn, the Vbe/R source's dominant pole at nc) lie over the rows on topmetal1. Every pin, and every inner net that a bench probes, is labelled on metal4 in the top cell. `signoff/tokar_core.toml` runs the kit's DRC (clean), LVS (a match), the capacitive extraction, and one row on the core alone (`benches/core.sp`, biased by ideal sinks: 0.909 to 0.919 V at code 16 and 50 uA over the three corners); it also plants a layout fault (one M5 unit wired to the wrong net), which LVS catches. Core area 48,831 um2 and wiring 2,578 fF, from the extracted layout in the clean-clone CI run of b20b6a5 (`signoff/tokar_core.toml`). The whole circuit's configuration simulates the extracted core in every bench; the bias cell and the comparator are not drawn yet and run from their schematics.

## Trim procedure

The part is trimmed at 27 C, 1.3 V and 50 uA of load. The tester holds vref_test at 0.9017 V, half a step above 0.900 V, and clocks the trim logic at 1 MHz. After `start`, the logic sets each bit from the most significant on a rising clock edge, waits 16 clocks, strobes the comparator on a falling edge and clears the bit if cmp_out is 1. After five bits `done` rises and the code is held; the chip's fuses then supply it. The whole search takes 86 clocks.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit (start-up, self-trim through the co-simulated logic, load steps) at the typical corner and prints its result |
| `make layout` | draws the regulation core with `layout/tokar_core.py` (KLayout and the kit's PCells) into `build/gds/tokar_core.gds`, and its picture `doc/tokar_core.png` |
| `make crossings` | outside CI: runs the shortest bench of each block once at the four crossings of the specification's ranges and writes `doc/crossings.rst` |
| `make test` | what CI runs: builds the logic, runs the project's own tests in `tests/`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

The benches in `benches/` are plain ngspice decks, one per figure of the specification. `drift` is a command bench (`scripts/drift.py`) that trims at 27 C and holds the code at 0, 27 and 70 C; psrr, noise and loop are decks run through `scripts/settled.py`. `signoff/tokar.limits.toml` is a copy of the locked limits and is never edited. The Design review, with the test that covers each finding, and Design failures, each failure met so far with its cause and fix, are in `doc/`.
