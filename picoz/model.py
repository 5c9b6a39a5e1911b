"""Model bench: fit the Verilog-A model to block runs and compare it with the transistors.

At one corner (one sample), in $SIGNOFF_DIR:
1. block runs on the transistors, all at the nominal slope word 18 but the
   last: output and supply current against temperature at three supplies
   (code 12), output current against code at 27 C and against output voltage,
   both currents against a supply from 0 to 2.97 V, the current into iout
   against its voltage with the supply at 0 V; and in a deck of its own, the
   output against temperature at every slope word (code 12, 3.3 V, 1.6 V);
2. the fit (picoz.model_fit) and the model card, model_card.spice;
3. the code that the one-point production trim picks from the code 12 current,
   and the slope word and output code that the two-temperature procedure
   (picoz.slope_trim) picks from that current and the one at 90 C, against the
   part's own fitted card;
4. the transistors and the compiled model at conditions that the fit did not
   use: at the nominal word, the one-point code and codes 0, 15, 16 and 31; the
   procedure's slope word at its code; and words 0, 31, 32 and 63 at code 12;
   each against temperature half way between the fit's, at supplies and
   compliances half way between the fit's; the supply below 2.97 V half way
   between the fit's points; and the supply at 0 V with the load node half way
   between the fit's points.

Prints error_pct (the output current's worst difference from the transistors,
over every compared word and code), supply_error_pct (the supply current's, at
the nominal slope word, where the bias current's temperature and supply terms
are fitted), slope_supply_error_pct (the supply current's at the other words,
where its scale in x carries it), low_supply_error_pct
(below 2.97 V, in percent of each current's value at the top of that sweep),
reverse_error_pct (the current into iout with the supply at 0 V),
prediction_error_pct, the worst difference over the codes between the
production procedure's weight table and the fitted weights, and
slope_prediction_units, the worst difference over the slope words between the
design's table of units and the fitted ones, counted from word 18.

With --record, for long mismatch records: the block runs take the supply
slope at 27 C only, there is no slope word run (the card keeps the design's
slope weights and flat polynomials, which the nominal word does not use), the
transistors are not run at the production code, and the compiled model gives
the trimmed accuracy over the trimmed bench's grid at the nominal word.
Prints trimmed_error_pct (a model figure), untrimmed_error_pct and code.

With --record-two-temperature, for the two-temperature record: the record's
block runs and slope words 18, 19, 16, 22, 26, 2, 50, 0 and 63, the slope word
that the production procedure picks from the sample's 27 C and 90 C readings
against the committed cards (model/picoz_cards.lib), the output code from the
fitted model's 27 C current at that word, and the compiled model over the
trimmed bench's grid at both. Prints tc_ppm (box TC at 3.3 V and 1.6 V),
error_pct, word, code and untrimmed_error_pct, all model figures.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from picoz.entry import SignoffError, comment, format_figure, required_file, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, split_pairs, tc_box_ppm, worst_case
from picoz.model_fit import (
    REFERENCE_OUTPUT,
    REFERENCE_SUPPLY,
    REFERENCE_TEMP,
    SLOPE_WEIGHTS,
    ModelParameters,
    fit_bias_supply,
    fit_bias_temperature,
    fit_diode,
    fit_fade,
    fit_output_slope,
    fit_slope_words,
    fit_supply_slope,
    fit_temperature,
    fit_weights,
    prediction_error_pct,
    slope_prediction_units,
)
from picoz.production import CARDS, read_cards
from picoz.slope_trim import HOT_TEMP, SlopeChoice, choose_slope
from picoz.spice import include_line
from picoz.trim import (
    CODE_MAX,
    CODE_MIN,
    NOMINAL_CODE,
    SLOPE_MAX,
    SLOPE_MIN,
    SLOPE_NOMINAL,
    TARGET_A,
    TrimChoice,
    choose_code,
    pin_word,
    slope_pin_word,
)
from picoz.trimmed import (
    COMPLIANCES,
    OUTPUT_SIGN,
    OUTPUT_VECTOR,
    PINS,
    SLOPE_PINS,
    SUPPLIES,
    TEMP_START,
    TEMP_STEP,
    TEMP_STOP,
    control_lines,
    design_files,
    design_root,
    output_path,
    simulate,
    sweep_temperatures,
)

MODEL_SOURCE = "model/picoz.va"
CODE_HOLD = "benches/code_hold.spice"
MODEL_BINARY = "build/picoz.osdi"
CARD_NAME = "picoz_fit"
CARD_FILE = "model_card.spice"

# Output sweep for the output conductance
OUTPUT_START = 1.0
OUTPUT_STOP = 2.2
OUTPUT_STEP = 0.1

# Supply from 0 V to the specification's lowest, compliance at 0 V so that only the supply limits the output
LOW_START = 0.0
LOW_STOP = SUPPLIES[0]
LOW_STEP = 0.03
LOW_COMPLIANCE = 0.0

# Load node swept with the supply at 0 V
REVERSE_START = 0.0
REVERSE_STOP = 2.2
REVERSE_STEP = 0.02

# Slope word run: every word against temperature at code 12, 3.3 V and 1.6 V,
# in 10 C steps as the slope bench. KLU, in this deck only, ran the extracted
# macro 30 % faster with readings within 1.5e-6 relative. Each word's first
# point falls back to dynamic gmin stepping (2 to 3 s), so one sweep a word.
SLOPE_TEMP_STEP = 10.0
SLOPE_WORDS = tuple(range(SLOPE_MIN, SLOPE_MAX + 1))
# Record of the two-temperature trim: word 18, each of its bits toggled, and the ends. With the bits held at
# their design units these nine give tc1 within 0.5 ppm/C and the gain within 0.007 % of all 64 (slope bench
# of the CI run of 48218f4 at tt and ff_hot).
RECORD_SLOPE_WORDS = (18, 19, 16, 22, 26, 2, 50, 0, 63)

SUPPLY_VECTOR = "i(vsup)"
OUTPUT_NODE = "v(iout)"

# Comparison, each grid half way between the fit's points
COMPARED_CODES = (0, 15, 16, 31)
# slope words compared at code 12, besides the procedure's word at its code
COMPARED_WORDS = (0, 31, 32, 63)
COMPARED_TEMP_START = TEMP_START + TEMP_STEP / 2
COMPARED_TEMP_STOP = TEMP_STOP - TEMP_STEP / 2
COMPARED = tuple(
    (round((low + high) / 2, 4), round(compliance + OUTPUT_STEP / 2, 4))
    for low, high in zip(SUPPLIES, SUPPLIES[1:])
    for compliance in (COMPLIANCES[0], COMPLIANCES[-1] - OUTPUT_STEP)
)
# low supply at one compliance of the range, 27 C
COMPARED_LOW_COMPLIANCE = COMPLIANCES[0] + OUTPUT_STEP / 2
COMPARED_LOW_START = LOW_START + LOW_STEP / 2
COMPARED_LOW_STOP = LOW_STOP - LOW_STEP / 2
# supply at 0 V, load node over the compliance range, at the ends and the middle of the temperature range
COMPARED_REVERSE_TEMPS = (TEMP_START, REFERENCE_TEMP, TEMP_STOP)
COMPARED_REVERSE_START = COMPLIANCES[0] + OUTPUT_STEP / 2
COMPARED_REVERSE_STOP = COMPLIANCES[-1] - OUTPUT_STEP / 2
COMPARED_REVERSE_STEP = OUTPUT_STEP


@dataclass(frozen=True)
class BlockData:
    temperature: np.ndarray
    # output current against temperature, 3.3 V, code 12
    current: np.ndarray
    # output current at each of SUPPLIES, code 12, against temperature or at 27 C alone
    supply_sweeps: dict[float, np.ndarray]
    # supply current besides the output, 3.3 V, code 12, against temperature
    bias: np.ndarray
    # the same at each of SUPPLIES, as supply_sweeps
    bias_sweeps: dict[float, np.ndarray]
    codes: np.ndarray
    code_current: np.ndarray
    output_voltage: np.ndarray
    output_current: np.ndarray
    # code 12, 27 C, compliance at 0 V, against supply
    low_supply: np.ndarray
    low_output: np.ndarray
    low_bias: np.ndarray
    # current into iout against its voltage, supply at 0 V, 27 C
    reverse_voltage: np.ndarray
    reverse_current: np.ndarray


def grid(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.linspace(start, stop, count)


def deck_head(title: str, includes: list[Path], code: int) -> list[str]:
    return [f"* {title}", *(include_line(path) for path in includes), "",
            f"vsup vdd 0 {REFERENCE_SUPPLY:g}",
            f".param code={code} vout={REFERENCE_OUTPUT:g}"]


def transistor_top() -> str:
    return "xdut iout " + " ".join(PINS + SLOPE_PINS) + " vdd vss picoz"


def model_top(card: str) -> list[str]:
    return ["ndut iout " + " ".join(PINS + SLOPE_PINS) + f" vdd vss {CARD_NAME}", card]


def code_sweep_lines(path: Path) -> list[str]:
    """Every code, stepped with the output held and read released (benches/code_hold.spice), in code order."""
    count = CODE_MAX - CODE_MIN + 1
    return [
        f"dc vrelease 0 2 1 vcode {CODE_MAX} {CODE_MIN} -1",
        f"let swept = {OUTPUT_VECTOR}",
        "set swept_plot = $curplot",
        "setplot new",
        f"let code = vector({count}) + {CODE_MIN}",
        f"let current = vector({count})",
        "let index = 0",
        f"while index < {count}",
        f"  let current[{count - 1} - index] = {{$swept_plot}}.swept[3 * index + 1]",
        "  let index = index + 1",
        "end",
        "setscale code",
        f"wrdata {output_path(path)} current",
    ]


def block_deck(includes: list[Path], directory: Path, record: bool = False) -> tuple[str, dict[str, Path]]:
    files = {f"temperature_{supply:g}": directory / f"block_temperature_{index}.txt"
             for index, supply in enumerate(SUPPLIES)}
    if record:
        files = {f"temperature_{REFERENCE_SUPPLY:g}": files[f"temperature_{REFERENCE_SUPPLY:g}"],
                 "supply": directory / "block_supply.txt"}
    files["codes"] = directory / "block_codes.txt"
    files["output"] = directory / "block_output.txt"
    files["low"] = directory / "block_low_supply.txt"
    files["reverse"] = directory / "block_reverse.txt"
    lines = deck_head("picoz model: block runs", includes, NOMINAL_CODE) + [transistor_top()]
    body = []
    for supply in (REFERENCE_SUPPLY,) if record else SUPPLIES:
        body += [
            f"alter vsup dc = {supply:g}",
            f"dc temp {TEMP_START:g} {TEMP_STOP:g} {TEMP_STEP:g}",
            f"wrdata {output_path(files[f'temperature_{supply:g}'])} {OUTPUT_VECTOR} {SUPPLY_VECTOR}",
        ]
    # option temp holds 27 C for the sweeps that follow, whatever .temp the header sets.
    body += [f"alter vsup dc = {REFERENCE_SUPPLY:g}", f"option temp={REFERENCE_TEMP:g}"]
    if record:
        body += [
            f"dc vsup {SUPPLIES[0]:g} {SUPPLIES[-1]:g} {SUPPLIES[1] - SUPPLIES[0]:g}",
            f"wrdata {output_path(files['supply'])} {OUTPUT_VECTOR} {SUPPLY_VECTOR}",
        ]
    body += code_sweep_lines(files["codes"])
    body += [
        f"alter vcode dc = {NOMINAL_CODE}",
        f"dc vcomp {OUTPUT_START:g} {OUTPUT_STOP:g} {OUTPUT_STEP:g}",
        f"wrdata {output_path(files['output'])} {OUTPUT_VECTOR} {OUTPUT_NODE}",
        f"alter vcomp dc = {LOW_COMPLIANCE:g}",
        f"dc vsup {LOW_START:g} {LOW_STOP:g} {LOW_STEP:g}",
        f"wrdata {output_path(files['low'])} {OUTPUT_VECTOR} {SUPPLY_VECTOR}",
        "alter vsup dc = 0",
        f"dc vcomp {REVERSE_START:g} {REVERSE_STOP:g} {REVERSE_STEP:g}",
        f"wrdata {output_path(files['reverse'])} {OUTPUT_VECTOR} {OUTPUT_NODE}",
    ]
    lines += control_lines(body)
    return "\n".join(lines) + "\n", files


def slope_temperatures() -> np.ndarray:
    return grid(TEMP_START, TEMP_STOP, SLOPE_TEMP_STEP)


def slope_deck(includes: list[Path], directory: Path,
               words: tuple[int, ...] = SLOPE_WORDS) -> tuple[str, Path]:
    """Output against temperature at each slope word, code 12, 3.3 V, 1.6 V, into one file in the words' order."""
    path = directory / "block_slope.txt"
    lines = deck_head("picoz model: slope word runs", includes, NOMINAL_CODE) + [transistor_top(), ".option klu"]
    body = ["set appendwrite"]
    for word in words:
        body += [
            f"alter vslope dc = {word}",
            f"dc temp {TEMP_START:g} {TEMP_STOP:g} {SLOPE_TEMP_STEP:g}",
            f"wrdata {output_path(path)} {OUTPUT_VECTOR} {SUPPLY_VECTOR}",
        ]
    lines += control_lines(body)
    return "\n".join(lines) + "\n", path


