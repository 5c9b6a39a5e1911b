"""The one-insertion slope word and the slope study's record, on synthetic cards; no simulation."""

import sys
from pathlib import Path

import numpy as np
import pytest

from picoz import slope_study
from picoz.model_fit import ModelParameters
from picoz.production import Corner
from picoz.slope_trim import HOT_TEMP, choose_slope
from picoz.trim import SLOPE_NOMINAL, TrimError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import record_slope_study as record  # noqa: E402

# tc1 moves by this much per C over one core's worth of units (x = 1), as the fitted cards do (0.00072 to 0.00086)
TC1_PER_X = 0.0008


def card(current: float, tc1: float, tc2: float = 0.0) -> ModelParameters:
    """A card whose slope word moves tc1 alone, linearly in x, so that its flattest word is flat_word(tc1)."""
    return ModelParameters(
        current_nominal=current, tc1=tc1, tc2=tc2, tc3=0.0, supply_slope=0.0, output_slope=0.0,
        weight_base=56 / 68, weight_bits=tuple(w / 68 for w in (1, 2, 4, 8, 16)),
        bias_current=5e-6, bias_tc=0.0, bias_tc2=0.0, bias_supply_slope=0.1, bias_supply_tc=0.0,
        start_knee=1.0, start_width=0.2, bias_knee=1.0, bias_width=0.4, diode_current=3e-13,
        diode_emission=1.6, gain_x=(0.45, 0.0, 0.0), tc1_x=(TC1_PER_X, 0.0, 0.0),
    )


def tc1_at(word: int) -> float:
    """tc1 at word 18 of a card whose flattest word, tc1 + TC1_PER_X x = 0, is word."""
    return (SLOPE_NOMINAL - word) * TC1_PER_X / 68


# ff-like low and falling, tt near flat, ss-like high and rising, as the fitted corners (chords -152.9, +35.3
# and +188.2 ppm/C)
WORDS = {"tt": 15, "ss_cold": 2, "ff_hot": 31}
CARDS = {
    "tt": card(1.96e-6, tc1_at(15)),
    "ss_cold": card(2.37e-6, tc1_at(2)),
    "ff_hot": card(1.62e-6, tc1_at(31)),
}
TT, SS, FF = (CARDS[name].tc1 for name in ("tt", "ss_cold", "ff_hot"))


# The one-insertion word

def test_card_current_is_the_nominal_current_at_the_reading():
    assert slope_study.card_current(CARDS["tt"]) == pytest.approx(1.96e-6, rel=1e-12)


def test_card_points_in_order_of_current_with_their_chords():
    points = slope_study.card_points(CARDS)
    assert [point.name for point in points] == ["ff_hot", "tt", "ss_cold"]
    # with tc2 = tc3 = 0 the chord is tc1
    assert [point.chord for point in points] == pytest.approx([FF, TT, SS], rel=1e-9)


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_a_reading_at_a_cards_current_takes_that_cards_chord_and_word(name):
    chord, _ = slope_study.predicted_chord(CARDS[name].current_nominal, CARDS)
    assert chord == pytest.approx(CARDS[name].tc1, abs=1e-12)
    choice = slope_study.choose_slope_one(CARDS[name].current_nominal, CARDS)
    assert choice.word == WORDS[name]
    assert choice.predicted_tc_ppm < 1e-6


def test_between_two_cards_the_chord_follows_the_current():
    current = 1.96e-6 + 0.25 * (2.37e-6 - 1.96e-6)
    chord, used = slope_study.predicted_chord(current, CARDS)
    assert used == ("tt", "ss_cold")
    assert chord == pytest.approx(TT + 0.25 * (SS - TT), rel=1e-9)


def test_below_the_lowest_card_the_end_pairs_line_is_extended():
    chord, used = slope_study.predicted_chord(1.52e-6, CARDS)
    assert used == ("ff_hot", "tt")
    slope = (TT - FF) / (1.96e-6 - 1.62e-6)
    assert chord == pytest.approx(FF - 0.1e-6 * slope, rel=1e-9)


def test_above_the_highest_card_the_end_pairs_line_is_extended():
    chord, used = slope_study.predicted_chord(2.47e-6, CARDS)
    assert used == ("tt", "ss_cold")
    slope = (SS - TT) / (2.37e-6 - 1.96e-6)
    assert chord == pytest.approx(SS + 0.1e-6 * slope, rel=1e-9)


