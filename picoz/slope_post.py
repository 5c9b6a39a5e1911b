"""Slope bench: box TC, chord and 27 C current of the output at every slope word."""

from __future__ import annotations

import sys

import numpy as np

from picoz.entry import comment, format_figure, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, tc_box_ppm
from picoz.tempco_post import sweep_temperatures
from picoz.trim import SLOPE_BITS, SLOPE_NOMINAL

SWEEP_NAME = "slope.txt"
WORDS = 2**SLOPE_BITS
NOMINAL_WORD = SLOPE_NOMINAL
# the bench's sweep, -40 to 100 C as the tempco bench's
TEMP_STEP = 10.0
# 27 C from the cubic through the four nearest points; on the CI run of 48218f4
# it read within 1.8e-7 of a run at 27 C at every word and corner.
READING_TEMP = 27.0
READING_POINTS = 4


def chord_ppm(temperature: np.ndarray, current: np.ndarray) -> float:
    """Slope of the line through the end points, over the mean current, in ppm/C."""
    return (current[-1] - current[0]) / (temperature[-1] - temperature[0]) / current.mean() * 1e6


def reading(temperature: np.ndarray, current: np.ndarray) -> float:
    """Current at 27 C from the cubic through the sweep's four points nearest to it."""
    nearest = np.sort(np.argsort(np.abs(temperature - READING_TEMP))[:READING_POINTS])
    coefficients = np.polyfit(temperature[nearest] - READING_TEMP, current[nearest], READING_POINTS - 1)
    return float(coefficients[-1])


def slope_table(sweeps: np.ndarray) -> list[tuple[int, float, float, float]]:
    """(word, current at 27 C, box TC, chord) for every word, from the wrdata table."""
    temperature = sweep_temperatures(TEMP_STEP)
    count = temperature.size
    if sweeps.shape[0] != WORDS * count:
        raise MeasureError(f"{sweeps.shape[0]} sweep rows, expected {WORDS} words of {count}")
    rows = []
    for word in range(WORDS):
        block = sweeps[word * count:(word + 1) * count]
        if not np.allclose(block[:, 0], temperature, rtol=0.0, atol=1e-6):
            raise MeasureError(f"word {word}: temperatures are not the bench's sweep")
        current = np.abs(block[:, 1])
        rows.append((word, reading(temperature, current), tc_box_ppm(temperature, current),
                     chord_ppm(temperature, current)))
    return rows


def main(argv: list[str]) -> list[str]:
    if argv:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    folder = signoff_dir()
    sweeps = read_wrdata(folder / SWEEP_NAME, columns=2)
    rows = slope_table(sweeps)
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
