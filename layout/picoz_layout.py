"""Layout of the drawn PICOZ cells, picoz_core and picoz_array, with the kit's PCells.

Run from the repository root: $PYTHON_EXE layout/picoz_layout.py (or klayout -zz -r).
Each cell is written to build/gds/{cell}.gds. Device sizes come from the cells'
netlists in circuits/; straps and routes are typed out for each floorplan; all
other sizes are in um.
"""

import os
import sys
import tempfile
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

ROOT = Path(__file__).resolve().parents[1]
GDS_FOLDER = ROOT / "build" / "gds"
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "thick_oxide": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "top_via1": (125, 0), "top_metal1": (126, 0), "mim": (36, 0),
}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
VIAS = ("via1", "via2", "via3", "via4")
PIN, LABEL = 2, 25

# contact, via, pad and wire sizes
CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA = 0.19
PAD = 0.40  # covers the minimum metal area, 0.144 um2
WIRE = 0.30
TOP_VIA = 0.42
TOP_VIA_PAD = 0.62  # TopVia1 with the 0.10 um Metal5 enclosure of TV1.c
TIE = 0.42  # tie diffusion width


# shared helpers

def kit_library():
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        # Outside the KLayout application the kit's PCells are imported by hand.
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
        # The kit writes each preprocessed PCell module under one fixed name in the temporary folder and removes
        # it, so layout runs in parallel race on that file; each import gets a folder of its own.
        shared_folder = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="picoz-kit-") as folder:
            tempfile.tempdir = folder
            try:
                import sg13g2_pycell_lib  # noqa: F401
            finally:
                tempfile.tempdir = shared_folder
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
    """One variant of a kit PCell; parameters are strings such as '3u'."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def place(cell, child, x, y, rotation=0):
    """Instance of child at (x, y), turned by rotation quarter turns anticlockwise; returns its transformation."""
    transformation = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
    cell.insert(pya.DCellInstArray(child.cell_index(), transformation))
    return transformation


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


def via_stack(cell, x, y, low, high):
    """Vias from metal level low to level high (1 to 5) at one point, with a pad on every level."""
    for level in range(low, high + 1):
        square(cell, METALS[level - 1], x, y, PAD)
    for level in range(low, high):
        square(cell, VIAS[level - 1], x, y, VIA)


def contact_row(cell, x1, y1, x2, y2, margin):
    """Contacts along the long axis of a strip, kept margin from its ends."""
    horizontal = (x2 - x1) >= (y2 - y1)
    start, stop = (x1, x2) if horizontal else (y1, y2)
    middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
    count = int((stop - start - 2 * margin - CONTACT) / CONTACT_PITCH) + 1
    first = (start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2
    for n in range(count):
        along = first + n * CONTACT_PITCH
        square(cell, "cont", along if horizontal else middle, middle if horizontal else along, CONTACT)


def tie(cell, x1, y1, x2, y2, substrate, margin=0.8):
    """A tie strip: diffusion, contacts and Metal1; a substrate tie gets pSD too."""
    rect(cell, "activ", x1, y1, x2, y2)
    horizontal = (x2 - x1) >= (y2 - y1)
    inset = 0.06
    if horizontal:
        rect(cell, "metal1", x1, y1 + inset, x2, y2 - inset)
    else:
        rect(cell, "metal1", x1 + inset, y1, x2 - inset, y2)
    contact_row(cell, x1, y1, x2, y2, margin)
    if substrate:
        rect(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def label(cell, metal, x, y, text, size):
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


def read_devices(path):
    """Instances of a SPICE file: {name: (nodes, model, {parameter: value as written})}."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        devices[words[0].lower()] = (plain[:-1], plain[-1], values)
    return devices


def micrometres(value):
    """A size written in um, such as '3u', as a number."""
    if not value.endswith("u"):
        raise ValueError(f"size {value} is not written in um")
    return float(value[:-1])


def finger_device(cell, model, x, top, width, length, fingers, source_reach=()):
    """A kit MOS of several fingers, drawn upright with its diffusion top at top.

    Straps: source columns join in a Metal1 bar above the device, drain columns in
    a Metal2 bar across its middle, and the gates in a poly bar below with a
    Metal1 bar. Returns each bar as (x1, x2, y) at its centre line, and the
    diffusion's span.
    """
    layout = cell.layout()
    finger_width = width / fingers
    device = pcell(layout, model, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    bottom = top - finger_width
    place(cell, device, x, bottom)
    # the PCell's contact columns: 0.16 um wide, 0.11 um from each gate
    pitch = length + 0.38
    span = fingers * pitch + 0.30
    columns = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    gates = [x + 0.34 + k * pitch + length / 2 for k in range(fingers)]

    # sources up to a Metal1 bar
    source_y = top + 0.55
    for column in columns[0::2]:
        rect(cell, "metal1", column - 0.08, top - 0.1, column + 0.08, source_y)
    source_left = min([x, *source_reach])
    source_right = max([x + span, *source_reach])
    wire(cell, "metal1", source_left, source_y, source_right, source_y, 0.3)

    # drains to a Metal2 bar
    drain_y = top - finger_width / 2
    for column in columns[1::2]:
        via_pad = min(0.29, finger_width)
        pad_half = max(0.145, 0.05 / via_pad)  # 0.1 um2 at least, for a narrow finger
        rect(cell, "metal1", column - pad_half, drain_y - via_pad / 2, column + pad_half, drain_y + via_pad / 2)
        square(cell, "via1", column, drain_y, VIA)
    wire(cell, "metal2", columns[1], drain_y, columns[-1 if fingers % 2 else -2], drain_y, 0.3)

    # gates to a poly bar and a Metal1 bar
    rect(cell, "poly", x + 0.34, bottom - 0.60, x + 0.34 + (fingers - 1) * pitch + length, bottom - 0.18)
    for gate in gates:
        square(cell, "cont", gate, bottom - 0.42, CONTACT)
    gate_y = bottom - 0.42
    wire(cell, "metal1", gates[0] - 0.08, gate_y, gates[-1] + 0.08, gate_y, 0.26)
    return {
        "source": (source_left, source_right, source_y),
        "drain": (columns[1], columns[-1 if fingers % 2 else -2], drain_y),
        "gate": (gates[0], gates[-1], gate_y),
        "span": span,
    }


def write_cell(layout, cell, name=None):
    """The cell and what it holds, to build/gds/{cell}.gds or build/gds/{name}."""
    GDS_FOLDER.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    path = GDS_FOLDER / (name or f"{cell.name}.gds")
    layout.write(str(path), options)
    print(f"wrote {path.relative_to(ROOT)}")


def report_size(cell):
    box = cell.dbbox()
    print(f"{cell.name} {box.width():.2f} um by {box.height():.2f} um, {box.width() * box.height():.0f} um2")


# picoz_core
#
# Floorplan, bottom to top inside a substrate tie ring: the vn capacitor, the ZTC
# pair and rhigh in one row, then the rppd serpentine turned on its side. Ports vr
# and vn are Metal2 pads just above the bottom tie strip, vss is the ring.

CORE_NETLIST = ROOT / "circuits" / "picoz_core.spice"

RING_TIE = 0.78     # ptap1 strip width, the PCell's minimum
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
    "xres1": ["vr", "res1", "vss"],
    "xres2": ["res1", "res2", "vss"],
    "xres3": ["res2", "res3", "vss"],
    "xres4": ["res3", "res4", "vss"],
    "xres5": ["res4", "vss", "vss"],
    "xcap": ["vss", "vn", "vss", "vss"],
}
RESISTOR_CHAIN = ("xres5", "xres4", "xres3", "xres2", "xres1")  # top to bottom, vss end first
SEGMENT_PITCH = 1.18  # rppd segment and its space
DUMMY_OFFSET = 2.0    # dummy strip from the stack's outer segment, 1 um of space, so that their implant and block layers stay apart
DUMMY_LENGTH = 1.0    # gate length of the ZTC pair's end dummies
DUMMY_GAP = 0.6       # diffusion space to an end dummy
RETURN_Y = 2.3        # Metal3 return line, above the vr and vn pins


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
        contact_row(cell, gate.left, top, gate.right, top + GATE_STRAP, 0.1)
    wire(cell, "metal1", gates[0].left + WIRE / 2, bar_y, gates[-1].right - WIRE / 2, bar_y)
    return bar_y


