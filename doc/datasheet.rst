..
   -----------------------------------------------------------------------------
   datasheet.rst    si_delay switched-current delay cell datasheet
   -----------------------------------------------------------------------------

=========================================
si_delay switched-current one-clock delay
=========================================

1. Description
==============

The figures of this datasheet were taken on the first cut of the cell,
with its drawn si_core extracted, and have not been run again since the
memory moved to the regulated stack with bootstrapped switches (section
2.9 of the memory operating window record). The README gives the present
circuit's figures on the schematic, and the pending list gives every row
that it misses.

si_delay returns each input current sample one clock period later, for the
baseband channel filter of a low-power wireless PAN modem. It runs at
20 MS/s from one 1.08 to 1.32 V supply on IHP SG13G2 sg13_lv devices, over
-40 to 125 C. Two second-generation current memories in cascade (A and B)
hold the sample, and a unity mirror passes B's current to the next stage.
Each memory and the mirror reverse the direction of the current, so the
transfer is I_out(n) = -I_in(n-1), with iin counted into the cell and iout
counted out of it.

Each memory is an NMOS device with a regulated cascode under a cascoded
PMOS source J of 20 uA, and holds its gate voltage on 0.39 pF (a 16 x 16 um
cap_cmim with the device gate). The gate switch is a CMOS transmission gate
on the early phase, and its PMOS width follows its NMOS width on a line
derived on SG13G2, so that the two channel charges cancel on the hold
capacitor. The input of each memory is a second transmission gate on the
main phase. A clock generator makes the overlapping main phases, the early
phases and their complements from the 20 MHz clock, and a bias block makes
the J gate line (vbp) and the cascode line (vcp) from a 10 uA reference,
once for A and B and once more for the mirror (vbpm, vcpm).

::

    iin --> [ memory A ] --p2--> [ memory B ] --p1--> [ output mirror ] --> iout
             samples p1e          samples p2e          unity, regulated
                 ^                    ^                       ^
    iref --> [ si_bias ] -- vbp, vcp to A and B, vbpm, vcpm to the mirror
    clk  --> [ si_clockgen ] -- p1 p1e p2 p2e and complements --> every switch

The cell is hand-written SPICE, one block a file. The blocks are listed in
the following table.

===========  ===================================================================
Cell         Contents
===========  ===================================================================
si_bias      self-cascoded 10 uA reference, vbp from a full-width replica of
             J at 20 uA, vcp for 0.3 V across J, the same two lines again for
             the mirror (vbpm, vcpm), a 0.3 pF decoupler on each line
si_memory    1/0.2 um memory device, 8/0.5 um cascode with a 6/1 um booster at
             5 uA, J of 16/4 um with a 32/1 um cascode, gate switch of 0.6 um
             NMOS and 0.77 um PMOS, input gate of 2 um each, both at 0.13 um,
             0.39 pF hold capacitor
si_core      memories A and B, drawn in common centroid
si_mirror    input gate on p1, unity pair of 2.5/3 um NMOS with regulated
             cascodes, 15 uA PMOS bias on each side
si_clockgen  clock buffer, overlap and early-phase logic, matched drivers
===========  ===================================================================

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
own bias and clock generator.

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

Own rows also run at three points between the locked corners: fs at
-40 C and 1.08 V (fs cold, the worst case for the gate switch), ff at
-40 C and 1.32 V, and ff at 125 C and 1.08 V, each with the passives of
its base corner.

4. Results at every corner
==========================

The figures in this section come from two release runs of the present
circuits, ``signoff run signoff/si_delay.toml --release`` (section 10). In
the first every whole-cell bench simulated the schematic, si_core
included, with junction areas and estimated wire loads. In the second
every whole-cell bench simulated si_core as Magic extracts it from the
drawn layout, with its wiring capacitance, and the other blocks as their
schematics. The report of the second run lists si_bias, si_clockgen,
si_memory and si_mirror as simulated from their SPICE netlists and names
no such note for si_core. The circuits did not change between the two
runs.

Figures in bold miss their limit. Every row with a missed figure stands in
``signoff/pending`` with its figures and its reason, and the reasons and the
routes tried are in the memory operating window record (section 2) and the
design review record. A dash marks a corner at which the row is not run.

4.1 Rows of the specification
-----------------------------

The rows of the specification are given in the following table, with the
schematic and the extracted si_core on two lines. Gain error is given for
the positive and the negative step.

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

