..
   -----------------------------------------------------------------------------
   design_notes.rst    design failures met and their fixes
   -----------------------------------------------------------------------------

==========================
si_delay design notes
==========================

Each note records one failure met while the first cut was built, with its
cause and the fix that the circuit now carries. The figures come from
``signoff sim signoff/si_delay.toml BENCH --corner tt`` on the schematic,
or from plain ngspice runs of a single block where the note says so.

1. Plain cascode too leaky
==========================

With a plain NMOS cascode the holding memory's drain conductance was 0.35
to 0.5% of gm in plain ngspice sweeps of the memory stack, against 0.065%
in the operating window. The cause is the low output resistance of sg13_lv
devices at the 0.25 to 0.3 V that the stack allows. The fix is a regulated
cascode: an NMOS booster at 5 uA holds the memory drain at about 0.27 V.

2. Sampled noise over budget
============================

The noise bench gave 59 nA with a 2/0.13 um memory device (260 uS) and
0.3 pF. The gate noise was about 1.35 kT/C without J, and J added as much
again. The fix is a 1/0.2 um device (190 uS at 20 uA) and a 16x16 um
cap_cmim (0.39 pF in all). The noise bench now gives 48 nA.

3. B's cascode collapsed while the mirror ran at 5 uA
=====================================================

At -10 uA the mirror input sits near 0.39 V, which left memory B's cascode
with 0.12 V at 30 uA. The booster saturated during p1 and recovered
slowly in the next p2, so each further sample of a run of equal inputs
lost more (B's error grew from 1.3% to 2.1% in the step bench). The fix
lowers the held drain to 0.27 V with a 6/1 um booster and widens the
cascode to 8/0.5 um. The negative step then gave -1.1%.

4. vbp recovered over several periods
=====================================

The zero bench showed an output transient decaying by a factor of about
2.5 per period, also after a clean operating point. The cause was vbp,
which carries about 2 pF of J gates and was fed from a 10 uA half-width
replica. The replica is now a full copy of J at 20 uA. The step bench went
from -0.84% to -0.67% and the pattern bench from 117 nA to 61 nA worst
error.

5. Operating point failed under mismatch
========================================

One of 30 mismatch samples of the zero bench stopped with 'Transient op
failed, timestep too small'. The clock generator has no unique DC state
with the clock held low. The transient benches now ramp the supplies over
5 ns from zero (uic) and discard the first five periods. The input source
node starts at its own level, because its 500 ns time constant would
outlast the run.

6. J short of saturation at 30 uA
=================================

With a 16 um cascode on J the model's saturation margin at 30 uA was 7 mV
for J at tt. A 32 um cascode (and the same density in the vbp replica)
gives about 50 mV to each device.

7. J wider than the model's range
=================================

A single 16 um finger is beyond the 10 um width over which the kit's
model is fitted, and its current differed from a two-finger device by
2%. J, its cascode and their replicas use 8 um fingers.

8. Holding memory conductance above its window
==============================================

The window allows a holding memory and its J a conductance of 0.065% of gm
over the 2i/gm drain swing. Three attempts have been made, each measured
as the window bench does it (drain moved 0.21 V each way at 20 uA, tt).

1. Plain NMOS and PMOS cascodes, in plain ngspice sweeps of the stack:
   0.35 to 0.5% of gm from the NMOS side alone.
2. Regulated NMOS cascode with a 16 um PMOS cascode on J: 0.144%
   (window bench).
3. As 2, with a 32 um PMOS cascode and the vbp replica at 20 uA, after the
   memory device moved to 0.2 um: 0.158% (window bench, ``make window``).

What is left is mostly the PMOS side, whose cascode has 0.25 to 0.3 V at
tt. The cell still meets the gain error row at tt with -0.68%, so the row
stays pending with its figure while the corners are closed.

9. Sampled noise missed the mirror's folded part
================================================

The noise bench integrated the mirror's output noise to 10 MHz only, but
the load memory samples it through a loop near 66 MHz, so the mirror's
white noise folds into the band as the memory's own does. The bench now
takes the mirror at the load's gate to 1 GHz, less the load's own noise,
and prints the 10 MHz figure beside it (``make noise-record``, tt,
schematic). The estimate rose from 48.0 to 54.9 nA with the mirror part
from 8.7 to 28.0 nA, and the copy without the hold capacitor gives
203.7 nA. The noise row stands in ``signoff/pending`` until the
regulated-gate memory lowers J's share (section 2 of the operating window
record).

