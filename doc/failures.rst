Design failures
===============

Each entry gives what failed, the cause, and the fix that is now in the design.

Junction areas entered in square micrometres
--------------------------------------------

The first follower bench showed microamps flowing through an hv PMOS whose gate
sat 22 mV from its source, decaying over tens of microseconds after the supply
ramp. The ``as`` and ``ad`` values had been written as ``3.8u``, which the kit
reads as 3.8e-6 m2, a junction a million times too large. Every MOS instance now
gives ``as``, ``ad`` in m2 (W times 0.38 um) and ``ps``, ``pd`` in m.

Follower loop oscillated at 250 kHz
-----------------------------------

With the plan's sizes (Q1 and Q3 undegenerated, M6:M7 of 20u/2u units, Cm of
5 pF from S to vreg, Cc of 3.75 pF) the start-up transient rang without end and
the loop gain, opened at the joint base of Q1 and Q3, crossed 0 dB near 2 MHz
with 1 degree of margin at no load and 16 degrees at 100 uA. At no load M6
carries only about 0.5 uA, so the pole at S sits near 0.3 MHz, inside the
crossover of the current path, whose gain is 31 times that of the shunt. A
larger Cm made it worse: opened, vreg is a high-impedance node and the Miller
capacitance lands on the slow node. The fix caps the transconductance of the
shunt and sense transistors with 52 kohm rppd emitter resistors (gm R near 5),
so the loop gain falls to unity near 2 MHz whatever the load, and keeps S light
(M6 and M7 of 3u/0.5u units, Cm removed) so its pole lies above 10 MHz. The
margin is now 61 to 77 degrees over the three corners and both loads.

Vbe/R source relaxed at 250 kHz
-------------------------------

The local loop that forces Vbe(Qc) across R2 has a gain near 6e4 and three
poles: the collector of Qc, the gate line of Md and the 414 kohm node at the
base. With Qc at 1 uA and 0.6 pF at its collector it oscillated between the
rails, and even 7 pF of Miller capacitance across Qc did not settle it. Qc now
runs at 50 nA (Mb1:Mb2 of 20:1 from ib2), which lowers its transconductance
twentyfold, and 3.75 pF at its collector sets the dominant pole. The loop
settles at all three corners.

Trim steps up to 5.1 mV
-----------------------

With 100u/0.13u switches whose wells sat at vreg, each switch had 91 ohm on,
so the carry steps of the sweep grew by three switch resistances (5.1 mV at
code 15 to 16) and the single-bit steps shrank to 2.9 mV. The switches are now
400u/0.13u, each in its own well tied to its source so that the body effect is
gone; about 15 ohm on gives steps of 3.2 mV to 3.9 mV at the typical corner.

Zero-length resistor
--------------------

An rppd instance with ``l=0u`` (a fixed segment set to nothing) makes ngspice
end with a segmentation fault and no message. Every resistor in the string now
has a length.

Whole-chip operating point did not converge
-------------------------------------------

