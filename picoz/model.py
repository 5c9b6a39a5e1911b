"""Model bench: fit the Verilog-A model to block runs and compare it with the transistors.

At one corner (one sample), in $SIGNOFF_DIR:
1. block runs on the transistors: output current against temperature at three
   supplies (code 12), against code at 27 C, and against output voltage;
2. the fit (picoz.model_fit) and the model card, model_card.spice;
3. the code that the production procedure picks from the code 12 current;
4. the transistors and the compiled model at that code, against temperature
   at each supply and compliance of the trimmed bench.

Prints error_pct, the worst difference of the model from the transistors, and
prediction_error_pct, the worst difference over the codes between the
production procedure's weight table and the fitted weights.

With --record, for long mismatch records: the block runs take the supply
slope at 27 C only, the transistors are not run at the production code, and
the compiled model gives the trimmed accuracy over the trimmed bench's grid.
Prints trimmed_error_pct (a model figure), untrimmed_error_pct and code.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from picoz.entry import SignoffError, comment, format_figure, required_file, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, split_pairs, worst_case
from picoz.model_fit import (
    REFERENCE_OUTPUT,
    REFERENCE_SUPPLY,
    REFERENCE_TEMP,
    ModelParameters,
    fit_bias,
    fit_output_slope,
    fit_supply_slope,
    fit_temperature,
    fit_weights,
    prediction_error_pct,
)
from picoz.spice import include_line
from picoz.trim import CODE_MAX, CODE_MIN, NOMINAL_CODE, TARGET_A, choose_code, pin_word
from picoz.trimmed import (
    COMPLIANCES,
    OUTPUT_SIGN,
    OUTPUT_VECTOR,
    PINS,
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
MODEL_BINARY = "build/picoz.osdi"
CARD_NAME = "picoz_fit"
CARD_FILE = "model_card.spice"

# Output sweep for the output conductance
OUTPUT_START = 1.0
OUTPUT_STOP = 2.2
OUTPUT_STEP = 0.1

SUPPLY_VECTOR = "i(vsup)"
OUTPUT_NODE = "v(iout)"

# Comparison at the production code: the nominal condition, then the trimmed bench's grid
COMPARED = ((REFERENCE_SUPPLY, REFERENCE_OUTPUT),) + tuple(
    (supply, compliance) for supply in SUPPLIES for compliance in COMPLIANCES
)


@dataclass(frozen=True)
class BlockData:
    temperature: np.ndarray
    # output current against temperature, 3.3 V, code 12
    current: np.ndarray
    # output current at each of SUPPLIES, code 12, against temperature or at 27 C alone
    supply_sweeps: dict[float, np.ndarray]
    # supply current besides the output, 3.3 V, code 12
    bias: np.ndarray
    codes: np.ndarray
    code_current: np.ndarray
    output_voltage: np.ndarray
    output_current: np.ndarray


def grid(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.linspace(start, stop, count)


def deck_head(title: str, includes: list[Path], code: int) -> list[str]:
    return [f"* {title}", *(include_line(path) for path in includes), "",
            f"vsup vdd 0 {REFERENCE_SUPPLY:g}",
            f".param code={code} vout={REFERENCE_OUTPUT:g}"]


def transistor_top() -> str:
    return "xdut iout " + " ".join(PINS) + " vdd vss picoz"


def model_top(card: str) -> list[str]:
    return ["ndut iout " + " ".join(PINS) + f" vdd vss {CARD_NAME}", card]


def block_deck(includes: list[Path], directory: Path, record: bool = False) -> tuple[str, dict[str, Path]]:
    files = {f"temperature_{supply:g}": directory / f"block_temperature_{index}.txt"
             for index, supply in enumerate(SUPPLIES)}
    if record:
        files = {f"temperature_{REFERENCE_SUPPLY:g}": files[f"temperature_{REFERENCE_SUPPLY:g}"],
                 "supply": directory / "block_supply.txt"}
    files["codes"] = directory / "block_codes.txt"
    files["output"] = directory / "block_output.txt"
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
            f"wrdata {output_path(files['supply'])} {OUTPUT_VECTOR}",
        ]
    body += [
        f"dc vcode {CODE_MIN} {CODE_MAX} 1",
        f"wrdata {output_path(files['codes'])} {OUTPUT_VECTOR}",
        f"alter vcode dc = {NOMINAL_CODE}",
        f"dc vcomp {OUTPUT_START:g} {OUTPUT_STOP:g} {OUTPUT_STEP:g}",
        f"wrdata {output_path(files['output'])} {OUTPUT_VECTOR} {OUTPUT_NODE}",
    ]
    lines += control_lines(body)
    return "\n".join(lines) + "\n", files


def compare_deck(title: str, includes: list[Path], top: list[str], code: int,
                 directory: Path, prefix: str, osdi: Path | None = None) -> tuple[str, list[Path]]:
    files = [directory / f"{prefix}_{index}.txt" for index in range(len(COMPARED))]
    lines = deck_head(title, includes, code) + top
    body = [f"pre_osdi {output_path(osdi)}"] if osdi is not None else []
    for (supply, compliance), path in zip(COMPARED, files):
        body += [
            f"alter vsup dc = {supply:g}",
            f"alter vcomp dc = {compliance:g}",
            f"dc temp {TEMP_START:g} {TEMP_STOP:g} {TEMP_STEP:g}",
            f"wrdata {output_path(path)} {OUTPUT_VECTOR}",
        ]
    lines += control_lines(body)
    return "\n".join(lines) + "\n", files


def read_temperature_sweep(path: Path, columns: int = 2) -> tuple[np.ndarray, list[np.ndarray]]:
    expected = sweep_temperatures()
    table = read_wrdata(path, columns=columns, min_rows=expected.size, max_rows=expected.size)
    temperature, values = split_pairs(table)
    if not np.allclose(temperature, expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: temperatures are not the sweep {TEMP_START:g} to {TEMP_STOP:g} C")
    return temperature, values


def read_blocks(files: dict[str, Path]) -> BlockData:
    """Block-run tables; the supply runs are either temperature sweeps or one point at 27 C each."""
    temperature, (current, supply_current) = read_temperature_sweep(files[f"temperature_{REFERENCE_SUPPLY:g}"], 4)
    current = OUTPUT_SIGN * current
    # i(vsup) is negative while the supply delivers current.
    bias = -supply_current - current
    if "supply" in files:
        table = read_wrdata(files["supply"], columns=2, min_rows=len(SUPPLIES), max_rows=len(SUPPLIES))
        supplies, (points,) = split_pairs(table)
        if not np.allclose(supplies, SUPPLIES, rtol=0.0, atol=1e-6):
            raise MeasureError(f"{files['supply']}: supplies are not {SUPPLIES}")
        supply_sweeps = {supply: OUTPUT_SIGN * points[index : index + 1] for index, supply in enumerate(SUPPLIES)}
    else:
        supply_sweeps = {REFERENCE_SUPPLY: current}
        for supply in SUPPLIES:
            if supply != REFERENCE_SUPPLY:
                _, (other, _) = read_temperature_sweep(files[f"temperature_{supply:g}"], 4)
                supply_sweeps[supply] = OUTPUT_SIGN * other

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
    return BlockData(
        temperature=temperature,
        current=current,
        supply_sweeps=supply_sweeps,
        bias=bias,
        codes=codes,
        code_current=OUTPUT_SIGN * code_current,
        output_voltage=output_voltage,
        output_current=OUTPUT_SIGN * output_current,
    )


def fit(data: BlockData) -> ModelParameters:
    nominal, (tc1, tc2, tc3) = fit_temperature(data.temperature, data.current)
    supplies = sorted(data.supply_sweeps)
    supply_slope = fit_supply_slope(supplies, [data.supply_sweeps[supply] for supply in supplies])
    weight_base, weight_bits = fit_weights(data.codes, data.code_current)
    output_slope = fit_output_slope(data.output_voltage, data.output_current)
    bias_current, bias_tc = fit_bias(data.temperature, data.bias)
    return ModelParameters(
        current_nominal=nominal,
        tc1=tc1,
        tc2=tc2,
        tc3=tc3,
        supply_slope=supply_slope,
        output_slope=output_slope,
        weight_base=weight_base,
        weight_bits=weight_bits,
        bias_current=bias_current,
        bias_tc=bias_tc,
    )


def compare(transistor_files: list[Path], model_files: list[Path]) -> tuple[float, tuple[float, float, float], list[str]]:
    """Worst relative difference of the model from the transistors, in percent."""
    errors = []
    where = []
    lines = []
    for (supply, compliance), transistor_path, model_path in zip(COMPARED, transistor_files, model_files):
        temperature, (transistor,) = read_temperature_sweep(transistor_path)
        _, (model,) = read_temperature_sweep(model_path)
        transistor = OUTPUT_SIGN * transistor
        model = OUTPUT_SIGN * model
        if not np.all(transistor > 0):
            raise MeasureError(f"{transistor_path}: output current is not positive")
        error = (model / transistor - 1.0) * 100.0
        errors.extend(error)
        where.extend((supply, compliance, t) for t in temperature)
        lines.append(comment(
            f"supply {supply:g} V, compliance {compliance:g} V: transistors "
            f"{transistor.min() * 1e6:.5f} to {transistor.max() * 1e6:.5f} uA, "
            f"model off by {np.abs(error).max():.4f} % at most"
        ))
    worst, index = worst_case(errors)
    return abs(worst), where[index], lines


def model_binary(root: Path) -> Path:
    path = root / MODEL_BINARY
    if not path.is_file():
        raise SignoffError(f"compiled model {path} is missing; make builds it from {MODEL_SOURCE}")
    source = root / MODEL_SOURCE
    if source.is_file() and source.stat().st_mtime > path.stat().st_mtime:
        raise SignoffError(f"{path} is older than {source}; run make")
    return path


def trimmed_error(model_files: list[Path]) -> tuple[float, tuple[float, float, float]]:
    """Worst difference of the model's trimmed current from 2.00 uA, in percent."""
    errors = []
    where = []
    for (supply, compliance), path in zip(COMPARED, model_files):
        temperature, (current,) = read_temperature_sweep(path)
        errors.extend((OUTPUT_SIGN * current / TARGET_A - 1.0) * 100.0)
        where.extend((supply, compliance, t) for t in temperature)
    worst, index = worst_case(errors)
    return abs(worst), where[index]


