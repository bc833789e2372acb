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
     - ``system`` and ``drift``; the logic's cocotb bench is not built yet.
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
     - ``drift`` untrimmed figure over mismatch.
   * - 10
     - Strobe on the logic's rising edge.
     - minor
     - cmp_clk launched from a falling-edge flip-flop.
     - Logic smoke test checks the strobe time; the run with the logic's
       flip-flops as kit transistors on vreg is not done yet.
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
