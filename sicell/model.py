# ------------------------------------------------------------------------------
# model.py    model parameters from block runs, model against cell
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy

from sicell import post, samples, spice

PERIOD = 50e-9
SETTLE_PERIODS = 7
LEVELS = (10.0, -10.0, 5.0, -5.0, 7.5, -7.5, 2.5, -2.5)
SWEEP = 12.5
MIRROR_SWEEP = 11.0
SETTLED = 1.0 - math.exp(-1.0)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/si_delay.sv", "model/si_delay_clock.sv", "model/si_delay_run.sv")

MEMORY_NAMES = ("gm_us", "c_ff", "ts_ns", "g_loss", "q_ped_na", "q_lin", "q_quad_per_ua")
MIRROR_NAMES = ("m_gain", "m_off_na", "m_tau_rise_ns", "m_tau_fall_ns", "m_read_ns")
PARAMETER_NAMES = (tuple("a_" + name for name in MEMORY_NAMES) + tuple("b_" + name for name in MEMORY_NAMES)
                   + MIRROR_NAMES)


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
BIAS = spice.BIAS

# Memory sampling, input stepped through plateaus. The bootstrapped
# switches have no DC state, so both phases rise once after the bootstraps
# have charged, and each plateau is read at its end.
SAMPLING = BIAS + """
VPH   ph  0 pwl(0 0 19n 0 19.2n {vdd})
VPE   pe  0 pwl(0 0 19n 0 19.2n {vdd})
VPHB  phb 0 pwl(0 {vdd} 19n {vdd} 19.2n 0)
VPEB  peb 0 pwl(0 {vdd} 19n {vdd} 19.2n 0)
IIN   0 in pwl(<plateaus>)
RIN   in 0 1g
XMEM  vdd 0 in d g g ph phb pe peb vbp vcp vrj vbn si_memory
.option method=gear reltol=1e-4
.tran 0.1n <end> 0 0.1n
.save v(d) v(in)
.control
run
<measures>
.endc
"""

# mirror input level over its current, output into a sampling load memory
MIRROR_LEVEL = BIAS + """
VP1   p1  0 pwl(0 0 19n 0 19.2n {vdd})
VP1B  p1b 0 pwl(0 {vdd} 19n {vdd} 19.2n 0)
IIN   0 min pwl(<plateaus>)
XMIR  vdd 0 min lin p1 p1b vbpm vcpm vrjm vbnm si_mirror
XLOAD vdd 0 lin ld lg lg p1 p1b p1 p1b vbp vcp vrj vbn si_memory
.option method=gear reltol=1e-4
.tran 0.1n <end> 0 0.1n
.save v(min)
.control
run
<measures>
.endc
"""
PLATEAU_NS = 40
FIRST_NS = 200


def plateau_deck(template, sweep, nodes):
    """Deck that steps IIN from -sweep to +sweep uA in 0.25 uA plateaus, and the currents in A."""
    currents = numpy.arange(-sweep, sweep + 1e-9, 0.25)
    points = [f"0 {currents[0]:g}u"]
    measures = []
    for k, current in enumerate(currents):
        start = FIRST_NS + PLATEAU_NS * k
        end = start + PLATEAU_NS - 1
        points.append(f"{start}n {current:g}u {end}n {current:g}u")
        for node in nodes:
            measures.append(f"meas tran {node}_{k} find v({node}) at={end - 0.5}n")
    body = template.replace("<plateaus>", " ".join(points)).replace("<measures>", "\n".join(measures))
    body = body.replace("<end>", f"{FIRST_NS + PLATEAU_NS * len(currents)}n")
    return body, currents * 1e-6


def plateau_levels(name, template, sweep, nodes):
    body, currents = plateau_deck(template, sweep, nodes)
    figures = spice.run(name, body, expect=[f"{node}_{k}" for node in nodes for k in range(len(currents))])
    return currents, [numpy.array([figures[f"{node}_{k}"] for k in range(len(currents))]) for node in nodes]


# holding memory, gate held at a sampling level, drain forced
HELD = BIAS + """
VOFF  off 0 0
VON   on  0 {vdd}
VG    g   0 0.5 ac 1
VD    d   0 0.5
XMEM  vdd 0 d d open g off on off on vbp vcp vrj vbn si_memory
"""