def read_slope(path: Path, words: tuple[int, ...] = SLOPE_WORDS) -> tuple[
        np.ndarray, list[np.ndarray], list[np.ndarray]]:
    """Temperatures, and the output and the bias current at each slope word, from the slope deck's file."""
    expected = slope_temperatures()
    rows = expected.size * len(words)
    table = read_wrdata(path, columns=4, min_rows=rows, max_rows=rows)
    currents, biases = [], []
    for index, word in enumerate(words):
        block = table[index * expected.size:(index + 1) * expected.size]
        if not np.allclose(block[:, 0], expected, rtol=0.0, atol=1e-6):
            raise MeasureError(f"{path}: word {word}: temperatures are not the sweep "
                               f"{expected[0]:g} to {expected[-1]:g} C")
        currents.append(OUTPUT_SIGN * block[:, 1])
        # i(vsup) is negative while the supply delivers current.
        biases.append(-block[:, 3] - OUTPUT_SIGN * block[:, 1])
    return expected, currents, biases


# A compared condition: slope word, code, supply, compliance
Condition = tuple[int, int, float, float]


@dataclass(frozen=True)
class CompareFiles:
    # one temperature sweep for each word and code and each of COMPARED
    sweeps: dict[Condition, Path]
    low: Path
    reverse: dict[float, Path]


