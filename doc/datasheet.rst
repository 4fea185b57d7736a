..
   -----------------------------------------------------------------------------
   datasheet.rst    si_delay switched-current delay cell datasheet
   -----------------------------------------------------------------------------

=========================================
si_delay switched-current one-clock delay
=========================================

1. Description
==============

si_delay returns each input current sample one clock period later, for the
baseband channel filter of a low-power wireless PAN modem. It runs at
20 MS/s from one 1.08 to 1.32 V supply on IHP SG13G2 sg13_lv devices, over
-40 to 125 C. Two second-generation current memories in cascade (A and B)
hold the sample, and a unity mirror passes B's current to the next stage.
Each memory and the mirror reverse the direction of the current, so the
transfer is I_out(n) = -I_in(n-1), with iin counted into the cell and iout
counted out of it.

Each memory is a 1/0.13 um NMOS device under a regulated NMOS cascode, fed
by a PMOS source J of 20 uA whose cascode gate is driven by a folded
booster, so that J's drain stays at one level while the memory's drain
moves. The memory holds its gate voltage on a 14 x 14 um cap_cmim. Its gate
switch is a CMOS transmission gate on the early phase with a bootstrapped
0.15 um NMOS half, and the 0.39 um PMOS half cancels the NMOS channel charge
on the hold capacitor, on a width line derived on SG13G2 (section 9.3). The
input of each memory is a bootstrapped NMOS gate on the main phase. A clock
generator makes the overlapping main phases, the early phases and their
complements from the 20 MHz clock. A bias block makes J's gate line (vbp),
the cascode line (vcp), the level at which every booster holds J's drain
(vrj) and the boosters' tail line (vbn) from a 10 uA reference, once for A
and B and once more for the mirror (vbpm, vcpm, vrjm, vbnm).

::

    iin --> [ memory A ] --p2--> [ memory B ] --p1--> [ output mirror ] --> iout
             samples p1e          samples p2e          unity, regulated
                 ^                    ^                       ^
    iref --> [ si_bias ] -- vbp vcp vrj vbn to A and B, and again to the mirror
    clk  --> [ si_clockgen ] -- p1 p1e p2 p2e and complements --> every switch

The cell is hand-written SPICE, one block a file. The blocks are listed in
the following table.

============  ==================================================================
Cell          Contents
============  ==================================================================
si_bias       self-cascoded 10 uA reference, vbp from a 128/1 um replica of J
              at 20 uA whose drain is vrj, vcp from a 1.9/0.5 um diode at
              10 uA, vbn for the booster tails, the same four lines again for
              the mirror, a decoupler on each line
si_booster    folded booster of 7.5 uA, an NMOS input pair folded through PMOS
              common-gate devices on vcp onto an NMOS sink, driving a PMOS
              cascode gate so that the source's drain stays at vrj
si_bootstrap  NMOS switch whose gate a 54 fF capacitor, charged to the
              supply while the switch is open, lifts above its drain side
si_memory     1/0.13 um memory device, 16/0.3 um cascode regulated by a
              6/3 um amplifier on 2.5 uA with 86 fF on its output, J of
              128/1 um under a 48/0.5 um boosted cascode, gate switch of a
              bootstrapped 0.15/0.13 um NMOS and a 0.39/0.13 um PMOS,
              bootstrapped 0.5/0.13 um input gate, 14 x 14 um cap_cmim
si_core       memories A and B, whose drawn view in common centroid is the
              first cut's
si_mirror     input gate of a 1.5/0.3 um NMOS and a 3/0.3 um PMOS on p1,
              unity pair of 2.5/3 um NMOS whose drains 8/0.5 um cascodes hold
              through 0.8/3 um amplifiers, 15 uA PMOS sources of three 32/1 um
              units on each side under boosted cascodes
si_clockgen   clock buffer, overlap and early-phase logic, RC delay elements,
              matched drivers
============  ==================================================================

Sections 4, 5, 6 and 8, and the step, spectrum and layout plots of section
7, give the figures of the first cut of the cell, on its schematic and with
its drawn si_core extracted. Its memory had a 1/0.2 um device, a plain
0.6/0.77 um transmission gate, a J of 16/4 um under a plain 32/1 um cascode
and 0.39 pF of hold capacitance. The shipped circuit has been run on the
schematic alone, because its si_core has not been drawn again, and section
1 of the README gives its figures at tt and at the worst corner. The
pending list gives every row that it misses, and section 9 gives the
figures on which its sizes rest.

2. Ports
========

The ports of si_delay are given in the following table.

==========  =========  ==========================================================
Port        Direction  Description
==========  =========  ==========================================================
vdd         supply     1.08 to 1.32 V
vss         supply     ground
iref        input      10 uA reference current into the bias diode
clk         input      20 MHz clock, 1 ns edges, 50% duty
iin         input      return-to-zero signal current into the cell, sampled at
                       the end of p1e
iout        output     signal current out of the cell, valid during p1
==========  =========  ==========================================================

3. Operating conditions
=======================

The cell is specified over the conditions in the following table. The
last column gives how the benches drive each input, through a real source
impedance. They load iout with a third memory that samples on p1, with its
own bias and clock generator, and hold that memory's drain at 0.55 V during
p2, as the next stage's memory B holds it.

