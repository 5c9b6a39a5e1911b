"""Layout of the OTA and the start-up, picoz_ota and picoz_startup, with the kit's PCells.

Run from the repository root: $PYTHON_EXE layout/picoz_blocks.py.
Each cell is written to build/gds/{cell}.gds. Device sizes come from the cells'
netlists in circuits/, and the script stops when a netlist holds other devices
or nets than the floorplan draws. Other sizes are in um.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from picoz_layout import (  # noqa: E402
    CONTACT, PAD, ROOT, VIA, label, micrometres, new_layout, pcell, place, read_devices, rect, report_size, square,
    wire, write_cell,
)

OTA_NETLIST = ROOT / "circuits" / "picoz_ota.spice"
STARTUP_NETLIST = ROOT / "circuits" / "picoz_startup.spice"

RING_TIE = 0.78      # ptap1 strip width, the PCell's minimum
WELL_TIE = 1.0       # ntap1 strip width (NBL.a)
MARGIN = 1.5         # tie ring to devices
WELL_GAP = 1.5       # n-well edge to the substrate ring
WELL_MARGIN = 0.8    # n-well edge to its devices
TIE_ENCLOSURE = 0.7  # n-well and thick oxide past the n-well tie (NW.e1, TGO.a)
PIN = 0.6            # Metal2 pin square
TIE_PSD = 0.03       # ptap1's pSD past its diffusion, the cell's outer edge
DIFFUSION_TO_GATE = 0.34  # the PCell's diffusion edge to its first gate
COLUMN_PITCH = 0.38  # the PCell's gate-to-gate gap, one contact column


class Row:
    """A kit MOS of several fingers on one diffusion, placed with its diffusion's lower left corner at (x, y)."""

    def __init__(self, cell, model, x, y, finger_width, length, fingers):
        self.cell, self.bottom, self.top = cell, y, y + finger_width
        pitch = length + COLUMN_PITCH
        self.width = fingers * pitch + 0.30
        self.columns = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        self.gates = [(x + DIFFUSION_TO_GATE + k * pitch, x + DIFFUSION_TO_GATE + k * pitch + length)
                      for k in range(fingers)]
        device = pcell(cell.layout(), model, w=f"{finger_width * fingers:g}u", l=f"{length:g}u", ng=fingers)
        place(cell, device, x, y)

    def gate_centre(self, k):
        return sum(self.gates[k]) / 2

    def gate_contact(self, first, last, at_top, x=None):
        """A poly pad on the gates first to last at one end, with a contact and a Metal1 pad; returns its centre."""
        if at_top:
            y1, y2 = self.top + 0.18, self.top + 0.60
        else:
            y1, y2 = self.bottom - 0.60, self.bottom - 0.18
        rect(self.cell, "poly", self.gates[first][0], y1, self.gates[last][1], y2)
        x = self.gate_centre(first) if x is None else x
        y = (y1 + y2) / 2
        square(self.cell, "cont", x, y, CONTACT)
        square(self.cell, "metal1", x, y, 0.34)
        return x, y

    def riser(self, k, y):
        """Metal1 from column k to height y."""
        x = self.columns[k]
        y1, y2 = (self.top - 0.1, y) if y > self.top else (y, self.bottom + 0.1)
        rect(self.cell, "metal1", x - 0.08, y1, x + 0.08, y2)

    def column_via(self, k, y):
        """A via1 on column k at height y inside the diffusion."""
        x = self.columns[k]
        rect(self.cell, "metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        square(self.cell, "via1", x, y, VIA)


def via1(cell, x, y):
    square(cell, "metal1", x, y, PAD)
    square(cell, "metal2", x, y, PAD)
    square(cell, "via1", x, y, VIA)


def substrate_ring(cell, left, bottom, right, top):
    """ptap1 strips around a box; the box is the ring's outer edge. Returns the strips' Metal1 centre lines."""
    layout = cell.layout()
    width, height = right - left, top - bottom
    across = pcell(layout, "ptap1", w=f"{width:.3f}u", l=f"{RING_TIE}u")
    side = pcell(layout, "ptap1", w=f"{RING_TIE}u", l=f"{height - 2 * RING_TIE:.3f}u")
    place(cell, across, left, bottom)
    place(cell, across, left, top - RING_TIE)
    place(cell, side, left, bottom + RING_TIE)
    place(cell, side, right - RING_TIE, bottom + RING_TIE)
    half = RING_TIE / 2
    return {"bottom": bottom + half, "top": top - half, "left": left + half, "right": right - half}


def well_tie(cell, left, bottom, right):
    """An ntap1 strip with its lower left corner at (left, bottom). Returns its Metal1 centre line."""
    strip = pcell(cell.layout(), "ntap1", w=f"{right - left:.3f}u", l=f"{WELL_TIE}u")
    place(cell, strip, left, bottom)
    return bottom + WELL_TIE / 2


def check_devices(devices, drawn, netlist):
    """Stop unless the netlist holds exactly the drawn instances, on the drawn nets, of the drawn models."""
    if set(devices) != set(drawn):
        raise ValueError(f"{netlist.name} holds {sorted(devices)}, drawn are {sorted(drawn)}")
    for name, (nets, model) in drawn.items():
        found_nets, found_model, _ = devices[name]
        if found_model != model or found_nets != nets:
            raise ValueError(f"{name} is a {found_model} on {' '.join(found_nets)}, "
                             f"drawn as {model} on {' '.join(nets)}")


def sizes(devices, name):
    """W, L and fingers of one instance, in um."""
    values = devices[name][2]
    width, length, fingers = micrometres(values["w"]), micrometres(values["l"]), int(values.get("ng", "1"))
    # The kit's PCells draw a finger under 0.3 um without contacts.
    if width / fingers < 0.3 - 1e-9:
        raise ValueError(f"{name} has fingers of {width / fingers:g} um, under the 0.3 um that the PCell draws")
    return width, length, fingers


def equal_sizes(devices, names, fingers):
    found = {sizes(devices, name) for name in names}
    if len(found) != 1 or next(iter(found))[2] != fingers:
        raise ValueError(f"{', '.join(names)} are drawn as equal devices of {fingers} fingers, not {found}")
    return next(iter(found))


# picoz_ota
#
# Floorplan, bottom to top: inside a substrate tie ring the tail and the input
# pair, the pair as one row of ten gates on the tail (dummy, inp, inp, inn, inn,
# inn, inn, inp, inp, dummy); above the ring the load mirror in its n-well as one
# row of the same pitch on vdd (dummy, diode, diode, out, out, out, out, diode,
# diode, dummy) and the n-well tie. Each device's two halves are mirror images
# about the row's centre, its sources face the row ends, so the dummies sit on
# the tail and on vdd, and no metal crosses a gate. Ports inp, inn and vbn are
# Metal2 pins on the bottom edge, out on the top edge.

OTA_NETS = {
    "xinp": (["mirror", "inp", "tail", "vss"], "sg13_hv_nmos"),
    "xinn": (["out", "inn", "tail", "vss"], "sg13_hv_nmos"),
    "xload_diode": (["mirror", "mirror", "vdd", "vdd"], "sg13_hv_pmos"),
    "xload_out": (["out", "mirror", "vdd", "vdd"], "sg13_hv_pmos"),
    "xtail": (["tail", "vbn", "vss", "vss"], "sg13_hv_nmos"),
}
QUAD_FINGERS = 4     # each pair and load device: two halves of two fingers
TAIL_GAP = 1.5       # tail diffusion to the pair's

# columns of a quad row (dummy, A, A, B, B, B, B, A, A, dummy): sources, A drains, B drains
QUAD_SOURCES = (0, 1, 3, 5, 7, 9, 10)
QUAD_A_DRAINS = (2, 8)
QUAD_B_DRAINS = (4, 6)


def draw_ota(layout):
    devices = read_devices(OTA_NETLIST)
    check_devices(devices, OTA_NETS, OTA_NETLIST)
    pair_w, pair_l, _ = equal_sizes(devices, ("xinp", "xinn"), QUAD_FINGERS)
    load_w, load_l, _ = equal_sizes(devices, ("xload_diode", "xload_out"), QUAD_FINGERS)
    tail_w, tail_l, tail_fingers = sizes(devices, "xtail")
    if tail_fingers != 1:
        raise ValueError("the tail is drawn as one finger")
    if pair_l != load_l:
        raise ValueError("the pair and the load are drawn on one column pitch, so their lengths must agree")
    cell = layout.create_cell("picoz_ota")
    fingers = 2 * QUAD_FINGERS + 2

    # heights, bottom up
    ring_bottom = 0.0
    pin_y = ring_bottom - TIE_PSD + PIN / 2
    pair_bottom = ring_bottom + RING_TIE + MARGIN + 2.6
    gate_line = pair_bottom - 0.39   # gate contacts
    tail_bar = pair_bottom - 1.1
    inp_bar = pair_bottom - 2.4
    pair_top = pair_bottom + pair_w / QUAD_FINGERS
    out_bar = pair_top + 0.55
    mirror_bar = pair_top + 1.25
    ring_top = mirror_bar + 0.15 + MARGIN + RING_TIE
    well_bottom = ring_top + WELL_GAP
    load_mirror_bar = well_bottom + WELL_MARGIN + 0.3
    load_out_bar = load_mirror_bar + 0.7
    load_bottom = load_mirror_bar + 1.7
    load_top = load_bottom + load_w / QUAD_FINGERS
    tie_bottom = load_top + 1.3
    well_top = tie_bottom + WELL_TIE + TIE_ENCLOSURE

    # widths, left to right
    tail_x = RING_TIE + MARGIN + 0.27
    pair_x = tail_x + tail_l + 0.68 + TAIL_GAP
    tail = Row(cell, "nmosHV", tail_x, pair_bottom, tail_w, tail_l, 1)
    pair = Row(cell, "nmosHV", pair_x, pair_bottom, pair_w / QUAD_FINGERS, pair_l, fingers)
    load = Row(cell, "pmosHV", pair_x, load_bottom, load_w / QUAD_FINGERS, load_l, fingers)
    ring_right = pair_x + pair.width + 0.27 + MARGIN + RING_TIE

    # substrate ring, thick oxide over the NMOS
    ring = substrate_ring(cell, 0.0, ring_bottom, ring_right, ring_top)
    rect(cell, "thick_oxide", tail_x - 0.27, pair_bottom - 1.0, pair_x + pair.width + 0.27, pair_top + 0.52)

    c = pair.columns
    # pair, above: drains to the out bar and the mirror bar
    for k in QUAD_B_DRAINS:
        pair.riser(k, out_bar)
    wire(cell, "metal1", c[4], out_bar, c[6], out_bar)
    for k in QUAD_A_DRAINS:
        pair.riser(k, mirror_bar)
    wire(cell, "metal1", c[2], mirror_bar, c[8], mirror_bar)
    # pair, below: sources and dummies to the tail bar
    for k in QUAD_SOURCES:
        pair.riser(k, tail_bar)
    for k, source in ((0, 1), (fingers - 1, fingers - 1)):
        x, y = pair.gate_contact(k, k, at_top=False)
        wire(cell, "metal1", x, y, c[source], y, 0.26)
    # inn: one poly pad on its four gates, contacts on both drain columns, down the middle on Metal2
    for k in QUAD_B_DRAINS:
        x, y = pair.gate_contact(3, 6, at_top=False, x=c[k])
        via1(cell, x, y)
    wire(cell, "metal2", c[4], gate_line, c[6], gate_line)
    wire(cell, "metal2", c[5], gate_line, c[5], pin_y)
    # inp: a poly pad on each half, down on Metal2 to a Metal1 bar under the tail bar
    for first, k in ((1, 2), (7, 8)):
        x, y = pair.gate_contact(first, first + 1, at_top=False, x=c[k])
        via1(cell, x, y)
        via1(cell, x, inp_bar)
    wire(cell, "metal1", c[2], inp_bar, c[8], inp_bar)
    wire(cell, "metal2", c[8], gate_line, c[8], inp_bar)
    wire(cell, "metal2", c[2], gate_line, c[2], pin_y)

    # tail: drain to the tail bar, source down to the ring, gate to the vbn pin
    tail.riser(1, tail_bar)
    wire(cell, "metal1", tail.columns[1], tail_bar, c[-1], tail_bar)
    tail.riser(0, ring["bottom"])
    vbn_x, vbn_y = tail.gate_contact(0, 0, at_top=False)
    via1(cell, vbn_x, vbn_y)
    wire(cell, "metal2", vbn_x, vbn_y, vbn_x, pin_y)

    # load, below: the active gates on one poly pad, tied to the diode drains next to its two contacts
    d = load.columns
    rect(cell, "poly", load.gates[1][0], load_bottom - 0.60, load.gates[-2][1], load_bottom - 0.18)
    for k, drain in ((3, 2), (7, 8)):
        x, y = d[k], load_bottom - 0.39
        square(cell, "cont", x, y, CONTACT)
        square(cell, "metal1", x, y, 0.34)
        wire(cell, "metal1", x, y, d[drain], y, 0.26)
    for k in QUAD_B_DRAINS:
        load.riser(k, load_out_bar)
    wire(cell, "metal1", d[4], load_out_bar, d[6], load_out_bar)
    for k in QUAD_A_DRAINS:
        load.riser(k, load_mirror_bar)
    wire(cell, "metal1", d[2], load_mirror_bar, d[8], load_mirror_bar)
    # load, above: sources and dummy gates to the n-well tie
    tie_line = well_tie(cell, pair_x - WELL_MARGIN, tie_bottom, pair_x + load.width + WELL_MARGIN)
    for k in QUAD_SOURCES:
        load.riser(k, tie_line)
    for k in (0, fingers - 1):
        x, y = load.gate_contact(k, k, at_top=True)
        wire(cell, "metal1", x, y, x, tie_line)
    well = (pair_x - WELL_MARGIN - TIE_ENCLOSURE, well_bottom, pair_x + load.width + WELL_MARGIN + TIE_ENCLOSURE, well_top)
    rect(cell, "nwell", *well)
    rect(cell, "thick_oxide", *well)
    rect(cell, "psd", pair_x - 0.18, load_mirror_bar - 0.5, pair_x + load.width + 0.18, load_top + 0.4)

    # mirror and out between the rows on Metal2, out on to its pin
    via1(cell, c[8], mirror_bar)
    via1(cell, d[8], load_mirror_bar)
    wire(cell, "metal2", c[8], mirror_bar, d[8], load_mirror_bar)
    via1(cell, c[5], out_bar)
    via1(cell, d[5], load_out_bar)
    wire(cell, "metal2", c[5], out_bar, d[5], well_top - PIN / 2)

    # ports
    label(cell, "metal2", c[2], pin_y, "inp", PIN)
    label(cell, "metal2", c[5], pin_y, "inn", PIN)
    label(cell, "metal2", vbn_x, pin_y, "vbn", PIN)
    label(cell, "metal2", d[5], well_top - PIN / 2, "out", PIN)
    label(cell, "metal1", pair_x + 0.5, tie_line, "vdd", 0.3)
    label(cell, "metal1", ring["right"], (ring_bottom + ring_top) / 2, "vss", 0.3)
    report_size(cell)
    return cell


# picoz_startup
#
# Floorplan, bottom to top: inside a substrate tie ring the vr sense and the
# injector; above the ring, in one n-well, the pull-up as two rows of two long
# gates whose poly runs through both rows, and the n-well tie. Ports vr and pg
# are Metal2 pins on the bottom edge.

STARTUP_NETS = {
    "xpullup": (["hold", "vss", "pullup_1", "vdd"], "sg13_hv_pmos"),
    "xpullup_2": (["pullup_1", "vss", "pullup_2", "vdd"], "sg13_hv_pmos"),
    "xpullup_3": (["pullup_2", "vss", "pullup_3", "vdd"], "sg13_hv_pmos"),
    "xpullup_4": (["pullup_3", "vss", "vdd", "vdd"], "sg13_hv_pmos"),
    "xsense": (["hold", "vr", "vss", "vss"], "sg13_hv_nmos"),
    "xinject": (["pg", "hold", "vss", "vss"], "sg13_hv_nmos"),
}
ROW_GAP = 1.2        # between the two pull-up rows
INJECTOR_GAP = 3.0   # sense diffusion to the injector's


def draw_startup(layout):
    devices = read_devices(STARTUP_NETLIST)
    check_devices(devices, STARTUP_NETS, STARTUP_NETLIST)
    pull_w, pull_l, _ = equal_sizes(devices, ("xpullup", "xpullup_2", "xpullup_3", "xpullup_4"), 1)
    sense_w, sense_l, sense_fingers = sizes(devices, "xsense")
    inject_w, inject_l, inject_fingers = sizes(devices, "xinject")
    if (sense_fingers, inject_fingers) != (1, 1):
        raise ValueError("the sense and the injector are drawn as one finger each")
    cell = layout.create_cell("picoz_startup")

    # heights, bottom up
    ring_bottom = 0.0
    pin_y = ring_bottom - TIE_PSD + PIN / 2
    sense_bottom = ring_bottom + RING_TIE + MARGIN + 1.3
    nmos_top = sense_bottom + sense_w
    hold_route = nmos_top + 0.39  # the injector's gate contact
    ring_top = hold_route + 0.3 + MARGIN + RING_TIE
    well_bottom = ring_top + WELL_GAP
    lower_bottom = well_bottom + WELL_MARGIN + 1.0
    upper_bottom = lower_bottom + pull_w + ROW_GAP
    tie_bottom = upper_bottom + pull_w + 1.3
    well_top = tie_bottom + WELL_TIE + TIE_ENCLOSURE

    # widths, left to right
    x0 = RING_TIE + MARGIN + 0.27
    lower = Row(cell, "pmosHV", x0, lower_bottom, pull_w, pull_l, 2)  # hold, pullup_1, pullup_2
    upper = Row(cell, "pmosHV", x0, upper_bottom, pull_w, pull_l, 2)  # vdd, pullup_3, pullup_2
    ring_right = x0 + lower.width + 0.27 + MARGIN + RING_TIE
    sense = Row(cell, "nmosHV", x0, sense_bottom, sense_w, sense_l, 1)  # hold, vss
    injector_x = x0 + sense.width + INJECTOR_GAP
    injector = Row(cell, "nmosHV", injector_x, nmos_top - inject_w, inject_w, inject_l, 1)  # vss, pg
    if injector_x + injector.width > ring_right - RING_TIE - MARGIN:
        raise ValueError("the sense and injector are wider than the pull-up")

    ring = substrate_ring(cell, 0.0, ring_bottom, ring_right, ring_top)
    rect(cell, "thick_oxide", x0 - 0.27, sense_bottom - 1.0, injector_x + injector.width + 0.27, hold_route + 0.5)

    # pull-up: poly through both rows, contacts under the lower row, tied to the ring
    for left, right in lower.gates:
        rect(cell, "poly", left, lower.top, right, upper.bottom)
    for k in (0, 1):
        x, y = lower.gate_contact(k, k, at_top=False)
        wire(cell, "metal1", x, y, x, ring["top"])
    # the chain: vdd on the upper row's left column, pullup_2 on both right columns, hold on the lower left
    tie_line = well_tie(cell, x0 - WELL_MARGIN, tie_bottom, x0 + lower.width + WELL_MARGIN)
    upper.riser(0, tie_line)
    right = lower.columns[2]
    rect(cell, "metal1", right - 0.08, lower.bottom + 0.1, right + 0.08, upper.top - 0.1)
    well = (x0 - WELL_MARGIN - TIE_ENCLOSURE, well_bottom, x0 + lower.width + WELL_MARGIN + TIE_ENCLOSURE, well_top)
    rect(cell, "nwell", *well)
    rect(cell, "thick_oxide", *well)
    rect(cell, "psd", x0 - 0.18, lower_bottom - 0.4, x0 + lower.width + 0.18, upper.top + 0.4)
    # the middle columns join nothing: Metal1 past the diffusion for its minimum area
    for row in (lower, upper):
        x = row.columns[1]
        rect(cell, "metal1", x - 0.08, row.bottom - 0.15, x + 0.08, row.top + 0.15)
    hold_x = lower.columns[0]
    lower.column_via(0, lower_bottom + pull_w / 2)

    # hold: down on Metal2 to the sense drain and across to the injector gate
    sense.column_via(0, nmos_top - 0.3)
    wire(cell, "metal2", hold_x, lower_bottom + pull_w / 2, hold_x, nmos_top - 0.3)
    gate_x, gate_y = injector.gate_contact(0, 0, at_top=True)
    via1(cell, gate_x, gate_y)
    wire(cell, "metal2", hold_x, hold_route, gate_x, gate_y)

    # sources to the ring, sense gate and injector drain to their pins
    sense.riser(1, ring["bottom"])
    injector.riser(0, ring["bottom"])
    vr_x, vr_y = sense.gate_contact(0, 0, at_top=False)
    via1(cell, vr_x, vr_y)
    wire(cell, "metal2", vr_x, vr_y, vr_x, pin_y)
    pg_x = injector.columns[1]
    injector.column_via(1, nmos_top - inject_w / 2)
    wire(cell, "metal2", pg_x, nmos_top - inject_w / 2, pg_x, pin_y)

    # ports
    label(cell, "metal2", vr_x, pin_y, "vr", PIN)
    label(cell, "metal2", pg_x, pin_y, "pg", PIN)
    label(cell, "metal1", x0 + lower.width / 2, tie_line, "vdd", 0.3)
    label(cell, "metal1", ring["right"], (ring_bottom + ring_top) / 2, "vss", 0.3)
    report_size(cell)
    return cell


def main():
    layout = new_layout()
    for draw in (draw_ota, draw_startup):
        write_cell(layout, draw(layout))


if __name__ == "__main__":
    main()
