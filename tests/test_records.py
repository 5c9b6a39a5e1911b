"""Records: reading signoff sim output and run folders, start-up and tempco figures, the table."""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402
from picoz import runs  # noqa: E402

RAMP = {ramp.bench: ramp for ramp in records.RAMPS + (records.REFERENCE,)}


def output(cases, name):
    return runs.parse((cases / name).read_text())


def place(cases, out, case, bench, folder, name):
    """Copy a case into a run folder as signoff lays it out."""
    path = out / "spec" / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cases / case, path / name)


# signoff sim output

def test_parse_reads_figures_failures_and_view(cases):
    found = output(cases, "records_startup.txt")
    assert runs.figure(found.result("startup", "tt"), "settle_us") == 22
    assert found.result("startup", "ss_cold").figures is None
    assert found.schematic == ("picoz_ota", "picoz_startup")
    assert runs.view_text(found.schematic) == (
        "picoz_core and picoz_array extracted, picoz_ota and picoz_startup as schematics")
    with pytest.raises(runs.RunError, match="picoz_ota was simulated as a schematic"):
        runs.require_extracted(found.schematic)


def test_schematic_run_does_not_count(cases):
    found = output(cases, "crossings_corner.txt")
    assert runs.view_text(found.schematic).startswith("picoz_core, picoz_ota")
    with pytest.raises(runs.RunError, match="picoz_core was simulated as a schematic"):
        runs.require_extracted(found.schematic)


@pytest.mark.parametrize("name, message", [
    ("crossings_stray.txt", "unexpected line"),
    ("crossings_no_trailer.txt", "no closing line"),
    ("crossings_twice.txt", "printed twice"),
    ("empty.txt", "no closing line"),
])
def test_garbled_output_fails(cases, name, message):
    with pytest.raises(runs.RunError, match=message):
        output(cases, name)


def test_failed_line_gives_signoffs_words(cases):
    found = output(cases, "records_startup.txt")
    with pytest.raises(runs.RunError, match="timestep too small"):
        runs.figure(found.result("startup", "ss_cold"), "settle_us")
    with pytest.raises(runs.RunError, match="no line printed"):
        found.result("startup", "ff_hot")


def fake_signoff(tmp_path, case, status):
    script = f"import sys; sys.stdout.write(open({str(case)!r}).read()); sys.exit({status})"
    return runs.simulate([sys.executable, "-c", script], tmp_path / "signoff.txt")


def test_exit_one_needs_a_reason(cases, tmp_path):
    assert fake_signoff(tmp_path, cases / "records_startup.txt", 1).schematic
    with pytest.raises(runs.RunError, match="named no failed run or missed row"):
        fake_signoff(tmp_path, cases / "records_extracted_exit.txt", 1)
    with pytest.raises(runs.RunError, match="exited with 2"):
        fake_signoff(tmp_path, cases / "records_startup.txt", 2)
    assert (tmp_path / "signoff.txt").read_text().startswith("$ ")


# start-up

def test_startup_known_answer(cases, tmp_path):
    place(cases, tmp_path, "startup_overshoot.txt", "startup", "tt", "startup.txt")
    cell = records.read_startup(output(cases, "records_startup.txt"), tmp_path, RAMP["startup"], "tt", 50)
    assert cell.started and cell.status(50) == "met"
    assert (cell.settle_us, cell.peak_ua) == (22, 2.1)
    # overshoot of 5 % decaying with tau = 22 us / ln 5, 140 us after the ramp
    assert cell.final_ua == pytest.approx(2.0 * (1 + 0.05 * math.exp(-140 * math.log(5) / 22)), rel=1e-6)
    assert cell.peak_run_ua == pytest.approx(2.1, rel=1e-6)
    assert cell.step_us == pytest.approx(1.0)
    assert cell.status(20) == "missed"


def test_dead_start_is_a_result(cases, tmp_path):
    place(cases, tmp_path, "startup_dead.txt", "startup_1us", "ff_hot", "startup.txt")
    cell = records.read_startup(output(cases, "records_startup.txt"), tmp_path,
                                RAMP["startup_1us"], "ff_hot", 50)
    assert not cell.started and cell.settle_us is None
    assert cell.status(50) == "did not start"


