#!/usr/bin/env python3
"""PICOZ own layout rules: substrate-tie distance (LU.b), wide-metal spacing and vias inside their metals.

usage: rules.py GDS [GDS ...]

Prints, for each top cell, the worst distance from N+ active outside an n-well
to a substrate tie, for each metal the smallest space beside a wide line, and
for each via layer the vias that stick out of a metal they join.
Exits 1 on a violation, with its places, and 2 when a check can't run.
"""

from __future__ import annotations

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# The layer numbers come from the kit's KLayout layer properties, tech/sg13g2.lyp.
LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# name in the layer table, by the name used here
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD block": "nSD.block",
    "NWell": "NWell.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal1": "TopMetal1.drawing",
    "TopMetal2": "TopMetal2.drawing",
    "Via1": "Via1.drawing",
    "Via2": "Via2.drawing",
    "Via3": "Via3.drawing",
    "Via4": "Via4.drawing",
    "TopVia1": "TopVia1.drawing",
    "TopVia2": "TopVia2.drawing",
}

# LU.b
TIE_DISTANCE_UM = 20.0
# Distances are grown with a polygon inscribed in the circle, so a point up to
# 0.03 % inside the limit may be flagged, never one outside it passed.
CIRCLE_POINTS = 128
DISTANCE_RESOLUTION_UM = 0.01


@dataclass(frozen=True)
class SpacingRule:
    layer: str
    width_um: float
    run_um: float
    space_um: float


# Wide-metal spacing: a line wider than width_um over a parallel run above run_um
SPACING_RULES = [
    SpacingRule("Metal1", 0.30, 1.0, 0.22),
    SpacingRule("Metal1", 10.0, 10.0, 0.60),
    *(rule for n in range(2, 6) for rule in (
        SpacingRule(f"Metal{n}", 0.39, 1.0, 0.24),
        SpacingRule(f"Metal{n}", 10.0, 10.0, 0.60),
    )),
    SpacingRule("TopMetal2", 5.0, 50.0, 5.0),
]

# Vias and the metals they join, below and above. The kit's enclosure rules
# (V1.c to V4.c, TV1.c, TV2.c and their TopMetal pairs) measure only edges that
# lie inside the metal, so a via that sticks out of its metal passes them.
VIA_METALS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

# smallest space reported up to this many times the rule's space
SEARCH_FACTOR = 10
PLACES_SHOWN = 20


class RuleError(RuntimeError):
    """A check that can't run."""


