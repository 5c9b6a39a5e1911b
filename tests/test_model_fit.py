from dataclasses import replace

import numpy as np
import pytest

from picoz.model_fit import (
    FitError,
    ModelParameters,
    fit_bias_supply,
    fit_bias_temperature,
    fit_diode,
    fit_fade,
    fit_output_slope,
    fit_supply_slope,
    fit_temperature,
    fit_slope_words,
    fit_weights,
    prediction_error_pct,
    slope_prediction_units,
)

TEMPERATURES = np.arange(-40.0, 101.0, 5.0)
CODES = np.arange(32.0)


def cubic(nominal, tc1, tc2, tc3, temperature=TEMPERATURES):
    delta = temperature - 27.0
    return nominal * (1 + tc1 * delta + tc2 * delta**2 + tc3 * delta**3)


def code_currents(base, bits, scale=1e-6):
    return np.array([scale * (base + sum(w for b, w in enumerate(bits) if (int(k) >> b) & 1)) for k in CODES])


def parameters(bits=(1, 2, 4, 8, 16), base=56):
    weights = np.array([base, *bits], dtype=float) / 68.0
    return ModelParameters(
        current_nominal=2e-6, tc1=1e-5, tc2=2e-7, tc3=-3e-9, supply_slope=1e-3, output_slope=1e-4,
        weight_base=float(weights[0]), weight_bits=tuple(float(w) for w in weights[1:]),
        bias_current=5e-6, bias_tc=-4e-4, bias_tc2=1e-6, bias_supply_slope=0.1, bias_supply_tc=-3e-4,
        start_knee=1.0, start_width=0.2, bias_knee=1.0, bias_width=0.4, diode_current=3e-13, diode_emission=1.6,
    )


# Temperature polynomial

def test_temperature_known_cubic():
    nominal, coefficients = fit_temperature(TEMPERATURES, cubic(1.9e-6, 4.9e-6, 7.8e-7, -4.7e-9))
    assert nominal == pytest.approx(1.9e-6, rel=1e-9)
    assert coefficients == pytest.approx((4.9e-6, 7.8e-7, -4.7e-9), rel=1e-6)


def test_temperature_sign_and_scale():
    # A falling current gives a negative tc1, and the nominal is at 27 C, not at the sweep's start.
    nominal, (tc1, tc2, tc3) = fit_temperature(TEMPERATURES, cubic(2e-6, -2e-4, 0, 0))
    assert nominal == pytest.approx(2e-6, rel=1e-9)
    assert tc1 == pytest.approx(-2e-4, rel=1e-6)
    assert abs(tc2) < 1e-12 and abs(tc3) < 1e-14


@pytest.mark.parametrize("temperature, current, message", [
    (TEMPERATURES, cubic(2e-6, 0, 0, 0)[:-1], "expected"),
    (TEMPERATURES[:4], cubic(2e-6, 0, 0, 0, TEMPERATURES[:4]), "at least"),
    (TEMPERATURES, np.where(TEMPERATURES == 0, np.nan, 2e-6), "nan"),
    (TEMPERATURES, -cubic(2e-6, 0, 0, 0), "positive"),
    (np.arange(30.0, 101.0, 5.0), np.full(15, 2e-6), "span"),
    (np.repeat(TEMPERATURES[:15], 2), np.full(30, 2e-6), "repeat"),
    (["a"] * 29, cubic(2e-6, 0, 0, 0), "numeric"),
])
def test_temperature_refuses(temperature, current, message):
    with pytest.raises(FitError, match=message):
        fit_temperature(temperature, current)


# Weights

def test_weights_binary_table():
    base, bits = fit_weights(CODES, code_currents(56, (1, 2, 4, 8, 16)))
    assert base == pytest.approx(56 / 68, rel=1e-9)
    assert bits == pytest.approx(tuple(w / 68 for w in (1, 2, 4, 8, 16)), rel=1e-9)


def test_weights_relative_to_code_12():
    # Bits 2 and 3 make code 12, so a heavy bit 3 lowers every other weight.
    base, bits = fit_weights(CODES, code_currents(56, (1, 2, 4, 10, 16)))
    assert base == pytest.approx(56 / 70, rel=1e-9)
    assert bits[3] == pytest.approx(10 / 70, rel=1e-9)
    assert base + bits[2] + bits[3] == pytest.approx(1.0, rel=1e-12)