=====================  ===========================  ============================
Condition              Range                        In the benches
=====================  ===========================  ============================
Supply                 1.08 to 1.32 V, 1.20 V typ.  ramp from zero in 5 ns
Temperature            -40 to 125 C
Clock                  20 MHz, 1 ns edges, 50%      200 ohm
Reference current      10 uA into iref              10 Mohm
Signal current         -10 to +10 uA on 20 uA bias  10 Mohm and 50 fF
Memory current         10 to 30 uA, internal
=====================  ===========================  ============================

The signal current must be zero outside p1, as a previous stage of the same
kind delivers it. A sample is the mean pin current over the 1 ns that ends
0.5 ns before p1e begins to fall.

The sign-off runs at the corners in the following table (the locked corners
of the specification). The passives are typical where no corner is given.

=========  =======  ======  ===========  ==========  ===========
Corner     Process  Supply  Temperature  Resistors   Capacitors
=========  =======  ======  ===========  ==========  ===========
tt         tt       1.20 V  27 C         typical     typical
ss_cold    ss       1.08 V  -40 C        wcs         wcs
ff_hot     ff       1.32 V  125 C        bcs         bcs
sf_cold    sf       1.08 V  -40 C        typical     typical
fs_hot     fs       1.32 V  125 C        typical     typical
=========  =======  ======  ===========  ==========  ===========

Own rows also run at crossings of the supply and temperature ranges
between the locked corners, each on the process and passives of its base
corner. They are given in the following table. The four crossings of tt
are -40 and 125 C, each at 1.08 and 1.32 V, and the window rows are
those of the memory's operating window (switch, gm, conductance, the
saturation margins, input drop and mirror level).

=============================  ========  ===============================================
Process and condition          Passives  Rows
=============================  ========  ===============================================
tt, the four crossings         typical   gain_error, pedestal
ss, 125 C, 1.08 V              wcs       gain_error, pedestal, settling, window rows
ss, -40 and 125 C, 1.32 V      wcs       gain_error, pedestal
ff, -40 C, 1.08 V              bcs       gain_error, pedestal
ff, 125 C, 1.08 V              bcs       gain_error, pedestal, settling, window rows,
                                         clock_overlap_max
ff, -40 C, 1.32 V              bcs       gain_error, pedestal, window rows,
                                         cascode_stability, clock_overlap, stress
fs, -40 C, 1.08 V              typical   function, window rows
=============================  ========  ===============================================

4. Results at every corner
==========================

The figures in this section are the first cut's (section 1). They come from
two release runs of ``signoff run signoff/si_delay.toml --release`` on that
circuit (section 10). In the first every whole-cell bench simulated the
schematic, si_core included, with junction areas and estimated wire loads.
In the second every whole-cell bench simulated si_core as Magic extracts it
from the drawn layout, with its wiring capacitance, and the other blocks as
their schematics. The report of the second run lists si_bias, si_clockgen,
si_memory and si_mirror as simulated from their SPICE netlists and names no
such note for si_core. The circuits did not change between the two runs.

Figures in bold missed their limit. A dash marks a corner at which the row
was not run. The reasons and the routes tried are in the memory operating
window record (section 2) and the design review record, and the pending
list holds the shipped circuit's figure for every row that it misses.

4.1 Rows of the specification
-----------------------------

The rows of the specification on the first cut are given in the following
table, with the schematic and the extracted si_core on two lines. Gain
error is given for the positive and the negative step.

====================  ===============  =========  =========  =========  =========  =========  =========
Row                   Limit            si_core    tt         ss_cold    ff_hot     sf_cold    fs_hot
====================  ===============  =========  =========  =========  =========  =========  =========
function_tt           at most 500 nA   schematic  33.4       -          -          -          -
\                                      extracted  81.6       -          -          -          -
function              at most 500 nA   schematic  33.4       **769.8**  486.1      260.9      **524.6**
\                                      extracted  81.6       **875.4**  498.3      338.8      **531.7**
gain_error, +10 uA    -2 to +2 %       schematic  -0.41      **+2.60**  **-4.66**  **-2.44**  **-5.10**
\                                      extracted  -0.91      +0.61      **-4.76**  **-2.95**  **-5.15**
gain_error, -10 uA    -2 to +2 %       schematic  -0.29      **-3.45**  -1.66      **-2.72**  -1.49
\                                      extracted  -0.76      **-6.06**  -1.90      **-3.46**  -1.72
thd                   at most -45 dBc  schematic  -64.0      **-34.8**  -46.3      -51.5      **-43.8**
\                                      extracted  -64.9      **-33.6**  -47.1      -51.0      **-44.4**
thd_stretch           at most -55 dBc  schematic  -64.0      -          -          -          -
\                                      extracted  -64.9      -          -          -          -
pedestal              at most 200 nA   schematic  5.1        57.7       12.0       20.8       9.5
\                                      extracted  6.6        44.6       15.0       29.6       11.8
offset_sigma          at most 200 nA   schematic  151.5      -          -          -          -
\                                      extracted  185.0      -          -          -          -
power                 at most 300 uW   schematic  187.0      -          -          -          -
\                                      extracted  187.4      -          -          -          -
model_agreement       at most 0.2 pp   schematic  0.18       -          -          -          -
\                                      extracted  0.12       -          -          -          -
====================  ===============  =========  =========  =========  =========  =========  =========

