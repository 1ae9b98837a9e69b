"""Wide-line spacing of the kit (M1.e, and Mn.e on Metal2 to Metal5), within one shape too.

The kit's KLayout deck checks these rules as the space between a layer and its own wide parts,
which passes a notch inside one merged shape. This reads the merged layer's own space, notches
included, over a run of more than the rule's length, and keeps each edge pair of which one edge
runs along a wide part for more than that length. The values are the kit's own.

    python3 layout/wide_space.py GDS ...   prints each rule's markers, exit status 1 if any
"""
import json
import os
import sys

import klayout.db as db

RULES = os.path.join(os.environ["PDK_ROOT"],
                     "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
# rule: (layer, key of its values in the kit's table); the layers are kit.LAYERS's, written out
# because kit.py loads the PCell library, which this check does not need
LAYERS = {"M1.e": ((8, 0), "M1_e"), "M2.e": ((10, 0), "Mn_e"), "M3.e": ((30, 0), "Mn_e"),
          "M4.e": ((50, 0), "Mn_e"), "M5.e": ((67, 0), "Mn_e")}


def markers(region, space, wide, run, dbu):
    """Edge pairs closer than space over more than run, one edge along a part wider than wide."""
    def units(um):
        return int(round(um / dbu))

    metal = region.merged()
    # an opening by half the width drops every part of width wide or less
    edges = metal.sized(-units(wide / 2)).sized(units(wide / 2)).edges()
    found = []
    pairs = metal.space_check(units(space), False, db.Metrics.Projection, None, units(run) + 1, None)
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            along = db.Edges([edge]) & edges
            if any(part.length() > units(run) for part in along.each()):
                found.append(pair)
                break
    return found


def check(path):
    """{rule: [(x, y) of each marker's centre in um]} for the top cell of a GDS file."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    with open(RULES) as handle:
        table = json.load(handle)["drc_rules"]
    result = {}
    for rule, (layer, key) in LAYERS.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        # space, width that makes a line wide, and run, in um
        found = markers(region, table[key], table[key + "_w"], table[key + "_cr"], layout.dbu)
        result[rule] = [(pair.bbox().center().x * layout.dbu, pair.bbox().center().y * layout.dbu)
                        for pair in found]
    return result


def main(paths):
    failed = False
    for path in paths:
        for rule, places in check(path).items():
            print(f"{os.path.basename(path)} {rule}: {len(places)}",
                  " ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:5]))
            failed |= bool(places)
    return 1 if failed or not paths else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
