# ------------------------------------------------------------------------------
# test_samples.py    sample windows
# ------------------------------------------------------------------------------
import os

import numpy
import pytest

from conftest import CASES
from sicell import samples

VDD = 1.2
PERIOD = 50e-9


def early_phase(time):
    """High from 1 ns to 23 ns of each period, 0.2 ns edges."""
    phase = numpy.zeros_like(time)
    local = time % PERIOD
    phase[(local > 1.2e-9) & (local < 22.8e-9)] = VDD
    rise = (local >= 1e-9) & (local <= 1.2e-9)
    phase[rise] = VDD * (local[rise] - 1e-9) / 0.2e-9
    fall = (local >= 22.8e-9) & (local <= 23e-9)
    phase[fall] = VDD * (23e-9 - local[fall]) / 0.2e-9
    return phase


def test_fall_start_at_ninety_percent():
    time = numpy.linspace(0, 3 * PERIOD, 30001)
    starts = samples.fall_starts(time, early_phase(time), VDD)
    assert len(starts) == 3
    assert starts[0] == pytest.approx(22.82e-9, abs=2e-12)
    assert starts[1] - starts[0] == pytest.approx(PERIOD, abs=2e-12)


def test_window_mean_of_ramp():
    time = numpy.linspace(0, 10e-9, 1001)
    value = time * 1e3
    assert samples.window_mean(time, value, 5e-9) == pytest.approx(4.5e-6, rel=1e-9)


def test_window_ignores_edge_outside_it():
    # level 1 in the window, a spike 0.3 ns after it that must not count
    time = numpy.linspace(0, PERIOD, 50001)
    phase = early_phase(time)
    value = numpy.ones_like(time)
    value[(time > 22.5e-9) & (time < 23.5e-9)] = 100.0
    taken = samples.take(time, value, phase, VDD)
    assert taken == pytest.approx([1.0], abs=1e-6)


def test_window_sees_late_level():
    # window 21.32 to 22.32 ns, level 5 for its first half and 2 after
    time = numpy.linspace(0, PERIOD, 50001)
    value = numpy.where(time < 21.82e-9, 5.0, 2.0)
    taken = samples.take(time, value, early_phase(time), VDD)
    assert taken == pytest.approx([3.5], abs=2e-3)


def test_window_outside_record_fails():
    time = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(samples.WaveformError):
        samples.window_mean(time, time, 0.5e-9)


def test_read_case_file():
    time, columns = samples.read_columns(os.path.join(CASES, "wave_two_periods.txt"), ("iin", "iout", "p1e"))
    taken = samples.take(time, columns["iout"], columns["p1e"], VDD)
    assert taken == pytest.approx([-3e-6, 4e-6], abs=1e-12)


def test_missing_file_fails():
    with pytest.raises(samples.WaveformError):
        samples.read_columns(os.path.join(CASES, "no_such_wave.txt"), ("iin",))


def test_garbled_file_fails():
    with pytest.raises(samples.WaveformError):
        samples.read_columns(os.path.join(CASES, "wave_garbled.txt"), ("iin", "iout", "p1e"))


def test_wrong_column_count_fails():
    with pytest.raises(samples.WaveformError):
        samples.read_columns(os.path.join(CASES, "wave_two_periods.txt"), ("iin", "iout"))
