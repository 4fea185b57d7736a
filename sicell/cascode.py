# ------------------------------------------------------------------------------
# cascode.py    regulated cascode loop gain of A and B in the cell
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy

from sicell import loop, netlist, spice

# The loop is broken at the gate of XC in a copy of si_memory, whose ports
# then end in r (XA's drain) and r_break (XC's gate). Both memories are
# injected in one transient on odd multiples of 5 MHz, A and B on tones of
# their own, so that each reads its tones over a window of whole base
# periods and no sum or difference of two tones lands on a tone. The low
# tones are larger, because the loop gain there leaves little of the
# injection on the measured side.
BASE_HZ = 5e6
TONES = {"a": (3, 7, 11, 15, 19, 27, 39, 55, 79, 111, 159, 203),
         "b": (5, 9, 13, 17, 21, 29, 41, 57, 81, 113, 163, 201)}
WINDOW_NS = 200
INJECT_V = 1e-3
INJECT_I = 20e-9
STEP_NS = 0.025
INPUT_UA = (10, -10)
KINDS = ("voltage", "current")
MEMORIES = ("a", "b")

# Clock states held from one edge to the next, in ns. The bias lines
# settle in about 150 ns. A then samples in the first p1, B samples from
# the holding A in p2, and A samples again in the second p1 while B holds
# into the mirror. Each window ends 2 ns before the next edge.
P1_RISE = 200
P2_RISE = 250
P1_AGAIN = 505
END = 760
WINDOWS = {("a", "holding"): P1_AGAIN - 2, ("b", "sampling"): P1_AGAIN - 2,
           ("a", "sampling"): END - 2, ("b", "holding"): END - 2}

PHASES = """
* main phases overlap by 0.5 ns, early phases fall 1 ns ahead of their own
VP1   p1   0 pwl(0 0 {t0}n 0 {t1}n {{vdd}} {t2}n {{vdd}} {t3}n 0 {t4}n 0 {t5}n {{vdd}})
VP1B  p1b  0 pwl(0 {{vdd}} {t0}n {{vdd}} {t1}n 0 {t2}n 0 {t3}n {{vdd}} {t4}n {{vdd}} {t5}n 0)
VP1E  p1e  0 pwl(0 0 {t0}n 0 {t1}n {{vdd}} {e2}n {{vdd}} {e3}n 0 {t4}n 0 {t5}n {{vdd}})
VP1EB p1eb 0 pwl(0 {{vdd}} {t0}n {{vdd}} {t1}n 0 {e2}n 0 {e3}n {{vdd}} {t4}n {{vdd}} {t5}n 0)
VP2   p2   0 pwl(0 0 {u0}n 0 {u1}n {{vdd}} {u2}n {{vdd}} {u3}n 0)
VP2B  p2b  0 pwl(0 {{vdd}} {u0}n {{vdd}} {u1}n 0 {u2}n 0 {u3}n {{vdd}})
VP2E  p2e  0 pwl(0 0 {u0}n 0 {u1}n {{vdd}} {f2}n {{vdd}} {f3}n 0)
VP2EB p2eb 0 pwl(0 {{vdd}} {u0}n {{vdd}} {u1}n 0 {f2}n 0 {f3}n {{vdd}})
""".format(t0=P1_RISE, t1=P1_RISE + 1, t2=P2_RISE + 0.5, t3=P2_RISE + 1.5, e2=P2_RISE - 1, e3=P2_RISE,
           t4=P1_AGAIN, t5=P1_AGAIN + 1, u0=P2_RISE, u1=P2_RISE + 1, u2=P1_AGAIN + 0.5, u3=P1_AGAIN + 1.5,
           f2=P1_AGAIN - 1, f3=P1_AGAIN)

