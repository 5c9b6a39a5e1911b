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
    CONTACT, PAD, ROOT, VIA, label, micrometres, new_layout, pcell, place, read_devices, rect, report_size,
    ring_corners, snap, square, wire, write_cell,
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
# pair, the pair as one row on the tail (dummy, half of inp, inn, the other
# half of inp, dummy); above the ring the load mirror in its n-well as one row
# of six gates centred over the pair (dummy, out, diode, diode, out, dummy) and
# the n-well tie. Each device's two halves are mirror images about the row's
# centre, and no metal crosses a gate. The pair's sources face the row ends, so
# its dummies sit on the tail. The load's halves are one finger each, so its
# out drains face the row ends and its dummies sit wholly on out, where the pg
# node's capacitance dwarfs theirs. Ports inp, inn and vbn are Metal2 pins on
# the bottom edge, out on the top edge.

OTA_NETS = {
    "xinp": (["mirror", "inp", "tail", "vss"], "sg13_hv_nmos"),
    "xinn": (["out", "inn", "tail", "vss"], "sg13_hv_nmos"),
    "xload_diode": (["mirror", "mirror", "vdd", "vdd"], "sg13_hv_pmos"),
    "xload_out": (["out", "mirror", "vdd", "vdd"], "sg13_hv_pmos"),
    "xtail": (["tail", "vbn", "vss", "vss"], "sg13_hv_nmos"),
}
TAIL_GAP = 1.5       # tail diffusion to the pair's
OUT_RISER = 0.8      # load diffusion's right edge to the out riser

# gates of the load row, left to right, and the nets of its columns; out includes the dummies' outer ends
LOAD_GATES = ("dummy", "xload_out", "xload_diode", "xload_diode", "xload_out", "dummy")
LOAD_SOURCES = (2, 4)
LOAD_DIODE_DRAINS = (3,)
LOAD_OUT_COLUMNS = (0, 1, 5, 6)
LOAD_FINGERS = LOAD_GATES.count("xload_out")


def pair_row(fingers):
    """Gates of the pair row, left to right, and the columns of each net: (gates, {net: columns}).

    The row is a dummy, half of inp, all of inn, the other half of inp and a
    dummy; every half has an even number of fingers, so odd columns and the row
    ends are sources and each drain column lies inside one device.
    """
    if fingers % 4:
        raise ValueError(f"the input pair is drawn as two halves of an even number of fingers, not {fingers}")
    half = fingers // 2
    gates = ("dummy",) + ("xinp",) * half + ("xinn",) * fingers + ("xinp",) * half + ("dummy",)
    columns = {"tail": (0, *range(1, len(gates), 2), len(gates))}
    for device in ("xinp", "xinn"):
        columns[device] = tuple(k for k in range(2, len(gates), 2) if gates[k] == device)
    return gates, columns


def gate_run(gates, device, side):
    """First and last gate of a device's half on one side of the row's centre, side 0 left and 1 right."""
    found = [k for k, owner in enumerate(gates) if owner == device and (k >= len(gates) / 2) == bool(side)]
    return found[0], found[-1]