def compared_codes(code: int) -> tuple[int, ...]:
    return (code,) + tuple(other for other in COMPARED_CODES if other != code)


def compared_settings(code: int, slope: tuple[int, int] | None = None) -> tuple[tuple[int, int], ...]:
    """(word, code) pairs of the comparison: the one-point code and COMPARED_CODES at the nominal word, the
    procedure's word at its code, and COMPARED_WORDS at code 12, each once."""
    settings = [(SLOPE_NOMINAL, each) for each in compared_codes(code)]
    if slope is not None:
        settings.append(slope)
    settings += [(word, NOMINAL_CODE) for word in COMPARED_WORDS]
    return tuple(dict.fromkeys(settings))


def compare_deck(title: str, includes: list[Path], top: list[str], code: int,
                 directory: Path, prefix: str, osdi: Path | None = None,
                 record: bool = False, slope: tuple[int, int] | None = None) -> tuple[str, CompareFiles]:
    """Sweeps at conditions the fit did not use; with record, the trimmed bench's grid at the code alone.

    slope is the procedure's (word, code), compared besides the others; with
    record, its word is the grid's and code the code.
    """
    lines = deck_head(title, includes, code) + top
    body = [f"pre_osdi {output_path(osdi)}"] if osdi is not None else []
    sweeps = {}
    if record:
        word = SLOPE_NOMINAL if slope is None else slope[0]
        conditions = [(word, code, supply, compliance) for supply in SUPPLIES for compliance in COMPLIANCES]
        if slope is not None:
            # the two-temperature record's box TC is taken at 3.3 V and 1.6 V
            conditions.insert(0, (word, code, REFERENCE_SUPPLY, REFERENCE_OUTPUT))
        start, stop = TEMP_START, TEMP_STOP
    else:
        conditions = [(word, each, supply, compliance) for word, each in compared_settings(code, slope)
                      for supply, compliance in COMPARED]
        start, stop = COMPARED_TEMP_START, COMPARED_TEMP_STOP
    for index, (word, each, supply, compliance) in enumerate(conditions):
        path = directory / f"{prefix}_{index}.txt"
        sweeps[(word, each, supply, compliance)] = path
        body += [
            f"alter vslope dc = {word}",
            f"alter vcode dc = {each}",
            f"alter vsup dc = {supply:g}",
            f"alter vcomp dc = {compliance:g}",
            f"dc temp {start:g} {stop:g} {TEMP_STEP:g}",
            f"wrdata {output_path(path)} {OUTPUT_VECTOR} {SUPPLY_VECTOR}",
        ]
    low = directory / f"{prefix}_low_supply.txt"
    reverse = {temperature: directory / f"{prefix}_reverse_{index}.txt"
               for index, temperature in enumerate(COMPARED_REVERSE_TEMPS)}
    if not record:
        body += [
            f"alter vslope dc = {SLOPE_NOMINAL}",
            f"alter vcode dc = {code}",
            f"alter vcomp dc = {COMPARED_LOW_COMPLIANCE:g}",
            f"option temp={REFERENCE_TEMP:g}",
            f"dc vsup {COMPARED_LOW_START:g} {COMPARED_LOW_STOP:g} {LOW_STEP:g}",
            f"wrdata {output_path(low)} {OUTPUT_VECTOR} {SUPPLY_VECTOR}",
            "alter vsup dc = 0",
        ]
        for temperature, path in reverse.items():
            body += [
                f"option temp={temperature:g}",
                f"dc vcomp {COMPARED_REVERSE_START:g} {COMPARED_REVERSE_STOP:g} {COMPARED_REVERSE_STEP:g}",
                f"wrdata {output_path(path)} {OUTPUT_VECTOR}",
            ]
    lines += control_lines(body)
    return "\n".join(lines) + "\n", CompareFiles(sweeps, low, reverse)


