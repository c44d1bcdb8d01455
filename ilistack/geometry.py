# Layout geometry

from dataclasses import dataclass, field

from ilistack import tech

# Magic layer names the writers paint with
LAYERS = (
    "nwell", "ndiff", "pdiff", "nfetlvt", "pfetlvt", "ndc", "pdc",
    "psd", "nsd", "psc", "nsc", "poly", "pc", "li", "viali", "m1", "via1", "m2",
)


class GridError(ValueError):
    pass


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

    def flipped(self, axis_y):
        return Rect(self.layer, self.x0, 2 * axis_y - self.y1, self.x1, 2 * axis_y - self.y0)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    port: int = 0

    def moved(self, dx, dy):
        return Label(self.text, self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.port)

    def flipped(self, axis_y):
        return Label(self.text, self.layer, self.x0, 2 * axis_y - self.y1, self.x1, 2 * axis_y - self.y0, self.port)


@dataclass
class Layout:
    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)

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
        # Copy another layout's shapes in, flipped about its own bbox centre line first.
        rects, labels = other.rects, other.labels
        if flip:
            x0, y0, x1, y1 = other.bbox()
            axis2 = y0 + y1
            rects = [Rect(r.layer, r.x0, axis2 - r.y1, r.x1, axis2 - r.y0) for r in rects]
            labels = [Label(l.text, l.layer, l.x0, axis2 - l.y1, l.x1, axis2 - l.y0, 0) for l in labels]
        self.rects.extend(r.moved(dx, dy) for r in rects)
        return [l.moved(dx, dy) for l in labels]