def draw_ota(layout):
    devices = read_devices(OTA_NETLIST)
    check_devices(devices, OTA_NETS, OTA_NETLIST)
    pair_gates, pair_columns = pair_row(sizes(devices, "xinp")[2])
    pair_w, pair_l, pair_fingers = equal_sizes(devices, ("xinp", "xinn"), pair_gates.count("xinp"))
    pair_sources, inp_drains, inn_drains = (pair_columns[net] for net in ("tail", "xinp", "xinn"))
    load_w, load_l, _ = equal_sizes(devices, ("xload_diode", "xload_out"), LOAD_FINGERS)
    tail_w, tail_l, tail_fingers = sizes(devices, "xtail")
    if tail_fingers != 1:
        raise ValueError("the tail is drawn as one finger")
    cell = layout.create_cell("picoz_ota")

    # heights, bottom up
    ring_bottom = 0.0
    pin_y = ring_bottom - TIE_PSD + PIN / 2
    pair_bottom = ring_bottom + RING_TIE + MARGIN + 2.6
    gate_line = pair_bottom - 0.39   # gate contacts
    tail_bar = pair_bottom - 1.1
    inp_bar = pair_bottom - 2.4
    pair_top = pair_bottom + pair_w / pair_fingers
    out_bar = pair_top + 0.55
    mirror_bar = pair_top + 1.25
    ring_top = mirror_bar + 0.15 + MARGIN + RING_TIE
    well_bottom = ring_top + WELL_GAP
    load_out_bar = well_bottom + WELL_MARGIN + 0.3
    load_bottom = load_out_bar + 1.0
    load_top = load_bottom + load_w / LOAD_FINGERS
    tie_bottom = load_top + 1.3
    well_top = tie_bottom + WELL_TIE + TIE_ENCLOSURE

    # widths, left to right; the load centred over the pair
    tail_x = RING_TIE + MARGIN + 0.27
    pair_x = tail_x + tail_l + 0.68 + TAIL_GAP
    tail = Row(cell, "nmosHV", tail_x, pair_bottom, tail_w, tail_l, 1)
    pair = Row(cell, "nmosHV", pair_x, pair_bottom, pair_w / pair_fingers, pair_l, len(pair_gates))
    c = pair.columns
    centre = c[len(pair_gates) // 2]
    load_width = len(LOAD_GATES) * (load_l + COLUMN_PITCH) + 0.30
    load_x = snap(centre - load_width / 2)
    load = Row(cell, "pmosHV", load_x, load_bottom, load_w / LOAD_FINGERS, load_l, len(LOAD_GATES))
    d = load.columns
    well = (load_x - WELL_MARGIN - TIE_ENCLOSURE, well_bottom,
            load_x + load.width + WELL_MARGIN + TIE_ENCLOSURE, well_top)
    if well[0] < 0:
        raise ValueError("the load's n-well reaches past the cell's left edge")
    ring_right = max(pair_x + pair.width + 0.27 + MARGIN + RING_TIE, well[2])
    out_x = load_x + load.width + OUT_RISER
    out_drop = c[inn_drains[-1]]
    if not d[0] < out_drop < out_x:
        raise ValueError("the pair's out drop misses the load's out bar")

    # substrate ring, thick oxide over the NMOS
    ring = substrate_ring(cell, 0.0, ring_bottom, ring_right, ring_top)
    ring_corners(cell, 0.0, ring_bottom, ring_right, ring_top, RING_TIE)
    rect(cell, "thick_oxide", tail_x - 0.27, pair_bottom - 1.0, pair_x + pair.width + 0.27, pair_top + 0.52)

    # pair, above: drains to the out bar and the mirror bar
    for k in inn_drains:
        pair.riser(k, out_bar)
    wire(cell, "metal1", c[inn_drains[0]], out_bar, c[inn_drains[-1]], out_bar)
    for k in inp_drains:
        pair.riser(k, mirror_bar)
    wire(cell, "metal1", c[inp_drains[0]], mirror_bar, c[inp_drains[-1]], mirror_bar)
    # pair, below: sources and dummies to the tail bar
    for k in pair_sources:
        pair.riser(k, tail_bar)
    for k, source in ((0, 1), (len(pair_gates) - 1, len(pair_gates) - 1)):
        x, y = pair.gate_contact(k, k, at_top=False)
        wire(cell, "metal1", x, y, c[source], y, 0.26)
    # inn: one poly pad on its gates, contacts on its drain columns, down the middle on Metal2
    first, _ = gate_run(pair_gates, "xinn", 0)
    _, last = gate_run(pair_gates, "xinn", 1)
    for k in inn_drains:
        x, y = pair.gate_contact(first, last, at_top=False, x=c[k])
        via1(cell, x, y)
    wire(cell, "metal2", c[inn_drains[0]], gate_line, c[inn_drains[-1]], gate_line)
    wire(cell, "metal2", centre, gate_line, centre, pin_y)
    # inp: a poly pad on each half, contacts on its outer drain columns, down on Metal2 to a Metal1 bar under the
    # tail bar; the pin on the right, towards the core's vr
    inp_columns = (inp_drains[0], inp_drains[-1])
    for side, k in enumerate(inp_columns):
        x, y = pair.gate_contact(*gate_run(pair_gates, "xinp", side), at_top=False, x=c[k])
        via1(cell, x, y)
        via1(cell, x, inp_bar)
    left, right = (c[k] for k in inp_columns)
    wire(cell, "metal1", left, inp_bar, right, inp_bar)
    wire(cell, "metal2", left, gate_line, left, inp_bar)
    wire(cell, "metal2", right, gate_line, right, pin_y)

    # tail: drain to the tail bar, source down to the ring, gate to the vbn pin
    tail.riser(1, tail_bar)
    wire(cell, "metal1", tail.columns[1], tail_bar, c[-1], tail_bar)
    tail.riser(0, ring["bottom"])
    vbn_x, vbn_y = tail.gate_contact(0, 0, at_top=False)
    via1(cell, vbn_x, vbn_y)
    wire(cell, "metal2", vbn_x, vbn_y, vbn_x, pin_y)

    # load, below: the four active gates on one poly pad, contacted on the diode drain between them
    first, _ = gate_run(LOAD_GATES, "xload_out", 0)
    _, last = gate_run(LOAD_GATES, "xload_out", 1)
    mirror_x, mirror_y = load.gate_contact(first, last, at_top=False, x=d[LOAD_DIODE_DRAINS[0]])
    load.riser(LOAD_DIODE_DRAINS[0], mirror_y)
    via1(cell, mirror_x, mirror_y)
    # load, below: out drains, the dummies' outer ends and the dummy gates to the out bar
    for k in LOAD_OUT_COLUMNS:
        load.riser(k, load_out_bar)
    for k in (0, len(LOAD_GATES) - 1):
        x, y = load.gate_contact(k, k, at_top=False)
        wire(cell, "metal1", x, y, x, load_out_bar)
    wire(cell, "metal1", d[0], load_out_bar, out_x, load_out_bar)
    # load, above: sources to the n-well tie
    tie_line = well_tie(cell, load_x - WELL_MARGIN, tie_bottom, load_x + load.width + WELL_MARGIN)
    for k in LOAD_SOURCES:
        load.riser(k, tie_line)
    rect(cell, "nwell", *well)
    rect(cell, "thick_oxide", *well)
    rect(cell, "psd", load_x - 0.18, load_out_bar - 0.5, load_x + load.width + 0.18, load_top + 0.4)

    # mirror and out between the rows on Metal2, out beside the load on to its pin
    via1(cell, mirror_x, mirror_bar)
    wire(cell, "metal2", mirror_x, mirror_bar, mirror_x, mirror_y)
    via1(cell, out_drop, out_bar)
    via1(cell, out_drop, load_out_bar)
    wire(cell, "metal2", out_drop, out_bar, out_drop, load_out_bar)
    via1(cell, out_x, load_out_bar)
    wire(cell, "metal2", out_x, load_out_bar, out_x, well_top - PIN / 2)

    # ports
    label(cell, "metal2", right, pin_y, "inp", PIN)
    label(cell, "metal2", centre, pin_y, "inn", PIN)
    label(cell, "metal2", vbn_x, pin_y, "vbn", PIN)
    label(cell, "metal2", out_x, well_top - PIN / 2, "out", PIN)
    label(cell, "metal1", load_x + 0.5, tie_line, "vdd", 0.3)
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
