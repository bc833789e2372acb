Model
=====

``model/tokar.py`` computes the output from the equations of the regulator::

   Ip(T)  = a(T) Vt ln(24) / Rp(T)
   Ic(T)  = Vbe(Qc, T) / R2(T)
   vreg   = Vbe(Q2, T) + Ip (Rtop + Rf + k Ru + 5 ron) - Ic Rtop - Zout Iload + Sline (vdd - 1.3 V)
   Vbe(T) = Eg - (Eg - Vbe(T0)) T/T0 - (eta - 1) Vt ln(T/T0)

From them it gives the trim code that the search finds (the largest code whose
output at 27 C, 1.3 V and 50 uA is at or below 0.9017 V plus the comparator's
offset), the trimmed and untrimmed error over 0 to 70 C, 1.2 to 1.45 V and 0 to
100 uA, the output noise from 100 Hz to 8 kHz, and the lengths of Rtop and R2
that centre the untrimmed output.

Parameters
----------

The ``model`` bench (``benches/model_bench.py``) fits every parameter to block
runs at the bench's corner and then holds the model's code in the whole
regulator.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run (``model/blocks.py``), at 0, 27 and 70 C unless noted
   * - a(T), near 2, linear in T
     - Ip of the bias cell with ip held on Q2's base, against Rp
   * - Rp, R2, Rtop, Rf, Ru, each linear in T
     - one unit of each resistor as the core draws it, times the number of units
   * - ron, linear in T
     - one 400 um trim switch at its gate and source voltages in the core
   * - Eg and eta of Q2
     - one npn13G2 unit at ib1 from the bias cell, plus the base current of Q1
       and Q3 where the limit loop settles at 50 uA, from ilim and the beta of
       one unit
   * - Eg and eta of Qc
     - one npn13G2 unit at ib2/20
   * - Zout, Sline
     - the whole regulator at 27 C, holding the model's code, from the drift
       bench's hold windows (the code is held again if they move it)
   * - noise of ip and ib1
     - ``.noise`` of the bias cell at 27 C, from its settled state

The model's noise adds the thermal noise of R1, ip's noise through R1, the shot
noise of Q2 and ib1's noise through Vt/Ic(Q2), and R2's thermal current through
Rtop. The flicker noise of the M8:M9 and Md, Mc1, Mo mirrors is not in it, so in
the clean-clone CI run of commit 3857efb it reads 13.5, 13.9 and 12.8 uV at tt,
slow and fast (model), 0.6 to 2.3 uV below the noise bench (extracted core).

The bench prints ``agreement_mv``, the largest difference between the model and
the transistors at the model's code over the three temperatures and five supply
and load points of the hold (row model_agreement, 3 mV), with the model's
``code``, ``error_mv``, ``untrimmed_mv``, ``vn_uv``, ``zout_ohm`` and
``step_mv``. A patch that makes R2 a quarter short in the schematic and the
drawn core (``tests/faults/r2_length.patch``) moves Ic by a third, and in the CI
run of commit 3857efb model_agreement_typ caught it at 28.0 mV.

Brown-out flag
--------------

``model/bod.py`` gives the flag's thresholds from its divider and comparator::

   Vfall(T) = (vreg + Vos) / k_fall(T)    k_fall = (Rb + Rh) / (Ra + Rb + Rh)
   Vrise(T) = (vreg + Vos) / k_rise(T)    k_rise = Rb / (Ra + Rb)

With the flag set, Mh is off and the whole of Rh is in the divider; with it clear,
Mh shorts Rh. The ``model`` bench fits k_fall and k_rise, each linear in T, to
the tap over vdd of the bias cell and the flag at 1.35 V, at 0, 27 and 70 C, set
and then cleared from code_valid. Vos is the tap less vreg where the flag falls
and where it rises as vreg moves through the tap at 0.05 mV/us, at 27 C; the
flag's delay puts equal and opposite shares on the two, and the model takes
their mean. The bench then runs ``benches/bod_threshold.spice`` at 0, 27 and 70 C,
prints each threshold beside the model's, and prints ``bod_model_mv``, the
largest difference over both thresholds, the three temperatures and both of
the bench's vreg values.

Centring
--------

``tokar.centre`` scales Rtop and R2 so that code 16 gives 0.900 V at 27 C, 1.3 V
and 50 uA with no first-order temperature coefficient. Each trim step is PTAT,
so the slope changes with the code, and centring puts its zero at the code where
the mean part trims. Applied to the fit of the ``model`` bench at tt with the
first drawn core's Rtop of nine 20.99 um units and R2 of 66 units of 20.95 um,
it asked for Rtop 2.9 % and R2 8.7 % shorter (``model`` bench at tt at commit
1cbf809). The core now draws both from one unit of 20.38 um, nine for Rtop and
62 for R2, which keeps their ratio within 0.15 % of the model's choice. The fit
of the new core at tt asks for factors within 0.04 % of 1, and code 16 gives
0.9001 V there. The slow corner's fit puts code 16 3.3 mV high and the fast
corner's 1.3 mV low, and the three corners' fits trim to codes 16, 15 and 16 at
tt, slow and fast (model, fitted by the ``model`` bench on the extracted core in
the clean-clone CI run of commit 3857efb).

Trim yield
----------

``make yield`` (``scripts/trim_yield.py``) reads a whole sign-off run. It
measures the mismatch of the block runs with the kit's mismatch models (40 draws
at 27 C) and takes the comparator's offset from the run's 30 comparator samples.
It then draws 10,000 parts at each corner around that corner's fitted model,
trims and holds each, and sets the predicted spread beside the drift bench's
transistor samples of the same run. The result is in the Trim yield page
(generated).
