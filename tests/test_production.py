import csv
import shutil
from pathlib import Path

import pytest

from picoz import production, production_record
from picoz.model_cards import library
from picoz.model_fit import ModelParameters
from picoz.production_record import RecordError, Row
from conftest import stand_in_tree

ROOT = Path(__file__).resolve().parents[1]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

UNIT = 2e-6 / 68

ARRAY_PORTS = ("pg pc vr vn vbn slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 "
               "trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 iout vdd vss")
CELL_PORTS = {
    "picoz_core": "vr vn vss",
    "picoz_ota": "inp inn out vbn vdd vss",
    "picoz_startup": "pg vr vdd vss",
}

# Stand-in picoz_array: ideal trimmed output with temperature, supply and
# output conductance terms, so the figures can be checked against a closed form.
SCALE_TC = 50e-6
SCALE_SUPPLY = 0.01
SCALE_OUTPUT = 0.002


def stand_in_array(scale: float) -> str:
    legs = " + ".join(
        f"{weight}*(v(trim_n{bit},vss) < 0.5*v(vdd,vss) ? 1 : 0)"
        for bit, weight in zip(range(4, -1, -1), (16, 8, 4, 2, 1))
    )
    return (
        f"bout vdd iout i = {{{scale}*{UNIT}}} * (56 + {legs})"
        f" * (1 + {SCALE_TC}*(temper-27)) * (1 + {SCALE_SUPPLY}*(v(vdd,vss)-3.3))"
        f" * (1 + {SCALE_OUTPUT}*(v(vdd,iout)-1.7))"
    )


def stand_in_current(scale: float, code: int) -> float:
    # At 27 C and 3.3 V only the output term is left, with v(vdd,iout) = 1.7 V - I * 10 kOhm.
    ideal = scale * UNIT * (56 + code)
    return ideal / (1 + ideal * SCALE_OUTPUT * 10e3)


def card(tc1: float, supply_slope: float = 0.0) -> ModelParameters:
    """A model whose range comes from tc1 and the supply slope alone."""
    return ModelParameters(
        current_nominal=2e-6, tc1=tc1, tc2=0.0, tc3=0.0, supply_slope=supply_slope, output_slope=0.0,
        weight_base=56 / 68, weight_bits=tuple(w / 68 for w in (1, 2, 4, 8, 16)),
        bias_current=5e-6, bias_tc=0.0, bias_tc2=0.0, bias_supply_slope=0.1, bias_supply_tc=0.0,
        start_knee=1.0, start_width=0.2, bias_knee=1.0, bias_width=0.4, diode_current=3e-13, diode_emission=1.6,
    )


# tt rises 1e-4 per C, ss_cold falls 2e-4 per C: the range is ss_cold's at both ends.
CARDS = {"tt": card(1e-4), "ss_cold": card(-2e-4), "ff_hot": card(0.0, supply_slope=0.01)}
LEAST = 1 - 2e-4 * 73
GREATEST = 1 + 2e-4 * 67


def write_cards(root: Path, cards: dict[str, ModelParameters] = CARDS) -> Path:
    path = root / production.CARDS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library({corner: parameters.card("picoz_fit") for corner, parameters in cards.items()}, "abc"))
    return path


@pytest.fixture
def cards_root(tmp_path):
    root = tmp_path / "cards_root"
    write_cards(root)
    return root


def cells_text(array_body: str) -> str:
    cells = [f".subckt {name} {ports}\nrtie {ports.split()[0]} vss 1e6\n.ends {name}"
             for name, ports in CELL_PORTS.items()]
    cells.append(f".subckt picoz_array {ARRAY_PORTS}\n{array_body}\n.ends picoz_array")
    return "\n\n".join(cells) + "\n"


@pytest.fixture
def stand_in(tmp_path):
    """Design tree whose picoz holds only picoz_array; returns the tree."""

    def make(scale: float) -> Path:
        root = tmp_path / "root"
        for folder in ("build", "benches", "circuits", "signoff"):
            (root / folder).mkdir(parents=True, exist_ok=True)
        for name in ("benches/drive.spice", "benches/operating_point.spice",
                     "signoff/picoz.limits.toml", "signoff/picoz.toml"):
            shutil.copyfile(ROOT / name, root / name)
        (root / "build" / "picoz.spice").write_text(
            ".subckt picoz iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss\n"
            f"xarray {ARRAY_PORTS} picoz_array\n.ends\n"
        )
        text = cells_text(stand_in_array(scale))
        for name in production.CELLS:
            start = text.index(f".subckt {name} ")
            end = text.index(f".ends {name}") + len(f".ends {name}")
            (root / "circuits" / f"{name}.spice").write_text(text[start:end] + "\n")
        write_cards(root)
        return root

    return make


def run_command(entry, *arguments, root=None):
    variables = {"PICOZ_ROOT": str(root)} if root else {}
    return entry("production", *arguments, signoff_dir=None, **variables)


def csv_row(stdout: str) -> dict:
    rows = list(csv.DictReader(stdout.splitlines()))
    assert len(rows) == 1
    return rows[0]


def assert_refused(result, code, message):
    assert result.returncode == code, result.stderr
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


# Code from a measured current

