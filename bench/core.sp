si_core transfer testbench
* ------------------------------------------------------------------------------
* core.sp    memory A takes 5 uA on p1e, B returns it in the next p1
* ------------------------------------------------------------------------------
.param iin_dc=5u vout=0.6
.option method=gear reltol=1e-4

VDD    vdd   0 {vdd}

* ------------------------------------------------------------------------------
* Bias: the cell's own bias block from a 10 uA reference
* ------------------------------------------------------------------------------
.include ip/si_bias.sp
VREF   vref  0    {vdd}
IREF   vref  iref 10u
RREF   vref  iref 10meg
XBIAS  vdd   0    iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias

* ------------------------------------------------------------------------------
* Clocks: 20 MHz, 0.2 ns edges, main phases overlapping by 0.4 ns
* ------------------------------------------------------------------------------
* Each early phase keeps 0.4 ns from the edges of the other main phase. p2
* starts high so that the operating point has B's input gate closed.
VP1    p1    0 pulse(0 {vdd} 0 0.2n 0.2n 25.2n 50n)
VP1B   p1b   0 pulse({vdd} 0 0 0.2n 0.2n 25.2n 50n)
VP1E   p1e   0 pulse(0 {vdd} 1n 0.2n 0.2n 23.2n 50n)
VP1EB  p1eb  0 pulse({vdd} 0 1n 0.2n 0.2n 23.2n 50n)
VP2    p2    0 pulse({vdd} 0 0.4n 0.2n 0.2n 24.4n 50n)
VP2B   p2b   0 pulse(0 {vdd} 0.4n 0.2n 0.2n 24.4n 50n)
VP2E   p2e   0 pulse(0 {vdd} 26n 0.2n 0.2n 23.2n 50n)
VP2EB  p2eb  0 pulse({vdd} 0 26n 0.2n 0.2n 23.2n 50n)

* ------------------------------------------------------------------------------
* Input and output
* ------------------------------------------------------------------------------
* The input current flows all the time. Outside p1 it goes into a source at
* the output level, as into a previous stage that holds it.
IIN    0     src  {iin_dc}
VIN    src   iin  0
SPARK  iin   park p2 0 ideal_switch
VPARK  park  0    {vout}

* B delivers into the output source during p1
SOUT   db    out  p1 0 ideal_switch
VOUT   out   0    {vout}
.model ideal_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

XDUT   vdd 0 iin db p1 p1b p1e p1eb p2 p2b p2e p2eb vbp vcp vrj vbn si_core

* both gate switches are open at the start, so the held gates get a level
.ic v(xdut.ga)=0.6 v(xdut.gb)=0.6

.tran 0.05n 250n
.save i(VIN) i(VPARK) i(VOUT)
.control
run

* A's input in the fourth p1, and what B returns of it in the fifth
let taken = i(VIN) - i(VPARK)
let iin_a = -1
let iout_b = -1
meas tran iin_a avg taken from=160n to=174n
meas tran iout_b avg i(VOUT) from=210n to=224n
if (iin_a le 0) or (iout_b le 0)
  echo "error: no input into A or no output from B"
else
  let input_ua = iin_a * 1e6
  let output_ua = iout_b * 1e6
  let error_pct = 100 * (iout_b / iin_a - 1)
  echo "core_input_ua = $&input_ua"
  echo "core_output_ua = $&output_ua"
  echo "core_transfer_error_pct = $&error_pct"
end

* zero input: what B returns is the pedestal of A and B together
alterparam iin_dc=0
reset
run
let iout_zero = 1
meas tran iout_zero avg i(VOUT) from=210n to=224n
let pedestal_na = abs(iout_zero) * 1e9
echo "core_pedestal_na = $&pedestal_na"
.endc
.end