The noise and loop benches held si_memory and si_mirror as schematics and
no si_core, so both runs gave the same figures, which are given in the
following table. The loop rows give the phase margin of each memory's
sampling loop, and the first cut had no row for the regulated cascode loop
inside each memory.

====================  ===============  =========  =========  =========  =========  =========
Row                   Limit            tt         ss_cold    ff_hot     sf_cold    fs_hot
====================  ===============  =========  =========  =========  =========  =========
noise                 at most 50 nA    **55.2**   -          -          -          -
loop_stability, A     at least 45 deg  71.2       51.3       83.0       64.0       82.6
loop_stability, B     at least 45 deg  70.6       51.3       82.9       63.6       82.4
====================  ===============  =========  =========  =========  =========  =========

The offset is the sigma of 30 fixed-seed mismatch samples at tt. The
specification sets it on the schematic, and signoff holds it on the
extracted cell as well. The 30-sample figure depends on the order in which
the mismatch is drawn, which differs between the two netlists, and the hand
calculation for the first cut's mirror gave 195 nA (design notes, note 15),
so the row had no margin. The noise figure is an estimate from .noise
(section 6). thd_stretch is a stretch row, printed and gating nothing.
model_agreement compares the model with the cell of the same run (section
8). On the schematic it comes from ``signoff sim signoff/si_delay.toml
model --corner tt``, run after the first release run once the model bench
took the memories' block runs from si_core (the first release run read 0.23
pp), and on the extracted cell from the second release run.

4.2 Own rows
------------

The own rows of the project on the first cut, which held the operating
window of the memory, the clocks and the mirror, are given in the following
table. The window, clock and mirror benches simulated si_memory,
si_clockgen and si_mirror as schematics, and both release runs gave the
same figures for them. gain_error_tt is the gain error row at tt alone,
which the hold capacitor fault fails, and model_gain_error is the model's
own gain error at tt (the worse of the two steps), which the same fault
fails through the model bench. Both are given on the extracted si_core,
with the schematic's figures in parentheses.

=====================  ================  ===============  ==========  ==========  ==========  ==========
Row                    Limit             tt               ss_cold     ff_hot      sf_cold     fs_hot
=====================  ================  ===============  ==========  ==========  ==========  ==========
window_switch          at most 15 kohm   11.8             **101.3**   3.1         **28.2**    4.2
window_gm              at least 110 uS   130.4            147.1       **100.7**   148.0       **102.0**
window_conductance     at most 0.065 %   **0.158**        **2.44**    **0.129**   **1.55**    **0.111**
window_saturation      at least 0.05 V   **0.0497**       **-0.050**  0.060       **-0.029**  0.063
window_mirror_level    at least 0.05 V   **-0.021**       **-0.092**  **-0.069**  **-0.063**  **-0.092**
window_input_drop      at most 50 mV     36.4             **167.2**   8.7         **102.6**   11.4
gain_error_tt, +10 uA  -2 to +2 %        -0.91 (-0.41)    -           -           -           -
gain_error_tt, -10 uA  -2 to +2 %        -0.76 (-0.29)    -           -           -           -
model_gain_error       -2 to +2 %        -0.78 (-0.23)    -           -           -           -
clock_overlap          at least 0.3 ns   0.452            0.555       0.456       0.491       0.494
clock_overlap_max      at most 0.6 ns    0.458            0.558       0.463       0.500       0.500
clock_gap              at least 0.2 ns   0.382            0.557       0.315       0.400       0.393
clock_skew             at most 50 ps     17.0             20.9        6.9         39.8        31.1
clock_edge_min         at least 0.1 ns   0.221            0.344       0.189       0.269       0.204
clock_edge_max         at most 0.5 ns    0.312            0.456       0.241       0.387       0.314
mirror_settling        at most 3 ns      2.71             2.44        **4.43**    2.33        **4.22**
=====================  ================  ===============  ==========  ==========  ==========  ==========

The first cut's own rows between the locked corners are given in the
following table. function_fs_cold holds the whole cell, and its figure is
given for both netlists of si_core.

========================  ================  ==================  ====================
Row                       Limit             Condition           Figure
========================  ================  ==================  ====================
window_switch_fs_cold     at most 15 kohm   fs, -40 C, 1.08 V   **50.8**
function_fs_cold          at most 500 nA    fs, -40 C, 1.08 V   490.4 (**639.9**)
clock_overlap_ff_cold     at least 0.3 ns   ff, -40 C, 1.32 V   0.303
clock_overlap_max_ff_low  at most 0.6 ns    ff, 125 C, 1.08 V   0.593
========================  ================  ==================  ====================

function_fs_cold met its limit on the extracted si_core by 9.6 nA, while
window_switch_fs_cold, which holds the cause of that case, was missed.

4.3 Planted faults
------------------

