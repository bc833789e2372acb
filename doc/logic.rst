Trim logic
==========

``rtl/tokar_trim.sv`` runs the successive-approximation search of the five trim
bits against the comparator. A rising edge of ``start`` begins a search. The
logic sets trim4 on the next rising clock edge, waits 16 clocks for vreg and the
comparator's input filters to settle, raises ``cmp_clk`` on a falling edge and
clears the bit on the following rising edge if ``cmp_out`` is 1, then moves to
the next bit. ``done`` rises on the 86th rising clock edge after ``start`` is
raised (one clock for the start and 17 for each bit), and the code is then held
until the next rising edge of ``start`` or a reset.

A level on ``start`` does nothing, so a ``start`` held high after ``done`` leaves
the code alone. A rising edge of ``start`` during a search is ignored, and the
search runs to its end. A ``start`` that is already high when ``rst_n`` is
released counts as no edge, so the tester must lower and raise it again.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - tester clock, 1 MHz at most
   * - rst_n
     - input
     - asynchronous reset, active low: trim 0, ``cmp_clk`` and ``done`` low
   * - start
     - input
     - a rising edge begins a search
   * - cmp_out
     - input
     - comparator output, 1 when vreg is above vref_test
   * - trim[4:0]
     - output
     - trim code, held after ``done``
   * - cmp_clk
     - output
     - comparator strobe, launched on a falling clock edge, high for one clock
   * - done
     - output
     - high from the end of a search until the next one begins

The logic sits on vreg in the chip (0.900 V), as do the trim pin buffers of the
Vrm network. In the whole-circuit benches it runs in d_cosim, whose bridges read
its inputs at vreg level and drive its outputs to a fixed 0.9 V through 1 kohm.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Figure
     - Limit
   * - sar_bench
     - ``build/venv/bin/python benches/logic_bench.py``
     - failures
     - 0
   * - sar_reset
     - ``python3 benches/logic_reset.py``
     - unknown_outputs
     - 0
   * - sar_flow
     - ``python3 benches/logic_flow.py``
     - violations, slack_slow_ns, slack_fast_ns
     - 0, at least 0 ns, at least 0 ns

All three are command benches with ``no_corners``, since no process corner of the
regulator bears on them, and each runs once. Their results are in the README's
table of results.

The cocotb bench (``tests/logic/trim_bench.py``, cocotb 2.1 on Icarus) checks the
RTL against the Python model of the search in ``tests/logic/trim_model.py``. Its
comparator model answers 50 ns after each rising edge of ``cmp_clk`` and holds
its answer until the next one. It decides on the trimmed code only once the code
has settled for 16 clocks, and on the previous code before that. Every strobe
must come on a falling clock edge and after the settling wait. Each search must
end with ``done`` after exactly 86 clocks, five strobes, the code that the model
gives from the same five decisions, and the code held for 40 clocks or more
afterwards with no strobe. The random draws use fixed seeds. Each case is one
cocotb test, and every case that does not pass is printed as a miss and counted
in ``failures``.

.. list-table::
   :header-rows: 1

   * - Case
     - Count
     - What it adds
   * - every_code
     - 32
     - comparator threshold between code N and N + 1 for every N, code N expected
   * - noisy_comparator
     - 32
     - a threshold drawn between two codes, with a coin toss within one code of
       it, code within one of the noise-free result
   * - start_held_high
     - 4
     - ``start`` held high through the search and 150 clocks after ``done``,
       then a new edge starts the next search
   * - reset_mid_search
     - 3
     - reset asserted 5.3, 17.6 (during the first strobe) and 60.3 clocks after
       ``start``: every output low at once, nothing moves until ``start`` rises
       again, then a whole search
   * - start_edges_during_search
     - 1
     - ``start`` raised again during the search and left high: same result, no
       restart
   * - start_high_at_reset_release
     - 1
     - no search begins for 100 clocks, then one does after a fresh edge

The reset test (``tests/logic/trim_reset.sv``) drives every input to x, clock
included, and clocks the logic with x on its other inputs so that the flip-flops
load x. It then asserts reset, gives known inputs and releases reset between
clock edges. From 10 ns after reset is asserted to the end of a whole search
after the release, it checks every output bit on both clock edges and counts
those that were ever unknown.