def test_the_word_is_the_two_temperature_word_for_the_predicted_chord():
    current = 2.1e-6
    one = slope_study.choose_slope_one(current, CARDS)
    hot = current * (1 + one.predicted_chord * (HOT_TEMP - 27.0))
    two = choose_slope(current, hot, CARDS)
    assert (one.word, one.predicted_tc_ppm) == (two.word, pytest.approx(two.predicted_tc_ppm, rel=1e-9))
    assert one.choice.curve.chord == pytest.approx(one.predicted_chord, rel=1e-9)


def test_a_higher_reading_gives_a_lower_word():
    words = [slope_study.choose_slope_one(current, CARDS).word for current in np.linspace(1.6e-6, 2.4e-6, 9)]
    assert words == sorted(words, reverse=True)
    assert words[0] > SLOPE_NOMINAL > words[-1]


def test_a_bowed_card_still_gives_its_chord():
    cards = dict(CARDS, tt=card(1.96e-6, TT, tc2=5e-7))
    chord, _ = slope_study.predicted_chord(1.96e-6, cards)
    # chord to 90 C of 1 + tc1 dT + tc2 dT^2 is tc1 + tc2 * 63
    assert chord == pytest.approx(TT + 5e-7 * 63, rel=1e-9)


def test_one_card_gives_no_chord_from_the_current():
    with pytest.raises(TrimError, match="two cards"):
        slope_study.choose_slope_one(2e-6, {"tt": CARDS["tt"]})


def test_cards_at_the_same_current_give_no_chord():
    with pytest.raises(TrimError, match="same current"):
        slope_study.predicted_chord(2e-6, {"a": card(2e-6, 0.0), "b": card(2e-6, 1e-4)})


@pytest.mark.parametrize("current", [2.0, 0.0, float("nan"), "2u"])
def test_a_reading_that_is_no_reading_is_refused(current):
    with pytest.raises(TrimError):
        slope_study.choose_slope_one(current, CARDS)


def test_a_hot_temperature_outside_the_procedures_range_is_refused():
    with pytest.raises(TrimError, match="hot temperature"):
        slope_study.choose_slope_one(2e-6, CARDS, hot_temp=120.0)


# The record

def corners_file(tmp_path, text: str) -> Path:
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def test_crossing_corners_keep_their_params(tmp_path):
    path = corners_file(tmp_path, """
[[corner]]
name = "ss_cold_rhigh_opposed"
process = "ss"
vdd = 2.97
temp = -40
res = "bcs"
cap = "wcs"
hbt = "wcs"
params = {rsh_rhigh = 1700}
""")
    (corner,) = record.read_study_corners(path, "crossing")
    assert corner.corner == Corner("ss_cold_rhigh_opposed", "ss", "bcs", "wcs", "wcs")
    assert corner.params == (("rsh_rhigh", 1700.0),)
    assert corner.describe() == "ss, res bcs, rsh_rhigh 1700"


def test_a_corner_key_that_the_study_does_not_apply_is_refused(tmp_path):
    path = corners_file(tmp_path, '[[corner]]\nname = "x"\nprocess = "tt"\nlib = ["a"]\n')
    with pytest.raises(record.SignoffError, match="lib"):
        record.read_study_corners(path, "crossing")


def test_the_project_files_give_every_corner():
    locked = record.read_study_corners(ROOT / record.LIMITS, "locked")
    crossings = record.read_study_corners(ROOT / record.CROSSINGS, "crossing")
    assert [corner.name for corner in locked] == ["tt", "ss_cold", "ff_hot"]
    assert len(crossings) == 10
    parts = record.study_parts(locked, crossings, 2)
    assert len(parts) == 3 + 10 + 3 * 2
    assert [part.name for part in parts[-2:]] == ["ff_hot sample 1", "ff_hot sample 2"]
    assert parts[-1].folder_name == "ff_hot_sample_2"


def test_a_corner_named_twice_is_refused():
    locked = record.read_study_corners(ROOT / record.LIMITS, "locked")
    with pytest.raises(record.SignoffError, match="twice"):
        record.study_parts(locked, locked[:1], 1)


def test_header_draws_the_sample_and_sets_the_params(tmp_path):
    crossing = record.StudyCorner(Corner("c", "ff", "wcs", "bcs", "bcs"), "crossing", (("rsh_rhigh", 1020.0),))
    text = record.header_text(record.StudyPart(crossing, 0), "method=gear", tmp_path)
    assert "mos_ff\n" in text and "res_wcs\n" in text and "_mismatch" not in text
    assert ".option seed=1 method=gear" in text
    assert ".param vdd=3.3\n.param rsh_rhigh=1020\n" in text
    text = record.header_text(record.StudyPart(crossing, 7), "", tmp_path)
    assert "mos_ff_mismatch" in text and ".option seed=7\n" in text