Once the transistor bias cell and comparator replaced the first stand-ins,
every dc analysis of the whole chip failed after gmin and source stepping, and
the transient fallback stopped on timestep too small in the self-heating
npn13G2 models of the bias cell. The bias cell alone and the core alone both
converge, and the start-up transient reaches the right state. The benches now
include ``benches/nodeset.spice``, a starting guess taken from the typical
start-up run (bias line, core nodes and the comparator's clock-low state), and
the operating point converges in about a second at the typical corner. It
still failed, or landed on a wrong state, at the slow corner and for some dc
sweeps, and ngspice's transient operating point (optran) gave wrong states at
the slow corner. The benches for load regulation, current limit and the trim
sweep were therefore rewritten as transients from a supply ramp, which reach
the right state at every corner; psrr, noise and loop still need the dc
operating point and keep the starting guess.

That starting guess was replaced. ``scripts/settled.py`` runs each small-signal
deck's own circuit through a 10 us supply ramp and 140 us of settling, writes
every node voltage at the end with ngspice's ``wrnodev``, and gives them to the
deck as nodesets; Newton then converges directly at every corner. The drift
bench does the same from the end of its trim run, and holds the code in dc
sweeps that start at the trim supply: Newton started at 1.2 V from nodesets
taken at 1.3 V fell into gmin stepping, and without the comparator's nodes it
did not converge even at 1.3 V.

Bias cell sinks and start-up
----------------------------

A one-unit npn copy with a small emitter resistor could not sink ip from the
bias cell's base line, because it runs at a higher current density than the
four-unit diode and needs more Vbe than the line gives. The ip sinks are two
exact copies of the 96-unit side with their own Rp, and the pair current was
raised to 3 uA per side. A first start-up, an hv NMOS follower from the mirror
gate to the base line, stalled at ss and 0 C with picoampere cell currents; it
was replaced by a weak hv PMOS pull-up gated by the NMOS reference line, which
drives an hv NMOS that pulls the mirror gate down. An L = 2 um hv NMOS sink
moved ib2 by 8 %/V when its pin follows vdd; a 400u/2u cascode with its gate on
the base line brought it to 0.44 %/V.

dc sweep after a transient
--------------------------

In one control block, a dc sweep that follows a transient returned a
non-physical bias cell state (ip of 43 uA, then negative). A ``reset`` before
the dc analysis gives the right result, and the bias cell bench does this.

Comparator offset of 3.5 mV
---------------------------

The first comparator, a plain StrongARM with its NMOS pair at the top of the
0.9 V rail, had an offset sigma of 3.5 mV over 30 samples at the typical
corner, against the 1 mV of the specification. With about 0.6 V of overdrive
the input pair enters triode before the latch regenerates, and the decision is
then set by the cross-coupled NMOS, whose mismatch reaches the input about
three times larger. Sizing alone stayed between 2.5 mV and 4.5 mV.

Co-simulated logic without its timescale or file
------------------------------------------------

Without a timescale in the d_cosim adapter, Icarus never advanced within the
run and the search ended silently at code 0. With the compiled logic missing,
ngspice only warned of mismatched port counts, exited 0 and in about half the
runs hung in the co-simulation shim. The adapter carries its timescale, the
benches that co-simulate depend on the built file, and an unfinished search
gives no figure.

Vbe/R source woke up 100 us late at the slow corner
---------------------------------------------------

In the whole-circuit run at ss, 1.2 V and 0 C the bias cell started about 40 us
after the supply ramp, and the Vbe/R source then needed another 100 us, since
its only wake-up path was 40 nA from Mb2 charging the 3.75 pF at the collector
of Qc. The trim search ran with no Ic, so vreg sat 95 mV high and the search
ended at code 3 with 27 mV of error. A start-up was added: an npn13G2 on the
node nbc with a weak hv PMOS load, which turns on an hv NMOS that pulls the gate
line of Md down while nbc is low. The same run now trims to 2.1 mV.

Preamplifier load drew 95 uA for 100 uA
---------------------------------------

The bench's preamplifier stage has a 9:1 tail mirror whose tail sits at a lower
drain voltage than its reference, so it drew 9.55 times its reference. The
benches now set the reference to iload/9.5, and the microphone bias of the stage
was raised from 0.45 V to 0.6 V so that the tail stays saturated.

Co-simulation stopped on a step back in time
--------------------------------------------

Some drift and whole-circuit runs ended with "time reversal in Icarus Shim VPI",
which the sign-off reads as an error. ngspice had rejected an analog step a few
tenths of a nanosecond after the logic had already advanced. The d_cosim adapter
now runs on a 10 ns tick, which absorbs such steps; the whole-circuit runs then
finished at all three corners.

Vbe/R start-up and local loop oscillated at the slow corner
-----------------------------------------------------------

The start-up bench at ss, 1.2 V and 0 C printed 7.4 mV of ripple at the settled
end (row no_oscillation). The local loop of the Vbe/R source (Qc, Mn, Md, Mc1,
R2) crossed unity near 1.6 MHz with its poles at ng and nbc at 1.5 to 2.6 MHz,
and rang at 1.4 MHz; each swing of nbc also fired the start-up, whose pull on
the gate line from vdd slammed nc to ground again. Fixes: 50 kohm under the
source of Mn cuts its gm three to four times, Cn is 7.5 pF, the start-up now
charges nc with ib2/5 from a mirror in place of pulling the gate line from vdd
(a kick of 1 uA at ss and 5 uA at ff overshot and fired again at tt and ff),
and the start-up's sense threshold is a sixth of Qc's current in place of a
half. The start-up bench then settles with under 1 uV of ripple at all corners.

Bias cell crept for 400 us on a slow supply ramp
------------------------------------------------

With the 1 ms ramp at ss and 0 C the bias cell sat for 400 us in a state near
10 pA (nref at 0.47 V) and started only 90 us after the ramp had ended. The
start-up PMOS had its gate on nref, so it was off in that state while the pull
down that copies the reference still held the start node low. At the fast corner
the same slow start left the cell near zero current for microseconds, where the
npn13G2 self-heating model stopped the transient (timestep too small). The
start-up PMOS now has its gate on vss (20 nA at ss to 130 nA at ff), so the
start node rises whenever the reference carries less than that; the cell starts
during the ramp at all corners.

Carry steps above 4 mV at the fast corner
-----------------------------------------

With a bypass switch across each segment alone, a code carries as many switch
resistances as it has zero bits, so every carry step grew by the ron of each
switch that turned on: 3.89 mV from code 15 to 16 at tt and 4.17 mV at ff
(limit 4.0 mV). Switches twice as wide did not cure it and stopped the
transient. Each bit now also has a series switch of the same size inside its
segment, on for a 1, so that every code has five switches in the path and the
steps are those of the resistor units alone: 3.35 mV to 3.43 mV. The first gate
drive, an inverter for the series switch and a buffer for the bypass, opened
the string for an inverter delay whenever a bit fell, and the sweep stopped on
timestep too small at the first such change; two cross-coupled nor gates now
let a switch turn off only once the other is on, with 1 um channels so that a
carry moves b over tens of nanoseconds (with 0.13 um the fast sweep still
stopped on timestep too small at the carries from 7 and 15). The bench's code bits were
also made continuous and its code steps 10 ns ramps with breakpoints, since a
floor() step in a behavioural source stopped the transient in the same way.

Slow-corner transient crawled at no load
----------------------------------------

Once the small-signal benches settled their circuit by a transient, the noise
bench at the slow corner and no load ran out of its 10 minutes: the first 30 us
took four minutes, against ten seconds at 1 uA. With no reference current the
preamplifier stage of the bench sits at exactly zero current. The bench's load
now has a 1 nA floor on its reference, so at no load it draws some 10 nA, which
the quiescent current includes.

Mismatch samples stopped or crawled from the first operating point
------------------------------------------------------------------

In a whole run, a few drift samples ran out of the bench's 15 minutes or
stopped at once, and different samples each time the circuit changed a little.
Every supply-ramp transient began with a dc operating point at a supply of
0.05 V, where every device carries next to nothing and the npn13G2
self-heating models are at their worst. In tt sample 5 at 0 C Newton failed
outright (transient op failed, timestep too small). In tt sample 3 at 70 C the
first hold ran in 40 s, but the second hold did not pass 2 us in several
minutes after its operating point, and the same deck without the 120 fF of
estimated core wiring ran through. The bench load's reference also had a max()
kink at 0 V, which held tt sample 6's first microsecond at 67 s. Every
supply-ramp transient now starts from the all-zero state with ``uic``, so no
operating point is solved at the bottom of the ramp, and the load's reference
fades in along a tanh. The hold of sample 3 then took 80 s and sample 5's hold
ran through. The settled state that the runs reach is unchanged (sample 5's
hold gave 0.90225 V either way).

Miller capacitor at the amplifying mirror, tried again
------------------------------------------------------

The block list names a Miller capacitor at the amplifying mirror, which the
first cut removed. It was tried again across M7 (from S to vreg) with a
series rppd nulling resistor, at the loop bench with no load at the slow
corner, where the margin is smallest. Without it the loop crosses at 1.52 MHz
with 51.2 deg. With 1 pF and 60 kohm it crossed at 0.97 MHz with 38.0 deg, and
with 2 pF and 60 kohm at 0.80 MHz with 38.2 deg. With
20 kohm, 0.5 pF gave 37.3 deg at 1.17 MHz and 1 pF gave 30.9 deg at 0.98 MHz. A
capacitor from S to vreg lowers the crossover of the current path but brings
the slow pole at S (M6 carries 0.5 uA at no load) into the follower loop, so
the phase at the lower crossover is worse. The design keeps Cc from vreg to
the joint base of Q1 and Q3 as its only pole-splitting capacitor.

Start-up sense npn stalled on the cold supply ramp
--------------------------------------------------

With the 10 us supply ramp of the drift holds, two of ten slow-corner samples
stopped at about 9 us on timestep too small in Qs, the start-up sense npn13G2
of the Vbe/R source, which carries a few nA at 0 C at that point of the ramp.
A 1 pS shunt from every node to ground made it no better (two failures in place
of one). The holds now ramp the supply over 20 us, and the three samples that
had stopped ran through on their own. No whole slow run has confirmed it yet.

Small-signal operating point failed on the extracted core
---------------------------------------------------------

Once the benches simulated the extracted core, the supply rejection at tt,
1.2 V and 100 uA read 8.6 dB, flat from 1 Hz. The operating point that
``scripts/settled.py`` starts from the settled transient's node voltages had
failed: direct Newton, gmin stepping and source stepping all failed, and the
fall-back transient operating point, run without a supply ramp, ended in a
wrong state. Higher precision of the settled voltages, a longer settling run,
a shunt on every node and merging the trim switches' fingers changed nothing.
The cause was the two drawn dummy npn13G2 beside Q1, whose terminals all lie
on vss: node sets reach node voltages only, ngspice starts every bipolar at its
critical Vbe, and from there a dummy heats itself through its self-heating
model until the temperature becomes NaN. The settling script now flags off
every bipolar whose junctions sit below 0.3 V in the settled state, which sets
only Newton's starting point. Newton then converges at once, and the row reads
53.0 dB against 52.4 dB on the schematic. At the slow corner the first whole
run still read 2.2 dB: there Newton's first solve from the node sets turned to
NaN on nearly every node, with or without the dummies, the thermal node sets or
the floating resistor-body nets, while the same node sets converged with the
typical resistor or MOS models. A shunt of 1e14 ohm from every node to ground
(``rshunt``, 10 fA per volt), given to the small-signal deck only, makes it
converge directly (1e12 also does, 1e16 does not), so some nodes there have
next to no dc path; which ones is not found. With it the slow row reads
51.7 dB, and the tt row moves by 0.0001 dB.

Extracted core ran at half the speed
------------------------------------

The extraction gives each 10 um finger of the ten 400 um trim switches as a
device of its own, 400 in all, and the whole-circuit transients ran about
twice as long as on the schematic (load at tt 63 s against 36 s with the
fingers merged by hand). A redraw with 50 um fingers broke the latch-up rule
LU.a (P+ more than 20 um from its well tie) and clashed on metal3, and 20 um
fingers still broke LU.a. Switches of 25 fingers of 16 um passed DRC and LVS
and cut the whole CI run to 32 minutes, but the trim sweep then stopped at the
carries 7 to 8 and 15 to 16 at tt and fast, on timestep too small in a unit of
Q1 with NaN in its self-heating, at every time step tried (50 to 500 ns), with
a 1e14 ohm shunt, and with the code changed over 500 ns; with the 10 um
fingers the same deck runs through at all three corners. The cause is not
found, and the switches stay in 40 fingers of 10 um. The same stall came back
with the 10 um fingers in the crossings run at ss MOS with bcs passives, 0 C
and 1.2 V, at the carry 23 to 24, and was traced to the integration method
("Runs lost an npn13G2 thermal node after the centring").

The rest of the time went to the transients' print step, which also bounds ngspice's largest step: 500 ns for
the holds, load and quiescent current, 250 ns for the runs with the 1 MHz
trim clock, 100 ns for the current limit and the trim sweep. Their figures agree with
the 50 ns runs to four or more digits (load at tt 0.5045 mV either way,
overload release peak 1.1292 V against 1.1288 V), at two to four times the
speed. The start-up run keeps 50 ns, since it judges ringing.

Shunt npn stalled at the larger step
------------------------------------

In the first whole run on the extracted core, two slow-corner drift holds
stopped at about 16 us of the supply ramp, and the current-limit run at the
fast corner stopped where the short is applied, each on timestep too small in
one unit of Q1. The stall depends on the step history, not on the circuit: the
stalled hold of slow sample 1 ran through at 200 ns and at 50 ns with the same
four figures, and the fast current-limit run ran through at 100 ns. The limit
run now takes 100 ns, and a drift hold that stalls is run once more at 50 ns,
with both logs kept.

Model missed the drawn resistor heads
-------------------------------------

The first fit of the model, with rtop and R2 taken from block runs of the
schematic's single devices (188.9 um and 1383 um), put the output 3 to 7 mV
below the extracted core at code 13 and tt, with its drift over 0 to 70 C three
times too steep. The labelled nets tap and nbc showed that Ic in the core was
4.5 % below Vbe(Qc)/R2. The core draws rtop as nine units of 20.99 um and R2 as
66 units of 20.95 um, and every unit head adds its contact resistance, so both
are some 4 % above the schematic's values. The block runs now measure one unit
as drawn and multiply it by the number of units.

Q2 carries more than ib1
------------------------

With the drawn units the model still sat 0.8 to 1.8 mV below the transistors,
rising with temperature. M9 feeds ib1 and the bases of Q1 and Q3, and M8 copies
that sum into Q2, so Q2 runs some 3 % above ib1 and its Vbe is about 1 mV
higher. The model now adds the base current of Q1 and Q3 to Q2's bias. Their
current is where the limit loop settles at the trim load, and the beta is that
of one unit from a block run. The agreement is now within 0.8 mV at every
corner.

Comparator enable moves vreg at the strobe
------------------------------------------

The run of the trim logic as the kit's standard cells on vreg (the kick bench,
76 cells with 19 flip-flops, through one strobe; figures of the clean-clone CI
run of commit ecd0541) showed that the falling edge is not quiet. Every
flip-flop has clock inverters that switch on both edges, so the logic draws 61
to 78 % of its rising-edge charge at the strobe's falling edge. The larger
step, though, comes from the comparator. When cmp_clk rises, its preamplifier
tails (about 8.5 uA) switch on from vreg, and the regulator's
answer to that load step moves vreg by 6.5 to 12 mV over the next 150 ns.
Most of it is common mode, but the filtered inputs differ by 1.1 to 1.8 mV,
toward "vreg low", when the latch fires some 230 ns after the strobe. The
logic's own share of that is 0.2 to 0.3 mV by hand. The trimmed accuracy of the
drift and system benches, which run the comparator as transistors, already
contains the shift. Cause: the comparator's idle current is zero with its clock
low, as the plan wants, so its whole bias current starts at each strobe. Fix:
none made. Keeping the preamplifiers on through the whole search would remove
the step and fits under the quiescent limit, but it needs an enable from the
logic, a pin that neither the comparator nor the top has in the plan. Instead
the shift is held by an own row, strobe_shift, at 2 mV: the plan gives the
comparator 3.5 mV of the trim budget for three sigma of offset with the kick
and the strobe, and the offset's sigma is near 0.5 mV.