def resistor_chain(layout, devices):
    """rppd serpentines stacked top to bottom in a cell of their own, every other one mirrored, joined end to end.

    A dummy strip of the same width lies 1 um above and below the stack, its two
    ends joined over its body. Drawn on its side, segments along x.
    Returns the cell, the two terminals (top left, bottom right) and the dummies' ends.
    """
    chain = layout.create_cell("picoz_core_rppd")
    pieces = [device(layout, devices, name, "rppd", "rppd", ("w", "l", "b", "ps")) for name in RESISTOR_CHAIN]
    if len({piece.cell_index() for piece in pieces}) != 1:
        raise ValueError("the rppd pieces are drawn as one serpentine repeated")
    piece = pieces[0]
    turned = pya.DTrans(3, False, 0, 0)
    body = boxes(piece, "poly", turned)
    span = piece.dbbox().transformed(turned)
    pitch = round((max(box.top for box in body) - min(box.bottom for box in body)) / SEGMENT_PITCH) * SEGMENT_PITCH
    mirror_shift = span.left + span.right

    ends = []
    for k in range(len(RESISTOR_CHAIN)):
        if k % 2:
            transformation = pya.DTrans(pya.DVector(mirror_shift, -k * pitch)) * pya.DTrans.M90 * turned
        else:
            transformation = pya.DTrans(pya.DVector(0, -k * pitch)) * turned
        chain.insert(pya.DCellInstArray(piece.cell_index(), transformation))
        first, last = sorted(boxes(piece, "metal1", transformation), key=lambda box: -box.top)
        ends.append((first, last))
    for (_, exit_end), (entry, _) in zip(ends, ends[1:]):
        joined = exit_end + entry
        rect(chain, "metal1", joined.left, joined.bottom, joined.right, joined.top)

    # dummy strips, one segment long
    width, length = (devices[RESISTOR_CHAIN[0]][2][size] for size in ("w", "l"))
    strip = pcell(layout, "rppd", w=width, l=length, b=0)
    dummy_ends = []
    for y in (DUMMY_OFFSET, -len(RESISTOR_CHAIN) * pitch + SEGMENT_PITCH - DUMMY_OFFSET):
        transformation = pya.DTrans(pya.DVector(0, y)) * turned
        chain.insert(pya.DCellInstArray(strip.cell_index(), transformation))
        left, right = boxes(strip, "metal1", transformation)
        middle = (left.bottom + left.top) / 2
        rect(chain, "metal1", left.left, middle - 0.2, right.right, middle + 0.2)
        dummy_ends.append(left)
    return chain, ends[0][0], ends[-1][1], dummy_ends


def end_dummy(cell, dummy, x, y, tie_y):
    """An off NMOS beside the ZTC pair: source, drain and gate to the bottom tie."""
    placed = place(cell, dummy, x, y)
    columns = boxes(dummy, "metal1", placed)
    for column in columns:
        rect(cell, "metal1", column.left, tie_y, column.right, column.bottom)
    gate = boxes(dummy, "poly", placed)[0]
    rect(cell, "poly", gate.left, gate.bottom - GATE_STRAP, gate.right, gate.bottom)
    contact_row(cell, gate.left, gate.bottom - GATE_STRAP, gate.right, gate.bottom, 0.1)
    pad_y = gate.bottom - GATE_STRAP / 2
    wire(cell, "metal1", columns[0].center().x, pad_y, columns[-1].center().x, pad_y, 0.26)
    return placed