GATE = HELD + """
.control
alter VG dc = <gate>
alter VD dc = <gate>
ac lin 1 1meg 1meg
let gate_ff = -imag(i(VG)) / (2 * pi * frequency) * 1e15
echo "gate_ff = $&gate_ff"
.endc
"""

# ramped supply, bias and clock generator of the transient block runs
CLOCKED = """
VDD   vdd 0 pwl(0 0 5n {vdd})
VREF  vref 0 pwl(0 0 5n {vdd})
IREF  vref iref 10u
RREF  vref iref 10meg
XBIAS vdd 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias
VCLK  clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK  clks clk 200
XCLK  vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb si_clockgen
"""

# Memories A and B as si_core on one bias and clocks. A samples the
# fixture's source and holds into B's input gate, and B holds into a source
# at the mirror's input level. That level already includes the mirror's
# input gate, so the switch is 10 ohm to add no drop of its own.
CORE = CLOCKED + """
BIN   0 src i = 1u*v(level)*v(window)*max(0, min(1, v(p1)/{vdd}))
RSRC  src mid 10meg
CSRC  src 0 50f
VMID  mid 0 {vdd/2}
VMIN  src in 0
.ic v(src)={vdd/2}
VWIN  window 0 pulse(0 1 2n 1n 1n 35n 50n)
VLEVEL level 0 pwl(<input>)
XCORE vdd 0 in db p1 p1b p1e p1eb p2 p2b p2e p2eb vbp vcp vrj vbn si_core
SHOLD db h p1 0 hold_switch
VHOLD h 0 pwl(<receiver>)
.model hold_switch sw vt={vdd/2} vh=0.05 ron=10 roff=1e12
.option method=gear reltol=1e-4
.tran 0.05n <end> 0 0.05n uic
.save i(VMIN) i(VHOLD) v(p1e) v(p2e) <gate>
.control
run
wrdata core.txt i(VMIN) i(VHOLD) v(p1e) v(p2e) <gate>
.endc
"""

# B's input gate is read by device name, from whichever netlist of si_core
# the run gets. PSP gives ids from whichever pin acts as drain and flags
# the interchange in sdint.
SCHEMATIC_GATE = (("xb.xin.xs", "nmos", -1),)
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_(nmos|pmos)\b", re.IGNORECASE)


