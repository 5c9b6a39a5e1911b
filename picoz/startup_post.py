"""Settle time, peak output and residual injector current from the start-up bench."""

from __future__ import annotations

import argparse
import sys

from picoz.entry import comment, format_figure, run, signoff_dir
from picoz.measure import peak_after, read_wrdata, settle_time_us, split_pairs

INPUT_NAME = "startup.txt"
BAND = 0.01
FLOOR_A = 0.1e-6


def parse(argv: list[str]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(
        prog="python3 -m picoz.startup_post",
        description="Settle time of the output current after the supply ramp.",
    )
    parser.add_argument(
        "--ramp-end", type=float, required=True, metavar="SECONDS",
        help="time at which the supply ramp ends",
    )
    return parser.parse_args(argv)


def main(argv: list[str]) -> list[str]:
    arguments = parse(argv)
    path = signoff_dir() / INPUT_NAME
    table = read_wrdata(path, columns=4, min_rows=2)
    time, (current, injector) = split_pairs(table)
    settle = settle_time_us(time, current, arguments.ramp_end, band=BAND, floor=FLOOR_A)
    return [
        comment(f"final iout {current[-1] * 1e6:.5g} uA at {time[-1] * 1e6:.5g} us"),
        format_figure("settle_us", settle),
        format_figure("peak_ua", peak_after(time, current, arguments.ramp_end) * 1e6),
        format_figure("startup_na", abs(injector[-1]) * 1e9),
    ]


if __name__ == "__main__":
    sys.exit(run(main, "picoz.startup_post"))
