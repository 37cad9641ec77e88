"""Space beside wide metal lines in a drawn cell: rules M1.e, M1.f, Mn.e and Mn.f of the kit's design rules.

    GDS=build/gds/int1.gds KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/wide_spacing.py

The kit's KLayout deck writes these rules as a separation check between a metal layer and its own wide part
(layer.sep(opened layer, value, projection_limits)). In KLayout 0.30.8 that form reports nothing, even for two
7 um Metal5 plates 0.22 um apart, so signoff's drc, which runs that deck, reports none of them. This script checks
them as the rules are written: two edges of one metal layer closer than the value, with a parallel run longer than
the rule's, where at least one of the edges is, over some of its length, the side of a line wider than the rule's
width. Values are the kit's own, from its rule file. The one simplification errs on the strict side: the run is
that of the two whole edges, not only of their wide part.

Every top cell of the GDS is checked. Prints each marker, with its cell, and a last line 'wide spacing: N markers'.
Exits 0 with none, 1 with any, and 2 with the line 'wide spacing: cannot check: ...' when the GDS, a top cell or the
rule file is missing or unreadable.
"""

import json
import os
import sys

import pya

# rule, layer (GDS number, datatype), keys of value, width and run in the kit's rule file
RULES = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    RULES += [(f"M{number}.e", layer, "Mn_e"), (f"M{number}.f", layer, "Mn_f")]

RULE_FILE = "tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_values():
    roots = [path for path in os.environ.get("KLAYOUT_PATH", "").split(":") if path]
    for root in roots:
        path = os.path.join(root, RULE_FILE)
        if os.path.isfile(path):
            with open(path) as handle:
                return json.load(handle)["drc_rules"]
    raise RuntimeError(f"no {RULE_FILE} under KLAYOUT_PATH")


def markers(layout, top, values):
    dbu = layout.dbu
    found = []
    for rule, (number, datatype), key in RULES:
        space, width, run = (float(values[key + suffix]) for suffix in ("", "_w", "_cr"))
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = pya.Region(top.begin_shapes_rec(index)).merged()
        half = round(width / 2 / dbu)
        wide_sides = metal.sized(-half).sized(half).edges() & metal.edges()
        pairs = metal.space_check(round(space / dbu), False, pya.Metrics.Euclidian, None,
                                  round(run / dbu) + 1, None)
        for pair in pairs.each():
            if any(not (pya.Edges([edge]) & wide_sides).is_empty() for edge in (pair.first, pair.second)):
                box = pair.bbox().to_dtype(dbu)
                found.append(f"{top.name} {rule}: {pair.distance() * dbu:.3f} um, under {space:g} um beside a line wider than "
                             f"{width:g} um, at ({box.center().x:.2f}, {box.center().y:.2f})")
    return found


def main():
    path = os.environ.get("GDS", "")
    try:
        if not os.path.isfile(path):
            raise RuntimeError(f"no GDS file '{path}'")
        layout = pya.Layout()
        layout.read(path)
        values = kit_values()
        if not layout.top_cells():
            raise RuntimeError(f"no cell in '{path}'")
        found = [line for top in layout.top_cells() for line in markers(layout, top, values)]
    except Exception as error:  # any failure to check is a failure, never a pass
        print(f"wide spacing: cannot check: {error}")
        sys.exit(2)
    for line in found:
        print(line)
    print(f"wide spacing: {len(found)} markers")
    sys.exit(1 if found else 0)


main()