def draw_core(layout):
    devices = read_devices(CORE_NETLIST)
    core = layout.create_cell("picoz_core")

    # ZTC pair: two separate devices, same orientation, one diffusion
    ztc = device(layout, devices, "xztc_top", "sg13_hv_nmos", "nmosHV", ("w", "l", "ng"))
    ztc_low = device(layout, devices, "xztc_bottom", "sg13_hv_nmos", "nmosHV", ("w", "l", "ng"))
    if devices["xztc_top"][2] != devices["xztc_bottom"][2] or devices["xztc_top"][2].get("ng") != "1":
        raise ValueError("the ZTC pair is drawn as two equal devices of one finger")
    dummy = pcell(layout, "nmosHV", w=devices["xztc_top"][2]["w"], l=f"{DUMMY_LENGTH:g}u", ng=1)
    capacitor = device(layout, devices, "xcap", "sg13_hv_nmos", "nmosHV", ("w", "l", "ng"))
    source_resistor = device(layout, devices, "xdegeneration", "rhigh", "rhigh", ("w", "l", "b", "ps"))
    resistor, vss_end, vr_end, dummy_ends = resistor_chain(layout, devices)

    # sizes of the drawn pieces
    cap_active = boxes(capacitor, "activ")[0]
    cap_gate_top = boxes(capacitor, "poly")[0].top
    ztc_active = boxes(ztc, "activ")[0]
    ztc_columns = boxes(ztc, "metal1")
    dummy_active = boxes(dummy, "activ")[0]
    source_box = source_resistor.dbbox().transformed(pya.DTrans(3, False, 0, 0))
    source_end = boxes(source_resistor, "metal1", pya.DTrans(3, False, 0, 0))[0]
    resistor_box = resistor.dbbox()
    thick_edge = -boxes(ztc, "thick_oxide")[0].left

    # row: capacitor, end dummy, ZTC pair, end dummy, rhigh
    cap_x = RING_TIE + MARGIN + thick_edge
    cap_y = RING_TIE + MARGIN + thick_edge
    cap_top = cap_y + cap_active.height()
    left_dummy_x = cap_x + cap_active.width() + ROW_GAP
    ztc_x = left_dummy_x + dummy_active.width() + DUMMY_GAP
    ztc_y = cap_top - ztc_active.height()
    share = ztc_columns[-1].left - ztc_columns[0].left  # the second device starts on the first's source column
    right_dummy_x = ztc_x + share + ztc_active.width() + DUMMY_GAP
    rhigh_x = right_dummy_x + dummy_active.width() + thick_edge + RHIGH_GAP - source_box.left

    # rppd above the row, vr end at the bottom right
    resistor_x = RING_TIE + MARGIN - resistor_box.left
    resistor_y = cap_y + cap_gate_top + GATE_STRAP + RESISTOR_GAP - resistor_box.bottom
    width = resistor_x + resistor_box.right + MARGIN + RING_TIE
    height = resistor_y + resistor_box.top + MARGIN + RING_TIE
    if rhigh_x + source_box.right + MARGIN + RING_TIE > width:
        raise ValueError("the device row is wider than the rppd")

    # substrate ties around
    bottom_tie = pcell(layout, "ptap1", w=f"{width:.3f}u", l=f"{RING_TIE}u")
    side_tie = pcell(layout, "ptap1", w=f"{RING_TIE}u", l=f"{height - 2 * RING_TIE:.3f}u")
    place(core, bottom_tie, 0, 0)
    place(core, bottom_tie, 0, height - RING_TIE)
    place(core, side_tie, 0, RING_TIE)
    place(core, side_tie, width - RING_TIE, RING_TIE)
    tie_y = RING_TIE / 2
    left_tie_x = RING_TIE / 2
    right_tie_x = width - RING_TIE / 2
    pin_y = RING_TIE + MARGIN / 2

    # vn capacitor: source, drain and body to the bottom tie
    cap_place = place(core, capacitor, cap_x, cap_y)
    for column in boxes(capacitor, "metal1", cap_place):
        rect(core, "metal1", column.left, tie_y, column.right, column.bottom)
    cap_bar_y = gate_strap(core, boxes(capacitor, "poly", cap_place))

    # ZTC pair between its end dummies: top device's drain and both gates on vn
    dummy_y = cap_top - dummy_active.height()
    dummy_places = [end_dummy(core, dummy, x, dummy_y, tie_y) for x in (left_dummy_x, right_dummy_x)]
    top_place = place(core, ztc, ztc_x, ztc_y)
    bottom_place = place(core, ztc_low, ztc_x + share, ztc_y)
    gates = boxes(ztc, "poly", top_place) + boxes(ztc_low, "poly", bottom_place)
    ztc_bar_y = gate_strap(core, gates)
    drain = boxes(ztc, "metal1", top_place)[0]
    rect(core, "metal1", drain.left, drain.top, drain.right, ztc_bar_y)
    wire(core, "metal1", cap_x + cap_active.width() - WIRE, cap_bar_y, drain.right, ztc_bar_y)
    thick = boxes(dummy, "thick_oxide", dummy_places[0])[0] + boxes(dummy, "thick_oxide", dummy_places[1])[0]
    rect(core, "thick_oxide", thick.left, thick.bottom, thick.right, thick.top)

    # rhigh at the capacitor's middle height between two dummy strips; its vss end is the return point of both resistors
    source = boxes(ztc_low, "metal1", bottom_place)[-1]
    rhigh_y = cap_y + cap_active.height() / 2 - source_end.center().y
    rhigh_place = place(core, source_resistor, rhigh_x, rhigh_y, rotation=3)
    rhigh_ends = boxes(source_resistor, "metal1", rhigh_place)
    rhigh_strip = pcell(layout, "rhigh", w=devices["xdegeneration"][2]["w"], l=devices["xdegeneration"][2]["l"], b=0)
    return_x = rhigh_ends[-1].center().x
    for offset in (-DUMMY_OFFSET, DUMMY_OFFSET):
        strip_place = place(core, rhigh_strip, rhigh_x, rhigh_y + offset, rotation=3)
        left, right = boxes(rhigh_strip, "metal1", strip_place)
        middle = left.center().y
        rect(core, "metal1", left.left, middle - 0.2, right.right, middle + 0.2)
        wire(core, "metal1", return_x, rhigh_ends[-1].center().y, return_x, middle)
    # source to rhigh on Metal2, over the right dummy's vss columns
    source_x, source_y = source.center().x, source.center().y
    start_x, start_y = rhigh_ends[0].center().x, rhigh_ends[0].center().y
    via_stack(core, source_x, source_y, 1, 2)
    via_stack(core, start_x, start_y, 1, 2)
    wire(core, "metal2", source_x, source_y, start_x, source_y)
    wire(core, "metal2", start_x, source_y, start_x, start_y)
    wire(core, "metal1", return_x, rhigh_ends[-1].center().y, return_x, tie_y)

    # rppd with its dummy strips
    resistor_place = place(core, resistor, resistor_x, resistor_y)
    vss_end = vss_end.transformed(resistor_place)
    vr_end = vr_end.transformed(resistor_place)
    for end in dummy_ends:
        end = end.transformed(resistor_place)
        wire(core, "metal1", left_tie_x, end.center().y, end.center().x, end.center().y)

    # rppd's vss end down the left side and along the bottom to the return point
    side_x = (RING_TIE + resistor_x + resistor_box.left) / 2
    via_stack(core, vss_end.center().x, vss_end.center().y, 1, 2)
    wire(core, "metal2", side_x, vss_end.center().y, vss_end.center().x, vss_end.center().y)
    wire(core, "metal2", side_x, RETURN_Y, side_x, vss_end.center().y)
    via_stack(core, side_x, RETURN_Y, 2, 3)
    wire(core, "metal3", side_x, RETURN_Y, return_x, RETURN_Y)
    via_stack(core, return_x, RETURN_Y, 1, 3)

    # vr end down to its port
    vr_x = vr_end.center().x
    via_stack(core, vr_x, vr_end.center().y, 1, 2)
    wire(core, "metal2", vr_x, vr_end.center().y, vr_x, pin_y)

    # vn down between capacitor and ZTC pair to its port
    vn_x = cap_x + cap_active.width() + ROW_GAP / 2
    via_stack(core, vn_x, cap_bar_y, 1, 2)
    wire(core, "metal2", vn_x, cap_bar_y, vn_x, pin_y)

    # Metal2 ports just inside the tie ring, so that no via1 dropped on them reaches vss.
    label(core, "metal2", vr_x, pin_y, "vr", size=0.6)
    label(core, "metal2", vn_x, pin_y, "vn", size=0.6)
    label(core, "metal1", width / 2, tie_y, "vss", size=0.6)
    report_size(core)
    return core


