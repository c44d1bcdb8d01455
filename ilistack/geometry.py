# Layout geometry

import re
from dataclasses import dataclass, field

from ilistack import tech

# Magic layer names the writers paint with
LAYERS = (
    "dnwell", "nwell", "ndiff", "pdiff", "nfetlvt", "pfetlvt", "ndc", "pdc",
    "psd", "nsd", "psc", "nsc", "poly", "pc", "li", "viali", "m1", "via1", "m2",
    "via2", "m3", "via3", "m4", "mimcap", "mimcc", "uhrpoly", "xpc",
)


# A cell name must serve as a SPICE subcircuit name and a Magic cell name.
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class GridError(ValueError):
    pass


def check_name(name):
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise ValueError(f"cell name {name!r} is not a SPICE identifier (a letter or _, then letters, digits or _)")
    return name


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

    def place(self, other, dx=0, dy=0, flip=False):
        """Copy another layout's shapes in, flipped about its own bbox centre line first.

        The other layout's labels are left out, since its ports are nets of this cell.
        """
        rects = other.rects
        if flip:
            x0, y0, x1, y1 = other.bbox()
            rects = [r.flipped(y0 + y1) for r in rects]
        self.rects.extend(r.moved(dx, dy) for r in rects)
