"""Two-temperature production trim: the slope word from readings at 27 C and a hot temperature.

Both readings are taken at the nominal output code and slope word, 3.3 V and
1.6 V compliance. Their chord, against the chords of the fitted model cards
(model/picoz_cards.lib) at the nominal word, places the part among the corners:

    chord  = (I_hot / I_27 - 1) / (T_hot - 27 C)
    curve  = (1 - a) P_low(dT, x) + a P_high(dT, x)       chord between two cards' chords
           = P_end(dT, x) + tilt dT,  tilt = chord - chord_end     chord beyond the cards'
    x      = (units at the word - units at word 18) / 68, units from the design table

P is the cards' temperature shape, whose coefficients move with x. The word is
the one whose curve has the least box TC over -40 to 100 C. The chord itself is
never zeroed, because the curve is bowed. The output at the word is then
predicted from the cards' gain polynomial, and the output code follows from a
second 27 C reading at the word, as in the one-point trim (picoz.trim).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np

from picoz.measure import tc_box_ppm
from picoz.model_fit import REFERENCE_TEMP, ModelParameters, polynomial
from picoz.trim import (
    CORE_UNITS,
    SLOPE_MAX,
    SLOPE_MIN,
    SLOPE_NOMINAL,
    TrimError,
    check_measured,
    slope_units,
)

# Hot insertion
HOT_TEMP = 90.0
HOT_TEMP_MIN = 50.0
HOT_TEMP_MAX = 100.0

# Box TC over the specification's range, on the trimmed bench's grid
BOX_START = -40.0
BOX_STOP = 100.0
BOX_STEP = 5.0
# Project row on the box TC after the two-temperature trim
SLOPE_TC_LIMIT_PPM = 50.0

# The 27 C reading at the chosen word may differ from its prediction by mismatch
# (0.35 % at most, R39); a reading further off than this is no reading of that
# part at that word.
SLOPE_READING_WINDOW_PCT = 3.0


@dataclass(frozen=True)
class PartCurve:
    """The part's temperature shape at every word, read between the fitted cards."""

    cards: tuple[tuple[str, float], ...]  # card names and their shares
    tilt: float                           # per C, added beyond the cards' chords
    chord: float                          # measured, per C
    parameters: tuple[ModelParameters, ...]

    def offset(self, word: int) -> float:
        return (slope_units(word) - slope_units(SLOPE_NOMINAL)) / CORE_UNITS

    def shape(self, temperature, word: int) -> np.ndarray:
        """Output against temperature over its value at 27 C, at the word."""
        x = self.offset(word)
        delta = np.asarray(temperature, dtype=float) - REFERENCE_TEMP
        total = np.zeros_like(delta)
        for (_, share), card in zip(self.cards, self.parameters):
            tc1 = card.tc1 + polynomial(card.tc1_x, x)
            tc2 = card.tc2 + polynomial(card.tc2_x, x)
            tc3 = card.tc3 + polynomial(card.tc3_x, x)
            total = total + share * (1.0 + tc1 * delta + tc2 * delta**2 + tc3 * delta**3)
        return total + self.tilt * delta

    def gain(self, word: int) -> float:
        """Output at 27 C at the word over the output at the nominal word."""
        x = self.offset(word)
        return float(sum(share * (1.0 + polynomial(card.gain_x, x))
                         for (_, share), card in zip(self.cards, self.parameters)))

    def describe(self) -> str:
        shares = " + ".join(f"{share:.3f} {name}" for name, share in self.cards)
        text = f"chord {self.chord * 1e6:+.2f} ppm/C, cards {shares}"
        if self.tilt:
            text += f", tilt {self.tilt * 1e6:+.2f} ppm/C"
        return text


@dataclass(frozen=True)
class SlopeChoice:
    word: int
    predicted_tc_ppm: float
    # output at 27 C at the word over the reading at the nominal word
    gain: float
    predicted_a: float
    curve: PartCurve
    # False where the least box TC lies at an end word and misses the limit
    in_reach: bool

    def reading_off_pct(self, current: float) -> float:
        """The 27 C reading at the word against its prediction, in percent."""
        return (current / self.predicted_a - 1.0) * 100.0