def layer_table(pdk_root: str | None) -> tuple[Path, dict[str, tuple[int, int]]]:
    """GDS layer and datatype of each layer used here, from the kit's table."""
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be found")
    path = Path(pdk_root) / LAYER_TABLE
    if not path.is_file():
        raise RuleError(f"no layer table at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as exc:
        raise RuleError(f"layer table {path} can't be read: {exc}") from None

    found: dict[str, tuple[int, int]] = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if not name or not source:
            continue
        # source is LAYER/DATATYPE, optionally @LAYOUT
        number = source.split("@")[0]
        try:
            layer, datatype = (int(part) for part in number.split("/"))
        except ValueError:
            raise RuleError(f"{path}: {name} has an unreadable source {source!r}") from None
        if name in found and found[name] != (layer, datatype):
            raise RuleError(f"{path}: {name} is listed twice with different numbers")
        found[name] = (layer, datatype)

    layers = {}
    for own, kit in LAYER_NAMES.items():
        if kit not in found:
            raise RuleError(f"{path}: no {kit}")
        layers[own] = found[kit]
    return path, layers


def read_layout(path: Path) -> db.Layout:
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise RuleError(f"{path}: not a readable layout ({str(exc).splitlines()[0]})") from None
    if not layout.top_cells():
        raise RuleError(f"{path}: holds no cell")
    return layout


class Cell:
    """Flattened, merged layers of one top cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell, layers: dict[str, tuple[int, int]]):
        self.name = cell.name
        self.dbu = layout.dbu
        self.layers = {}
        for own, (layer, datatype) in layers.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.layers[own] = region.merged()

    def units(self, um: float) -> int:
        return int(round(um / self.dbu))

    def place(self, box: db.Box) -> str:
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


@dataclass
class Result:
    lines: list[str]
    violations: list[str]


def circle(radius: int) -> db.Polygon:
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def grown(region: db.Region, radius: int) -> db.Region:
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(circle(radius)).merged()


def beyond(area: db.Region, ties: db.Region, radius: int) -> db.Region:
    """Parts of area farther than radius from every tie."""
    return area - grown(ties, radius)


def tie_check(cell: Cell) -> Result:
    layer = cell.layers
    # Activ is N+ unless pSD or nSD block covers it; nSD drawing adds nothing to that default.
    p_active = layer["Activ"] & layer["pSD"]
    n_active = layer["Activ"] - layer["pSD"] - layer["nSD block"]
    n_outside = n_active - layer["NWell"]
    p_outside = p_active - layer["NWell"]
    # A tie is P+ outside an n-well holding a contact under Metal1.
    tie_contacts = layer["Cont"] & p_outside & layer["Metal1"]
    ties = p_outside.interacting(tie_contacts)

    limit = cell.units(TIE_DISTANCE_UM)
    if n_outside.is_empty():
        return Result(["LU.b      no N+ active outside an n-well"], [])
    if ties.is_empty():
        places = [cell.place(polygon.bbox()) for polygon in n_outside.each()]
        return Result(
            ["LU.b      no substrate tie, N+ active outside an n-well   FAIL"],
            [f"LU.b N+ active with no substrate tie in the cell, {place}" for place in places],
        )

    # Every part of an area is measured: the kit's deck passes a whole N+ area once any part is near a tie.
    far = beyond(n_outside, ties, limit)
    # bisection on the grown radius for the worst distance
    if far.is_empty():
        low, high = 0, limit
    else:
        box = (n_outside + ties).bbox()
        low, high = limit, int(math.ceil(math.hypot(box.width(), box.height())))
    step = cell.units(DISTANCE_RESOLUTION_UM)
    while high - low > step:
        middle = (low + high) // 2
        if beyond(n_outside, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * cell.dbu
    status = "FAIL" if not far.is_empty() else "pass"
    line = (f"LU.b      worst distance from N+ to a substrate tie {worst:.3f} um, "
            f"limit {TIE_DISTANCE_UM:g} um   {status}")
    violations = [
        f"LU.b N+ active beyond {TIE_DISTANCE_UM:g} um of a substrate tie, {cell.place(polygon.bbox())}"
        for polygon in far.each()
    ]
    return Result([line], violations)


def spacing_pairs(metal: db.Region, rule: SpacingRule, distance: int, cell: Cell) -> db.EdgePairs:
    """Edge pairs closer than distance between any metal edge and a wide line's edge."""
    half = cell.units(rule.width_um) // 2
    # Opening by half the width keeps the parts strictly wider than the width.
    wide = metal.sized(-half).sized(half) & metal
    # Edges that the opening cuts inside the metal face nothing.
    wide_edges = wide.edges() & metal.edges()
    return metal.edges().separation_check(
        wide_edges, distance, False, db.Metrics.Euclidian, None,
        cell.units(rule.run_um) + 1, None,
    )


def spacing_check(cell: Cell, rule: SpacingRule) -> Result:
    metal = cell.layers[rule.layer]
    label = f"{rule.layer:<9} beside lines over {rule.width_um:g} um wide, run over {rule.run_um:g} um"
    limit = cell.units(rule.space_um)
    search = limit * SEARCH_FACTOR
    pairs = spacing_pairs(metal, rule, search, cell)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return Result(
            [f"{label}: none within {search * cell.dbu:g} um, limit {rule.space_um:g} um   pass"], []
        )
    smallest = min(distances)
    status = "FAIL" if smallest < limit else "pass"
    line = (f"{label}: smallest space {smallest * cell.dbu:.3f} um, "
            f"limit {rule.space_um:g} um   {status}")
    places = sorted({(pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top, pair.distance())
                     for pair in pairs.each() if pair.distance() < limit})
    violations = [
        f"{rule.layer} space {d * cell.dbu:.3f} um beside a line over {rule.width_um:g} um wide, "
        f"below {rule.space_um:g} um, {cell.place(db.Box(x1, y1, x2, y2))}"
        for x1, y1, x2, y2, d in places
    ]
    return Result([line], violations)


def via_check(cell: Cell, via_layer: str) -> Result:
    vias = cell.layers[via_layer]
    below, above = VIA_METALS[via_layer]
    label = f"{via_layer:<9} inside {below} and {above}"
    if vias.is_empty():
        return Result([f"{label}: none drawn"], [])
    violations = [
        f"{via_layer} not wholly inside {metal}, {cell.place(polygon.bbox())}"
        for metal in (below, above)
        for polygon in vias.not_inside(cell.layers[metal]).each()
    ]
    status = "FAIL" if violations else "pass"
    return Result([f"{label}: {vias.count()} drawn, {len(violations)} outside   {status}"], violations)


def check_cell(cell: Cell) -> Result:
    results = [tie_check(cell)]
    empty = set()
    for rule in SPACING_RULES:
        if cell.layers[rule.layer].is_empty():
            if rule.layer not in empty:
                results.append(Result([f"{rule.layer:<9} none drawn"], []))
            empty.add(rule.layer)
        else:
            results.append(spacing_check(cell, rule))
    results.extend(via_check(cell, via_layer) for via_layer in VIA_METALS)
    return Result(
        [line for result in results for line in result.lines],
        [violation for result in results for violation in result.violations],
    )


def main(argv: list[str]) -> int:
    if not argv or any(argument.startswith("-") for argument in argv):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        table, layers = layer_table(os.environ.get("PDK_ROOT"))
        layouts = [(Path(argument), read_layout(Path(argument))) for argument in argv]
    except RuleError as exc:
        print(f"rules: {exc}", file=sys.stderr)
        return 2
    print(f"layers from the kit's table {table}: "
          + ", ".join(f"{own} {layer}/{datatype}" for own, (layer, datatype) in layers.items()))

    count = 0
    failed = 0
    for path, layout in layouts:
        for top in layout.top_cells():
            cell = Cell(layout, top, layers)
            result = check_cell(cell)
            count += 1
            print(f"\n{cell.name} ({path})")
            for line in result.lines:
                print(f"  {line}")
            for violation in result.violations[:PLACES_SHOWN]:
                print(f"  violation: {violation}")
            if len(result.violations) > PLACES_SHOWN:
                print(f"  violation: {len(result.violations) - PLACES_SHOWN} more places")
            failed += bool(result.violations)

    print(f"\nrules: {count} cells, {failed} with violations")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
