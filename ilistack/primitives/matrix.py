# Matrix transistor

from dataclasses import dataclass

from ilistack import tech
from ilistack.geometry import Layout
from ilistack.primitives.ring import draw_ring


def to_nm(value_um, what):
    nm = round(value_um * 1000, 6)
    if abs(nm - round(nm)) > 1e-6 or round(nm) % tech.GRID:
        raise ValueError(f"{what} = {value_um} um is off the {tech.GRID} nm grid")
    return int(round(nm))


@dataclass(frozen=True)
class MatrixTransistor:
    """Columns of series units, with a dummy column at each end."""

    name: str
    device: str
    w: float
    l: float
    columns: int
    series: int
    dummies: bool = True

    def __post_init__(self):
        if self.device not in tech.DEVICES:
            raise ValueError(f"device must be one of {', '.join(tech.DEVICES)}, not {self.device!r}")
        for what in ("columns", "series"):
            value = getattr(self, what)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{what} must be a whole number of at least 1, not {value!r}")
        w, l = self.w_nm, self.l_nm
        if self.device.startswith("pfet") and l < tech.MIN_LENGTH[self.device]:
            raise ValueError(f"pfet L = {self.l} um is under 0.35 um, the shortest the OTA allows")
        if l < tech.MIN_LENGTH[self.device] or l > tech.MAX_LENGTH:
            raise ValueError(f"L = {self.l} um is outside the {self.device} model bins")
        if w < tech.MIN_WIDTH[self.device]:
            raise ValueError(f"W = {self.w} um is under the smallest {self.device} model bin (0.42 um)")
        if w > tech.MAX_WIDTH:
            raise ValueError(f"W = {self.w} um is over the largest {self.device} model bin")

    @property
    def w_nm(self):
        return to_nm(self.w, "W")

    @property
    def l_nm(self):
        return to_nm(self.l, "L")

    @property
    def polarity(self):
        return self.device[0]

    @property
    def gate_area_um2(self):
        return self.columns * self.series * self.w * self.l

    def draw(self):
        return draw_matrix(self)


