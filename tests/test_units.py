"""Unit counts of the generated array file against the trim arithmetic."""

import re
import subprocess
import sys
from pathlib import Path

from picoz.trim import BASE_UNITS, CODE_BITS, CORE_UNITS, SLOPE_BITS, SLOPE_FIXED_UNITS, SLOPE_NOMINAL

ROOT = Path(__file__).resolve().parents[1]
ARRAY_FILE = ROOT / "circuits" / "picoz_array.spice"


def subcircuit(name):
    text = ARRAY_FILE.read_text()
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", text)
    assert match, f"no subcircuit {name} in {ARRAY_FILE.name}"
    return match.group(0)


def unit_count(name, prefix):
    return len(re.findall(rf"(?m)^x{prefix}\d+ ", subcircuit(name)))


def test_three_subcircuits():
    names = re.findall(r"(?m)^\.subckt (\S+)", ARRAY_FILE.read_text())
    assert names == ["picoz_array", "picoz_mirror", "picoz_trim"]


def test_array_holds_mirror_and_trim():
    body = subcircuit("picoz_array")
    assert re.search(r"(?m)^xmirror .* picoz_mirror$", body)
    assert re.search(r"(?m)^xtrim .* picoz_trim$", body)


def test_core_legs():
    assert unit_count("picoz_mirror", "unit_r") == CORE_UNITS
    assert unit_count("picoz_mirror", "unit_n") == SLOPE_FIXED_UNITS
    assert SLOPE_FIXED_UNITS + SLOPE_NOMINAL == CORE_UNITS


def test_slope_legs():
    for bit in range(SLOPE_BITS):
        assert unit_count("picoz_mirror", f"unit_slope{bit}_") == 2**bit


def test_trim_legs():
    assert unit_count("picoz_trim", "unit_base") == BASE_UNITS
    for bit in range(CODE_BITS):
        assert unit_count("picoz_trim", f"unit_bit{bit}_") == 2**bit


def test_every_unit_alike():
    sizes = set(re.findall(r"(?m)^xunit_\S+ \S+ pg vdd vdd (sg13_hv_pmos .*)$", ARRAY_FILE.read_text()))
    assert sizes == {"sg13_hv_pmos w=3u l=10u ng=1"}


def test_no_multiplier():
    assert not re.search(r"(?mi)^x.*\bm\s*=", ARRAY_FILE.read_text())


def test_file_is_current(tmp_path):
    script = ROOT / "circuits" / "generate_units.py"
    copy = tmp_path / "generate_units.py"
    copy.write_text(script.read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "picoz_array.spice").read_text() == ARRAY_FILE.read_text()
