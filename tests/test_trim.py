import math

import numpy as np
import pytest

from picoz.trim import (
    TrimError,
    choose_code,
    code_to_pins,
    pin_word,
    pins_to_code,
    code_ratio,
    predicted_current,
    trim_figures,
)

UNIT = 2e-6 / 68


# Code selection

def test_code_from_measurement():
    choice = choose_code(1.958e-6)
    assert choice.code == 13
    assert choice.predicted_a == pytest.approx(1.958e-6 * 69 / 68, rel=1e-12)
    assert choice.error_pct == pytest.approx((1.958 * 69 / 68 / 2.0 - 1) * 100, rel=1e-9)
    assert choice.error_pct == pytest.approx(-0.6603, abs=1e-4)


def test_code_at_target_is_nominal():
    choice = choose_code(2.00e-6)
    assert choice.code == 12
    assert choice.error_pct == pytest.approx(0.0, abs=1e-12)


def test_code_rounds_down_and_up():
    # 68 * 2 / 2.03 - 56 = 10.995, 68 * 2 / 2.06 - 56 = 10.019
    assert choose_code(2.03e-6).code == 11
    assert choose_code(2.06e-6).code == 10


def test_code_clamps_low():
    choice = choose_code(2.5e-6)
    assert choice.code == 0
    assert choice.error_pct == pytest.approx((2.5 * 56 / 68 / 2.0 - 1) * 100, rel=1e-9)


def test_code_clamps_high():
    choice = choose_code(1.5e-6)
    assert choice.code == 31
    assert choice.error_pct == pytest.approx((1.5 * 87 / 68 / 2.0 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("measured", [0.0, -2e-6, float("nan"), float("inf"), 0.4e-6, 5.1e-6, None, "2e-6x"])
def test_code_rejects(measured):
    with pytest.raises(TrimError):
        choose_code(measured)


def test_code_ratio():
    assert code_ratio(12) == 1.0
    assert code_ratio(0) == pytest.approx(56 / 68)
    assert code_ratio(31) == pytest.approx(87 / 68)
    with pytest.raises(TrimError):
        code_ratio(32)


@pytest.mark.parametrize("measured, in_reach", [
    (2.2e-6, True),
    (2e-6 * 68 / 87.5, True),
    (2e-6 * 68 / 55.5, True),
    (1.5e-6, False),
    (2.5e-6, False),
])
def test_in_reach(measured, in_reach):
    # Half a step beyond code 31 or code 0 is the edge of reach.
    assert choose_code(measured).in_reach is in_reach


def test_predicted_current():
    assert predicted_current(2e-6, 0) == pytest.approx(2e-6 * 56 / 68)
    assert predicted_current(2e-6, 31) == pytest.approx(2e-6 * 87 / 68)
    with pytest.raises(TrimError):
        predicted_current(2e-6, 32)
    with pytest.raises(TrimError):
        predicted_current(2e-6, -1)


# Pin levels

def test_nominal_pins():
    assert code_to_pins(12) == [1, 0, 0, 1, 1]
    assert pin_word(12) == "10011"


def test_end_codes_pins():
    assert code_to_pins(0) == [1, 1, 1, 1, 1]
    assert code_to_pins(31) == [0, 0, 0, 0, 0]
    assert code_to_pins(16) == [0, 1, 1, 1, 1]
    assert code_to_pins(1) == [1, 1, 1, 1, 0]


def test_pins_round_trip():
    for code in range(32):
        assert pins_to_code(code_to_pins(code)) == code


@pytest.mark.parametrize("code", [-1, 32, 1.0, True, "12"])
def test_pins_reject_code(code):
    with pytest.raises(TrimError):
        code_to_pins(code)


@pytest.mark.parametrize("pins", [[1, 0, 0, 1], [1, 0, 0, 1, 1, 0], [1, 0, 2, 1, 1], [1, 0, 0, 1, -1], [True, 0, 0, 1, 1]])
def test_pins_reject_levels(pins):
    with pytest.raises(TrimError):
        pins_to_code(pins)


# Trim bench figures

def test_figures_ideal_curve():
    figures = trim_figures(UNIT * (56 + np.arange(32)))
    assert figures.reach_low_pct == pytest.approx((1 - 68 / 87) * 100, rel=1e-9)
    assert figures.reach_low_pct == pytest.approx(21.84, abs=0.005)
    assert figures.reach_high_pct == pytest.approx((68 / 56 - 1) * 100, rel=1e-9)
    assert figures.reach_high_pct == pytest.approx(21.43, abs=0.005)
    assert figures.step_max_pct == pytest.approx(100 / 56, rel=1e-9)
    assert figures.step_max_pct == pytest.approx(1.786, abs=0.0005)
    assert figures.step_max_code == 0
    assert figures.untrimmed_error_pct == pytest.approx(0.0, abs=1e-9)
    assert figures.iout_ua == pytest.approx(2.0, rel=1e-12)
    assert figures.monotonic


def test_figures_scaled_curve():
    # 5 % low core: reach is set by ratios, the untrimmed error by I(12).
    figures = trim_figures(0.95 * UNIT * (56 + np.arange(32)))
    assert figures.reach_low_pct == pytest.approx((1 - 68 / 87) * 100, rel=1e-9)
    assert figures.reach_high_pct == pytest.approx((68 / 56 - 1) * 100, rel=1e-9)
    assert figures.untrimmed_error_pct == pytest.approx(5.0, rel=1e-9)
    assert figures.iout_ua == pytest.approx(1.9, rel=1e-12)


def test_figures_falling_step_reported_by_magnitude():
    code = np.arange(32)
    current = UNIT * (56 + code - np.where(code >= 16, 2.5, 0.0))
    figures = trim_figures(current)
    assert not figures.monotonic
    assert figures.falling_codes == (15,)
    assert figures.step_max_code == 15
    assert figures.step_max_pct == pytest.approx(1.5 / 71 * 100, rel=1e-9)
    assert figures.reach_low_pct == pytest.approx((1 - 68 / 84.5) * 100, rel=1e-9)


def test_figures_flat_step_is_not_monotonic():
    current = UNIT * (56 + np.arange(32.0))
    current[20] = current[19]
    assert trim_figures(current).falling_codes == (19,)


@pytest.mark.parametrize(
    "currents",
    [
        UNIT * (56 + np.arange(31)),
        UNIT * (56 + np.arange(33)),
        np.where(np.arange(32) == 3, 0.0, UNIT * 60),
        np.where(np.arange(32) == 3, -UNIT, UNIT * 60),
        np.where(np.arange(32) == 3, math.nan, UNIT * 60),
    ],
)
def test_figures_reject(currents):
    with pytest.raises(TrimError):
        trim_figures(currents)