def input_gate_devices(netlist):
    """B's input gate in si_core as (vector prefix, kind, sign), sign -1 where d faces B."""
    match = re.search(r"^\.subckt\s+si_core\b(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise FitError("netlist has no si_core")
    body = match.group(1)
    if re.search(r"^xb\s.*\bsi_memory\b", body, re.IGNORECASE | re.MULTILINE):
        return [(f"@n.xcore.{path}.nsg13_lv_{kind}", kind, sign) for path, kind, sign in SCHEMATIC_GATE]

    # flat extracted netlist: the devices gated by p2 or p2b between da and db
    devices = []
    for line in body.splitlines():
        found = DEVICE.match(line.strip())
        if not found:
            continue
        name, drain, gate, source, kind = (group.lower() for group in found.groups())
        if gate in ("p2", "p2b") and {drain, source} == {"da", "db"}:
            devices.append((f"@n.xcore.{name}.nsg13_lv_{kind}", kind, 1 if drain == "da" else -1))
    kinds = {kind for _, kind, _ in devices}
    if kinds != {"nmos", "pmos"}:
        raise FitError("si_core has no complete input gate on B")
    return devices


# mirror on its own bias and clocks, fed like memory B: B's drain is held
# at its sampling level in p2 and carries the held current in p1
MIRROR_STEP = CLOCKED + """
IHELD 0 db pwl(<input>)
CDB   db 0 40f
SB    db bl p2 0 hold_switch
VBL   bl 0 pwl(<source>)
VMIN  db min 0
XMIR  vdd 0 min mout p1 p1b vbpm vcpm vrjm vbnm si_mirror
VMOUT mout lo 0
VLOAD lo 0 pwl(<load>)
.model hold_switch sw vt={vdd/2} vh=0.05 ron=10 roff=1e12
.option method=gear reltol=1e-4
.tran 0.05n <end> 0 0.05n uic
.save i(VMIN) i(VMOUT) v(p1) v(p1e)
.control
run
wrdata mirror_step.txt i(VMIN) i(VMOUT) v(p1) v(p1e)
.endc
"""


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    above = value >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(time, phase, high):
    """Widths of the phase pulses at half its high level."""
    rises = crossings(time, phase, 0.5 * high, True)
    falls = crossings(time, phase, 0.5 * high, False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    if not widths:
        raise FitError("no whole pulse in the record")
    return numpy.array(widths)


def pair_windows(first, second):
    """Index into second of the first window that ends after each of first."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    pairs = []
    for k, end in enumerate(first):
        later = numpy.nonzero(second > end)[0]
        if len(later) and second[later[0]] - end < PERIOD:
            pairs.append((k, int(later[0])))
    return pairs


def sample_ends(time, phase, high):
    ends = samples.fall_starts(time, phase, high) - samples.LEAD
    return ends[ends - samples.WIDTH >= time[0]]


def window_samples(time, value, ends):
    return numpy.array([samples.window_mean(time, value, end) for end in ends])


def gate_current(terms):
    """Current through B's input gate from A's drain to B's, summed over its devices.

    Each term is (kind, sign, ids, flag), with sign -1 for a device whose d
    pin faces B.
    """
    total = None
    for kind, sign, ids, flag in terms:
        ids, flag = (numpy.asarray(vector, dtype=float) for vector in (ids, flag))
        if ids.ndim != 1 or ids.shape != flag.shape or len(ids) == 0:
            raise FitError("gate currents and flags differ in shape")
        if total is not None and ids.shape != total.shape:
            raise FitError("gate devices differ in record length")
        if not (numpy.all(numpy.isfinite(ids)) and numpy.all(numpy.isfinite(flag))):
            raise FitError("gate currents or flags are not finite")
        if not numpy.all(numpy.abs(numpy.abs(flag) - 1) < 1e-6):
            raise FitError("an interchange flag is neither +1 nor -1")
        if kind not in ("nmos", "pmos") or sign not in (1, -1):
            raise FitError(f"gate device of kind {kind} and sign {sign}")

        # the PMOS channel current runs from the pin acting as source
        channel = flag * ids if kind == "nmos" else -flag * ids
        total = sign * channel if total is None else total + sign * channel
    if total is None:
        raise FitError("no gate device")
    return total


def core_samples(time, columns, vdd, count=len(LEVELS), start=(SETTLE_PERIODS - 1) * PERIOD):
    """Runs of A and B, each as (stored, held, sampling time), from one record of si_core.

    The columns are iin (into A), gate (through B's input gate from A's drain
    to B's), held (out of B's drain) and the early phases p1e and p2e.
    """
    missing = [name for name in ("iin", "gate", "held", "p1e", "p2e") if name not in columns]
    if missing:
        raise FitError("no column " + ", ".join(missing))
    first_ends = sample_ends(time, columns["p1e"], vdd)
    second_ends = sample_ends(time, columns["p2e"], vdd)
    onward = dict(pair_windows(second_ends, first_ends))

    # A's sample, B's sample, B's hold
    chains = [(i, j, onward[j]) for i, j in pair_windows(first_ends, second_ends)
              if j in onward and first_ends[i] > start]
    if len(chains) < count:
        raise FitError(f"{len(chains)} sample and hold chains, {count} needed")
    sampled = first_ends[[i for i, _, _ in chains]]
    passed = second_ends[[j for _, j, _ in chains]]
    returned = first_ends[[k for _, _, k in chains]]
    stored_a = window_samples(time, columns["iin"], sampled)
    held_a = window_samples(time, columns["gate"], passed)
    held_b = window_samples(time, columns["held"], returned)
    widths_a = pulse_widths(time, columns["p1e"], vdd)
    widths_b = pulse_widths(time, columns["p2e"], vdd)
    return ((stored_a, held_a, float(numpy.median(widths_a[-count:]))),
            (held_a, held_b, float(numpy.median(widths_b[-count:]))))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def finite_pair(x, y, count):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("inputs and outputs differ in shape")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise FitError("inputs or outputs are not finite")
    if len(numpy.unique(numpy.round(x, 3))) < count:
        raise FitError(f"a fit needs {count} distinct input levels")
    return x, y


def fit_transfer(stored, held):
    """Held current h(s) = -(c1 s + c0 + c2 s^2), in uA, as (c0, c1, c2)."""
    stored, held = finite_pair(stored, held, 3)
    c2, c1, c0 = numpy.polyfit(stored, -held, 2)
    return float(c0), float(c1), float(c2)


def fit_loss(stored, change):
    """Fraction of the stored current lost to the drain movement."""
    stored, change = finite_pair(stored, change, 2)
    slope, _ = numpy.polyfit(stored, change, 1)
    return float(slope)


def stored_sequence(inputs, ts_ns, tau_ns):
    """Stored values of a memory that settles for ts_ns with time constant tau_ns, from zero."""
    inputs = numpy.asarray(inputs, dtype=float)
    if not (ts_ns > 0 and tau_ns > 0):
        raise FitError("settling and time constant must be positive")
    left = numpy.exp(-ts_ns / tau_ns)
    stored = numpy.zeros_like(inputs)
    previous = 0.0
    for k, value in enumerate(inputs):
        previous = value + (previous - value) * left
        stored[k] = previous
    return stored


def read_fraction(inputs, rise_ns, fall_ns, read_ns):
    """Share of its settled value that the mirror output reaches at the read."""
    if not (rise_ns > 0 and fall_ns > 0 and read_ns > 0):
        raise FitError("time constants and read time must be positive")
    tau = numpy.where(numpy.asarray(inputs, dtype=float) < 0, fall_ns, rise_ns)
    return 1.0 - numpy.exp(-read_ns / tau)


def fit_mirror(inputs, outputs):
    """Output o = -(1 + gain) w + offset, offset in the unit of the currents."""
    inputs, outputs = finite_pair(inputs, outputs, 2)
    slope, offset = numpy.polyfit(inputs, outputs, 1)
    return float(-slope - 1.0), float(offset)


def settling_time(time, value, start, end, fraction=SETTLED):
    """Time from start until value first covers fraction of its move to the mean at end."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    if numpy.count_nonzero(inside) < 3:
        raise FitError("no record between start and end")
    initial = float(numpy.interp(start, time, value))
    final = samples.window_mean(time, value, end)
    step = final - initial
    if step == 0:
        raise FitError("the value does not move")
    progress = (value[inside] - initial) / step
    reached = numpy.nonzero(progress >= fraction)[0]
    if len(reached) == 0:
        raise FitError("the value never reaches its settled fraction")
    k = int(reached[0])
    if k == 0:
        return 0.0
    t = time[inside]
    t0, t1, p0, p1 = t[k - 1], t[k], progress[k - 1], progress[k]
    return float(t0 + (fraction - p0) * (t1 - t0) / (p1 - p0) - start)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
def plusargs(parameters):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise FitError("no value for " + ", ".join(missing))
    bad = [name for name in PARAMETER_NAMES if not numpy.isfinite(parameters[name])]
    if bad:
        raise FitError("not finite: " + ", ".join(bad))
    return [f"+{name}={parameters[name]:.9g}" for name in PARAMETER_NAMES]


def read_model_output(path, count):
    """One iout sample in uA a line, one line for each input."""
    if not os.path.exists(path):
        raise FitError(f"missing model output {path}")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            try:
                value = float(text)
            except ValueError:
                raise FitError(f"{path} line {number}: not a number: {text!r}") from None
            if not numpy.isfinite(value):
                raise FitError(f"{path} line {number}: {text}")
            values.append(value)
    if len(values) != count:
        raise FitError(f"{path}: {len(values)} samples for {count} inputs")
    return numpy.array(values)


def run_model(parameters, inputs, folder):
    """Model outputs in A for input samples in A."""
    arguments = plusargs(parameters)
    for source in MODEL_SOURCES:
        if not os.path.exists(os.path.join(ROOT, source)):
            raise spice.SimulationError(f"missing {source}")
    in_path = os.path.join(folder, "model_in.txt")
    out_path = os.path.join(folder, "model_out.txt")
    binary = os.path.join(folder, "si_delay_run.vvp")
    with open(in_path, "w") as handle:
        handle.writelines(f"{value * 1e6:.9e}\n" for value in inputs)
    if os.path.exists(out_path):
        os.remove(out_path)
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary, *MODEL_SOURCES], cwd=ROOT,
                                 capture_output=True, text=True, timeout=300)
    if compile_run.returncode != 0:
        raise spice.SimulationError("iverilog: " + (compile_run.stderr or compile_run.stdout).strip())
    model_run = subprocess.run(["vvp", "-n", binary, *arguments, f"+in={in_path}", f"+out={out_path}"],
                               cwd=folder, capture_output=True, text=True, timeout=300)
    log = model_run.stdout + model_run.stderr
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(log)
    if model_run.returncode != 0 or re.search(r"\b(ERROR|FATAL)\b", log):
        raise spice.SimulationError("model run failed: " + log.strip()[-500:])
    counted = spice.read_figures(log).get("samples")
    if counted != len(inputs):
        raise spice.SimulationError(f"model run read {counted} samples of {len(inputs)}")
    return read_model_output(out_path, len(inputs)) * 1e-6


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def load(path, columns):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise spice.SimulationError(f"{path}: expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def pwl(values, offset, first=0.0):
    """Piecewise-linear text for one value a period, each taking 1 ns from offset in its period."""
    points = [f"0 {first:.6g}"]
    previous = first
    for k, value in enumerate(values):
        start = k * PERIOD + offset
        if start <= 0:
            points = [f"0 {value:.6g}"]
        else:
            points.append(f"{start * 1e9:.3f}n {previous:.6g} {(start + 1e-9) * 1e9:.3f}n {value:.6g}")
        previous = value
    return " ".join(points)


def sequence(levels=LEVELS, settle=SETTLE_PERIODS):
    """Input level of each period: zero while settling, then each level after a zero."""
    # Each level starts from zero, as the first sample after a step does,
    # because the bias lines still carry the previous level for a period or two.
    values = [0.0] * settle
    for level in levels:
        values += [level, 0.0]
    return values + [0.0]


def sampling_levels(folder):
    current, (drain, pin) = plateau_levels("sampling", SAMPLING, SWEEP, ("d", "in"))
    gm = float(1.0 / numpy.interp(0.0, current, numpy.gradient(drain, current)))
    return current, drain, pin, gm


def mirror_levels(folder):
    current, (pin,) = plateau_levels("mirror_level", MIRROR_LEVEL, MIRROR_SWEEP, ("min",))
    return current, pin


def held_loss(gates, receivers, name):
    """Held currents with the drain at its sampling level and at the receiver's, in A."""
    lines = [".control"]
    for k, (gate, receiver) in enumerate(zip(gates, receivers)):
        lines += [f"alter VG dc = {gate:.6f}", f"alter VD dc = {gate:.6f}", "op",
                  f"let own{k} = i(VD)", f'echo "own{k} = $&own{k}"',
                  f"alter VD dc = {receiver:.6f}", "op",
                  f"let receiver{k} = i(VD)", f'echo "receiver{k} = $&receiver{k}"']
    lines.append(".endc")
    expect = [f"{kind}{k}" for k in range(len(gates)) for kind in ("own", "receiver")]
    figures = spice.run(name, HELD + "\n".join(lines), expect=expect)
    own = numpy.array([figures[f"own{k}"] for k in range(len(gates))])
    receiver = numpy.array([figures[f"receiver{k}"] for k in range(len(gates))])
    return own, receiver


def gate_capacitance(gate):
    figures = spice.run("gate", GATE.replace("<gate>", f"{gate:.6f}"), expect=("gate_ff",))
    if figures["gate_ff"] <= 0:
        raise spice.SimulationError("gate capacitance is not positive")
    return figures["gate_ff"]


def core_run(receiver_level, vdd, folder, devices):
    """A and B in si_core, B holding into receiver_level(u) in V for A's input u in uA."""
    values = sequence()
    receivers = [receiver_level(value) for value in values]
    vectors = [f"{prefix}[{name}]" for prefix, _, _ in devices for name in ("ids", "sdint")]
    body = CORE.replace("<input>", pwl(values, -13e-9))
    body = body.replace("<receiver>", pwl(receivers, 37e-9, receivers[0]))
    body = body.replace("<end>", f"{(len(values) * PERIOD + 30e-9) * 1e9:g}n")
    body = body.replace("<gate>", " ".join(vectors))
    spice.run("core", body)

    device_names = [f"{part}{k}" for k in range(len(devices)) for part in ("ids", "flag")]
    names = ("iin", "held", "p1e", "p2e") + tuple(device_names)
    time, columns = samples.read_columns(os.path.join(folder, "core.txt"), names)
    columns["gate"] = gate_current([(kind, sign, columns[f"ids{k}"], columns[f"flag{k}"])
                                    for k, (_, kind, sign) in enumerate(devices)])
    return core_samples(time, columns, vdd)


def mirror_run(memory_current, memory_drain, memory_pin, vdd, folder):
    """Mirror reads at the cell's timing, each level from idle, with B's drain and the load's level."""
    values = sequence()
    drain = [float(numpy.interp(-value * 1e-6, memory_current, memory_drain)) for value in values]
    load_level = [float(numpy.interp(-value * 1e-6, memory_current, memory_pin)) for value in values]
    body = MIRROR_STEP.replace("<input>", pwl([value * 1e-6 for value in values], -13e-9))
    body = body.replace("<source>", pwl(drain, -38e-9, drain[0]))
    body = body.replace("<load>", pwl(load_level, -13e-9, load_level[0]))
    body = body.replace("<end>", f"{(len(values) * PERIOD + 30e-9) * 1e9:g}n")
    spice.run("mirror_step", body)

    time, columns = samples.read_columns(os.path.join(folder, "mirror_step.txt"),
                                         ("input", "output", "p1", "p1e"))
    ends = sample_ends(time, columns["p1e"], vdd)
    starts = crossings(time, columns["p1"], 0.5 * vdd, True)
    inputs = window_samples(time, columns["input"], ends)
    outputs = window_samples(time, columns["output"], ends)
    rise, fall, read = [], [], []
    for k, end in enumerate(ends):
        if end < (SETTLE_PERIODS - 1) * PERIOD or abs(inputs[k]) < 1e-6:
            continue
        start = starts[starts < end][-1]
        tau = settling_time(time, columns["output"], start, end)
        (rise if inputs[k] > 0 else fall).append(tau)
        read.append(end - samples.WIDTH / 2 - start)
    if not rise or not fall:
        raise spice.SimulationError("mirror run has no level of one sign")
    keep = ends > (SETTLE_PERIODS - 1) * PERIOD
    return inputs[keep], outputs[keep], float(numpy.mean(rise)), float(numpy.mean(fall)), float(numpy.mean(read))


# ------------------------------------------------------------------------------
# Step run on the whole cell
# ------------------------------------------------------------------------------
def step_body():
    """bench/step.sp with the fixture, and si_delay itself in place of its includes."""
    with open(os.path.join(ROOT, "ip", "si_delay.sp")) as handle:
        cell = [line for line in handle.read().splitlines() if not line.lower().startswith(".include")]
    with open(os.path.join(ROOT, "bench", "step.sp")) as handle:
        deck = handle.read().splitlines()[1:]
    lines = []
    for line in deck:
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1] == "bench/fixture.sp":
                lines += cell + [f".include {os.path.join(ROOT, 'bench', 'fixture.sp')}"]
            elif not words[1].startswith("ip/"):
                raise spice.SimulationError(f"step deck includes {words[1]}")
            continue
        if words and words[0].lower() == ".end":
            continue
        lines.append(line)
    if not any(line.lower().startswith(".subckt si_delay ") for line in lines):
        raise spice.SimulationError("step deck lost si_delay")
    return "\n".join(lines)


