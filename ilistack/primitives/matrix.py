# Matrix transistor

from dataclasses import dataclass

from ilistack import tech
from ilistack.geometry import Layout, check_name, reach, snap, to_nm, trunk, um, via
from ilistack.primitives.ring import CUT_MARGIN, GROWTH_LIMIT, contact_inset, draw_ring

PORTS = ("d", "g", "s", "b")

# Metal 2 trunks that join a folded matrix's rows, gate, source and drain from
# left to right about the centre, the order of a matched inverter's own trunks
TRUNK_PITCH = tech.TRUNK_WIDTH + tech.MET2_SPACING
TRUNK_OFFSETS = (-TRUNK_PITCH, 0, TRUNK_PITCH)

# Spacings in x from a column's diffusion edge
STRAP = tech.POLY_TO_DIFF + tech.POLY_WIDTH
END_GAP = tech.POLY_ENDCAP + tech.POLY_SPACING + STRAP
PAD_HALF = tech.POLY_PAD // 2 // tech.GRID * tech.GRID
PAD_OVERHANG = STRAP - tech.POLY_WIDTH // 2 + PAD_HALF

# Tap strips between groups of columns
# A strip keeps poly.5 from the gate straps and difftap.3 from the diffusion,
# and the two groups' pads keep poly.2 across it.
STRIP_WIDTH = tech.RING_WIDTH
STRIP_GAP = max(2 * max(tech.DIFF_SPACING, STRAP + tech.POLY_TO_TAP) + STRIP_WIDTH,
                2 * PAD_OVERHANG + tech.POLY_SPACING)
STRIP_EDGE = (STRIP_GAP - STRIP_WIDTH) // 2 // tech.GRID * tech.GRID
STRIP_INSET = contact_inset(STRIP_WIDTH)

# Longest distance from the outermost diffusion edge to the ring's contacts,
# after the ring grows to hold whole cuts
RING_CONTACT = tech.RING_WIDTH - contact_inset() - tech.LICON_SIZE
RING_REACH = max(PAD_OVERHANG + tech.RING_CLEARANCE, tech.DIFF_SPACING) + GROWTH_LIMIT + RING_CONTACT