10. Input current outlasted the gate switch
===========================================

The bench source fell at a fixed time, which at ss_cold was 0.33 ns after
A's gate switch began to open, so part of the falling edge was sampled.
The source now stops with the cell's own p1, as a previous stage does
when its gate opens. The step bench at tt gives -0.69% and -0.56% with
it (``signoff run``, schematic), against -0.68% and -0.55% before.

11. Clock generator cells defined twice
=======================================

signoff supplies every listed cell and drops the deck's own copies of
them, but the clock generator's inner gates were not listed, so every
whole-cell run defined them twice and ngspice warned in each run. Each
gate now has its own file and is listed as a cell.

12. Width relation did not converge at the cold corners
=======================================================

In ``make relation-corners`` the search at ss_cold stopped between PMOS
widths of 0.399 and 0.512 um without reaching the 0.5 nA tolerance in ten
steps. At sf_cold it converged in the recorded run, with a residual of
53 nm against 2 to 10 nm elsewhere, but had stopped the same way in an
earlier run made while the wire loads were out of si_memory. At ss_cold the gate level lies in the switch's dead zone (section 3
of the operating window record). The record keeps the failure, and the
line is derived again once the boosted gate switch is built.

13. Attempts at closing the corners
===================================

Function, gain error and THD miss at ss_cold and at the crossings at
1.08 V and -40 C, and gain error at the hot corners. Four attempts are
recorded, the first in the first cut and the others as trial stacks in
plain ngspice (section 2 of the operating window record), each read by a
reviewer outside the design.

1. Cascoded memory, no boost (first cut): gate switch 101 kohm and J
   margin -0.050 V at ss_cold (``make window``), pattern error 773 nA.
2. Regulated-gate stack with an unboosted 0.3/1.5 um gate switch: drain
   held at 0.28 to 0.30 V, J margin +0.43 V at ss_cold, but the gate
   switch reaches 12 to 177 kohm over the gate range at ss_cold.
3. As 2 with the NMOS half at 1.45 V: gate switch 4 to 17 kohm at every
   corner and crossing, but the memory device lacks 0.09 V of saturation
   at 30 uA and the regulating stage 0.02 V at 10 uA at ff_hot, and its
   holding conductance is 18 to 69 uS (design review R16 to R20).
4. Folded regulated-gate stack with a cascoded memory and a bootstrapped
   NMOS half: every device saturated at the seven corners and crossings,
   but a 10 uA step through A, B and the mirror gave 3.7 uA at tt, the
   loop margin with real loads was 33 to 47 degrees, and the noise at tt
   70 to 77 nA (design review R21 to R29).

The rows below stay in ``signoff/pending`` with the first cut's figures,
on the extracted si_core where the row holds the whole cell. Each was
missed in the attempts named beside it.

=======================  ===============================================
Row                      Attempts
=======================  ===============================================
function, thd            1 to 4 above
gain_error               1 to 4 above, the hot corners in 1, 3 and 4
noise                    note 2, note 9, and the stacks of R20 and R27
window_switch            1 to 3 above, and the bootstrap of attempt 4,
                         which is not built
window_switch_fs_cold    as window_switch
window_conductance       note 8
window_gm                first cut, attempt 3 (75 uS), attempt 4
                         (107 uS)
window_saturation        1, 3 and 4 above
window_input_drop        first cut, R24 and R25 of attempt 4
window_mirror_level      first cut, attempts 2 and 4
mirror_settling          note 15, and R26 of attempt 4
=======================  ===============================================

14. Clock overlap short at fast and cold
========================================

The crossing run (``make crossings``) gave a main-phase overlap of 0.27 ns
at ff, -40 C, 1.32 V, against 0.3 ns. The delay element's long NMOS slows
with temperature, which offsets the fast process when hot, but fast and
cold get no such help. The element's NMOS went from 2 to 2.4 um, which
gives 0.30 ns there and 0.59 ns at the other end, ff at 125 C and 1.08 V
(``signoff sim`` clockgen, schematic). Both crossings are now own rows,
clock_overlap_ff_cold and clock_overlap_max_ff_low.

15. Offset of the extracted cell without margin
===============================================

