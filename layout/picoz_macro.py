"""Top cell picoz: the four drawn blocks, the routes between them, supply straps, and its abstract.

Run from the repository root after the blocks: $PYTHON_EXE layout/picoz_macro.py [--bare]
Reads build/gds/{picoz_core,picoz_array,picoz_ota,picoz_startup}.gds as child
cells, takes each block's size from its bounding box and its pins from its
labels, and writes build/gds/picoz.gds and build/lef/picoz.lef. --bare writes
build/gds/picoz_bare.gds instead, the same drawing without the fill-exclusion
markers, from which layout/route_loads.py takes the route loads.

Floorplan, bottom to top: picoz_core mirrored so that its vr and vn pins face
up and its rppd lies at the bottom edge; a band with picoz_ota and
picoz_startup; picoz_array with its pins on its bottom edge. Signal routes run
in the band on Metal3 and Metal4 over a grid and never cross a block. vss and
vdd are Metal5 combs, vss from the left edge and vdd from the right, and the
vss teeth over the core are the rppd shield. iout, trim_n4 to trim_n0 and
slope_n5 to slope_n0 leave on the right edge on Metal3.
"""

from __future__ import annotations

import heapq
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from picoz_layout import (  # noqa: E402
    GDS_FOLDER, LABEL, LAYERS, PIN, ROOT, VIA, kit_library, micrometres, pya, read_devices, rect, snap, square,
    write_cell,
)

LEF_PATH = ROOT / "build" / "lef" / "picoz.lef"
ARRAY_NETLIST = ROOT / "circuits" / "picoz_array.spice"
BLOCKS = ("picoz_core", "picoz_ota", "picoz_startup", "picoz_array")

# instance nets of each block pin, as in the top level
NETS = {
    "picoz_core": {"vr": "vr", "vn": "vn", "vss": "vss"},
    "picoz_ota": {"inp": "vr", "inn": "vn", "out": "pg", "vbn": "vbn", "vdd": "vdd", "vss": "vss"},
    "picoz_startup": {"pg": "pg", "vr": "vr", "vdd": "vdd", "vss": "vss"},
    "picoz_array": {"pg": "pg", "pc": "pc", "vr": "vr", "vn": "vn", "vbn": "vbn", "iout": "iout",
                    "trim_n4": "trim_n4", "trim_n3": "trim_n3", "trim_n2": "trim_n2",
                    "trim_n1": "trim_n1", "trim_n0": "trim_n0", "slope_n5": "slope_n5", "slope_n4": "slope_n4", "slope_n3": "slope_n3",
                    "slope_n2": "slope_n2", "slope_n1": "slope_n1", "slope_n0": "slope_n0", "vdd": "vdd", "vss": "vss"},
}
# nets routed between blocks, in routing order; vr and vn first, so that they run shortest
INNER_NETS = ("vr", "vn", "pg", "vbn")
# pins on the right edge, bottom to top, so that the routes from the array do not cross
EDGE_PINS = ("iout", "trim_n4", "trim_n3", "trim_n2", "trim_n1", "trim_n0",
             "slope_n5", "slope_n4", "slope_n3", "slope_n2", "slope_n1", "slope_n0")
SUPPLIES = ("vdd", "vss")

MARGIN = 1.0        # boundary to the supply lanes
LANE = 4.0          # width of the vertical supply straps
LANE_GAP = 3.0      # supply lane to the blocks
BAND_LOW = 8.0      # core to the OTA and start-up row, for routes
BAND_HIGH = 22.0    # OTA and start-up row to the array, for routes and the edge pins
BLOCK_GAP = 8.0     # between OTA and start-up
STRAP = 3.0         # horizontal supply strap width
SHIELD = 12.0       # shield strip width over the core, under the 30 um metal width limit
SHIELD_GAP = 1.0    # between shield strips, over the 0.6 um wide-metal space
STRAP_SPACE = 1.0   # between straps of the two supplies

