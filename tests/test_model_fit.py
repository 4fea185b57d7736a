# ------------------------------------------------------------------------------
# test_model_fit.py    model bench measurements and fits
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from sicell import model

VDD = 1.2
NS = 1e-9


def phase(time, rise, fall, edge=0.2 * NS):
    """One pulse of height VDD, linear edges starting at rise and fall."""
    up = numpy.clip((time - rise) / edge, 0, 1)
    down = numpy.clip((time - fall) / edge, 0, 1)
    return VDD * (up - down)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def test_crossings_in_each_direction():
    time = numpy.linspace(0, 50 * NS, 5001)
    wave = phase(time, 10 * NS, 30 * NS, edge=1 * NS)
    assert model.crossings(time, wave, 0.6, True) == pytest.approx([10.5 * NS], abs=1e-13)
    assert model.crossings(time, wave, 0.6, False) == pytest.approx([30.5 * NS], abs=1e-13)


def test_pulse_width_at_half_height():
    time = numpy.linspace(0, 100 * NS, 20001)
    wave = phase(time, 2 * NS, 25 * NS) + phase(time, 52 * NS, 74 * NS)
    assert model.pulse_widths(time, wave, VDD) == pytest.approx([23 * NS, 22 * NS], abs=1e-12)


def test_no_whole_pulse_fails():
    time = numpy.linspace(0, 50 * NS, 5001)
    with pytest.raises(model.FitError):
        model.pulse_widths(time, phase(time, 40 * NS, 80 * NS), VDD)


def test_windows_pair_with_the_next_one_only():
    first = numpy.array([20, 70, 120]) * NS
    second = numpy.array([45, 95, 145, 195]) * NS
    assert model.pair_windows(first, second) == [(0, 0), (1, 1), (2, 2)]
    assert model.pair_windows(second, first) == [(0, 1), (1, 2)]


# ------------------------------------------------------------------------------
# Gate current and the runs of si_core
# ------------------------------------------------------------------------------
def test_gate_current_into_the_memory():
    # A taking 5 uA in p1: the NMOS conducts forward, the PMOS from its d pin
    current = model.gate_current([("nmos", 1, [3.07e-6], [1.0]), ("pmos", 1, [1.93e-6], [-1.0])])
    assert current == pytest.approx([5.0e-6], abs=1e-15)


def test_gate_current_out_of_the_memory():
    current = model.gate_current([("nmos", 1, [4.454e-6, 0.0], [-1.0, 1.0]),
                                  ("pmos", 1, [0.544e-6, 0.0], [1.0, -1.0])])
    assert current == pytest.approx([-4.998e-6, 0.0], abs=1e-15)


def test_gate_current_turns_a_device_drawn_the_other_way():
    forward = model.gate_current([("nmos", 1, [3.07e-6], [1.0]), ("pmos", 1, [1.93e-6], [-1.0])])
    turned = model.gate_current([("nmos", -1, [3.07e-6], [-1.0]), ("pmos", 1, [1.93e-6], [-1.0])])
    assert turned == pytest.approx(forward, abs=1e-15)


def test_gate_current_sums_fingers():
    current = model.gate_current([("nmos", 1, [1.0e-6], [1.0]), ("nmos", 1, [2.07e-6], [1.0]),
                                  ("pmos", 1, [1.93e-6], [-1.0])])
    assert current == pytest.approx([5.0e-6], abs=1e-15)


@pytest.mark.parametrize("terms", [
    [("nmos", 1, [1e-6, 2e-6], [1.0]), ("pmos", 1, [1e-6, 2e-6], [-1.0, -1.0])],
    [("nmos", 1, [1e-6], [1.0]), ("pmos", 1, [math.nan], [-1.0])],
    [("nmos", 1, [1e-6], [0.5]), ("pmos", 1, [1e-6], [-1.0])],
    [("nmos", 1, [1e-6], [1.0]), ("pmos", 1, [1e-6], [0.0])],
    [("nmos", 1, [1e-6], [1.0]), ("pmos", 1, [1e-6, 1e-6], [1.0, 1.0])],
    [("nmos", 1, [1e-6], [1.0]), ("npn", 1, [1e-6], [1.0])],
    [("nmos", 0, [1e-6], [1.0])],
    [("nmos", 1, [], [])],
    [],
])
def test_gate_current_refuses_garbled_input(terms):
    with pytest.raises(model.FitError):
        model.gate_current(terms)


SCHEMATIC_CORE = """
.subckt si_core vdd vss iin db p1 p1b p1e p1eb p2 p2b p2e p2eb vbp vcp
XA  vdd vss iin da ga ga p1 p1b p1e p1eb vbp vcp si_memory
XB  vdd vss da  db gb gb p2 p2b p2e p2eb vbp vcp si_memory
.ends si_core
"""

