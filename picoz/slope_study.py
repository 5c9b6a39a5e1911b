"""One-insertion slope word: the slope word from the 27 C reading alone, for the slope study.

The two-temperature procedure (picoz.slope_trim) measures the part's chord
between 27 C and a hot temperature. The 27 C current also follows the process
(ss parts read high, ff parts low), so here the chord is predicted from that
one reading, by the fitted model cards (model/picoz_cards.lib):

    I_k     = card k's output at 27 C, 3.3 V, code 12, 1.6 V and slope word 18
    chord_k = card k's chord between 27 C and the hot temperature at word 18
    chord   = the line through (I_k, chord_k) of the two cards whose currents
              bracket the reading; beyond the cards' currents, the line of the
              two end cards on that side, extended

The predicted chord then places the part among the cards as a measured one
would (picoz.slope_trim.part_curve), and the word is the one whose curve has
the least box TC over -40 to 100 C: choose_slope is called with the hot
reading that the predicted chord stands for, so the curve, the search and its
tie-break are the two-temperature procedure's own.

Whether this word holds the box TC within 50 ppm/C over corners, crossings and
mismatch is what benches/record_slope_study.py (make record-slope-study) asks.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping

from picoz.model_fit import REFERENCE_OUTPUT, REFERENCE_SUPPLY, REFERENCE_TEMP, ModelParameters
from picoz.slope_trim import HOT_TEMP, SlopeChoice, card_chord, check_hot_temp, choose_slope
from picoz.trim import NOMINAL_CODE, SLOPE_NOMINAL, TrimError, check_measured

# Two cards closer than this in current give no slope of chord against current.
CURRENT_RESOLUTION_A = 1e-12


@dataclass(frozen=True)
class CardPoint:
    """One card on the line of chord against current."""

    name: str
    current_a: float   # at 27 C, 3.3 V, code 12, 1.6 V, word 18
    chord: float       # per C, 27 C to the hot temperature, word 18


@dataclass(frozen=True)
class OneInsertionChoice:
    word: int
    predicted_chord: float          # per C
    # the two cards whose line gave the chord, in order of current
    cards: tuple[str, str]
    # the two-temperature procedure's choice for the hot reading that the chord stands for
    choice: SlopeChoice

    @property
    def predicted_tc_ppm(self) -> float:
        return self.choice.predicted_tc_ppm


def card_current(card: ModelParameters) -> float:
    """The card's output at the reading's conditions: 27 C, 3.3 V, code 12, 1.6 V, word 18."""
    return float(card.current(REFERENCE_TEMP, REFERENCE_SUPPLY, NOMINAL_CODE, REFERENCE_OUTPUT, SLOPE_NOMINAL))


def card_points(cards: Mapping[str, ModelParameters], hot_temp: float = HOT_TEMP) -> list[CardPoint]:
    """Every card's current and chord, in order of current; two cards at least, apart in current."""
    hot_temp = check_hot_temp(hot_temp)
    if len(cards) < 2:
        raise TrimError(f"{len(cards)} model card: a chord from the current needs two cards at least")
    points = sorted((CardPoint(name, card_current(card), card_chord(card, hot_temp))
                     for name, card in cards.items()), key=lambda point: point.current_a)
    for low, high in zip(points, points[1:]):
        if high.current_a - low.current_a < CURRENT_RESOLUTION_A:
            raise TrimError(f"cards {low.name} and {high.name} give the same current at 27 C, "
                            f"{low.current_a:.6g} A, so no chord follows from the current between them")
    return points


def bracket(current_27: float, points: list[CardPoint]) -> tuple[CardPoint, CardPoint]:
    """The two cards whose line gives the chord at the reading: around it, or the end pair beyond the ends."""
    upper = next((index for index, point in enumerate(points) if point.current_a >= current_27), len(points))
    upper = min(max(upper, 1), len(points) - 1)
    return points[upper - 1], points[upper]


def predicted_chord(current_27: float, cards: Mapping[str, ModelParameters],
                    hot_temp: float = HOT_TEMP) -> tuple[float, tuple[str, str]]:
    """The chord that the cards give for a 27 C reading at the nominal words, and the two cards used."""
    current_27 = check_measured(current_27)
    low, high = bracket(current_27, card_points(cards, hot_temp))
    share = (current_27 - low.current_a) / (high.current_a - low.current_a)
    return low.chord + share * (high.chord - low.chord), (low.name, high.name)


def choose_slope_one(current_27: float, cards: Mapping[str, ModelParameters],
                     hot_temp: float = HOT_TEMP) -> OneInsertionChoice:
    """Slope word from the 27 C reading at the nominal words alone."""
    current_27 = check_measured(current_27)
    hot_temp = check_hot_temp(hot_temp)
    chord, used = predicted_chord(current_27, cards, hot_temp)
    # The hot reading that this chord stands for; choose_slope takes the chord back from it.
    current_hot = current_27 * (1.0 + chord * (hot_temp - REFERENCE_TEMP))
    choice = choose_slope(current_27, current_hot, cards, hot_temp)
    return OneInsertionChoice(choice.word, chord, used, choice)
