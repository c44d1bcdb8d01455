# Common-centroid inverter pair

from dataclasses import dataclass

from ilistack import tech
from ilistack.geometry import Layout, bus, check_name, snap, trunk, via, via2
from ilistack.primitives.inverter import BIAS_GAP, MatchedInverter, draw_wells, stack
from ilistack.primitives.matrix import MatrixTransistor, balanced, draw_matrix, reached, ring_reaches, stack_rows

PORTS = ("a1", "y1", "a2", "y2", "vdd", "vss")
BODY_PORTS = ("vpw", "vnw")

# Tracks of metal 3 keep this clearance from the rings and from each other's stack
TRACK_MARGIN = tech.MET3_SPACING

# Metal 3 tracks between the rows, y1 and y2 for each row's drains, and one
# more for the supply's jog in a body-biased pair
DRAIN_TRACKS = 4
JOG_TRACKS = 1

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
    """Two equal matched inverters whose columns share one row per device, about a common centroid."""

    name: str
    first: MatchedInverter
    second: MatchedInverter
    interleave: int = 1

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.interleave, int) or isinstance(self.interleave, bool) or self.interleave < 1:
            raise ValueError(f"{self.name}: interleave must be a whole number of columns, at least 1, "
                             f"not {self.interleave!r}")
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
        names = {self.name, *(row.name for row in self.rows())}
        if len(names) < 3:
            raise ValueError(f"{self.name}: the pair and its two rows need three different names")
        for row, matrix in zip(self.rows(), (self.first.nmos, self.first.pmos)):
            if pair_groups(matrix, self.interleave) is None:
                raise ValueError(f"{self.name}: no split of the {row.name} row keeps its diffusion within the tap reach")

    @property
    def ports(self):
        return PORTS + BODY_PORTS if self.first.body_bias else PORTS

    @property
    def body_bias(self):
        return self.first.body_bias

    def rows(self):
        """The nfet and the pfet row, each of both inverters' columns."""
        return tuple(
            MatrixTransistor(f"{self.name}_{matrix.polarity}", matrix.device, w=matrix.w, l=matrix.l,
                             columns=2 * matrix.columns, series=matrix.series)
            for matrix in (self.first.nmos, self.first.pmos))

    def groups(self):
        """Group sizes and owners of the nfet and the pfet row."""
        return tuple(pair_groups(matrix, self.interleave) for matrix in (self.first.nmos, self.first.pmos))

    def draw(self):
        return draw_pair(self)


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
    (nsizes, nowners), (psizes, powners) = pair.groups()
    nmos = draw_matrix(nrow, nsizes, split=True)
    pmos = draw_matrix(prow, psizes, split=True)
    bias = pair.body_bias

    # Leave room between the rows for the drain buses, and the supply jog of a body-biased pair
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
    ngroups = [{net: lower(box) for net, box in group.items()} for group in nmos.groups]
    pgroups = [{net: upper(box) for net, box in group.items()} for group in pmos.groups]
    nsource = lower(nmos.stripes["s"])
    psource = upper(pmos.stripes["s"])

    # Round every midpoint down to the grid, since two edges on the grid may sum to an odd count of steps
    def middle(box):
        return snap((box[0] + box[2]) // 2), snap((box[1] + box[3]) // 2)

    nstrips = [middle(lower(box))[0] for box in nmos.strips]
    pstrips = [middle(upper(box))[0] for box in pmos.strips]

    if bias:
        (well_outer, well_inner), substrate = draw_wells(layout, nring, upper(pmos.bbox()))
        bottom, top = substrate[0][1], substrate[0][3]
        low, high = well_outer[3], pring[1]
    else:
        bottom, top = nring[1], pring[3]
        low, high = nring[3], pring[1]

    # Place the tracks between the rows and outside them
    first = snap((low + high) // 2 - (count - 1) * tech.BUS_PITCH // 2)
    drain_tracks = tracks(first, count, tech.BUS_PITCH)
    ndrain = drain_tracks[:2]
    pdrain = drain_tracks[-1:-3:-1]
    ngate = tracks(bottom - TRACK_MARGIN - tech.BUS_WIDTH // 2, 2, -tech.BUS_PITCH)
    pgate = tracks(top + TRACK_MARGIN + tech.BUS_WIDTH // 2, 2, tech.BUS_PITCH)

    # Drop each group's drain and gate onto its inverter's buses
    for groups, owners, drains, gates in ((ngroups, nowners, ndrain, ngate), (pgroups, powners, pdrain, pgate)):
        for group, owner in zip(groups, owners):
            for net, targets in (("d", drains), ("g", gates)):
                x, y = middle(group[net])
                via(layout, x, y)
                trunk(layout, x, y, targets[owner])
                via2(layout, x, targets[owner])

    # Tie the sources at the outermost tap strips, clear of every group's drops
    ground, supply = [], []
    ground_y = snap((bottom + (substrate[1][1] if bias else ninner[1])) // 2)
    source_y = middle(nsource)[1]
    for x in (nstrips[0], nstrips[-1]):
        for y in (source_y, ground_y):
            via(layout, x, y)
        ground.append(trunk(layout, x, source_y, ground_y))
    psource_y = middle(psource)[1]
    if bias:
        # Jog on metal 3 from the pfet's strips to the nfet's, where the n-well ring takes vdd
        jog = drain_tracks[2]
        ring_y = snap((well_inner[3] + well_outer[3]) // 2)
        for px, nx in ((pstrips[0], nstrips[0]), (pstrips[-1], nstrips[-1])):
            via(layout, px, psource_y)
            supply.append(trunk(layout, px, psource_y, jog))
            via2(layout, px, jog)
            bus(layout, jog, min(px, nx), max(px, nx))
            via2(layout, nx, jog)
            trunk(layout, nx, jog, ring_y)
            via(layout, nx, ring_y)
    else:
        ring_y = snap((pinner[3] + pring[3]) // 2)
        for x in (pstrips[0], pstrips[-1]):
            for y in (psource_y, ring_y):
                via(layout, x, y)
            supply.append(trunk(layout, x, psource_y, ring_y))

    # Join the buses of each net at both ends, outside every ring
    outer = layout.bbox()
    ends = []
    for side in (-1, 1):
        edge = outer[0] if side < 0 else outer[2]
        start = edge + side * (tech.MET2_SPACING + tech.VIA1_LANDING + END_TRUNK_WIDTH // 2)
        ends.append([start - side * index * END_TRUNK_PITCH for index in range(4)])
    trunks = {}
    for index, (net, low_y, high_y) in enumerate((
            ("a1", ngate[0], pgate[0]), ("a2", ngate[1], pgate[1]),
            ("y1", ndrain[0], pdrain[0]), ("y2", ndrain[1], pdrain[1]))):
        left, right = ends[0][index], ends[1][index]
        for y in (low_y, high_y):
            bus(layout, y, left, right)
            for x in (left, right):
                via2(layout, x, y)
        trunks[net] = end_trunk(layout, left, low_y, high_y)
        end_trunk(layout, right, low_y, high_y)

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
    return layout