Each release run applied the faults of its configuration to the first cut,
each to a copy of the project, and every fault was caught in both. The
figures of the second run, on the extracted si_core, are given first. The
hold capacitor removed from si_memory and from the layout of si_core gave a
tt gain error of -16.90% and -13.76% (gain_error_tt), and through the model
bench a model gain error of -19.58% and -13.74% (model_gain_error), where
the schematic had given +8.74% and +8.92%, and +9.28% and +9.36%. Memory
A's PMOS gate switch on p1e gave a tt pattern error of 9676 nA
(function_tt), against 9584 nA on the schematic. The p1 line routed along
memory A's gate net in the layout of si_core, which only the second run
carries, gave a pedestal of 2222 to 2632 nA over the five corners
(pedestal), 2632 nA at tt.

4.4 Drawn si_core
-----------------

si_core is drawn by ``layout/si_core.py`` with the first cut's memories and
has not been drawn again with the regulated stack. Its own configuration,
``signoff/si_core.toml``, still passes DRC on that layout, while its LVS,
extraction and core rows stand in ``signoff/pending``, because the drawn
cell lacks the vrj and vbn ports. On the first cut the configuration
passed in the CI run of commit 9a81450, with no DRC violation, 22 devices
and 14 ports matched in LVS, and 104.8 fF of wiring capacitance extracted
(capacitance only). The cell measures 48.4 x 58.6 um (2831 um2). Its core
bench drives A with 5 uA from the cell's own bias and reads what B returns
one phase later.

