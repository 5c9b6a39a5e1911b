"""Production trim of one PICOZ part: the trim code from one measured current.

The part is measured once at the nominal code 12, 27 C, 3.3 V and 1.6 V
compliance. picoz.trim chooses the code and predicts the trimmed current from
that reading. A simulated part is then simulated again at its code, so the
measured trimmed current stands beside the prediction.

usage: python3 -m picoz.production --current AMPS [--csv]
       python3 -m picoz.production --corner NAME [--sample N] [--cells FILE]
                                   [--out FOLDER] [--csv]

| option | meaning |
|---|---|
| --current AMPS | measured output current of a real part, in A |
| --corner NAME | simulate a part at a corner of signoff/picoz.limits.toml |
| --sample N | 0 (default): the corner alone; N > 0: the kit's mismatch sections with seed N |
| --cells FILE | one netlist with picoz_core, picoz_ota, picoz_array and picoz_startup in place of circuits/ |
| --out FOLDER | run folder of a simulated part (default build/production/CORNER_sample_N, with _cells for --cells) |
| --csv | one header line and one row in place of the plain lines |

The plain output:

| line | content |
|---|---|
| part | corner and its model sections, mismatch sample, or "measured" for --current |
| view | schematic (the files of circuits/) or the --cells file |
| untrimmed | current at code 12 and its error against 2.00 uA |
| code | chosen code, 0 to 31 |
| pins | trim_n4..trim_n0, 1 for a pin at vdd, 0 for a pin at vss |
| predicted | predicted current at the code and its error, at 27 C, 3.3 V and 1.6 V |
| band | the predicted error with the legs' mismatch, at 27 C, 3.3 V and 1.6 V |
| range | the band over -40 to 100 C, 2.97 to 3.63 V and 1.0 to 2.2 V, by the fitted model |
| measured | simulated current at the code and its error, simulated parts only |

The band adds the legs' mismatch, ±0.25 %: the production record of 60
mismatch parts (doc/records/production.md, ededd63) put the simulated trimmed
current up to 0.162 % from the prediction, with a sigma of 0.069 %. The range
multiplies the band by the fitted model's least and greatest current over the
conditions against its current at 27 C, 3.3 V and 1.6 V, at the chosen code
(model/picoz_cards.lib): the part's own corner for --corner, and the widest of
the corners for --current, whose corner is not known.

The CSV columns are part, corner, sample, view, untrimmed_a, code, pins,
predicted_a, predicted_error_pct, band_low_pct, band_high_pct, range_low_pct,
range_high_pct, measured_a and measured_error_pct; the last two are empty for
--current.

| exit | meaning |
|---|---|
| 0 | code chosen, and for a simulated part measured |
| 1 | the part could not be simulated or read (ngspice failure, missing design file, model cards) |
| 2 | input refused (options, number, a reading outside 0.5 to 5 uA, corner, sample, cells file) |
| 3 | part outside trim reach, no code given |

A reading outside 0.5 to 5 uA is no PICOZ part at code 12 (a reading typed in
the wrong unit, such as 2.0 for 2.0e-6), so it is refused as input. The reach
is printed in uA to six decimals, the low end rounded up and the high end
rounded down, so that both printed ends are taken.

Every refusal is one line on stderr, and nothing is printed on stdout, so no
figure of a part that failed is ever shown.

A simulated part is the schematic netlists with build/picoz.spice on
benches/drive.spice and benches/operating_point.spice, under the same model
sections, seed and options as `signoff sim` uses for that corner and sample.
The run at the chosen code repeats code 12 first and stops when that reading
differs from the first run, so both readings are of the same mismatch draw.
"""

from __future__ import annotations

import argparse
import csv
import io
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import math

import numpy as np

from picoz import trimmed
from picoz.entry import SignoffError
from picoz.measure import MeasureError, finite_number
from picoz.model_fit import ModelParameters
from picoz.spice import SimulationError
from picoz.trim import (
    CODE_MAX,
    CODE_MIN,
    MEASURED_MAX_A,
    MEASURED_MIN_A,
    NOMINAL_CODE,
    TARGET_A,
    TrimChoice,
    TrimError,
    choose_code,
    pin_word,
    reach_limits,
)

PROGRAM = "picoz.production"

