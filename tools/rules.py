"""Latch-up tie distance (LU.b) and wide-metal spacing of drawn cells, from their GDS."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LU_B_MAX_UM = 20.0

# Rule, layers, line width above which it applies, parallel run above which it applies, space
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Neighbours further than this beyond a rule's space are not searched for.
SEARCH_UM = 10.0

CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def kit_layers(path):
    """Layer and datatype of each drawn layer, by name, from a KLayout layer properties file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}")
    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not (name and source and "/" in source):
            continue
        layer, _, datatype = source.partition("@")[0].partition("/")
        found.setdefault(name.removesuffix(".drawing"), (int(layer), int(datatype)))
    needed = {"Activ", "pSD", "NWell", "PWell.block", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"}
    missing = needed - set(found)
    if missing:
        raise RuleError(f"the layer map {path} has no {', '.join(sorted(missing))}")
    return found


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if layout.has_cell(path.stem):
        cell = layout.cell(path.stem)
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path}: no cell {path.stem} and {len(tops)} top cells")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    """A polygon inside the circle of this radius, so that a distance found with it is never short."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def worst_distance(targets, ties, dbu):
    """Largest distance in um from any point of targets to the nearest tie; 0 with no target."""
    if targets.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ active outside an n-well but no substrate tie")
    uncovered = targets - ties
    if uncovered.is_empty():
        return 0.0
    box = targets.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        reach = ties.minkowski_sum(circle(middle))
        if (uncovered - reach).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def lu_b(layout, cell, layers):
    activ = region(layout, cell, layers["Activ"])
    psd = region(layout, cell, layers["pSD"])
    pwell = (db.Region(cell.bbox()) - region(layout, cell, layers["NWell"])
             - region(layout, cell, layers["PWell.block"]))
    n_active = (activ - psd) & pwell
    ties = (activ & psd) & pwell
    return worst_distance(n_active, ties, layout.dbu), n_active.count()


def spacing_margins(layout, cell, layers):
    """Smallest space minus the required space for each rule, with the place; None where no pair was found."""
    dbu = layout.dbu
    results = []
    for rule, names, width, run, space in SPACING_RULES:
        best = None
        for name in names:
            metal = region(layout, cell, layers[name])
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            # Edges rather than polygons: a region check against the wide parts, which lie inside the
            # metal, treats their shared edges as shielded and misses notches and neighbours alike.
            wide_sides = wide.edges() & metal.edges()
            pairs = metal.edges().separation_check(wide_sides, round((space + SEARCH_UM) / dbu), False,
                                                   db.Edges.Euclidian, None, round(run / dbu) + 1, None)
            for pair in pairs.each():
                margin = pair.distance() * dbu - space
                if best is None or margin < best[0]:
                    center = pair.bbox().center()
                    best = (margin, name, center.x * dbu, center.y * dbu)
        results.append((rule, space, best))
    return results


def measure(path, layers):
    layout, cell = read_cell(path)
    distance, areas = lu_b(layout, cell, layers)
    lines = [f"{cell.name}: {areas} N+ active areas outside an n-well",
             f"{cell.name}_lu_b_um = {distance:.4g}"]
    found = [(best[0], rule, best) for rule, _, best in spacing_margins(layout, cell, layers) if best]
    if found:
        margin, rule, (_, name, x, y) = min(found, key=lambda item: item[0])
        lines.append(f"{cell.name}: smallest margin on {rule} ({name}) at ({x:.3f}, {y:.3f})")
    else:
        margin = SEARCH_UM
        lines.append(f"{cell.name}: no wide line has a neighbour within {SEARCH_UM:g} um of its rule's space")
    lines.append(f"{cell.name}_space_margin_um = {margin:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", default=str(KIT_LAYERS), help="KLayout layer properties file of the kit")
    arguments = parser.parse_args(argv)
    try:
        layers = kit_layers(arguments.layers)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    status = 0
    for path in arguments.gds:
        try:
            print("\n".join(measure(path, layers)), flush=True)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr, flush=True)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
