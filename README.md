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

Every figure below comes from the schematic (transistors with estimated wire loads): no layout is drawn yet and the model is not built yet. The figures marked sim come from `signoff sim signoff/tokar.toml BENCH --corner C` on the last commit of 2026-12-21; those marked bench come from the same decks run through ngspice by hand with the corner's models, on the design state of that day named in the note. A whole `signoff run` of this state has not completed yet, so no row is signed off.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| function_typ, system.error_mv | 15 mV | 1.6 mV (code 12) | tt | signoff run of the last commit, system bench, schematic |
| function, system.error_mv | 15 mV | 1.6 mV (code 4), 1.3 mV (code 15) | slow, fast | same run |
| comparator_offset | 1 mV sigma | 0.50 mV over 30 samples | tt | sim |
| comparator_polarity (own row) | 0 | 0 | tt | sim |
| noise | 20 uV | 14.5 uV (tt), 15.2 uV (fast) | tt, fast | bench, sim |
| noise_low (stretch) | 8 uV | 14.5 uV | tt | bench, missed |
| psrr at 1.2 V, 100 uA | 40 dB | 51.9 dB | tt | bench |
| phase_margin at 0 and 100 uA | 45 deg | 58.4 and 73.7 deg | tt | bench |
| quiescent | 60 uA | 40.1 uA | tt | bench |
| load_regulation | 10 mV | 0.48 mV | tt | bench |
| current_limit, current_limit_short | 150 to 600 uA | 279 uA, 282 uA | tt | bench |
| startup (10 us and 1 ms ramps) | 100 us | 49 us, 0 us | tt | bench |
| no_oscillation | 1 mV | below 1 uV | tt | bench |
| trim_span | 100 mV | 104.4, 103.4, 105.0 mV | tt, slow, fast | bench |
| trim_step_min, trim_step_max | 2.4 mV, 4.0 mV | 3.16 to 4.15 mV | all | bench, 4.15 mV missed at fast |
| accuracy (drift) | 15 mV | 6.7 to 12.5 mV over 4 samples | tt | signoff run, not completed |

The ac benches (psrr, noise, loop) need a dc operating point of the whole chip, which converges from the starting guess in `benches/nodeset.spice` at the typical corner but is not reliable at the slow corner yet; see doc/failures.rst.

## Blocks

| Block | File | Ports |
|---|---|---|
| PTAT source | `cells/tokar_ptat.spice` | vdd vss ilim ip ib1 ib2 |
| Vbe generator | `cells/tokar_vbe.spice` | vdd vreg vss b ib1 base sense |
| Vrm network | `cells/tokar_vrm.spice` | vdd vreg vss b ib2 trim0..trim4 |
| Mirrors | `cells/tokar_mirror.spice` | vdd vreg vss sense ilim |
| Comparator | `cells/tokar_comparator.spice` | vreg vss inp inn clk out |
| Core | `cells/tokar_core.spice` | vdd vreg vss ilim ip ib1 ib2 trim0..trim4 |
| Top | `cells/tokar.spice` | vdd vss vreg trim0..trim4 cmp_clk cmp_out vref_test |
| Trim logic | `rtl/tokar_trim.sv` | clk rst_n start cmp_out trim[4:0] cmp_clk done |

The Vbe generator brings the joint base of Q1 and Q3 out as `base`, which the core ties to `ib1` and the loop bench opens. The Vrm network takes the Ip sink on `b` itself, so it has no separate `ip` pin. The mirrors have no Miller capacitor at S: emitter resistors on Q1 and Q3 and a light node S keep the loop stable instead (see doc/failures.rst). The comparator has a two-stage preamplifier in front of its StrongARM latch, because a StrongARM alone with its inputs at the top of the 0.9 V rail had 3.5 mV of offset.

| Pin of `tokar` | Direction | Range |
|---|---|---|
| vdd | supply | 1.2 V to 1.45 V, 20 ohm source |
| vss | ground | |
| vreg | output | 0.900 V, 0 to 100 uA, 100 pF on chip belonging to the load |
| trim0..trim4 | input | vreg-level logic, code 0 gives the lowest output |
| cmp_clk | input | vreg-level strobe, compares while high |
| cmp_out | output | 1 when vreg is above vref_test, held until the next strobe |
| vref_test | input | 0.9017 V from the tester during trim |

## Trim procedure

The part is trimmed at 27 C, 1.3 V and 50 uA of load. The tester holds vref_test at 0.9017 V, half a step above 0.900 V, and clocks the trim logic at 1 MHz. After `start`, the logic sets each bit from the most significant on a rising clock edge, waits 16 clocks, strobes the comparator on a falling edge and clears the bit if cmp_out is 1. After five bits `done` rises and the code is held; the chip's fuses then supply it. The whole search takes 86 clocks.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit (start-up, self-trim through the co-simulated logic, load steps) at the typical corner and prints its result |
| `make test` | what CI runs: builds the logic, runs the project's own tests in `tests/`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

The benches in `benches/` are plain ngspice decks, one per figure of the specification. `drift` is a command bench (`scripts/drift.py`) that trims at 27 C and holds the code at 0, 27 and 70 C. `signoff/tokar.limits.toml` is a copy of the locked limits and is never edited. The design review and its covering tests are in `doc/design_review.rst`, and each design failure met so far is in `doc/failures.rst`.
