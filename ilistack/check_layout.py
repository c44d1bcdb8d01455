"""Layout checks on built GDS"""

import argparse
import sys
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import klayout.db as db

from ilistack.tech import LICON_PITCH, MIN_LENGTH

# Layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Limits in nm
# Magic centres each cut array on the 5 nm grid, so two grid steps are allowed on the pitch.
RING_CUT_TOLERANCE = 10
RING_CUT_PITCH = LICON_PITCH + RING_CUT_TOLERANCE
PFET_MIN_LENGTH = MIN_LENGTH["pfet_01v8_lvt"]

# Search distances in nm
# An open ring is looked for this far around a column, and ring cuts this far outside the hole.
RING_SEARCH = 5000
RING_BAND = 2000
# Columns without a ring belong to one matrix when their gap is at most this.
CLUSTER_GAP = 2000

# Cuts and the conductors each one joins
CUTS = {
    "licon": ("poly", "diff", "tap", "li"),
    "mcon": ("li", "met1"),
    "via": ("met1", "met2"),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """A layout that cannot be checked"""


@dataclass
class Column:
    device: str
    box: db.Box
    strip: db.Region
    gates: db.Region
    poly: db.Region
    lengths: list
    widths: list
    gate_boxes: list
    matrix: int = 0
    dummy: bool = False

    @property
    def gate_count(self):
        return len(self.lengths)


@dataclass
class Matrix:
    device: str
    columns: list
    ring: db.Polygon = None
    hole: db.Box = None
    ring_problem: str = ""
    dummy_problems: dict = field(default_factory=dict)

    @property
    def box(self):
        box = db.Box()
        for column in self.columns:
            box += column.box
        return box


class Flat:
    """The top cell of one GDS, flattened and merged layer by layer"""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"no such file: {path}")
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise LayoutError(f"not a GDS file (no HEADER record): {path}")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None

        tops = self.layout.top_cells()
        if not tops:
            raise LayoutError(f"no top cell in {path}")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"more than one top cell in {path}: {names}")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu

        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(db.LayerInfo(layer, datatype))
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

    def __getitem__(self, name):
        return self.regions[name]

    @cached_property
    def conductors(self):
        """Return the conducting layers, with the diffusion split at its gates"""
        conductors = {name: self[name] for name in ("poly", "tap", "li", "met1", "met2")}
        conductors["diff"] = self["diff"] - self["poly"]
        return conductors

    def units(self, value):
        """Convert nm to database units"""
        return round(value / (self.dbu * 1000))

    def um(self, value):
        """Convert database units to um"""
        return value * self.dbu

    def where(self, box):
        return f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f})"


# Connectivity

def net(flat, layer, seed):
    """Grow a net from seed shapes on one layer through every cut"""
    conductors = flat.conductors
    selected = {name: db.Region() for name in conductors}
    selected[layer] = conductors[layer].interacting(seed)

    size = -1
    while True:
        grown = sum(region.count() for region in selected.values())
        if grown == size:
            return selected
        size = grown
        for cut, joined in CUTS.items():
            touched = db.Region()
            for name in joined:
                touched += flat[cut].overlapping(selected[name])
            for name in joined:
                selected[name] = conductors[name].overlapping(touched) + selected[name]
                selected[name].merge()


# Columns and matrices

def gate_lengths(gates, strip, poly):
    """Return the length, width and box of each gate on one strip, in database units"""
    strip_edges = strip.edges()
    poly_edges = poly.edges()
    lengths, widths, boxes = [], [], []
    for gate in gates.each():
        edges = db.Region(gate).edges()
        lengths.append(round((edges & strip_edges).length() / 2))
        widths.append(round((edges & poly_edges).length() / 2))
        boxes.append(gate.bbox())
    return lengths, widths, boxes


