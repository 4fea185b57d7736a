..
   -----------------------------------------------------------------------------
   operating_window.rst    voltage stack, memory route, switch map, relation
   -----------------------------------------------------------------------------

=================================
si_delay memory operating window
=================================

1. Voltage stack of the cell
============================

Each memory is an NMOS device with a regulated NMOS cascode under a PMOS
source J whose cascode is regulated by a folded booster, and its gate
switch has a bootstrapped NMOS half (section 2.9). While a memory samples,
the gate switch ties the gate to the drain, so the drain sits at the gate
level of the sampled current. While A holds, its drain is B's sampling
node, and while B holds, its drain is the mirror input. The window bench
(``make window``, recorded in ``runs/window_*.txt``) measures these levels
on the schematic at the five corners and at the four crossings that carry
rows: fs at -40 C and 1.08 V, ss at 125 C and 1.08 V, ff at 125 C and
1.08 V, and ff at -40 C and 1.32 V. The figures below come from the
window bench in ``signoff run signoff/si_delay.toml`` on the schematic.

The following table gives the gate levels, which are also the sampling
drain levels, gm at 10 uA, the worst gate switch resistance between the
gate levels of 10 and 30 uA, and the input gate drop at 10 uA.

=================  ========  ========  ========  ========  ========  ==========
Corner             Vg 10 uA  Vg 20 uA  Vg 30 uA  gm 10 uA  Switch    Input drop
=================  ========  ========  ========  ========  ========  ==========
tt                 0.574 V   0.634 V   0.678 V   130 uS    3.6 kohm  22 mV
ss_cold            0.656 V   0.713 V   0.754 V   139 uS    5.3 kohm  34 mV
ff_hot             0.471 V   0.542 V   0.596 V   112 uS    3.7 kohm  21 mV
sf_cold            0.631 V   0.688 V   0.729 V   138 uS    4.4 kohm  32 mV
fs_hot             0.498 V   0.569 V   0.622 V   112 uS    3.8 kohm  20 mV
fs, -40 C, 1.08 V  0.577 V   0.634 V   0.675 V   137 uS    4.1 kohm  26 mV
ss, 125 C, 1.08 V  0.582 V   0.651 V   0.702 V   114 uS    5.9 kohm  36 mV
ff, 125 C, 1.08 V  0.469 V   0.541 V   0.596 V   110 uS    4.6 kohm  31 mV
ff, -40 C, 1.32 V  0.551 V   0.607 V   0.648 V   141 uS    2.7 kohm  16 mV
=================  ========  ========  ========  ========  ========  ==========

The next table gives the saturation margins, each the drain-source voltage
less the saturation voltage that the device model reports. The J stack
column is the worse of J and its cascode in every state, against 50 mV.
The memory device and its cascode are taken while the memory samples 10
and 30 uA, the boosters in every state, and J at the mirror while B holds
10 uA with its drain at the mirror's 25 uA level. The conductance is that
of a holding memory over the drain levels it sees in the cell, as a share
of gm at the held current, against 0.065%.

=================  =======  =======  ========  ===========  ===========  ============  ===========
Corner             J stack  M and C  Boosters  Conductance  Mirror 5 uA  Mirror 25 uA  J at mirror
=================  =======  =======  ========  ===========  ===========  ============  ===========
tt                 +62 mV   +39 mV   +83 mV    0.020%       0.395 V      0.679 V       +62 mV
ss_cold            +32 mV   +129 mV  +72 mV    0.014%       0.421 V      0.717 V       +59 mV
ff_hot             +50 mV   -88 mV   +36 mV    0.092%       0.348 V      0.739 V       +50 mV
sf_cold            +58 mV   +107 mV  +71 mV    0.014%       0.411 V      0.680 V       +58 mV
fs_hot             +65 mV   -68 mV   +69 mV    0.071%       0.365 V      0.752 V       +65 mV
fs, -40 C, 1.08 V  +60 mV   +67 mV   +75 mV    0.015%       0.380 V      0.641 V       +60 mV
ss, 125 C, 1.08 V  -199 mV  -3 mV    +88 mV    0.060%       0.399 V      0.813 V       -199 mV
ff, 125 C, 1.08 V  -63 mV   -89 mV   +30 mV    0.099%       0.337 V      0.749 V       -63 mV
ff, -40 C, 1.32 V  +61 mV   +49 mV   +79 mV    0.014%       0.374 V      0.580 V       +61 mV
=================  =======  =======  ========  ===========  ===========  ============  ===========