The first runs of this bench simulated the whole search from power-up, and took
8 minutes a corner, most of it in the fifteen clock cycles of the settling
count. They stopped on timestep too small in a unit of Q1 at the first rising
clock edge (NaN in its self-heating) at 100 ns and 50 ns steps, and ran at
20 ns. The bench now settles the chip once with the search begun, and starts
the kick run from that state with the count's flip-flops set to 15. Its
operating point, with every node held, first needed gmin stepping (2 minutes)
and stalled at the fast corner on its first step; it converges at once with
the off flags and shunts of the small-signal benches, and with the logic's
gates left free, since some of their inputs change with the count.

Untrimmed output sat 14 mV high
-------------------------------

The 30 drift samples of the first drawn core trimmed to a mean code near 12, so
code 16 sat some 14 mV above 0.900 V and the untrimmed error was one-sided
(6.4 to 30.6 mV in the clean-clone CI run of commit ecd0541, extracted core).
Rtop and R2 had been sized by hand on the schematic's single resistors, before
the drawn units' heads and Q2's extra base current were known (the two entries
above). Each trim step is PTAT, so the code that the search found had a slope
near -0.03 mV/K where code 16 had +0.01 mV/K. The model's centring (Model page,
"Centring") set new lengths from the fit of the extracted core at tt. Rtop and
R2 are now nine and 62 units of one 20.38 um unit, in place of nine of 20.99 um
and 66 of 20.95 um. In the clean-clone CI run of commit 3857efb the 30 drift
samples trim to a mean code of 15.6 (13 to 19), with the untrimmed error within
12.9 mV and the trimmed error within 2.8 mV (extracted core). The mean code
sits 0.4 step below 16, inside one step, so neither the search's reference nor
the comparator's offset needed a change.

