..
   -----------------------------------------------------------------------------
   design_review.rst    findings against the plan and their cover
   -----------------------------------------------------------------------------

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
Findings R11 to R15 come from a review of the first cut and its changes,
R16 to R20 from a review of the regulated-gate memory chosen in section 2
of the operating window record, and R21 to R29 from a review of its folded
stack (section 2.7 of that record). R30 to R36 come from three studies of
the memory stack, the output mirror and the noise accounting, and R37 to
R40 from one more reading of the changed plan by a reader who had no part
in it. Those readings led to the cascoded memory on a regulated stack with
a bootstrapped gate switch (section 2.9 of the operating window record). A status of open means that the
fix is decided but the circuit does not carry it yet.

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
     - sicell.samples and its tests. make wide-load: at tt the pedestal
       moves from 0.17 to 0.21 nA with the load's gate switch doubled.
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
     - noise bench (make noise-record): 54.9 nA at tt, and 203.7 nA on
       the copy without the hold capacitor.
   * - R10
     - Faults that shift A and B alike cancel at the output and fail no
       row.
     - serious
     - Faults that break the A/B symmetry or that extraction sees.
     - Faults gate_switch_phase (function_tt) and no_hold_capacitor
       (gain_error_tt), which patch the schematic and the layout, and
       layout_clock_on_gate (pedestal of the whole cell with the
       extracted si_core, and core_pedestal in si_core's own
       configuration).
   * - C1
     - Fast NMOS with slow PMOS at -40 C and 1.08 V lowers the gate level
       while the PMOS switch still needs 0.60 V. No locked corner holds
       this case.
     - serious
     - The crossing is added to the switch map and to the own rows.
     - Own rows window_switch_fs_cold and function_fs_cold. The pattern
       meets 500 nA on the extracted cell (490.4 nA, release run), the
       switch is still open at 50.8 kohm and listed in signoff/pending.
   * - C2
     - A boosted early phase alone leaves the input and mirror gates in
       the dead zone, so the drains move with the signal.
     - serious
     - A boosted design must boost the NMOS of the input and mirror gates
       as well, and the drop of these gates at 10 uA is limited.
     - Own row window_input_drop (50 mV). Still open. In the chosen
       route the input and mirror gates sit at the 0.28 V drain level,
       where their NMOS halves conduct unboosted (0.09 to 0.27 kohm in the
       trial stack), so they need no boost.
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

   * - R11
     - On a +10 uA sample the mirror input carries 25 uA and sits at 0.75
       V at ff_hot, so B's drain does too. J of B and its cascode, and the
       mirror's input sources, leave saturation, which gives -4.7% at
       ff_hot and -5.1% at fs_hot.
     - serious
     - Bound the mirror input level over 5 to 25 uA. The chosen route
       holds it at the memory drain level with a regulating stage.
     - Own row window_mirror_level, -0.021 V at tt to -0.092 V at fs_hot
       (make window). step bench (db_max_v, gain_error). Open.
   * - R12
     - A boosted early phase moves only the switch. At ss_cold Vg at
       30 uA leaves 0.38 V for J and its cascode, which need 0.48 V.
     - serious
     - Close the 1.08 V stack on paper for every corner and crossing
       before the circuits change. Done in sections 1 and 2 of the
       operating window record, which choose the regulated-gate memory.
     - window bench at the five corners and two crossings (make window).
       Open until the circuit is built.
   * - R13
     - A boosted NMOS alone adds about nine times the channel charge that
       the width line balances, and turns off later in its edge than the
       PMOS.
     - serious
     - The boosted NMOS stays at minimum width, the width line is derived
       again with the boosted phase at every corner, and skew is measured
       where each device crosses its threshold.
     - relation bench at every corner (make relation-corners) and the
       clock generator bench. Open, the boost is not built.
   * - R14
     - VDD + 0.4 V is 1.72 V at 1.32 V and -40 C, above the 1.65 V at
       which the kit characterizes its lv cells.
     - serious
     - A boost of fixed absolute level derived from iref, about 1.45 V,
       and an own row on the peak magnitude of Vgs, Vgd and Vds of every
       boosted device at ff, -40 C, 1.32 V.
     - Open, the boost is not built.
   * - R15
     - The mirror's noise was integrated to 10 MHz only, while the load
       samples it through a loop near 66 MHz.
     - serious
     - The noise bench takes the mirror at the load's gate to 1 GHz, less
       the load's own noise, and prints the 10 MHz figure beside it.
     - noise bench: noise_na 54.9 nA at tt with the mirror at 28.0 nA
       (8.7 nA to 10 MHz), 203.7 nA on the copy without the hold
       capacitor (make noise-record). The row is open.
   * - R16
     - The holding conductance of a regulated-gate memory at a 0.28 V
       drain is 18 to 69 uS, not a few uS: the memory device gives 22 uS
       at 30 uA at tt and 38 uS at ff_hot, and the regulating stage with
       its output open adds 6 to 9 uS. With the 5.9 to 7.3 mV drain shift
       A loses -1.5% at tt and -3.4% at ff_hot, and B at the mirror input
       -2.0% and -5.7%. A drain offset of 10 to 20 mV drives the open
       stage output to the rail, which loses 0.7 to 3.5 uA.
     - serious
     - Stage gain of 40 dB or more (cascoded stage and load), the
       receiving stage sensing the holding drain directly so that the
       input-gate drop drops out, the mirror stage at the memory's level,
       and a memory device of lower output conductance. A window row for
       the error per transfer of 0.1%.
     - Open. Trial runs of single devices and small stacks outside the
       project. A hold bench (A at B's level, B at the mirror's) at every
       corner is to come with the circuit.
   * - R17
     - At ff_hot no drain level keeps both the memory device and the
       regulating stage saturated: the memory at 30 uA needs 0.414 V or
       more, the stage at 10 uA allows 0.164 V or less. No memory size in
       a sweep of W 1 to 8 um and L 0.13 to 1 um closes the gap. The
       stage current also flows through the memory, so with J at 20 uA
       the memory spans 20 to 40 uA.
     - serious
     - A level shift (a follower) between the stage output and the gate
       switch, so the stage's drain sits above the memory gate, and J set
       to 20 uA less the stage current.
     - Open. Window rows for the memory at 30 uA, the stage at 10 uA and
       the mirror stage at 5 uA at every corner are to come with the
       circuit.
   * - R18
     - The drain node is loaded by the stage's source conductance and is
       not an integrator, so the loop has one integrator and 63 to 81
       degrees of margin without a series resistor. The resistor slows
       what is stored: 1.43% left after 22 ns at ff_hot with none, 9.7%
       with the 10.7 kohm that critical damping would need. The 0.15%
       claimed in the operating window record was wrong, and R1 reopens,
       since gm at 10 uA is 75 uS at ff_hot.
     - serious
     - No series resistor. gm at 10 uA of 110 uS or more at every corner,
       or a smaller hold capacitance within the noise budget.
     - Open. step bench in both signs at ff_hot and fs_hot, printing the
       residual on the hold capacitor, and the loop bench.
   * - R19
     - A boost of iref times an rppd resistor spans 1.30 to 1.62 V over
       the sheet spread, and three diode-connected devices 1.19 to 1.69 V.
       At ss, -40 C, 1.08 V with bcs resistors (1.295 V) the gate switch
       has 25 to 61 kohm and the loop 42 degrees of margin.
     - moderate
     - Regulate the boost against a switch replica at the worst gate
       level, clamped at 1.5 V. A 0.3 um boosted NMOS still keeps its
       charge small.
     - Open. Crossing runs (ss cold with bcs, ff cold with wcs) printing
       the boost level, switch resistance and loop margin, and the stress
       row.
   * - R20
     - The noise estimate left out the regulating stage's load, whose
       current enters the drain one for one, like J. With it each memory
       gives 28 to 30 nA and the total is 49 to 52 nA against 50 nA.
     - moderate
     - Lower the stage current or its load's gm, and count the load in
       the estimate.
     - Open. noise bench with the stage and its load in each memory's
       .noise.
   * - R21
     - Every sampling phase starts outside the loop's linear range. The
       gate-switch node rests at ground, so closing the switch pulls the
       gate down 24 to 27 mV, and the fold slews the 0.35 pF gate at no
       more than 4 uA. A full-scale jump takes 8.6 to 11.3 ns of a 23.4 ns
       phase, and the drain swings 0.19 to 1.25 V meanwhile. A alone
       returns 24.7 uA for a 10 uA step at tt, and A, B and the mirror in
       cascade give 3.7 uA.
     - serious
     - Keep the gate-switch node and the fold at their sampling levels
       while holding, size the fold for full-scale travel in a fraction of
       the phase, and bound the drain swing. A large-signal step bench in
       both signs at every corner.
     - Open. Trial transients of A, B and the mirror outside the project.
   * - R22
     - With the real drain load (input gate, the 50 fF source, junction
       areas) the loop margin is 33 to 38 degrees at +10 uA and 40 to 47
       degrees at zero input at every corner. The drain pole sits at the
       crossover.
     - serious
     - More common-gate current or less drain capacitance. The loop bench
       carries the input gate and source at three signal levels.
     - Open. Trial loop runs outside the project.
   * - R23
     - A's stage is off while A holds, so A draws its 4 uA from B's drain
       and B spans 6 to 26 uA. At +10 uA its gm is 76 uS at the hot
       corners and its cascode margin 0.01 V, which leaves 0.7% after
       23 ns.
     - serious
     - J of 20 uA, or the window checked over B's true range.
     - Open. Trial operating points outside the project.
   * - R24
     - The input-gate drop still reaches the holding conductance of 0.9 to
       2.2 uS. A plain 16/0.13 um NMOS gate at ss_cold has 2.3 kohm at
       0.54 V and 4.1 kohm at 0.56 V, which loses 0.35 to 0.64% per
       transfer against 0.3% for three.
     - serious
     - The receiving stage senses the holding drain directly, or the
       input gates are boosted.
     - Open. Trial runs outside the project.
   * - R25
     - No fixed drain level works. With B at 6 uA the hot cascode needs
       0.59 V, while at ss_cold the input gate is 8.2 kohm at 0.58 V. A
       level from iref and an rppd resistor moves by 10% with the sheet
       corner, and the locked corners pair the adverse sheet corner with
       each end.
     - serious
     - A level from a replica of the memory and cascode at the top
       current, together with the fix of R24.
     - Open. Trial runs outside the project.
   * - R26
     - A 15 um2 mirror pair behind the same stage misses 3 ns. At the first
       cut's gm/I, 2 Cgg/gm at 5 uA is 6.0 ns at ff_hot, and a 4 uA fold
       needs 10.6 ns to slew the pair's gate from 15 to 5 uA. A -10 uA
       sample reads 8% low at tt and 25 to 32% high at the hot corners.
     - serious
     - Size the pair for the time constant first, and give the mirror's
       stage a matching slew current.
     - Open. Trial runs outside the project.
   * - R27
     - The sampled noise at tt misses 50 nA with no route to meet it. One
       memory gives 248 uV at its gate to 1 GHz, 48.5 nA through its gm,
       because J, the fold source, the sink and the common-gate device
       each add their noise one for one. The total is 70 to 77 nA.
     - serious
     - None found. Each memory would need about 25 nA, and a hold
       capacitor large enough for that settles in 12 ns at ff_hot and
       10 uA.
     - Open. Trial .noise runs outside the project.
   * - R28
     - The fold current flows while a memory samples and not while it
       holds, so its mismatch does not cancel inside the memory. The fold
       source and sink give 113 nA per memory by hand calculation, and the
       cell's offset comes to about 240 nA against 200 nA.
     - serious
     - Larger and longer fold devices, or a fold current that stays on
       and is not counted in the hold.
     - Open. Hand calculation from the kit's mismatch parameters.
   * - R29
     - The bootstrapped gate sits at the gate-switch node plus the supply,
       1.87 V statically and 1.94 V in a transient at ff, -40 C, 1.32 V.
       A discharge device with no cascode sees that across drain and
       source, above 1.65 V.
     - moderate
     - A cascode device with its gate on the supply in the discharge path,
       and a stress row at ff, -40 C, 1.32 V.
     - Open. Trial transients outside the project, with an ideal
       bootstrap.
   * - R30
     - The cascoded memory was ruled out on a plain J cascode, which needs
       about 0.44 V at ss_cold. A regulated J cascode needs about 0.21 V
       plus its margins.
     - serious
     - J's cascode regulated by a folded booster, and a bootstrapped NMOS
       half in the gate switch.
     - Own rows window_switch (met at every corner and crossing) and
       window_saturation (open at ss_cold, 32 mV, and at the hot 1.08 V
       crossings).
   * - R31
     - The noise bench leaves out the holding stages (A holding into B,
       B holding through the mirror into the load).
     - serious
     - .noise of the whole cell in each phase, every term counted.
     - Open. The noise bench still counts the sampling terms alone, and
       the noise row stands in the pending list.
   * - R32
     - With the hold capacitor set by settling at ff_hot, the lowest noise
       found on paper is about 51 nA, above the 50 nA limit.
     - serious
     - None within the specification. The noise is kept as low as the
       corner rows allow.
     - The noise row stands unmet in the pending list with its figure.
   * - R33
     - The mirror's noise cannot reach 20 nA while its sources stay
       saturated.
     - moderate
     - None. The mirror is chosen for its input level, speed and offset.
     - Recorded in section 5 of the operating window record.
   * - R34
     - An NMOS pair sized for 3 ns at ff_hot gives 162 to 201 nA of
       offset by hand calculation, whatever holds its input.
     - moderate
     - The NMOS pair of the first cut is kept, and the mirror's source
       units are made long (32/4 um), so that the offset row stays met. A
       mirror input held by an amplifier was tried and not built (note 19
       of the design notes), so the aim is not met.
     - offset_sigma row at tt, and the hand calculation in section 5 of
       the operating window record.
   * - R35
     - The mirror's source units and input cascode sit at the edge of
       saturation.
     - moderate
     - Mirror sources on the regulated stack, and a row for every mirror
       device at 5, 15 and 25 uA.
     - Own row mirror_saturation at every corner, which stays open: the
       input cascode is in its linear region at 5 uA (note 19 of the
       design notes).
   * - R36
     - The memory device and its NMOS cascode keep 13 to 20 mV when
       holding at the hot corners.
     - moderate
     - The conductance row judges the NMOS side, and the device rows
       require saturation in every state.
     - Own rows window_device_saturation and window_conductance at every
       corner and crossing, both open at ff_hot, fs_hot and the hot 1.08 V
       crossings, except the conductance at ss, 125 C, 1.08 V.
   * - R37
     - Settling was judged on a lone memory. In the cell B samples with
       A's drain and both input gates on its node.
     - serious
     - Small bootstrapped input gates, a narrow J cascode on the drain and
       a 0.29 pF hold capacitor, judged in the cell.
     - Own rows settling, settling_ss_hot_low and settling_ff_hot_low
       (step bench, residual on B's hold capacitor, A's included), open at
       fs_hot (0.62%) and at both crossings.
   * - R38
     - A PMOS-input or mirror-loaded booster cannot serve J's cascode, and
       at ss, 125 C, 1.08 V J and its cascode have 69 mV for two margins.
     - serious
     - A folded booster with an NMOS input, whose device margins are rows.
     - Own rows window_booster_saturation at every corner and crossing
       (met) and window_saturation_ss_hot_low (open).
   * - R39
     - The conductance test swept the drain beyond J's drain.
     - moderate
     - Each memory is swept over the drain levels it sees in the cell.
     - Own rows window_conductance at every corner and crossing (open at
       the hot corners, section 1 of the operating window record).
   * - R40
     - The route raises the noise, since J's gm is about 1.6 times the
       device's.
     - moderate
     - None within the specification. J is sized for the corner rows
       first.
     - The noise row in the pending list, and the attempts in the design
       notes.
   * - R41
     - The regulated cascode loop rang near 300 MHz (1 to 42 degrees),
       up to +6.8% gain error at -40 C.
     - serious
     - 86 fF on r (design notes, note 25).
     - Own rows cascode_stability, gain and pedestal at the crossings.
   * - R42
     - The mirror input at 25 uA left B's J stack no room at 125 C,
       1.08 V (gain error to -5.3%).
     - serious
     - Pair drains held higher, 1.5/0.3 um input gate (design notes,
       note 26).
     - Gain rows at the crossings.
   * - R43
     - The datasheet described the first cut as the shipped cell.
     - moderate
     - Sections 1, 3 and 9 give the shipped circuit, and mark the first
       cut's figures.
     - No test, a document change.