At the five locked corners the switch, gm, input drop and booster rows are
met. Four margins are short. J's stack has 32 mV at ss_cold, where the
memory samples 30 uA at 0.754 V, and 49.5 mV at ff_hot, where the table
rounds it to +50 mV, and J at the mirror has the same 49.5 mV at ff_hot.
The memory device runs 68 to 88 mV short of saturation while it samples
30 uA at the hot corners, because its cascode's booster holds the device's
drain below the mirror input at 5 uA (section 2.9), and the conductance
reaches 0.071 to 0.092% there. At the two hot 1.08 V crossings the mirror
input at 25 uA (0.75 and 0.81 V) still leaves J's stack short of its two
50 mV margins, though the gain rows are met there (design notes, note 26).
Every one of these rows stands in the pending list. The route study's
figures for the same quantities, with ideal boosters and an ideal
bootstrap, are given in SI Delay Cell Architecture, section 4.1, and the
cell's gate levels lie within 30 mV of them.

2. Route for the memory
=======================

2.1 Cascoded memory
-------------------

A diode-connected memory puts its drain at its gate level, so one device
must satisfy two bounds at once. J and its cascode need 0.48 V plus
50 mV of margin at 1.08 V, which caps Vg at 30 uA at ss_cold near 0.55 V.
The regulated cascode needs its booster's Vgs plus the cascode's
saturation voltage under the drain, which asks for Vg at 10 uA at ff_hot
of at least 0.45 V. The gate level of one device spreads by 0.28 V between
these two cases (0.42 V to 0.70 V for the 1/0.2 um device above, and 0.27
to 0.34 V for the other sizes in the trial sweep of section 2.3), against
a window of about 0.1 V. A boosted early phase mends neither bound, and a
lower J overdrive raises J's noise. The cascoded memory is therefore not
taken further.

2.2 Regulated-gate memory
-------------------------

The route holds each memory's drain at a fixed level with an NMOS
common-gate stage in the sampling loop. The stage senses the drain at its
source, its gate sits on a bias line, and its drain, loaded by a small
PMOS source, drives the memory gate through the gate switch. The drain
then sees the same voltage while the memory samples and while it holds,
so J needs no cascode, and the gate level is set only by the device and
its current. The mirror input is held at the same level by the same kind
of stage, so B's drain no longer follows the mirror current.

The drain level was placed at about 0.28 V, where the NMOS halves of the
input gates and of the mirror input gate conduct at every corner without
a boost. The memory gate level then lies between 0.39 V (ff_hot, 10 uA)
and 0.68 V (ss_cold, 30 uA) for a 1/0.5 um device, and at 1.08 V and -40
C part of this range falls in the dead zone of an unboosted transmission
gate. The NMOS half of each gate switch is therefore driven from a boosted
early phase. The boost was drawn as a fixed absolute level of about 1.45 V
derived from iref, never a supply-referred increment, so that no device
sees more than 1.5 V at any corner or crossing. The boosted NMOS stays at minimum width.
Only p1e and p2e are boosted, and the input and mirror gates stay on the
plain phases.

The conductance error now comes from the small drain movement between the
phases, which is the drop of the input gate plus the input resistance of
the two regulating loops, about 3 to 8 mV at 10 uA, against 0.21 V in the
cascoded memory. The draft counted on a holding conductance of a few uS,
which would cost 0.1% per transfer without a cascode on the memory device.
The review measured far more (section 2.4).

2.3 Trial stack
---------------

A regulated-gate stack was tried in plain ngspice at the five corners and
the crossings above (memory 1/0.5 um, common-gate stage 10/1 um at 5 uA,
J as three 2/4 um units, 8/0.13 um input gates, drain level from 5 uA in
an rppd resistor). These runs are trial runs and are not kept in the
project. They gave the figures in the following table, over the 10 to
30 uA range of the memory.

