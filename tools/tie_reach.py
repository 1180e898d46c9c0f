# Run by klayout -b with -rd gds=FILE, or -rd rects=FILE for a list of rectangles, one
# "layer x1 y1 x2 y2" a line in um with layer activ, psd, nwell or pwblock; -rd limit=UM
# (default 20.0).
#
# The SG13G2 layout rules, 7.2 Latch-up, LU.b: no part of an N+Activ outside NWell lies
# further than 20 um from a substrate tie (P+Activ outside NWell). The kit's deck flags an
# N+Activ shape only when no part of it comes that near; this reads each part. Every tie
# grows by a 64-sided polygon inside the circle of that radius, which reaches a little
# less far than the circle, so a part is never passed by the approximation.
# Prints the worst distance and each part beyond the limit; exits 1 when a part lies
# beyond it and 2 when there is nothing to judge or an input can't be read.
import math
import sys

import pya

SIDES = 64
RESOLUTION = 0.005     # um, the kit's grid; the worst distance is found to this
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "pwblock": (46, 21), "nsdblock": (7, 21)}


def fail(message, code=2):
    print(f"tie_reach: {message}")
    sys.exit(code)


def from_gds(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return layout.dbu, regions


def from_rects(path):
    dbu = 0.001
    regions = {name: pya.Region() for name in LAYERS}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 5 or fields[0] not in LAYERS:
                fail(f"{path} line {number} is not 'layer x1 y1 x2 y2'")
            try:
                x1, y1, x2, y2 = (float(value) for value in fields[1:])
            except ValueError:
                fail(f"{path} line {number} holds a value that is not a number")
            regions[fields[0]].insert(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
    return dbu, {name: region.merged() for name, region in regions.items()}


def grown(ties, radius):
    """The ties grown by radius (database units), by the polygon inside the circle."""
    if radius <= 0:
        return ties.dup()
    circle = pya.Polygon([pya.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                    round(radius * math.sin(2 * math.pi * k / SIDES)))
                          for k in range(SIDES)])
    return ties.minkowski_sum(circle).merged()


limit = float(globals().get("limit", "20.0"))
if "gds" in globals():
    dbu, layers = from_gds(gds)
elif "rects" in globals():
    dbu, layers = from_rects(rects)
else:
    fail("give -rd gds=FILE or -rd rects=FILE")

substrate = (layers["nwell"] + layers["pwblock"]).merged()
n_active = ((layers["activ"] - layers["psd"] - layers["nsdblock"]) - substrate).merged()
ties = ((layers["activ"] & layers["psd"]) - substrate).merged()
print(f"N+Activ outside NWell: {n_active.count()} shapes; substrate ties: {ties.count()} shapes")
if n_active.is_empty():
    fail("no N+Activ outside NWell to judge")
if ties.is_empty():
    print(f"worst distance to a substrate tie: none, there is no tie (limit {limit:.2f} um)")
    print(f"parts beyond the limit: {n_active.count()}")
    sys.exit(1)

beyond = (n_active - grown(ties, round(limit / dbu))).merged()
# The worst distance lies where the grown ties first cover every part.
low, high = 0, round(limit / dbu)
while not (n_active - grown(ties, high)).is_empty():
    low, high = high, 2 * high
step = round(RESOLUTION / dbu)
while high - low > step:
    middle = (low + high) // 2
    if (n_active - grown(ties, middle)).is_empty():
        high = middle
    else:
        low = middle
print(f"worst distance to a substrate tie: {high * dbu:.2f} um (limit {limit:.2f} um)")
print(f"parts beyond the limit: {beyond.count()}")
for part in beyond.each():
    centre = part.bbox().center().to_dtype(dbu)
    print(f"beyond at ({centre.x:.2f}, {centre.y:.2f})")
sys.exit(1 if beyond.count() else 0)