def device_of(flat, strip):
    in_nwell = (strip - flat["nwell"]).is_empty()
    out_nwell = strip.interacting(flat["nwell"]).is_empty()
    if (strip - flat["psdm"]).is_empty() and in_nwell:
        return "pfet"
    if (strip - flat["nsdm"]).is_empty() and out_nwell:
        return "nfet"
    return "unknown"


def find_columns(flat):
    gates = flat["poly"] & flat["diff"]
    found = []
    for polygon in flat["diff"].each():
        strip = db.Region(polygon)
        strip_gates = gates.overlapping(strip)
        if strip_gates.is_empty():
            continue
        lengths, widths, boxes = gate_lengths(strip_gates, strip, flat["poly"])
        found.append(Column(
            device=device_of(flat, strip),
            box=polygon.bbox(),
            strip=strip,
            gates=strip_gates,
            poly=flat["poly"].overlapping(strip_gates),
            lengths=lengths,
            widths=widths,
            gate_boxes=boxes,
        ))
    return found


class Rings:
    """The closed tap rings of a layout, with the holes they enclose"""

    def __init__(self, flat):
        self.flat = flat
        self.taps = {
            "nfet": flat["tap"] & flat["psdm"],
            "pfet": flat["tap"] & flat["nsdm"],
        }
        self.holes = {device: list(self.each_hole(tap)) for device, tap in self.taps.items()}

    @staticmethod
    def each_hole(tap):
        for polygon in tap.each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                yield polygon, hole

    def innermost(self, device, region):
        best = None
        for number, (polygon, hole) in enumerate(self.holes[device]):
            if region.inside(db.Region(hole)).is_empty():
                continue
            if best is None or hole.area() < best[2].area():
                best = (number, polygon, hole)
        return best

    def around(self, column):
        """Return the ring number and polygon around a column, or None with the reason"""
        flat = self.flat
        wanted, other = ("a p-tap", "an n-tap") if column.device == "nfet" else ("an n-tap", "a p-tap")

        found = self.innermost(column.device, column.strip)
        if found is not None:
            number, polygon, hole = found
            if column.device == "pfet" and not (db.Region(polygon) - flat["nwell"]).is_empty():
                return None, "missing guard ring: the n-tap ring around it is not inside nwell"
            return (number, polygon, hole.bbox()), ""

        wrong = "pfet" if column.device == "nfet" else "nfet"
        if self.innermost(wrong, column.strip) is not None:
            return None, (f"missing guard ring: the {column.device} sits in {other} ring "
                          f"and needs {wanted} ring")

        reach = flat.units(RING_SEARCH)
        near = db.Region(column.box.enlarged(reach, reach))
        if not self.taps[column.device].interacting(near).is_empty():
            return None, f"guard ring open: {wanted} ring around it does not close"
        return None, f"missing guard ring: no {wanted[wanted.index(' ') + 1:]} ring around it"


def find_matrices(flat):
    """Group the columns by device and by the ring around them"""
    rings = Rings(flat)
    groups = {}
    loose = []
    for column in find_columns(flat):
        if column.device == "unknown":
            loose.append((column, "guard ring not checked for a diffusion of unknown device"))
            continue
        ring, problem = rings.around(column)
        if ring is None:
            loose.append((column, problem))
            continue
        number, polygon, hole = ring
        groups.setdefault((column.device, number), (polygon, hole, []))[2].append(column)

    matrices = [Matrix(device=key[0], columns=members, ring=polygon, hole=hole)
                for key, (polygon, hole, members) in groups.items()]

    # Group columns without a ring by nearness
    half = flat.units(CLUSTER_GAP) // 2
    for device in ("nfet", "pfet", "unknown"):
        members = [entry for entry in loose if entry[0].device == device]
        if not members:
            continue
        clusters = db.Region([column.box.enlarged(half, half) for column, _ in members]).merged()
        for cluster in clusters.each():
            inside = [entry for entry in members if cluster.bbox().contains(entry[0].box.center())]
            problems = sorted({problem for _, problem in inside})
            matrices.append(Matrix(device=device, columns=[column for column, _ in inside],
                                   ring_problem="; ".join(problems)))

    matrices.sort(key=lambda matrix: (matrix.box.bottom, matrix.box.left))
    for number, matrix in enumerate(matrices, 1):
        matrix.columns.sort(key=lambda column: column.box.center().x)
        for column in matrix.columns:
            column.matrix = number
        judge_dummies(flat, matrix)
    return matrices