def test_failed_start_up_run_fails(cases, tmp_path):
    place(cases, tmp_path, "startup_overshoot.txt", "startup", "ss_cold", "startup.txt")
    with pytest.raises(runs.RunError, match="timestep too small"):
        records.read_startup(output(cases, "records_startup.txt"), tmp_path, RAMP["startup"], "ss_cold", 50)


@pytest.mark.parametrize("case, bench, message", [
    ("startup_overshoot.txt", "startup_1ms", "short of the 50 us limit"),
    ("startup_narrow.txt", "startup", "2 columns"),
    ("startup_scales.txt", "startup", "scale"),
    (None, "startup", "no such file"),
])
def test_garbled_start_up_fails(cases, tmp_path, case, bench, message):
    if case:
        place(cases, tmp_path, case, bench, "tt", "startup.txt")
    else:
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
    with pytest.raises(runs.RunError, match=message):
        records.read_startup(output(cases, "records_startup.txt"), tmp_path, RAMP[bench], "tt", 50)


def cell(corner, settle, peak=2.0, step=0.5):
    return records.Startup(RAMP["startup"], corner, settle is not None, 2.0, settle,
                           peak if settle is not None else None, peak, step)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    cells = [cell("tt", 5.0, 3.0), cell("ss_cold", None), cell("ff_hot", 9.0, 2.5)][::order]
    assert records.worst(cells, lambda c: c.settle_us).corner == "ff_hot"
    assert records.worst(cells, lambda c: c.peak_ua).corner == "tt"
    assert records.worst([cell("tt", None)], lambda c: c.settle_us) is None


def test_step_check():
    assert records.step_check(cell("tt", 4.0, 3.0), cell("tt", 4.4, 3.01)) is None
    assert "settle" in records.step_check(cell("tt", 4.0), cell("tt", 4.6))
    assert "peak" in records.step_check(cell("tt", 4.0, 3.0), cell("tt", 4.0, 3.1))
    assert "started" in records.step_check(cell("tt", None), cell("tt", 4.0))


def spice_seconds(text):
    scale = {"u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_ramps_follow_their_decks():
    with (ROOT / "benches/records.toml").open("rb") as handle:
        own = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    with (ROOT / "signoff/picoz.toml").open("rb") as handle:
        own.update({bench["name"]: bench for bench in tomllib.load(handle)["bench"]})
    for ramp in records.RAMPS + (records.REFERENCE,):
        bench = own[ramp.bench]
        assert float(re.search(r"--ramp-end (\S+)", bench["post"])[1]) == pytest.approx(ramp.seconds)
        deck = (ROOT / bench["deck"]).read_text()
        defined = re.findall(r"^\.param ramp=(\S+)", deck, re.MULTILINE) or ["10u"]
        assert spice_seconds(defined[-1]) == pytest.approx(ramp.seconds)
        stop = spice_seconds(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE)[1])
        assert stop == pytest.approx(ramp.seconds + 140e-6)


# tempco

def tempco_folder(cases, out, values, seeds=(1, 2, 3)):
    for number, (value, seed) in enumerate(zip(values, seeds), start=1):
        folder = f"tt_vdd_3.3_sample_{number}"
        place(cases, out, f"records_tempco_post_{value}.txt", "tempco", folder, "post.log")
        place(cases, out, f"records_run_seed_{seed}.txt", "tempco", folder, "run.sp")