# picoz_array

ARRAY_NETLIST = ROOT / "circuits" / "picoz_array.spice"

# Units: 3 um by 10 um sg13_hv_pmos, turned upright, in a grid with a ring of dummies.
UNIT_PITCH_X = 4.0   # 3 um of diffusion, then the next unit's gate contact
UNIT_PITCH_Y = 12.1  # 10.68 um of diffusion, then an n-well tie strip
UNIT_HEIGHT = 10.68
COLUMNS = 33
ROWS = 11
FILL = "fill"        # places of the inner grid beyond the legs' units: dummies
# The grid has one centre, so of the two legs of one unit the first takes it and the second the place right of it.
CENTRE_LEGS = ("bit0", "slope0")

# leg: drain net of its units, its switch and cascode, left edge of the two under the grid, band under the grid
LEGS = {
    "resistor": ("drain_r", None, "xcascode_r", 2.5, 0),
    "ztc": ("drain_n", None, "xcascode_n", 16.2, 0),
    "slope5": ("drain_slope5", "xswitch_slope5", "xcascode_slope5", 5.0, 1),
    "slope4": ("drain_slope4", "xswitch_slope4", "xcascode_slope4", 18.0, 1),
    "slope3": ("drain_slope3", "xswitch_slope3", "xcascode_slope3", 35.0, 1),
    "slope2": ("drain_slope2", "xswitch_slope2", "xcascode_slope2", 57.5, 1),  # drain drop clear of bit2's gate drop
    "slope1": ("drain_slope1", "xswitch_slope1", "xcascode_slope1", 71.0, 1),
    "slope0": ("drain_slope0", "xswitch_slope0", "xcascode_slope0", 84.5, 1),
    "bias": ("vbn", None, None, None, None),
    "base": ("drain_base", "xswitch_base", "xcascode_base", 29.0, 0),
    "bit4": ("drain_bit4", "xswitch_bit4", "xcascode_bit4", 42.2, 0),
    "bit3": ("drain_bit3", "xswitch_bit3", "xcascode_bit3", 55.4, 0),
    "bit2": ("drain_bit2", "xswitch_bit2", "xcascode_bit2", 68.6, 0),
    "bit1": ("drain_bit1", "xswitch_bit1", "xcascode_bit1", 81.8, 0),
    "bit0": ("drain_bit0", "xswitch_bit0", "xcascode_bit0", 95.0, 0),
}

# Metal2 tracks over each row of units, above the unit's diffusion bottom: pg, then the drains 0.6 um apart
TRACK_NETS = ("drain_r", "drain_n", "vbn", "drain_base", "drain_bit4", "drain_bit3", "drain_bit2", "drain_bit1",
              "drain_bit0", "drain_slope5", "drain_slope4", "drain_slope3", "drain_slope2", "drain_slope1",
              "drain_slope0")
TRACKS = {"pg": 1.0} | {net: round(1.8 + 0.6 * n, 2) for n, net in enumerate(TRACK_NETS)}
TRACK_WIDTH = 0.26

# Metal3 bus of each track, in the gap right of this unit column
# The slope buses pass the first band in its free columns, on to the second band.
BUS_COLUMNS = {"drain_r": 1, "drain_n": 5, "pg": 7, "drain_base": 8, "drain_bit4": 10,
               "drain_bit3": 13, "drain_bit2": 17, "drain_bit1": 20, "drain_bit0": 24, "vbn": 21,
               "drain_slope5": 2, "drain_slope4": 4, "drain_slope3": 11, "drain_slope2": 14,
               "drain_slope1": 18, "drain_slope0": 22}

# heights under the grid; each band is as tall as its tallest switch and cascode
BAND_TOP = -1.46      # top of the first band's switch source bars
SWITCH_TOP = -0.85    # switch diffusion, from the band's top
CASCODE_GAP = 2.45    # switch diffusion to cascode diffusion
PC_GAP = 1.1          # cascode diffusion to the band's pc line (Metal1)
OUTPUT_GAP = 0.8      # pc line to the band's output line (Metal2)
BAND_GAP = 1.5        # output line to the next band's top
WELL_TIE = -1.4       # lowest n-well tie, from the last output line
NMOS_BOTTOM = -4.7    # vbn diode and pc sink diffusion, from the lowest n-well tie
STUB_DEPTH = 1.65     # every drain stub ends here, above the unit's diffusion bottom
MIM_GAP = 1.5         # substrate tie ring to the MIM
PLATE_TIES = (6, 16, 26)  # unit columns of the bottom plate's ties


