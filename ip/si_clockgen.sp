* ------------------------------------------------------------------------------
* si_clockgen.sp    overlapping and early clock phase generator
* ------------------------------------------------------------------------------

* Each phase changes only after the phase before it in the sequence has
* changed at its own gate node, through one delay element:
*   clk falls: p1e falls, p2 rises, p1 falls, p2e rises
*   clk rises: p2e falls, p1 rises, p2 falls, p1e rises
.subckt si_clockgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb

* input buffer
xclkb   clk  clkb           vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ least load on the clk pin
xclkt   clkb clkt           vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ restores the clk edge

* phase logic, outputs are complements
xgate1  clkt p2ebd p2bd gate1 vdd vss si_clockgen_aoi21    wn=0.4u  wp=0.8u  $ drives one delay element and one driver
xgate2  clkb p1ebd p1bd gate2 vdd vss si_clockgen_aoi21    wn=0.4u  wp=0.8u  $ as xgate1
xgate1e clkt p2bd gate1e      vdd vss si_clockgen_nand2                      $ default 0.2/0.3 um, light load
xgate2e clkb p1bd gate2e      vdd vss si_clockgen_nand2                      $ as xgate1e

* delayed complements
xdelay1  gate1  p1bd  vdd vss si_clockgen_delay length=29u side=4u wcharge=0.5u wsharpn=1.2u wsharpp=2.4u  $ 15 kohm and 24 fF set the overlap
xdelay2  gate2  p2bd  vdd vss si_clockgen_delay length=29u side=4u wcharge=0.5u wsharpn=1.2u wsharpp=2.4u  $ as xdelay1
xdelay1e gate1e p1ebd vdd vss si_clockgen_delay length=11u side=4u                                        $ 6 kohm sets the early gap
xdelay2e gate2e p2ebd vdd vss si_clockgen_delay length=11u side=4u                                        $ as xdelay1e

* drivers
* The main drivers are equal and their lines are padded to one load, so the
* two overlaps match. Their rising edges are held back by the 3 um cap_cmim,
* and the early drivers keep the 2 um default.
xdrive1  gate1  p1  p1b  vdd vss si_clockgen_driver wn=0.25u wp=0.48u wpre=0.2u  siderise=3u                  $ 13 fF lines, 0.12 to 0.3 ns edges
xdrive2  gate2  p2  p2b  vdd vss si_clockgen_driver wn=0.25u wp=0.48u wpre=0.2u  siderise=3u                  $ as xdrive1
xdrive1e gate1e p1e p1eb vdd vss si_clockgen_driver wn=0.15u wp=0.45u wpre=0.15u lengthn=0.22u lengthp=0.2u   $ long and narrow, edges stay over 0.1 ns at ff
xdrive2e gate2e p2e p2eb vdd vss si_clockgen_driver wn=0.15u wp=0.45u wpre=0.15u lengthn=0.22u lengthp=0.2u   $ as xdrive1e

* wire load estimate, phase lines to the core and mirror
cwire1   p1   vss 8f
cwire1b  p1b  vss 8f
cwire2   p2   vss 8f
cwire2b  p2b  vss 8f
cwire1e  p1e  vss 5f
cwire1eb p1eb vss 5f
cwire2e  p2e  vss 5f
cwire2eb p2eb vss 5f

* load padding
* Each line is brought near the heaviest, p1b with memory A and the mirror
* input gate, which puts about 13 fF on every main line and 7 fF on every
* early line.
xpad1  p1  vss cap_cmim w=1.14u l=1.14u  $ 2 fF
xpad2  p2  vss cap_cmim w=1.65u l=1.65u  $ 4.4 fF
xpad2b p2b vss cap_cmim w=1.45u l=1.45u  $ 3.4 fF
xpad1e p1e vss cap_cmim w=1.14u l=1.14u  $ 2 fF, the smallest cap_cmim
xpad2e p2e vss cap_cmim w=1.14u l=1.14u  $ as xpad1e

.ends si_clockgen