def cell_step(vdd, folder):
    spice.run("step", step_body())
    return post.read_samples(folder, vdd)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def memory_parameters(prefix, gm, capacitance, run, loss):
    """One memory's set from its hold run (stored, held, sampling time) and its held loss."""
    stored, held, ts = run
    gm_us, c_ff, ts_ns = gm * 1e6, capacitance, ts * 1e9
    modelled = stored_sequence(stored * 1e6, ts_ns, c_ff / gm_us)
    c0, c1, c2 = fit_transfer(modelled, held * 1e6)
    own, receiver = loss
    g_loss = fit_loss(-own * 1e6, (receiver - own) * 1e6)
    return {prefix + "gm_us": gm_us, prefix + "c_ff": c_ff, prefix + "ts_ns": ts_ns,
            prefix + "g_loss": g_loss, prefix + "q_ped_na": c0 * 1e3,
            prefix + "q_lin": c1 - 1.0 + g_loss, prefix + "q_quad_per_ua": c2}


def mirror_parameters(run):
    inputs, outputs, rise, fall, read = run
    rise_ns, fall_ns, read_ns = rise * 1e9, fall * 1e9, read * 1e9
    fraction = read_fraction(inputs, rise_ns, fall_ns, read_ns)
    gain, offset = fit_mirror(inputs * 1e6, outputs * 1e6 / fraction)
    return {"m_gain": gain, "m_off_na": offset * 1e3, "m_tau_rise_ns": rise_ns,
            "m_tau_fall_ns": fall_ns, "m_read_ns": read_ns}