# route grid
PITCH = 0.8         # 0.3 um wires and 0.4 um pads leave 0.4 um or more between nets
ROUTE_WIDTH = 0.3
ROUTE_PAD = 0.4
KEEP = 0.7          # block outline to the nearest grid point
VIA_COST, WRONG_WAY_COST = 6, 3
ROUTE_LAYERS = ("metal3", "metal4")  # vertical, horizontal preferred
EDGE_PIN_LENGTH = 1.0
EDGE_PIN_ROWS = 2   # grid rows between edge pins

# supply via stacks: clearance from a block's own metal above Metal1
STACK_CLEARANCE = 0.45
STACK_STEP = 0.5

# kit layers outside the drawing helpers' table
BOUNDARY = (189, 4)
# Fill exclusion: GatPoly.nofill, which keeps the kit's active and poly fill tiles out (each tile needs both
# layers free), and NoMetFiller for every metal. The kit's Activ.nofill and Metal*.nofill are left out,
# because Magic reads them as obstructions that take the place of the layer beneath: under Activ.nofill
# it extracts no device, and under Metal1 and Metal2 nofill it loses most of the wiring capacitance.
NOFILL = [(5, 23), (160, 0)]
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
              "metal5": "Metal5", "top_metal1": "TopMetal1"}
TEXT_LAYERS = ("metal1", "metal2", "metal3", "metal4", "metal5")


@dataclass
class Pin:
    block: str
    name: str
    net: str
    layer: str
    box: pya.DBox          # pin shape in the top cell's um
    side: str = ""         # edge of the block that it faces: left, right, bottom, top


@dataclass
class Block:
    name: str
    cell: pya.Cell
    box: pya.DBox = field(default_factory=pya.DBox)   # outline in the top cell
    transformation: pya.DTrans = field(default_factory=pya.DTrans)
    pins: dict = field(default_factory=dict)


# blocks

def read_block(layout, name):
    """The block's GDS as a child cell of layout, renamed subcells kept apart from the other blocks'."""
    path = GDS_FOLDER / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"picoz_macro: {path.relative_to(ROOT)} is missing; draw the block first")
    source = pya.Layout()
    source.read(str(path))
    tops = [cell for cell in source.top_cells() if cell.name == name]
    if len(tops) != 1:
        raise SystemExit(f"picoz_macro: {path.relative_to(ROOT)} has no top cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def block_pins(cell):
    """{label: (metal, pin box)} of a block in its own um: the pin shape under each label, or the label point."""
    layout = cell.layout()
    found = {}
    for metal in TEXT_LAYERS:
        number, _ = LAYERS[metal]
        texts = layout.find_layer(number, LABEL)
        if texts is None:
            continue
        pin_layer = layout.find_layer(number, PIN)
        for shape in cell.shapes(texts).each():
            if not shape.is_text():
                continue
            point = shape.dtext.trans.disp
            box = pya.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1)
            if pin_layer is not None:
                for pin in cell.shapes(pin_layer).each_overlapping(box):
                    box = pin.dbbox()
                    break
            if shape.text_string in found:
                raise SystemExit(f"picoz_macro: {cell.name} labels {shape.text_string} twice")
            found[shape.text_string] = (metal, box)
    return found


def place_block(top, block, x, y, mirror=False):
    """Places the block with its outline's lower left corner at (x, y); mirror flips it top to bottom."""
    box = block.cell.dbbox()
    if mirror:
        transformation = pya.DTrans(pya.DTrans.M0, pya.DVector(snap(x - box.left), snap(y + box.top)))
    else:
        transformation = pya.DTrans(pya.DVector(snap(x - box.left), snap(y - box.bottom)))
    top.insert(pya.DCellInstArray(block.cell.cell_index(), transformation))
    block.transformation = transformation
    block.box = box.transformed(transformation)
    for name, (metal, pin_box) in block_pins(block.cell).items():
        if name not in NETS[block.name]:
            raise SystemExit(f"picoz_macro: {block.name} has a pin {name} that the top level does not use")
        placed = pin_box.transformed(transformation)
        block.pins[name] = Pin(block.name, name, NETS[block.name][name], metal, placed, facing(block.box, placed))
    missing = set(NETS[block.name]) - set(block.pins)
    if missing:
        raise SystemExit(f"picoz_macro: {block.name} has no pin {', '.join(sorted(missing))}")


