# ------------------------------------------------------------------------------
# test_loop.py    phasors, Middlebrook's combination and the margin
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from sicell import loop


def test_phasor_of_a_delayed_sine():
    time = numpy.linspace(0, 1e-6, 20001)
    start = 200e-9
    value = 0.6 + numpy.where(time > start, 2e-3 * numpy.sin(2 * math.pi * 10e6 * (time - start) + 0.3), 0)
    result = loop.phasor(time, value, 10e6, start)
    assert abs(result) == pytest.approx(2e-3, rel=1e-3)
    assert numpy.angle(result) == pytest.approx(0.3 - math.pi / 2, abs=1e-3)


def test_phasor_needs_a_whole_cycle():
    time = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        loop.phasor(time, numpy.zeros_like(time), 1e6, 50e-9)


def break_point(gain, source_impedance, load_impedance):
    """Phasors at the break of a loop: a source -A v behind Zs driving Zg."""
    # voltage run, 1 V between the gate (load) and the switch end (source)
    v_back = 1 / (1 + gain + source_impedance / load_impedance)
    v_forward = v_back - 1
    # current run, 1 A into the gate node, part of it into the source side
    v_node = 1 / (1 / load_impedance + (1 + gain) / source_impedance)
    branch = (1 + gain) * v_node / source_impedance
    return v_forward, v_back, branch


@pytest.mark.parametrize("gain, source, load", [(10 * numpy.exp(-1.6j), 5e3, 2e3 - 8e3j),
                                                  (0.5 * numpy.exp(-2.1j), 20e3 + 1e3j, 300.0)])
def test_middlebrook_returns_the_loop_gain(gain, source, load):
    v_forward, v_back, branch = break_point(gain, source, load)
    expected = gain * load / (source + load)
    assert loop.loop_gain(v_forward, v_back, branch, 1.0) == pytest.approx(expected, rel=1e-9)


def test_voltage_run_alone_is_not_the_loop_gain():
    gain, source, load = 10 * numpy.exp(-1.6j), 5e3, 2e3 - 8e3j
    v_forward, v_back, _ = break_point(gain, source, load)
    assert abs(-v_forward / v_back - gain * load / (source + load)) > 0.5


def test_margin_of_an_integrator_with_a_pole():
    frequencies = numpy.array([10e6, 20e6, 40e6, 70e6, 120e6, 200e6])
    crossing, pole = 50e6, 200e6
    s = 1j * frequencies
    gains = (crossing / s) / (1 + s / pole)
    found, phase_margin = loop.margin(frequencies, gains)
    exact = crossing / math.sqrt(1 + (crossing / pole) ** 2)
    assert found == pytest.approx(exact, rel=0.05)
    assert phase_margin == pytest.approx(90 - math.degrees(math.atan(found / pole)), abs=1.5)


def test_margin_without_a_crossing_fails():
    frequencies = numpy.array([10e6, 20e6])
    with pytest.raises(ValueError):
        loop.margin(frequencies, numpy.array([5.0, 3.0]) + 0j)
