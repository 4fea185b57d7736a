si_bias with a replica J load
* ------------------------------------------------------------------------------
* bias.sp    si_bias driving one replica of the memory J source
* ------------------------------------------------------------------------------
.include ip/si_bias.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vload     vdd_load  0        {vdd}
iref      vdd       iref_src 10u
rref      vdd       iref_src 10meg
vref_pin  iref_src  iref     0

xbias     vdd 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias

* ------------------------------------------------------------------------------
* Replica J, drain held at the memory drain level
* ------------------------------------------------------------------------------
xj        j_tail    vbp      vdd_load vdd_load sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xj_cas    j_drain   vcp      j_tail   vdd_load sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
vdrain    j_drain   0        0.6

.control
* ---- operating point
op
let vbp_v     = v(vbp)
let vcp_v     = v(vcp)
let j_ua      = i(vdrain)*1e6
let j_vsd     = v(vdd_load)-v(j_tail)
let supply_ua = -i(vsupply)*1e6
echo "vbp = $&vbp_v"
echo "vcp = $&vcp_v"
echo "j_ua = $&j_ua"
echo "j_vsd = $&j_vsd"
echo "supply_ua = $&supply_ua"

* ---- J current over the drain range of the memory
dc vdrain 0.4 0.8 0.01
let j_sweep = i(vdrain)
let j_low = -1e30
let j_high = -1e30
meas dc j_low  find j_sweep at=0.45
meas dc j_high find j_sweep at=0.70
if (j_low lt -1e29) or (j_high lt -1e29)
  echo "error: J sweep not found"
else
  let j_flat_pct = 100*(j_low-j_high)/j_low
  echo "j_flat_pct = $&j_flat_pct"
end
.endc
.end
