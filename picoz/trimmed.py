"""Trimmed accuracy bench: one-point trim, then supply, temperature and compliance sweeps."""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from picoz.entry import SignoffError, comment, format_figure, required_file, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, split_pairs, worst_case
from picoz.spice import include_line, run_ngspice
from picoz.trim import NOMINAL_CODE, TARGET_A, choose_code, pin_word

# Design files and the benches' drive, relative to PICOZ_ROOT or the working directory
DESIGN_FILES = ("build/picoz.spice", "benches/drive.spice", "benches/operating_point.spice")

PINS = ("trim_n4", "trim_n3", "trim_n2", "trim_n1", "trim_n0")
# slope word, held at its nominal value by benches/drive.spice
SLOPE_PINS = ("slope_n5", "slope_n4", "slope_n3", "slope_n2", "slope_n1", "slope_n0")

# i(vcomp) is the branch current into the + node of vcomp, which is the
# current the macro sources out of iout through rout.
OUTPUT_VECTOR = "i(vcomp)"
OUTPUT_SIGN = 1.0

# One-point trim condition
MEASURE_TEMP = 27.0
MEASURE_SUPPLY = 3.3
MEASURE_COMPLIANCE = 1.6

# Accuracy sweep
SUPPLIES = (2.97, 3.3, 3.63)
COMPLIANCES = (1.0, 2.2)
TEMP_START = -40.0
TEMP_STOP = 100.0
TEMP_STEP = 5.0

_PLAIN_PATH = re.compile(r"[^\s;\"']+")


@dataclass(frozen=True)
class Sweep:
    supply: float
    compliance: float
    output: Path


def design_root() -> Path:
    return Path(os.environ.get("PICOZ_ROOT") or os.getcwd()).resolve()


def design_files(root: Path) -> list[Path]:
    paths = [root / name for name in DESIGN_FILES]
    for path in paths:
        if not path.is_file():
            raise SignoffError(f"design file {path} is missing")
    return paths


def sweep_temperatures() -> np.ndarray:
    count = int(round((TEMP_STOP - TEMP_START) / TEMP_STEP)) + 1
    return np.linspace(TEMP_START, TEMP_STOP, count)


def output_path(path: Path) -> str:
    # wrdata takes its file name as one bare word.
    text = str(path)
    if not _PLAIN_PATH.fullmatch(text):
        raise SignoffError(f"output path {text!r} must not hold blanks or quotes")
    return text


def bench_lines(includes: list[Path], code: int, supply: float, compliance: float) -> list[str]:
    lines = [include_line(path) for path in includes]
    lines += [
        "",
        f"vsup vdd 0 {supply:g}",
        f".param code={code} vout={compliance:g}",
        "xdut iout " + " ".join(PINS + SLOPE_PINS) + " vdd vss picoz",
    ]
    return lines


def control_lines(body: list[str]) -> list[str]:
    return [
        ".control",
        "set num_threads=1",
        "unset wr_vecnames",
        "unset wr_singlescale",
        *body,
        ".endc",
        ".end",
    ]


def measure_deck(includes: list[Path], output: Path) -> str:
    lines = ["* picoz trimmed: untrimmed current at the nominal code"]
    lines += bench_lines(includes, NOMINAL_CODE, MEASURE_SUPPLY, MEASURE_COMPLIANCE)
    # A one-point temperature sweep holds 27 C whatever .temp the header sets.
    lines += control_lines([
        f"dc temp {MEASURE_TEMP:g} {MEASURE_TEMP:g} 1",
        f"wrdata {output_path(output)} {OUTPUT_VECTOR}",
    ])
    return "\n".join(lines) + "\n"


def sweep_deck(includes: list[Path], code: int, sweeps: list[Sweep]) -> str:
    lines = [f"* picoz trimmed: code {code} over supply, temperature and compliance"]
    lines += bench_lines(includes, code, sweeps[0].supply, sweeps[0].compliance)
    # One deck for all sweeps loads the part once.
    body = []
    for sweep in sweeps:
        body += [
            f"alter vsup dc = {sweep.supply:g}",
            f"alter vcomp dc = {sweep.compliance:g}",
            f"dc temp {TEMP_START:g} {TEMP_STOP:g} {TEMP_STEP:g}",
            f"wrdata {output_path(sweep.output)} {OUTPUT_VECTOR}",
        ]
    lines += control_lines(body)
    return "\n".join(lines) + "\n"


