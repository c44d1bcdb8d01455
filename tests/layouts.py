"""Synthetic matrix layouts for the layout check tests"""

import klayout.db as db

# Kit layers, drawn apart from the checker's own table
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "met1": (68, 20),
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
           dummies=("left", "right"), dummy_widths=(None, None), joined=(), untied=(),
           ring="match", ring_gap=None, bare_side=None, cut_pitch=0.34, cut_shift=None,
           series_contact=False, short_dummy=None, nwell="auto", reverse=False):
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
    for _ in range(m):
        columns.append(("active", x, w))
        x += w + ACTIVE_SPACE
    x += DUMMY_SPACE - ACTIVE_SPACE
    if "right" in dummies:
        width = dummy_widths[1] or w
        columns.append(("right", x, width))

    # Draw the strips and their end contacts
    for kind, left, width in (reversed(columns) if reverse else columns):
        top = y0 + height
        if kind == short_dummy:
            top = rows[-2][1] + END
        drawing.box("diff", left, y0, left + width, top)
        drawing.cut(left + width / 2, y0 + END / 2)
        drawing.cut(left + width / 2, top - END / 2)

    active = [column for column in columns if column[0] == "active"]
    active_left = active[0][1]
    active_right = active[-1][1] + active[-1][2]

    # Draw the shared gates, their joins and the gate contact below
    for bottom, top in rows:
        drawing.box("poly", active_left - 0.5, bottom, active_right + 0.5, top)
    drawing.box("poly", active_left - 0.5, y0 - 0.75, active_left - 0.3, row_top)
    drawing.box("poly", active_right + 0.3, row_bottom, active_right + 0.5, row_top)
    drawing.box("poly", active_left - 0.6, y0 - 0.85, active_left - 0.2, y0 - 0.45)
    drawing.cut(active_left - 0.4, y0 - 0.65)

    if series_contact and p > 1:
        drawing.cut(active_left + w / 2, (rows[0][1] + rows[1][0]) / 2)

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
    pitch = nm(cut_pitch)
    for low, high in ((0, 2), (1, 3)):
        span = nm(inner[high] - inner[low]) + nm(RING_WIDTH)
        inner[high] = inner[low] + (-(-span // pitch) * pitch - nm(RING_WIDTH)) / 1000
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)

    if ring == "match":
        ring = "ptap" if device == "nfet" else "ntap"
    if ring:
        draw_ring(drawing, outer, ring, ring_gap, bare_side, cut_pitch, cut_shift)
        for kind, centre in ties:
            if kind == "left":
                drawing.box("li", inner[0] - 0.1, middle - 0.165, centre + 0.165, middle + 0.165)
            else:
                drawing.box("li", centre - 0.165, middle - 0.165, inner[2] + 0.1, middle + 0.165)

    if nwell == "auto":
        nwell = "all" if device == "pfet" else "none"
    if nwell == "all":
        drawing.box("nwell", outer[0] - NWELL, outer[1] - NWELL, outer[2] + NWELL, outer[3] + NWELL)
    elif nwell == "inner":
        drawing.box("nwell", strips_left - NWELL, y0 - NWELL, strips_right + NWELL, y0 + height + NWELL)
    return outer


def draw_ring(drawing, outer, kind, gap, bare_side, cut_pitch, cut_shift):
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
            pieces.append(box)
            continue
        x1, y1, x2, y2 = box
        if side in ("bottom", "top"):
            middle = (x1 + x2) / 2
            pieces += [(x1, y1, middle - GAP / 2, y2), (middle + GAP / 2, y1, x2, y2)]
        else:
            middle = (y1 + y2) / 2
            pieces += [(x1, y1, x2, middle - GAP / 2), (x1, middle + GAP / 2, x2, y2)]

    implant = "psdm" if kind == "ptap" else "nsdm"
    for box in pieces:
        for layer in ("tap", "li", "met1"):
            drawing.box(layer, *box)
        x1, y1, x2, y2 = box
        drawing.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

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
