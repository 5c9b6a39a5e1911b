"""What signoff sim prints and leaves: figure lines, the simulated view and run folders."""

from __future__ import annotations

import re
import shlex
import subprocess
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from picoz.measure import finite_number

# Drawn cells, and the schematic cells that stand for each when it is not extracted
DRAWN = {
    "picoz_core": ("picoz_core",),
    "picoz_array": ("picoz_array", "picoz_mirror", "picoz_trim"),
    "picoz_ota": ("picoz_ota",),
    "picoz_startup": ("picoz_startup",),
}
# signoff's closing view when every listed cell was simulated extracted
EXTRACTED_VIEW = "Configured netlists"

LINE = re.compile(
    r"(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: [\w.]+=\S+)*)(?P<mismatch> mismatch)?: (?P<text>.*)"
)
PAIR = re.compile(r"(\w+)=(\S+)")
MISSED_ROW = re.compile(r"row \w+, missed[ :]")
TRAILER = re.compile(r"Not a sign-off\. (?P<view>.*); runs in \S+")
SCHEMATIC = re.compile(r"Schematic of (?P<cells>\w+(?:, \w+)*)")
# tc_ppm=31.421..34.047(sigma 1.41)
SPREAD = re.compile(r"(?P<name>\w+)=(?P<low>\S+?)\.\.(?P<high>\S+?)\(sigma (?P<sigma>\S+)\)")
# a post's figure line, name = value
POST_FIGURE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")

TIMEOUT_S = 7200
LIMITS = Path(__file__).resolve().parents[1] / "signoff/picoz.limits.toml"


class RunError(RuntimeError):
    """A run that failed or left output that cannot be read."""


@dataclass(frozen=True)
class Result:
    """One printed line: figures by name, or the failure that signoff gave instead."""

    bench: str
    where: str
    mismatch: bool
    text: str
    figures: dict[str, str] | None


@dataclass
class Output:
    results: dict[tuple[str, str, bool], Result] = field(default_factory=dict)
    missed_rows: list[str] = field(default_factory=list)
    schematic: tuple[str, ...] = ()

    def result(self, bench: str, where: str, mismatch: bool = False) -> Result:
        key = (bench, where, mismatch)
        if key not in self.results:
            kind = " mismatch" if mismatch else ""
            raise RunError(f"{bench} {where}{kind}: no line printed")
        return self.results[key]


def pairs(text: str) -> dict[str, str] | None:
    """Figures of a line, or None when the line is not all name=value pairs."""
    found = {}
    for part in text.split(", "):
        match = PAIR.fullmatch(part)
        if not match or match[1] in found:
            return None
        found[match[1]] = match[2]
    return found


def parse(stdout: str) -> Output:
    """Figure lines, missed rows and the view of one signoff sim call."""
    output = Output()
    trailer = None
    for line in stdout.splitlines():
        if not line.strip():
            continue
        if line.startswith("row "):
            if MISSED_ROW.match(line):
                output.missed_rows.append(line)
            continue
        match = TRAILER.fullmatch(line)
        if match:
            trailer = match["view"]
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise RunError(f"unexpected line: {line}")
        where = match["corner"] + match["at"]
        mismatch = bool(match["mismatch"])
        key = (match["bench"], where, mismatch)
        if key in output.results:
            raise RunError(f"{match['bench']} {where} printed twice")
        figures = None if mismatch else pairs(match["text"])
        output.results[key] = Result(match["bench"], where, mismatch, match["text"], figures)
    if trailer is None:
        raise RunError("no closing line naming the simulated view")
    if trailer == EXTRACTED_VIEW:
        output.schematic = ()
        return output
    schematic = SCHEMATIC.fullmatch(trailer)
    if not schematic:
        raise RunError(f"view not understood: {trailer}")
    output.schematic = tuple(schematic["cells"].split(", "))
    return output


def number(text: str, where: str) -> float:
    return finite_number(text, where, RunError)


def figure(result: Result, name: str) -> float:
    """One printed figure; a failed line or a missing name raises with signoff's words."""
    where = f"{result.bench} {result.where}"
    if result.figures is None:
        raise RunError(f"{where}: {result.text}")
    if name not in result.figures:
        raise RunError(f"{where}: did not print {name}")
    return number(result.figures[name], f"{where} {name}")


