"""layout/picoz_blocks.py: the OTA and start-up cells, their netlist checks, pins and ties."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import picoz_blocks  # noqa: E402
from picoz_layout import LAYERS, new_layout, pya  # noqa: E402

PORTS = {"picoz_ota": {"inp", "inn", "out", "vbn"}, "picoz_startup": {"pg", "vr"}}
DRAW = {"picoz_ota": picoz_blocks.draw_ota, "picoz_startup": picoz_blocks.draw_startup}
PIN_CLEARANCE = 1.0  # um of no other Metal2 around a pin


def region(cell, layer, datatype=None):
    number, drawing = LAYERS[layer]
    index = cell.layout().find_layer(number, drawing if datatype is None else datatype)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell, layer):
    number, _ = LAYERS[layer]
    index = cell.layout().find_layer(number, 25)
    found = {}
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            text = shape.shape().text
            found[text.string] = text.trans.disp.to_dtype(cell.layout().dbu)
    return found


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    return layout, {name: draw(layout) for name, draw in DRAW.items()}


@pytest.fixture
def cells(drawn):
    """The drawn cells; the fixture above keeps their layout alive."""
    return drawn[1]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_signal_pins_on_the_edge_on_metal2(cells, name):
    cell = cells[name]
    found = labels(cell, "metal2")
    assert set(found) == PORTS[name]
    box = cell.dbbox()
    for port, point in found.items():
        edge = min(point.x - box.left, box.right - point.x, point.y - box.bottom, box.top - point.y)
        assert edge <= picoz_blocks.PIN / 2 + 1e-6, f"{port} is {edge:.2f} um inside the edge"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_no_other_metal2_near_a_pin(cells, name):
    cell = cells[name]
    dbu = cell.layout().dbu
    metal2 = region(cell, "metal2")
    for port, point in labels(cell, "metal2").items():
        half = picoz_blocks.PIN / 2
        pin = pya.Region(pya.Box(pya.DBox(point.x - half, point.y - half, point.x + half, point.y + half).to_itype(dbu)))
        own = metal2.interacting(pin)
        others = metal2 - own
        near = others & pin.sized(int(round(PIN_CLEARANCE / dbu)))
        assert near.is_empty(), f"Metal2 within {PIN_CLEARANCE} um of {port}"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_supplies_labelled_on_metal1(cells, name):
    assert set(labels(cells[name], "metal1")) == {"vdd", "vss"}


@pytest.mark.parametrize("name", sorted(PORTS))
def test_metal3_and_above_free(cells, name):
    for layer in ("metal3", "metal4", "metal5", "top_metal1"):
        assert region(cells[name], layer).is_empty(), layer


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_n_plus_area_near_a_substrate_tie(cells, name):
    cell = cells[name]
    dbu = cell.layout().dbu
    outside = region(cell, "activ") - region(cell, "nwell")
    ties = outside & region(cell, "psd")
    n_plus = outside - region(cell, "psd")
    assert not n_plus.is_empty() and not ties.is_empty()
    assert (n_plus - ties.sized(int(round(20.0 / dbu)))).is_empty()


LOAD_ROW = (picoz_blocks.LOAD_GATES, {"vdd": picoz_blocks.LOAD_SOURCES, "xload_diode": picoz_blocks.LOAD_DIODE_DRAINS,
                                      "xload_out": picoz_blocks.LOAD_OUT_COLUMNS})


@pytest.mark.parametrize("gates, nets", [picoz_blocks.pair_row(4), picoz_blocks.pair_row(8), LOAD_ROW],
                         ids=["pair of 4 fingers", "pair of 8 fingers", "load"])
def test_ota_rows_common_centroid(gates, nets):
    """Every column on one net, each net's columns mirror about the row's centre, and so do each device's gates."""
    last = len(gates)
    found = sorted(k for columns in nets.values() for k in columns)
    assert found == list(range(last + 1))
    for columns in nets.values():
        assert {last - k for k in columns} == set(columns)
    assert list(gates) == list(reversed(gates)) and gates[0] == gates[-1] == "dummy"
    for device, columns in nets.items():
        placed = [k for k, owner in enumerate(gates) if owner == device]
        if not placed:
            continue
        assert sum(k + 0.5 for k in placed) / len(placed) == last / 2
        # each gate of the device has one of its drain columns beside it
        assert all(k in columns or k + 1 in columns for k in placed), device


def test_ota_draws_a_pair_of_eight_fingers(tmp_path, monkeypatch):
    path = tmp_path / picoz_blocks.OTA_NETLIST.name
    text = picoz_blocks.OTA_NETLIST.read_text()
    path.write_text(re.sub(r"(w=40u l=4u) ng=4", r"\g<1> ng=8", text))
    assert path.read_text().count("ng=8") == 2
    monkeypatch.setattr(picoz_blocks, "OTA_NETLIST", path)
    layout = new_layout()
    cell = picoz_blocks.draw_ota(layout)
    gates = region(cell, "poly") & region(cell, "activ")
    assert gates.count() == len(picoz_blocks.pair_row(8)[0]) + len(picoz_blocks.LOAD_GATES) + 1


def test_no_metal_over_an_ota_gate(cells):
    cell = cells["picoz_ota"]
    gates = region(cell, "poly") & region(cell, "activ")
    fingers = int(picoz_blocks.read_devices(picoz_blocks.OTA_NETLIST)["xinp"][2]["ng"])
    assert gates.count() == len(picoz_blocks.pair_row(fingers)[0]) + len(picoz_blocks.LOAD_GATES) + 1
    for layer in ("metal1", "metal2"):
        assert (gates & region(cell, layer)).is_empty(), layer


def write_netlist(tmp_path, source, pattern, replacement):
    text = source.read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert changed != text
    path = tmp_path / source.name
    path.write_text(changed)
    return path


@pytest.mark.parametrize("pattern, replacement, says", [
    (r"^(xinn out )inn", r"\g<1>inp", "xinn is a"),
    (r"^(xload_out .* ng=)\d+", r"\g<1>4", "equal devices"),
    (r"^\.ends", "xspare tail vbn vss vss sg13_hv_nmos w=1u l=6u ng=1\n.ends", "drawn are"),
    (r"^(xtail .* w=)[0-9.]+u(.*ng=)1", r"\g<1>0.5u\g<2>2", "under the 0.3 um"),
    (r"^(xinp .* ng=)\d+", r"\g<1>6", "two halves of an even number"),
])
def test_ota_refuses_a_netlist_it_does_not_draw(tmp_path, monkeypatch, pattern, replacement, says):
    path = write_netlist(tmp_path, picoz_blocks.OTA_NETLIST, pattern, replacement)
    monkeypatch.setattr(picoz_blocks, "OTA_NETLIST", path)
    with pytest.raises(ValueError, match=says):
        picoz_blocks.draw_ota(new_layout())


def test_startup_refuses_a_netlist_it_does_not_draw(tmp_path, monkeypatch):
    path = write_netlist(tmp_path, picoz_blocks.STARTUP_NETLIST, r"^(xpullup_4 .* w=)[0-9.]+u", r"\g<1>0.4u")
    monkeypatch.setattr(picoz_blocks, "STARTUP_NETLIST", path)
    with pytest.raises(ValueError, match="equal devices"):
        picoz_blocks.draw_startup(new_layout())
