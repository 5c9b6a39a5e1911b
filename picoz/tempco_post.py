"""Temperature coefficient of the output current from the tempco bench."""

from __future__ import annotations

import sys

import numpy as np

from picoz.entry import comment, format_figure, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, split_pairs, tc_box_ppm

INPUT_NAME = "tempco.txt"

# Bench sweep, C
TEMP_START = -40.0
TEMP_STOP = 100.0
TEMP_STEP = 5.0

TC_LIMIT_PPM = 150.0


def sweep_temperatures(step: float = TEMP_STEP) -> np.ndarray:
    count = int(round((TEMP_STOP - TEMP_START) / step)) + 1
    return np.linspace(TEMP_START, TEMP_STOP, count)


def main(argv: list[str]) -> list[str]:
    if argv:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    path = signoff_dir() / INPUT_NAME
    expected = sweep_temperatures()
    table = read_wrdata(path, columns=2, min_rows=expected.size, max_rows=expected.size)
    temperature, (current,) = split_pairs(table)
    if not np.allclose(temperature, expected, rtol=0.0, atol=1e-6):
        raise MeasureError(
            f"{path}: temperatures are not {TEMP_START:g} to {TEMP_STOP:g} C "
            f"in {TEMP_STEP:g} C steps"
        )
    tc = tc_box_ppm(temperature, current)
    return [
        comment(
            f"iout {current.min() * 1e6:.5g} to {current.max() * 1e6:.5g} uA, "
            f"mean {current.mean() * 1e6:.5g} uA"
        ),
        format_figure("tc_ppm", tc),
        format_figure("below_150", 1 if tc < TC_LIMIT_PPM else 0),
    ]


if __name__ == "__main__":
    sys.exit(run(main, "picoz.tempco_post"))
