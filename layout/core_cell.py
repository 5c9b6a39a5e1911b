"""Layout of picoz_core: ZTC device pair, rhigh source resistor, rppd resistor, vn capacitor.

Run from the repository root: $PYTHON_EXE layout/core_cell.py
Writes build/gds/picoz_core.gds. Device sizes come from circuits/picoz_core.spice;
all other sizes are in um.

Floorplan, bottom to top inside a substrate tie ring: the vn capacitor, the ZTC
pair and rhigh in one row, then the rppd serpentine turned on its side. Ports vr
and vn are Metal2 pads just above the bottom tie strip, vss is the ring.
"""

import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "circuits" / "picoz_core.spice"
GDS = ROOT / "build" / "gds" / "picoz_core.gds"
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "thick_oxide": (44, 0),
}
PIN, LABEL = 2, 25

CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA = 0.19
WIRE = 0.30


# shared helpers

def kit_library():
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        # Outside the KLayout application the kit's PCells are imported by hand.
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
        import sg13g2_pycell_lib  # noqa: F401
        library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's PCell library SG13_dev did not load")
    return library


def new_layout():
    kit_library()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def pcell(layout, name, **parameters):
    """One variant of a kit PCell; parameters are strings such as '1.56u'."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, child, x, y, rotation=0):
    """Instance of child at (x, y), turned by rotation quarter turns anticlockwise."""
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))))
    return pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2, purpose=None):
    number, datatype = LAYERS[layer]
    index = cell.layout().layer(number, datatype if purpose is None else purpose)
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(box)


def wire(cell, layer, x1, y1, x2, y2, width=WIRE):
    """A straight horizontal or vertical wire whose ends reach half a width past the points."""
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, pad=0.40):
    """Metal1 to Metal2 at one point; the pads cover the minimum metal area."""
    square(cell, "metal1", x, y, pad)
    square(cell, "via1", x, y, VIA)
    square(cell, "metal2", x, y, pad)


def label(cell, metal, x, y, text, size=0.60):
    """A port: text of label type, a pin shape and the metal under both."""
    number, _ = LAYERS[metal]
    layout = cell.layout()
    cell.shapes(layout.layer(number, LABEL)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    square(cell, metal, x, y, size)
    rect(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2, purpose=PIN)


def boxes(cell, layer, transformation=pya.DTrans()):
    """Merged shapes of one drawing layer of a cell, as boxes in the parent's um, left to right."""
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(transformation) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def contact_row(cell, x1, x2, y):
    """Contacts along a horizontal strip, centred in it."""
    count = int((x2 - x1 - CONTACT) / CONTACT_PITCH) + 1
    first = (x1 + x2) / 2 - (count - 1) * CONTACT_PITCH / 2
    for n in range(count):
        square(cell, "cont", first + n * CONTACT_PITCH, y, CONTACT)


def netlist_devices(path):
    """Instances of a subcircuit file: name to (nets, model, parameters as written)."""
    devices = {}
    for line in path.read_text().splitlines():
        if not re.match(r"x\w+\s", line):
            continue
        words = [word for word in line.split() if "=" not in word]
        devices[words[0]] = (words[1:-1], words[-1], dict(re.findall(r"(\w+)=(\S+)", line)))
    return devices


