# Precision resistor segment

import math
from dataclasses import dataclass
from numbers import Real

from ilistack import tech
from ilistack.geometry import Layout, check_name, to_nm, um
from ilistack.primitives.ring import draw_ring

PORTS = ("p", "n", "b")


def size_name(width, length):
    def text(value):
        return f"{value:g}".replace(".", "p")

    return f"xhigh_po_w{text(width)}_l{text(length)}"


@dataclass(frozen=True)
class XhighPoSegment:
    """One straight res_xhigh_po body between two contacted heads, inside a p-tap ring.

    width is one of the kit's widths and length is the drawn body between the
    heads, both in um. Magic extracts the model's l as the body plus 0.16 um.
    """

    name: str
    width: float
    length: float

    def __post_init__(self):
        check_name(self.name)
        for what in ("width", "length"):
            value = getattr(self, what)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ValueError(f"{self.name}: {what} must be a finite number of um, not {value!r}")

        # Check the width against the kit's fixed widths
        if round(self.width * 1000, 6) not in tech.XHIGH_PO_WIDTHS:
            widths = ", ".join(um(w) for w in tech.XHIGH_PO_WIDTHS)
            raise ValueError(f"{self.name}: width {self.width} um is not one of the kit's res_xhigh_po widths"
                             f" ({widths} um)")

        # Check the body length
        if self.length <= 0:
            raise ValueError(f"{self.name}: body length must be positive, not {self.length} um")
        length = to_nm(self.length, f"{self.name}: body length")
        if length < tech.XHIGH_PO_MIN_BODY:
            raise ValueError(
                f"{self.name}: body length {self.length} um is under {um(tech.XHIGH_PO_MIN_BODY)} um. The kit's"
                f" res_xhigh_po takes l from {um(tech.XHIGH_PO_MIN_L)} um, which is the body plus"
                f" {um(2 * tech.XPC_CUT_INSET)} um, and Magic's rules ask for a body at least"
                f" {um(tech.UHRPOLY_WIDTH)} um long.")
        if length > tech.XHIGH_PO_MAX_BODY:
            raise ValueError(f"{self.name}: body length {self.length} um is over {um(tech.XHIGH_PO_MAX_BODY)} um,"
                             " the longest straight segment this generator draws; put segments in series")

    @property
    def width_nm(self):
        return to_nm(self.width, f"{self.name}: width")

    @property
    def length_nm(self):
        return to_nm(self.length, f"{self.name}: body length")

    @property
    def model_length_nm(self):
        return self.length_nm + 2 * tech.XPC_CUT_INSET

    @property
    def device(self):
        width = self.width_nm
        return f"{tech.XHIGH_PO_DEVICE}_{width // 1000}p{width % 1000 // 10:02d}"

    @property
    def ports(self):
        return PORTS

    def draw(self):
        return draw_segment(self)

    def netlist(self):
        return (
            f"* {self.name}: {self.device}, body {um(self.width_nm)} x {um(self.length_nm)} um\n"
            "* written by ilistack from the parameters\n"
            f".subckt {self.name} {' '.join(PORTS)}\n"
            f"XR p n b {self.device} l={um(self.model_length_nm)}\n"
            f".ends {self.name}\n"
        )


def draw_segment(segment):
    layout = Layout(segment.name)
    width, length = segment.width_nm, segment.length_nm
    reach = tech.XPC_EXTENSION

    # Draw the body along y
    layout.add("uhrpoly", 0, 0, width, length)

    # Draw each head with li and metal 1 over its cuts
    # Magic cuts each xpc area into 0.19 x 2 um slots and fills the via area with mcon.
    inset = tech.MET1_ENCLOSE_MCON_END
    heads = (("p", 0, length, width, length + reach), ("n", 0, -reach, width, 0))
    for port, x0, y0, x1, y1 in heads:
        layout.add("li", x0, y0, x1, y1)
        layout.add("xpc", x0, y0, x1, y1)
        layout.add("m1", x0, y0, x1, y1)
        layout.add("viali", x0 + inset, y0 + inset, x1 - inset, y1 - inset)
        layout.label(port, "m1", x0, y0, x1, y1)

    # Tie the body with a p-tap ring
    clearance = tech.PRECISION_RESISTOR_TO_TAP
    outer, inner = draw_ring(layout, (-clearance, -reach - clearance, width + clearance,
                                      length + reach + clearance), tap="p")
    layout.ring = (outer, inner)
    layout.label("b", "m1", outer[0], outer[1], outer[2], inner[1])
    return layout