def test_current_code_and_prediction(entry, cards_root):
    # 68 * 2.00 / 2.20 - 56 = 5.818, so code 6; pins are the inverted 00110.
    result = run_command(entry, "--current", "2.2e-6", root=cards_root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "code       6" in lines
    assert "pins       trim_n4..trim_n0 11001" in lines
    assert "predicted  2.00588 uA (+0.294 %)" in lines
    # 1.0029412 * (1 -+ 0.0025), then times ss_cold's 0.9854 and 1.0134
    assert "band       +0.043 to +0.545 % with the legs' mismatch (±0.25 %)" in lines
    assert ("range      -1.417 to +1.892 % over -40 to 100 C, 2.97 to 3.63 V, 1.0 to 2.2 V "
            "(model cards tt, ss_cold, ff_hot)") in lines
    assert "measured " not in result.stdout


def test_current_csv(entry, cards_root):
    result = run_command(entry, "--current", "2.2e-6", "--csv", root=cards_root)
    assert result.returncode == 0, result.stderr
    row = csv_row(result.stdout)
    assert row["code"] == "6"
    assert row["pins"] == "11001"
    predicted = 2.2 * 62 / 68 / 2
    assert float(row["predicted_a"]) == pytest.approx(2.2e-6 * 62 / 68, rel=1e-9)
    assert float(row["predicted_error_pct"]) == pytest.approx((predicted - 1) * 100, rel=1e-8)
    assert float(row["band_low_pct"]) == pytest.approx((predicted * 0.9975 - 1) * 100, rel=1e-8)
    assert float(row["band_high_pct"]) == pytest.approx((predicted * 1.0025 - 1) * 100, rel=1e-8)
    assert float(row["range_low_pct"]) == pytest.approx((predicted * 0.9975 * LEAST - 1) * 100, rel=1e-8)
    assert float(row["range_high_pct"]) == pytest.approx((predicted * 1.0025 * GREATEST - 1) * 100, rel=1e-8)
    assert row["measured_a"] == row["measured_error_pct"] == ""


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt"), ("ss_cold", "tt")])
def test_band_widest_card_in_any_order(order):
    choice = production.trim_code(2.2e-6)
    band = production.error_band(choice, {corner: CARDS[corner] for corner in order})
    predicted = 1 + choice.error_pct / 100
    assert band.range_low_pct == pytest.approx((predicted * 0.9975 * LEAST - 1) * 100, rel=1e-10)
    assert band.range_high_pct == pytest.approx((predicted * 1.0025 * GREATEST - 1) * 100, rel=1e-10)
    assert band.corners == order


def test_band_supply_slope_alone():
    # ff_hot's card: 1 % per volt, so 3.63 V gives +0.33 % and 2.97 V -0.33 %, at any code
    low, high = production.condition_spread(CARDS["ff_hot"], 31)
    assert (low, high) == pytest.approx((1 - 0.0033, 1 + 0.0033), rel=1e-12)


@pytest.mark.parametrize("current, code", [(1.56e-6, 31), (2.44e-6, 0), (2.00e-6, 12),
                                           (1.554286e-6, 31), (2.450450e-6, 0)])
def test_reach_edges_accepted(current, code):
    # 68 * 2 / 1.56 - 56 = 31.18 and 68 * 2 / 2.44 - 56 = -0.26: within half a code of the ends.
    # The printed ends of the reach are taken too.
    assert production.trim_code(current).code == code


@pytest.mark.parametrize("current", [1.55e-6, 2.46e-6, 0.6e-6, 4.9e-6, 6e-6, 1.554285e-6, 2.450451e-6, 2.4505e-6])
def test_reach_refused(current):
    # 31.74 and -0.72 codes: clamped a code's half step or more short
    with pytest.raises(production.OutOfReach):
        production.trim_code(current)


def test_reach_limits():
    low, high = production.reach_limits()
    assert low == pytest.approx(2e-6 * 68 / 87.5, rel=1e-12)
    assert high == pytest.approx(2e-6 * 68 / 55.5, rel=1e-12)
    # 1.5542857 and 2.4504505 uA, rounded inwards
    assert production.reach_text() == "1.554286 to 2.450450 uA"


# Refusals

@pytest.mark.parametrize("arguments, message", [
    ((), "give a measured current"),
    (("--current", "2e-6", "--corner", "tt"), "not both"),
    (("--current", "2.2uA"), "not a number"),
    (("--current", "nan"), "not finite"),
    (("--current=-inf",), "not finite"),
    (("--current", "1_0e-7"), "plain decimal"),
    (("--current=-2e-6",), "not positive"),
    (("--current", "2e-6", "--sample", "3"), "--sample needs a simulated part"),
    (("--current", "2e-6", "--cells", "cells.spice"), "--cells needs a simulated part"),
    (("--corner", "fast"), "unknown corner 'fast'"),
    (("--corner", "tt", "--sample", "-1"), "sample -1 is negative"),
    (("--corner", "tt", "--sample", "two"), "not a whole number"),
    (("--corner", "tt", "--cells", "/absent/cells.spice"), "does not exist"),
    (("--current",), "expected one argument"),
])
def test_refused_input(entry, arguments, message):
    assert_refused(run_command(entry, *arguments), production.EXIT_REFUSED, message)


@pytest.mark.parametrize("current", ["1.5e-6", "2.5e-6", "2.4505e-6"])
def test_refused_outside_reach(entry, current):
    result = run_command(entry, "--current", current)
    assert_refused(result, production.EXIT_OUT_OF_REACH, "part outside trim reach")
    assert "reach 1.554286 to 2.450450 uA" in result.stderr


@pytest.mark.parametrize("current", ["2.0", "2e-3", "9e-6", "0.4e-6", "2.2"])
def test_refused_outside_plausible_window(entry, current):
    # A reading in the wrong unit is bad input, not a part out of reach.
    assert_refused(run_command(entry, "--current", current), production.EXIT_REFUSED,
                   f"current {current} A is no reading of a part at code 12, which lies between 0.5 and 5 uA")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tc1=0.0001", "tc1=nan"), "not finite"),
    (lambda text: text.replace("tc1=0.0001", "tc1=1e-4x"), "not a number"),
    (lambda text: text.replace(" diode_emission=1.6", "", 1), "expected the parameters"),
    (lambda text: text.replace(".endl tt\n", "", 1), "not a card library line"),
    (lambda text: text.replace(".endl ff_hot\n", ""), "has no .endl"),
    (lambda text: "* nothing\n", "no corner sections"),
    (lambda text: text + "garbage\n", "not a card library line"),
])
def test_garbled_cards_fail(entry, cards_root, edit, message):
    path = cards_root / production.CARDS
    path.write_text(edit(path.read_text()))
    assert_refused(run_command(entry, "--current", "2.2e-6", root=cards_root), production.EXIT_FAILED, message)


