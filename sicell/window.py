# ------------------------------------------------------------------------------
# window.py    memory operating window and gate switch map
# ------------------------------------------------------------------------------
import csv
import os
import sys

import numpy

from sicell import netlist, spice

# memory devices by role, the rest are found by where they sit
STACK = ("xj", "xjc")
CORE = ("xm", "xc")
CASCODE_BOOSTER = ("xa", "xl")
PHASE_DELAY = ("xpl1", "xnl1", "xpl2", "xnl2")
STACK_MARGIN = 0.05

# sampling plateaus, input current in uA, and the end of each in ns
PLATEAUS = (-10.5, -10.0, -9.5, -0.5, 0.0, 0.5, 9.5, 10.0, 10.5)
PLATEAU_NS = 60
START_NS = 20
SETTLE_NS = 200

# drain levels of the switch map
MAP_LEVELS = numpy.round(numpy.arange(0.30, 0.9001, 0.025), 3)
MAP_NS = 20
TEST_CURRENT = 1e-6

BIAS = spice.BIAS

# Sampling memory: both phases rise once after the bootstraps have
# charged, and the input steps through its plateaus.
SAMPLING = BIAS + """
VPH   ph  0 pwl(0 0 START 0 START1 {vdd})
VPHB  phb 0 pwl(0 {vdd} START {vdd} START1 0)
VPE   pe  0 pwl(0 0 START 0 START1 {vdd})
VPEB  peb 0 pwl(0 {vdd} START {vdd} START1 0)
IIN   0 in pwl(LEVELS)
RIN   in  0 1g
XMEM  vdd 0 in d g g ph phb pe peb vbp vcp vrj vbn si_memory
.option method=gear reltol=1e-4
.tran 0.05n END 0 0.1n
.save v(in) v(d) v(g) OUTS PARAMETERS
.control
run
MEASURES
.endc
"""

# A holding memory, gate and drain forced, early phase low
HELD = BIAS + """
VOFF  off 0 0
VON   on  0 {vdd}
VG    g   0 GATE
VD    d   0 DRAIN
XMEM  vdd 0 d d open g off on off on vbp vcp vrj vbn si_memory
"""

HOLDING = HELD + """
.dc VD LOW HIGH 0.005
.control
run
wrdata holding.txt i(VD)
.endc
"""

HOLDING_MARGINS = HELD + """
.control
op
MEASURES
.endc
"""

# Mirror input over 5 to 25 uA in its pair, output on a 0.55 V load
MIRROR = BIAS + """
VP1   p1  0 {vdd}
VP1B  p1b 0 0
IIN   0 min 0
XMIR  vdd 0 min mout p1 p1b vbpm vcpm vrjm vbnm si_mirror
VOUT  mout 0 0.55
.dc IIN -10u 10u 1u
.control
run
wrdata mirror.txt v(min)
.endc
"""


# ------------------------------------------------------------------------------
# Devices of the memory
# ------------------------------------------------------------------------------
def memory_devices(cells):
    """Devices of instance xmem of si_memory whose margin is judged, as {role: [Device]}.

    The switches are told by the ports of si_memory that they join, so the
    memory is flattened on its own port names.
    """
    ports = cells["si_memory"][0]
    devices = netlist.flatten(cells, "si_memory", "xmem", ports)
    drain, switch_end, source_in = "d", "s", "in"
    roles = {"stack": [], "core": [], "booster": []}
    for device in devices:
        local = device.name.split(".")[1]
        ends = {device.drain, device.source}
        if "si_bootstrap" in device.cells:
            continue
        if ends == {drain, switch_end} or source_in in ends or local in PHASE_DELAY:
            continue
        if "si_booster" in device.cells or local in CASCODE_BOOSTER:
            roles["booster"].append(device)
        elif local in STACK:
            roles["stack"].append(device)
        elif local in CORE:
            roles["core"].append(device)
        else:
            raise netlist.NetlistError(f"{device.name} has no role in the window")
    for role, members in roles.items():
        if not members:
            raise netlist.NetlistError(f"si_memory has no {role} devices")
    return roles