With the drawn si_core first placed in every whole-cell bench, the offset
row read 242.96 nA over its 30 fixed-seed samples (``signoff run``,
extracted si_core), where the schematic had read 194 nA. The per-sample
values of the two runs do not track each other, because the extracted
netlist draws its mismatch in another order, and the same extracted cell
read 190 nA with the seed set to 2 (``signoff sim`` zero, 30 samples). The
hand calculation of section 5 of the operating window record gives 195 nA,
so the cell has no margin and the 30-sample figure falls either side of the
limit by chance.

Three mirror sizings were tried against the 150 nA aim, each in the mirror
bench at tt on a copy of the project (not kept). An 11.6 um2 pair with
four source units a side (20 uA) gives 177 nA by hand calculation and an
input time constant of 3.1 ns. An 18.8 um2 pair gives 142 nA with four
units a side but 4.3 ns, and 4.1 ns with five units, and a 14.7 um2 pair
with five units gives 3.5 ns, all against the 3 ns of the mirror row. A
fourth sizing took a longer 3/4 um pair, which gives 151 nA by hand
calculation with three units a side. Its time constant is 3.75 ns at tt
and 6.6 ns at ff_hot (``signoff sim`` mirror and step, with the pair
changed for the runs and then put back), and the step bench's gain error
goes from -0.69% to -1.01% at tt and from -4.79% to -10.8% at ff_hot. The
first-cut mirror cannot buy offset margin without losing its speed, and a
regulating stage in front of a larger pair did not help either (design
review R26), so the pair stays at 2.5/3 um.

A fifth attempt took the pair to PMOS, whose threshold mismatch is 2.2 mV
um against 3.9 mV um. A 4.4/1.7 um PMOS pair has the gate capacitance and
about the gm of the NMOS pair (58 fF and 43 uS at 5 uA, against 53 fF and
48 uS), so it keeps the time constant and gives 91 nA by hand calculation,
and about 116 nA for the whole mirror with NMOS sources of the present
area. Its input level is the supply less the pair's source-gate voltage,
which was taken from operating points of the diode alone in a plain
ngspice deck outside the project. At ss_cold it is 0.23 V at 25 uA, when B
carries 30 uA and its cascode needs about 0.4 V, and at ff_hot the
supply less that level is 0.47 V at 5 uA, where J of B needs about 0.69 V.
Both ends fall further outside B's drain window than the NMOS mirror's,
so the PMOS pair was not built.

After the mirror moved to its own bias lines (note 17) the mismatch is
drawn in another order again, and the extracted cell read 185.0 nA over the
30 samples (``signoff sim signoff/si_delay.toml zero --corner tt --samples
30``, extracted si_core), and 171.1 nA on the copy with the layout fault,
whose core differs only in the p1 line. The whole-cell benches now
simulate the extracted si_core, and the offset row is met on it. The hand
calculation still gives 195 nA against the 150 nA aim, so a change that
moves the draw order can carry the 30-sample figure over 200 nA. The aim
stands in ``signoff/pending`` as offset_margin.

The drawn si_core is also signed off in its own configuration
(``signoff/si_core.toml``). The LVS netlists of si_core and si_memory are
the schematics less their wire-load capacitors, written by ``make layout``.
The window, relation, loop, noise and mirror benches reach si_memory and
si_mirror as schematics, with their estimated wire loads.

16. Circuit faults not seen on the drawn core
=============================================

While the whole-cell benches simulated the extracted si_core, the two
circuit faults, which patched only the schematic, changed nothing that was
simulated, and the faults check reported that neither row failed. Each
circuit fault now patches the layout script as well, and its entry
rebuilds the layout, so it stays a fault of the design whichever netlist
is simulated. The kit's PCell library writes its modules to the temporary
folder under fixed names, so layouts built side by side for the faults
tripped over each other. ``make layout`` now gives each tree its own
temporary folder.

17. Bias lines shared with the mirror
=====================================

The model bench, whose parameters come from each block on its own bias,
gave a gain error of -0.18% and -0.20% at tt for the +10 and -10 uA steps,
while the cell gave -0.69% and -0.56%, so the two differed by 0.51 pp
against 0.2 pp. In trial runs outside the project with vcp held by an
ideal source, the block runs gave A, B and the mirror within 0.02% of the
cell's own stages. The rest came from the vbp and vcp lines, which A, B
and the mirror shared. The mirror's source gates and shields kick both
lines with every sample, by up to 3 mV on vcp at tt, and J of A and B
follows the kick at about 3.6 nA/mV while it samples. Splitting either
line alone recovered about half of the loss (``signoff sim`` step at tt,
-0.51% and -0.41%).

