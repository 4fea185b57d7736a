* ------------------------------------------------------------------------------
* si_mirror.sp    unity output mirror on regulated low-voltage stacks
* ------------------------------------------------------------------------------

.subckt si_mirror vdd vss in out p1 p1b vbp vcp vrj vbn

* ------------------------------------------------------------------------------
* Input gate
* ------------------------------------------------------------------------------
* 10 uA crosses the gate either way, into the mirror at 25 uA and out of it
* at 5 uA, so its drop widens B's drain range at both ends. At 1.5 um the
* drop at 25 uA is 30 to 40 mV at 125 C, 1.08 V. A 3 um gate drops less,
* but the cell's negative step at ff, 125 C, 1.08 V then reads -2.2%,
* against -1.9% at 1.5 um.
* 1.5/0.3 um: 0.3 um has a lower threshold than 0.13 um
xgate_n       in        p1       diode     vss  sg13_lv_nmos w=1.5u l=0.3u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
* 3/0.3 um: carries the gate above 0.55 V, where the NMOS half weakens
xgate_p       in        p1b      diode     vdd  sg13_lv_pmos w=3u   l=0.3u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* ------------------------------------------------------------------------------
* Bias sources, three J units on each side
* ------------------------------------------------------------------------------
* 32/1 um: one 5 uA unit at J's current density, so that vrj fits its
* drain and the boosters' fold sources share the line
xsource_in1   tail_in   vbp      vdd       vdd  sg13_lv_pmos w=32u  l=1u   ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
xsource_in2   tail_in   vbp      vdd       vdd  sg13_lv_pmos w=32u  l=1u   ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
xsource_in3   tail_in   vbp      vdd       vdd  sg13_lv_pmos w=32u  l=1u   ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
xsource_out1  tail_out  vbp      vdd       vdd  sg13_lv_pmos w=32u  l=1u   ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
xsource_out2  tail_out  vbp      vdd       vdd  sg13_lv_pmos w=32u  l=1u   ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
xsource_out3  tail_out  vbp      vdd       vdd  sg13_lv_pmos w=32u  l=1u   ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u

* ------------------------------------------------------------------------------
* Regulated PMOS cascodes
* ------------------------------------------------------------------------------
* 16/0.5 um: three times the current density of J's cascode, to keep the
* diode node light. It is still 50 mV clear at ss, 125 C, 1.08 V.
xshield_in    diode     gate_in  tail_in   vdd  sg13_lv_pmos w=16u  l=0.5u ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 48/0.5 um: J's cascode density, so its gate sits where J's booster sits
xshield_out   out       gate_out tail_out  vdd  sg13_lv_pmos w=48u  l=0.5u ng=4 as=12.72p ad=9.12p  ps=74.12u pd=49.52u

xboost_in     vdd vss tail_in  vrj gate_in  vbp vcp vbn  si_booster
xboost_out    vdd vss tail_out vrj gate_out vbp vcp vbn  si_booster

* The input cascode has a third of the gate area of the output one. Its
* booster gets the difference back as a capacitor, or its loop keeps only
* 30 degrees of phase margin.
xcomp_gate    gate_in   vdd      cap_cmim  w=8u   l=8u  $ 0.1 pF

* ------------------------------------------------------------------------------
* Signal pair
* ------------------------------------------------------------------------------
* 2.5/3 um: its input sits at 0.39 V at 5 uA at tt, above the source of
* B's cascode, and its offset stays under 200 nA
xpair_in      drain_in  diode    vss       vss  sg13_lv_nmos w=2.5u l=3u   as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
xpair_out     drain_out diode    vss       vss  sg13_lv_nmos w=2.5u l=3u   as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

* ------------------------------------------------------------------------------
* Regulated NMOS cascodes
* ------------------------------------------------------------------------------
* The amplifiers hold both pair drains at their own gate voltage. At 5 uA
* the diode node comes within about 50 mV of that level, so the input cascode
* runs in its linear region there. At 125 C the pair leaves saturation
* above 15 uA, which costs little ratio while both drains are held at the
* same level, but raises the input level at 25 uA, where B's drain meets
* its J stack.

* 8/0.5 um: passes 5 uA with the 38 to 51 mV that it has there at 125 C,
* 1.08 V. The two cascodes must match, because unequal gate voltages reach
* the pair drains through the finite amplifier gain, and the pair's
* conductance at 125 C turns that into about 2% of ratio.
xcascode_in   diode     reg_in   drain_in  vss  sg13_lv_nmos w=8u   l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xcascode_out  out       reg_out  drain_out vss  sg13_lv_nmos w=8u   l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 0.8/3 um: pair length, so that the drain level follows the diode node over
* the corners. The drains sit 0.31 to 0.41 V up at 125 C, 1.08 V, where the
* pair is nearer saturation at 25 uA and the input there is 13 to 37 mV
* lower than with a 1.2 um device. At 0.6 um the drains rise above the
* input cascode's reach at 5 uA, and the two sides' drains part by 40 mV.
xamp_in       reg_in    drain_in vss       vss  sg13_lv_nmos w=0.8u l=3u   as=0.272p ad=0.272p ps=2.28u  pd=2.28u
xamp_out      reg_out   drain_out vss      vss  sg13_lv_nmos w=0.8u l=3u   as=0.272p ad=0.272p ps=2.28u  pd=2.28u
* 8/1 um: a quarter of the source unit, 1.25 uA
xload_in      reg_in    vbp      vdd       vdd  sg13_lv_pmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xload_out     reg_out   vbp      vdd       vdd  sg13_lv_pmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

xcomp_in      reg_in    vss      cap_cmim  w=3.6u l=3.6u  $ 20 fF
xcomp_out     reg_out   vss      cap_cmim  w=3.6u l=3.6u  $ as xcomp_in

* wire load estimate
cwire_diode   diode     vss      3f

.ends si_mirror
