#!/usr/bin/env python3
"""Runs the long records of PICOZ with signoff sim and writes their tables.

usage: records.py {startup,dips,noise,rejection,tempco} [--out FOLDER] [--table FILE] [--cores N]

Each record is one signoff sim call into its own folder, read back from the
lines that signoff prints and the files that each run leaves. A run that fails
is listed in the table, the table then opens with the word Incomplete, and the
exit status is 1. The noise and rejection records also draw doc/output_noise.png
and doc/supply_rejection.png when none of their runs failed.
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

from picoz.measure import MeasureError, read_wrdata, settle_time_us, split_pairs  # noqa: E402
from picoz.runs import (  # noqa: E402
    Output,
    RunError,
    figure,
    locked_limit,
    now,
    parse,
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


def hertz(value: float) -> str:
    """0.1 Hz, 10 Hz, 1 kHz, 100 kHz, 1 MHz."""
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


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


# Recovery from supply dips and ramps

@dataclass(frozen=True)
class Event:
    label: str
    bench: str
    # the supply leaves its level, and is back at it
    start: float
    end: float
    # the run's last time point
    stop: float


DIP_START = 100e-6
DIP_END = 202e-6
DIP_STOP = 402e-6
DIPS = (
    Event("dip to 1.5 V", "dip_1500mv", DIP_START, DIP_END, DIP_STOP),
    Event("dip to 0.5 V", "dip_500mv", DIP_START, DIP_END, DIP_STOP),
)
# the start-up record's ramps, with 5 ms beside them
RAMP_EVENTS = tuple(
    Event(f"{ramp.label} ramp", ramp.bench, 0.0, ramp.seconds, ramp.seconds + 140e-6)
    for ramp in RAMPS[:4] + (Ramp("5 ms", 5e-3, "startup_5ms"),) + RAMPS[4:]
)
EVENTS = DIPS + RAMP_EVENTS
# recovered within this share of the current before the dip
RECOVERY_BAND = 0.01
# the dip benches' current before the dip agrees within this share at one corner
REFERENCE_AGREEMENT = 0.001


@dataclass(frozen=True)
class Recovery:
    event: Event
    corner: str
    final_ua: float
    # settled within the band of the final current, from the supply's return
    recovery_us: float | None
    peak_ua: float
    least_ua: float
    step_us: float
    # current before the dip, or the corner's for a ramp
    reference_ua: float | None = None

    @property
    def recovered(self) -> bool:
        return (self.recovery_us is not None and self.reference_ua is not None
                and abs(self.final_ua / self.reference_ua - 1) <= RECOVERY_BAND)


def read_waveform(out: Path, event: Event, corner: str) -> tuple[np.ndarray, np.ndarray]:
    path = run_folder(out, event.bench, corner) / "startup.txt"
    try:
        time_s, (current, _) = split_pairs(read_wrdata(path, columns=4, min_rows=2))
    except MeasureError as exc:
        raise RunError(f"{event.bench} {corner}: {exc}") from None
    if not np.all(np.diff(time_s) > 0):
        raise RunError(f"{event.bench} {corner}: time does not rise")
    if not math.isclose(time_s[-1], event.stop, rel_tol=1e-6):
        raise RunError(f"{event.bench} {corner}: the run ends at {time_s[-1] * 1e6:.6g} us, "
                       f"not at {event.stop * 1e6:.6g} us")
    if time_s[0] > event.start:
        raise RunError(f"{event.bench} {corner}: the run starts after the supply event")
    return time_s, current


def read_recovery(output: Output, out: Path, event: Event, corner: str) -> Recovery:
    """Recovery of one run; a run that ended dead is a result, any other failed run raises."""
    result = output.result(event.bench, corner)
    try:
        time_s, current = read_waveform(out, event, corner)
    except RunError:
        if result.figures is None:
            figure(result, "none")
        raise
    final = float(current[-1])
    if result.figures is None and final >= FLOOR_A:
        # signoff's words, as the run failed for another reason than a dead end
        figure(result, "none")
    window = time_s[time_s >= event.end]
    try:
        recovery = settle_time_us(time_s, current, event.end, band=RECOVERY_BAND, floor=FLOOR_A)
    except MeasureError:
        recovery = None
    after = current[time_s >= event.start]
    reference = None
    if event in DIPS:
        reference = float(np.interp(event.start, time_s, current)) * 1e6
    return Recovery(
        event=event,
        corner=corner,
        final_ua=final * 1e6,
        recovery_us=recovery,
        peak_ua=float(after.max()) * 1e6,
        least_ua=float(after.min()) * 1e6,
        step_us=float(np.diff(window).max()) * 1e6 if window.size > 1 else math.nan,
        reference_ua=reference,
    )


def corner_reference(cells: list[Recovery], corner: str) -> float:
    """Current before the dips at one corner; the dip runs must agree."""
    found = [cell.reference_ua for cell in cells if cell.corner == corner and cell.event in DIPS]
    if not found:
        raise RunError(f"{corner}: no dip run gives the current before the dip")
    if max(found) > min(found) * (1 + REFERENCE_AGREEMENT):
        raise RunError(f"{corner}: the dip runs read {min(found):.5g} and {max(found):.5g} uA "
                       "before the dip")
    return found[0]


def least(cells: list, key: Callable) -> object | None:
    """Cell with the smallest value of key, the first on a tie; cells without a value are skipped."""
    return worst(cells, lambda cell: None if key(cell) is None else -key(cell))


def recovery_tables(cells: list[Recovery], failed: list[tuple[Event, str]] = ()) -> list[str]:
    lines = [
        "## Recovery",
        "",
        f"Each dip takes the supply from the corner's vdd to the dip level in 1 us at {DIP_START * 1e6:g} us, "
        f"holds it there for 100 us and brings it back in 1 us, at {DIP_END * 1e6:g} us; the run goes on "
        f"to {DIP_STOP * 1e6:g} us. Each ramp starts at 0 V and the run goes on 140 us after the ramp's end. "
        "Code 12, the load node at 1.6 V through 10 kOhm (it rises with the ramps, and stays at 1.6 V "
        f"through the dips). A run has recovered when its final current lies within "
        f"{RECOVERY_BAND * 100:g} % of the current before the dip at that corner. Recovery time runs "
        f"from the supply's return (the ramp's end) until the output stays within {RECOVERY_BAND * 100:g} % "
        "of its final value. Peak and least are the highest and lowest output current from the supply's "
        "departure on; a negative current flows into the output from the load node. The step is the "
        "largest time step after the supply's return.",
        "",
        "| supply | corner | recovered | before, uA | final, uA | recovery, us | peak, uA | least, uA | step, us |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for event in EVENTS:
        for corner in CORNERS:
            cell = next((c for c in cells if c.event == event and c.corner == corner), None)
            if cell is None:
                if (event, corner) in failed:
                    lines.append(f"| {event.label} | {corner} | failed |" + " failed |" * 6)
                continue
            lines.append(
                f"| {cell.event.label} | {cell.corner} | {'yes' if cell.recovered else 'no'} | "
                f"{value_text(cell.reference_ua, 5)} | {cell.final_ua:.5g} | "
                f"{value_text(cell.recovery_us)} | {cell.peak_ua:.4g} | {cell.least_ua:.4g} | "
                f"{cell.step_us:.3g} |")
    lines += [
        "",
        "## Worst per supply event",
        "",
        "| supply | longest recovery, us | at | highest peak, uA | at | lowest, uA | at | not recovered | failed |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for event in EVENTS:
        own = [cell for cell in cells if cell.event == event]
        lost = ", ".join(corner for failed_event, corner in failed if failed_event == event) or "none"
        if not own:
            if lost != "none":
                lines.append(f"| {event.label} |" + " failed |" * 7 + f" {lost} |")
            continue
        slow = worst(own, lambda cell: cell.recovery_us)
        peak = worst(own, lambda cell: cell.peak_ua)
        low = least(own, lambda cell: cell.least_ua)
        dead = ", ".join(cell.corner for cell in own if not cell.recovered) or "none"
        lines.append(
            f"| {event.label} | {value_text(slow.recovery_us) if slow else 'none'} | "
            f"{slow.corner if slow else 'none'} | {peak.peak_ua:.4g} | {peak.corner} | "
            f"{low.least_ua:.4g} | {low.corner} | {dead} | {lost} |")
    return lines


def record_dips(output: Output, out: Path) -> tuple[list[str], list[str]]:
    cells: list[Recovery] = []
    failures: list[str] = []
    failed: list[tuple[Event, str]] = []
    for event in EVENTS:
        for corner in CORNERS:
            try:
                cells.append(read_recovery(output, out, event, corner))
            except RunError as exc:
                failures.append(f"{event.label} at {corner} failed: {exc}")
                failed.append((event, corner))
    judged = []
    for cell in cells:
        if cell.event not in DIPS:
            try:
                cell = Recovery(**{**cell.__dict__, "reference_ua": corner_reference(cells, cell.corner)})
            except RunError as exc:
                failures.append(f"{cell.event.bench} {cell.corner}: {exc}")
        judged.append(cell)
    for corner in CORNERS:
        try:
            corner_reference(cells, corner)
        except RunError as exc:
            failures.append(str(exc))
    return recovery_tables(judged, failed), sorted(set(failures), key=failures.index)


# Output noise

BOLTZMANN = 1.380649e-23
NOISE_BANDS = ((0.1, 1e6), (10.0, 1e5))
NOISE_POINTS = (1.0, 10.0, 1e3, 1e5)
# white region of the rppd check, and its agreement with 4kT/R
THERMAL_AT = 1e5
THERMAL_AGREEMENT = 0.02
# the record's integral against ngspice's own total
TOTAL_AGREEMENT = 0.01
INSTANCE = re.compile(r"^(?P<name>x\S+)[ \t]+(?P<top>\S+)[ \t]+(?P<bottom>\S+)[ \t]+\S+[ \t]+rppd"
                      r"(?P<params>(?:[ \t]+\w+=\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Names and values of an ngspice binary raw file with real vectors, one plot."""
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise RunError(f"{path}: {exc.strerror or exc}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise RunError(f"{path}: no binary section")
    try:
        header = data[:mark].decode("ascii")
    except UnicodeDecodeError:
        raise RunError(f"{path}: header is not text") from None
    fields: dict[str, str] = {}
    lines = header.splitlines()
    names: list[str] = []
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            count = int(fields.get("No. Variables", "0"))
            for entry in lines[index + 1:index + 1 + count]:
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RunError(f"{path}: variable line not understood: {entry.strip()}")
                names.append(parts[1])
            break
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RunError(f"{path}: complex vectors, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RunError(f"{path}: no variable or point count") from None
    if count < 2 or len(names) != count:
        raise RunError(f"{path}: {len(names)} variables named, {count} counted")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise RunError(f"{path}: {len(body)} bytes of values, expected {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RunError(f"{path}: value out of floating-point range")
    return names, values


def vector(names: list[str], values: np.ndarray, name: str, path: Path) -> np.ndarray:
    if name not in names:
        raise RunError(f"{path}: no vector {name}")
    return values[:, names.index(name)]


def log_interpolate(frequency: np.ndarray, power: np.ndarray, at: float) -> float:
    """Power density at one frequency, straight on log-log axes between the points."""
    # ngspice's last decade point may fall short of its nominal value by a rounding
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise RunError(f"{at:g} Hz lies outside the analysis, {frequency[0]:g} to {frequency[-1]:g} Hz")
    at = min(max(at, frequency[0]), frequency[-1])
    if np.any(power <= 0):
        return float(np.interp(at, frequency, power))
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(power))))


