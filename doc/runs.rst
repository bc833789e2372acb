Sign-off runs
=============

CI runs ``signoff run`` on ``signoff/tokar.toml`` (every row of the
specification and the project's own rows, at tt, slow and fast, with the planted
faults) and on ``signoff/tokar_core.toml`` (the drawn core's DRC, LVS,
extraction, its own row and the layout fault). In every bench of the whole
circuit the regulation core is its drawn and extracted netlist (Magic,
capacitance only, ``parasitics = "c"``), while the bias cell and the comparator,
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

The drift bench (``benches/drift.py``) trims each mismatch sample through the
co-simulated logic at 27 C, 1.3 V and 50 uA, and then holds the code in short
transients at 0, 27 and 70 C, each stepping through 1.2 and 1.45 V and 0 and
100 uA. A hold that stalls is run once more at a 400 ns step, which moves
every time point, and then at a 50 ns step, and every log is kept (Design
failures, "Shunt npn stalled at the larger step" and "Why the runs stop: one
solve turns every node to NaN"). The threshold, fail-safe and steady benches
of the flag run through ``benches/flag_run.py``, which reruns a stalled deck
under the other integration method, then at three quarters of its largest
step, and then at a finer step (Design failures, "Clean-clone CI run of
41aa355: runs past their time-outs"). ngspice cuts its trtol from 7 to 1 for
the whole circuit once an XSPICE device is in it, here the bridges of the
co-simulated logic, so the trim runs of drift and system set ``xtrtol=7`` to
keep the default of every other bench.

Run time
--------

The clean-clone CI run of commit 791eb38 took 79.5 minutes (4,768 s from the
first apt step to the printed pending list) on 8 cores, with nothing else
running, against the 40 minutes that CI is held to (Design failures, "CI run
over its 40 minutes"). The rows of ``tokar`` took 4,460 s and its planted faults
229 s, and the rest went to the venv, the logic, the layout and ``tokar_core``.
The drift bench takes 60 % of the bench time.

The time of each bench comes from the run folders of that run
(``python3 scripts/bench_times.py``), since the sign-off report holds no time
per bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed run time
     - Longest run
   * - drift
     - 30
     - 328.8 min
     - 16.1 min
   * - bod_failsafe
     - 6
     - 36.0 min
     - 7.6 min
   * - bod_steady
     - 3
     - 34.8 min
     - 15.5 min
   * - startup
     - 6
     - 23.0 min
     - 6.9 min
   * - limit
     - 3
     - 19.3 min
     - 6.6 min
   * - system
     - 3
     - 17.5 min
     - 6.1 min
   * - comparator
     - 33
     - 17.4 min
     - 0.7 min
   * - model
     - 3
     - 12.5 min
     - 4.3 min
   * - sweep
     - 3
     - 11.4 min
     - 3.8 min
   * - bod_threshold
     - 33
     - 11.3 min
     - 0.6 min
   * - kick
     - 3
     - 10.5 min
     - 3.6 min
   * - loop
     - 6
     - 3.8 min
     - 0.7 min
   * - noise
     - 6
     - 3.8 min
     - 0.7 min
   * - vrm_loop
     - 6
     - 3.7 min
     - 0.7 min
   * - bod
     - 3
     - 3.7 min
     - 1.3 min
   * - load
     - 3
     - 1.7 min
     - 0.6 min
   * - ptat
     - 6
     - 1.7 min
     - 0.5 min
   * - psrr
     - 3
     - 1.6 min
     - 0.6 min
   * - bod_typ
     - 1
     - 1.2 min
     - 1.2 min
   * - sar_flow
     - 1
     - 0.9 min
     - 0.9 min
   * - iq
     - 1
     - 0.6 min
     - 0.6 min
   * - sar_bench
     - 1
     - 0.0 min
     - 0.0 min
   * - sar_reset
     - 1
     - 0.0 min
     - 0.0 min
   * - all
     - 164
     - 545.0 min
     -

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