EXTRACTED_CORE = """
.subckt si_core vdd vss iin db p1 p1b p1e p1eb p2 p2b p2e p2eb vbp vcp
X5 db p2eb gb vdd sg13_lv_pmos w=0.77u l=0.13u
X6 da p1 iin vss sg13_lv_nmos w=2u l=0.13u
X9 da p2 db vss sg13_lv_nmos w=2u l=0.13u
X16 db p2e gb vss sg13_lv_nmos w=0.6u l=0.13u
X28 db p2b da vdd sg13_lv_pmos w=2u l=0.13u
Cw0 da db 1.08416e-15
.ends
"""


def test_input_gate_of_the_schematic():
    # the bootstrapped switch of B's input gate has its drain on B's side
    assert model.input_gate_devices(SCHEMATIC_CORE) == [("@n.xcore.xb.xin.xs.nsg13_lv_nmos", "nmos", -1)]


def test_input_gate_of_the_extracted_core():
    # X5 and X16 are B's gate switch, X6 is A's input gate
    assert model.input_gate_devices(EXTRACTED_CORE) == [("@n.xcore.x9.nsg13_lv_nmos", "nmos", 1),
                                                         ("@n.xcore.x28.nsg13_lv_pmos", "pmos", -1)]


@pytest.mark.parametrize("netlist", [
    "",
    EXTRACTED_CORE.replace("si_core", "si_mirror"),
    EXTRACTED_CORE.replace("X28 db p2b da", "X28 db p2b gb"),
    EXTRACTED_CORE.replace("X9 da p2 db", "X9 da p1 db"),
])
def test_input_gate_refuses_an_incomplete_core(netlist):
    with pytest.raises(model.FitError):
        model.input_gate_devices(netlist)