The bias block now makes a second pair of lines, vbpm and vcpm, from copies
of the vbp and vcp branches, and the mirror alone sits on them. The step
bench at tt gives -0.41% and -0.29%, the zero bench 187.0 uW against
149.5 uW and a pedestal of 5.1 nA against 0.2 nA, and the model bench an
agreement of 0.23 pp (all ``signoff sim`` at tt on the schematic). The
30-sample offset read 151.5 nA, against 194.2 nA before. The added devices
change the order in which the mismatch is drawn, so that figure moved by
chance, and the hand calculation of section 5 of the operating window
record still gives 195 nA.

The agreement row stood in ``signoff/pending`` after the first three
attempts, and the fourth meets it. Each is a ``signoff sim`` of the model
bench at tt on the schematic.

1. Shared lines (first cut): 0.51 pp.
2. The mirror on its own lines: 0.23 pp, kept.
3. As 2 with the vbp branch at twice and the vcp branch at four times
   their current: the cell reads -0.29% and -0.01%, but the block runs
   move with the bias too and the agreement is 0.32 pp, at 264 uW. Not
   kept.
4. As 2, with the block runs of A and B taken from si_core on one bias:
   0.18 pp, kept.

A and B still share vbp and vcp inside the drawn si_core, whose ports
would change if they were split.

With the extracted si_core in the cell and in the si_core run, the model
reads -0.78% and -0.67% against the cell's -0.91% and -0.76%, an agreement
of 0.12 pp (``signoff sim signoff/si_delay.toml model --corner tt``,
extracted si_core). The wiring of the drawn core adds about 0.5% of loss to
both.

At the other corners the split moved the missed rows both ways
(``signoff run signoff/si_delay.toml --release`` against the CI run
before it, both on the schematic). The worst gain error at fs_hot went
from -5.15% to -5.10% and at sf_cold from -2.98% to -2.72%, and THD at
sf_cold from -47.8 to -51.5 dBc, while at ss_cold the gain error went from
+1.75% and -2.12% to +2.60% and -3.45% and THD from -35.3 to -34.8 dBc, and
THD at fs_hot from -46.1 to -43.8 dBc. These moves were not traced
further, and at ss_cold the gate switch sits in its dead zone (note 13).
Every row met before is still met.

The model bench now takes A and B from one si_core on one si_bias, as in
the cell, so that their coupling through vbp and vcp is inside the block
runs. A samples the fixture's source and holds into B's input gate, and B
holds through a 10 ohm switch into an ideal source at the mirror's input
level. The current that A passes to B is read from the channel currents
of B's input gate, found by name in the schematic and by their nets in the
extracted netlist (the devices gated by p2 and p2b between da and db). The gate
capacitance, gm and held loss still come from one si_memory, and the
mirror keeps its own run on vbpm and vcpm. The model reads -0.23% and
-0.21% for the +10 and -10 uA steps against the cell's -0.41% and -0.29%,
an agreement of 0.18 pp (``signoff sim signoff/si_delay.toml model
--corner tt``, schematic). In a trial run outside the project, B lost
0.18% of the first +10 uA sample in the cell against 0.14% in the si_core
run, and the mirror 0.22% against the 0.15% of its model, so most of what
is left lies on the mirror's side. Holding each level for two periods in
the si_core run gave 0.14 pp on a copy of the project, but B returns the
first sample of a level alike either way, and the step's figure never
uses the second samples that made the difference, so it was not kept.

18. Bootstrapped switches have no operating point
=================================================

The bootstrapped gate switch keeps its boost on a capacitor, which a DC
operating point cannot charge. With the early phase held high, the
switch gate settled at 1.17 V at tt instead of about 1.8 V, so the switch
was barely on in every operating point, DC sweep, AC and noise run. The
AC loop bench then read 55.6 degrees at 48 MHz, against 82.2 degrees at
69 MHz for the same loop taken in a transient (``signoff sim
signoff/si_delay.toml loop --corner tt``, schematic, before the switch
widths and the clock generator were settled; the cell as it stands reads
80.1 degrees at tt in ``signoff run``). The fix is to start
each such block run from zero with the phases low, so that the bootstraps
charge, and then to raise them: the window and model benches step their
inputs through plateaus in a transient, and the loop bench injects one
frequency a run at the broken gate, in a voltage run and a current run
(sicell.loop). The noise bench still takes an operating point, so its
switches are nearly off there.

