"""layout/picoz_layout.py, picoz_core: the ZTC stack, its dummies, pins, ties and netlist checks."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import picoz_layout  # noqa: E402
from picoz_layout import LAYERS, new_layout, pya  # noqa: E402


def region(cell, layer):
    index = cell.layout().find_layer(*LAYERS[layer])
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell, layer):
    number, _ = LAYERS[layer]
    index = cell.layout().find_layer(number, picoz_layout.LABEL)
    found = {}
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            found[shape.shape().text.string] = shape.shape().text.trans.disp.to_dtype(cell.layout().dbu)
    return found


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    return layout, picoz_layout.draw_core(layout)


@pytest.fixture
def core(drawn):
    """The drawn cell; the fixture above keeps its layout alive."""
    return drawn[1]


def test_pins(core):
    assert set(labels(core, "metal2")) == {"vr", "vn"}
    assert set(labels(core, "metal1")) == {"vss"}


def test_ztc_stack_in_one_diffusion_between_end_dummies(core):
    """The stack's gates share one diffusion, and a dummy gate of the same width lies on each side."""
    devices = picoz_layout.read_devices(picoz_layout.CORE_NETLIST)
    width, length = (picoz_layout.micrometres(devices["xztc_1"][2][size]) for size in ("w", "l"))
    dbu = core.layout().dbu
    gates = region(core, "poly") & region(core, "activ")
    stack = [gate for gate in gates.each()
             if abs(gate.bbox().width() * dbu - length) < 1e-3 and abs(gate.bbox().height() * dbu - width) < 1e-3]
    assert len(stack) == len(picoz_layout.ZTC_STACK)
    diffusion = region(core, "activ").interacting(pya.Region(stack))
    assert diffusion.count() == 1
    dummies = [gate for gate in gates.each()
               if abs(gate.bbox().width() * dbu - picoz_layout.DUMMY_LENGTH) < 1e-3
               and abs(gate.bbox().height() * dbu - width) < 1e-3]
    assert len(dummies) == 2
    span = diffusion.bbox()
    assert sorted(gate.bbox().center().x < span.center().x for gate in dummies) == [False, True]
    assert all(gate.bbox().bottom == stack[0].bbox().bottom for gate in stack + dummies)


def test_every_n_plus_area_near_a_substrate_tie(core):
    dbu = core.layout().dbu
    ties = region(core, "activ") & region(core, "psd")
    n_plus = region(core, "activ") - region(core, "psd")
    assert not n_plus.is_empty() and not ties.is_empty()
    assert (n_plus - ties.sized(int(round(20.0 / dbu)))).is_empty()


def write_netlist(tmp_path, pattern, replacement):
    text = picoz_layout.CORE_NETLIST.read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert changed != text
    path = tmp_path / picoz_layout.CORE_NETLIST.name
    path.write_text(changed)
    return path


@pytest.mark.parametrize("pattern, replacement, says", [
    (r"^(xztc_3 .* w=)[0-9.]+u", r"\g<1>3u", "equal devices"),
    (r"^(xztc_2 .* ng=)1", r"\g<1>2", "equal devices"),
    (r"^(xztc_4 ztc_3 vn )source", r"\g<1>vss", "xztc_4 is a"),
    (r"^xztc_4 .*\n", "", "drawn are"),
    (r"^\.ends", "xztc_5 source vn vss vss sg13_hv_nmos w=3.2u l=10u ng=1\n.ends", "drawn are"),
])
def test_core_refuses_a_netlist_it_does_not_draw(tmp_path, monkeypatch, pattern, replacement, says):
    monkeypatch.setattr(picoz_layout, "CORE_NETLIST", write_netlist(tmp_path, pattern, replacement))
    with pytest.raises(ValueError, match=says):
        picoz_layout.draw_core(new_layout())