===============  ==========  ============  =========  ===========  ==========
Corner           Drain       Memory gate   J margin   Gate switch  Input gate
===============  ==========  ============  =========  ===========  ==========
tt               0.28-0.29   0.49-0.63 V   +0.51 V    5.1-7.6 k    0.13 k
ss_cold          0.30        0.56-0.68 V   +0.43 V    9.0-17 k     0.27 k
ff_hot           0.27-0.28   0.41-0.60 V   +0.58 V    4.4-5.4 k    0.11 k
sf_cold          0.27-0.28   0.53-0.65 V   +0.45 V    6.6-9.5 k    0.21 k
fs_hot           0.29-0.30   0.43-0.62 V   +0.54 V    4.9-6.9 k    0.12 k
fs cold          0.27-0.28   0.48-0.59 V   +0.45 V    4.3-6.3 k    0.17 k
ff cold          0.26        0.45-0.57 V   +0.70 V    3.8-4.9 k    0.09 k
===============  ==========  ============  =========  ===========  ==========

The gate switch figures are for a 0.15/0.13 um NMOS at 1.45 V and a
0.3/0.13 um PMOS. Without the boost, even a 0.3/1.5 um switch has 12 to
177 kohm at ss_cold over the same gate range. Two margins are still
short in the trial, both at the hot corners: the memory device lacks 0.09
V of saturation at 30 uA, and the common-gate stage lacks 0.02 V at 10 uA,
because at ff_hot the memory threshold is low while its 30 uA overdrive is
large. The review showed that no device size closes these two (R17),
which leads to the level shift of section 2.5.

2.4 Review of the route
-----------------------

The route went to a review by a reader outside the design, whose findings
are R16 to R20 in the design review record. Its trial runs of single
devices and small stacks, outside the project, broke the route as drawn
above in three places.

The holding conductance at a 0.28 V drain is 18 to 69 uS, mostly from the
memory device near the edge of saturation and from the regulating stage
whose output floats while the memory holds, so the 6 to 7 mV drain shift
still costs 1.5 to 5.7% per transfer (R16). At ff_hot the memory device
needs at least 0.41 V at 30 uA, while the stage allows at most 0.16 V at
10 uA, and no device size closes that gap (R17). The drain is loaded by
the stage's source and is not an integrator, so the loop needs no series
resistor, and with one the stored value settles more slowly. The 0.15%
settling estimate of the earlier draft was wrong: without the resistor
1.43% is left after 22 ns at ff_hot, where gm at 10 uA is 75 uS (R18).
The noise estimate also left out the stage's load, which gives 28 to
30 nA for each memory and 49 to 52 nA in all (R20), and a boost of iref
times a resistor spreads from 1.30 to 1.62 V (R19).

2.5 Status
----------

The cascoded memory stays ruled out by section 2.1, so the drain is still
to be held at a fixed level. The stack is closed again on paper with the
changes that the review asks for: a level shift between the stage output
and the gate switch so that the drain can sit high enough for the memory
device, a cascoded stage and load of 40 dB or more, the receiving stage
sensing the holding drain directly, the stage kept from drawing current
while its memory holds, no series resistor, gm at 10 uA of 110 uS or more,
and a boost regulated against a switch replica and clamped at 1.5 V.
Section 2.6 gives the device figures that this stack must meet and the
point still open. That stack goes to the same review before the circuits
change, and until then the first cut stays in place and its missed rows
stay in ``signoff/pending``.

2.6 Constraints for the revised stack
-------------------------------------

Plain ngspice runs of single devices at the five corners and the two
crossings (trial runs, not kept in the project) give the figures that the
revised stack must meet. They are listed in the following table for a
1/0.5 um memory device with an 8/0.5 um NMOS cascode at 30 uA, whose drain
needs both saturation voltages plus 0.1 V, and for a 16/0.13 um NMOS input
gate.

===============  ===========  ====================  ====================
Corner           Drain need   Input gate, plain     Input gate, 1.45 V
                 at 30 uA     at 0.45 / 0.55 V      at 0.45 / 0.65 V
===============  ===========  ====================  ====================
tt               0.52 V       0.11 / 0.21 kohm      0.05 / 0.10 kohm
ss_cold          0.45 V       0.43 / 3.0 kohm       0.06 / 0.13 kohm
ff_hot           0.63 V       0.07 / 0.10 kohm      0.06 / 0.09 kohm
sf_cold          0.45 V       0.34 / 1.7 kohm       0.05 / 0.12 kohm
fs_hot           0.63 V       0.08 / 0.10 kohm      0.06 / 0.10 kohm
fs cold          0.45 V       0.22 / 0.70 kohm      0.05 / 0.09 kohm
ff cold          0.45 V       0.06 / 0.09 kohm      0.05 / 0.09 kohm
===============  ===========  ====================  ====================

