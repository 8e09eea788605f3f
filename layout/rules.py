# Latch-up and wide-metal rule checks
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    print("rules: ERROR the klayout Python module is missing; run this script with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

LAYER_NAMES = {
    "Activ": "Activ.drawing", "pSD": "pSD.drawing", "nSD.block": "nSD.block", "NWell": "NWell.drawing",
    "PWell.block": "PWell.block", "IND": "IND.drawing", "Metal1": "Metal1.drawing", "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing", "Metal4": "Metal4.drawing", "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}
# A rule cannot run without these, so an empty one is an error
REQUIRED = ("Activ", "pSD", "Metal1")

LU_B_REACH = 20.0
# The 20 um reach is a 512-sided polygon on the database grid, which follows the circle to within 1 nm
REACH_SIDES = 512

# Rule name, layer, space (um), wider than (um), parallel run above (um), layer whose area is left out
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0, None), ("M1.f", "Metal1", 0.6, 10.0, 10.0, None)]
for level in range(2, 6):
    SPACING_RULES += [("M%d.e" % level, "Metal%d" % level, 0.24, 0.39, 1.0, None),
                      ("M%d.f" % level, "Metal%d" % level, 0.6, 10.0, 10.0, None)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, "IND"))


class RuleError(Exception):
    pass


def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError("cannot read the kit's layer table %s: %s" % (path, error))
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    layers = {}
    for short, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError("layer %s is not in the kit's layer table %s" % (name, path))
        try:
            number, datatype = sources[name].split("@")[0].split("/")
            layers[short] = (int(number), int(datatype))
        except ValueError:
            raise RuleError("cannot parse the source %r of layer %s in %s" % (sources[name], name, path))
    return layers


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise RuleError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError("%s: cannot read the layout: %s" % (path, str(error).splitlines()[0]))
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError("%s: no cell named %s" % (path, top_name))
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError("%s: expected one top cell, found %s (name one with --top)" % (path, names))
    return layout, tops[0]


def flat_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, layout):
    return int(round(value / layout.dbu))


def box_text(box, layout):
    return "(%.3f, %.3f; %.3f, %.3f)" % (box.left * layout.dbu, box.bottom * layout.dbu,
                                         box.right * layout.dbu, box.top * layout.dbu)


def reach_of(region, radius):
    # Build the sum with a disc from a rectangle along every edge and a disc on every corner, because
    # KLayout's own minkowski_sum takes minutes on a tie ring with holes
    disc = db.Polygon([db.Point(int(round(radius * math.cos(2 * math.pi * k / REACH_SIDES))),
                                int(round(radius * math.sin(2 * math.pi * k / REACH_SIDES))))
                       for k in range(REACH_SIDES)])
    reach = region.dup()
    corners = set()
    for edge in region.edges().each():
        corners.update((edge.p1, edge.p2))
        normal = db.Vector(int(round(-edge.dy() * radius / edge.length())),
                           int(round(edge.dx() * radius / edge.length())))
        reach.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
    for corner in corners:
        reach.insert(disc.moved(corner.x, corner.y))
    return reach.merged()


def check_latchup(layout, regions):
    # Split active by implant as the kit does: pSD makes P+, nSD.block keeps active from N+
    no_pwell = regions["NWell"] + regions["PWell.block"]
    n_active = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - no_pwell
    ties = (regions["Activ"] & regions["pSD"]) - no_pwell
    print("LU.b: %d N+ active areas outside NWell, %d substrate ties, reach %g um"
          % (n_active.count(), ties.count(), LU_B_REACH), flush=True)

    beyond = n_active - reach_of(ties, um(LU_B_REACH, layout))
    violations = []
    for piece in beyond.each():
        box = piece.bbox()
        violations.append("LU.b: N+ active %s, %.3f um2, lies more than %g um from a substrate tie"
                          % (box_text(box, layout), piece.area() * layout.dbu ** 2, LU_B_REACH))
    return violations


def wide_part(region, width, layout):
    half = um(width / 2, layout)
    return region.sized(-half).sized(half)


def check_spacing(layout, regions, rule):
    name, layer, space, width, run, excluded = rule
    metal = regions[layer]
    if metal.is_empty():
        print("%s: %s has no shapes, nothing to check" % (name, layer), flush=True)
        return []

    wide = wide_part(metal - regions[excluded] if excluded else metal, width, layout)
    pairs = metal.separation_check(wide, um(space, layout), False, db.Region.Projection, None,
                                   um(run, layout) + 1, None)
    print("%s: %s space %g um beside lines wider than %g um over a run above %g um, %d wide areas"
          % (name, layer, space, width, run, wide.count()), flush=True)
    violations = []
    for pair in pairs.each():
        violations.append("%s: %s space %.3f um, below %g um, at %s" % (
            name, layer, pair.distance() * layout.dbu, space, box_text(pair.bbox(), layout)))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layers = kit_layers()
        layout, top = read_layout(args.gds, args.top)
        print("rules: %s, top cell %s" % (args.gds, top.name), flush=True)
        regions = {short: flat_region(layout, top, pair) for short, pair in layers.items()}
        for short in REQUIRED:
            if regions[short].is_empty():
                raise RuleError("%s: layer %s (%d/%d) has no shapes in %s"
                                % (args.gds, short, layers[short][0], layers[short][1], top.name))
    except RuleError as error:
        print("rules: ERROR %s" % error, file=sys.stderr)
        return 2

    violations = check_latchup(layout, regions)
    for rule in SPACING_RULES:
        violations += check_spacing(layout, regions, rule)

    for line in violations:
        print("VIOLATION " + line)
    if violations:
        print("rules: FAIL, %d violations" % len(violations))
        return 1
    print("rules: PASS, LU.b and %d spacing rules" % len(SPACING_RULES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
