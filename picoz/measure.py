"""Simulator output readers and figures of merit."""

from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Sequence

import numpy as np

# Strict decimal or exponent float; float() alone would accept nan, inf and 1_0.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(ValueError):
    """Input that gives no trustworthy figure."""


def finite_number(text: str, where: str, error: type[Exception] = MeasureError) -> float:
    """A printed number; text that is no number, or not finite, raises error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{where}: not finite: {text!r}")
    return value


def read_wrdata(
    path: str | Path,
    columns: int,
    min_rows: int = 1,
    max_rows: int | None = None,
) -> np.ndarray:
    """Read an ngspice wrdata table as a (rows, columns) float array."""
    if columns < 1:
        raise ValueError(f"columns must be at least 1, got {columns}")
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text table") from None
    except OSError as exc:
        raise MeasureError(f"{path}: {exc.strerror}") from None

    rows: list[list[float]] = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise MeasureError(
                f"{path}:{line_number}: {len(tokens)} columns, expected {columns}"
            )
        for token in tokens:
            if not _NUMBER.fullmatch(token):
                raise MeasureError(f"{path}:{line_number}: not a number: {token!r}")
        rows.append([float(token) for token in tokens])

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    if max_rows is not None and len(rows) > max_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at most {max_rows}")
    table = np.array(rows, dtype=float)
    # Overflowing exponents such as 1e999 parse to inf.
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value out of floating-point range")
    return table


def split_pairs(table: np.ndarray, rtol: float = 1e-9) -> tuple[np.ndarray, list[np.ndarray]]:
    """Split x,y pair columns into one shared scale and the y vectors."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] % 2 or table.shape[1] == 0:
        raise MeasureError(f"expected x,y column pairs, got shape {table.shape}")
    scale = table[:, 0]
    vectors = []
    for pair in range(table.shape[1] // 2):
        x = table[:, 2 * pair]
        if not np.allclose(x, scale, rtol=rtol, atol=0.0):
            raise MeasureError(f"scale of vector {pair + 1} differs from the first")
        vectors.append(table[:, 2 * pair + 1].copy())
    return scale.copy(), vectors


def _vector(values: Sequence[float] | np.ndarray, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains nan or inf")
    return array


def tc_box_ppm(temperatures: Sequence[float], currents: Sequence[float]) -> float:
    """Box-method temperature coefficient in ppm/C, mean of the samples as reference."""
    temperature = _vector(temperatures, "temperatures")
    current = _vector(currents, "currents")
    if temperature.size != current.size:
        raise MeasureError(
            f"{temperature.size} temperatures against {current.size} currents"
        )
    if temperature.size < 2:
        raise MeasureError("box method needs at least 2 points")
    if not np.all(np.diff(temperature) > 0):
        raise MeasureError("temperatures must rise strictly")
    if not np.all(current > 0):
        raise MeasureError("currents must be positive")
    span = temperature[-1] - temperature[0]
    return float((current.max() - current.min()) / (current.mean() * span) * 1e6)


def settle_time_us(
    time: Sequence[float],
    current: Sequence[float],
    ramp_end: float,
    band: float = 0.01,
    floor: float = 0.1e-6,
) -> float:
    """Time from ramp_end until the current stays within final*(1 +/- band), in us.

    The final value is the last sample. The exit from the band is placed by
    linear interpolation between the last sample outside and the next one.
    """
    t = _vector(time, "time")
    i = _vector(current, "current")
    if t.size != i.size:
        raise MeasureError(f"{t.size} time points against {i.size} current points")
    if t.size < 2:
        raise MeasureError("settle time needs at least 2 points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not np.isfinite(ramp_end) or not t[0] <= ramp_end < t[-1]:
        raise MeasureError(
            f"ramp end {ramp_end:g} s lies outside the run {t[0]:g} to {t[-1]:g} s"
        )
    if not 0 < band < 1:
        raise MeasureError(f"band must lie between 0 and 1, got {band:g}")

    final = i[-1]
    # A dead or collapsed loop ends near zero; its band is meaningless.
    if final < floor:
        raise MeasureError(
            f"final current {final:.4g} A is below the floor {floor:.4g} A, no start-up"
        )
    upper = final * (1 + band)
    lower = final * (1 - band)
    outside = np.flatnonzero((i > upper) | (i < lower))
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    # The last sample is the final value, always inside.
    edge = upper if i[last] > upper else lower
    fraction = (i[last] - edge) / (i[last] - i[last + 1])
    exit_time = t[last] + fraction * (t[last + 1] - t[last])
    return max(0.0, float(exit_time - ramp_end) * 1e6)


def peak_after(time: Sequence[float], current: Sequence[float], start: float) -> float:
    """Highest current at or after start, in the unit of current."""
    t = _vector(time, "time")
    i = _vector(current, "current")
    if t.size != i.size:
        raise MeasureError(f"{t.size} time points against {i.size} current points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not np.isfinite(start) or t.size == 0 or not t[0] <= start <= t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    return float(i[t >= start].max())


def worst_case(errors: Sequence[float]) -> tuple[float, int]:
    """Signed error of largest magnitude and its index; the first one on a tie."""
    error = _vector(errors, "errors")
    if error.size == 0:
        raise MeasureError("no errors to pick from")
    index = int(np.argmax(np.abs(error)))
    return float(error[index]), index
