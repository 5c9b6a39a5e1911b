#!/usr/bin/env python3
"""Runs the long records of PICOZ with signoff sim and writes their tables.

usage: records.py {startup,tempco} [--out FOLDER] [--table FILE] [--cores N]

Each record is one signoff sim call into its own folder, read back from the
lines that signoff prints and the files that each run leaves. A run that fails
is listed in the table, the table then opens with the word Incomplete, and the
exit status is 1.
"""

from __future__ import annotations

import argparse
import math
import re
import shlex
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from picoz.measure import MeasureError, read_wrdata, split_pairs  # noqa: E402
from picoz.runs import (  # noqa: E402
    Output,
    RunError,
    figure,
    locked_limit,
    now,
    post_figures,
    require_extracted,
    revision,
    run_folder,
    simulate,
    spread,
    view_text,
)
from picoz.startup_post import FLOOR_A  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass(frozen=True)
class Ramp:
    label: str
    seconds: float
    bench: str


RAMPS = (
    Ramp("1 us", 1e-6, "startup_1us"),
    Ramp("10 us", 10e-6, "startup"),
    Ramp("100 us", 100e-6, "startup_100us"),
    Ramp("1 ms", 1e-3, "startup_1ms"),
    Ramp("10 ms", 10e-3, "startup_10ms"),
)
# 10 ms ramp at the 10 us bench's 0.1 us step
REFERENCE = Ramp("10 ms", 10e-3, "startup_10ms_reference")
CHECKED = RAMPS[-1]
# step check: peaks agree to this share
PEAK_AGREEMENT = 0.005

TEMPCO_SAMPLES = 200
TEMPCO_THRESHOLDS = (150.0, 200.0)
# about this many bins in the distribution
TEMPCO_BINS = 8
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)


def value_text(value: float | None, digits: int = 4) -> str:
    return "none" if value is None else f"{value:.{digits}g}"


# Start-up over supply ramps

@dataclass(frozen=True)
class Startup:
    ramp: Ramp
    corner: str
    started: bool
    final_ua: float
    settle_us: float | None
    # after the ramp's end, as the post prints it
    peak_ua: float | None
    peak_run_ua: float
    # largest time step within the limit after the ramp's end
    step_us: float

    def status(self, limit_us: float) -> str:
        if not self.started:
            return "did not start"
        return "met" if self.settle_us <= limit_us else "missed"


def read_startup(output: Output, out: Path, ramp: Ramp, corner: str, limit_us: float) -> Startup:
    result = output.result(ramp.bench, corner)
    path = run_folder(out, ramp.bench, corner) / "startup.txt"
    try:
        time_s, (current, _) = split_pairs(read_wrdata(path, columns=4, min_rows=2))
    except MeasureError as exc:
        raise RunError(f"{ramp.bench} {corner}: {exc}") from None
    if time_s[-1] < ramp.seconds + limit_us * 1e-6:
        raise RunError(f"{ramp.bench} {corner}: the run ends {(time_s[-1] - ramp.seconds) * 1e6:.4g} us "
                       f"after the ramp, short of the {limit_us:g} us limit")
    window = time_s[(time_s >= ramp.seconds) & (time_s <= ramp.seconds + limit_us * 1e-6)]
    if window.size < 2:
        raise RunError(f"{ramp.bench} {corner}: fewer than 2 time points after the ramp's end")
    final = float(current[-1])
    started = final >= FLOOR_A
    return Startup(
        ramp=ramp,
        corner=corner,
        started=started,
        final_ua=final * 1e6,
        # A dead start fails the post, so its figures are not asked for.
        settle_us=figure(result, "settle_us") if started else None,
        peak_ua=figure(result, "peak_ua") if started else None,
        peak_run_ua=float(current.max()) * 1e6,
        step_us=float(np.diff(window).max()) * 1e6,
    )


def step_check(coarse: Startup, fine: Startup) -> str | None:
    """None when the coarse step gives the fine step's figures, else what differs."""
    if coarse.started != fine.started:
        return f"started {coarse.started} at the record's step, {fine.started} at the reference's"
    if not coarse.started:
        return None
    if abs(coarse.settle_us - fine.settle_us) > coarse.step_us:
        return (f"settle {coarse.settle_us:.4g} us against {fine.settle_us:.4g} us, "
                f"more apart than the {coarse.step_us:.3g} us step")
    if abs(coarse.peak_ua / fine.peak_ua - 1) > PEAK_AGREEMENT:
        return f"peak {coarse.peak_ua:.5g} uA against {fine.peak_ua:.5g} uA"
    return None


