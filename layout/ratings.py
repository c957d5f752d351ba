import argparse
import sys
from pathlib import Path

import klayout.db as db

# Layer, GDS number and DC rating from the kit's technology LEF: mA per um of width, or mA per cut
METALS = {
    "Metal1": ((8, 0), 1.0),
    "Metal2": ((10, 0), 2.0),
    "Metal3": ((30, 0), 2.0),
    "Metal4": ((50, 0), 2.0),
    "Metal5": ((67, 0), 2.0),
    "TopMetal1": ((126, 0), 15.0),
}
VIAS = {
    "Via1": ((19, 0), 0.4),
    "Via2": ((29, 0), 0.4),
    "Via3": ((49, 0), 0.4),
    "Via4": ((66, 0), 0.4),
    "TopVia1": ((125, 0), 1.4),
}

# OUTPUT CORE PATHS
# Each element is a name, its idle DC current in mA, the layers that carry it, and a place in um:
# a cut line (x1, y1, x2, y2) across the path for metals, or a box (x1, y1, x2, y2) holding the
# cuts for vias. A cut line must cross the path's own metal and no other net's. Via levels in
# series are separate elements, each rated for the whole current.
ELEMENTS = []

# Input pair halves, 10 mA each. The strap Metal2 on either side of a column carries the share
# of the Via1 cuts outside the column (12 of 50).
for half, x in (("Q1a", 0), ("Q2a", 14.5), ("Q2b", 29), ("Q1b", 43.5)):
    ELEMENTS += [
        (f"{half} collector Metal1", 10, ("Metal1",), (x - 1.7, 1.5, x + 9.1, 1.5)),
        (f"{half} collector Via1", 10, ("Via1",), (x - 1.6, 1.55, x + 9, 2.75)),
        (f"{half} strap left of the column", 2.4, ("Metal2",), (x + 1, 2, x + 1, 3.5)),
        (f"{half} strap right of the column", 2.4, ("Metal2",), (x + 6.4, 2, x + 6.4, 3.5)),
        (f"{half} collector column", 10, ("Metal2",), (x + 0.5, 5, x + 7, 5)),
    ]
for half, x in (("Q2a", 14.5), ("Q2b", 29)):
    ELEMENTS += [(f"{half} {via} to the xn bus", 10, (via,), (x + 1.1, 3.8, x + 6.3, 5.5))
                 for via in ("Via2", "Via3", "Via4", "TopVia1")]

# xn, 10 mA between the Q2 halves and 20 mA from there to the cascode
ELEMENTS += [
    ("xn bus between the Q2 halves", 10, ("TopMetal1",), (25.45, 3, 25.45, 6)),
    ("xn bus over the Q1b column", 20, ("TopMetal1",), (47.2, 3, 47.2, 6)),
    ("xn riser", 20, ("TopMetal1",), (51.5, 6.2, 54.5, 6.2)),
    ("xn TopVia1 to the cascode band", 20, ("TopVia1",), (52, 6.6, 59.2, 8.7)),
    ("xn Via4 in the landing", 20, ("Via4",), (52, 6.8, 59.2, 8.5)),
    ("xn Via3 in the landing", 20, ("Via3",), (52, 6.8, 59.2, 8.5)),
]

# xp, 10 mA from Q1b along the bus and 20 mA into the cascode band
ELEMENTS += [
    ("Q1b Via2 to the xp bus", 10, ("Via2",), (44.6, 8, 49.8, 10.6)),
    ("xp bus", 10, ("Metal2", "Metal3"), (25.45, 7.5, 25.45, 11)),
    ("xp band at the Q1a column", 20, ("Metal2", "Metal3"), (1, 7.5, 1, 15)),
    ("xp Via2 in the band", 20, ("Via2",), (-10.5, 8, 6.5, 11.4)),
]

