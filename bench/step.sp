si_delay step testbench
* ------------------------------------------------------------------------------
* step.sp    +10 uA and -10 uA steps on the 20 uA bias
* ------------------------------------------------------------------------------
.include ip/si_delay.sp
.include bench/fixture.sp

.param iscale=1u twin_rise=2n vnext=0.55
.option method=gear reltol=1e-4

* levels in uA, changed in the middle of p2
VLEVEL level 0 pwl(
+ 0n 0 337n 0 338n 10 487n 10 488n 0 637n 0 638n -10 787n -10 788n 0 )

.tran 0.05n 930n 0 0.05n uic
.save i(VMIN) i(VMOUT) v(xdut.p1e) v(xdut.p1) v(iin) v(xdut.xcore.da) v(xdut.db) v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.p2e)
.control
run
wrdata wave.txt i(VMIN) i(VMOUT) v(xdut.p1e)
wrdata gates.txt v(xdut.xcore.ga) v(xdut.xcore.gb) v(xdut.p1e) v(xdut.p2e)

* input pin at the end of p2, and the current through A's input gate in p2,
* from 2 ns after p1 has fallen, so that the tail of its edge is not counted
meas tran iin_end_p2_v find v(iin) at=399n
let half = 0.5 * vecmax(v(xdut.p1))
meas tran p1_fall_s when v(xdut.p1)=half fall=1 td=370n
let gate_from = p1_fall_s + 2e-9
let gate_current = abs(i(VMIN)) * 1e9
meas tran input_gate_p2_na max gate_current from=$&gate_from to=398n

* drain excursions over the run
meas tran da_min_v min v(xdut.xcore.da) from=250n to=930n
meas tran da_max_v max v(xdut.xcore.da) from=250n to=930n
meas tran db_min_v min v(xdut.db) from=250n to=930n
meas tran db_max_v max v(xdut.db) from=250n to=930n
.endc
.end