def facing(outline, box):
    """The block edge nearest to a pin."""
    centre = box.center()
    gaps = {"left": centre.x - outline.left, "right": outline.right - centre.x,
            "bottom": centre.y - outline.bottom, "top": outline.top - centre.y}
    return min(gaps, key=gaps.get)


# route grid

class Grid:
    """Route points on Metal3 (layer 0) and Metal4 (layer 1), each free, blocked or owned by one net."""

    def __init__(self, width, height):
        self.columns = int((width - 2 * PITCH) / PITCH) + 1
        self.rows = int((height - 2 * PITCH) / PITCH) + 1
        self.owner = {}

    @staticmethod
    def x(column):
        return PITCH + column * PITCH

    @staticmethod
    def y(row):
        return PITCH + row * PITCH

    def block(self, box):
        """Blocks every point within KEEP of box, on both layers."""
        grown = box.enlarged(KEEP, KEEP)
        for column in range(max(0, int(grown.left / PITCH) - 1), min(self.columns, int(grown.right / PITCH) + 1)):
            for row in range(max(0, int(grown.bottom / PITCH) - 1), min(self.rows, int(grown.top / PITCH) + 1)):
                if grown.contains(pya.DPoint(self.x(column), self.y(row))):
                    self.owner[(column, row, 0)] = self.owner[(column, row, 1)] = None

    def claim(self, node, net):
        held = self.owner.get(node, net)
        if held != net:
            raise SystemExit(f"picoz_macro: grid point {node} of {net} is taken by {held or 'a block'}")
        self.owner[node] = net

    def free(self, node, net):
        column, row, _ = node
        return 0 <= column < self.columns and 0 <= row < self.rows and self.owner.get(node, net) == net

    def route(self, net, starts, targets):
        """Cheapest path from any start to any target point, by A*; returns its points."""
        goal = set(targets)
        if goal & set(starts):
            return [next(iter(goal & set(starts)))]
        tx = [node[0] for node in goal]
        ty = [node[1] for node in goal]
        box = (min(tx), max(tx), min(ty), max(ty))

        def estimate(node):
            column, row, _ = node
            return max(box[0] - column, 0, column - box[1]) + max(box[2] - row, 0, row - box[3])

        queue = [(estimate(node), 0, node) for node in starts]
        heapq.heapify(queue)
        cost = {node: 0 for node in starts}
        before = {}
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node in goal:
                path = [node]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            if spent > cost[node]:
                continue
            column, row, layer = node
            steps = [((column, row, 1 - layer), VIA_COST)]
            for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                along = (dr != 0) == (layer == 0)
                steps.append(((column + dc, row + dr, layer), 1 if along else WRONG_WAY_COST))
            for after, step in steps:
                if not self.free(after, net):
                    continue
                total = spent + step
                if total < cost.get(after, total + 1):
                    cost[after] = total
                    before[after] = node
                    heapq.heappush(queue, (total + estimate(after), total, after))
        raise SystemExit(f"picoz_macro: no route for {net}")


