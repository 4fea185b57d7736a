si_delay distortion testbench
* ------------------------------------------------------------------------------
* thd.sp    8 uA sine at 1.09375 MHz, 7 cycles in 128 samples
* ------------------------------------------------------------------------------
.include ip/si_delay.sp
.include bench/fixture.sp

.param iscale=1u twin_rise=2n vnext=0.55
.option method=gear reltol=1e-4

* one level a period, changed in the middle of p2
BLEVEL level 0 v = 8 * sin(2 * pi * 7 / 128 * floor((time + 12.5n) / 50n))

.tran 0.05n 6930n 0 0.05n uic
.save i(VMIN) i(VMOUT) v(xdut.p1e)
.control
run
wrdata wave.txt i(VMIN) i(VMOUT) v(xdut.p1e)
.endc
.end
