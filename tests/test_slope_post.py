"""Slope bench post script on synthetic sweeps with a known answer."""

import numpy as np
import pytest

TEMPERATURES = np.arange(-40.0, 101.0, 10.0)
WORDS = 64


def slope(word, best):
    return (word - best) * 10e-6


def write_tables(folder, best, garble=None, rows=WORDS, curvature=0.0):
    sweeps = []
    for word in range(rows):
        current = 2e-6 * (1 + 0.007 * word)
        for temperature in TEMPERATURES:
            shape = 1 + slope(word, best) * (temperature - 27) + curvature * (temperature - 27) ** 3
            sweeps.append(f"{temperature:g} {-current * shape:.12e}")
    if garble is not None:
        sweeps[garble] = sweeps[garble].replace("e", "x", 1)
    (folder / "slope.txt").write_text("\n".join(sweeps) + "\n")
    return folder


def expected_tc(word, best):
    # mean of the sweep lies at 30 C, 3 C above the reference
    gradient = slope(word, best)
    return abs(gradient) / (1 + 3 * gradient) * 1e6


@pytest.mark.parametrize("best", [10, 50])
def test_best_word(entry, figures, tmp_path, best):
    result = entry("slope_post", signoff_dir=write_tables(tmp_path, best))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["best_word"] == best
    assert values["best_tc_ppm"] == pytest.approx(0, abs=1e-6)
    assert values["nominal_tc_ppm"] == pytest.approx(expected_tc(18, best), rel=1e-6)
    assert values["tc_ppm_63"] == pytest.approx(expected_tc(63, best), rel=1e-6)
    assert values["chord_ppm_0"] == pytest.approx(-expected_tc(0, best), rel=1e-6)
    assert values["iout_ua_63"] == pytest.approx(2 * (1 + 0.007 * 63), rel=1e-9)


def test_reading_at_27_from_a_cubic(entry, figures, tmp_path):
    # A cubic term is read back exactly by the four-point cubic.
    result = entry("slope_post", signoff_dir=write_tables(tmp_path, 30, curvature=1e-9))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["iout_ua_40"] == pytest.approx(2 * (1 + 0.007 * 40), rel=1e-9)


@pytest.mark.parametrize("fault", ["garbled", "short"])
def test_rejects(entry, tmp_path, fault):
    if fault == "garbled":
        folder = write_tables(tmp_path, 30, garble=100)
    else:
        folder = write_tables(tmp_path, 30, rows=WORDS - 1)
    result = entry("slope_post", signoff_dir=folder)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "=" not in result.stdout