def draw_path(top, path):
    """Wires between neighbouring points of a path and a via with pads where it changes layer."""
    for here, there in zip(path, path[1:]):
        (c1, r1, l1), (c2, r2, l2) = here, there
        x1, y1, x2, y2 = Grid.x(c1), Grid.y(r1), Grid.x(c2), Grid.y(r2)
        if l1 == l2:
            half = ROUTE_WIDTH / 2
            rect(top, ROUTE_LAYERS[l1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        else:
            for metal in ROUTE_LAYERS:
                square(top, metal, x1, y1, ROUTE_PAD)
            square(top, "via3", x1, y1, VIA)


def access(top, grid, pin, outline):
    """Stub from a block pin out to the grid, on the pin's metal; returns its grid points on Metal3."""
    centre = pin.box.center()
    outward = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[pin.side]
    vertical = outward[0] == 0
    along = centre.x if vertical else centre.y
    # first grid line outside the keep-out, beyond the pin's edge
    if vertical:
        edge = outline.top if outward[1] > 0 else outline.bottom
        line = first_line(edge, outward[1], lambda n: Grid.y(n), grid.rows)
        reach = Grid.y(line)
        lanes = [n for n in range(grid.columns) if abs(Grid.x(n) - along) < PITCH - 1e-6]
        nodes = [(n, line, 0) for n in lanes]
    else:
        edge = outline.right if outward[0] > 0 else outline.left
        line = first_line(edge, outward[0], lambda n: Grid.x(n), grid.columns)
        reach = Grid.x(line)
        lanes = [n for n in range(grid.rows) if abs(Grid.y(n) - along) < PITCH - 1e-6]
        nodes = [(line, n, 0) for n in lanes]
    nodes = [node for node in nodes if grid.owner.get(node, pin.net) in (pin.net,) or node not in grid.owner]
    if not nodes:
        raise SystemExit(f"picoz_macro: {pin.block} pin {pin.name} has no free grid point outside the block")
    for node in nodes:
        grid.claim(node, pin.net)
    # The bar on the grid line is as wide as a via pad, so that pads on it leave no notch.
    half, pad = ROUTE_WIDTH / 2, ROUTE_PAD / 2
    if vertical:
        rect(top, pin.layer, along - half, min(centre.y, reach), along + half, max(centre.y, reach))
        x, y = along, reach
        xs = [Grid.x(node[0]) for node in nodes]
        rect(top, "metal3", min(xs + [x]) - pad, y - pad, max(xs + [x]) + pad, y + pad)
    else:
        rect(top, pin.layer, min(centre.x, reach), along - half, max(centre.x, reach), along + half)
        x, y = reach, along
        ys = [Grid.y(node[1]) for node in nodes]
        rect(top, "metal3", x - pad, min(ys + [y]) - pad, x + pad, max(ys + [y]) + pad)
    if pin.layer == "metal2":
        square(top, "metal2", x, y, ROUTE_PAD)
        square(top, "metal3", x, y, ROUTE_PAD)
        square(top, "via2", x, y, VIA)
    elif pin.layer != "metal3":
        raise SystemExit(f"picoz_macro: {pin.block} pin {pin.name} is on {pin.layer}, not Metal2 or Metal3")
    return nodes


def first_line(edge, direction, position, count):
    """Index of the first grid line at least KEEP beyond edge in direction."""
    indices = range(count) if direction > 0 else range(count - 1, -1, -1)
    for n in indices:
        if (position(n) - edge) * direction >= KEEP:
            return n
    raise SystemExit("picoz_macro: a pin faces the cell edge with no grid line between")


def route_nets(top, grid, blocks, width):
    """Every net between blocks, then the edge pins; returns the edge pins' boxes and the routed length of each net."""
    points = {}
    for block in blocks.values():
        for pin in block.pins.values():
            if pin.net not in SUPPLIES and pin.net != "pc":
                points.setdefault(pin.net, []).append(access(top, grid, pin, block.box))

    # edge pins: grid points on the last column, below the array, iout lowest
    array = blocks["picoz_array"].box
    highest = first_line(array.bottom, -1, Grid.y, grid.rows) - 2
    edge_pins, targets = {}, {}
    for n, net in enumerate(reversed(EDGE_PINS)):
        row = highest - n * EDGE_PIN_ROWS
        node = (grid.columns - 1, row, 0)
        grid.claim(node, net)
        targets[net] = [node]
        y = Grid.y(row)
        box = pya.DBox(snap(width - EDGE_PIN_LENGTH), snap(y - ROUTE_WIDTH / 2), snap(width), snap(y + ROUTE_WIDTH / 2))
        rect(top, "metal3", Grid.x(grid.columns - 1), box.bottom, box.right, box.top)
        edge_pins[net] = box

    lengths = {}
    for net in (*INNER_NETS, *EDGE_PINS):
        groups = points[net] + ([targets[net]] if net in targets else [])
        if len(groups) < 2:
            raise SystemExit(f"picoz_macro: {net} has only one end")
        # grow a tree from the first group, nearest group first
        tree = set(groups[0])
        waiting = groups[1:]
        length = 0
        while waiting:
            waiting.sort(key=lambda group: min(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a in group for b in tree))
            group = waiting.pop(0)
            path = grid.route(net, group, tree)
            for node in path:
                grid.claim(node, net)
            draw_path(top, path)
            length += sum(1 for a, b in zip(path, path[1:]) if a[2] == b[2]) * PITCH
            tree |= set(path) | set(group)
        lengths[net] = length
    return edge_pins, lengths


# supplies

def stack_points(block, net):
    """Places on a block's Metal1 of one supply where a via stack to Metal5 fits, in the top cell's um."""
    cell, layout = block.cell, block.cell.layout()
    dbu = layout.dbu
    metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["metal1"]))).merged()
    label = block.pins[net].box.transformed(block.transformation.inverted()).center()
    probe = pya.Region(pya.Box(round(label.x / dbu) - 1, round(label.y / dbu) - 1,
                               round(label.x / dbu) + 1, round(label.y / dbu) + 1))
    own = metal1.interacting(probe)
    if own.is_empty():
        raise SystemExit(f"picoz_macro: {block.name} label {net} is not on Metal1")
    # via1 with 0.05 um of Metal1 around it
    inside = own.sized(-round((VIA / 2 + 0.05) / dbu))
    above = pya.Region()
    for metal in ("metal2", "metal3", "metal4", "metal5", "top_metal1"):
        index = layout.find_layer(*LAYERS[metal])
        if index is not None:
            above += pya.Region(cell.begin_shapes_rec(index))
    keep = round((ROUTE_PAD / 2 + STACK_CLEARANCE) / dbu)
    allowed = inside - above.sized(keep)
    # along the middle of each piece, so that narrow tie strips are found
    found = []
    step = round(STACK_STEP / dbu)
    for piece in allowed.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        if box.width() >= box.height():
            places = [(x, box.center().y) for x in range(box.left, box.right + 1, step)]
        else:
            places = [(box.center().x, y) for y in range(box.bottom, box.top + 1, step)]
        found += [block.transformation * pya.DPoint(x * dbu, y * dbu) for x, y in places]
    if not found:
        raise SystemExit(f"picoz_macro: {block.name} has no free place for a {net} via stack")
    return found