def test_missing_cards_fail(entry, tmp_path):
    (tmp_path / "empty").mkdir()
    assert_refused(run_command(entry, "--current", "2.2e-6", root=tmp_path / "empty"), production.EXIT_FAILED,
                   "cannot read model cards")


@pytest.mark.parametrize("text, message", [
    ("", "defines no picoz_core"),
    ("\x00\xff", "not a readable text netlist"),
    (cells_text("rleak vdd iout 1e12").replace(".ends picoz_ota", ""), "without .ends"),
    (cells_text("rleak vdd iout 1e12").replace(".subckt picoz_startup pg vr", ".subckt picoz_startup vr pg"),
     "picoz_startup has ports vr pg vdd vss"),
    (cells_text("rleak vdd iout 1e12") + ".ends\n", ".ends without .subckt"),
])
def test_refused_cells(entry, tmp_path, text, message):
    cells = tmp_path / "cells.spice"
    cells.write_bytes(text.encode("latin-1"))
    assert_refused(run_command(entry, "--corner", "tt", "--cells", str(cells)),
                   production.EXIT_REFUSED, message)


# Headers

def test_header_mismatch_sample(tmp_path):
    corner = production.read_corners(ROOT / production.LIMITS)["ss_cold"]
    text = production.header_text(production.Part(corner, 7), "method=gear", tmp_path)
    models = tmp_path / production.MODELS
    lines = text.splitlines()
    for line in [
        f".lib {models}/cornerMOSlv.lib mos_ss_mismatch",
        f".lib {models}/cornerMOShv.lib mos_ss_mismatch",
        f".lib {models}/cornerRES.lib res_bcs_mismatch",
        f".lib {models}/cornerCAP.lib cap_wcs_mismatch",
        f".lib {models}/cornerHBT.lib hbt_wcs_mismatch",
        f".lib {models}/cornerDIO.lib dio_ss",
        ".option seed=7 method=gear",
        ".temp 27",
        ".param vdd=3.3",
    ]:
        assert line in lines


def test_header_corner_alone(tmp_path):
    corner = production.read_corners(ROOT / production.LIMITS)["tt"]
    lines = production.header_text(production.Part(corner, 0), "", tmp_path).splitlines()
    models = tmp_path / production.MODELS
    assert f".lib {models}/cornerMOShv.lib mos_tt" in lines
    assert f".lib {models}/cornerRES.lib res_typ" in lines
    assert f".lib {models}/cornerDIO.lib dio_tt" in lines
    assert ".option seed=1" in lines
    assert not any("mismatch" in line for line in lines)


def test_locked_corners():
    corners = production.read_corners(ROOT / production.LIMITS)
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert corners["ff_hot"] == production.Corner("ff_hot", "ff", "wcs", "bcs", "bcs")


# Record

