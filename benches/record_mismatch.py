#!/usr/bin/env python3
"""Record of the untrimmed current's mismatch, one group of devices at a time.

usage: record_mismatch.py {before,after} [--netlists REV] [--samples N] [--jobs N] [--out FOLDER] [--table FILE]

Simulates the schematic netlists of circuits/ (of the tree, or of commit REV)
at tt, 27 C, 3.3 V, code 12 with iout into 1.6 V through 10 kOhm: one DC
operating point a sample, seeds 1 to N. In each run set one group of devices
draws the kit's local mismatch and every other device carries mm_ok=0, in
copies of the netlists under FOLDER; the last set draws it on every group.
Two runs with every device at mm_ok=0 (seeds 1 and 2) must agree, which shows
that the copies hold every device still.

The part's section in the table (## Before or ## After) is replaced and the
other part's is kept. A failed or unread run, or a sample outside 1 to 3 uA,
is listed in the section, which then opens with the word Incomplete, and the
exit status is 1.
"""

from __future__ import annotations

import argparse
import math
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from picoz import production, trimmed  # noqa: E402
from picoz.entry import SignoffError  # noqa: E402
from picoz.measure import MeasureError  # noqa: E402
from picoz.runs import RunError, now, revision  # noqa: E402
from picoz.spice import SimulationError, run_ngspice  # noqa: E402

SAMPLES = 50
JOBS = 2
OUT = "build/records/mismatch"
TABLE = "doc/records/mismatch.md"
CORNER = "tt"
CELL_FILES = production.CELL_FILES
# top level, taken from the tree for either part
TOP_SOURCES = ("xschem", "circuits/picoz_routes.spice")
# a run outside this range is a wrong operating point, as in benches/trim.sp
CURRENT_MIN_A = 1e-6
CURRENT_MAX_A = 3e-6
# runs with every device at mm_ok=0
STILL_SEEDS = (1, 2)
STILL_RTOL = 1e-9
# A group's share is near 0.1 %, so the runs take reltol 1e-5 in place of the configuration's 1e-4.
RELTOL = "1e-5"
RUN_TIMEOUT_S = 900.0

# kit devices that take mm_ok, by kind
KIT_DEVICES = {
    "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos",
    "rppd": "resistor", "rhigh": "resistor", "rsil": "resistor",
    "cap_cmim": "capacitor", "cap_rfcmim": "capacitor",
}
PARTS = {"before": "Before", "after": "After"}


class RecordError(RuntimeError):
    """A netlist that cannot be grouped, or a run that gave no usable current."""


# Groups

@dataclass(frozen=True)
class Group:
    key: str
    label: str
    # (subcircuit, instance name pattern), matched whole and in lower case
    rules: tuple[tuple[str, str], ...]
    about: str

    def holds(self, cell: str, name: str) -> bool:
        return any(cell == own and re.fullmatch(pattern, name) for own, pattern in self.rules)


GROUPS = (
    Group("ota", "OTA", (("picoz_ota", r"x\w+"),), "picoz_ota"),
    Group("ztc", "ZTC pair and resistors", (("picoz_core", r"x\w+"),),
          "picoz_core: ZTC gates, rhigh, rppd, vn capacitor"),
    Group("core", "core legs",
          (("picoz_mirror", r"xunit_[rn]\d+(?:_\w+)?|xcascode_[rn]|xunit_slope\d_\d+|xswitch_slope\d|xcascode_slope\d"),),
          "picoz_mirror: resistor-leg and ZTC-leg units with the slope legs, their switches and cascodes"),
    Group("output", "output legs", (("picoz_trim", r"x\w+"),),
          "picoz_trim: base and bit units, switches, cascodes"),
    Group("bias", "start-up and bias",
          (("picoz_startup", r"x\w+"), ("picoz_mirror", r"xunit_b\d+(?:_\w+)?|xvbn_diode|xpc_sink|xpc_diode")),
          "picoz_startup; picoz_mirror: vbn leg units, vbn diode, pc generator"),
)
ALL = Group("all", "all groups", tuple(rule for group in GROUPS for rule in group.rules), "every group")
STILL = Group("still", "none", (), "no device")


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    # index of the logical line
    line: int

    @property
    def kind(self) -> str:
        return KIT_DEVICES[self.model]


