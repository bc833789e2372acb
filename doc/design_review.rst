Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete failing
case and the plan was corrected before the first circuit was drawn. A second
review of the plan added the last two findings. The status column says what the
first-cut transistor runs showed; the figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test and status
   * - 1
     - Comparator inputs swapped at the top level: a part at 0.905 V keeps every
       bit and ends 55 mV high.
     - serious
     - inp = vreg, inn = vref_test in ``tokar``
     - ``comparator`` bench, row comparator_polarity (+5 mV gives 1, -5 mV
       gives 0), and ``system`` at tt, which trims to within a step.
   * - 2
     - Follower loop uncompensated: two integrators at Q1's base and the output,
       15 degrees of margin.
     - serious
     - Cc (3.75 pF) from vreg to Q1's base, bypass across R1. The loop is opened
       at the joint base of Q1 and Q3 (finding 13).
     - ``loop`` at 0 and 100 uA, every corner; ``startup`` ripple; load steps in
       ``system``.
   * - 3
     - The current path slows the loop at no load: M6 carries 0.5 uA, so the
       pole at S sits inside the crossover of a path with 31 times the gain.
     - serious
     - Confirmed in simulation (1 degree of margin). Cm made it worse and was
       removed. Q1 and Q3 have 52 kohm emitter resistors, which cap the loop's
       transconductance, and S is kept light (small M6, M7 and Ilim sink) so its
       pole lies above the 2 MHz crossover.
     - ``loop`` at 0 uA, every corner.
   * - 4
     - PSRR budget left out M7's output conductance.
     - serious
     - Output impedance held low by the shunt loop up to its 2 MHz crossover;
       M7 is short (0.5 um) for the pole at S, and the margin is checked at
       1.2 V.
     - ``psrr`` at 1.2 V and 100 uA, every corner.
   * - 5
     - Noise budget left out MOS flicker noise in the Ip and Ic paths.
     - serious
     - Ip sunk by npn13G2 copies of the bias cell with rppd emitter resistors;
       Md, Mc1 and Mo of 400 um2.
     - ``noise`` at 0 and 100 uA, every corner.
   * - 6
     - The search truncates: with vref_test at 0.900 V the result lies up to a
       step below.
     - serious
     - vref_test held at 0.9017 V, half a step high.
     - ``system`` and ``drift``; the logic's cocotb bench (row logic_bench)
       checks the final code against the model of the search for every
       target code, with a clean and a noisy comparator.
   * - 7
     - lv Ilim sink at S overstressed when M6 turns off.
     - serious
     - Every device on S is sg13_hv.
     - ``system`` and ``startup`` print lv_max_v, the highest vreg in the run,
       which bounds every lv device; ``limit`` drives vreg down only.
   * - 8
     - Comparator kickback on unequal source impedances.
     - serious
     - Identical rppd and cap_cmim filters on both inputs; the preamplifier
       also keeps the latch's kick off the filters.
     - ``comparator`` bench with the tester's 50 ohm and 1.5 pF on inn and the
       regulator's output impedance on inp; kick figures printed.
   * - 9
     - A 1:8 bias cell does not fit the trim range.
     - serious
     - 1:24 cell as 4:96 unit instances.
     - ``drift`` untrimmed figure over mismatch; the model's trim yield
       (``make yield``, Trim yield page) over 10,000 drawn parts at each
       corner.
   * - 10
     - Strobe on the logic's rising edge.
     - minor
     - cmp_clk launched from a falling-edge flip-flop.
     - The cocotb bench (row logic_bench) requires every strobe on a falling
       clock edge after the 16-clock wait. The kick bench (row strobe_shift,
       own, 2 mV) runs the logic as the kit's cells on vreg beside the whole
       regulator through the first strobe at every corner. In the clean-clone
       CI run of commit 3857efb the logic draws 0.17 to 0.23 pC at the
       strobe's falling edge and 0.27 to 0.35 pC at the rising edge before
       it. The larger disturbance at the strobe is the comparator's own
       preamplifier enable: the filtered input difference moves by 0.71 to
       1.24 mV before the latch fires (1.1 to 1.8 mV before the centring) (Design failures, "Comparator enable
       moves vreg at the strobe"). Status: strobe_shift met at every corner
       on the schematic comparator and extracted core; the enable's shift is
       not removed.
   * - 11
     - npn13G2 collectors near vdd, and bias points below the model's Vbe range.
     - minor
     - A collector rises to vdd only while a sink holds its base.
     - ``startup`` prints npn_vce_max_v for the core devices; the bias cell's
       devices are not scanned yet.
   * - 12
     - Trim span margin of 1.5 mV.
     - minor
     - 3.4 mV step, 105 mV span.
     - ``sweep`` at every corner.
   * - 13
     - The loop opened at Q2's base misses the path through Cc and the x30
       mirror, and reads above 80 degrees where the true margin is about 20.
     - serious
     - The loop bench opens the loop at the joint base of Q1 and Q3, after Cc
       and M9 join, with double injection.
     - ``loop``; with the loop opened there the first sizes showed 1 degree,
       which led to the fix of finding 3. The bench now starts Newton from the
       state of a supply-ramp transient (``scripts/settled.py``) and gives a
       margin at every corner (README).
   * - 14
     - A dead output passes both start-up rows, because it settles at once and
       has no ripple.
     - serious
     - The ``startup`` bench gives no figure unless the final output lies within
       0.900 V +-60 mV, for both ramps.
     - ``startup`` at 10 us and 1 ms, every corner. The 1 ms ramp at the slow
       corner then showed the bias cell creeping for 400 us and starting 90 us
       after the ramp, which led to a new start-up (Design failures, "Bias cell
       crept for 400 us on a slow supply ramp").

Review of the first cut
-----------------------

The first cut was reviewed as a whole: every cell, bench and script, the
sign-off configuration, one whole-circuit waveform and a whole CI run. Findings
15 to 21 came from that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test and status
   * - 15
     - The loop bench rebuilt the core from its schematic children and the
       joint base of Q1 and Q3 was tied to ib1 inside the cell to be drawn, so
       the bench could not open an extracted core.
     - serious
     - ``base`` is a pin of ``tokar_core``, joined to ib1 in ``tokar``. The
       loop bench opens that top-level net around the real core.
     - ``loop`` at 0 and 100 uA, every corner, on the extracted core, which
       is now the leaf of the whole circuit's configuration (tt: 54.0 deg at
       0 uA, 70.2 deg at 100 uA, per-bench run).
   * - 16
     - ``limit`` and ``startup`` probed device currents (``@q...[ic]``), which
       an extracted netlist renumbers, and their Vce scan skipped devices below
       1 uA, so Q2 and Qc were never scanned.
     - serious
     - The scan reads labelled nets only: Q1 and Q3 conduct when their 52 kohm
       emitter resistors drop more than 0.52 mV (10 nA), Q2, Qc and Qs when
       their Vbe exceeds 0.45 V.
     - ``limit`` and ``startup`` print the largest Vce of each core npn13G2,
       read on the labels of the drawn core (``xcore.xvbe_e1a`` and so on).
       At tt, Qs (the start-up sense of the Vbe/R source) sits at vdd with a
       few nA while R2 holds its base, which the rule of the plan allows.
   * - 17
     - ``drift`` included the schematic core after the run's netlist and relied
       on ngspice keeping the first definition.
     - minor
     - Command benches include the run's netlist and only those levels above
       it that it does not define itself.
     - ``tests/test_drift.py`` checks both cases. ``drift`` at every corner.
   * - 18
     - Three of 30 accuracy samples crawled past the bench's 15 minutes.
     - serious
     - The crawls came from the dc operating point at the bottom of the supply
       ramp and from a kink in the bench load's reference (Design failures,
       "Mismatch samples stopped or crawled from the first operating point").
       Supply-ramp transients start with ``uic``, the reference is smooth, and
       the drift holds ramp the supply over 20 us.
     - ``drift``, ten samples at each corner, on the extracted core. In the
       clean-clone CI run of commit b20b6a5 every one of the 30 samples
       finished, at 1.2 to 3.8 mV; two holds (slow samples 1 and 2) stalled and ran through when rerun once at the
       fine step (Design failures, "Shunt npn stalled at the larger step").
   * - 19
     - No Miller capacitor at the amplifying mirror, which the specification's
       block list names.
     - minor
     - Retried across M7 with a nulling resistor (four sizes). Every variant
       lost 13 to 20 deg at the slow corner and no load (Design failures,
       "Miller capacitor at the amplifying mirror, tried again"). Cc from vreg
       to the joint base of Q1 and Q3 stays the only pole-splitting capacitor.
     - ``loop`` at 0 uA, slow corner: 51.2 deg without the capacitor on the
       schematic, 54.7 deg on the extracted core.
   * - 20
     - The plan named the wrong crossings of the specification's ranges.
     - minor
     - Plan corrected.
     - ``make crossings`` writes the Crossings page. At commit ab05a1e every
       row is met at all four crossings but the noise stretch (13.5 to
       16.4 uV against 8 uV). The trim sweep, which had stopped at ss MOS with
       bcs passives on an npn13G2 thermal node, runs through since it
       integrates by the trapezoidal rule (Design failures, "Runs lost an
       npn13G2 thermal node after the centring").
   * - 21
     - ``limit`` released its overload in 10 us only, and slower releases were
       untested against the 1.2 V rating of the lv devices.
     - minor
     - ``limit`` also releases a 700 uA overload over 100 us and over 1 ms and
       prints the highest vreg of each release.
     - ``limit`` row lv_max_limit, every corner. At tt the releases peak at
       1.133 V (10 us), 1.028 V (100 us) and 0.960 V (1 ms).

Review of the brown-out flag plan
---------------------------------

The plan's brown-out flag, its centring and the drawing of the remaining blocks
were reviewed before the flag was designed, from the specification, the plan,
the earlier findings and the circuit as built. Each finding below names the run
that covers it; figures are from the clean-clone CI run of commit 791eb38 (79.5 minutes, SIGNOFF OPEN: the steady row is
pending) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test and status
   * - 22
     - Once vreg stops regulating (slow fall below 1.1 V at ss, 0 C and
       100 uA, or an overload), the tap lies above vreg and the flag reads
       "ok" with the cell spent.
     - serious
     - cell_ok is gated by a tenth of Ibias from the small unit M4k of the
       sense mirror against 50 nA from ibod, so it falls when the loop stops
       regulating. The loop bench was rerun with the unit in the drawn core.
     - ``bod_failsafe``, every corner and both ramps: highest cell_ok 20 us
       into a 700 uA overload at 1.30 V and below 1.19 V on the slow fall from
       1.45 V at 100 uA, at most 0.030 V over all four cases in all six runs
       (extracted core). Phase margins with the unit: 53.6 to 54.5 deg at no
       load and 68.9 to 70.5 deg at 100 uA.
   * - 23
     - Before the code is loaded (code 0) vreg sits some 55 mV low and the flag
       rises near 1.18 V, then falls when the code loads.
     - serious
     - The input ``code_valid`` holds cell_ok at 0 and Mh on while it is low;
       in ``system`` it is the trim logic's done.
     - ``bod_failsafe``: the ramp at code 0 with code_valid low, then 1.45 V
       and 1.30 V, and the ramp at the trimmed code with code_valid high below
       1.23 V, are two of the four cases above.
   * - 24
     - A load release or a strobe moves vreg by several mV for about a
       microsecond, enough to drop the flag near its falling threshold.
     - serious
     - A filter at node x, 0.1 uA into 0.29 pF: 1.3 us up from 0 V to the
       level stage's 0.45 V, which clears the flag, and some 2.3 us down from
       vdd, which sets it, inside the 20 us response. A 0.6 pF filter gave 0
       toggles at tt and slow but stopped four locked benches at fast, and was
       taken out (Design failures, "Flag cleared by the ringing after a load
       release").
     - ``bod_steady``: 1 toggle at slow and 3 at tt, and no figure at fast,
       where every run stopped on the npn NaN at the second strobe. The row is
       pending (Design failures, "Flag toggled under strobes at slow").
       ``bod_response``: 2.7 to 6.1 us, every corner. In the clean-clone CI run of
       04b210d, with the 0.6 pF filter, ``bod_steady`` gave 0 toggles at tt
       and slow and no figure at fast, and ``bod_response`` at most 10.2 us.
   * - 25
     - An rppd divider of 2.5 Mohm does not fit the flag's area.
     - serious
     - The divider is rhigh, 1 um wide units of 61 kohm (44 units with the
       hysteresis segment), which the kit's mismatch figures put near 0.07 %
       in ratio.
     - The flag is not drawn yet (the next item of the plan), so its drawn area
       is open; its device area is in the datasheet. Over the 60 mismatch
       samples of ``bod_threshold`` the falling threshold at a fixed vreg has a
       sigma of 3.15 mV (0.26 %) at each corner and temperature in ``signoff sim`` runs at commit 7fe828c, divider and comparator together.
   * - 26
     - Threshold sweeps inside the drift runs would break their time limit.
     - serious
     - The thresholds come from ``bod_threshold``, the bias cell and the flag
       alone, with vreg held at the drift bench's worst trimmed values
       (0.897 V and 0.903 V), fast steps outside a ±25 mV window and
       0.1 mV/us inside it.
     - ``bod_threshold``, 10 samples at 0, 27 and 70 C, which the CI run drew
       at tt (``signoff sim`` at commit 7fe828c drew them at slow and fast too,
       1.219 to 1.237 V): every run gave its figures, one of them (0 C, sample
       6) after its rerun under the other method. Falling threshold 1.219 to
       1.237 V at tt over 60 values, hysteresis 31.2 to 32.7 mV (schematic
       flag and bias cell).

Review of the bench-cost, filter and drawing plan
-------------------------------------------------

The plan's bench-cost, filter and drawing parts were reviewed from the
project's records before this work. Each finding below names the run that
covers it; figures are from the clean-clone CI run of commit 2cd55ab (50.8 minutes, SIGNOFF FAIL on a drift sample out of reruns and the flag's model at slow, both mended since; Design failures, "Clean-clone CI run of 2cd55ab: a drift sample out of reruns, and the flag's model") unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test and status
   * - 27
     - A filter of about 2 us, from ibod's PTAT current, is shorter at fast
       than the events that the flag had let through (1.3 us at tt, some
       2.8 us at slow).
     - serious
     - The filter node moves at some 25 nA either way (Mf a tenth of Mpb,
       2u/14u; Ms3 twice Mf), into the same 0.29 pF, and an hv inverter
       sized to trip near vdd/2 drives the stage to vreg level (Design
       failures, "Flag filter shorter than the events it had to hide").
     - Row bod_filter, new: the threshold bench turns the comparator round
       for 4 us or a little more in each direction, 25 mV beyond each
       threshold, 10 samples at each corner and temperature; cell_ok moved by 0.42 mV at most over the 360 values, every one met.
       ``bod_steady``: 0 toggles at tt and slow; at fast every run stops at 265.000 us on a strobe edge, and the row is pending with its 'tool:' evidence (finding 28). ``bod_response`` 10.2 to 10.6 us at tt, 12.9 to 14.5 us at slow and 7.6 to 8.1 us at fast (limit 20 us); the
       fail-safe's overload case and the rest of that row at most 0.031 V over all cases and corners; the threshold ramps run at
       0.05 mV/us against the filter's lag of some 13 us at slow.
   * - 28
     - A 'tool:' rule would turn met rows open and excuse the circuit's own
       stops; the steady bench at fast stops at 87.000 us under every method
       and step.
     - serious
     - Each stop is read from its last accepted time point
       (``scripts/last_point.py``), a stop fixed in time is taken as a
       circuit event first, and 'tool:' stands only where a copy with
       ``selft=0`` or another step runs through.
     - The 87.000 us stop (commit 29398f9, fast): every node between 0 V and
       vdd and quiet to a microvolt at the strobe's edge, and the copy with
       ``selft=0`` stopped at the same edge, so it is not shown numerical.
       The steady bench as it now stands stops at fast at 265.000 us, a
       strobe edge, under gear at every step, with every node inside the
       rails, and its ``selft=0`` copy runs through with 0 toggles: its
       pending row starts with 'tool:'. The settling runs' stop at 29.68 us
       at tt passes under the other method (Design failures, "Steady bench at
       fast stops on a strobe edge", "Settling runs stopped where the Vbe/R
       source wakes"). In that CI run every locked row gave its figure and was met at every corner except accuracy at fast, where sample 4 ran out of reruns (mended in commit 570a241); the loop bench's settle, which had stopped at tt in the run of d25f370, now has its own reruns.
   * - 29
     - 270 bench-minutes on a 2-core machine are 135 minutes, over CI's 120
       before the build; reruns, faults and block configurations were outside
       the budget.
     - serious
     - At most 200 bench-minutes with reruns and faults, aiming at 160;
       ``scripts/bench_times.py`` reports each bench's rerun share.
     - Not met. The clean-clone CI run of 2cd55ab took 50.8 minutes on 8 cores and 338.0 bench-minutes, 8 % of them reruns, against 79.5 minutes and 545.0 in the run of 791eb38 (Sign-off runs). Three levers are recorded, each with what it saved where it was measured alone: KLU for transients (the load bench 1.21 times faster at tt, in a side-by-side run at 4f2c2d2); the drift holds powering up once at each temperature and the flag's figures from a settled state (no run measured them alone; the drift bench's sum fell from 328.8 to 204.9 minutes and the flag's steady and fail-safe benches from 70.8 to 27.2 minutes between the two CI runs, together with the other levers); and the core's fingers merged in the simulated netlist (a drift run without mismatch 1.5, 1.8 and 1.4 times faster at tt, fast and slow, the load bench 1.8 times, in ``signoff sim`` runs at 9cc360a). The drift bench is still 205 of the 338 minutes, and three of its slow samples crawl (Design failures, "Drift holds at slow and 0 C crawled for three samples").
   * - 30
     - Drawing the whole IP as one leaf would undo findings 15 and 16.
     - serious
     - The four drawn blocks stay the leaves that the rows simulate.
     - Not run yet: the bias cell, the comparator and the flag are not drawn
       (the next item of the plan). The loop bench still opens ``base``
       between the core and the bias cell, on the extracted core: 53.6 to 54.2 deg at no load and 68.8 to 70.3 deg at 100 uA over the three corners.
   * - 31
     - Settled starts would remove the only whole-circuit power-ups over
       mismatch at slow and cold and at fast and hot.
     - serious
     - Each drift hold deck powers up from zero at its own temperature and
       runs both codes from that power-up; each sample's time to regulation
       is printed.
     - Row drift_startup, new: 13.1 to 24.6 us at tt, 19.9 to 34.4 us at slow and 7.5 to 16.5 us at fast over 87 power-ups (sample 4 at fast gave none in that run), against 100 us.