def row(corner, sample, predicted, measured):
    return Row(corner, sample, 2e-6, 12, "10011", predicted, measured, "schematic", predicted - 0.25, predicted + 0.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_record_worst_either_order(order):
    rows = [row("tt", 1, +0.5, -0.9), row("ff_hot", 2, -0.7, +0.3)]
    rows = [rows[index] for index in order]
    predicted, predicted_row = production_record.worst(rows, "predicted_error_pct")
    measured, measured_row = production_record.worst(rows, "measured_error_pct")
    assert (predicted, predicted_row.corner) == (-0.7, "ff_hot")
    assert (measured, measured_row.corner) == (-0.9, "tt")
    text = production_record.table(rows, "abc", 1.0, "2026-12-25 13:00 UTC")
    assert "Worst predicted error -0.700 % (ff_hot sample 2), worst measured error -0.900 % (tt sample 1)" in text
    # tt sample 1 lies 1.4 % off its prediction, ff_hot sample 2 1.0 %
    assert "in the predicted band with the legs' mismatch for 0 of 2 parts" in text
    assert "| ff_hot | 2 | 2.00000 | 12 | 10011 | -0.700 | -0.950 to -0.450 | +0.300 |" in text


def test_record_band_count():
    rows = [row("tt", 1, 0.5, 0.6), row("tt", 2, 0.5, 0.76), row("tt", 3, -0.5, -0.75)]
    text = production_record.table(rows, "abc", 1.0, "2026-12-25 13:00 UTC")
    assert "for 2 of 3 parts" in text


def test_record_names_date_view_and_layout_commit():
    rows = [Row("tt", 1, 2e-6, 12, "10011", 0.1, 0.2, "cells build/model_cards/spec/model/tt/cells.spice", -0.15, 0.35)]
    text = production_record.table(rows, "4d03797", 5.3, "2026-12-25 13:00 UTC", "1bd4e68")
    assert ("(`make production-record`) on 2026-12-25 13:00 UTC at commit 4d03797, in 5.3 minutes; do not edit. "
            "View: cells build/model_cards/spec/model/tt/cells.spice, extracted from the layout at commit 1bd4e68."
            ) in text
    schematic = production_record.table([Row("tt", 1, 2e-6, 12, "10011", 0.1, 0.2, "schematic", -0.15, 0.35)],
                                        "4d03797", 5.3, "2026-12-25 13:00 UTC")
    assert "View: schematic." in schematic


def test_record_layout_commit():
    head = production_record.layout_commit("HEAD", ROOT)
    assert head and all(character in "0123456789abcdef" for character in head)
    with pytest.raises(RecordError, match="no commit"):
        production_record.layout_commit("nosuchcommit", ROOT)


@pytest.mark.parametrize("arguments", [["--cells", "cells.spice"], ["--layout-commit", "HEAD"]])
def test_record_cells_need_layout_commit(arguments, capsys):
    assert production_record.main(arguments) == 2
    assert "go together" in capsys.readouterr().err


def test_cells_view_relative_to_the_repository(tmp_path):
    assert production.relative_path(ROOT / "build" / "cells.spice", ROOT) == "build/cells.spice"
    assert production.relative_path(tmp_path / "cells.spice", ROOT) == str(tmp_path / "cells.spice")


def test_record_row():
    output = "\n".join([
        ",".join(production.CSV_COLUMNS),
        # the two-temperature columns are empty in the one-point form
        "ss_cold sample 7,ss_cold,7,schematic,2.3e-06,1,11110,1.98e-06,-0.8,-1.05,-0.55,-2.1,0.4,1.99e-06,-0.7"
        + "," * (len(production.CSV_COLUMNS) - 15),
    ])
    parsed = production_record.parse_row("ss_cold", 7, output)
    assert (parsed.code, parsed.pins, parsed.measured_error_pct) == (1, "11110", -0.7)
    assert (parsed.band_low_pct, parsed.band_high_pct, parsed.in_band) == (-1.05, -0.55, True)
    with pytest.raises(RecordError, match="band_low_pct: not a number"):
        production_record.parse_row("ss_cold", 7, output.replace("-1.05", "x"))
    with pytest.raises(RecordError, match="output is for"):
        production_record.parse_row("ss_cold", 8, output)
    with pytest.raises(RecordError, match="not finite"):
        production_record.parse_row("ss_cold", 7, output.replace("-0.7", "nan"))
    with pytest.raises(RecordError, match="not a number"):
        production_record.parse_row("ss_cold", 7, output.replace("-0.7", ""))
    with pytest.raises(RecordError, match="one CSV header"):
        production_record.parse_row("ss_cold", 7, output + "\n" + output.splitlines()[1])


# Whole path on a stand-in macro

@needs_ngspice
def test_simulated_part_stand_in(entry, stand_in, tmp_path):
    # 0.93 * 2.00 uA: 68 * 2 / 1.86 - 56 = 17.1, so code 17
    root = stand_in(0.93)
    out = tmp_path / "part"
    result = run_command(entry, "--corner", "ss_cold", "--sample", "3", "--out", str(out), "--csv", root=root)
    assert result.returncode == 0, result.stderr
    values = csv_row(result.stdout)
    untrimmed = stand_in_current(0.93, 12)
    # The 1 TOhm shunts of the DC benches move the current by about 1e-6 of itself.
    assert float(values["untrimmed_a"]) == pytest.approx(untrimmed, rel=1e-5)
    assert values["code"] == "17"
    assert values["pins"] == "01110"
    assert float(values["predicted_a"]) == pytest.approx(untrimmed * 73 / 68, rel=1e-5)
    assert float(values["measured_a"]) == pytest.approx(stand_in_current(0.93, 17), rel=1e-5)
    assert float(values["measured_error_pct"]) == pytest.approx(
        (stand_in_current(0.93, 17) / 2e-6 - 1) * 100, abs=1e-3)
    assert (values["corner"], values["sample"], values["view"]) == ("ss_cold", "3", "schematic")
    header = (out / "header.spice").read_text()
    assert "mos_ss_mismatch" in header and ".option seed=3" in header


@needs_ngspice
def test_cells_file_stand_in(entry, stand_in, tmp_path):
    # The cells file's array is 1.07 * 2.00 uA: 68 * 2 / 2.14 - 56 = 7.55, so code 8.
    root = stand_in(0.93)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text(stand_in_array(1.07)))
    result = run_command(entry, "--corner", "tt", "--cells", str(cells), root=root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert f"view       cells file: {cells}" in lines
    assert "code       8" in lines
    measured = [line.split() for line in lines if line.startswith("measured ")]
    assert len(measured) == 1 and measured[0][-2:] == ["code", "8"]
    assert float(measured[0][1]) == pytest.approx(stand_in_current(1.07, 8) * 1e6, abs=2e-5)


@needs_ngspice
def test_simulated_part_outside_reach(entry, stand_in):
    result = run_command(entry, "--corner", "tt", root=stand_in(0.75))
    assert_refused(result, production.EXIT_OUT_OF_REACH, "tt sample 0: 1.49995")


@needs_ngspice
def test_failed_simulation(entry, stand_in, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text("xmissing vdd iout nosuchcell"))
    result = run_command(entry, "--corner", "tt", "--cells", str(cells), root=stand_in(1.0))
    assert_refused(result, production.EXIT_FAILED, "SimulationError")


@needs_ngspice
def test_record_part_stand_in(stand_in, tmp_path):
    root = stand_in(0.93)
    part = production_record.run_part("ff_hot", 2, tmp_path / "part", None, root)
    assert (part.corner, part.sample, part.code) == ("ff_hot", 2, 17)
    assert part.measured_error_pct == pytest.approx((stand_in_current(0.93, 17) / 2e-6 - 1) * 100, abs=1e-3)
    with pytest.raises(RecordError, match="exit 3"):
        production_record.run_part("ff_hot", 2, tmp_path / "low", None, stand_in(0.75))


# Two-temperature form
#
# Synthetic cards: linear in temperature (tc2 = tc3 = 0), tc1 moving by 680 ppm/C
# per unit of x and the gain by 68 % per unit of x, where x = (word - 18) / 68.
# So each slope word moves the part's tc1 by exactly 10 ppm/C and its 27 C
# current by 1 % of the current at word 18. The cards' chords at the nominal
# word are their tc1, and a part's chord between them gives it tc1 = chord:
#   tc1(word) = chord + 10 ppm/C (word - 18),  box TC = |tc1| / (1 + 3 tc1)
# (the mean of T - 27 C over -40 to 100 C is 3 C).

PER_WORD = 10e-6


def slope_card(tc1: float, supply_slope: float = 0.0, output_slope: float = 0.0) -> ModelParameters:
    base = card(tc1, supply_slope)
    values = base.values()
    values.update(output_slope=output_slope, tc1_x1=PER_WORD * 68, gain_x1=0.01 * 68)
    return ModelParameters.from_values(values)


# "cold" falls, "warm" rises; the cold card gives the widest supply range, the warm one the output's.
SLOPE_CARDS = {"warm": slope_card(220e-6, output_slope=0.002), "cold": slope_card(-180e-6, supply_slope=0.01)}


def hot_reading(current_27: float, chord: float, hot_temp: float = 90.0) -> str:
    return f"{current_27 * (1 + chord * (hot_temp - 27)):.10g}"


def box_tc_ppm(tc1: float) -> float:
    return abs(tc1) / (1 + 3 * tc1) * 1e6


@pytest.fixture
def slope_root(tmp_path):
    root = tmp_path / "slope_root"
    write_cards(root, SLOPE_CARDS)
    return root


def test_two_temperature_word(entry, slope_root):
    # Chord +104 ppm/C: words 8 and 7 leave +4 and -6 ppm/C, so word 8 (pins 110111), with the
    # part 0.71 of the way from the cold card (-180) to the warm one (+220). Its 27 C current is
    # 10 words of 1 % below 2.0 uA.
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot_reading(2.0e-6, 104e-6),
                         root=slope_root)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "part       measured",
        "untrimmed  2.00000 uA at code 12, slope word 18, 27 C, 3.3 V, 1.6 V compliance (+0.000 %)",
        "hot        2.01310 uA at code 12, slope word 18, 90 C, 3.3 V, 1.6 V compliance (+0.655 % from 27 C)",
        "curve      chord +104.00 ppm/C, cards 0.290 cold + 0.710 warm",
        "word       8",
        "word pins  slope_n5..slope_n0 110111",
        f"word tc    {box_tc_ppm(4e-6):.2f} ppm/C predicted box TC over -40 to 100 C",
        "word 27 C  1.80000 uA predicted at slope word 8, 27 C, 3.3 V, 1.6 V compliance (-10.000 % from slope word 18)",
    ]


