"""Production trim of one PICOZ part: the trim code from one measured current, or the slope
word and the trim code from readings at two temperatures.

One-point form: the part is measured once at the nominal code 12, 27 C, 3.3 V
and 1.6 V compliance. picoz.trim chooses the code and predicts the trimmed
current from that reading. A simulated part is then simulated again at its
code, so the measured trimmed current stands beside the prediction.

Two-temperature form (picoz.slope_trim), both words nominal (code 12, slope
word 18), 3.3 V and 1.6 V compliance throughout:

| step | insertion | what | result |
|---|---|---|---|
| 1 | hot (--hot-temp, 90 C by default) | measure the output | --hot-current |
| 2 | 27 C | measure the output | --current |
| 3 | | the part's curve between the curves of every card of model/picoz_cards.lib, and the word with the least predicted box TC over -40 to 100 C | slope word, predicted box TC, predicted 27 C current at the word |
| 4 | 27 C | set the slope word and measure again | --slope-current |
| 5 | | output code from that reading, as in the one-point form | code, predicted current and error |

Every card is used, since a real part's corner is not known. Without
--slope-current the command stops after step 3.

usage: python3 -m picoz.production --current AMPS [--csv]
       python3 -m picoz.production --current AMPS --hot-current AMPS [--hot-temp C]
                                   [--slope-current AMPS] [--csv]
       python3 -m picoz.production --corner NAME [--sample N] [--two-point [--hot-temp C]]
                                   [--cells FILE] [--out FOLDER] [--csv]

| option | meaning |
|---|---|
| --current AMPS | measured output current of a real part at 27 C, in A |
| --hot-current AMPS | measured output current at the hot insertion, in A: the two-temperature form |
| --hot-temp C | temperature of the hot insertion, 50 to 100 C (default 90) |
| --slope-current AMPS | measured output current at 27 C at the chosen slope word, in A |
| --corner NAME | simulate a part at a corner of signoff/picoz.limits.toml |
| --two-point | simulate the part through the two-temperature procedure |
| --sample N | 0 (default): the corner alone; N > 0: the kit's mismatch sections with seed N |
| --cells FILE | one netlist with picoz_core, picoz_ota, picoz_array and picoz_startup in place of circuits/ |
| --out FOLDER | run folder of a simulated part (default build/production/CORNER_sample_N, with _two_point for --two-point and _cells for --cells) |
| --csv | one header line and one row in place of the plain lines |

The plain output, in this order:

| line | content |
|---|---|
| part | corner and its model sections, mismatch sample, or "measured" for --current |
| view | schematic (the files of circuits/) or the --cells file, simulated parts only |
| untrimmed | current at code 12 (and slope word 18), 27 C, and its error against 2.00 uA |
| hot | two-temperature form: current at code 12, slope word 18 and the hot temperature, and its change from 27 C |
| curve | two-temperature form: the chord of the two readings and how the part's curve was read from the cards (PartCurve.describe) |
| word | two-temperature form: chosen slope word, 0 to 63 |
| word pins | two-temperature form: slope_n5..slope_n0, 1 for a pin at vdd, 0 for a pin at vss |
| word tc | two-temperature form: predicted box TC over -40 to 100 C at the word |
| word 27 C | two-temperature form: predicted current at the word, 27 C, 3.3 V and 1.6 V, and its change from word 18 |
| word read | two-temperature form: the 27 C reading at the word and its difference from the prediction |
| code | chosen code, 0 to 31 |
| pins | trim_n4..trim_n0, 1 for a pin at vdd, 0 for a pin at vss |
| predicted | predicted current at the code and its error, at 27 C, 3.3 V and 1.6 V |
| band | the predicted error with the legs' mismatch, at 27 C, 3.3 V and 1.6 V |
| range | the band over -40 to 100 C, 2.97 to 3.63 V and 1.0 to 2.2 V, by the fitted model |
| measured | simulated current at the code (and word) and its error, simulated parts only |
| box tc | --two-point: simulated box TC at the word and code over -40 to 100 C at 3.3 V and 1.6 V, beside the prediction |

The two-temperature form prints the lines from code on only with the reading
at the word (--slope-current, or simulated).

The band adds the legs' mismatch, ±0.25 %: the production record of 60
mismatch parts (doc/records/production.md, ededd63) put the simulated trimmed
current up to 0.162 % from the prediction, with a sigma of 0.069 %. The range
multiplies the band by the fitted model's least and greatest current over the
conditions against its current at 27 C, 3.3 V and 1.6 V, at the chosen code
(model/picoz_cards.lib): the part's own corner for --corner, and the widest of
the corners for --current, whose corner is not known. In the two-temperature
form the temperature part of the range is the part's own curve at its slope
word, and the cards give only their supply and output slopes, the widest of
them.

The CSV columns are part, corner, sample, view, untrimmed_a, code, pins,
predicted_a, predicted_error_pct, band_low_pct, band_high_pct, range_low_pct,
range_high_pct, measured_a and measured_error_pct, then the two-temperature
form's hot_temp_c, hot_a, curve, slope_word, slope_pins, predicted_tc_ppm,
word_predicted_a (27 C at the word), word_a (the reading there), word_off_pct
(its difference from the prediction) and measured_tc_ppm. A column that a form
does not give is empty: measured_a, measured_error_pct and measured_tc_ppm for
--current, the two-temperature columns in the one-point form, and code to
range_high_pct and word_a before the reading at the word.

| exit | meaning |
|---|---|
| 0 | code (or slope word) chosen, and for a simulated part measured |
| 1 | the part could not be simulated or read (ngspice failure, missing design file, model cards), or a simulated part read more than 3 % from its prediction at its slope word |
| 2 | input refused (options, number, a reading outside 0.5 to 5 uA, a hot temperature outside 50 to 100 C, a --slope-current more than 3 % from its prediction, corner, sample, cells file) |
| 3 | part outside trim reach, no code given: no code brings the 27 C reading (at the word) within half a step, or the least predicted box TC lies at slope word 0 or 63 and over 50 ppm/C |

A reading outside 0.5 to 5 uA is no PICOZ part at code 12 (a reading typed in
the wrong unit, such as 2.0 for 2.0e-6), so it is refused as input, as is a
27 C reading at the slope word more than 3 % from its prediction, which is no
reading of that part at that word. The reach is printed in uA to six
decimals, the low end rounded up and the high end rounded down, so that both
printed ends are taken.

Every refusal is one line on stderr, and nothing is printed on stdout, so no
figure of a part that failed is ever shown.

A simulated part is the schematic netlists with build/picoz.spice on
benches/drive.spice and benches/operating_point.spice, under the same model
sections, seed and options as `signoff sim` uses for that corner and sample.
The run at the chosen code repeats code 12 first and stops when that reading
differs from the first run, so both readings are of the same mismatch draw.
With --two-point, the readings at the nominal words (hot, then 27 C) are one
run; the run at the slope word and the run at the word and code each repeat
the 27 C reading at the nominal words first, and stop when it differs. The
bench two_temperature (picoz.two_temperature) trims its part with the same
runs.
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
from picoz.measure import MeasureError, finite_number, tc_box_ppm
from picoz.model_fit import REFERENCE_OUTPUT, REFERENCE_SUPPLY, ModelParameters
from picoz.slope_trim import (
    BOX_START,
    BOX_STOP,
    HOT_TEMP,
    SLOPE_TC_LIMIT_PPM,
    SlopeChoice,
    check_hot_temp,
    check_slope_reading,
    choose_slope,
)
from picoz.spice import SimulationError
from picoz.trim import (
    CODE_MAX,
    CODE_MIN,
    MEASURED_MAX_A,
    MEASURED_MIN_A,
    NOMINAL_CODE,
    SLOPE_MAX,
    SLOPE_MIN,
    SLOPE_NOMINAL,
    TARGET_A,
    TrimChoice,
    TrimError,
    choose_code,
    pin_word,
    reach_limits,
    slope_pin_word,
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
    # two-temperature form
    "hot_temp_c", "hot_a", "curve", "slope_word", "slope_pins", "predicted_tc_ppm",
    "word_predicted_a", "word_a", "word_off_pct", "measured_tc_ppm",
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
class SlopeResult:
    """The two-temperature form: hot reading, slope word, and the 27 C reading at the word."""

    hot_temp: float
    hot_a: float
    choice: SlopeChoice
    # 27 C reading at the word; None where it is not given yet
    word_a: float | None
    # simulated parts: box TC at the word and code over -40 to 100 C at 3.3 V and 1.6 V
    measured_tc_ppm: float | None = None

    @property
    def word_off_pct(self) -> float | None:
        return None if self.word_a is None else self.choice.reading_off_pct(self.word_a)


@dataclass(frozen=True)
class Result:
    part: str
    corner: str
    sample: int | None
    view: str
    # the reading at code 12 (and slope word 18), 27 C
    untrimmed_a: float
    # None in the two-temperature form until the reading at the word is given
    choice: TrimChoice | None
    band: Band | None
    measured_a: float | None
    slope: SlopeResult | None = None

    @property
    def untrimmed_error_pct(self) -> float:
        return error_pct(self.untrimmed_a)

    @property
    def measured_error_pct(self) -> float | None:
        return None if self.measured_a is None else error_pct(self.measured_a)


def error_pct(current: float) -> float:
    return (current / TARGET_A - 1.0) * 100.0


# Input

def parse_current(text: str, what: str = "current") -> float:
    """A reading in A: --current, --hot-current or --slope-current (what names it)."""
    value = finite_number(text, what, Refused)
    if not _DECIMAL.fullmatch(text.strip()):
        raise Refused(f"{what} {text!r} is not a plain decimal number")
    if value <= 0:
        raise Refused(f"{what} {text} A is not positive")
    if not MEASURED_MIN_A <= value <= MEASURED_MAX_A:
        raise Refused(
            f"{what} {text} A is no reading of a part at code {NOMINAL_CODE}, which lies between "
            f"{MEASURED_MIN_A * 1e6:g} and {MEASURED_MAX_A * 1e6:g} uA; give it in A, such as 2.2e-6"
        )
    return value


def parse_hot_temp(text: str | None) -> float:
    """The hot insertion's temperature in C, 90 C when not given."""
    if text is None:
        return HOT_TEMP
    value = finite_number(text, "hot temperature", Refused)
    if not _DECIMAL.fullmatch(text.strip()):
        raise Refused(f"hot temperature {text!r} is not a plain decimal number")
    try:
        return check_hot_temp(value)
    except TrimError as exc:
        raise Refused(str(exc)) from None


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


