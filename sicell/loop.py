# ------------------------------------------------------------------------------
# loop.py    sampling loop gain of A and B in transient
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy

from sicell import spice

# The bootstrapped gate switch holds its boost on a capacitor, which an
# operating point cannot charge, so the loop gain is taken in a transient
# after one precharge, by injection at the broken gate at one frequency a
# run (Middlebrook's voltage and current injection).
FREQUENCIES_MHZ = (10, 20, 40, 70, 120, 200)
SETTLE_NS = 300
CYCLES = 4
INJECT_V = 1e-3
INJECT_I = 0.2e-6
MEMORIES = ("a", "b")

DECK = """
VDD    vdd  0 pwl(0 0 5n {vdd})
VREF   vref 0 pwl(0 0 5n {vdd})
IREF   vref iref 10u
RREF   vref iref 10meg
XBIAS  vdd 0 iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm si_bias

* both memories sample from 20 ns on, after their bootstraps have charged
VON    on   0 pwl(0 0 19n 0 19.2n {vdd})
VOFF   off  0 pwl(0 {vdd} 19n {vdd} 19.2n 0)
VMID   mid  0 {vdd/2}

* A from the previous stage (10 Mohm, 50 fF), B from A's holding drain (60 fF)
RSA    ina  mid  10meg
CSA    ina  0    50f
XA     vdd 0 ina da sa ga on off on off vbp vcp vrj vbn si_memory
RSB    inb  mid  10meg
CSB    inb  0    60f
XB     vdd 0 inb db sb gb on off on off vbp vcp vrj vbn si_memory
.ic v(ina)={vdd/2} v(inb)={vdd/2}

* injection at the break between the switch end and the gate
VPA    ga   sa   VSOURCE
IPA    0    ga   ISOURCE
VPB    gb   sb   VSOURCE
IPB    0    gb   ISOURCE

.option method=gear reltol=1e-4
.tran STEP END 0 STEP uic
.save v(sa) v(ga) v(sb) v(gb) i(VPA) i(VPB)
.control
run
linearize v(sa) v(ga) v(sb) v(gb) i(VPA) i(VPB)
wrdata injection.txt v(sa) v(ga) v(sb) v(gb) i(VPA) i(VPB)
.endc
"""


def phasor(time, value, frequency, start):
    """Complex amplitude at one frequency over whole cycles from start, phase taken from start."""
    period = 1.0 / frequency
    cycles = math.floor((time[-1] - start) / period + 1e-9)
    if cycles < 1:
        raise ValueError("record holds no whole cycle after the start")
    end = start + cycles * period
    grid = numpy.linspace(start, end, 200 * cycles, endpoint=False)
    samples = numpy.interp(grid, time, value)
    return 2.0 * numpy.mean(samples * numpy.exp(-2j * math.pi * frequency * (grid - start)))


def loop_gain(v_forward, v_back, i_branch, i_injected):
    """Middlebrook's loop gain from the voltage run and the current run.

    v_forward and v_back are the switch-end and gate phasors of the voltage
    run, i_branch the current through the break source in the current run
    and i_injected the injected current there.
    """
    t_v = -v_forward / v_back
    leaving = -i_branch / i_injected
    t_i = -leaving / (leaving + 1)
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def margin(frequencies, gains):
    """Crossing frequency and phase margin, interpolated in log frequency."""
    magnitude = numpy.abs(gains)
    below = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise ValueError("the loop gain does not cross unity inside the frequencies run")
    k = int(below[0])
    x0, x1 = math.log(frequencies[k]), math.log(frequencies[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = numpy.unwrap(numpy.angle(gains))
    angle = phase[k] + (x - x0) * (phase[k + 1] - phase[k]) / (x1 - x0)
    return math.exp(x), 180.0 + math.degrees(angle)


def run_frequency(folder, frequency_mhz):
    frequency = frequency_mhz * 1e6
    start = SETTLE_NS * 1e-9
    end = start + CYCLES / frequency
    step = min(0.05e-9, 1 / (frequency * 200))
    results = {}
    for kind in ("voltage", "current"):
        if kind == "voltage":
            vsource = f"dc 0 sin(0 {INJECT_V:g} {frequency:g} {start:g})"
            isource = "dc 0"
        else:
            vsource = "dc 0"
            isource = f"dc 0 sin(0 {INJECT_I:g} {frequency:g} {start:g})"
        body = DECK.replace("VSOURCE", vsource).replace("ISOURCE", isource)
        body = body.replace("STEP", f"{step:g}").replace("END", f"{end:g}")
        name = f"loop_{frequency_mhz:g}mhz_{kind}"
        spice.run(name, body)
        data = numpy.loadtxt(os.path.join(folder, "injection.txt"), ndmin=2)
        if data.shape[1] != 12 or data.shape[0] < 100:
            raise spice.SimulationError(f"{name}: injection record has shape {data.shape}")
        os.replace(os.path.join(folder, "injection.txt"), os.path.join(folder, name + ".txt"))
        time = data[:, 0]
        columns = [data[:, 2 * k + 1] for k in range(6)]
        results[kind] = [phasor(time, column, frequency, start) for column in columns]
    gains = {}
    injected = INJECT_I * numpy.exp(-0.5j * math.pi)
    for index, memory in enumerate(MEMORIES):
        forward, back = results["voltage"][2 * index], results["voltage"][2 * index + 1]
        branch = results["current"][4 + index]
        gains[memory] = loop_gain(forward, back, branch, injected)
    return gains


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    gains = {memory: [] for memory in MEMORIES}
    for frequency in FREQUENCIES_MHZ:
        for memory, gain in run_frequency(folder, frequency).items():
            gains[memory].append(gain)
            print(f"  {memory} {frequency:g} MHz: {20 * math.log10(abs(gain)):.2f} dB "
                  f"{math.degrees(numpy.angle(gain)):.1f} deg")
    frequencies = numpy.array(FREQUENCIES_MHZ, dtype=float) * 1e6
    for memory in MEMORIES:
        crossing, phase_margin = margin(frequencies, numpy.array(gains[memory]))
        print(f"crossing_{memory}_hz = {crossing:.4g}")
        print(f"phase_margin_{memory}_deg = {phase_margin:.2f}")
        print(f"phase_margin_deg = {phase_margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
