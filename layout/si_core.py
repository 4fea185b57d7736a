#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# si_core.py    layout of current memories A and B
# ------------------------------------------------------------------------------
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import gdstk                     # noqa: E402
import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Device sizes, per memory
# ------------------------------------------------------------------------------
# w is the total width in um. XM and XJ are split into ng single-finger units
# for the common-centroid rows, the others are drawn with ng fingers.
#              pcell    w      l      ng
SIZES = {
    "XM":  ("nmos",  1.0,   0.2,   2),
    "XC":  ("nmos",  8.0,   0.5,   2),
    "XA":  ("nmos",  6.0,   1.0,   2),
    "XL":  ("pmos",  4.0,   4.0,   1),
    "XJ":  ("pmos",  16.0,  4.0,   2),
    "XJC": ("pmos",  32.0,  1.0,   4),
    "XSN": ("nmos",  0.6,   0.13,  1),
    "XSP": ("pmos",  0.77,  0.13,  1),
    "XIN": ("nmos",  2.0,   0.13,  1),
    "XIP": ("pmos",  2.0,   0.13,  1),
}
CAP = 16.0        # XCH, side of the square cap_cmim

# ------------------------------------------------------------------------------
# Spacing, in um
# ------------------------------------------------------------------------------
GRID      = 0.005
TRACK     = 0.7     # pitch of routing tracks in a channel
WIRE      = 0.24    # Metal2 to Metal4 track width
GAP       = 1.2     # between neighbouring devices
UNIT_GAP  = 0.72    # between units of the memory row
RAIL      = 1.0     # supply rails on Metal1
CAP_GAP   = 4.2     # between the two MIMs, room for a shield
DROP      = 3.4     # distance of the gate drops from the axis

OUTFILE = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/si_core.gds")

# ------------------------------------------------------------------------------
# Layout, layers and drawing primitives
# ------------------------------------------------------------------------------
# The kit's PCells are made in a KLayout layout, which is only read for
# their shapes. Everything this script draws goes into the gdstk cell.
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = gdstk.Cell("si_core")
placed = []

# KLayout drops a PCell variant that nothing uses, so each one is also
# placed in a holder cell, which stays out of the output.
holder = layout.create_cell("si_core_devices")

LAYERS = {}
for entry in ElementTree.parse(KIT / "tech/sg13g2.lyp").getroot().iter("properties"):
    name, source = entry.findtext("name"), entry.findtext("source") or ""
    if name and "/" in source:
        number, datatype = source.split("@")[0].split("/")
        LAYERS[name] = (int(number), int(datatype))

METAL = {level: f"Metal{level}" for level in range(1, 6)}
VIA = {level: f"Via{level}" for level in range(1, 5)}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    number, datatype = LAYERS[name + ".drawing"]
    top.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                            layer=number, datatype=datatype))


# A run shorter than PAD_RUN takes the width of the via pads, because two
# pads on a thin run leave a notch between them.
PAD     = 0.4
PAD_RUN = 1.0