2. Checked and found sound
==========================

The transfer sign, the path of each drain in each phase, the order of the
gate switch against the input gate, the A/B pedestal cancellation, the
power budget, kT/C for the hold capacitor, held-gate leakage, the loop
margin and the CPU budget were found sound in the review of the plan.
The loop margin is covered by the loop bench.

The review of the regulated-gate route found sound: the channel charge of
a 0.15 um boosted NMOS, which a 0.26 to 0.31 um PMOS balances at all seven
corners and crossings with a signal-dependent part near 0.03% per memory;
the loop margin without a series resistor (63 to 81 degrees); start-up of
the memory loop from a 5 ns supply ramp at ss_cold and ff_hot; an offset
near 140 nA; J's headroom (+0.40 to +0.65 V); and power near 180 uW.
These come from its own trial runs, not from the project's benches.

The review of the folded stack found sound: its operating points at the
seven corners and crossings, J's headroom (0.27 to 0.52 V), a holding
drain that the stage no longer draws from once its fold node has drained,
no forward-biased junction in any transient, a signal-dependent charge of
the bootstrapped 0.15/0.13 um NMOS near 0.34%, power near 210 uW, and
8 s of CPU for 17 periods of A, B and the mirror. It did not check the
bootstrap as a circuit, the clock generator with the new loads, the bias
block, the load memory, THD, the whole cell at every corner, extraction,
offset by Monte Carlo, or held-gate leakage at ff_hot.

3. Changes to the plan
======================

D1 replaces the plain NMOS cascode of each memory by a regulated cascode.
The booster is one NMOS at 5 uA from a J unit, so no vcn line is needed and
the bias no longer makes one. The regulated loop is inside the sampling
loop that the loop bench breaks at the gate. D2 raises the hold capacitor
from about 0.3 pF to 0.39 pF. D3 moves 10 uA of the bias budget to the vbp
replica. These changes were read in the review that gave R11 to R15.
