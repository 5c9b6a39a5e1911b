#!/usr/bin/env python3
"""Record of the slope study: does the 27 C reading alone give a slope word that holds 50 ppm/C?

usage: record_slope_study.py [--count N] [--cards FILE] [--jobs N] [--out FOLDER] [--table FILE]

Parts: the locked corners of signoff/picoz.limits.toml, the corners of
benches/crossings.toml (with their params), and mismatch samples 1 to N (seed =
sample) at each locked corner. Each part is the schematic netlists of circuits/
with build/picoz.spice on benches/drive.spice and benches/operating_point.spice,
under the kit's sections, seed and options that signoff uses for that corner,
at 3.3 V with iout into 1.6 V through 10 kOhm and output code 12; the corner's
own supply and temperature do not enter.

One deck a part, loaded once by ngspice in pipe mode: the output at slope word
18 at 27 C and 90 C; then the two-temperature word (picoz.slope_trim.choose_slope)
and the one-insertion word (picoz.slope_study.choose_slope_one) are chosen here
from those readings and sent back to the same ngspice, which sweeps -40 to 100 C
in 5 C steps at word 18 and at each chosen word. The box TC of each sweep is
the figure. Up to --jobs parts run at once, each in its own folder under --out,
which keeps its deck, the commands sent, the transcript and the tables.

The table is written also when parts fail; it then opens with the word
Incomplete, lists them, offers no one-insertion word, and the exit status is 1.
"""

from __future__ import annotations

import argparse
import csv
import queue
import shlex
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from picoz import production, trimmed  # noqa: E402
from picoz.entry import SignoffError  # noqa: E402
from picoz.measure import MeasureError, read_wrdata, split_pairs, tc_box_ppm  # noqa: E402
from picoz.model_fit import ModelParameters  # noqa: E402
from picoz.runs import RunError, now, revision  # noqa: E402
from picoz.slope_study import OneInsertionChoice, card_points, choose_slope_one  # noqa: E402
from picoz.slope_trim import (  # noqa: E402
    BOX_START,
    BOX_STEP,
    BOX_STOP,
    HOT_TEMP,
    SLOPE_TC_LIMIT_PPM,
    SlopeChoice,
    box_temperatures,
    chord,
    choose_slope,
)
from picoz.spice import SimulationError, failure_lines  # noqa: E402
from picoz.trim import NOMINAL_CODE, SLOPE_NOMINAL, TrimError  # noqa: E402

LIMITS = production.LIMITS
CROSSINGS = "benches/crossings.toml"
CARDS = production.CARDS
COUNT = 20
JOBS = 2
OUT = "build/records/slope_study"
TABLE = "doc/records/slope_study.md"
READ_TEMP = trimmed.MEASURE_TEMP
SUPPLY = trimmed.MEASURE_SUPPLY
COMPLIANCE = trimmed.MEASURE_COMPLIANCE
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}
# Each step (loading, a reading, a sweep) may take this long; the limit only ends a hung ngspice.
STEP_TIMEOUT_S = 900.0
MARKER = "picoz_study_step"


class StudyError(RuntimeError):
    """A part that gave no usable figures."""


# Parts

@dataclass(frozen=True)
class StudyCorner:
    corner: production.Corner
    source: str                               # "locked" or "crossing"
    params: tuple[tuple[str, float], ...] = ()

    @property
    def name(self) -> str:
        return self.corner.name

    def describe(self) -> str:
        text = f"{self.corner.process}, res {self.corner.res}"
        text += "".join(f", {name} {value:g}" for name, value in self.params)
        return text


@dataclass(frozen=True)
class StudyPart:
    corner: StudyCorner
    sample: int

    @property
    def name(self) -> str:
        return self.corner.name if self.sample == 0 else f"{self.corner.name} sample {self.sample}"

    @property
    def folder_name(self) -> str:
        return f"{self.corner.name}_sample_{self.sample}"