def test_two_temperature_hot_temp(entry, slope_root):
    # The same chord read at 70 C gives the same word. Taken as a 90 C reading, the chord is
    # 104 * 43 / 63 = 71 ppm/C, and word 11 follows.
    hot = hot_reading(2.0e-6, 104e-6, 70.0)
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot, "--hot-temp", "70", root=slope_root)
    assert result.returncode == 0, result.stderr
    assert "word       8" in result.stdout.splitlines()
    assert "at code 12, slope word 18, 70 C, 3.3 V" in result.stdout
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot, root=slope_root)
    assert result.returncode == 0, result.stderr
    # 71 ppm/C: word 11 leaves +1 ppm/C
    assert "word       11" in result.stdout.splitlines()


@pytest.mark.parametrize("chord, word, tc1", [
    (0.0, 18, 0.0),            # between the cards, already flat
    (-180e-6, 36, 0.0),        # on the cold card
    (216e-6, 0, 36e-6),        # beyond the warm card: tilted, word 0 leaves 216 - 180
    (-499e-6, 63, -49e-6),     # beyond the cold card: word 63 leaves -49 ppm/C, 49.007 ppm/C box
])
def test_two_temperature_words(slope_root, chord, word, tc1):
    current_hot = float(hot_reading(2.0e-6, chord))
    cards = production.read_cards(slope_root / production.CARDS)
    choice = production.slope_word(2.0e-6, current_hot, 90.0, cards)
    assert choice.word == word
    assert choice.predicted_tc_ppm == pytest.approx(box_tc_ppm(tc1), abs=1e-3)
    assert choice.predicted_a == pytest.approx(2.0e-6 * (1 + 0.01 * (word - 18)), rel=1e-9)


def test_two_temperature_code(entry, slope_root):
    # 1.80 uA read at word 8: 68 * 2.0 / 1.8 - 56 = 19.56, so code 20, predicted 1.8 * 76 / 68.
    hot = hot_reading(2.0e-6, 104e-6)
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot, "--slope-current", "1.80e-6",
                         root=slope_root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    predicted = 1.8 * 76 / 68 / 2
    low, high = predicted * 0.9975, predicted * 1.0025
    # The part's curve at word 8, 1 + 4e-6 (T - 27): 1 - 4e-6 * 67 at -40 C, 1 + 4e-6 * 73 at 100 C.
    # The cold card's supply slope (0.33 % at the ends) is wider than the warm card's output
    # slope (0.12 %).
    least = (1 - 4e-6 * 67) * (1 - 0.0033)
    greatest = (1 + 4e-6 * 73) * (1 + 0.0033)
    assert lines[8:] == [
        "word read  1.80000 uA at slope word 8 (+0.000 % from the prediction)",
        "code       20",
        "pins       trim_n4..trim_n0 01011",
        f"predicted  2.01176 uA ({(predicted - 1) * 100:+.3f} %)",
        f"band       {(low - 1) * 100:+.3f} to {(high - 1) * 100:+.3f} % with the legs' mismatch (±0.25 %)",
        f"range      {(low * least - 1) * 100:+.3f} to {(high * greatest - 1) * 100:+.3f} % over -40 to 100 C, "
        "2.97 to 3.63 V, 1.0 to 2.2 V (the part's curve at slope word 8, supply and output slopes of "
        "model cards warm, cold)",
    ]
    assert "measured " not in result.stdout


def test_two_temperature_csv(entry, slope_root):
    hot = hot_reading(2.0e-6, 104e-6)
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot, "--slope-current", "1.81e-6",
                         "--csv", root=slope_root)
    assert result.returncode == 0, result.stderr
    row = csv_row(result.stdout)
    assert tuple(row) == production.CSV_COLUMNS
    # 68 * 2.0 / 1.81 - 56 = 19.14: code 19
    assert (row["slope_word"], row["slope_pins"], row["code"], row["pins"]) == ("8", "110111", "19", "01100")
    assert float(row["hot_temp_c"]) == 90
    assert float(row["hot_a"]) == pytest.approx(float(hot), rel=1e-9)
    assert float(row["untrimmed_a"]) == 2.0e-6
    assert float(row["predicted_tc_ppm"]) == pytest.approx(box_tc_ppm(4e-6), rel=1e-6)
    assert float(row["word_predicted_a"]) == pytest.approx(1.8e-6, rel=1e-9)
    assert float(row["word_a"]) == 1.81e-6
    assert float(row["word_off_pct"]) == pytest.approx((1.81 / 1.8 - 1) * 100, rel=1e-8)
    assert float(row["predicted_a"]) == pytest.approx(1.81e-6 * 75 / 68, rel=1e-9)
    assert row["curve"] == "chord +104.00 ppm/C, cards 0.290 cold + 0.710 warm"
    assert row["measured_a"] == row["measured_tc_ppm"] == ""