# One group is the cell's signal path on its own bias: the previous stage
# (10 Mohm, 50 fF, current only in p1), A, B, the mirror and a load memory
# whose drain the next stage holds in p2.
GROUP = """
IREF{g}  vdd iref{g} 10u
RREF{g}  vdd iref{g} 10meg
XBIAS{g} vdd 0 iref{g} vbp{g} vcp{g} vrj{g} vbn{g} vbpm{g} vcpm{g} vrjm{g} vbnm{g} si_bias
IIN{g}   0 src{g} pwl(0 0 {t0}n 0 {t1}n {level}u {t2}n {level}u {t3}n 0 {t4}n 0 {t5}n {level}u)
RSRC{g}  src{g} mid 10meg
CSRC{g}  src{g} 0 50f
XA{g}    vdd 0 src{g} da{g} ga{g} ga{g} p1 p1b p1e p1eb vbp{g} vcp{g} vrj{g} vbn{g} ra{g} rab{g} si_memory_broken
CDA{g}   da{g} 0 10f
XB{g}    vdd 0 da{g} db{g} gb{g} gb{g} p2 p2b p2e p2eb vbp{g} vcp{g} vrj{g} vbn{g} rb{g} rbb{g} si_memory_broken
XMIR{g}  vdd 0 db{g} out{g} p1 p1b vbpm{g} vcpm{g} vrjm{g} vbnm{g} si_mirror
XLOAD{g} vdd 0 out{g} ld{g} lg{g} lg{g} p1 p1b p1e p1eb vbp{g} vcp{g} vrj{g} vbn{g} si_memory
SNEXT{g} ld{g} next p2 0 next_switch
{injection}
"""

DECK = """
VDD   vdd  0 pwl(0 0 5n {{vdd}})
VMID  mid  0 {{vdd/2}}
VNEXT next 0 0.55
.model next_switch sw vt={{vdd/2}} vh=0.05 ron=1k roff=1e12
{phases}
{groups}
.ic {initial}
.option method=gear reltol=1e-4
.tran {step}n {end}n 0 {step}n uic
.save {saved}
.control
run
linearize {saved}
wrdata injection.txt {saved}
.endc
"""


class BreakError(ValueError):
    pass


def broken_memory(text):
    """si_memory as si_memory_broken, with the gate of XC cut from r and both ends made ports."""
    lines = netlist.logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "si_memory"]]
    if len(starts) != 1:
        raise BreakError(f"{len(starts)} definitions of si_memory in the netlist")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if lines[k].split()[0].lower() == ".ends"]
    if not ends:
        raise BreakError("si_memory is not closed")
    body = lines[start + 1:ends[0]]
    header = lines[start].split()
    ports = [word for word in header[2:] if "=" not in word]
    defaults = [word for word in header[2:] if "=" in word]
    if "r" in ports or "r_break" in ports:
        raise BreakError("si_memory already has a port named r or r_break")
    cascode = [k for k, line in enumerate(body) if line.split()[0].lower() == "xc"]
    if len(cascode) != 1:
        raise BreakError(f"{len(cascode)} devices named XC in si_memory")
    words = body[cascode[0]].split()
    if len(words) < 6 or words[2] != "r":
        raise BreakError("the gate of XC is not on r")
    drivers = [line for line in body if line.split()[1:2] == ["r"] and set(line.split()) & set(netlist.DEVICES)]
    if not drivers:
        raise BreakError("no MOS drives r from its drain")
    words[2] = "r_break"
    body[cascode[0]] = " ".join(words)
    header = [".subckt", "si_memory_broken"] + ports + ["r", "r_break"] + defaults
    return "\n".join([" ".join(header)] + body + [".ends si_memory_broken"]) + "\n"


def injection(group, kind):
    """Sources at both breaks of a group, the voltage run in series, the current run into r_break."""
    lines = []
    for memory in MEMORIES:
        driver, load = f"r{memory}{group}", f"r{memory}b{group}"
        amplitude = INJECT_V if kind == "voltage" else INJECT_I
        wave = " + ".join(f"{amplitude * tone_scale(n):.4g}*sin({2 * math.pi * BASE_HZ * n:.9g}*time"
                          f" + {tone_phase(n):.6f})" for n in TONES[memory])
        if kind == "voltage":
            lines.append(f"B{memory.upper()}{group} {load} {driver} v = {wave}")
        else:
            lines.append(f"V{memory.upper()}{group} {load} {driver} 0")
            lines.append(f"B{memory.upper()}{group} 0 {load} i = {wave}")
    return "\n".join(lines)


def tone_scale(n):
    return min(4.0, max(1.0, 150e6 / (BASE_HZ * n)))


def tone_phase(n):
    """Spread phases keep the peak of the summed tones low."""
    return math.pi * n * n / 200.0


def group_name(level, kind):
    return f"{'p' if level > 0 else 'n'}{kind[0]}"


def deck():
    groups = []
    saved = []
    for level in INPUT_UA:
        for kind in KINDS:
            group = group_name(level, kind)
            groups.append(GROUP.format(g=group, level=level, injection=injection(group, kind),
                                       t0=P1_RISE, t1=P1_RISE + 1, t2=P2_RISE, t3=P2_RISE + 1,
                                       t4=P1_AGAIN, t5=P1_AGAIN + 1))
            for memory in MEMORIES:
                if kind == "voltage":
                    saved += [f"v(r{memory}{group})", f"v(r{memory}b{group})"]
                else:
                    saved.append(f"i(V{memory.upper()}{group})")
    initial = " ".join(f"v(src{group_name(level, kind)})={{vdd/2}}" for level in INPUT_UA for kind in KINDS)
    return DECK.format(phases=PHASES, groups="\n".join(groups), initial=initial, step=STEP_NS,
                       end=END, saved=" ".join(saved)), saved


