si_delay sampled noise testbench
* ------------------------------------------------------------------------------
* noise.sp    sampled output noise estimate from .noise
* ------------------------------------------------------------------------------
.include ip/si_delay.sp

.param iprobe=0

* supplies and bias
VDD    vdd  0 {vdd}
VREF   vref 0 {vdd}
IREF   vref iref 10u
RREF   vref iref 10meg
XBIAS  vdd 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias

VON    on   0 {vdd}
VOFF   off  0 0
VMID   mid  0 {vdd/2}

* memory A in its sampling phase, driven by the previous stage
RSA    ina  mid  10meg
CSA    ina  0    50f
IPROBE 0    ina  dc {iprobe} ac 1
XA     vdd 0 ina da ga ga on off on off vbp vcp vrj vbn si_memory

* mirror in p1, input from B holding, output into a sampling memory
RSM    inm  mid  10meg
CSM    inm  0    60f
XMIR   vdd 0 inm mout on off vbpm vcpm vrjm vbnm si_mirror
VMOUT  mout lin  0
XLOAD  vdd 0 lin ld lg lg on off on off vbp vcp vrj vbn si_memory
HOUT   nout 0    VMOUT 1

* B sees the same source and bias as A in its own sampling phase, so A's
* gate noise is taken for each memory. Sampling folds the whole band of
* the gate noise below 10 MHz, so it is integrated to 1 GHz.
*
* The load samples the mirror through its own loop and folds the mirror's
* noise in the same way. The mirror part is the load's gate noise to 1 GHz
* less the load's own, which equals A's, since A sees the same high source
* impedance and bias. The mirror's output noise to 10 MHz is printed beside
* it for comparison.
.control
alterparam iprobe=-0.5u
reset
op
let vg_low = v(ga)
set vg_low = "$&vg_low"
alterparam iprobe=0.5u
reset
op
let vg_high = v(ga)
set vg_high = "$&vg_high"
alterparam iprobe=0
reset

noise v(ga) IPROBE dec 20 1k 1g
let vn_gate = onoise_total
set vn_gate = "$&vn_gate"
noise v(lg) IPROBE dec 20 1k 1g
let vn_load = onoise_total
set vn_load = "$&vn_load"
noise v(nout) IPROBE dec 20 1k 10meg
let in_mirror_10m = onoise_total

let gm = 1u / ($vg_high - $vg_low)
let in_memory = gm * $vn_gate
let vn_mirror_sq = $vn_load^2 - $vn_gate^2
if vn_mirror_sq < 0
  echo "error: load gate noise below the memory's own"
end
let in_mirror = gm * sqrt(abs(vn_mirror_sq))
let total = sqrt(2 * in_memory^2 + in_mirror^2) * 1e9
let total_10m = sqrt(2 * in_memory^2 + in_mirror_10m^2) * 1e9
let memory_na = in_memory * 1e9
let mirror_na = in_mirror * 1e9
let mirror_10m_na = in_mirror_10m * 1e9
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
echo "memory_na = $&memory_na"
echo "mirror_na = $&mirror_na"
echo "mirror_10m_na = $&mirror_10m_na"
echo "noise_mirror_10m_na = $&total_10m"
echo "noise_na = $&total"
.endc
.end
