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

# crossings: signoff sim output of one corner case and of the pin case
corner = [
    "function ss_hot: iout_a=2.428e-06, iout_ua=2.428",
    "trim ss_hot temp=27 vdd=3.3: untrimmed_error_pct=19.89, reach_low_pct=21.839, reach_high_pct=21.428, step_max_pct=1.7855, iout_ua=2.3978",
    "loop ss_hot: ugf_hz=1.705e+05, phase_at_ugf=-104.3, pm_deg=75.7, gain_db=71.746",
    "startup ss_hot: iout_end_a=2.428e-06, settle_us=8.1625, startup_na=0.0015594",
    "supply ss_hot: idd_a=-1.0611e-05, idd_ua=10.611, iout_code31_a=3.1063e-06",
    "row function_corners, missed on the schematic: 2.42798 uA (at least 1.6, at most 2.4) at ss_hot",
    "row loop_phase_margin, met on the schematic: 75.6998 deg (at least 55) at ss_hot",
    "Not a sign-off. Schematic of picoz_core, picoz_ota, picoz_startup, picoz_mirror, picoz_trim; runs in build/crossings/runs/ss_hot/spec",
]
def write_lines(name, lines):
    (CASES / name).write_text("\n".join(lines) + "\n")
write_lines("crossings_corner.txt", corner)
failed = list(corner)
failed[3] = "startup ss_hot: ngspice: Error: timestep too small; see build/crossings/runs/ss_hot/spec/startup/ss_hot/run.log"
write_lines("crossings_failed.txt", failed)
none = list(corner)
none[0] = "function ss_hot: iout_a=none, iout_ua=none"
write_lines("crossings_none.txt", none)
write_lines("crossings_missing.txt", [line.replace(" pm_deg=75.7,", "") for line in corner])
write_lines("crossings_absent.txt", corner[:2] + corner[3:])
write_lines("crossings_stray.txt", corner[:5] + ["note: something new"] + corner[5:])
write_lines("crossings_no_trailer.txt", corner[:-1])
write_lines("crossings_twice.txt", corner[:1] + corner)
pin = [
    "pin tt fraction=0.5: iout_a=2.4103e-06, iout_ua=2.4103, idd_a=-1.0053e-05, idd_ua=10.053",
    "pin tt fraction=0.75: iout_a=2.4097e-06, iout_ua=2.4097, idd_a=-1.0052e-05, idd_ua=10.053",
    "Not a sign-off. Schematic of picoz_core, picoz_ota, picoz_startup, picoz_mirror, picoz_trim; runs in build/crossings/runs/pin_tt/spec",
]
write_lines("crossings_pin.txt", pin)
write_lines("crossings_pin_short.txt", pin[:1] + pin[2:])

# records: signoff sim output of the start-up record, and the tempco record's samples
startup_record = [
    "startup tt: pullup_a=7.6236e-07, pullup_ua=0.76236, settle_us=22, peak_ua=2.1, startup_na=0.8",
    "startup_1us ff_hot: the post of bench startup_1us exited with 1: picoz.startup_post: MeasureError: "
    "final current 2e-12 A is below the floor 1e-07 A, no start-up; see build/records/startup/spec/startup_1us/ff_hot/post.log",
    "startup ss_cold: ngspice: Error: timestep too small; see build/records/startup/spec/startup/ss_cold/run.log",
    "startup_1ms tt: pullup_a=7.6236e-07, pullup_ua=0.76236, settle_us=0, peak_ua=2, startup_na=0.8",
    "row startup, met on the schematic: 22 us (at most 50) at tt",
    "Not a sign-off. Schematic of picoz_ota, picoz_startup; runs in build/records/startup/spec",
]
write_lines("records_startup.txt", startup_record)
write_lines("records_extracted_exit.txt", startup_record[:1] + startup_record[-1:])
tempco_record = [
    "tempco tt vdd=3.3: tc_ppm=33.039, below_150=1",
    "tempco tt vdd=3.3 mismatch: tc_ppm=120..180(sigma 30), below_150=0.33333",
    "row tempco, met on the schematic: 33.03885 ppm/C (at most 200) at tt vdd=3.3",
    "Not a sign-off. Schematic of picoz_ota, picoz_startup; runs in build/records/tempco/spec",
]
write_lines("records_tempco.txt", tempco_record)
write_lines("records_tempco_spread_off.txt",
            [tempco_record[0], tempco_record[1].replace("120..180", "100..180")] + tempco_record[2:])