def read_study_corners(path: Path, source: str) -> list[StudyCorner]:
    """The [[corner]] entries of a configuration, with their params."""
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SignoffError(f"cannot read corners from {path}: {exc}") from None
    found = []
    for entry in table.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str):
            raise SignoffError(f"{path}: a corner has no name")
        extra = sorted(set(entry) - CORNER_KEYS)
        if extra:
            raise SignoffError(f"{path}: corner {name} has {', '.join(extra)}, which the study does not apply")
        corner = production.Corner(name, entry.get("process", ""), entry.get("res", "typ"),
                                   entry.get("cap", "typ"), entry.get("hbt", "typ"))
        if corner.process not in production.PROCESSES:
            raise SignoffError(f"{path}: corner {name}: process {corner.process!r} is not one of "
                               f"{', '.join(production.PROCESSES)}")
        for part in ("res", "cap", "hbt"):
            if getattr(corner, part) not in production.PASSIVE_CORNERS:
                raise SignoffError(f"{path}: corner {name}: {part} is not one of "
                                   f"{', '.join(production.PASSIVE_CORNERS)}")
        params = entry.get("params", {})
        if not isinstance(params, dict) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in params.values()):
            raise SignoffError(f"{path}: corner {name}: params must be names with numbers")
        found.append(StudyCorner(corner, source, tuple((key, float(value)) for key, value in params.items())))
    if not found:
        raise SignoffError(f"{path}: no [[corner]] entries")
    return found


def study_parts(locked: list[StudyCorner], crossings: list[StudyCorner], count: int) -> list[StudyPart]:
    """Locked corners, crossings' corners, then samples 1 to count of each locked corner."""
    names = [corner.name for corner in locked + crossings]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise SignoffError(f"corners named twice: {', '.join(doubled)}")
    parts = [StudyPart(corner, 0) for corner in locked + crossings]
    parts += [StudyPart(corner, sample) for corner in locked for sample in range(1, count + 1)]
    return parts


# Deck and ngspice process

def header_text(part: StudyPart, options: str, pdk: Path) -> str:
    """The production command's header with the corner's params."""
    return production.header_text(production.Part(part.corner.corner, part.sample), options, pdk,
                                  part.corner.params, "slope study")


def deck_text(includes: list[Path]) -> str:
    lines = [f"* picoz slope study: the part at code {NOMINAL_CODE}, slope word {SLOPE_NOMINAL} to start"]
    lines += trimmed.bench_lines(includes, NOMINAL_CODE, SUPPLY, COMPLIANCE)
    lines += trimmed.control_lines([])
    return "\n".join(lines) + "\n"


def sweep_commands(word: int, output: Path) -> list[str]:
    return [f"alter vslope dc = {word}", f"dc temp {BOX_START:g} {BOX_STOP:g} {BOX_STEP:g}",
            f"wrdata {trimmed.output_path(output)} {trimmed.OUTPUT_VECTOR}"]