def test_two_temperature_csv_without_slope_current(entry, slope_root):
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot_reading(2.0e-6, 104e-6), "--csv",
                         root=slope_root)
    assert result.returncode == 0, result.stderr
    row = csv_row(result.stdout)
    assert row["slope_word"] == "8"
    assert row["code"] == row["pins"] == row["predicted_a"] == row["word_a"] == row["range_low_pct"] == ""


def test_one_point_csv_leaves_the_new_columns_empty(entry, cards_root):
    result = run_command(entry, "--current", "2.2e-6", "--csv", root=cards_root)
    row = csv_row(result.stdout)
    assert row["code"] == "6"
    assert all(row[column] == "" for column in production.CSV_COLUMNS[15:])


@pytest.mark.parametrize("arguments, message", [
    (("--hot-current", "2e-6"), "give a measured current"),
    (("--two-point",), "give a measured current"),
    (("--current", "2e-6", "--hot-temp", "70"), "--hot-temp needs the hot reading (--hot-current)"),
    (("--current", "2e-6", "--slope-current", "2e-6"), "--slope-current needs the hot reading (--hot-current)"),
    (("--current", "2e-6", "--two-point"), "--two-point needs a simulated part (--corner)"),
    (("--current", "2e-6", "--hot-current", "2e-6", "--two-point"), "--two-point needs a simulated part"),
    (("--corner", "tt", "--hot-current", "2e-6"), "--hot-current needs a measured part (--current)"),
    (("--corner", "tt", "--slope-current", "2e-6"), "--slope-current needs a measured part (--current)"),
    (("--corner", "tt", "--hot-temp", "70"), "--hot-temp needs the two-temperature form (--two-point)"),
    (("--corner", "tt", "--two-point", "--hot-temp", "40"), "hot temperature 40 C outside 50 to 100 C"),
    (("--corner", "tt", "--two-point", "--hot-temp", "x"), "not a number"),
    (("--corner", "fast", "--two-point"), "unknown corner 'fast'"),
    (("--corner", "tt", "--two-point", "--sample", "-2"), "sample -2 is negative"),
    (("--current", "2e-6", "--hot-current"), "expected one argument"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--hot-temp", "49.9"), "hot temperature 49.9 C outside"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--hot-temp", "100.01"), "hot temperature 100.01 C outside"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--hot-temp", "27"), "outside 50 to 100 C"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--hot-temp", "hot"), "hot temperature: not a number"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--hot-temp", "nan"), "hot temperature: not finite"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--hot-temp", "9_0"), "not a plain decimal"),
    (("--current", "2e-6", "--hot-current", "2.1"), "hot current 2.1 A is no reading of a part at code 12"),
    (("--current", "2e-6", "--hot-current", "0.4e-6"), "hot current 0.4e-6 A is no reading"),
    (("--current", "2e-6", "--hot-current", "2.1uA"), "hot current: not a number"),
    (("--current", "2e-6", "--hot-current", "1_0e-7"), "hot current '1_0e-7' is not a plain decimal"),
    (("--current", "2e-6", "--hot-current=-2e-6"), "hot current -2e-6 A is not positive"),
    (("--current", "2e-6", "--hot-current", "inf"), "hot current: not finite"),
    (("--current", "2", "--hot-current", "2.1e-6"), "current 2 A is no reading"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--slope-current", "6e-6"),
     "slope current 6e-6 A is no reading of a part"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--slope-current", "2,1e-6"), "slope current: not a number"),
    (("--current", "2e-6", "--hot-current", "2.1e-6", "--slope-current", "0x1p-19"), "slope current: not a number"),
])
def test_two_temperature_refused_input(entry, arguments, message):
    # Refused before any card is read: the repository's cards are not needed.
    assert_refused(run_command(entry, *arguments), production.EXIT_REFUSED, message)


@pytest.mark.parametrize("reading, off", [("1.86e-6", "+3.33"), ("1.74e-6", "-3.33")])
def test_two_temperature_slope_reading_refused(entry, slope_root, reading, off):
    # The prediction at word 8 is 1.80 uA; a reading more than 3 % off is no reading of that part there.
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot_reading(2.0e-6, 104e-6),
                         "--slope-current", reading, root=slope_root)
    assert_refused(result, production.EXIT_REFUSED, f"slope current: reading {reading.replace('e-6', 'e-06')} A "
                                                    f"at slope word 8 is {off} % from the predicted 1.8e-06 A")


@pytest.mark.parametrize("reading", ["1.85e-6", "1.75e-6"])
def test_two_temperature_slope_reading_inside_window(entry, slope_root, reading):
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot_reading(2.0e-6, 104e-6),
                         "--slope-current", reading, root=slope_root)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("chord, message", [
    # word 0 leaves +220 ppm/C beyond the warm card, word 63 -50 ppm/C beyond the cold one
    (400e-6, "219.85 ppm/C at slope word 0"),
    (-500e-6, "50.01 ppm/C at slope word 63"),
])
def test_two_temperature_slope_out_of_reach(entry, slope_root, chord, message):
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot_reading(2.0e-6, chord),
                         "--slope-current", "2.0e-6", root=slope_root)
    assert_refused(result, production.EXIT_OUT_OF_REACH, "part outside trim reach")
    assert message in result.stderr
    assert "lies at an end of words 0 to 63 and over 50 ppm/C" in result.stderr


def test_two_temperature_slope_at_end_in_reach(entry, slope_root):
    # -499 ppm/C: word 63 leaves -49 ppm/C, a box TC of 49.007 ppm/C, inside the 50.
    result = run_command(entry, "--current", "2.0e-6", "--hot-current", hot_reading(2.0e-6, -499e-6),
                         root=slope_root)
    assert result.returncode == 0, result.stderr
    assert "word       63" in result.stdout.splitlines()
    assert "word tc    49.01 ppm/C" in result.stdout


