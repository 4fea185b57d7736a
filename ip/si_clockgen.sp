* ------------------------------------------------------------------------------
* si_clockgen.sp    overlapping and early clock phase generator
* ------------------------------------------------------------------------------

* Each phase changes only after the phase before it in the sequence has
* changed at its own gate node, through one delay element:
*   clk falls: p1e falls, p2 rises, p1 falls, p2e rises
*   clk rises: p2e falls, p1 rises, p2 falls, p1e rises
.subckt si_clockgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb

* input buffer
xclkb clk clkb vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ least load on the clk pin
xclkt clkb clkt vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ restores the clk edge

* phase logic, outputs are complements
xgate1 clkt p2ebd p2bd gate1 vdd vss si_clockgen_aoi21  $ default 0.2/0.4 um, drives one delay and one driver
xgate2 clkb p1ebd p1bd gate2 vdd vss si_clockgen_aoi21  $ as xgate1
xgate1e clkt p2bd gate1e vdd vss si_clockgen_nand2  $ default 0.2/0.3 um, light load
xgate2e clkb p1bd gate2e vdd vss si_clockgen_nand2  $ as xgate1e

* delayed complements
xdelay1 gate1 p1bd vdd vss si_clockgen_delay lengthn=2.4u lengthp=0.6u  $ 2.4 um NMOS sets the 0.45 ns overlap
xdelay2 gate2 p2bd vdd vss si_clockgen_delay lengthn=2.4u lengthp=0.6u  $ as xdelay1
xdelay1e gate1e p1ebd vdd vss si_clockgen_delay lengthn=1.3u lengthp=0.5u  $ 1.3 um sets the 0.35 ns early gap
xdelay2e gate2e p2ebd vdd vss si_clockgen_delay lengthn=1.3u lengthp=0.5u  $ as xdelay1e

* drivers
xdrive1 gate1 p1 p1b vdd vss si_clockgen_driver wn=0.5u wp=0.95u wpre=0.25u  $ 30 fF load at 0.15 to 0.25 ns edges
xdrive2 gate2 p2 p2b vdd vss si_clockgen_driver wn=0.3u wp=0.54u wpre=0.2u  $ 20 fF load
xdrive1e gate1e p1e p1eb vdd vss si_clockgen_driver wn=0.21u wp=0.38u wpre=0.15u  $ 10 fF gate switch load
xdrive2e gate2e p2e p2eb vdd vss si_clockgen_driver wn=0.21u wp=0.38u wpre=0.15u  $ as xdrive1e

* wire load estimate, phase lines to the core and mirror
cwire1   p1   vss 8f
cwire1b  p1b  vss 8f
cwire2   p2   vss 5f
cwire2b  p2b  vss 5f
cwire1e  p1e  vss 5f
cwire1eb p1eb vss 5f
cwire2e  p2e  vss 5f
cwire2eb p2eb vss 5f

.ends si_clockgen