def test_weights_in_any_order():
    order = np.arange(31, -1, -1)
    base, bits = fit_weights(CODES[order], code_currents(56, (1, 2, 4, 8, 14))[order])
    assert bits[4] == pytest.approx(14 / 68, rel=1e-9)


@pytest.mark.parametrize("codes, current, message", [
    (CODES[:-1], code_currents(56, (1, 2, 4, 8, 16))[:-1], "expected 32"),
    (np.where(CODES == 5, 6, CODES), code_currents(56, (1, 2, 4, 8, 16)), "each once"),
    (CODES + 0.5, code_currents(56, (1, 2, 4, 8, 16)), "whole"),
    (CODES, np.where(CODES == 3, np.inf, 1e-6), "nan or inf"),
    (CODES, np.where(CODES == 3, -1e-6, 1e-6), "positive"),
])
def test_weights_refuse(codes, current, message):
    with pytest.raises(FitError, match=message):
        fit_weights(codes, current)


# Slopes

def test_supply_slope_free_of_temperature():
    supplies = [2.97, 3.3, 3.63]
    base = cubic(2e-6, 3e-4, 1e-6, 0)
    rows = [base * (1 + 2e-3 * (supply - 3.3)) for supply in supplies]
    assert fit_supply_slope(supplies, rows) == pytest.approx(2e-3, rel=1e-9)
    assert fit_supply_slope(supplies[::-1], rows[::-1]) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("supplies, message", [([2.97, 3.63], "once"), ([3.3, 3.3], "once")])
def test_supply_slope_needs_the_reference(supplies, message):
    with pytest.raises(FitError, match=message):
        fit_supply_slope(supplies, [np.full(29, 2e-6)] * 2)


def test_supply_slope_refuses_uneven_sweeps():
    with pytest.raises(FitError, match="length"):
        fit_supply_slope([2.97, 3.3], [np.full(29, 2e-6), np.full(28, 2e-6)])


def test_output_slope_sign():
    output = np.arange(1.0, 2.21, 0.1)
    current = 2e-6 * (1 - 3e-4 * (output - 1.6))
    assert fit_output_slope(output, current) == pytest.approx(3e-4, rel=1e-9)
    assert fit_output_slope(output, 2e-6 * (1 + 3e-4 * (output - 1.6))) == pytest.approx(-3e-4, rel=1e-9)


def test_output_slope_refuses_one_point():
    with pytest.raises(FitError, match="one value"):
        fit_output_slope([1.6, 1.6], [2e-6, 2e-6])


def test_bias_temperature():
    delta = TEMPERATURES - 27
    current, tc, tc2 = fit_bias_temperature(TEMPERATURES, 5.4e-6 * (1 - 4e-4 * delta + 2e-6 * delta**2))
    assert (current, tc, tc2) == pytest.approx((5.4e-6, -4e-4, 2e-6), rel=1e-9)


def test_bias_supply_slope_and_its_temperature_change():
    delta = TEMPERATURES - 27
    base = 5.4e-6 * (1 - 4e-4 * delta)
    supplies = [2.97, 3.3, 3.63]
    rows = [base * (1 + (0.1 - 3e-4 * delta) * (supply - 3.3)) for supply in supplies]
    assert fit_bias_supply(TEMPERATURES, supplies, rows) == pytest.approx((0.1, -3e-4), rel=1e-9)
    # in either order of the supplies, and from points at 27 C alone
    assert fit_bias_supply(TEMPERATURES, supplies[::-1], rows[::-1]) == pytest.approx((0.1, -3e-4), rel=1e-9)
    points = [np.array([5.4e-6 * (1 + 0.1 * (supply - 3.3))]) for supply in supplies]
    assert fit_bias_supply([27.0], supplies, points) == pytest.approx((0.1, 0.0), rel=1e-9)


@pytest.mark.parametrize("supplies, rows, message", [
    ([2.97, 3.63], [np.full(29, 5e-6)] * 2, "once"),
    ([2.97, 3.3], [np.full(29, 5e-6), np.full(28, 5e-6)], "expected 29"),
    ([2.97, 3.3], [np.full(29, 5e-6), np.full(29, -5e-6)], "positive"),
    ([2.97, 3.3, 3.63], [np.full(29, 5e-6)] * 2, "2 sweeps for 3 supplies"),
])
def test_bias_supply_refuses(supplies, rows, message):
    with pytest.raises(FitError, match=message):
        fit_bias_supply(TEMPERATURES, supplies, rows)


