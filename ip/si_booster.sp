* ------------------------------------------------------------------------------
* si_booster.sp    folded booster for a PMOS cascode gate
* ------------------------------------------------------------------------------

.subckt si_booster vdd vss sense ref out vbp vcp vbn

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* The sense side drains into the output fold. A rise of sense then pulls
* out down, which opens the PMOS cascode and brings sense back.

* 4/1 um: weak inversion at 2.5 uA
xpair_sense   fold_out   sense    tail       vss  sg13_lv_nmos w=4u   l=1u        as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpair_ref     fold_diode ref      tail       vss  sg13_lv_nmos w=4u   l=1u        as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 4/2 um: two vbn units, 5 uA
xtail         tail       vbn      vss        vss  sg13_lv_nmos w=4u   l=2u   ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u

* ------------------------------------------------------------------------------
* Fold sources on vbp
* ------------------------------------------------------------------------------
* 24/1 um: three 8 um fingers at J's current density, 3.75 uA
xsource_out   fold_out   vbp      vdd        vdd  sg13_lv_pmos w=24u  l=1u   ng=3 as=5.76p  ad=5.76p  ps=33.44u pd=33.44u
xsource_diode fold_diode vbp      vdd        vdd  sg13_lv_pmos w=24u  l=1u   ng=3 as=5.76p  ad=5.76p  ps=33.44u pd=33.44u

* ------------------------------------------------------------------------------
* Common-gate devices on vcp
* ------------------------------------------------------------------------------
* 4/0.3 um: short, for little capacitance on the fold nodes
xfold_out     out        vcp      fold_out   vdd  sg13_lv_pmos w=4u   l=0.3u      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xfold_diode   sink       vcp      fold_diode vdd  sg13_lv_pmos w=4u   l=0.3u      as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ------------------------------------------------------------------------------
* NMOS sink
* ------------------------------------------------------------------------------
* 0.5/0.5 um: small, because the mirror pole carries half the signal
xsink_diode   sink       sink     vss        vss  sg13_lv_nmos w=0.5u l=0.5u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xsink_out     out        sink     vss        vss  sg13_lv_nmos w=0.5u l=0.5u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 19 fF on the output keeps 47 degrees of phase margin at ff, -40 C, where
* the pair's gm is highest. Against vdd, because the cascode gate it drives
* is referred to the supply.
xcomp         out        vdd      cap_cmim   w=3.6u l=3.6u

.ends si_booster
