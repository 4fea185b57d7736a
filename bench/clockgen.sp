si_clockgen testbench: phase overlap, gaps, skew, edges and supply current
* ------------------------------------------------------------------------------
* clockgen.sp    clock generator timing at 20 MHz
* ------------------------------------------------------------------------------
.include ip/si_clockgen_inverter.sp
.include ip/si_clockgen_pass.sp
.include ip/si_clockgen_nand2.sp
.include ip/si_clockgen_aoi21.sp
.include ip/si_clockgen_delay.sp
.include ip/si_clockgen_driver.sp
.include ip/si_clockgen.sp

* supply and clock
* The supply ramps up in 5 ns and the run starts from zero (uic), because
* the operating point of the clock generator fails at some corners.
vsupply vdd 0 pwl(0 0 5n {vdd})
vclock source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock source clk 200

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb si_clockgen

* gate loads of memories A and B and the mirror input gate
* Gate charge over a full swing, as an equal capacitance. The load memory of
* the whole-cell benches has its own clock generator and is left out, and the
* wires are estimated inside si_clockgen.
cp1   p1   0 3.8f  $ A input gate 0.5 fF, mirror NMOS 1.5/0.3 um 3.3 fF
cp1b  p1b  0 6.8f  $ A input gate 1.4 fF, mirror PMOS 3/0.3 um 5.4 fF
cp2   p2   0 0.5f  $ B input gate
cp2b  p2b  0 1.4f  $ B input gate
cp1e  p1e  0 0.5f  $ A gate switch
cp1eb p1eb 0 1.9f  $ A gate switch
cp2e  p2e  0 0.5f  $ B gate switch
cp2eb p2eb 0 1.9f  $ B gate switch

.options method=gear reltol=1e-4

.control
save vdd p1 p1b p2 p2b p1e p1eb p2e p2eb vsupply#branch
tran 5p 160n 0 10p uic

* The third period starts with the clock edge at 105 ns.
let half = 0.5*vecmax(v(vdd))
let low  = 0.1*vecmax(v(vdd))
let high = 0.9*vecmax(v(vdd))

* crossings at half supply
meas tran p1_rise   when v(p1)=half   rise=1 td=103n
meas tran p1_fall   when v(p1)=half   fall=1 td=103n
meas tran p1b_rise  when v(p1b)=half  rise=1 td=103n
meas tran p1b_fall  when v(p1b)=half  fall=1 td=103n
meas tran p2_rise   when v(p2)=half   rise=1 td=103n
meas tran p2_fall   when v(p2)=half   fall=1 td=103n
meas tran p2b_rise  when v(p2b)=half  rise=1 td=103n
meas tran p2b_fall  when v(p2b)=half  fall=1 td=103n
meas tran p1e_rise  when v(p1e)=half  rise=1 td=103n
meas tran p1e_fall  when v(p1e)=half  fall=1 td=103n
meas tran p1eb_rise when v(p1eb)=half rise=1 td=103n
meas tran p1eb_fall when v(p1eb)=half fall=1 td=103n
meas tran p2e_rise  when v(p2e)=half  rise=1 td=103n
meas tran p2e_fall  when v(p2e)=half  fall=1 td=103n
meas tran p2eb_rise when v(p2eb)=half rise=1 td=103n
meas tran p2eb_fall when v(p2eb)=half fall=1 td=103n

