* ------------------------------------------------------------------------------
* fixture.sp    cell, supplies, clock and load of the transient benches
* ------------------------------------------------------------------------------
* the deck includes ip/si_delay.sp ahead of this file

* supplies ramp up in 5 ns and the run starts from zero (uic), because
* the operating point of the clock generator fails for some mismatch draws
VDD    vdd   0 pwl(0 0 5n {vdd})
VDDL   vddl  0 pwl(0 0 5n {vdd})
VREF   vref  0 pwl(0 0 5n {vdd})

* reference currents, 10 Mohm source impedance
IREF   vref  iref  10u
RREF   vref  iref  10meg
IREFL  vref  irefl 10u
RREFL  vref  irefl 10meg

* clock, 20 MHz with 1 ns edges through 200 ohm
VCLK   clks  0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK   clks  clk 200

* input source, a previous stage seen as 10 Mohm and 50 fF. Its current
* stops with p1, as the previous stage's does when its gate opens, so that
* it never outlasts the gate switch at a slow corner.
BIN    0     src   i = {iscale}*v(level)*v(window)*max(0, min(1, v(xdut.p1)/{vdd}))
RSRC   src   mid   10meg
CSRC   src   0     50f
VMID   mid   0     {vdd/2}
VMIN   src   iin   0

* the source node starts at its own level, since its 500 ns time constant
* would outlast the run
.ic v(src)={vdd/2}

* 1 ns rising edge of the input, held until p1 has fallen
VWIN   window 0 pulse(0 1 {twin_rise} 1n 1n 35n 50n)

* device under test
XDUT   vdd 0 iref clk iin iout si_delay
VMOUT  iout  lin   0

* load: a third memory sampling on p1, with its own bias and clocks
XLBIAS vddl 0 irefl vbpl vcpl vrjl vbnl vbpml vcpml vrjml vbnml si_bias
XLCLK  vddl 0 clk l1 l1b l1e l1eb l2 l2b l2e l2eb si_clockgen
* load_scale widens the load's gate switch for the check that the samples
* do not see the load's switch charge; it stays 1 in every row
.param load_scale=1
XLOAD  vddl 0 lin ld lg lg l1 l1b l1e l1eb vbpl vcpl vrjl vbnl si_memory wn={0.15u*load_scale} wp={0.39u*load_scale}

* the next stage holds the load's drain during p2
SNEXT  ld    next  l2 0 next_switch
VNEXT  next  0     {vnext}
.model next_switch sw vt={vdd/2} vh=0.05 ron=1k roff=1e12
