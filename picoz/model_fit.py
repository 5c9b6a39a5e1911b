"""Parameters of the Verilog-A model (model/picoz.va) from block runs.

    Iout = current_nominal * G(x) * P(dT, x) * S(vdd) * W(code) * L(vout)
    P    = 1 + (tc1 + D1(x)) dT + (tc2 + D2(x)) dT^2 + (tc3 + D3(x)) dT^3,   dT = T - 27 C
    x    = (sum of the set slope bits' slope_weight_k - that sum at word 18) / 68
    G    = 1 + gain_x1 x + gain_x2 x^2 + gain_x3 x^3
    Dk   = tck_x1 x + tck_x2 x^2 + tck_x3 x^3
    Gb   = 1 + bias_x1 x + bias_x2 x^2 + bias_x3 x^3, the bias current's scale
    Db   = bias_tc_x1 x + bias_tc_x2 x^2 + bias_tc_x3 x^3, added to bias_tc
    S    = 1 + supply_slope (vdd - 3.3 V)
    W    = weight_base + sum of the set bits' weight_k, W(12) = 1
    L    = 1 - output_slope (vout - 1.6 V)
    Idd  = Iout + B, B = bias_current Gb(x) (1 + (bias_tc + Db(x)) dT + bias_tc2 dT^2)
                         (1 + (bias_supply_slope + bias_supply_tc dT) (vdd - 3.3 V))
    below 2.97 V, Iout and B fade with tanh steps (start_knee, start_width;
    bias_knee, bias_width), and a diode (diode_current, diode_emission) conducts
    from iout into vdd
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from picoz.trim import (
    CODE_BITS,
    CODE_MAX,
    CODE_MIN,
    CORE_UNITS,
    NOMINAL_CODE,
    SLOPE_BITS,
    SLOPE_NOMINAL,
    check_code,
    check_slope_word,
    code_ratio,
    slope_units,
)

REFERENCE_TEMP = 27.0
REFERENCE_SUPPLY = 3.3
REFERENCE_OUTPUT = 1.6
TEMPERATURE_ORDER = 3

# Share of the full value inside which a fade point is used for its fit
FADE_LOW = 0.05
FADE_HIGH = 0.95
# Diode points at lower currents are left out, where channels in series bend the junction's curve.
DIODE_MIN_A = 10e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

MODEL_NAME = "picoz_model"

# Slope bits' units by design, bit 0 first; the fit keeps their sum.
SLOPE_WEIGHTS = tuple(float(2**bit) for bit in range(SLOPE_BITS))
SLOPE_ORDER = 3
# Gauss-Newton steps of the slope weights' fit, and the step size that ends it
SLOPE_ITERATIONS = 50
SLOPE_TOLERANCE = 1e-7


class FitError(ValueError):
    """Block-run data that the fit cannot use."""


@dataclass(frozen=True)
class ModelParameters:
    current_nominal: float
    tc1: float
    tc2: float
    tc3: float
    supply_slope: float
    output_slope: float
    weight_base: float
    # bit 0 first
    weight_bits: tuple[float, float, float, float, float]
    bias_current: float
    bias_tc: float
    bias_tc2: float
    bias_supply_slope: float
    bias_supply_tc: float
    start_knee: float
    start_width: float
    bias_knee: float
    bias_width: float
    diode_current: float
    diode_emission: float
    # ZTC leg: units of each slope bit (bit 0 first), and the polynomials in x of
    # the current (gain) and of each temperature coefficient
    slope_weights: tuple[float, ...] = SLOPE_WEIGHTS
    gain_x: tuple[float, float, float] = (0.0, 0.0, 0.0)
    tc1_x: tuple[float, float, float] = (0.0, 0.0, 0.0)
    tc2_x: tuple[float, float, float] = (0.0, 0.0, 0.0)
    tc3_x: tuple[float, float, float] = (0.0, 0.0, 0.0)
    bias_x: tuple[float, float, float] = (0.0, 0.0, 0.0)
    bias_tc_x: tuple[float, float, float] = (0.0, 0.0, 0.0)

    def slope_offset(self, word: int) -> float:
        """x: the ZTC leg's units at the word less those at the nominal word, over the 68 units of the core."""
        return slope_offset(self.slope_weights, word)

    def slope_gain(self, word: int) -> float:
        """Output at the word over the output at the nominal word, at 27 C."""
        return float(polynomial(self.gain_x, self.slope_offset(word)) + 1.0)

    def temperature_coefficients(self, word: int) -> tuple[float, float, float]:
        x = self.slope_offset(word)
        return (self.tc1 + polynomial(self.tc1_x, x), self.tc2 + polynomial(self.tc2_x, x),
                self.tc3 + polynomial(self.tc3_x, x))

    def temperature_shape(self, temperature, word: int = SLOPE_NOMINAL) -> np.ndarray:
        """P(dT, x): the output against temperature over its value at 27 C."""
        delta = np.asarray(temperature, dtype=float) - REFERENCE_TEMP
        tc1, tc2, tc3 = self.temperature_coefficients(word)
        return 1.0 + tc1 * delta + tc2 * delta**2 + tc3 * delta**3

    def weight(self, code: int) -> float:
        code = check_code(code)
        return self.weight_base + sum(
            weight for bit, weight in enumerate(self.weight_bits) if (code >> bit) & 1
        )

    def current(self, temperature, supply, code: int, output, word: int = SLOPE_NOMINAL) -> np.ndarray:
        """The model's output current, away from its pin and headroom edges."""
        core = self.slope_gain(word) * self.temperature_shape(temperature, word)
        supply_term = 1.0 + self.supply_slope * (np.asarray(supply, dtype=float) - REFERENCE_SUPPLY)
        load = 1.0 - self.output_slope * (np.asarray(output, dtype=float) - REFERENCE_OUTPUT)
        return self.current_nominal * core * supply_term * self.weight(code) * load

    def bias(self, temperature, supply, word: int = SLOPE_NOMINAL) -> np.ndarray:
        """Supply current besides the output, above the fade."""
        delta = np.asarray(temperature, dtype=float) - REFERENCE_TEMP
        slope = self.bias_supply_slope + self.bias_supply_tc * delta
        x = self.slope_offset(word)
        scale = 1.0 + polynomial(self.bias_x, x)
        bias_tc = self.bias_tc + polynomial(self.bias_tc_x, x)
        return (self.bias_current * scale * (1.0 + bias_tc * delta + self.bias_tc2 * delta**2)
                * (1.0 + slope * (np.asarray(supply, dtype=float) - REFERENCE_SUPPLY)))

    @staticmethod
    def names() -> tuple[str, ...]:
        """Parameter names in the order of the card."""
        return ("current_nominal", "tc1", "tc2", "tc3", "supply_slope", "output_slope", "weight_base",
                *(f"weight_bit{bit}" for bit in range(CODE_BITS)), "bias_current", "bias_tc", "bias_tc2",
                "bias_supply_slope", "bias_supply_tc", "start_knee", "start_width", "bias_knee", "bias_width",
                "diode_current", "diode_emission", *(f"slope_weight{bit}" for bit in range(SLOPE_BITS)),
                *(f"{name}_x{power}" for name in ("gain", "tc1", "tc2", "tc3", "bias", "bias_tc")
                  for power in range(1, SLOPE_ORDER + 1)))

    @classmethod
    def from_values(cls, values: dict[str, float]) -> "ModelParameters":
        """Parameters from a card's name=value pairs, in any order, every name once."""
        if sorted(values) != sorted(cls.names()):
            raise FitError(f"card parameters {sorted(values)}, expected {sorted(cls.names())}")
        values = dict(values)
        grouped = {
            "weight_bits": tuple(values.pop(f"weight_bit{bit}") for bit in range(CODE_BITS)),
            "slope_weights": tuple(values.pop(f"slope_weight{bit}") for bit in range(SLOPE_BITS)),
        }
        for name in ("gain", "tc1", "tc2", "tc3", "bias", "bias_tc"):
            grouped[f"{name}_x"] = tuple(values.pop(f"{name}_x{power}") for power in range(1, SLOPE_ORDER + 1))
        return cls(**grouped, **values)

    def values(self) -> dict[str, float]:
        numbers = (self.current_nominal, self.tc1, self.tc2, self.tc3, self.supply_slope, self.output_slope,
                   self.weight_base, *self.weight_bits, self.bias_current, self.bias_tc, self.bias_tc2,
                   self.bias_supply_slope, self.bias_supply_tc, self.start_knee, self.start_width,
                   self.bias_knee, self.bias_width, self.diode_current, self.diode_emission,
                   *self.slope_weights, *self.gain_x, *self.tc1_x, *self.tc2_x, *self.tc3_x, *self.bias_x,
                   *self.bias_tc_x)
        return dict(zip(self.names(), numbers, strict=True))

    def card(self, name: str) -> str:
        """A .model line for ngspice."""
        words = " ".join(f"{key}={value:.9g}" for key, value in self.values().items())
        return f".model {name} {MODEL_NAME} {words}"


