# Matched inverter

from dataclasses import dataclass

from ilistack import tech
from ilistack.geometry import Layout
from ilistack.primitives.matrix import MatrixTransistor


@dataclass(frozen=True)
class MatchedInverter:
    """An nfet matrix under a pfet matrix, each in its own ring."""

    name: str
    nmos: MatrixTransistor
    pmos: MatrixTransistor

    def __post_init__(self):
        if self.nmos.polarity != "n" or self.pmos.polarity != "p":
            raise ValueError("a matched inverter takes an nfet matrix as nmos and a pfet matrix as pmos")
        if not (self.nmos.dummies and self.pmos.dummies):
            raise ValueError("both matrices of a matched inverter carry dummy columns")

    def draw(self):
        return draw_inverter(self)


def snap(value):
    return value // tech.GRID * tech.GRID


def via(layout, x, y):
    # Drop a via 1 landing centred on (x, y).
    half = tech.VIA1_LANDING // 2
    x0, y0 = snap(x - half), snap(y - half)
    box = (x0, y0, x0 + tech.VIA1_LANDING, y0 + tech.VIA1_LANDING)
    layout.add("m1", *box)
    layout.add("m2", *box)
    inset = tech.MET1_ENCLOSE_VIA1_END - tech.MET1_ENCLOSE_VIA1
    layout.add("via1", box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset)
    return box


def trunk(layout, x, y0, y1):
    half = tech.VIA1_LANDING // 2
    x0 = snap(x - half)
    box = (x0, min(y0, y1) - half, x0 + tech.VIA1_LANDING, max(y0, y1) + half)
    layout.add("m2", *box)
    return box


def middle(box):
    return snap((box[0] + box[2]) // 2), snap((box[1] + box[3]) // 2)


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

    # Pick trunk positions inside the narrower drain stripe
    left = max(n["d"][0], p["d"][0]) + tech.VIA1_LANDING
    right = min(n["d"][2], p["d"][2]) - tech.VIA1_LANDING
    centre = 0
    if right - left < 2 * tech.VIA1_LANDING + 2 * tech.MET2_SPACING:
        raise ValueError(f"{inverter.name}: the drain stripes are too narrow for the input and output trunks")

    # Join the outputs
    _, ny = middle(n["d"])
    _, py = middle(p["d"])
    via(layout, right, ny)
    via(layout, right, py)
    output = trunk(layout, right, ny, py)

    # Join the inputs
    _, ngy = middle(n["g"])
    _, pgy = middle(p["g"])
    via(layout, left, ngy)
    via(layout, left, pgy)
    gate = trunk(layout, left, ngy, pgy)

    # Tie each source to its ring
    _, nsy = middle(n["s"])
    _, psy = middle(p["s"])
    ground_ring_y = (nring[1] + ninner[1]) // 2
    supply_ring_y = (pinner[3] + pring[3]) // 2
    for y in (nsy, ground_ring_y):
        via(layout, centre, y)
    ground = trunk(layout, centre, nsy, ground_ring_y)
    for y in (psy, supply_ring_y):
        via(layout, centre, y)
    supply = trunk(layout, centre, psy, supply_ring_y)

    # Label the ports on metal 2
    layout.label("a", "m2", *gate)
    layout.label("y", "m2", *output)
    layout.label("vdd", "m2", *supply)
    layout.label("vss", "m2", *ground)
    return layout