def hwire(level, y, x1, x2, width=WIRE):
    width = max(width, PAD) if abs(x2 - x1) < PAD_RUN and level > 1 else width
    rect(METAL[level], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(level, x, y1, y2, width=WIRE):
    width = max(width, PAD) if abs(y2 - y1) < PAD_RUN and level > 1 else width
    rect(METAL[level], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(x, y, bottom, upper):
    for level in range(bottom, upper):
        rect(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(bottom, upper + 1):
        half = 0.15 if level == 1 else PAD / 2
        rect(METAL[level], x - half, y - half, x + half, y + half)


def label(text, level, x, y):
    number, texttype = LAYERS[METAL[level] + ".text"]
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def place(cell, trans):
    """Record a PCell instance, turned into a gdstk reference on output."""
    holder.insert(db.DCellInstArray(cell.cell_index(), trans))
    placed.append((cell.cell_index(), trans))


def port(text, level, y, x_from, x_to):
    """A track run out to the block edge, labelled there."""
    hwire(level, y, x_from, x_to)
    label(text, level, x_to, y)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
class Device:
    """A kit PCell placed with a corner of its active at (x, y)."""

    def __init__(self, key, x, y, sign=-1, anchor="bottom", unit=False):
        pcell, w, l, ng = SIZES[key]
        if unit:
            w, ng = w / ng, 1
        cell = layout.create_cell(pcell, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        boxes = {}
        for name in ("Activ", "Metal1", "GatPoly"):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name + ".drawing"]))).merged()
            boxes[name] = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]

        # x is the inner edge, towards the axis, and B's side is mirrored
        flip = db.DTrans(db.DTrans.M90 if sign > 0 else db.DTrans.R0)
        active = boxes["Activ"][0].transformed(flip)
        left = x if sign > 0 else x - active.width()
        bottom = y - active.height() if anchor == "top" else y
        trans = db.DTrans(left - active.left, bottom - active.bottom) * flip
        place(cell, trans)

        self.sign = sign
        self.active = boxes["Activ"][0].transformed(trans)
        self.strips = sorted((box.transformed(trans) for box in boxes["Metal1"]), key=lambda box: box.left)
        self.gates = sorted((box.transformed(trans) for box in boxes["GatPoly"]), key=lambda box: box.left)
        self.inner = len(self.strips) - 1 if sign < 0 else 0
        self.outer = len(self.strips) - 1 - self.inner

    def strip(self, index, y):
        """Extend a source or drain strip on Metal1 to y, and return its x."""
        box = self.strips[index]
        rect("Metal1", box.left, min(box.bottom, y), box.right, max(box.top, y))
        return box.center().x

    def tap(self, index, y, level=2):
        x = self.strip(index, y)
        via(x, y, 1, level)
        return x

    def gate(self, side, end):
        """Poly bar over every finger, contacted at the inner or outer end or the centre."""
        a = self.active
        y1, y2 = (a.top + 0.18, a.top + 0.52) if side == "top" else (a.bottom - 0.52, a.bottom - 0.18)
        yc = (y1 + y2) / 2
        if end == "centre":
            xc = a.center().x
        else:
            right = (end == "inner") == (self.sign < 0)
            xc = a.right + 0.28 if right else a.left - 0.28
        rect("GatPoly", min(self.gates[0].left, xc - 0.15), y1, max(self.gates[-1].right, xc + 0.15), y2)
        rect("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        rect("Metal1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        return xc, yc

    def stub(self, side, end, y, level=2):
        """Gate contact, a Metal1 stub to the track at y, and a via up to it."""
        xc, yc = self.gate(side, end)
        vwire(1, xc, yc, y, 0.3)
        via(xc, y, 1, level)
        return xc

    def short(self, side, rail_y):
        """Dummy: gate, source and drain tied on Metal1 to the rail at rail_y."""
        self.gate(side, "centre")
        for index in range(len(self.strips)):
            self.strip(index, rail_y)
        edge = self.active.bottom if side == "bottom" else self.active.top
        rect("Metal1", self.strips[0].left, edge, self.strips[-1].right, rail_y)


def active_width(key, unit=False):
    pcell, w, l, ng = SIZES[key]
    return (1 if unit else ng) * (l + 0.38) + 0.3


def tie(pcell, x1, x2, yc, height):
    params = {"w": f"{snap(x2 - x1):g}u", "l": f"{height:g}u"}
    cell = layout.create_cell(pcell, "SG13_dev", params)
    place(cell, db.DTrans(snap(x1), snap(yc - height / 2)))


def cc_order(units, ends):
    """Common-centroid order, A outside and B inside, between the end cells."""
    half = ["a"] * (units // 2)
    return ends[::-1] + half + ["b"] * units + half + ends

# ------------------------------------------------------------------------------
# Floorplan, bottom to top
# ------------------------------------------------------------------------------
rail_vss  = CAP + 0.3                   # over the plates' upper margin
track_xb  = rail_vss + 1.25
track_xa  = track_xb + TRACK
row_n     = track_xa + 1.0              # memory, cascode and booster row
top_n     = row_n + max(SIZES[key][1] / SIZES[key][3] for key in ("XM", "XC", "XA"))
track_gb  = row_n + SIZES["XM"][1] / SIZES["XM"][3] + 0.8
track_ga  = track_gb + 2 * TRACK       # apart, to keep A and B from coupling
track_r   = top_n + 1.0
track_d   = track_r + TRACK
row_s     = track_d + 1.3               # NMOS switches
top_s     = row_s + max(SIZES["XSN"][1], SIZES["XIN"][1])
well_y    = top_s + 1.0
jump_d    = top_s + 0.5                 # Metal1 jumper between the switches
track_pin = top_s + 1.4
row_p     = top_s + 2.2                 # PMOS switches
top_p     = row_p + max(SIZES["XSP"][1], SIZES["XIP"][1])
spine     = row_p + SIZES["XSP"][1] / 2  # top of the held gate's Metal3
track_dau = top_p + 1.2
track_dbu = track_dau + TRACK
row_c     = track_dbu + 1.0             # J cascodes
top_c     = row_c + SIZES["XJC"][1] / SIZES["XJC"][3]
track_vcp = top_c + 1.0
track_ja  = track_vcp + TRACK
track_jb  = track_ja + TRACK
track_vbp = track_jb + TRACK
row_j     = track_vbp + 1.0             # J sources and booster loads
top_j     = row_j + SIZES["XJ"][1] / SIZES["XJ"][3]
rail_vdd  = top_j + 1.3

memory_order = cc_order(SIZES["XM"][3], ["dummy"])
memory_pitch = active_width("XM", unit=True) + UNIT_GAP
j_order      = cc_order(SIZES["XJ"][3], ["dummy", "load"])
j_pitch      = max(active_width("XJ", unit=True), active_width("XL")) + GAP

x_sn = DROP + 1.0                       # inner edges, from the axis
x_in = x_sn + active_width("XSN") + GAP + 0.2
x_c  = (len(memory_order) * memory_pitch - UNIT_GAP) / 2 + 1.8
x_a  = x_c + active_width("XC") + 2.0
x_jc = 2.8
EDGE = snap(max((len(j_order) * j_pitch - GAP) / 2 + 1.1, CAP_GAP / 2 + CAP + 1.0))   # ports end here

# ------------------------------------------------------------------------------
# Supplies and ties
# ------------------------------------------------------------------------------
rect("Metal1", -EDGE, rail_vss - RAIL / 2, EDGE, rail_vss + RAIL / 2)
tie("ptap1", -EDGE + 0.5, EDGE - 0.5, rail_vss, 0.78)
label("vss", 1, -EDGE + 0.3, rail_vss)

rect("Metal1", -EDGE, rail_vdd - RAIL / 2, EDGE, rail_vdd + RAIL / 2)
tie("ntap1", -EDGE + 0.5, EDGE - 0.5, rail_vdd, 1.0)
label("vdd", 1, -EDGE + 0.3, rail_vdd)
rect("NWell", -EDGE, well_y, EDGE, rail_vdd + 1.2)

# ------------------------------------------------------------------------------
# Hold capacitors on the axis, plates to vss, tops up to the gate tracks
# ------------------------------------------------------------------------------
# the plates share one Metal5 bottom, and a vss shield on TopMetal1 runs
# between the tops, because side by side they would couple A's gate to B's
rect("Metal5", -CAP_GAP / 2 - 0.6, -0.6, CAP_GAP / 2 + 0.6, CAP + 0.6)
rect("TopMetal1", -0.82, 0.44, 0.82, CAP + 2.4)
for y in (2.0, CAP / 2, CAP - 2.0):
    rect("TopVia1", -0.21, y - 0.21, 0.21, y + 0.21)

for sign, track in ((-1, track_ga), (1, track_gb)):
    left = -CAP_GAP / 2 - CAP if sign < 0 else CAP_GAP / 2
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"})
    place(cell, db.DTrans(snap(left), 0.0))
    for x in (left + 3.0, left + CAP / 2, left + CAP - 3.0):
        if abs(x) > DROP + 1.5:
            via(x, rail_vss, 1, 5)
    x = sign * DROP
    island = CAP + 1.6
    rect("TopMetal1", x - 0.82, CAP - 2.0, x + 0.82, island + 0.82)
    rect("TopVia1", x - 0.21, island - 0.21, x + 0.21, island + 0.21)
    rect("Metal5", x - 0.4, island - 0.4, x + 0.4, island + 0.4)
    via(x, island, 3, 5)
    vwire(3, x, island, spine)
    via(x, track, 2, 3)

# ------------------------------------------------------------------------------
# Memory row: XM units in common centroid, dummies at the ends
# ------------------------------------------------------------------------------
start = -(len(memory_order) * memory_pitch - UNIT_GAP) / 2
drains = {"a": [], "b": []}
gates = {"a": [], "b": []}
for index, owner in enumerate(memory_order):
    left = start + index * memory_pitch
    sign = 1 if left > 0 else -1
    unit = Device("XM", left if sign > 0 else left + active_width("XM", unit=True), row_n, sign, unit=True)
    if owner == "dummy":
        unit.short("bottom", rail_vss)
        continue
    unit.strip(unit.outer, rail_vss)
    drains[owner].append(unit.tap(unit.inner, track_xa if owner == "a" else track_xb))
    gates[owner].append(unit.stub("top", "centre", track_ga if owner == "a" else track_gb))

# ------------------------------------------------------------------------------
# Memory sides: A left of the axis, B mirrored to the right
# ------------------------------------------------------------------------------
devices = {}
nodes = {}
for sign, name in ((-1, "a"), (1, "b")):
    d = devices[name] = {
        "XC":  Device("XC", sign * x_c, row_n, sign),
        "XA":  Device("XA", sign * x_a, row_n, sign),
        "XSN": Device("XSN", sign * x_sn, top_s, sign, anchor="top"),
        "XIN": Device("XIN", sign * x_in, row_s, sign),
        "XSP": Device("XSP", sign * x_sn, row_p, sign),
        "XIP": Device("XIP", sign * x_in, top_p, sign, anchor="top"),
        "XJC": Device("XJC", sign * x_jc, row_c, sign),
    }
    n = nodes[name] = {}
    track_g, track_x = (track_ga, track_xa) if name == "a" else (track_gb, track_xb)

    # x: memory drains, cascode sources, booster gate
    xs = drains[name] + [d["XC"].tap(index, track_x) for index in range(0, len(d["XC"].strips), 2)]
    xs.append(d["XA"].stub("bottom", "inner", track_x))
    hwire(2, track_x, min(xs), max(xs))

    # booster sources
    for index in range(0, len(d["XA"].strips), 2):
        d["XA"].strip(index, rail_vss)

    # r: booster drain and cascode gate, the load joins from the J row
    n["r"] = [d["XA"].tap(1, track_r), d["XC"].stub("top", "outer", track_r)]

    # d: cascode drain to the input gate. The gate switch takes d only from
    # above, so that its held strip runs beside d for as short as possible.
    xd = [d["XC"].tap(index, track_d) for index in range(1, len(d["XC"].strips), 2)]
    xd.append(d["XIN"].tap(d["XIN"].inner, track_d))
    hwire(2, track_d, min(xd), max(xd))

    # g: each switch half joins the Metal3 drop to the capacitor from the
    # side. The halves are not joined by their own strips, which would run
    # beside d across the channel.
    for key in ("XSN", "XSP"):
        y = d[key].active.center().y
        hwire(1, y, d[key].strips[d[key].inner].center().x, sign * DROP)
        via(sign * DROP, y, 1, 3)
    xg = gates[name] + [sign * DROP]
    hwire(2, track_g, min(xg), max(xg))
    label("ga" if name == "a" else "gb", 2, sign * (DROP - 0.6), track_g)

    # transmission gates: NMOS strips meet the PMOS strips above
    d["XSN"].strip(d["XSN"].outer, d["XSP"].active.bottom)
    for index in (0, 1):
        d["XIN"].strip(index, d["XIP"].active.bottom)
    hwire(1, jump_d, d["XIN"].strips[d["XIN"].inner].center().x, d["XSN"].strips[d["XSN"].outer].center().x)

    # clocks: pads at the outer ends, Metal4 out to the block edge
    phases = ("p1", "p1b", "p1e", "p1eb") if name == "a" else ("p2", "p2b", "p2e", "p2eb")
    for key, bar, clock in zip(("XIN", "XIP", "XSN", "XSP"), ("bottom", "top") * 2, phases):
        xc, yc = d[key].gate(bar, "outer")
        via(xc, yc, 1, 4)
        port(clock, 4, yc, xc, sign * EDGE)

    # iin on A's input gate, db from B's jumper
    if name == "a":
        x_pin = d["XIN"].strips[d["XIN"].outer].center().x
        via(x_pin, track_pin, 1, 2)
        port("iin", 2, track_pin, x_pin, -EDGE)
    else:
        x_pin = (d["XIN"].strips[d["XIN"].inner].center().x + d["XSN"].strips[d["XSN"].outer].center().x) / 2
        via(x_pin, jump_d, 1, 2)
        vwire(2, x_pin, jump_d, track_pin)
        port("db", 2, track_pin, x_pin, EDGE)

    # J cascode: drains down to d, sources up to j, gate to vcp
    track_up = track_dau if name == "a" else track_dbu
    n["up"] = [d["XJC"].tap(index, track_up) for index in range(1, len(d["XJC"].strips), 2)]
    n["up"].append(d["XSP"].tap(d["XSP"].outer, track_up))
    n["j"] = [d["XJC"].tap(index, track_ja if name == "a" else track_jb)
              for index in range(0, len(d["XJC"].strips), 2)]
    n["vcp"] = d["XJC"].stub("top", "outer", track_vcp)

    # n-well ties beside the PMOS switches
    x_tie = sign * (x_in + active_width("XIN") + 1.2)
    tie("ntap1", x_tie - 0.5, x_tie + 0.5, top_p - 1.0, 1.0)
    via(x_tie, top_p - 1.0, 1, 3)
    vwire(3, x_tie, top_p - 1.0, rail_vdd)
    via(x_tie, rail_vdd, 1, 3)

# da runs from A's cascode to B's input gate, db ends at B's switch
xa_up = nodes["a"]["up"] + [devices["b"]["XIP"].tap(devices["b"]["XIP"].outer, track_dau)]
hwire(2, track_dau, min(xa_up), max(xa_up))
label("da", 2, 0.0, track_dau)
hwire(2, track_dbu, min(nodes["b"]["up"]), max(nodes["b"]["up"]))

# ------------------------------------------------------------------------------
# J row: booster loads, dummies and XJ units in common centroid
# ------------------------------------------------------------------------------
start = -(len(j_order) * j_pitch - GAP) / 2
j_drains = {"a": [], "b": []}
vbp = []
for index, owner in enumerate(j_order):
    left = start + index * j_pitch
    sign = 1 if left > 0 else -1
    width = active_width("XL") if owner == "load" else active_width("XJ", unit=True)
    inner = left if sign > 0 else left + width
    if owner == "load":
        name = "a" if sign < 0 else "b"
        load = Device("XL", inner, top_j, sign, anchor="top")
        load.strip(load.outer, rail_vdd)
        nodes[name]["r"].append(load.tap(load.inner, track_r))
        hwire(2, track_r, min(nodes[name]["r"]), max(nodes[name]["r"]))
        vbp.append(load.stub("bottom", "outer", track_vbp))
        continue
    unit = Device("XJ", inner, row_j, sign, unit=True)
    if owner == "dummy":
        unit.short("top", rail_vdd)
        continue
    unit.strip(unit.outer, rail_vdd)
    j_drains[owner].append(unit.tap(unit.inner, track_ja if owner == "a" else track_jb))
    vbp.append(unit.stub("bottom", "outer", track_vbp))

for name, track in (("a", track_ja), ("b", track_jb)):
    xj = j_drains[name] + nodes[name]["j"]
    hwire(2, track, min(xj), max(xj))

port("vbp", 2, track_vbp, min(vbp), EDGE)
hwire(2, track_vbp, min(vbp), -EDGE)
port("vcp", 2, track_vcp, nodes["a"]["vcp"], EDGE)
hwire(2, track_vcp, nodes["a"]["vcp"], -EDGE)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The PCells pass through a GDS of their own, which gdstk reads back. A
# mirrored unit (M90 in KLayout) is an x reflection turned by 180 degrees.
OUTFILE.parent.mkdir(parents=True, exist_ok=True)
devices = OUTFILE.with_name(OUTFILE.stem + "_devices.gds")
layout.write(str(devices))
library = gdstk.Library("si_core", unit=1e-6, precision=1e-9)
kit_cells = {cell.name: cell for cell in gdstk.read_gds(str(devices), unit=1e-6).cells
             if cell.name not in ("si_core_devices", "$$$CONTEXT_INFO$$$")}
library.add(*kit_cells.values())
for index, trans in placed:
    if trans.rot not in {db.DTrans(code).rot for code in (db.DTrans.R0, db.DTrans.M90)}:
        raise SystemExit(f"unit placed with {trans}, which the reference below does not carry")
    mirrored = trans.is_mirror()
    top.add(gdstk.Reference(kit_cells[layout.cell_name(index)], (trans.disp.x, trans.disp.y),
                            rotation=math.pi if mirrored else 0.0, x_reflection=mirrored))
library.add(top)
library.write_gds(str(OUTFILE))
(x1, y1), (x2, y2) = top.bounding_box()
print(f"wrote {OUTFILE}: {x2 - x1:.2f} x {y2 - y1:.2f} um")
