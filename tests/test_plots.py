"""Datasheet plots: reading the runs' files, and the size of what is drawn."""

import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import plots  # noqa: E402
from picoz.runs import RunError  # noqa: E402

CAPTION = "picoz_core and picoz_array extracted. Commit 0123abc, make plots."


def folder(cases, tmp_path, **files):
    """A run folder holding cases under the names a run leaves."""
    for name, case in files.items():
        shutil.copyfile(cases / case, tmp_path / name.replace("__", "."))
    return tmp_path


def trimmed_folder(cases, tmp_path, deck="plots_trimmed_deck.txt"):
    return folder(cases, tmp_path, trimmed_sweep__cir=deck,
                  trimmed_sweep_0__txt="tempco_linear.txt", trimmed_sweep_1__txt="tempco_parabola.txt")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# trimmed sweeps

def test_trimmed_known_answer(cases, tmp_path):
    run = plots.read_trimmed(trimmed_folder(cases, tmp_path))
    assert run.code == 14
    linear = run.sweep(3.3, 1.0)
    assert linear.temperature[0] == -40 and linear.temperature[-1] == 100
    assert linear.current[-1] == pytest.approx(2e-6 * (1 + 100e-6 * 73))
    # the parabola's least point is at 30 C, 2.00 uA
    low, high = plots.error_range(run.sweep(3.3, 2.2))
    assert low == pytest.approx(0.0, abs=1e-9)
    assert high == pytest.approx(1e-4 * 70 ** 2 * 100)
    with pytest.raises(RunError, match="no trimmed sweep"):
        run.sweep(2.97, 1.0)


@pytest.mark.parametrize("deck, message", [
    ("plots_trimmed_early.txt", "written before"),
    ("plots_trimmed_twice.txt", "swept twice"),
    ("empty.txt", "no trim code"),
])
def test_garbled_trimmed_fails(cases, tmp_path, deck, message):
    with pytest.raises(RunError, match=message):
        plots.read_trimmed(trimmed_folder(cases, tmp_path, deck))


def test_two_temperature_known_answer(cases, tmp_path):
    # The 27 C points come before supply and compliance are set; they are no sweeps.
    folder(cases, tmp_path, two_point_trimmed__cir="plots_two_temperature_deck.txt",
           two_point_sweep_0__txt="tempco_linear.txt", two_point_sweep_1__txt="tempco_parabola.txt")
    run = plots.read_trimmed(tmp_path, two_temperature=True)
    assert (run.word, run.code) == (5, 7)
    assert [(sweep.supply, sweep.compliance) for sweep in run.sweeps] == [(3.3, 1.0), (3.3, 2.2)]
    with pytest.raises(RunError, match="no trim code"):
        (tmp_path / "one_point").mkdir()
        shutil.copyfile(cases / "plots_trimmed_deck.txt", tmp_path / "one_point" / "two_point_trimmed.cir")
        plots.read_trimmed(tmp_path / "one_point", two_temperature=True)


def test_trimmed_sweep_missing_or_short(cases, tmp_path):
    folder(cases, tmp_path, trimmed_sweep__cir="plots_trimmed_deck.txt",
           trimmed_sweep_0__txt="tempco_short.txt")
    with pytest.raises(RunError, match="rows"):
        plots.read_trimmed(tmp_path)
    shutil.copyfile(cases / "tempco_linear.txt", tmp_path / "trimmed_sweep_0.txt")
    with pytest.raises(RunError, match="no such file"):
        plots.read_trimmed(tmp_path)


# trim codes

def test_trim_known_answer(cases, tmp_path):
    code, current = plots.read_trim(folder(cases, tmp_path, trim__txt="trim_linear.txt"))
    assert code.tolist() == list(range(32))
    assert current[12] == pytest.approx(2e-6 / 68 * 68)


@pytest.mark.parametrize("case, message", [
    ("trim_codes.txt", "code column"),
    ("trim_short.txt", "rows"),
    ("trim_nan.txt", "not a number"),
])
def test_garbled_trim_fails(cases, tmp_path, case, message):
    with pytest.raises(RunError, match=message):
        plots.read_trim(folder(cases, tmp_path, trim__txt=case))


# loop

def test_loop_known_answer(cases, tmp_path):
    frequency, gain, phase = plots.read_loop(folder(cases, tmp_path, loop__txt="plots_loop.txt"))
    assert frequency.size == 141 and frequency[-1] == pytest.approx(1e8)
    assert gain[0] == pytest.approx(74 - 20 * np.log10(1 + 10 / 30))
    assert phase[-1] < -90


@pytest.mark.parametrize("case, message", [
    ("plots_loop_scales.txt", "scale"),
    ("plots_loop_falling.txt", "do not rise"),
    ("trim_linear.txt", "2 columns"),
])
def test_garbled_loop_fails(cases, tmp_path, case, message):
    with pytest.raises(RunError, match=message):
        plots.read_loop(folder(cases, tmp_path, loop__txt=case))


# start-up

def startup_folder(cases, tmp_path, command="plots_startup_command.txt", post="plots_startup_post.txt"):
    return folder(cases, tmp_path, startup__txt="startup_overshoot.txt",
                  post__log__cmd=command, post__log=post)


def test_startup_known_answer(cases, tmp_path):
    waveform = plots.read_startup(startup_folder(cases, tmp_path))
    assert waveform.ramp_end == pytest.approx(10e-6)
    assert (waveform.peak_ua, waveform.settle_us) == (2.1, 22)
    assert waveform.peak_time() == pytest.approx(10e-6)


@pytest.mark.parametrize("command, post, message", [
    ("plots_startup_command_bare.txt", "plots_startup_post.txt", "no --ramp-end"),
    ("plots_startup_command.txt", "plots_startup_post_off.txt", "the post says 2.5"),
    ("plots_startup_command.txt", "records_tempco_post_120.txt", "no peak_ua"),
    ("plots_startup_command.txt", "tempco_token.txt", "not a figure line"),
])
def test_garbled_startup_fails(cases, tmp_path, command, post, message):
    with pytest.raises(RunError, match=message):
        plots.read_startup(startup_folder(cases, tmp_path, command, post))


# drawing

def test_plots_are_small(cases, tmp_path):
    run = plots.read_trimmed(trimmed_folder(cases, tmp_path))
    waveform = plots.read_startup(startup_folder(cases, tmp_path))
    loop = plots.read_loop(folder(cases, tmp_path, loop__txt="plots_loop.txt"))
    drawn = [tmp_path / "error.png", tmp_path / "startup.png", tmp_path / "loop.png"]
    plots.plot_error({"tt": run, "ff_hot": run}, drawn[0], CAPTION)
    plots.plot_startup("tt", waveform, 50, drawn[1], CAPTION)
    plots.plot_loop({"tt": loop}, {"tt": (60.0, 1.7e5)}, drawn[2], CAPTION)
    for path in drawn:
        width, _ = png_size(path)
        assert width == plots.WIDTH_PX
        assert path.stat().st_size < 100_000
