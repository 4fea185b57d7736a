# ------------------------------------------------------------------------------
# test_plots.py    spectrum and sample times of the datasheet plots
# ------------------------------------------------------------------------------
import os
import shutil

import numpy
import pytest

from conftest import CASES
from sicell import plots

COUNT = 128
CYCLES = 7
PHASE = 2 * numpy.pi * CYCLES * numpy.arange(COUNT) / COUNT
DECK = "* run at tt, 1.2 V, 27 C\n.temp 27\n.param vdd=1.2\n"


def run_folder(path, deck=DECK, wave=True):
    path.mkdir(exist_ok=True)
    (path / "run.sp").write_text(deck)
    if wave:
        shutil.copy(os.path.join(CASES, "wave_two_periods.txt"), path / "wave.txt")
    return str(path)


# spectrum
def test_fundamental_is_zero_dbc():
    level = plots.spectrum_dbc(8e-6 * numpy.sin(PHASE) + 20e-6, CYCLES)
    assert level[CYCLES] == pytest.approx(0.0, abs=1e-9)
    assert level[0] < -200


def test_second_harmonic_level():
    # 1% and 2% second harmonic: -40 dBc and 6 dB above it, in bin 14
    one = plots.spectrum_dbc(numpy.sin(PHASE) + 0.01 * numpy.sin(2 * PHASE), CYCLES)
    two = plots.spectrum_dbc(numpy.sin(PHASE) + 0.02 * numpy.sin(2 * PHASE), CYCLES)
    assert one[2 * CYCLES] == pytest.approx(-40.0, abs=0.01)
    assert two[2 * CYCLES] - one[2 * CYCLES] == pytest.approx(6.02, abs=0.01)
    assert len(one) == COUNT // 2 + 1


def test_folded_ninth_harmonic():
    level = plots.spectrum_dbc(numpy.sin(PHASE) + 0.001 * numpy.sin(9 * PHASE), CYCLES)
    assert level[63] == pytest.approx(-60.0, abs=0.01)


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        plots.spectrum_dbc(numpy.zeros(COUNT), CYCLES)
    with pytest.raises(ValueError):
        plots.spectrum_dbc(numpy.sin(PHASE[:8]), CYCLES)
    with pytest.raises(ValueError):
        plots.spectrum_dbc(numpy.where(PHASE > 1, numpy.nan, 1.0), CYCLES)
    with pytest.raises(ValueError):
        plots.spectrum_dbc(numpy.sin(PHASE), COUNT // 2)


# run folder
def test_conditions_from_deck(tmp_path):
    assert plots.run_conditions(run_folder(tmp_path / "tt")) == ("tt, 1.2 V, 27 C", 1.2)


def test_deck_without_supply_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.run_conditions(run_folder(tmp_path / "tt", deck="* run at tt, 1.2 V, 27 C\n"))
    with pytest.raises(ValueError):
        plots.run_conditions(run_folder(tmp_path / "bare", deck=".param vdd=1.2\n"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.run_conditions(str(tmp_path / "none"))
    with pytest.raises(ValueError):
        plots.run_samples(run_folder(tmp_path / "tt", wave=False))


def test_sample_times_of_case(tmp_path):
    # windows 21.32 to 22.32 ns in each period, iout -3 uA then 4 uA
    _, _, _, centres, inputs, outputs = plots.run_samples(run_folder(tmp_path / "tt"))
    assert centres == pytest.approx([21.82e-9, 71.82e-9], abs=2e-12)
    assert outputs == pytest.approx([-3e-6, 4e-6], abs=1e-12)
    assert inputs == pytest.approx([2e-6, 2e-6], abs=1e-12)