The planted fault ``tests/faults/logic_cmp_sense.patch`` reads ``cmp_out`` the
wrong way round in the bit decision. Every search then runs to code 0 or 31, and
sar_bench reports 73 failures in the CI run of commit 3857efb.

Strobe on vreg
--------------

The kick bench (``benches/kick.py``, a command bench at every corner, row
strobe_shift) runs the synthesised logic as the kit's standard cells on vreg
beside the whole regulator through the first strobe, at the trim conditions
(27 C, 1.3 V, 50 uA). A settling run powers the chip up, begins a search and
lets the regulator settle at code 16. The kick run starts from that state with
the settling count's flip-flops set to 15, so that it simulates only the rising
edge that ends the count and the falling edge that raises ``cmp_clk``. It prints
``strobe_shift_mv``, the move of the comparator's filtered input difference from
that falling edge to the latch's decision, with the kicks on vreg and the
logic's charge at both edges. Most of the shift comes from the comparator's own
preamplifier enable, not from the logic (Design failures, "Comparator enable
moves vreg at the strobe").

Flow
----

``benches/logic_flow.py`` runs the stock OpenROAD flow of the kit
(``$FLOW_HOME``, platform ihp-sg13g2) from ``flow/config.mk`` through
``make finish`` in ``build/logic/flow``, on 2 cores, and stops with an error if
any step fails. It then times the routed design once for each corner with
``flow/timing.tcl``, which reads only that corner's Liberty, extracts the
parasitics with the platform's OpenRCX rules, and scales R and C by 1.11 at slow
and 0.89 at fast because the kit ships one set of rules. ``violations`` is the
sum of the detailed router's DRC count, the antenna-violating nets, the flow's
final slew, capacitance, fanout, setup and hold violation counts, and the slew,
capacitance and fanout violations of each corner. The DRC report and the route
metrics must agree on the count. Note that this OpenSTA crashes in its fanout
count unless the fanout limit has been looked up first, which
``flow/timing.tcl`` does.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - clock
     - 1000 ns (1 MHz), 0.1 ns uncertainty
     - the tester clock
   * - derate
     - 0.95 early, 1.05 late, in ``flow/tokar_trim.sdc``
     - kept in the SDC that every step after synthesis reads, and read by the
       final timing
   * - input delay
     - 200 ns for ``start`` and ``rst_n``, 100 ns after the falling edge for
       ``cmp_out``
     - ``cmp_out`` answers the strobe, which leaves on the falling edge
   * - output delay
     - 200 ns, 10 fF load
     -
   * - CORNERS
     - slow fast, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
     - the flow repairs both corners
   * - HOLD_SLACK_MARGIN
     - 0.25 ns
     -
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty's fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's own tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     -
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing
       (``flow/fill.tcl``)
     - no decap cells, and the router then routes around the fillers cleanly
   * - die, core
     - 110 um square, 70 um square
     - 19 flip-flops at 54 % utilization (CI run of commit 3857efb)

The flow times the logic with the platform's slow Liberty (1.08 V, 125 C) and
fast Liberty (1.32 V, -40 C). The kit has no standard-cell Liberty below 1.08 V,
so no timing run covers the 0.9 V on which the logic runs, and the slack figures
hold at the Liberty's supplies, not at vreg. In the clean-clone CI run of commit
3857efb the setup slack was 299.1 ns at slow and 299.6 ns at fast, and in the run
of commit ecd0541 the longest path between flip-flops took 3.2 ns at the slow Liberty
against the 1000 ns period, and no path had less than 299 ns of setup slack, so
the cells would have to be about a hundred times slower at 0.9 V to use up the
setup margin. Hold at 0.9 V has not been timed.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make logic-bench``
     - runs the cocotb bench and prints each miss and ``failures``
   * - ``make logic-reset``
     - runs the reset test and prints ``unknown_outputs``
   * - ``make logic-flow``
     - runs the flow and the timing of both corners, about one minute