def kit_devices(text: str, where: str) -> list[Device]:
    """Kit devices of a netlist with their subcircuits; any other instance must be a subcircuit of the text."""
    lines = production.logical_lines(text)
    defined = {line.split()[1].lower() for line in lines
               if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}
    found = []
    cell = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            if cell is not None:
                raise RecordError(f"{where}: nested .subckt {words[1]}")
            cell = words[1].lower()
            continue
        if first == ".ends":
            cell = None
            continue
        if not first.startswith("x"):
            continue
        if cell is None:
            raise RecordError(f"{where}: {words[0]} outside a subcircuit")
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1].lower() if plain else ""
        if model in defined:
            continue
        if model not in KIT_DEVICES:
            raise RecordError(f"{where}: {cell} {words[0]}: device {model or 'missing'} is neither a kit "
                              "device with mm_ok nor a subcircuit of the netlists")
        if any(word.lower().startswith("mm_ok=") for word in words):
            raise RecordError(f"{where}: {cell} {words[0]} already sets mm_ok")
        found.append(Device(cell, first, model, index))
    return found


def group_of(device: Device) -> str | None:
    """The one group that holds a device; a capacitor may lie outside every group."""
    owners = [group.key for group in GROUPS if group.holds(device.cell, device.name)]
    if len(owners) > 1:
        raise RecordError(f"{device.cell} {device.name} is in {' and '.join(owners)}")
    if not owners and device.kind != "capacitor":
        raise RecordError(f"{device.cell} {device.name} ({device.model}) is in no group")
    return owners[0] if owners else None


def grouping(text: str, where: str) -> dict[str | None, list[Device]]:
    """Kit devices by group; None holds the capacitors outside every group."""
    found: dict[str | None, list[Device]] = {group.key: [] for group in GROUPS}
    found[None] = []
    for device in kit_devices(text, where):
        found[group_of(device)].append(device)
    return found


def still_copy(text: str, group: Group, where: str) -> str:
    """The netlist with mm_ok=0 on every kit device outside group, in logical lines."""
    grouping(text, where)
    lines = production.logical_lines(text)
    for device in kit_devices(text, where):
        if not group.holds(device.cell, device.name):
            lines[device.line] += " mm_ok=0"
    return "\n".join(lines) + "\n"


# Statistics

@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def relative_pct(self) -> float:
        return self.sigma / self.mean * 100