* 10 to 90 percent edges
meas tran p1_tr   trig v(p1) val=low   rise=1 td=103n targ v(p1) val=high   rise=1 td=103n
meas tran p1_tf   trig v(p1) val=high  fall=1 td=103n targ v(p1) val=low    fall=1 td=103n
meas tran p1b_tr  trig v(p1b) val=low  rise=1 td=103n targ v(p1b) val=high  rise=1 td=103n
meas tran p1b_tf  trig v(p1b) val=high fall=1 td=103n targ v(p1b) val=low   fall=1 td=103n
meas tran p2_tr   trig v(p2) val=low   rise=1 td=103n targ v(p2) val=high   rise=1 td=103n
meas tran p2_tf   trig v(p2) val=high  fall=1 td=103n targ v(p2) val=low    fall=1 td=103n
meas tran p2b_tr  trig v(p2b) val=low  rise=1 td=103n targ v(p2b) val=high  rise=1 td=103n
meas tran p2b_tf  trig v(p2b) val=high fall=1 td=103n targ v(p2b) val=low   fall=1 td=103n
meas tran p1e_tr  trig v(p1e) val=low  rise=1 td=103n targ v(p1e) val=high  rise=1 td=103n
meas tran p1e_tf  trig v(p1e) val=high fall=1 td=103n targ v(p1e) val=low   fall=1 td=103n
meas tran p1eb_tr trig v(p1eb) val=low rise=1 td=103n targ v(p1eb) val=high rise=1 td=103n
meas tran p1eb_tf trig v(p1eb) val=high fall=1 td=103n targ v(p1eb) val=low fall=1 td=103n
meas tran p2e_tr  trig v(p2e) val=low  rise=1 td=103n targ v(p2e) val=high  rise=1 td=103n
meas tran p2e_tf  trig v(p2e) val=high fall=1 td=103n targ v(p2e) val=low   fall=1 td=103n
meas tran p2eb_tr trig v(p2eb) val=low rise=1 td=103n targ v(p2eb) val=high rise=1 td=103n
meas tran p2eb_tf trig v(p2eb) val=high fall=1 td=103n targ v(p2eb) val=low fall=1 td=103n

* one whole period
meas tran supply_mean avg vsupply#branch from=105n to=155n

* overlaps, p1 to p2 and p2 to p1
let overlap_12 = p1_fall - p2_rise
let overlap_21 = p2_fall - p1_rise

* early phase margins to the other main phase
let gap_1e_fall = p2_rise - p1e_fall
let gap_2e_rise = p2e_rise - p1_fall
let gap_2e_fall = p1_rise - p2e_fall
let gap_1e_rise = p1e_rise - p2_fall

* phase to complement
let skew_p1_rise  = abs(p1_rise - p1b_fall)
let skew_p1_fall  = abs(p1_fall - p1b_rise)
let skew_p2_rise  = abs(p2_rise - p2b_fall)
let skew_p2_fall  = abs(p2_fall - p2b_rise)
let skew_p1e_rise = abs(p1e_rise - p1eb_fall)
let skew_p1e_fall = abs(p1e_fall - p1eb_rise)
let skew_p2e_rise = abs(p2e_rise - p2eb_fall)
let skew_p2e_fall = abs(p2e_fall - p2eb_rise)

compose overlaps values $&overlap_12 $&overlap_21
compose gaps values $&gap_1e_fall $&gap_2e_rise $&gap_2e_fall $&gap_1e_rise
compose skews values $&skew_p1_rise $&skew_p1_fall $&skew_p2_rise $&skew_p2_fall $&skew_p1e_rise $&skew_p1e_fall $&skew_p2e_rise $&skew_p2e_fall
compose edges values $&p1_tr $&p1_tf $&p1b_tr $&p1b_tf $&p2_tr $&p2_tf $&p2b_tr $&p2b_tf $&p1e_tr $&p1e_tf $&p1eb_tr $&p1eb_tf $&p2e_tr $&p2e_tf $&p2eb_tr $&p2eb_tf

* figures
let overlap_ns     = vecmin(overlaps)*1e9
let overlap_max_ns = vecmax(overlaps)*1e9
let gap_ns         = vecmin(gaps)*1e9
let skew_ps        = vecmax(skews)*1e12
let edge_min_ns    = vecmin(edges)*1e9
let edge_max_ns    = vecmax(edges)*1e9
let early_high_ns  = (p1e_fall - p1e_rise)*1e9
let supply_ua      = -supply_mean*1e6
echo "overlap_ns = $&overlap_ns"
echo "overlap_max_ns = $&overlap_max_ns"
echo "gap_ns = $&gap_ns"
echo "skew_ps = $&skew_ps"
echo "edge_min_ns = $&edge_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "early_high_ns = $&early_high_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
