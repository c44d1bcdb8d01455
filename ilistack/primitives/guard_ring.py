# Guard ring cell

from dataclasses import dataclass, replace
from numbers import Real

from ilistack import tech
from ilistack.geometry import Layout, check_name, grown, to_nm, um
from ilistack.primitives.matrix import MatrixTransistor, draw_matrix, widened
from ilistack.primitives.ring import CUT_MARGIN, draw_ring
from ilistack.schematic import matrix_subckt

NFET, PFET = tech.DEVICES

# The unit's own p-tap ring keeps difftap.11 from the n-well that reaches
# difftap.10 inside the guard ring.
HOLE_MARGIN = tech.PTAP_TO_NWELL + tech.NWELL_ENCLOSE_NTAP


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring around one unit transistor, its net the port b.

    The box inside the ring is at least width by height, centred on the unit.
    A p-tap ring holds an nfet unit and is its body. An n-tap ring holds a
    pfet unit in the n-well that fills the box, or, given the nfet device, an
    nfet unit inside a p-tap ring of its own (port sub) in a hole of the n-well.
    """

    name: str
    width: float
    height: float
    tap: str = "p"
    ring_width: float = tech.RING_WIDTH / 1000
    device: str = None

    def __post_init__(self):
        check_name(self.name)
        if self.tap not in ("p", "n"):
            raise ValueError(f"{self.name}: tap type must be 'p' or 'n', not {self.tap!r}")
        for what in ("width", "height", "ring_width"):
            value = getattr(self, what)
            if isinstance(value, bool) or not isinstance(value, Real) or value < 0:
                raise ValueError(f"{self.name}: {what} must be a number of um of at least 0, not {value!r}")
        if self.ring_width_nm < tech.RING_WIDTH:
            raise ValueError(f"{self.name}: ring width {self.ring_width} um is under {um(tech.RING_WIDTH)} um, "
                             "two licon.1 widths")
        if self.device not in (None, *tech.DEVICES):
            raise ValueError(f"{self.name}: device must be one of {', '.join(tech.DEVICES)}, not {self.device!r}")
        if self.tap == "p" and self.unit_device == PFET:
            raise ValueError(f"{self.name}: a p-tap ring cannot hold a pfet, whose n-well needs an n-tap")

        # Keep the unit within the tap reach of the ring, which sits farther off as the box grows
        if not self.hole:
            reach = min(self.least) // 2 + CUT_MARGIN + tech.LICON_SIZE
            if reach > tech.TAP_REACH:
                rule = "LU.2" if self.unit_device == NFET else "LU.3"
                raise ValueError(f"{self.name}: a box of {self.width} x {self.height} um puts the unit "
                                 f"{um(reach)} um from the ring's contacts, past the {um(tech.TAP_REACH)} um "
                                 f"tap reach ({rule})")
        self.draw()

    @property
    def unit_device(self):
        return self.device or (NFET if self.tap == "p" else PFET)

    @property
    def hole(self):
        return self.tap == "n" and self.unit_device == NFET

    @property
    def least(self):
        return (to_nm(self.width, f"{self.name}: width"), to_nm(self.height, f"{self.name}: height"))

    @property
    def ring_width_nm(self):
        return to_nm(self.ring_width, f"{self.name}: ring width")

    @property
    def ports(self):
        return ("d", "g", "s", "sub", "b") if self.hole else ("d", "g", "s", "b")

    def unit(self):
        device = self.unit_device
        return MatrixTransistor(f"{self.name}_unit", device, w=tech.MIN_WIDTH[device] / 1000,
                                l=tech.MIN_LENGTH[device] / 1000, columns=1, series=1)

    def draw(self):
        unit = draw_matrix(self.unit(), ring_width=self.ring_width_nm if not self.hole else tech.RING_WIDTH,
                           least=(0, 0) if self.hole else self.least)
        if not self.hole:
            layout = replace(unit, name=self.name, labels=list(unit.labels), ports=list(unit.ports))
            return layout

        # Close an n-tap ring in n-well around the unit's own p-tap ring
        layout = Layout(self.name)
        layout.place(unit)
        box = widened(grown(unit.ring[0], HOLE_MARGIN), self.least)
        outer, inner = draw_ring(layout, box, tap="n", width=self.ring_width_nm, well="ring")
        for net in ("d", "g", "s"):
            layout.label(net, "m1", *unit.stripes[net])
        unit_outer, unit_inner = unit.ring
        layout.label("sub", "m1", unit_outer[0], unit_outer[1], unit_outer[2], unit_inner[1])
        layout.label("b", "m1", outer[0], outer[1], outer[2], inner[1])
        layout.stripes = unit.stripes
        layout.ring = (outer, inner)
        return layout

    def netlist(self):
        unit = self.unit()
        if self.hole:
            kind = f"n-tap guard ring in an n-well with a hole, around one {unit.device} unit in its own p-tap ring sub"
        else:
            kind = f"{'p-tap' if self.tap == 'p' else 'n-tap in n-well'} guard ring around one {unit.device} unit"
        body = "sub" if self.hole else "b"
        lines = [
            f"* {self.name}: {kind}, the box at least {self.width:g} x {self.height:g} um",
            "* written by ilistack.primitives.guard_ring from the parameters",
            f".subckt {self.name} {' '.join(self.ports)}",
            f"X1 d g s {body} {unit.name}",
            f".ends {self.name}",
        ]
        return matrix_subckt(unit) + "\n".join(lines) + "\n"
