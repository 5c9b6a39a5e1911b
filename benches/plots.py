#!/usr/bin/env python3
"""Runs the benches behind the datasheet plots with signoff sim and draws the plots.

usage: plots.py [--out FOLDER] [--doc FOLDER] [--cores N]

The plots are drawn only when every run printed its figures and left its files;
otherwise the failures are printed and the exit status is 1.
"""

from __future__ import annotations

import argparse
import re
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from picoz.measure import MeasureError, read_wrdata, split_pairs  # noqa: E402
from picoz.runs import (  # noqa: E402
    Output,
    RunError,
    figure,
    locked_limit,
    post_figures,
    require_extracted,
    revision,
    run_folder,
    simulate,
    view_text,
)
from picoz.trim import CODE_MAX, CODE_MIN, NOMINAL_CODE, TARGET_A  # noqa: E402
from picoz.trimmed import read_sweep  # noqa: E402

CONFIG = "signoff/picoz.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
TRIM_WHERE = "{corner} temp=27 vdd=3.3"
WIDTH_PX = 600
DPI = 100

NAMES = {
    "temperature": "trimmed_temperature.png",
    "trim": "trim_codes.png",
    "startup": "startup_waveform.png",
    "loop": "loop_gain.png",
    "error": "trimmed_error.png",
    "slope": "slope_trim_temperature.png",
}

ALTER = re.compile(r"alter (?P<source>vsup|vcomp) dc = (?P<value>\S+)")
WRDATA = re.compile(r"wrdata (?P<path>\S+) i\(vcomp\)")
CODE = re.compile(r"\* picoz trimmed: code (?P<code>\d+) over ")
WORD_CODE = re.compile(r"\* picoz two-temperature trim: slope word (?P<word>\d+) and code (?P<code>\d+) ")
RAMP_END = re.compile(r"--ramp-end (?P<seconds>[0-9.eE+-]+)")


# Readers

@dataclass(frozen=True)
class Sweep:
    supply: float
    compliance: float
    temperature: np.ndarray
    current: np.ndarray


@dataclass(frozen=True)
class Trimmed:
    code: int
    sweeps: tuple[Sweep, ...]
    word: int = 18

    def sweep(self, supply: float, compliance: float) -> Sweep:
        for sweep in self.sweeps:
            if np.isclose(sweep.supply, supply) and np.isclose(sweep.compliance, compliance):
                return sweep
        raise RunError(f"no trimmed sweep at {supply:g} V supply and {compliance:g} V compliance")


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as exc:
        raise RunError(f"{path}: {exc.strerror or exc}") from None


def read_trimmed(folder: Path, two_temperature: bool = False) -> Trimmed:
    """Trim code and sweeps of one trimmed or two_temperature run, matched to their conditions through its
    sweep deck. The two-temperature deck reads 27 C points before it sets supply and compliance; those are
    not sweeps."""
    deck = folder / ("two_point_trimmed.cir" if two_temperature else "trimmed_sweep.cir")
    text = read_text(deck)
    code = (WORD_CODE if two_temperature else CODE).match(text)
    if not code:
        raise RunError(f"{deck}: no trim code in the title")
    levels: dict[str, float] = {}
    sweeps = []
    for line in text.splitlines():
        alter = ALTER.fullmatch(line.strip())
        if alter:
            levels[alter["source"]] = float(alter["value"])
            continue
        write = WRDATA.fullmatch(line.strip())
        if not write:
            continue
        if set(levels) != {"vsup", "vcomp"}:
            if two_temperature:
                continue
            raise RunError(f"{deck}: {Path(write['path']).name} is written before supply and compliance are set")
        try:
            temperature, current = read_sweep(folder / Path(write["path"]).name)
        except MeasureError as exc:
            raise RunError(str(exc)) from None
        sweeps.append(Sweep(levels["vsup"], levels["vcomp"], temperature, current))
    if not sweeps:
        raise RunError(f"{deck}: writes no sweep")
    conditions = [(sweep.supply, sweep.compliance) for sweep in sweeps]
    if len(set(conditions)) != len(conditions):
        raise RunError(f"{deck}: a supply and compliance pair is swept twice")
    word = int(code["word"]) if two_temperature else 18
    return Trimmed(int(code["code"]), tuple(sweeps), word)


