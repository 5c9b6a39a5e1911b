#!/usr/bin/env python3
"""Runs the crossing cases with signoff sim and writes their table.

usage: crossings.py [--config FILE] [--out FOLDER] [--cores N]

Each case is one signoff sim call with its own folder. The table and the
figures are written only when every case ran and printed every figure.
"""

from __future__ import annotations

import argparse
import csv
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from picoz import runs  # noqa: E402
from picoz.measure import finite_number  # noqa: E402
from picoz.runs import RunError  # noqa: E402

CONFIG = "benches/crossings.toml"
LIMITS = "signoff/picoz.limits.toml"
OUT = "build/crossings"

CORNER_BENCHES = ("function", "startup", "loop", "trim", "supply")


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    benches: tuple[str, ...]
    variant: str = ""
    at: str = ""


CASES = [
    # supply against temperature
    Case("ss_cold_high_supply", "ss_cold_high_supply", CORNER_BENCHES),
    Case("ff_hot_low_supply", "ff_hot_low_supply", CORNER_BENCHES),
    # process against temperature
    Case("ff_cold", "ff_cold", CORNER_BENCHES),
    Case("ss_hot", "ss_hot", CORNER_BENCHES),
    # usual passive pairing
    Case("ss_high_resistance", "ss_high_resistance", CORNER_BENCHES),
    Case("ff_low_resistance", "ff_low_resistance", CORNER_BENCHES),
    Case("ss_cold_high_resistance", "ss_cold_high_resistance", CORNER_BENCHES),
    Case("ff_hot_low_resistance", "ff_hot_low_resistance", CORNER_BENCHES),
    # rhigh against rppd
    Case("ss_cold_rhigh_opposed", "ss_cold_rhigh_opposed", CORNER_BENCHES),
    Case("ff_hot_rhigh_opposed", "ff_hot_rhigh_opposed", CORNER_BENCHES),
    # bench variants
    Case("ramp_ss_cold", "ss_cold", ("ramp",), "1 ms supply ramp"),
    Case("ramp_ff_hot", "ff_hot", ("ramp",), "1 ms supply ramp"),
    Case("pin_ff_hot", "ff_hot", ("pin",), "trim_n4 at 0.5 and 0.75 of vdd", "fraction=0.5,0.75"),
    Case("pin_tt", "tt", ("pin",), "trim_n4 at 0.5 and 0.75 of vdd", "fraction=0.5,0.75"),
]

# figures kept, by bench
FIGURES = {
    "function": ("iout_ua",),
    "startup": ("settle_us", "startup_na"),
    "loop": ("pm_deg", "ugf_hz"),
    "trim": ("iout_ua", "untrimmed_error_pct"),
    "supply": ("idd_ua",),
    "ramp": ("iout_ua", "settle_us", "startup_na"),
    "pin": ("iout_ua", "idd_ua"),
}

# The variant decks are judged by the rows of the benches they stand for.
JUDGED_AS = {
    "ramp.iout_ua": "function.iout_ua",
    "ramp.settle_us": "startup.settle_us",
}


class CrossingError(RuntimeError):
    """A case that did not run or did not print its figures."""