def booster_outputs(cells):
    """Nodes of si_memory that a booster drives, as vector names."""
    ports, body = cells["si_memory"]
    outputs = []
    for words in body:
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1] == "si_booster":
            outputs.append(f"xmem.{positional[4]}".lower())
    if not outputs:
        raise netlist.NetlistError("si_memory has no si_booster")
    return outputs


def margin_lines(devices, tag, at=None):
    """Control lines that print vds less vdss of each device."""
    lines = []
    for index, device in enumerate(devices):
        vds, vdss = device.vector("vds"), device.vector("vdss")
        if at is None:
            lines.append(f"let margin = abs({vds}) - abs({vdss})")
        else:
            lines.append(f"meas tran vds_{tag}_{index} find {vds} at={at}")
            lines.append(f"meas tran vdss_{tag}_{index} find {vdss} at={at}")
            lines.append(f"let margin = abs(vds_{tag}_{index}) - abs(vdss_{tag}_{index})")
        lines.append(f'echo "margin_{tag}_{index} = $&margin"')
    return lines


def read_margins(figures, devices, tag):
    values = []
    for index, device in enumerate(devices):
        key = f"margin_{tag}_{index}"
        if key not in figures:
            raise spice.SimulationError(f"no margin for {device.name} ({tag})")
        values.append((figures[key], device.name))
    return values


# ------------------------------------------------------------------------------
# Sampling memory
# ------------------------------------------------------------------------------
def plateau_ends():
    return [SETTLE_NS + PLATEAU_NS * (k + 1) - 1 for k in range(len(PLATEAUS))]


def sampling_deck(roles, outputs):
    points = [f"0 {PLATEAUS[0]}u"]
    for k, level in enumerate(PLATEAUS):
        start = SETTLE_NS + PLATEAU_NS * k
        points.append(f"{start}n {level}u {start + PLATEAU_NS - 1}n {level}u")
    devices = [device for members in roles.values() for device in members]
    ends = plateau_ends()
    measures = []
    for k, end in enumerate(ends):
        for node in ("in", "d", "g"):
            measures.append(f"meas tran {node}_{k} find v({node}) at={end}n")
        for index, out in enumerate(outputs):
            measures.append(f"meas tran out{index}_{k} find v({out}) at={end}n")
    for k in (PLATEAUS.index(-10.0), PLATEAUS.index(10.0)):
        measures += margin_lines(devices, f"p{k}", at=f"{ends[k]}n")
    body = SAMPLING.replace("LEVELS", " ".join(points))
    body = body.replace("START1", f"{START_NS - 1 + 0.2}n").replace("START", f"{START_NS - 1}n")
    body = body.replace("END", f"{ends[-1] + 1}n")
    body = body.replace("OUTS", " ".join(f"v({out})" for out in outputs))
    body = body.replace("PARAMETERS", " ".join(device.vector(p) for device in devices for p in ("vds", "vdss")))
    return body.replace("MEASURES", "\n".join(measures)), devices


