"""Two-temperature trim bench: the production procedure's two insertions, then the trimmed bench's sweeps.

The part at the bench's corner is trimmed as picoz.production trims one, with
the simulation code of its --two-point form: readings at 90 C and 27 C at the
nominal words, the slope word from them against every card of
model/picoz_cards.lib, a 27 C reading at the word, and the output code from that
reading. It is then swept at its word and code over temperature at 3.3 V and
1.6 V compliance, and over temperature at each supply and compliance of the
trimmed bench (picoz.trimmed).

Figures: tc_ppm, the box TC over -40 to 100 C at 3.3 V and 1.6 V after the
trim; error_pct, the worst error from 2.00 uA over the supply, temperature and
compliance sweeps; word and code, the trim. A part that no word or code brings
in reach is swept at the end word or code that the procedure clamps it to, with
a comment, and so is a reading at the word further than 3 % from its
prediction, which the procedure would refuse.
"""

from __future__ import annotations

import sys

from picoz import production, trimmed
from picoz.entry import comment, format_figure, required_file, run, signoff_dir
from picoz.measure import tc_box_ppm
from picoz.slope_trim import HOT_TEMP, check_slope_reading, choose_slope
from picoz.trim import NOMINAL_CODE, SLOPE_NOMINAL, TARGET_A, TrimError, choose_code, pin_word, slope_pin_word

PROGRAM = "picoz.two_temperature"


def main(argv: list[str]) -> list[str]:
    if argv:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    directory = signoff_dir().resolve()
    root = trimmed.design_root()
    cards = production.read_cards(root / production.CARDS)
    includes = [required_file("SIGNOFF_HEADER"), required_file("SIGNOFF_NETLIST")]
    includes += trimmed.design_files(root)
    lines = []

    # Steps 1 and 2: both words nominal, hot then 27 C
    current_hot, current_27 = production.simulate_nominal(includes, directory, HOT_TEMP)
    lines.append(comment(
        f"readings at code {NOMINAL_CODE}, slope word {SLOPE_NOMINAL}, {trimmed.MEASURE_SUPPLY:g} V, "
        f"{trimmed.MEASURE_COMPLIANCE:g} V: {current_27 * 1e6:.5f} uA at {trimmed.MEASURE_TEMP:g} C, "
        f"{current_hot * 1e6:.5f} uA at {HOT_TEMP:g} C"
    ))

    # Step 3: the slope word against every card
    slope = choose_slope(current_27, current_hot, cards, HOT_TEMP)
    lines.append(comment(f"part's curve: {slope.curve.describe()} (model cards {', '.join(cards)})"))
    lines.append(comment(
        f"slope word {slope.word}, pins slope_n5..slope_n0 {slope_pin_word(slope.word)}, predicted box TC "
        f"{slope.predicted_tc_ppm:.2f} ppm/C, predicted {slope.predicted_a * 1e6:.5f} uA at 27 C"
    ))
    if not slope.in_reach:
        lines.append(comment(f"outside slope reach: least predicted box TC at the end word {slope.word}"))

    # Step 4: the 27 C reading at the word
    word_a = production.simulate_word(includes, directory, slope.word, current_27)
    lines.append(comment(f"reading at slope word {slope.word}: {word_a * 1e6:.5f} uA at 27 C, "
                         f"{slope.reading_off_pct(word_a):+.3f} % from the prediction"))
    try:
        check_slope_reading(slope, word_a)
    except TrimError as exc:
        lines.append(comment(f"the procedure refuses this reading: {exc}"))

    # Step 5: the output code from that reading
    choice = choose_code(word_a)
    lines.append(comment(
        f"trim code {choice.code}, pins trim_n4..trim_n0 {pin_word(choice.code)}, "
        f"predicted {choice.predicted_a * 1e6:.5f} uA ({choice.error_pct:+.3f} %)"
    ))
    if not choice.in_reach:
        lines.append(comment(f"outside trim reach: code clamped at {choice.code}"))

    # The trimmed part: 3.3 V and 1.6 V for the box TC, then the trimmed bench's sweeps
    conditions = [(trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)]
    conditions += [(supply, compliance) for supply in trimmed.SUPPLIES for compliance in trimmed.COMPLIANCES]
    measured, sweeps = production.simulate_trimmed(includes, directory, slope.word, choice.code, current_27,
                                                   conditions)
    temperature = trimmed.sweep_temperatures()
    lines.append(comment(
        f"trimmed: {measured * 1e6:.5f} uA at 27 C, {trimmed.MEASURE_SUPPLY:g} V, {trimmed.MEASURE_COMPLIANCE:g} V "
        f"({(measured / TARGET_A - 1.0) * 100.0:+.3f} %, predicted {choice.error_pct:+.3f} %)"
    ))
    (_, tc_current), *accuracy = sweeps
    tc = tc_box_ppm(temperature, tc_current)
    lines.append(comment(
        f"box TC {tc:.2f} ppm/C over {trimmed.TEMP_START:g} to {trimmed.TEMP_STOP:g} C at "
        f"{trimmed.MEASURE_SUPPLY:g} V, {trimmed.MEASURE_COMPLIANCE:g} V (predicted {slope.predicted_tc_ppm:.2f}), "
        f"iout {tc_current.min() * 1e6:.5f} to {tc_current.max() * 1e6:.5f} uA"
    ))
    worst, accuracy_lines = trimmed.worst_error(accuracy)
    lines += accuracy_lines
    lines += [
        format_figure("tc_ppm", tc),
        format_figure("error_pct", worst),
        format_figure("word", slope.word),
        format_figure("code", choice.code),
    ]
    return lines


if __name__ == "__main__":
    sys.exit(run(main, PROGRAM))
