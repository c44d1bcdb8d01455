# MiM capacitor array

import math
from dataclasses import dataclass
from numbers import Real

from ilistack import tech
from ilistack.geometry import Layout, check_name, to_nm, um

PORTS = ("top", "bot")

# Units sit capm.2a apart over one metal 3 sheet. capm.2b (1.2 um between
# bottom plates) does not apply, since all units share that sheet.
GAP = tech.CAPM_SPACING

# Top-plate contacts stop 0.2 um inside the capm edge, as in the kit's Magic
# device generator, which holds capm.4 with room to spare.
CONTACT_INSET = 200
PLATE_INSET = CONTACT_INSET - tech.MET3_ENCLOSE_VIA3

# Band around the array where via 3 ties the dummy ring down to the sheet.
# Its cuts stay 0.26 um from the dummies' capm, past capm.5.
VIA3_GAP = 200
BAND_OVERHANG = tech.MET3_ENCLOSE_VIA3
BAND = VIA3_GAP + tech.VIA3_AREA + BAND_OVERHANG


def _whole(value, what, name):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{name}: {what} must be a whole number of at least 1, not {value!r}")
    return value


def _side(value, what, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name}: unit {what} must be a number of um, not {value!r}")
    nm = to_nm(value, f"{name}: unit {what}")
    if not tech.MIM_MIN_SIDE <= nm <= tech.MIM_MAX_SIDE:
        raise ValueError(
            f"{name}: unit {what} = {value} um is outside the {um(tech.MIM_MIN_SIDE)} to "
            f"{um(tech.MIM_MAX_SIDE)} um that the kit's {tech.MIM_DEVICE} generator takes")
    return nm


@dataclass(frozen=True)
class MimArray:
    """rows x columns active MiM units inside one ring of dummy units"""

    name: str
    w: float
    l: float
    rows: int
    columns: int

    def __post_init__(self):
        check_name(self.name)
        _side(self.w, "W", self.name)
        _side(self.l, "L", self.name)
        _whole(self.rows, "rows", self.name)
        _whole(self.columns, "columns", self.name)

    ports = PORTS

    @property
    def w_nm(self):
        return to_nm(self.w, "W")

    @property
    def l_nm(self):
        return to_nm(self.l, "L")

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def dummies(self):
        return (self.rows + 2) * (self.columns + 2) - self.units

    @property
    def pitch(self):
        return self.w_nm + GAP, self.l_nm + GAP

    @property
    def size_nm(self):
        """Width and height of the metal 3 sheet, which bounds the cell."""
        px, py = self.pitch
        return ((self.columns + 2) * px - GAP + 2 * BAND,
                (self.rows + 2) * py - GAP + 2 * BAND)

    @property
    def area_um2(self):
        width, height = self.size_nm
        return width * height / 1e6

    def draw(self):
        return draw_mim(self)

    def netlist(self):
        return mim_subckt(self)


def draw_mim(array):
    """Draw the units over one metal 3 sheet, the lower-left dummy's capm at the origin.

    One metal 4 sheet joins the active top plates. The dummies' top plates
    lie under a metal 4 ring that via 3 ties down to the bottom-plate
    sheet around the array. Both plates of a dummy then sit on bot, so it
    is a shorted device that LVS drops, where a floating top plate would be
    one more capacitor on a net of its own, left to charge up. Its top
    plate is contacted like an active one, so the outer active units see
    the same neighbours as the inner ones.
    """
    layout = Layout(array.name)
    w, l = array.w_nm, array.l_nm
    px, py = array.pitch
    columns, rows = array.columns + 2, array.rows + 2
    core = (0, 0, columns * px - GAP, rows * py - GAP)
    outer = (core[0] - BAND, core[1] - BAND, core[2] + BAND, core[3] + BAND)

    # Lay the bottom-plate sheet and the capm of every unit
    layout.add("m3", *outer)
    for column in range(columns):
        for row in range(rows):
            layout.add("mimcap", column * px, row * py, column * px + w, row * py + l)

    # Join the active top plates
    # Solid sheets, rather than bridged plates, leave Magic's met4.5a check
    # no short stubs beside wide metal 4.
    active = (px + PLATE_INSET, py + PLATE_INSET,
              (columns - 1) * px - GAP - PLATE_INSET, (rows - 1) * py - GAP - PLATE_INSET)
    layout.add("m4", *active)

    # Cover the dummies with the ring
    hole = (w - PLATE_INSET, l - PLATE_INSET,
            (columns - 1) * px + PLATE_INSET, (rows - 1) * py + PLATE_INSET)
    layout.add("m4", outer[0], outer[1], outer[2], hole[1])
    layout.add("m4", outer[0], hole[3], outer[2], outer[3])
    layout.add("m4", outer[0], hole[1], hole[0], hole[3])
    layout.add("m4", hole[2], hole[1], outer[2], hole[3])

    # Tie the ring to the sheet
    # The four rows of cuts stop short of the corners, where Magic would
    # otherwise cut one L-shaped via 3 area into tiles with cuts too close.
    inner, edge = VIA3_GAP, VIA3_GAP + tech.VIA3_AREA
    layout.add("via3", core[0], core[1] - edge, core[2], core[1] - inner)
    layout.add("via3", core[0], core[3] + inner, core[2], core[3] + edge)
    layout.add("via3", core[0] - edge, core[1], core[0] - inner, core[3])
    layout.add("via3", core[2] + inner, core[1], core[2] + edge, core[3])

    # Contact every top plate
    for column in range(columns):
        for row in range(rows):
            x0, y0 = column * px, row * py
            layout.add("mimcc", x0 + CONTACT_INSET, y0 + CONTACT_INSET,
                       x0 + w - CONTACT_INSET, y0 + l - CONTACT_INSET)

    # Label the ports
    # top sits on the sheet's left edge, clear of the contacts, and bot on
    # the bottom-plate sheet between the first two dummies of the bottom row.
    layout.label("top", "m4", active[0], active[1], px + CONTACT_INSET, active[3])
    middle = (l - GAP) // 2 // tech.GRID * tech.GRID
    layout.label("bot", "m3", w, middle, w + GAP, middle + GAP)
    return layout


def mim_subckt(array):
    """Return the subcircuit of the array, one kit instance per unit, top plate first.

    The dummies stay in, shorted on bot as drawn, so that both views list
    the same devices.
    """
    size = f"w={um(array.w_nm)} l={um(array.l_nm)}"
    lines = [
        f"* {array.name}: {tech.MIM_DEVICE} array of {array.rows} x {array.columns} units {size},"
        f" one ring of {array.dummies} dummy units with both plates on bot",
        "* written by ilistack.primitives.mim from the parameters",
        f".subckt {array.name} {' '.join(PORTS)}",
    ]
    for row in range(1, array.rows + 1):
        for column in range(1, array.columns + 1):
            lines.append(f"XC{row}_{column} top bot {tech.MIM_DEVICE} {size}")
    for index in range(1, array.dummies + 1):
        lines.append(f"XD{index} bot bot {tech.MIM_DEVICE} {size}")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"
