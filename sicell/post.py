# ------------------------------------------------------------------------------
# post.py    figures of the transient benches
# ------------------------------------------------------------------------------
import os
import sys

import numpy

from sicell import samples, thd

SETTLE = 5
CYCLES = 7
RECORD = 128
SINE_SETTLE = 8
FULL_SCALE = 10e-6


def pattern_figures(inputs, outputs, settle=SETTLE):
    """Error of each output sample against the input sample one period before."""
    if len(inputs) != len(outputs) or len(inputs) < settle + 2:
        raise ValueError("input and output records differ in length or are too short")
    errors = outputs[settle + 1:] + inputs[settle:-1]
    previous = inputs[settle:-1]
    figures = {"worst_error_na": float(numpy.max(numpy.abs(errors))) * 1e9}
    for name, level in (("error_pos10_na", FULL_SCALE), ("error_neg10_na", -FULL_SCALE)):
        picked = numpy.abs(previous - level) < 0.05 * FULL_SCALE
        if not numpy.any(picked):
            raise ValueError(f"no input sample at {level * 1e6:+.0f} uA")
        figures[name] = float(numpy.max(numpy.abs(errors[picked]))) * 1e9
    return figures


def step_gain_error(inputs, outputs, sign):
    """Gain error of the first output sample after a step of the given sign, pedestal removed."""
    moved = numpy.nonzero(sign * inputs > 0.5 * FULL_SCALE)[0]
    if len(moved) == 0:
        raise ValueError(f"no step of sign {sign:+d} in the input")
    first = int(moved[0])
    if first < 1 or first + 1 >= len(outputs):
        raise ValueError("the step has no sample before it or after it")
    gain = -(outputs[first + 1] - outputs[first]) / (inputs[first] - inputs[first - 1])
    return 100.0 * (gain - 1.0)


def step_residual(inputs, held, sign):
    """Residual of the first held gate level after a step, as a share of the step in the gate.

    held[k] is the gate level that holds input sample k. The step level must
    last three samples, and the third is taken as settled.
    """
    moved = numpy.nonzero(sign * inputs > 0.5 * FULL_SCALE)[0]
    if len(moved) == 0:
        raise ValueError(f"no step of sign {sign:+d} in the input")
    first = int(moved[0])
    if first < 1 or first + 2 >= min(len(inputs), len(held)):
        raise ValueError("the step has no sample before it or too few after it")
    if not numpy.all(numpy.abs(inputs[first:first + 3] - inputs[first]) < 0.01 * FULL_SCALE):
        raise ValueError("the step level does not last three samples")
    before, start, settled = held[first - 1], held[first], held[first + 2]
    if settled == before:
        raise ValueError("the held gate did not move with the step")
    return 100.0 * (start - settled) / (settled - before)


def held_levels(time, gate, own_phase, sample_ends, high):
    """Gate level just before each fall of the other memory's early phase, one per input sample."""
    ends = samples.fall_starts(time, own_phase, high) - samples.LEAD
    levels = []
    for end in sample_ends:
        later = ends[ends > end]
        if len(later) == 0:
            break
        levels.append(samples.window_mean(time, gate, later[0]))
    return numpy.array(levels)


def zero_figures(inputs, outputs, settle=SETTLE):
    if len(inputs) != len(outputs) or len(inputs) < settle + 2:
        raise ValueError("input and output records differ in length or are too short")
    pedestal = abs(float(numpy.mean(outputs[settle:])))
    offset = float(numpy.mean(outputs[settle + 1:] + inputs[settle:-1]))
    return {"pedestal_na": pedestal * 1e9, "offset_na": offset * 1e9}


def sine_figures(outputs, settle, record=RECORD, cycles=CYCLES):
    if settle < SINE_SETTLE:
        raise ValueError(f"{settle} settling periods, need {SINE_SETTLE}")
    if len(outputs) < settle + record:
        raise ValueError(f"{len(outputs)} samples, need {settle + record}")
    return {"thd_dbc": float(thd.thd_dbc(outputs[settle:settle + record], cycles))}


def read_samples(folder, vdd):
    time, columns = samples.read_columns(os.path.join(folder, "wave.txt"), ("iin", "iout", "p1e"))
    inputs = samples.take(time, columns["iin"], columns["p1e"], vdd)
    outputs = samples.take(time, columns["iout"], columns["p1e"], vdd)
    return inputs, outputs


def settling_figures(folder, vdd, inputs):
    """A's residual in its hold (p2), and B's in its hold in the next p1, which carries A's."""
    time, columns = samples.read_columns(os.path.join(folder, "gates.txt"), ("ga", "gb", "p1e", "p2e"))
    ends = samples.fall_starts(time, columns["p1e"], vdd) - samples.LEAD
    ends = ends[ends - samples.WIDTH >= time[0]]
    if len(ends) != len(inputs):
        raise ValueError("gate record and pin record have different samples")
    held_a = held_levels(time, columns["ga"], columns["p2e"], ends, vdd)
    held_b = held_levels(time, columns["gb"], columns["p1e"], ends + samples.LEAD + 1e-12, vdd)
    figures = {}
    for name, held in (("a", held_a), ("b", held_b)):
        residuals = [step_residual(inputs, held, sign) for sign in (+1, -1)]
        figures[f"settling_{name}_pos_pct"] = residuals[0]
        figures[f"settling_{name}_neg_pct"] = residuals[1]
    figures["settling_pct"] = max(abs(figures["settling_b_pos_pct"]), abs(figures["settling_b_neg_pct"]))
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pattern", "step", "zero", "thd"):
        raise ValueError("usage: python3 -m sicell.post pattern|step|zero|thd")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs, outputs = read_samples(folder, vdd)
    kind = argv[1]
    if kind == "pattern":
        figures = pattern_figures(inputs, outputs)
    elif kind == "step":
        positive = step_gain_error(inputs, outputs, +1)
        negative = step_gain_error(inputs, outputs, -1)
        figures = {"gain_error_pos_pct": positive, "gain_error_neg_pct": negative}
        print(f"gain_error_pct = {positive:.4f}")
        print(f"gain_error_pct = {negative:.4f}")
        # Without settling figures their rows fail as unmeasured, while the
        # gain error, which a broken hold can still produce, is printed.
        try:
            figures.update(settling_figures(folder, vdd, inputs))
        except ValueError as error:
            print(f"post: no settling figures: {error}", file=sys.stderr)
    elif kind == "zero":
        figures = zero_figures(inputs, outputs)
    else:
        figures = sine_figures(outputs, len(outputs) - RECORD)
    figures["samples"] = len(outputs)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, KeyError, OSError) as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
