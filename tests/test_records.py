# ------------------------------------------------------------------------------
# test_records.py    long-record measurements on the model
# ------------------------------------------------------------------------------
import numpy
import pytest

from sicell import model, records

IDEAL = {"a_gm_us": 130, "a_c_ff": 390, "a_ts_ns": 1e4, "a_g_loss": 0, "a_q_ped_na": 0, "a_q_lin": 0,
         "a_q_quad_per_ua": 0, "b_gm_us": 130, "b_c_ff": 390, "b_ts_ns": 1e4, "b_g_loss": 0,
         "b_q_ped_na": 0, "b_q_lin": 0, "b_q_quad_per_ua": 0, "m_gain": 0, "m_off_na": 0,
         "m_tau_rise_ns": 3, "m_tau_fall_ns": 3, "m_read_ns": 1e4}


# linearity
def test_linearity_errors_first_and_settled():
    levels = numpy.array([-2.0, 5.0])
    outputs = numpy.array([0.0, 2.1, 2.0, 2.0, 2.0, 0.0,
                           0.0, -4.7, -5.0, -5.0, -4.9, 0.0])
    first, settled = records.linearity_errors(levels, outputs)
    assert first == pytest.approx([100.0, 300.0])
    assert settled == pytest.approx([0.0, 100.0])


def test_linearity_errors_wrong_length_fails():
    with pytest.raises(ValueError):
        records.linearity_errors(numpy.array([1.0, 2.0]), numpy.zeros(7))


def test_linearity_inputs_layout():
    assert list(records.linearity_inputs([3.0], hold=2)) == [0.0, 3.0, 3.0, 0.0]


# spectrum
def test_sndr_of_sine_with_known_harmonic():
    count, cycles = 4096, 225
    index = numpy.arange(count)
    signal = numpy.sin(2 * numpy.pi * cycles * index / count)
    record = signal + 0.01 * numpy.sin(2 * numpy.pi * 3 * cycles * index / count)
    assert records.sndr_db(record, cycles) == pytest.approx(40.0, abs=0.01)
    louder = signal + 0.02 * numpy.sin(2 * numpy.pi * 3 * cycles * index / count)
    assert records.sndr_db(louder, cycles) == pytest.approx(33.98, abs=0.01)


def test_sndr_rejects_shared_factor_and_garbage():
    with pytest.raises(ValueError):
        records.sndr_db(numpy.ones(4096), 256)
    with pytest.raises(ValueError):
        records.sndr_db(numpy.array([numpy.nan] * 64), 7)


def test_noise_record_read_and_missing(tmp_path):
    good = tmp_path / "noise.txt"
    good.write_text("noise tt: gm_us=190.1, noise_na=54.888, mirror_na=28.0\n")
    assert records.noise_na(good) == pytest.approx(54.888)
    bad = tmp_path / "none.txt"
    bad.write_text("noise tt: gm_us=190.1\n")
    with pytest.raises(ValueError):
        records.noise_na(bad)


def test_parameters_read_garbled_and_short(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(f"+{name}={value}" for name, value in IDEAL.items()) + "\n")
    assert records.read_parameters(path) == IDEAL
    path.write_text("+a_gm_us=130 a_c_ff=390\n")
    with pytest.raises(ValueError):
        records.read_parameters(path)
    path.write_text("+a_gm_us=130\n")
    with pytest.raises(ValueError):
        records.read_parameters(path)
    path.write_text("")
    with pytest.raises(ValueError):
        records.read_parameters(path)


# model runs
def test_ideal_model_inverts_each_sample():
    inputs = numpy.array([4.0, -2.5, 10.0, -10.0, 0.5])
    outputs = records.run_model(IDEAL, inputs)
    assert outputs == pytest.approx(-inputs, abs=1e-9)


def test_model_gain_moves_linearity():
    levels = numpy.array([-10.0, 10.0])
    parameters = dict(IDEAL, m_gain=0.01)
    first, settled = records.linearity_errors(levels, records.run_model(parameters, records.linearity_inputs(levels)))
    assert settled == pytest.approx([100.0, -100.0], abs=1e-6)


def test_model_run_missing_parameter_fails():
    parameters = dict(IDEAL)
    del parameters["m_read_ns"]
    with pytest.raises(model.FitError):
        records.run_model(parameters, [1.0])