def spread(values: list[float]) -> Spread:
    """Mean, sample sigma and range; fewer than two values give no sigma."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} samples give no sigma")
    array = np.array(values, dtype=float)
    if not np.all(np.isfinite(array)) or array.mean() <= 0:
        raise RecordError("samples must be finite with a positive mean")
    return Spread(len(values), float(array.mean()), float(array.std(ddof=1)),
                  float(array.min()), float(array.max()))


def root_sum_of_squares(values: list[float]) -> float:
    return math.sqrt(sum(value * value for value in values))


def read_current(path: Path, where: str) -> float:
    """Output current of one run in A, which must lie in 1 to 3 uA."""
    try:
        current = trimmed.read_measurement(path)
    except MeasureError as exc:
        raise RecordError(f"{where}: {exc}") from None
    if not CURRENT_MIN_A <= current <= CURRENT_MAX_A:
        raise RecordError(f"{where}: {current * 1e6:.6g} uA, outside "
                          f"{CURRENT_MIN_A * 1e6:g} to {CURRENT_MAX_A * 1e6:g} uA")
    return current


# Runs

@dataclass(frozen=True)
class Run:
    group: Group
    # None: the kit's sections without mismatch
    seed: int | None
    folder: Path

    @property
    def name(self) -> str:
        return f"{self.group.key} seed {self.seed}" if self.seed else f"{self.group.key} without mismatch"


def options(config: Path) -> str:
    words = [word for word in production.spice_options(config).split() if not word.startswith("reltol=")]
    return " ".join(words + [f"reltol={RELTOL}"])


def header_text(seed: int | None, corner: production.Corner, spice_options: str, pdk: Path) -> str:
    lines = [f"* picoz mismatch record: {corner.name}, seed {seed or 'none'}"]
    lines += production.model_lines(corner, seed is not None, pdk)
    lines += [
        f".option seed={seed or 1} {spice_options}",
        f".temp {trimmed.MEASURE_TEMP:g}",
        f".param vdd={trimmed.MEASURE_SUPPLY:g}",
        # The kit's device models are OSDI modules, loaded here so that a deck runs without a .spiceinit.
        ".control",
        *(f"pre_osdi {pdk / production.OSDI / name}" for name in production.OSDI_FILES),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def simulate(run: Run, cells: Path, header: str) -> float:
    run.folder.mkdir(parents=True, exist_ok=True)
    path = run.folder / "header.spice"
    path.write_text(header)
    output = run.folder / "untrimmed.txt"
    includes = [path, cells, *trimmed.design_files(ROOT)]
    deck = trimmed.measure_deck(includes, output).replace(
        "* picoz trimmed: untrimmed current at the nominal code",
        f"* picoz mismatch record: {run.name}")
    output.unlink(missing_ok=True)
    deck_path = run.folder / "untrimmed.cir"
    deck_path.write_text(deck)
    try:
        run_ngspice(deck_path, run.folder / "untrimmed.log", timeout=RUN_TIMEOUT_S)
    except SimulationError as exc:
        raise RecordError(f"{run.name}: {exc}") from None
    return read_current(output, run.name)


def netlist_text(revision_name: str | None) -> str:
    """The four cell netlists, of the tree or of a commit."""
    texts = []
    for name in CELL_FILES:
        if revision_name is None:
            path = ROOT / name
            if not path.is_file():
                raise RecordError(f"{name} is missing")
            texts.append(path.read_text())
            continue
        shown = subprocess.run(["git", "show", f"{revision_name}:{name}"], cwd=ROOT,
                               capture_output=True, text=True, check=False)
        if shown.returncode != 0:
            raise RecordError(f"git show {revision_name}:{name}: {shown.stderr.strip()}")
        texts.append(shown.stdout)
    return "\n".join(texts)


def same_top_level(revision_name: str) -> None:
    """The tree's top-level netlist stands for the commit's only when its sources match."""
    changed = subprocess.run(["git", "diff", "--name-only", revision_name, "--", *TOP_SOURCES],
                             cwd=ROOT, capture_output=True, text=True, check=False)
    if changed.returncode != 0:
        raise RecordError(f"git diff {revision_name}: {changed.stderr.strip()}")
    if changed.stdout.strip():
        raise RecordError(f"the top level differs from {revision_name}: {' '.join(changed.stdout.split())}")


def short_commit(revision_name: str) -> str:
    shown = subprocess.run(["git", "rev-parse", "--short", f"{revision_name}^{{commit}}"], cwd=ROOT,
                           capture_output=True, text=True, check=False)
    if shown.returncode != 0:
        raise RecordError(f"no commit {revision_name}: {shown.stderr.strip()}")
    return shown.stdout.strip()


@dataclass
class Part:
    key: str
    # circuits/ at a commit
    netlists: str
    # of the tree that runs the record
    commit: str
    command: str
    date: str = ""
    took: str = ""
    devices: dict[str | None, list[Device]] | None = None
    spreads: dict[str, Spread] | None = None
    nominal_a: float | None = None
    still_a: tuple[float, ...] = ()


def record_part(part: Part, revision_name: str | None, samples: int, jobs: int, out: Path) -> list[str]:
    """Runs one part and fills its figures; returns the failures."""
    failures: list[str] = []
    part.date = now()
    start, cpu = time.monotonic(), children_cpu()
    try:
        if revision_name is not None:
            same_top_level(revision_name)
        text = netlist_text(revision_name)
        part.devices = grouping(text, part.netlists)
        pdk = production.pdk_root()
        corner = production.read_corners(ROOT / production.LIMITS)[CORNER]
        spice_options = options(ROOT / production.CONFIG)
        trimmed.design_files(ROOT)
    except (RecordError, SignoffError) as exc:
        part.took = "not run"
        return [str(exc)]

    if out.exists():
        shutil.rmtree(out)
    sets = (*GROUPS, ALL, STILL)
    cells = {}
    for group in sets:
        cells[group.key] = out / group.key / "cells.spice"
        cells[group.key].parent.mkdir(parents=True)
        cells[group.key].write_text(still_copy(text, group, part.netlists))
    runs = [Run(group, seed, out / group.key / f"sample_{seed}")
            for group in (*GROUPS, ALL) for seed in range(1, samples + 1)]
    runs += [Run(STILL, seed, out / STILL.key / f"seed_{seed}") for seed in STILL_SEEDS]
    runs.append(Run(STILL, None, out / STILL.key / "without_mismatch"))

    def one(run: Run) -> float:
        return simulate(run, cells[run.group.key], header_text(run.seed, corner, spice_options, pdk))

    results: dict[Run, float] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run: pool.submit(one, run) for run in runs}
        for run, future in futures.items():
            try:
                results[run] = future.result()
            except (RecordError, SignoffError, OSError) as exc:
                failures.append(str(exc))

    part.spreads = {}
    for group in (*GROUPS, ALL):
        values = [results[run] for run in runs if run.group is group and run in results]
        if len(values) < samples:
            failures.append(f"{group.key}: {len(values)} of {samples} samples")
        try:
            part.spreads[group.key] = spread(values)
        except RecordError as exc:
            failures.append(f"{group.key}: {exc}")
    part.still_a = tuple(results[run] for run in runs if run.group is STILL and run.seed and run in results)
    part.nominal_a = next((results[run] for run in runs if run.group is STILL and not run.seed
                           and run in results), None)
    if len(part.still_a) == len(STILL_SEEDS) and not math.isclose(*part.still_a, rel_tol=STILL_RTOL):
        failures.append(f"every device at mm_ok=0: seeds {STILL_SEEDS[0]} and {STILL_SEEDS[1]} read "
                        f"{part.still_a[0] * 1e6:.7g} and {part.still_a[1] * 1e6:.7g} uA, so a device still draws")
    wall, used = time.monotonic() - start, children_cpu() - cpu
    part.took = (f"{wall / 60:.1f} min, {used / 60:.1f} CPU min over {len(runs)} runs "
                 f"({used / len(runs):.1f} s a run), {jobs} at a time")
    return failures


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Table

def part_section(part: Part, failures: list[str]) -> list[str]:
    lines = [f"## {PARTS[part.key]}: {part.netlists}", ""]
    if failures:
        lines += [f"**Incomplete: {len(failures)} failures, listed at the end of this part.**", ""]
    lines += [
        "| run | |",
        "|---|---|",
        f"| date | {part.date} |",
        f"| commit | {part.commit} |",
        f"| command | `{part.command}` |",
        f"| view | {part.netlists}, schematic, not extracted |",
        f"| took | {part.took} |",
        "",
    ]
    if part.spreads:
        lines += [
            "| group | devices | samples | mean, uA | sigma, nA | sigma/mean, % | least, uA | greatest, uA |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for group in GROUPS:
            found = part.spreads.get(group.key)
            count = len(part.devices[group.key]) if part.devices else 0
            lines.append(spread_row(group.label, count, found))
        shares = [part.spreads[group.key].relative_pct for group in GROUPS if group.key in part.spreads]
        if len(shares) == len(GROUPS):
            lines.append(f"| root sum of squares | | | | | {root_sum_of_squares(shares):.3f} | | |")
        every = sum(len(part.devices[group.key]) for group in GROUPS) if part.devices else 0
        lines.append(spread_row(ALL.label, every, part.spreads.get(ALL.key)))
        lines.append("")
    if part.devices and part.devices[None]:
        outside = ", ".join(f"{device.name} ({device.model}) in {device.cell}" for device in part.devices[None])
        lines += [f"Outside every group, at mm_ok=0 in every run, as a DC point does not see it: {outside}.", ""]
    if part.nominal_a is not None and len(part.still_a) == len(STILL_SEEDS):
        lines += [
            f"Every device at mm_ok=0 reads {part.still_a[0] * 1e6:.5f} uA at seeds {STILL_SEEDS[0]} and "
            f"{STILL_SEEDS[1]}, {(part.still_a[0] / part.nominal_a - 1) * 100:+.3f} % against "
            f"{part.nominal_a * 1e6:.5f} uA without the mismatch sections.",
            "",
        ]
    lines += ["### Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    lines.append("")
    return lines


def spread_row(label: str, devices: int, found: Spread | None) -> str:
    if found is None:
        return f"| {label} | {devices} | 0 | failed | | | | |"
    return (f"| {label} | {devices} | {found.count} | {found.mean * 1e6:.5f} | {found.sigma * 1e9:.3f} | "
            f"{found.relative_pct:.3f} | {found.least * 1e6:.5f} | {found.greatest * 1e6:.5f} |")


def head() -> list[str]:
    groups = [f"| {group.label} | {group.about} |" for group in GROUPS]
    return [
        "# PICOZ mismatch by device group",
        "",
        "Generated by `make record-mismatch` (`benches/record_mismatch.py`); run it again rather than "
        "editing this file.",
        "",
        f"Untrimmed output current at {CORNER}, {trimmed.MEASURE_TEMP:g} C, {trimmed.MEASURE_SUPPLY:g} V, "
        f"code 12, iout into {trimmed.MEASURE_COMPLIANCE:g} V through 10 kOhm: one DC operating point a "
        f"sample, seed N for sample N (`.option seed=N`), reltol {RELTOL}. The schematic netlists of "
        "circuits/ are simulated, not extracted. In each group's run only that group draws the kit's "
        "local mismatch, and every other device carries mm_ok=0 in a copy of the netlists under "
        f"{OUT}/PART; the last run draws it on every group. Each sample must lie in "
        f"{CURRENT_MIN_A * 1e6:g} to {CURRENT_MAX_A * 1e6:g} uA. Sigma is the sample sigma.",
        "",
        "| group | devices |",
        "|---|---|",
        *groups,
        "",
        "The kit's resistor mismatch model centres each resistor one sigma high, also at mm_ok=0 "
        "(gauss(1, 1, ...) for its number of standard deviations), so the runs with the mismatch sections "
        "read above the run without them even where no device draws; the sigmas are not affected.",
        "",
    ]


def sections(text: str) -> dict[str, list[str]]:
    """Lines of each part's section in an existing table, by part."""
    found: dict[str, list[str]] = {}
    current = None
    titles = {f"## {title}:": key for key, title in PARTS.items()}
    for line in text.splitlines():
        if line.startswith("## "):
            current = next((key for title, key in titles.items() if line.startswith(title)), None)
            if current is not None:
                if current in found:
                    raise RecordError(f"the table holds two {PARTS[current]} sections")
                found[current] = []
        if current is not None:
            found[current].append(line)
    return found


