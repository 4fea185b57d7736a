* ------------------------------------------------------------------------------
* si_clockgen_driver.sp    phase and complement driver
* ------------------------------------------------------------------------------
* Input carries the complement of the phase. The pass gate splits the two
* polarities at a lightly loaded node, and both branches then see two equal
* inverters, so the phase and its complement cross within the skew limit.
.subckt si_clockgen_driver in phase phaseb vdd vss wn=0.5u wp=0.95u wpre=0.25u lengthn=0.13u lengthp=0.13u siderise=2u

* rising edge hold-back
* A weak PMOS charges a cap_cmim, so the phase rises later than it falls by
* about one gate delay. This delay tracks the gates of the delay element over
* supply and process and takes their spread out of the overlap.
xsharpn   sharp   in      vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ wide, the phase falls without delay
xsharpp   sharp   in      vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, sets the hold-back
xrise     sharp   vss     cap_cmim w={siderise} l={siderise}                                 $ 14 fF at 3 um
xrestore1 sharp   restore vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ minimum, squares the slow edge
xrestore2 restore split   vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ as xrestore1

* polarity split
xinvert   split   invert  vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ matches the pass gate delay
xpass     split   pass    vdd vss si_clockgen_pass     wn=0.15u wp=0.15u $ minimum, one inverter delay

* output stages
xpretrue  invert  pretrue vdd vss si_clockgen_inverter wn={wpre} wp={2*wpre}  $ taper to the output stage
xprecomp  pass    precomp vdd vss si_clockgen_inverter wn={wpre} wp={2*wpre}  $ as xpretrue
xphaseb   pretrue phaseb  vdd vss si_clockgen_inverter wn={wn} wp={wp} lengthn={lengthn} lengthp={lengthp}  $ sized by the instance for its load
xphase    precomp phase   vdd vss si_clockgen_inverter wn={wn} wp={wp} lengthn={lengthn} lengthp={lengthp}  $ as xphaseb
.ends si_clockgen_driver
