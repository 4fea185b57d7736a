* ------------------------------------------------------------------------------
* si_clockgen_delay.sp    long-channel delay element
* ------------------------------------------------------------------------------
* The long-channel inverter sets the delay. Its mobility-limited current
* falls with temperature, which offsets the faster process at ff_hot and the
* slower one at ss_cold, so the overlap stays near 0.45 to 0.56 ns over the
* corners. Slow and hot, or fast and cold, do not get this offset.
.subckt si_clockgen_delay in out vdd vss lengthn=2u lengthp=0.6u
xlong in slow vdd vss si_clockgen_inverter wn=0.15u wp=0.15u lengthn={lengthn} lengthp={lengthp}  $ narrow and long: the delay
xsharp slow out vdd vss si_clockgen_inverter wn=0.15u wp=0.3u  $ restores the slow edge
.ends si_clockgen_delay
