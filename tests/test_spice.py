# ------------------------------------------------------------------------------
# test_spice.py    figure lines and netlist parameters
# ------------------------------------------------------------------------------
import pytest

from sicell import spice, units


def test_figures_read():
    text = "gain_error_pct = -0.125\nnoise   =  3.2e-08\nvg                  =  5.495686e-01\n"
    assert spice.read_figures(text) == {"gain_error_pct": -0.125, "noise": 3.2e-08, "vg": 0.5495686}


def test_meas_with_window_text_is_not_a_figure():
    assert spice.read_figures("ih = 3.38e-08 from= 1.44e-07 to= 1.45e-07") == {}


def test_failed_meas_is_an_error():
    with pytest.raises(spice.SimulationError):
        spice.check_log(" meas tran vg find v(g) at=2e-08 failed!\n")


def test_timestep_failure_is_an_error():
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")


def test_clean_log_passes():
    spice.check_log("Note: Simulation executed from .control section\n")


def test_recovered_operating_point_passes():
    spice.check_log("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")


def test_aborted_run_is_an_error():
    with pytest.raises(spice.SimulationError):
        spice.check_log("tran simulation(s) aborted\n")


def test_subcircuit_parameters():
    netlist = ".subckt other a b w=1u\n.ends\n.subckt si_memory vdd vss in d\n+ wn=0.5u wp=0.67u\nX1 a b c\n"
    assert spice.subcircuit_parameters(netlist, "si_memory") == {"wn": "0.5u", "wp": "0.67u"}
    with pytest.raises(spice.SimulationError):
        spice.subcircuit_parameters(netlist, "si_mirror")


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("10meg", 1e7), ("3", 3.0), ("2.5e-3", 2.5e-3), ("15fF", 15e-15)])
def test_units(text, value):
    assert units.parse(text) == pytest.approx(value)


def test_unit_garbled_fails():
    with pytest.raises(ValueError):
        units.parse("u0.5")
