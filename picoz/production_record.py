"""Production record: the production trim of every locked corner's mismatch samples.

usage: python3 -m picoz.production_record [--samples N] [--jobs N] [--cells FILE --layout-commit REV]
                                         [--two-point] [--out FOLDER]

Each part is one `python3 -m picoz.production --corner NAME --sample N --csv`
(with --two-point, the two-temperature procedure) in a folder of its own under
FOLDER/parts, two at a time by default. The table
FOLDER/record.md is written only when every part ran and gave a verified code;
any failure lists the parts that failed on stderr, leaves no table and exits 1.
The table names its date, the commit of the tree, and with --cells the file
relative to the repository and the commit whose layout it was extracted from
(--layout-commit, which --cells needs, because the file itself does not say).

| table column | content |
|---|---|
| corner, sample | the part, seed = sample |
| untrimmed | simulated current at code 12, 27 C, 3.3 V, 1.6 V |
| code, pins | chosen code and trim_n4..trim_n0 |
| predicted | predicted error of the trimmed current against 2.00 uA |
| band | the predicted error with the legs' mismatch |
| measured | simulated error at the chosen code |

With --two-point the table also gives the slope word, the predicted and the
simulated box TC over -40 to 100 C at the word and code, and how far the 27 C
reading at the word fell from its prediction.
"""

from __future__ import annotations

import argparse
import csv
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from picoz.measure import finite_number, worst_case
from picoz.runs import RunError, now, revision
from picoz.production import CSV_COLUMNS, LIMITS, read_corners, relative_path
from picoz.trimmed import design_root

PROGRAM = "picoz.production_record"
OUT = "build/production"
OUT_TWO_POINT = "build/production_two_temperature"
SAMPLES = 20
JOBS = 2
TIMEOUT_S = 3600

# Folder that holds the picoz package, where python3 -m picoz.production runs
PACKAGE_ROOT = Path(__file__).resolve().parents[1]


class RecordError(RuntimeError):
    """A part that gave no verified code."""


@dataclass(frozen=True)
class Row:
    corner: str
    sample: int
    untrimmed_a: float
    code: int
    pins: str
    predicted_error_pct: float
    measured_error_pct: float
    view: str
    band_low_pct: float
    band_high_pct: float
    # two-temperature procedure, None for the one-point one
    slope_word: int | None = None
    predicted_tc_ppm: float | None = None
    measured_tc_ppm: float | None = None
    word_off_pct: float | None = None

    @property
    def in_band(self) -> bool:
        return self.band_low_pct <= self.measured_error_pct <= self.band_high_pct


def number(text: str, where: str) -> float:
    return finite_number(text, where, RecordError)


def parse_row(corner: str, sample: int, output: str, two_point: bool = False) -> Row:
    """The one CSV row that production prints, checked against the part asked for."""
    where = f"{corner} sample {sample}"
    rows = list(csv.reader(output.splitlines()))
    if len(rows) != 2 or tuple(rows[0]) != CSV_COLUMNS or len(rows[1]) != len(CSV_COLUMNS):
        raise RecordError(f"{where}: expected one CSV header and one row, got {len(rows)} lines")
    values = dict(zip(CSV_COLUMNS, rows[1]))
    if values["corner"] != corner or values["sample"] != str(sample):
        raise RecordError(f"{where}: output is for {values['corner']} sample {values['sample']}")
    code = number(values["code"], f"{where}: code")
    if code != int(code):
        raise RecordError(f"{where}: code {values['code']} is not whole")
    slope = {}
    if two_point:
        word = number(values["slope_word"], f"{where}: slope_word")
        if word != int(word):
            raise RecordError(f"{where}: slope word {values['slope_word']} is not whole")
        slope = {"slope_word": int(word)}
        for name in ("predicted_tc_ppm", "measured_tc_ppm", "word_off_pct"):
            slope[name] = number(values[name], f"{where}: {name}")
    return Row(
        corner=corner,
        sample=sample,
        untrimmed_a=number(values["untrimmed_a"], f"{where}: untrimmed_a"),
        code=int(code),
        pins=values["pins"],
        predicted_error_pct=number(values["predicted_error_pct"], f"{where}: predicted_error_pct"),
        measured_error_pct=number(values["measured_error_pct"], f"{where}: measured_error_pct"),
        view=values["view"],
        band_low_pct=number(values["band_low_pct"], f"{where}: band_low_pct"),
        band_high_pct=number(values["band_high_pct"], f"{where}: band_high_pct"),
        **slope,
    )


