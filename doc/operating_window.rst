..
   -----------------------------------------------------------------------------
   operating_window.rst    voltage stack, memory route, switch map, relation
   -----------------------------------------------------------------------------

=================================
si_delay memory operating window
=================================

1. Voltage stack of the first cut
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

3. Gate switch map
==================

The gate switch of the first cut is a CMOS transmission gate of 0.6 um
NMOS and 0.77 um PMOS at 0.13 um, on the early phase. Its on-resistance was
mapped against the memory gate level from 0.30 to 0.90 V, with the gate
fully on and each bulk at its rail, by ``make window``. The map is plotted
in ``switch_map.png`` and recorded in ``runs/``. At ss_cold the switch
stays under 15 kohm only below 0.39 V or above 0.72 V, at fs cold only
below 0.46 V or above 0.69 V.

4. Width relation
=================

For each NMOS width from 0.15 to 2 um, the relation bench finds by regula
falsi the PMOS width that zeroes the pedestal of one memory at zero input.
The memory samples on p1e from the clock generator and then holds against a
source at its own sampling level. The run ``make relation`` at tt gave the
following line, with a largest residual of 2 nm.

    Wp = 1.266 Wn + 0.0046 um        (tt, schematic)

The published line for the 0.25 um process, Wp = 0.97 Wn + 6.4 um, does not
carry over. Its large offset belongs to that process, while on sg13_lv the
two channels balance at a near-constant ratio of the widths, set by the
ratio of the channel charges at a gate level of 0.58 V. The cell uses
Wn = 0.6 um and Wp = 0.77 um.

The run ``make relation-corners`` gives the line at each corner, and
``make plots`` draws them with the drift of slope and offset in
``relation.png``. The following table gives the lines, on the schematic.

=========  ======  ===============  =========================
Corner     Slope   Offset           Residual
=========  ======  ===============  =========================
tt         1.266   +0.005 um        0.002 um
ss_cold    none                     search did not converge
ff_hot     1.437   -0.053 um        0.005 um
sf_cold    1.090   +0.084 um        0.053 um
fs_hot     1.482   -0.055 um        0.010 um
=========  ======  ===============  =========================

The slope rises by 17% from tt to the hot corners. There the sampling
level is 0.50 to 0.52 V against 0.58 V at tt (same records), so the NMOS
half has more overdrive and the PMOS half less, and a wider PMOS is needed
for the same NMOS. At sf_cold the slope falls to 1.09, with a residual of
53 nm that shows the points off a straight line, and at ss_cold the search
stops without a zero inside its tolerance. At both cold corners the gate
level lies in the dead zone of section 3 (note 12 of the design notes).
The line is derived again with the boosted gate switch of the chosen
route.

5. Offset split
===============

The output offset comes from the mirror, since each memory removes its own
threshold and J mismatch when it samples. The split below is a hand
calculation from the kit's mismatch parameters (3.9 mV um threshold and
0.5% um current factor for each NMOS, 2.2 mV um and 0.33% um for each
PMOS, divided by the root of the gate area) and the device gm at tt from
an operating point of the mirror with its bias (pair: 92.7 uS at 16.2 uA,
source unit: 27.0 uS at 5.4 uA).

===========================  ========  ===========  ===========
Part                         Area      Sigma now    Sigma with
                                                    15 um2 pair
===========================  ========  ===========  ===========
Mirror pair, two devices     7.5 um2   191 nA       135 nA
Input sources, three units   16 um2    27 nA        27 nA
Output sources, three units  16 um2    27 nA        27 nA
Total of the mirror                    195 nA       140 nA
===========================  ========  ===========  ===========

The 195 nA agrees with the 194 nA that the offset row measured over 30
samples on the schematic, so the rest of the cell (the A and B residual and
the mirror's regulating amplifiers) adds little. A 30-sample sigma is
uncertain by about 13%, so the cell aims at 150 nA by hand calculation.
That needs a pair of about 15 um2 at the same gm/I. In the first cut's
mirror this doubles the gate capacitance, and with it the input time
constant, which already misses 3 ns at the hot corners, and four sizings
tried in the mirror bench all missed 3 ns at tt (note 15 of the design
notes). A PMOS pair of the same gate capacitance would give 91 nA, but its
input level leaves B's drain window at ss_cold and ff_hot (same note). The
aim is not met, and the extracted cell reads 185.0 nA over its 30 samples.
