* ------------------------------------------------------------------------------
* si_delay.sp    switched-current one-clock delay cell
* ------------------------------------------------------------------------------
.include si_bias.sp
.include si_booster.sp
.include si_bootstrap.sp
.include si_memory.sp
.include si_core.sp
.include si_mirror.sp
.include si_clockgen_inverter.sp
.include si_clockgen_pass.sp
.include si_clockgen_nand2.sp
.include si_clockgen_aoi21.sp
.include si_clockgen_delay.sp
.include si_clockgen_driver.sp
.include si_clockgen.sp

.subckt si_delay vdd vss iref clk iin iout

* bias and clocks
XBIAS  vdd vss iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias
XCLK   vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb si_clockgen

* signal path
XCORE  vdd vss iin db p1 p1b p1e p1eb p2 p2b p2e p2eb vbp vcp vrj vbn si_core
XMIR   vdd vss db iout p1 p1b vbpm vcpm vrjm vbnm si_mirror
.ends si_delay