def via_stack_to_metal5(top, point):
    for metal in ("metal2", "metal3", "metal4"):
        square(top, metal, point.x, point.y, ROUTE_PAD)
    for via in ("via1", "via2", "via3", "via4"):
        square(top, via, point.x, point.y, VIA)
    square(top, "metal5", point.x, point.y, ROUTE_PAD)


def choose_strap(points_by_block, low, high, taken):
    """Lowest y range of STRAP width in [low, high], clear of taken ranges, over a stack place of every block."""
    margin = ROUTE_PAD / 2 + 0.1
    candidates = sorted({round(p.y, 3) for points in points_by_block for p in points if low <= p.y <= high})
    for y in candidates:
        for bottom in (y - margin, y + margin - STRAP):
            top = bottom + STRAP
            if bottom < low or top > high or any(bottom < t + STRAP_SPACE and top > b - STRAP_SPACE for b, t in taken):
                continue
            chosen = [[p for p in points if bottom + margin <= p.y <= top - margin] for points in points_by_block]
            if all(chosen):
                return (bottom, top), chosen
    return None, None


def spread(points, count=2):
    """The leftmost and rightmost of a list of places."""
    ordered = sorted(points, key=lambda p: p.x)
    return [ordered[0], ordered[-1]][:count] if len(ordered) > 1 else ordered