def read_trim(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    path = folder / "trim.txt"
    count = CODE_MAX - CODE_MIN + 1
    try:
        code, (current,) = split_pairs(read_wrdata(path, columns=2, min_rows=count, max_rows=count))
    except MeasureError as exc:
        raise RunError(str(exc)) from None
    if not np.allclose(code, np.arange(CODE_MIN, CODE_MAX + 1), rtol=0.0, atol=1e-6):
        raise RunError(f"{path}: code column is not {CODE_MIN} to {CODE_MAX}")
    return code, current


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    current: np.ndarray
    ramp_end: float
    peak_ua: float
    settle_us: float

    def peak_time(self) -> float:
        after = self.time >= self.ramp_end
        return float(self.time[after][np.argmax(self.current[after])])


def read_startup(folder: Path) -> Waveform:
    """Output current of one start-up run, its ramp's end as the post was given it, and the post's figures."""
    ramp = RAMP_END.search(read_text(folder / "post.log.cmd"))
    if not ramp:
        raise RunError(f"{folder / 'post.log.cmd'}: no --ramp-end")
    figures = post_figures(folder / "post.log")
    for name in ("peak_ua", "settle_us"):
        if name not in figures:
            raise RunError(f"{folder / 'post.log'}: no {name}")
    try:
        time, (current, _) = split_pairs(read_wrdata(folder / "startup.txt", columns=4, min_rows=2))
    except MeasureError as exc:
        raise RunError(str(exc)) from None
    waveform = Waveform(time, current, float(ramp["seconds"]), figures["peak_ua"], figures["settle_us"])
    if not time[0] <= waveform.ramp_end < time[-1]:
        raise RunError(f"{folder}: the ramp's end lies outside the run")
    drawn = float(current[time >= waveform.ramp_end].max()) * 1e6
    if not np.isclose(drawn, waveform.peak_ua, rtol=1e-4):
        raise RunError(f"{folder}: the waveform peaks at {drawn:.5g} uA, the post says {waveform.peak_ua:.5g}")
    return waveform


def read_loop(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, loop gain in dB and loop phase in degrees."""
    path = folder / "loop.txt"
    try:
        frequency, (gain, phase) = split_pairs(read_wrdata(path, columns=4, min_rows=10))
    except MeasureError as exc:
        raise RunError(str(exc)) from None
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise RunError(f"{path}: frequencies do not rise from above 0")
    return frequency, gain, phase


# Plots

def new_figure(rows: int = 1, columns: int = 1, height: float = 4.0, **options):
    return pyplot.subplots(rows, columns, figsize=(WIDTH_PX / DPI, height), dpi=DPI, **options)


def headroom(axes, share: float = 0.4) -> None:
    """Lift the top of the axes by a share of its span, for the legend."""
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + share * (high - low))


def finish(figure_, path: Path, caption: str) -> None:
    figure_.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, color="0.3")
    figure_.tight_layout(rect=(0, 0.04, 1, 1))
    figure_.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure_)


def plot_temperature(trimmed: dict[str, Trimmed], path: Path, caption: str) -> None:
    figure_, axes = new_figure()
    for corner, run in trimmed.items():
        for compliance, style in ((1.0, "-"), (2.2, "--")):
            sweep = run.sweep(3.3, compliance)
            axes.plot(sweep.temperature, sweep.current * 1e6, style, color=COLOURS[corner],
                      label=f"{corner}, code {run.code}, {compliance:g} V")
    axes.axhline(TARGET_A * 1e6, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("output current, uA")
    axes.set_title(f"Output current after trim, 3.3 V supply\n{', '.join(trimmed)}; "
                   "solid 1.0 V and dashed 2.2 V compliance", fontsize=10)
    headroom(axes)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    axes.grid(alpha=0.3)
    finish(figure_, path, caption)


def plot_slope(trimmed: dict[str, Trimmed], two_temperature: dict[str, Trimmed], path: Path, caption: str) -> None:
    figure_, axes = new_figure()
    for corner in trimmed:
        for run, style, name in ((trimmed[corner], "--", "one-point"), (two_temperature[corner], "-", "two-temperature")):
            sweep = run.sweep(3.3, 1.0)
            axes.plot(sweep.temperature, sweep.current * 1e6, style, color=COLOURS[corner],
                      label=f"{corner}, {name}: word {run.word}, code {run.code}")
    axes.axhline(TARGET_A * 1e6, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("output current, uA")
    axes.set_title("Output after one-point (dashed) and two-temperature (solid) trim\n"
                   "3.3 V supply, 1.0 V compliance", fontsize=10)
    headroom(axes)
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    axes.grid(alpha=0.3)
    finish(figure_, path, caption)


def plot_trim(trim: dict[str, tuple[np.ndarray, np.ndarray]], path: Path, caption: str) -> None:
    figure_, axes = new_figure()
    for corner, (code, current) in trim.items():
        axes.plot(code, current * 1e6, ".-", color=COLOURS[corner], label=corner)
    axes.axhline(TARGET_A * 1e6, color="0.5", linestyle=":", linewidth=1)
    axes.axvline(NOMINAL_CODE, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output current, uA")
    axes.set_title(f"Output current against trim code, 27 C and 3.3 V\n{', '.join(trim)}; "
                   f"nominal code {NOMINAL_CODE} dotted", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure_, path, caption)


def plot_startup(corner: str, waveform: Waveform, limit_us: float, path: Path, caption: str) -> None:
    """Waveform up to the settle limit after the ramp's end."""
    figure_, axes = new_figure()
    time_us = waveform.time * 1e6
    final = waveform.current[-1] * 1e6
    axes.plot(time_us, waveform.current * 1e6, color=COLOURS[corner], label=f"{corner} output")
    axes.axhspan(final * 0.99, final * 1.01, color="0.85", label="1 % of the final value")
    axes.axvline(waveform.ramp_end * 1e6, color="0.4", linestyle="--", linewidth=1,
                 label=f"ramp's end, {waveform.ramp_end * 1e6:g} us")
    peak_time = waveform.peak_time() * 1e6
    axes.plot(peak_time, waveform.peak_ua, "v", color="k",
              label=f"peak after the ramp, {waveform.peak_ua:.3g} uA")
    settled = waveform.ramp_end * 1e6 + waveform.settle_us
    axes.axvline(settled, color="0.4", linestyle=":", linewidth=1,
                 label=f"settled, {waveform.settle_us:.3g} us after the ramp")
    axes.set_xlim(0, waveform.ramp_end * 1e6 + limit_us)
    axes.set_xlabel("time, us")
    axes.set_ylabel("output current, uA")
    axes.set_title(f"Start-up after a {waveform.ramp_end * 1e6:g} us supply ramp, {corner}\n"
                   f"to the {limit_us:g} us settle limit after the ramp's end", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure_, path, caption)


def plot_loop(loop: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]],
              margins: dict[str, tuple[float, float]], path: Path, caption: str) -> None:
    """Bode plot; margins holds each corner's phase margin and unity-gain frequency."""
    figure_, (gain_axes, phase_axes) = new_figure(2, 1, height=5.0, sharex=True)
    for corner, (frequency, gain, phase) in loop.items():
        margin, unity = margins[corner]
        gain_axes.semilogx(frequency, gain, color=COLOURS[corner],
                           label=f"{corner}, {margin:.1f} deg at {unity / 1e3:.0f} kHz")
        phase_axes.semilogx(frequency, phase, color=COLOURS[corner])
        phase_axes.plot(unity, margin - 180, "o", color=COLOURS[corner], markersize=4)
    gain_axes.axhline(0, color="0.5", linestyle=":", linewidth=1)
    phase_axes.axhline(-180, color="0.5", linestyle=":", linewidth=1)
    gain_axes.set_ylabel("loop gain, dB")
    phase_axes.set_ylabel("loop phase, deg")
    phase_axes.set_xlabel("frequency, Hz")
    gain_axes.set_title(f"OTA loop gain, broken at the mirror gate\n{', '.join(loop)}; "
                        "phase margin and unity-gain frequency in the legend", fontsize=10)
    gain_axes.legend(fontsize=8)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    finish(figure_, path, caption)