The following table gives the core bench on the first cut's si_core,
extracted and as schematic, from ``signoff sim signoff/si_core.toml core
--corner CORNER``, without and with ``--schematic``. The schematic is the
LVS netlist, which is the schematic less its estimated wire loads. In that
CI run the layout fault (the p1 line along memory A's gate net) read
2647 nA on core_pedestal at tt and was caught.

====================  ==============  =========  =========  =========  =========  =========  =========
Row                   Limit           tt         tt         ss_cold    ss_cold    ff_hot     ff_hot
                                      schematic  extracted  schematic  extracted  schematic  extracted
====================  ==============  =========  =========  =========  =========  =========  =========
core_transfer_error   -2 to +2 %      +0.00      -0.40      +1.43      +0.65      -0.70      -1.10
core_pedestal         at most 200 nA  2.0        2.7        14.1       12.5       20.6       25.7
====================  ==============  =========  =========  =========  =========  =========  =========

5. Power
========

The power row is the mean power of the cell's own vdd source over six
whole clock periods at zero input, after start-up. That source feeds the
bias block, the clock generator, memories A and B and the output mirror, so
the figure includes the bias branches that mirror iref. The reference
current comes from a separate bench source and is not counted. Neither is
the load memory, which has its own supply, nor the clock source, which
charges only the input of the clock buffer. The first cut's figures at tt
are given in the following table.

====================  ==============  ========================================
Figure                tt              Source
====================  ==============  ========================================
Power without iref    187.4 uW        zero bench, second release run
Power with iref       not available   the zero bench measures vdd alone
====================  ==============  ========================================

The first cut's release run on the schematic gave 187.0 uW. A 10 uA
reference drawn from vdd would add 12 uW at 1.20 V, about 199.4 uW in all,
which is arithmetic and not a run. The power row is held at tt only, so no
figure exists at the other corners.

6. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient run, so the sampled noise is an estimate from .noise. The noise
bench takes the gate noise of memory A in its sampling phase, integrated to
1 GHz because sampling folds the whole band below 10 MHz, and refers it to
current through the memory gm. B sees the same source and bias in its own
sampling phase, so A's figure is taken for both. The mirror is sampled by
the load memory through its own loop, so its part is the load's gate noise
to 1 GHz less the load's own, through the same gm. The mirror's output
noise to 10 MHz is printed beside it.

The split that the bench printed at tt on the first cut is given in the
following table, from ``make noise-record`` (the noise bench at tt on the
schematic), on the design and on a copy without the hold capacitor. The
release run gave the same 55.2 nA.

===================================  ==============  =======================
Part                                 Design          Without hold capacitor
===================================  ==============  =======================
Memory gm at 20 uA                   192.4 uS        192.4 uS
Each memory (A and B)                33.5 nA         127.7 nA
Mirror at the load's gate, to 1 GHz  28.5 nA         94.4 nA
Mirror output, to 10 MHz             8.7 nA          8.7 nA
Total, mirror to 10 MHz              48.1 nA         180.7 nA
Total, mirror to 1 GHz (noise row)   **55.2 nA**     **203.7 nA**
===================================  ==============  =======================

The totals are the root sum of squares of two memories and the mirror. The
noise row takes the mirror to 1 GHz, and on the first cut it missed its
50 nA by 5.2 nA, with the two memories carrying about three quarters of
the noise power. The shipped circuit's figure is given in section 9.4.

7. Curves
=========

7.1 Step response
-----------------

.. image:: step_response.png

The pin currents of the step bench at tt on the first cut with its
extracted si_core, from ``signoff sim signoff/si_delay.toml step --corner
tt --samples 0`` as ``make datasheet-plots`` runs it, show a +10 uA and a
-10 uA input step returning inverted one clock later, with the sample
windows marked. The switching spikes, which reach about 55 uA, are clipped
at 13 uA.

7.2 Output spectrum
-------------------

.. image:: output_spectrum.png

The spectrum of the 128 output samples of the thd bench at tt on the first
cut with its extracted si_core, from ``signoff sim signoff/si_delay.toml
thd --corner tt --samples 0`` as ``make datasheet-plots`` runs it, shows
the 8 uA sine at 1.094 MHz and harmonics 2 to 9 folded into the band.

7.3 Gate switch map
-------------------

.. image:: switch_map.png

The on-resistance of the gate switch against the memory gate level, from
the records of ``make window`` on the schematic, drawn by ``make plots``,
stays between 2.6 and 5.5 kohm at the five corners, under the 15 kohm
window at every level from 0.30 to 0.90 V.

7.4 Width relation
------------------

.. image:: relation.png

The PMOS width that zeroes one memory's pedestal for each NMOS width, with
the fitted line at each corner and the drift of slope and offset, comes from
the records of ``make relation-corners`` on the schematic, drawn by ``make
plots``. tt has no line, because its search stopped for one NMOS width
(section 9.3).

7.5 Layout of si_core
---------------------

.. image:: si_core_layout.png

The drawn si_core of the first cut, from ``make layout-png`` on the GDS that
``layout/si_core.py`` writes, shows the memory devices and J units of A and
B in common-centroid rows with dummies at the ends, and the two hold
capacitors side by side on the centroid axis.

8. Real-number model
====================

The model (``model/si_delay.sv``) is real-number SystemVerilog, run in
Icarus. Each memory is a sampled transfer. On the fall of its early phase
it stores s = u + (s_prev - u) exp(-ts/tau), with tau = C/gm, and while it
holds it delivers -((1 - g_loss + q_lin) s + q_ped + q_quad s^2). The
mirror starts every p1 from its idle level and reads
(-(1 + m_gain) w + m_off)(1 - exp(-t_read/tau_m)), with one time constant
for a rising and one for a falling input. A, B and the mirror are chained
so that the sample of period n+1 answers iin of period n. A
self-checking testbench (``make model-test``, part of ``make check``)
holds the ideal parameters to an exact inverted one-period delay and each
non-ideal parameter to the change that it must make.

The model bench (``sicell/model.py``) takes every parameter from block runs
at the corner and none from the cell. gm and the gate capacitance come
from one si_memory, the held loss from a holding si_memory whose drain is
moved to the receiving stage's level, the injected charge of A and B from
one si_core on one si_bias, sampling and holding into B's input and into
the mirror's input level, and the mirror's terms from the mirror on its own
bias lines, holding into the load memory's level. The bench then runs the
model and the step deck on the whole cell and prints both gain errors.

The first cut's parameters at each corner are given in the following
table, from ``signoff sim signoff/si_delay.toml model --corner CORNER``
with the extracted si_core, run after the second release run on the same
circuits.
A and B share gm and C, which come from the same memory run.

=================  ==========  ==========  ==========  ==========  ==========
Parameter          tt          ss_cold     ff_hot      sf_cold     fs_hot
=================  ==========  ==========  ==========  ==========  ==========
gm (uS)            192.3       215.9       138.9       217.3       143.5
C (fF)             393.8       432.1       355.7       393.7       394.1
ts A (ns)          23.80       23.40       23.87       23.67       23.74
ts B (ns)          23.66       23.23       23.75       23.65       23.49
g_loss A           0.00118     0.01419     0.00235     0.00536     0.00193
g_loss B           0.00199     0.01176     0.00467     0.00543     0.00471
q_ped A (nA)       -24.20      -45.36      -40.35      -9.98       -37.04
q_ped B (nA)       -27.40      -13.58      -21.99      -27.50      -26.15
q_lin A            -0.00177    -0.00748    -0.00311    -0.00531    -0.00302
q_lin B            -0.00048    +0.00841    -0.00199    -0.00249    -0.00210
q_quad A (1/uA)    -4.1e-5     -8.5e-5     -2.1e-5     +3.5e-4     +3.6e-5
q_quad B (1/uA)    +5.3e-5     -8.5e-4     +8.1e-5     +1.9e-4     +2.7e-4
m_gain             -0.00086    -0.01760    +0.00151    -0.00603    +0.01659
m_off (nA)         -0.22       -35.90      -5.29       -16.18      -46.11
tau_m rise (ns)    3.19        2.23        5.99        1.95        7.73
tau_m fall (ns)    3.57        3.85        3.40        3.53        3.47
t_read (ns)        23.66       23.48       23.72       23.53       23.72
=================  ==========  ==========  ==========  ==========  ==========

The injected charge of A and B (q_ped, q_lin and q_quad) and their sampling
times come from the extracted si_core and moved with its wiring, while gm,
C, the held loss and the mirror's terms come from the schematic blocks and
read as in the schematic runs before. On the schematic si_core the tt
column read -0.88 and -1.47 nA for q_ped and +0.00136 and +0.00150 for
q_lin.

The model's gain error and the cell's on the first cut are compared in
the following table, from the same runs. The cell's figures are given for
the +10 and the -10 uA step in that order, and the model's as the range of
the two.

===============  ================  ================  ==========
Corner           Model (%)         Cell (%)          Agreement
===============  ================  ================  ==========
tt               -0.78 to -0.67    -0.91, -0.76      0.12 pp
ss_cold          -5.15 to -3.51    +0.61, -6.06      4.12 pp
ff_hot           -3.06 to -1.07    -4.76, -1.90      1.70 pp
sf_cold          -2.73 to -2.29    -2.95, -3.46      0.74 pp
fs_hot           -4.46 to +0.54    -5.15, -1.72      2.25 pp
===============  ================  ================  ==========

The specification holds the agreement at tt only, where the first cut met
it on the extracted si_core (0.18 pp on the schematic), and the shipped
circuit meets it on the schematic (README, section 1). Away from tt the
block runs miss part of what the cell does, and the model is not used
there. At ss_cold the gate switch sits in its dead zone and the cell's
error changes sign between the two steps, which the model does not carry,
and at the hot corners the mirror's rising time constant reaches 6 to 8 ns.
The hold capacitor fault moves the model with the cell. On a copy without
the cap_cmim the model reads -19.58% and -13.74% at tt (second release run,
section 4.3).

8.1 Long records
----------------

Records too long for a transistor run use the model with the parameters
of the model bench at tt (``make model-linearity`` and ``make
model-spectrum``, recorded in ``runs/``). The records were made on the
first cut, with the extracted si_core in the model bench and in the cell's
runs beside them. Their figures are given
in the following table, each beside the one point of the cell that was run
with it.

==========================================  =============  ================
Figure                                      Model          Cell, extracted
==========================================  =============  ================
Error of the first sample at +10 uA, size   74.7 nA        77.1 nA
Error of the first sample at -10 uA, size   70.1 nA        78.1 nA
Gain error of the settled transfer          -0.72%
Bow from a straight line, -10 to +10 uA     4.3 nA
THD, 4096 samples, 1.0986 MHz               -72.9 dBc      -64.9 dBc
THD, 4096 samples, 3.0518 MHz               -72.9 dBc
SNDR, 4096 samples, 1.0986 MHz              40.1 dB
SNDR, 4096 samples, 3.0518 MHz              40.2 dB
==========================================  =============  ================

The linearity record holds each level from -10 to +10 uA in 0.5 uA steps
for four periods, from zero and back. The cell's figures come from the
pattern bench at tt, whose +10 and -10 uA samples each follow a jump, and
the model's figures are 2.4 nA and 8.0 nA under the cell's. The cell's THD
comes from the thd bench at tt, 128 samples at 1.094 MHz. The model's THD
is 8 dB under the cell's, because it carries only the quadratic term of
the injected charge, at both tones alike, so the model's spectrum does not
stand for the cell's distortion. The SNDR adds white samples of the 55.2
nA noise estimate (section 6) with a fixed seed to the model's output,
because the model carries no noise, and that noise sets it. On the
schematic si_core the same records gave a model THD of -86.4 dBc against
the cell's -64.0 dBc, and first-sample errors of 21.8 and 21.3 nA against
33.4 and 26.3 nA.

9. Changes from the published 0.25 um design
============================================

The published design is the current memory with a compensated CMOS gate
switch in "A Study on Clock Feedthrough Compensation of Current Memory
Device using CMOS Switch for Wireless PAN MODEM Improvement", built in the
published 0.25 um process. The changes made in the move to sg13_lv devices,
and the reasons for them, are given below.

9.1 Supply and thresholds
-------------------------

The cell runs from 1.08 to 1.32 V on sg13_lv devices, against the published
0.25 um process, whose supply and thresholds the paper does not state in
its text. On sg13_lv the threshold falls with channel length, from 0.50 V
(NMOS) and 0.47 V (PMOS) at 0.13 um to 0.20 V and 0.36 V at 10 um, and it
rises by about 70 mV from 27 to -40 C. At ss_cold the two minimum-length
thresholds are about 0.62 V and 0.60 V, which together exceed the 1.08 V
supply, so a transmission gate near mid-rail has a dead zone in which
neither channel conducts (section 9.2). The switches stay at 0.13 um
because a longer channel raises the signal-dependent charge with the square
of its length, and the memory length and overdrive were chosen together
with the switch rather than from gm/ID tables alone.

9.2 Gate switch
---------------

On sg13_lv a plain transmission gate has a dead zone at 1.08 V and -40 C
(section 9.1). On the first cut (0.6/0.13 um NMOS, 0.77/0.13 um PMOS)
the switch read 101.3 kohm at ss_cold, 28.2 kohm at sf_cold and 50.8 kohm
at fs, -40 C, 1.08 V against its 15 kohm window, while the memory gate
sat between 0.60 and 0.70 V at ss_cold, and the pattern error reached
769.8 nA at ss_cold on the schematic against 500 nA (section 4).

The shipped gate switch bootstraps its NMOS half (si_bootstrap). A 54 fF
cap_cmim is charged to the supply while the memory holds and is placed
between the switch gate and the drain side while the memory samples, so
that the gate sits about 0.96 VDD above the drain at every gate level.
The bottom plate follows the drain through a 0.15/1 um device into 24 fF,
so that a drain left near the supply before the first sample meets the
gate side through the switch before the boost arrives. The discharge path
of the boosted gate has a cascode on the supply. The stress bench reads
1.52 V at most across any device at ff, -40 C, 1.32 V, where the boosted
gates sit highest, against 1.65 V. The PMOS half stays plain on the early
phase's complement, which two minimum inverters delay, so that the two
halves cross their thresholds within 50 ps at turn-off.

The switch reads 2.7 to 5.9 kohm at the five corners and at the four
crossings of the window rows (memory operating window record, section 1),
and has no dead zone (section 7.3). The pattern error is 219.3 nA at
worst over the corners (ff_hot) and 57.7 nA at fs, -40 C, 1.08 V
(``signoff run`` on the schematic). The input gates are bootstrapped
0.5/0.13 um NMOS devices of the same kind, which drop 16 to 36 mV at
10 uA against the window's 50 mV and add little load to the drain.

9.3 Width relation
------------------

The paper derives the PMOS width of the switch against its NMOS width for
memory devices of 20 um and wider, with NMOS switches of 2 to 10 um, and
fits Wp = 0.97 Wn + 6.4 um (its section 4, table 1 and equation 5). On
sg13_lv, with the bootstrapped NMOS half, the relation bench finds the PMOS
width that zeroes the pedestal of one memory at zero input for NMOS widths
of 0.15 to 0.6 um. The lines at each corner are given in the following
table, from ``make relation-corners`` on the schematic, with the PMOS width
that balances the 0.15 um NMOS of the cell. A dash marks the corner whose
search did not converge.

=========  ======  ===========  =========  ================
Corner     Slope   Offset       Residual   Wp at 0.15 um
=========  ======  ===========  =========  ================
tt         -       -            -          -
ss_cold    2.321   +0.071 um    0.044 um   0.416 um
ff_hot     1.974   +0.099 um    0.045 um   0.378 um
sf_cold    1.638   +0.144 um    0.090 um   0.402 um
fs_hot     2.606   -0.004 um    0.069 um   0.387 um
=========  ======  ===========  =========  ================

At 0.15 um the balancing width lies between 0.378 and 0.416 um at the four
corners that converged, and the cell uses 0.39 um. At tt the search
stopped for one NMOS width, where the pedestal jumps between two PMOS
widths 0.1 nm apart without a zero inside its 0.5 nA tolerance, so tt has
no line. The published line would give a 6.55 um PMOS for the 0.15 um
NMOS. Its offset belongs to its process. Here the bootstrapped NMOS half
has its gate about 0.96 VDD above its source, while the PMOS half conducts
40 to 200 mV above its threshold, so the PMOS is about 2.6 times as wide.

The slope drifts from 1.64 at sf_cold to 2.61 at fs_hot, and the offset
from -0.004 to +0.144 um. Residuals of 44 to 90 nm show the points off a
straight line at the wider NMOS widths, whose bootstrapped charge grows
with the device. The PMOS half's charge follows the gate level far more
than the bootstrapped NMOS charge does, so a width that nulls the pedestal
leaves a level-dependent part. PMOS widths from 0.15 to 0.39 um met the
gain error row at tt, ss_cold and ff_hot in runs on copies of the project
(design notes, note 20), and the cell keeps 0.39 um, inside the band of
the four corners.

9.4 Hold capacitance and memory device
--------------------------------------

The specification's starting point is about 0.3 pF on each memory gate,
counting the gate capacitance and any added cap_cmim. Each memory holds its
gate on a 14 x 14 um cap_cmim of about 0.29 pF, and the model bench reads
302.9 fF on the gate node in all at tt (``signoff run`` on the schematic).
The size is set by settling. B samples from the holding A with A's drain
and both input gates on its node (design review R37), and the residual on
B's hold capacitor, which the settling rows hold to 0.6%, reads 0.34 to
0.59% at four corners, 0.625% at fs_hot, and 1.44% and 0.78% at ss and ff,
125 C, 1.08 V, where those rows stand in the pending list. A larger
capacitor raises the time constant C/gm at every one of them. On a copy
without the cap_cmim the cell's gain error at tt reads +2.40% and +0.63%
(the hold capacitor fault).

The sampled noise estimate reads 78.1 nA at tt against 50 nA (noise bench,
``signoff run`` on the schematic), 50.2 nA from each memory at a gm of
203.5 uS and 32.4 nA from the mirror at the load's gate. Each memory's part
is above the first cut's 33.5 nA because of the smaller capacitance and
because J, in weak inversion for the least saturation voltage, has about
1.6 times the device's gm (design review R40). With the capacitance set by
settling at ff_hot, the lowest noise found on paper is about 51 nA (design
review R32), so the row stands in the pending list as out of reach. The
bench takes its operating point with the bootstrapped switches nearly off
(design notes, note 18) and counts the sampling terms alone (design review
R31).

The memory device is 1/0.13 um, against 1/0.2 um on the first cut. Its
gate sits at 0.47 to 0.75 V over 10 to 30 uA at the five corners and four
crossings, and gm at 10 uA is 110 to 141 uS against the window's 110 uS
(memory operating window record, section 1). Both ends of that range
bind. The level at 30 uA at ss_cold sets the room of J's stack, and gm at
10 uA when hot sets the settling. The published cell stores on the memory
device's own gate-source capacitance, and the paper names no added
capacitor.

9.5 Memory and mirror topology
------------------------------

Each memory is an NMOS device under a regulated NMOS cascode, fed by a
PMOS source J whose cascode is regulated as well, so that J gives the same
current in both phases while the drain moves. J is a 128/1 um PMOS in 8 um
fingers at 20 uA under a 48/0.5 um cascode. The cascode gate is driven by a
folded booster (si_booster), which compares J's drain with vrj, the drain
of a replica J in si_bias that a plain cascode on vcp holds at J's
saturation voltage plus 40 to 60 mV. The booster's NMOS input pair is
folded through PMOS common-gate devices on vcp onto an NMOS sink, so that
its output sits at the cascode gate level (0.41 to 0.79 V over the
corners), and it draws 7.5 uA.

The memory's 16/0.3 um NMOS cascode runs near weak inversion, so that the
drain can fall to 0.45 V. Its amplifier is a 6/3 um NMOS on 2.5 uA, whose
gate-source voltage holds the cascode's source about 60 mV under the mirror
input at 5 uA at every corner, because B's drain follows the mirror input
while B holds (design notes, note 19). An 86 fF cap_cmim on the
amplifier's output makes that node the dominant pole of the cascode loop,
which rang near 300 MHz after every switch edge without it (design notes,
note 25). The loop keeps 60.6 to 83.4 degrees of phase margin at the five
corners and 62.0 degrees at ff, -40 C, 1.32 V, where the amplifier's gm is
highest (cascode_stability, ``signoff run`` on the schematic).

With a plain cascode the holding conductance was 0.35 to 0.5% of gm on
sg13_lv, and with the first cut's regulated NMOS cascode under a plain J
cascode it was 0.158% at tt. On the shipped stack it is 0.014 to 0.099%
over the corners and crossings against the window's 0.065%, which the hot
corners still miss (memory operating window record, section 1). The first
cut missed the gain error row at four corners (-6.06% at worst, at ss_cold
on the extracted core), and the shipped circuit meets it at every corner
and crossing, with -1.91% at worst at ff, 125 C, 1.08 V (README,
section 1).

The output mirror is a unity pair of 2.5/3 um NMOS whose drains are held at
the same level by 8/0.5 um cascodes through 0.8/3 um amplifiers, so that
its ratio does not follow the output voltage. The amplifiers hold the pair
drains at 0.31 to 0.41 V at 125 C, 1.08 V, the highest level tried at which
the input cascode still reaches them at 5 uA, so that the pair is nearer
saturation at 25 uA and the mirror input there, which B's drain follows,
stays lower (design notes, note 26). The input gate is a 1.5/0.3 um NMOS
and a 3/0.3 um PMOS on p1, because 0.3 um has a lower threshold than
0.13 um, and it drops 30 to 40 mV at 25 uA at 125 C, 1.08 V. Each side has
a 15 uA PMOS source of three 32/1 um units at J's current density under a
cascode driven by a booster of the same design. The mirror takes its own
copy of the four bias lines, because on lines shared with A and B its kicks
cost about 0.3% of gain at tt (design notes, note 17).

The 2.5/3 um pair is kept for the offset row, which reads 195.8 nA over
30 samples against 200 nA, with about 220 nA for the mirror by hand
calculation (memory operating window record, section 5). Its time constant
at 5 uA, 4.11 ns at ff_hot and 3.95 ns at fs_hot against 3 ns
(mirror_settling), stands in the pending list.

The published cell is a single memory device with a current source, a
CMOS switch on its gate and a second switch at its output for the track,
hold and output modes (its sections 2 and 3). The paper names no cascode,
and it describes mirrors only as the simple and width-ratioed mirrors that
set a signal ratio.

10. Release check
=================

``signoff run signoff/si_delay.toml --release`` was run twice on the first
cut, first with the schematic si_core and then with the extracted si_core
in every whole-cell bench. Both ended in SIGNOFF FAIL, because a release
admits no open item. The lock check passed in both, and every fault of the
configuration was caught, three in the first run and four in the second,
which adds the layout fault.

In the first run 15 of the 29 row items passed, and model_agreement (0.23
pp, met since as section 4.1 says) and function_fs_cold were among those
that failed. In the second run 17 of 30 items passed. The rows that failed
there are function, gain_error, thd, noise, the six window rows of the
memory, window_switch_fs_cold and mirror_settling, with the figures of
section 4. The one further item reported that function_fs_cold, met on the
extracted cell, still stood in ``signoff/pending``, and its row was removed
after the run. The attempts recorded against each are listed in note 13,
note 15 and note 17 of the design notes.

No release run has been made on the shipped circuit. Its ``signoff run`` on
the schematic ends in SIGNOFF OPEN, with 65 of 82 row items met and two of
the four faults caught. The rows of the pending list, its keys that are not
rows (relation, crossing_misses and offset_margin) and the si_core items
that wait for a drawn core keep it from a release.