19. First mirror on the regulated stack too low at 5 uA
=======================================================

The first mirror built on the regulated stack (3/2 um pair) put its input
at 0.32 V at 5 uA at tt. While B holds 30 uA its drain sits there, below
the 0.36 V at which the 1/1 um booster of B's NMOS cascode held its
source, so the cascode lost regulation and the step bench gave -9.7% on
the negative step at tt (``signoff sim`` step, schematic). Two changes fix
it. The mirror keeps the first cut's 2.5/3 um pair, whose input sits at
0.39 V at 5 uA (0.32 V at ff_hot), and the cascode booster is a 6/3 um
device, which holds its source about 60 mV lower and tracks the pair over
temperature. A mirror whose input is held by an amplifier near the memory's
sampling level was tried as well. Its loop, with the input node and the
pair gates as two integrators, stayed under 45 degrees with the dampings
tried and oscillated in transient, so it was not built.

20. Level-dependent charge of the PMOS half
===========================================

The PMOS half of the gate switch conducts only 40 to 200 mV above its
threshold at the gate levels of 10 to 30 uA, so its channel charge follows
the level far more than the bootstrapped NMOS charge does. With the width
that nulls one memory's pedestal at tt (0.39 um), the step bench gave
+0.46% and +2.31% at tt. The following table gives the other widths tried,
each in ``signoff sim signoff/si_delay.toml step --corner tt`` on a copy of
the project with the first clock generator.

===================  =============  =============
PMOS half            +10 uA step    -10 uA step
===================  =============  =============
0.39 um              +0.46%         +2.31%
0.30 um              +0.34%         +1.86%
0.15 um              -0.02%         +1.40%
held off             -0.06%         +0.52%
===================  =============  =============

With the present clock generator (note 21), which moves the early
phases' edges, the same widths gave the figures in the following table
(``signoff sim`` step at each corner on copies of the project).

===================  ================  ================  ================
PMOS half            tt                ss_cold           ff_hot
===================  ================  ================  ================
0.39 um              +0.84%, +0.59%    +0.68%, +1.40%    +0.96%, +0.11%
0.25 um              +0.59%, -0.12%    +0.32%, +1.11%    +0.56%, -0.16%
0.15 um              -0.35%, +0.34%    +0.06%, +0.86%    +0.34%, -0.40%
===================  ================  ================  ================

Every width then meets the gain error row, so the cell uses 0.39 um, which
balances the NMOS charge in one memory (section 4 of the operating window
record). The pedestal at tt moved by less than 7 nA between 0.15 and
0.39 um (``signoff sim`` zero at tt on the same copies).

21. Long delay elements above the stress limit
==============================================

The stress bench drives every lv device of the cell from a clock held
back 200 ns after power-up. At ff, -40 C, 1.32 V it gave 1.87 V across the
first clock generator's delay elements: the 0.15/2.4 um NMOS emptied its
channel onto the lightly loaded slow node on each falling input, which
swung the node from -0.55 to 1.71 V. A minimum device in series at the
node made it worse (2.68 V on the node between them), and always-on long
devices with minimum switches held the node inside the rails but lost the
temperature balance of the overlap. The delay elements are now an
inverter charging a cap_cmim through a poly resistor, with a hold-back
capacitor in each driver's first stage, and the stress bench gives 1.52 V
(``signoff sim signoff/si_delay.toml stress --corner ff_hot --at
temp=-40``, schematic).

22. Input gate current in p2 taken on the p1 edge
=================================================

The step bench printed 85 nA through A's open input gate in p2 at
ss_cold. The window of that figure opened at 378 ns, and p1 crosses half
supply at 377.35 ns there, so the figure was the tail of the p1 edge, and
40 fF more on p1 and p1b raised it from 1.8 to 43 nA. It is neither
leakage nor the source's 50 fF. The window now opens 2 ns after the
measured fall of p1, and the own row input_gate_p2 holds the figure to
1 nA at every corner.

23. J current follows the phase
===============================

