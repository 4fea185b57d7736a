# ------------------------------------------------------------------------------
# test_stress.py    worst device peak and its probe lines
# ------------------------------------------------------------------------------
import pytest

from sicell import netlist, stress


@pytest.mark.parametrize("first, second", [(1.71, 1.32), (1.32, 1.71)])
def test_worst_picks_highest_either_order(first, second):
    peaks = {("xa", "gs"): first, ("xb", "ds"): second}
    assert stress.worst(peaks)[1] == 1.71


def test_no_peaks_fails():
    with pytest.raises(netlist.NetlistError):
        stress.worst({})


def test_probe_lines_name_ground_as_zero():
    lines = stress.probe([("xa", "d", "0", "s")])
    assert lines[0] == "let peak = vecmax(abs(0 - v(s)))"
    assert lines[1] == 'echo "peak_0_gs = $&peak"'
    assert len(lines) == 6
