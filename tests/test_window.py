# ------------------------------------------------------------------------------
# test_window.py    gate levels, switch map, conductance and device roles
# ------------------------------------------------------------------------------
import numpy
import pytest

from sicell import netlist, spice, window

PLATEAUS = (-10.5, -10.0, -9.5, -0.5, 0.0, 0.5, 9.5, 10.0, 10.5)


def square_law(currents, threshold=0.45, k=400e-6):
    return [threshold + numpy.sqrt(2 * (20 + i) * 1e-6 / k) for i in currents]


def test_gate_levels_and_gm_of_a_square_law_device():
    levels = window.gate_levels(PLATEAUS, square_law(PLATEAUS))
    for current in (10.0, 20.0, 30.0):
        level, gm = levels[current]
        assert level == pytest.approx(0.45 + numpy.sqrt(2 * current * 1e-6 / 400e-6), abs=1e-9)
        assert gm == pytest.approx(numpy.sqrt(2 * 400e-6 * current * 1e-6), rel=1e-3)


def test_gate_levels_in_either_order():
    order = list(reversed(PLATEAUS))
    assert window.gate_levels(order, square_law(order))[10.0] == pytest.approx(
        window.gate_levels(PLATEAUS, square_law(PLATEAUS))[10.0])


def test_gate_level_that_falls_fails():
    gates = square_law(PLATEAUS)
    gates[4], gates[5] = gates[5], gates[4]
    with pytest.raises(spice.SimulationError):
        window.gate_levels(PLATEAUS, gates)


def test_worst_resistance_inside_the_levels():
    levels = numpy.array([0.3, 0.4, 0.5, 0.6, 0.7])
    resistance = numpy.array([9e3, 4e3, 5e3, 3e3, 20e3])
    assert window.worst_resistance(levels, resistance, 0.4, 0.6) == pytest.approx(5e3)
    assert window.worst_resistance(levels[::1], resistance, 0.55, 0.65) == pytest.approx(11.5e3)


def test_levels_outside_the_map_fail():
    with pytest.raises(spice.SimulationError):
        window.worst_resistance(numpy.array([0.3, 0.9]), numpy.array([1e3, 1e3]), 0.2, 0.5)


def test_conductance_against_the_sampling_level():
    drain = numpy.linspace(0.40, 0.80, 81)
    current = 20e-6 + 10e-9 * (drain - 0.6)
    current[-5:] += 5e-9 * (drain[-5:] - drain[-6])
    ratio = window.conductance_ratio(drain, current, 0.6, 100e-6)
    slope_at_top = (current[-1] - 20e-6) / 0.2
    assert ratio == pytest.approx(slope_at_top / 100e-6)
    assert ratio > 1e-4


def test_conductance_needs_the_sampling_level_inside():
    drain = numpy.linspace(0.4, 0.5, 11)
    with pytest.raises(spice.SimulationError):
        window.conductance_ratio(drain, drain * 0, 0.6, 1e-4)


MEMORY = """
.subckt si_bootstrap vdd vss a b on onb
xs a gate b vss sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt si_booster vdd vss sense ref out vbp vcp vbn
xpair out sense tail vss sg13_lv_nmos w=1u l=1u
.ends
.subckt si_memory vdd vss in d s g ph phb phe pheb vbp vcp vrj vbn
xm x g vss vss sg13_lv_nmos w=1u l=0.13u
xc d r x vss sg13_lv_nmos w=1u l=0.13u
xa r x vss vss sg13_lv_nmos w=1u l=1u
xl r vbp vdd vdd sg13_lv_pmos w=1u l=1u
xj j vbp vdd vdd sg13_lv_pmos w=1u l=1u
xjc d gc j vdd sg13_lv_pmos w=1u l=1u
xjb vdd vss j vrj gc vbp vcp vbn si_booster
xsn vdd vss d s phe pheb si_bootstrap
xsp d pheb s vdd sg13_lv_pmos w=0.3u l=0.13u
xin vdd vss d in ph phb si_bootstrap
xip in phb d vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
"""


def test_memory_roles():
    roles = window.memory_devices(netlist.subcircuits(MEMORY))
    assert [device.name for device in roles["stack"]] == ["xmem.xj", "xmem.xjc"]
    assert [device.name for device in roles["core"]] == ["xmem.xm", "xmem.xc"]
    assert [device.name for device in roles["booster"]] == ["xmem.xa", "xmem.xl", "xmem.xjb.xpair"]
    assert window.booster_outputs(netlist.subcircuits(MEMORY)) == ["xmem.gc"]


def test_unknown_memory_device_fails():
    extra = MEMORY.replace("xsp d", "xnew j vbp vdd vdd sg13_lv_pmos w=1u l=1u\nxsp d")
    with pytest.raises(netlist.NetlistError):
        window.memory_devices(netlist.subcircuits(extra))