@dataclass(frozen=True)
class Limit:
    row: str
    low: float | None
    high: float | None
    unit: str

    def text(self) -> str:
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        unit = f" {self.unit}" if self.unit else ""
        return f"{' and '.join(parts)}{unit} ({self.row})"

    def met(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass(frozen=True)
class Figure:
    bench: str
    case: str
    where: str
    name: str
    value: float
    limit: Limit | None


def read_limits(path: Path) -> dict[str, Limit]:
    """Locked rows that hold at every corner, by figure; rows with samples or a corner list are left out."""
    with path.open("rb") as handle:
        locked = tomllib.load(handle)
    limits = {}
    for row in locked.get("spec", []):
        if row.get("corners") or row.get("samples") or row.get("stretch"):
            continue
        if row["figure"] in limits:
            raise CrossingError(f"{path}: two rows judge {row['figure']}")
        limits[row["figure"]] = Limit(row["name"], row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def read_corners(*paths: Path) -> dict[str, str]:
    """Conditions of every corner named in the files, as text."""
    corners = {}
    for path in paths:
        with path.open("rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                resistor = f", rppd {corner['res']}" if "res" in corner else ""
                if "rsh_rhigh" in corner.get("params", {}):
                    resistor += f", rhigh {corner['params']['rsh_rhigh']:g} ohm/sq"
                corners[corner["name"]] = (f"{corner['process']}{resistor}, "
                                           f"{corner['temp']:g} C, {corner['vdd']:g} V")
    return corners


def number(text: str, where: str) -> float:
    return finite_number(text, where, CrossingError)


def parse(case: Case, output: str) -> tuple[dict[tuple[str, str], dict[str, str]], str]:
    """Figure lines by bench and condition, and the view named in the trailer."""
    try:
        read = runs.parse(output)
    except RunError as error:
        raise CrossingError(f"{case.name}: {error}") from None
    return lines_of(case, read), runs.view_text(read.schematic)


def lines_of(case: Case, read: runs.Output) -> dict[tuple[str, str], dict[str, str]]:
    lines: dict[tuple[str, str], dict[str, str]] = {}
    for (bench, where, mismatch), result in read.results.items():
        if mismatch or bench not in case.benches or where.split(" ")[0] != case.corner:
            raise CrossingError(f"{case.name}: unexpected line: {bench} {where}: {result.text}")
        if result.figures is None:
            raise CrossingError(f"{case.name}: {bench} {where} failed: {result.text}")
        lines[(bench, where)] = result.figures
    return lines


def expected_conditions(case: Case) -> list[str]:
    if not case.at:
        return []
    name, values = case.at.split("=")
    return [f"{case.corner} {name}={value}" for value in values.split(",")]


def figures_of(case: Case, lines: dict[tuple[str, str], dict[str, str]],
               limits: dict[str, Limit]) -> list[Figure]:
    found = []
    for bench in case.benches:
        conditions = sorted(where for (name, where) in lines if name == bench)
        if not conditions:
            raise CrossingError(f"{case.name}: {bench} printed no figures")
        expected = expected_conditions(case)
        if expected and conditions != sorted(expected):
            raise CrossingError(f"{case.name}: {bench} ran at {conditions}, expected {expected}")
        for where in conditions:
            values = lines[(bench, where)]
            for name in FIGURES[bench]:
                if name not in values:
                    raise CrossingError(f"{case.name}: {bench} {where} did not print {name}")
                key = f"{bench}.{name}"
                value = number(values[name], f"{case.name}: {key} at {where}")
                found.append(Figure(bench, case.name, where, name, value,
                                    limits.get(JUDGED_AS.get(key, key))))
    return found


def run_case(case: Case, config: str, out: Path, cores: int) -> tuple[dict[tuple[str, str], dict[str, str]], str]:
    folder = out / "runs" / case.name
    command = ["signoff", "sim", config, *case.benches, "--corner", case.corner,
               "--samples", "0", "--out", str(folder), "-j", str(cores)]
    if case.at:
        command += ["--at", case.at]
    print(f"crossings: {case.name}: {' '.join(command)}", flush=True)
    try:
        read = runs.simulate(command, out / "logs" / f"{case.name}.txt")
    except RunError as error:
        raise CrossingError(f"{case.name}: {error}") from None
    return lines_of(case, read), runs.view_text(read.schematic)


def value_text(value: float) -> str:
    return f"{value:.5g}"


def table(figures: list[Figure], corners: dict[str, str], views: set[str], revision: str) -> str:
    missed = [f for f in figures if f.limit and not f.limit.met(f.value)]
    lines = [
        "# PICOZ crossings",
        "",
        f"From `make crossings` at commit {revision}. {'; '.join(sorted(views))}.",
        "Each case is one `signoff sim` of `benches/crossings.toml` with no mismatch samples.",
        "The trim bench runs at 27 C and 3.3 V, the conditions of its rows.",
        "",
        "## Cases",
        "",
        "| case | conditions | benches |",
        "|---|---|---|",
    ]
    for case in CASES:
        conditions = f"{case.corner}: {corners[case.corner]}"
        if case.variant:
            conditions = f"{case.variant} at {conditions}"
        lines.append(f"| {case.name} | {conditions} | {', '.join(case.benches)} |")
    lines += [
        "",
        "## Figures",
        "",
        "Limits are those of the locked rows that hold at every corner; the ramp bench is held to the",
        "function and start-up rows.",
        "",
        "| bench | case | figure | value | limit | status |",
        "|---|---|---|---|---|---|",
    ]
    for figure in figures:
        limit = figure.limit.text() if figure.limit else ""
        status = ("met" if figure.limit.met(figure.value) else "missed") if figure.limit else ""
        lines.append(f"| {figure.bench} | {figure.where} | {figure.name} | "
                     f"{value_text(figure.value)} | {limit} | {status} |")
    lines += ["", f"{len(figures)} figures, {len(missed)} outside their limits."]
    for figure in missed:
        lines.append(f"- {figure.bench}.{figure.name} at {figure.where}: {value_text(figure.value)}, "
                     f"{figure.limit.text()}")
    return "\n".join(lines) + "\n"


def write_figures(path: Path, figures: list[Figure]) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "case", "conditions", "figure", "value", "row", "status"])
        for f in figures:
            status = ("met" if f.limit.met(f.value) else "missed") if f.limit else ""
            writer.writerow([f.bench, f.case, f.where, f.name, repr(f.value),
                             f.limit.row if f.limit else "", status])


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="crossings.py", description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUT, type=Path)
    parser.add_argument("--cores", default=2, type=int)
    arguments = parser.parse_args(argv)

    if shutil.which("signoff") is None:
        print("crossings: signoff is not on PATH", file=sys.stderr)
        return 2
    out = arguments.out
    if out.exists():
        shutil.rmtree(out)
    (out / "logs").mkdir(parents=True)

    failures = []
    figures: list[Figure] = []
    views: set[str] = set()
    try:
        limits = read_limits(Path(LIMITS))
        corners = read_corners(Path(LIMITS), Path(arguments.config))
        unknown = sorted({case.corner for case in CASES} - set(corners))
        if unknown:
            raise CrossingError(f"no corner {', '.join(unknown)} in {LIMITS} or {arguments.config}")
        revision = runs.revision()
    except (CrossingError, OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        return 2
    for case in CASES:
        try:
            lines, view = run_case(case, arguments.config, out, arguments.cores)
            figures += figures_of(case, lines, limits)
            views.add(view)
        except CrossingError as exc:
            failures.append(str(exc))
            print(f"crossings: {exc}", file=sys.stderr)
    if failures:
        print(f"crossings: {len(failures)} of {len(CASES)} cases failed, no table written",
              file=sys.stderr)
        return 1

    text = table(figures, corners, views, revision)
    (out / "table.md").write_text(text)
    write_figures(out / "figures.csv", figures)
    print(text, end="")
    print(f"crossings: table in {out / 'table.md'}, figures in {out / 'figures.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