def main(argv: list[str]) -> list[str]:
    record = argv == ["--record"]
    if argv and not record:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    directory = signoff_dir().resolve()
    root = design_root()
    osdi = model_binary(root)
    transistor_includes = [required_file("SIGNOFF_HEADER"), required_file("SIGNOFF_NETLIST")]
    transistor_includes += design_files(root)
    drive = [path for path in design_files(root) if path.name == "drive.spice"]
    lines = []

    # Block runs and fit
    deck, files = block_deck(transistor_includes, directory, record)
    simulate(directory, "model_blocks", deck, list(files.values()))
    data = read_blocks(files)
    parameters = fit(data)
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

    # Compiled model at that code
    deck, model_files = compare_deck("picoz model: compiled model at the production code",
                                     drive, model_top(card), choice.code,
                                     directory, "compare_model", osdi)
    simulate(directory, "compare_model", deck, model_files)
    if record:
        error, (supply, compliance, temperature) = trimmed_error(model_files)
        lines.append(comment(
            f"model: worst trimmed error at supply {supply:g} V, compliance {compliance:g} V, {temperature:g} C"
        ))
        lines.append(format_figure("trimmed_error_pct", error))
        lines.append(format_figure("untrimmed_error_pct", abs(measured / TARGET_A - 1.0) * 100.0))
        lines.append(format_figure("code", choice.code))
        return lines

    # Transistors at that code
    deck, transistor_files = compare_deck("picoz model: transistors at the production code",
                                          transistor_includes, [transistor_top()], choice.code,
                                          directory, "compare_transistors")
    simulate(directory, "compare_transistors", deck, transistor_files)
    error, (supply, compliance, temperature), compare_lines = compare(transistor_files, model_files)
    lines += compare_lines
    lines.append(comment(
        f"worst model difference at supply {supply:g} V, compliance {compliance:g} V, {temperature:g} C"
    ))

    prediction, prediction_code = prediction_error_pct(parameters)
    lines.append(comment(f"production table against fitted weights: worst at code {prediction_code}"))
    lines.append(format_figure("error_pct", error))
    lines.append(format_figure("prediction_error_pct", prediction))
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "picoz.model"))