In the step bench at tt the J sources of A and B carried 20.473 uA at the
end of p1 and 20.508 uA at the end of p2 while B held 30 uA, and the same
within 2 nA while B held 10 uA. J's drain moved by 5 mV between the phases
at 0.18 V across J, where its output conductance is high, and vbp by
0.6 mV. The move reaches the output as a level-dependent error near 0.3%.
Larger decouplers on vbp and vrj (0.3 to 1.35 pF and 0.1 to 0.6 pF) did
not change the step figures by more than 0.05 pp, so the line is not the
main cause. The booster's finite gain at J's drain is the likely one, which
was not checked further. The effect is left in the cell, and the step
bench measures it with the rest of the gain error at every corner.

24. Attempts on the regulated stack
===================================

The regulated stack closes gain error and function at the five corners,
where the first cut missed them, but several rows stay open. The attempts
are listed below, each run on the schematic, and the pending list names
this note for each row that they missed.

1. Route study (SI Delay Cell Architecture, section 4.1): ideal boosters
   and an ideal bootstrap, a 64/1 um J and a 64/0.5 um cascode. J's stack
   has 67 and 60 mV at ss_cold, the device and its cascode 13 to 20 mV
   when holding at the hot corners, and J's stack 69 mV for two margins
   at ss, 125 C, 1.08 V.
2. First build of the stack (plain ngspice decks of one memory): a 128/1
   um J under a 48/0.5 um cascode, a folded booster of 7.5 uA, a 1/1 um
   cascode booster and the first mirror on the regulated stack. J's stack
   had 49.5 mV at ff_hot and 46.5 mV at ff, 125 C, 1.08 V, its cascode
   -68 and -52 mV at the two hot 1.08 V crossings with the drain at
   0.77 V, and the residual of A and B in the cell 0.59% at ss, 125 C,
   1.08 V (0.71% with a 64/0.5 um cascode). In the cell the step bench
   gave -9.7% at tt (note 19).
3. The cell as it stands: a 6/3 um cascode booster, the first cut's
   mirror pair on regulated sources, the gate switch of note 20 at
   0.39 um and the RC clock generator of note 21 (``signoff run
   signoff/si_delay.toml``, figures in the pending list and in section 1
   of the operating window record). With the PMOS half at 0.15 um and the
   first clock generator, settling at ff_hot was 0.49%, and with the
   mirror's source units at 32/4 um the pedestal at ss_cold read 754 nA
   from a bias line that comes up in more than 250 ns.

The mirror's saturation row was missed by the first mirror on the
regulated stack (-0.100 V at 5 uA at every corner, -0.18 V at ff_hot),
by a mirror with its input held by an amplifier, which was not stable
(note 19), and by the cell's mirror (-0.051 to -0.255 V). The model
agreement was 1.87 pp with the PMOS half at 0.15 um and the first clock
generator, 1.59 pp with the PMOS half held off, 0.92 pp at 0.15 um with
the present clock generator and 1.08 pp at 0.39 um (``signoff sim
signoff/si_delay.toml model --corner tt`` on copies of the project). While the
cascode loop rang, the model's block runs, fitted on A and B in si_core
and on the mirror alone, predicted a second-order term of the opposite
sign to the cell's. With the loop compensated the agreement was 0.33 pp
(note 25), and with the mirror of note 26 it is 0.16 pp, inside the row.

THD at tt went from -64.9 dBc in the first cut to -39.8 dBc on the
regulated stack, with the second and fourth harmonics at 0.73% and 0.59%
of the fundamental. The ring of the regulated cascode loop was the cause
(note 25).

25. Regulated cascode loop rang
===============================

With the memory on the regulated stack the step bench gave +5.86% at tt,
-40 C, 1.32 V, -16.1% and +7.9% at ff, -40 C, 1.32 V, and +6.8% at ff,
-40 C, 1.08 V, and the cell had no gain or pedestal row at those
crossings. The loop of XA and XC in each memory had no compensation. Its
poles at r and at x lay within a factor of two under about 30 dB of loop
gain, and the cascode bench, which breaks the loop at the gate of XC,
gave 8.9 to 41.6 degrees at tt and 0.9 to 33.2 degrees at ff, -40 C,
1.32 V over its eight cases (A and B, sampling and holding, +10 and
-10 uA). The loop rang near 300 MHz after every switch edge, so each
sample was stored on a random phase of the ring. The loop bench breaks
only the sampling loop, at 10 to 200 MHz, and never saw it.