def check_hot_temp(temperature: float) -> float:
    try:
        value = float(temperature)
    except (TypeError, ValueError):
        raise TrimError(f"hot temperature is not a number: {temperature!r}") from None
    if not math.isfinite(value) or not HOT_TEMP_MIN <= value <= HOT_TEMP_MAX:
        raise TrimError(f"hot temperature {value:g} C outside {HOT_TEMP_MIN:g} to {HOT_TEMP_MAX:g} C")
    return value


def box_temperatures() -> np.ndarray:
    count = int(round((BOX_STOP - BOX_START) / BOX_STEP)) + 1
    return np.linspace(BOX_START, BOX_STOP, count)


def chord(current_27: float, current_hot: float, hot_temp: float) -> float:
    return (current_hot / current_27 - 1.0) / (hot_temp - REFERENCE_TEMP)


def card_chord(card: ModelParameters, hot_temp: float) -> float:
    return float((card.temperature_shape(hot_temp) - 1.0) / (hot_temp - REFERENCE_TEMP))


def part_curve(measured_chord: float, hot_temp: float, cards: Mapping[str, ModelParameters]) -> PartCurve:
    """The cards' curves blended, or the nearest one tilted, to the measured chord."""
    if not cards:
        raise TrimError("no model card for the slope trim")
    ordered = sorted(cards.items(), key=lambda item: card_chord(item[1], hot_temp))
    chords = [card_chord(card, hot_temp) for _, card in ordered]
    if measured_chord <= chords[0] or measured_chord >= chords[-1]:
        index = 0 if measured_chord <= chords[0] else len(ordered) - 1
        name, card = ordered[index]
        return PartCurve(((name, 1.0),), measured_chord - chords[index], measured_chord, (card,))
    upper = int(np.searchsorted(chords, measured_chord))
    lower = upper - 1
    share = (measured_chord - chords[lower]) / (chords[upper] - chords[lower])
    (low_name, low_card), (high_name, high_card) = ordered[lower], ordered[upper]
    return PartCurve(((low_name, 1.0 - share), (high_name, share)), 0.0, measured_chord, (low_card, high_card))


def predicted_tc_ppm(curve: PartCurve, word: int) -> float:
    temperature = box_temperatures()
    return tc_box_ppm(temperature, curve.shape(temperature, word))


def choose_slope(current_27: float, current_hot: float, cards: Mapping[str, ModelParameters],
                 hot_temp: float = HOT_TEMP) -> SlopeChoice:
    """Slope word from the two readings at the nominal words."""
    current_27 = check_measured(current_27)
    current_hot = check_measured(current_hot)
    hot_temp = check_hot_temp(hot_temp)
    curve = part_curve(chord(current_27, current_hot, hot_temp), hot_temp, cards)
    figures = [(predicted_tc_ppm(curve, word), abs(word - SLOPE_NOMINAL), word)
               for word in range(SLOPE_MIN, SLOPE_MAX + 1)]
    tc, _, word = min(figures)
    gain = curve.gain(word)
    return SlopeChoice(
        word=word,
        predicted_tc_ppm=tc,
        gain=gain,
        predicted_a=current_27 * gain,
        curve=curve,
        in_reach=tc <= SLOPE_TC_LIMIT_PPM or SLOPE_MIN < word < SLOPE_MAX,
    )


def check_slope_reading(choice: SlopeChoice, current: float) -> float:
    """The 27 C reading at the chosen word, refused where it is no reading of that part at that word."""
    current = check_measured(current)
    off = choice.reading_off_pct(current)
    if abs(off) > SLOPE_READING_WINDOW_PCT:
        raise TrimError(
            f"reading {current:.4g} A at slope word {choice.word} is {off:+.2f} % from the predicted "
            f"{choice.predicted_a:.4g} A, beyond ±{SLOPE_READING_WINDOW_PCT:g} %"
        )
    return current
