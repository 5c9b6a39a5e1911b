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


def unit_gates(x, y):
    """The three 1 um by 10 um gates of a unit whose stripe starts at (x, y)."""
    return [db.DBox(x, y + bottom, x + 1, y + bottom + 10) for bottom in picoz_layout.gate_bottoms()]


def drawing():
    """Two legs of two units each, point-symmetric about the middle of a grid of two by two units."""
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = 0.001
    cell = layout.create_cell("legs")
    channels = {
        "left": unit_gates(0, 0) + unit_gates(4, 40),
        "right": unit_gates(4, 0) + unit_gates(0, 40),
    }
    return cell, channels, (2.5, 20 + picoz_layout.UNIT_LENGTH / 2)


def cover(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def test_equal_legs_pass():
    cell, channels, centre = drawing()
    for boxes in channels.values():
        for box in boxes:
            cover(cell, "metal1", db.DBox(box.left, box.bottom, box.left + 0.3, box.top))
    table = leg_matching(cell, channels, centre)
    assert table["left"]["metal1"] == pytest.approx(30.0)
    assert table["right"]["metal1"] == pytest.approx(30.0)
    assert table["left"]["gates"] == 6
    assert table["left"]["dx"] == pytest.approx(0) and table["right"]["dy"] == pytest.approx(0)
    check_matching(table)


@pytest.mark.parametrize("layer", picoz_layout.MATCHING_LAYERS)
@pytest.mark.parametrize("leg", ["left", "right"])
def test_metal_over_one_unit_refused(leg, layer):
    cell, channels, centre = drawing()
    for box in channels[leg][:3]:
        cover(cell, layer, box)
    table = leg_matching(cell, channels, centre)
    assert table[leg][layer] == pytest.approx(50.0)
    with pytest.raises(ValueError, match=f"{layer} covers 0.0 % of .* and 50.0 % of {leg}"):
        check_matching(table)


def test_centroid_off_refused():
    cell, channels, centre = drawing()
    channels["right"][3:] = unit_gates(0.5, 40)
    table = leg_matching(cell, channels, centre)
    assert table["right"]["dx"] == pytest.approx(0.25)
    with pytest.raises(ValueError, match=r"right centroid \+0.250"):
        check_matching(table)


def test_bounds_are_the_stated_ones():
    assert picoz_layout.CENTROID_BOUND == 0.05
    assert picoz_layout.COVERAGE_BOUND == 1.0
    assert set(picoz_layout.BOUNDED_LAYERS) == {
        "metal1", "metal2", "metal3", "metal4", "metal5", "mim", "top_metal1", "top_metal2"}


# the drawn array

@pytest.fixture(scope="module")
def array():
    layout = picoz_layout.new_layout()
    LAYOUTS.append(layout)
    cell = picoz_layout.draw_array(layout)
    devices = picoz_layout.read_devices(picoz_layout.ARRAY_NETLIST)
    placed = picoz_layout.assign_units(picoz_layout.unit_counts(devices))
    return cell, placed


def unit_instances(cell):
    unit = cell.layout().cell("picoz_array_unit")
    return [instance for instance in cell.each_inst() if instance.cell_index == unit.cell_index()]


def drawn_channels(cell, placed):
    """Gates of each leg's units, at the places that the assignment gives."""
    channels = {}
    for (column, row), leg in placed.items():
        channels.setdefault(leg, []).extend(unit_gates(*picoz_layout.unit_origin(column, row)))
    return channels


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer])))


def test_unit_is_three_gates_in_one_stripe(array):
    cell, _ = array
    unit = cell.layout().cell("picoz_array_unit")
    active = picoz_layout.boxes(unit, "activ")
    gates = (region(unit, "poly") & region(unit, "activ")).each()
    gates = sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in gates), key=lambda box: box.bottom)
    assert len(active) == 1
    assert [(box.width(), box.height()) for box in gates] == [pytest.approx((1.0, 10.0))] * 3
    assert all((box & active[0]) == box for box in gates)


def test_every_unit_in_one_orientation_with_a_ring_of_dummies(array):
    cell, placed = array
    instances = unit_instances(cell)
    assert len(instances) == picoz_layout.COLUMNS * picoz_layout.ROWS
    assert {(instance.dtrans.rot, instance.dtrans.is_mirror()) for instance in instances} == {(0, False)}
    ring = {(column, row) for column in range(picoz_layout.COLUMNS) for row in range(picoz_layout.ROWS)
            if column in (0, picoz_layout.COLUMNS - 1) or row in (0, picoz_layout.ROWS - 1)}
    assert not ring & set(placed)
    assert len(placed) == 233


def test_bit0_at_the_centre_and_legs_point_symmetric(array):
    _, placed = array
    centre = ((picoz_layout.COLUMNS - 1) // 2, (picoz_layout.ROWS - 1) // 2)
    assert placed[centre] == "bit0"
    for (column, row), leg in placed.items():
        assert placed[(2 * centre[0] - column, 2 * centre[1] - row)] == leg


def test_drawn_legs_match(array):
    cell, placed = array
    table = leg_matching(cell, drawn_channels(cell, placed), picoz_layout.grid_centre())
    check_matching(table)
    assert table["bit0"]["gates"] == 3 and table["base"]["gates"] == 168
    shares = {leg: row["metal1"] for leg, row in table.items()}
    assert max(shares.values()) - min(shares.values()) < 0.01


def test_drawn_legs_refuse_metal_over_the_centre_unit(array):
    cell, placed = array
    layout = picoz_layout.pya.Layout()
    LAYOUTS.append(layout)
    layout.dbu = cell.layout().dbu
    copy = layout.create_cell("copy")
    copy.copy_tree(cell)
    x, y = picoz_layout.unit_origin((picoz_layout.COLUMNS - 1) // 2, (picoz_layout.ROWS - 1) // 2)
    cover(copy, "metal4", db.DBox(x, y, x + 1, y + picoz_layout.UNIT_LENGTH))
    table = leg_matching(copy, drawn_channels(cell, placed), picoz_layout.grid_centre())
    with pytest.raises(ValueError, match="metal4 covers 0.0 % of .* and 100.0 % of bit0"):
        check_matching(table)