def document(old: str, part: str, own: list[str]) -> str:
    """The table with this part's section in place of its old one, the other part's kept."""
    kept = sections(old)
    kept[part] = own
    lines = head()
    for key, title in PARTS.items():
        body = kept.get(key) or [f"## {title}: not run", "", "Run `make record-mismatch`.", ""]
        while body and not body[-1].strip():
            body = body[:-1]
        lines += body + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="record_mismatch.py", description=__doc__.splitlines()[0])
    parser.add_argument("part", choices=sorted(PARTS))
    parser.add_argument("--netlists", metavar="REV", help="commit whose circuits/ netlists are run; the tree's by default")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, help=f"run folder, {OUT}/PART by default")
    parser.add_argument("--table", type=Path, default=Path(TABLE))
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if shutil.which("ngspice") is None:
        print("record_mismatch: ngspice is not on PATH", file=sys.stderr)
        return 2
    out = (arguments.out or ROOT / OUT / arguments.part).resolve()
    try:
        tree = revision(ROOT)
        netlists = f"circuits/ at {short_commit(arguments.netlists) if arguments.netlists else tree}"
        old = arguments.table.read_text() if arguments.table.is_file() else ""
        sections(old)
    except (RunError, RecordError, OSError) as exc:
        print(f"record_mismatch: {exc}", file=sys.stderr)
        return 2
    part = Part(arguments.part, netlists, tree, shlex.join(["benches/record_mismatch.py", *argv]))
    print(f"record_mismatch: {arguments.part}, {netlists}, {arguments.samples} samples", flush=True)

    failures = record_part(part, arguments.netlists, arguments.samples, arguments.jobs, out)
    own = part_section(part, failures)
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(document(old, arguments.part, own))
    print("\n".join(own))
    for failure in failures:
        print(f"record_mismatch: {failure}", file=sys.stderr)
    print(f"record_mismatch: table in {arguments.table}, runs in {out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