def core_record(values, gain_a, gain_b):
    """si_core record: each input in its own period, A's hold in its p2, B's in the next p1."""
    periods = len(values)
    time = numpy.linspace(0, periods * 50 * NS, periods * 5000 + 1)
    index = numpy.minimum((time // (50 * NS)).astype(int), periods - 1)
    inputs = numpy.asarray(values, dtype=float)[index]
    previous = numpy.concatenate(([0.0], values))[index]
    columns = {
        "iin": inputs,
        "gate": -gain_a * inputs,
        "held": gain_a * gain_b * previous,
        "p1e": sum(phase(time, (50 * k + 1) * NS, (50 * k + 24.4) * NS) for k in range(periods)),
        "p2e": sum(phase(time, (50 * k + 26) * NS, (50 * k + 48.6) * NS) for k in range(periods)),
    }
    return time, columns


def test_core_samples_follow_each_input_through_a_and_b():
    values = numpy.array([0, 10, 0, -10, 0, 5, 0, -5]) * 1e-6
    time, columns = core_record(values, 0.999, 1.002)
    run_a, run_b = model.core_samples(time, columns, VDD, count=7, start=0.0)
    stored_a, held_a, width_a = run_a
    stored_b, held_b, width_b = run_b
    assert stored_a == pytest.approx(values[:-1], abs=1e-15)
    assert held_a == pytest.approx(-0.999 * values[:-1], abs=1e-15)
    assert stored_b == pytest.approx(held_a, abs=1e-15)
    assert held_b == pytest.approx(0.999 * 1.002 * values[:-1], abs=1e-15)
    assert (width_a, width_b) == pytest.approx((23.4 * NS, 22.6 * NS), abs=1e-12)


def test_core_samples_skip_the_settling_periods():
    values = numpy.array([0, 0, 0, 10, 0, -10, 0]) * 1e-6
    time, columns = core_record(values, 1.0, 1.0)
    (stored_a, _, _), _ = model.core_samples(time, columns, VDD, count=3, start=150 * NS)
    assert stored_a == pytest.approx(values[3:-1], abs=1e-15)


def test_core_samples_need_every_column():
    time, columns = core_record(numpy.array([0, 10, 0, -10]) * 1e-6, 1.0, 1.0)
    del columns["gate"]
    with pytest.raises(model.FitError):
        model.core_samples(time, columns, VDD, count=3, start=0.0)


def test_core_samples_refuse_a_short_record():
    time, columns = core_record(numpy.array([0, 10, 0, -10]) * 1e-6, 1.0, 1.0)
    with pytest.raises(model.FitError):
        model.core_samples(time, columns, VDD, count=4, start=0.0)


# ------------------------------------------------------------------------------
# Memory transfer
# ------------------------------------------------------------------------------
def test_transfer_of_known_memory():
    stored = numpy.array([0, 10, 0, -10, 5, -5, 2.5, -2.5])
    held = -(0.998 * stored + 0.003 + 4e-5 * stored ** 2)
    c0, c1, c2 = model.fit_transfer(stored, held)
    assert c0 == pytest.approx(0.003, abs=1e-9)
    assert c1 == pytest.approx(0.998, abs=1e-9)
    assert c2 == pytest.approx(4e-5, abs=1e-11)


def test_transfer_keeps_the_sign_of_each_term():
    stored = numpy.array([-10, -5, 0, 5, 10])
    held = -(1.003 * stored - 0.002 - 6e-5 * stored ** 2)
    c0, c1, c2 = model.fit_transfer(stored, held)
    assert (c0, c1, c2) == pytest.approx((-0.002, 1.003, -6e-5), abs=1e-9)


@pytest.mark.parametrize("stored, held", [
    ([10, -10], [-10, 10]),
    ([0, 10, math.nan], [0, -10, 0]),
    ([0, 10, -10], [0, -10]),
])
def test_transfer_refuses_short_or_garbled_input(stored, held):
    with pytest.raises(model.FitError):
        model.fit_transfer(stored, held)


def test_loss_is_positive_when_the_drain_takes_current():
    stored = numpy.array([-10, -5, 0, 5, 10])
    assert model.fit_loss(stored, 0.002 * stored) == pytest.approx(0.002)
    assert model.fit_loss(stored, -0.001 * stored + 0.01) == pytest.approx(-0.001)


def test_settled_memory_stores_its_input():
    stored = model.stored_sequence([0, 10, 10, -10], ts_ns=23, tau_ns=2)
    assert stored == pytest.approx([0, 10, 10, -10], abs=1e-3)


def test_slow_memory_keeps_part_of_its_last_value():
    # one time constant each: 63.2% of the move, then from there
    stored = model.stored_sequence([10, 10, 0], ts_ns=2, tau_ns=2)
    left = math.exp(-1)
    assert stored[0] == pytest.approx(10 * (1 - left))
    assert stored[1] == pytest.approx(10 * (1 - left ** 2))
    assert stored[2] == pytest.approx(10 * (1 - left ** 2) * left)


def test_settling_without_time_constant_fails():
    with pytest.raises(model.FitError):
        model.stored_sequence([1, 2], ts_ns=23, tau_ns=0)


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
def test_mirror_gain_and_offset():
    inputs = numpy.array([-10, -5, 0, 5, 10])
    gain, offset = model.fit_mirror(inputs, -1.004 * inputs + 0.05)
    assert gain == pytest.approx(0.004, abs=1e-12)
    assert offset == pytest.approx(0.05, abs=1e-12)
    gain, _ = model.fit_mirror(inputs, -0.997 * inputs)
    assert gain == pytest.approx(-0.003, abs=1e-12)


def test_mirror_fit_refuses_one_level():
    with pytest.raises(model.FitError):
        model.fit_mirror([10, 10], [-10, -10])


def test_read_fraction_takes_the_time_constant_of_the_sign():
    fraction = model.read_fraction([5, -5], rise_ns=2, fall_ns=4, read_ns=8)
    assert fraction == pytest.approx([1 - math.exp(-4), 1 - math.exp(-2)])
    fraction = model.read_fraction([5, -5], rise_ns=4, fall_ns=2, read_ns=8)
    assert fraction == pytest.approx([1 - math.exp(-2), 1 - math.exp(-4)])


def exponential(start, tau, initial, final, end=24 * NS):
    time = numpy.linspace(0, end, 24001)
    value = numpy.where(time < start, initial,
                        final + (initial - final) * numpy.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("initial, final", [(0.0, -10e-6), (0.0, 10e-6), (3e-6, -7e-6)])
def test_settling_time_of_an_exponential(initial, final):
    time, value = exponential(2 * NS, 3 * NS, initial, final)
    tau = model.settling_time(time, value, 2 * NS, 22 * NS)
    assert tau == pytest.approx(3 * NS, rel=0.01)


def test_settling_time_counts_from_the_given_start():
    time, value = exponential(2 * NS, 3 * NS, 0.0, 10e-6)
    assert model.settling_time(time, value, 1 * NS, 22 * NS) == pytest.approx(4 * NS, rel=0.01)


def test_settling_time_of_a_still_value_fails():
    time = numpy.linspace(0, 24 * NS, 2401)
    with pytest.raises(model.FitError):
        model.settling_time(time, numpy.full_like(time, 1e-6), 2 * NS, 22 * NS)


def test_mirror_parameters_undo_the_read():
    inputs = numpy.array([0, 10, 0, -10, 5, -5]) * 1e-6
    rise, fall, read = 3 * NS, 4 * NS, 20 * NS
    fraction = model.read_fraction(inputs, 3, 4, 20)
    outputs = (-(1 - 0.002) * inputs + 1e-9) * fraction
    found = model.mirror_parameters((inputs, outputs, rise, fall, read))
    assert found["m_gain"] == pytest.approx(-0.002, abs=1e-9)
    assert found["m_off_na"] == pytest.approx(1.0, abs=1e-6)
    assert (found["m_tau_rise_ns"], found["m_tau_fall_ns"], found["m_read_ns"]) == pytest.approx((3, 4, 20))


def test_memory_parameters_split_loss_from_injection():
    # the held current follows what the memory stores after 23 ns of settling
    stored = numpy.array([0, 10, 0, -10, 0, 5, 0, -5]) * 1e-6
    settled = model.stored_sequence(stored * 1e6, 23, 400 / 190) * 1e-6
    held = -(0.997 * settled + 2e-9 + 3e-5 * 1e6 * settled ** 2)
    levels = numpy.array([0, 10, -10, 5, -5]) * 1e-6
    own = -levels
    receiver = own + 0.004 * levels
    found = model.memory_parameters("b_", 190e-6, 400.0, (stored, held, 23 * NS), (own, receiver))
    assert found["b_gm_us"] == pytest.approx(190)
    assert found["b_c_ff"] == pytest.approx(400)
    assert found["b_ts_ns"] == pytest.approx(23)
    assert found["b_g_loss"] == pytest.approx(0.004, abs=1e-9)
    assert found["b_q_lin"] == pytest.approx(0.001, abs=1e-6)
    assert found["b_q_ped_na"] == pytest.approx(2.0, abs=1e-3)
    assert found["b_q_quad_per_ua"] == pytest.approx(3e-5, abs=1e-8)


# ------------------------------------------------------------------------------
# Model run and comparison
# ------------------------------------------------------------------------------
def parameters():
    return {name: 0.5 for name in model.PARAMETER_NAMES}


def test_plusargs_in_the_model_order():
    lines = model.plusargs(parameters())
    assert len(lines) == 19
    assert lines[0] == "+a_gm_us=0.5"
    assert lines[7] == "+b_gm_us=0.5"
    assert lines[-1] == "+m_read_ns=0.5"


@pytest.mark.parametrize("name, value", [("b_q_lin", math.nan), ("m_gain", math.inf), ("a_c_ff", None)])
def test_plusargs_refuse_missing_or_not_finite(name, value):
    given = parameters()
    if value is None:
        del given[name]
    else:
        given[name] = value
    with pytest.raises(model.FitError):
        model.plusargs(given)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_model_output_read_with_or_without_the_last_line(tmp_path):
    path = write(tmp_path / "out.txt", "0.000000000e+00\n-9.950000000e+00\n9.940000000e+00\n")
    assert model.read_model_output(path, 3) == pytest.approx([0, -9.95, 9.94])
    with pytest.raises(model.FitError):
        model.read_model_output(path, 2)


@pytest.mark.parametrize("text", ["0.0\nnan\n1.0\n", "0.0\n-9.9x\n1.0\n", "0.0\n", ""])
def test_garbled_or_short_model_output_fails(tmp_path, text):
    with pytest.raises(model.FitError):
        model.read_model_output(write(tmp_path / "out.txt", text), 3)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(model.FitError):
        model.read_model_output(str(tmp_path / "none.txt"), 3)


def test_agreement_takes_the_worse_sign_in_either_order():
    assert model.agreement((-0.50, -0.40), (-0.69, -0.56)) == pytest.approx(0.19)
    assert model.agreement((-0.40, -0.50), (-0.56, -0.69)) == pytest.approx(0.19)
    assert model.agreement((0.10, -0.30), (-0.10, -0.20)) == pytest.approx(0.20)


def test_agreement_needs_both_signs():
    with pytest.raises(model.FitError):
        model.agreement((-0.5,), (-0.6,))
    with pytest.raises(model.FitError):
        model.agreement((-0.5, math.nan), (-0.6, -0.5))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_input_sequence_puts_zero_before_each_level():
    values = model.sequence(levels=(10, -5), settle=2)
    assert values == [0, 0, 10, 0, -5, 0, 0]


def test_pwl_changes_each_value_in_its_own_period():
    text = model.pwl([0, 10, -5], -13e-9)
    assert text == "0 0 37.000n 0 38.000n 10 87.000n 10 88.000n -5"
    text = model.pwl([0.5, 0.4], 12e-9, 0.5)
    assert text == "0 0.5 12.000n 0.5 13.000n 0.5 62.000n 0.5 63.000n 0.4"


def test_step_deck_keeps_fixture_and_drops_cells():
    body = model.step_body()
    lines = body.splitlines()
    assert not any(line.startswith(".include ip/") for line in lines)
    assert any(line.startswith(".include ") and line.endswith("bench/fixture.sp") for line in lines)
    assert any(line.startswith(".subckt si_delay ") for line in lines)
    assert "wrdata wave.txt" in body
    assert not any(line.strip().lower() == ".end" for line in lines)
    assert lines[0].startswith("*")