@dataclass(frozen=True)
class MatrixTransistor:
    """Columns of series units, with a dummy column at each end."""

    name: str
    device: str
    w: float
    l: float
    columns: int
    series: int
    rows: int = 1

    def __post_init__(self):
        check_name(self.name)
        if self.device not in tech.DEVICES:
            raise ValueError(f"{self.name}: device must be one of {', '.join(tech.DEVICES)}, not {self.device!r}")
        for what in ("columns", "series", "rows"):
            value = getattr(self, what)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{self.name}: {what} must be a whole number of at least 1, not {value!r}")
        w, l = self.w_nm, self.l_nm
        if l < tech.MIN_LENGTH[self.device] or l > tech.MAX_LENGTH:
            raise ValueError(f"{self.name}: L = {self.l} um is outside the {self.device} model bins "
                             f"({um(tech.MIN_LENGTH[self.device])} to {um(tech.MAX_LENGTH)} um)")
        if w < tech.MIN_WIDTH[self.device]:
            raise ValueError(f"{self.name}: W = {self.w} um is under the smallest {self.device} model bin "
                             f"({um(tech.MIN_WIDTH[self.device])} um)")
        if w > tech.MAX_WIDTH:
            raise ValueError(f"{self.name}: W = {self.w} um is over the largest {self.device} model bin")
        if self.rows > self.columns:
            raise ValueError(f"{self.name}: {self.rows} rows leave a row without an active column, "
                             f"since the matrix has {self.columns} column(s)")
        if self.fold_sizes() is None:
            raise ValueError(self.latchup_refusal())

    @property
    def w_nm(self):
        return to_nm(self.w, f"{self.name}: W")

    @property
    def l_nm(self):
        return to_nm(self.l, f"{self.name}: L")

    @property
    def ports(self):
        return PORTS

    @property
    def polarity(self):
        return self.device[0]

    @property
    def gate_area_um2(self):
        return self.columns * self.series * self.w * self.l

    def row_columns(self):
        """Return the number of active columns in each row, the larger counts in the middle rows."""
        return balanced(self.columns, self.rows)

    def group_sizes(self, columns=None):
        """Return the number of columns in each group of a row between tap strips, or None if none will do."""
        columns = columns or self.columns
        if ring_reaches(stack_rows(self.l_nm, self.series)):
            return [columns]
        for count in range(1, columns + 1):
            sizes = balanced(columns, count)
            if reached(self.w_nm, sizes):
                return sizes
        return None

    def fold_sizes(self):
        """Return the group sizes of each row from the bottom up, or None if a row has none that will do."""
        sizes = [self.group_sizes(columns) for columns in self.row_columns()]
        return None if None in sizes else sizes

    def latchup_refusal(self):
        # Find the widest unit that a tap strip beside every column still reaches.
        rows = stack_rows(self.l_nm, self.series)
        low, high = tech.MIN_WIDTH[self.device], self.w_nm
        while high - low > tech.GRID:
            middle = (low + high) // 2 // tech.GRID * tech.GRID
            if reached(middle, [1] * self.columns):
                low = middle
            else:
                high = middle
        height = rows.diff_y1 - rows.diff_y0
        tallest = height + 2 * tech.TAP_REACH - column_span(rows)
        rule = "LU.2" if self.polarity == "n" else "LU.3"
        return (f"{self.name}: W = {self.w} um is too wide for latch-up ({rule}). Its columns are "
                f"{um(height)} um tall, too tall for the ring's top and bottom to reach, and no tap strip "
                f"between columns brings every point of the diffusion within {um(tech.TAP_REACH)} um of a "
                f"tap contact ({rule}'s {um(tech.LATCHUP_DISTANCE)} um less a {um(tech.LATCHUP_MARGIN)} um "
                f"margin). Take W at most {um(low)} um, or columns at most {um(tallest)} um tall.")

    def draw(self):
        return draw_matrix(self)


@dataclass(frozen=True)
class Rows:
    pad_y0: int
    pad_y1: int
    cut: tuple
    diff_y0: int
    diff_y1: int
    gates: list
    gate_y1: int
    source: tuple
    drain: tuple


def stack_rows(l, series):
    """Return the rows of a column in y, from its gate pads up to its drain contacts."""
    pad_y0 = 0
    pad_y1 = pad_y0 + tech.POLY_PAD
    cut_y0 = pad_y0 + tech.POLY_ENCLOSE_LICON_END
    diff_y0 = pad_y1 + tech.PAD_TO_DIFFUSION
    height = 2 * tech.SOURCE_DRAIN_LENGTH + series * l + (series - 1) * tech.SERIES_GATE_SPACING
    diff_y1 = diff_y0 + height
    gates = [diff_y0 + tech.SOURCE_DRAIN_LENGTH + k * (l + tech.SERIES_GATE_SPACING) for k in range(series)]
    inset = tech.CONTACT_INSET
    return Rows(
        pad_y0=pad_y0, pad_y1=pad_y1, cut=(cut_y0, cut_y0 + tech.LICON_SIZE),
        diff_y0=diff_y0, diff_y1=diff_y1, gates=gates, gate_y1=gates[-1] + l,
        source=(diff_y0 + inset, diff_y0 + inset + tech.LICON_SIZE),
        drain=(diff_y1 - inset - tech.LICON_SIZE, diff_y1 - inset),
    )


def stripe(row):
    # Centre a metal 1 stripe on a contact row.
    middle = (row[0] + row[1]) // 2
    return middle - tech.STRIPE_HEIGHT // 2, middle - tech.STRIPE_HEIGHT // 2 + tech.STRIPE_HEIGHT


# Tap reach

