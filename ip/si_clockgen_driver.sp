* ------------------------------------------------------------------------------
* si_clockgen_driver.sp    phase and complement driver
* ------------------------------------------------------------------------------
* Input carries the complement of the phase. The pass gate splits the two
* polarities at a lightly loaded node, and both branches then see two equal
* inverters, so the phase and its complement cross within the skew limit.
.subckt si_clockgen_driver in phase phaseb vdd vss wn=0.5u wp=0.95u wpre=0.25u
xsharp in sharp vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ minimum, light input load
xinvert sharp invert vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ matches the pass gate delay
xpass sharp pass vdd vss si_clockgen_pass wn=0.15u wp=0.15u  $ minimum, one inverter delay
xpretrue invert pretrue vdd vss si_clockgen_inverter wn={wpre} wp={2*wpre}  $ taper to the output stage
xprecomp pass precomp vdd vss si_clockgen_inverter wn={wpre} wp={2*wpre}  $ as xpretrue
xphaseb pretrue phaseb vdd vss si_clockgen_inverter wn={wn} wp={wp}  $ sized by the instance for its load
xphase precomp phase vdd vss si_clockgen_inverter wn={wn} wp={wp}  $ as xphaseb
.ends si_clockgen_driver