def switch_map_deck():
    points = ["0 0.5"]
    for k, level in enumerate(MAP_LEVELS):
        start = START_NS + MAP_NS * k
        points.append(f"{start}n {level} {start + MAP_NS - 1}n {level}")
    ends = [START_NS + MAP_NS * (k + 1) - 1 for k in range(len(MAP_LEVELS))]
    measures = ["let drop = v(g) - v(d)"]
    measures += [f"meas tran drop_{k} find drop at={end}n" for k, end in enumerate(ends)]
    body = BIAS + f"""
VPH   ph  0 0
VPHB  phb 0 {{vdd}}
VPE   pe  0 pwl(0 0 {START_NS - 1}n 0 {START_NS - 0.8}n {{vdd}})
VPEB  peb 0 pwl(0 {{vdd}} {START_NS - 1}n {{vdd}} {START_NS - 0.8}n 0)
VD    d   0 pwl({" ".join(points)})
XMEM  vdd 0 in d g g ph phb pe peb vbp vcp vrj vbn si_memory
RIN   in  0 1meg
ITEST 0 g {TEST_CURRENT:g}
.option method=gear reltol=1e-4
.tran 0.05n {ends[-1] + 1}n 0 0.1n
.save v(d) v(g)
.control
run
{chr(10).join(measures)}
.endc
"""
    return body


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def gate_levels(currents, gates):
    """Gate level and gm at 10, 20 and 30 uA from the plateaus, as {uA: (V, S)}."""
    memory = 20.0 + numpy.asarray(currents)
    order = numpy.argsort(memory)
    memory, gates = memory[order], numpy.asarray(gates)[order]
    if numpy.any(numpy.diff(gates) <= 0):
        raise spice.SimulationError("gate level does not rise with the memory current")
    levels = {}
    for current in (10.0, 20.0, 30.0):
        for step in (current - 0.5, current + 0.5):
            if not numpy.any(numpy.isclose(memory, step)):
                raise spice.SimulationError(f"no plateau at {step} uA")
        low, high = numpy.interp(current - 0.5, memory, gates), numpy.interp(current + 0.5, memory, gates)
        levels[current] = (float(numpy.interp(current, memory, gates)), 1e-6 / float(high - low))
    return levels


def worst_resistance(levels, resistance, low, high):
    """Highest resistance of the map between two gate levels."""
    if low < levels[0] or high > levels[-1]:
        raise spice.SimulationError(f"gate levels {low:.3f} to {high:.3f} V lie outside the map")
    inside = numpy.linspace(low, high, 21)
    return float(numpy.max(numpy.interp(inside, levels, resistance)))


def conductance_ratio(drain, current, sampled, gm, nearest=0.02):
    """Largest |I(Vd) - I(sampled)| / |Vd - sampled| over the sweep, as a share of gm.

    Points within nearest of the sampling level are left out, where the
    quotient is only rounding.
    """
    drain, current = numpy.asarray(drain), numpy.asarray(current)
    if len(drain) < 2 or not drain[0] <= sampled <= drain[-1]:
        raise spice.SimulationError("drain sweep does not span the sampling level")
    reference = numpy.interp(sampled, drain, current)
    apart = numpy.abs(drain - sampled) >= nearest
    if not numpy.any(apart):
        raise spice.SimulationError("drain sweep has no point away from the sampling level")
    slope = numpy.abs(current[apart] - reference) / numpy.abs(drain[apart] - sampled)
    return float(numpy.max(slope)) / gm


