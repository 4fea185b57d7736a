si_delay step testbench
* ------------------------------------------------------------------------------
* step.sp    +10 uA and -10 uA steps on the 20 uA bias
* ------------------------------------------------------------------------------
.include ip/si_delay.sp
.include bench/fixture.sp

.param iscale=1u twin_rise=2n twin_high=23.5n vnext=0.55
.option method=gear reltol=1e-4

* levels in uA, changed in the middle of p2
VLEVEL level 0 pwl(
+ 0n 0 187n 0 188n 10 337n 10 338n 0 487n 0 488n -10 637n -10 638n 0 )

.tran 0.05n 780n 0 0.05n
.save i(VMIN) i(VMOUT) v(xdut.p1e) v(iin) v(xdut.xcore.da) v(xdut.db)
.control
run
wrdata wave.txt i(VMIN) i(VMOUT) v(xdut.p1e)

* input pin at the end of p2, and the current through A's input gate in p2
meas tran iin_end_p2_v find v(iin) at=249n
let gate_current = abs(i(VMIN)) * 1e9
meas tran input_gate_p2_na max gate_current from=228n to=248n

* drain excursions over the run
meas tran da_min_v min v(xdut.xcore.da) from=100n to=780n
meas tran da_max_v max v(xdut.xcore.da) from=100n to=780n
meas tran db_min_v min v(xdut.db) from=100n to=780n
meas tran db_max_v max v(xdut.db) from=100n to=780n
.endc
.end
