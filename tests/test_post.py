# ------------------------------------------------------------------------------
# test_post.py    figures of the transient benches
# ------------------------------------------------------------------------------
import numpy
import pytest

from sicell import post

U = 1e-6


def delayed(inputs, gain=1.0, pedestal=0.0):
    outputs = numpy.zeros_like(inputs)
    outputs[1:] = -gain * inputs[:-1] + pedestal
    outputs[0] = pedestal
    return outputs


def test_pattern_exact_cell_has_no_error():
    inputs = numpy.array([0, 0, 10, -10, 3, -7, 10, -10, 0]) * U
    figures = post.pattern_figures(inputs, delayed(inputs), settle=2)
    assert figures["worst_error_na"] == pytest.approx(0.0, abs=1e-6)


def test_pattern_gain_error_shows_at_full_scale():
    inputs = numpy.array([0, 0, 10, -10, 3, -7, 0]) * U
    figures = post.pattern_figures(inputs, delayed(inputs, gain=0.98), settle=2)
    assert figures["worst_error_na"] == pytest.approx(200.0, rel=1e-6)
    assert figures["error_pos10_na"] == pytest.approx(200.0, rel=1e-6)


def test_pattern_worst_found_in_either_order():
    inputs = numpy.array([0, 0, 10, -10, 0, 0]) * U
    first = delayed(inputs)
    first[3] += 300e-9
    first[4] += 100e-9
    second = delayed(inputs)
    second[3] += 100e-9
    second[4] += 300e-9
    a = post.pattern_figures(inputs, first, settle=2)
    b = post.pattern_figures(inputs, second, settle=2)
    assert a["worst_error_na"] == pytest.approx(300.0) == b["worst_error_na"]
    assert a["error_pos10_na"] == pytest.approx(300.0)
    assert a["error_neg10_na"] == pytest.approx(100.0)
    assert b["error_pos10_na"] == pytest.approx(100.0)
    assert b["error_neg10_na"] == pytest.approx(300.0)


def test_pattern_wrong_delay_is_caught():
    inputs = numpy.array([0, 0, 10, -10, 5, 0]) * U
    same_period = -inputs
    assert post.pattern_figures(inputs, same_period, settle=2)["worst_error_na"] > 10000


def test_pattern_uneven_records_fail():
    with pytest.raises(ValueError):
        post.pattern_figures(numpy.zeros(6), numpy.zeros(5))


def test_step_gain_error_each_sign():
    inputs = numpy.array([0, 0, 10, 10, 0, 0, -10, -10, 0]) * U
    outputs = delayed(inputs, pedestal=150e-9)
    outputs[3] = -0.99 * 10 * U + 150e-9
    outputs[7] = +1.015 * 10 * U + 150e-9
    assert post.step_gain_error(inputs, outputs, +1) == pytest.approx(-1.0, abs=1e-9)
    assert post.step_gain_error(inputs, outputs, -1) == pytest.approx(+1.5, abs=1e-9)


def test_step_pedestal_is_removed():
    inputs = numpy.array([0, 0, 10, 0]) * U
    assert post.step_gain_error(inputs, delayed(inputs, pedestal=400e-9), +1) == pytest.approx(0.0, abs=1e-9)


def test_step_swapped_sign_is_caught():
    inputs = numpy.array([0, 0, 10, 0]) * U
    assert post.step_gain_error(inputs, -delayed(inputs), +1) == pytest.approx(-200.0)


def test_step_missing_fails():
    with pytest.raises(ValueError):
        post.step_gain_error(numpy.zeros(8), numpy.zeros(8), -1)


def test_zero_figures():
    inputs = numpy.array([0, 0, 20e-9, 20e-9, 20e-9, 20e-9])
    outputs = numpy.array([0, 0, -120e-9, -120e-9, -120e-9, -120e-9])
    figures = post.zero_figures(inputs, outputs, settle=2)
    assert figures["pedestal_na"] == pytest.approx(120.0)
    assert figures["offset_na"] == pytest.approx(-100.0)


def test_sine_figures_use_the_last_record():
    n = numpy.arange(136)
    phase = 2 * numpy.pi * 7 * n / 128
    outputs = 8e-6 * numpy.sin(phase) + 8e-8 * numpy.sin(2 * phase)
    outputs[:8] = 1e-3
    assert post.sine_figures(outputs, 8)["thd_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_sine_short_record_fails():
    with pytest.raises(ValueError):
        post.sine_figures(numpy.zeros(100), 8)


def test_sine_without_settling_fails():
    with pytest.raises(ValueError):
        post.sine_figures(numpy.zeros(131), 3)


# ------------------------------------------------------------------------------
# Settling residual on the hold capacitor
# ------------------------------------------------------------------------------
STEP = numpy.array([0, 0, 10, 10, 10, 0, 0, -10, -10, -10, 0]) * U


def test_residual_of_each_sign():
    held = 0.55 - 0.005 * STEP / U
    held[2] = 0.55 - 0.05 * 0.99
    held[7] = 0.55 + 0.05 * 1.02
    assert post.step_residual(STEP, held, +1) == pytest.approx(-1.0)
    assert post.step_residual(STEP, held, -1) == pytest.approx(2.0)


def test_residual_of_a_settled_memory_is_zero():
    held = 0.6 + 0.004 * STEP / U
    assert post.step_residual(STEP, held, +1) == pytest.approx(0.0, abs=1e-9)


def test_residual_needs_three_samples_of_the_level():
    short = numpy.array([0, 0, 10, 10, 0, 0]) * U
    with pytest.raises(ValueError):
        post.step_residual(short, 0.5 + 0.01 * short / U, +1)


def test_residual_of_a_gate_that_never_moved_fails():
    with pytest.raises(ValueError):
        post.step_residual(STEP, numpy.full(len(STEP), 0.5), -1)


def test_held_levels_take_the_next_fall_of_the_phase():
    time = numpy.linspace(0, 100e-9, 10001)
    phase = numpy.where((time % 50e-9) > 25e-9, 1.2, 0.0)
    gate = numpy.where(time < 50e-9, 0.5, 0.6)
    levels = post.held_levels(time, gate, phase, numpy.array([10e-9, 60e-9]), 1.2)
    assert levels == pytest.approx([0.5, 0.6])
