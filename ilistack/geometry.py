# Layout geometry

import math
import re
from dataclasses import dataclass, field
from numbers import Real

from ilistack import tech

# Magic layer names the writers paint with
LAYERS = (
    "dnwell", "nwell", "ndiff", "pdiff", "nfetlvt", "pfetlvt", "ndc", "pdc",
    "psd", "nsd", "psc", "nsc", "poly", "pc", "li", "viali", "m1", "via1", "m2",
    "via2", "m3", "via3", "m4", "via4", "m5", "mimcap", "mimcc", "uhrpoly", "xpc",
)


# A cell name must serve as a SPICE subcircuit name and a Magic cell name.
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class GridError(ValueError):
    pass


def check_name(name):
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise ValueError(f"cell name {name!r} is not a SPICE identifier (a letter or _, then letters, digits or _)")
    return name


def to_nm(value_um, what):
    """Return a length in um as whole nm, refusing a value that is not a finite number on the grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, Real):
        raise ValueError(f"{what} must be a number of um, not {value_um!r}")
    if not math.isfinite(value_um):
        raise ValueError(f"{what} must be a finite number of um, not {value_um!r}")
    nm = round(value_um * 1000, 6)
    if abs(nm - round(nm)) > 1e-6 or round(nm) % tech.GRID:
        raise ValueError(f"{what} = {value_um} um is off the {tech.GRID} nm grid")
    return int(round(nm))


def um(nm):
    return f"{nm / 1000:g}"


def snap(value):
    return value // tech.GRID * tech.GRID


def check_grid(value, what):
    if value % tech.GRID:
        raise GridError(f"{what} = {value} nm is off the {tech.GRID} nm grid")
    return value


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer}")
        for name in ("x0", "y0", "x1", "y1"):
            check_grid(getattr(self, name), f"{self.layer} {name}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped(self, axis2):
        # Mirror about the line y = axis2 / 2, which keeps odd sums on the grid.
        return Rect(self.layer, self.x0, axis2 - self.y1, self.x1, axis2 - self.y0)

    def mirrored(self):
        # Mirror about the line x = 0.
        return Rect(self.layer, -self.x1, self.y0, -self.x0, self.y1)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    port: int = 0


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    # Metal 1 stripes by net, and the ring's outer and inner boxes, for the cell that places this one
    stripes: dict = field(default_factory=dict)
    ring: tuple = ()

    # Each group's own drain and gate stripes, and the tap strips, of a split matrix
    groups: list = field(default_factory=list)
    strips: list = field(default_factory=list)

    # The parts of each row of a matrix, from the bottom row up
    folds: list = field(default_factory=list)

    # Outer and inner box of each ring of a cell, by the net it carries
    rings: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, text, layer, x0, y0, x1, y1, port=True):
        if port and text not in self.ports:
            self.ports.append(text)
        number = self.ports.index(text) + 1 if port else 0
        self.labels.append(Label(text, layer, x0, y0, x1, y1, number))

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        if not rects:
            raise ValueError(f"{self.name} has no shapes on {layers}")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def place(self, other, dx=0, dy=0, flip=False, mirror=False):
        """Copy another layout's shapes in, flipped about its own bbox centre line first.

        With mirror, the shapes are mirrored about the other layout's x = 0
        before they move. The other layout's labels are left out, since its
        ports are nets of this cell.
        """
        rects = other.rects
        if flip:
            x0, y0, x1, y1 = other.bbox()
            rects = [r.flipped(y0 + y1) for r in rects]
        if mirror:
            rects = [r.mirrored() for r in rects]
        self.rects.extend(r.moved(dx, dy) for r in rects)


# Routing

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


def via2(layout, x, y):
    # Drop a via 2 centred on (x, y), on a vertical metal 2 trunk and a horizontal metal 3 bus.
    half = tech.VIA2_SIZE // 2
    along = half + tech.MET2_ENCLOSE_VIA2_END
    bus_half = tech.BUS_WIDTH // 2
    layout.add("via2", x - half, y - half, x + half, y + half)
    layout.add("m2", x - half, y - along, x + half, y + along)
    layout.add("m3", x - bus_half, y - bus_half, x + bus_half, y + bus_half)


def bus(layout, y, x0, x1):
    half = tech.BUS_WIDTH // 2
    box = (x0 - half, y - half, x1 + half, y + half)
    layout.add("m3", *box)
    return box


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