def draw_matrix(matrix):
    """Draw the matrix inside its guard ring, source at the bottom, drain at the top."""
    w, l, p = matrix.w_nm, matrix.l_nm, matrix.series
    n = matrix.polarity == "n"
    diff, gate, contact = ("ndiff", "nfetlvt", "ndc") if n else ("pdiff", "pfetlvt", "pdc")
    layout = Layout(matrix.name)

    # Place the columns in x
    inset = tech.CONTACT_INSET
    strap = tech.POLY_TO_DIFF + tech.POLY_WIDTH
    end_gap = tech.POLY_ENDCAP + tech.POLY_SPACING + strap
    active = [i * (w + tech.ACTIVE_COLUMN_GAP) for i in range(matrix.columns)]
    array_x0, array_x1 = active[0], active[-1] + w
    dummies = []
    if matrix.dummies:
        dummies = [array_x0 - end_gap - w, array_x1 + end_gap]

    # Stack the rows in y
    pad = tech.POLY_PAD
    pad_y0 = 0
    pad_y1 = pad_y0 + pad
    contact_y0 = pad_y0 + tech.POLY_ENCLOSE_LICON_END
    contact_y1 = contact_y0 + tech.LICON_SIZE
    diff_y0 = pad_y1 + tech.PAD_TO_DIFFUSION
    height = 2 * tech.SOURCE_DRAIN_LENGTH + p * l + (p - 1) * tech.SERIES_GATE_SPACING
    diff_y1 = diff_y0 + height
    gates = [diff_y0 + tech.SOURCE_DRAIN_LENGTH + k * (l + tech.SERIES_GATE_SPACING) for k in range(p)]
    source_row = (diff_y0 + inset, diff_y0 + inset + tech.LICON_SIZE)
    drain_row = (diff_y1 - inset - tech.LICON_SIZE, diff_y1 - inset)

    # Draw each column with its two contact rows
    for x in active + dummies:
        layout.add(diff, x, diff_y0, x + w, diff_y1)
    for x in active + dummies:
        for y in gates:
            layout.add(gate, x, y, x + w, y + l)
        for y0, y1 in (source_row, drain_row):
            layout.add(contact, x + inset, y0, x + w - inset, y1)

    # Join the active gates into a comb with a contact pad at each end
    comb_x0 = array_x0 - strap
    comb_x1 = array_x1 + strap
    pads = []
    for y in gates:
        layout.add("poly", comb_x0, y, array_x0, y + l)
        layout.add("poly", array_x1, y, comb_x1, y + l)
        for i in range(len(active) - 1):
            layout.add("poly", active[i] + w, y, active[i + 1], y + l)
    for strap_x0 in (comb_x0, array_x1 + tech.POLY_TO_DIFF):
        strap_x1 = strap_x0 + tech.POLY_WIDTH
        centre = (strap_x0 + strap_x1) // 2
        layout.add("poly", strap_x0, pad_y1, strap_x1, gates[-1] + l)
        pad_x0 = centre - pad // 2 // tech.GRID * tech.GRID
        pads.append((pad_x0, pad_x0 + pad))
    for pad_x0, pad_x1 in pads:
        layout.add("poly", pad_x0, pad_y0, pad_x1, pad_y1)

    # Tie each dummy's gates to its own outer strap
    ties = []
    for index, x in enumerate(dummies):
        outer_left = index == 0
        for y in gates:
            if outer_left:
                layout.add("poly", x - strap, y, x, y + l)
                layout.add("poly", x + w, y, x + w + tech.POLY_ENDCAP, y + l)
            else:
                layout.add("poly", x - tech.POLY_ENDCAP, y, x, y + l)
                layout.add("poly", x + w, y, x + w + strap, y + l)
        strap_x0 = x - strap if outer_left else x + w + tech.POLY_TO_DIFF
        strap_x1 = strap_x0 + tech.POLY_WIDTH
        centre = (strap_x0 + strap_x1) // 2
        layout.add("poly", strap_x0, pad_y1, strap_x1, gates[-1] + l)
        pad_x0 = centre - pad // 2 // tech.GRID * tech.GRID
        layout.add("poly", pad_x0, pad_y0, pad_x0 + pad, pad_y1)
        ties.append((pad_x0, pad_x0 + pad))

    # Run source and drain stripes on li and metal 1 over the active contacts
    stripe_x0 = array_x0 + inset - tech.LI_ENCLOSE_LICON_END
    stripe_x1 = array_x1 - inset + tech.LI_ENCLOSE_LICON_END
    stripes = {}
    for net, (y0, y1) in (("s", source_row), ("d", drain_row)):
        layout.add("li", stripe_x0, y0, stripe_x1, y1)
        middle = (y0 + y1) // 2
        half = tech.STRIPE_HEIGHT // 2
        stripes[net] = (stripe_x0, middle - half, stripe_x1, middle - half + tech.STRIPE_HEIGHT)
        layout.add("m1", *stripes[net])

    # Run the gate bus on metal 1 between the two comb pads
    bus_x0 = pads[0][0] + tech.POLY_ENCLOSE_LICON_END - tech.MET1_ENCLOSE_MCON_END
    bus_x1 = pads[1][1] - tech.POLY_ENCLOSE_LICON_END + tech.MET1_ENCLOSE_MCON_END
    bus_y0 = contact_y0 - tech.MET1_ENCLOSE_MCON
    stripes["g"] = (bus_x0, bus_y0, bus_x1, contact_y1 + tech.MET1_ENCLOSE_MCON)
    layout.add("m1", *stripes["g"])
    for pad_x0, pad_x1 in pads:
        layout.add("li", pad_x0, contact_y0, pad_x1, contact_y1)

    # Close the ring around everything, difftap.3 away from the diffusion
    shapes = layout.bbox()
    diffusion = layout.bbox({diff, gate, contact})
    clear, gap = tech.RING_CLEARANCE, tech.DIFF_SPACING
    inner = (min(shapes[0] - clear, diffusion[0] - gap), min(shapes[1] - clear, diffusion[1] - gap),
             max(shapes[2] + clear, diffusion[2] + gap), max(shapes[3] + clear, diffusion[3] + gap))
    outer, inner = draw_ring(layout, inner, tap="p" if n else "n")

    # Tie the dummies to the ring on li
    overhang = tech.LI_ENCLOSE_LICON_END
    for index, x in enumerate(dummies):
        pad_x0, pad_x1 = ties[index]
        left, right = (inner[0], pad_x1) if index == 0 else (pad_x0, inner[2])
        layout.add("li", left, contact_y0, right, contact_y1)
        for y0, y1 in (source_row, drain_row):
            if index == 0:
                layout.add("li", inner[0], y0, x + w - inset + overhang, y1)
            else:
                layout.add("li", x + inset - overhang, y0, inner[2], y1)

    # Place the poly and metal contacts last, over their layers
    for pad_x0, pad_x1 in pads:
        cut = (pad_x0 + tech.POLY_ENCLOSE_LICON_END, contact_y0, pad_x1 - tech.POLY_ENCLOSE_LICON_END, contact_y1)
        layout.add("pc", *cut)
        layout.add("viali", *cut)
    for pad_x0, pad_x1 in ties:
        layout.add("pc", pad_x0 + tech.POLY_ENCLOSE_LICON_END, contact_y0,
                   pad_x1 - tech.POLY_ENCLOSE_LICON_END, contact_y1)
    for x in active:
        for y0, y1 in (source_row, drain_row):
            layout.add("viali", x + inset, y0, x + w - inset, y1)

    # Wrap a p-type matrix in its n-well
    if not n:
        grow = tech.NWELL_ENCLOSE_NTAP
        layout.add("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    # Label the ports on metal 1
    for net in ("d", "g", "s"):
        x0, y0, x1, y1 = stripes[net]
        layout.label(net, "m1", x0, y0, x1, y1)
    layout.label("b", "m1", outer[0], outer[1], outer[2], inner[1])
    layout.stripes = stripes
    layout.ring = (outer, inner)
    return layout
