* ------------------------------------------------------------------------------
* si_clockgen_delay.sp    RC delay element of the clock generator
* ------------------------------------------------------------------------------
* An rppd resistor into a cap_cmim sets the delay, because their product
* moves less over process, supply and temperature than any gate delay. The
* element has no long-channel device, so no node is pushed past the rails
* by channel charge when the input switches.
.subckt si_clockgen_delay in out vdd vss length=11u side=4u wcharge=0.3u wsharpn=0.8u wsharpp=1.6u

* resistor drive
xcharge in     charge vdd vss si_clockgen_inverter wn={wcharge} wp={2*wcharge}  $ on-resistance well under the rppd

* RC
xres    charge slow   vss     rppd     w=0.5u   l={length}                      $ 260 ohm per square, 2 squares per um
xcap    slow   vss    cap_cmim w={side} l={side}                                $ 24 fF at 4 um, swamps the gate loads

* restore
xsharp  slow   out    vdd vss si_clockgen_inverter wn={wsharpn} wp={wsharpp}    $ wide, so it follows the slow ramp into its load
.ends si_clockgen_delay
