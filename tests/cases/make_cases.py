"""Writes the wrdata-style test cases of this folder."""

import math
from pathlib import Path
import numpy as np

CASES = Path(__file__).resolve().parent
CASES.mkdir(parents=True, exist_ok=True)

def fmt(v):
    return f"{v: .8e}"

def write(name, rows, header_lines=()):
    text = "".join(" ".join(fmt(v) if isinstance(v, float) else v for v in row) + " \n" for row in rows)
    (CASES / name).write_text(text)

temps = [float(t) for t in range(-40, 101, 5)]
lin = [2e-6 * (1 + 100e-6 * (t - 27)) for t in temps]
write("tempco_linear.txt", [(t, i) for t, i in zip(temps, lin)])
par = [2e-6 * (1 + 1e-4 * (t - 30) ** 2) for t in temps]
write("tempco_parabola.txt", [(t, i) for t, i in zip(temps, par)])
write("tempco_short.txt", [(t, i) for t, i in zip(temps[:-1], lin[:-1])])
rows = [(t, i) for t, i in zip(temps, lin)]
rows[7] = (fmt(temps[7]), "nan")
write("tempco_nan.txt", rows)
rows = [(t, i) for t, i in zip(temps, lin)]
rows[12] = (temps[12], lin[12], temps[12])
write("tempco_wide.txt", rows)
rows = [(t, i) for t, i in zip(temps, lin)]
rows[20] = (fmt(temps[20]), "2.0001e-06x")
write("tempco_token.txt", rows)
rows = [(t, i) for t, i in zip(temps, lin)]
rows[3], rows[4] = rows[4], rows[3]
write("tempco_unsorted.txt", rows)
(CASES / "empty.txt").write_text("")
(CASES / "blank.txt").write_text("\n  \n\n")

# start-up: ramp to 10 us, overshoot decaying through the 1 % band at 32 us
tau = 22e-6 / math.log(5)
times = [k * 1e-6 for k in range(151)]
def overshoot(t):
    if t < 10e-6:
        return 2.1e-6 * t / 10e-6
    return 2e-6 * (1 + 0.05 * math.exp(-(t - 10e-6) / tau))
def injector(t):
    return -(0.8e-9 + 5e-6 * math.exp(-t / 2e-6))
write("startup_overshoot.txt", [(t, overshoot(t), t, injector(t)) for t in times])
def settled(t):
    if t < 6e-6:
        return 2e-6 * t / 6e-6
    return 2e-6 * (1 + 0.002 * math.sin(t / 3e-6))
write("startup_settled.txt", [(t, settled(t), t, 1e-12) for t in times])
write("startup_dead.txt", [(t, 2e-12 * min(t, 10e-6) / 10e-6, t, 0.0) for t in times])
rows = [(t, overshoot(t), t, injector(t)) for t in times]
rows[50] = (times[50], overshoot(times[50]), times[51], injector(times[50]))
write("startup_scales.txt", rows)
write("startup_narrow.txt", [(t, overshoot(t)) for t in times])

# trim: ideal code curve, and one with a falling step at the MSB
unit = 2e-6 / 68
write("trim_linear.txt", [(float(k), unit * (56 + k)) for k in range(32)])
write("trim_nonmonotonic.txt", [(float(k), unit * (56 + k - (2.5 if k >= 16 else 0.0))) for k in range(32)])
write("trim_short.txt", [(float(k), unit * (56 + k)) for k in range(31)])
write("trim_codes.txt", [(float(k + 1), unit * (56 + k)) for k in range(32)])
rows = [(float(k), unit * (56 + k)) for k in range(32)]
rows[9] = (fmt(9.0), "-nan")
write("trim_nan.txt", rows)
rows = [(float(k), unit * (56 + k)) for k in range(32)]
rows[0] = (0.0, -unit * 56)
write("trim_negative.txt", rows)