def worst(cells: list[Startup], key: Callable[[Startup], float | None]) -> Startup | None:
    """Cell with the largest value of key, the first on a tie; cells without a value are skipped."""
    found = None
    for cell in cells:
        value = key(cell)
        if value is not None and (found is None or value > key(found)):
            found = cell
    return found


def startup_tables(cells: list[Startup], checks: list[tuple[Startup, Startup, str | None]],
                   limit_us: float) -> list[str]:
    lines = [
        "## Settle time and peak",
        "",
        f"Settle time runs from the ramp's end until the output stays within 1 % of its final value, the "
        f"last sample, and the limit is {limit_us:g} us (row startup, judged by the specification at the "
        "10 us ramp). A run has started when its final output is at least "
        f"{FLOOR_A * 1e6:g} uA. The peak after the ramp is the post's peak_ua; the peak in the run "
        "includes the ramp itself. The step is the largest time step within the limit after the ramp's end.",
        "",
        "| ramp | corner | started | final, uA | settle, us | peak after the ramp, uA | "
        "peak in the run, uA | step, us | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        lines.append(
            f"| {cell.ramp.label} | {cell.corner} | {'yes' if cell.started else 'no'} | "
            f"{cell.final_ua:.4f} | {value_text(cell.settle_us)} | {value_text(cell.peak_ua)} | "
            f"{cell.peak_run_ua:.4g} | {cell.step_us:.3g} | {cell.status(limit_us)} |")
    lines += [
        "",
        "## Worst per ramp",
        "",
        "| ramp | longest settle, us | at | highest peak after the ramp, uA | at | runs that did not start |",
        "|---|---|---|---|---|---|",
    ]
    for ramp in RAMPS:
        own = [cell for cell in cells if cell.ramp == ramp]
        if not own:
            continue
        settle = worst(own, lambda cell: cell.settle_us)
        peak = worst(own, lambda cell: cell.peak_ua)
        dead = ", ".join(cell.corner for cell in own if not cell.started) or "none"
        lines.append(
            f"| {ramp.label} | {value_text(settle.settle_us) if settle else 'none'} | "
            f"{settle.corner if settle else ''} | {value_text(peak.peak_ua) if peak else 'none'} | "
            f"{peak.corner if peak else ''} | {dead} |")
    lines += [
        "",
        "## Time step of the 10 ms ramp",
        "",
        f"The {CHECKED.label} ramp has the coarsest step of the record, 0.5 us against 0.2 us for 1 ms and "
        "0.1 us for the shorter ramps, so it is run again at the 10 us bench's 0.1 us step. The settle "
        f"times must agree within the coarse step, and the peaks within {PEAK_AGREEMENT * 100:g} %.",
        "",
        "| corner | settle, us | at 0.1 us, us | peak, uA | at 0.1 us, uA | step, us | at 0.1 us, us | agreement |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for coarse, fine, difference in checks:
        lines.append(
            f"| {coarse.corner} | {value_text(coarse.settle_us)} | {value_text(fine.settle_us)} | "
            f"{value_text(coarse.peak_ua, 5)} | {value_text(fine.peak_ua, 5)} | {coarse.step_us:.3g} | "
            f"{fine.step_us:.3g} | {difference or 'agrees'} |")
    return lines


def record_startup(output: Output, out: Path) -> tuple[list[str], list[str]]:
    limit_us = locked_limit("startup.settle_us", "max")
    cells: list[Startup] = []
    failures: list[str] = []
    for ramp in RAMPS:
        for corner in CORNERS:
            try:
                cells.append(read_startup(output, out, ramp, corner, limit_us))
            except RunError as exc:
                failures.append(str(exc))
    checks = []
    for corner in CORNERS:
        coarse = next((c for c in cells if c.ramp == CHECKED and c.corner == corner), None)
        try:
            fine = read_startup(output, out, REFERENCE, corner, limit_us)
        except RunError as exc:
            failures.append(str(exc))
            continue
        if coarse is None:
            continue
        difference = step_check(coarse, fine)
        checks.append((coarse, fine, difference))
        if difference:
            failures.append(f"{CHECKED.bench} {corner}: the step does not resolve the run: {difference}")
    return startup_tables(cells, checks, limit_us), failures


# Tempco over mismatch samples

@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    tc_ppm: float


def read_sample(out: Path, where: str, number: int) -> Sample:
    folder = run_folder(out, "tempco", where, number)
    figures = post_figures(folder / "post.log")
    if "tc_ppm" not in figures:
        raise RunError(f"tempco {where} sample {number}: post.log holds no tc_ppm")
    try:
        seeds = SEED.findall((folder / "run.sp").read_text())
    except OSError as exc:
        raise RunError(f"tempco {where} sample {number}: run.sp: {exc.strerror or exc}") from None
    if len(seeds) != 1:
        raise RunError(f"tempco {where} sample {number}: run.sp sets {len(seeds)} seeds")
    return Sample(number, int(seeds[0]), figures["tc_ppm"])


@dataclass(frozen=True)
class Spread:
    count: int
    worst: Sample
    best: Sample
    mean: float
    sigma: float
    percentile_90: float
    below: dict[float, int]


def tempco_spread(samples: list[Sample]) -> Spread:
    if not samples:
        raise RunError("no tempco samples to summarise")
    values = np.array([sample.tc_ppm for sample in samples])
    return Spread(
        count=len(samples),
        worst=samples[int(np.argmax(values))],
        best=samples[int(np.argmin(values))],
        mean=float(values.mean()),
        sigma=float(values.std(ddof=1)) if values.size > 1 else 0.0,
        percentile_90=float(np.percentile(values, 90)),
        below={threshold: int(np.sum(values < threshold)) for threshold in TEMPCO_THRESHOLDS},
    )


def bin_width(span: float, bins: int = TEMPCO_BINS) -> float:
    """Smallest of 1, 2, 2.5 and 5 times a power of ten that covers span in that many bins."""
    raw = max(span, 1e-9) / bins
    power = 10.0 ** math.floor(math.log10(raw))
    return next(step * power for step in (1, 2, 2.5, 5, 10) if step * power >= raw)


def distribution(values: np.ndarray) -> list[tuple[float, float, int]]:
    """Counts in bins of a round width; a bin holds its low edge and not its high one."""
    width = bin_width(float(values.max() - values.min()))
    first = math.floor(values.min() / width)
    last = math.floor(values.max() / width)
    edges = [(k * width, (k + 1) * width) for k in range(first, last + 1)]
    return [(low, high, int(np.sum((values >= low) & (values < high)))) for low, high in edges]


def tempco_tables(nominal: float | None, summary: Spread, samples: list[Sample], limit: float) -> list[str]:
    seeds = sorted(sample.seed for sample in samples)
    lines = [
        "## Spread",
        "",
        f"Box-method temperature coefficient of the output current from -40 to 100 C at 3.3 V and the "
        f"nominal code, tt, {summary.count} mismatch samples with the seeds {seeds[0]} to {seeds[-1]}. "
        f"The row tempco holds each corner's run without mismatch to {limit:g} ppm/C, and the stretch row "
        "tempco_mismatch asks for 0.9 of 50 samples below 150 ppm/C; both counts are taken here over "
        "all the samples.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| without mismatch | {value_text(nominal)} ppm/C |",
        f"| worst | {summary.worst.tc_ppm:.4g} ppm/C, sample {summary.worst.number} |",
        f"| mean | {summary.mean:.4g} ppm/C |",
        f"| sigma | {summary.sigma:.4g} ppm/C |",
        f"| 90th percentile | {summary.percentile_90:.4g} ppm/C |",
        f"| best | {summary.best.tc_ppm:.4g} ppm/C, sample {summary.best.number} |",
    ]
    for threshold, count in summary.below.items():
        lines.append(f"| below {threshold:g} ppm/C | {count} of {summary.count} "
                     f"({count / summary.count:.3f}) |")
    lines += [
        "",
        "The 90th percentile interpolates linearly between the ordered samples.",
        "",
        "## Distribution",
        "",
        "| tempco, ppm/C | samples |",
        "|---|---|",
    ]
    values = np.array([sample.tc_ppm for sample in samples])
    for low, high, count in distribution(values):
        lines.append(f"| {low:g} to {high:g} | {count} |")
    lines += [
        "",
        "## Worst samples",
        "",
        "| sample | seed | tempco, ppm/C |",
        "|---|---|---|",
    ]
    for sample in sorted(samples, key=lambda s: (-s.tc_ppm, s.number))[:5]:
        lines.append(f"| {sample.number} | {sample.seed} | {sample.tc_ppm:.4g} |")
    return lines


def record_tempco(output: Output, out: Path) -> tuple[list[str], list[str]]:
    where = "tt vdd=3.3"
    limit = locked_limit("tempco.tc_ppm", "max")
    failures: list[str] = []
    nominal = None
    try:
        nominal = figure(output.result("tempco", where), "tc_ppm")
    except RunError as exc:
        failures.append(str(exc))
    samples = []
    for number in range(1, TEMPCO_SAMPLES + 1):
        try:
            samples.append(read_sample(out, where, number))
        except RunError as exc:
            failures.append(str(exc))
    if not samples:
        return [], failures
    summary = tempco_spread(samples)
    # signoff's own spread, printed to 5 digits, must match the samples read here
    try:
        low, high, _ = spread(output.result("tempco", where, mismatch=True), "tc_ppm")
        if not (math.isclose(low, summary.best.tc_ppm, rel_tol=1e-3)
                and math.isclose(high, summary.worst.tc_ppm, rel_tol=1e-3)):
            failures.append(f"signoff printed tc_ppm {low:g} to {high:g}, the samples read "
                            f"{summary.best.tc_ppm:g} to {summary.worst.tc_ppm:g}")
    except RunError as exc:
        failures.append(str(exc))
    return tempco_tables(nominal, summary, samples, limit), failures


# Records
# Trimmed accuracy through the Verilog-A model is benches/record_trimmed.py (make record-trimmed).

@dataclass(frozen=True)
class Record:
    name: str
    title: str
    config: str
    benches: tuple[str, ...]
    corners: tuple[str, ...]
    samples: int
    read: Callable[[Output, Path], tuple[list[str], list[str]]]


RECORDS = {
    "startup": Record(
        "startup", "PICOZ start-up over supply ramps", "benches/records.toml",
        tuple(ramp.bench for ramp in RAMPS) + (REFERENCE.bench,), CORNERS, 0, record_startup),
    "tempco": Record(
        "tempco", "PICOZ tempco over mismatch samples", "signoff/picoz.toml",
        ("tempco",), ("tt",), TEMPCO_SAMPLES, record_tempco),
}


def command(record: Record, out: Path, cores: int) -> list[str]:
    return ["signoff", "sim", record.config, *record.benches, "--corner", ",".join(record.corners),
            "--samples", str(record.samples), "--out", str(out), "-j", str(cores)]


def document(record: Record, stamp: dict[str, str], body: list[str], failures: list[str]) -> str:
    lines = [f"# {record.title}", ""]
    if failures:
        lines += [f"**Incomplete: {len(failures)} failures, listed at the end. "
                  "The figures above them are not the whole record.**", ""]
    lines += [
        f"Generated by `make record-{record.name}` (`benches/records.py {record.name}`); "
        "run it again rather than editing this file.",
        "",
        "| run | |",
        "|---|---|",
        f"| date | {stamp['date']} |",
        f"| commit | {stamp['commit']} |",
        f"| command | `{stamp['command']}` |",
        f"| view | {stamp['view']} |",
        f"| took | {stamp['took']} |",
        "",
        *body,
    ]
    if body:
        lines.append("")
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="records.py", description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--out", type=Path, help="run folder, build/records/RECORD by default")
    parser.add_argument("--table", type=Path, help="table, doc/records/RECORD.md by default")
    parser.add_argument("--cores", type=int, default=3)
    arguments = parser.parse_args(argv)
    record = RECORDS[arguments.record]
    out = arguments.out or Path("build/records") / record.name
    table = arguments.table or Path("doc/records") / f"{record.name}.md"

    if shutil.which("signoff") is None:
        print("records: signoff is not on PATH", file=sys.stderr)
        return 2
    try:
        stamp = {"commit": revision(), "date": now()}
    except RunError as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 2
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    call = command(record, out, arguments.cores)
    stamp["command"] = shlex.join(call)
    print(f"records: {stamp['command']}", flush=True)
    start = time.monotonic()
    body: list[str] = []
    failures: list[str] = []
    stamp["view"] = "unknown, the run failed"
    try:
        output = simulate(call, out / "signoff.txt")
        stamp["view"] = view_text(output.schematic)
        require_extracted(output.schematic)
        body, failures = record.read(output, out)
    except (RunError, OSError) as exc:
        failures.append(str(exc))
    stamp["took"] = f"{(time.monotonic() - start) / 60:.1f} min"

    text = document(record, stamp, body, failures)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)
    print(text, end="")
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    print(f"records: table in {table}, runs in {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