def test_tempco_known_answer(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(records, "TEMPCO_SAMPLES", 3)
    tempco_folder(cases, tmp_path, (120, 180, 150))
    body, failures = records.record_tempco(output(cases, "records_tempco.txt"), tmp_path)
    assert failures == []
    text = "\n".join(body)
    assert "| worst | 180 ppm/C, sample 2 |" in text
    assert "| mean | 150 ppm/C |" in text
    assert "| 90th percentile | 174 ppm/C |" in text
    # 150 is not below 150
    assert "| below 150 ppm/C | 1 of 3 (0.333) |" in text
    assert "| below 200 ppm/C | 3 of 3 (1.000) |" in text
    assert "| without mismatch | 33.04 ppm/C |" in text
    assert "seeds 1 to 3" in text


@pytest.mark.parametrize("order", [1, -1])
def test_tempco_worst_in_either_order(order):
    samples = [records.Sample(1, 1, 120.0), records.Sample(2, 2, 180.0), records.Sample(3, 3, 150.0)]
    spread = records.tempco_spread(samples[::order])
    assert (spread.worst.number, spread.best.number) == (2, 1)


def test_tempco_spread_must_match_signoff(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(records, "TEMPCO_SAMPLES", 3)
    tempco_folder(cases, tmp_path, (120, 180, 150))
    _, failures = records.record_tempco(output(cases, "records_tempco_spread_off.txt"), tmp_path)
    assert len(failures) == 1 and "signoff printed tc_ppm 100 to 180" in failures[0]


def test_tempco_missing_and_garbled_samples_are_listed(cases, tmp_path, monkeypatch):
    monkeypatch.setattr(records, "TEMPCO_SAMPLES", 5)
    tempco_folder(cases, tmp_path, (120, 180, 150))
    place(cases, tmp_path, "records_tempco_post_garbled.txt", "tempco", "tt_vdd_3.3_sample_4", "post.log")
    body, failures = records.record_tempco(output(cases, "records_tempco.txt"), tmp_path)
    assert any("sample_4/post.log" in f and "not a number" in f for f in failures)
    assert any("no run folder" in f and "sample_5" in f for f in failures)
    assert "| worst | 180 ppm/C, sample 2 |" in "\n".join(body)


@pytest.mark.parametrize("post, run, message", [
    ("records_tempco_post_other.txt", "records_run_seed_1.txt", "no tc_ppm"),
    ("records_tempco_post_120.txt", "records_run_two_seeds.txt", "2 seeds"),
    ("empty.txt", "records_run_seed_1.txt", "no figures"),
])
def test_garbled_sample_fails(cases, tmp_path, post, run, message):
    place(cases, tmp_path, post, "tempco", "tt_vdd_3.3_sample_1", "post.log")
    place(cases, tmp_path, run, "tempco", "tt_vdd_3.3_sample_1", "run.sp")
    with pytest.raises(runs.RunError, match=message):
        records.read_sample(tmp_path, "tt vdd=3.3", 1)


def test_distribution_in_round_bins():
    assert records.bin_width(18.3) == 2.5
    assert records.bin_width(0.0) > 0
    assert records.distribution(np.array([26.5, 30.0, 44.9])) == [
        (25.0, 27.5, 1), (27.5, 30.0, 0), (30.0, 32.5, 1), (32.5, 35.0, 0), (35.0, 37.5, 0),
        (37.5, 40.0, 0), (40.0, 42.5, 0), (42.5, 45.0, 1)]
    counts = records.distribution(np.array([150.0, 120.0, 180.0]))
    assert sum(count for *_, count in counts) == 3


# table

def test_limits_come_from_the_locked_rows():
    assert runs.locked_limit("startup.settle_us", "max") == 50
    assert runs.locked_limit("tempco.tc_ppm", "max") == 200
    with pytest.raises(runs.RunError, match="no single row"):
        runs.locked_limit("startup.settle_us", "min")
    with pytest.raises(runs.RunError, match="Invalid|Expected|expected"):
        runs.locked_limit("startup.settle_us", "max", ROOT / "tests/cases/tempco_linear.txt")


STAMP = {"date": "2026-01-01 00:00 UTC", "commit": "0123abc", "command": "signoff sim x",
         "view": "picoz_core and picoz_array extracted", "took": "1.0 min"}


def test_document_with_failures_says_incomplete():
    text = records.document(records.RECORDS["tempco"], STAMP, ["## Spread", "", "| a |"],
                            ["tempco tt vdd=3.3 sample 4: no run folder"])
    assert text.splitlines()[2].startswith("**Incomplete: 1 failures")
    assert text.rstrip().endswith("- tempco tt vdd=3.3 sample 4: no run folder")
    assert "| commit | 0123abc |" in text and "make record-tempco" in text


def test_document_without_failures():
    text = records.document(records.RECORDS["startup"], STAMP, ["## Settle time and peak"], [])
    assert "Incomplete" not in text
    assert text.rstrip().endswith("## Failures\n\nNone.")


# dips and ramps

DIP = records.DIPS[0]
RAMP_EVENT = next(event for event in records.RAMP_EVENTS if event.bench == "startup_100us")
TAU = 10e-6


def dips_output(lines):
    return runs.parse("\n".join(lines + ["Not a sign-off. Schematic of picoz_ota; runs in here"]))


def write_waveform(out, bench, corner, time_s, current):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f"{t:.12e} {i:.12e} {t:.12e} 0.0" for t, i in zip(time_s, current)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")


def dip_waveform(before=2e-6, peak=5e-6, least=-40e-6, final=2e-6):
    """Output before, during and after a dip; after the supply's return it decays from peak with TAU."""
    time_s = np.arange(0, DIP.stop + 0.05e-6, 0.1e-6)
    time_s[-1] = DIP.stop
    current = np.full(time_s.size, before)
    current[(time_s >= DIP.start) & (time_s < DIP.end)] = least
    after = time_s >= DIP.end
    current[after] = final + (peak - final) * np.exp(-(time_s[after] - DIP.end) / TAU)
    return time_s, current


def test_dip_known_answer(tmp_path):
    write_waveform(tmp_path, DIP.bench, "tt", *dip_waveform())
    found = records.read_recovery(dips_output([f"{DIP.bench} tt: before_ua=2"]), tmp_path, DIP, "tt")
    assert found.recovered and found.reference_ua == pytest.approx(2.0)
    # within 1 % of 2 uA once 3 uA * exp(-t / tau) < 0.02 uA
    assert found.recovery_us == pytest.approx(TAU * math.log(3 / 0.02) * 1e6, abs=0.1)
    assert (found.peak_ua, found.least_ua) == (pytest.approx(5.0), pytest.approx(-40.0))


def test_dip_that_ends_elsewhere_has_not_recovered(tmp_path):
    write_waveform(tmp_path, DIP.bench, "tt", *dip_waveform(final=2.5e-6))
    found = records.read_recovery(dips_output([f"{DIP.bench} tt: before_ua=2"]), tmp_path, DIP, "tt")
    assert not found.recovered and found.recovery_us is not None


def test_dead_end_is_a_result_and_other_failures_raise(tmp_path):
    write_waveform(tmp_path, DIP.bench, "tt", *dip_waveform(final=1e-12, peak=1e-12))
    dead = dips_output([f"{DIP.bench} tt: the post exited with 1: no start-up"])
    found = records.read_recovery(dead, tmp_path, DIP, "tt")
    assert not found.recovered and found.recovery_us is None
    write_waveform(tmp_path, DIP.bench, "tt", *dip_waveform())
    stopped = dips_output([f"{DIP.bench} tt: ngspice: timestep too small"])
    with pytest.raises(runs.RunError, match="timestep too small"):
        records.read_recovery(stopped, tmp_path, DIP, "tt")
    time_s, current = dip_waveform()
    write_waveform(tmp_path, DIP.bench, "tt", time_s[:2000], current[:2000])
    with pytest.raises(runs.RunError, match="timestep too small"):
        records.read_recovery(stopped, tmp_path, DIP, "tt")


@pytest.mark.parametrize("cut, message", [
    (-5, "the run ends at"),
    (None, "no such file"),
])
def test_garbled_dip_fails(tmp_path, cut, message):
    if cut is None:
        (tmp_path / "spec" / DIP.bench / "tt").mkdir(parents=True)
    else:
        time_s, current = dip_waveform()
        write_waveform(tmp_path, DIP.bench, "tt", time_s[:cut], current[:cut])
    with pytest.raises(runs.RunError, match=message):
        records.read_recovery(dips_output([f"{DIP.bench} tt: before_ua=2"]), tmp_path, DIP, "tt")


def recovery(corner, slow, peak, least, event=DIP):
    return records.Recovery(event, corner, 2.0, slow, peak, least, 0.1, 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_dip_worst_in_either_order(order):
    cells = [recovery("tt", 5.0, 3.0, -1.0), recovery("ss_cold", None, 9.0, 1.0),
             recovery("ff_hot", 8.0, 2.0, -7.0)][::order]
    assert records.worst(cells, lambda c: c.recovery_us).corner == "ff_hot"
    assert records.worst(cells, lambda c: c.peak_ua).corner == "ss_cold"
    assert records.least(cells, lambda c: c.least_ua).corner == "ff_hot"


def test_ramps_take_the_corner_reference():
    cells = [recovery("tt", 5.0, 3.0, 0.0), records.Recovery(records.DIPS[1], "tt", 2.0, 4.0, 3.0, 0.0, 0.1, 2.001)]
    assert records.corner_reference(cells, "tt") == pytest.approx(2.0)
    cells[1] = records.Recovery(records.DIPS[1], "tt", 2.0, 4.0, 3.0, 0.0, 0.1, 2.1)
    with pytest.raises(runs.RunError, match="before the dip"):
        records.corner_reference(cells, "tt")
    with pytest.raises(runs.RunError, match="no dip run"):
        records.corner_reference(cells, "ff_hot")


def test_events_follow_their_decks():
    with (ROOT / "benches/records.toml").open("rb") as handle:
        own = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    for event in records.DIPS:
        deck = (ROOT / own[event.bench]["deck"]).read_text()
        assert spice_seconds(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE)[1]) == pytest.approx(event.stop)
        assert "100u {vdd} {100u + edge}" in deck and "{200u + 2 * edge} {vdd}" in deck
        assert re.search(r"edge=1u\b", deck)
    for event in records.RAMP_EVENTS:
        assert event.bench in own or event.bench == "startup"


# noise

def test_band_known_answers():
    frequency = np.logspace(-1, 6, 141)
    flat = np.full(frequency.size, 2e-12)
    assert records.band_rms(frequency, flat, 10, 1e5) == pytest.approx(2e-12 * math.sqrt(1e5 - 10), rel=1e-9)
    # 1/f power: the integral is K ln(high / low), band edges between the points
    pink = np.sqrt(1e-22 / frequency)
    assert records.band_rms(frequency, pink, 0.13, 7.7e5) == pytest.approx(
        math.sqrt(1e-22 * math.log(7.7e5 / 0.13)), rel=1e-9)
    with pytest.raises(runs.RunError, match="outside the analysis"):
        records.band_rms(frequency, flat, 0.01, 10)
    with pytest.raises(runs.RunError, match="rise"):
        records.band_rms(frequency[::-1], flat, 1, 10)


def write_raw(path, names, values, points=None, flags="real"):
    header = [
        "Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {points or values.shape[0]}", "Variables:",
        *[f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)], "Binary:",
    ]
    path.write_bytes(("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes())


def test_raw_reads_back_and_garbled_raw_fails(tmp_path):
    values = np.array([[1.0, 2.0, 3.0], [10.0, 20.0, 30.0]])
    write_raw(tmp_path / "good.raw", ["frequency", "onoise_spectrum", "onoise_r1"], values)
    names, found = records.read_raw(tmp_path / "good.raw")
    assert names == ["frequency", "onoise_spectrum", "onoise_r1"] and np.array_equal(found, values)
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum", "onoise_r1"], values, points=3)
    with pytest.raises(runs.RunError, match="bytes of values"):
        records.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "complex.raw", ["frequency", "onoise_spectrum", "onoise_r1"], values,
              flags="complex")
    with pytest.raises(runs.RunError, match="complex"):
        records.read_raw(tmp_path / "complex.raw")
    (tmp_path / "text.raw").write_text("Title: test\n")
    with pytest.raises(runs.RunError, match="no binary section"):
        records.read_raw(tmp_path / "text.raw")


def test_rppd_pieces_without_dummies():
    netlist = """.subckt picoz_core vr vn vss
X0 ztc_mid vn vn vss sg13_hv_nmos w=1.6u l=10u
X1 a vr vss rppd l=111.24u w=1u b=4 ps=0.18u
X7 vss vss vss rppd l=0.11124m w=1u b=0
X12 vss a vss rppd l=111.24u w=1u b=4 ps=0.18u
.ends
.subckt other a b
X1 a b b rppd w=2u l=1u
.ends
"""
    found = records.rppd_instances(netlist, "picoz_core")
    assert found == [("x1", (1e-6, 111.24e-6, 4.0)), ("x12", (1e-6, 111.24e-6, 4.0))]
    deck = (ROOT / "benches/record_noise.sp").read_text()
    core = (ROOT / "circuits/picoz_core.spice").read_text()
    assert sorted(s for _, s in records.rppd_instances(deck, None)) == sorted(
        s for _, s in records.rppd_instances(core, "picoz_core"))
    with pytest.raises(runs.RunError, match="no rppd"):
        records.rppd_instances(".subckt picoz_core a b\nR1 a b 1k\n.ends\n", "picoz_core")


# supply rejection

def write_rejection(out, corner, frequency, relative_db):
    folder = out / "spec" / "rejection" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rejection.txt").write_text(
        "".join(f"{f:.12e} {v:.12e}\n" for f, v in zip(frequency, relative_db)))


REJECTION_LINE = "rejection tt: op_iout_ua=2, dc_db=-80, worst_db=6"


def test_rejection_known_answer(tmp_path):
    frequency = np.logspace(-1, 7, 161)
    # first-order rise from -80 dB with a corner at 1 kHz
    relative_db = -80 + 10 * np.log10(1 + (frequency / 1e3) ** 2)
    write_rejection(tmp_path, "tt", frequency, relative_db)
    curve = records.read_rejection(dips_output([REJECTION_LINE]), tmp_path, "tt")
    assert curve.at(0.1) == pytest.approx(-80, abs=1e-6)
    assert curve.at(1e3) == pytest.approx(-80 + 10 * math.log10(2), abs=1e-6)
    assert curve.worst() == (pytest.approx(relative_db[-1]), pytest.approx(1e7))


@pytest.mark.parametrize("order", [1, -1])
def test_rejection_worst_in_either_order(tmp_path, order):
    frequency = np.logspace(-1, 7, 9)
    relative_db = np.array([-80, -70, -60, -20, 5, -10, -30, -40, -50], dtype=float)
    curve = records.Rejection("tt", frequency, relative_db[::order])
    level, at = curve.worst()
    assert level == 5 and at == pytest.approx(frequency[4])


@pytest.mark.parametrize("stop, message", [(1e6, "the analysis runs"), (None, "no such file")])
def test_garbled_rejection_fails(tmp_path, stop, message):
    if stop is None:
        (tmp_path / "spec" / "rejection" / "tt").mkdir(parents=True)
    else:
        frequency = np.logspace(-1, 6, 141)
        write_rejection(tmp_path, "tt", frequency, np.zeros(frequency.size))
    with pytest.raises(runs.RunError, match=message):
        records.read_rejection(dips_output([REJECTION_LINE]), tmp_path, "tt")


def test_every_cell_extracted(tmp_path):
    log = tmp_path / "signoff.txt"
    script = ("import sys; print('rejection tt: dc_db=-80'); "
              "print('Not a sign-off. Configured netlists; runs in x/spec')")
    output = runs.simulate([sys.executable, "-c", script], log)
    assert output.schematic == ()
    assert runs.view_text(output.schematic) == (
        "picoz_core, picoz_array, picoz_ota and picoz_startup extracted")
    runs.require_extracted(output.schematic)
    assert runs.figure(output.result("rejection", "tt"), "dc_db") == -80


def test_failed_runs_are_listed_as_failed():
    lines = records.recovery_tables([recovery("tt", 5.0, 3.0, -1.0)], [(DIP, "ss_cold")])
    assert f"| {DIP.label} | ss_cold | failed |" + " failed |" * 6 in lines
    assert any(line.startswith(f"| {DIP.label} | 5 | tt |") and line.endswith("| none | ss_cold |")
               for line in lines)
    lines = records.rejection_tables([], ["ff_hot"])
    assert "| ff_hot |" + " failed |" * 7 in lines


def test_missed_row_of_an_extracted_run():
    found = runs.parse("\n".join([
        "function ss_hot: iout_a=2.41e-06, iout_ua=2.41",
        "row function_corners, missed: 2.41 uA (at least 1.6, at most 2.4) at ss_hot",
        "row startup, met: 11.2 us (at most 50) at ss_hot",
        "Not a sign-off. Configured netlists; runs in x/spec",
    ]))
    assert found.missed_rows == ["row function_corners, missed: 2.41 uA (at least 1.6, at most 2.4) at ss_hot"]
    assert found.schematic == ()


def test_revision_ignores_generated_outputs(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=picoz", "-c", "user.email=picoz@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "doc" / "record.md").write_text("one\n")
    (tmp_path / "circuits" / "cell.spice").write_text("one\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "first")
    assert not runs.revision(tmp_path).endswith("dirty")
    (tmp_path / "doc" / "record.md").write_text("two\n")
    (tmp_path / "doc" / "curve.png").write_text("new\n")
    assert not runs.revision(tmp_path).endswith("dirty")
    (tmp_path / "circuits" / "cell.spice").write_text("two\n")
    assert runs.revision(tmp_path).endswith(" dirty")


def test_revision_counts_the_model_cards(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=picoz", "-c", "user.email=picoz@localhost", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "picoz_cards.lib").write_text("one\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "first")
    (tmp_path / "model" / "picoz_cards.lib").write_text("two\n")
    assert runs.revision(tmp_path).endswith(" dirty")


def test_revision_outside_a_repository_fails(tmp_path):
    with pytest.raises(runs.RunError, match="git failed"):
        runs.revision(tmp_path)
