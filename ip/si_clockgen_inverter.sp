* ------------------------------------------------------------------------------
* si_clockgen_inverter.sp    inverter of the clock generator
* ------------------------------------------------------------------------------
.subckt si_clockgen_inverter in out vdd vss wn=0.15u wp=0.3u lengthn=0.13u lengthp=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={lengthn} ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp out in vdd vdd sg13_lv_pmos w={wp} l={lengthp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends si_clockgen_inverter
