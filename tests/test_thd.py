# ------------------------------------------------------------------------------
# test_thd.py    harmonic distortion
# ------------------------------------------------------------------------------
import numpy
import pytest

from sicell import thd

COUNT = 128
CYCLES = 7
PHASE = 2 * numpy.pi * CYCLES * numpy.arange(COUNT) / COUNT


def test_pure_sine_is_clean():
    assert thd.thd_dbc(8e-6 * numpy.sin(PHASE), CYCLES) < -200


def test_known_second_and_third():
    # 1% second and 0.5% third harmonic: 10*log10(1e-4 + 2.5e-5) = -39.03 dBc
    record = numpy.sin(PHASE) + 0.01 * numpy.sin(2 * PHASE + 0.3) + 0.005 * numpy.sin(3 * PHASE)
    assert thd.thd_dbc(record, CYCLES) == pytest.approx(-39.031, abs=0.01)


def test_double_harmonic_is_six_db_up():
    one = thd.thd_dbc(numpy.sin(PHASE) + 0.001 * numpy.sin(2 * PHASE), CYCLES)
    two = thd.thd_dbc(numpy.sin(PHASE) + 0.002 * numpy.sin(2 * PHASE), CYCLES)
    assert two - one == pytest.approx(6.02, abs=0.01)
    assert one == pytest.approx(-60.0, abs=0.01)


def test_folded_harmonic_counts():
    # the 9th harmonic lands on bin 63 of 128, near Nyquist
    assert thd.folded_bin(9, CYCLES, COUNT) == 63
    record = numpy.sin(PHASE) + 0.01 * numpy.sin(9 * PHASE)
    assert thd.thd_dbc(record, CYCLES) == pytest.approx(-40.0, abs=0.01)


def test_offset_and_sign_do_not_matter():
    record = numpy.sin(PHASE) + 0.01 * numpy.sin(2 * PHASE)
    assert thd.thd_dbc(-record + 3.0, CYCLES) == pytest.approx(thd.thd_dbc(record, CYCLES), abs=1e-9)


def test_noise_off_harmonics_is_not_counted():
    record = numpy.sin(PHASE) + 0.01 * numpy.sin(2 * numpy.pi * 5 * numpy.arange(COUNT) / COUNT)
    assert thd.thd_dbc(record, CYCLES) < -200


@pytest.mark.parametrize("record", [numpy.zeros(COUNT), numpy.array([1.0, 2.0]), numpy.full(COUNT, numpy.nan)])
def test_bad_record_fails(record):
    with pytest.raises(ValueError):
        thd.thd_dbc(record, CYCLES)


def test_cycles_sharing_a_factor_fail():
    with pytest.raises(ValueError):
        thd.thd_dbc(numpy.sin(PHASE), 8)