def slope_word(current_27: float, current_hot: float, hot_temp: float,
               cards: dict[str, ModelParameters]) -> SlopeChoice:
    """Slope word from the readings at the nominal words, or OutOfReach where no word flattens the part."""
    try:
        choice = choose_slope(current_27, current_hot, cards, hot_temp)
    except TrimError as exc:
        # The readings and the temperature are checked before, so this is no input of a part.
        raise SignoffError(f"slope trim: {exc}") from None
    if not choice.in_reach:
        raise OutOfReach(
            f"{current_27 * 1e6:.7g} uA at 27 C and {current_hot * 1e6:.7g} uA at {hot_temp:g} C "
            f"({choice.curve.describe()}): the least predicted box TC, {choice.predicted_tc_ppm:.2f} ppm/C "
            f"at slope word {choice.word}, lies at an end of words {SLOPE_MIN} to {SLOPE_MAX} and over "
            f"{SLOPE_TC_LIMIT_PPM:g} ppm/C"
        )
    return choice


def word_code(choice: SlopeChoice, word_a: float) -> TrimChoice:
    """Output code from the 27 C reading at the slope word."""
    try:
        return trim_code(word_a)
    except OutOfReach as exc:
        raise OutOfReach(f"at slope word {choice.word}, {exc}") from None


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