def run_part(corner: str, sample: int, folder: Path, cells: Path | None, root: Path,
             two_point: bool = False) -> Row:
    command = [sys.executable, "-m", "picoz.production", "--corner", corner,
               "--sample", str(sample), "--out", str(folder), "--csv"]
    if two_point:
        command.append("--two-point")
    if cells is not None:
        command += ["--cells", str(cells)]
    folder.mkdir(parents=True, exist_ok=True)
    try:
        completed = subprocess.run(command, cwd=PACKAGE_ROOT, env=os.environ | {"PICOZ_ROOT": str(root)},
                                   stdin=subprocess.DEVNULL, capture_output=True,
                                   text=True, timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{corner} sample {sample}: production timed out after {TIMEOUT_S} s") from None
    (folder / "production.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        message = completed.stderr.strip().splitlines()[-1:] or ["no message"]
        raise RecordError(f"{corner} sample {sample}: exit {completed.returncode}: {message[0]}")
    return parse_row(corner, sample, completed.stdout, two_point)


def worst(rows: list[Row], field: str) -> tuple[float, Row]:
    error, index = worst_case([getattr(row, field) for row in rows])
    return error, rows[index]


def commit(root: Path) -> str:
    try:
        return revision(root)
    except RunError as error:
        raise RecordError(str(error)) from None


def layout_commit(text: str, root: Path) -> str:
    """Short hash of a commit that git knows."""
    completed = subprocess.run(["git", "rev-parse", "--verify", "--short", f"{text}^{{commit}}"], cwd=root,
                               capture_output=True, text=True, check=False)
    if completed.returncode != 0 or not completed.stdout.strip():
        raise RecordError(f"--layout-commit {text!r} is no commit of {root}")
    return completed.stdout.strip()


def view_text(views: list[str], layout: str | None) -> str:
    """The simulated views, and for a cells file the commit of its layout."""
    text = "; ".join(views)
    if layout is not None:
        text += f", extracted from the layout at commit {layout}"
    return text


def table(rows: list[Row], revision: str, minutes: float, date: str, layout: str | None = None,
          two_point: bool = False) -> str:
    views = sorted({row.view for row in rows})
    predicted, predicted_row = worst(rows, "predicted_error_pct")
    measured, measured_row = worst(rows, "measured_error_pct")
    samples = sorted({row.sample for row in rows})
    command = "`python3 -m picoz.production_record" + (" --two-point`" if two_point else "`")
    target = "`make production-record" + (" TWO_POINT=1`" if two_point else "`")
    if two_point:
        procedure = ("Each part is measured at the nominal codes (output code 12, slope word 18) at 90 C and "
                     "27 C, 3.3 V and 1.6 V compliance; `picoz.slope_trim.choose_slope` takes the slope word "
                     "from the two readings and the model cards, the part is measured again at 27 C at that "
                     "word, `picoz.trim.choose_code` takes the output code from that reading, and the part is "
                     "simulated at both over -40 to 100 C.")
    else:
        procedure = ("Each part is measured at code 12, 27 C, 3.3 V and 1.6 V compliance, trimmed by "
                     "`picoz.trim.choose_code`, and simulated again at its code.")
    lines = [
        "# PICOZ production record" + (", two temperatures" if two_point else ""),
        "",
        f"Generated by {command} ({target}) on {date} at commit "
        f"{revision}, in {minutes:.1f} minutes; do not edit. "
        f"View: {view_text(views, layout)}.",
        f"{procedure} Samples {samples[0]} to {samples[-1]} of each locked corner, seed = sample.",
        "",
        f"Worst predicted error {predicted:+.3f} % ({predicted_row.corner} sample {predicted_row.sample}), "
        f"worst measured error {measured:+.3f} % ({measured_row.corner} sample {measured_row.sample}), "
        f"over {len(rows)} parts. The measured error lies in the predicted band with the legs' mismatch "
        f"for {sum(row.in_band for row in rows)} of {len(rows)} parts.",
    ]
    if two_point:
        tc_row = max(rows, key=lambda row: row.measured_tc_ppm)
        off, off_row = worst(rows, "word_off_pct")
        tc_error = max(rows, key=lambda row: abs(row.measured_tc_ppm - row.predicted_tc_ppm))
        lines += [
            f"Worst box TC after the trim {tc_row.measured_tc_ppm:.2f} ppm/C ({tc_row.corner} sample "
            f"{tc_row.sample}); {sum(row.measured_tc_ppm <= 50.0 for row in rows)} of {len(rows)} parts within "
            f"50 ppm/C. The box TC differs from its prediction by "
            f"{tc_error.measured_tc_ppm - tc_error.predicted_tc_ppm:+.2f} ppm/C at most ({tc_error.corner} sample "
            f"{tc_error.sample}), and the 27 C reading at the word from its prediction by {off:+.3f} % at most "
            f"({off_row.corner} sample {off_row.sample}).",
            "",
            "| corner | sample | untrimmed (uA) | word | box TC predicted (ppm/C) | box TC (ppm/C) | word reading off (%) "
            "| code | pins | predicted (%) | band (%) | measured (%) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            lines.append(f"| {row.corner} | {row.sample} | {row.untrimmed_a * 1e6:.5f} | {row.slope_word} | "
                         f"{row.predicted_tc_ppm:.2f} | {row.measured_tc_ppm:.2f} | {row.word_off_pct:+.3f} | "
                         f"{row.code} | {row.pins} | {row.predicted_error_pct:+.3f} | "
                         f"{row.band_low_pct:+.3f} to {row.band_high_pct:+.3f} | {row.measured_error_pct:+.3f} |")
        return "\n".join(lines) + "\n"
    lines += [
        "",
        "| corner | sample | untrimmed (uA) | code | pins | predicted (%) | band (%) | measured (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.corner} | {row.sample} | {row.untrimmed_a * 1e6:.5f} | {row.code} | "
                     f"{row.pins} | {row.predicted_error_pct:+.3f} | "
                     f"{row.band_low_pct:+.3f} to {row.band_high_pct:+.3f} | {row.measured_error_pct:+.3f} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog=f"python3 -m {PROGRAM}", description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--cells", type=Path)
    parser.add_argument("--layout-commit")
    parser.add_argument("--two-point", action="store_true")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    if arguments.samples < 1 or arguments.jobs < 1:
        print(f"{PROGRAM}: --samples and --jobs must be at least 1", file=sys.stderr)
        return 2
    if (arguments.cells is None) != (arguments.layout_commit is None):
        print(f"{PROGRAM}: --cells and --layout-commit go together: the commit whose layout the cells file "
              f"was extracted from", file=sys.stderr)
        return 2

    root = design_root()
    default = OUT_TWO_POINT if arguments.two_point else OUT
    out = (arguments.out if arguments.out is not None else root / default).resolve()
    cells = arguments.cells.resolve() if arguments.cells is not None else None
    record = out / "record.md"
    parts_folder = out / "parts"
    # The old table goes first, so that a failed record leaves none.
    record.unlink(missing_ok=True)
    if parts_folder.exists():
        shutil.rmtree(parts_folder)
    try:
        corners = list(read_corners(root / LIMITS))
        revision = commit(root)
        layout = layout_commit(arguments.layout_commit, root) if arguments.cells is not None else None
    except Exception as exc:  # noqa: BLE001 - any set-up failure stops the record
        print(f"{PROGRAM}: {exc}", file=sys.stderr)
        return 1

    parts = [(corner, sample) for corner in corners for sample in range(1, arguments.samples + 1)]
    print(f"{PROGRAM}: {len(parts)} parts, {arguments.jobs} at a time", flush=True)
    start = time.monotonic()
    results: dict[tuple[str, int], Row] = {}
    failures: list[str] = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {
            pool.submit(run_part, corner, sample, parts_folder / f"{corner}_sample_{sample}",
                        cells, root, arguments.two_point): (corner, sample)
            for corner, sample in parts
        }
        for future, part in futures.items():
            try:
                results[part] = future.result()
            except Exception as exc:  # noqa: BLE001 - every failure is listed
                failures.append(str(exc))
                print(f"{PROGRAM}: {exc}", file=sys.stderr, flush=True)
    minutes = (time.monotonic() - start) / 60.0
    if failures:
        print(f"{PROGRAM}: {len(failures)} of {len(parts)} parts failed, no table written", file=sys.stderr)
        return 1
    rows = [results[part] for part in parts]
    text = table(rows, revision, minutes, now(), layout, arguments.two_point)
    record.write_text(text)
    print(text, end="")
    print(f"{PROGRAM}: table in {relative_path(record, root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