def load(path, columns):
    data = numpy.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] < 2 * columns or data.shape[0] < 2:
        raise spice.SimulationError(f"{path}: expected {columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    with open(env["SIGNOFF_NETLIST"]) as handle:
        cells = netlist.subcircuits(handle.read())
    roles = memory_devices(cells)
    outputs = booster_outputs(cells)

    # sampling levels, drops and margins
    body, devices = sampling_deck(roles, outputs)
    figures = spice.run("sampling", body)
    count = len(PLATEAUS)
    gates = [figures[f"g_{k}"] for k in range(count)]
    drains = [figures[f"d_{k}"] for k in range(count)]
    inputs = [figures[f"in_{k}"] for k in range(count)]
    levels = gate_levels(PLATEAUS, gates)
    (vg10, gm10), (vg20, _), (vg30, _) = levels[10.0], levels[20.0], levels[30.0]
    drop = max(abs(inputs[k] - drains[k]) for k in (PLATEAUS.index(-10.0), PLATEAUS.index(10.0)))
    sampling_margins = []
    for k in (PLATEAUS.index(-10.0), PLATEAUS.index(10.0)):
        sampling_margins += [(value, name, "sampling") for value, name in read_margins(figures, devices, f"p{k}")]
    booster_levels = [figures[f"out{index}_{k}"] for index in range(len(outputs)) for k in range(count)]

    # switch map against the drain level
    map_figures = spice.run("switch", switch_map_deck())
    resistance = numpy.array([map_figures[f"drop_{k}"] for k in range(len(MAP_LEVELS))]) / TEST_CURRENT
    if numpy.any(resistance <= 0):
        raise spice.SimulationError("switch map has a drop of the wrong sign")
    with open(os.path.join(folder, "switch_map.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vg_v", "r_gate_kohm"])
        for level, value in zip(MAP_LEVELS, resistance):
            writer.writerow([f"{level:.3f}", f"{value * 1e-3:.4g}"])
    r_switch = worst_resistance(MAP_LEVELS, resistance, vg10, vg30)

    # mirror input, which B's drain follows while B holds
    spice.run("mirror", MIRROR)
    pair, (mirror_level,) = load(os.path.join(folder, "mirror.txt"), 1)
    mirror5, mirror15, mirror25 = (float(numpy.interp(i, pair, mirror_level)) for i in (-10e-6, 0.0, 10e-6))

    # holding memories at the drain levels that each sees in the cell:
    # A's drain is B's sampling node, B's drain the mirror input
    pairs = {"a_low": (vg30, vg10 - drop), "a_high": (vg10, vg30 + drop),
             "b_low": (vg30, mirror5 - drop), "b_high": (vg10, mirror25 + drop)}
    holding_margins = []
    for tag, (gate, drain) in pairs.items():
        body = HOLDING_MARGINS.replace("GATE", f"{gate:.5f}").replace("DRAIN", f"{drain:.5f}")
        body = body.replace("MEASURES", "\n".join(margin_lines(devices, tag)))
        held = spice.run(f"holding_{tag}", body)
        holding_margins += [(value, name, tag) for value, name in read_margins(held, devices, tag)]

    ranges = {"a": (vg10 - drop, vg30 + drop), "b": (mirror5 - drop, mirror25 + drop)}
    conductance = []
    for memory, (low, high) in ranges.items():
        for current_ua, (gate, gm) in levels.items():
            low_end, high_end = min(low, gate - 0.03), max(high, gate + 0.03)
            body = HOLDING.replace("GATE", f"{gate:.5f}").replace("DRAIN", f"{low_end:.5f}")
            body = body.replace("LOW", f"{low_end:.5f}").replace("HIGH", f"{high_end:.5f}")
            spice.run(f"conductance_{memory}_{current_ua:.0f}", body)
            drain, (current,) = load(os.path.join(folder, "holding.txt"), 1)
            inside = (drain >= low - 1e-9) & (drain <= high + 1e-9) | (numpy.abs(drain - gate) < 0.005)
            conductance.append(conductance_ratio(drain[inside], current[inside], gate, gm))

    # figures
    stack = {device.name for device in roles["stack"]}
    core = {device.name for device in roles["core"]}
    every = sampling_margins + holding_margins

    def worst(names, pool=every):
        chosen = [item for item in pool if item[1] in names]
        value, name, where = min(chosen)
        print(f"  worst of {len(chosen)}: {name} {where} {value:.4f} V")
        return value

    booster = {item[1] for item in every} - stack - core
    mirror_pool = [item for item in holding_margins if item[2] == "b_high"]
    print(f"vg10_v = {vg10:.4f}")
    print(f"vg20_v = {vg20:.4f}")
    print(f"vg30_v = {vg30:.4f}")
    print(f"gm10_us = {gm10 * 1e6:.2f}")
    print(f"r_switch_kohm = {r_switch * 1e-3:.3f}")
    print(f"input_drop_mv = {drop * 1e3:.2f}")
    print(f"j_margin_v = {worst(stack):.4f}")
    print(f"device_margin_v = {worst(core, sampling_margins):.4f}")
    print(f"device_hold_margin_v = {worst(core, holding_margins):.4f}")
    print(f"booster_margin_v = {worst(booster):.4f}")
    print(f"booster_out_min_v = {min(booster_levels):.4f}")
    print(f"booster_out_max_v = {max(booster_levels):.4f}")
    print(f"go_ratio_pct = {100 * max(conductance):.4f}")
    print(f"mirror_level5_v = {mirror5:.4f}")
    print(f"mirror_level15_v = {mirror15:.4f}")
    print(f"mirror_level25_v = {mirror25:.4f}")
    print(f"mirror_j_margin_v = {worst(stack, mirror_pool):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, netlist.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