The noise and loop benches hold si_memory and si_mirror as schematics and
no si_core, so both runs gave the same figures, which are given in the
following table.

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
calculation gives 195 nA (memory operating window record, section 5), so
the row has no margin (``signoff/pending``, offset_margin). The noise figure
is an estimate from .noise (section 6). thd_stretch is a stretch row,
printed and gating nothing. model_agreement compares the model with the
cell of the same run (section 8). On the schematic it comes from
``signoff sim signoff/si_delay.toml model --corner tt``, run after the first
release run once the model bench took the memories' block runs from
si_core (the first release run read 0.23 pp), and on the extracted cell
from the second release run.

4.2 Own rows
------------

The own rows of the project, which hold the operating window of the
memory, the clocks and the mirror, are given in the following table. The
window, clock and mirror benches simulate si_memory, si_clockgen and
si_mirror as schematics, and both release runs gave the same figures for
them. gain_error_tt is the gain error row at tt alone, which the hold
capacitor fault fails, and model_gain_error is the model's own gain error
at tt (the worse of the two steps), which the same fault fails through the
model bench. Both are given on the extracted si_core, with the schematic's
figures in parentheses.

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

The own rows between the locked corners are given in the following table.
function_fs_cold holds the whole cell, and its figure is given for both
netlists of si_core.

========================  ================  ==================  ====================
Row                       Limit             Condition           Figure
========================  ================  ==================  ====================
window_switch_fs_cold     at most 15 kohm   fs, -40 C, 1.08 V   **50.8**
function_fs_cold          at most 500 nA    fs, -40 C, 1.08 V   490.4 (**639.9**)
clock_overlap_ff_cold     at least 0.3 ns   ff, -40 C, 1.32 V   0.303
clock_overlap_max_ff_low  at most 0.6 ns    ff, 125 C, 1.08 V   0.593
========================  ================  ==================  ====================

function_fs_cold meets its limit on the extracted si_core, by 9.6 nA, and
is no longer listed in ``signoff/pending``. window_switch_fs_cold, which
holds the cause of that case, is still missed.

4.3 Planted faults
------------------

Each release run applied the faults of its configuration, each to a copy
of the project, and every fault was caught in both. The figures of the
second run, on the extracted si_core, are given first. The hold capacitor
removed from si_memory and from the layout of si_core gave a tt gain error
of -16.90% and -13.76% (gain_error_tt), and through the model bench a model
gain error of -19.58% and -13.74% (model_gain_error), where the schematic
had given +8.74% and +8.92%, and +9.28% and +9.36%. Memory A's PMOS gate
switch on p1e gave a tt pattern error of 9676 nA (function_tt), against
9584 nA on the schematic. The p1 line routed along memory A's gate net in
the layout of si_core, which only the second run carries, gave a pedestal
of 2222 to 2632 nA over the five corners (pedestal), 2632 nA at tt.

4.4 Drawn si_core
-----------------

si_core is drawn by ``layout/si_core.py`` and signed off in its own
configuration, ``signoff/si_core.toml``, whose CI run of commit 9a81450
passed with no DRC violation, 22 devices and 14 ports matched in LVS, and
104.8 fF of wiring capacitance extracted (capacitance only). The cell
measures 48.4 x 58.6 um (2831 um2). Its core bench drives A with 5 uA from
the cell's own bias and reads what B returns one phase later.