def draw_supplies(top, blocks, width, height):
    """vss comb from the left, vdd comb from the right, on Metal5. Returns the straps of each supply."""
    left_lane = pya.DBox(MARGIN, MARGIN, MARGIN + LANE, height - MARGIN)
    right_lane = pya.DBox(width - MARGIN - LANE, MARGIN, width - MARGIN, height - MARGIN)
    spans = {"vss": (left_lane.left, right_lane.left - STRAP_SPACE),
             "vdd": (left_lane.right + STRAP_SPACE, right_lane.right)}
    straps = {"vss": [left_lane], "vdd": [right_lane]}
    taken = []

    def strap(net, bottom, top_y):
        x1, x2 = spans[net]
        box = pya.DBox(x1, snap(bottom), x2, snap(top_y))
        straps[net].append(box)
        taken.append((box.bottom, box.top))

    # shield over the core, in strips
    core = blocks["picoz_core"]
    core_points = stack_points(core, "vss")
    y = core.box.bottom
    while y < core.box.top - 1e-6:
        top_y = min(y + SHIELD, core.box.top)
        strap("vss", y, top_y)
        for point in spread([p for p in core_points if y + 0.3 <= p.y <= top_y - 0.3]):
            via_stack_to_metal5(top, point)
        y = top_y + SHIELD_GAP
    row_bottom = min(blocks[name].box.bottom for name in ("picoz_ota", "picoz_startup"))

    # block row and array: one strap of each supply for each, where a stack fits
    array = blocks["picoz_array"]
    mim = pya.Region()
    for metal in ("metal5", "top_metal1"):
        index = array.cell.layout().find_layer(*LAYERS[metal])
        if index is not None:
            mim += pya.Region(array.cell.begin_shapes_rec(index))
    mim_box = mim.bbox().to_dtype(array.cell.layout().dbu).transformed(array.transformation)
    groups = [
        (("picoz_ota", "picoz_startup"), core.box.top + SHIELD_GAP, array.box.bottom - STRAP_SPACE),
        (("picoz_array",), array.box.bottom, (mim_box.bottom - STRAP_SPACE) if not mim.is_empty() else array.box.top),
    ]
    for names, low, high in groups:
        for net in SUPPLIES:
            points = [stack_points(blocks[name], net) for name in names]
            span, chosen = choose_strap(points, low, high, taken)
            if span is None:
                # one strap for each block
                for name, block_points in zip(names, points):
                    span, chosen = choose_strap([block_points], low, high, taken)
                    if span is None:
                        raise SystemExit(f"picoz_macro: no room for a {net} strap over {name}")
                    strap(net, *span)
                    for point in spread(chosen[0]):
                        via_stack_to_metal5(top, point)
                continue
            strap(net, *span)
            for block_points in chosen:
                for point in spread(block_points):
                    via_stack_to_metal5(top, point)
    # over the vr and vn routes between the core and the block row, where room is left
    low = core.box.top + SHIELD_GAP
    high = min([row_bottom] + [b - STRAP_SPACE for b, t in taken if b > low])
    if high - low >= STRAP:
        strap("vss", low, high)
    # array above its MIM, where there is room
    if not mim.is_empty():
        for net in SUPPLIES:
            span, chosen = choose_strap([stack_points(array, net)], mim_box.top + STRAP_SPACE, array.box.top, taken)
            if span is not None:
                strap(net, *span)
                for point in spread(chosen[0]):
                    via_stack_to_metal5(top, point)

    for net, boxes in straps.items():
        for box in boxes:
            rect(top, "metal5", box.left, box.bottom, box.right, box.top)
            rect(top, "metal5", box.left, box.bottom, box.right, box.top, purpose=PIN)
        label_at = boxes[0].center()
        top.shapes(top.layout().layer(LAYERS["metal5"][0], LABEL)).insert(
            pya.DText(net, pya.DTrans(pya.DVector(snap(label_at.x), snap(label_at.y)))))
    return straps