def curve_spread(slope: SlopeChoice, card: ModelParameters) -> tuple[float, float]:
    """Least and greatest current over the range against the current at 27 C, 3.3 V and 1.6 V: the
    part's curve at its slope word, with the card's supply and output slopes."""
    temperature, supply, output = np.meshgrid(RANGE_TEMPERATURES, RANGE_SUPPLIES, RANGE_COMPLIANCES)

    def current(temperature, supply, output):
        shape = slope.curve.shape(temperature, slope.word)
        supply_term = 1.0 + card.supply_slope * (np.asarray(supply, dtype=float) - REFERENCE_SUPPLY)
        load = 1.0 - card.output_slope * (np.asarray(output, dtype=float) - REFERENCE_OUTPUT)
        return shape * supply_term * load

    reference = current(trimmed.MEASURE_TEMP, trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)
    ratio = current(temperature, supply, output) / reference
    if not np.all(np.isfinite(ratio)) or not np.all(ratio > 0):
        raise SignoffError("the part's curve gives no positive current over the range")
    return float(ratio.min()), float(ratio.max())


def error_band(choice: TrimChoice, cards: dict[str, ModelParameters], slope: SlopeChoice | None = None) -> Band:
    """The predicted error with the legs' mismatch, and over the range by the widest of the cards.

    With a slope choice, the range follows the part's curve at its word, and the cards give only
    their supply and output slopes.
    """
    if not cards:
        raise SignoffError("no model card for the range")
    if slope is None:
        spreads = [condition_spread(card, choice.code) for card in cards.values()]
    else:
        spreads = [curve_spread(slope, card) for card in cards.values()]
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
    result.add_argument("--hot-current")
    result.add_argument("--hot-temp")
    result.add_argument("--slope-current")
    result.add_argument("--corner")
    result.add_argument("--two-point", action="store_true")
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


