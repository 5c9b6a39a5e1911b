"""Leg matching of the array layout: centroids and coverage measured on drawn shapes."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import picoz_layout  # noqa: E402
from picoz_layout import LAYERS, check_matching, leg_matching  # noqa: E402


LAYOUTS = []  # kept alive, since a cell dies with its layout


def drawing():
    """Two legs of two 3 um by 10 um gates each, point-symmetric about (10, 10)."""
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = 0.001
    cell = layout.create_cell("legs")
    channels = {
        "left": [db.DBox(0, 0, 3, 10), db.DBox(17, 10, 20, 20)],
        "right": [db.DBox(17, 0, 20, 10), db.DBox(0, 10, 3, 20)],
    }
    return cell, channels


def cover(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def test_equal_legs_pass():
    cell, channels = drawing()
    for boxes in channels.values():
        for box in boxes:
            cover(cell, "metal1", db.DBox(box.left, box.bottom, box.left + 0.3, box.top))
    table = leg_matching(cell, channels, (10, 10))
    assert table["left"]["metal1"] == pytest.approx(10.0)
    assert table["right"]["metal1"] == pytest.approx(10.0)
    assert table["left"]["dx"] == pytest.approx(0) and table["right"]["dy"] == pytest.approx(0)
    check_matching(table)


@pytest.mark.parametrize("leg", ["left", "right"])
def test_plate_over_one_leg_refused(leg):
    cell, channels = drawing()
    cover(cell, "mim", channels[leg][0])
    table = leg_matching(cell, channels, (10, 10))
    assert table[leg]["mim"] == pytest.approx(50.0)
    with pytest.raises(ValueError, match="mim covers 0.0 % of .* and 50.0 % of " + leg):
        check_matching(table)


def test_metal2_spread_is_printed_not_bounded():
    cell, channels = drawing()
    cover(cell, "metal2", channels["left"][0])
    table = leg_matching(cell, channels, (10, 10))
    assert table["left"]["metal2"] == pytest.approx(50.0)
    check_matching(table)


def test_centroid_off_refused():
    cell, channels = drawing()
    channels["right"][1] = db.DBox(1, 10, 4, 20)
    table = leg_matching(cell, channels, (10, 10))
    assert table["right"]["dx"] == pytest.approx(0.5)
    with pytest.raises(ValueError, match=r"right centroid \+0.500"):
        check_matching(table)


def test_bounds_are_the_stated_ones():
    assert picoz_layout.CENTROID_BOUND == 0.05
    assert picoz_layout.COVERAGE_BOUND == 1.0
    assert set(picoz_layout.BOUNDED_LAYERS) == {"mim", "metal5", "top_metal1", "metal1"}


def single_units():
    """A leg of two gates about (10, 10), and two legs of one gate: one on the centre, one a place right of it."""
    cell, channels = drawing()
    del channels["right"]
    pitch = picoz_layout.UNIT_PITCH_X
    channels["centre"] = [db.DBox(8.5, 5, 11.5, 15)]
    channels["beside"] = [db.DBox(8.5 + pitch, 5, 11.5 + pitch, 15)]
    return cell, channels


def test_one_unit_legs_on_and_beside_the_centre_pass():
    cell, channels = single_units()
    table = leg_matching(cell, channels, (10, 10))
    assert table["centre"]["dx"] == pytest.approx(0)
    assert table["beside"]["dx"] == pytest.approx(picoz_layout.UNIT_PITCH_X)
    check_matching(table)


def test_one_unit_leg_two_places_off_refused():
    cell, channels = single_units()
    channels["beside"] = [box.moved(picoz_layout.UNIT_PITCH_X, 0) for box in channels["beside"]]
    table = leg_matching(cell, channels, (10, 10))
    with pytest.raises(ValueError, match=r"beside centroid \+8.000"):
        check_matching(table)


def test_one_unit_leg_above_the_centre_refused():
    cell, channels = single_units()
    channels["beside"] = [db.DBox(8.5, 17, 11.5, 27)]
    table = leg_matching(cell, channels, (10, 10))
    with pytest.raises(ValueError, match=r"beside centroid \+0.000, \+12.000"):
        check_matching(table)


def test_one_unit_legs_both_beside_refused():
    cell, channels = single_units()
    channels["centre"] = [box.moved(-picoz_layout.UNIT_PITCH_X, 0) for box in channels["centre"]]
    table = leg_matching(cell, channels, (10, 10))
    with pytest.raises(ValueError, match=r"centre centroid -4.000"):
        check_matching(table)


def test_third_one_unit_leg_refused():
    cell, channels = single_units()
    channels["third"] = [db.DBox(8.5 - picoz_layout.UNIT_PITCH_X, 5, 11.5 - picoz_layout.UNIT_PITCH_X, 15)]
    table = leg_matching(cell, channels, (10, 10))
    with pytest.raises(ValueError, match="no place beside the centre is left for third"):
        check_matching(table)
