# ------------------------------------------------------------------------------
# window.py    memory operating window and gate switch map
# ------------------------------------------------------------------------------
import csv
import os
import sys

import numpy

from sicell import spice, units

GATE_LEVELS = numpy.round(numpy.arange(0.30, 0.9001, 0.01), 3)

BIAS = spice.BIAS

MEMORY = BIAS + """
VPH   ph  0 {vdd}
VPE   pe  0 {vdd}
VPHB  phb 0 0
VPEB  peb 0 0
IIN   0 in 0
XMEM  vdd 0 in d g g ph phb pe peb vbp vcp si_memory
.dc IIN -10.5u 10.5u 0.5u
.control
run
let gm = 1 / abs(deriv(v(d)))
let input_drop = v(in) - v(d)
wrdata memory.txt v(d) gm input_drop
.endc
"""

# A holding memory, its gate held at GATE with the switch open and its
# drain forced to DRAIN
HELD = BIAS + """
VOFF  off 0 0
VON   on  0 {vdd}
VG    g   0 GATE
VD    d   0 DRAIN
XMEM  vdd 0 d d open g off on off on vbp vcp si_memory
"""

# The gate at its 20 uA sampling level, and the drain moved by 0.21 V each
# way
HOLDING = HELD + """
.dc VD LOW HIGH 0.01
.control
run
wrdata holding.txt i(VD)
.endc
"""

# J and its cascode at 30 uA, against the saturation voltage that the
# device model reports, and the gate switch overdrive at 30 and 10 uA
MARGIN = MEMORY.replace("IIN   0 in 0", "IIN   0 in 10u").split(".dc")[0] + """
.control
op
let source_j = v(vdd) - v(xmem.j)
let source_c = v(xmem.j) - v(d)
let margin_j = source_j - abs(@n.xmem.xj.nsg13_lv_pmos[vdss])
let margin_c = source_c - abs(@n.xmem.xjc.nsg13_lv_pmos[vdss])
let margin_m = v(xmem.x) - @n.xmem.xm.nsg13_lv_nmos[vdss]
let margin_cascode = v(d) - v(xmem.x) - @n.xmem.xc.nsg13_lv_nmos[vdss]
let drive_n30 = @n.xmem.xsn.nsg13_lv_nmos[vgt]
let drive_p30 = @n.xmem.xsp.nsg13_lv_pmos[vgt]
echo "margin_j = $&margin_j"
echo "margin_c = $&margin_c"
echo "margin_m = $&margin_m"
echo "margin_cascode = $&margin_cascode"
echo "drive_n30 = $&drive_n30"
echo "drive_p30 = $&drive_p30"
alter IIN dc = -10u
op
let drive_n10 = @n.xmem.xsn.nsg13_lv_nmos[vgt]
let drive_p10 = @n.xmem.xsp.nsg13_lv_pmos[vgt]
echo "drive_n10 = $&drive_n10"
echo "drive_p10 = $&drive_p10"
.endc
"""

# The mirror input, which is B's drain while B drives the mirror, over
# 5 to 25 uA in the pair, and the margin of the mirror's input sources at
# 25 uA
MIRROR = BIAS + """
VP1   p1  0 {vdd}
VP1B  p1b 0 0
IIN   0 min 0
XMIR  vdd 0 min mout p1 p1b vbpm vcpm si_mirror
VOUT  mout 0 0.55
.dc IIN -10u 10u 1u
.control
run
wrdata mirror.txt v(min)
alter IIN dc = 10u
op
let margin_source = v(vdd) - v(xmir.tail_in1) - abs(@n.xmir.xsource_in1.nsg13_lv_pmos[vdss])
let margin_shield = v(xmir.tail_in1) - v(xmir.diode) - abs(@n.xmir.xshield_in1.nsg13_lv_pmos[vdss])
echo "margin_source = $&margin_source"
echo "margin_shield = $&margin_shield"
.endc
"""

# J of B and its cascode while B holds with its drain at the mirror's
# 25 uA input level
HELD_AT_MIRROR = HELD + """
.control
op
let margin_j = v(vdd) - v(xmem.j) - abs(@n.xmem.xj.nsg13_lv_pmos[vdss])
let margin_c = v(xmem.j) - v(d) - abs(@n.xmem.xjc.nsg13_lv_pmos[vdss])
echo "margin_j = $&margin_j"
echo "margin_c = $&margin_c"
.endc
"""

# Each switch half alone, its drain 1 mV from its source, with the
# gate fully on and the bulk at its rail.
SWITCH = """
VDD   vdd 0 {vdd}
VG    g   0 0.5
VT    t   g 1m
XSN   t vdd g 0   sg13_lv_nmos w={wn} l=0.13u
VU    u   g 1m
XSP   u 0   g vdd sg13_lv_pmos w={wp} l=0.13u
.dc VG 0.30 0.9001 0.01
.control
run
let conductance_n = abs(i(VT)) / 1m
let conductance_p = abs(i(VU)) / 1m
wrdata switch.txt conductance_n conductance_p
.endc
"""