def polynomial(coefficients: Sequence[float], x):
    """c1 x + c2 x^2 + ..., no constant term."""
    return sum(coefficient * np.asarray(x, dtype=float) ** power
               for power, coefficient in enumerate(coefficients, start=1))


def word_bits(word: int) -> np.ndarray:
    word = check_slope_word(word)
    return np.array([(word >> bit) & 1 for bit in range(SLOPE_BITS)], dtype=float)


def slope_offset(weights: Sequence[float], word: int) -> float:
    weights = np.asarray(weights, dtype=float)
    return float(np.dot(word_bits(word) - word_bits(SLOPE_NOMINAL), weights) / CORE_UNITS)


def _vector(values, name: str, count: int | None = None, minimum: int = 1) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise FitError(f"{name} must be one-dimensional, got shape {array.shape}")
    if count is not None and array.size != count:
        raise FitError(f"{name} has {array.size} values, expected {count}")
    if array.size < minimum:
        raise FitError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds nan or inf")
    return array


def _positive(array: np.ndarray, name: str) -> np.ndarray:
    if not np.all(array > 0):
        raise FitError(f"{name} must be positive")
    return array


def fit_temperature(temperature: Sequence[float], current: Sequence[float],
                    order: int = TEMPERATURE_ORDER) -> tuple[float, tuple[float, ...]]:
    """Current at 27 C and the relative polynomial coefficients tc1..tc_order."""
    temperature = _vector(temperature, "temperature", minimum=order + 2)
    current = _positive(_vector(current, "current", temperature.size), "current")
    if np.unique(temperature).size != temperature.size:
        raise FitError("temperatures repeat")
    if not temperature.min() <= REFERENCE_TEMP <= temperature.max():
        raise FitError(f"temperatures do not span {REFERENCE_TEMP:g} C")
    delta = temperature - REFERENCE_TEMP
    # Columns 1, dT, dT^2 ... scaled by 100 C to keep the system well conditioned.
    scale = 100.0
    matrix = np.column_stack([(delta / scale) ** power for power in range(order + 1)])
    solution, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    nominal = float(solution[0])
    if not nominal > 0:
        raise FitError("fitted current at 27 C is not positive")
    coefficients = tuple(float(solution[power] / nominal / scale**power) for power in range(1, order + 1))
    return nominal, coefficients


