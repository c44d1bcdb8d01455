# Common-centroid inverter pair

from dataclasses import dataclass, replace

from ilistack import tech
from ilistack.geometry import Layout, bus, check_name, reach, snap, trunk, via, via2
from ilistack.primitives.inverter import BIAS_GAP, MatchedInverter, draw_wells, near_square, row_choices, stack
from ilistack.primitives.matrix import (END_GAP, MatrixTransistor, balanced, draw_matrix, reached, ring_reaches, stack_rows,
                                       stripe)

PORTS = ("a1", "y1", "a2", "y2", "vdd", "vss")
BODY_PORTS = ("vpw", "vnw")

# Tracks of metal 3 keep this clearance from the rings and from each other's stack
TRACK_MARGIN = tech.MET3_SPACING

# Metal 3 tracks between the rows, y1 and y2 for each row's drains, and one
# more for the supply's jog in a body-biased pair
DRAIN_TRACKS = 4
JOG_TRACKS = 1

# Between two rows of a folded matrix, the lower row's drain tracks lie one and
# two pitches above its drain stripe, the upper row's gate tracks one and two
# pitches below its gate bus, and a pitch stays free between the two pairs.
TRACK_ROOM = 5 * tech.BUS_PITCH

# Metal 2 trunks at the ends of the buses
END_TRUNK_WIDTH = tech.VIA2_SIZE
END_TRUNK_PITCH = END_TRUNK_WIDTH + tech.MET2_SPACING


def same_size(first, second):
    def key(matrix):
        return (matrix.device, matrix.w_nm, matrix.l_nm, matrix.columns, matrix.series)

    return (key(first.nmos), key(first.pmos), first.body_bias) == (key(second.nmos), key(second.pmos), second.body_bias)