def window_phasors(time, value, end):
    """Phasor of every tone over the window that ends at end.

    One least-squares fit takes an offset, a parabola and both memories' tones
    together, so that a drift of the levels up to a parabola stays out of the
    tones.
    """
    start = end - WINDOW_NS * 1e-9
    inside = (time >= start - 1e-15) & (time < end - 1e-15)
    if time[0] > start or time[-1] < end - 1e-12 or inside.sum() < 200:
        raise ValueError("record does not span the window")
    offset = time[inside] - start
    frequencies = {memory: BASE_HZ * numpy.array(TONES[memory], dtype=float) for memory in MEMORIES}
    every = numpy.concatenate([frequencies[memory] for memory in MEMORIES])
    span = offset / (WINDOW_NS * 1e-9)
    basis = [numpy.ones_like(offset), span, span * span]
    drift_terms = len(basis)
    for f in every:
        basis += [numpy.cos(2 * math.pi * f * offset), numpy.sin(2 * math.pi * f * offset)]
    solution, *_ = numpy.linalg.lstsq(numpy.array(basis).T, value[inside], rcond=None)
    phasors = solution[drift_terms::2] - 1j * solution[drift_terms + 1::2]
    result, first = {}, 0
    for memory in MEMORIES:
        count = len(frequencies[memory])
        result[memory] = phasors[first:first + count]
        first += count
    return result


def injected_current(memory, end):
    """Phasors of the injected current of one memory over the window that ends at end."""
    start = end - WINDOW_NS * 1e-9
    frequencies = BASE_HZ * numpy.array(TONES[memory], dtype=float)
    phases = numpy.array([tone_phase(n) for n in TONES[memory]])
    # sin(w t + p) seen from start is the phasor -j exp(j (w start + p))
    scales = numpy.array([tone_scale(n) for n in TONES[memory]])
    return -1j * INJECT_I * scales * numpy.exp(1j * (2 * math.pi * frequencies * start + phases))


def loop_gains(columns, level, end, memory):
    """Loop gain of one memory at its tones, from the voltage and current groups of one input level."""
    voltage, current = group_name(level, "voltage"), group_name(level, "current")
    forward = window_phasors(columns["time"], columns[f"v(r{memory}{voltage})"], end)[memory]
    back = window_phasors(columns["time"], columns[f"v(r{memory}b{voltage})"], end)[memory]
    branch = window_phasors(columns["time"], columns[f"i(V{memory.upper()}{current})"], end)[memory]
    return numpy.array([loop.loop_gain(f, b, i, j) for f, b, i, j in
                        zip(forward, back, branch, injected_current(memory, end))])


def read_record(path, saved):
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(saved) or data.shape[0] < 1000:
        raise ValueError(f"{path}: record has shape {data.shape}")
    columns = {"time": data[:, 0]}
    for k, name in enumerate(saved):
        columns[name] = data[:, 2 * k + 1]
    return columns


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    with open(env["SIGNOFF_NETLIST"]) as handle:
        broken = broken_memory(handle.read())
    body, saved = deck()
    spice.run("cascode", broken + body)
    columns = read_record(os.path.join(folder, "injection.txt"), saved)
    for level in INPUT_UA:
        sign = "pos" if level > 0 else "neg"
        for (memory, state), end in WINDOWS.items():
            gains = loop_gains(columns, level, end * 1e-9, memory)
            frequencies = BASE_HZ * numpy.array(TONES[memory], dtype=float)
            for f, gain in zip(frequencies, gains):
                print(f"  {memory} {state} {level:+d} uA {f / 1e6:g} MHz: {20 * math.log10(abs(gain)):.2f} dB "
                      f"{math.degrees(numpy.angle(gain)):.1f} deg")
            crossing, phase_margin = loop.margin(frequencies, gains)
            print(f"crossing_{memory}_{state}_{sign}_hz = {crossing:.4g}")
            print(f"phase_margin_{memory}_{state}_{sign}_deg = {phase_margin:.2f}")
            print(f"phase_margin_deg = {phase_margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"cascode: {error}", file=sys.stderr)
        sys.exit(1)