def fit_weights(codes: Sequence[float], current: Sequence[float]) -> tuple[float, tuple[float, ...]]:
    """Weights of the base leg and of each bit leg, relative to the fitted output at code 12."""
    count = CODE_MAX - CODE_MIN + 1
    codes = _vector(codes, "codes", count)
    current = _positive(_vector(current, "current", count), "current")
    rounded = np.rint(codes)
    if not np.allclose(codes, rounded, rtol=0.0, atol=1e-6):
        raise FitError("codes are not whole numbers")
    if sorted(int(code) for code in rounded) != list(range(CODE_MIN, CODE_MAX + 1)):
        raise FitError(f"codes must be {CODE_MIN} to {CODE_MAX}, each once")
    bits = np.array([[(int(code) >> bit) & 1 for bit in range(CODE_BITS)] for code in rounded], dtype=float)
    matrix = np.column_stack([np.ones(count), bits])
    solution, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    nominal = solution[0] + sum(solution[1 + bit] for bit in range(CODE_BITS) if (NOMINAL_CODE >> bit) & 1)
    if not nominal > 0:
        raise FitError("fitted output at the nominal code is not positive")
    weights = solution / nominal
    if not np.all(weights > 0):
        raise FitError(f"a leg weight is not positive: {weights}")
    return float(weights[0]), tuple(float(weight) for weight in weights[1:])


def fit_slope(x: Sequence[float], y: Sequence[float], x0: float) -> float:
    """Relative slope s of y = y0 (1 + s (x - x0)), by least squares."""
    x = _vector(x, "x", minimum=2)
    y = _positive(_vector(y, "y", x.size), "y")
    if np.ptp(x) <= 0:
        raise FitError("x holds one value only")
    slope, intercept = np.polyfit(x - x0, y, 1)
    if not intercept > 0:
        raise FitError("fitted value at the reference point is not positive")
    return float(slope / intercept)


