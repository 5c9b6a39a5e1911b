"""Unit counts of the generated mirror and trim against the trim arithmetic."""

import re
from pathlib import Path

from picoz.trim import BASE_UNITS, CODE_BITS, CORE_UNITS

ROOT = Path(__file__).resolve().parents[1]


def unit_count(file, prefix):
    text = (ROOT / "circuits" / file).read_text()
    return len(re.findall(rf"(?m)^x{prefix}\d+ ", text))


def test_core_legs():
    assert unit_count("picoz_mirror.spice", "unit_r") == CORE_UNITS
    assert unit_count("picoz_mirror.spice", "unit_n") == CORE_UNITS


def test_trim_legs():
    assert unit_count("picoz_trim.spice", "unit_base") == BASE_UNITS
    for bit in range(CODE_BITS):
        assert unit_count("picoz_trim.spice", f"unit_bit{bit}_") == 2**bit


def test_every_unit_alike():
    for file in ("picoz_mirror.spice", "picoz_trim.spice"):
        sizes = set(re.findall(r"(?m)^xunit_\S+ \S+ pg vdd vdd (sg13_hv_pmos .*)$", (ROOT / "circuits" / file).read_text()))
        assert sizes == {"sg13_hv_pmos w=3u l=10u ng=1"}
