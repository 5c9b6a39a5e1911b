"""Trim range and step figures from the trim bench."""

from __future__ import annotations

import sys

import numpy as np

from picoz.entry import comment, format_figure, run, signoff_dir
from picoz.measure import MeasureError, read_wrdata, split_pairs
from picoz.trim import CODE_MAX, CODE_MIN, trim_figures

INPUT_NAME = "trim.txt"


def main(argv: list[str]) -> list[str]:
    if argv:
        raise ValueError(f"unexpected arguments: {' '.join(argv)}")
    path = signoff_dir() / INPUT_NAME
    count = CODE_MAX - CODE_MIN + 1
    table = read_wrdata(path, columns=2, min_rows=count, max_rows=count)
    code, (current,) = split_pairs(table)
    if not np.allclose(code, np.arange(CODE_MIN, CODE_MAX + 1), rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: code column is not {CODE_MIN} to {CODE_MAX}")
    figures = trim_figures(current)
    lines = []
    if not figures.monotonic:
        codes = ", ".join(f"{k} to {k + 1}" for k in figures.falling_codes)
        lines.append(comment(f"non-monotonic: current falls from code {codes}"))
    lines.append(
        comment(f"largest step from code {figures.step_max_code} to {figures.step_max_code + 1}")
    )
    lines += [
        format_figure("untrimmed_error_pct", figures.untrimmed_error_pct),
        format_figure("reach_low_pct", figures.reach_low_pct),
        format_figure("reach_high_pct", figures.reach_high_pct),
        format_figure("step_max_pct", figures.step_max_pct),
        format_figure("iout_ua", figures.iout_ua),
    ]
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "picoz.trim_post"))