Runs lost an npn13G2 thermal node after the centring
----------------------------------------------------

With the centred core four runs that had passed stopped on timestep too small
in Qs, the Vbe/R start-up sense, whose log reports NaN in the temperature
limiting function of the npn13G2 self-heating: the trim sweep at tt (carry 15
to 16) and slow (carry 19 to 20), the start-up at slow on both ramps, and the
kick run at fast. Qs runs in deep saturation by design (6 nA from Msl, Vce
near 9 mV at fast), below the Vce range to which the kit fitted its model
(0.4 to 2.0 V). Its state did not change at the stops, which lay where nothing
in the circuit moved.

Each sweep stop lay 30 % into a code ramp, 3 ns into the 10 ns ramp and 30 ns
into a 100 ns one, before any trim bit had moved, and at both print steps tried
(50 and 100 ns). Once an iterate holds NaN, ngspice fails at every smaller step,
down to 1e-19 s. Before the centring the same stop had hit a unit of Q1 at
2.2 uA and 0.84 V in the crossing of ss MOS with bcs passives (carry 23 to 24),
and with 16 um switch fingers at tt. A copy of that crossing's deck run by hand
with ``selft=0`` on every npn13G2 ran through, with a span of 105.86 mV and
steps of 3.399 to 3.521 mV, while the default deck stopped at 292.003 us. At tt
with the centred core the sweep under gear stopped at 228.003 us, and the same
deck with ``selft=0`` gave a span of 105.207 mV and steps of 3.3883 to
3.4280 mV. The start-up runs at slow ran through with ``selft=0`` too (settling
35.604 us on the 10 us ramp).

Fix: the sweep and the start-up bench integrate by the trapezoidal rule, with
self-heating on as in every bench. The sweep then runs through at every corner
and crossing, and at tt it gives a span of 105.197 mV and steps of 3.3880 to
3.4277 mV, within 1 uV a step of the ``selft=0`` run. The start-up bench runs
through at every corner, and at tt its settling time moved from 21.562 us to
21.567 us. The kick run at fast stopped on its first step from the preset state
under gear, under the trapezoidal rule and with ``selft=0`` (then in a unit of
the bias cell), so the cause there is the preset start, not the self-heating.
It ran through at 5 ns and 1 ns steps, whose strobe dips agree within 2 uV, and
the bench now runs it once more at 5 ns when the 20 ns run stalls, with both
logs kept. These are ``signoff sim`` runs and hand runs of their decks at
commit 10ff2ef (extracted core).

cell_ok followed vreg up a fast supply ramp
--------------------------------------------

In the first cut of the brown-out flag, cell_ok came from two lv inverters on
vreg. On the 10 us supply ramp at tt with code_valid low, vreg jumped from
10 mV to 340 mV within 100 ns as the regulator started, and cell_ok rose with it
to 67 mV. While vreg is below the lv thresholds neither inverter drives its
output, and the last one's PMOS carried cell_ok up with its source. A 54 fF
capacitor from okb to vreg, so that okb followed vreg, left 46 mV, now through
the gate-drain capacitance of the last inverter. The fix is an hv NMOS (Mx) from
cell_ok to vss whose gate is the filter node x. The node x sits at vdd whenever
the flag is clear, including the whole supply ramp, because its filter capacitor
returns to vdd. The same hand run of the fail-safe deck then gave 17 mV, and in
the clean-clone CI run of commit 53fc4de the fail-safe bench gave at most 30 mV
in the five of its six runs that finished (extracted core).

Flag benches stopped on an npn13G2 thermal node
-----------------------------------------------

The whole-circuit benches of the flag stopped on a NaN in the thermal node of an
npn13G2, first always in Qs, the start-up sense of the Vbe/R source. The
fail-safe bench stopped at every corner with a largest step of 1 us, under gear
and under the trapezoidal rule, and under gear with 200 ns on the 1 ms ramp at
slow, 4 us after the supply began to rise from 1.2 V to 1.45 V. The steady bench
stopped 2 to 31 us after the trim comparator's strobes began, under both
methods and at 200 ns and 50 ns. With the flag in, the start-up bench on the
extracted core also stopped at slow on the 10 us ramp, at 10.06 us in Qs, where
it had run through before.

Qs sat in deep saturation by design, 9 mV from collector to emitter at fast,
because it can sink some 50 nA against the 6 nA of its load Msl. Mq, an hv NMOS
follower from vdd with its gate on vreg, now holds its collector 0.21, 0.26 and
0.32 V above vss at slow, tt and fast once vreg is up (start-up bench, 150 us
into the 10 us ramp, extracted core at commit 2b8d7d8), and is off while vreg is
low, so the start-up is unchanged. The start-up bench then ran through at every
corner, settling within 35.6 us, and the drawn core passed DRC and LVS with Mq
at 49,474 um2.