@pytest.mark.parametrize("current, chord, reading", [
    # -100 ppm/C: word 28 flattens the part and adds 10 %: 2.5 uA becomes 2.75, beyond 2.45 uA.
    ("2.5e-6", -100e-6, "2.75e-6"),
    # +100 ppm/C: word 8 takes 10 % off: 1.7 uA becomes 1.53, under 1.554 uA.
    ("1.7e-6", 100e-6, "1.53e-6"),
])
def test_two_temperature_code_out_of_reach(entry, slope_root, current, chord, reading):
    result = run_command(entry, "--current", current, "--hot-current", hot_reading(float(current), chord),
                         "--slope-current", reading, root=slope_root)
    assert_refused(result, production.EXIT_OUT_OF_REACH, "part outside trim reach: at slope word")
    assert "reach 1.554286 to 2.450450 uA" in result.stderr


def test_two_temperature_word_in_reach_without_code(entry, slope_root):
    # The same part without its reading at the word: the word alone, no code yet.
    result = run_command(entry, "--current", "2.5e-6", "--hot-current", hot_reading(2.5e-6, -100e-6),
                         root=slope_root)
    assert result.returncode == 0, result.stderr
    assert "word       28" in result.stdout.splitlines()
    assert not any(line.startswith(("word read ", "code ", "pins ")) for line in result.stdout.splitlines())


# Two-temperature form on a stand-in macro: the output moves with the slope word as the
# synthetic cards say, so the procedure's word, code and box TC can be worked out.

def slope_stand_in_array(scale: float, chord: float) -> str:
    word = " + ".join(f"{2**bit}*(v(slope_n{bit},vss) < 0.5*v(vdd,vss) ? 1 : 0)" for bit in range(5, -1, -1))
    legs = " + ".join(
        f"{weight}*(v(trim_n{bit},vss) < 0.5*v(vdd,vss) ? 1 : 0)"
        for bit, weight in zip(range(4, -1, -1), (16, 8, 4, 2, 1))
    )
    return (
        f"bout vdd iout i = {{{scale}*{UNIT}}} * (56 + {legs})"
        f" * (1 + 0.01*(({word}) - 18))"
        f" * (1 + ({chord} + {PER_WORD}*(({word}) - 18))*(temper-27))"
    )


@needs_ngspice
def test_two_point_stand_in(entry, stand_in, tmp_path):
    # Chord +104 ppm/C: word 8, 0.9 of 2.0 uA at 27 C, code 20, then 1.8 * 76 / 68 uA with
    # +4 ppm/C left, a box TC of 4.0 ppm/C.
    root = stand_in(1.0)
    (root / "circuits" / "picoz_array.spice").write_text(
        f".subckt picoz_array {ARRAY_PORTS}\n{slope_stand_in_array(1.0, 104e-6)}\n.ends picoz_array\n")
    write_cards(root, SLOPE_CARDS)
    out = tmp_path / "two_point"
    result = run_command(entry, "--corner", "ss_cold", "--sample", "2", "--two-point", "--out", str(out), root=root)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "part       ss_cold: mos ss, res bcs, cap wcs, hbt wcs; mismatch sample 2 (seed 2)"
    assert "word       8" in lines
    assert "code       20" in lines
    measured = [line for line in lines if line.startswith("measured ")]
    assert measured == [f"measured   {1.8 * 76 / 68:.5f} uA ({(1.8 * 76 / 68 / 2 - 1) * 100:+.3f} %) "
                        "at code 20, slope word 8"]
    # The stand-in's output conductance and the shunts move the reading by about 1e-6 of itself.
    read = [line for line in lines if line.startswith("word read ")]
    assert len(read) == 1 and read[0].startswith("word read  1.80000 uA at slope word 8 (")
    assert read[0].endswith("0.000 % from the prediction)")
    tc = [line for line in lines if line.startswith("box tc ")]
    assert tc == [f"box tc     {box_tc_ppm(4e-6):.2f} ppm/C over -40 to 100 C at 3.3 V, 1.6 V compliance, "
                  f"slope word 8, code 20 (predicted {box_tc_ppm(4e-6):.2f} ppm/C)"]
    header = (out / "header.spice").read_text()
    assert "mos_ss_mismatch" in header and ".option seed=2" in header
    # Every later run repeats the nominal reading first.
    assert "alter vslope dc = 8" in (out / "two_point_word.cir").read_text()
    assert "alter vcode dc = 20" in (out / "two_point_trimmed.cir").read_text()

    result = run_command(entry, "--corner", "ss_cold", "--sample", "2", "--two-point", "--out", str(out), "--csv",
                         root=root)
    row = csv_row(result.stdout)
    assert (row["slope_word"], row["code"], row["hot_temp_c"]) == ("8", "20", "90")
    assert float(row["measured_tc_ppm"]) == pytest.approx(box_tc_ppm(4e-6), abs=1e-3)
    assert float(row["word_a"]) == pytest.approx(1.8e-6, rel=1e-5)


@needs_ngspice
def test_two_point_stand_in_slope_out_of_reach(entry, stand_in, tmp_path):
    root = stand_in(1.0)
    (root / "circuits" / "picoz_array.spice").write_text(
        f".subckt picoz_array {ARRAY_PORTS}\n{slope_stand_in_array(1.0, 400e-6)}\n.ends picoz_array\n")
    write_cards(root, SLOPE_CARDS)
    result = run_command(entry, "--corner", "tt", "--two-point", "--out", str(tmp_path / "part"), root=root)
    assert_refused(result, production.EXIT_OUT_OF_REACH, "part outside trim reach: tt sample 0:")


