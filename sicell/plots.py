# ------------------------------------------------------------------------------
# plots.py    datasheet figures from recorded runs
# ------------------------------------------------------------------------------
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from sicell import post, relation, samples, thd, units  # noqa: E402

CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")

# the transient benches discard their start-up periods before 250 ns
SETTLED = 250e-9


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def corner_of(path, prefix):
    return os.path.basename(path)[len(prefix):-4]


def corner_rank(path):
    corner = corner_of(path, "relation_")
    return (CORNER_ORDER.index(corner), "") if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def relation_figure(records, out):
    files = sorted(glob.glob(os.path.join(records, "relation_*.csv")), key=corner_rank)
    if not files:
        raise FileNotFoundError(f"no relation_*.csv in {records}")
    figure, (lines, drift) = pyplot.subplots(1, 2, figsize=(7.6, 3.2), dpi=100,
                                              gridspec_kw={"width_ratios": [3, 2]})
    corners, slopes, intercepts = [], [], []
    for path in files:
        rows = [row for row in read_rows(path) if row["wp_um"]]
        wn = numpy.array([float(row["wn_um"]) for row in rows])
        wp = numpy.array([float(row["wp_um"]) for row in rows])
        slope, intercept, _ = relation.fit_line(wn, wp)
        corner = corner_of(path, "relation_")
        line = lines.plot(wn, wp, "o", markersize=3)[0]
        lines.plot(wn, slope * wn + intercept, "-", color=line.get_color(), linewidth=1,
                   label=f"{corner}: {slope:.3f} Wn {intercept:+.3f} um")
        corners.append(corner)
        slopes.append(slope)
        intercepts.append(intercept)
    lines.set_xlabel("gate switch NMOS width (um)")
    lines.set_ylabel("PMOS width for zero pedestal (um)")
    lines.grid(alpha=0.3)
    lines.legend(fontsize=7)

    # drift of the fitted line over the corners
    position = numpy.arange(len(corners))
    drift.plot(position, slopes, "o-", linewidth=1, label="slope")
    drift.set_xticks(position, corners, rotation=30, fontsize=7)
    drift.set_ylabel("slope")
    offset_axis = drift.twinx()
    offset_axis.plot(position, intercepts, "s--", color="tab:red", linewidth=1, label="offset")
    offset_axis.set_ylabel("offset (um)", color="tab:red")
    drift.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "relation.png"))
    pyplot.close(figure)


