si_delay pattern testbench
* ------------------------------------------------------------------------------
* pattern.sp    sixteen levels written and read one clock later
* ------------------------------------------------------------------------------
.include ip/si_delay.sp
.include bench/fixture.sp

.param iscale=1u twin_rise=2n vnext=0.55
.option method=gear reltol=1e-4

* levels in uA, changed in the middle of p2
VLEVEL level 0 pwl(
+ 0n 0 287n 0 288n 10 337n 10 338n -10 387n -10 388n 3.3 437n 3.3
+ 438n -6.7 487n -6.7 488n 7.5 537n 7.5 538n -2.5 587n -2.5 588n 0.8 637n 0.8
+ 638n -9.1 687n -9.1 688n 5.9 737n 5.9 738n -4.2 787n -4.2 788n 9.4 837n 9.4
+ 838n -0.6 887n -0.6 888n 1.7 937n 1.7 938n -8.3 987n -8.3 988n 4.6 1037n 4.6
+ 1038n 0 )

.tran 0.05n 1100n 0 0.05n uic
.save i(VMIN) i(VMOUT) v(xdut.p1e)
.control
run
wrdata wave.txt i(VMIN) i(VMOUT) v(xdut.p1e)
.endc
.end