The following table gives the core bench on the extracted si_core and on
the schematic, from ``signoff sim signoff/si_core.toml core --corner
CORNER``, without and with ``--schematic``, run on the present circuits.
The schematic is the LVS netlist, which is the schematic less its
estimated wire loads. In that CI run the layout fault (the p1 line along
memory A's gate net) read 2647 nA on core_pedestal at tt and was caught.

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
the figure includes the four bias branches that mirror iref. The reference
current comes from a separate bench source and is not counted. Neither is
the load memory, which has its own supply, nor the clock source, which
charges only the input of the clock buffer. The figures at tt are given in
the following table.

====================  ==============  ========================================
Figure                tt              Source
====================  ==============  ========================================
Power without iref    187.4 uW        zero bench, second release run
Power with iref       not available   the zero bench measures vdd alone
====================  ==============  ========================================

The release run on the schematic gave 187.0 uW. A 10 uA reference drawn
from vdd would add 12 uW at 1.20 V, about 199.4 uW in all, which is
arithmetic and not a run. The power row is held
at tt only, so no figure exists at the other corners.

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

The split that the bench prints at tt is given in the following table, from
``make noise-record`` (the noise bench at tt on the schematic), on the
design and on a copy without the hold capacitor. The release run gave the
same 55.2 nA.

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
noise row takes the mirror to 1 GHz and misses its 50 nA by 5.2 nA, which
stands in ``signoff/pending``. The two memories carry about three quarters
of the noise power.

7. Curves
=========

7.1 Step response
-----------------

.. image:: step_response.png

The pin currents of the step bench at tt with the extracted si_core, from
``signoff sim signoff/si_delay.toml step --corner tt --samples 0`` as
``make datasheet-plots`` runs it, show a +10 uA and a -10 uA input step returning
inverted one clock later, with the sample windows marked. The switching
spikes, which reach about 55 uA, are clipped at 13 uA.

7.2 Output spectrum
-------------------

.. image:: output_spectrum.png

The spectrum of the 128 output samples of the thd bench at tt with the
extracted si_core, from ``signoff sim signoff/si_delay.toml thd --corner tt
--samples 0`` as ``make datasheet-plots`` runs it, shows the 8 uA sine at
1.094 MHz and harmonics 2 to 9 folded into the band.

7.3 Gate switch map
-------------------

.. image:: switch_map.png

The on-resistance of the first-cut gate switch against the memory gate
level, from the records of ``make window`` on the schematic, drawn by
``make plots``, shows the dead zone above 15 kohm at the cold corners and
at fs cold.

7.4 Width relation
------------------

.. image:: relation.png

The PMOS width that zeroes one memory's pedestal for each NMOS width, with
the fitted line at each corner and the drift of slope and offset, comes from
the records of ``make relation-corners`` on the schematic, drawn by ``make
plots``. ss_cold has no line because its search did not converge.

7.5 Layout of si_core
---------------------

.. image:: si_core_layout.png

The drawn si_core, from ``make layout-png`` on the GDS that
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

The parameters at each corner are given in the following table, from
``signoff sim signoff/si_delay.toml model --corner CORNER`` with the
extracted si_core, run after the second release run on the same circuits.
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

The model's gain error and the cell's are compared in the following table,
from the same runs. The cell's figures are given for the +10 and the
-10 uA step in that order, and the model's as the range of the two.

===============  ================  ================  ==========
Corner           Model (%)         Cell (%)          Agreement
===============  ================  ================  ==========
tt               -0.78 to -0.67    -0.91, -0.76      0.12 pp
ss_cold          -5.15 to -3.51    +0.61, -6.06      4.12 pp
ff_hot           -3.06 to -1.07    -4.76, -1.90      1.70 pp
sf_cold          -2.73 to -2.29    -2.95, -3.46      0.74 pp
fs_hot           -4.46 to +0.54    -5.15, -1.72      2.25 pp
===============  ================  ================  ==========

The specification holds the agreement at tt only, where it is met on the
extracted si_core (0.18 pp on the schematic). Away from tt the block runs
miss part of what the cell does, and the model is not used there. At
ss_cold the gate switch sits in its dead zone and the cell's error changes
sign between the two steps, which the model does not carry, and at the hot
corners the mirror's rising time constant reaches 6 to 8 ns. The hold
capacitor fault moves the model with the cell. On a copy without the
cap_cmim the model reads -19.58% and -13.74% at tt (second release run,
section 4.3).

8.1 Long records
----------------

Records too long for a transistor run use the model with the parameters
of the model bench at tt (``make model-linearity`` and ``make
model-spectrum``, recorded in ``runs/``), run with the extracted si_core in
the model bench and in the cell's runs beside them. Their figures are given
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

9.2 Dead zone of the gate switch
--------------------------------

The switch map records that the first-cut gate switch stays under
its 15 kohm window at ss_cold only below 0.39 V or above 0.72 V, and at fs
cold only below about 0.46 V or above 0.69 V, while the memory gate sits
between 0.60 and 0.70 V at ss_cold over 10 to 30 uA. The switch then reads
101 kohm at ss_cold, 50.8 kohm at fs cold and 28.2 kohm at sf_cold.

The first cut does not avoid the dead zone at ss_cold and at fs, -40 C,
1.08 V. There the pattern error reaches 767 nA and 640 nA against 500 nA,
and THD at ss_cold is -35.3 dBc. A boosted early phase on the first cut
was ruled out in review, because it mends the switch but not the headroom
of J at ss_cold. The stacks tried after it are a regulated-gate memory with
a plain and with a boosted NMOS half of the gate switch, and a folded
regulated-gate stack with a bootstrapped NMOS half. They are recorded in
section 2 of the memory operating window record and in the design review
record, and none closes the 1.08 V corners within the noise limit, so none
is built. The rows concerned stand in ``signoff/pending``.

9.3 Width relation
------------------

The paper derives the PMOS width of the switch against its NMOS width for
memory devices of 20 um and wider, with NMOS switches of 2 to 10 um, and
fits Wp = 0.97 Wn + 6.4 um (its section 4, table 1 and equation 5). On
sg13_lv the relation bench finds, for NMOS widths of 0.15 to 2 um, the PMOS
width that zeroes the pedestal of one memory, and the line at tt is
Wp = 1.266 Wn + 0.005 um with a largest residual of 2 nm. The two channels
balance here at a near-constant width ratio, set by their channel charges at
the 0.58 V sampling level, and the published offset of 6.4 um belongs to
its process. For the 0.6 um NMOS of this cell the published line would give
a 7.0 um PMOS, against the 0.77 um used.

The line at each corner is given in the following table, from ``make
relation-corners`` on the schematic.

=========  ======  ===========  ========================
Corner     Slope   Offset       Residual
=========  ======  ===========  ========================
tt         1.266   +0.005 um    0.002 um
ss_cold    none                 search did not converge
ff_hot     1.437   -0.053 um    0.005 um
sf_cold    1.090   +0.084 um    0.053 um
fs_hot     1.482   -0.055 um    0.010 um
=========  ======  ===========  ========================

The slope rises by about 17% at the hot corners, where the sampling level
falls to 0.50 to 0.52 V and the NMOS half gains overdrive against the
PMOS half. At the cold corners the gate level lies in the dead zone of
section 9.2, so the line bends at sf_cold and the search stops at ss_cold.
The cell is sized from the tt line.

9.4 Hold capacitance
--------------------

Each memory gate holds 0.39 pF in all, against the specification's starting
point of about 0.3 pF. With 0.3 pF and a 2/0.13 um memory device (gm of 260
uS) each memory gave 42 nA and the total 59 nA (design review record, D2).
The memory device was therefore moved to 1/0.2 um (gm of 190 uS at 20 uA)
and the cap_cmim to 16 x 16 um, which brings each memory to 33.4 nA
(section 6). The larger capacitor also lowers the injected charge against
the stored charge. Without the hold capacitor the noise estimate reads
203.7 nA and the tt gain error +8.5% and +8.7% (sections 4.3 and 6), so the
capacitor carries both figures. The published cell stores on the memory
device's own gate-source capacitance, and the paper names no added
capacitor.

9.5 Memory and mirror topology
------------------------------

Each memory here is an NMOS device under a regulated cascode (a 6/1 um
booster at 5 uA), fed by a PMOS source J of 16/4 um under a 32/1 um
cascode, so that J gives the same current in both phases while the drain
moves. With a plain cascode the holding conductance was 0.35 to 0.5% of
gm on sg13_lv at the 0.25 to 0.3 V that the stack allows, and with the
regulated cascode it is 0.158% at tt, still above the 0.065% of the window
(section 4.2). The output mirror is a unity pair of 2.5/3 um NMOS whose
drains are held at the same level (about 0.29 V at tt) by regulated
cascodes, so that its ratio does not follow the output voltage. It has
15 uA PMOS bias sources on each side and an input transmission gate on p1,
and it drives the next memory. Its sources take their own pair of bias
lines, because on lines shared with A and B their kicks cost about 0.3% of
gain at tt (design notes, note 17).

The published cell is a single memory device with a current source, a
CMOS switch on its gate and a second switch at its output for the track,
hold and output modes (its sections 2 and 3). The paper names no cascode,
and it describes mirrors only as the simple and width-ratioed mirrors that
set a signal ratio.

10. Release check
=================

``signoff run signoff/si_delay.toml --release`` was run twice on the present
circuits, first with the schematic si_core and then with the extracted
si_core in every whole-cell bench. Both ended in SIGNOFF FAIL, because a
release admits no open item. The lock check passed in both, and every
fault of the configuration was caught, three in the first run and four in
the second, which adds the layout fault.

In the first run 15 of the 29 row items passed, and model_agreement (0.23
pp, met since as section 4.1 says) and function_fs_cold were among those
that failed. In the second run 17 of 30 items passed. The rows that failed
there are function, gain_error, thd, noise, the six window rows of the
memory, window_switch_fs_cold and mirror_settling, with the figures of
section 4. The one further item reported that function_fs_cold, met on the
extracted cell, still stood in ``signoff/pending``, and its row was removed
after the run. None of the failed rows carries out_of_reach, so none may
stand at a release. The attempts recorded against each are listed in note
13, note 15 and note 17 of the design notes. The pending keys that are not
rows (regulated_gate_memory, relation_cold, crossing_misses and
offset_margin) keep the cell from a release as well.