The stops did not end there. The steady and fail-safe benches next stopped in a
unit of Q1 (x680 of the extracted core), in the steady bench 2 us after the
first strobe and in the fail-safe bench on the 1 ms ramps at tt and slow. So
the NaN belongs to the kit's self-heating model on short steps, not to one bias
point. The threshold bench, which holds only the bias cell and the flag, had
stopped at its first time point on a bias-cell npn at tt when its first step was
1 us. It starts at 100 ns and takes steps of at most 500 ns, at which its 31 runs
at tt (ten samples at each temperature and the nominal part) all finished. The fail-safe and steady benches are now run
by one command that reruns a stalled run once at a finer step, as the drift and
kick benches do, with both logs kept. The steady bench strobes the comparator
as the trim logic does (1 us every 17 us through 1 kohm), because strobes every
microsecond made its fine rerun outlast ten minutes.

Flag toggled under strobes at slow
----------------------------------

The steady bench holds the supply 5 mV inside each threshold, found on slow
ramps of the same run, while the load steps between 0 and 100 uA and the trim
comparator strobes. At slow the flag set once in the hold 5 mV below the rising
threshold (1.2673 V), 86 us into it, while the strobes ran. Each strobe dips vreg
by some 10 mV, and the flag's comparator read the tap above vreg for long enough
that its filter node fell through the level stage's threshold. Three attempts
are recorded here, each a ``signoff sim`` run on the extracted core:

1. Strobes every microsecond from an ideal source (commit bb0798a). The runs
   stopped on NaN before the holds, so no figure.
2. Strobes as the trim logic gives them, 1 us every 17 us through its 1 kohm of
   drive (commit 7fe828c). One toggle at slow.
3. vreg brought to the comparator through 976 kohm and 1.9 pF (commit 9353d09).
   Still one toggle at slow. On the 10 us ramp at slow the lagging input let
   cell_ok rise to 0.996 V below the rising threshold, so this was taken out.

At tt and fast the same runs stop at the second strobe on a NaN in the thermal
node of a Q1 unit, under gear and under the trapezoidal rule, at 200, 100 and
50 ns, with 1 and 10 ns edges, with the strobes moved by 5 or 13 us and with
Mq removed, so those corners give no figure. The row stays pending with these
figures.

Why the runs stop: one solve turns every node to NaN
----------------------------------------------------

Hand runs of the steady bench's hold deck at tt (extracted core, commit
a24ae16) found how these stops come about. After the stop the whole solution
and the whole factored matrix hold NaN, so the device that ngspice names (x680,
or a bias-cell npn) says nothing about where it began. In single-device runs
only the npn13G2 model gave NaN: with its base driven to 2.46 V its
self-heating rose by 531 K and its thermal node went NaN, and with ``selft=0``
it gave NaN at a collector voltage near -78 V. The PSP MOS and the r3_cmc
resistors stayed finite at several hundred volts. So a Newton iterate that
wanders that far on one long step, here a step of some 30 ns across the
comparator's internal strobe edges, lets the npn model return NaN, and ngspice
retries each shorter step from that NaN solution, so every retry fails down to
1e-19 s. Its place moves with the step sequence: the same hold deck stopped at
260.19 us under the trapezoidal rule at 200 and 50 ns, with KLU, with pivrel 0.1,
pivtol 1e-25, rshunt 1e12 and cshunt 1 fF, and at 32 us with breakpoints every
5 ns through each strobe, while under gear at 200 ns it ran to its end (610 us)
in 10.1 minutes, and with ``selft=0`` it stopped at a later strobe.

Fix, for the benches: a stalled run goes again with the step sequence changed.
The fail-safe and steady benches rerun a stalled deck under the other method,
then at a finer step. The drift bench reruns a stalled hold at 400 ns before
50 ns: five holds at tt that stopped at 500 ns where the supply leaves dropout
(1.2 V to 1.45 V at 100 uA, 85 us into the hold) ran through at 400 ns in 105 to
119 s each, where their 50 ns reruns had outlasted the bench's 15 minutes.
Every log is kept. The cause lies in the simulator and the kit's model, so no
change to the circuit is made for it.

Flag cleared by the ringing after a load release
------------------------------------------------

In a hand run of the steady hold at tt (5 mV above the falling threshold,
extracted core, commit a24ae16), the release of 100 uA in 100 ns at 1.233 V
made vreg ring from +57 mV to -63 mV over some 1.2 us. The flag's comparator
turned round for 0.6 us, and the filter node x rose from 0.03 V to 0.22 V. The
node x swings from 0 V to vdd and the level stage trips near 0.45 V, so the
way up from 0 V, which clears the flag, is the short one: 0.45 V x 0.29 pF /
0.1 uA is 1.3 us, below the 2 us that the plan gives the filter. A run of the
same bench with the npn self-heating off set the flag's toggles at 3.

Tried: Cf from 14 um to 20 um a side (0.29 pF to 0.6 pF), so that the way up
takes 2.7 us and the way down from vdd some 4.7 us. ``signoff sim`` of the
response bench at tt then gave 4.7 us for the fall and 7.1 us for the rise
(limit 20 us), and of the threshold bench at tt a falling threshold of 1.2189 to
1.2371 V and a hysteresis of 31.5 to 33.2 mV over its 60 values.

The planted hysteresis slip stopped its bench
---------------------------------------------

With Mh driven by cell_ok, the flag oscillates between its swapped thresholds,
and the threshold bench's run of that patch at tt stopped on a bias-cell npn at
1 us steps, under gear and under the trapezoidal rule, so the row gave no value
and the fault counted as not caught. At 50 ns the same deck ran through in 6
minutes and gave hysteresis of -18.7 and -18.5 mV at vreg of 0.897 and 0.903 V.
Fix: the fault's row takes its figure from a short bench of its own, the
threshold bench's circuit and ramps at vreg of 0.900 V and 50 ns steps. In
the clean-clone CI run of 04b210d (0.6 pF filter) that bench caught the
fault, and with the 0.29 pF filter it caught it in the project's CI run of
ca3c02a and in the clean-clone CI runs of 41aa355 and 791eb38.

Steady bench at fast stops on the second strobe
-----------------------------------------------

