..
   ---------------------------------------------------------------------------
   operating_window.rst    switch map, width relation, boost decision
   ---------------------------------------------------------------------------

=================================
si_delay memory operating window
=================================

1. Gate switch map
==================

The gate switch of each memory is a CMOS transmission gate of 0.6 um NMOS
and 0.77 um PMOS at 0.13 um, on the early phase. Its on-resistance was
mapped against the memory gate level from 0.30 to 0.90 V, with the gate
fully on and each bulk at its rail, by ``make window`` (the window bench at
the five corners and at fs, -40 C, 1.08 V). The same run finds the memory
gate level over the 10 to 30 uA range, gm at 10 uA, the saturation margin
of J and its cascode at 30 uA, the conductance of a holding memory over a
0.21 V drain swing, and the drop of the input gate at 10 uA. The map is
plotted in ``switch_map.png`` and recorded in ``runs/``.

The following table gives the window at each corner (fs -40 C is fs at
-40 C and 1.08 V), from that run on the
schematic. The limits are those of the plan's operating window, held as the
project's own rows.

========  =======  =======  ===========  =======  ========  =========  ========
Corner    Vg10     Vg30     Switch       gm10     J margin  go / gm    Input
                            (at most     (at       (at least  (at most   drop (at
                            15 kohm)     least     0.05 V)   0.065%)    most
                                         110 uS)                        50 mV)
========  =======  =======  ===========  =======  ========  =========  ========
tt        0.515 V  0.623 V  11.8 kohm    130 uS   0.050 V   0.158%     36 mV
ss_cold   0.601 V  0.697 V  101 kohm     147 uS   -0.050 V  2.44%      167 mV
ff_hot    0.418 V  0.567 V  3.1 kohm     101 uS   0.060 V   0.129%     9 mV
sf_cold   0.574 V  0.670 V  28.2 kohm    148 uS   -0.029 V  1.55%      103 mV
fs_hot    0.443 V  0.588 V  4.2 kohm     102 uS   0.063 V   0.111%     11 mV
fs -40 C  0.517 V  0.613 V  50.8 kohm    147 uS   0.027 V   0.514%     80 mV
========  =======  =======  ===========  =======  ========  =========  ========

At tt the switch, gm and input drop rows hold. The J margin misses by
0.3 mV and the conductance is 2.4 times its limit, and both stand in
``signoff/pending``. The cold corners miss on every line but gm, because
the gate level falls into the switch's dead zone (0.45 to 0.75 V at
ss_cold, where the peak is 320 kohm near 0.55 V) and, at 1.08 V, the stack
has 0.38 V left for J and its cascode.

2. Width relation
=================

For each NMOS width from 0.15 to 2 um, the relation bench finds by regula
falsi the PMOS width that zeroes the pedestal of one memory at zero input.
The memory samples on p1e from the clock generator and then holds against a
source at its own sampling level. The run ``make relation`` at tt gave the
following line, with a largest residual of 2 nm.

    Wp = 1.2661 Wn + 0.0046 um        (tt, schematic)

The published line for the 0.25 um process, Wp = 0.97 Wn + 6.4 um, does not
carry over. Its large offset belongs to that process, while on sg13_lv the
two channels balance at a near-constant ratio of the widths, set by the
ratio of the channel charges at a gate level of 0.58 V. The cell uses
Wn = 0.6 um and Wp = 0.77 um. The line at tt gives 0.764 um, which moves the
pedestal of one memory by about 2 nA, and the A and B pedestals cancel at
the output. The drift of the line over the corners is ``make
relation-corners``, which has not been run yet.

3. Memory length and the boosted early phase
============================================

The memory device is 1/0.2 um. The length was taken from the noise and gm
budget at tt (section 2 of the design notes), since no length puts the
gate in a conducting part of the map at the cold corners. At ss_cold the
switch resistance stays under 15 kohm only below 0.45 V or above 0.75 V.
A gate level above 0.75 V at 10 uA would leave J and its cascode less than
0.33 V at 30 uA and 1.08 V, where their saturation voltages add to about
0.48 V, and a gate level
under 0.45 V at 30 uA would leave the regulated cascode too little
headroom at ff_hot, where the same device sits 0.13 to 0.18 V lower.

The decision is therefore to drive the NMOS gates of the gate switches from
a boosted early phase, at VDD + 0.4 V clamped at 1.5 V, which lets the NMOS
channel conduct up to a gate level of about 0.75 V at ss_cold. The NMOS
halves of the input gates and of the mirror's input gate must be boosted as
well, since they carry the signal at the same levels, and their drop at
10 uA is held to 50 mV by the own row window_input_drop. The boosted phases
are not built in this first cut, which is sized for tt, and the cold rows
stay in ``signoff/pending`` until they are.
