* ------------------------------------------------------------------------------
* si_clockgen_pass.sp    always-on pass gate, one inverter delay
* ------------------------------------------------------------------------------
.subckt si_clockgen_pass in out vdd vss wn=0.15u wp=0.15u
xn out vdd in vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp out vss in vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends si_clockgen_pass