A drain level that follows the stack's own need, 0.45 V when cold and
0.63 V when hot, keeps the input gates unboosted and under 0.5 kohm, and
leaves J 0.24 V or more. The memory gate meanwhile falls from about 0.65 V
(ss_cold, 30 uA) to about 0.38 V (ff_hot, 10 uA), and the regulating stage
must sit 0.1 V or more above the drain and leave its load about 0.15 V
under the supply. The level shift between the stage and the gate switch
must therefore be at most about 0.28 V at ss_cold and at least about
0.35 V at ff_hot, so it must grow with temperature, which a source
follower does the wrong way round, since its Vgs falls with temperature.
That is the open point for the next round on paper.

2.7 Folded regulated-gate stack
-------------------------------

The open point of section 2.6 is closed by folding the regulating stage
instead of shifting its level. The common-gate NMOS senses the drain at its
source as before, but its drain current is folded through a PMOS
common-gate device into an NMOS sink, and that node drives the gate switch.
The gate level is then free of the drain level, and can sit above or below
it. The memory device keeps an NMOS cascode, so its holding conductance
drops out, and J needs no cascode because the drain no longer moves.

The trial stack uses a 1.2/0.2 um memory, a 12/0.3 um cascode, J of 16 uA
in one 6/2 um PMOS, a 4/0.5 um common-gate NMOS at 4 uA, an 8/1 um PMOS
source of 8 uA on the fold, an 8/0.5 um PMOS common-gate device and a
2/2 um NMOS sink of 4 uA. The drain is held at 0.54 V, the memory device's
drain at 0.33 V, and the fold at 0.85 V. Its biases came from ideal
references in these trial runs. The following table gives the levels and
the smallest saturation margin of each device over an input of -10 to
+10 uA, with the gate switch closed.

===============  =====  =========  ======  =======  ======  ======  ======
Corner           Drain  Gate       Memory  Cascode  J       Fold    Gm at
                        range      device                   source  10 uA
===============  =====  =========  ======  =======  ======  ======  ======
tt               0.54   0.48-0.59  +0.095  +0.071   +0.353  +0.174  127 uS
ss_cold          0.54   0.57-0.67  +0.120  +0.102   +0.275  +0.079  139 uS
ff_hot           0.55   0.37-0.50  +0.055  +0.028   +0.419  +0.260  109 uS
sf_cold          0.54   0.54-0.64  +0.119  +0.100   +0.276  +0.081  139 uS
fs_hot           0.54   0.39-0.52  +0.053  +0.030   +0.412  +0.256  107 uS
fs cold          0.54   0.48-0.58  +0.121  +0.098   +0.273  +0.081  139 uS
ff cold          0.54   0.46-0.55  +0.120  +0.095   +0.517  +0.323  146 uS
===============  =====  =========  ======  =======  ======  ======  ======

The sampling loop, broken at the memory gate and measured by double
injection, crosses over at 44 to 112 MHz with 50 to 68 degrees of margin
at every corner and crossing, and its gain at low frequency is 38 to 46
dB. The drain and fold nodes are the two poles above the crossover. The
cascode margin at 10 uA at the hot corners is 0.03 V, short of 50 mV by
0.02 V, which a drain level of 0.56 V covers.

The gate range of 0.37 to 0.67 V lies in the dead zone of an unboosted
transmission gate at the cold corners (section 3), so the NMOS half is
bootstrapped. During sampling a capacitor charged to the supply sits
between its gate and the gate-switch node, so its gate-source voltage is
held near the supply and its channel charge does not follow the signal.
The boosted gate reaches the gate level plus the supply, up to 1.93 V at
ff, -40 C, 1.32 V, so the device that discharges it has a cascode with its
gate on the supply, and the two PMOS on the top plate sit in an n-well
that follows it. A trial bootstrap of nine devices held every pair of
terminals to 1.45 V or less at the seven corners and crossings, with a
gate-source voltage of 0.96 times the supply while on. The NMOS
stays at minimum width, and the PMOS half stays on the plain early phase
as the compensating half.

The common-gate NMOS carries 4 uA into the drain while its memory samples.
If it kept conducting while the memory holds, its current would follow the
small difference between the two memories' drain levels, about 50 uA/V
times a few mV of mismatch, and that would reach the output in full. The
fold source is therefore switched off on the holding phase, so the stage
draws nothing from a holding drain, and the 4 uA becomes a constant term
that cancels between A and B up to the mismatch of the two fold sources.
The gate-switch node then rests at ground and is recharged through the
loop at the start of each sampling phase.