for value in (120, 150, 180):
    write_lines(f"records_tempco_post_{value}.txt",
                ["# iout 1.9413 to 1.9505 uA, mean 1.9438 uA", f"tc_ppm = {value}",
                 f"below_150 = {int(value < 150)}"])
write_lines("records_tempco_post_garbled.txt", ["tc_ppm = 1.2.3", "below_150 = 1"])
write_lines("records_tempco_post_other.txt", ["below_150 = 1"])
for seed in (1, 2, 3):
    write_lines(f"records_run_seed_{seed}.txt",
                ["* run at tt, 3.3 V, 27 C", f".option seed={seed} method=gear reltol=1e-4", ".end"])
write_lines("records_run_two_seeds.txt", [".option seed=4", ".option seed=5", ".end"])

# plots: the trimmed bench's sweep deck, the loop bench's data and the start-up post's files
def sweep_deck(code, conditions):
    lines = [f"* picoz trimmed: code {code} over supply, temperature and compliance",
             '.include "/opt/header.spice"', "", "vsup vdd 0 2.97", ".control", "set num_threads=1"]
    for index, (supply, compliance) in enumerate(conditions):
        if supply is not None:
            lines.append(f"alter vsup dc = {supply:g}")
        lines += [f"alter vcomp dc = {compliance:g}", "dc temp -40 100 5",
                  f"wrdata /elsewhere/run/trimmed_sweep_{index}.txt i(vcomp)"]
    return lines + [".endc", ".end"]
write_lines("plots_trimmed_deck.txt", sweep_deck(14, [(3.3, 1.0), (3.3, 2.2)]))
write_lines("plots_trimmed_early.txt", sweep_deck(14, [(None, 1.0), (3.3, 2.2)]))
write_lines("plots_trimmed_twice.txt", sweep_deck(14, [(3.3, 1.0), (3.3, 1.0)]))
# two-temperature deck: 27 C points before supply and compliance are set, then the sweeps
two_point = sweep_deck(7, [(3.3, 1.0), (3.3, 2.2)])
two_point[0] = ("* picoz two-temperature trim: slope word 5 and code 7 at 27 C and over supply, temperature and "
                "compliance, after a repeat of the nominal words")
two_point[6:6] = ["dc temp 27 27 1", "wrdata /elsewhere/run/two_point_trimmed_repeat.txt i(vcomp)",
                  "alter vslope dc = 5", "alter vcode dc = 7", "dc temp 27 27 1",
                  "wrdata /elsewhere/run/two_point_trimmed.txt i(vcomp)"]
write_lines("plots_two_temperature_deck.txt", [line.replace("trimmed_sweep_", "two_point_sweep_") for line in two_point])
frequencies = [10 * 10 ** (k / 20) for k in range(141)]
def loop_gain(f):
    return 74 - 20 * math.log10(1 + f / 30)
def loop_phase(f):
    return -math.degrees(math.atan(f / 30)) - math.degrees(math.atan(f / 1e6))
write("plots_loop.txt", [(f, loop_gain(f), f, loop_phase(f)) for f in frequencies])
rows = [(f, loop_gain(f), f, loop_phase(f)) for f in frequencies]
rows[40] = (frequencies[40], loop_gain(frequencies[40]), frequencies[41], loop_phase(frequencies[40]))
write("plots_loop_scales.txt", rows)
write("plots_loop_falling.txt", [(f, loop_gain(f), f, loop_phase(f)) for f in reversed(frequencies)])
write_lines("plots_startup_command.txt",
            ["cd /work && bash -e -o pipefail -c 'python3 -m picoz.startup_post --ramp-end 10e-6'"])
write_lines("plots_startup_command_bare.txt",
            ["cd /work && bash -e -o pipefail -c 'python3 -m picoz.startup_post'"])
write_lines("plots_startup_post.txt",
            ["# final iout 2 uA at 150 us", "settle_us = 22", "peak_ua = 2.1", "startup_na = 0.8"])
write_lines("plots_startup_post_off.txt",
            ["# final iout 2 uA at 150 us", "settle_us = 22", "peak_ua = 2.5", "startup_na = 0.8"])
