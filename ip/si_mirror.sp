* ------------------------------------------------------------------------------
* si_mirror.sp    unity output mirror with regulated cascodes
* ------------------------------------------------------------------------------

.subckt si_mirror vdd vss in out p1 p1b vbp vcp

* ------------------------------------------------------------------------------
* Input gate
* ------------------------------------------------------------------------------
* 1/0.3 um: 0.3 um has a lower threshold than 0.13 um, 4 kohm at 0.6 V, tt
xgate_n       in        p1       diode     vss  sg13_lv_nmos w=1u   l=0.3u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 2/0.3 um: carries the gate above 0.55 V, where the NMOS channel weakens
xgate_p       in        p1b      diode     vdd  sg13_lv_pmos w=2u   l=0.3u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Bias sources, three J units on each side
* ------------------------------------------------------------------------------
* 4/4 um: the 5 uA unit of J, so the 15 uA tracks J and holds the area
xsource_in1   tail_in1  vbp      vdd       vdd  sg13_lv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 4/4 um: 5 uA unit
xsource_in2   tail_in2  vbp      vdd       vdd  sg13_lv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 4/4 um: 5 uA unit
xsource_in3   tail_in3  vbp      vdd       vdd  sg13_lv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 8/2 um: same W/L as the J cascode for the same tail level, twice the gain
xshield_in1   diode     vcp      tail_in1  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 8/2 um: cascode of the unit
xshield_in2   diode     vcp      tail_in2  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 8/2 um: cascode of the unit
xshield_in3   diode     vcp      tail_in3  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* 4/4 um: 5 uA unit, matched to the input side
xsource_out1  tail_out1 vbp      vdd       vdd  sg13_lv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 4/4 um: 5 uA unit
xsource_out2  tail_out2 vbp      vdd       vdd  sg13_lv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 4/4 um: 5 uA unit
xsource_out3  tail_out3 vbp      vdd       vdd  sg13_lv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 8/2 um: cascode of the unit, matched to the input side
xshield_out1  out       vcp      tail_out1 vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 8/2 um: cascode of the unit
xshield_out2  out       vcp      tail_out2 vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 8/2 um: cascode of the unit
xshield_out3  out       vcp      tail_out3 vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Signal pair
* ------------------------------------------------------------------------------
* 2.5/3 um: 0.55 V at 15 uA, small enough for 2.8 ns at 5 uA
xpair_in      drain_in  diode    vss       vss  sg13_lv_nmos w=2.5u l=3u   as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
* 2.5/3 um: matched to the input device
xpair_out     drain_out diode    vss       vss  sg13_lv_nmos w=2.5u l=3u   as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

* ------------------------------------------------------------------------------
* Regulated cascodes
* ------------------------------------------------------------------------------
* The pair drains sit at the gate level of the amplifiers, about 0.29 V at
* tt. The amplifiers have the pair length, so that this level follows the
* input node at 5 uA over the corners and the input cascode keeps its drop.

* 8/0.5 um: wide, so that it still passes 5 uA with 0.1 V across it
xcascode_in   diode     reg_in   drain_in  vss  sg13_lv_nmos w=8u   l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 8/0.5 um: matched to the input cascode
xcascode_out  out       reg_out  drain_out vss  sg13_lv_nmos w=8u   l=0.5u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 1.2/3 um: pair length, sets the drain level, 30 dB of gain at tt
xamp_in       reg_in    drain_in vss       vss  sg13_lv_nmos w=1.2u l=3u   as=0.408p ad=0.408p ps=3.08u  pd=3.08u
* 1.2/3 um: matched to the input amplifier
xamp_out      reg_out   drain_out vss      vss  sg13_lv_nmos w=1.2u l=3u   as=0.408p ad=0.408p ps=3.08u  pd=3.08u
* 1/4 um: a quarter of the J unit, 1.25 uA
xload_in      reg_in    vbp      vdd       vdd  sg13_lv_pmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1/4 um: a quarter of the J unit
xload_out     reg_out   vbp      vdd       vdd  sg13_lv_pmos w=1u   l=4u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Each amplifier output carries about 20 fF so that its loop crosses over
* near 70 MHz with at least 70 degrees of margin at every corner.
xcomp_in      reg_in    vss      cap_cmim  w=3.6u l=3.6u  $ 20 fF
xcomp_out     reg_out   vss      cap_cmim  w=3.6u l=3.6u  $ as xcomp_in

* wire load estimate
cwire_diode   diode     vss      3f

.ends si_mirror