The output mirror takes the same regulating stage on its input node, with
no switch, so that B's drain sees the memories' drain level in both phases
and the mirror input no longer follows its current (design review R11).

Two figures of this trial miss. The gate-referred noise of one memory in
its sampling phase is 249 uV to 1 GHz at tt, about 50 nA through its gm,
because J, the fold source and the sink all add to the memory current,
against 33 nA for a first-cut memory. The input gate at a 0.54 V drain
is 3 kohm for a plain 16/0.13 um NMOS at ss_cold (section 2.6). These
trial runs are not kept in the project.

2.8 Review of the folded stack
------------------------------

The folded stack went to the same review, whose findings are R21 to R29 in
the design review record. Its runs added what the trial left out, junction
areas, wire loads, the input gate and the bench's source, and broke the
stack in four ways that no sizing in reach mends. The loop does not settle
within a phase, because the gate-switch node rests at ground and the fold
slews the gate at 4 uA, so a 10 uA step through A, B and the mirror came
out as 3.7 uA at tt (R21). With the real drain load the loop margin falls
to 33 to 47 degrees (R22). The noise at tt is 70 to 77 nA, since J, the
fold source, the sink and the common-gate device each add their noise to
the memory current one for one, and no hold capacitance that still settles
brings a memory to the 25 nA it would need (R27). The fold current does
not cancel inside a memory and adds about 160 nA of offset (R28). The
input gate drop and the fixed drain level also return (R24, R25).

In the regulated-gate route every current source on the drain adds its
noise to the stored current, so its noise came out above the first cut's
54.9 nA in both stacks tried (R20, R27), while the cascoded memory fails
on its gate spread (section 2.1). No stack tried closes the 1.08 V corners
within the noise limit. The first cut stays in
place, its missed rows stay in ``signoff/pending`` with their best figures,
and the attempts are listed in note 13 of the design notes.

2.9 Cascoded memory on a regulated stack
----------------------------------------

Three studies outside the project and one more review (design review R30
to R40) reopened the cascoded memory of section 2.1 with two changes that
the first cut lacked. J's cascode is regulated, so that J and its cascode
run near their saturation voltages, and the NMOS half of the gate switch
is bootstrapped, so that it conducts at every gate level. This is the
route that the cell now carries, and section 1 gives its figures.

J is a 128/1 um PMOS in 8 um fingers at 20 uA, under a 48/0.5 um cascode
whose gate is driven by a folded booster (si_booster). The booster's NMOS
input pair compares J's drain with vrj, the drain of a replica J in
si_bias that a plain cascode on vcp holds at J's saturation voltage plus
40 to 60 mV. The pair is folded through PMOS common-gate devices on vcp
onto an NMOS sink, so that its output sits at the cascode gate level, 0.41
to 0.79 V over the corners. The sense side drains into the output fold, so
a rise of J's drain lowers the cascode gate. Each booster draws 7.5 uA.

The memory device is 1/0.13 um with a 16/0.3 um NMOS cascode, whose
booster is a 6/3 um NMOS on 2.5 uA. Its gate-source voltage holds the
cascode's source about 60 mV under the mirror input at 5 uA at every
corner, because B's drain follows the mirror input while B holds, and a
higher level (1/1 um) took B's cascode out of regulation (note 19 of the
design notes). The device therefore runs near the edge of saturation while
it samples 30 uA at the hot corners. The hold capacitor is a 14 x 14 um
cap_cmim, 0.29 pF with the device's gate.

The gate switch is a bootstrapped 0.15/0.13 um NMOS (si_bootstrap) beside a
plain PMOS half on the early phase's complement, which two minimum
inverters delay so that the halves reach their thresholds within 50 ps of
each other. The bootstrap charges a 54 fF cap_cmim to the supply while its
memory holds and places it between the switch gate and the drain side
while the memory samples. Its bottom plate follows the drain through a
0.15/1 um device into 24 fF, so that a drain left near the supply before
the first sample meets the gate side through the switch before the boost
arrives, and its discharge path has a cascode on the supply. The input
gates are bootstrapped 0.5/0.13 um NMOS devices of the same kind, with
21 to 38 mV of drop at 10 uA.

