# Matched inverter

import math
from dataclasses import dataclass, replace

from ilistack import tech
from ilistack.geometry import Layout, check_name, grown, reach, snap, trunk, via
from ilistack.primitives.matrix import TRUNK_OFFSETS, MatrixTransistor
from ilistack.primitives.ring import draw_ring

PORTS = ("a", "y", "vdd", "vss")
BODY_PORTS = ("vpw", "vnw")

# A body-biased nfet sits in a deep n-well under an n-well ring, and the
# pfet's n-well keeps nwell.7 from that deep n-well.
BIAS_GAP = tech.PTAP_TO_NWELL + tech.DNWELL_ENCLOSE_NWELL_HOLE + tech.NWELL_TO_DNWELL


@dataclass(frozen=True)
class MatchedInverter:
    """An nfet matrix under a pfet matrix, each in its own ring.

    With body_bias, the nfet's ring is the p-well net vpw in a deep n-well
    tied to vdd, the pfet's ring is the n-well net vnw, and a p-tap ring
    ties the substrate to vss around the whole cell.
    """

    name: str
    nmos: MatrixTransistor
    pmos: MatrixTransistor
    body_bias: bool = False

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.body_bias, bool):
            raise ValueError(f"{self.name}: body_bias must be True or False, not {self.body_bias!r}")
        for what in ("nmos", "pmos"):
            value = getattr(self, what)
            if not isinstance(value, MatrixTransistor):
                raise ValueError(f"{self.name}: {what} must be a MatrixTransistor, not {value!r}")
        if len({self.name, self.nmos.name, self.pmos.name}) < 3:
            raise ValueError(f"{self.name}: the inverter and its two matrices need three different names")
        if self.nmos.polarity != "n" or self.pmos.polarity != "p":
            raise ValueError("a matched inverter takes an nfet matrix as nmos and a pfet matrix as pmos")

    @property
    def ports(self):
        return PORTS + BODY_PORTS if self.body_bias else PORTS

    def draw(self):
        return draw_inverter(self)


# Folding
# An inverter counts as near square within this aspect ratio, and folded()
# takes the least area among the row counts that reach it.
SQUARE_ASPECT = 1.2


def aspect(box):
    width, height = box[2] - box[0], box[3] - box[1]
    return max(width, height) / min(width, height)


def row_choices(columns):
    # Offer row counts up to about twice the root of the column count, since a square of columns needs about that many.
    return range(1, min(columns, 2 * math.isqrt(columns) + 2) + 1)


def near_square(candidates):
    """Return the cell of least area within SQUARE_ASPECT, or the one nearest square where none is."""
    choices = []
    for order, cell in enumerate(candidates):
        box = cell.draw().bbox()
        area = (box[2] - box[0]) * (box[3] - box[1])
        ratio = aspect(box)
        choices.append((ratio > SQUARE_ASPECT, area if ratio <= SQUARE_ASPECT else ratio, order, cell))
    return min(choices, key=lambda choice: choice[:3])[3]


def folded(inverter):
    """Return the inverter with both matrices folded into the rows that make it near square."""
    return near_square(
        replace(inverter, nmos=replace(inverter.nmos, rows=nrows), pmos=replace(inverter.pmos, rows=prows))
        for nrows in row_choices(inverter.nmos.columns) for prows in row_choices(inverter.pmos.columns))


def draw_well_ring(layout, hole, outer):
    """Draw an n-well ring from hole to outer, with a contacted n-tap ring inside it."""
    x0, y0, x1, y1 = hole
    ox0, oy0, ox1, oy1 = outer
    for side in ((ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)):
        layout.add("nwell", *side)
    return draw_ring(layout, grown(hole, tech.NWELL_ENCLOSE_NTAP), tap="n")