A cap_cmim from r to ground makes r the dominant pole. The sizes tried are
given in the following table, from ``signoff sim`` on copies of the
project (cascode and step benches, schematic). The margins of the bare
loop and of the 6 x 6 and 7 x 7 um trials were taken with earlier tone
sets of the same bench (12.5 and 6.25 MHz spacing). The settling columns
are the step bench's residual at ss and ff, 125 C, 1.08 V, where B's J
stack has no room.

==============  ==================  =======================  ==================
Capacitor       Worst margin, ff,   Step at ff, -40 C,       Settling at 125 C,
                -40 C, 1.32 V       1.32 V                   1.08 V, ss and ff
==============  ==================  =======================  ==================
none            0.9 deg             -16.1%, +7.9%            2.55%, 1.08%
5 x 5 um                                                     2.46%, 1.17%
6 x 6 um        53.4 deg            +0.12%, +0.13%           2.40%, 1.14%
7 x 7 um        60.8 deg            +0.12%, +0.13%           2.47%, 1.09%
7.5 x 7.5 um    60.4 deg            +0.12%, +0.13%           2.54%, 1.07%
8 x 8 um                                                     2.60%, 1.05%
==============  ==================  =======================  ==================

The cell uses 7.5 x 7.5 um (86 fF), the size at which neither of those
residuals grew. The cascode bench then gives 54.8 to 84.7 degrees over
the five corners and 60.4 degrees at ff, -40 C, 1.32 V, and the ring was
also the cause of the THD of note 24: the thd bench reads -68.3 dBc at tt
and -51.1 dBc at worst (fs_hot), the model agreement 0.33 pp, and the
pedestal 28.3 nA at tt (``signoff run``, schematic). Capacitance that
extraction adds at x will take some of the margin.

Two rows lost figures that only the ring had given them. The settling
residual at fs_hot was -0.09% and +0.30% with the ring, the positive sign
an overshoot, and is 0.73% and 0.54% without it, against 0.6%, as
a faster loop gave too (XA at 3/1.5 um with 5 x 5 um: 0.73%). The hold
capacitor fault now gives +2.38% and +0.89% at tt in the step bench, and
the model bench on that copy reads +1.40% and +0.97%, so the fault no
longer fails the model's row. Both stand in ``signoff/pending``.

In p2 at +10 uA, while B samples from the holding A, B's r node wanders
by about 1 mV rms, the same with a quarter of the injection, so that case reads
less smoothly than the others, and the bench injects 1 mV and 20 nA a tone
to keep it clear. The source of the
wander was not found.

26. Mirror input too high for B's J stack when hot at 1.08 V
============================================================

The gain and pedestal rows at the crossings (note 25) showed the gain
error failing at 125 C, 1.08 V on all three corners: -2.99% and -1.02% at
tt, -5.25% and +0.02% at ss, -2.67% and -1.93% at ff, the first figure of
each the +10 uA step (``signoff run``, schematic). While B holds 30 uA
above its bias it sends 10 uA into the mirror, whose input then carries
25 uA, and B's drain sits at that level plus the input gate's drop. The
step deck as ``signoff sim`` writes it, run again with probes on the
mirror, put B's drain at 0.839 V at ss, 125 C, 1.08 V, against 0.887 V on
J's drain, so J's cascode was linear. Two causes raised the level. The
1.2/3 um amplifiers held both pair drains at 0.27 to 0.35 V at 25 uA,
where the 2.5/3 um pair is still short of saturation when hot, so the
diode node rose to 0.76 to 0.78 V. In DC sweeps of the pair device alone,
raising its drain to 0.45 V lowers its gate voltage at 25 uA by 95 mV at
ff (from 0.27 V) and by 30 mV at ss (from 0.35 V), 125 C. The 1/0.3 and
2/0.3 um input gate dropped 42 to 55 mV more.

The 10 uA crosses the input gate either way, into the mirror at 25 uA and
out of it at 5 uA, so a wider gate moves B's drain toward the diode node
at both ends. The pair's drain level changes only the upper end, as long
as the input cascode still reaches it at 5 uA. The attempts are given in
the following table, the first two from ``signoff sim`` on copies of the
project, the others from the step deck above run on copies of the mirror.
Each cell gives the +10 uA and the -10 uA step at 125 C, 1.08 V.