def load(path, columns):
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * columns:
        raise spice.SimulationError(f"{path}: expected {columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    with open(env["SIGNOFF_NETLIST"]) as handle:
        parameters = spice.subcircuit_parameters(handle.read(), "si_memory")
    wn, wp = parameters["wn"], parameters["wp"]

    # memory in its sampling phase
    spice.run("memory", MEMORY)
    current, (gate, gm, drop) = load(os.path.join(folder, "memory.txt"), 3)
    memory_current = 20e-6 + current
    vg10, vg20, vg30 = (float(numpy.interp(i, memory_current, gate)) for i in (10e-6, 20e-6, 30e-6))
    gm10 = float(numpy.interp(10e-6, memory_current, gm))
    headroom30 = vdd - vg30
    margin = spice.run("margin", MARGIN, expect=("margin_j", "margin_c", "margin_m", "margin_cascode",
                                                 "drive_n30", "drive_p30", "drive_n10", "drive_p10"))
    input_drop = float(max(abs(numpy.interp(-10e-6, current, drop)), abs(numpy.interp(10e-6, current, drop))))

    # output conductance of a holding memory over the 2i/gm swing
    body = HOLDING.replace("GATE", f"{vg20:.5f}").replace("DRAIN", f"{vg20:.5f}")
    body = body.replace("LOW", f"{vg20 - 0.21:.5f}").replace("HIGH", f"{vg20 + 0.21:.5f}")
    spice.run("holding", body)
    drain, (held,) = load(os.path.join(folder, "holding.txt"), 1)
    gm20 = float(numpy.interp(20e-6, memory_current, gm))
    conductance = abs(float(held[-1] - held[0])) / (drain[-1] - drain[0])

    # switch halves against gate level
    spice.run("switch", SWITCH.replace("{wn}", wn).replace("{wp}", wp))
    level, (gn, gp) = load(os.path.join(folder, "switch.txt"), 2)
    if len(level) != len(GATE_LEVELS):
        raise spice.SimulationError("switch sweep has the wrong length")
    gt = gn + gp
    with open(os.path.join(folder, "switch_map.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vg_v", "r_nmos_kohm", "r_pmos_kohm", "r_gate_kohm"])
        for row in zip(level, gn, gp, gt):
            writer.writerow([f"{row[0]:.3f}"] + [f"{1e-3 / max(g, 1e-15):.4g}" for g in row[1:]])

    inside = (level >= vg10 - 1e-9) & (level <= vg30 + 1e-9)
    r_worst = 1e-3 / float(numpy.min(numpy.interp(numpy.linspace(vg10, vg30, 21), level, gt)))
    print(f"wn_um = {units.parse(wn) * 1e6:.3f}")
    print(f"wp_um = {units.parse(wp) * 1e6:.3f}")
    print(f"vg10_v = {vg10:.4f}")
    print(f"vg20_v = {vg20:.4f}")
    print(f"vg30_v = {vg30:.4f}")
    print(f"gm10_us = {gm10 * 1e6:.2f}")
    print(f"headroom30_v = {headroom30:.4f}")
    print(f"r_switch_kohm = {r_worst:.3f}")
    print(f"j_margin_v = {min(margin['margin_j'], margin['margin_c']):.4f}")
    print(f"go_ratio_pct = {100 * conductance / gm20:.4f}")
    print(f"input_drop_mv = {1e3 * input_drop:.2f}")
    print(f"map_points = {int(numpy.count_nonzero(inside))}")
    print(f"memory_cascode_margin_v = {min(margin['margin_m'], margin['margin_cascode']):.4f}")
    for name in ("drive_n10", "drive_n30", "drive_p10", "drive_p30"):
        print(f"switch_{name}_v = {margin[name]:.4f}")

    # mirror input level and B's J stack at the mirror's 25 uA level
    mirror = spice.run("mirror", MIRROR, expect=("margin_source", "margin_shield"))
    pair, (mirror_level,) = load(os.path.join(folder, "mirror.txt"), 1)
    level25 = float(numpy.interp(10e-6, pair, mirror_level))
    body = HELD_AT_MIRROR.replace("GATE", f"{vg10:.5f}").replace("DRAIN", f"{level25:.5f}")
    held = spice.run("held_at_mirror", body, expect=("margin_j", "margin_c"))
    print(f"mirror_level5_v = {float(numpy.interp(-10e-6, pair, mirror_level)):.4f}")
    print(f"mirror_level15_v = {float(numpy.interp(0.0, pair, mirror_level)):.4f}")
    print(f"mirror_level25_v = {level25:.4f}")
    print(f"mirror_j_margin_v = {min(held['margin_j'], held['margin_c'], mirror['margin_source'], mirror['margin_shield']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, KeyError, ValueError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