def unit_counts(devices):
    """Units of each leg, by drain net; every unit must be the 3 um by 10 um device."""
    counts = {}
    for name, (nodes, model, size) in devices.items():
        if name.startswith("xunit_"):
            shape = (model, micrometres(size["w"]), micrometres(size["l"]), int(size.get("ng", "1")))
            if shape != ("sg13_hv_pmos", 3.0, 10.0, 1):
                raise ValueError(f"{name} is not a 3 um by 10 um unit")
            counts[nodes[0]] = counts.get(nodes[0], 0) + 1
    drawn = {net for net, *_ in LEGS.values()}
    if set(counts) != drawn:
        raise ValueError(f"units on {' '.join(sorted(set(counts) ^ drawn))} are not drawn as one leg each")
    return counts


def assign_units(counts):
    """Leg of every inner grid place: point-symmetric pairs, legs spread by largest deficit.

    Returns {(column, row): leg}. The one unit of bit 0 takes the centre, the one
    unit of slope0 the place right of it, and a dummy the place left of it.
    """
    inner_columns, inner_rows = range(1, COLUMNS - 1), range(1, ROWS - 1)
    centre = ((COLUMNS - 1) // 2, (ROWS - 1) // 2)
    beside = (centre[0] + 1, centre[1])
    units = {leg: counts[net] for leg, (net, *_) in LEGS.items()}
    if any(units[leg] != 1 for leg in CENTRE_LEGS) or any(
            count % 2 for leg, count in units.items() if leg not in CENTRE_LEGS):
        raise ValueError(f"a common centroid needs one unit in each of {', '.join(CENTRE_LEGS)} "
                         f"and even legs, not {units}")
    pairs = {leg: count // 2 for leg, count in units.items() if leg not in CENTRE_LEGS}
    pairs[FILL] = (len(inner_columns) * len(inner_rows) - sum(units.values()) - 1) // 2
    # upper half, rows from the centre out, every other row reversed
    half = []
    for row in range(centre[1], inner_rows[-1] + 1):
        columns = [c for c in inner_columns if row > centre[1] or c > beside[0]]
        half += [(c, row) for c in (columns if (row - centre[1]) % 2 == 0 else columns[::-1])]
    total = sum(pairs.values())
    if total != len(half) or pairs[FILL] < 0:
        raise ValueError(f"{sum(units.values())} units do not fill the inner grid")
    given = dict.fromkeys(pairs, 0)
    placed = {centre: CENTRE_LEGS[0], beside: CENTRE_LEGS[1], (centre[0] - 1, centre[1]): FILL}
    for step, (column, row) in enumerate(half, start=1):
        leg = max(pairs, key=lambda name: (step * pairs[name] / total - given[name], pairs[name]))
        given[leg] += 1
        placed[(column, row)] = placed[(2 * centre[0] - column, 2 * centre[1] - row)] = leg
    return placed


def draw_units(cell, unit, placed):
    """The grid: units, gate contacts, drain stubs, row tracks and n-well ties. Returns each leg's unit placements."""
    right = (COLUMNS - 1) * UNIT_PITCH_X + 3.0
    placements = {}
    for row in range(ROWS):
        y = row * UNIT_PITCH_Y
        rect(cell, "psd", -0.4, y - 0.18, right + 0.4, y + 10.86)
        for column in range(COLUMNS):
            x = column * UNIT_PITCH_X
            leg = placed.get((column, row), FILL)
            placements.setdefault(leg, []).append(place(cell, unit, x + 3.0, y, rotation=1))
            # gate contact
            rect(cell, "poly", x - 0.39, y + 0.85, x - 0.1, y + 1.15)
            square(cell, "cont", x - 0.24, y + 1.0, CONTACT)
            # source to the tie below
            rect(cell, "metal1", x + 1.2, y - 0.6, x + 1.8, y + 0.1)
            if leg == FILL:
                # dummy off: gate and drain to vdd
                rect(cell, "metal1", x - 0.41, y - 0.6, x + 0.3, y + 1.17)
                rect(cell, "metal1", x + 1.2, y + 10.5, x + 1.8, y + UNIT_PITCH_Y - 0.6)
                continue
            square(cell, "metal1", x - 0.24, y + 1.0, 0.34)
            square(cell, "via1", x - 0.24, y + 1.0, VIA)
            # drain stub to one depth, via on its track
            track = y + TRACKS[LEGS[leg][0]]
            rect(cell, "metal1", x + 1.37, y + STUB_DEPTH, x + 1.63, y + 10.61)
            square(cell, "via1", x + 1.5, track, VIA)
        if 0 < row < ROWS - 1:
            for offset in TRACKS.values():
                wire(cell, "metal2", -0.5, y + offset, right + 0.2, y + offset, TRACK_WIDTH)
    # n-well ties under every row and over the last
    for row in range(ROWS + 1):
        y = row * UNIT_PITCH_Y
        tie(cell, -1.6, y - 0.92, right + 1.6, y - 0.5, substrate=False)
    return placements


def draw_buses(cell):
    """Metal3 buses over the grid, each joined to its track in every row. Returns {net: x}."""
    buses = {net: column * UNIT_PITCH_X + 3.5 for net, column in BUS_COLUMNS.items()}
    for net, x in buses.items():
        for row in range(1, ROWS - 1):
            square(cell, "via2", x, row * UNIT_PITCH_Y + TRACKS[net], VIA)
    return buses


def drop(cell, x, y_from, y_to):
    wire(cell, "metal3", x, y_from, x, y_to, 0.3)


def device_size(devices, name):
    """Width, length and fingers of a netlist instance, in um."""
    sizes = devices[name][2]
    return micrometres(sizes["w"]), micrometres(sizes["l"]), int(sizes.get("ng", "1"))


def finger_width(devices, name):
    width, _, fingers = device_size(devices, name)
    return width / fingers


def switch_below(devices, leg):
    """True where the netlist puts the leg's switch under its cascode, between the cascode and the output."""
    net, switch_name, cascode_name = leg[:3]
    return bool(switch_name) and devices[cascode_name][0][2] == net


def bands(devices):
    """Heights of each band under the grid, top down: its top, lower row's diffusion top, pc line and output line.

    A band of switches over cascodes has its pc line under the cascodes. A band of cascodes over
    switches has it between the rows, so that no cascode gate wire crosses a switch.
    """
    found, top = [], BAND_TOP
    for band in sorted({leg[4] for leg in LEGS.values() if leg[4] is not None}):
        legs = [leg for leg in LEGS.values() if leg[4] == band]
        switches = [finger_width(devices, leg[1]) for leg in legs if leg[1]]
        cascodes = [finger_width(devices, leg[2]) for leg in legs]
        if band == 0:
            switches.append(finger_width(devices, "xpc_diode"))
        if all(switch_below(devices, leg) for leg in legs):
            pc = top + SWITCH_TOP - max(cascodes) - PC_GAP
            lower = pc - CASCODE_GAP
            output = lower - max(switches) - PC_GAP - OUTPUT_GAP
            found.append({"top": top, "cascode": lower, "pc": pc, "output": output, "switch_below": True})
            top = output - BAND_GAP
            continue
        if any(switch_below(devices, leg) for leg in legs):
            raise ValueError(f"band {band} mixes switches over and under their cascodes")
        cascode = top + SWITCH_TOP - max(switches) - CASCODE_GAP
        pc = cascode - max(cascodes) - PC_GAP
        found.append({"top": top, "cascode": cascode, "pc": pc, "output": pc - OUTPUT_GAP, "switch_below": False})
        top = pc - OUTPUT_GAP - BAND_GAP
    return found


def draw_legs(cell, devices, buses, levels, edge):
    """Switches and cascodes in bands under the grid, with the pc diode and each band's pc and output lines.

    Returns pin places and the x of the pc drop.
    """
    top_track = (ROWS - 2) * UNIT_PITCH_Y
    pins, outputs, cascode_gates = {}, {}, {}

    # pc diode in the first band, gate and drain to the pc drop, source to the tie above
    pc_x = 1.0
    diode = finger_device(cell, "pmosHV", 2.5, levels[0]["top"] + SWITCH_TOP, *device_size(devices, "xpc_diode"))
    rect(cell, "metal1", diode["source"][0] + 4.0, diode["source"][2], diode["source"][0] + 6.0, -0.6)
    wire(cell, "metal2", pc_x, diode["drain"][2], diode["drain"][1], diode["drain"][2], 0.3)
    wire(cell, "metal1", pc_x, diode["gate"][2], diode["gate"][1], diode["gate"][2], 0.26)
    via_stack(cell, pc_x, diode["drain"][2], 2, 3)
    via_stack(cell, pc_x, diode["gate"][2], 1, 3)
    drop(cell, pc_x, diode["drain"][2], levels[-1]["pc"])
    for level in levels:
        via_stack(cell, pc_x, level["pc"], 1, 3)

    def from_bus(net, bus_x, device):
        drop(cell, bus_x, top_track + TRACKS[net], device["source"][2])
        via_stack(cell, bus_x, device["source"][2], 1, 3)

    def link(upper, lower, link_x):
        wire(cell, "metal2", link_x, upper["drain"][2], link_x, lower["source"][2], 0.3)
        via_stack(cell, link_x, lower["source"][2], 1, 2)

    def cascode_gate(band, cascode):
        gate_x = (cascode["gate"][0] + cascode["gate"][1]) / 2
        wire(cell, "metal1", gate_x, cascode["gate"][2], gate_x, levels[band]["pc"], 0.3)
        cascode_gates.setdefault(band, []).append(gate_x)

    def switch_gate(x, switch_name, switch):
        """A trim or slope pin, or the substrate tie for the base leg."""
        gate_net = devices[switch_name][0][1]
        gate_x, gate_y = x - 1.5, switch["gate"][2]
        wire(cell, "metal1", gate_x, gate_y, switch["gate"][0], gate_y, 0.26)
        via_stack(cell, gate_x, gate_y, 1, 3)
        if gate_net == "vss":
            drop(cell, gate_x, gate_y, edge + 0.31)
            via_stack(cell, gate_x, edge + 0.31, 1, 3)
        else:
            drop(cell, gate_x, gate_y, edge)
            pins[gate_net] = gate_x

    for net, switch_name, cascode_name, x, band in LEGS.values():
        if cascode_name is None:
            continue
        level = levels[band]
        bus_x = buses[net]
        if level["switch_below"]:
            # cascode from the bus, its drain down to the switch, the switch's drain to the output
            cascode = finger_device(cell, "pmosHV", x, level["top"] + SWITCH_TOP, *device_size(devices, cascode_name),
                                    source_reach=(bus_x,))
            link_x = cascode["drain"][1]
            switch = finger_device(cell, "pmosHV", x, level["cascode"], *device_size(devices, switch_name),
                                   source_reach=(link_x,))
            from_bus(net, bus_x, cascode)
            link(cascode, switch, link_x)
            cascode_gate(band, cascode)
            switch_gate(x, switch_name, switch)
            # The drain drops from its own bar, since a wire out to the right would meet the next leg's gate drop.
            output = devices[switch_name][0][0]
            drain_x, drain_y = switch["drain"][1], switch["drain"][2]
            via_stack(cell, drain_x, drain_y, 2, 3)
            outputs.setdefault((band, output), []).append((drain_x, drain_y))
            continue
        if switch_name:
            switch = finger_device(cell, "pmosHV", x, level["top"] + SWITCH_TOP, *device_size(devices, switch_name),
                                   source_reach=(bus_x,))
            link_x = switch["drain"][1]
        cascode = finger_device(cell, "pmosHV", x, level["cascode"], *device_size(devices, cascode_name),
                                source_reach=(link_x,) if switch_name else (bus_x,))
        if switch_name:
            from_bus(net, bus_x, switch)
            link(switch, cascode, link_x)
            switch_gate(x, switch_name, switch)
        else:
            from_bus(net, bus_x, cascode)
        cascode_gate(band, cascode)
        # cascode drain out to the right
        output = devices[cascode_name][0][0]
        drain_x, drain_y = max(x + cascode["span"] + 0.8, bus_x + 1.0), cascode["drain"][2]
        wire(cell, "metal2", cascode["drain"][1], drain_y, drain_x, drain_y, 0.3)
        via_stack(cell, drain_x, drain_y, 2, 3)
        outputs.setdefault((band, output), []).append((drain_x, drain_y))

    for band, gates in cascode_gates.items():
        wire(cell, "metal1", pc_x, levels[band]["pc"], max(gates), levels[band]["pc"], 0.3)
    # A lone cascode drops to its pin; several join on the band's output line, which a pin
    # dropping from a band above passes and joins, or else drops to the edge.
    for (band, net), drains in sorted(outputs.items(), key=lambda item: item[0][0]):
        if len(drains) == 1 and net not in pins:
            drain_x, drain_y = drains[0]
            drop(cell, drain_x, drain_y, edge)
            pins[net] = drain_x
            continue
        line_y = levels[band]["output"]
        for drain_x, drain_y in drains:
            drop(cell, drain_x, drain_y, line_y)
            via_stack(cell, drain_x, line_y, 2, 3)
        ends = [drain_x for drain_x, _ in drains]
        if net in pins:
            ends.append(pins[net])
            via_stack(cell, pins[net], line_y, 2, 3)
        else:
            drop(cell, ends[0], line_y, edge)
            pins[net] = ends[0]
        wire(cell, "metal2", min(ends), line_y, max(ends), line_y, 0.3)
    return pins, pc_x


def draw_bias(cell, devices, buses, pc_x, levels, edge):
    """vbn diode and pc sink in the substrate under the well. Returns pin places."""
    pc_y = levels[-1]["pc"]
    bottom = levels[-1]["output"] + WELL_TIE + NMOS_BOTTOM
    width, length = (micrometres(devices["xvbn_diode"][2][size]) for size in ("w", "l"))
    nmos = pcell(cell.layout(), "nmosHV", w=f"{width:g}u", l=f"{length:g}u", ng=1)
    diode_x, sink_x = 90.0, 97.0
    span = length + 0.68
    for x in (diode_x, sink_x):
        place(cell, nmos, x, bottom)
        # gate contact above, source down to the substrate tie
        rect(cell, "poly", x + 0.34, bottom + width + 0.18, x + 0.34 + length, bottom + width + 0.6)
        square(cell, "cont", x + 0.34 + length / 2, bottom + width + 0.4, CONTACT)
        rect(cell, "metal1", x + 0.07, edge + 0.3, x + 0.23, bottom + 0.1)
    rect(cell, "thick_oxide", diode_x - 0.27, bottom - 0.52, sink_x + span + 0.27, bottom + width + 0.9)
    # vbn: both gates and the diode's drain
    gate_y = bottom + width + 0.4
    wire(cell, "metal1", buses["vbn"], gate_y, sink_x + 0.34 + length / 2, gate_y, 0.26)
    rect(cell, "metal1", diode_x + span - 0.23, bottom + width - 0.1, diode_x + span - 0.07, gate_y)
    via_stack(cell, buses["vbn"], gate_y, 1, 3)
    drop(cell, buses["vbn"], (ROWS - 2) * UNIT_PITCH_Y + TRACKS["vbn"], edge)
    # pc: the sink's drain and the last band's pc line
    sink_drain = sink_x + span - 0.15
    wire(cell, "metal1", pc_x, pc_y, sink_drain, pc_y, 0.3)
    via_stack(cell, sink_drain, pc_y, 1, 3)
    via_stack(cell, sink_drain, bottom + width / 2, 1, 3)
    drop(cell, sink_drain, pc_y, edge)
    return {"vbn": buses["vbn"], "pc": sink_drain}


def draw_wells_and_ties(cell, levels):
    """n-well and thick oxide over the PMOS, n-well ties at its sides and bottom, substrate tie ring. Returns the ring's bottom and top."""
    top = BAND_TOP
    right = (COLUMNS - 1) * UNIT_PITCH_X + 3.0
    left_tie, right_tie, upper_tie = -1.6, right + 1.18, ROWS * UNIT_PITCH_Y - 0.5
    well_tie = levels[-1]["output"] + WELL_TIE
    tie(cell, left_tie, well_tie, right_tie + TIE, well_tie + TIE, substrate=False)
    tie(cell, left_tie, well_tie, left_tie + TIE, upper_tie, substrate=False)
    tie(cell, right_tie, well_tie, right_tie + TIE, upper_tie, substrate=False)
    # pSD over the switches and cascodes
    rect(cell, "psd", 0.3, well_tie + 0.5, 107.0, top + 0.1)
    well = (left_tie - 0.7, well_tie - 0.7, right_tie + TIE + 0.7, upper_tie + 0.7)
    rect(cell, "nwell", *well)
    rect(cell, "thick_oxide", *well)
    # substrate ties 1.5 um out from the well
    left, right = well[0] - 1.5 - TIE, well[2] + 1.5 + TIE
    bottom, upper = well_tie + NMOS_BOTTOM - 2.02, well[3] + 1.5 + TIE
    for box in ((left, bottom, right, bottom + TIE), (left, upper - TIE, right, upper),
                (left, bottom, left + TIE, upper), (right - TIE, bottom, right, upper)):
        tie(cell, *box, substrate=True)
    return well_tie, bottom, upper


def draw_compensation(cell, devices, buses, ring_top):
    """The MIM above the grid and its tie ring: top plate to the pg bus, bottom plate to the upper n-well tie."""
    width, length = (micrometres(devices["xcompensation"][2][size]) for size in ("w", "l"))
    mim = pcell(cell.layout(), "cmim", w=f"{width:g}u", l=f"{length:g}u")
    grid_middle = (COLUMNS - 1) / 2 * UNIT_PITCH_X + 1.5
    x, y = grid_middle - width / 2, ring_top + MIM_GAP
    place(cell, mim, x, y)

    # pg: the bus runs on up past the ring to a via stack under the plate's edge
    pg_x, via_y = buses["pg"], y - 2.4
    drop(cell, pg_x, (ROWS - 2) * UNIT_PITCH_Y + TRACKS["pg"], via_y)
    via_stack(cell, pg_x, via_y, 3, 5)
    square(cell, "metal5", pg_x, via_y, TOP_VIA_PAD)
    square(cell, "top_via1", pg_x, via_y, TOP_VIA)
    rect(cell, "top_metal1", pg_x - 1.5, via_y - 1.0, pg_x + 1.5, y + 1.0)

    # bottom plate: Metal5 tabs down to the upper n-well tie
    tie_y = ROWS * UNIT_PITCH_Y - 0.71
    for column in PLATE_TIES:
        tab_x = column * UNIT_PITCH_X + 1.5
        rect(cell, "metal5", tab_x - 1.0, tie_y - 0.2, tab_x + 1.0, y)
        via_stack(cell, tab_x, tie_y, 1, 5)


# Matching of the legs, measured on the drawn shapes
#
# Metal over a gate shifts its threshold and mobility, which neither LVS nor
# extraction sees, so every leg must have the same share of its channel area
# under each layer. The bounds are stated in the design notes.

MATCHING_LAYERS = ("mim", "metal5", "top_metal1", "metal1", "metal2", "metal3", "metal4")
BOUNDED_LAYERS = ("mim", "metal5", "top_metal1", "metal1")
CENTROID_BOUND = 0.05  # um from the grid centre
COVERAGE_BOUND = 1.0   # spread between legs, percent of channel area


def channel_boxes(unit, placements):
    """Gate area (poly over active) of each placed unit, in the parent's um."""
    layout = unit.layout()
    gate = (pya.Region(unit.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
            & pya.Region(unit.begin_shapes_rec(layout.layer(*LAYERS["activ"]))))
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in gate.each()]
    return [box.transformed(transformation) for transformation in placements for box in boxes]


def leg_matching(cell, channels, centre):
    """Centroid offset (um) and coverage by each layer (percent of channel area) of every leg."""
    layout = cell.layout()
    dbu = layout.dbu
    regions = {name: pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
               for name in MATCHING_LAYERS}
    table = {}
    for leg, boxes in channels.items():
        gates = pya.Region()
        for box in boxes:
            gates.insert(box.to_itype(dbu))
        area = sum(box.area() for box in boxes)
        row = {
            "units": len(boxes),
            "dx": sum(box.center().x * box.area() for box in boxes) / area - centre[0],
            "dy": sum(box.center().y * box.area() for box in boxes) / area - centre[1],
        }
        for name, region in regions.items():
            row[name] = 100 * (gates & region).area() * dbu * dbu / area
        table[leg] = row
    return table


def off_centre(row, beside=False):
    """Whether a leg's centroid misses the grid centre, or with beside the place right of it."""
    dx = row["dx"] - (UNIT_PITCH_X if beside else 0.0)
    return max(abs(dx), abs(row["dy"])) > CENTROID_BOUND


def check_matching(table):
    """Refuses a leg whose centroid or coverage is beyond the bounds.

    Of the legs of one unit, the nearest to the centre must sit on it and the
    next on the place right of it; a third has no place.
    """
    singles = sorted((leg for leg, row in table.items() if row["units"] == 1),
                     key=lambda leg: abs(table[leg]["dx"]) + abs(table[leg]["dy"]))
    problems = [f"{leg} centroid {row['dx']:+.3f}, {row['dy']:+.3f} um off"
                for leg, row in table.items() if off_centre(row, beside=leg in singles[1:2])]
    if len(singles) > 2:
        problems.append(f"no place beside the centre is left for {', '.join(singles[2:])}")
    for name in BOUNDED_LAYERS:
        shares = {leg: row[name] for leg, row in table.items()}
        if max(shares.values()) - min(shares.values()) > COVERAGE_BOUND:
            low, high = min(shares, key=shares.get), max(shares, key=shares.get)
            problems.append(f"{name} covers {shares[low]:.1f} % of {low} and {shares[high]:.1f} % of {high}")
    if problems:
        raise ValueError("leg matching: " + "; ".join(problems))


def print_matching(table):
    print("picoz_array legs: centroid offset from the grid centre (um), channel area under each layer (%)")
    print(f"  {'leg':9s} {'units':>5s} {'dx':>7s} {'dy':>7s} " + " ".join(f"{name:>10s}" for name in MATCHING_LAYERS))
    for leg, row in table.items():
        shares = " ".join(f"{row[name]:10.2f}" for name in MATCHING_LAYERS)
        print(f"  {leg:9s} {row['units']:5d} {row['dx']:+7.3f} {row['dy']:+7.3f} {shares}")


def draw_array(layout):
    cell = layout.create_cell("picoz_array")
    devices = read_devices(ARRAY_NETLIST)
    counts = unit_counts(devices)
    unit = pcell(layout, "pmosHV", w="3u", l="10u", ng=1)
    placements = draw_units(cell, unit, assign_units(counts))
    centre = ((COLUMNS - 1) / 2 * UNIT_PITCH_X + 1.5, (ROWS - 1) / 2 * UNIT_PITCH_Y + UNIT_HEIGHT / 2)
    buses = draw_buses(cell)
    levels = bands(devices)
    well_tie, ring_bottom, ring_top = draw_wells_and_ties(cell, levels)
    edge = ring_bottom - 0.1  # bottom edge, where the pins are
    pins, pc_x = draw_legs(cell, devices, buses, levels, edge)
    pins |= draw_bias(cell, devices, buses, pc_x, levels, edge)
    drop(cell, buses["pg"], (ROWS - 2) * UNIT_PITCH_Y + TRACKS["pg"], edge)
    pins["pg"] = buses["pg"]
    draw_compensation(cell, devices, buses, ring_top)

    # ports
    for net, x in pins.items():
        label(cell, "metal3", x, edge + 0.3, net, size=0.3)
    label(cell, "metal1", 60.0, well_tie + TIE / 2, "vdd", size=0.3)
    label(cell, "metal1", 60.0, ring_bottom + TIE / 2, "vss", size=0.3)

    channels = {leg: channel_boxes(unit, placements[leg]) for leg in LEGS}
    for leg, (net, *_) in LEGS.items():
        if len(channels[leg]) != counts[net]:
            raise RuntimeError(f"{leg} has {len(channels[leg])} units drawn, {counts[net]} in the netlist")
    table = leg_matching(cell, channels, centre)
    print_matching(table)
    check_matching(table)
    report_size(cell)
    return cell


def main():
    layout = new_layout()
    for draw in (draw_core, draw_array):
        write_cell(layout, draw(layout))


if __name__ == "__main__":
    main()
