"""Slope bench: box TC, chord and 27 C current of the output at every slope word."""

from __future__ import annotations

import sys

import numpy as np

from picoz.entry import comment, format_figure, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, tc_box_ppm
from picoz.tempco_post import sweep_temperatures
from picoz.trim import SLOPE_BITS, SLOPE_NOMINAL

SWEEP_NAME = "slope.txt"
POINT_NAME = "slope_27.txt"
WORDS = 2**SLOPE_BITS
NOMINAL_WORD = SLOPE_NOMINAL
# the bench's sweep, -40 to 100 C as the tempco bench's
TEMP_STEP = 10.0


def chord_ppm(temperature: np.ndarray, current: np.ndarray) -> float:
    """Slope of the line through the end points, over the mean current, in ppm/C."""
    return (current[-1] - current[0]) / (temperature[-1] - temperature[0]) / current.mean() * 1e6


def slope_table(sweeps: np.ndarray, points: np.ndarray) -> list[tuple[int, float, float, float]]:
    """(word, current at 27 C, box TC, chord) for every word, from the two wrdata tables."""
    temperature = sweep_temperatures(TEMP_STEP)
    count = temperature.size
    if sweeps.shape[0] != WORDS * count:
        raise MeasureError(f"{sweeps.shape[0]} sweep rows, expected {WORDS} words of {count}")
    if points.shape[0] != WORDS:
        raise MeasureError(f"{points.shape[0]} rows at 27 C, expected {WORDS}")
    rows = []
    for word in range(WORDS):
        block = sweeps[word * count:(word + 1) * count]
        if not np.allclose(block[:, 0], temperature, rtol=0.0, atol=1e-6):
            raise MeasureError(f"word {word}: temperatures are not the bench's sweep")
        if abs(points[word, 0] - 27.0) > 1e-6:
            raise MeasureError(f"word {word}: the single point is not at 27 C")
        current = np.abs(block[:, 1])
        rows.append((word, abs(points[word, 1]), tc_box_ppm(temperature, current),
                     chord_ppm(temperature, current)))
    return rows


def main(argv: list[str]) -> list[str]:
    if argv:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    folder = signoff_dir()
    sweeps = read_wrdata(folder / SWEEP_NAME, columns=2)
    points = read_wrdata(folder / POINT_NAME, columns=2)
    rows = slope_table(sweeps, points)
    best = min(rows, key=lambda row: row[2])
    lines = [comment(f"word {word}: {current * 1e6:.5g} uA, box {tc:.4g}, chord {chord:+.4g} ppm/C")
             for word, current, tc, chord in rows]
    for word, current, tc, chord in rows:
        lines += [format_figure(f"iout_ua_{word}", current * 1e6), format_figure(f"tc_ppm_{word}", tc),
                  format_figure(f"chord_ppm_{word}", chord)]
    lines += [format_figure("nominal_tc_ppm", rows[NOMINAL_WORD][2]), format_figure("best_word", best[0]),
              format_figure("best_tc_ppm", best[2])]
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "picoz.slope_post"))