# Cascode emitter strips, 20 mA spread over 45 Via2 columns. Where the band ends, the strip
# carries the share of the columns beyond it.
ELEMENTS += [
    ("p cascode Via2", 20, ("Via2",), (-14.925, 13.2, 3.5, 14.8)),
    ("p strip beyond the band (11 columns)", 4.9, ("Metal2", "Metal3"), (-10.7, 11, -10.7, 15)),
    ("n cascode Via2", 20, ("Via2",), (47.4, 13.2, 65.825, 14.8)),
    ("n strip left of the landing (12 columns)", 5.3, ("Metal2", "Metal3"), (51.8, 11, 51.8, 15)),
    ("n band right of the landing (16 columns)", 7.1, ("Metal2", "Metal3"), (59.5, 6, 59.5, 15)),
]

# Cascode collectors, 20 mA each, up to TopMetal1
for side, x in (("cp", -14), ("cn", 48.25)):
    box = (x - 0.925, 16.1, x + 17.575, 18.6)
    ELEMENTS += [(f"{side} {via}", 20, (via,), box) for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1")]

# Emitter rails, 10 mA from each half towards the pin in the middle
ELEMENTS += [
    ("ep rail", 10, ("Metal3", "Metal4", "Metal5"), (10, -14, 10, -9)),
    ("en rail", 10, ("Metal3", "Metal4", "Metal5"), (24, -7.5, 24, -3)),
]
for half, x in (("Q1a", 0), ("Q2a", 14.5), ("Q2b", 29), ("Q1b", 43.5)):
    ELEMENTS += [
        (f"{half} emitter Via2", 10, ("Via2",), (x - 0.925, -0.8, x + 8.325, 0.77)),
        (f"{half} emitter stub", 10, ("Metal3", "Metal4"), (x - 1, -1.5, x + 8.4, -1.5)),
    ]


def fail(message):
    print(f"ratings: {message}", flush=True)
    sys.exit(1)


def layer_region(layout, top, name, spec):
    index = layout.find_layer(*spec)
    if index is None:
        fail(f"the layout has no {name} ({spec[0]}/{spec[1]})")
    return db.Region(top.begin_shapes_rec(index)).merged()


def capacity(layout, regions, name, layers, place):
    """Return the drawn capacity in mA and a short account of it."""
    x1, y1, x2, y2 = (round(value / layout.dbu) for value in place)
    total = 0.0
    parts = []
    for layer in layers:
        if layer in METALS:
            line = db.Edges([db.Edge(x1, y1, x2, y2)])
            width = sum(edge.length() for edge in (line & regions[layer]).each()) * layout.dbu
            if width == 0:
                fail(f"{name}: no {layer} crosses its cut line")
            total += width * METALS[layer][1]
            parts.append(f"{layer} {width:.2f} um")
        else:
            box = db.Box(x1, y1, x2, y2)
            cuts = sum(1 for cut in regions[layer].each() if box.contains(cut.bbox().center()))
            if cuts == 0:
                fail(f"{name}: no {layer} cut in its box")
            total += cuts * VIAS[layer][1]
            parts.append(f"{cuts} {layer} cuts")
    return total, ", ".join(parts)


def check(gds, cell, elements):
    if not Path(gds).is_file():
        fail(f"no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        fail(f"{gds} has no cell {cell}")
    if not elements:
        fail("no path cross-sections to check")

    regions = {}
    for _, _, layers, _ in elements:
        for layer in layers:
            if layer not in regions:
                spec = METALS.get(layer, VIAS.get(layer, (None, None)))[0]
                if spec is None:
                    fail(f"unknown layer {layer}")
                regions[layer] = layer_region(layout, top, layer, spec)

    under = []
    for name, current, layers, place in elements:
        rated, account = capacity(layout, regions, name, layers, place)
        verdict = "ok" if rated >= current else "UNDER RATING"
        print(f"{name:<44} {rated:7.1f} mA rated for {current:5.1f} mA  {verdict}  ({account})")
        if rated < current:
            under.append(name)
    if under:
        fail(f"{len(under)} element(s) under the kit's DC rating: {', '.join(under)}")
    print(f"ratings: all {len(elements)} elements within the kit's DC ratings")


def main():
    parser = argparse.ArgumentParser(description="Fail unless the output core's collector paths meet the kit's DC current ratings.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="output_core")
    arguments = parser.parse_args()
    check(arguments.gds, arguments.cell, ELEMENTS)


if __name__ == "__main__":
    main()
