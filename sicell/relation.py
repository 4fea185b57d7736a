# ------------------------------------------------------------------------------
# relation.py    compensated gate switch width relation
# ------------------------------------------------------------------------------
import csv
import os
import sys

import numpy

from sicell import samples, spice

NMOS_WIDTHS = (0.15, 0.2, 0.3, 0.4, 0.5, 0.6)
PMOS_LIMITS = (0.15, 4.0)
TOLERANCE = 0.5e-9
ITERATIONS = 10

SUPPLY = """
VDD   vdd 0 SUPPLY
VREF  vref 0 SUPPLY
IREF  vref iref 10u
RREF  vref iref 10meg
XBIAS vdd 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias
"""

# Sampling level at zero input. The bootstrapped gate switch has no DC
# state, so both phases rise once after the bootstraps have charged.
LEVEL = SUPPLY + """
VPH   ph  0 pwl(0 0 19n 0 19.2n {vdd})
VPHB  phb 0 pwl(0 {vdd} 19n {vdd} 19.2n 0)
VPE   pe  0 pwl(0 0 19n 0 19.2n {vdd})
VPEB  peb 0 pwl(0 {vdd} 19n {vdd} 19.2n 0)
RSRC  in  mid 10meg
VMID  mid 0 {vdd/2}
XMEM  vdd 0 in d g g ph phb pe peb vbp vcp vrj vbn si_memory
.option method=gear reltol=1e-4
.tran 0.05n STOP 0 0.05n START
.save v(d)
.control
run
meas tran level find v(d) at=STOP
.endc
"""

# One memory with zero input: it samples on p1e, then holds during p2
# against a source at its own sampling level, which stands for the next
# stage's input.
PEDESTAL = SUPPLY + """
VCLK  clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK  clks clk 200
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb si_clockgen
RSRC  in  mid 10meg
CSRC  in  0   50f
VMID  mid 0 {vdd/2}
XMEM  vdd 0 in d g g p1 p1b p1e p1eb vbp vcp vrj vbn si_memory wn=WNu wp=WPu
SHOLD d   h   p2 0 hold_switch
VHOLD h   0   LEVEL
.model hold_switch sw vt={vdd/2} vh=0.05 ron=1k roff=1e12
.option method=gear reltol=1e-4
.tran 0.05n STOP 0 0.05n START
.save i(VHOLD) v(p2e)
.control
run
wrdata NAME.txt i(VHOLD) v(p2e)
.endc
"""


def started(name, template, expect=(), stop="150n", ramped="400n"):
    """Run a deck from its operating point, or from zero on a 5 ns supply ramp where that fails."""
    body = template.replace("SUPPLY", "{vdd}").replace("STOP", stop).replace("START", "")
    try:
        return spice.run(name, body, expect=expect)
    except spice.SimulationError:
        body = template.replace("SUPPLY", "pwl(0 0 5n {vdd})").replace("STOP", ramped).replace("START", "uic")
        return spice.run(name + "_ramp", body, expect=expect)


def pedestal(wn, wp, level, vdd, folder):
    name = f"pedestal_{wn:.3f}_{wp:.4f}".replace(".", "p")
    body = PEDESTAL.replace("WN", f"{wn:.4f}").replace("WP", f"{wp:.4f}")
    body = body.replace("LEVEL", f"{level:.6f}").replace("NAME", name)
    started(name, body)
    time, columns = samples.read_columns(os.path.join(folder, name + ".txt"), ("current", "p2e"))
    taken = samples.take(time, columns["current"], columns["p2e"], vdd)
    if len(taken) < 2:
        raise spice.SimulationError(f"{name}: fewer than two hold samples")
    return float(taken[-1])


def zero_crossing(function, low, high, tolerance=TOLERANCE, iterations=ITERATIONS):
    """Illinois regula falsi on a decreasing function; None if no sign change."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        return None, (low, f_low), (high, f_high)
    side = 0
    for _ in range(iterations):
        middle = high - f_high * (high - low) / (f_high - f_low)
        f_middle = function(middle)
        if abs(f_middle) < tolerance:
            return middle, (low, f_low), (high, f_high)
        if f_middle * f_high < 0:
            low, f_low = high, f_high
            if side == -1:
                f_high /= 2
            side = -1
        else:
            if side == +1:
                f_low /= 2
            side = +1
        high, f_high = middle, f_middle
    raise spice.SimulationError(f"no convergence between {low:.4f} and {high:.4f}")


def fit_line(nmos, pmos):
    nmos = numpy.asarray(nmos, dtype=float)
    pmos = numpy.asarray(pmos, dtype=float)
    if len(nmos) != len(pmos) or len(nmos) < 3:
        raise ValueError("a line needs three points or more")
    if not (numpy.all(numpy.isfinite(nmos)) and numpy.all(numpy.isfinite(pmos))):
        raise ValueError("widths must be finite")
    slope, intercept = numpy.polyfit(nmos, pmos, 1)
    residual = float(numpy.max(numpy.abs(pmos - (slope * nmos + intercept))))
    return float(slope), float(intercept), residual


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    level = started("level", LEVEL, expect=("level",))["level"]

    rows = []
    for wn in NMOS_WIDTHS:
        wp, _, _ = zero_crossing(lambda width: pedestal(wn, width, level, vdd, folder), *PMOS_LIMITS)
        rows.append((wn, wp))
        print(f"wn {wn:.3f} um: wp {wp:.4f} um" if wp else f"wn {wn:.3f} um: no zero in range")

    with open(os.path.join(folder, "relation.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wn_um", "wp_um"])
        for wn, wp in rows:
            writer.writerow([env["SIGNOFF_CORNER"], f"{wn:.3f}", "" if wp is None else f"{wp:.4f}"])

    solved = [(wn, wp) for wn, wp in rows if wp is not None]
    if len(solved) < len(rows):
        raise spice.SimulationError(f"{len(rows) - len(solved)} NMOS widths have no zero in range")
    slope, intercept, residual = fit_line(*zip(*solved))
    print(f"sampling_level_v = {level:.4f}")
    print(f"relation_slope = {slope:.4f}")
    print(f"relation_intercept_um = {intercept:.4f}")
    print(f"relation_residual_um = {residual:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, samples.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"relation: {error}", file=sys.stderr)
        sys.exit(1)