class NgspiceProcess:
    """One ngspice in pipe mode with the part loaded once; commands go in, the transcript is kept."""

    def __init__(self, deck: Path, folder: Path, timeout: float = STEP_TIMEOUT_S):
        executable = shutil.which("ngspice")
        if executable is None:
            raise SimulationError("ngspice not found on PATH")
        self.folder = folder
        self.timeout = timeout
        self.transcript: list[str] = []
        self.sent: list[str] = []
        self.steps = 0
        self.lines: queue.Queue[str | None] = queue.Queue()
        self.process = subprocess.Popen([executable, "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self) -> None:
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def run(self, commands: list[str], what: str) -> None:
        """Send commands and a marker; wait for the marker and check the output since the last step."""
        self.steps += 1
        marker = f"{MARKER}_{self.steps}"
        text = "\n".join([*commands, f"echo {marker}"]) + "\n"
        self.sent += [*commands, f"echo {marker}"]
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail(f"{what}: ngspice closed its input")
        start = len(self.transcript)
        deadline = time.monotonic() + self.timeout
        while True:
            left = deadline - time.monotonic()
            if left <= 0:
                self._fail(f"{what}: no answer from ngspice after {self.timeout:g} s")
            try:
                line = self.lines.get(timeout=left)
            except queue.Empty:
                continue
            if line is None:
                self._fail(f"{what}: ngspice ended")
            self.transcript.append(line)
            if line.strip() == marker:
                break
        failures = failure_lines("\n".join(self.transcript[start:]))
        if failures:
            self._fail(f"{what}: {failures[0]}")

    def close(self) -> None:
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.reader.join(timeout=10)
        while True:
            try:
                line = self.lines.get_nowait()
            except queue.Empty:
                break
            if line is not None:
                self.transcript.append(line)
        self.write()

    def write(self) -> None:
        (self.folder / "commands.txt").write_text("\n".join(self.sent) + "\n")
        (self.folder / "ngspice.log").write_text("\n".join(self.transcript) + "\n")

    def _fail(self, message: str) -> None:
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.write()
        raise SimulationError(f"{message} (log in {self.folder / 'ngspice.log'})")


# Figures of a part

def read_point(path: Path, temperature: float) -> float:
    table = read_wrdata(path, columns=2, min_rows=1, max_rows=1)
    scale, (current,) = split_pairs(table)
    if abs(scale[0] - temperature) > 1e-6:
        raise MeasureError(f"{path}: temperature {scale[0]:g} C, expected {temperature:g} C")
    return trimmed.OUTPUT_SIGN * float(current[0])


def read_box(path: Path) -> float:
    expected = box_temperatures()
    table = read_wrdata(path, columns=2, min_rows=expected.size, max_rows=expected.size)
    scale, (current,) = split_pairs(table)
    if not np.allclose(scale, expected, rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: temperatures are not {BOX_START:g} to {BOX_STOP:g} C in {BOX_STEP:g} C steps")
    return tc_box_ppm(scale, trimmed.OUTPUT_SIGN * current)


@dataclass(frozen=True)
class PartResult:
    part: str
    corner: str
    source: str
    sample: int
    current_27: float
    current_hot: float
    two: SlopeChoice
    one: OneInsertionChoice
    box_tc: dict[int, float]      # measured, by word

    @property
    def chord(self) -> float:
        return chord(self.current_27, self.current_hot, HOT_TEMP)

    @property
    def two_tc(self) -> float:
        return self.box_tc[self.two.word]

    @property
    def one_tc(self) -> float:
        return self.box_tc[self.one.word]

    @property
    def nominal_tc(self) -> float:
        return self.box_tc[SLOPE_NOMINAL]


def simulate_part(part: StudyPart, folder: Path, root: Path, cards: Mapping[str, ModelParameters],
                  options: str, pdk: Path) -> PartResult:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    folder = folder.resolve()
    header = folder / "header.spice"
    header.write_text(header_text(part, options, pdk))
    netlists = [root / name for name in production.CELL_FILES]
    for path in netlists:
        if not path.is_file():
            raise SignoffError(f"design file {path} is missing")
    deck = folder / "study.cir"
    deck.write_text(deck_text([header, *netlists, *trimmed.design_files(root)]))

    ngspice = NgspiceProcess(deck, folder)
    try:
        ngspice.run([], "loading the part")
        cold, hot = folder / "read_27.txt", folder / "read_hot.txt"
        ngspice.run(production.point_lines(READ_TEMP, cold) + production.point_lines(HOT_TEMP, hot),
                    f"readings at {READ_TEMP:g} and {HOT_TEMP:g} C")
        current_27 = read_point(cold, READ_TEMP)
        current_hot = read_point(hot, HOT_TEMP)
        two = choose_slope(current_27, current_hot, cards, HOT_TEMP)
        one = choose_slope_one(current_27, cards, HOT_TEMP)
        box_tc = {}
        for word in sorted({SLOPE_NOMINAL, two.word, one.word}):
            output = folder / f"sweep_word_{word}.txt"
            ngspice.run(sweep_commands(word, output), f"sweep at slope word {word}")
            box_tc[word] = read_box(output)
    finally:
        ngspice.close()
    return PartResult(part.name, part.corner.name, part.corner.source, part.sample, current_27, current_hot,
                      two, one, box_tc)


# Table

@dataclass(frozen=True)
class Worst:
    tc_ppm: float
    part: str
    within: int
    count: int


def worst_of(results: list[PartResult], figure) -> Worst:
    if not results:
        raise StudyError("no parts to summarise")
    worst = max(results, key=figure)
    within = sum(figure(result) <= SLOPE_TC_LIMIT_PPM for result in results)
    return Worst(figure(worst), worst.part, within, len(results))


GROUPS = ("locked corners", "crossings", "mismatch samples")


def group(result: PartResult) -> str:
    if result.sample > 0:
        return GROUPS[2]
    return GROUPS[0] if result.source == "locked" else GROUPS[1]


def misses(results: list[PartResult]) -> list[PartResult]:
    """Parts whose one-insertion word misses the limit, worst first."""
    return sorted((result for result in results if result.one_tc > SLOPE_TC_LIMIT_PPM),
                  key=lambda result: -result.one_tc)


def conclusion(results: list[PartResult], failures: list[str], parts: int) -> list[str]:
    limit = f"{SLOPE_TC_LIMIT_PPM:g} ppm/C"
    if failures or len(results) != parts:
        return [f"**The one-insertion word is not offered: {parts - len(results)} of {parts} parts gave no "
                f"figures (Failures), so the study does not show that every part holds {limit}.**"]
    missed = misses(results)
    two = worst_of(results, lambda result: result.two_tc)
    one = worst_of(results, lambda result: result.one_tc)
    if not missed:
        lines = [f"**The one-insertion word is offered: every one of the {parts} parts holds {limit} with it, "
                 f"worst {one.tc_ppm:.2f} ppm/C ({one.part}).**"]
    else:
        lines = [f"**The one-insertion word is not offered: {len(missed)} of {parts} parts miss {limit} with it, "
                 f"the worst by {missed[0].one_tc - SLOPE_TC_LIMIT_PPM:.1f} ppm/C ({missed[0].part}, "
                 f"{missed[0].one_tc:.2f} ppm/C).** The parts that miss:", ""]
        lines += ["| part | 27 C, uA | chord, ppm/C | predicted chord, ppm/C | one-insertion word, box TC | "
                  "over the limit, ppm/C | two-temperature word, box TC |", "|---|---|---|---|---|---|---|"]
        for result in missed:
            lines.append(f"| {result.part} | {result.current_27 * 1e6:.4f} | {result.chord * 1e6:+.1f} | "
                         f"{result.one.predicted_chord * 1e6:+.1f} | {result.one.word}, {result.one_tc:.2f} | "
                         f"{result.one_tc - SLOPE_TC_LIMIT_PPM:.2f} | {result.two.word}, {result.two_tc:.2f} |")
    lines.append("")
    if two.within == two.count:
        lines.append(f"The two-temperature word holds {limit} on every part, worst {two.tc_ppm:.2f} ppm/C "
                     f"({two.part}).")
    else:
        lines.append(f"The two-temperature word itself holds {limit} on {two.within} of {two.count} parts, "
                     f"worst {two.tc_ppm:.2f} ppm/C ({two.part}).")
    return lines


def cards_text(cards_path: Path, root: Path) -> str:
    """Which cards the words came from, and why when they are not the committed ones."""
    shown = production.relative_path(cards_path, root)
    committed = root / CARDS
    if cards_path.resolve() == committed.resolve():
        return f"`{shown}`, the committed cards"
    try:
        first = next((line.lstrip("* ").strip() for line in cards_path.read_text().splitlines()
                      if line.startswith("*")), "")
    except OSError:
        first = ""
    try:
        production.read_cards(committed)
        why = f"in place of the committed `{CARDS}`"
    except SignoffError:
        why = f"in place of the committed `{CARDS}`, whose cards carry no slope parameters yet"
    note = f"; its heading reads: {first}" if first else ""
    return f"`{shown}`, interim cards {why}{note}"


def tc_text(value: float) -> str:
    """A box TC, in bold above the limit."""
    return f"**{value:.2f}**" if value > SLOPE_TC_LIMIT_PPM else f"{value:.2f}"


def document(results: list[PartResult], failures: list[str], parts: int, stamp: dict[str, str],
             cards: Mapping[str, ModelParameters]) -> str:
    limit = f"{SLOPE_TC_LIMIT_PPM:g} ppm/C"
    lines = ["# PICOZ slope study: the slope word from one insertion at 27 C", ""]
    if failures:
        lines += [f"**Incomplete: {len(failures)} failures, listed at the end.**", ""]
    lines += [
        "Generated by `make record-slope-study` (`benches/record_slope_study.py`); run it again rather than "
        "editing this file.",
        "",
        "| run | |",
        "|---|---|",
        f"| date | {stamp['date']} |",
        f"| commit | {stamp['commit']} |",
        f"| command | `{stamp['command']}` |",
        f"| model cards | {stamp['cards']} |",
        "| view | schematic: " + ", ".join(f"`{name}`" for name in production.CELL_FILES) + " |",
        f"| parts | {parts}: {stamp['parts']} |",
        f"| took | {stamp['took']} |",
        "",
        "## Method",
        "",
        f"Each part is simulated on the schematic netlists with the kit's sections, seed and options that "
        f"`signoff sim` uses for its corner and sample (seed = sample, sample 0 without mismatch), and the "
        f"crossings' params (rsh_rhigh). Every run is at {SUPPLY:g} V with iout into {COMPLIANCE:g} V through "
        f"10 kOhm and output code {NOMINAL_CODE}; a crossing's own supply and temperature do not enter, so "
        "crossings with the same model sections as another corner read the same. One ngspice loads the part "
        f"once (pipe mode) and reads the output at slope word {SLOPE_NOMINAL} at {READ_TEMP:g} C and "
        f"{HOT_TEMP:g} C. From those readings:",
        "",
        f"- two-temperature word: `picoz.slope_trim.choose_slope`, the chord of the two readings placed between "
        "the cards' chords, and the word of least predicted box TC;",
        f"- one-insertion word: `picoz.slope_study.choose_slope_one`, from the {READ_TEMP:g} C reading alone: "
        f"the chord read off the cards' line of chord against current at {READ_TEMP:g} C (between the two "
        "cards around the reading, the end pair's line extended beyond them), then the same placement and "
        "search.",
        "",
        f"The same ngspice then sweeps {BOX_START:g} to {BOX_STOP:g} C in {BOX_STEP:g} C steps at word "
        f"{SLOPE_NOMINAL} and at each chosen word, and the box TC of each sweep is the figure, against the "
        f"{limit} of the project row slope_reach. The output code is not re-trimmed at the new word; the box TC "
        "is a ratio and does not depend on it to first order.",
        "",
        f"The cards' line (27 C current and chord to {HOT_TEMP:g} C at word {SLOPE_NOMINAL}):",
        "",
        "| card | 27 C, uA | chord, ppm/C |",
        "|---|---|---|",
    ]
    lines += [f"| {point.name} | {point.current_a * 1e6:.4f} | {point.chord * 1e6:+.2f} |"
              for point in card_points(cards, HOT_TEMP)]
    lines += ["", "## Summary", ""]
    if results:
        summaries = (
            (f"nominal word {SLOPE_NOMINAL}, untrimmed slope", lambda result: result.nominal_tc),
            ("two-temperature word", lambda result: result.two_tc),
            ("one-insertion word", lambda result: result.one_tc),
        )
        lines += [f"| method | worst box TC, ppm/C | at | within {limit} |", "|---|---|---|---|"]
        for label, figure in summaries:
            worst = worst_of(results, figure)
            lines.append(f"| {label} | {worst.tc_ppm:.2f} | {worst.part} | {worst.within} of {worst.count} |")
        lines += ["", "By group, worst box TC in ppm/C and the parts within the limit:", "",
                  "| method | " + " | ".join(GROUPS) + " |", "|---|" + "---|" * len(GROUPS)]
        for label, figure in summaries:
            cells = []
            for name in GROUPS:
                members = [result for result in results if group(result) == name]
                if not members:
                    cells.append("none")
                    continue
                worst = worst_of(members, figure)
                cells.append(f"{worst.tc_ppm:.2f} ({worst.part}), {worst.within} of {worst.count}")
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        errors = np.array([(result.one.predicted_chord - result.chord) * 1e6 for result in results])
        worst_error = results[int(np.argmax(np.abs(errors)))]
        agree = sum(result.one.word == result.two.word for result in results)
        lines += [
            "",
            f"The one-insertion word equals the two-temperature word on {agree} of {len(results)} parts. The "
            f"predicted chord differs from the measured one by {errors.mean():+.1f} ppm/C on average and "
            f"{float(np.abs(errors).max()):.1f} ppm/C at most ({worst_error.part}).",
            "",
        ]
    lines += ["## Conclusion", ""]
    lines += conclusion(results, failures, parts)
    lines += [
        "",
        "## Parts",
        "",
        "Chord: measured between the two readings. Predicted: the one-insertion chord from the 27 C reading.",
        "",
        f"| part | conditions | 27 C, uA | chord, ppm/C | predicted chord, ppm/C | box TC at word {SLOPE_NOMINAL}, "
        "ppm/C | two-temperature word | box TC, ppm/C | one-insertion word | box TC, ppm/C |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result.part} | {stamp['conditions'][result.corner]} | {result.current_27 * 1e6:.4f} | "
            f"{result.chord * 1e6:+.1f} | {result.one.predicted_chord * 1e6:+.1f} | {result.nominal_tc:.2f} | "
            f"{result.two.word} | {tc_text(result.two_tc)} | {result.one.word} | {tc_text(result.one_tc)} |")
    lines += ["", f"Box TC above {limit} in bold.", "", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    return "\n".join(lines) + "\n"


def write_csv(results: list[PartResult], path: Path) -> None:
    columns = ("part", "corner", "source", "sample", "current_27_a", "current_hot_a", "chord_ppm",
               "predicted_chord_ppm", "nominal_tc_ppm", "two_word", "two_predicted_tc_ppm", "two_tc_ppm",
               "one_word", "one_predicted_tc_ppm", "one_tc_ppm")
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for result in results:
            writer.writerow([result.part, result.corner, result.source, result.sample,
                             f"{result.current_27:.10g}", f"{result.current_hot:.10g}",
                             f"{result.chord * 1e6:.6g}", f"{result.one.predicted_chord * 1e6:.6g}",
                             f"{result.nominal_tc:.6g}", result.two.word, f"{result.two.predicted_tc_ppm:.6g}",
                             f"{result.two_tc:.6g}", result.one.word, f"{result.one.predicted_tc_ppm:.6g}",
                             f"{result.one_tc:.6g}"])


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="record_slope_study.py", description=__doc__.splitlines()[0])
    parser.add_argument("--count", type=int, default=COUNT, help="mismatch samples at each locked corner")
    parser.add_argument("--cards", type=Path, default=None, help=f"model cards, {CARDS} by default")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, default=None, help=f"run folder, {OUT} by default")
    parser.add_argument("--table", type=Path, default=None, help=f"record, {TABLE} by default")
    arguments = parser.parse_args(argv)
    if arguments.count < 0:
        parser.error("--count must not be negative")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = trimmed.design_root()
    cards_path = arguments.cards or root / CARDS
    out = (arguments.out or root / OUT).resolve()
    table = arguments.table or root / TABLE
    try:
        trimmed.output_path(out)
        cards = production.read_cards(cards_path)
        card_points(cards, HOT_TEMP)
        locked = read_study_corners(root / LIMITS, "locked")
        crossings = read_study_corners(root / CROSSINGS, "crossing")
        parts = study_parts(locked, crossings, arguments.count)
        pdk = production.pdk_root()
        options = production.spice_options(root / production.CONFIG)
        stamp = {"commit": revision(root), "date": now()}
    except (SignoffError, RunError, TrimError) as exc:
        print(f"record_slope_study: {exc}", file=sys.stderr)
        return 2
    call = [sys.argv[0] if sys.argv and sys.argv[0].endswith(".py") else "benches/record_slope_study.py",
            *argv]
    stamp["command"] = shlex.join(["python3", production.relative_path(Path(call[0]), root), *call[1:]])
    stamp["cards"] = cards_text(cards_path, root)
    stamp["parts"] = (f"the locked corners {', '.join(c.name for c in locked)}; the crossings' corners "
                      f"{', '.join(c.name for c in crossings)}; mismatch samples 1 to {arguments.count} at each "
                      "locked corner")
    stamp["conditions"] = {corner.name: corner.describe() for corner in locked + crossings}
    out.mkdir(parents=True, exist_ok=True)
    print(f"record_slope_study: {len(parts)} parts, {arguments.jobs} at a time, runs in {out}", flush=True)

    start = time.monotonic()
    outcomes: dict[int, PartResult | str] = {}

    def one_part(index: int) -> None:
        part = parts[index]
        began = time.monotonic()
        try:
            result = simulate_part(part, out / part.folder_name, root, cards, options, pdk)
        except (SimulationError, MeasureError, SignoffError, TrimError, OSError) as exc:
            outcomes[index] = f"{part.name}: {type(exc).__name__}: {exc}"
            print(f"  {part.name}: failed: {exc}", flush=True)
            return
        outcomes[index] = result
        print(f"  {part.name}: {result.current_27 * 1e6:.4f} uA, chord {result.chord * 1e6:+.1f} ppm/C; "
              f"two-temperature word {result.two.word} {result.two_tc:.2f} ppm/C, one-insertion word "
              f"{result.one.word} {result.one_tc:.2f} ppm/C ({time.monotonic() - began:.0f} s)", flush=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(one_part, range(len(parts))))
    took = time.monotonic() - start
    results = [outcome for _, outcome in sorted(outcomes.items()) if isinstance(outcome, PartResult)]
    failures = [outcome for _, outcome in sorted(outcomes.items()) if isinstance(outcome, str)]
    stamp["took"] = f"{took / 60:.1f} min, {arguments.jobs} parts at a time"

    write_csv(results, out / "results.csv")
    text = document(results, failures, len(parts), stamp, cards)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)
    print(text, end="")
    print(f"record_slope_study: record in {table}, runs in {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
