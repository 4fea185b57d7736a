..
   ---------------------------------------------------------------------------
   design_review.rst    findings against the plan and their cover
   ---------------------------------------------------------------------------

=========================
si_delay design review
=========================

1. Findings
===========

The plan of the cell was read against the specification before design work,
by hand calculation on concrete cases. Each finding below is given with the
case that fails, its severity, the fix that the design carries and the bench
or run that covers it. Findings R1 to R10 come from that review. C1 and C2
came from a second reading of the plan. D1 to D3 are changes to the plan
that the first cut of the circuit forced, and section 3 states why.

.. list-table:: Findings and their cover
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A memory settles at gm/(C + Cd), not at the switch time constant. At
       10 uA the slow root leaves 0.5 to 2.6% of a step after 20 ns.
     - serious
     - gm at 10 uA of 110 uS or more. The switch resistance is kept only
       for damping.
     - step bench, both signs, every corner. Own row window_gm.
   * - R2
     - The mirror re-settles from its 15 uA idle in every p1. A -10 uA
       sample starts from 15 uA and must reach 5 uA.
     - serious
     - Input time constant of 3 ns or less at 5 uA. The static PMOS bias
       pair carries the area and the NMOS signal pair is kept small.
     - step bench (both signs), pattern bench (error_pos10_na,
       error_neg10_na), thd bench. Own row mirror_settling.
   * - R3
     - A bench that holds its input current through all of p2 drives the
       iin pin to the rail and pushes current through A's open input gate.
     - serious
     - Every stimulus returns to zero outside p1, with 1 ns edges, from
       10 Mohm and 50 fF.
     - step bench prints iin_end_p2_v and input_gate_p2_na.
   * - R4
     - In a non-overlap gap a drain carrying a held imbalance floats and
       moves by hundreds of millivolts.
     - moderate
     - The main phases overlap by 0.3 to 0.6 ns and the early phases keep
       their gaps.
     - Own rows clock_overlap, clock_overlap_max, clock_gap. zero and step
       benches print the drain range (da_min_v to db_max_v).
   * - R5
     - A sample read across a switching edge counts the load's switch
       charge as pedestal.
     - serious
     - A sample is the mean pin current over the 1 ns that ends 0.5 ns
       before the early phase begins to fall.
     - sicell.samples and its tests. The run with the load's switches
       doubled is not built yet and is listed in signoff/pending.
   * - R6
     - At ss_cold neither channel of a mid-rail gate switch conducts.
     - serious
     - The switch resistance is mapped against the gate level at all five
       corners, and the memory length and a boosted early phase are
       decided from the map (section 2 of the operating window record).
     - window bench and make window. Own row window_switch.
   * - R7
     - The drain of a holding memory moves by 2i/gm between phases, so a
       conductance of 0.5% of gm loses about 3% over three transfers.
     - serious
     - Memory and J together at most 0.065% of gm. See D1.
     - Own row window_conductance (holding memory, drain moved by
       0.21 V each way). step bench at every corner.
   * - R8
     - The offset budget left out the mirror's bias pair, and an offset of
       the source would have counted.
     - moderate
     - Each mirror pair at 0.6% sigma or less. The offset is the iout
       sample plus the iin sample of the period before.
     - offset_sigma row, 30 mismatch samples of the zero bench.
   * - R9
     - Noise integrated only to 10 MHz misses most of the sampled gate
       noise and cannot see the hold capacitor.
     - serious
     - Each memory's gate noise in its sampling phase is integrated to
       1 GHz and referred through gm, then summed with the mirror's noise
       to 10 MHz.
     - noise bench. The run on the copy without the hold capacitor is
       not built yet.
   * - R10
     - Faults that shift A and B alike cancel at the output and fail no
       row.
     - serious
     - Faults that break the A/B symmetry or that extraction sees.
     - Faults gate_switch_phase (pedestal) and no_hold_capacitor
       (gain_error). The layout fault comes with the layout.
   * - C1
     - Fast NMOS with slow PMOS at -40 C and 1.08 V lowers the gate level
       while the PMOS switch still needs 0.60 V. No locked corner holds
       this case.
     - serious
     - The crossing is added to the switch map and to the own rows.
     - Own rows window_switch_fs_cold and function_fs_cold. Open, see
       signoff/pending.
   * - C2
     - A boosted early phase alone leaves the input and mirror gates in
       the dead zone, so the drains move with the signal.
     - serious
     - A boosted design must boost the NMOS of the input and mirror gates
       as well, and the drop of these gates at 10 uA is limited.
     - Own row window_input_drop (50 mV). The boosted phases are not
       built yet.
   * - D1
     - A plain NMOS cascode reaches only 0.35 to 0.5% of gm on sg13_lv,
       whose devices have 0.1 to 0.2 Mohm at 20 uA even at 4 um.
     - serious
     - Regulated NMOS cascode in each memory, a 32 um PMOS cascode on J.
     - window_conductance, step bench, loop bench.
   * - D2
     - With 0.3 pF and gm of 260 uS each memory gave 42 nA and the total
       59 nA.
     - serious
     - Memory device 1/0.2 um and a 0.39 pF hold capacitor.
     - noise bench.
   * - D3
     - vbp carries about 2 pF of J gates. Fed from a 10 uA replica it
       recovered from each clock kick over several periods.
     - serious
     - The vbp replica is a full copy of J at 20 uA.
     - pattern and step benches.

2. Checked and found sound
==========================

The transfer sign, the path of each drain in each phase, the order of the
gate switch against the input gate, the A/B pedestal cancellation, the
power budget, kT/C for the hold capacitor, held-gate leakage, the loop
margin and the CPU budget were found sound in the review of the plan.
The loop margin is covered by the loop bench.

3. Changes to the plan
======================

D1 replaces the plain NMOS cascode of each memory by a regulated cascode.
The booster is one NMOS at 5 uA from a J unit, so no vcn line is needed and
the bias no longer makes one. The regulated loop is inside the sampling
loop that the loop bench breaks at the gate. D2 raises the hold capacitor
from about 0.3 pF to 0.39 pF. D3 moves 10 uA of the bias budget to the vbp
replica. These changes have not been through a review by readers outside
the design.