==========================================  ===============  ===============  ===============
Mirror                                      tt               ss               ff
==========================================  ===============  ===============  ===============
as it was: 1.2/3 um amps, 1/0.3 um gate     -2.99%, -1.02%   -5.25%, +0.02%   -2.67%, -1.93%
1. 3.5/3 um pair, 2/0.3 um gate             +0.86%, -1.81%   +1.53%, -0.83%   +0.18%, -2.60%
2. 4.5/3 um pair, 3/0.3 um gate             not run          input 0.630 V    not run
                                                             at 25 uA
3a. 0.6/3 um amps, 2/0.3 um gate            -0.23%, -2.10%   -0.15%, -1.45%   -1.59%, -2.54%
3b. 0.8/3 um amps, 3/0.3 um gate            not run          -0.34%, -0.69%   -1.27%, -2.23%
3c. 0.8/3 um amps, 2/0.3 um gate            -0.10%, -1.31%   -0.70%, -0.44%   -1.04%, -2.00%
3d. 1.0/3 um amps, 2/0.3 um gate            -0.68%, -1.14%   -1.66%, -0.15%   -1.38%, -1.96%
3e. 0.8/3 um amps, 1.5/0.3 um gate (kept)   -0.19%, -1.22%   -1.26%, -0.34%   -0.95%, -1.91%
==========================================  ===============  ===============  ===============

Every mirror keeps the 2.5/3 um pair and 1.2/3 um amplifiers unless its
row says otherwise. The gate widths are those of the NMOS half; the PMOS
half is twice as wide in each. A wider pair (1 and 2) lowers both ends of the mirror input. The
negative step then fails at ff, and the mirror's time constant at 5 uA
reads 2.91 ns at tt with the 3.5 um pair and 3.14 ns with the 4.5 um pair,
against 3 ns. Narrower amplifiers raise the pair drains: at 0.6 um they
rise above the input cascode's reach at 5 uA, the two sides' drains part
by 40 mV at ss, 125 C, 1.08 V, and the negative step fails at tt and ff.
The 3 um gate lowered the +10 uA level at ss but read worse than the 2 um
gate at ff on both steps.

The cell keeps the 2.5/3 um pair, with 0.8/3 um amplifiers and a 1.5/0.3
and 3/0.3 um input gate. The pair drains sit at 0.31 to 0.41 V at 125 C,
1.08 V, and B's drain at 25 uA at 0.75 to 0.81 V. ``signoff run`` on the
schematic then meets every gain and pedestal row at every corner and
crossing: -1.26% and -0.34% at ss, 125 C, 1.08 V, -0.95% and -1.91% at
ff there, -1.22% at worst on tt. Other rows moved with it. The model
agreement reads 0.16 pp (0.33 pp before) and leaves the pending list, and
so do the holding conductance (0.060%) and the booster margins (+88 mV)
at ss, 125 C, 1.08 V. Settling at ff_hot is met (0.59%), at fs_hot it
reads 0.62%, and at the two hot 1.08 V crossings 1.44% and 0.78% (2.54%
and 1.07% before). J's stack with B at the mirror's 25 uA level still
misses its two 50 mV margins there (-199 and -63 mV, -386 and -128 mV
before). The mirror's time constant at 5 uA reads 2.80 ns at tt and
4.11 ns at ff_hot (2.73 and 4.57 ns before), THD -65.9 dBc at tt and
-50.6 dBc at worst (fs_hot), the offset 195.8 nA over 30 samples, and the
clock bench, with the heavier p1 and p1b loads, still meets its rows (the
least overlap 0.345 ns at fs_hot, ``signoff sim`` clockgen at the five
corners). The hold capacitor fault now reads +1.19% and +1.11% in the
model and +2.40% and +0.63% in the cell, so the model's fault stays
uncaught.

The negative step at ff, 125 C reads near -1.9% with every mirror tried,
and at 1.32 V too (-1.60% before, -1.62% after). In the first p1 after
the step, with the first mirror and with 3c alike, the mirror output
is still rising by 0.035 uA/ns when the load samples, while the mirror's
input node, with B's drain on it, is still falling toward its 5 uA level.
That points at the mirror's time constant at 5 uA when hot, which the
mirror_settling row misses at ff_hot and fs_hot.