def compare_outputs(files: CompareFiles, record: bool = False) -> list[Path]:
    paths = list(files.sweeps.values())
    return paths if record else paths + [files.low, *files.reverse.values()]


def read_temperature_sweep(path: Path, columns: int = 2,
                           expected: np.ndarray | None = None) -> tuple[np.ndarray, list[np.ndarray]]:
    expected = sweep_temperatures() if expected is None else expected
    table = read_wrdata(path, columns=columns, min_rows=expected.size, max_rows=expected.size)
    temperature, values = split_pairs(table)
    if not np.allclose(temperature, expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: temperatures are not the sweep {expected[0]:g} to {expected[-1]:g} C")
    return temperature, values


def read_sweep(path: Path, start: float, stop: float, step: float, columns: int, what: str) -> list[np.ndarray]:
    """Columns of a DC sweep, checked against its scale."""
    expected = grid(start, stop, step)
    table = read_wrdata(path, columns=columns, min_rows=expected.size, max_rows=expected.size)
    scale, values = split_pairs(table)
    if not np.allclose(scale, expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: {what} is not the sweep {start:g} to {stop:g} V")
    return [scale, *values]


def read_blocks(files: dict[str, Path]) -> BlockData:
    """Block-run tables; the supply runs are either temperature sweeps or one point at 27 C each."""
    temperature, (current, supply_current) = read_temperature_sweep(files[f"temperature_{REFERENCE_SUPPLY:g}"], 4)
    current = OUTPUT_SIGN * current
    # i(vsup) is negative while the supply delivers current.
    supply_sweeps = {REFERENCE_SUPPLY: current}
    bias_sweeps = {REFERENCE_SUPPLY: -supply_current - current}
    if "supply" in files:
        table = read_wrdata(files["supply"], columns=4, min_rows=len(SUPPLIES), max_rows=len(SUPPLIES))
        supplies, (points, supply_points) = split_pairs(table)
        if not np.allclose(supplies, SUPPLIES, rtol=0.0, atol=1e-6):
            raise MeasureError(f"{files['supply']}: supplies are not {SUPPLIES}")
        points = OUTPUT_SIGN * points
        supply_sweeps = {supply: points[index : index + 1] for index, supply in enumerate(SUPPLIES)}
        bias_sweeps = {supply: -supply_points[index : index + 1] - points[index : index + 1]
                       for index, supply in enumerate(SUPPLIES)}
    else:
        for supply in SUPPLIES:
            if supply != REFERENCE_SUPPLY:
                _, (other, other_supply) = read_temperature_sweep(files[f"temperature_{supply:g}"], 4)
                supply_sweeps[supply] = OUTPUT_SIGN * other
                bias_sweeps[supply] = -other_supply - OUTPUT_SIGN * other
        supply_sweeps = {supply: supply_sweeps[supply] for supply in SUPPLIES}
        bias_sweeps = {supply: bias_sweeps[supply] for supply in SUPPLIES}

    codes_expected = grid(CODE_MIN, CODE_MAX, 1)
    table = read_wrdata(files["codes"], columns=2, min_rows=codes_expected.size, max_rows=codes_expected.size)
    codes, (code_current,) = split_pairs(table)
    if not np.allclose(codes, codes_expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{files['codes']}: codes are not {CODE_MIN} to {CODE_MAX}")

    outputs_expected = grid(OUTPUT_START, OUTPUT_STOP, OUTPUT_STEP)
    table = read_wrdata(files["output"], columns=4, min_rows=outputs_expected.size,
                        max_rows=outputs_expected.size)
    compliance, (output_current, output_voltage) = split_pairs(table)
    if not np.allclose(compliance, outputs_expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{files['output']}: compliance is not the sweep {OUTPUT_START:g} to {OUTPUT_STOP:g} V")

    low_supply, low_output, low_supply_current = read_sweep(files["low"], LOW_START, LOW_STOP, LOW_STEP, 4,
                                                            "supply")
    low_output = OUTPUT_SIGN * low_output
    _, reverse_current, reverse_voltage = read_sweep(files["reverse"], REVERSE_START, REVERSE_STOP, REVERSE_STEP,
                                                     4, "compliance")
    return BlockData(
        temperature=temperature,
        current=current,
        supply_sweeps=supply_sweeps,
        bias=-supply_current - current,
        bias_sweeps=bias_sweeps,
        codes=codes,
        code_current=OUTPUT_SIGN * code_current,
        output_voltage=output_voltage,
        output_current=OUTPUT_SIGN * output_current,
        low_supply=low_supply,
        low_output=low_output,
        low_bias=-low_supply_current - low_output,
        reverse_voltage=reverse_voltage,
        # current into iout from the load node
        reverse_current=-OUTPUT_SIGN * reverse_current,
    )


def fit(data: BlockData) -> ModelParameters:
    nominal, (tc1, tc2, tc3) = fit_temperature(data.temperature, data.current)
    supplies = sorted(data.supply_sweeps)
    supply_slope = fit_supply_slope(supplies, [data.supply_sweeps[supply] for supply in supplies])
    weight_base, weight_bits = fit_weights(data.codes, data.code_current)
    output_slope = fit_output_slope(data.output_voltage, data.output_current)
    bias_current, bias_tc, bias_tc2 = fit_bias_temperature(data.temperature, data.bias)
    points = data.bias_sweeps[REFERENCE_SUPPLY].size
    bias_temperature = data.temperature if points == data.temperature.size else np.full(points, REFERENCE_TEMP)
    bias_supply_slope, bias_supply_tc = fit_bias_supply(bias_temperature, supplies,
                                                        [data.bias_sweeps[supply] for supply in supplies])
    # Fades: each current against its value at the top of the sweep, the bias against its own supply line.
    start_knee, start_width = fit_fade(data.low_supply, data.low_output / data.low_output[-1])
    parameters = ModelParameters(
        current_nominal=nominal, tc1=tc1, tc2=tc2, tc3=tc3, supply_slope=supply_slope,
        output_slope=output_slope, weight_base=weight_base, weight_bits=weight_bits,
        bias_current=bias_current, bias_tc=bias_tc, bias_tc2=bias_tc2,
        bias_supply_slope=bias_supply_slope, bias_supply_tc=bias_supply_tc,
        start_knee=start_knee, start_width=start_width, bias_knee=1.0, bias_width=0.4,
        diode_current=0.0, diode_emission=1.0,
    )
    line = parameters.bias(REFERENCE_TEMP, data.low_supply)
    if not np.all(line > 0):
        raise MeasureError("the fitted bias current's supply line is not positive down to 0 V")
    bias_knee, bias_width = fit_fade(data.low_supply, data.low_bias / line)
    diode_current, diode_emission = fit_diode(data.reverse_voltage, data.reverse_current)
    return replace(parameters, bias_knee=bias_knee, bias_width=bias_width,
                   diode_current=diode_current, diode_emission=diode_emission)


def fit_slope(parameters: ModelParameters, temperature: np.ndarray, currents: list[np.ndarray],
              biases: list[np.ndarray], words: tuple[int, ...] = SLOPE_WORDS) -> tuple[ModelParameters, str]:
    """The slope weights and polynomials fitted from the slope word runs, with a line on the fit.

    With fewer than all the words, the weights are held at the design's units.
    """
    held = None if words == SLOPE_WORDS else SLOPE_WEIGHTS
    result = fit_slope_words(temperature, currents, words=words, weights=held, biases=biases)
    text = (f"slope fit: weights {', '.join(f'{value:.4f}' for value in result.slope_weights)} units; "
            f"against each word's own cubic, current within {result.gain_error_pct:.4f} %, "
            f"tc1 within {result.tc1_error_ppm:.3f} ppm/C")
    return replace(parameters, slope_weights=result.slope_weights, gain_x=result.gain_x, tc1_x=result.tc1_x,
                   tc2_x=result.tc2_x, tc3_x=result.tc3_x, bias_x=result.bias_x,
                   bias_tc_x=result.bias_tc_x), text


def procedure_readings(data: BlockData, hot_temp: float = HOT_TEMP) -> tuple[float, float]:
    """The two-temperature procedure's readings at the nominal code and word, 3.3 V, 1.6 V.

    27 C is not on the temperature sweep's 5 C grid from -40 C, so the 27 C
    reading is the code sweep's at code 12 (the one-point trim's), and the hot
    one the 3.3 V temperature sweep's point.
    """
    matches = np.flatnonzero(np.isclose(data.temperature, hot_temp, rtol=0.0, atol=1e-6))
    if matches.size != 1:
        raise MeasureError(f"the temperature sweep holds no point at {hot_temp:g} C")
    return float(data.code_current[NOMINAL_CODE - CODE_MIN]), float(data.current[int(matches[0])])


def slope_procedure(parameters: ModelParameters, current_27: float,
                    current_hot: float) -> tuple[SlopeChoice, TrimChoice]:
    """Slope word from the two readings against the part's own card, then the output code from the predicted
    27 C current at that word."""
    slope = choose_slope(current_27, current_hot, {"fitted": parameters})
    return slope, choose_code(slope.predicted_a)


@dataclass(frozen=True)
class Comparison:
    # output current over every compared condition
    error_pct: float
    # supply current at the nominal word, where the bias is fitted, and at the other words
    supply_error_pct: float
    # word, code, supply, compliance, temperature of the worst output and supply differences
    worst: tuple[int, int, float, float, float]
    supply_worst: tuple[int, int, float, float, float]
    lines: list[str]
    slope_supply_error_pct: float | None = None
    slope_supply_worst: tuple[int, int, float, float, float] | None = None


def relative_pct(model: np.ndarray, transistor: np.ndarray, path: Path, what: str) -> np.ndarray:
    if not np.all(transistor > 0):
        raise MeasureError(f"{path}: {what} is not positive")
    return (model / transistor - 1.0) * 100.0


def compare(transistor_files: CompareFiles, model_files: CompareFiles) -> Comparison:
    """Worst relative differences of the model's output and supply currents from the transistors', in percent.

    The output's worst is over every condition. The supply current's is at the
    nominal slope word, and separately at the others, where only the bias
    current's scale in x follows the word.
    """
    expected = grid(COMPARED_TEMP_START, COMPARED_TEMP_STOP, TEMP_STEP)
    errors, where = [], []
    supply_errors = {True: [], False: []}
    supply_where = {True: [], False: []}
    lines = []
    for key, transistor_path in transistor_files.sweeps.items():
        word, code, supply, compliance = key
        temperature, (transistor, transistor_supply) = read_temperature_sweep(transistor_path, 4, expected)
        _, (model, model_supply) = read_temperature_sweep(model_files.sweeps[key], 4, expected)
        error = relative_pct(OUTPUT_SIGN * model, OUTPUT_SIGN * transistor, transistor_path, "output current")
        supply_error = relative_pct(-model_supply, -transistor_supply, transistor_path, "supply current")
        errors.extend(error)
        where.extend((word, code, supply, compliance, t) for t in temperature)
        supply_errors[word == SLOPE_NOMINAL].extend(supply_error)
        supply_where[word == SLOPE_NOMINAL].extend((word, code, supply, compliance, t) for t in temperature)
        lines.append(comment(
            f"code {code}, slope word {word}, supply {supply:g} V, compliance {compliance:g} V: transistors "
            f"{OUTPUT_SIGN * transistor.min() * 1e6:.5f} to {OUTPUT_SIGN * transistor.max() * 1e6:.5f} uA, "
            f"model off by {np.abs(error).max():.4f} %, supply current off by {np.abs(supply_error).max():.4f} %"
        ))
    worst, index = worst_case(errors)
    supply_worst, supply_index = worst_case(supply_errors[True])
    result = Comparison(abs(worst), abs(supply_worst), where[index], supply_where[True][supply_index], lines)
    if supply_errors[False]:
        slope_worst, slope_index = worst_case(supply_errors[False])
        result = replace(result, slope_supply_error_pct=abs(slope_worst),
                         slope_supply_worst=supply_where[False][slope_index])
    return result


def compare_low_supply(transistor_path: Path, model_path: Path) -> tuple[float, str]:
    """Worst difference below 2.97 V of either current, in percent of its transistor value at the sweep's top."""
    worst = 0.0
    text = ""
    tables = [read_sweep(path, COMPARED_LOW_START, COMPARED_LOW_STOP, LOW_STEP, 4, "supply")
              for path in (transistor_path, model_path)]
    (supply, transistor_output, transistor_supply), (_, model_output, model_supply) = tables
    for name, transistor, model in (("output", OUTPUT_SIGN * transistor_output, OUTPUT_SIGN * model_output),
                                    ("supply", -transistor_supply, -model_supply)):
        full = transistor[-1]
        if not full > 0:
            raise MeasureError(f"{transistor_path}: {name} current at {supply[-1]:g} V is not positive")
        error = np.abs(model - transistor) / full * 100.0
        index = int(np.argmax(error))
        if error[index] >= worst:
            worst = float(error[index])
            text = (f"{name} current at {supply[index]:g} V: transistors {transistor[index] * 1e6:.4f} uA, "
                    f"model {model[index] * 1e6:.4f} uA")
    return worst, text


def compare_reverse(transistor_files: CompareFiles, model_files: CompareFiles) -> tuple[float, str]:
    """Worst relative difference of the current into iout with the supply at 0 V, in percent."""
    errors, where = [], []
    for temperature, transistor_path in transistor_files.reverse.items():
        tables = [read_sweep(path, COMPARED_REVERSE_START, COMPARED_REVERSE_STOP, COMPARED_REVERSE_STEP, 2,
                             "compliance") for path in (transistor_path, model_files.reverse[temperature])]
        (compliance, transistor), (_, model) = tables
        error = relative_pct(-OUTPUT_SIGN * model, -OUTPUT_SIGN * transistor, transistor_path, "current into iout")
        errors.extend(error)
        where.extend(f"{temperature:g} C, load node {value:g} V, transistors {-OUTPUT_SIGN * current * 1e6:.3f} uA"
                     for value, current in zip(compliance, transistor))
    worst, index = worst_case(errors)
    return abs(worst), where[index]


def model_binary(root: Path) -> Path:
    path = root / MODEL_BINARY
    if not path.is_file():
        raise SignoffError(f"compiled model {path} is missing; make builds it from {MODEL_SOURCE}")
    source = root / MODEL_SOURCE
    if source.is_file() and source.stat().st_mtime > path.stat().st_mtime:
        raise SignoffError(f"{path} is older than {source}; run make")
    return path


def trimmed_error(model_files: CompareFiles) -> tuple[float, tuple[float, float, float]]:
    """Worst difference of the model's trimmed current from 2.00 uA, in percent."""
    errors = []
    where = []
    for (_, _, supply, compliance), path in model_files.sweeps.items():
        temperature, (current, _) = read_temperature_sweep(path, 4)
        errors.extend((OUTPUT_SIGN * current / TARGET_A - 1.0) * 100.0)
        where.extend((supply, compliance, t) for t in temperature)
    worst, index = worst_case(errors)
    return abs(worst), where[index]


def box_tc(model_files: CompareFiles) -> float:
    """Box TC of the model's current at 3.3 V and 1.6 V compliance, over the trimmed bench's grid."""
    for (_, _, supply, compliance), path in model_files.sweeps.items():
        if supply == REFERENCE_SUPPLY and compliance == REFERENCE_OUTPUT:
            temperature, (current, _) = read_temperature_sweep(path, 4)
            return tc_box_ppm(temperature, OUTPUT_SIGN * current)
    raise MeasureError(f"no sweep at {REFERENCE_SUPPLY:g} V and {REFERENCE_OUTPUT:g} V compliance")


def record_two_temperature(parameters: ModelParameters, data: BlockData, transistor_includes: list[Path],
                           drive: list[Path], directory: Path, osdi: Path, root: Path) -> list[str]:
    """The two-temperature trim of one sample through its fitted model, for the long record."""
    deck, slope_file = slope_deck(transistor_includes, directory, RECORD_SLOPE_WORDS)
    simulate(directory, "model_slope", deck, [slope_file])
    parameters, text = fit_slope(parameters, *read_slope(slope_file, RECORD_SLOPE_WORDS), RECORD_SLOPE_WORDS)
    lines = [comment(text)]
    card = parameters.card(CARD_NAME)
    (directory / CARD_FILE).write_text("* PICOZ model card fitted by python3 -m picoz.model\n" + card + "\n")
    lines.append(comment(f"fitted {card}"))
    # The procedure's word from the sample's readings against the committed cards, as in production.
    current_27, current_hot = procedure_readings(data)
    cards = read_cards(root / CARDS)
    slope = choose_slope(current_27, current_hot, cards)
    code = choose_code(float(parameters.current(REFERENCE_TEMP, REFERENCE_SUPPLY, NOMINAL_CODE, REFERENCE_OUTPUT,
                                                slope.word)))
    lines.append(comment(
        f"two-temperature procedure: iout {current_27 * 1e6:.5f} uA at 27 C, {current_hot * 1e6:.5f} uA at "
        f"{HOT_TEMP:g} C ({slope.curve.describe()}); slope word {slope.word}, predicted box TC "
        f"{slope.predicted_tc_ppm:.2f} ppm/C; output code {code.code} from the model's 27 C current at the word"
    ))
    deck, model_files = compare_deck("picoz model: compiled model", drive, model_top(card), code.code,
                                     directory, "compare_model", osdi, True, (slope.word, code.code))
    simulate(directory, "compare_model", deck, compare_outputs(model_files, True))
    error, (supply, compliance, temperature) = trimmed_error(model_files)
    lines.append(comment(
        f"model: worst trimmed error at supply {supply:g} V, compliance {compliance:g} V, {temperature:g} C"
    ))
    lines.append(format_figure("tc_ppm", box_tc(model_files)))
    lines.append(format_figure("error_pct", error))
    lines.append(format_figure("word", slope.word))
    lines.append(format_figure("code", code.code))
    lines.append(format_figure("untrimmed_error_pct", abs(current_27 / TARGET_A - 1.0) * 100.0))
    return lines


def main(argv: list[str]) -> list[str]:
    two_temperature = argv == ["--record-two-temperature"]
    record = argv == ["--record"] or two_temperature
    if argv and not record:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    directory = signoff_dir().resolve()
    root = design_root()
    osdi = model_binary(root)
    transistor_includes = [required_file("SIGNOFF_HEADER"), required_file("SIGNOFF_NETLIST")]
    transistor_includes += design_files(root)
    hold = root / CODE_HOLD
    if not hold.is_file():
        raise SignoffError(f"design file {hold} is missing")
    transistor_includes.append(hold)
    drive = [path for path in design_files(root) if path.name == "drive.spice"]
    lines = []

    # Block runs and fit
    deck, files = block_deck(transistor_includes, directory, record)
    simulate(directory, "model_blocks", deck, list(files.values()))
    data = read_blocks(files)
    parameters = fit(data)
    if two_temperature:
        return lines + record_two_temperature(parameters, data, transistor_includes, drive, directory, osdi, root)
    if not record:
        deck, slope_file = slope_deck(transistor_includes, directory)
        simulate(directory, "model_slope", deck, [slope_file])
        parameters, text = fit_slope(parameters, *read_slope(slope_file))
        lines.append(comment(text))
    card = parameters.card(CARD_NAME)
    (directory / CARD_FILE).write_text(
        "* PICOZ model card fitted by python3 -m picoz.model\n" + card + "\n"
    )
    lines.append(comment(f"fitted {card}"))

    # Production code from the code 12 current at 27 C, 3.3 V, 1.6 V
    measured = float(data.code_current[NOMINAL_CODE - CODE_MIN])
    choice = choose_code(measured)
    lines.append(comment(
        f"untrimmed iout {measured * 1e6:.5f} uA; production code {choice.code} "
        f"(pins {pin_word(choice.code)}), predicted {choice.predicted_a * 1e6:.5f} uA"
    ))

    # Two-temperature procedure: slope word from 27 C and 90 C, then the output code at that word
    slope = None
    if not record:
        current_27, current_hot = procedure_readings(data)
        slope_choice, slope_code = slope_procedure(parameters, current_27, current_hot)
        slope = (slope_choice.word, slope_code.code)
        lines.append(comment(
            f"two-temperature procedure: iout {current_27 * 1e6:.5f} uA at 27 C, {current_hot * 1e6:.5f} uA at "
            f"{HOT_TEMP:g} C ({slope_choice.curve.describe()}); slope word {slope_choice.word} "
            f"(pins {slope_pin_word(slope_choice.word)}), predicted box TC {slope_choice.predicted_tc_ppm:.2f} ppm/C, "
            f"predicted {slope_choice.predicted_a * 1e6:.5f} uA at code {NOMINAL_CODE}; output code {slope_code.code} "
            f"(pins {pin_word(slope_code.code)}), predicted {slope_code.predicted_a * 1e6:.5f} uA"
        ))

    # Compiled model
    deck, model_files = compare_deck("picoz model: compiled model", drive, model_top(card), choice.code,
                                     directory, "compare_model", osdi, record, slope)
    simulate(directory, "compare_model", deck, compare_outputs(model_files, record))
    if record:
        error, (supply, compliance, temperature) = trimmed_error(model_files)
        lines.append(comment(
            f"model: worst trimmed error at supply {supply:g} V, compliance {compliance:g} V, {temperature:g} C"
        ))
        lines.append(format_figure("trimmed_error_pct", error))
        lines.append(format_figure("untrimmed_error_pct", abs(measured / TARGET_A - 1.0) * 100.0))
        lines.append(format_figure("code", choice.code))
        return lines

    # Transistors at the same conditions
    deck, transistor_files = compare_deck("picoz model: transistors", transistor_includes, [transistor_top()],
                                          choice.code, directory, "compare_transistors", slope=slope)
    simulate(directory, "compare_transistors", deck, compare_outputs(transistor_files))
    result = compare(transistor_files, model_files)
    lines += result.lines
    worsts = [("output", result.worst), ("supply", result.supply_worst)]
    if result.slope_supply_worst is not None:
        worsts.append(("supply", result.slope_supply_worst))
    for name, (word, code, supply, compliance, temperature) in worsts:
        lines.append(comment(f"worst {name} current difference at code {code}, slope word {word}, "
                             f"supply {supply:g} V, compliance {compliance:g} V, {temperature:g} C"))
    low, low_where = compare_low_supply(transistor_files.low, model_files.low)
    lines.append(comment(f"below {LOW_STOP:g} V at compliance {COMPARED_LOW_COMPLIANCE:g} V, code {choice.code}, "
                         f"27 C: worst at the {low_where}"))
    reverse, reverse_where = compare_reverse(transistor_files, model_files)
    lines.append(comment(f"supply at 0 V: worst current into iout at {reverse_where}"))

    prediction, prediction_code = prediction_error_pct(parameters)
    lines.append(comment(f"production table against fitted weights: worst at code {prediction_code}"))
    units, units_word = slope_prediction_units(parameters)
    lines.append(comment(f"slope table against fitted slope weights: worst at word {units_word}"))
    lines.append(format_figure("error_pct", result.error_pct))
    lines.append(format_figure("supply_error_pct", result.supply_error_pct))
    if result.slope_supply_error_pct is not None:
        lines.append(format_figure("slope_supply_error_pct", result.slope_supply_error_pct))
    lines.append(format_figure("low_supply_error_pct", low))
    lines.append(format_figure("reverse_error_pct", reverse))
    lines.append(format_figure("prediction_error_pct", prediction))
    lines.append(format_figure("slope_prediction_units", units))
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "picoz.model"))