With the 0.6 pF filter, ``signoff sim`` runs of the steady bench at commit
2c16622 gave 0 toggles at tt (first run under gear, 9.8 minutes) and at slow,
where the smaller filter had let the flag set once. At fast the hold run
stopped at 87.000 us, the rising edge of the second strobe, on every one of its
three runs: under gear at 200 ns, under the trapezoidal rule at 200 ns, and
under gear at 100 ns. The stop falls on the clock edge itself at every step and
method, where the other stops of this kind moved with the step sequence, so the
rerun ladder cannot pass it, and fast gives no figure. The row stays pending at
fast with this record; the earlier attempts at tt and fast, before the ladder,
are in "Flag toggled under strobes at slow".

Clean-clone CI run of 04b210d: locked rows without a figure at fast
-------------------------------------------------------------------

The clean-clone CI run of commit 04b210d (0.6 pF filter, the rerun ladders)
gave no figure for four locked rows at fast. The start-up transient of the
load deck and the settle of the loop, noise and vrm_loop benches stopped at
13.80 us, all at the same time, on the npn NaN of "Why the runs stop: one solve
turns every node to NaN". Under the trapezoidal rule a copy of the loop
bench's settle deck stopped at 9.86 us. Five of the 30 drift runs were still
going through the rerun ladder when the bench's 15 minutes ran out (the
reruns of a hold at 400 ns and 50 ns, the second coarse step among them). In
the run of 53fc4de, with the 0.29 pF filter, these runs had finished, so the
larger filter moved the step sequence of the start-up at fast onto a stop.
The flag's own rows in that run are in the README, and the issue stays open.

Fix taken out again: a copy of the loop bench's settle deck at fast from that
run, with Cf back at 14 um, ran through under gear where the 20 um one had
stopped at 13.80 us. Since the locked rows come first, Cf is 14 um again
(commit 1027f65), and the flag's ringing problem stands open: the steady row
is pending at every corner, with the 0.6 pF runs above as its attempt. In the
clean-clone CI run of 41aa355, with Cf at 14 um, the load, loop, noise and
vrm_loop benches gave their figures at fast again.

Clean-clone CI run of 41aa355: runs past their time-outs
--------------------------------------------------------

The clean-clone CI run of commit 41aa355 (0.29 pF filter, the rerun ladders)
took 90.4 minutes and met every locked row that gave a figure, but four rows
lacked some:

- accuracy: five of the 30 drift runs (tt samples 1, 3, 7 and 10, slow
  sample 1) were still in the reruns of stalled holds when the bench's 15
  minutes ran out. Their trim runs alone had taken 5.5 to 6.2 minutes beside
  seven other runs.
- bod_fall and bod_hysteresis: the threshold bench at tt, 0 C, sample 6 stopped
  on the npn nan at 9.26 us, on its first supply ramp. The bench was a plain
  deck, with no rerun.
- bod_failsafe: at tt on the 10 us ramp the deck stopped at 29.8 us under the
  trapezoidal rule and under gear, and its 50 ns rerun (2.4 ms of transient)
  outlasted the bench's 15 minutes.

Fix: the drift bench has 30 minutes, and the fail-safe bench 25. The threshold
bench runs through ``benches/flag_run.py`` and so has its reruns, and that
ladder gains a run at three quarters of the largest step before the fine one.
Hand runs of the stalled fail-safe deck at 150 ns ran through under either
method in some 10 minutes beside 10 other runs, with a highest cell_ok of
0.018 V where it must read 0. In the clean-clone CI run of 791eb38
every drift run and every threshold sample gave its figure, the fail-safe run
at tt on the 10 us ramp ran through at 150 ns (0.018 V), and the steady bench
at tt ran through at 150 ns with 3 toggles, while at fast that run stopped at
87.000 us as the others had.

CI run over its 40 minutes
--------------------------

The clean-clone CI run of commit 41aa355 took 90.4 minutes on 8 cores (with
the hand runs below beside it for part of that time), against the 40 minutes
that CI is held to. Its benches summed 605.2 minutes, and the drift bench's 30
runs 368.8 of them. The clean-clone CI run of commit 791eb38, with nothing beside
it, took 79.5 minutes, with 545.0 minutes of benches and 328.8 of them in drift.
Hand runs of the drift decks of the CI run of 04b210d at
tt, sample 1 (0.6 pF filter), one ngspice each with at most two others
running, show where the time goes:

- The trim run (160 us, the 1 MHz clock, the co-simulated logic) took 233 s:
  9,455 accepted and 1,722 rejected time points, 32,675 Newton iterations on
  6,486 equations, 174 s of it in loading the devices. Each of its six holds
  (108 us, one code) took some 46 s, so one drift run is about 8.5 minutes of
  one core, and the 30 runs some 250 core-minutes before any other bench.
- The flag adds little: with ``tokar_bod`` replaced by three resistors the
  trim run took 214 s, and ``signoff sim`` of drift at tt without mismatch,
  run side by side at commit 3857efb (no flag) and at commit 41aa355, took
  5.95 and 6.67 minutes to the end of the trim run.
- So the time lies in the circuit that was there before the flag. Among its
  devices are the 400 fingers of the trim switches in the extracted core
  ("Extracted core ran at half the speed") and the 288 npn13G2 units of the
  bias cell's rows, each with its thermal node.

Tried, on the same decks:

1. The trim clock from an XSPICE digital oscillator (``d_osc``) in place of
   the 1 MHz pulse source and its bridge: 168 s and 5,695 points, with the same
   code and trim_vreg, but the Icarus shim printed "time reversal" five times,
   so the logic may have seen a step back in time; not taken.
2. chgtol 1e-14 in place of 1e-16 in a hold: 665 points in place of 1,488,
   but the run stopped on the npn NaN at 85.06 us (where the supply leaves
   dropout); not taken.
3. itl4 of 40 in a hold: the same 6,733 iterations, since the rejected points
   are rejected on truncation error, not on Newton.

Not fixed. A run within 40 minutes needs fewer devices in the extracted core,
such as the trim switches drawn in fewer, longer fingers, which broke LU.a or
stopped the trim sweep when last tried; that is layout work, and every locked
row would have to be run again on it.

Trim switches in 33 um fingers left the model's range
-----------------------------------------------------

