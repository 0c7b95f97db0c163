#!/usr/bin/env python3
"""Shared metal of gd_tnet's Kelvin junctions, and the output error it makes, from the GDS."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

# Layer numbers of the kit's layer map
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)

# The higher of the two resistance styles of the kit's Magic extraction rules. The contacts to
# the resistor heads are held in the rppd model's end resistance, so they are the reference node.
METAL1_OHM_SQ = 0.135
METAL2_OHM_SQ = 0.103
VIA1_OHM = 20.0
CONTACT_SIEMENS = 1000.0

GRID_UM = 0.05
CG_ITERATIONS = 20000
CG_TOLERANCE = 1e-10

# NETWORK
# Units of R_u; D-4-A-4-B-4-C with shunts A-VC (G, the trim) and B-VC (one unit).
VREF = 0.4
RU_MIN_OHM = 1273.9  # the unit at ff_hot (bcs resistors), where every current is highest
CODES = (0, 64, 127)


def conductance(code):
    return 0.6 + code / 160


def network(code):
    """Transresistance, output resistance and VC current per pass current, in each range."""
    g = conductance(code)
    arm = 4 + 4 / (1 + 4 * g)  # B towards D with VC held
    rout_hi = 1 / (1 + 1 / arm)
    return {
        "hi": {"rt": 8 + 16 * g, "rout": rout_hi, "vc_share": 4 * g},
        "lo": {"rt": 44 + 96 * g, "rout": 4 + rout_hi, "vc_share": 4 + 24 * g},
    }


def worst_case(junction):
    """Largest junction current (A) times error gain (relative output change per volt) over the
    codes and ranges in which the junction carries current."""
    worst = (0.0, None)
    for code in CODES:
        for range_name, n in network(code).items():
            pass_current = VREF / (n["rt"] * RU_MIN_OHM)
            current = {"VC": n["vc_share"] * pass_current,
                       "B": pass_current if range_name == "hi" else 0.0,
                       "C": pass_current if range_name == "lo" else 0.0}[junction]
            gain = n["rt"] / (n["rout"] * VREF)
            if current * gain > worst[0]:
                worst = (current * gain, (code, range_name, current, gain))
    return worst


# GEOMETRY
class KelvinError(Exception):
    pass


def read_top(path):
    if not Path(path).is_file():
        raise KelvinError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KelvinError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KelvinError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise KelvinError(f"{cell.name}: no layer {layer[0]}/{layer[1]}")
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, net):
    index = layout.find_layer(*METAL2_TEXT)
    if index is None:
        raise KelvinError(f"{cell.name}: no Metal2 label layer {METAL2_TEXT[0]}/{METAL2_TEXT[1]}")
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            if text.string == net:
                found.append(db.Point(text.x, text.y))
        shapes.next()
    return found


def strap_width(metal, point):
    """Narrower chord of the metal through the point, horizontal or vertical, in database units."""
    reach = 100000
    chords = []
    for edge in (db.Edge(point.x - reach, point.y, point.x + reach, point.y),
                 db.Edge(point.x, point.y - reach, point.x, point.y + reach)):
        inside = db.Edges(edge) & metal
        for piece in inside.each():
            if piece.contains(point):
                chords.append(piece.length())
    if not chords:
        raise KelvinError(f"label at ({point.x}, {point.y}) is not on Metal2")
    return min(chords)


def junction_geometry(layout, cell, net):
    """The Metal2 that carries the net's two labels, the Metal1 below its Via1 cuts, the force
    and sense points and the cuts. The force strap is the wider of the two."""
    points = labels(layout, cell, net)
    if len(points) != 2:
        raise KelvinError(f"{cell.name}: net {net} has {len(points)} Metal2 labels, not a force and a sense label")
    metal2 = region(layout, cell, METAL2)
    metal1 = region(layout, cell, METAL1)
    via1 = region(layout, cell, VIA1)
    contacts = region(layout, cell, CONT)
    pieces = [metal2.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))) for p in points]
    if any(piece.count() != 1 for piece in pieces):
        raise KelvinError(f"{cell.name}: a label of {net} is not on Metal2")
    upper = (pieces[0] + pieces[1]).merged()
    widths = [strap_width(upper, p) for p in points]
    if widths[0] == widths[1]:
        raise KelvinError(f"{cell.name}: the straps of {net} are equally wide, so force and sense cannot be told apart")
    force, sense = (points[0], points[1]) if widths[0] > widths[1] else (points[1], points[0])
    cuts = via1 & upper
    if cuts.is_empty():
        raise KelvinError(f"{cell.name}: no Via1 under the Metal2 of {net}")
    lower = metal1.interacting(cuts)
    heads = contacts & lower
    if heads.is_empty():
        raise KelvinError(f"{cell.name}: no contact under the Metal1 of {net}")
    return upper, lower, force, sense, list(cuts.each()), list(heads.each())


# SOLUTION
def raster(metal, box, step, xs, ys):
    """Cells of the grid whose centres lie inside the metal."""
    mask = np.zeros((len(ys), len(xs)), dtype=bool)
    for polygon in metal.each():
        for trapezoid in polygon.decompose_trapezoids():
            part = trapezoid.bbox()
            inside_x = (xs > part.left) & (xs < part.right)
            inside_y = (ys > part.bottom) & (ys < part.top)
            if trapezoid.area() == part.area():
                mask[np.ix_(inside_y, inside_x)] = True
            else:
                for row in np.nonzero(inside_y)[0]:
                    for column in np.nonzero(inside_x)[0]:
                        if trapezoid.inside(db.Point(int(xs[column]), int(ys[row]))):
                            mask[row, column] = True
    return mask


def shared_resistance(upper, lower, force, sense, cuts, heads, dbu):
    """Sense-point potential per ampere driven in at the force point, with Metal2 joined to
    Metal1 through each Via1 cut and the contacts to the resistor heads held at one node."""
    box = upper.bbox() + lower.bbox()
    step = round(GRID_UM / dbu)
    xs = box.left + step // 2 + step * np.arange(box.width() // step + 1)
    ys = box.bottom + step // 2 + step * np.arange(box.height() // step + 1)
    masks = [raster(lower, box, step, xs, ys), raster(upper, box, step, xs, ys)]

    def cell_of(point, layer):
        column = int(round((point.x - box.left - step // 2) / step))
        row = int(round((point.y - box.bottom - step // 2) / step))
        column = min(max(column, 0), len(xs) - 1)
        row = min(max(row, 0), len(ys) - 1)
        if not masks[layer][row, column]:
            near = np.argwhere(masks[layer])
            if len(near) == 0:
                raise KelvinError("a layer of the junction has no cell on the grid")
            row, column = near[np.argmin((near[:, 0] - row) ** 2 + (near[:, 1] - column) ** 2)]
        return int(row), int(column)

    via = np.zeros(masks[0].shape)
    for cut in cuts:
        center = cut.bbox().center()
        if cell_of(center, 0) != cell_of(center, 1):
            raise KelvinError("a Via1 cut lands off the Metal1 or the Metal2 grid")
        via[cell_of(center, 1)] += 1 / VIA1_OHM
    sink = np.zeros(masks[0].shape)
    for contact in heads:
        sink[cell_of(contact.bbox().center(), 0)] = CONTACT_SIEMENS
    source = np.zeros((2,) + masks[0].shape)
    source[(1,) + cell_of(force, 1)] = 1.0
    mask = np.stack(masks)

    # Square cells, so each neighbour pair is one square of metal
    g = np.array([1 / METAL1_OHM_SQ, 1 / METAL2_OHM_SQ])[:, None, None]
    right = mask[:, :, :-1] & mask[:, :, 1:]
    up = mask[:, :-1, :] & mask[:, 1:, :]

    def apply(v):
        out = np.zeros_like(v)
        out[0] += sink * v[0]
        out[0] += via * (v[0] - v[1])
        out[1] += via * (v[1] - v[0])
        flow = g * (v[:, :, :-1] - v[:, :, 1:]) * right
        out[:, :, :-1] += flow
        out[:, :, 1:] -= flow
        flow = g * (v[:, :-1, :] - v[:, 1:, :]) * up
        out[:, :-1, :] += flow
        out[:, 1:, :] -= flow
        return out * mask

    v = np.zeros(mask.shape)
    residual = source - apply(v)
    direction = residual.copy()
    norm = np.sum(residual * residual)
    for _ in range(CG_ITERATIONS):
        product = apply(direction)
        alpha = norm / np.sum(direction * product)
        v += alpha * direction
        residual -= alpha * product
        new_norm = np.sum(residual * residual)
        if math.sqrt(new_norm) < CG_TOLERANCE:
            break
        direction = residual + new_norm / norm * direction
        norm = new_norm
    else:
        raise KelvinError(f"the solution did not converge in {CG_ITERATIONS} iterations")
    return float(v[(1,) + cell_of(sense, 1)])


def measure(path, nets):
    layout, cell = read_top(path)
    lines = []
    worst = None
    for net in nets:
        upper, lower, force, sense, cuts, heads = junction_geometry(layout, cell, net)
        resistance = shared_resistance(upper, lower, force, sense, cuts, heads, layout.dbu)
        product, (code, range_name, current, gain) = worst_case(net)
        error = resistance * product * 100
        lines.append(f"{cell.name} {net}: {len(cuts)} Via1 cuts, {len(heads)} contacts, worst at code {code} in {range_name} range, "
                     f"{current * 1e6:.3g} uA at {gain:.4g} per volt")
        lines.append(f"{net.lower()}_shared_mohm = {resistance * 1e3:.4g}")
        lines.append(f"{net.lower()}_err_pct = {error:.4g}")
        if worst is None or error > worst[0]:
            worst = (error, net)
    lines.append(f"kelvin: worst junction {worst[1]}")
    lines.append(f"kelvin_err_max_pct = {worst[0]:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("nets", nargs="+", choices=("VC", "B", "C"))
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(measure(arguments.gds, arguments.nets)), flush=True)
    except KelvinError as error:
        print(f"kelvin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