The output mirror keeps the first cut's 2.5/3 um pair, regulated NMOS
cascodes and plain input gate, and its 15 uA sources on each side are
three 32/1 um units at J's current density under a 0.5 um cascode whose
gate is driven by a booster of the same design, on the mirror's own copy
of the four bias lines. Units of 32/4 um would take the sources' share of
the offset from about 100 to 33 nA, but their replica line then needs
more than 250 ns to come up at ss_cold, which the zero bench reads as
pedestal (754 nA), so they were not kept. A mirror whose input is held by
an amplifier near the memory's sampling level was tried and not built
(note 19 of the design notes).

3. Gate switch map
==================

The gate switch is a bootstrapped 0.15/0.13 um NMOS beside a 0.39/0.13 um
PMOS on the early phase. The window bench maps it against the drain level
from 0.30 to 0.90 V in 25 mV steps: after one precharge of the bootstrap,
the memory's drain is forced to each level in turn while 1 uA flows into
its gate, and the drop across the switch gives its resistance. The map is
plotted in ``switch_map.png`` from the records of ``make window`` in
``runs/``, and the worst resistance between the gate levels of 10 and
30 uA at each corner and crossing is given in section 1. The first cut's
unboosted gate had a dead zone at ss_cold from 0.39 to 0.72 V, and the
bootstrapped switch has none.

4. Width relation
=================

For each NMOS width from 0.15 to 0.6 um, the relation bench finds by
regula falsi the PMOS width that zeroes the pedestal of one memory at zero
input. The memory samples on p1e from the clock generator and then holds
against a source at its own sampling level, taken from a transient,
because the bootstrapped gate has no DC level. Where a run's operating
point fails, it is repeated from zero on a 5 ns supply ramp. The published
line for the 0.25 um process, Wp = 0.97 Wn + 6.4 um, does not carry over.
Its large offset belongs to that process, while on sg13_lv the two channels
balance at a near-constant ratio of the widths.

The run ``make relation-corners`` gives the line at each corner, and
``make plots`` draws them with the drift of slope and offset in
``relation.png``. The following table gives the lines on the schematic,
and the PMOS width that balances the 0.15 um NMOS of the cell. A dash
marks the corner whose search did not converge.

=========  ======  ===========  =========  ================
Corner     Slope   Offset       Residual   Wp at 0.15 um
=========  ======  ===========  =========  ================
tt         -       -            -          -
ss_cold    2.321   +0.071 um    0.044 um   0.416 um
ff_hot     1.974   +0.099 um    0.045 um   0.378 um
sf_cold    1.638   +0.144 um    0.090 um   0.402 um
fs_hot     2.606   -0.004 um    0.069 um   0.387 um
=========  ======  ===========  =========  ================

At 0.15 um the balancing width stays between 0.38 and 0.42 um over the
four corners that converged, and the cell uses 0.39 um, which a trial run
of the relation on a local netlist with the first clock generator gave at
tt (wp = 2.21 Wn + 0.05 um, not kept in the records). The slope rises
with the wider NMOS widths, whose bootstrapped charge grows with the
device, and the residuals of 44 to 90 nm show the points off a straight
line. At tt the search stopped for one NMOS width without a zero inside
its 0.5 nA tolerance, where the pedestal jumps between two widths 0.1 nm
apart. The record keeps the failure.

5. Offset split
===============

The output offset comes from the mirror, since each memory removes its own
threshold and J mismatch when it samples. The split below is a hand
calculation from the kit's mismatch parameters (3.9 mV um threshold and
0.5% um current factor for each NMOS, 2.2 mV um and 0.33% um for each
PMOS, divided by the root of the gate area), with the pair's gm at tt from
an operating point of the first cut's mirror (92.7 uS at 16.2 uA) and the
other parts' output sensitivities from 1 mV gate shifts of each device in
a trial run of the regulated mirror at tt (not kept in the records).

===============================  ========  ===========
Part                             Area      Sigma
===============================  ========  ===========
Mirror pair, 2.5/3 um            7.5 um2   191 nA
Six source units, 32/1 um        32 um2    100 nA
Two boosters, input pairs                  29 nA
Two cascode amplifiers                     about 20 nA
Two amplifier loads, 8/1 um      8 um2     7 nA
Total of the mirror                        about 220 nA
===============================  ========  ===========