def column_span(rows):
    """Return the longest distance in y between the ring's bottom and top contacts."""
    below = max(rows.diff_y0 - rows.pad_y0 + tech.RING_CLEARANCE, tech.DIFF_SPACING)
    above = max(stripe(rows.drain)[1] - rows.diff_y1 + tech.RING_CLEARANCE, tech.DIFF_SPACING)
    return below + rows.diff_y1 - rows.diff_y0 + above + 2 * (GROWTH_LIMIT + RING_CONTACT)


def ring_reaches(rows):
    return column_span(rows) <= 2 * tech.TAP_REACH


def balanced(columns, count):
    # Split the columns into groups of nearly equal size, the larger ones in the middle.
    sizes = [columns // count] * count
    order = sorted(range(count), key=lambda index: abs(2 * index - (count - 1)))
    for index in order[:columns % count]:
        sizes[index] += 1
    return sizes


def place_columns(w, sizes):
    """Return the x of each group's columns and of each tap strip, the first column at 0."""
    groups, strips = [], []
    right = None
    for size in sizes:
        left = 0
        if right is not None:
            strips.append(right + STRIP_EDGE)
            left = right + STRIP_GAP
        group = [left + index * (w + tech.ACTIVE_COLUMN_GAP) for index in range(size)]
        groups.append(group)
        right = group[-1] + w
    return groups, strips


def reached(w, sizes):
    """Whether every diffusion in x, the dummies' included, lies within the tap reach of a ring side or strip contact."""
    groups, strips = place_columns(w, sizes)
    spans = [(x, x + w) for group in groups for x in group]
    first, last = spans[0][0], spans[-1][1]
    spans = [(first - END_GAP - w, first - END_GAP)] + spans + [(last + END_GAP, last + END_GAP + w)]
    contacts = [spans[0][0] - RING_REACH]
    contacts += [edge for x in strips for edge in (x + STRIP_INSET, x + STRIP_INSET + tech.LICON_SIZE)]
    contacts.append(spans[-1][1] + RING_REACH)
    for x0, x1 in spans:
        before = max(edge for edge in contacts if edge <= x0)
        after = min(edge for edge in contacts if edge >= x1)
        if max(before + tech.TAP_REACH, x0) < min(after - tech.TAP_REACH, x1):
            return False
    return True


# Drawing

def widened(box, least):
    # Widen a box about its centre to at least the least width and height.
    x0, y0, x1, y1 = box
    extra_x, extra_y = max(0, least[0] - (x1 - x0)), max(0, least[1] - (y1 - y0))
    left, below = snap(extra_x // 2), snap(extra_y // 2)
    return (x0 - left, y0 - below, x1 + extra_x - left, y1 + extra_y - below)


def draw_strap(layout, x0, rows):
    # Run a strap from the top gate down to its contact pad, and return the pad's span.
    layout.add("poly", x0, rows.pad_y1, x0 + tech.POLY_WIDTH, rows.gate_y1)
    pad_x0 = x0 + tech.POLY_WIDTH // 2 - PAD_HALF
    layout.add("poly", pad_x0, rows.pad_y0, pad_x0 + tech.POLY_PAD, rows.pad_y1)
    return pad_x0, pad_x0 + tech.POLY_PAD


def shifted(rows, dy):
    # Move a column's rows up by dy.
    def up(pair):
        return (pair[0] + dy, pair[1] + dy)

    return Rows(pad_y0=rows.pad_y0 + dy, pad_y1=rows.pad_y1 + dy, cut=up(rows.cut), diff_y0=rows.diff_y0 + dy,
                diff_y1=rows.diff_y1 + dy, gates=[y + dy for y in rows.gates], gate_y1=rows.gate_y1 + dy,
                source=up(rows.source), drain=up(rows.drain))


def draw_fold(layout, matrix, sizes, split, x0, dy):
    """Draw one row of columns with a dummy column at each end, its pads and its stripes.

    The row's first active column starts at x0 and its pads at dy. Returns
    the row's parts for the ring and the strips that follow.
    """
    w, l = matrix.w_nm, matrix.l_nm
    n = matrix.polarity == "n"
    diff, gate, contact = ("ndiff", "nfetlvt", "ndc") if n else ("pdiff", "pfetlvt", "pdc")
    tap = "psd" if n else "nsd"
    rows = shifted(stack_rows(l, matrix.series), dy)
    inset = tech.CONTACT_INSET
    overhang = tech.LI_ENCLOSE_LICON_END

    # Place the columns in x, in groups split by tap strips where the ring cannot reach
    groups, strips = place_columns(w, sizes)
    groups = [[x + x0 for x in group] for group in groups]
    strips = [x + x0 for x in strips]
    active = [x for group in groups for x in group]
    array_x0, array_x1 = active[0], active[-1] + w
    dummies = [array_x0 - END_GAP - w, array_x1 + END_GAP]

    # Draw each column with its two contact rows
    for x in active + dummies:
        layout.add(diff, x, rows.diff_y0, x + w, rows.diff_y1)
    for x in active + dummies:
        for y in rows.gates:
            layout.add(gate, x, y, x + w, y + l)
        for y0, y1 in (rows.source, rows.drain):
            layout.add(contact, x + inset, y0, x + w - inset, y1)

    # Join each group's gates into a comb with a contact pad at each end
    pads = []
    for group in groups:
        left, right = group[0], group[-1] + w
        for y in rows.gates:
            layout.add("poly", left - STRAP, y, left, y + l)
            layout.add("poly", right, y, right + STRAP, y + l)
            for first, second in zip(group, group[1:]):
                layout.add("poly", first + w, y, second, y + l)
        for strap_x0 in (left - STRAP, right + tech.POLY_TO_DIFF):
            pads.append(draw_strap(layout, strap_x0, rows))

    # Tie each dummy's gates to its own outer strap
    ties = []
    for index, x in enumerate(dummies):
        outer_left = index == 0
        for y in rows.gates:
            if outer_left:
                layout.add("poly", x - STRAP, y, x, y + l)
                layout.add("poly", x + w, y, x + w + tech.POLY_ENDCAP, y + l)
            else:
                layout.add("poly", x - tech.POLY_ENDCAP, y, x, y + l)
                layout.add("poly", x + w, y, x + w + STRAP, y + l)
        strap_x0 = x - STRAP if outer_left else x + w + tech.POLY_TO_DIFF
        ties.append(draw_strap(layout, strap_x0, rows))

    # Draw a contacted tap strip between neighbouring groups
    tap_cuts = []
    for x in strips:
        layout.add(tap, x, rows.diff_y0, x + STRIP_WIDTH, rows.diff_y1)
        tap_cuts.append((x + STRIP_INSET, rows.diff_y0 + tech.TAP_ENCLOSE_LICON_END,
                         x + STRIP_INSET + tech.LICON_SIZE, rows.diff_y1 - tech.TAP_ENCLOSE_LICON_END))

    # Run source and drain on li along each group, and on metal 1 across the whole row
    for group in groups:
        for y0, y1 in (rows.source, rows.drain):
            layout.add("li", group[0] + inset - overhang, y0, group[-1] + w - inset + overhang, y1)
    stripe_x0 = array_x0 + inset - overhang
    stripe_x1 = array_x1 - inset + overhang
    stripes = {}
    nets = (("s", rows.source),) if split else (("s", rows.source), ("d", rows.drain))
    for net, row in nets:
        y0, y1 = stripe(row)
        stripes[net] = (stripe_x0, y0, stripe_x1, y1)
        layout.add("m1", *stripes[net])

    # Run the gate bus on metal 1 from the first comb pad to the last
    def gate_bus(first, last):
        y0, y1 = stripe(rows.cut)
        return (first[0] + tech.POLY_ENCLOSE_LICON_END - tech.MET1_ENCLOSE_MCON_END, y0,
                last[1] - tech.POLY_ENCLOSE_LICON_END + tech.MET1_ENCLOSE_MCON_END, y1)

    owned = []
    if split:
        # Give each group its own drain stripe and gate bus
        for index, group in enumerate(groups):
            y0, y1 = stripe(rows.drain)
            drain = (group[0] + inset - overhang, y0, group[-1] + w - inset + overhang, y1)
            bus = gate_bus(pads[2 * index], pads[2 * index + 1])
            layout.add("m1", *drain)
            layout.add("m1", *bus)
            owned.append({"d": drain, "g": bus})
    else:
        stripes["g"] = gate_bus(pads[0], pads[-1])
        layout.add("m1", *stripes["g"])
    for pad_x0, pad_x1 in pads:
        layout.add("li", pad_x0, rows.cut[0], pad_x1, rows.cut[1])
    return dict(rows=rows, groups=owned, strips=[(x, rows.diff_y0, x + STRIP_WIDTH, rows.diff_y1) for x in strips],
                stripes=stripes, pads=pads, ties=ties, tap_cuts=tap_cuts, dummies=dummies, active=active)


def fold_span(w, sizes):
    """Width of a row from the left edge of its left dummy to the right edge of its right dummy."""
    groups, _ = place_columns(w, sizes)
    return groups[-1][-1] + w + 2 * (END_GAP + w)


def draw_matrix(matrix, sizes=None, split=False, ring_width=tech.RING_WIDTH, least=(0, 0), room=0):
    """Draw the matrix inside its guard ring, source at the bottom of each row, drain at the top.

    The columns fold into the matrix's rows, each with a dummy column at
    each end and a contacted tap strip between two rows, tied to the ring,
    and metal 2 trunks join the rows' gates, sources and drains. Columns too
    tall for the strips and the ring to reach are split into groups, with a
    contacted tap strip between two groups, tied to the strip or ring above
    on li. Other group sizes may be given, a list for each row. With split,
    each group keeps its own drain and gate on metal 1, for a cell that
    joins the groups of two devices apart, and only the source stripe runs
    across the whole row. The ring's inner box is at least the least size
    in nm, centred on the array. Two rows lie at least room apart from the
    lower one's drain stripe to the upper one's gate bus, for the tracks of
    a cell that routes between them.
    """
    sizes = sizes or matrix.fold_sizes()
    if sizes and isinstance(sizes[0], int):
        sizes = [sizes]
    if sum(sum(row) for row in sizes) != matrix.columns or min(min(row) for row in sizes) < 1:
        raise ValueError(f"{matrix.name}: group sizes {sizes} do not split {matrix.columns} columns")
    w = matrix.w_nm
    n = matrix.polarity == "n"
    tap, tap_contact = ("psd", "psc") if n else ("nsd", "nsc")
    layout = Layout(matrix.name)
    overhang = tech.LI_ENCLOSE_LICON_END
    clear, gap = tech.RING_CLEARANCE, tech.DIFF_SPACING

    # Stack the rows, each centred on the widest, with a tap strip midway between two
    widest = max(fold_span(w, row) for row in sizes)
    rows = stack_rows(matrix.l_nm, matrix.series)
    folds, bands = [], []
    dy = 0
    for index, row in enumerate(sizes):
        x0 = snap((widest - fold_span(w, row)) // 2)
        part = Layout(matrix.name)
        fold = draw_fold(part, matrix, row, split, x0, dy)
        layout.rects.extend(part.rects)
        folds.append(fold)
        if index == len(sizes) - 1:
            break
        top = max(part.bbox()[3] + clear, fold["rows"].diff_y1 + gap)
        below = max(clear - rows.pad_y0, gap - rows.diff_y0)
        drain = sum(stripe(fold["rows"].drain)) // 2
        dy = max(top + STRIP_WIDTH + below, drain + room - sum(stripe(rows.cut)) // 2)
        y0 = snap((top + dy - below - STRIP_WIDTH) // 2)
        bands.append((y0, y0 + STRIP_WIDTH))

    # Close the ring around everything, difftap.3 away from the diffusion
    shapes = layout.bbox()
    diffusion = layout.bbox({"ndiff", "pdiff", "nfetlvt", "pfetlvt", "ndc", "pdc"})
    inner = (min(shapes[0] - clear, diffusion[0] - gap), min(shapes[1] - clear, diffusion[1] - gap),
             max(shapes[2] + clear, diffusion[2] + gap), max(shapes[3] + clear, diffusion[3] + gap))
    inner = widened(inner, least)
    outer, inner = draw_ring(layout, inner, tap="p" if n else "n", width=ring_width, well=None if n else "box")

    # Draw the tap strips between rows across the ring, with contacts clear of the ring's own
    for y0, y1 in bands:
        for layer in (tap, "li", "m1"):
            layout.add(layer, inner[0], y0, inner[2], y1)
        cut = (inner[0] + tech.RING_CORNER_GAP, y0 + CUT_MARGIN, inner[2] - tech.RING_CORNER_GAP, y1 - CUT_MARGIN)
        layout.add(tap_contact, *cut)
        layout.add("viali", *cut)

    # Tie each row's dummies to the ring, and its group strips to the strip or ring above, on li
    ceilings = [y0 for y0, _ in bands] + [inner[3]]
    for fold, ceiling in zip(folds, ceilings):
        rows = fold["rows"]
        for index, x in enumerate(fold["dummies"]):
            pad_x0, pad_x1 = fold["ties"][index]
            left, right = (inner[0], pad_x1) if index == 0 else (pad_x0, inner[2])
            layout.add("li", left, rows.cut[0], right, rows.cut[1])
            for y0, y1 in (rows.source, rows.drain):
                if index == 0:
                    layout.add("li", inner[0], y0, x + w - tech.CONTACT_INSET + overhang, y1)
                else:
                    layout.add("li", x + tech.CONTACT_INSET - overhang, y0, inner[2], y1)
        for x0, y0, x1, y1 in fold["tap_cuts"]:
            layout.add("li", x0, y0 - overhang, x1, ceiling)

    # Place the contacts last, over their layers
    for fold in folds:
        rows = fold["rows"]
        for pad_x0, pad_x1 in fold["pads"]:
            cut = (pad_x0 + tech.POLY_ENCLOSE_LICON_END, rows.cut[0], pad_x1 - tech.POLY_ENCLOSE_LICON_END, rows.cut[1])
            layout.add("pc", *cut)
            layout.add("viali", *cut)
        for pad_x0, pad_x1 in fold["ties"]:
            layout.add("pc", pad_x0 + tech.POLY_ENCLOSE_LICON_END, rows.cut[0],
                       pad_x1 - tech.POLY_ENCLOSE_LICON_END, rows.cut[1])
        for cut in fold["tap_cuts"]:
            layout.add(tap_contact, *cut)
        for x in fold["active"]:
            for y0, y1 in (rows.source, rows.drain):
                layout.add("viali", x + tech.CONTACT_INSET, y0, x + w - tech.CONTACT_INSET, y1)

    # Join the rows on metal 2 at the centre, where a matched inverter runs its own trunks of the same nets
    stripes = folds[-1]["stripes"]
    if len(folds) > 1 and not split:
        centre = snap((outer[0] + outer[2]) // 2)
        for offset, net in zip(TRUNK_OFFSETS, ("g", "s", "d")):
            x = centre + offset
            ys = [reach(layout, fold["stripes"][net], x) for fold in folds]
            for y in ys:
                via(layout, x, y)
            trunk(layout, x, min(ys), max(ys))

    # Label the ports on metal 1, on the top row's stripes
    for net in ("d", "g", "s"):
        if net in stripes:
            layout.label(net, "m1", *stripes[net])
    layout.label("b", "m1", outer[0], outer[1], outer[2], inner[1])
    layout.stripes = stripes
    layout.ring = (outer, inner)
    layout.folds = folds
    layout.groups = [group for fold in folds for group in fold["groups"]]
    layout.strips = [strip for fold in folds for strip in fold["strips"]]
    return layout