@needs_ngspice
def test_two_point_stand_in_reading_off_its_prediction(entry, stand_in, tmp_path):
    # The part's current moves 5 % a word, the cards say 1 %: the reading at word 8 is 40 % off.
    root = stand_in(1.0)
    body = slope_stand_in_array(1.0, 104e-6).replace("(1 + 0.01*((", "(1 + 0.05*((")
    (root / "circuits" / "picoz_array.spice").write_text(
        f".subckt picoz_array {ARRAY_PORTS}\n{body}\n.ends picoz_array\n")
    write_cards(root, SLOPE_CARDS)
    result = run_command(entry, "--corner", "tt", "--two-point", "--out", str(tmp_path / "part"), root=root)
    assert_refused(result, production.EXIT_FAILED, "tt sample 0: simulated reading")


# The bench on the same stand-in

@needs_ngspice
def test_two_temperature_bench_stand_in(entry, figures, tmp_path):
    environment = stand_in_tree(tmp_path, slope_stand_in_array(1.0, 104e-6))
    write_cards(Path(environment["PICOZ_ROOT"]), SLOPE_CARDS)
    variables = dict(environment)
    result = entry("two_temperature", signoff_dir=variables.pop("SIGNOFF_DIR"), **variables)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"tc_ppm", "error_pct", "word", "code"}
    assert (values["word"], values["code"]) == (8, 20)
    assert values["tc_ppm"] == pytest.approx(box_tc_ppm(4e-6), abs=1e-3)
    # No supply or output term: the worst error is at 100 C, 4 ppm/C * 73 C above 27 C.
    trimmed = 1.8 * 76 / 68 / 2
    assert values["error_pct"] == pytest.approx((trimmed * (1 + 4e-6 * 73) - 1) * 100, abs=1e-3)
    assert "# slope word 8, pins slope_n5..slope_n0 110111" in result.stdout
    # Every sweep reads the same without supply and output terms: the first sweep's 100 C.
    assert "# worst +0.618 % at supply 2.97 V, compliance 1 V, 100 C over 174 points" in result.stdout


def test_two_point_decks(tmp_path):
    includes = [tmp_path / "header.spice"]
    nominal = production.nominal_deck(includes, 70.0, tmp_path / "hot.txt", tmp_path / "cold.txt")
    # Step 1 before step 2: the hot reading first, then 27 C, both at the nominal words.
    assert nominal.index("dc temp 70 70 1") < nominal.index("dc temp 27 27 1")
    assert ".param code=12 vout=1.6" in nominal and "alter" not in nominal
    word = production.word_deck(includes, 5, tmp_path / "repeat.txt", tmp_path / "word.txt")
    assert word.index(f"wrdata {tmp_path / 'repeat.txt'}") < word.index("alter vslope dc = 5") \
        < word.index(f"wrdata {tmp_path / 'word.txt'}")
    sweeps = [production.trimmed.Sweep(3.3, 1.6, tmp_path / "s0.txt"), production.trimmed.Sweep(2.97, 1.0, tmp_path / "s1.txt")]
    deck = production.trimmed_deck(includes, 5, 7, tmp_path / "repeat.txt", tmp_path / "trimmed.txt", sweeps)
    order = [deck.index(text) for text in (f"wrdata {tmp_path / 'repeat.txt'}", "alter vslope dc = 5", "alter vcode dc = 7",
                                           f"wrdata {tmp_path / 'trimmed.txt'}", "alter vsup dc = 2.97",
                                           f"wrdata {tmp_path / 's1.txt'}")]
    assert order == sorted(order)
    assert deck.count("dc temp -40 100 5") == 2


def test_two_point_repeat_must_match():
    production.check_repeat(2.0e-6, 2.0e-6 * (1 + 0.9e-6), "slope word")
    with pytest.raises(production.MeasureError, match="not the same part"):
        production.check_repeat(2.0e-6, 2.0e-6 * (1 + 1.1e-6), "slope word")


def test_record_two_point_table():
    rows = [Row("ss_cold", 7, 2.38e-6, 6, "11001", -0.768, -0.686, "schematic", -1.016, -0.520,
                slope_word=5, predicted_tc_ppm=25.66, measured_tc_ppm=27.44, word_off_pct=0.058),
            Row("tt", 1, 1.97e-6, 13, "10010", 0.1, 0.09, "schematic", -0.15, 0.35,
                slope_word=19, predicted_tc_ppm=28.8, measured_tc_ppm=28.7, word_off_pct=-0.01)]
    text = production_record.table(rows, "abc", 1.0, "2026-12-26 04:00 UTC", two_point=True)
    assert text.startswith("# PICOZ production record, two temperatures\n")
    assert "(`make production-record TWO_POINT=1`)" in text
    assert "Worst box TC after the trim 28.70 ppm/C (tt sample 1); 2 of 2 parts within 50 ppm/C" in text
    assert "by +1.78 ppm/C at most (ss_cold sample 7)" in text
    assert "| ss_cold | 7 | 2.38000 | 5 | 25.66 | 27.44 | +0.058 | 6 | 11001 | -0.768 | -1.016 to -0.520 | -0.686 |" in text


def test_record_two_point_row_from_csv():
    values = dict.fromkeys(production.CSV_COLUMNS, "")
    values.update(part="tt sample 3", corner="tt", sample="3", view="schematic", untrimmed_a="1.96e-06", code="12",
                  pins="10011", predicted_error_pct="0.1", band_low_pct="-0.15", band_high_pct="0.35",
                  measured_error_pct="0.2", slope_word="21", predicted_tc_ppm="29.86", measured_tc_ppm="31.13",
                  word_off_pct="0.01")
    output = ",".join(production.CSV_COLUMNS) + "\n" + ",".join(values[name] for name in production.CSV_COLUMNS)
    parsed = production_record.parse_row("tt", 3, output, two_point=True)
    assert (parsed.slope_word, parsed.measured_tc_ppm) == (21, 31.13)
    values["slope_word"] = "21.5"
    output = ",".join(production.CSV_COLUMNS) + "\n" + ",".join(values[name] for name in production.CSV_COLUMNS)
    with pytest.raises(RecordError, match="not whole"):
        production_record.parse_row("tt", 3, output, two_point=True)