SUPPLY_STEPS = np.linspace(0.0, 2.97, 100)


def test_fade_known_step():
    share = 0.5 * (1 + np.tanh((SUPPLY_STEPS - 1.3) / 0.25))
    assert fit_fade(SUPPLY_STEPS, share) == pytest.approx((1.3, 0.25), rel=1e-9)
    # the order of the points does not matter
    assert fit_fade(SUPPLY_STEPS[::-1], share[::-1]) == pytest.approx((1.3, 0.25), rel=1e-9)


@pytest.mark.parametrize("share, message", [
    (np.ones(100), "fewer than two"),
    (np.where(SUPPLY_STEPS > 1.5, 1.0, 0.0), "fewer than two"),
    (0.5 * (1 - np.tanh((SUPPLY_STEPS - 1.3) / 0.25)), "does not rise"),
    (0.5 * (1 + np.tanh((SUPPLY_STEPS + 0.3) / 0.25)), "not above 0 V"),
    (np.where(SUPPLY_STEPS == 0, np.nan, 0.5), "nan"),
])
def test_fade_refuses(share, message):
    with pytest.raises(FitError, match=message):
        fit_fade(SUPPLY_STEPS, share)


def test_diode_known_junction():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    voltage = np.linspace(0.0, 0.9, 91)
    current = 3e-13 * (np.exp(voltage / (1.6 * thermal)) - 1)
    saturation, emission = fit_diode(voltage, current)
    assert saturation == pytest.approx(3e-13, rel=1e-6)
    assert emission == pytest.approx(1.6, rel=1e-6)
    # Points below 10 uA are left out: a different curve there changes nothing.
    bent = np.where(current < 10e-6, current / 3, current)
    assert fit_diode(voltage, bent) == pytest.approx((saturation, emission), rel=1e-9)


@pytest.mark.parametrize("voltage, current, message", [
    (np.linspace(0, 0.5, 6), np.full(6, 1e-6), "fewer than two"),
    (np.linspace(0, 0.5, 6), np.linspace(1e-4, 2e-5, 6), "does not rise"),
    (np.linspace(0, 0.5, 6), np.full(5, 1e-4), "expected 6"),
])
def test_diode_refuses(voltage, current, message):
    with pytest.raises(FitError, match=message):
        fit_diode(voltage, current)


# Model equation and card

def test_model_current_at_reference():
    model = parameters()
    assert model.current(27.0, 3.3, 12, 1.6) == pytest.approx(2e-6, rel=1e-12)
    assert model.current(27.0, 3.3, 31, 1.6) == pytest.approx(2e-6 * 87 / 68, rel=1e-12)
    assert model.current(77.0, 3.3, 12, 1.6) == pytest.approx(2e-6 * (1 + 5e-4 + 5e-4 - 3.75e-4), rel=1e-12)
    assert model.current(27.0, 3.63, 12, 2.6) == pytest.approx(2e-6 * (1 + 3.3e-4) * (1 - 1e-4), rel=1e-12)


def test_card():
    card = parameters().card("picoz_fit")
    assert card.startswith(".model picoz_fit picoz_model current_nominal=2e-06 tc1=1e-05 ")
    assert "weight_bit4=0.235294118" in card
    assert " bias_current=5e-06 bias_tc=-0.0004 bias_tc2=1e-06 bias_supply_slope=0.1 " in card
    assert " bias_knee=1 bias_width=0.4 diode_current=3e-13 diode_emission=1.6 slope_weight0=1 " in card
    assert card.endswith(" bias_x1=0 bias_x2=0 bias_x3=0 bias_tc_x1=0 bias_tc_x2=0 bias_tc_x3=0")


def test_bias_equation():
    model = parameters()
    assert model.bias(27.0, 3.3) == pytest.approx(5e-6, rel=1e-12)
    assert model.bias(77.0, 3.63) == pytest.approx(5e-6 * (1 - 0.02 + 0.0025) * (1 + (0.1 - 0.015) * 0.33),
                                                   rel=1e-12)