def spread(result: Result, name: str) -> tuple[float, float, float]:
    """Least, greatest and sigma of a figure from a mismatch line."""
    where = f"{result.bench} {result.where} mismatch"
    for part in result.text.split(", "):
        match = SPREAD.fullmatch(part)
        if match and match["name"] == name:
            return (number(match["low"], where), number(match["high"], where),
                    number(match["sigma"], where))
    raise RunError(f"{where}: no spread of {name}: {result.text}")


def post_figures(path: Path) -> dict[str, float]:
    """Figures that a post printed in its log, name = value; comments are skipped."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise RunError(f"{path}: {exc.strerror or exc}") from None
    found: dict[str, float] = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = POST_FIGURE.fullmatch(line.strip())
        if not match:
            raise RunError(f"{path}: not a figure line: {line.strip()}")
        if match["name"] in found:
            raise RunError(f"{path}: {match['name']} printed twice")
        found[match["name"]] = number(match["value"], f"{path} {match['name']}")
    if not found:
        raise RunError(f"{path}: no figures")
    return found


def locked_limit(figure_name: str, bound: str, limits: Path = LIMITS) -> float:
    """A locked row's bound, from the one row of that figure that holds at every corner."""
    try:
        with limits.open("rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RunError(f"{limits}: {exc}") from None
    found = [row for row in rows if row.get("figure") == figure_name
             and not row.get("corners") and not row.get("samples") and not row.get("stretch")]
    if len(found) != 1 or bound not in found[0]:
        raise RunError(f"{limits}: no single row with a {bound} for {figure_name}")
    return float(found[0][bound])


def run_folder(out: Path, bench: str, where: str, sample: int | None = None) -> Path:
    """Folder of one run, as signoff names it from the condition."""
    name = where.replace(" ", "_").replace("=", "_")
    if sample is not None:
        name += f"_sample_{sample}"
    folder = out / "spec" / bench / name
    if not folder.is_dir():
        raise RunError(f"{bench} {where}: no run folder {folder}")
    return folder


def view_text(schematic: tuple[str, ...]) -> str:
    """Which cells were simulated extracted and which as schematics."""
    extracted = [cell for cell, names in DRAWN.items() if not set(names) & set(schematic)]
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} extracted")
    if schematic:
        parts.append(f"{listed(list(schematic))} as schematics")
    return ", ".join(parts)


def listed(names: list[str]) -> str:
    """a, b and c"""
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def require_extracted(schematic: tuple[str, ...]) -> None:
    """Raise unless every drawn cell was simulated extracted."""
    for cell, names in DRAWN.items():
        if set(names) & set(schematic):
            raise RunError(f"{cell} was simulated as a schematic; only extracted runs count")


# generated documents, which no run reads back; the model cards are read by the production command, so they count
OUTPUTS = ("doc/",)


def revision(root: Path | None = None) -> str:
    """Short commit, with 'dirty' when the tree has changes beyond the generated documents."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True, check=False)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root,
                            capture_output=True, text=True, check=False)
    if head.returncode != 0 or status.returncode != 0:
        raise RunError(f"git failed: {(head.stderr + status.stderr).strip()}")
    changed = [line[3:] for line in status.stdout.splitlines() if line.strip()]
    dirty = [path for path in changed if not path.startswith(OUTPUTS)]
    return head.stdout.strip() + (" dirty" if dirty else "")


def now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def simulate(command: list[str], log: Path) -> Output:
    """Run one signoff sim call, keep its output in log and read it.

    signoff sim exits 1 also when a locked row misses, which is a result, not a
    failed run; the failed runs show as lines that the caller reads.
    """
    try:
        completed = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                   text=True, timeout=TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise RunError(f"signoff sim timed out after {TIMEOUT_S} s") from None
    except OSError as exc:
        raise RunError(f"{command[0]}: {exc.strerror or exc}") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {shlex.join(command)}\n{completed.stdout}{completed.stderr}")
    if completed.returncode not in (0, 1):
        tail = (completed.stdout + completed.stderr).strip().splitlines()[-3:]
        raise RunError(f"signoff sim exited with {completed.returncode}, log in {log}: "
                       + " | ".join(tail))
    output = parse(completed.stdout)
    failed = [r for r in output.results.values() if r.figures is None and not r.mismatch]
    if completed.returncode == 1 and not output.missed_rows and not failed:
        raise RunError(f"signoff sim exited with 1 and named no failed run or missed row, log in {log}")
    return output