LIMITS = "signoff/picoz.limits.toml"
CONFIG = "signoff/picoz.toml"
CELL_FILES = (
    "circuits/picoz_core.spice",
    "circuits/picoz_ota.spice",
    "circuits/picoz_array.spice",
    "circuits/picoz_startup.spice",
)
CELLS = ("picoz_core", "picoz_ota", "picoz_array", "picoz_startup")
RUNS = "build/production"
CARDS = "model/picoz_cards.lib"

# Legs' mismatch beyond the rounding, in percent (see the docstring)
LEG_MISMATCH_PCT = 0.25
# Conditions of the range, those of the trimmed bench
RANGE_TEMPERATURES = tuple(float(t) for t in np.arange(trimmed.TEMP_START, trimmed.TEMP_STOP + 1e-9,
                                                        trimmed.TEMP_STEP))
RANGE_SUPPLIES = trimmed.SUPPLIES
RANGE_COMPLIANCES = trimmed.COMPLIANCES
# Reach printed to 1 pA
REACH_RESOLUTION_A = 1e-12

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt"}

CSV_COLUMNS = (
    "part", "corner", "sample", "view", "untrimmed_a", "code", "pins",
    "predicted_a", "predicted_error_pct", "band_low_pct", "band_high_pct",
    "range_low_pct", "range_high_pct", "measured_a", "measured_error_pct",
)

# The repeat of code 12 in the code run must match the first run this closely.
REPEAT_RTOL = 1e-6

EXIT_FAILED = 1
EXIT_REFUSED = 2
EXIT_OUT_OF_REACH = 3

_DECIMAL = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class Refused(ValueError):
    """Input that the command does not take."""


class OutOfReach(ValueError):
    """A part that no code brings to within half a step of the target."""


class Parser(argparse.ArgumentParser):
    # argparse prints usage and exits; the command wants one line and its own exit code.
    def error(self, message: str) -> None:
        raise Refused(message)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def describe(self) -> str:
        return f"mos {self.process}, res {self.res}, cap {self.cap}, hbt {self.hbt}"


@dataclass(frozen=True)
class Part:
    corner: Corner
    sample: int

    @property
    def name(self) -> str:
        return f"{self.corner.name} sample {self.sample}"

    @property
    def folder_name(self) -> str:
        return f"{self.corner.name}_sample_{self.sample}"


@dataclass(frozen=True)
class Band:
    """Predicted error with the legs' mismatch, and over the operating range, in percent."""

    low_pct: float
    high_pct: float
    range_low_pct: float
    range_high_pct: float
    # corners whose model cards gave the range
    corners: tuple[str, ...]


@dataclass(frozen=True)
class Result:
    part: str
    corner: str
    sample: int | None
    view: str
    untrimmed_a: float
    choice: TrimChoice
    band: Band
    measured_a: float | None

    @property
    def untrimmed_error_pct(self) -> float:
        return error_pct(self.untrimmed_a)

    @property
    def measured_error_pct(self) -> float | None:
        return None if self.measured_a is None else error_pct(self.measured_a)


def error_pct(current: float) -> float:
    return (current / TARGET_A - 1.0) * 100.0


# Input

def parse_current(text: str) -> float:
    value = finite_number(text, "current", Refused)
    if not _DECIMAL.fullmatch(text.strip()):
        raise Refused(f"current {text!r} is not a plain decimal number")
    if value <= 0:
        raise Refused(f"current {text} A is not positive")
    if not MEASURED_MIN_A <= value <= MEASURED_MAX_A:
        raise Refused(
            f"current {text} A is no reading of a part at code {NOMINAL_CODE}, which lies between "
            f"{MEASURED_MIN_A * 1e6:g} and {MEASURED_MAX_A * 1e6:g} uA; give it in A, such as 2.2e-6"
        )
    return value


def reach_text() -> str:
    """The reach in uA, ends rounded inwards to 1 pA, so that each printed end is taken."""
    low, high = reach_limits()
    steps_low = math.ceil(low / REACH_RESOLUTION_A - 1e-6)
    steps_high = math.floor(high / REACH_RESOLUTION_A + 1e-6)
    return f"{steps_low * REACH_RESOLUTION_A * 1e6:.6f} to {steps_high * REACH_RESOLUTION_A * 1e6:.6f} uA"