def fit_supply_slope(supplies: Sequence[float], currents: Sequence[Sequence[float]]) -> float:
    """Relative supply slope from the same temperature sweep at several supplies.

    currents[i] is the sweep at supplies[i]; one of the supplies is 3.3 V, and
    each sweep is divided by it point by point, so the slope is free of the
    temperature term.
    """
    supplies = _vector(supplies, "supplies", minimum=2)
    rows = [_positive(_vector(row, f"current at {supply:g} V"), f"current at {supply:g} V")
            for supply, row in zip(supplies, currents)]
    if len(rows) != supplies.size:
        raise FitError(f"{len(rows)} sweeps for {supplies.size} supplies")
    if any(row.size != rows[0].size for row in rows):
        raise FitError("sweeps differ in length")
    matches = np.flatnonzero(np.isclose(supplies, REFERENCE_SUPPLY, rtol=0.0, atol=1e-9))
    if matches.size != 1:
        raise FitError(f"supplies must hold {REFERENCE_SUPPLY:g} V once")
    reference = rows[int(matches[0])]
    delta = np.concatenate([np.full(reference.size, supply - REFERENCE_SUPPLY) for supply in supplies])
    ratio = np.concatenate([row / reference - 1.0 for row in rows])
    return float(np.dot(delta, ratio) / np.dot(delta, delta))


def fit_output_slope(output: Sequence[float], current: Sequence[float]) -> float:
    """Relative fall of the output current per volt on the output."""
    return -fit_slope(output, current, REFERENCE_OUTPUT)


def fit_bias_temperature(temperature: Sequence[float], bias: Sequence[float]) -> tuple[float, float, float]:
    """Supply current besides the output at 27 C, and its relative slopes per C and C^2."""
    temperature = _vector(temperature, "temperature", minimum=3)
    bias = _positive(_vector(bias, "bias current", temperature.size), "bias current")
    if np.unique(temperature).size < 3:
        raise FitError("fewer than three temperatures")
    c2, c1, c0 = np.polyfit((temperature - REFERENCE_TEMP) / 100.0, bias, 2)
    if not c0 > 0:
        raise FitError("fitted bias current at 27 C is not positive")
    return float(c0), float(c1 / c0 / 100.0), float(c2 / c0 / 1e4)


def fit_bias_supply(temperature: Sequence[float], supplies: Sequence[float],
                    bias: Sequence[Sequence[float]]) -> tuple[float, float]:
    """Relative supply slope of the bias current, and its change per C.

    bias[i] holds the bias current at supplies[i], one of them 3.3 V, over the
    same temperatures. Each row is divided by the 3.3 V row point by point, so
    the temperature term drops out. One temperature gives the slope alone.
    """
    temperature = _vector(temperature, "temperature")
    supplies = _vector(supplies, "supplies", minimum=2)
    rows = [_positive(_vector(row, f"bias current at {supply:g} V", temperature.size), f"bias current at {supply:g} V")
            for supply, row in zip(supplies, bias)]
    if len(rows) != supplies.size:
        raise FitError(f"{len(rows)} sweeps for {supplies.size} supplies")
    matches = np.flatnonzero(np.isclose(supplies, REFERENCE_SUPPLY, rtol=0.0, atol=1e-9))
    if matches.size != 1:
        raise FitError(f"supplies must hold {REFERENCE_SUPPLY:g} V once")
    reference = rows[int(matches[0])]
    delta = temperature - REFERENCE_TEMP
    volts = np.concatenate([np.full(temperature.size, supply - REFERENCE_SUPPLY) for supply in supplies])
    ratio = np.concatenate([row / reference - 1.0 for row in rows])
    degrees = np.tile(delta, supplies.size)
    if np.ptp(delta) > 0:
        (slope, slope_tc), *_ = np.linalg.lstsq(np.column_stack([volts, volts * degrees]), ratio, rcond=None)
        return float(slope), float(slope_tc)
    return float(np.dot(volts, ratio) / np.dot(volts, volts)), 0.0


