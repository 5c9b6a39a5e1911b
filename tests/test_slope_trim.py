"""Two-temperature slope trim on synthetic cards with a known answer."""

import dataclasses

import numpy as np
import pytest

from picoz.model_fit import ModelParameters
from picoz.slope_trim import (
    HOT_TEMP,
    SLOPE_READING_WINDOW_PCT,
    card_chord,
    check_hot_temp,
    check_slope_reading,
    choose_slope,
    part_curve,
    predicted_tc_ppm,
)
from picoz.trim import SLOPE_NOMINAL, TrimError

# tc1 moves by 10 ppm/C a unit, x = units / 68
PER_UNIT = 10e-6


def card(tc1: float, tc2: float = 0.0, gain: float = 0.0) -> ModelParameters:
    return ModelParameters(
        current_nominal=2e-6, tc1=tc1, tc2=tc2, tc3=0.0, supply_slope=0.0, output_slope=0.0,
        weight_base=56 / 68, weight_bits=tuple(w / 68 for w in (1, 2, 4, 8, 16)),
        bias_current=5e-6, bias_tc=0.0, bias_tc2=0.0, bias_supply_slope=0.0, bias_supply_tc=0.0,
        start_knee=1.0, start_width=0.2, bias_knee=1.0, bias_width=0.4, diode_current=3e-13, diode_emission=1.6,
        gain_x=(gain, 0.0, 0.0), tc1_x=(PER_UNIT * 68, 0.0, 0.0),
    )


def readings(tc1: float, hot: float = HOT_TEMP) -> tuple[float, float]:
    return 2e-6, 2e-6 * (1 + tc1 * (hot - 27))


def test_linear_card_picks_the_word_that_zeroes_the_slope():
    # +50 ppm/C at the nominal word wants 5 units fewer.
    choice = choose_slope(*readings(50e-6), {"tt": card(50e-6)})
    assert choice.word == SLOPE_NOMINAL - 5
    assert choice.predicted_tc_ppm == pytest.approx(0.0, abs=1e-9)
    assert choice.in_reach


def test_tilt_beyond_the_only_card():
    # the part reads 30 ppm/C above the card: 3 units fewer still
    choice = choose_slope(*readings(80e-6), {"tt": card(50e-6)})
    assert choice.word == SLOPE_NOMINAL - 8
    assert choice.curve.tilt == pytest.approx(30e-6)


def test_blend_between_two_cards_holds_the_measured_chord():
    cards = {"low": card(-100e-6, tc2=1e-6), "high": card(100e-6, tc2=2e-6)}
    chord = 0.5 * (card_chord(cards["low"], HOT_TEMP) + card_chord(cards["high"], HOT_TEMP))
    curve = part_curve(chord, HOT_TEMP, cards)
    assert [name for name, _ in curve.cards] == ["low", "high"]
    assert [share for _, share in curve.cards] == pytest.approx([0.5, 0.5])
    assert curve.tilt == 0.0
    shape = curve.shape(np.array([27.0, HOT_TEMP]), SLOPE_NOMINAL)
    assert (shape[1] - 1) / (HOT_TEMP - 27) == pytest.approx(chord, rel=1e-12)


def test_bowed_curve_is_not_trimmed_to_a_zero_chord():
    # With a bow the least box TC leaves the 27 to 90 C chord positive.
    bowed = card(0.0, tc2=1e-6)
    choice = choose_slope(*readings(0.0), {"tt": bowed})
    curve = choice.curve
    chord_at_word = (curve.shape(HOT_TEMP, choice.word) - 1) / (HOT_TEMP - 27)
    assert chord_at_word > 0
    neighbours = [predicted_tc_ppm(curve, choice.word + step) for step in (-1, 1)]
    assert choice.predicted_tc_ppm <= min(neighbours)


def test_gain_predicts_the_reading_at_the_word():
    choice = choose_slope(*readings(50e-6), {"tt": card(50e-6, gain=0.46)})
    assert choice.gain == pytest.approx(1 - 0.46 * 5 / 68)
    assert choice.predicted_a == pytest.approx(2e-6 * choice.gain)


def test_out_of_slope_reach():
    choice = choose_slope(*readings(1000e-6), {"tt": card(1000e-6)})
    assert choice.word == 0
    assert choice.predicted_tc_ppm > 50
    assert not choice.in_reach


@pytest.mark.parametrize("value", ["hot", float("nan"), 49.9, 100.1, -40])
def test_hot_temperature_refused(value):
    with pytest.raises(TrimError):
        check_hot_temp(value)


def test_reading_at_the_word_within_the_window():
    choice = choose_slope(*readings(50e-6), {"tt": card(50e-6, gain=0.46)})
    inside = choice.predicted_a * (1 + 0.99 * SLOPE_READING_WINDOW_PCT / 100)
    outside = choice.predicted_a * (1 + 1.01 * SLOPE_READING_WINDOW_PCT / 100)
    assert check_slope_reading(choice, inside) == inside
    with pytest.raises(TrimError):
        check_slope_reading(choice, outside)


def test_no_cards_refused():
    with pytest.raises(TrimError):
        choose_slope(*readings(0.0), {})


def test_card_word_offset_uses_fitted_weights():
    swapped = dataclasses.replace(card(0.0), slope_weights=(2.0, 1.0, 4.0, 8.0, 16.0, 32.0))
    # word 19 sets bit 0 on top of the nominal bits 1 and 4
    assert swapped.slope_offset(19) == pytest.approx(2.0 / 68)
    assert card(0.0).slope_offset(19) == pytest.approx(1.0 / 68)


def test_slope_fit_from_a_few_words_with_held_weights():
    from picoz.model_fit import SLOPE_WEIGHTS, fit_slope_words, slope_offset

    temperature = np.arange(-40.0, 101.0, 10.0)
    gain, per_x = (0.46, 0.02, 0.03), (700e-6, -300e-6, 100e-6)

    def sweep(word):
        x = slope_offset(SLOPE_WEIGHTS, word)
        current = 2e-6 * (1 + sum(g * x**k for k, g in enumerate(gain, start=1)))
        tc1 = 5e-6 + sum(c * x**k for k, c in enumerate(per_x, start=1))
        return current * (1 + tc1 * (temperature - 27) + 1e-6 * (temperature - 27) ** 2)

    words = [18, 19, 16, 22, 26, 2, 50, 0, 63]
    fit = fit_slope_words(temperature, [sweep(word) for word in words], words=words, weights=SLOPE_WEIGHTS)
    assert fit.gain_x == pytest.approx(gain, rel=1e-6)
    assert fit.tc1_x == pytest.approx(per_x, rel=1e-6)
    assert fit.slope_weights == SLOPE_WEIGHTS
    with pytest.raises(ValueError, match="nominal word"):
        fit_slope_words(temperature, [sweep(word) for word in words[1:]], words=words[1:], weights=SLOPE_WEIGHTS)
    with pytest.raises(ValueError, match="unknowns"):
        fit_slope_words(temperature, [sweep(word) for word in words], words=words)
