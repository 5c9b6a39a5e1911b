"""Crossings table: reading signoff sim output, limits, and the case list against its configuration."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

CASE = {case.name: case for case in crossings.CASES}


@pytest.fixture
def limits():
    return crossings.read_limits(ROOT / crossings.LIMITS)


def read(cases, name):
    return (cases / name).read_text()


def test_corner_case(cases, limits):
    lines, view = crossings.parse(CASE["ss_hot"], read(cases, "crossings_corner.txt"))
    assert view == "picoz_core, picoz_ota, picoz_startup, picoz_mirror and picoz_trim as schematics"
    figures = crossings.figures_of(CASE["ss_hot"], lines, limits)
    found = {(f.bench, f.where, f.name): f for f in figures}
    assert len(found) == len(figures) == 8
    iout = found[("function", "ss_hot", "iout_ua")]
    assert iout.value == 2.428
    assert iout.limit.row == "function_corners" and not iout.limit.met(iout.value)
    trim = found[("trim", "ss_hot temp=27 vdd=3.3", "untrimmed_error_pct")]
    assert trim.limit.row == "trim_untrimmed" and trim.limit.met(trim.value)
    assert found[("loop", "ss_hot", "pm_deg")].limit.row == "loop_phase_margin"
    assert found[("startup", "ss_hot", "startup_na")].limit is None
    assert found[("supply", "ss_hot", "idd_ua")].limit is None


def test_pin_case(cases, limits):
    lines, _ = crossings.parse(CASE["pin_tt"], read(cases, "crossings_pin.txt"))
    figures = crossings.figures_of(CASE["pin_tt"], lines, limits)
    assert [(f.where, f.name) for f in figures] == [
        ("tt fraction=0.5", "iout_ua"), ("tt fraction=0.5", "idd_ua"),
        ("tt fraction=0.75", "iout_ua"), ("tt fraction=0.75", "idd_ua"),
    ]


@pytest.mark.parametrize("case, name, message", [
    ("ss_hot", "crossings_failed.txt", "startup ss_hot failed"),
    ("ss_hot", "crossings_none.txt", "not a number"),
    ("ss_hot", "crossings_missing.txt", "did not print pm_deg"),
    ("ss_hot", "crossings_absent.txt", "loop printed no figures"),
    ("ss_hot", "crossings_stray.txt", "unexpected line"),
    ("ss_hot", "crossings_no_trailer.txt", "no closing line"),
    ("ss_hot", "crossings_twice.txt", "printed twice"),
    ("ss_cold_high_supply", "crossings_corner.txt", "unexpected line"),
    ("pin_tt", "crossings_pin_short.txt", "expected"),
    ("ss_hot", "empty.txt", "no closing line"),
])
def test_faulty_output_fails(cases, limits, case, name, message):
    with pytest.raises(crossings.CrossingError, match=message):
        lines, _ = crossings.parse(CASE[case], read(cases, name))
        crossings.figures_of(CASE[case], lines, limits)


def test_ramp_is_held_to_function_and_startup_rows(limits):
    lines = {("ramp", "ss_cold"): {"iout_ua": "2.5", "settle_us": "3", "startup_na": "0.1"}}
    figures = crossings.figures_of(CASE["ramp_ss_cold"], lines, limits)
    rows = {f.name: f.limit.row if f.limit else None for f in figures}
    assert rows == {"iout_ua": "function_corners", "settle_us": "startup", "startup_na": None}
    assert not figures[0].limit.met(2.5)


def test_cases_name_configured_corners():
    with (ROOT / crossings.CONFIG).open("rb") as handle:
        own = tomllib.load(handle)
    with (ROOT / crossings.LIMITS).open("rb") as handle:
        locked = tomllib.load(handle)
    crossing = {corner["name"] for corner in own["corner"]}
    locked_names = {corner["name"] for corner in locked["corner"]}
    assert not crossing & locked_names
    used = {case.corner for case in crossings.CASES}
    assert crossing <= used
    assert used <= crossing | locked_names
    benches = {bench["name"] for bench in own["bench"]}
    assert benches == {"ramp", "pin"}


def test_table(cases, limits):
    lines, view = crossings.parse(CASE["ss_hot"], read(cases, "crossings_corner.txt"))
    figures = crossings.figures_of(CASE["ss_hot"], lines, limits)
    corners = crossings.read_corners(ROOT / crossings.LIMITS, ROOT / crossings.CONFIG)
    text = crossings.table(figures, corners, {view}, "0123abcd")
    assert "| ss_hot | ss_hot: ss, rppd bcs, 100 C, 2.97 V |" in text
    assert "| ramp_ff_hot | 1 ms supply ramp at ff_hot: ff, rppd wcs, 100 C, 3.63 V | ramp |" in text
    assert ("| function | ss_hot | iout_ua | 2.428 | at least 1.6 and at most 2.4 uA "
            "(function_corners) | missed |") in text
    assert "| startup | ss_hot | startup_na | 0.0015594 |  |  |" in text
    assert "8 figures, 1 outside their limits." in text