Each 400 um trim switch was drawn in 12 fingers of 33.33 um, with a well tie
and a substrate tie at both ends of every finger (commit bd7d81d on a work
branch). It passed DRC with LU.a, LVS, extraction and core_vreg, cut the
extracted core from 681 devices to 401 and its area to 48,180 um2, and ran the
load bench at tt 1.20 times faster. But the kit's lv MOS model is stated for
fingers of 0.15 um to 10 um, and beyond about 15 um it raises the resistance
per width steeply. Single-switch runs at a source of 0.643 V and 0.5 mV across
it gave 89.5 ohm on at tt, 321 ohm at ss and 42.6 ohm at ff, against 18.0,
28.9 and 12.4 ohm for 40 fingers of 10 um, and the schematic with ng=12 gave
the same. With the drawn switches the output at code 16 rose by 2 mV, the
largest trim step at tt grew from 3.43 mV to 3.81 mV (the carry 15 to 16), and
the trim sweep at slow stopped on the supply ramp at 8.767 us on the npn NaN in
Qc, which sat at zero bias (4.0 mV on its base). That stop moved with the step
sequence (the same deck ran through at 50 ns and 200 ns under the trapezoidal
rule and at 100 ns under gear), and at its last accepted point every node lay
between 0 V and vdd. The earlier 16 um fingers were outside the model's range
too.

Fix: the switches stay in 40 fingers of 10 um, the widest finger the model
covers, so the extracted core keeps its 400 switch devices. Fewer fingers at
the same on-resistance need fingers longer than the model holds, and narrower
switches would break the plan's budget of Rlsb/20 (28 ohm) at ss and 0 C.

Flag filter shorter than the events it had to hide
--------------------------------------------------

The first cut's filter charged 0.29 pF with 0.1 uA from ibod, which is PTAT
over Rp and so 0.83 times as large at slow and 1.27 times at fast. Its node x
swings from 0 V to vdd and the level stage tripped near 0.45 V, so the way up,
which clears the flag, took 1.3 us at tt and less at fast: the ringing of vreg
after a 100 uA release (0.6 us of a turned comparator) cleared the flag three
times at tt, and a strobe's dip set it once at slow through some 2.8 us
(design review finding 27). A larger capacitor, 0.6 pF, had moved a stop onto
four locked benches at fast ("Clean-clone CI run of 04b210d").

Fix (commit 306d4e6 on a work branch, in main since d25f370): the filter's
length comes from smaller currents. Mf, a tenth of Mpb at 2u/14u, charges x at
some 25 nA, and Ms3 of 2.4u/10u, twice Mf's current, discharges it as fast; an
hv inverter whose pmos is six times its nmos (6u/4u against 1u/4u), sized to
trip near vdd/2, drives the stage to vreg level, so x must travel about half
of vdd either way. In ``signoff sim`` runs at commit 028d8aa the response
bench gave 10.2 and 10.6 us at tt, 12.9 and 14.5 us at slow and 7.6 and 8.1 us
at fast (limit 20 us), and at commit f953b7f the threshold bench's new pulses,
which turn the comparator round for 4.07 to 4.43 us at fast, 3.98 to 4.51 us
at slow and 4.20 to 4.29 us at tt, moved cell_ok by 0.19 mV at most.

Drift restarts refused their node voltages under KLU
----------------------------------------------------

The drift holds run in segments, and the mid code's branch and every rerun of
a stalled segment start from the node voltages that the segment before wrote
(wrnodev), held by .ic for the operating point. With KLU, which the header's
options ask for since commit ea35aff, ngspice printed "The needed element
doesn't exist in the matrix, but KLU mode cannot create a new element", then
"doAnalyses: out of memory", and the piece ended without a point, so drift at
slow and at fast failed at commit 028d8aa. At tt the trimmed code is the mid
code, which runs no branch, so tt had passed. The bench had left out the word
klu on its restarts, but the header's option stood. Fix (commit 8858d61): a
restart names Sparse (``.option sparse``, which the later option makes stand),
and a test checks it on the branch deck and the rerun deck.

Steady bench at fast stops on a strobe edge
-------------------------------------------

Design review finding 28 asks each stop to be shown from its last accepted
time point. ``scripts/last_point.py`` runs a copy of a stopped deck with every
node saved, writes what was accepted after each transient, and prints the
time, every node outside 0 V to vdd, the terminals of the device that ngspice
names, and the nodes that moved most over the last three steps.

- The old steady bench at fast (0.29 pF filter, commit 29398f9, holds from a
  power-up) stops at 87.000 us, the rising edge of the second strobe, at every
  step and method. At the last accepted point, exactly 87.000 us, every node
  lies between 0 V and vdd (1.2304 V), vreg is 0.8986 V, the Q1 unit that
  ngspice names (x680) has 0.757 V across it and a rise of 0.026 K, and no
  node moved by more than a microvolt over the last three steps: the circuit
  sits still when the clock edge comes. With ``selft=0`` on every npn13G2 the
  same deck stopped at the same edge, in a bias-cell npn, so that stop is not
  shown numerical. In that copy's last point the comparator's preamplifier
  tails sit at 0.86 V and 0.84 V between strobes, held only by their off tail
  switches and the subthreshold current of the pair, which the enable edge then
  turns on.
