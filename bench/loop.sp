si_delay sampling loop testbench
* ------------------------------------------------------------------------------
* loop.sp    loop gain of each memory's sampling loop
* ------------------------------------------------------------------------------
.include ip/si_delay.sp

.param vac=1 iac=0

* supplies and bias
VDD    vdd  0 {vdd}
VREF   vref 0 {vdd}
IREF   vref iref 10u
RREF   vref iref 10meg
XBIAS  vdd 0 iref vbp vcp vbpm vcpm si_bias

* memories held in their sampling phase
VON    on   0 {vdd}
VOFF   off  0 0
VMID   mid  0 {vdd/2}

* memory A, input from the previous stage (10 Mohm, 50 fF)
RSA    ina  mid  10meg
CSA    ina  0    50f
XA     vdd 0 ina da sa ga on off on off vbp vcp si_memory
VPA    ga   sa   dc 0 ac {vac}
IPA    0    ga   dc 0 ac {iac}

* memory B, input from A's drain while A holds (high impedance, 60 fF)
RSB    inb  mid  10meg
CSB    inb  0    60f
XB     vdd 0 inb db sb gb on off on off vbp vcp si_memory
VPB    gb   sb   dc 0 ac {vac}
IPB    0    gb   dc 0 ac {iac}

* Middlebrook double injection: voltage run, then current run
.control
ac dec 40 10k 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 10g

let ta_v = -ac1.v(sa) / ac1.v(ga)
let tb_v = -ac1.v(sb) / ac1.v(gb)
let ia = -ac2.i(vpa)
let ib = -ac2.i(vpb)
let ta_i = -ia / (ia + 1)
let tb_i = -ib / (ib + 1)
let ta = (ta_v * ta_i - 1) / (ta_v + ta_i + 2)
let tb = (tb_v * tb_i - 1) / (tb_v + tb_i + 2)
let ga_db = db(ta)
let gb_db = db(tb)
let pa_deg = cph(ta) * 180 / pi
let pb_deg = cph(tb) * 180 / pi

meas ac dc_gain_a_db find ga_db at=10k
meas ac dc_gain_b_db find gb_db at=10k
meas ac crossing_a_hz when ga_db=0 fall=1
meas ac crossing_b_hz when gb_db=0 fall=1
meas ac phase_a_deg find pa_deg at=crossing_a_hz
meas ac phase_b_deg find pb_deg at=crossing_b_hz
let margin_a = 180 + phase_a_deg
let margin_b = 180 + phase_b_deg
echo "phase_margin_deg = $&margin_a"
echo "phase_margin_deg = $&margin_b"
echo "phase_margin_a_deg = $&margin_a"
echo "phase_margin_b_deg = $&margin_b"
.endc
.end
