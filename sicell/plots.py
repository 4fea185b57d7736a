# ------------------------------------------------------------------------------
# plots.py    datasheet figures from recorded runs
# ------------------------------------------------------------------------------
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from sicell import relation  # noqa: E402

CORNER_ORDER = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m sicell.plots RECORDS OUT")
    relation_figure(sys.argv[1], sys.argv[2])
    switch_figure(sys.argv[1], sys.argv[2])