def gain_errors(inputs, outputs):
    return post.step_gain_error(inputs, outputs, +1), post.step_gain_error(inputs, outputs, -1)


def agreement(model_errors, cell_errors):
    """Larger difference of the two signs, in percentage points."""
    if len(model_errors) != 2 or len(cell_errors) != 2:
        raise FitError("one gain error for each sign is needed")
    differences = [abs(mine - cell) for mine, cell in zip(model_errors, cell_errors)]
    if not numpy.all(numpy.isfinite(differences)):
        raise FitError("gain errors are not finite")
    return float(max(differences))


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    # levels of the memory and the mirror input
    current, drain, pin, gm = sampling_levels(folder)
    mirror_current, mirror_pin = mirror_levels(folder)
    own_level = lambda u: float(numpy.interp(u * 1e-6, current, drain))
    at_b = lambda u: float(numpy.interp(-u * 1e-6, current, pin))
    at_mirror = lambda u: float(numpy.interp(-u * 1e-6, mirror_current, mirror_pin))

    # memory alone: gate and held loss
    capacitance = gate_capacitance(own_level(0.0))
    levels = (0.0,) + LEVELS
    gates = [own_level(u) for u in levels]
    loss_a = held_loss(gates, [at_b(u) for u in levels], "held_a")
    loss_b = held_loss(gates, [at_mirror(u) for u in levels], "held_b")

    # A and B together in si_core, B into the mirror's level for A's input
    with open(env["SIGNOFF_NETLIST"]) as handle:
        devices = input_gate_devices(handle.read())
    run_a, run_b = core_run(lambda u: at_mirror(-u), vdd, folder, devices)
    parameters = memory_parameters("a_", gm, capacitance, run_a, loss_a)
    parameters.update(memory_parameters("b_", gm, capacitance, run_b, loss_b))

    # mirror alone
    parameters.update(mirror_parameters(mirror_run(current, drain, pin, vdd, folder)))

    # model and cell on the same step
    inputs, outputs = cell_step(vdd, folder)
    model_outputs = run_model(parameters, inputs, folder)
    model_errors = gain_errors(inputs, model_outputs)
    cell_errors = gain_errors(inputs, outputs)

    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.writelines(line + "\n" for line in plusargs(parameters))
    for name in PARAMETER_NAMES:
        print(f"{name} = {parameters[name]:.6g}")
    for value in model_errors:
        print(f"model_gain_error_pct = {value:.4f}")
    for value in cell_errors:
        print(f"cell_gain_error_pct = {value:.4f}")
    print(f"agreement_pp = {agreement(model_errors, cell_errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, samples.WaveformError, FitError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