def simulate(directory: Path, name: str, deck: str, outputs: list[Path]) -> None:
    for path in outputs:
        path.unlink(missing_ok=True)
    deck_path = directory / f"{name}.cir"
    deck_path.write_text(deck)
    run_ngspice(deck_path, directory / f"{name}.log")


def read_measurement(path: Path, expected: float = MEASURE_TEMP) -> float:
    """The output of a one-point temperature sweep at the expected temperature."""
    table = read_wrdata(path, columns=2, min_rows=1, max_rows=1)
    temperature, (current,) = split_pairs(table)
    if abs(temperature[0] - expected) > 1e-6:
        raise MeasureError(f"{path}: temperature {temperature[0]:g} C, expected {expected:g} C")
    return OUTPUT_SIGN * float(current[0])


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    expected = sweep_temperatures()
    table = read_wrdata(path, columns=2, min_rows=expected.size, max_rows=expected.size)
    temperature, (current,) = split_pairs(table)
    if not np.allclose(temperature, expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: temperatures are not the sweep {TEMP_START:g} to {TEMP_STOP:g} C")
    return temperature, OUTPUT_SIGN * current


def worst_error(results: list[tuple[Sweep, np.ndarray]]) -> tuple[float, list[str]]:
    """Worst error from 2.00 uA over the sweeps, in percent, and a comment line a sweep and one on the worst."""
    temperature = sweep_temperatures()
    errors, where, lines = [], [], []
    for sweep, current in results:
        errors.extend((current / TARGET_A - 1.0) * 100.0)
        where.extend((sweep.supply, sweep.compliance, t) for t in temperature)
        lines.append(comment(
            f"supply {sweep.supply:g} V, compliance {sweep.compliance:g} V: "
            f"iout {current.min() * 1e6:.5f} to {current.max() * 1e6:.5f} uA"
        ))
    worst, index = worst_case(errors)
    supply, compliance, at = where[index]
    lines.append(comment(
        f"worst {worst:+.3f} % at supply {supply:g} V, compliance {compliance:g} V, "
        f"{at:g} C over {len(errors)} points"
    ))
    return abs(worst), lines


def main(argv: list[str]) -> list[str]:
    if argv:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    directory = signoff_dir().resolve()
    includes = [required_file("SIGNOFF_HEADER"), required_file("SIGNOFF_NETLIST")]
    includes += design_files(design_root())
    lines = []

    # Untrimmed measurement
    measure_output = directory / "trimmed_measure.txt"
    simulate(directory, "trimmed_measure", measure_deck(includes, measure_output), [measure_output])
    measured = read_measurement(measure_output)
    choice = choose_code(measured)
    lines.append(comment(
        f"untrimmed iout {measured * 1e6:.5f} uA at code {NOMINAL_CODE}, "
        f"{MEASURE_TEMP:g} C, {MEASURE_SUPPLY:g} V"
    ))
    lines.append(comment(
        f"trim code {choice.code}, pins trim_n4..trim_n0 {pin_word(choice.code)}, "
        f"predicted {choice.predicted_a * 1e6:.5f} uA ({choice.error_pct:+.3f} %)"
    ))
    if not choice.in_reach:
        lines.append(comment(f"outside trim reach: code clamped at {choice.code}"))

    # Trimmed sweeps
    sweeps = [
        Sweep(supply, compliance, directory / f"trimmed_sweep_{index}.txt")
        for index, (supply, compliance) in enumerate(
            (supply, compliance) for supply in SUPPLIES for compliance in COMPLIANCES
        )
    ]
    simulate(directory, "trimmed_sweep", sweep_deck(includes, choice.code, sweeps),
             [sweep.output for sweep in sweeps])
    worst, accuracy = worst_error([(sweep, read_sweep(sweep.output)[1]) for sweep in sweeps])
    lines += accuracy
    lines.append(format_figure("error_pct", worst))
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "picoz.trimmed"))
