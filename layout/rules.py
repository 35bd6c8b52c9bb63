import argparse
import math
import sys

import klayout.db as db

# layer, datatype: the kit's KLayout DRC layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["metal1"]}

LUB_UM = 20.0

# wide-line spacing: (line wider than, parallel run above, least space) in um
WIDE_RULES = {
    "metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}

DISC_VERTICES = 256


class InputError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{path} has no cell {cell_name}")
    for name, (layer, datatype) in REQUIRED.items():
        if region(layout, cell, (layer, datatype)).is_empty():
            raise InputError(f"{path}: cell {cell_name} has nothing on {name} ({layer}/{datatype})")
    return layout, cell


def region(layout, cell, layer):
    """Shapes of one layer under cell, flattened."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def nplus_outside_well(layout, cell):
    """N+ active (Activ not pSD, not nSD block) outside NWell and PWell block."""
    nactiv = region(layout, cell, ACTIV) - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))
    return (nactiv - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)).merged()


def substrate_ties(layout, cell):
    """p+ active (Activ and pSD) outside NWell and PWell block, as the ptap1 PCell draws it."""
    pactiv = region(layout, cell, ACTIV) & region(layout, cell, PSD)
    return (pactiv - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)).merged()


def grown(shapes, distance):
    """Every point within distance (dbu, Euclidean) of shapes."""
    if distance <= 0:
        return shapes.dup()
    disc = db.Polygon([
        db.Point(round(distance * math.cos(2 * math.pi * k / DISC_VERTICES)),
                 round(distance * math.sin(2 * math.pi * k / DISC_VERTICES)))
        for k in range(DISC_VERTICES)
    ])
    return shapes.minkowski_sum(disc).merged()


def beyond(nplus, ties, distance):
    """Parts of nplus farther than distance (dbu) from every tie."""
    return nplus - grown(ties, distance)


def lub_distance_um(nplus, ties, dbu):
    """Largest distance from any point of an N+ area to its nearest substrate tie."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if beyond(nplus, ties, low).is_empty():
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def lub_violations(nplus, ties, dbu):
    """N+ areas with any part farther than 20 um from every substrate tie."""
    if ties.is_empty():
        return nplus.count()
    outside = beyond(nplus, ties, round(LUB_UM / dbu))
    return nplus.overlapping(outside).count()


def wide_space_pairs(metal, width_um, run_um, space_um, dbu, exclude=None):
    """Edge pairs closer than space_um between a line wider than width_um and any line of the
    layer, over a parallel run above run_um; a notch counts where one side is the wide line's."""
    half = round(width_um / 2 / dbu)
    space = round(space_um / dbu)
    run = round(run_um / dbu)
    lines = metal - exclude if exclude is not None else metal
    wide = lines.sized(-half).sized(half)
    pairs = metal.separation_check(wide, space, metrics=db.Metrics.Euclidian, min_projection=run + 1)
    boundary = wide.edges()
    for pair in metal.notch_check(space, metrics=db.Metrics.Euclidian, min_projection=run + 1).each():
        if any((db.Edges([edge]) & boundary).length() > run for edge in (pair.first, pair.second)):
            pairs.insert(pair)
    return pairs


def wide_space_violations(metal, rules, dbu, exclude=None):
    """Distinct violating edge pairs of one layer over its rules, with their distances in um."""
    found = {}
    for width_um, run_um, space_um in rules:
        for pair in wide_space_pairs(metal, width_um, run_um, space_um, dbu, exclude).each():
            key = tuple(sorted((str(pair.first), str(pair.second))))
            found[key] = pair.distance() * dbu
    return sorted(found.values())


def figures(path, cell_name):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    nplus = nplus_outside_well(layout, cell)
    ties = substrate_ties(layout, cell)
    result = {
        "lub_areas": nplus.count(),
        "lub_ties": ties.count(),
        "lub_violations": lub_violations(nplus, ties, dbu),
        "lub_worst_um": lub_distance_um(nplus, ties, dbu),
    }
    total = 0
    for name, layer in METALS.items():
        exclude = region(layout, cell, IND) if name == "topmetal2" else None
        spaces = wide_space_violations(region(layout, cell, layer), WIDE_RULES[name], dbu, exclude)
        result[f"{name}_space_violations"] = len(spaces)
        if spaces:
            result[f"{name}_space_worst_um"] = spaces[0]
        total += len(spaces)
    result["metal_space_violations"] = total
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds", nargs="?", default="build/gds/snesense_core.gds")
    parser.add_argument("--cell", default="snesense_core")
    args = parser.parse_args(argv)
    try:
        result = figures(args.gds, args.cell)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if result["lub_violations"] or result["metal_space_violations"] else 0


if __name__ == "__main__":
    sys.exit(main())
