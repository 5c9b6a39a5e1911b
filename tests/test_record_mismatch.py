"""Mismatch record: grouping of the netlists, spread of the samples, reading a run, failed runs, the table."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import record_mismatch  # noqa: E402

NETLIST = """* small macro, one or two devices a block
.subckt picoz_core vr vn vss
xztc_1 vn vn source vss sg13_hv_nmos w=3.2u l=10u ng=1
xres1 vr vss vss rppd w=1u
+ l=109.56u b=4
.ends picoz_core
.subckt picoz_ota inp inn out vbn vdd vss
xinp mirror inp tail vss sg13_hv_nmos w=40u l=4u ng=8
.ends picoz_ota
.subckt picoz_array pg pc vr vn vbn trim_n0 iout vdd vss
xmirror pg pc vr vn vbn vdd vss picoz_mirror
xtrim pg pc trim_n0 iout vdd vss picoz_trim
.ends picoz_array
.subckt picoz_mirror pg pc vr vn vbn vdd vss
xunit_r1_drain drain_r pg unit_r1_1 vdd sg13_hv_pmos w=1u l=10u ng=1
xunit_n1 drain_n pg vdd vdd sg13_hv_pmos w=3u l=10u ng=1
xcascode_r vr pc drain_r vdd sg13_hv_pmos w=34u l=1u ng=8
xunit_b1_source unit_b1_2 pg vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xvbn_diode vbn vbn vss vss sg13_hv_nmos w=2u l=4u ng=1
xpc_diode pc pc vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xcompensation pg vdd cap_cmim w=112.5u l=50u
.ends picoz_mirror
.subckt picoz_trim pg pc trim_n0 iout vdd vss
xunit_base1_drain drain_base pg unit_base1_1 vdd sg13_hv_pmos w=1u l=10u ng=1
xswitch_bit0 switch_bit0 trim_n0 drain_bit0 vdd sg13_hv_pmos w=0.3u l=10u ng=1
.ends picoz_trim
.subckt picoz_startup pg vr vdd vss
xsense hold vr vss vss sg13_hv_nmos w=4.4u l=2u ng=1
.ends picoz_startup
"""

DRAWING = {
    "ota": {"xinp"},
    "ztc": {"xztc_1", "xres1"},
    "core": {"xunit_r1_drain", "xunit_n1", "xcascode_r"},
    "output": {"xunit_base1_drain", "xswitch_bit0"},
    "bias": {"xsense", "xunit_b1_source", "xvbn_diode", "xpc_diode"},
}
KIT = set().union(*DRAWING.values()) | {"xcompensation"}


def drawing(text):
    """Kit devices of a copy that still draw mismatch."""
    found = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] != "mm_ok=0" and not words[-1].startswith("picoz_"):
            found.add(words[0])
    return found


# grouping

@pytest.mark.parametrize("group", record_mismatch.GROUPS, ids=lambda group: group.key)
def test_each_group_alone_draws(group):
    copy = record_mismatch.still_copy(NETLIST, group, "small")
    assert drawing(copy) == DRAWING[group.key]
    assert copy.count("mm_ok=0") == len(KIT) - len(DRAWING[group.key])


def test_all_groups_and_no_group():
    every = record_mismatch.still_copy(NETLIST, record_mismatch.ALL, "small")
    assert drawing(every) == KIT - {"xcompensation"}
    assert drawing(record_mismatch.still_copy(NETLIST, record_mismatch.STILL, "small")) == set()
    found = record_mismatch.grouping(NETLIST, "small")
    assert [device.name for device in found[None]] == ["xcompensation"]


def test_continued_line_takes_mm_ok_at_its_end():
    copy = record_mismatch.still_copy(NETLIST, record_mismatch.GROUPS[0], "small")
    assert "xres1 vr vss vss rppd w=1u  l=109.56u b=4 mm_ok=0" in copy


@pytest.mark.parametrize("line, message", [
    ("xodd a b c weird_device w=1u", "neither a kit device"),
    ("xspare a pg vdd vdd sg13_hv_pmos w=1u l=10u", "in no group"),
    ("xunit_r2_drain a pg b vdd sg13_hv_pmos w=1u l=10u mm_ok=1", "already sets mm_ok"),
])
def test_ungroupable_device_fails(line, message):
    text = NETLIST.replace(".ends picoz_mirror", f"{line}\n.ends picoz_mirror")
    with pytest.raises(record_mismatch.RecordError, match=message):
        record_mismatch.grouping(text, "small")


def test_tree_netlists_group_every_device():
    text = record_mismatch.netlist_text(None)
    found = record_mismatch.grouping(text, "tree")
    devices = record_mismatch.kit_devices(text, "tree")
    assert sum(len(members) for members in found.values()) == len(devices) > 0
    assert all(found[group.key] for group in record_mismatch.GROUPS)


# spread

def test_spread_known_answer():
    found = record_mismatch.spread([1.9e-6, 2.0e-6, 2.1e-6])
    assert found.count == 3
    assert found.mean == pytest.approx(2.0e-6)
    assert found.sigma == pytest.approx(0.1e-6)
    assert found.relative_pct == pytest.approx(5.0)
    assert (found.least, found.greatest) == (pytest.approx(1.9e-6), pytest.approx(2.1e-6))
    assert record_mismatch.root_sum_of_squares([0.3, 0.4]) == pytest.approx(0.5)


@pytest.mark.parametrize("values, message", [
    ([2e-6], "give no sigma"),
    ([], "give no sigma"),
    ([2e-6, float("nan")], "finite"),
])
def test_spread_refuses_too_little(values, message):
    with pytest.raises(record_mismatch.RecordError, match=message):
        record_mismatch.spread(values)


# one run's output

def test_reads_a_run(tmp_path):
    path = tmp_path / "untrimmed.txt"
    path.write_text(" 2.70000000e+01  1.96000000e-06\n")
    assert record_mismatch.read_current(path, "ota seed 1") == pytest.approx(1.96e-6)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "no data rows"),
    ("2.7e1 1.96e-06 0\n", "columns"),
    ("2.7e1 1.96e-0x\n", "not a number"),
    ("2.7e1 1.96e-06\n2.7e1 1.96e-06\n", "at most 1"),
    ("8.0e1 1.96e-06\n", "temperature"),
    ("2.7e1 5.1e-06\n", "outside 1 to 3 uA"),
    ("2.7e1 -1.96e-06\n", "outside 1 to 3 uA"),
])
def test_garbled_or_missing_run_fails(tmp_path, text, message):
    path = tmp_path / "untrimmed.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(record_mismatch.RecordError, match=message):
        record_mismatch.read_current(path, "ota seed 1")


def fake_part(tmp_path, monkeypatch, current):
    """record_part over 3 samples with simulate replaced by current(run)."""
    monkeypatch.setattr(record_mismatch.production, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(record_mismatch.trimmed, "design_files", lambda root: [])
    monkeypatch.setattr(record_mismatch, "simulate", lambda run, cells, header: current(run))
    part = record_mismatch.Part("after", "circuits/ at abc1234", "abc1234", "benches/record_mismatch.py after")
    failures = record_mismatch.record_part(part, None, 3, 2, tmp_path / "out")
    return part, failures


def sample_current(run):
    return 2e-6 if run.seed is None or run.group is record_mismatch.STILL else 2e-6 + run.seed * 1e-9


def test_every_run_counts(tmp_path, monkeypatch):
    part, failures = fake_part(tmp_path, monkeypatch, sample_current)
    assert failures == []
    assert set(part.spreads) == {group.key for group in record_mismatch.GROUPS} | {"all"}
    assert part.spreads["ota"].sigma == pytest.approx(1e-9)
    text = "\n".join(record_mismatch.part_section(part, failures))
    # 0.04995 % a group, five groups
    assert "| root sum of squares | | | | | 0.112 | | |" in text
    assert (tmp_path / "out" / "core" / "cells.spice").is_file()


def test_failed_run_fails_the_record(tmp_path, monkeypatch):
    def current(run):
        if run.group.key == "core" and run.seed == 2:
            raise record_mismatch.RecordError("core seed 2: ngspice exited with 1")
        return sample_current(run)

    part, failures = fake_part(tmp_path, monkeypatch, current)
    assert "core seed 2: ngspice exited with 1" in failures
    assert "core: 2 of 3 samples" in failures
    lines = record_mismatch.part_section(part, failures)
    assert lines[2].startswith("**Incomplete: 2 failures")


def test_still_runs_must_agree(tmp_path, monkeypatch):
    part, failures = fake_part(tmp_path, monkeypatch,
                               lambda run: 2e-6 + (run.seed or 0) * 1e-9)
    assert any("a device still draws" in failure for failure in failures)


# the table

def test_one_part_replaces_its_own_section():
    before = ["## Before: circuits/ at 50fdb05", "", "| OTA | 5 | 50 |", ""]
    first = record_mismatch.document("", "before", before)
    assert "## After: not run" in first
    after = ["## After: circuits/ at 971b6c1", "", "| OTA | 5 | 50 |", ""]
    second = record_mismatch.document(first, "after", after)
    assert "## Before: circuits/ at 50fdb05" in second and "## After: circuits/ at 971b6c1" in second
    assert "not run" not in second
    assert second.index("## Before") < second.index("## After")
    again = record_mismatch.document(second, "before", ["## Before: circuits/ at 1234567", ""])
    assert "50fdb05" not in again and "## After: circuits/ at 971b6c1" in again
    with pytest.raises(record_mismatch.RecordError, match="two Before sections"):
        record_mismatch.sections(second + "\n" + "\n".join(before))
