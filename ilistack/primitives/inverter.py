# Matched inverter

from dataclasses import dataclass

from ilistack import tech
from ilistack.geometry import Layout, check_name
from ilistack.primitives.matrix import MatrixTransistor


@dataclass(frozen=True)
class MatchedInverter:
    """An nfet matrix under a pfet matrix, each in its own ring."""

    name: str
    nmos: MatrixTransistor
    pmos: MatrixTransistor

    def __post_init__(self):
        check_name(self.name)
        if not (isinstance(self.nmos, MatrixTransistor) and isinstance(self.pmos, MatrixTransistor)):
            raise ValueError("a matched inverter takes two MatrixTransistor objects")
        if len({self.name, self.nmos.name, self.pmos.name}) < 3:
            raise ValueError(f"{self.name}: the inverter and its two matrices need three different names")
        if self.nmos.polarity != "n" or self.pmos.polarity != "p":
            raise ValueError("a matched inverter takes an nfet matrix as nmos and a pfet matrix as pmos")
        if not (self.nmos.dummies and self.pmos.dummies):
            raise ValueError("both matrices of a matched inverter carry dummy columns")

    def draw(self):
        return draw_inverter(self)


def snap(value):
    return value // tech.GRID * tech.GRID


def via(layout, x, y):
    # Drop a via 1 centred on (x, y), its landing along a metal 1 stripe and across a metal 2 trunk.
    half, across = tech.VIA1_LANDING // 2, tech.STRIPE_HEIGHT // 2
    layout.add("m1", x - half, y - across, x + half, y + across)
    layout.add("m2", x - across, y - half, x + across, y + half)
    layout.add("via1", x - across, y - across, x + across, y + across)


def trunk(layout, x, y0, y1):
    half = tech.TRUNK_WIDTH // 2
    box = (x - half, min(y0, y1) - tech.VIA1_LANDING // 2, x + half, max(y0, y1) + tech.VIA1_LANDING // 2)
    layout.add("m2", *box)
    return box


def reach(layout, stripe, x):
    # Lengthen a metal 1 stripe on its own row so that it holds a landing at x.
    half = tech.VIA1_LANDING // 2
    x0, y0, x1, y1 = stripe
    if x - half < x0 or x + half > x1:
        layout.add("m1", min(x0, x - half), y0, max(x1, x + half), y1)
    return (y0 + y1) // 2


def draw_inverter(inverter):
    layout = Layout(inverter.name)
    nmos, pmos = inverter.nmos.draw(), inverter.pmos.draw()

    # Centre both matrices on x = 0, the pfet flipped above the nfet
    nbox, pbox = nmos.bbox(), pmos.bbox()
    ndx = -snap((nbox[0] + nbox[2]) // 2)
    pdx = -snap((pbox[0] + pbox[2]) // 2)
    pdy = nbox[3] + tech.WELL_GAP - pbox[1]
    layout.place(nmos, ndx, 0)
    layout.place(pmos, pdx, pdy, flip=True)

    def moved(box, dx, dy):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    def flipped(box):
        axis2 = pbox[1] + pbox[3]
        return moved((box[0], axis2 - box[3], box[2], axis2 - box[1]), pdx, pdy)

    n = {net: moved(box, ndx, 0) for net, box in nmos.stripes.items()}
    p = {net: flipped(box) for net, box in pmos.stripes.items()}
    nring = moved(nmos.ring[0], ndx, 0)
    ninner = moved(nmos.ring[1], ndx, 0)
    pring = flipped(pmos.ring[0])
    pinner = flipped(pmos.ring[1])

    # Place the trunks one m2.2 apart about the centre line, ground and supply on it.
    # Every stripe of the narrowest legal matrix reaches these after lengthening
    # within its ring, so no pair of matrices is refused here.
    pitch = tech.TRUNK_WIDTH + tech.MET2_SPACING
    gate_x, rail_x, output_x = -pitch, 0, pitch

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

    # Label the ports on metal 2
    layout.label("a", "m2", *gate)
    layout.label("y", "m2", *output)
    layout.label("vdd", "m2", *supply)
    layout.label("vss", "m2", *ground)
    return layout
