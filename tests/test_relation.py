# ------------------------------------------------------------------------------
# test_relation.py    width relation search and fit
# ------------------------------------------------------------------------------
import math

import pytest

from sicell import relation, spice


def test_line_of_the_published_form():
    nmos = [0.15, 0.5, 1.0, 2.0]
    pmos = [0.97 * w + 6.4 for w in nmos]
    slope, intercept, residual = relation.fit_line(nmos, pmos)
    assert slope == pytest.approx(0.97, abs=1e-9)
    assert intercept == pytest.approx(6.4, abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_line_with_negative_slope_is_kept_negative():
    slope, intercept, _ = relation.fit_line([1, 2, 3], [3, 1, -1])
    assert slope == pytest.approx(-2.0)
    assert intercept == pytest.approx(5.0)


def test_residual_sees_the_worst_point():
    _, _, residual = relation.fit_line([0, 1, 2, 3], [0, 1, 2.4, 3])
    assert residual > 0.2


def test_short_or_garbled_fit_fails():
    with pytest.raises(ValueError):
        relation.fit_line([1, 2], [1, 2])
    with pytest.raises(ValueError):
        relation.fit_line([1, 2, 3], [1, math.nan, 3])


def test_zero_of_a_decreasing_curve():
    # pedestal falls as the PMOS widens; the zero is at 0.8 um
    def curve(width):
        return 300e-9 * (math.exp(-(width - 0.8)) - 1)
    found, _, _ = relation.zero_crossing(curve, 0.15, 10.0)
    assert found == pytest.approx(0.8, abs=0.005)


def test_zero_of_a_line_in_either_direction():
    found, _, _ = relation.zero_crossing(lambda w: 100e-9 * (w - 2.5), 0.15, 10.0)
    assert found == pytest.approx(2.5, abs=1e-3)


def test_no_zero_in_range_is_reported():
    found, low, high = relation.zero_crossing(lambda w: 50e-9 + w * 1e-9, 0.15, 10.0)
    assert found is None
    assert low[1] > 0 and high[1] > 0


def test_stuck_search_fails():
    def step(width):
        return 1e-6 if width < 1.0 else -1e-6
    with pytest.raises(spice.SimulationError):
        relation.zero_crossing(step, 0.15, 10.0)


def test_failed_operating_point_falls_back_to_a_ramp(monkeypatch):
    decks = []

    def run(name, body, expect=()):
        decks.append((name, body))
        if "uic" not in body:
            raise spice.SimulationError("operating point failed")
        return {"level": 0.6}

    monkeypatch.setattr(spice, "run", run)
    figures = relation.started("level", relation.LEVEL, expect=("level",))
    assert figures["level"] == 0.6
    assert [name for name, _ in decks] == ["level", "level_ramp"]
    assert "pwl(0 0 5n {vdd})" in decks[1][1]
    assert "SUPPLY" not in decks[1][1] and "STOP" not in decks[1][1]


def test_second_failure_is_raised(monkeypatch):
    def run(name, body, expect=()):
        raise spice.SimulationError("no convergence")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        relation.started("level", relation.LEVEL)