def band_rms(frequency: np.ndarray, density: np.ndarray, low: float, high: float) -> float:
    """Root of the power density integrated from low to high; each span follows a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.size != power.size:
        raise RunError("a band needs at least two points and one density a point")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise RunError("frequencies must be positive and rise")
    if not low < high:
        raise RunError(f"band {low:g} to {high:g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.array([log_interpolate(frequency, power, low), *power[inside],
                  log_interpolate(frequency, power, high)])
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def size_value(text: str) -> float:
    """A size in m, to 1 pm, so that 111.24u and 0.11124m are one size."""
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    try:
        value = float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)
        return round(value, 12)
    except ValueError:
        raise RunError(f"size not understood: {text}") from None


def rppd_instances(netlist: str, subcircuit: str | None) -> list[tuple[str, tuple[float, float, float]]]:
    """Names and (w, l, b) of the rppd instances, inside one subcircuit or in the whole text.

    Dummies, both ends on one net, carry no current and are left out.
    """
    text = netlist
    if subcircuit is not None:
        match = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends\b", netlist,
                          re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise RunError(f"no subcircuit {subcircuit}")
        text = match[0]
    found = []
    for match in INSTANCE.finditer(text):
        if match["top"] == match["bottom"]:
            continue
        params = dict(pair.split("=", 1) for pair in match["params"].split())
        params = {key.lower(): value for key, value in params.items()}
        try:
            size = (size_value(params["w"]), size_value(params["l"]), float(params.get("b", "0")))
        except KeyError as exc:
            raise RunError(f"rppd {match['name']} has no {exc.args[0]}") from None
        found.append((match["name"].lower(), size))
    if not found:
        raise RunError(f"no rppd in {subcircuit or 'the netlist'}")
    return found


@dataclass(frozen=True)
class Noise:
    frequency: np.ndarray
    # output current, A/sqrt(Hz)
    density: np.ndarray
    rppd: np.ndarray
    bands: dict[tuple[float, float], float]
    rppd_bands: dict[tuple[float, float], float]
    ngspice_total: float
    segments: int
    check_r: float
    check_density: float
    thermal_density: float
    # rppd share at the output against its own thermal noise, power
    loop_gain: float


def read_noise(output: Output, out: Path, deck: Path = ROOT / "benches/record_noise.sp") -> Noise:
    corner = "tt"
    result = output.result("noise", corner)
    folder = run_folder(out, "noise", corner)
    total = figure(result, "noise_total_na") * 1e-9
    op_iout = figure(result, "op_iout_ua") * 1e-6
    check_v = figure(result, "check_v")
    check_i = figure(result, "check_ua") * 1e-6
    path = folder / "noise.raw"
    names, values = read_raw(path)
    frequency = vector(names, values, "frequency", path)
    density = vector(names, values, "onoise_spectrum", path)
    # every rppd of the simulated core, extracted or not
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as exc:
        raise RunError(f"{folder / 'cells.spice'}: {exc.strerror or exc}") from None
    segments = rppd_instances(cells, "picoz_core")
    simulated = sorted(size for _, size in segments)
    rppd_power = np.zeros_like(density)
    for name, _ in segments:
        rppd_power += vector(names, values, f"onoise_n.xdut.xcore.{name}.nr1", path) ** 2
    rppd = np.sqrt(rppd_power)
    # the check in the deck holds the core's rppd, segment for segment
    own = sorted(size for _, size in rppd_instances(deck.read_text(), None))
    core = sorted(size for _, size in rppd_instances(
        (ROOT / "circuits/picoz_core.spice").read_text(), "picoz_core"))
    if own != core:
        raise RunError(f"the deck's rppd check holds {own}, the core {core} (w, l, b)")
    if simulated != core:
        raise RunError(f"the simulated core holds the rppd pieces {simulated}, its schematic {core}")
    temperatures = TEMP.findall((folder / "run.sp").read_text())
    if len(temperatures) != 1:
        raise RunError(f"{folder / 'run.sp'}: {len(temperatures)} temperatures")
    kelvin = float(temperatures[0]) + 273.15
    check = read_wrdata(folder / "check.txt", columns=2, min_rows=2)
    if check_i <= 0:
        raise RunError(f"the rppd check draws {check_i:g} A")
    check_r = check_v / check_i
    thermal = math.sqrt(4 * BOLTZMANN * kelvin / check_r)
    check_density = math.sqrt(log_interpolate(check[:, 0], check[:, 1] ** 2, THERMAL_AT))
    # In the loop the rppd's share at the output is its noise current times the loop's gain; the
    # output current at code 12 equals the rppd's.
    loop_gain = log_interpolate(frequency, rppd ** 2, 1e3) / (4 * BOLTZMANN * kelvin / (
        figure(result, "op_vr") / op_iout))
    return Noise(
        frequency=frequency,
        density=density,
        rppd=rppd,
        bands={band: band_rms(frequency, density, *band) for band in NOISE_BANDS},
        rppd_bands={band: band_rms(frequency, rppd, *band) for band in NOISE_BANDS},
        ngspice_total=total,
        segments=len(segments),
        check_r=check_r,
        check_density=check_density,
        thermal_density=thermal,
        loop_gain=loop_gain,
    )


def noise_failures(noise: Noise) -> list[str]:
    failures = []
    full = noise.bands[NOISE_BANDS[0]]
    if abs(full / noise.ngspice_total - 1) > TOTAL_AGREEMENT:
        failures.append(f"the integral over {hertz(NOISE_BANDS[0][0])} to {hertz(NOISE_BANDS[0][1])}, "
                        f"{full * 1e9:.4g} nA, differs from ngspice's {noise.ngspice_total * 1e9:.4g} nA")
    ratio = (noise.check_density / noise.thermal_density) ** 2
    if abs(ratio - 1) > THERMAL_AGREEMENT:
        failures.append(f"the rppd makes {ratio:.4g} times 4kT/R at {hertz(THERMAL_AT)}")
    return failures


def noise_tables(noise: Noise) -> list[str]:
    lines = [
        "## Output current noise",
        "",
        "Noise of the output current at tt, code 12, 3.3 V and the load node at 1.6 V through 10 kOhm, "
        "from ngspice's .noise with Sparse 1.3, 20 points a decade. The integrals follow a power law "
        "between the points; ngspice's own total over the whole analysis stands beside the first.",
        "",
        "| figure | value |",
        "|---|---|",
    ]
    for at in NOISE_POINTS:
        value = math.sqrt(log_interpolate(noise.frequency, noise.density ** 2, at))
        lines.append(f"| density at {hertz(at)} | {value * 1e12:.4g} pA/sqrt(Hz) |")
    for (low, high), value in noise.bands.items():
        lines.append(f"| integrated, {hertz(low)} to {hertz(high)} | {value * 1e9:.4g} nA rms "
                     f"({value / 2e-6 * 1e6:.4g} ppm of 2 uA) |")
    lines.append(f"| ngspice's total, {hertz(NOISE_BANDS[0][0])} to {hertz(NOISE_BANDS[0][1])} | "
                 f"{noise.ngspice_total * 1e9:.4g} nA rms |")
    lines += [
        "",
        "## The rppd's noise",
        "",
        f"The core's rppd ({noise.segments} segment{'s' * (noise.segments > 1)}) is summed from "
        "ngspice's device shares. The check in the deck is the same rppd alone, held at the core's "
        f"voltage by a source, whose short-circuit noise current at {hertz(THERMAL_AT)} is compared "
        "with 4kT/R for its resistance R = V/I. In the loop, the rppd's noise reaches the output "
        "multiplied by the loop's gain for it, read at 1 kHz against 4kT/R of the core's resistance.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| check: R | {noise.check_r / 1e3:.5g} kOhm |",
        f"| check: 4kT/R | {noise.thermal_density * 1e12:.5g} pA/sqrt(Hz) |",
        f"| check: rppd at {hertz(THERMAL_AT)} | {noise.check_density * 1e12:.5g} pA/sqrt(Hz) |",
        f"| check: ratio of the powers | {(noise.check_density / noise.thermal_density) ** 2:.4f} |",
        f"| in the loop: power gain from the rppd to the output at 1 kHz | {noise.loop_gain:.3f} |",
    ]
    for (low, high), value in noise.rppd_bands.items():
        share = (value / noise.bands[(low, high)]) ** 2
        lines.append(f"| in the loop: rppd, {hertz(low)} to {hertz(high)} | {value * 1e9:.4g} nA rms, "
                     f"{share * 100:.3g} % of the output's noise power |")
    return lines


def record_noise(output: Output, out: Path) -> tuple[list[str], list[str]]:
    try:
        noise = read_noise(output, out)
    except (RunError, MeasureError) as exc:
        return ["## Output current noise", "", "The run at tt failed; see the failures."], [f"tt failed: {exc}"]
    return noise_tables(noise), noise_failures(noise)


def plot_noise(output: Output, out: Path, caption: str) -> None:
    import plots
    noise = read_noise(output, out)
    bands = {f"{hertz(low)} to {hertz(high)}": value for (low, high), value in noise.bands.items()}
    plots.plot_output_noise(noise.frequency, noise.density, noise.rppd, bands,
                            ROOT / "doc/output_noise.png", caption)


# Supply rejection

REJECTION_POINTS = (0.1, 1e3, 1e5, 1e6, 1e7)


@dataclass(frozen=True)
class Rejection:
    corner: str
    frequency: np.ndarray
    # 20 log10 of the change of output current over the output current, per volt of supply
    relative_db: np.ndarray

    def at(self, frequency: float) -> float:
        if not self.frequency[0] <= frequency <= self.frequency[-1] * (1 + 1e-9):
            raise RunError(f"rejection {self.corner}: {frequency:g} Hz lies outside the analysis")
        return float(np.interp(math.log(frequency), np.log(self.frequency), self.relative_db))

    def worst(self) -> tuple[float, float]:
        index = int(np.argmax(self.relative_db))
        return float(self.relative_db[index]), float(self.frequency[index])


def read_rejection(output: Output, out: Path, corner: str) -> Rejection:
    result = output.result("rejection", corner)
    figure(result, "dc_db")
    path = run_folder(out, "rejection", corner) / "rejection.txt"
    try:
        table = read_wrdata(path, columns=2, min_rows=2)
    except MeasureError as exc:
        raise RunError(f"rejection {corner}: {exc}") from None
    frequency, relative = table[:, 0], table[:, 1]
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise RunError(f"rejection {corner}: frequencies must be positive and rise")
    if not (math.isclose(frequency[0], REJECTION_POINTS[0], rel_tol=1e-6)
            and math.isclose(frequency[-1], REJECTION_POINTS[-1], rel_tol=1e-6)):
        raise RunError(f"rejection {corner}: the analysis runs {frequency[0]:g} to {frequency[-1]:g} Hz")
    return Rejection(corner, frequency, relative)


def rejection_tables(curves: list[Rejection], failed: list[str] = ()) -> list[str]:
    heads = " | ".join(hertz(at) for at in REJECTION_POINTS)
    lines = [
        "## Output current against supply",
        "",
        "Change of output current over the output current for 1 V of supply ripple, "
        "20 log10(|dI/I| per volt), in dB, from an AC analysis at each corner's operating point (code "
        "12, load node at 1.6 V through 10 kOhm with 2 pF). The usual rejection ratio is its negative. "
        "The ammeter sits at the output pin. 0.1 Hz stands for DC.",
        "",
        f"| corner | {heads} | worst | at |",
        "|---|" + "---|" * len(REJECTION_POINTS) + "---|---|",
    ]
    for curve in curves:
        level, frequency = curve.worst()
        values = " | ".join(f"{curve.at(at):.1f}" for at in REJECTION_POINTS)
        lines.append(f"| {curve.corner} | {values} | {level:.1f} | {hertz(float(f'{frequency:.3g}'))} |")
    for corner in failed:
        lines.append(f"| {corner} |" + " failed |" * (len(REJECTION_POINTS) + 2))
    lines += ["", "A value of -80 dB is 0.01 % of the output current per volt."]
    return lines


def record_rejection(output: Output, out: Path) -> tuple[list[str], list[str]]:
    curves, failures, failed = [], [], []
    for corner in CORNERS:
        try:
            curves.append(read_rejection(output, out, corner))
        except (RunError, MeasureError) as exc:
            failures.append(f"{corner} failed: {exc}")
            failed.append(corner)
    return rejection_tables(curves, failed), failures


def plot_rejection(output: Output, out: Path, caption: str) -> None:
    import plots
    curves = {corner: read_rejection(output, out, corner) for corner in CORNERS}
    plots.plot_supply_rejection({corner: (curve.frequency, curve.relative_db)
                                 for corner, curve in curves.items()},
                                ROOT / "doc/supply_rejection.png", caption)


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
    # curve in doc/, drawn when the record has no failures
    plot: Callable[[Output, Path, str], None] | None = None


RECORDS = {
    "startup": Record(
        "startup", "PICOZ start-up over supply ramps", "benches/records.toml",
        tuple(ramp.bench for ramp in RAMPS) + (REFERENCE.bench,), CORNERS, 0, record_startup),
    "dips": Record(
        "dips", "PICOZ recovery from supply dips and ramps", "benches/records.toml",
        tuple(event.bench for event in EVENTS), CORNERS, 0, record_dips),
    "noise": Record(
        "noise", "PICOZ output noise", "benches/records.toml", ("noise",), ("tt",), 0,
        record_noise, plot_noise),
    "rejection": Record(
        "rejection", "PICOZ supply rejection", "benches/records.toml", ("rejection",), CORNERS, 0,
        record_rejection, plot_rejection),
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
        if record.plot and not failures:
            record.plot(output, out, f"{record.name} record, {stamp['commit']}, {stamp['date']}")
    except (RunError, MeasureError, OSError) as exc:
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
