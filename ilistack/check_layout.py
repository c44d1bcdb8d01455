"""Layout checks on built GDS"""

import argparse
import math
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
    "via2": (69, 44),
    "met3": (70, 20),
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

# Layers that a ring is drawn on
RING_LAYERS = ("tap", "li", "met1")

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
    segments: db.Region
    lengths: list
    widths: list
    places: list
    width_places: list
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
    bulk: dict = None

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
        return self.at(box.p1)

    def at(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"


# Connectivity

def net(flat, layer, seed, cuts=tuple(CUTS), conductors=None):
    """Grow a net from seed shapes on one layer through the named cuts"""
    conductors = conductors or flat.conductors
    selected = {name: db.Region() for name in conductors}
    selected[layer] = conductors[layer].interacting(seed)

    size = -1
    while True:
        grown = sum(region.count() for region in selected.values())
        if grown == size:
            return selected
        size = grown
        for cut in cuts:
            joined = CUTS[cut]
            touched = db.Region()
            for name in joined:
                touched += flat[cut].overlapping(selected[name])
            for name in joined:
                selected[name] = conductors[name].overlapping(touched) + selected[name]
                selected[name].merge()


# Columns and matrices

def gate_lengths(gates, segments):
    """Return the length, width and narrowest places of each gate on one strip, in database units"""
    # Measure from the gate's edge on one diffusion segment to its edge on the other, so that a neck
    # anywhere along the width counts. A gate that does not part two segments has no length or width.
    lengths, widths, places, width_places = [], [], [], []
    for gate in gates.each():
        edges = db.Region(gate).edges()
        sides = []
        touching = segments.interacting(db.Region(gate))
        for segment in touching.each():
            shared = edges & db.Region(segment).edges()
            if shared.length() > 0:
                sides.append(list(shared.each()))
        length, width, place, width_place = None, None, gate.bbox().center(), None
        if len(sides) == 2:
            length, place = min(closest(first, second) for first in sides[0] for second in sides[1])
            width, width_place = narrowest(chains(edges - touching.edges()))
        lengths.append(length)
        widths.append(width)
        places.append(place)
        width_places.append(width_place)
    return lengths, widths, places, width_places


def chains(edges):
    """Split edges into runs joined end to end"""
    owner = {}

    def root(point):
        while owner.setdefault(point, point) != point:
            point = owner[point]
        return point

    pieces = list(edges.each())
    for edge in pieces:
        owner[root(edge.p1)] = root(edge.p2)
    runs = {}
    for edge in pieces:
        runs.setdefault(root(edge.p1), []).append(edge)
    return list(runs.values())


def narrowest(runs):
    """Return the shortest distance between two sides of a gate, and the point halfway along it"""
    # Read the width between the gate's diffusion edges as the length is read between its segment
    # edges, so that a bite out of one side that stays inside the gate counts. Any side beyond two,
    # such as a hole in the diffusion, is measured against every other side.
    if len(runs) < 2:
        return None, None
    return min(closest(first, second)
               for number, run in enumerate(runs) for other in runs[number + 1:]
               for first in run for second in other)


def closest(first, second):
    """Return the shortest distance between two edges, rounded down, and the point halfway along it"""
    best = None
    for point, edge in ((first.p1, second), (first.p2, second), (second.p1, first), (second.p2, first)):
        x, y = nearest(edge, point)
        distance = math.floor(math.hypot(point.x - x, point.y - y) + 1e-6)
        if best is None or distance < best[0]:
            best = (distance, db.Point(round((point.x + x) / 2), round((point.y + y) / 2)))
    return best


def nearest(edge, point):
    """Return the point of an edge nearest to a point, unrounded"""
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    along = 0.0
    if span:
        along = min(1.0, max(0.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span))
    return edge.p1.x + along * dx, edge.p1.y + along * dy


def device_of(flat, strip):
    in_nwell = (strip - flat["nwell"]).is_empty()
    out_nwell = strip.interacting(flat["nwell"]).is_empty()
    p_only = (strip - flat["psdm"]).is_empty() and strip.overlapping(flat["nsdm"]).is_empty()
    n_only = (strip - flat["nsdm"]).is_empty() and strip.overlapping(flat["psdm"]).is_empty()
    if p_only and in_nwell:
        return "pfet"
    if n_only and out_nwell:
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
        segments = strip - flat["poly"]
        lengths, widths, places, width_places = gate_lengths(strip_gates, segments)
        found.append(Column(
            device=device_of(flat, strip),
            box=polygon.bbox(),
            strip=strip,
            gates=strip_gates,
            poly=flat["poly"].overlapping(strip_gates),
            segments=segments,
            lengths=lengths,
            widths=widths,
            places=places,
            width_places=width_places,
        ))
    return found


class Rings:
    """The closed tap rings of a layout, with the holes they enclose"""

    def __init__(self, flat):
        self.flat = flat
        # Take tap under both implants as neither kind, so that such a stretch opens the ring
        self.taps = {
            "nfet": (flat["tap"] & flat["psdm"]) - flat["nsdm"],
            "pfet": (flat["tap"] & flat["nsdm"]) - flat["psdm"],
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

            # Refuse a p-tap ring that holds n-well, such as a substrate ring around a whole cell
            if column.device == "nfet" and not (db.Region(hole) & flat["nwell"]).is_empty():
                return None, "missing guard ring: the p-tap ring around it also holds n-well"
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

    # Cut the ring's own layers out of the nets, so that a join names its own side only
    local = dict(flat.conductors)
    if matrix.ring is not None:
        ring = db.Region(matrix.ring)
        for name in RING_LAYERS:
            local[name] = local[name] - ring

    for side, column in (("left", columns[0]), ("right", columns[-1])):
        problem = dummy_problem(flat, matrix, column, inner, local)
        if problem:
            matrix.dummy_problems[side] = problem
        else:
            column.dummy = True


def dummy_problem(flat, matrix, column, inner, local):
    path = joined_path(flat, column, inner, local)
    if path:
        return f"its gate {path}"
    if matrix.ring is None:
        return ""

    bulk = bulk_net(flat, matrix)
    problems = []
    if not column.poly.not_interacting(bulk["poly"]).is_empty():
        problems.append("its gate poly is not tied to the guard ring")

    # Tie both contacted ends of the diffusion; the series segments between gates float
    loose = [name for name, end in diffusion_ends(column)
             if db.Region(end).overlapping(bulk["diff"]).is_empty()]
    if loose:
        problems.append(f"its diffusion is not tied to the guard ring at its {' and '.join(loose)} "
                        f"end{'s' if len(loose) > 1 else ''}")
    return "; ".join(problems)


def bulk_net(flat, matrix):
    """Return the net of the matrix's ring, grown once"""
    if matrix.bulk is None:
        matrix.bulk = net(flat, "tap", db.Region(matrix.ring))
    return matrix.bulk


# Growing a dummy gate's net one kind of cut at a time names the layer that joins it.
JOIN_PATHS = (
    ("li", ("licon",)),
    ("metal 1", ("licon", "mcon")),
)


def joined_path(flat, column, inner, local):
    """Return how a column's gate net inside its ring reaches the active gates, or "" when it does not"""
    if not column.poly.overlapping(inner).is_empty():
        return "poly is joined to the active gates"
    reached = net(flat, "poly", column.poly, conductors=local)
    if reached["poly"].overlapping(inner).is_empty():
        return ""
    for layer, cuts in JOIN_PATHS:
        if not net(flat, "poly", column.poly, cuts, local)["poly"].overlapping(inner).is_empty():
            return f"is joined to the active gates through {layer}"
    return "is joined to the active gates through metal 2"


def active_gates_tied(flat, matrix):
    """Return whether the net of the gates between the end columns reaches the matrix's ring"""
    inner = matrix.columns[1:-1] or matrix.columns
    active = db.Region()
    for column in inner:
        active += column.gates
    return not active.overlapping(bulk_net(flat, matrix)["poly"]).is_empty()


def diffusion_ends(column):
    """Return the end segments of a column's diffusion, named by their side of the strip"""
    ends = column.segments.not_interacting(column.gates, 2)
    centre = column.box.center()
    upright = column.box.height() >= column.box.width()
    if ends.count() == 2:
        first, second = (polygon.bbox().center() for polygon in ends.each())
        upright = abs(second.y - first.y) >= abs(second.x - first.x)
    named = []
    for polygon in ends.each():
        middle = polygon.bbox().center()
        if upright:
            name = "bottom" if middle.y < centre.y else "top"
        else:
            name = "left" if middle.x < centre.x else "right"
        named.append((name, polygon))
    named.sort(key=lambda entry: entry[0])
    return named


# Ring contacts

def side_gaps(flat, ring, hole, cut="licon", cover="li"):
    """Return the largest gap between ring cuts on each side of a hole, in database units"""
    # Count only cuts under their cover, since a cut that joins the tap to nothing is no contact
    band = flat.units(RING_BAND)
    cuts = flat[cut].inside(db.Region(ring)).inside(flat[cover])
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

def row_count(columns):
    """Count the rows of columns, two columns being in one row where their spans in y overlap."""
    rows = []
    for column in sorted(columns, key=lambda column: column.box.bottom):
        if rows and column.box.bottom < rows[-1]:
            rows[-1] = max(rows[-1], column.box.top)
        else:
            rows.append(column.box.top)
    return len(rows)


def check_matrix(flat, matrix, label):
    """Yield (passed, message) for each check on one matrix"""
    cell = flat.name
    columns = matrix.columns
    counts = [column.gate_count for column in columns]
    text = f"{cell} {label}"

    if matrix.device == "unknown":
        yield False, (f"{text}: diffusion is neither nfet (nsdm outside nwell) "
                      f"nor pfet (psdm inside nwell)")

    # Hold one row in each ring hole, since every row of a folded matrix has its own strips and dummies
    rows = row_count(columns)
    if rows > 1:
        yield False, (f"{text}: {rows} rows of columns share one ring hole, "
                      "with no tap strip between them")

    if len(set(counts)) == 1:
        yield True, f"{text}: {len(columns)} columns, {counts[0]} series gate(s) each"
    else:
        yield False, f"{text}: columns carry unequal series gate counts {counts}"

    # Compare the widths of the active columns only, since dummies may differ
    active = columns[1:-1] or columns
    widths = [sorted({width for width in column.widths if width is not None}) for column in active]
    measured = [(width, place) for column in active
                for width, place in zip(column.widths, column.width_places) if width is not None]
    unmeasured = [place for column in active
                  for length, width, place in zip(column.lengths, column.widths, column.places)
                  if length is not None and width is None]
    known = {width for width, _ in measured}
    if unmeasured:
        yield False, (f"{text}: {len(unmeasured)} active gate(s) without two diffusion sides to measure "
                      f"a width across, first at {flat.at(unmeasured[0])}")
    elif len(known) == 1:
        yield True, f"{text}: active gates {flat.um(known.pop()):.3f} um wide"
    elif not measured:
        yield False, f"{text}: no active gate width measured"
    else:
        shown = ", ".join("/".join(f"{flat.um(width):.3f}" for width in column) or "none"
                          for column in widths)
        narrow, place = min(measured, key=lambda gate: gate[0])
        yield False, (f"{text}: active columns carry unequal gate widths, {shown} um from left to right, "
                      f"narrowest {flat.um(narrow):.3f} um at {flat.at(place)}")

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
            yield False, f"{text}: {side} dummy column isolated, its ties not checked without a guard ring"
        else:
            yield True, (f"{text}: {side} dummy column isolated and tied to the guard ring "
                         f"at its gate and both diffusion ends")

    if matrix.ring is None:
        yield False, f"{text}: {matrix.ring_problem}"
    else:
        kind = "p-tap" if matrix.device == "nfet" else "n-tap"
        yield True, f"{text}: guard ring closed, {kind}"
        if active_gates_tied(flat, matrix):
            yield False, f"{text}: active gates tied to the guard ring"
        else:
            yield True, f"{text}: active gates apart from the guard ring"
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

    uncrossed = [place for column in columns
                 for length, place in zip(column.lengths, column.places) if length is None]
    if uncrossed:
        yield False, (f"{text}: {len(uncrossed)} gate(s) do not cross their diffusion, "
                      f"so source and drain join around them, first at {flat.at(uncrossed[0])}")
    else:
        yield True, f"{text}: every gate crosses its diffusion"

    if matrix.device == "pfet":
        limit = flat.units(PFET_MIN_LENGTH)
        gates = [(length, place) for column in columns
                 for length, place in zip(column.lengths, column.places) if length is not None]
        if not gates:
            yield False, f"{text}: no pfet gate length measured"
            return
        shortest, place = min(gates, key=lambda gate: gate[0])
        if shortest < limit:
            yield False, (f"{text}: pfet gate shorter than {PFET_MIN_LENGTH / 1000:.2f} um: "
                          f"{flat.um(shortest):.3f} um at {flat.at(place)}")
        else:
            yield True, f"{text}: shortest pfet gate {flat.um(shortest):.3f} um at {flat.at(place)}"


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