def switch_figure(records, out):
    files = sorted(glob.glob(os.path.join(records, "switch_map_*.csv")))
    if not files:
        raise FileNotFoundError(f"no switch_map_*.csv in {records}")
    figure, axes = pyplot.subplots(figsize=(4.2, 3.2), dpi=100)
    for path in files:
        rows = read_rows(path)
        level = [float(row["vg_v"]) for row in rows]
        resistance = [float(row["r_gate_kohm"]) for row in rows]
        axes.semilogy(level, resistance, label=corner_of(path, "switch_map_"), linewidth=1)
    axes.axhline(15, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(1, 1e4)
    axes.set_xlabel("memory gate level (V)")
    axes.set_ylabel("gate switch resistance (kohm)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "switch_map.png"))
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Transient runs of the step and thd benches
# ------------------------------------------------------------------------------
def run_conditions(folder):
    """Corner label from the deck's first line, and its supply."""
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        raise FileNotFoundError(f"missing deck {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    heading = re.match(r"\*\s*run at\s+(.+)", lines[0]) if lines else None
    if not heading:
        raise ValueError(f"{path}: no '* run at' title line")
    for line in lines:
        match = re.match(r"\.param\s+vdd\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            return heading.group(1), units.parse(match.group(1))
    raise ValueError(f"{path}: no .param vdd line")


def run_samples(folder):
    """Pin currents of a run and their samples, with the centre time of each window."""
    conditions, vdd = run_conditions(folder)
    time, columns = samples.read_columns(os.path.join(folder, "wave.txt"), ("iin", "iout", "p1e"))
    ends = samples.fall_starts(time, columns["p1e"], vdd) - samples.LEAD
    ends = ends[ends - samples.WIDTH >= time[0]]
    inputs = samples.take(time, columns["iin"], columns["p1e"], vdd)
    outputs = samples.take(time, columns["iout"], columns["p1e"], vdd)
    if len(inputs) != len(ends) or len(outputs) != len(ends):
        raise ValueError(f"{folder}: sample times and samples differ in number")
    return conditions, time, columns, ends - samples.WIDTH / 2, inputs, outputs


def spectrum_dbc(record, cycles):
    """Power of each bin of a coherent record against its fundamental, mean removed."""
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16 or not numpy.all(numpy.isfinite(record)):
        raise ValueError("the record must be a finite 1-D array of at least 16 samples")
    if not 0 < cycles < len(record) / 2:
        raise ValueError("the fundamental must lie below half the record length")
    power = numpy.abs(numpy.fft.rfft(record - record.mean())) ** 2
    if power[cycles] <= 0:
        raise ValueError("no fundamental in the record")
    return 10 * numpy.log10(numpy.maximum(power, 1e-30 * power[cycles]) / power[cycles])


def step_figure(folder, out):
    conditions, time, columns, centres, inputs, outputs = run_samples(folder)
    positive = post.step_gain_error(inputs, outputs, +1)
    negative = post.step_gain_error(inputs, outputs, -1)
    shown = time >= SETTLED
    picked = centres >= SETTLED

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 3.8), dpi=90, sharex=True)
    for axes, name, taken, colour in ((upper, "iin", inputs, "tab:blue"),
                                      (lower, "iout", outputs, "tab:red")):
        axes.plot(time[shown] * 1e9, columns[name][shown] * 1e6, color=colour, linewidth=0.6)
        axes.plot(centres[picked] * 1e9, taken[picked] * 1e6, "o", color="black", markersize=3,
                  label="sample")
        axes.set_ylabel(f"{name} (uA)")
        axes.set_ylim(-13, 13)
        axes.grid(alpha=0.3)
    upper.legend(fontsize=7, loc="upper right")
    upper.set_title(f"step bench at {conditions}: gain error {positive:+.2f}% (+10 uA), "
                    f"{negative:+.2f}% (-10 uA)", fontsize=8)
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def spectrum_figure(folder, out):
    conditions, _, _, centres, _, outputs = run_samples(folder)
    settle = len(outputs) - post.RECORD
    if settle < post.SINE_SETTLE:
        raise ValueError(f"{folder}: {len(outputs)} samples, need {post.RECORD + post.SINE_SETTLE}")
    record = outputs[settle:]
    level = spectrum_dbc(record, post.CYCLES)
    rate = 1 / numpy.median(numpy.diff(centres))
    frequency = numpy.arange(len(level)) * rate / post.RECORD / 1e6
    distortion = thd.thd_dbc(record, post.CYCLES)

    figure, axes = pyplot.subplots(figsize=(6.4, 3.0), dpi=90)
    floor = -140
    axes.vlines(frequency, floor, level, color="tab:blue", linewidth=1)
    axes.plot(frequency[post.CYCLES], level[post.CYCLES], "o", color="tab:blue", markersize=4)

    # harmonics 2 to 9, folded into the band as thd.py counts them
    for harmonic in range(2, thd.HARMONICS + 1):
        position = thd.folded_bin(harmonic, post.CYCLES, post.RECORD)
        axes.plot(frequency[position], level[position], "v", color="tab:red", markersize=4)
        axes.annotate(str(harmonic), (frequency[position], level[position]),
                      textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7,
                      color="tab:red")
    axes.set_ylim(floor, 10)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output (dBc)")
    axes.set_title(f"thd bench at {conditions}: {post.RECORD} output samples, "
                   f"THD {distortion:.1f} dBc", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "step":
        step_figure(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "spectrum":
        spectrum_figure(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] not in ("step", "spectrum"):
        relation_figure(sys.argv[1], sys.argv[2])
        switch_figure(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: python3 -m sicell.plots RECORDS OUT\n"
                 "       python3 -m sicell.plots step|spectrum RUN_FOLDER OUT.png")
