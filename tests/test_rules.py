"""layout/rules.py on small cells drawn here: LU.b tie distance, wide-metal spacing and vias inside their metals."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

# kit numbers, layer/datatype
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
VIA1 = (19, 0)
TOPVIA1 = (125, 0)

WORST = re.compile(r"worst distance from N\+ to a substrate tie ([0-9.]+) um")


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT")
    assert value, "PDK_ROOT is not set, so the kit's layer table can't be read"
    return value


class Drawing:
    """One top cell, boxes in um."""

    def __init__(self, name="picoz_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        return self

    def tie(self, x, y, size=2.0):
        """P+ substrate tie with a contact under Metal1."""
        self.box(ACTIV, x, y, x + size, y + size)
        self.box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
        self.box(CONT, x + 0.5, y + 0.5, x + 0.66, y + 0.66)
        self.box(METAL1, x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path


def check(pdk_root, *paths, **variables):
    environment = dict(os.environ, PDK_ROOT=pdk_root)
    environment.update(variables)
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, paths)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )


def worst_distance(stdout):
    found = WORST.findall(stdout)
    assert len(found) == 1, stdout
    return float(found[0])


def violations(stdout, rule):
    return [line for line in stdout.splitlines() if line.strip().startswith(f"violation: {rule}")]


def clean_cell():
    drawing = Drawing()
    # N+ area, farthest corner sqrt(10^2 + 3^2) from the tie
    drawing.box(ACTIV, 0, 0, 5, 5)
    drawing.tie(10, 0)
    # Metal1 wide line, neighbour at 0.25
    drawing.box(METAL1, 0, 10, 0.5, 15).box(METAL1, 0.75, 10, 0.95, 15)
    # Metal2 wide lines 0.3 apart
    drawing.box(METAL2, 0, 20, 1, 25).box(METAL2, 1.3, 20, 2.3, 25)
    # TopMetal2 wide lines 6 apart over 60
    drawing.box(TOPMETAL2, 20, 0, 26, 60).box(TOPMETAL2, 32, 0, 38, 60)
    # Via1 in its pads, TopVia1 with the kit's enclosures
    drawing.box(METAL1, 0, 30, 0.4, 30.4).box(METAL2, 0, 30, 0.4, 30.4).box(VIA1, 0.105, 30.105, 0.295, 30.295)
    drawing.box(METAL5, 0, 40, 0.62, 40.62).box(TOPMETAL1, -0.32, 39.68, 0.94, 40.94)
    drawing.box(TOPVIA1, 0.1, 40.1, 0.52, 40.52)
    return drawing


# Layer table

def test_layer_table_numbers(pdk_root):
    _, layers = rules.layer_table(pdk_root)
    assert layers["Activ"] == ACTIV
    assert layers["pSD"] == PSD
    assert layers["nSD block"] == NSD_BLOCK
    assert layers["NWell"] == NWELL
    assert layers["Cont"] == CONT
    assert layers["Metal1"] == METAL1
    assert layers["Metal2"] == METAL2
    assert layers["Metal3"] == METAL3
    assert layers["Metal4"] == METAL4
    assert layers["Metal5"] == METAL5
    assert layers["TopMetal1"] == TOPMETAL1
    assert layers["TopMetal2"] == TOPMETAL2
    assert layers["Via1"] == VIA1
    assert layers["Via2"] == (29, 0)
    assert layers["Via3"] == (49, 0)
    assert layers["Via4"] == (66, 0)
    assert layers["TopVia1"] == TOPVIA1
    assert layers["TopVia2"] == (133, 0)


# Clean cell

def test_clean_cell_passes(pdk_root, tmp_path):
    result = check(pdk_root, clean_cell().write(tmp_path / "clean.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert worst_distance(result.stdout) == pytest.approx((10**2 + 3**2) ** 0.5, abs=0.02)
    assert "violation:" not in result.stdout
    assert re.search(r"Metal1 .* 0\.3 um wide.*smallest space 0\.250 um", result.stdout)
    assert re.search(r"Metal2 .* 0\.39 um wide.*smallest space 0\.300 um", result.stdout)
    assert re.search(r"TopMetal2 .*smallest space 6\.000 um", result.stdout)
    assert re.search(r"Via1 +inside Metal1 and Metal2: 1 drawn, 0 outside +pass", result.stdout)
    assert re.search(r"TopVia1 +inside Metal5 and TopMetal1: 1 drawn, 0 outside +pass", result.stdout)
    assert re.search(r"Via2 +inside Metal2 and Metal3: none drawn", result.stdout)
    assert "rules: 1 cells, 0 with violations" in result.stdout


def test_two_files_report_each_cell(pdk_root, tmp_path):
    first = clean_cell().write(tmp_path / "first.gds")
    second = Drawing("picoz_other").box(ACTIV, 0, 0, 2, 2).tie(5, 0).write(tmp_path / "second.gds")
    result = check(pdk_root, first, second)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "picoz_case (" in result.stdout and "picoz_other (" in result.stdout
    assert len(WORST.findall(result.stdout)) == 2


# LU.b

def test_n_plus_25_um_from_tie_fails(pdk_root, tmp_path):
    # nearest edge 25 um from the tie, farthest 27 um
    drawing = Drawing().box(ACTIV, 0, 0, 2, 2).tie(27, 0)
    result = check(pdk_root, drawing.write(tmp_path / "far.gds"))
    assert result.returncode == 1
    assert worst_distance(result.stdout) == pytest.approx(27.0, abs=0.02)
    places = violations(result.stdout, "LU.b")
    assert len(places) == 1
    assert "(0.000, 0.000) to (2.000, 2.000) um" in places[0]


@pytest.mark.parametrize("gap, code", [(19.9, 0), (20.1, 1)])
def test_limit_at_20_um(pdk_root, tmp_path, gap, code):
    # far edge of the N+ area at the gap from the tie
    drawing = Drawing().box(ACTIV, 0, 0, 1, 2).tie(gap, 0)
    result = check(pdk_root, drawing.write(tmp_path / "edge.gds"))
    assert result.returncode == code, result.stdout
    assert worst_distance(result.stdout) == pytest.approx(gap, abs=0.02)


def test_part_of_n_plus_beyond_20_um_fails(pdk_root, tmp_path):
    # A strip that touches the tie still fails where it runs past 20 um.
    drawing = Drawing().box(ACTIV, 2, 0, 30, 1).tie(0, 0, size=1.0)
    result = check(pdk_root, drawing.write(tmp_path / "strip.gds"))
    assert result.returncode == 1
    assert worst_distance(result.stdout) == pytest.approx(29.0, abs=0.02)
    places = violations(result.stdout, "LU.b")
    assert len(places) == 1
    assert re.search(r"\((2[01])\.\d+, 0\.000\) to \(30\.000, 1\.000\) um", places[0])


def test_tie_without_contact_does_not_count(pdk_root, tmp_path):
    drawing = Drawing().box(ACTIV, 0, 0, 2, 2)
    drawing.box(ACTIV, 5, 0, 7, 2).box(PSD, 4.8, -0.2, 7.2, 2.2).box(METAL1, 5.3, 0.3, 6.7, 1.7)
    result = check(pdk_root, drawing.write(tmp_path / "no_contact.gds"))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


def test_tie_inside_n_well_does_not_count(pdk_root, tmp_path):
    drawing = Drawing().box(ACTIV, 0, 0, 2, 2).tie(5, 0).box(NWELL, 4, -1, 8, 3)
    result = check(pdk_root, drawing.write(tmp_path / "well_tie.gds"))
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


def test_n_plus_inside_n_well_and_p_plus_are_not_checked(pdk_root, tmp_path):
    drawing = Drawing()
    # n-well tap and P+ source far from any substrate tie
    drawing.box(ACTIV, 0, 0, 2, 2).box(NWELL, -1, -1, 3, 3)
    drawing.box(ACTIV, 40, 0, 42, 2).box(PSD, 39.8, -0.2, 42.2, 2.2).box(NWELL, 39, -1, 43, 3)
    # nSD block over Activ is not N+
    drawing.box(ACTIV, 80, 0, 82, 2).box(NSD_BLOCK, 79.8, -0.2, 82.2, 2.2)
    result = check(pdk_root, drawing.write(tmp_path / "not_n_plus.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no N+ active outside an n-well" in result.stdout


# Wide-metal spacing

@pytest.mark.parametrize("layer, name, width, space, run, limit", [
    (METAL2, "Metal2", 1.0, 0.2, 5.0, 0.24),
    (METAL1, "Metal1", 0.5, 0.2, 5.0, 0.22),
    (TOPMETAL2, "TopMetal2", 6.0, 4.0, 60.0, 5.0),
    (METAL3, "Metal3", 12.0, 0.5, 12.0, 0.6),
])
def test_wide_lines_too_close_fail(pdk_root, tmp_path, layer, name, width, space, run, limit):
    drawing = Drawing().box(layer, 0, 0, width, run).box(layer, width + space, 0, 2 * width + space, run)
    result = check(pdk_root, drawing.write(tmp_path / "close.gds"))
    assert result.returncode == 1
    assert re.search(rf"{name} .*smallest space {space:.3f} um, limit {limit:g} um +FAIL", result.stdout)
    places = violations(result.stdout, name)
    assert len(places) == 1, result.stdout
    assert f"space {space:.3f} um" in places[0]
    assert f"({width:.3f}, 0.000) to ({width + space:.3f}, {run:.3f}) um" in places[0]


@pytest.mark.parametrize("description, boxes", [
    ("run of 0.8 um", [(0, 0, 1, 0.8), (1.2, 0, 2.2, 0.8)]),
    ("narrow lines", [(0, 0, 0.3, 5), (0.5, 0, 0.8, 5)]),
    ("line 0.39 um wide", [(0, 0, 0.39, 5), (0.61, 0, 1.0, 5)]),
])
def test_metal2_outside_the_rule_passes(pdk_root, tmp_path, description, boxes):
    drawing = Drawing()
    for box in boxes:
        drawing.box(METAL2, *box)
    result = check(pdk_root, drawing.write(tmp_path / "outside.gds"))
    assert result.returncode == 0, description + "\n" + result.stdout


def test_notch_beside_wide_line_fails(pdk_root, tmp_path):
    # two wide arms 0.2 apart, joined below: one polygon
    drawing = Drawing().box(METAL2, 0, 0, 1, 5).box(METAL2, 1.2, 0, 2.2, 5).box(METAL2, 0, -1, 2.2, 0)
    result = check(pdk_root, drawing.write(tmp_path / "notch.gds"))
    assert result.returncode == 1
    assert len(violations(result.stdout, "Metal2")) == 1


# Vias inside their metals

def test_top_via_out_of_its_metal5_pad_fails(pdk_root, tmp_path):
    # a 0.42 um TopVia1 on a 0.40 um Metal5 pad, as a via stack's pad would hold it
    drawing = Drawing().box(METAL5, 0.01, 0.01, 0.41, 0.41).box(TOPMETAL1, -1, -1, 1.42, 1.42)
    drawing.box(TOPVIA1, 0, 0, 0.42, 0.42)
    result = check(pdk_root, drawing.write(tmp_path / "top_via.gds"))
    assert result.returncode == 1
    assert re.search(r"TopVia1 +inside Metal5 and TopMetal1: 1 drawn, 1 outside +FAIL", result.stdout)
    places = violations(result.stdout, "TopVia1")
    assert [place.strip() for place in places] == ["violation: TopVia1 not wholly inside Metal5, (0.000, 0.000) to (0.420, 0.420) um"]


def test_via_past_the_metal_above_fails(pdk_root, tmp_path):
    # Metal2 ends 0.05 um short of the via's edge; the other via is in its pads
    drawing = Drawing().box(METAL1, 0, 0, 3, 0.4).box(METAL2, 0, 0, 0.35, 0.4).box(METAL2, 2, 0, 3, 0.4)
    drawing.box(VIA1, 0.21, 0.105, 0.4, 0.295).box(VIA1, 2.4, 0.105, 2.59, 0.295)
    result = check(pdk_root, drawing.write(tmp_path / "via1.gds"))
    assert result.returncode == 1
    assert re.search(r"Via1 +inside Metal1 and Metal2: 2 drawn, 1 outside +FAIL", result.stdout)
    assert [place.strip() for place in violations(result.stdout, "Via1")] == [
        "violation: Via1 not wholly inside Metal2, (0.210, 0.105) to (0.400, 0.295) um"]


def test_via_beside_its_metal_fails(pdk_root, tmp_path):
    # a Via1 on Metal1 with no Metal2 at all over it
    drawing = Drawing().box(METAL1, 0, 0, 0.4, 0.4).box(VIA1, 0.105, 0.105, 0.295, 0.295)
    result = check(pdk_root, drawing.write(tmp_path / "bare.gds"))
    assert result.returncode == 1
    assert len(violations(result.stdout, "Via1 not wholly inside Metal2")) == 1


# Files that can't be checked

def test_missing_file_fails(pdk_root, tmp_path):
    clean = clean_cell().write(tmp_path / "clean.gds")
    result = check(pdk_root, clean, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr
    assert "rules:" not in result.stdout


def test_garbled_file_fails(pdk_root, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    result = check(pdk_root, garbled)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_file_without_cell_fails(pdk_root, tmp_path):
    empty = db.Layout()
    path = tmp_path / "empty.gds"
    empty.write(str(path))
    result = check(pdk_root, path)
    assert result.returncode == 2
    assert "holds no cell" in result.stderr


def test_missing_layer_table_fails(tmp_path):
    clean = clean_cell().write(tmp_path / "clean.gds")
    result = check(str(tmp_path / "no_kit"), clean)
    assert result.returncode == 2
    assert "no layer table" in result.stderr


def test_no_arguments_fails(pdk_root):
    result = check(pdk_root)
    assert result.returncode == 2
    assert "usage" in result.stderr
