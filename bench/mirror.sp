si_mirror with its bias, input current source and held output
* ------------------------------------------------------------------------------
* mirror.sp    DC, step and noise figures of si_mirror
* ------------------------------------------------------------------------------
.include ip/si_bias.sp
.include ip/si_booster.sp
.include ip/si_mirror.sp

* KLU breaks .noise, so the whole deck stays on the sparse solver.
.option sparse

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vbias     vdd_bias  0        {vdd}
iref      vdd_bias  iref_src 10u
rref      vdd_bias  iref_src 10meg
vref_pin  iref_src  iref     0
vp1       p1        0        {vdd}
vp1b      p1b       0        0

xbias     vdd_bias 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias
xmirror   vdd 0 in out p1 p1b vbpm vcpm vrjm vbnm si_mirror

* ------------------------------------------------------------------------------
* Input current with its source impedance, and the drain of memory B
* ------------------------------------------------------------------------------
* The input is counted at the pin, so the 10 Mohm source loss does not
* enter the ratio. cdrain stands for the drain of memory B (30 to 60 fF).
isignal   0         in_src   dc 0 ac 1 pwl(0 0 10n 0 10.1n -10u)
rsignal   in_src    0        10meg
vin_pin   in_src    in       0
cdrain    in        0        40f

* ------------------------------------------------------------------------------
* Output held at the level of the next memory drain
* ------------------------------------------------------------------------------
vout      out       0        0.55
hsense    sense     0        vout 1

.control
* ---- operating point at zero input
op
let vin_15    = v(in)
let supply_ua = -i(vsupply)*1e6
echo "vin_15 = $&vin_15"
echo "supply_ua = $&supply_ua"

* ---- saturation margins at 5, 15 and 25 uA in the pair
* Each margin is vds less vdss, less 50 mV for the PMOS sources and
* their cascodes. The loop ends at 25 uA, where the input level is read.
set sat_list = ( )
foreach level 5 15 25
  let input = ($level - 15)*1e-6
  alter isignal dc = $&input
  op
  let margin = vector(12)
  let margin[0]  = @n.xmirror.xpair_in.nsg13_lv_nmos[vds]      - @n.xmirror.xpair_in.nsg13_lv_nmos[vdss]
  let margin[1]  = @n.xmirror.xpair_out.nsg13_lv_nmos[vds]     - @n.xmirror.xpair_out.nsg13_lv_nmos[vdss]
  let margin[2]  = @n.xmirror.xcascode_in.nsg13_lv_nmos[vds]   - @n.xmirror.xcascode_in.nsg13_lv_nmos[vdss]
  let margin[3]  = @n.xmirror.xcascode_out.nsg13_lv_nmos[vds]  - @n.xmirror.xcascode_out.nsg13_lv_nmos[vdss]
  let margin[4]  = @n.xmirror.xamp_in.nsg13_lv_nmos[vds]       - @n.xmirror.xamp_in.nsg13_lv_nmos[vdss]
  let margin[5]  = @n.xmirror.xamp_out.nsg13_lv_nmos[vds]      - @n.xmirror.xamp_out.nsg13_lv_nmos[vdss]
  let margin[6]  = @n.xmirror.xload_in.nsg13_lv_pmos[vds]      - @n.xmirror.xload_in.nsg13_lv_pmos[vdss]
  let margin[7]  = @n.xmirror.xload_out.nsg13_lv_pmos[vds]     - @n.xmirror.xload_out.nsg13_lv_pmos[vdss]
  let margin[8]  = @n.xmirror.xsource_in1.nsg13_lv_pmos[vds]   - @n.xmirror.xsource_in1.nsg13_lv_pmos[vdss]   - 0.05
  let margin[9]  = @n.xmirror.xsource_out1.nsg13_lv_pmos[vds]  - @n.xmirror.xsource_out1.nsg13_lv_pmos[vdss]  - 0.05
  let margin[10] = @n.xmirror.xshield_in.nsg13_lv_pmos[vds]    - @n.xmirror.xshield_in.nsg13_lv_pmos[vdss]    - 0.05
  let margin[11] = @n.xmirror.xshield_out.nsg13_lv_pmos[vds]   - @n.xmirror.xshield_out.nsg13_lv_pmos[vdss]   - 0.05
  let worst = vecmin(margin)
  echo "sat_margin_$level = $&worst"
  set sat_list = ( $sat_list $&worst )
  let vin_level = v(in)
  set vin_top = "$&vin_level"
end
alter isignal dc = 0
let sat_all = 1
foreach value $sat_list
  if $value lt sat_all
    let sat_all = $value
  end
end
echo "sat_margin_v = $&sat_all"
echo "vin_25_v = $vin_top"

* ---- offset and ratio over 5 to 25 uA in the pair
dc isignal -10.5u 10.5u 0.25u
let i_pin = i(vin_pin)
let i_out = -i(vout)
let i_zero = -1e30
meas dc i_zero find i_out when i_pin=0
if i_zero lt -1e29
  echo "error: zero-input crossing not found"
else
  let offset_na = i_zero*1e9
  echo "offset_na = $&offset_na"
  let inside = (abs(i_pin) ge 0.999e-6) and (abs(i_pin) le 10.001e-6)
  let ratio = inside*(i_out-i_zero-i_pin)/(abs(i_pin)+1e-12)
  let ratio_err_pct = 100*vecmax(abs(ratio))
  echo "ratio_err_pct = $&ratio_err_pct"
end

* ---- output conductance at 0.55 V
dc vout 0.45 0.65 0.005
let i_hold = -i(vout)
let g_hold = deriv(i_hold)
let g_out = -1e30
meas dc g_out find g_hold at=0.55
if g_out lt -1e29
  echo "error: output conductance not found"
else
  let gout_us = abs(g_out)*1e6
  echo "gout_us = $&gout_us"
end

* ---- step from 15 to 5 uA in the pair
tran 0.02n 60n
let i_step = -i(vout)
let i_before = -1e30
let i_after = -1e30
let t_63 = -1e30
let i_22 = -1e30
meas tran i_before find i_step at=9.9n
meas tran i_after  find i_step at=60n
let i_63 = i_before+0.632*(i_after-i_before)
meas tran t_63 when i_step=i_63 fall=1 from=10n
meas tran i_22 find i_step at=32n
if (i_before lt -1e29) or (i_after lt -1e29) or (t_63 lt -1e29) or (i_22 lt -1e29)
  echo "error: step response not found"
else
  let tau_ns = (t_63-10.05e-9)*1e9
  let resettle_pct = 100*(i_22-i_after)/(i_before-i_after)
  echo "tau_ns = $&tau_ns"
  echo "resettle_pct = $&resettle_pct"
end

* ---- output current noise, 1 kHz to 10 MHz
noise v(sense) isignal dec 20 1k 10meg
* the integrated plot is current after the noise run
let noise_na = onoise_total*1e9
echo "noise_na = $&noise_na"
.endc
.end
