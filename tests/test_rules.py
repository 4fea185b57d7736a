# ------------------------------------------------------------------------------
# test_rules.py    latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------
import os
import random
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from sicell import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                           "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layer numbers are written out here, not taken from the module, so that a
# swapped layer in the module shows up as a wrong answer.
ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL5: "Metal5", TOPMETAL2: "TopMetal2"}
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def write_gds(path, boxes, name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "sicell.rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Layer table
# ------------------------------------------------------------------------------
def test_layers_match_the_kit_table():
    sources = {}
    for entry in ElementTree.parse(LAYER_TABLE).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = tuple(int(part) for part in source.split("@")[0].split("/"))
    expected = {
        "Activ.drawing": rules.ACTIV, "nSD.drawing": rules.NSD, "nSD.block": rules.NSD_BLOCK,
        "pSD.drawing": rules.PSD, "IND.drawing": rules.IND, "NWell.drawing": rules.NWELL,
        "PWell.drawing": rules.PWELL, "PWell.block": rules.PWELL_BLOCK,
    }
    expected.update({f"{name}.drawing": layer for name, layer in rules.METALS.items()})
    for name, layer in expected.items():
        assert sources[name] == layer, name


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_n_plus_at_19_5_um_passes(tmp_path):
    result = rules.measure(write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 20.5, 1))]))
    assert result["lu_b_worst_um"] == pytest.approx(19.5, abs=0.002)
    assert result["lu_b_beyond"] == []


def test_n_plus_at_20_5_um_fails(tmp_path):
    result = rules.measure(write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 21.5, 1))]))
    assert result["lu_b_worst_um"] == pytest.approx(20.5, abs=0.002)
    [box] = result["lu_b_beyond"]
    assert box.left == pytest.approx(21.0, abs=0.002)
    assert box.right == pytest.approx(21.5, abs=0.002)


def test_distance_is_euclidean(tmp_path):
    # far corner (10, 13) against tie corner (1, 1): 9 by 12 um
    result = rules.measure(write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 5, 10, 13))]))
    assert result["lu_b_worst_um"] == pytest.approx(15.0, abs=0.002)


def test_worst_point_inside_a_tie_ring(tmp_path):
    # the centre of the N+ square is 19.5 um from every side of the ring
    sides = ((0, 0, 60, 10.5), (0, 49.5, 60, 60), (0, 0, 10.5, 60), (49.5, 0, 60, 60))
    ring = [(ACTIV, box) for box in sides] + [(PSD, box) for box in sides]
    result = rules.measure(write_gds(tmp_path / "a.gds", ring + [(ACTIV, (29, 29, 31, 31))]))
    assert result["lu_b_worst_um"] == pytest.approx(19.5, abs=0.002)


def test_n_plus_in_nwell_is_ignored(tmp_path):
    boxes = TIE + [(ACTIV, (5, 0, 10, 1)), (NWELL, (38, -2, 50, 3)), (ACTIV, (40, 0, 48, 1))]
    result = rules.measure(write_gds(tmp_path / "a.gds", boxes))
    assert result["lu_b_worst_um"] == pytest.approx(9.0, abs=0.002)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    boxes = TIE + [(ACTIV, (5, 0, 15, 1)), (NWELL, (15.5, -2, 18, 3)), (ACTIV, (16, 0, 17, 1)), (PSD, (15.8, -0.2, 17.2, 1.2))]
    result = rules.measure(write_gds(tmp_path / "a.gds", boxes))
    assert result["lu_b_worst_um"] == pytest.approx(14.0, abs=0.002)


def test_blocked_activ_is_not_n_plus(tmp_path):
    boxes = TIE + [(ACTIV, (5, 0, 10, 1)), (ACTIV, (40, 0, 48, 1)), (NSD_BLOCK, (39, -1, 49, 2))]
    result = rules.measure(write_gds(tmp_path / "a.gds", boxes))
    assert result["lu_b_worst_um"] == pytest.approx(9.0, abs=0.002)


def test_tie_in_a_placed_subcell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    tie = layout.create_cell("TIE")
    for layer, box in TIE:
        tie.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(30, 0))))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(5, 0, 20, 1))
    layout.write(str(tmp_path / "a.gds"))
    result = rules.measure(str(tmp_path / "a.gds"))
    assert result["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_n_plus_without_any_tie_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", [(ACTIV, (5, 0, 10, 1))])
    with pytest.raises(rules.LayoutError, match="no substrate tie"):
        rules.measure(path)


def test_no_n_plus_has_nothing_to_check(tmp_path):
    result = rules.measure(write_gds(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.2))]))
    assert result == {"lu_b_worst_um": 0.0, "lu_b_beyond": [], "wide_space": []}


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def two_lines(layer, width, gap, run, length=None, other=None):
    """Lines along x, the second above the first, facing over exactly `run` um."""
    length = length or run
    other = other or width
    start = length - run
    return [(layer, (0, 0, length, width)), (layer, (start, width + gap, start + length, width + gap + other))]