def judge_dummies(flat, matrix):
    """Mark the end columns that are proper dummies, and note why others are not"""
    columns = matrix.columns
    if len(columns) < 3:
        for side in ("left", "right"):
            matrix.dummy_problems[side] = f"the matrix has only {len(columns)} column(s)"
        return

    inner = db.Region()
    for column in columns[1:-1]:
        inner += column.gates

    for side, column in (("left", columns[0]), ("right", columns[-1])):
        problem = dummy_problem(flat, matrix, column, inner)
        if problem:
            matrix.dummy_problems[side] = problem
        else:
            column.dummy = True


def dummy_problem(flat, matrix, column, inner):
    if not column.poly.overlapping(inner).is_empty():
        return "its gate poly is joined to the active gates"
    if matrix.ring is None:
        return ""
    ring = db.Region(matrix.ring)
    for polygon in column.poly.each():
        reached = net(flat, "poly", db.Region(polygon))
        if reached["tap"].overlapping(ring).is_empty():
            return "its gate poly is not tied to the guard ring"
    return ""


# Ring contacts

def side_gaps(flat, ring, hole):
    """Return the largest gap between ring cuts on each side of a hole, in database units"""
    band = flat.units(RING_BAND)
    cuts = flat["licon"].inside(db.Region(ring))
    centres = [polygon.bbox().center() for polygon in cuts.each()]

    sides = {
        "bottom": ([c.x for c in centres if hole.bottom - band <= c.y <= hole.bottom], hole.left, hole.right),
        "top": ([c.x for c in centres if hole.top <= c.y <= hole.top + band], hole.left, hole.right),
        "left": ([c.y for c in centres if hole.left - band <= c.x <= hole.left], hole.bottom, hole.top),
        "right": ([c.y for c in centres if hole.right <= c.x <= hole.right + band], hole.bottom, hole.top),
    }

    # Measure from the inner corners, since the corner squares may be free of cuts
    gaps = {}
    for side, (positions, start, end) in sides.items():
        inside = [position for position in positions if start < position < end]
        points = sorted({start, end, *inside})
        worst = max((after - before, before) for before, after in zip(points, points[1:]))
        gaps[side] = (worst[0], worst[1], len(inside))
    return gaps


# Checks

