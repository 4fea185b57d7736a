si_delay pattern testbench
* ------------------------------------------------------------------------------
* pattern.sp    sixteen levels written and read one clock later
* ------------------------------------------------------------------------------
.include ip/si_delay.sp
.include bench/fixture.sp

.param iscale=1u twin_rise=2n twin_high=23.5n vnext=0.55
.option method=gear reltol=1e-4

* levels in uA, changed in the middle of p2
VLEVEL level 0 pwl(
+ 0n 0 137n 0 138n 10 187n 10 188n -10 237n -10 238n 3.3 287n 3.3
+ 288n -6.7 337n -6.7 338n 7.5 387n 7.5 388n -2.5 437n -2.5 438n 0.8 487n 0.8
+ 488n -9.1 537n -9.1 538n 5.9 587n 5.9 588n -4.2 637n -4.2 638n 9.4 687n 9.4
+ 688n -0.6 737n -0.6 738n 1.7 787n 1.7 788n -8.3 837n -8.3 838n 4.6 887n 4.6
+ 888n 0 )

.tran 0.05n 950n 0 0.05n
.save i(VMIN) i(VMOUT) v(xdut.p1e)
.control
run
wrdata wave.txt i(VMIN) i(VMOUT) v(xdut.p1e)
.endc
.end