# markers

def unit_grid(array):
    """Outline of the array's unit grid: the instances of its most repeated child cell."""
    counts = {}
    for instance in array.cell.each_inst():
        counts.setdefault(instance.cell_index, []).append(instance)
    if not counts:
        raise SystemExit("picoz_macro: picoz_array has no child cells")
    units = max(counts.values(), key=len)
    box = pya.DBox()
    for instance in units:
        box += instance.dbbox()
    return box.transformed(array.transformation)


def draw_markers(top, blocks, width, height, fill_exclusion=True):
    layout = top.layout()
    outline = pya.DBox(0, 0, width, height)
    top.shapes(layout.layer(*BOUNDARY)).insert(outline)
    covered = [blocks["picoz_core"].box, unit_grid(blocks["picoz_array"])]
    for layer in NOFILL if fill_exclusion else ():
        for box in covered:
            top.shapes(layout.layer(*layer)).insert(box)
    return covered


# abstract

def gate_areas():
    """Gate area in um2 of the switch on each trim and slope pin, from the array's netlist."""
    areas = {}
    for nodes, model, sizes in read_devices(ARRAY_NETLIST).values():
        gate = nodes[1] if len(nodes) > 1 else ""
        if gate.startswith(("trim_n", "slope_n")):
            w, l = micrometres(sizes["w"]), micrometres(sizes["l"])
            areas[gate] = areas.get(gate, 0.0) + w * l
    missing = set(EDGE_PINS[1:]) - set(areas)
    if missing:
        raise SystemExit(f"picoz_macro: no switch on {', '.join(sorted(missing))} in {ARRAY_NETLIST.name}")
    return areas


def lef_text(name, width, height, pins, obstructions, antenna):
    """LEF of a block: pins {net: (direction, use, [(layer, box)])}, obstructions {layer: [box]}."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net, (direction, use, shapes) in pins.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in antenna:
            lines.append(f"    ANTENNAGATEAREA {antenna[net]:.4f} ;")
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in shapes}):
            lines.append(f"      LAYER {layer} ;")
            for shape_layer, box in shapes:
                if shape_layer == layer:
                    lines.append(f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        for box in boxes:
            lines.append(f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def obstructions(top, pin_shapes):
    """Each used metal's outline less its pin shapes and their spacing, as rectangles."""
    layout = top.layout()
    dbu = layout.dbu
    found = {}
    for metal, lef_name in LEF_LAYERS.items():
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        drawn = pya.Region(top.begin_shapes_rec(index)).merged()
        if drawn.is_empty():
            continue
        # the drawn metal, closed up by 1 um, less the pins and the space around them
        covered = drawn.sized(round(0.5 / dbu)).merged().sized(round(-0.5 / dbu) + 1)
        pins = pya.Region()
        for layer, box in pin_shapes:
            if layer == lef_name:
                pins.insert(box.to_itype(dbu))
        blocked = (covered - pins.sized(round(0.25 / dbu))) + (drawn - pins)
        pieces = blocked.merged().decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids)
        found[lef_name] = sorted((piece.bbox().to_dtype(dbu) for piece in pieces.each()),
                                 key=lambda box: (box.bottom, box.left))
    return found


# main