def trim_code(untrimmed: float) -> TrimChoice:
    """Code for a current at code 12, or OutOfReach where choose_code clamped it."""
    reading = (f"{untrimmed * 1e6:.7g} uA at code {NOMINAL_CODE}, codes {CODE_MIN} to {CODE_MAX} "
               f"reach {reach_text()}")
    try:
        choice = choose_code(untrimmed)
    except TrimError:
        raise OutOfReach(reading) from None
    if not choice.in_reach:
        raise OutOfReach(f"{reading}; code {choice.code} would leave {choice.error_pct:+.3f} %")
    return choice


# Error band

def read_cards(path: Path) -> dict[str, ModelParameters]:
    """The fitted model of each corner section of the card library."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise SignoffError(f"cannot read model cards {path}: {exc.strerror or exc}") from None
    cards: dict[str, ModelParameters] = {}
    section = None
    names = ModelParameters.names()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if words[0] == ".lib" and len(words) == 2 and section is None:
            section = words[1]
        elif words[0] == ".endl" and section is not None and words[1:] == [section]:
            if section not in cards:
                raise SignoffError(f"{where}: section {section} has no card")
            section = None
        elif words[0] == ".model" and section is not None and section not in cards:
            pairs = [word.split("=", 1) for word in words[3:]]
            if [pair[0] for pair in pairs] != list(names) or any(len(pair) != 2 for pair in pairs):
                raise SignoffError(f"{where}: expected the parameters {' '.join(names)}")
            values = {name: finite_number(value, f"{where} {name}", SignoffError) for name, value in pairs}
            cards[section] = ModelParameters.from_values(values)
        else:
            raise SignoffError(f"{where}: not a card library line: {line.strip()}")
    if section is not None:
        raise SignoffError(f"{path}: section {section} has no .endl")
    if not cards:
        raise SignoffError(f"{path}: no corner sections")
    return cards


def condition_spread(card: ModelParameters, code: int) -> tuple[float, float]:
    """Least and greatest current over the range, against the current at 27 C, 3.3 V and 1.6 V."""
    temperature, supply, output = np.meshgrid(RANGE_TEMPERATURES, RANGE_SUPPLIES, RANGE_COMPLIANCES)
    ratio = card.current(temperature, supply, code, output) / card.current(
        trimmed.MEASURE_TEMP, trimmed.MEASURE_SUPPLY, code, trimmed.MEASURE_COMPLIANCE)
    if not np.all(np.isfinite(ratio)) or not np.all(ratio > 0):
        raise SignoffError("model card gives no positive current over the range")
    return float(ratio.min()), float(ratio.max())


def error_band(choice: TrimChoice, cards: dict[str, ModelParameters]) -> Band:
    """The predicted error with the legs' mismatch, and over the range by the widest of the cards."""
    if not cards:
        raise SignoffError("no model card for the range")
    spreads = [condition_spread(card, choice.code) for card in cards.values()]
    least = min(low for low, _ in spreads)
    greatest = max(high for _, high in spreads)
    predicted = 1.0 + choice.error_pct / 100.0
    low = predicted * (1.0 - LEG_MISMATCH_PCT / 100.0)
    high = predicted * (1.0 + LEG_MISMATCH_PCT / 100.0)
    return Band((low - 1.0) * 100.0, (high - 1.0) * 100.0,
                (low * least - 1.0) * 100.0, (high * greatest - 1.0) * 100.0, tuple(cards))


def band_cards(root: Path, corner: str | None) -> dict[str, ModelParameters]:
    """The part's own corner card, or every card for a part whose corner is not known."""
    path = root / CARDS
    cards = read_cards(path)
    if corner is None:
        return cards
    if corner not in cards:
        raise SignoffError(f"{path} has no card for corner {corner}")
    return {corner: cards[corner]}


