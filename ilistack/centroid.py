# Gate centroids of a common-centroid pair

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ilistack.check_layout import LAYERS

# Conductors from the gate poly up to metal 3, each joined to the next
CHAIN = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
CONDUCTORS = {name: LAYERS[name] for name in CHAIN}
LABEL_DATATYPE = 5

# Both centroids must meet within one 5 nm grid step.
TOLERANCE_NM = 5

# Gates whose centres lie within this distance in y belong to one row.
ROW_BAND_NM = 1000


class CentroidError(Exception):
    pass


@dataclass
class Gates:
    label: str
    area: int
    x: float
    y: float
    columns: dict
    units: int


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: not a readable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CentroidError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def label_points(layout, top):
    """Return the position of each port label, in database units, with the layer it names."""
    points = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                points.setdefault(shape.text_string, (info.layer, shape.text.trans.disp))
    return points


def gates_by_label(path, labels):
    """Trace each labelled net down to its gates, and return their area, centroid and columns per row."""
    layout, top = read(path)
    dbu = layout.dbu
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    for name in CHAIN:
        extractor.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    if diffusion.is_empty():
        raise CentroidError(f"{path}: no diffusion in the top cell")

    found = label_points(layout, top)
    by_layer = {spec[0]: name for name, spec in CONDUCTORS.items() if spec[1] == 20}
    results = {}
    for label in labels:
        if label not in found:
            raise CentroidError(f"{path}: no label {label!r} in the top cell")
        layer, point = found[label]
        if layer not in by_layer:
            raise CentroidError(f"{path}: label {label!r} sits on GDS layer {layer}, which is no traced conductor")
        net = extractor.probe_net(layers[by_layer[layer]], db.DPoint(point.x * dbu, point.y * dbu))
        if net is None:
            raise CentroidError(f"{path}: label {label!r} touches no shape of its layer")
        poly = extractor.shapes_of_net(net, layers["poly"], True)
        gates = (poly & diffusion).merged()
        if gates.is_empty():
            raise CentroidError(f"{path}: the net of {label!r} reaches no gate")
        results[label] = summarise(label, gates, dbu)
    return results


def summarise(label, gates, dbu):
    area = 0
    moment_x = moment_y = 0.0
    centres = []
    for polygon in gates.each():
        box = polygon.bbox()
        piece = polygon.area()
        area += piece
        moment_x += piece * box.center().x
        moment_y += piece * box.center().y
        centres.append((box.center().x, box.center().y))

    # Count columns per row, a row being a band of gate centres in y
    rows = {}
    band = ROW_BAND_NM / (dbu * 1000)
    for x, y in sorted(centres, key=lambda centre: centre[1]):
        row = next((key for key in rows if abs(key - y) <= band), y)
        rows.setdefault(row, set()).add(x)
    columns = {round(row * dbu, 3): len(xs) for row, xs in rows.items()}
    scale = dbu * 1000
    return Gates(label=label, area=area, x=moment_x / area * scale, y=moment_y / area * scale, columns=columns,
                 units=len(centres))


def check_pair(path, labels=("a1", "a2"), tolerance=TOLERANCE_NM):
    """Yield (passed, message) for the centroids and the row counts of a pair's two gate nets."""
    first, second = (gates_by_label(path, labels)[label] for label in labels)
    for axis in ("x", "y"):
        apart = abs(getattr(first, axis) - getattr(second, axis))
        text = f"centroids of {first.label} and {second.label} gates {apart:.2f} nm apart in {axis}"
        if apart <= tolerance:
            yield True, f"{text} (at most {tolerance} nm)"
        else:
            yield False, f"{text}, no common centroid (at most {tolerance} nm)"
    yield first.area == second.area, (f"gate areas of {first.label} and {second.label} "
                                      f"{first.area} and {second.area} square database units")
    rows = sorted(set(first.columns) | set(second.columns))
    for row in rows:
        one, other = first.columns.get(row, 0), second.columns.get(row, 0)
        yield one == other, f"row at y = {row} um holds {one} {first.label} and {other} {second.label} columns"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilistack.centroid",
                                     description="Compare the gate centroids of a common-centroid pair")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--labels", nargs=2, default=("a1", "a2"))
    arguments = parser.parse_args(argv)
    checks = failures = 0
    for path in arguments.gds:
        try:
            for passed, message in check_pair(path, tuple(arguments.labels)):
                checks += 1
                failures += not passed
                print(f"{'PASS' if passed else 'FAIL'} {path}: {message}", flush=True)
        except CentroidError as error:
            checks += 1
            failures += 1
            print(f"FAIL {error}", flush=True)
    print(f"centroid: {len(arguments.gds)} file(s), {checks} checks, {failures} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
