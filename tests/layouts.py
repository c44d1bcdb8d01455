"""Synthetic matrix layouts for the layout check tests"""

import klayout.db as db

# Kit layers, drawn apart from the checker's own table
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Drawing sizes in um
END = 0.29
SHARED = 0.21
ENDCAP = 0.13
CUT = 0.17
ACTIVE_SPACE = 0.6
DUMMY_SPACE = 1.2
RING_MARGIN = 0.5
RING_WIDTH = 0.41
IMPLANT = 0.125
NWELL = 0.18
GAP = 0.5
PTAP_TO_NWELL = 0.13
DNWELL_INSIDE = 1.03
DNWELL_OUTSIDE = 0.4
NWELL_TO_DNWELL = 4.5

SIDES = ("bottom", "top", "left", "right")


def nm(value):
    return round(value * 1000)


class Drawing:
    """One top cell drawn in um on the 1 nm database grid"""

    def __init__(self, top="matrix"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def cut(self, x, y, layers=("licon",)):
        """Draw a licon cut centred on (x, y), with li over it"""
        for layer in layers:
            self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.box("li", x - CUT / 2 - 0.04, y - CUT / 2 - 0.04, x + CUT / 2 + 0.04, y + CUT / 2 + 0.04)

    def write(self, path):
        self.layout.write(str(path))
        return path


def matrix(drawing, x0=0.0, y0=0.0, device="nfet", w=1.0, lengths=(0.5, 0.5), m=2,
           dummies=("left", "right"), dummy_widths=(None, None), active_widths=None, joined=(), untied=(),
           unstrapped=(), link=None, ring="match", ring_gap=None, bare_side=None, bare_li=None,
           cut_pitch=0.34, cut_shift=None, outer_ring=None, series_contact=False, short_dummy=None,
           neck=None, stagger=None, pullback=None, gate_to_ring=False, nwell="auto", reverse=False, bites=(),
           ring_right=None):
    """Draw one matrix of vertical strips inside its ring and return the ring's outer box"""
    p = len(lengths)
    height = 2 * END + sum(lengths) + (p - 1) * SHARED
    rows = []
    y = y0 + END
    for length in lengths:
        rows.append((y, y + length))
        y += length + SHARED
    row_bottom, row_top = rows[0][0], rows[-1][1]

    # Place the columns from left to right
    columns = []
    x = x0 + 1.0
    if "left" in dummies:
        width = dummy_widths[0] or w
        columns.append(("left", x, width))
        x += width + DUMMY_SPACE
    for width in active_widths or [w] * m:
        columns.append(("active", x, width))
        x += width + ACTIVE_SPACE
    x += DUMMY_SPACE - ACTIVE_SPACE
    if "right" in dummies:
        width = dummy_widths[1] or w
        columns.append(("right", x, width))

    # Find the notches to bite out of each strip's side
    actives = [index for index, column in enumerate(columns) if column[0] == "active"]
    bitten = {}
    for bite in bites:
        index = bite["column"]
        index = {"left": 0, "right": len(columns) - 1}[index] if isinstance(index, str) else actives[index]
        bitten.setdefault(index, []).append(bite_box(columns[index], rows[bite.get("gate", 0)], bite))

    # Draw the strips and their end contacts
    ends = {}
    order = list(enumerate(columns))
    for index, (kind, left, width) in (reversed(order) if reverse else order):
        top = y0 + height
        if kind == short_dummy:
            top = rows[-2][1] + END
        strip(drawing, left, y0, left + width, top, bitten.get(index, ()))
        drawing.cut(left + width / 2, y0 + END / 2)
        drawing.cut(left + width / 2, top - END / 2)
        ends[kind] = {"bottom": y0 + END / 2, "top": top - END / 2}

    active = [column for column in columns if column[0] == "active"]
    active_left = active[0][1]
    active_right = active[-1][1] + active[-1][2]

    # Narrow the first gate of the first active column where asked
    notches = []
    first = (active_left, active_left + w)
    halfway = sum(first) / 2
    if neck:
        place, length = neck
        span = {"left": (first[0] - 0.1, first[0] + 0.2), "middle": (halfway - 0.15, halfway + 0.15),
                "right": (first[1] - 0.2, first[1] + 0.1)}[place]
        notches.append((*span, 0.0, lengths[0] - length))
    if stagger:
        depth, raised = stagger
        halves = [(first[0] - 0.1, halfway), (halfway, first[1] + 0.1)]
        if raised == "right":
            halves.reverse()
        notches += [(*halves[0], depth, 0.0), (*halves[1], 0.0, depth)]

    # Draw the shared gates, their joins and the gate contact below
    for row, (bottom, top) in enumerate(rows):
        start, end = active_left - 0.5, active_right + 0.5
        if pullback and row == 0:
            side, distance = pullback
            start, end = (active_left + distance, end) if side == "left" else (start, active_right - distance)
        gate_row(drawing, start, end, bottom, top, notches if row == 0 else ())
    drawing.box("poly", active_left - 0.5, y0 - 0.75, active_left - 0.3, row_top)
    drawing.box("poly", active_right + 0.3, row_bottom, active_right + 0.5, row_top)
    drawing.box("poly", active_left - 0.6, y0 - 0.85, active_left - 0.2, y0 - 0.45)
    drawing.cut(active_left - 0.4, y0 - 0.65)

    if series_contact and p > 1:
        drawing.cut(active_left + w / 2, (rows[0][1] + rows[1][0]) / 2)

    # Join a dummy gate to the active gates through a poly contact at each end of a link
    if link:
        side, layer = link
        bottom, top = rows[0]
        kind, left, width = columns[0] if side == "left" else columns[-1]
        if side == "left":
            pad, comb = (left + width + 0.1, left + width + 0.5), active_left - 0.4
        else:
            pad, comb = (left - 0.5, left - 0.1), active_right + 0.4
        drawing.box("poly", pad[0], bottom + 0.05, pad[1], top - 0.05)
        centres = sorted((sum(pad) / 2, comb))
        level = (bottom + top) / 2
        stack = {"li": ("licon",), "met1": ("licon", "mcon"), "met2": ("licon", "mcon", "met1", "via")}[layer]
        for x in centres:
            drawing.cut(x, level, stack)
        drawing.box(layer, centres[0] - 0.125, level - 0.125, centres[1] + 0.125, level + 0.125)

    # Draw the dummy gates, joined on their outer side
    ties = []
    middle = (row_bottom + row_top) / 2
    for kind, left, width in columns:
        if kind == "active":
            continue
        if kind == "left":
            join = (left - 0.45, left - 0.18)
            reach = (join[0], active_left - 0.3 if "left" in joined else left + width + ENDCAP)
        else:
            join = (left + width + 0.18, left + width + 0.45)
            reach = (active_right + 0.3 if "right" in joined else left - ENDCAP, join[1])
        for bottom, top in (rows[:-1] if kind == short_dummy else rows):
            drawing.box("poly", reach[0], bottom, reach[1], top)
        drawing.box("poly", join[0], row_bottom, join[1], row_top)
        centre = (join[0] + join[1]) / 2
        drawing.cut(centre, middle)
        if kind not in untied:
            ties.append((kind, centre))

    # Draw the implant over the strips
    strips_left = columns[0][1]
    strips_right = columns[-1][1] + columns[-1][2]
    implant = "nsdm" if device == "nfet" else "psdm"
    drawing.box(implant, strips_left - IMPLANT, y0 - IMPLANT, strips_right + IMPLANT, y0 + height + IMPLANT)

    # Size the ring so that its cuts fall on whole pitches
    inner = [x0, y0 - 0.85 - RING_MARGIN, strips_right + 0.45 + RING_MARGIN, y0 + height + RING_MARGIN]
    if ring_right is not None:
        inner[2] = max(inner[2], ring_right)
    pitch = nm(cut_pitch)
    for low, high in ((0, 2), (1, 3)):
        span = nm(inner[high] - inner[low]) + nm(RING_WIDTH)
        inner[high] = inner[low] + (-(-span // pitch) * pitch - nm(RING_WIDTH)) / 1000
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)

    # Draw a second ring three cut pitches outside the first, before or after it
    if outer_ring:
        around = 3 * cut_pitch
        second = (outer[0] - around, outer[1] - around, outer[2] + around, outer[3] + around)
        if outer_ring["first"]:
            draw_ring(drawing, second, "ptap", None, outer_ring.get("bare_side"), cut_pitch, None)

    if ring == "match":
        ring = "ptap" if device == "nfet" else "ntap"
    if ring:
        draw_ring(drawing, outer, ring, ring_gap, bare_side, cut_pitch, cut_shift, bare_li)
        for kind, centre in ties:
            if kind == "left":
                drawing.box("li", inner[0] - 0.1, middle - 0.165, centre + 0.165, middle + 0.165)
            else:
                drawing.box("li", centre - 0.165, middle - 0.165, inner[2] + 0.1, middle + 0.165)

        # Tie the active gates to the ring where asked
        if gate_to_ring:
            drawing.box("li", active_left - 0.525, inner[1] - 0.1, active_left - 0.275, y0 - 0.65)

        # Strap both ends of each dummy's diffusion to the ring
        for kind, left, width in columns:
            if kind == "active":
                continue
            for end, y in ends[kind].items():
                if (kind, end) in unstrapped:
                    continue
                centre = left + width / 2
                x1, x2 = (inner[0] - 0.1, centre) if kind == "left" else (centre, inner[2] + 0.1)
                drawing.box("li", x1, y - CUT / 2 - 0.04, x2, y + CUT / 2 + 0.04)

    if outer_ring and not outer_ring["first"]:
        draw_ring(drawing, second, "ptap", None, outer_ring.get("bare_side"), cut_pitch, None)

    if nwell == "auto":
        nwell = "all" if device == "pfet" else "none"
    if nwell == "all":
        drawing.box("nwell", outer[0] - NWELL, outer[1] - NWELL, outer[2] + NWELL, outer[3] + NWELL)
    elif nwell == "inner":
        drawing.box("nwell", strips_left - NWELL, y0 - NWELL, strips_right + NWELL, y0 + height + NWELL)
    return outer


def bite_box(column, row, bite):
    """Return the box that a bite takes out of one side of a strip inside one gate"""
    _, left, width = column
    bottom, top = row
    depth, extent = bite["depth"], bite["extent"]
    low = {"bottom": bottom, "middle": (bottom + top - extent) / 2, "top": top - extent}[bite["where"]]
    x1, x2 = (left, left + depth) if bite["side"] == "left" else (left + width - depth, left + width)
    return x1, low, x2, low + extent


def strip(drawing, x1, y1, x2, y2, notches=()):
    """Draw one strip of diffusion, in bands, with each notch left out of its band"""
    steps = sorted({y1, y2, *(y for notch in notches for y in (notch[1], notch[3]))})
    for bottom, top in zip(steps, steps[1:]):
        left, right = x1, x2
        for nx1, ny1, nx2, ny2 in notches:
            if ny1 <= bottom and top <= ny2:
                left, right = (nx2, right) if nx1 <= x1 else (left, nx1)
        drawing.box("diff", left, bottom, right, top)


def gate_row(drawing, start, end, bottom, top, notches=()):
    """Draw one row of gate poly, raised from below or lowered from above over each notch"""
    steps = sorted({start, end, *(x for notch in notches for x in notch[:2])})
    for left, right in zip(steps, steps[1:]):
        low, high = bottom, top
        for x1, x2, rise, drop in notches:
            if x1 <= left and right <= x2:
                low, high = low + rise, high - drop
        drawing.box("poly", left, low, right, high)


def draw_ring(drawing, outer, kind, gap, bare_side, cut_pitch, cut_shift, bare_li=None):
    """Draw a tap ring with li and met1 over it and licon cuts along each side"""
    left, bottom, right, top = outer
    half = RING_WIDTH / 2
    sides = {
        "bottom": (left, bottom, right, bottom + RING_WIDTH),
        "top": (left, top - RING_WIDTH, right, top),
        "left": (left, bottom + RING_WIDTH, left + RING_WIDTH, top - RING_WIDTH),
        "right": (right - RING_WIDTH, bottom + RING_WIDTH, right, top - RING_WIDTH),
    }

    # Split the side that has a gap
    pieces = []
    for side, box in sides.items():
        if side != gap:
            pieces.append((side, box))
            continue
        x1, y1, x2, y2 = box
        if side in ("bottom", "top"):
            middle = (x1 + x2) / 2
            pieces += [(side, (x1, y1, middle - GAP / 2, y2)), (side, (middle + GAP / 2, y1, x2, y2))]
        else:
            middle = (y1 + y2) / 2
            pieces += [(side, (x1, y1, x2, middle - GAP / 2)), (side, (x1, middle + GAP / 2, x2, y2))]

    implant = "psdm" if kind == "ptap" else "nsdm"
    for side, box in pieces:
        for layer in ("tap",) if side == bare_li else ("tap", "li", "met1"):
            drawing.box(layer, *box)
        x1, y1, x2, y2 = box
        drawing.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    pieces = [box for _, box in pieces]

    # Place the cuts, corners with the bottom and top rows
    count_x = round((right - left - RING_WIDTH) / cut_pitch)
    count_y = round((top - bottom - RING_WIDTH) / cut_pitch)
    cuts = {
        "bottom": [(left + half + k * cut_pitch, bottom + half) for k in range(count_x + 1)],
        "top": [(left + half + k * cut_pitch, top - half) for k in range(count_x + 1)],
        "left": [(left + half, bottom + half + k * cut_pitch) for k in range(1, count_y)],
        "right": [(right - half, bottom + half + k * cut_pitch) for k in range(1, count_y)],
    }
    if cut_shift:
        side, index, delta = cut_shift
        x, y = cuts[side][index]
        cuts[side][index] = (x + delta, y) if side in ("bottom", "top") else (x, y + delta)

    for side, centres in cuts.items():
        if side == bare_side:
            continue
        for x, y in centres:
            inside = any(x1 <= x - CUT / 2 and x + CUT / 2 <= x2 and y1 <= y - CUT / 2 and y + CUT / 2 <= y2
                         for x1, y1, x2, y2 in pieces)
            if inside:
                drawing.box("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def write_matrix(path, top="matrix", **options):
    """Write one matrix in its ring as a GDS"""
    drawing = Drawing(top)
    matrix(drawing, **options)
    return drawing.write(path)


def write_inverter(path, top="inverter", nfet=None, pfet=None):
    """Write an nfet matrix with a pfet matrix above it, each in its own ring"""
    drawing = Drawing(top)
    outer = matrix(drawing, device="nfet", **(nfet or {}))
    matrix(drawing, y0=outer[3] + 3.0, device="pfet", **{"lengths": (0.5,), **(pfet or {})})
    return drawing.write(path)


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def write_biased_inverter(path, top="biased", nfet_ring="match"):
    """Write an nfet matrix in deep n-well under a pfet matrix, with a substrate ring around both"""
    drawing = Drawing(top)
    outer = matrix(drawing, device="nfet", m=3, ring=nfet_ring)

    # Wrap the nfet in deep n-well, its edge under an n-well ring with an n-tap ring in it
    hole = grown(outer, PTAP_TO_NWELL)
    deep = grown(hole, DNWELL_INSIDE)
    well = grown(deep, DNWELL_OUTSIDE)
    drawing.box("dnwell", *deep)
    for box in ((well[0], well[1], well[2], hole[1]), (well[0], hole[3], well[2], well[3]),
                (well[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], well[2], hole[3])):
        drawing.box("nwell", *box)
    draw_ring(drawing, grown(hole, NWELL + RING_WIDTH), "ntap", None, None, 0.34, None)

    # Place the pfet nwell.7 above the deep n-well, and a p-tap ring around everything
    pfet = matrix(drawing, y0=deep[3] + NWELL_TO_DNWELL + 2.0, device="pfet", m=2, lengths=(0.5,))
    around = (min(well[0], pfet[0]), well[1], max(well[2], pfet[2]), pfet[3])
    draw_ring(drawing, grown(around, 1.0), "ptap", None, None, 0.34, None)
    return drawing.write(path)


def write_nwell_near_ring(path, overlap, top="near"):
    """Write an nfet matrix with an n-well box over its ring's left side, reaching overlap into the hole"""
    drawing = Drawing(top)
    outer = matrix(drawing, device="nfet", m=2)
    inner_left = outer[0] + RING_WIDTH
    middle = (outer[1] + outer[3]) / 2
    drawing.box("nwell", outer[0], middle - 0.5, inner_left + overlap, middle + 0.5)
    return drawing.write(path)


def write_side_by_side(path, sizes=(3, 1), top="pair", **options):
    """Write two matrices next to each other, apart by more than the cluster gap"""
    drawing = Drawing(top)
    outer = matrix(drawing, m=sizes[0], **options)
    matrix(drawing, x0=outer[2] + 3.0, m=sizes[1], **options)
    return drawing.write(path)


def write_folded(path, top="folded", rows=3, m=2, missing=None, outside=None, bare=None, shift=None):
    """Write one nfet matrix folded into rows, each in its own hole of one p-tap ring polygon.

    Each row's ring shares its top side with the next row's bottom side,
    which makes the strip between the two. missing is a (row, side) whose
    dummy is left out, outside the bottom or top row, drawn apart from the
    ring, bare a strip without cuts, and shift a (strip, cut, distance) that
    moves one cut of a strip. Rows and strips count from 1 at the bottom.
    """
    drawing = Drawing(top)

    def dummies(row):
        return tuple(side for side in ("left", "right") if missing != (row, side))

    # Size every ring as a whole row's, so that the rings line up
    right = matrix(Drawing(top), m=m)[2] - RING_WIDTH

    # Stack the rows in the ring, each ring's top side the next one's bottom side
    inside = [row for row in range(1, rows + 1) if row != outside]
    boxes = []
    y0 = 0.0
    for place, row in enumerate(inside, 1):
        bare_side = "top" if bare == place else "bottom" if bare == place - 1 else None

        # Move the cut in both rings that draw the strip
        cut_shift = None
        if shift and shift[0] in (place, place - 1):
            cut_shift = ("top" if shift[0] == place else "bottom", *shift[1:])
        boxes.append(matrix(drawing, y0=y0, m=m, dummies=dummies(row), bare_side=bare_side, cut_shift=cut_shift,
                            ring_right=right))
        y0 = boxes[-1][3] + 0.85 + RING_MARGIN

    # Draw the row outside 3 um above or below the ring, with no ring of its own
    if outside:
        height = 2 * END + 2 * 0.5 + SHARED
        y0 = boxes[-1][3] + 3.0 if outside == rows else boxes[0][1] - 3.0 - height
        matrix(drawing, y0=y0, m=m, dummies=dummies(outside), ring=None)
    return drawing.write(path)


def write_ring_only(path, top="ring"):
    """Write a p-tap ring with nothing inside it"""
    drawing = Drawing(top)
    draw_ring(drawing, (0.0, 0.0, 6.81, 6.81), "ptap", None, None, 0.34, None)
    return drawing.write(path)


def write_two_tops(path):
    """Write two matrices as two unrelated top cells"""
    drawing = Drawing("first")
    matrix(drawing)
    second = drawing.layout.create_cell("second")
    second.shapes(drawing.layout.layer(*LAYERS["diff"])).insert(db.Box(0, 0, 1000, 1000))
    return drawing.write(path)


def write_empty(path):
    """Write a GDS library that holds no cell"""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(path))
    return path


def write_garbled(path, size=4096, seed=7):
    """Write random bytes under a GDS name"""
    import random

    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def write_truncated(path, source, keep=0.5):
    """Write the first part of a good GDS only"""
    data = source.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    return path