# Production table against the fitted weights

def test_prediction_exact_table():
    error, _ = prediction_error_pct(parameters())
    assert error == pytest.approx(0.0, abs=1e-12)


def test_prediction_short_bit4():
    # Codes 16 to 31 lose two units: worst at code 16, 72 against 70 units.
    error, code = prediction_error_pct(parameters(bits=(1, 2, 4, 8, 14)))
    assert code == 16
    assert error == pytest.approx((72 / 70 - 1) * 100, rel=1e-9)


def test_prediction_worst_in_both_orders():
    # Two wrong legs: the larger error wins whether it sits at the low or the high code.
    heavy_bit0 = parameters(bits=(3, 2, 4, 8, 15))
    error, code = prediction_error_pct(heavy_bit0)
    assert code == 1 and error == pytest.approx((1 - 57 / 59) * 100, rel=1e-9)
    light_bit4 = parameters(bits=(1.5, 2, 4, 8, 14))
    error, code = prediction_error_pct(light_bit4)
    assert code == 16 and error == pytest.approx((72 / 70 - 1) * 100, rel=1e-9)


# Slope words

SLOPE_TEMPERATURES = np.arange(-40.0, 101.0, 10.0)
DESIGN_SLOPE = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
GAIN_X = (0.47, 0.06, -0.02)
TC1_X = (7.5e-4, 1.2e-4, -3e-5)
TC2_X = (-2e-7, 5e-8, 0.0)
TC3_X = (1e-9, 0.0, 2e-10)


def slope_sweeps(weights=DESIGN_SLOPE, temperature=SLOPE_TEMPERATURES, nominal=1.9584e-6,
                 tcs=(5.5e-6, 7.8e-7, -4.8e-9), gain_x=GAIN_X, tc_x=(TC1_X, TC2_X, TC3_X)):
    """A temperature sweep at each of the 64 words of the model's slope form, with the given bit units."""
    def poly(coefficients, x):
        return sum(c * x**power for power, c in enumerate(coefficients, start=1))

    delta = temperature - 27.0
    rows = []
    for word in range(64):
        units = sum(weight for bit, weight in enumerate(weights) if (word >> bit) & 1)
        x = (units - weights[1] - weights[4]) / 68
        tc1, tc2, tc3 = (tc + poly(change, x) for tc, change in zip(tcs, tc_x))
        rows.append(nominal * (1 + poly(gain_x, x)) * (1 + tc1 * delta + tc2 * delta**2 + tc3 * delta**3))
    return rows


def test_slope_words_design_table():
    fit = fit_slope_words(SLOPE_TEMPERATURES, slope_sweeps())
    assert fit.slope_weights == pytest.approx(DESIGN_SLOPE, abs=1e-6)
    assert fit.gain_x == pytest.approx(GAIN_X, rel=1e-6)
    assert fit.tc1_x == pytest.approx(TC1_X, rel=1e-6)
    assert fit.tc2_x == pytest.approx(TC2_X, rel=1e-6, abs=1e-15)
    assert fit.tc3_x == pytest.approx(TC3_X, rel=1e-6, abs=1e-16)
    assert fit.gain_error_pct < 1e-9 and fit.tc1_error_ppm < 1e-6


def test_slope_words_known_weights():
    # Bits off their design units, the sum kept at 63 (the fit holds it there, since x's scale is the polynomials').
    weights = (1.05, 1.93, 4.02, 7.96, 16.08, 31.96)
    assert sum(weights) == pytest.approx(63.0)
    fit = fit_slope_words(SLOPE_TEMPERATURES, slope_sweeps(weights))
    assert fit.slope_weights == pytest.approx(weights, abs=1e-6)
    assert fit.gain_x == pytest.approx(GAIN_X, rel=1e-5)
    assert fit.tc1_x == pytest.approx(TC1_X, rel=1e-5)


def test_slope_words_swapped_bits():
    # Bits 0 and 1 on each other's pins: the fitted weights trade places.
    fit = fit_slope_words(SLOPE_TEMPERATURES, slope_sweeps((2.0, 1.0, 4.0, 8.0, 16.0, 32.0)))
    assert fit.slope_weights == pytest.approx((2.0, 1.0, 4.0, 8.0, 16.0, 32.0), abs=1e-6)