def header_text(part: Part, options: str, pdk: Path, params: tuple[tuple[str, float], ...] = (),
                title: str = "production") -> str:
    """Models, seed and options as signoff writes them, 27 C and 3.3 V, and params such as a crossing's."""
    lines = [f"* picoz {title}: {part.name}, {part.corner.describe()}"]
    lines += model_lines(part.corner, part.sample > 0, pdk)
    lines += [
        f".option seed={part.sample or 1} {options}".rstrip(),
        f".temp {trimmed.MEASURE_TEMP:g}",
        f".param vdd={trimmed.MEASURE_SUPPLY:g}",
        *(f".param {name}={value:g}" for name, value in params),
        # The kit's device models are OSDI modules, loaded here so that a deck runs without a .spiceinit.
        ".control",
        *(f"pre_osdi {pdk / OSDI / name}" for name in OSDI_FILES),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def point_lines(temperature: float, output: Path) -> list[str]:
    # A one-point temperature sweep holds the temperature whatever .temp the header sets.
    return [f"dc temp {temperature:g} {temperature:g} 1", f"wrdata {trimmed.output_path(output)} {trimmed.OUTPUT_VECTOR}"]


def code_deck(includes: list[Path], code: int, nominal: Path, output: Path) -> str:
    lines = [f"* picoz production: code {code}, after a repeat of code {NOMINAL_CODE}"]
    lines += trimmed.bench_lines(includes, NOMINAL_CODE, trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)
    # Code 12 again in the same deck shows that this run drew the same part.
    lines += trimmed.control_lines([
        *point_lines(trimmed.MEASURE_TEMP, nominal),
        f"alter vcode dc = {code}",
        *point_lines(trimmed.MEASURE_TEMP, output),
    ])
    return "\n".join(lines) + "\n"


def part_includes(part: Part, cells: Path | None, folder: Path, root: Path) -> tuple[list[Path], str]:
    """The run folder's header and the design files of a simulated part, and its view."""
    pdk = pdk_root()
    options = spice_options(root / CONFIG)
    netlists = [cells] if cells else [root / name for name in CELL_FILES]
    for path in netlists:
        if not path.is_file():
            raise SignoffError(f"design file {path} is missing")
    view = f"cells {relative_path(cells, root)}" if cells else "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(part, options, pdk))
    return [header, *netlists, *trimmed.design_files(root)], view


def simulate_part(part: Part, cells: Path | None, folder: Path, root: Path) -> Result:
    folder = folder.resolve()
    includes, view = part_includes(part, cells, folder, root)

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


# Two-temperature procedure on a simulated part, shared with the bench two_temperature
#
# Three decks: the readings at the nominal words (hot, then 27 C); a repeat of the
# 27 C reading, then the reading at the slope word; a repeat again, then the part
# at its word and code at 27 C and over the sweeps. Each repeat must match the
# first reading, so all readings are of one mismatch draw.

def nominal_deck(includes: list[Path], hot_temp: float, hot_output: Path, output: Path) -> str:
    lines = [f"* picoz two-temperature trim: {hot_temp:g} C, then {trimmed.MEASURE_TEMP:g} C, "
             f"at code {NOMINAL_CODE} and slope word {SLOPE_NOMINAL}"]
    lines += trimmed.bench_lines(includes, NOMINAL_CODE, trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)
    lines += trimmed.control_lines(point_lines(hot_temp, hot_output) + point_lines(trimmed.MEASURE_TEMP, output))
    return "\n".join(lines) + "\n"


def word_deck(includes: list[Path], word: int, repeat_output: Path, output: Path) -> str:
    lines = [f"* picoz two-temperature trim: slope word {word} at {trimmed.MEASURE_TEMP:g} C, "
             f"after a repeat of slope word {SLOPE_NOMINAL}"]
    lines += trimmed.bench_lines(includes, NOMINAL_CODE, trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)
    lines += trimmed.control_lines([
        *point_lines(trimmed.MEASURE_TEMP, repeat_output),
        f"alter vslope dc = {word}",
        *point_lines(trimmed.MEASURE_TEMP, output),
    ])
    return "\n".join(lines) + "\n"


def trimmed_deck(includes: list[Path], word: int, code: int, repeat_output: Path, output: Path,
                 sweeps: list[trimmed.Sweep]) -> str:
    lines = [f"* picoz two-temperature trim: slope word {word} and code {code} at {trimmed.MEASURE_TEMP:g} C "
             f"and over supply, temperature and compliance, after a repeat of the nominal words"]
    lines += trimmed.bench_lines(includes, NOMINAL_CODE, trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)
    body = [
        *point_lines(trimmed.MEASURE_TEMP, repeat_output),
        f"alter vslope dc = {word}",
        f"alter vcode dc = {code}",
        *point_lines(trimmed.MEASURE_TEMP, output),
    ]
    for sweep in sweeps:
        body += [
            f"alter vsup dc = {sweep.supply:g}",
            f"alter vcomp dc = {sweep.compliance:g}",
            f"dc temp {trimmed.TEMP_START:g} {trimmed.TEMP_STOP:g} {trimmed.TEMP_STEP:g}",
            f"wrdata {trimmed.output_path(sweep.output)} {trimmed.OUTPUT_VECTOR}",
        ]
    lines += trimmed.control_lines(body)
    return "\n".join(lines) + "\n"


def check_repeat(first: float, repeat: float, run: str) -> None:
    if abs(repeat - first) > REPEAT_RTOL * abs(first):
        raise MeasureError(
            f"code {NOMINAL_CODE} and slope word {SLOPE_NOMINAL} read {first:.6e} A at "
            f"{trimmed.MEASURE_TEMP:g} C, then {repeat:.6e} A in the {run} run: not the same part"
        )


def simulate_nominal(includes: list[Path], folder: Path, hot_temp: float) -> tuple[float, float]:
    """Steps 1 and 2: the readings at hot_temp and at 27 C, both words nominal."""
    hot_output = folder / "two_point_hot.txt"
    output = folder / "two_point_27.txt"
    trimmed.simulate(folder, "two_point_nominal", nominal_deck(includes, hot_temp, hot_output, output),
                     [hot_output, output])
    return (trimmed.read_measurement(hot_output, hot_temp), trimmed.read_measurement(output))


def simulate_word(includes: list[Path], folder: Path, word: int, current_27: float) -> float:
    """Step 4: the 27 C reading at the slope word."""
    repeat_output = folder / "two_point_word_repeat.txt"
    output = folder / "two_point_word.txt"
    trimmed.simulate(folder, "two_point_word", word_deck(includes, word, repeat_output, output),
                     [repeat_output, output])
    check_repeat(current_27, trimmed.read_measurement(repeat_output), "slope word")
    return trimmed.read_measurement(output)


def simulate_trimmed(includes: list[Path], folder: Path, word: int, code: int, current_27: float,
                     conditions: list[tuple[float, float]]) -> tuple[float, list[tuple[trimmed.Sweep, np.ndarray]]]:
    """The part at its word and code: the 27 C reading, and a temperature sweep at each
    (supply, compliance) of conditions."""
    repeat_output = folder / "two_point_trimmed_repeat.txt"
    output = folder / "two_point_trimmed.txt"
    sweeps = [trimmed.Sweep(supply, compliance, folder / f"two_point_sweep_{index}.txt")
              for index, (supply, compliance) in enumerate(conditions)]
    trimmed.simulate(folder, "two_point_trimmed", trimmed_deck(includes, word, code, repeat_output, output, sweeps),
                     [repeat_output, output, *(sweep.output for sweep in sweeps)])
    check_repeat(current_27, trimmed.read_measurement(repeat_output), "trimmed")
    currents = []
    for sweep in sweeps:
        _, current = trimmed.read_sweep(sweep.output)
        currents.append((sweep, current))
    return trimmed.read_measurement(output), currents


def simulate_two_point(part: Part, cells: Path | None, folder: Path, root: Path, hot_temp: float) -> Result:
    """A simulated part through the two-temperature procedure, every card of the library used."""
    folder = folder.resolve()
    cards = read_cards(root / CARDS)
    includes, view = part_includes(part, cells, folder, root)
    current_hot, current_27 = simulate_nominal(includes, folder, hot_temp)
    try:
        slope = slope_word(current_27, current_hot, hot_temp, cards)
    except OutOfReach as exc:
        raise OutOfReach(f"{part.name}: {exc}") from None
    word_a = simulate_word(includes, folder, slope.word, current_27)
    try:
        check_slope_reading(slope, word_a)
    except TrimError as exc:
        # Not input: the cards do not describe this part at its word.
        raise MeasureError(f"{part.name}: simulated {exc}") from None
    try:
        choice = word_code(slope, word_a)
    except OutOfReach as exc:
        raise OutOfReach(f"{part.name}: {exc}") from None
    measured, ((_, sweep),) = simulate_trimmed(includes, folder, slope.word, choice.code, current_27,
                                               [(trimmed.MEASURE_SUPPLY, trimmed.MEASURE_COMPLIANCE)])
    tc = tc_box_ppm(trimmed.sweep_temperatures(), sweep)
    band = error_band(choice, cards, slope)
    return Result(part.name, part.corner.name, part.sample, view, current_27, choice, band, measured,
                  SlopeResult(hot_temp, current_hot, slope, word_a, tc))


# Output

def view_text(view: str, netlists: list[str]) -> str:
    if view == "schematic":
        return "schematic: " + ", ".join(netlists)
    return "cells file: " + ", ".join(netlists)


def condition_text(temperature: float, word: int | None = None) -> str:
    slope = "" if word is None else f", slope word {word}"
    return (f"at code {NOMINAL_CODE}{slope}, {temperature:g} C, {trimmed.MEASURE_SUPPLY:g} V, "
            f"{trimmed.MEASURE_COMPLIANCE:g} V compliance")


def range_text() -> str:
    return (f"{trimmed.TEMP_START:g} to {trimmed.TEMP_STOP:g} C, {RANGE_SUPPLIES[0]:.2f} to "
            f"{RANGE_SUPPLIES[-1]:.2f} V, {RANGE_COMPLIANCES[0]:.1f} to {RANGE_COMPLIANCES[-1]:.1f} V")


def slope_lines(result: Result) -> list[str]:
    """The two-temperature form's lines up to the slope word and its predicted 27 C current."""
    slope = result.slope
    choice = slope.choice
    hot_pct = (slope.hot_a / result.untrimmed_a - 1.0) * 100.0
    gain_pct = (choice.gain - 1.0) * 100.0
    lines = [
        f"untrimmed  {result.untrimmed_a * 1e6:.5f} uA {condition_text(trimmed.MEASURE_TEMP, SLOPE_NOMINAL)} "
        f"({result.untrimmed_error_pct:+.3f} %)",
        f"hot        {slope.hot_a * 1e6:.5f} uA {condition_text(slope.hot_temp, SLOPE_NOMINAL)} "
        f"({hot_pct:+.3f} % from 27 C)",
        f"curve      {choice.curve.describe()}",
        f"word       {choice.word}",
        f"word pins  slope_n5..slope_n0 {slope_pin_word(choice.word)}",
        f"word tc    {choice.predicted_tc_ppm:.2f} ppm/C predicted box TC over {BOX_START:g} to {BOX_STOP:g} C",
        f"word 27 C  {choice.predicted_a * 1e6:.5f} uA predicted at slope word {choice.word}, 27 C, "
        f"{trimmed.MEASURE_SUPPLY:g} V, {trimmed.MEASURE_COMPLIANCE:g} V compliance "
        f"({gain_pct:+.3f} % from slope word {SLOPE_NOMINAL})",
    ]
    if slope.word_a is not None:
        lines.append(f"word read  {slope.word_a * 1e6:.5f} uA at slope word {choice.word} "
                     f"({slope.word_off_pct:+.3f} % from the prediction)")
    return lines


def plain_lines(result: Result, corner: Corner | None, netlists: list[str]) -> list[str]:
    if corner is None:
        part = "measured"
    else:
        sample = f"mismatch sample {result.sample} (seed {result.sample})" if result.sample else "no mismatch"
        part = f"{corner.name}: {corner.describe()}; {sample}"
    choice = result.choice
    band = result.band
    lines = [f"part       {part}"]
    if corner is not None:
        lines.append(f"view       {view_text(result.view, netlists)}")
    if result.slope is None:
        lines.append(f"untrimmed  {result.untrimmed_a * 1e6:.5f} uA {condition_text(trimmed.MEASURE_TEMP)} "
                     f"({result.untrimmed_error_pct:+.3f} %)")
        cards = f"model cards {', '.join(band.corners)}"
    else:
        lines += slope_lines(result)
        if choice is None:
            return lines
        cards = (f"the part's curve at slope word {result.slope.choice.word}, supply and output slopes of "
                 f"model cards {', '.join(band.corners)}")
    lines += [
        f"code       {choice.code}",
        f"pins       trim_n4..trim_n0 {pin_word(choice.code)}",
        f"predicted  {choice.predicted_a * 1e6:.5f} uA ({choice.error_pct:+.3f} %)",
        f"band       {band.low_pct:+.3f} to {band.high_pct:+.3f} % with the legs' mismatch (±{LEG_MISMATCH_PCT:g} %)",
        f"range      {band.range_low_pct:+.3f} to {band.range_high_pct:+.3f} % over {range_text()} ({cards})",
    ]
    if result.measured_a is not None:
        word = "" if result.slope is None else f", slope word {result.slope.choice.word}"
        lines.append(f"measured   {result.measured_a * 1e6:.5f} uA ({result.measured_error_pct:+.3f} %) "
                     f"at code {choice.code}{word}")
    if result.slope is not None and result.slope.measured_tc_ppm is not None:
        lines.append(
            f"box tc     {result.slope.measured_tc_ppm:.2f} ppm/C over {BOX_START:g} to {BOX_STOP:g} C at "
            f"{trimmed.MEASURE_SUPPLY:g} V, {trimmed.MEASURE_COMPLIANCE:g} V compliance, slope word "
            f"{result.slope.choice.word}, code {choice.code} (predicted {result.slope.choice.predicted_tc_ppm:.2f} ppm/C)"
        )
    return lines


def csv_lines(result: Result) -> list[str]:
    def number(value: float | None) -> str:
        return "" if value is None else f"{value:.10g}"

    choice = result.choice
    band = result.band
    slope = result.slope
    row = {
        "part": result.part,
        "corner": result.corner,
        "sample": "" if result.sample is None else str(result.sample),
        "view": result.view,
        "untrimmed_a": number(result.untrimmed_a),
        "code": "" if choice is None else str(choice.code),
        "pins": "" if choice is None else pin_word(choice.code),
        "predicted_a": number(choice and choice.predicted_a),
        "predicted_error_pct": number(choice and choice.error_pct),
        "band_low_pct": number(band and band.low_pct),
        "band_high_pct": number(band and band.high_pct),
        "range_low_pct": number(band and band.range_low_pct),
        "range_high_pct": number(band and band.range_high_pct),
        "measured_a": number(result.measured_a),
        "measured_error_pct": number(result.measured_error_pct),
        "hot_temp_c": number(slope and slope.hot_temp),
        "hot_a": number(slope and slope.hot_a),
        "curve": "" if slope is None else slope.choice.curve.describe(),
        "slope_word": "" if slope is None else str(slope.choice.word),
        "slope_pins": "" if slope is None else slope_pin_word(slope.choice.word),
        "predicted_tc_ppm": number(slope and slope.choice.predicted_tc_ppm),
        "word_predicted_a": number(slope and slope.choice.predicted_a),
        "word_a": number(slope and slope.word_a),
        "word_off_pct": number(slope and slope.word_off_pct),
        "measured_tc_ppm": number(slope and slope.measured_tc_ppm),
    }
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=CSV_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerow(row)
    return buffer.getvalue().splitlines()


def check_options(arguments: argparse.Namespace) -> None:
    """Options that need another, or that do not go with the form asked for."""
    given = [option for option in ("current", "corner") if getattr(arguments, option) is not None]
    if not given:
        raise Refused("give a measured current (--current AMPS) or a simulated part (--corner NAME)")
    if len(given) == 2:
        raise Refused("give either --current or --corner, not both")
    if arguments.current is not None:
        for option in ("sample", "cells", "out"):
            if getattr(arguments, option) is not None:
                raise Refused(f"--{option} needs a simulated part (--corner), not --current")
        if arguments.two_point:
            raise Refused("--two-point needs a simulated part (--corner); a measured part gives --hot-current")
        if arguments.hot_current is None:
            for option in ("hot_temp", "slope_current"):
                if getattr(arguments, option) is not None:
                    raise Refused(f"--{option.replace('_', '-')} needs the hot reading (--hot-current)")
    else:
        for option in ("hot_current", "slope_current"):
            if getattr(arguments, option) is not None:
                raise Refused(f"--{option.replace('_', '-')} needs a measured part (--current), not --corner")
        if arguments.hot_temp is not None and not arguments.two_point:
            raise Refused("--hot-temp needs the two-temperature form (--two-point)")


def measured_part(arguments: argparse.Namespace, root: Path) -> Result:
    """A real part from its readings: the one-point or the two-temperature form."""
    untrimmed = parse_current(arguments.current)
    if arguments.hot_current is None:
        choice = trim_code(untrimmed)
        band = error_band(choice, band_cards(root, None))
        return Result("measured", "", None, "", untrimmed, choice, band, None)
    current_hot = parse_current(arguments.hot_current, "hot current")
    hot_temp = parse_hot_temp(arguments.hot_temp)
    word_a = None if arguments.slope_current is None else parse_current(arguments.slope_current, "slope current")
    cards = band_cards(root, None)
    slope = slope_word(untrimmed, current_hot, hot_temp, cards)
    choice = band = None
    if word_a is not None:
        try:
            check_slope_reading(slope, word_a)
        except TrimError as exc:
            raise Refused(f"slope current: {exc}") from None
        choice = word_code(slope, word_a)
        band = error_band(choice, cards, slope)
    return Result("measured", "", None, "", untrimmed, choice, band, None,
                  SlopeResult(hot_temp, current_hot, slope, word_a))


def main(argv: list[str]) -> list[str]:
    arguments = parser().parse_args(argv)
    root = trimmed.design_root()
    check_options(arguments)

    if arguments.current is not None:
        result = measured_part(arguments, root)
        return csv_lines(result) if arguments.csv else plain_lines(result, None, [])

    sample = parse_sample(arguments.sample)
    hot_temp = parse_hot_temp(arguments.hot_temp) if arguments.two_point else None
    corners = read_corners(root / LIMITS)
    corner = corners.get(arguments.corner)
    if corner is None:
        raise Refused(f"unknown corner {arguments.corner!r}; {LIMITS} has {', '.join(corners)}")
    cells = check_cells(arguments.cells, root) if arguments.cells is not None else None
    part = Part(corner, sample)
    default = part.folder_name + ("_two_point" if arguments.two_point else "") + ("_cells" if cells else "")
    folder = arguments.out if arguments.out is not None else root / RUNS / default
    try:
        trimmed.output_path(folder.resolve())
    except SignoffError as exc:
        raise Refused(f"run folder: {exc}") from None
    if arguments.two_point:
        result = simulate_two_point(part, cells, folder, root, hot_temp)
    else:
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
