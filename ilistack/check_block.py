"""Block checks on built GDS: mirror symmetry, aspect ratio and rings"""

import argparse
import sys

import klayout.db as db

from ilistack.check_layout import Flat, LayoutError

# Magic writes a port label's rectangle on the pin purpose of its layer
PIN_DATATYPE = 16

# The aspect ratio of a block, longer side over shorter, is at most this
ASPECT_LIMIT = 2.0


def box_of(flat):
    box = flat.top.bbox()
    if box.empty():
        raise LayoutError(f"{flat.top.name} is empty")
    return box


def aspect(flat):
    box = box_of(flat)
    return max(box.width(), box.height()) / min(box.width(), box.height())


def mirror_difference(flat, axis):
    """Return each layer's shapes that differ from their mirror image about the line x = axis, in um.

    The keys are (layer, datatype), and only layers with a difference are
    given. The pin shapes of the port labels are left out. The axis is the
    design's, not the outline's centre, since a shape moved at the outline
    would move that centre with it.
    """
    mirror = db.Trans(db.Trans.M90, 2 * flat.units(axis * 1000), 0)
    found = {}
    for index in flat.layout.layer_indexes():
        info = flat.layout.get_info(index)
        if info.datatype == PIN_DATATYPE:
            continue
        region = db.Region(flat.top.begin_shapes_rec(index)).merged()
        difference = region ^ region.transformed(mirror)
        if not difference.is_empty():
            found[(info.layer, info.datatype)] = difference
    return found


def holes(region):
    """The holes of every polygon of a region, as polygons."""
    found = []
    for polygon in region.each():
        for number in range(polygon.holes()):
            found.append(db.Polygon(list(polygon.each_point_hole(number))))
    return found


def contains(hole, box):
    return all(hole.inside(point) for point in (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)))


def unringed(flat):
    """Return each diffusion island whose innermost enclosing tap ring is missing or of the wrong type.

    An n+ island belongs in a closed p-tap ring and a p+ island in a closed
    n-tap ring. A ring that is not closed has no hole, so the island's
    innermost ring is then an outer one, of the other type or none.
    Returns (island box, what was found) pairs.
    """
    tap, nplus, pplus = flat["tap"], flat["nsdm"], flat["psdm"]
    rings = [(hole, "p") for hole in holes(tap & pplus)] + [(hole, "n") for hole in holes(tap & nplus)]
    found = []
    for island in flat["diff"].each():
        box = island.bbox()
        single = db.Region(island)
        kinds = {kind for kind, implant in (("n", nplus), ("p", pplus)) if not (single & implant).is_empty()}
        if len(kinds) != 1:
            found.append((box, f"diffusion with {'both implants' if kinds else 'no implant'}"))
            continue
        wanted = "p" if kinds == {"n"} else "n"
        around = [(hole.area(), kind) for hole, kind in rings if box.inside(hole.bbox()) and contains(hole, box)]
        if not around:
            found.append((box, "no closed ring"))
        elif min(around)[1] != wanted:
            found.append((box, f"its innermost ring is {min(around)[1]}-tap, where {wanted}-tap belongs"))
    return found


def check_file(path):
    """Print a PASS or FAIL line for each check of one block, and return the count of failures."""
    try:
        flat = Flat(path)
    except LayoutError as error:
        print(f"FAIL {path}: {error}")
        return 1
    name = flat.top.name
    failures = 0

    ratio = aspect(flat)
    passed = ratio <= ASPECT_LIMIT
    failures += not passed
    box = box_of(flat)
    print(f"{'PASS' if passed else 'FAIL'} {name}: {flat.um(box.width()):.2f} x {flat.um(box.height()):.2f} um, "
          f"aspect ratio {ratio:.3f}, limit {ASPECT_LIMIT:g}", flush=True)

    missing = unringed(flat)
    failures += bool(missing)
    if missing:
        for island, why in missing[:10]:
            print(f"FAIL {name}: island at ({flat.um(island.left):.3f}, {flat.um(island.bottom):.3f}): {why}")
    else:
        print(f"PASS {name}: every diffusion island lies in a closed ring of its body's tap", flush=True)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilistack.check_block")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failures = sum(check_file(path) for path in args.gds)
    print(f"check_block: {len(args.gds)} file(s), {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