def fit_fade(supply: Sequence[float], share: Sequence[float]) -> tuple[float, float]:
    """Knee and width of a tanh rise, from the share of the full value against supply.

    Only the points between FADE_LOW and FADE_HIGH of the full value count, where
    the step is neither flat nor lost in the tails.
    """
    supply = _vector(supply, "supply", minimum=2)
    share = _vector(share, "share", supply.size)
    used = (share > FADE_LOW) & (share < FADE_HIGH)
    if np.count_nonzero(used) < 2 or np.ptp(supply[used]) <= 0:
        raise FitError(f"fewer than two supplies between {FADE_LOW:g} and {FADE_HIGH:g} of the full value")
    slope, intercept = np.polyfit(supply[used], np.arctanh(2.0 * share[used] - 1.0), 1)
    if not slope > 0:
        raise FitError("the share does not rise with the supply")
    knee = -intercept / slope
    if not knee > 0:
        raise FitError(f"fitted knee {knee:.3g} V is not above 0 V")
    return float(knee), float(1.0 / slope)


def fit_diode(voltage: Sequence[float], current: Sequence[float],
              temperature: float = REFERENCE_TEMP) -> tuple[float, float]:
    """Saturation current and emission coefficient from forward points of at least DIODE_MIN_A."""
    voltage = _vector(voltage, "diode voltage", minimum=2)
    current = _vector(current, "diode current", voltage.size)
    used = current >= DIODE_MIN_A
    if np.count_nonzero(used) < 2 or np.ptp(voltage[used]) <= 0:
        raise FitError(f"fewer than two diode points at {DIODE_MIN_A * 1e6:g} uA or more")
    slope, intercept = np.polyfit(voltage[used], np.log(current[used]), 1)
    if not slope > 0:
        raise FitError("diode current does not rise with its voltage")
    thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
    return float(np.exp(intercept)), float(1.0 / (slope * thermal))


@dataclass(frozen=True)
class SlopeFit:
    slope_weights: tuple[float, ...]
    gain_x: tuple[float, float, float]
    tc1_x: tuple[float, float, float]
    tc2_x: tuple[float, float, float]
    tc3_x: tuple[float, float, float]
    bias_x: tuple[float, float, float]
    bias_tc_x: tuple[float, float, float]
    # worst differences of the fit from each word's own cubic: current at 27 C
    # in percent, and tc1 in ppm/C
    gain_error_pct: float
    tc1_error_ppm: float