def test_sweep_commands_set_the_word_and_the_box_grid(tmp_path):
    commands = record.sweep_commands(23, tmp_path / "s.txt")
    assert commands[:2] == ["alter vslope dc = 23", "dc temp -40 100 5"]


def write_table(path: Path, rows) -> Path:
    path.write_text("".join(f"{t:.8e} {i:.8e}\n" for t, i in rows))
    return path


def test_box_tc_of_a_sweep(tmp_path):
    temperature = np.arange(-40.0, 100.1, 5.0)
    current = 2e-6 * (1 + 30e-6 * (temperature - 27))
    path = write_table(tmp_path / "s.txt", zip(temperature, current))
    assert record.read_box(path) == pytest.approx(30.0, rel=1e-3)


def test_a_sweep_on_another_grid_is_refused(tmp_path):
    path = write_table(tmp_path / "s.txt", [(t, 2e-6) for t in np.arange(-40.0, 100.1, 10.0)])
    with pytest.raises(record.MeasureError):
        record.read_box(path)


def test_a_point_at_another_temperature_is_refused(tmp_path):
    path = write_table(tmp_path / "p.txt", [(27.0, 2e-6)])
    assert record.read_point(path, 27.0) == pytest.approx(2e-6)
    with pytest.raises(record.MeasureError, match="expected 90"):
        record.read_point(path, 90.0)


def result(name: str, two_tc: float, one_tc: float, two_word: int = 20, one_word: int = 21) -> "record.PartResult":
    current = 2e-6
    two = choose_slope(current, current * (1 + 60e-6 * 63), CARDS)
    one = slope_study.choose_slope_one(current, CARDS)
    two = type(two)(two_word, two.predicted_tc_ppm, two.gain, two.predicted_a, two.curve, two.in_reach)
    one = slope_study.OneInsertionChoice(one_word, one.predicted_chord, one.cards, one.choice)
    box = {SLOPE_NOMINAL: 80.0, two_word: two_tc, one_word: one_tc}
    return record.PartResult(name, "tt", "locked", 0, current, current * (1 + 60e-6 * 63), two, one, box)


def test_the_word_is_offered_when_every_part_holds_the_limit():
    lines = record.conclusion([result("a", 30.0, 49.9), result("b", 20.0, 45.0)], [], 2)
    assert lines[0].startswith("**The one-insertion word is offered")
    assert "49.90 ppm/C (a)" in lines[0]


def test_the_word_is_not_offered_when_a_part_misses_and_the_misses_are_listed():
    lines = record.conclusion([result("a", 30.0, 49.9), result("b", 20.0, 61.5), result("c", 20.0, 52.0)], [], 3)
    assert lines[0].startswith("**The one-insertion word is not offered: 2 of 3 parts")
    assert "by 11.5 ppm/C (b" in lines[0]
    rows = [line for line in lines if line.startswith("| b") or line.startswith("| c")]
    assert [row.split(" | ")[0] for row in rows] == ["| b", "| c"]


def test_the_word_is_not_offered_when_a_part_failed():
    lines = record.conclusion([result("a", 30.0, 20.0)], ["b: SimulationError: no"], 2)
    assert "not offered: 1 of 2 parts gave no figures" in lines[0]


def test_document_summary_counts_each_method(tmp_path):
    results = [result("a", 30.0, 49.9), result("b", 55.0, 61.5)]
    stamp = {"date": "d", "commit": "c", "command": "x", "cards": "k", "parts": "p", "took": "t",
             "conditions": {"tt": "tt, res typ"}}
    text = record.document(results, [], 2, stamp, CARDS)
    assert "| two-temperature word | 55.00 | b | 1 of 2 |" in text
    assert "| one-insertion word | 61.50 | b | 1 of 2 |" in text
    assert "| nominal word 18, untrimmed slope | 80.00 | a | 0 of 2 |" in text
    assert "**61.50**" in text and "Incomplete" not in text
    assert "| ff_hot | 1.6200 | -152.94 |" in text
    assert "| one-insertion word | 61.50 (b), 1 of 2 | none | none |" in text


def test_interim_cards_are_named_as_such(tmp_path):
    cards = tmp_path / "interim.lib"
    cards.write_text("* interim cards: development only\n")
    text = record.cards_text(cards, ROOT)
    assert "interim cards in place of the committed" in text and "development only" in text
    assert record.cards_text(ROOT / record.CARDS, ROOT).endswith("the committed cards")