The source units sit in weak inversion at J's current density, which gives
them about four times the share of the first cut's 4/4 um units (27 nA for
three). The offset row measures the cell over 30 samples, and section 1
gives its figure. Units of 32/4 um would bring the sources to about 33 nA,
but their replica line comes up too slowly at ss_cold (section 2.9), and a
PMOS pair with its input held by a loop, the route to the 150 nA aim
(design review R34), was not built (note 19 of the design notes).

6. Voltage stack of the first cut
=================================

Each memory of the first cut is an NMOS device with a regulated cascode
under a cascoded PMOS source J. While a memory samples, its gate switch
ties the gate to the drain, so the drain sits at the gate level of the
sampled current. While A holds, its drain is B's sampling node, and while
B holds, its drain is the mirror input. The window bench (``make window``,
recorded in ``runs/window_*.txt``) measures all of these levels on the
schematic at the five corners and at two crossings of the ranges, fs at
-40 C and 1.08 V (fs cold) and ff at -40 C and 1.32 V (ff cold).

The following table gives the gate levels, which are also the sampling
drain levels, and the mirror input over 5 to 25 uA in its pair.

===============  ======  ======  ======  ======  ======  ======
Corner           Vg at   Vg at   Vg at   Mirror  Mirror  Mirror
                 10 uA   20 uA   30 uA   5 uA    15 uA   25 uA
===============  ======  ======  ======  ======  ======  ======
tt               0.51 V  0.58 V  0.62 V  0.40 V  0.56 V  0.71 V
ss_cold          0.60 V  0.66 V  0.70 V  0.42 V  0.58 V  0.74 V
ff_hot           0.42 V  0.50 V  0.57 V  0.36 V  0.58 V  0.78 V
sf_cold          0.57 V  0.63 V  0.67 V  0.41 V  0.56 V  0.71 V
fs_hot           0.44 V  0.52 V  0.59 V  0.37 V  0.59 V  0.80 V
fs cold          0.52 V  0.57 V  0.61 V  0.39 V  0.52 V  0.68 V
ff cold          0.49 V  0.55 V  0.59 V  0.39 V  0.50 V  0.60 V
===============  ======  ======  ======  ======  ======  ======

The next table gives the saturation margins, each the drain-source voltage
less the saturation voltage that the device model reports, and the gate
switch overdrive (Vgs less the threshold with its body effect) at the gate
levels of 10 and 30 uA. J is taken at 30 uA in a sampling memory, J at the
mirror is B's J and cascode together with the mirror's input sources while
the mirror carries 25 uA, and the memory cascode is the regulated NMOS
cascode at 30 uA. Margins below 50 mV miss the window.

===============  =======  =======  =======  =============  =============
Corner           J at     J at     Memory   NMOS switch    PMOS switch
                 30 uA    mirror   cascode  10 / 30 uA     10 / 30 uA
===============  =======  =======  =======  =============  =============
tt               +0.050   -0.021   +0.040   +0.17 / +0.05  -0.02 / +0.10
ss_cold          -0.050   -0.091   +0.147   -0.11 / -0.22  -0.01 / +0.10
ff_hot           +0.060   -0.069   -0.123   +0.50 / +0.34  -0.01 / +0.15
sf_cold          -0.029   -0.063   +0.124   -0.06 / -0.16  +0.05 / +0.16
fs_hot           +0.063   -0.092   -0.099   +0.44 / +0.28  -0.08 / +0.08
fs cold          +0.027   -0.037   +0.080   +0.06 / -0.05  -0.07 / +0.03
ff cold          +0.045   +0.003   +0.060   +0.35 / +0.25  -0.04 / +0.07
===============  =======  =======  =======  =============  =============

Three faults show in these figures. At 1.08 V and -40 C no switch half has
overdrive over the whole range, and J has no room at 30 uA. At the hot
corners the memory cascode leaves saturation at 30 uA (-0.12 V at ff_hot),
and the mirror input reaches 0.78 to 0.80 V at 25 uA, where B's J stack and
the mirror's input sources leave saturation. The own row
window_mirror_level holds that last margin to 50 mV at every corner.

The tt noise of the first cut is 48.0 nA with the mirror integrated to
10 MHz, and 54.9 nA with the mirror taken at the load's gate to 1 GHz,
where its part is 28.0 nA (``make noise-record``, note 9 of the design
notes). Its ff_hot step error
is -4.7%, mostly from the hot-corner saturation above.