def micrometres(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        raise ValueError(f"size {value} is not written in um")
    return float(match.group(1))


# picoz_core

TIE = 0.78          # ptap1 strip width, the PCell's minimum
MARGIN = 1.5        # tie ring to devices
ROW_GAP = 3.0       # capacitor to ZTC pair, room for the vn via
RHIGH_GAP = 0.6     # thick oxide edge to rhigh
RESISTOR_GAP = 1.2  # device row to rppd
GATE_STRAP = 0.36   # poly strap above a gate: contact 0.16 with 0.10 around

# nets of each instance as the floorplan wires them
DRAWN_NETS = {
    "xztc_top": ["vn", "vn", "ztc_mid", "vss"],
    "xztc_bottom": ["ztc_mid", "vn", "source", "vss"],
    "xdegeneration": ["source", "vss", "vss"],
    "xres": ["vr", "vss", "vss"],
    "xcap": ["vss", "vn", "vss", "vss"],
}


def device(layout, devices, name, model, kind, sizes):
    """The kit PCell of one netlist instance, with the sizes written there."""
    nets, found, parameters = devices[name]
    if found != model or nets != DRAWN_NETS[name]:
        raise ValueError(f"{name} is a {found} on {' '.join(nets)}, drawn as {model} on {' '.join(DRAWN_NETS[name])}")
    given = {size: parameters[size] for size in sizes if size in parameters}
    # The kit's serpentine breaks for an even b at a poly space of 0.4 um or more.
    if int(given.get("b", "0")) % 2 == 0 and micrometres(given.get("ps", "0.18u")) >= 0.4:
        raise ValueError(f"{name}: an even b with ps {given['ps']} draws a broken resistor")
    return pcell(layout, kind, **given)


def gate_strap(cell, gates):
    """Poly strap on the gates' upper ends, contacts and a Metal1 bar; returns the bar's y."""
    top = gates[0].top
    bar_y = top + GATE_STRAP / 2
    rect(cell, "poly", gates[0].left, top, gates[-1].right, top + GATE_STRAP)
    for gate in gates:
        contact_row(cell, gate.left + 0.1, gate.right - 0.1, bar_y)
    wire(cell, "metal1", gates[0].left + WIRE / 2, bar_y, gates[-1].right - WIRE / 2, bar_y)
    return bar_y


def draw_core(layout):
    devices = netlist_devices(NETLIST)
    core = layout.create_cell("picoz_core")

    # ZTC pair: two separate devices, same orientation, one diffusion
    ztc = device(layout, devices, "xztc_top", "sg13_hv_nmos", "nmosHV", ("w", "l", "ng"))
    ztc_low = device(layout, devices, "xztc_bottom", "sg13_hv_nmos", "nmosHV", ("w", "l", "ng"))
    if devices["xztc_top"][2] != devices["xztc_bottom"][2] or devices["xztc_top"][2].get("ng") != "1":
        raise ValueError("the ZTC pair is drawn as two equal devices of one finger")
    capacitor = device(layout, devices, "xcap", "sg13_hv_nmos", "nmosHV", ("w", "l", "ng"))
    source_resistor = device(layout, devices, "xdegeneration", "rhigh", "rhigh", ("w", "l", "b", "ps"))
    resistor = device(layout, devices, "xres", "rppd", "rppd", ("w", "l", "b", "ps"))

    # sizes of the drawn pieces
    cap_active = boxes(capacitor, "activ")[0]
    cap_gate_top = boxes(capacitor, "poly")[0].top
    ztc_active = boxes(ztc, "activ")[0]
    ztc_columns = boxes(ztc, "metal1")
    source_box = source_resistor.dbbox().transformed(pya.DTrans(3, False, 0, 0))
    source_end = boxes(source_resistor, "metal1", pya.DTrans(3, False, 0, 0))[0]
    resistor_box = resistor.dbbox().transformed(pya.DTrans(3, False, 0, 0))
    thick_edge = -boxes(ztc, "thick_oxide")[0].left

    # row: capacitor, ZTC pair, rhigh
    cap_x = TIE + MARGIN + thick_edge
    cap_y = TIE + MARGIN + thick_edge
    cap_top = cap_y + cap_active.height()
    ztc_x = cap_x + cap_active.width() + ROW_GAP
    ztc_y = cap_top - ztc_active.height()
    share = ztc_columns[-1].left - ztc_columns[0].left  # the second device starts on the first's source column
    rhigh_x = ztc_x + share + ztc_active.width() + thick_edge + RHIGH_GAP - source_box.left

    # rppd above the row, on its side, vr end at the bottom right
    resistor_x = TIE + MARGIN - resistor_box.left
    resistor_y = cap_y + cap_gate_top + GATE_STRAP + RESISTOR_GAP - resistor_box.bottom
    width = resistor_x + resistor_box.right + MARGIN + TIE
    height = resistor_y + resistor_box.top + MARGIN + TIE
    if rhigh_x + source_box.right + MARGIN + TIE > width:
        raise ValueError("the device row is wider than the rppd")

    # substrate ties around
    bottom_tie = pcell(layout, "ptap1", w=f"{width:.3f}u", l=f"{TIE}u")
    side_tie = pcell(layout, "ptap1", w=f"{TIE}u", l=f"{height - 2 * TIE:.3f}u")
    place(core, bottom_tie, 0, 0)
    place(core, bottom_tie, 0, height - TIE)
    place(core, side_tie, 0, TIE)
    place(core, side_tie, width - TIE, TIE)
    tie_y = TIE / 2
    left_tie_x = TIE / 2
    pin_y = TIE + MARGIN / 2

    # vn capacitor: source, drain and body to the bottom tie
    cap_place = place(core, capacitor, cap_x, cap_y)
    for column in boxes(capacitor, "metal1", cap_place):
        rect(core, "metal1", column.left, tie_y, column.right, column.bottom)
    cap_bar_y = gate_strap(core, boxes(capacitor, "poly", cap_place))

    # ZTC pair: top device's drain and both gates on vn
    top_place = place(core, ztc, ztc_x, ztc_y)
    bottom_place = place(core, ztc_low, ztc_x + share, ztc_y)
    gates = boxes(ztc, "poly", top_place) + boxes(ztc_low, "poly", bottom_place)
    ztc_bar_y = gate_strap(core, gates)
    drain = boxes(ztc, "metal1", top_place)[0]
    rect(core, "metal1", drain.left, drain.top, drain.right, ztc_bar_y)
    wire(core, "metal1", cap_x + cap_active.width() - WIRE, cap_bar_y, drain.right, ztc_bar_y)
    thick = boxes(ztc, "thick_oxide", top_place)[0] + boxes(ztc_low, "thick_oxide", bottom_place)[0]
    rect(core, "thick_oxide", thick.left, thick.bottom, thick.right, thick.top)

    # rhigh from the lower device's source to the bottom tie
    source = boxes(ztc_low, "metal1", bottom_place)[-1]
    rhigh_y = source.center().y - source_end.center().y
    rhigh_place = place(core, source_resistor, rhigh_x, rhigh_y, rotation=3)
    rhigh_ends = boxes(source_resistor, "metal1", rhigh_place)
    wire(core, "metal1", source.center().x, source.center().y, rhigh_ends[0].center().x, source.center().y)
    wire(core, "metal1", rhigh_ends[-1].center().x, rhigh_ends[-1].center().y, rhigh_ends[-1].center().x, tie_y)

    # rppd: vss end to the left tie, vr end down to its port
    resistor_place = place(core, resistor, resistor_x, resistor_y, rotation=3)
    vss_end, vr_end = boxes(resistor, "metal1", resistor_place)
    wire(core, "metal1", left_tie_x, vss_end.center().y, vss_end.center().x, vss_end.center().y)
    vr_x = vr_end.center().x
    via_stack(core, vr_x, vr_end.center().y)
    wire(core, "metal2", vr_x, vr_end.center().y, vr_x, pin_y)

    # vn down between capacitor and ZTC pair to its port
    vn_x = cap_x + cap_active.width() + ROW_GAP / 2
    via_stack(core, vn_x, cap_bar_y)
    wire(core, "metal2", vn_x, cap_bar_y, vn_x, pin_y)

    # Metal2 ports just inside the tie ring, so that no via1 dropped on them reaches vss.
    label(core, "metal2", vr_x, pin_y, "vr")
    label(core, "metal2", vn_x, pin_y, "vn")
    label(core, "metal1", width / 2, tie_y, "vss")
    return core


def main():
    layout = new_layout()
    core = draw_core(layout)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    core.write(str(GDS), options)
    box = core.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)}: {box.width():.2f} by {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
