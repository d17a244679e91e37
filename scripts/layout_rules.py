#!/usr/bin/env python3
"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS file.

    python3 scripts/layout_rules.py FILE.gds
    klayout -b -r scripts/layout_rules.py -rd gds=FILE.gds

Prints NAME = NUMBER lines and exits 1 on a violation, 2 when the check cannot run.
"""
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import pya as db
except ImportError:
    import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# LU.b: every part of N+ Activ outside an NWell within this distance of a substrate tie
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 128     # the reach is drawn as an inscribed polygon, so it reads long by < 0.03 %

# (rule, layer, line wider than, parallel run longer than, least space), all in um
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    SPACING_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                      (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
SEARCH_UM = 2.0         # spacings up to this, or twice the rule, are measured for the worst figure

NEEDED = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]
NEEDED += sorted({f"{layer}.drawing" for _, layer, _, _, _ in SPACING_RULES})


class RuleError(Exception):
    pass


def layer_table(pdk_root):
    """Layer name (such as Metal1.drawing) to (layer, datatype), from the kit's layer properties."""
    path = os.path.join(pdk_root, LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error}")
    table = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(number), int(datatype))
    missing = [name for name in NEEDED if name not in table]
    if missing:
        raise RuleError(f"the layer table {path} lacks {', '.join(missing)}")
    return table


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == os.path.splitext(os.path.basename(path))[0]]
    if len(named) == 1 or len(tops) == 1:
        return layout, (named or tops)[0]
    raise RuleError(f"{path} has {len(tops)} top cells and none is named after the file")


def region(layout, top, table, name):
    number, datatype = table[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def reach(ties, distance, dbu):
    """The ties grown by a disc of the given radius."""
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    disc = db.Polygon(points)
    grown = db.Region()
    for polygon in ties.each():
        grown.insert(polygon.minkowski_sum(disc, False))
    return grown.merged()


def tie_distance(layout, top, table):
    """Worst distance from N+ Activ outside NWell to a substrate tie, and the count of places beyond reach."""
    dbu = layout.dbu
    activ = region(layout, top, table, "Activ.drawing")
    psd = region(layout, top, table, "pSD.drawing")
    outside = region(layout, top, table, "NWell.drawing") + region(layout, top, table, "PWell.block")
    n_active = (activ - psd - region(layout, top, table, "nSD.block")) - outside
    ties = (activ & psd) - outside
    if n_active.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, n_active.count()

    violations = (n_active - reach(ties, TIE_REACH_UM, dbu)).count()

    # bisection on the reach that covers every part of the N+ area
    box = (n_active + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    for _ in range(40):
        if high - low <= dbu:
            break
        middle = (low + high) / 2
        if (n_active - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_spacing(layout, top, table, layer, width, run, space):
    """Least space beside a line wider than width over a run longer than run, and the count below space."""
    dbu = layout.dbu
    metal = region(layout, top, table, f"{layer}.drawing")
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return math.inf, 0
    # Shielding is off, because every wide part lies on the metal that it is checked against
    # and would hide its neighbours.
    pairs = metal.separation_check(wide, round(max(SEARCH_UM, 2 * space) / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None, False, db.Region.NoOppositeFilter,
                                   db.Region.NoRectFilter, False, db.Region.IgnoreProperties,
                                   db.Region.NeverIncludeZeroDistance)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    if not distances:
        return math.inf, 0
    failing = db.EdgePairs()
    for pair in pairs.each():
        if pair.distance() * dbu < space - 1e-9:
            failing.insert(pair)
    # a gap between two wide lines is found from both sides, so the markers are merged
    return min(distances), failing.polygons().merged().count()


def figure_name(rule):
    return rule.lower().replace(".", "_")


def measure(path, pdk_root):
    table = layer_table(pdk_root)
    layout, top = read_layout(path)
    figures = []
    worst, count = tie_distance(layout, top, table)
    figures.append(("lu_b_worst_um", worst, "lu_b_violations", count))
    for rule, layer, width, run, space in SPACING_RULES:
        worst, count = wide_spacing(layout, top, table, layer, width, run, space)
        name = figure_name(rule)
        figures.append((f"{name}_space_um", worst, f"{name}_violations", count))
    return figures


def main(path, pdk_root):
    try:
        figures = measure(path, pdk_root)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    failed = False
    for worst_name, worst, count_name, count in figures:
        print(f"{worst_name} = {worst:.4g}")
        print(f"{count_name} = {count}")
        failed = failed or count > 0
    print(f"rules: {'violations found' if failed else 'clean'} in {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    given = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not given:
        print("usage: layout_rules.py FILE.gds", file=sys.stderr)
        sys.exit(2)
    if not os.environ.get("PDK_ROOT"):
        print("error: PDK_ROOT is not set", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(given, os.environ["PDK_ROOT"]))