def test_slope_words_on_the_trimmed_grid():
    # Any grid spanning 27 C with five points or more will do.
    temperature = np.arange(-40.0, 101.0, 5.0)
    fit = fit_slope_words(temperature, slope_sweeps(temperature=temperature))
    assert fit.slope_weights == pytest.approx(DESIGN_SLOPE, abs=1e-6)


@pytest.mark.parametrize("temperature, currents, message", [
    (SLOPE_TEMPERATURES, slope_sweeps()[:63], "63 sweeps for 64 slope words"),
    (SLOPE_TEMPERATURES, slope_sweeps() + [slope_sweeps()[0]], "65 sweeps"),
    (SLOPE_TEMPERATURES, [row[:-1] for row in slope_sweeps()], "has 14 values, expected 15"),
    (SLOPE_TEMPERATURES[:4], [row[:4] for row in slope_sweeps()], "at least 5"),
    (SLOPE_TEMPERATURES.reshape(3, 5), slope_sweeps(), "one-dimensional"),
    (SLOPE_TEMPERATURES, [np.vstack([row, row]) for row in slope_sweeps()], "one-dimensional"),
    (SLOPE_TEMPERATURES, [-row if word == 5 else row for word, row in enumerate(slope_sweeps())],
     "word 5 must be positive"),
    (SLOPE_TEMPERATURES, [np.where(SLOPE_TEMPERATURES == 60, np.nan, row) for row in slope_sweeps()], "nan"),
])
def test_slope_words_refuse(temperature, currents, message):
    with pytest.raises(FitError, match=message):
        fit_slope_words(temperature, currents)


def slope_parameters(weights):
    return replace(parameters(), slope_weights=tuple(weights))


def test_slope_prediction_design_table():
    assert slope_prediction_units(parameters()) == pytest.approx((0.0, 18), abs=1e-12)


def test_slope_prediction_swapped_bits():
    # Counted from word 18, where the fitted leg holds 17 units: word 1 switches in 2 units
    # against the table's 1, so it lies 2 units off; word 0 one.
    units, word = slope_prediction_units(slope_parameters((2.0, 1.0, 4.0, 8.0, 16.0, 32.0)))
    assert units == pytest.approx(2.0, rel=1e-12)
    assert word == 1


def test_slope_prediction_short_top_bit():
    # Bit 5 half a unit short: words 32 to 63 lie 0.5 units off.
    units, word = slope_prediction_units(slope_parameters((1.0, 2.0, 4.0, 8.0, 16.0, 31.5)))
    assert units == pytest.approx(0.5, rel=1e-12)
    assert word == 32


def test_model_current_at_slope_words():
    model = replace(parameters(), gain_x=GAIN_X, tc1_x=TC1_X)
    assert model.current(27.0, 3.3, 12, 1.6, word=18) == pytest.approx(2e-6, rel=1e-12)
    x = (0 - 18) / 68
    gain = 1 + sum(c * x**power for power, c in enumerate(GAIN_X, start=1))
    assert model.current(27.0, 3.3, 12, 1.6, word=0) == pytest.approx(2e-6 * gain, rel=1e-12)
    tc1 = 1e-5 + sum(c * x**power for power, c in enumerate(TC1_X, start=1))
    expected = 2e-6 * gain * (1 + tc1 * 50 + 2e-7 * 2500 - 3e-9 * 125000)
    assert model.current(77.0, 3.3, 12, 1.6, word=0) == pytest.approx(expected, rel=1e-12)


def test_card_round_trip_with_slope():
    model = replace(parameters(), slope_weights=(1.01, 1.99, 4.0, 8.0, 16.0, 32.0), gain_x=GAIN_X, tc1_x=TC1_X,
                    tc2_x=TC2_X, tc3_x=TC3_X)
    words = model.card("picoz_fit").split()[3:]
    values = {key: float(value) for key, value in (word.split("=") for word in words)}
    assert list(values) == list(ModelParameters.names())
    back = ModelParameters.from_values(values)
    assert back.slope_weights == pytest.approx(model.slope_weights)
    assert back.tc1_x == pytest.approx(TC1_X) and back.gain_x == pytest.approx(GAIN_X)
