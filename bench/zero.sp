si_delay zero input testbench
* ------------------------------------------------------------------------------
* zero.sp    pedestal, offset and power at zero input
* ------------------------------------------------------------------------------
.include ip/si_delay.sp
.include bench/fixture.sp

.param iscale=1u twin_rise=2n vnext=0.55
.option method=gear reltol=1e-4

VLEVEL level 0 0

.tran 0.05n 580n 0 0.05n uic
.save i(VMIN) i(VMOUT) v(xdut.p1e) i(VDD) v(vdd) v(xdut.xcore.da) v(xdut.db)
.control
run
wrdata wave.txt i(VMIN) i(VMOUT) v(xdut.p1e)

* power over six whole periods after start-up, cell supply only
let supply_uw = -v(vdd) * i(VDD) * 1e6
meas tran power_uw avg supply_uw from=250n to=550n

meas tran da_min_v min v(xdut.xcore.da) from=250n to=580n
meas tran da_max_v max v(xdut.xcore.da) from=250n to=580n
meas tran db_min_v min v(xdut.db) from=250n to=580n
meas tran db_max_v max v(xdut.db) from=250n to=580n
.endc
.end