def fit_slope_words(temperature: Sequence[float], currents: Sequence[Sequence[float]],
                    words: Sequence[int] | None = None, weights: Sequence[float] | None = None,
                    biases: Sequence[Sequence[float]] | None = None) -> SlopeFit:
    """Slope weights and the polynomials in x from a temperature sweep at each of a set of slope words.

    Each word's sweep gives its current at 27 C and its temperature
    coefficients (fit_temperature). The bit weights and the gain polynomial come
    from the currents at 27 C by Gauss-Newton, with the weights' sum held at the
    design's 63 units, since a common scale of x is the polynomial's. The
    coefficient polynomials then follow by least squares in x. words defaults
    to all 64 and must hold the nominal word; given weights are held, not
    fitted, so that a few words suffice for the polynomials. Given the bias
    current's sweep at each word, its scale at 27 C follows in x as well.
    """
    words = list(range(2**SLOPE_BITS)) if words is None else [check_slope_word(word) for word in words]
    temperature = _vector(temperature, "temperature", minimum=TEMPERATURE_ORDER + 2)
    rows = [_positive(_vector(row, f"current at word {word}", temperature.size), f"current at word {word}")
            for word, row in zip(words, currents)]
    if len(rows) != len(words) or len(currents) != len(words):
        raise FitError(f"{len(currents)} sweeps for {len(words)} slope words")
    if len(set(words)) != len(words) or SLOPE_NOMINAL not in words:
        raise FitError(f"slope words must differ and hold the nominal word {SLOPE_NOMINAL}")
    unknowns = SLOPE_ORDER + (0 if weights is not None else SLOPE_BITS)
    if len(words) <= unknowns:
        raise FitError(f"{len(words)} slope words for {unknowns} unknowns")
    nominal_index = words.index(SLOPE_NOMINAL)
    fits = [fit_temperature(temperature, row) for row in rows]
    nominal = np.array([current for current, _ in fits])
    coefficients = np.array([tcs for _, tcs in fits])
    gain = nominal / nominal[nominal_index] - 1.0
    bits = np.array([word_bits(word) - word_bits(SLOPE_NOMINAL) for word in words]) / CORE_UNITS
    total = sum(SLOPE_WEIGHTS)

    held = weights is not None
    weights = np.array(SLOPE_WEIGHTS if weights is None else _vector(weights, "slope weights", SLOPE_BITS))
    powers = np.arange(1, SLOPE_ORDER + 1)
    x = bits @ weights
    gains, *_ = np.linalg.lstsq(np.column_stack([x**power for power in powers]), gain, rcond=None)
    for _ in range(0 if held else SLOPE_ITERATIONS):
        # weights and gains together; a heavy extra row holds the weights' sum
        x = bits @ weights
        basis = np.column_stack([x**power for power in powers])
        derivative = sum(power * gains[power - 1] * x ** (power - 1) for power in powers)
        jacobian = np.vstack([
            np.hstack([derivative[:, None] * bits, basis]),
            np.concatenate([np.full(SLOPE_BITS, 1e3), np.zeros(SLOPE_ORDER)]),
        ])
        target = np.concatenate([gain - basis @ gains, [1e3 * (total - weights.sum())]])
        step, *_ = np.linalg.lstsq(jacobian, target, rcond=None)
        weights = weights + step[:SLOPE_BITS]
        gains = gains + step[SLOPE_BITS:]
        if np.abs(step[:SLOPE_BITS]).max() < SLOPE_TOLERANCE:
            break
    else:
        if not held:
            raise FitError(f"slope weights did not settle in {SLOPE_ITERATIONS} steps")
    if not np.all(weights > 0):
        raise FitError(f"a slope weight is not positive: {weights}")
    x = bits @ weights
    basis = np.column_stack([x**power for power in powers])
    gains, *_ = np.linalg.lstsq(basis, gain, rcond=None)
    polynomials = []
    for index in range(TEMPERATURE_ORDER):
        change = coefficients[:, index] - coefficients[nominal_index, index]
        solution, *_ = np.linalg.lstsq(basis, change, rcond=None)
        polynomials.append(tuple(float(value) for value in solution))
    bias_x = bias_tc_x = (0.0, 0.0, 0.0)
    if biases is not None:
        if len(biases) != len(words):
            raise FitError(f"{len(biases)} bias sweeps for {len(words)} slope words")
        bias_fits = np.array([fit_bias_temperature(temperature, row)[:2] for row in biases])
        solution, *_ = np.linalg.lstsq(basis, bias_fits[:, 0] / bias_fits[nominal_index, 0] - 1.0, rcond=None)
        bias_x = tuple(float(value) for value in solution)
        solution, *_ = np.linalg.lstsq(basis, bias_fits[:, 1] - bias_fits[nominal_index, 1], rcond=None)
        bias_tc_x = tuple(float(value) for value in solution)
    gain_error = np.abs((1.0 + basis @ gains) / (1.0 + gain) - 1.0).max() * 100.0
    tc1_error = np.abs(basis @ np.array(polynomials[0]) - (coefficients[:, 0] - coefficients[nominal_index, 0]))
    return SlopeFit(
        slope_weights=tuple(float(value) for value in weights),
        gain_x=tuple(float(value) for value in gains),
        tc1_x=polynomials[0], tc2_x=polynomials[1], tc3_x=polynomials[2], bias_x=bias_x, bias_tc_x=bias_tc_x,
        gain_error_pct=float(gain_error), tc1_error_ppm=float(tc1_error.max() * 1e6),
    )


def slope_prediction_units(parameters: ModelParameters) -> tuple[float, int]:
    """Worst difference over the slope words between the production table's units and the fitted ones.

    The production procedure takes a word's units from the design's table
    (picoz.trim.slope_units), counted from the nominal word.
    """
    worst, where = 0.0, SLOPE_NOMINAL
    for word in range(2**SLOPE_BITS):
        table = slope_units(word) - slope_units(SLOPE_NOMINAL)
        fitted = parameters.slope_offset(word) * CORE_UNITS
        if abs(fitted - table) > worst:
            worst, where = abs(fitted - table), word
    return float(worst), where


def prediction_error_pct(parameters: ModelParameters) -> tuple[float, int]:
    """Worst difference over the codes between the production table and the fitted weights.

    Both are relative to the nominal code, as the production procedure
    predicts a code's current from the current measured at code 12.
    """
    nominal = parameters.weight(NOMINAL_CODE)
    if not nominal > 0 or not math.isfinite(nominal):
        raise FitError("fitted weight at the nominal code is not positive")
    errors = [
        (code_ratio(code) / (parameters.weight(code) / nominal) - 1.0) * 100.0
        for code in range(CODE_MIN, CODE_MAX + 1)
    ]
    worst = int(np.argmax(np.abs(errors)))
    return float(abs(errors[worst])), worst