def stack(layout, nmos, pmos, gap):
    """Place an nfet layout centred on x = 0, and a pfet layout flipped gap above it.

    Returns two functions that carry a box of the nfet layout and of the
    pfet layout to its place in the cell.
    """
    nbox, pbox = nmos.bbox(), pmos.bbox()
    ndx = -snap((nbox[0] + nbox[2]) // 2)
    pdx = -snap((pbox[0] + pbox[2]) // 2)
    pdy = nbox[3] + gap - pbox[1]
    layout.place(nmos, ndx, 0)
    layout.place(pmos, pdx, pdy, flip=True)

    def lower(box):
        return (box[0] + ndx, box[1], box[2] + ndx, box[3])

    def upper(box):
        axis2 = pbox[1] + pbox[3]
        return (box[0] + pdx, axis2 - box[3] + pdy, box[2] + pdx, axis2 - box[1] + pdy)

    return lower, upper


def draw_inverter(inverter):
    layout = Layout(inverter.name)
    nmos, pmos = inverter.nmos.draw(), inverter.pmos.draw()
    bias = inverter.body_bias

    # Centre both matrices on x = 0, the pfet flipped above the nfet
    lower, upper = stack(layout, nmos, pmos, BIAS_GAP if bias else tech.WELL_GAP)
    n = {net: lower(box) for net, box in nmos.stripes.items()}
    p = {net: upper(box) for net, box in pmos.stripes.items()}
    nring, ninner = lower(nmos.ring[0]), lower(nmos.ring[1])
    pring, pinner = upper(pmos.ring[0]), upper(pmos.ring[1])

    # Place the trunks one m2.2 apart about the centre line, ground and supply on it.
    # Every stripe of the narrowest legal matrix reaches these after lengthening
    # within its ring, so no pair of matrices is refused here.
    gate_x, rail_x, output_x = TRUNK_OFFSETS

    # Join the outputs
    ny = reach(layout, n["d"], output_x)
    py = reach(layout, p["d"], output_x)
    via(layout, output_x, ny)
    via(layout, output_x, py)
    output = trunk(layout, output_x, ny, py)

    # Join the inputs
    ngy = reach(layout, n["g"], gate_x)
    pgy = reach(layout, p["g"], gate_x)
    via(layout, gate_x, ngy)
    via(layout, gate_x, pgy)
    gate = trunk(layout, gate_x, ngy, pgy)

    if bias:
        ground, supply, rings = draw_body_bias(layout, n, p, nring, upper(pmos.bbox()), rail_x)
        layout.rings = {**rings, "vpw": (nring, ninner), "vnw": (pring, pinner)}
    else:
        # Tie each source to its ring
        nsy = reach(layout, n["s"], rail_x)
        psy = reach(layout, p["s"], rail_x)
        ground_ring_y = (nring[1] + ninner[1]) // 2
        supply_ring_y = (pinner[3] + pring[3]) // 2
        for y in (nsy, ground_ring_y):
            via(layout, rail_x, y)
        ground = trunk(layout, rail_x, nsy, ground_ring_y)
        for y in (psy, supply_ring_y):
            via(layout, rail_x, y)
        supply = trunk(layout, rail_x, psy, supply_ring_y)

    # Label the ports on metal 2, and the body nets on their rings' metal 1
    layout.label("a", "m2", *gate)
    layout.label("y", "m2", *output)
    layout.label("vdd", "m2", *supply)
    layout.label("vss", "m2", *ground)
    if bias:
        layout.label("vpw", "m1", nring[0], nring[1], nring[2], ninner[1])
        layout.label("vnw", "m1", pring[0], pinner[3], pring[2], pring[3])
    return layout


def draw_wells(layout, nring, pwell):
    """Draw the deep n-well under the nfet's ring, its n-well ring and the substrate ring around both.

    Returns the outer and inner boxes of the n-well's tap ring and of the substrate ring.
    """
    # Wrap the nfet's ring in deep n-well, its edge under an n-well ring
    hole = grown(nring, tech.PTAP_TO_NWELL)
    deep = grown(hole, tech.DNWELL_ENCLOSE_NWELL_HOLE)
    layout.add("dnwell", *deep)
    well = draw_well_ring(layout, hole, grown(deep, tech.NWELL_ENCLOSE_DNWELL))

    # Close a p-tap ring around both, half of dnwell.3 from the deep n-well
    around_deep = grown(deep, tech.DNWELL_TO_SUBSTRATE_RING)
    around_well = grown(pwell, tech.NWELL_TO_SUBSTRATE_RING)
    inside = (min(around_deep[0], around_well[0]), around_deep[1],
              max(around_deep[2], around_well[2]), around_well[3])
    substrate = draw_ring(layout, inside, tap="p")
    return well, substrate


def draw_body_bias(layout, n, p, nring, pwell, rail_x):
    """Draw the wells and rings of a body-biased inverter, and tie the sources.

    Returns the ground and supply trunks, and the substrate ring and the
    n-well's tap ring by net.
    """
    (well_outer, well_inner), (substrate_outer, substrate_inner) = draw_wells(layout, nring, pwell)

    # Tie the nfet sources to the substrate ring below, and the pfet sources to the n-tap ring below them
    nsy = reach(layout, n["s"], rail_x)
    ground_ring_y = (substrate_outer[1] + substrate_inner[1]) // 2
    for y in (nsy, ground_ring_y):
        via(layout, rail_x, y)
    ground = trunk(layout, rail_x, nsy, ground_ring_y)
    psy = reach(layout, p["s"], rail_x)
    supply_ring_y = (well_inner[3] + well_outer[3]) // 2
    for y in (psy, supply_ring_y):
        via(layout, rail_x, y)
    supply = trunk(layout, rail_x, psy, supply_ring_y)
    return ground, supply, {"vss": (substrate_outer, substrate_inner), "vdd": (well_outer, well_inner)}