def relative_path(path: Path, root: Path) -> str:
    """A path inside the repository relative to it, any other as given."""
    try:
        return str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def read_corners(path: Path) -> dict[str, Corner]:
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SignoffError(f"cannot read corners from {path}: {exc}") from None
    corners = {}
    for entry in table.get("corner", []):
        name = entry.get("name")
        extra = sorted(set(entry) - CORNER_KEYS)
        if not isinstance(name, str) or name in corners:
            raise SignoffError(f"{path}: corner {name!r} has no name of its own")
        if extra:
            raise SignoffError(f"{path}: corner {name} has {', '.join(extra)}, which production does not apply")
        corner = Corner(name, entry.get("process", ""), entry.get("res", "typ"),
                        entry.get("cap", "typ"), entry.get("hbt", "typ"))
        if corner.process not in PROCESSES:
            raise SignoffError(f"{path}: corner {name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
        for part in ("res", "cap", "hbt"):
            if getattr(corner, part) not in PASSIVE_CORNERS:
                raise SignoffError(f"{path}: corner {name}: {part} is not one of {', '.join(PASSIVE_CORNERS)}")
        corners[name] = corner
    if not corners:
        raise SignoffError(f"{path}: no [[corner]] entries")
    return corners


def spice_options(path: Path) -> str:
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SignoffError(f"cannot read spice options from {path}: {exc}") from None
    options = table.get("spice", {}).get("options", "")
    if not isinstance(options, str) or "\n" in options:
        raise SignoffError(f"{path}: spice.options must be one line of text")
    return options


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(text: str, where: str) -> dict[str, list[str]]:
    """Ports of every top-level .subckt, by lower-case name; unbalanced .ends is an error."""
    ports: dict[str, list[str]] = {}
    depth = 0
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2:
                raise Refused(f"{where}: .subckt without a name")
            if depth == 0:
                names = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    names.append(word.lower())
                ports[words[1].lower()] = names
            depth += 1
        elif first == ".ends":
            depth -= 1
            if depth < 0:
                raise Refused(f"{where}: .ends without .subckt")
    if depth:
        raise Refused(f"{where}: .subckt without .ends")
    return ports


def check_cells(path: Path, root: Path) -> Path:
    """A cell netlist that defines the four cells with the schematic's ports."""
    if not path.is_file():
        raise Refused(f"cells file {path} does not exist")
    try:
        text = path.read_text(encoding="ascii")
    except (UnicodeDecodeError, OSError) as exc:
        raise Refused(f"cells file {path} is not a readable text netlist: {exc}") from None
    found = subcircuit_ports(text, str(path))
    expected: dict[str, list[str]] = {}
    for name in CELL_FILES:
        schematic = root / name
        try:
            expected.update(subcircuit_ports(schematic.read_text(), str(schematic)))
        except OSError as exc:
            raise SignoffError(f"cannot read {schematic}: {exc.strerror}") from None
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise Refused(f"cells file {path} defines no {', '.join(missing)}")
    for cell in CELLS:
        if found[cell] != expected[cell]:
            raise Refused(
                f"cells file {path}: {cell} has ports {' '.join(found[cell])}, "
                f"the schematic {' '.join(expected[cell])}"
            )
    return path.resolve()


def parser() -> Parser:
    result = Parser(prog=f"python3 -m {PROGRAM}", add_help=True,
                    description=__doc__.splitlines()[0])
    result.add_argument("--current")
    result.add_argument("--corner")
    result.add_argument("--sample")
    result.add_argument("--cells", type=Path)
    result.add_argument("--out", type=Path)
    result.add_argument("--csv", action="store_true")
    return result


def parse_sample(text: str | None) -> int:
    if text is None:
        return 0
    if not re.fullmatch(r"[+-]?\d+", text.strip()):
        raise Refused(f"sample {text!r} is not a whole number")
    sample = int(text)
    if sample < 0:
        raise Refused(f"sample {sample} is negative")
    return sample


# Simulation

def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SignoffError("PDK_ROOT is not set")
    root = Path(value)
    if not (root / MODELS).is_dir():
        raise SignoffError(f"no ngspice models under {root / MODELS}")
    return root


def model_lines(corner: Corner, mismatch: bool, pdk: Path) -> list[str]:
    """The kit's sections for a corner, as signoff writes them."""
    folder = pdk / MODELS
    end = "_mismatch" if mismatch else ""
    # The diode library has no mismatch sections and no passive corners.
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (
        ("MOSlv", f"mos_{corner.process}{end}"),
        ("MOShv", f"mos_{corner.process}{end}"),
        ("RES", f"res_{corner.res}{end}"),
        ("CAP", f"cap_{corner.cap}{end}"),
        ("HBT", f"hbt_{corner.hbt}{end}"),
        ("DIO", f"dio_{diode}"),
    )
    lines = [f".lib {folder}/corner{library}.lib {section}" for library, section in sections]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def header_text(part: Part, options: str, pdk: Path) -> str:
    lines = [f"* picoz production: {part.name}, {part.corner.describe()}"]
    lines += model_lines(part.corner, part.sample > 0, pdk)
    lines += [
        f".option seed={part.sample or 1} {options}".rstrip(),
        f".temp {trimmed.MEASURE_TEMP:g}",
        f".param vdd={trimmed.MEASURE_SUPPLY:g}",
        # The kit's device models are OSDI modules, loaded here so that a deck runs without a .spiceinit.
        ".control",
        *(f"pre_osdi {pdk / OSDI / name}" for name in OSDI_FILES),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def code_deck(includes: list[Path], code: int, nominal: Path, output: Path) -> str:
    lines = [f"* picoz production: code {code}, after a repeat of code {NOMINAL_CODE}"]
    lines += trimmed.bench_lines(includes, NOMINAL_CODE, trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)
    # Code 12 again in the same deck shows that this run drew the same part.
    point = f"dc temp {trimmed.MEASURE_TEMP:g} {trimmed.MEASURE_TEMP:g} 1"
    lines += trimmed.control_lines([
        point,
        f"wrdata {trimmed.output_path(nominal)} {trimmed.OUTPUT_VECTOR}",
        f"alter vcode dc = {code}",
        point,
        f"wrdata {trimmed.output_path(output)} {trimmed.OUTPUT_VECTOR}",
    ])
    return "\n".join(lines) + "\n"


def simulate_part(part: Part, cells: Path | None, folder: Path, root: Path) -> Result:
    pdk = pdk_root()
    options = spice_options(root / CONFIG)
    netlists = [cells] if cells else [root / name for name in CELL_FILES]
    for path in netlists:
        if not path.is_file():
            raise SignoffError(f"design file {path} is missing")
    view = f"cells {relative_path(cells, root)}" if cells else "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    header = folder / "header.spice"
    header.write_text(header_text(part, options, pdk))
    includes = [header, *netlists, *trimmed.design_files(root)]

    untrimmed_output = folder / "untrimmed.txt"
    trimmed.simulate(folder, "untrimmed", trimmed.measure_deck(includes, untrimmed_output),
                     [untrimmed_output])
    untrimmed = trimmed.read_measurement(untrimmed_output)
    try:
        choice = trim_code(untrimmed)
    except OutOfReach as exc:
        raise OutOfReach(f"{part.name}: {exc}") from None

    nominal_output = folder / "repeat.txt"
    code_output = folder / "code.txt"
    trimmed.simulate(folder, "code", code_deck(includes, choice.code, nominal_output, code_output),
                     [nominal_output, code_output])
    repeat = trimmed.read_measurement(nominal_output)
    if abs(repeat - untrimmed) > REPEAT_RTOL * abs(untrimmed):
        raise MeasureError(
            f"code {NOMINAL_CODE} read {untrimmed:.6e} A, then {repeat:.6e} A in the code run: "
            f"not the same part"
        )
    measured = trimmed.read_measurement(code_output)
    band = error_band(choice, band_cards(root, part.corner.name))
    return Result(part.name, part.corner.name, part.sample, view, untrimmed, choice, band, measured)


# Output

def view_text(view: str, netlists: list[str]) -> str:
    if view == "schematic":
        return "schematic: " + ", ".join(netlists)
    return "cells file: " + ", ".join(netlists)


def plain_lines(result: Result, corner: Corner | None, netlists: list[str]) -> list[str]:
    condition = (f"at code {NOMINAL_CODE}, {trimmed.MEASURE_TEMP:g} C, {trimmed.MEASURE_SUPPLY:g} V, "
                 f"{trimmed.MEASURE_COMPLIANCE:g} V compliance")
    if corner is None:
        part = "measured"
    else:
        sample = f"mismatch sample {result.sample} (seed {result.sample})" if result.sample else "no mismatch"
        part = f"{corner.name}: {corner.describe()}; {sample}"
    choice = result.choice
    band = result.band
    ranges = (f"{trimmed.TEMP_START:g} to {trimmed.TEMP_STOP:g} C, {RANGE_SUPPLIES[0]:.2f} to "
              f"{RANGE_SUPPLIES[-1]:.2f} V, {RANGE_COMPLIANCES[0]:.1f} to {RANGE_COMPLIANCES[-1]:.1f} V")
    lines = [f"part       {part}"]
    if corner is not None:
        lines.append(f"view       {view_text(result.view, netlists)}")
    lines += [
        f"untrimmed  {result.untrimmed_a * 1e6:.5f} uA {condition} ({result.untrimmed_error_pct:+.3f} %)",
        f"code       {choice.code}",
        f"pins       trim_n4..trim_n0 {pin_word(choice.code)}",
        f"predicted  {choice.predicted_a * 1e6:.5f} uA ({choice.error_pct:+.3f} %)",
        f"band       {band.low_pct:+.3f} to {band.high_pct:+.3f} % with the legs' mismatch (±{LEG_MISMATCH_PCT:g} %)",
        f"range      {band.range_low_pct:+.3f} to {band.range_high_pct:+.3f} % over {ranges} "
        f"(model cards {', '.join(band.corners)})",
    ]
    if result.measured_a is not None:
        lines.append(f"measured   {result.measured_a * 1e6:.5f} uA ({result.measured_error_pct:+.3f} %) "
                     f"at code {choice.code}")
    return lines


def csv_lines(result: Result) -> list[str]:
    def number(value: float | None) -> str:
        return "" if value is None else f"{value:.10g}"

    row = {
        "part": result.part,
        "corner": result.corner,
        "sample": "" if result.sample is None else str(result.sample),
        "view": result.view,
        "untrimmed_a": number(result.untrimmed_a),
        "code": str(result.choice.code),
        "pins": pin_word(result.choice.code),
        "predicted_a": number(result.choice.predicted_a),
        "predicted_error_pct": number(result.choice.error_pct),
        "band_low_pct": number(result.band.low_pct),
        "band_high_pct": number(result.band.high_pct),
        "range_low_pct": number(result.band.range_low_pct),
        "range_high_pct": number(result.band.range_high_pct),
        "measured_a": number(result.measured_a),
        "measured_error_pct": number(result.measured_error_pct),
    }
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=CSV_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerow(row)
    return buffer.getvalue().splitlines()


def main(argv: list[str]) -> list[str]:
    arguments = parser().parse_args(argv)
    root = trimmed.design_root()
    given = [option for option in ("current", "corner") if getattr(arguments, option) is not None]
    if not given:
        raise Refused("give a measured current (--current AMPS) or a simulated part (--corner NAME)")
    if len(given) == 2:
        raise Refused("give either --current or --corner, not both")

    if arguments.current is not None:
        for option in ("sample", "cells", "out"):
            if getattr(arguments, option) is not None:
                raise Refused(f"--{option} needs a simulated part (--corner), not --current")
        untrimmed = parse_current(arguments.current)
        choice = trim_code(untrimmed)
        band = error_band(choice, band_cards(root, None))
        result = Result("measured", "", None, "", untrimmed, choice, band, None)
        return csv_lines(result) if arguments.csv else plain_lines(result, None, [])

    sample = parse_sample(arguments.sample)
    corners = read_corners(root / LIMITS)
    corner = corners.get(arguments.corner)
    if corner is None:
        raise Refused(f"unknown corner {arguments.corner!r}; {LIMITS} has {', '.join(corners)}")
    cells = check_cells(arguments.cells, root) if arguments.cells is not None else None
    part = Part(corner, sample)
    default = part.folder_name + ("_cells" if cells else "")
    folder = arguments.out if arguments.out is not None else root / RUNS / default
    try:
        trimmed.output_path(folder.resolve())
    except SignoffError as exc:
        raise Refused(f"run folder: {exc}") from None
    result = simulate_part(part, cells, folder, root)
    if arguments.csv:
        return csv_lines(result)
    netlists = [relative_path(cells, root)] if cells else list(CELL_FILES)
    return plain_lines(result, corner, netlists)


def run(argv: list[str]) -> int:
    """Print main's lines, or one line on stderr and the exit code of the failure."""
    try:
        lines = main(argv)
    except Refused as exc:
        return fail(str(exc), EXIT_REFUSED)
    except OutOfReach as exc:
        return fail(f"part outside trim reach: {exc}", EXIT_OUT_OF_REACH)
    except (SimulationError, MeasureError, SignoffError, TrimError, OSError) as exc:
        return fail(f"{type(exc).__name__}: {exc}", EXIT_FAILED)
    for line in lines:
        print(line)
    sys.stdout.flush()
    return 0


def fail(message: str, code: int) -> int:
    print(f"{PROGRAM}: " + " ".join(message.split()), file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