def check_matrix(flat, matrix, label):
    """Yield (passed, message) for each check on one matrix"""
    cell = flat.name
    columns = matrix.columns
    counts = [column.gate_count for column in columns]
    text = f"{cell} {label}"

    if matrix.device == "unknown":
        yield False, (f"{text}: diffusion is neither nfet (nsdm outside nwell) "
                      f"nor pfet (psdm inside nwell)")

    if len(set(counts)) == 1:
        yield True, f"{text}: {len(columns)} columns, {counts[0]} series gate(s) each"
    else:
        yield False, f"{text}: columns carry unequal series gate counts {counts}"

    series = flat["licon"].overlapping(series_diffusion(columns))
    if series.is_empty():
        yield True, f"{text}: no contact between series gates"
    else:
        where = flat.where(series.bbox())
        yield False, f"{text}: contact on the diffusion between series gates at {where}"

    for side in ("left", "right"):
        problem = matrix.dummy_problems.get(side)
        if problem:
            yield False, f"{text}: missing dummy column on the {side}: {problem}"
        elif matrix.ring is None:
            yield False, f"{text}: {side} dummy column isolated, its tie not checked without a guard ring"
        else:
            yield True, f"{text}: {side} dummy column isolated and tied to the guard ring"

    if matrix.ring is None:
        yield False, f"{text}: {matrix.ring_problem}"
    else:
        kind = "p-tap" if matrix.device == "nfet" else "n-tap"
        yield True, f"{text}: guard ring closed, {kind}"
        limit = flat.units(RING_CUT_PITCH)
        bad = []
        largest = 0
        for side, (gap, at, number) in side_gaps(flat, matrix.ring, matrix.hole).items():
            largest = max(largest, gap)
            if gap > limit:
                axis = "x" if side in ("bottom", "top") else "y"
                bad.append(f"{side} side has a {flat.um(gap):.3f} um gap from {axis} = {flat.um(at):.3f} um"
                           f" ({number} cuts)")
        if bad:
            yield False, (f"{text}: guard ring contacts: " + ", ".join(bad)
                          + f"; limit {RING_CUT_PITCH / 1000:.3f} um")
        else:
            yield True, (f"{text}: guard ring contacts on 4 sides, largest gap "
                         f"{flat.um(largest):.3f} um, limit {RING_CUT_PITCH / 1000:.3f} um")

    if matrix.device == "pfet":
        limit = flat.units(PFET_MIN_LENGTH)
        gates = [(length, box) for column in columns
                 for length, box in zip(column.lengths, column.gate_boxes)]
        shortest = min(gates, key=lambda gate: gate[0])
        if shortest[0] < limit:
            yield False, (f"{text}: pfet gate shorter than {PFET_MIN_LENGTH / 1000:.2f} um: "
                          f"{flat.um(shortest[0]):.3f} um at {flat.where(shortest[1])}")
        else:
            yield True, f"{text}: shortest pfet gate {flat.um(shortest[0]):.3f} um"


def series_diffusion(columns):
    """Return the diffusion that lies between two gates of one column"""
    between = db.Region()
    for column in columns:
        segments = column.strip - column.poly
        between += segments.interacting(column.gates, 2)
    return between


def check_file(path):
    """Yield (passed, message) for each check on one GDS"""
    try:
        flat = Flat(path)
    except LayoutError as error:
        yield False, f"{path}: {error}"
        return

    matrices = find_matrices(flat)
    if not matrices:
        yield False, f"{flat.name}: no transistor (poly over diff) in the top cell"
        return
    yield True, f"{flat.name}: {len(matrices)} matrix transistor(s)"

    for number, matrix in enumerate(matrices, 1):
        label = f"{matrix.device} matrix {number} at {flat.where(matrix.box)}"
        yield from check_matrix(flat, matrix, label)


# Gate counts for the geometry tests

def columns(gds):
    """Return every transistor column of a GDS, by matrix and from left to right"""
    flat = Flat(gds)
    return [column for matrix in find_matrices(flat) for column in matrix.columns]


def gate_count(gds, device=None, dummy=None):
    """Count gates, optionally of one device and of dummy or active columns only"""
    total = 0
    for column in columns(gds):
        if device is not None and column.device != device:
            continue
        if dummy is not None and column.dummy != dummy:
            continue
        total += column.gate_count
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check_layout",
                                     description="Check matrix transistors and guard rings in GDS files")
    parser.add_argument("gds", nargs="+", help="GDS files")
    arguments = parser.parse_args(argv)

    checks = failures = 0
    for path in arguments.gds:
        print(f"check_layout: {path}", flush=True)
        try:
            for passed, message in check_file(path):
                checks += 1
                failures += not passed
                print(f"{'PASS' if passed else 'FAIL'} {message}", flush=True)
        except Exception as error:
            checks += 1
            failures += 1
            print(f"FAIL {path}: check crashed: {type(error).__name__}: {error}", flush=True)

    print(f"check_layout: {len(arguments.gds)} file(s), {checks} checks, {failures} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
