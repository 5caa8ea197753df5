"""Largest distance from any part of N+ active outside an n-well to a substrate tie, read from the GDS.

Run with the klayout module (python of the EDA install):  check_lub.py LAYOUT.gds [TOP] [--limit 20]
"""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
STEP_UM = 0.1


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def outside(nplus, ties, distance_um, dbu):
    """N+ left over once every tie is grown by the distance."""
    grown = ties.sized(round(distance_um / dbu), 2)
    return nplus - grown


def largest_distance(nplus, ties, dbu, ceiling_um):
    """Smallest tie growth, to STEP_UM, that covers every part of N+."""
    if outside(nplus, ties, ceiling_um, dbu).is_empty() is False:
        return None
    low, high = 0, round(ceiling_um / STEP_UM)
    while high - low > 1:
        middle = (low + high) // 2
        if outside(nplus, ties, middle * STEP_UM, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high * STEP_UM


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--limit", type=float, default=20.0)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.top) if args.top else layout.top_cell()
    if top is None:
        sys.exit(f"lub: no cell {args.top} in {args.gds}")

    # LAYERS
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    implant = region(layout, top, PSD) + region(layout, top, NSD_BLOCK)
    nplus = (activ - implant - nwell).merged()
    ties = ((activ & region(layout, top, PSD)) - nwell).merged()
    if nplus.is_empty():
        sys.exit(f"lub: no N+ active outside a well in {top.name}, nothing was measured")
    if ties.is_empty():
        sys.exit(f"lub: no substrate tie in {top.name}")

    # DISTANCE
    # Every part counts: N+ is grown against, not merely touched by, the grown ties.
    bounding = nplus.bbox() + ties.bbox()
    ceiling = (bounding.width() + bounding.height()) * layout.dbu
    distance = largest_distance(nplus, ties, layout.dbu, ceiling)
    if distance is None:
        sys.exit("lub: N+ lies beyond the whole layout's span from every tie")
    far = outside(nplus, ties, args.limit, layout.dbu)
    print(f"lub_max_distance_um = {distance:.1f}")
    print(f"lub_limit_um = {args.limit:g}")
    for polygon in far.each():
        box = polygon.bbox()
        print(f"lub_far_region = {box.left * layout.dbu:.2f},{box.bottom * layout.dbu:.2f}"
              f" {box.right * layout.dbu:.2f},{box.top * layout.dbu:.2f}")
    if distance > args.limit:
        print(f"LU.b FAIL: N+ up to {distance:.1f} um from a tie, limit {args.limit:g} um")
        sys.exit(1)
    print("LU.b PASS")


if __name__ == "__main__":
    main()
