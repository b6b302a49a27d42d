#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing on an SG13G2 layout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layer, datatype
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, line wider than, run above, space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [
    (rule, f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for rule, width, run, space in [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)]
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# Vertices of the circle that grows the ties. The circle is inscribed, so the
# reach falls short of 20 um by at most 20 um x (1 - cos(pi/720)), under 0.02 nm.
CIRCLE_POINTS = 720


class LayoutError(Exception):
    pass


def to_dbu(value, dbu, what):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{what} of {value} um is no whole number of database units ({dbu} um)")
    return round(steps)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable layout ({error})") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, layout.cell(cell_name)

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops[:5]) or "none"
        if len(tops) > 5:
            names += f" and {len(tops) - 5} more"
        raise LayoutError(f"{path}: need exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def tie_distance(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]})")

    # kit derivations of N+ active, substrate and substrate ties
    psd = shapes(layout, cell, PSD)
    nplus = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    substrate = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    ties = (activ & psd) & substrate
    nplus_substrate = nplus & substrate

    reach = to_dbu(TIE_REACH, dbu, "tie reach")
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    far = nplus_substrate - ties.minkowski_sum(circle)
    return [("LU.b", "Activ", box_um(polygon.bbox(), dbu)) for polygon in far.each_merged()]


def wide_spacing(layout, cell):
    dbu = layout.dbu
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"cell {cell.name} has no metal on any of {', '.join(METALS)}")

    found = []
    for rule, name, width, run, space in WIDE_SPACING:
        metal = metals[name]
        if metal.is_empty():
            continue

        # The opening keeps the parts wider than the limit. Only their outer
        # edges count, because the edges where a wide part meets a narrow
        # branch of the same shape lie inside the metal.
        half = to_dbu(width / 2, dbu, f"{rule} half width")
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        outline = wide.edges() & metal.edges()

        pairs = outline.separation_check(
            metal.edges(), to_dbu(space, dbu, f"{rule} space"),
            metrics=db.Metrics.Projection,
            min_projection=to_dbu(run, dbu, f"{rule} run") + 1,
            zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

        # two wide lines report the same gap from each side
        boxes = {pair.bbox() for pair in pairs.each()}
        found += [(rule, name, box_um(box, dbu))
                  for box in sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.layout, args.cell)
        violations = tie_distance(layout, cell) + wide_spacing(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for rule, layer, (left, bottom, right, top) in violations:
        print(f"{rule:7s} {layer:10s} ({left:.3f}, {bottom:.3f}) ({right:.3f}, {top:.3f}) um")

    # counts per rule and layer
    print(f"cell {cell.name}")
    present = {name for name, layer in METALS.items() if not shapes(layout, cell, layer).is_empty()}
    checks = [("LU.b", "Activ")] + [(rule, name) for rule, name, *_ in WIDE_SPACING]
    for rule, layer in checks:
        count = sum(1 for found, on, _ in violations if (found, on) == (rule, layer))
        note = "" if layer == "Activ" or layer in present else "  (layer not drawn)"
        print(f"{rule:7s} {layer:10s} {count}{note}")

    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