WIDE_CASES = [
    # layer    width   gap    run  length  rules
    (METAL1,    0.31,  0.21,  1.2,  None,  ["M1.e"]),
    (METAL1,    0.31,  0.23,  1.2,  None,  []),
    (METAL1,    0.31,  0.21,  0.9,  None,  []),
    (METAL1,    0.30,  0.21,  1.2,  None,  []),
    (METAL1,    0.31,  0.21,  1.0,  None,  []),
    (METAL2,    0.31,  0.23,  1.2,  None,  []),
    (METAL3,    0.40,  0.23,  1.2,  None,  ["Mn.e"]),
    (METAL3,    0.40,  0.25,  1.2,  None,  []),
    (METAL3,    0.39,  0.23,  1.2,  None,  []),
    (METAL1,   10.5,   0.55, 10.5,  None,  ["M1.f"]),
    (METAL1,   10.5,   0.65, 10.5,  None,  []),
    (METAL5,   10.5,   0.55, 10.5,  None,  ["Mn.f"]),
    (METAL5,   10.5,   0.55,  9.5, 20.0,   []),
    (TOPMETAL2, 5.5,   4.9,  55.0,  None,  ["TM2.bR"]),
    (TOPMETAL2, 5.5,   5.1,  55.0,  None,  []),
    (TOPMETAL2, 5.5,   4.9,  45.0,  None,  []),
]


@pytest.mark.parametrize("layer, width, gap, run, length, expected", WIDE_CASES)
def test_wide_spacing(tmp_path, layer, width, gap, run, length, expected):
    result = rules.measure(write_gds(tmp_path / "a.gds", two_lines(layer, width, gap, run, length)))
    assert [item["rule"] for item in result["wide_space"]] == expected
    for item in result["wide_space"]:
        assert item["layer"] == LAYER_NAMES[layer]
        assert item["space_um"] == pytest.approx(gap, abs=0.0005)
        assert item["run_um"] == pytest.approx(run, abs=0.0005)
        assert width < item["place"].y < width + gap


def test_narrow_line_beside_a_wide_one(tmp_path):
    boxes = two_lines(METAL1, 0.31, 0.21, 1.2, other=0.16)
    [item] = rules.measure(write_gds(tmp_path / "a.gds", boxes))["wide_space"]
    assert (item["rule"], item["layer"]) == ("M1.e", "Metal1")


def test_narrow_lines_are_not_checked(tmp_path):
    boxes = two_lines(METAL1, 0.2, 0.19, 5.0)
    assert rules.measure(write_gds(tmp_path / "a.gds", boxes))["wide_space"] == []


def test_inductor_area_skips_topmetal2(tmp_path):
    boxes = two_lines(TOPMETAL2, 5.5, 4.9, 55.0) + [(IND, (-5, -5, 60, 25))]
    assert rules.measure(write_gds(tmp_path / "a.gds", boxes))["wide_space"] == []


# ------------------------------------------------------------------------------
# Command line and broken input
# ------------------------------------------------------------------------------
def test_clean_layout_exits_zero(tmp_path):
    path = write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 20.5, 1))] + two_lines(METAL1, 0.31, 0.23, 1.2))
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lu_b_worst_um = 19.500", "wide_space_violations = 0"]


def test_violations_exit_non_zero_with_places(tmp_path):
    path = write_gds(tmp_path / "a.gds", TIE + [(ACTIV, (5, 0, 21.5, 1))] + two_lines(METAL1, 0.31, 0.21, 1.2))
    done = run(path, "TOP")
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0] == "lu_b_worst_um = 20.500"
    assert lines[1].startswith("LU.b") and "(21.250, 0.500) um" in lines[1]
    assert lines[2] == "wide_space_violations = 1"
    assert lines[3].startswith("M1.e") and "space 0.210 um" in lines[3] and "(0.600, 0.415) um" in lines[3]


def test_missing_file_exits_non_zero(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode != 0 and "no such file" in done.stderr
    assert "lu_b_worst_um" not in done.stdout


def garbled(path, kind):
    data = open(write_gds(path, TIE + [(ACTIV, (5, 0, 20.5, 1))]), "rb").read()
    if kind == "empty":
        data = b""
    elif kind == "random":
        data = random.Random(7).randbytes(2000)
    elif kind == "text":
        data = b"lu_b_worst_um = 0\n" * 20
    elif kind == "truncated":
        data = data[:len(data) // 2]
    elif kind == "overwritten":
        data = data[:40] + b"\xff" * 20 + data[60:]
    elif kind == "trailing":
        data = data + b"junk"
    path.write_bytes(data)
    return str(path)


@pytest.mark.parametrize("kind", ["empty", "random", "text", "truncated", "overwritten", "trailing"])
def test_broken_file_fails(tmp_path, kind):
    with pytest.raises(rules.LayoutError):
        rules.measure(garbled(tmp_path / "a.gds", kind))


def test_garbled_file_exits_non_zero(tmp_path):
    done = run(garbled(tmp_path / "a.gds", "truncated"))
    assert done.returncode != 0 and done.stderr.startswith("rules:")


def test_top_cell_must_be_known(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 0.2))
    path = str(tmp_path / "a.gds")
    layout.write(path)
    with pytest.raises(rules.LayoutError, match="one top cell"):
        rules.measure(path)
    with pytest.raises(rules.LayoutError, match="no cell"):
        rules.measure(path, "C")
    assert rules.measure(path, "B")["wide_space"] == []


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    layout.write(str(tmp_path / "a.gds"))
    with pytest.raises(rules.LayoutError, match="no shapes"):
        rules.measure(str(tmp_path / "a.gds"))