def main(argv):
    bare = "--bare" in argv
    kit_library()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    blocks = {name: Block(name, read_block(layout, name)) for name in BLOCKS}
    top = layout.create_cell("picoz")

    size = {name: block.cell.dbbox() for name, block in blocks.items()}
    left = MARGIN + LANE + LANE_GAP
    row_height = max(size["picoz_ota"].height(), size["picoz_startup"].height())
    inner_width = max(size["picoz_core"].width(), size["picoz_array"].width(),
                      size["picoz_ota"].width() + BLOCK_GAP + size["picoz_startup"].width())
    width = snap(2 * left + inner_width)

    # core at the bottom, mirrored: its pins on its top edge, its rppd along the cell's bottom edge
    core_y = MARGIN + 1.0
    place_block(top, blocks["picoz_core"], left, core_y, mirror=True)
    row_y = blocks["picoz_core"].box.top + BAND_LOW
    array_y = row_y + row_height + BAND_HIGH
    height = snap(array_y + size["picoz_array"].height() + MARGIN + 1.0)

    # OTA under the array's vr, vn and pg pins, start-up to its right
    place_block(top, blocks["picoz_array"], left, array_y)
    array_pins = blocks["picoz_array"].pins
    inputs = min(array_pins[name].box.center().x for name in ("vr", "vn", "pg"))
    ota_x = max(left, inputs - size["picoz_ota"].width() / 2)
    place_block(top, blocks["picoz_ota"], ota_x, row_y)
    place_block(top, blocks["picoz_startup"], ota_x + size["picoz_ota"].width() + BLOCK_GAP, row_y)

    grid = Grid(width, height)
    for block in blocks.values():
        grid.block(block.box)
    edge_pins, lengths = route_nets(top, grid, blocks, width)
    straps = draw_supplies(top, blocks, width, height)
    covered = draw_markers(top, blocks, width, height, fill_exclusion=not bare)

    for net, box in edge_pins.items():
        rect(top, "metal3", box.left, box.bottom, box.right, box.top, purpose=PIN)
        top.shapes(layout.layer(LAYERS["metal3"][0], LABEL)).insert(
            pya.DText(net, pya.DTrans(pya.DVector(snap(box.center().x), snap(box.center().y)))))

    write_cell(layout, top, "picoz_bare.gds" if bare else "picoz.gds")
    if bare:
        return
    pins = {net: ("OUTPUT" if net == "iout" else "INPUT", "SIGNAL", [("Metal3", edge_pins[net])]) for net in EDGE_PINS}
    pins["vdd"] = ("INOUT", "POWER", [("Metal5", box) for box in straps["vdd"]])
    pins["vss"] = ("INOUT", "GROUND", [("Metal5", box) for box in straps["vss"]])
    pin_shapes = [shape for _, _, shapes in pins.values() for shape in shapes]
    LEF_PATH.parent.mkdir(parents=True, exist_ok=True)
    LEF_PATH.write_text(lef_text("picoz", width, height, pins, obstructions(top, pin_shapes), gate_areas()))
    print(f"wrote {LEF_PATH.relative_to(ROOT)}")
    report(blocks, width, height, edge_pins, straps, lengths, covered)




def report(blocks, width, height, edge_pins, straps, lengths, covered):
    print(f"picoz {width:.2f} um by {height:.2f} um, {width * height:.0f} um2")
    for name, block in blocks.items():
        box = block.box
        print(f"  {name:14s} at ({box.left:.2f}, {box.bottom:.2f}), {box.width():.2f} by {box.height():.2f} um")
    print("  pins on the right edge, Metal3, y from the bottom edge:")
    for net in reversed(EDGE_PINS):
        print(f"    {net:8s} {edge_pins[net].center().y:8.2f} um")
    for net in SUPPLIES:
        print(f"  {net}: {len(straps[net])} Metal5 straps")
    print("  routed length: " + ", ".join(f"{net} {length:.1f} um" for net, length in lengths.items()))


if __name__ == "__main__":
    main(sys.argv[1:])