def plot_output_noise(frequency: np.ndarray, density: np.ndarray, rppd: np.ndarray,
                      bands: dict[str, float], path: Path, caption: str) -> None:
    """Output current noise density at tt, with the rppd's share; bands by name, in A rms.

    Drawn by benches/records.py noise.
    """
    figure_, axes = new_figure()
    axes.loglog(frequency, density * 1e12, color=COLOURS["tt"], label="output current, tt")
    axes.loglog(frequency, rppd * 1e12, "--", color="0.4", label="share of the rppd")
    for band, value in bands.items():
        axes.plot([], [], " ", label=f"{band}: {value * 1e9:.3g} nA rms")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("current noise, pA/sqrt(Hz)")
    axes.set_title("Output current noise density, tt, code 12, 3.3 V, 1.6 V output", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure_, path, caption)


def plot_supply_rejection(curves: dict[str, tuple[np.ndarray, np.ndarray]], path: Path,
                          caption: str) -> None:
    """Relative output change per volt of supply; drawn by benches/records.py rejection."""
    figure_, axes = new_figure()
    for corner, (frequency, relative_db) in curves.items():
        axes.semilogx(frequency, relative_db, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("20 log10(|dI/I| per V), dB")
    axes.set_title(f"Output current against supply ripple\n{', '.join(curves)}; code 12, "
                   "1.6 V output through 10 kOhm with 2 pF", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    finish(figure_, path, caption)


def error_range(sweep: Sweep) -> tuple[float, float]:
    """Least and greatest error against 2.00 uA over the temperature sweep, in %."""
    error = (sweep.current / TARGET_A - 1.0) * 100.0
    return float(error.min()), float(error.max())


def plot_error(trimmed: dict[str, Trimmed], path: Path, caption: str) -> None:
    compliances = sorted({sweep.compliance for run in trimmed.values() for sweep in run.sweeps})
    supplies = sorted({sweep.supply for run in trimmed.values() for sweep in run.sweeps})
    figure_, panels = new_figure(1, len(compliances), sharey=True, squeeze=False)
    offsets = np.linspace(-0.06, 0.06, len(trimmed))
    for axes, compliance in zip(panels[0], compliances):
        for offset, (corner, run) in zip(offsets, trimmed.items()):
            ranges = np.array([error_range(run.sweep(supply, compliance)) for supply in supplies])
            x = np.array(supplies) + offset
            axes.vlines(x, ranges[:, 0], ranges[:, 1], color=COLOURS[corner], linewidth=4, label=corner)
        axes.axhline(0, color="0.5", linestyle=":", linewidth=1)
        axes.set_xticks(supplies)
        axes.set_xlabel("supply, V")
        axes.set_title(f"{compliance:g} V compliance", fontsize=9)
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("error after trim, %")
    headroom(panels[0][0], 0.3)
    panels[0][0].legend(fontsize=8, ncol=len(trimmed), loc="upper center")
    figure_.suptitle(f"Error after trim against 2.00 uA, -40 to 100 C (limit 5 %)\n{', '.join(trimmed)}",
                     fontsize=10)
    finish(figure_, path, caption)


# Runs

def commands(out: Path, cores: int) -> list[tuple[str, list[str]]]:
    corners = ["signoff", "sim", CONFIG, "trimmed", "two_temperature", "trim", "loop", "--corner", ",".join(CORNERS),
               "--samples", "0", "--out", str(out / "corners"), "-j", str(cores)]
    startup = ["signoff", "sim", CONFIG, "startup", "--corner", "tt", "--samples", "0",
               "--out", str(out / "startup"), "-j", "1"]
    return [("corners", corners), ("startup", startup)]


def read_corners(output: Output, out: Path):
    trimmed, two_temperature, trim, loop, margins = {}, {}, {}, {}, {}
    for corner in CORNERS:
        figure(output.result("trimmed", corner), "error_pct")
        trimmed[corner] = read_trimmed(run_folder(out, "trimmed", corner))
        figure(output.result("two_temperature", corner), "tc_ppm")
        two_temperature[corner] = read_trimmed(run_folder(out, "two_temperature", corner), two_temperature=True)
        where = TRIM_WHERE.format(corner=corner)
        figure(output.result("trim", where), "step_max_pct")
        trim[corner] = read_trim(run_folder(out, "trim", where))
        result = output.result("loop", corner)
        margins[corner] = (figure(result, "pm_deg"), figure(result, "ugf_hz"))
        loop[corner] = read_loop(run_folder(out, "loop", corner))
    return trimmed, two_temperature, trim, loop, margins


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/plots"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    parser.add_argument("--cores", type=int, default=3)
    arguments = parser.parse_args(argv)

    if shutil.which("signoff") is None:
        print("plots: signoff is not on PATH", file=sys.stderr)
        return 2
    try:
        stamp = revision()
    except RunError as exc:
        print(f"plots: {exc}", file=sys.stderr)
        return 2
    out = arguments.out
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    failures = []
    outputs: dict[str, Output] = {}
    for name, call in commands(out, arguments.cores):
        print(f"plots: {shlex.join(call)}", flush=True)
        try:
            outputs[name] = simulate(call, out / f"{name}.txt")
            require_extracted(outputs[name].schematic)
        except RunError as exc:
            failures.append(f"{name}: {exc}")
    try:
        if failures:
            raise RunError("not every run finished")
        trimmed, two_temperature, trim, loop, margins = read_corners(outputs["corners"], out / "corners")
        figure(outputs["startup"].result("startup", "tt"), "settle_us")
        waveform = read_startup(run_folder(out / "startup", "startup", "tt"))
        limit_us = locked_limit("startup.settle_us", "max")
    except RunError as exc:
        failures.append(str(exc))
    if failures:
        for failure in failures:
            print(f"plots: {failure}", file=sys.stderr)
        print("plots: no plot drawn", file=sys.stderr)
        return 1

    views = {view_text(output.schematic) for output in outputs.values()}
    caption = f"{'; '.join(sorted(views))}. Commit {stamp}, make plots."
    doc = arguments.doc
    plot_temperature(trimmed, doc / NAMES["temperature"], caption)
    plot_trim(trim, doc / NAMES["trim"], caption)
    plot_startup("tt", waveform, limit_us, doc / NAMES["startup"], caption)
    plot_loop(loop, margins, doc / NAMES["loop"], caption)
    plot_error(trimmed, doc / NAMES["error"], caption)
    plot_slope(trimmed, two_temperature, doc / NAMES["slope"], caption)
    for name in NAMES.values():
        print(f"plots: {doc / name}, {(doc / name).stat().st_size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
