"""One-point production trim of the output current."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

TARGET_A = 2.00e-6

# Iout = Icore / CORE_UNITS * (BASE_UNITS + code)
BASE_UNITS = 56
CORE_UNITS = 68
CODE_BITS = 5
CODE_MIN = 0
CODE_MAX = 2**CODE_BITS - 1
NOMINAL_CODE = 12

# ZTC leg units = SLOPE_FIXED_UNITS + slope word; the nominal word gives CORE_UNITS
SLOPE_FIXED_UNITS = 50
SLOPE_BITS = 6
SLOPE_NOMINAL = 18
SLOPE_MIN = 0
SLOPE_MAX = 2**SLOPE_BITS - 1

# Plausible measurement window
MEASURED_MIN_A = 0.5e-6
MEASURED_MAX_A = 5.0e-6


class TrimError(ValueError):
    """Measurement or code outside what the trim can use."""


@dataclass(frozen=True)
class TrimChoice:
    code: int
    predicted_a: float
    error_pct: float
    # False where the code was clamped at 0 or 31 and misses by more than half a step
    in_reach: bool


@dataclass(frozen=True)
class TrimFigures:
    untrimmed_error_pct: float
    reach_low_pct: float
    reach_high_pct: float
    step_max_pct: float
    iout_ua: float
    step_max_code: int
    # Codes k whose step to k + 1 does not rise
    falling_codes: tuple[int, ...]

    @property
    def monotonic(self) -> bool:
        return not self.falling_codes


def check_code(code: int) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TrimError(f"code must be an integer, got {code!r}")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError(f"code {code} outside {CODE_MIN}..{CODE_MAX}")
    return int(code)


def check_slope_word(word: int) -> int:
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise TrimError(f"slope word must be an integer, got {word!r}")
    if not SLOPE_MIN <= word <= SLOPE_MAX:
        raise TrimError(f"slope word {word} outside {SLOPE_MIN}..{SLOPE_MAX}")
    return int(word)


def slope_units(word: int) -> int:
    """Units of the ZTC leg at a slope word, by design."""
    return SLOPE_FIXED_UNITS + check_slope_word(word)


def slope_to_pins(word: int) -> list[int]:
    """Pin levels slope_n5..slope_n0; a pin at 0 switches its units into the ZTC leg."""
    word = check_slope_word(word)
    return [1 - ((word >> bit) & 1) for bit in range(SLOPE_BITS - 1, -1, -1)]


def slope_pin_word(word: int) -> str:
    """Pin levels as text, slope_n5 first."""
    return "".join(str(level) for level in slope_to_pins(word))


def check_measured(current: float) -> float:
    try:
        value = float(current)
    except (TypeError, ValueError):
        raise TrimError(f"measured current is not a number: {current!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"measured current is not finite: {value}")
    if not MEASURED_MIN_A <= value <= MEASURED_MAX_A:
        raise TrimError(
            f"measured current {value:.4g} A outside "
            f"{MEASURED_MIN_A:.3g} to {MEASURED_MAX_A:.3g} A"
        )
    return value


def code_ratio(code: int) -> float:
    """Output at code over output at the nominal code, by the unit counts."""
    code = check_code(code)
    return (BASE_UNITS + code) / (BASE_UNITS + NOMINAL_CODE)


def reach_limits() -> tuple[float, float]:
    """Lowest and highest current at the nominal code that a code brings within half a step."""
    low = TARGET_A * (BASE_UNITS + NOMINAL_CODE) / (BASE_UNITS + CODE_MAX + 0.5)
    high = TARGET_A * (BASE_UNITS + NOMINAL_CODE) / (BASE_UNITS + CODE_MIN - 0.5)
    return low, high


def predicted_current(measured: float, code: int) -> float:
    """Output current at code, from a measurement at the nominal code."""
    return check_measured(measured) * code_ratio(code)


def choose_code(measured: float) -> TrimChoice:
    """Trim code for a measurement at the nominal code, 27 C and 3.3 V."""
    measured = check_measured(measured)
    ideal = (BASE_UNITS + NOMINAL_CODE) * TARGET_A / measured - BASE_UNITS
    # Half up rather than Python's half to even; a tie is equally good either way.
    code = min(CODE_MAX, max(CODE_MIN, math.floor(ideal + 0.5)))
    predicted = predicted_current(measured, code)
    low, high = reach_limits()
    return TrimChoice(
        code=code,
        predicted_a=predicted,
        error_pct=(predicted / TARGET_A - 1.0) * 100.0,
        in_reach=low <= measured <= high,
    )


def code_to_pins(code: int) -> list[int]:
    """Pin levels trim_n4..trim_n0; a pin at 0 turns its leg on."""
    code = check_code(code)
    return [1 - ((code >> bit) & 1) for bit in range(CODE_BITS - 1, -1, -1)]


def pins_to_code(pins: Sequence[int]) -> int:
    """Code from pin levels trim_n4..trim_n0."""
    levels = list(pins)
    if len(levels) != CODE_BITS:
        raise TrimError(f"expected {CODE_BITS} pin levels, got {len(levels)}")
    code = 0
    for level in levels:
        if isinstance(level, bool) or level not in (0, 1):
            raise TrimError(f"pin level must be 0 or 1, got {level!r}")
        code = (code << 1) | (1 - int(level))
    return code


def pin_word(code: int) -> str:
    """Pin levels as text, trim_n4 first."""
    return "".join(str(level) for level in code_to_pins(code))


def trim_figures(currents: Sequence[float]) -> TrimFigures:
    """Trim range and step figures from the output current at codes 0..31.

    A falling step is a design failure, not an input error: it is reported by
    its magnitude in step_max_pct and listed in falling_codes.
    """
    current = np.asarray(currents, dtype=float)
    if current.shape != (CODE_MAX + 1,):
        raise TrimError(f"expected {CODE_MAX + 1} currents, got shape {current.shape}")
    if not np.all(np.isfinite(current)):
        raise TrimError("currents contain nan or inf")
    if not np.all(current > 0):
        raise TrimError("currents must be positive")

    untrimmed = current[NOMINAL_CODE]
    # Untrimmed current that code 31 or code 0 brings to the target
    lowest = TARGET_A * untrimmed / current[CODE_MAX]
    highest = TARGET_A * untrimmed / current[CODE_MIN]
    steps = np.diff(current) / current[:-1] * 100.0
    step_max_code = int(np.argmax(np.abs(steps)))
    return TrimFigures(
        untrimmed_error_pct=float(abs(untrimmed / TARGET_A - 1.0) * 100.0),
        reach_low_pct=float((1.0 - lowest / TARGET_A) * 100.0),
        reach_high_pct=float((highest / TARGET_A - 1.0) * 100.0),
        step_max_pct=float(abs(steps[step_max_code])),
        iout_ua=float(untrimmed * 1e6),
        step_max_code=step_max_code,
        falling_codes=tuple(int(k) for k in np.flatnonzero(steps <= 0)),
    )
