Sign-off runs
=============

CI runs ``signoff run`` on ``signoff/tokar.toml`` (every row of the
specification and the project's own rows, at tt, slow and fast, with the planted
faults) and on ``signoff/tokar_core.toml`` (the drawn core's DRC, LVS,
extraction, its own row and the layout fault). In every bench of the whole
circuit the regulation core is its drawn and extracted netlist (Magic,
capacitance only, ``parasitics = "c"``), with the fingers of each MOS written as
one device of ng fingers by ``scripts/merge_fingers.py`` (681 devices as 235,
the ten trim switches as ten; Design failures, "Trim switches: one device a
switch in the simulated netlist"), which signoff matches against the schematic
in every run, while the bias cell and the comparator,
not drawn yet, run from their schematics. signoff therefore prints these rows as
"met on the schematic". The bias cell's and the comparator's own rows are
schematic runs of those blocks.

Benches
-------

The benches in ``benches/`` are plain ngspice decks, one per figure of the
specification, and command benches for the figures that need several runs. The
small-signal benches (psrr, noise, loop, vrm_loop) run through
``scripts/settled.py``, which settles the deck's own circuit by a supply-ramp
transient and starts Newton from that state, with every bipolar that the settled
state leaves off flagged off and a 1e14 ohm shunt on every node (Design
failures, "Small-signal operating point failed on the extracted core").

Transients solve with KLU (the configuration's ``[spice] options``), and the
noise decks name Sparse, which .noise needs. The drift bench
(``benches/drift.py``) trims each mismatch sample through the co-simulated
logic at 27 C, 1.3 V and 50 uA. Each of its three hold decks, at 0, 27 and
70 C, then powers the circuit up from zero at its own temperature with the
trimmed code, steps through 1.2 and 1.45 V and 0 and 100 uA, and runs the mid
code's steps from the end of that power-up, so that each sample's time to
regulation is printed at each temperature (row drift_startup, design review
finding 31). The holds run in segments: each prints its end and writes its node
voltages, and a segment that stalls runs again alone from the voltages at its
start (held by .ic, on Sparse, which KLU refuses there), at 400 ns, then under
the trapezoidal rule, then at 100 ns, at most four reruns a hold deck, each
logged (Design failures, "Shunt npn stalled at the larger step", "Why the runs
stop: one solve turns every node to NaN" and "Drift restarts refused their node
voltages under KLU"). The threshold, fail-safe and steady benches of the flag
run through ``benches/flag_run.py``, which reruns a stalled deck under the
other integration method, then at three quarters of its largest step, and then
at a finer step (Design failures, "Clean-clone CI run of 41aa355: runs past
their time-outs"). The fail-safe and steady benches settle their own circuit
once, a power-up at the corner's supply and then 1.30 V, write its node
voltages, and run the figures that do not judge a power-up (the overload and
the slow fall, the threshold ramps and the holds) from that state; the kick
bench settles its own circuit the same way, and the limit bench powers up once
and runs its overloads from that state in the same transient. ngspice cuts its
trtol from 7 to 1 for the whole circuit once an XSPICE device is in it, here
the bridges of the co-simulated logic, so the trim runs of drift and system
set ``xtrtol=7`` to keep the default of every other bench.

A stop is read from its last accepted time point with
``scripts/last_point.py``, which runs a copy of the deck with every node saved
and prints the nodes outside the rails, the terminals of the device that
ngspice names and the nodes that moved most before the stop (design review
finding 28).

Run time
--------

The clean-clone CI run of commit 2cd55ab, the last that ran through, took 50.8
minutes (3,045 s from the first apt step to the verdict) on 8 cores, with an
empty HOME and nothing else running, against the 40 minutes that CI is held
to. The rows of ``tokar`` took 2,836 s and its planted faults 178 s; that run
ended SIGNOFF FAIL (Design failures, "Clean-clone CI run of 2cd55ab: a drift
sample out of reruns, and the flag's model"), so ``tokar_core`` did not run in
it. Its benches summed 338.0 minutes, 8 % of them in reruns of stalled runs,
against 545.0 minutes in the run of 791eb38 and the 200 that the plan allows
(design review finding 29). The drift bench is 61 % of it; three of its slow
samples crawled (Design failures, "Drift holds at slow and 0 C crawled for three
samples").

The time of each bench comes from the run folders of that run
(``python3 scripts/bench_times.py``), since the sign-off report holds no time
per bench: a run's time spans the first to the last file written in its
folder, and a rerun is a simulation, from its deck to the end of its log, whose
name ends in ``_method``, ``_second``, ``_trap``, ``_fine`` or ``_rerun``. The last column is the bench's summed time in the
clean-clone CI run of 791eb38, before this work.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time
     - Longest run
     - Reruns
     - Before (791eb38)
   * - drift
     - 30
     - 204.9 min
     - 20.9 min
     - 4 %
     - 328.8 min
   * - bod_threshold
     - 93
     - 43.5 min
     - 1.0 min
     - 21 %
     - 11.3 min
   * - bod_steady
     - 3
     - 15.4 min
     - 8.5 min
     - 40 %
     - 34.8 min
   * - comparator
     - 33
     - 14.5 min
     - 0.5 min
     - 0 %
     - 17.4 min
   * - bod_failsafe
     - 6
     - 11.8 min
     - 2.3 min
     - 5 %
     - 36.0 min
   * - model
     - 3
     - 9.1 min
     - 3.4 min
     - 24 %
     - 12.5 min
   * - startup
     - 6
     - 6.9 min
     - 2.1 min
     - 0 %
     - 23.0 min
   * - limit
     - 3
     - 6.8 min
     - 2.4 min
     - 0 %
     - 19.3 min
   * - kick
     - 3
     - 5.9 min
     - 2.2 min
     - 10 %
     - 10.5 min
   * - system
     - 3
     - 5.5 min
     - 1.9 min
     - 0 %
     - 17.5 min
   * - sweep
     - 3
     - 3.6 min
     - 1.2 min
     - 0 %
     - 11.4 min
   * - noise
     - 6
     - 1.7 min
     - 0.3 min
     - 0 %
     - 3.8 min
   * - loop
     - 6
     - 1.5 min
     - 0.4 min
     - 11 %
     - 3.8 min
   * - vrm_loop
     - 6
     - 1.4 min
     - 0.3 min
     - 0 %
     - 3.7 min
   * - bod
     - 3
     - 1.4 min
     - 0.5 min
     - 0 %
     - 3.7 min
   * - ptat
     - 6
     - 1.2 min
     - 0.4 min
     - 0 %
     - 1.7 min
   * - bod_typ
     - 1
     - 0.9 min
     - 0.9 min
     - 0 %
     - 1.2 min
   * - sar_flow
     - 1
     - 0.9 min
     - 0.9 min
     - 0 %
     - 0.9 min
   * - psrr
     - 3
     - 0.6 min
     - 0.2 min
     - 0 %
     - 1.6 min
   * - load
     - 3
     - 0.5 min
     - 0.2 min
     - 0 %
     - 1.7 min
   * - iq
     - 1
     - 0.2 min
     - 0.2 min
     - 0 %
     - 0.6 min
   * - sar_bench
     - 1
     - 0.0 min
     - 0.0 min
     - 0 %
     - 0.0 min
   * - sar_reset
     - 1
     - 0.0 min
     - 0.0 min
     - 0 %
     - 0.0 min
   * - all
     - 224
     - 338.0 min
     -  
     - 8 %
     - 545.0 min

History
-------

.. list-table::
   :header-rows: 1

   * - Commit
     - CI run
     - Bench time
     - What changed
   * - b20b6a5
     - 39.2 min
     -
     - trim switches back to 10 um fingers
   * - 5c7cdee
     - 52 min
     -
     - model bench and logic flow, with other work on the cores
   * - 4b1c45d
     - 46.9 min
     -
     - kick run outside CI
   * - 7c8eb4c
     - 46.4 min
     - 346.5 min
     - drift holds settle 6 us after each step
   * - ecd0541
     - 38.5 min
     - 280.1 min
     - trim runs keep the default trtol, and the kick bench joins CI
   * - 376b909
     - 35.3 min
     -
     - one rerun helper for stalled runs
   * - 3857efb
     - 33.2 min
     - 241.0 min
     - centred output, sweep and start-up by the trapezoidal rule
   * - 53fc4de
     - 70 min
     -
     - the brown-out flag and its benches
   * - 04b210d
     - 85.0 min
     - 610.3 min
     - flag filter of 0.6 pF, rerun ladders; drift runs past their 15 minutes
   * - ca3c02a
     - 77.2 min
     -
     - flag filter back to 0.29 pF (the project's CI run, which prints part of its output)
   * - 41aa355
     - 90.4 min
     - 605.2 min
     - the same circuits, with hand runs beside it for part of the time
   * - 791eb38
     - 79.5 min
     - 545.0 min
     - threshold bench through the ladder, a third rerun, longer time-outs
   * - d25f370
     - 54.4 min
     - 425.8 min
     - KLU, drift holds from one power-up a temperature, the flag's 25 nA filter and settled starts, the core's fingers merged; drift runs voided by their rerun notes
   * - 2cd55ab
     - 50.8 min
     - 338.0 min
     - rerun notes without the simulator's words, settle reruns, the model's threshold ladder
