"""Kit-rule margins of drawn cells"""

import argparse
import math
import os
import sys

import klayout.db as db

# Layer numbers of the kit's DRC deck (layers_def.drc)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_LIMIT_UM = 20.0

# Spacing beside wide lines, SG13G2 layout rules 5.16, 5.17 and 5.25
# (rule, layer name, layer, least space, width, parallel run, layer excluded)
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.22, 0.3, 1.0, None),
    ("M1.f", "Metal1", METAL1, 0.6, 10.0, 10.0, None),
    ("M2.e", "Metal2", METAL2, 0.24, 0.39, 1.0, None),
    ("M2.f", "Metal2", METAL2, 0.6, 10.0, 10.0, None),
    ("M3.e", "Metal3", METAL3, 0.24, 0.39, 1.0, None),
    ("M3.f", "Metal3", METAL3, 0.6, 10.0, 10.0, None),
    ("M4.e", "Metal4", METAL4, 0.24, 0.39, 1.0, None),
    ("M4.f", "Metal4", METAL4, 0.6, 10.0, 10.0, None),
    ("M5.e", "Metal5", METAL5, 0.24, 0.39, 1.0, None),
    ("M5.f", "Metal5", METAL5, 0.6, 10.0, 10.0, None),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0, IND),
]

# Neighbours are searched out to this multiple of the rule's space
SEARCH_FACTOR = 10

# Steps of the circle that grows the ties; an inscribed polygon reaches a
# little less far than the circle, so the distance found errs high by at
# most 20 um * (1 - cos(pi / 256)), about 1.5 nm.
CIRCLE_POINTS = 256


ABSENT = "absent"


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read as GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def layer_region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disc(radius_dbu):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius_dbu * math.cos(angle)), round(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def latchup_regions(layout, cell, name):
    layers = {}
    for label, layer in (("Activ", ACTIV), ("pSD", PSD), ("Cont", CONT)):
        region = layer_region(layout, cell, layer)
        if region is None or region.is_empty():
            raise RuleError(f"{name}: layer {label} {layer[0]}/{layer[1]} is missing, LU.b cannot be measured")
        layers[label] = region

    empty = db.Region()
    nwell = layer_region(layout, cell, NWELL) or empty
    pwell_block = layer_region(layout, cell, PWELL_BLOCK) or empty
    nsd_block = layer_region(layout, cell, NSD_BLOCK) or empty
    gatpoly = layer_region(layout, cell, GATPOLY) or empty

    # Refuse a p-channel gate with no NWell drawn, which would turn its p+ into ties
    pactiv = layers["Activ"] & layers["pSD"]
    if nwell.is_empty() and not (pactiv & gatpoly).is_empty():
        raise RuleError(f"{name}: layer NWell {NWELL[0]}/{NWELL[1]} is missing but p+ Activ carries gates")

    # Derive N+ and ties as the kit's deck does
    outside_well = (layers["Activ"] - nwell) - pwell_block
    nplus = outside_well - layers["pSD"] - nsd_block
    ties = (pactiv - nwell - pwell_block).interacting(layers["Cont"])
    return nplus, ties


def farthest_distance(nplus, ties, dbu):
    """Greatest distance in um from any point of nplus to the nearest tie."""
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # Bisect on the radius that covers every N+ point
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(1.01 * math.hypot(box.width(), box.height())) + 2
    if (nplus - ties).is_empty():
        return 0.0
    while high - low > 1:
        middle = (low + high) // 2
        grown = ties.minkowski_sum(disc(middle))
        if (nplus - grown).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def least_wide_space(layout, cell, rule):
    """Least space beside a wide line, ABSENT without the layer, None without a wide line, inf without a neighbour."""
    _, _, layer, space, width, run, excluded = rule
    metal = layer_region(layout, cell, layer)
    if metal is None or metal.is_empty():
        return ABSENT
    if excluded is not None:
        metal = metal - (layer_region(layout, cell, excluded) or db.Region())
    dbu = layout.dbu
    half = round(width / 2 / dbu)

    # Keep only the parts at least the rule's width wide, as the kit's deck does
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Compare edges, not regions: a region separation check of the metal
    # against its own wide parts finds nothing between two lines that are
    # both wide, so the wide parts' outer edges are checked against every
    # metal edge instead.
    wide_edges = wide.edges() & metal.edges()
    search = round(SEARCH_FACTOR * space / dbu)
    min_run = round(run / dbu) + 1
    pairs = wide_edges.separation_check(metal.edges(), search, min_projection=min_run)
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * dbu


def measure(path):
    layout, cell = load(path)
    name = cell.name
    results = []

    nplus, ties = latchup_regions(layout, cell, name)
    distance = farthest_distance(nplus, ties, layout.dbu)
    results.append(("LU.b", distance, LU_B_LIMIT_UM))

    for rule in WIDE_RULES:
        results.append((rule, least_wide_space(layout, cell, rule), rule[3]))
    return name, results


def report(name, results, out):
    broken = []
    for item, value, limit in results:
        if item == "LU.b":
            if value is None:
                print(f"{name} LU.b: no N+ Activ outside NWell", file=out)
                continue
            if value == math.inf:
                print(f"{name} LU.b: N+ Activ outside NWell but no contacted substrate tie", file=out)
                broken.append(f"{name} LU.b: no substrate tie")
                continue
            margin = limit - value
            print(f"{name}.LU.b.distance_um = {value:.3f}", file=out)
            print(f"{name}.LU.b.margin_um = {margin:.3f}", file=out)
            if margin < 0:
                broken.append(f"{name} LU.b: N+ Activ {value:.3f} um from a tie, limit {limit:g} um")
            continue

        rule, layer_name, _, space, width, run, _ = item
        if value == ABSENT:
            print(f"{name} {rule}: draws no {layer_name}", file=out)
            continue
        if value is None:
            print(f"{name} {rule}: no {layer_name} line {width:g} um or wider", file=out)
            continue
        if value == math.inf:
            search = SEARCH_FACTOR * space
            print(f"{name} {rule}: no neighbour within {search:g} um of a {layer_name} line wider than "
                  f"{width:g} um over a run above {run:g} um", file=out)
            continue
        margin = value - space
        print(f"{name}.{rule}.space_um = {value:.3f}", file=out)
        print(f"{name}.{rule}.margin_um = {margin:.3f}", file=out)
        if margin < 0:
            broken.append(f"{name} {rule}: {value:.3f} um beside a {layer_name} line wider than {width:g} um, "
                          f"limit {space:g} um")
    return broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="print LU.b and wide-line spacing margins of drawn GDS cells")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    broken = []
    for path in args.gds:
        print(f"rules: measuring {path}", flush=True)
        try:
            name, results = measure(path)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1
        broken += report(name, results, sys.stdout)

    for message in broken:
        print(f"rules: broken {message}", file=sys.stderr)
    if broken:
        return 1
    print(f"rules: {len(args.gds)} cells measured, no rule broken")
    return 0


if __name__ == "__main__":
    sys.exit(main())