- The steady bench as it now stands (filter of some 25 nA, figures from a
  settled state, the core's fingers merged, commit 9cc360a) gives 0 toggles
  at tt (5.0 minutes, no rerun) and at slow (5.6 minutes). At fast its holds
  stop at 265.000 us, the rising edge of the 16th strobe in the hold 5 mV below
  the rising threshold, under gear at 200 ns and at 150 ns and at 100 ns, and
  the run under the trapezoidal rule stopped at 440.3 us on the falling ramp,
  about 1 mV above the falling threshold. At the last accepted point (265.000 us) every node
  lies between 0 V and vdd (1.2524 V), vreg is 0.8986 V, x680 has a rise of
  0.026 K, and the largest moves over the last three steps are the flag's x
  (1.2511 V to 1.2517 V, held at vdd) and its comparator's first stage. A copy
  of the same deck with ``selft=0`` on every npn13G2 ran through to the end of
  the holds with 0 toggles, a falling threshold of 1.2274 V and a rising one of
  1.2585 V.

So the stop of the bench as it stands is shown numerical by the plan's test,
and the row stands pending at fast with a reason that starts with 'tool:',
that evidence and the stand-in's figure of 0 toggles. No circuit was changed
for it. The cause of the earlier stop, which ``selft=0`` did not remove, is
not found; the preamplifier tails that float between strobes are a candidate
with a design reason of their own (the charge they return at each enable edge),
and a mend would change the comparator, whose kick and offset rows would be
run again.

Settling runs stopped where the Vbe/R source wakes
--------------------------------------------------

The settling run of the steady bench at tt (power-up, 110 us under gear)
stopped at 29.68 us on a NaN named in x680, and its rerun under the
trapezoidal rule ran through; a 500 ns largest step on the start-up bench had
stopped at 29.64 us at tt. At the last accepted point (29.681 us) every node
lies between 0 V and vdd, vreg falls through 0.940 V towards 0.900 V after its
start-up overshoot, and the node that moves most is the Vbe/R source's base
line nbc, which rises from 0.08 V to 0.36 V in 1.5 us as Qc and Qs turn on: a
real event of the start-up, past which the other method steps. Since the
rerun passes it, the stop is numerical, and the bench's ladder stands.

Tried, not taken: a 500 ns largest step on the limit and start-up benches
-------------------------------------------------------------------------

To shorten them, the limit bench ran with a largest step of 500 ns: at fast it
stopped at exactly 420.000 us, the onset of its 100 us release, and the
start-up bench at tt stopped at 29.64 us (above). Both keep their steps.

Trim switches: one device a switch in the simulated netlist
-----------------------------------------------------------

The fingers of the trim switches cannot be fewer than 40 at 10 um ("Trim
switches in 33 um fingers left the model's range"), and Magic writes each
finger as a device, so the extracted core had 681 devices, 400 of them the
switches, and every whole-circuit transient evaluated them one by one. The
kit's MOS subcircuits take w as the whole width and ng as the number of
fingers, and give the model nf, so a switch of 40 fingers is one device to the
model. Fix (commit e11e263): ``make layout`` runs ``signoff extract`` on the
core and ``scripts/merge_fingers.py``, which writes the fingers that share gate,
bulk and both diffusion nets, with the same model, length and finger width, as
one device of ng fingers, with summed width and junction areas and perimeters
(each finger's drain junction on the net that is its drain); every other line,
the wiring capacitances included, stays as Magic wrote it. The whole circuit's
configuration names that netlist as the core's extraction, which signoff matches
against the schematic and compares with Magic's capacitance in every run; the
core's own configuration still signs off Magic's netlist. The core falls from
681 devices to 235 (529 MOS fingers as 83 devices, the switches as ten). In
``signoff sim`` runs at commit 9cc360a the load bench at tt took 20.3 s
against 36.6 s at commit ea35aff, with 0.5037 mV against 0.5036 mV, the sweep
at tt gave the same 105.2 mV span and 3.388 and 3.428 mV steps, and a drift run
without mismatch took 211 s at tt, 226 s at fast and 333 s at slow against
313, 406 and 455 s at commit 8858d61, with the same figures to 2 uV. The drawn switches keep their 40 fingers; the plan's lever of
at most 12 fingers each stays undone, since it needs fingers beyond the
model's range.

Clean-clone CI run of d25f370: runs voided by the words of their reruns
-----------------------------------------------------------------------

The clean-clone CI run of commit d25f370 took 54.4 minutes and ended SIGNOFF
FAIL for ``tokar``:

- accuracy, untrimmed and drift_startup: 23 of the 30 drift runs gave no
  value, though each had printed its figures. A stalled segment's rerun note
  quoted ngspice's "Timestep too small" line on the bench's error output, and
  signoff takes such words, printed by a command, as a failed run; the
  threshold and steady benches' notes name only the log. Fix (commit de677b1):
  the segment note names the piece's log, and a test checks that it carries no
  simulator message.
- phase_margin at tt and no load: the loop bench's start-up to the settled
  state stopped at 38.5 us on a NaN named in x680, where the merged core had
  moved the step sequence. At the last accepted point every node lay between
  0 V and vdd while the flag set (its filter node falling through 0.69 V); the
  same deck ran through at 375 ns under gear and under the trapezoidal rule,
  at 200 and 250 ns under gear, and stopped at 29.68 us under the trapezoidal
  rule at 500 ns. Fix (commit 37582c3): the settled benches' start-up goes
  again at three quarters of its step, then under the trapezoidal rule.
- model_agreement, model_agreement_typ and bod_model at tt: the model bench's
  threshold run at 0 C, which had no rerun, stopped on a bias-cell npn at
  1.643 ms as the flag rose on the slower ramp; so the planted R2 slip, whose
  row failed without it, could catch nothing. Fix (commit f1d38d9): the model
  bench runs the threshold deck through the threshold bench's ladder.
- bod_steady at fast stopped at 265.000 us as in the runs above; it is pending.

Drift holds at slow and 0 C crawled for three samples
-----------------------------------------------------

In the same run three drift runs at slow (samples 5, 6 and 10) took 21
minutes each, against 4 to 8 for the others: their 0 C hold's power-up piece
(173 us) took 13 minutes and 7,280 time points, against 1,711 for sample 1. A
copy of that piece to 40 us with every node saved takes steps of 19 ns
(median, 28 to 40 us). No node oscillates there: vreg moves by 2 uV, the
largest moves are the Rs string settling by 1.9 mV, and the nodes that turn
most often (400 times in 12 us) are inner nodes of the comparator's enable
line and of the flag's inverter, which move by 1e-8 V and less, the solver's
own noise. So the step is held by the truncation error of small charges at
chgtol 1e-16, not by an event of the circuit; chgtol 1e-14 had moved a hold's
stop (Design failures, "CI run over its 40 minutes", item 2). Not fixed: these
three runs are 63 of the drift bench's 215 minutes in that run.

Clean-clone CI run of 2cd55ab: a drift sample out of reruns, and the flag's model
---------------------------------------------------------------------------------

The clean-clone CI run of commit 2cd55ab took 50.8 minutes and ended SIGNOFF
FAIL for ``tokar``, with every other row met:

- accuracy and drift_startup at fast, sample 4: the 27 C hold deck spent its
  four reruns on two segments (segment 0 at 400 ns, segment 3 at 400 ns, under
  the trapezoidal rule and at 100 ns), and when segment 6 of the mid code's
  branch stalled it had none left. Fix (commit 570a241): at most eight reruns a
  hold deck, each segment still its three ways at most.
- bod_model at slow: 7.92 mV against 5 mV. The model's rising threshold was 8 mV
  low at 0 C, 6.4 mV at 27 C and 3.9 mV at 70 C, while its falling threshold
  agreed within 1.2 mV. The block run that reads the divider's ratios with Mh
  on and off read the clear tap from 10 us after code_valid fell, and with the
  new filter cell_ok, and so Mh, takes up to some 13 us at slow and 0 C to
  follow. Fix (commit bbf4abb): each tap is read 30 us after its change; a
  ``signoff sim`` run of the model bench at slow then gave 1.22 mV.
