..
   ---------------------------------------------------------------------------
   design_notes.rst    design failures met and their fixes
   ---------------------------------------------------------------------------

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
