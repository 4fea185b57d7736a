* ---------------------------------------------------------------------------
* si_clockgen.sp  overlapping and early clock phase generator
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

.subckt si_clockgen_inverter in out vdd vss wn=0.15u wp=0.3u lengthn=0.13u lengthp=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={lengthn} ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp out in vdd vdd sg13_lv_pmos w={wp} l={lengthp} ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends si_clockgen_inverter

* always-on transmission gate, stands in for an inverter delay
.subckt si_clockgen_pass in out vdd vss wn=0.15u wp=0.15u
xn out vdd in vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xp out vss in vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends si_clockgen_pass

.subckt si_clockgen_nand2 a b out vdd vss wn=0.2u wp=0.3u
xna out a stack vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb stack b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends si_clockgen_nand2

* out = not (a1 and a2 or b)
.subckt si_clockgen_aoi21 a1 a2 b out vdd vss wn=0.2u wp=0.4u
xna1 out a1 stack vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xna2 stack a2 vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
xpa1 pull a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpa2 pull a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xpb out b pull vdd sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends si_clockgen_aoi21

* ---------------------------------------------------------------------------
* Delay element
* ---------------------------------------------------------------------------

* The long-channel inverter sets the delay. Its mobility-limited current
* falls with temperature, which offsets the faster process at ff_hot and the
* slower one at ss_cold, so the overlap stays near 0.4 to 0.5 ns over the
* corners. Slow and hot, or fast and cold, do not get this offset.
.subckt si_clockgen_delay in out vdd vss lengthn=2u lengthp=0.6u
xlong in slow vdd vss si_clockgen_inverter wn=0.15u wp=0.15u lengthn={lengthn} lengthp={lengthp}  $ narrow and long: the delay
xsharp slow out vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ restores the slow edge
.ends si_clockgen_delay

* ---------------------------------------------------------------------------
* Phase driver
* ---------------------------------------------------------------------------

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

* ---------------------------------------------------------------------------
* Clock generator
* ---------------------------------------------------------------------------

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
xdelay1 gate1 p1bd vdd vss si_clockgen_delay lengthn=2u lengthp=0.6u  $ 2 um NMOS sets the 0.4 ns overlap
xdelay2 gate2 p2bd vdd vss si_clockgen_delay lengthn=2u lengthp=0.6u  $ as xdelay1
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