def pair_groups(matrix, interleave=1):
    """Split a row of twice the matrix's columns into groups of the first and second inverter.

    The left half alternates groups of the two, of at most interleave
    columns, the right half mirrors it, and the two second-inverter groups
    that meet at the centre become one. Every group of one inverter thus has
    a mirror group of the same inverter, so both centroids fall on the row's
    axis. Returns the group sizes and owners (0 for the first inverter, 1 for
    the second), or None when no split keeps every diffusion within the tap reach.
    """
    half = matrix.columns // 2
    tall = not ring_reaches(stack_rows(matrix.l_nm, matrix.series))
    for count in range(-(-half // interleave), half + 1):
        each = balanced(half, count)
        left = [(size, owner) for size in each for owner in (0, 1)]
        right = left[::-1]
        merged = left[:-1] + [(2 * left[-1][0], 1)] + right[1:]
        for groups in (merged, left + right):
            sizes = [size for size, _ in groups]
            if not tall or reached(matrix.w_nm, sizes):
                return sizes, [owner for _, owner in groups]
    return None


@dataclass(frozen=True)
class CentroidPair:
    """Two equal matched inverters whose columns share one matrix per device, about a common centroid.

    fold gives the rows of the nfet and the pfet matrix.
    """

    name: str
    first: MatchedInverter
    second: MatchedInverter
    interleave: int = 1
    fold: tuple = (1, 1)

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.interleave, int) or isinstance(self.interleave, bool) or self.interleave < 1:
            raise ValueError(f"{self.name}: interleave must be a whole number of columns, at least 1, "
                             f"not {self.interleave!r}")
        if (not isinstance(self.fold, tuple) or len(self.fold) != 2
                or not all(isinstance(rows, int) and not isinstance(rows, bool) and rows >= 1 for rows in self.fold)):
            raise ValueError(f"{self.name}: fold must be two whole numbers of rows, for the nfet and the pfet, "
                             f"not {self.fold!r}")
        if not (isinstance(self.first, MatchedInverter) and isinstance(self.second, MatchedInverter)):
            raise ValueError(f"{self.name}: a common-centroid pair takes two MatchedInverter objects")
        if not same_size(self.first, self.second):
            raise ValueError(f"{self.name}: the inverters {self.first.name} and {self.second.name} differ in size "
                             "or body bias, and a common-centroid pair needs two equal inverters")
        for matrix in (self.first.nmos, self.first.pmos):
            if matrix.columns % 2:
                raise ValueError(
                    f"{self.name}: {matrix.name} has {matrix.columns} columns. A common-centroid pair places "
                    "each inverter's columns in mirror pairs, which needs an even count")
        for rows, matrix in zip(self.fold, (self.first.nmos, self.first.pmos)):
            if rows > matrix.columns // 2:
                raise ValueError(
                    f"{self.name}: {rows} rows of {matrix.name} leave a row without a mirror pair of each "
                    f"inverter's columns, since each inverter has {matrix.columns}")
        names = {self.name, *(row.name for row in self.rows())}
        if len(names) < 3:
            raise ValueError(f"{self.name}: the pair and its two matrices need three different names")
        for row, split in zip(self.rows(), self.groups()):
            if None in split:
                raise ValueError(f"{self.name}: no split of a row of {row.name} keeps its diffusion within the tap reach")

    @property
    def ports(self):
        return PORTS + BODY_PORTS if self.first.body_bias else PORTS

    @property
    def body_bias(self):
        return self.first.body_bias

    def rows(self):
        """The nfet and the pfet matrix, each of both inverters' columns."""
        return tuple(
            MatrixTransistor(f"{self.name}_{matrix.polarity}", matrix.device, w=matrix.w, l=matrix.l,
                             columns=2 * matrix.columns, series=matrix.series, rows=rows)
            for matrix, rows in zip((self.first.nmos, self.first.pmos), self.fold))

    def groups(self):
        """Group sizes and owners of each row of the nfet and the pfet matrix, from the bottom row up.

        Each row holds as many columns of one inverter as of the other, in
        mirror pairs about its axis, and the owners swap from one row to the
        next, so that the two inverters' centroids meet in x and in y.
        """
        found = []
        for matrix, rows in zip((self.first.nmos, self.first.pmos), self.fold):
            split = []
            for index, pairs in enumerate(balanced(matrix.columns // 2, rows)):
                groups = pair_groups(replace(matrix, columns=2 * pairs, rows=1), self.interleave)
                if groups is not None and index % 2:
                    groups = (groups[0], [1 - owner for owner in groups[1]])
                split.append(groups)
            found.append(split)
        return tuple(found)

    def draw(self):
        return draw_pair(self)


def folded_pair(pair):
    """Return the pair with its two matrices folded into the rows that make it near square."""
    nmos, pmos = pair.first.nmos, pair.first.pmos
    return near_square(replace(pair, fold=(nrows, prows))
                       for nrows in row_choices(nmos.columns) if nrows <= nmos.columns // 2
                       for prows in row_choices(pmos.columns) if prows <= pmos.columns // 2)


def end_trunk(layout, x, y0, y1):
    half = END_TRUNK_WIDTH // 2
    box = (x - half, min(y0, y1), x + half, max(y0, y1))
    layout.add("m2", *box)
    return box


def tracks(first, count, step):
    return [first + index * step for index in range(count)]


def draw_pair(pair):
    layout = Layout(pair.name)
    nrow, prow = pair.rows()
    nsplit, psplit = pair.groups()
    room = TRACK_ROOM if max(pair.fold) > 1 else 0
    nmos = draw_matrix(nrow, [sizes for sizes, _ in nsplit], split=True, room=room)
    pmos = draw_matrix(prow, [sizes for sizes, _ in psplit], split=True, room=room)
    bias = pair.body_bias

    # Leave room between the matrices for the drain buses, and the supply jog of a body-biased pair
    count = DRAIN_TRACKS + (JOG_TRACKS if bias else 0)
    stack_height = count * tech.BUS_PITCH - tech.MET3_SPACING + 2 * TRACK_MARGIN
    if bias:
        well_height = tech.PTAP_TO_NWELL + tech.DNWELL_ENCLOSE_NWELL_HOLE + tech.NWELL_ENCLOSE_DNWELL
        gap = max(BIAS_GAP, well_height + stack_height)
    else:
        gap = max(tech.WELL_GAP, stack_height)
    lower, upper = stack(layout, nmos, pmos, gap)

    nring, ninner = lower(nmos.ring[0]), lower(nmos.ring[1])
    pring, pinner = upper(pmos.ring[0]), upper(pmos.ring[1])

    # Round every midpoint down to the grid, since two edges on the grid may sum to an odd count of steps
    def middle(box):
        return snap((box[0] + box[2]) // 2), snap((box[1] + box[3]) // 2)

    if bias:
        (well_outer, well_inner), substrate = draw_wells(layout, nring, upper(pmos.bbox()))
        bottom, top = substrate[0][1], substrate[0][3]
        low, high = well_outer[3], pring[1]
    else:
        bottom, top = nring[1], pring[3]
        low, high = nring[3], pring[1]

    # Place the tracks between the matrices and outside them
    first = snap((low + high) // 2 - (count - 1) * tech.BUS_PITCH // 2)
    drain_tracks = tracks(first, count, tech.BUS_PITCH)
    outside = {
        "n": (drain_tracks[:2], tracks(bottom - TRACK_MARGIN - tech.BUS_WIDTH // 2, 2, -tech.BUS_PITCH)),
        "p": (drain_tracks[-1:-3:-1], tracks(top + TRACK_MARGIN + tech.BUS_WIDTH // 2, 2, tech.BUS_PITCH)),
    }
    nets = {"y1": [], "y2": [], "a1": [], "a2": []}

    # Drop each group's drain and gate onto its inverter's tracks, above and below its own row
    for key, matrix, split, place in (("n", nmos, nsplit, lower), ("p", pmos, psplit, upper)):
        def mapped(y):
            return place((0, y, 0, y))[1]

        folds = matrix.folds
        for index, (fold, (_, owners)) in enumerate(zip(folds, split)):
            drain_y = sum(stripe(fold["rows"].drain)) // 2
            gate_y = sum(stripe(fold["rows"].cut)) // 2
            # Swap the two inverters' tracks from one gap between rows to the next, so that
            # each output lies beside the other inverter's input in half of the gaps
            drains = (outside[key][0] if index == len(folds) - 1
                      else [mapped(drain_y + step * tech.BUS_PITCH) for step in ((2, 1) if index % 2 else (1, 2))])
            gates = (outside[key][1] if index == 0
                     else [mapped(gate_y - step * tech.BUS_PITCH) for step in ((1, 2) if index % 2 == 0 else (2, 1))])
            for owner in (0, 1):
                nets[f"y{owner + 1}"].append(drains[owner])
                nets[f"a{owner + 1}"].append(gates[owner])
            for group, owner in zip(fold["groups"], owners):
                for net, targets in (("d", drains), ("g", gates)):
                    x, y = middle(place(group[net]))
                    via(layout, x, y)
                    trunk(layout, x, y, targets[owner])
                    via2(layout, x, targets[owner])

    # Tie every row's source where the outermost dummy columns stand, clear of every group's drops
    def source_trunks(matrix, place):
        width = nrow.w_nm if matrix is nmos else prow.w_nm
        left = min(fold["active"][0] for fold in matrix.folds) - END_GAP - width // 2
        right = max(fold["active"][-1] for fold in matrix.folds) + width + END_GAP + width // 2
        found = []
        for x in (left, right):
            x = snap(place((x, 0, x, 0))[0])
            ys = [reach(layout, place(fold["stripes"]["s"]), x) for fold in matrix.folds]
            for y in ys:
                via(layout, x, y)
            found.append((x, min(ys), max(ys)))
        return found

    ground, supply = [], []
    ground_y = snap((bottom + (substrate[1][1] if bias else ninner[1])) // 2)
    for x, low_y, high_y in source_trunks(nmos, lower):
        via(layout, x, ground_y)
        ground.append(trunk(layout, x, high_y, ground_y))
    ptrunks = source_trunks(pmos, upper)
    if bias:
        # Jog on metal 3 from the pfet's trunks to the nfet's, where the n-well ring takes vdd, unless they line up
        jog = drain_tracks[2]
        ring_y = snap((well_inner[3] + well_outer[3]) // 2)
        for (px, low_y, high_y), (nx, _, _) in zip(ptrunks, source_trunks(nmos, lower)):
            supply.append(trunk(layout, px, high_y, jog if px != nx else ring_y))
            if px != nx:
                via2(layout, px, jog)
                bus(layout, jog, min(px, nx), max(px, nx))
                via2(layout, nx, jog)
                trunk(layout, nx, jog, ring_y)
            via(layout, nx, ring_y)
    else:
        ring_y = snap((pinner[3] + pring[3]) // 2)
        for x, low_y, high_y in ptrunks:
            via(layout, x, ring_y)
            supply.append(trunk(layout, x, low_y, ring_y))

    # Join the tracks of each net at both ends, outside every ring
    outer = layout.bbox()
    ends = []
    for side in (-1, 1):
        edge = outer[0] if side < 0 else outer[2]
        start = edge + side * (tech.MET2_SPACING + tech.VIA1_LANDING + END_TRUNK_WIDTH // 2)
        ends.append([start - side * index * END_TRUNK_PITCH for index in range(4)])
    trunks = {}
    for index, net in enumerate(("a1", "a2", "y1", "y2")):
        left, right = ends[0][index], ends[1][index]
        for y in sorted(set(nets[net])):
            bus(layout, y, left, right)
            for x in (left, right):
                via2(layout, x, y)
        trunks[net] = end_trunk(layout, left, min(nets[net]), max(nets[net]))
        end_trunk(layout, right, min(nets[net]), max(nets[net]))

    # Label the ports, the body nets on their rings' metal 1
    layout.label("a1", "m2", *trunks["a1"])
    layout.label("y1", "m2", *trunks["y1"])
    layout.label("a2", "m2", *trunks["a2"])
    layout.label("y2", "m2", *trunks["y2"])
    layout.label("vdd", "m2", *supply[0])
    layout.label("vss", "m2", *ground[0])
    if bias:
        layout.label("vpw", "m1", nring[0], nring[1], nring[2], ninner[1])
        layout.label("vnw", "m1", pring[0], pinner[3], pring[2], pring[3])
        layout.rings = {"vss": substrate, "vdd": (well_outer, well_inner), "vpw": (nring, ninner),
                        "vnw": (pring, pinner)}
    return layout
