# Nauta OTA block

from dataclasses import dataclass

import numpy

from ilistack import tech
from ilistack.geometry import Layout, check_name, snap
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.mim import MimArray
from ilistack.primitives.pair import CentroidPair

PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vpw", "vnw", "vpwx", "vnwx")

# Transistors that the extracted OTA may hold, so that each bench stays fast
DEVICE_BUDGET = 1500

# Contact areas as Magic draws them, cut and enclosure together
VIA1_AREA = tech.VIA1_SIZE + 2 * tech.MET1_ENCLOSE_VIA1
VIA2_AREA = tech.VIA2_SIZE
VIA4_AREA = 1180  # via4.1 + 2 * via4.4

# Metal widths and spacings of the block's own wiring
MET3_AREA = 240000  # met3.6, in nm2
MET4_SPACING = 300  # met4.2
MET5_WIDTH = 1600  # met5.1
LINE_WIDTH = 1000
STUB_WIDTH = tech.BUS_WIDTH

# A stack from a ring's metal 1 to a metal 4 line holds a metal 2 pad that
# covers both via 1 and via 2 with their end enclosures, and a metal 3 pad
# long enough for met3.6.
M2_PAD = (VIA2_AREA, VIA2_AREA + 2 * tech.MET2_ENCLOSE_VIA2_END)
M3_PAD = (STUB_WIDTH, -(-MET3_AREA // STUB_WIDTH) // (2 * tech.GRID) * 2 * tech.GRID + 2 * tech.GRID)

# Gaps between the parts of the block
COLUMN_GAP = 1000
STACK_GAP = 1000
LOAD_GAP = 2000
SPINE_GAP = 1000

# Ties from each load's bottom plate up to the substrate ring
TIE_MARGIN = 2000
TIE_PITCH = 2000

# Substrate straps between each inverter of a column and the pair, on metal 1
STRAP_HEIGHT = 1000
STRAP_COUNT = 3

# The column of two inverters slides against the pair by at most this much
# while the output stubs look for room between the pair's metal 3 tracks.
SLIDE_LIMIT = 8000
SEARCH_STEP = 10


@dataclass(frozen=True)
class NautaOta:
    """Six matched inverters and two MiM loads, laid out whole.

    Inv1 and Inv2 are the common-centroid pair at the centre. Inv4 and Inv6
    stand in a column on its left, Inv5 and Inv3 mirror them on its right,
    and each output's load lies below its half. Inv3 and Inv6 are cross,
    where it is given, and the inverter otherwise.
    """

    name: str
    pair: CentroidPair
    inverter: MatchedInverter
    load: MimArray
    cross: MatchedInverter = None

    def __post_init__(self):
        check_name(self.name)
        if not isinstance(self.pair, CentroidPair) or not self.pair.body_bias:
            raise ValueError(f"{self.name}: pair must be a body-biased CentroidPair, not {self.pair!r}")
        if not isinstance(self.inverter, MatchedInverter) or not self.inverter.body_bias:
            raise ValueError(f"{self.name}: inverter must be a body-biased MatchedInverter, not {self.inverter!r}")
        if not isinstance(self.load, MimArray):
            raise ValueError(f"{self.name}: load must be a MimArray, not {self.load!r}")
        if self.cross is not None and (not isinstance(self.cross, MatchedInverter) or not self.cross.body_bias):
            raise ValueError(f"{self.name}: cross must be a body-biased MatchedInverter, not {self.cross!r}")

    ports = PORTS

    def draw(self):
        return draw_ota(self)


class RoutingError(ValueError):
    pass


def moved(box, dx, dy, mirror=False):
    x0, y0, x1, y1 = box
    if mirror:
        x0, x1 = -x1, -x0
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def mirrored(box):
    return (-box[2], box[1], -box[0], box[3])


def centred(x, y, width, height):
    return (x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def apart(first, second, spacing):
    """Whether two boxes keep at least spacing between them in x or in y."""
    return (first[2] + spacing <= second[0] or second[2] + spacing <= first[0]
            or first[3] + spacing <= second[1] or second[3] + spacing <= first[1])


class Obstacles:
    """The shapes of one layer, looked up by a box"""

    def __init__(self, layout, layer):
        self.boxes = numpy.array([(r.x0, r.y0, r.x1, r.y1) for r in layout.rects if r.layer == layer],
                                 dtype=numpy.int64).reshape(-1, 4)

    def clear(self, box, spacing, own=None):
        """Whether box keeps spacing from every shape, but those that overlap own."""
        boxes = self.boxes
        near = ~((box[2] + spacing <= boxes[:, 0]) | (boxes[:, 2] + spacing <= box[0])
                 | (box[3] + spacing <= boxes[:, 1]) | (boxes[:, 3] + spacing <= box[1]))
        if own is not None:
            near &= ~((own[2] > boxes[:, 0]) & (boxes[:, 2] > own[0]) & (own[3] > boxes[:, 1]) & (boxes[:, 3] > own[1]))
        return not near.any()


class Parts:
    """The drawn layouts of the block's cells, each in its own frame"""

    def __init__(self, ota):
        self.pair = ota.pair.draw()
        self.inverter = ota.inverter.draw()
        self.cross = ota.cross.draw() if ota.cross is not None else self.inverter
        self.load = ota.load.draw()


def label_box(layout, text):
    found = [label for label in layout.labels if label.text == text]
    if len(found) != 1:
        raise RoutingError(f"{layout.name} has {len(found)} labels {text!r}, where one was expected")
    label = found[0]
    return (label.x0, label.y0, label.x1, label.y1)


def side_x(ring, side):
    outer, inner = ring
    return snap((outer[0] + inner[0]) // 2) if side < 0 else snap((outer[2] + inner[2]) // 2)


def draw_ota(ota):
    layout = Layout(ota.name)
    parts = Parts(ota)
    pair, inverter, load = parts.pair, parts.inverter, parts.load

    # Place the pair on the axis
    pbox = pair.bbox()
    if pbox[0] != -pbox[2]:
        raise RoutingError(f"{pair.name} is not centred on x = 0: {pbox}")
    layout.place(pair)

    # Place the columns beside it, Inv4 under Inv6 on the left, their outlines on the pair's side in line
    cross = parts.cross
    for cell in (inverter, cross):
        if cell.rings["vss"][0] != cell.bbox():
            raise RoutingError(f"{cell.name}'s substrate ring is not its outline")
    lower_box, upper_box = inverter.bbox(), cross.bbox()
    lower_x = pbox[0] - COLUMN_GAP - lower_box[2]
    upper_x = pbox[0] - COLUMN_GAP - upper_box[2]

    # Share one side of the substrate ring where the two outlines are equally wide
    pitch = lower_box[3] - upper_box[1]
    if lower_box[2] - lower_box[0] == upper_box[2] - upper_box[0]:
        pitch -= tech.RING_WIDTH
    else:
        pitch += STACK_GAP
    pair_ring = pair.rings["vss"][0]
    centre = snap((pair_ring[1] + pair_ring[3]) // 2 - (lower_box[1] + upper_box[3] + pitch) // 2)

    # Slide the column until the output stubs find room between the pair's tracks
    stubs = None
    for slide in sorted(range(-SLIDE_LIMIT, SLIDE_LIMIT + 1, SEARCH_STEP), key=lambda value: (abs(value), value)):
        stubs = stub_places(pair, (inverter, lower_x, centre + slide), (cross, upper_x, centre + slide + pitch))
        if stubs:
            lower_y = centre + slide
            break
    if not stubs:
        raise RoutingError(f"{ota.name}: no place of the columns gives the output stubs room between the pair's tracks")
    upper_y = lower_y + pitch
    places = {"inv4": (inverter, lower_x, lower_y, False), "inv6": (cross, upper_x, upper_y, False),
              "inv5": (inverter, -lower_x, lower_y, True), "inv3": (cross, -upper_x, upper_y, True)}
    for cell, x, y, mirror in places.values():
        layout.place(cell, x, y, mirror=mirror)

    def rings(name, net):
        cell, x, y, mirror = places[name]
        outer, inner = cell.rings[net]
        return moved(outer, x, y, mirror), moved(inner, x, y, mirror)

    def trunk(name, net):
        cell, x, y, mirror = places[name]
        return moved(label_box(cell, net), x, y, mirror)

    # Draw the output stubs on metal 3 and drop them onto the trunks
    ends = end_trunks(pair)
    outputs = {}
    for mirror in (False, True):
        for name, (y, targets, end) in stubs.items():
            cell = {"inv4": "inv5", "inv6": "inv3"}[name[:4]] if mirror else name[:4]
            trunks = [trunk(cell, net) for net in targets]
            end_x = -ends[SWAPPED[end]][0] if mirror else ends[end][0]
            far = -ends["y2"][0] if mirror else ends["y2"][0]
            xs = [(box[0] + box[2]) // 2 for box in trunks] + [end_x]
            low, high = min(xs + [far]), max(xs + [far])
            stub = (low - STUB_WIDTH // 2, y - STUB_WIDTH // 2, high + STUB_WIDTH // 2, y + STUB_WIDTH // 2)
            layout.add("m3", *stub)
            for x in xs:
                drop_via2(layout, x, y)
            net = output_net(name, mirror)
            outputs.setdefault(net, []).append(stub)

    # Close the substrate between each inverter of a column and the pair with metal 1 straps
    pring = pair.rings["vss"][0]
    for name in places:
        ring = rings(name, "vss")[0]
        bottom = max(ring[1], pring[1]) + tech.RING_WIDTH
        top = min(ring[3], pring[3]) - tech.RING_WIDTH - STRAP_HEIGHT
        x0, x1 = (pring[2], ring[0]) if places[name][3] else (ring[2], pring[0])
        for index in range(STRAP_COUNT):
            y = snap(bottom + index * (top - bottom) // (STRAP_COUNT - 1))
            layout.add("m1", x0 - tech.RING_WIDTH, y, x1 + tech.RING_WIDTH, y + STRAP_HEIGHT)

    # Place the loads below, each centred under its output's drop to metal 5
    outn_stub = outputs["outn"][0]
    drop_x = snap((pbox[0] - COLUMN_GAP // 2))
    core_bottom = min(r.y0 for r in layout.rects)
    lbox = load.bbox()
    load_y = core_bottom - LOAD_GAP - lbox[3]
    load_x = snap(drop_x - (lbox[0] + lbox[2]) // 2)
    layout.place(load, load_x, load_y)
    layout.place(load, -load_x, load_y, mirror=True)
    sheet = moved(lbox, load_x, load_y)

    # Lift each output from its stub to metal 5 and bring it down onto its load's top plate
    for mirror in (False, True):
        x = -drop_x if mirror else drop_x
        y = (outn_stub[1] + outn_stub[3]) // 2
        layout.add("via3", *centred(x, y, tech.VIA3_AREA, tech.VIA3_AREA))
        layout.add("m4", *centred(x, y, VIA4_AREA, VIA4_AREA))
        layout.add("via4", *centred(x, y, VIA4_AREA, VIA4_AREA))
        plate_y = snap((sheet[1] + sheet[3]) // 2)
        layout.add("via4", *centred(x, plate_y, VIA4_AREA, VIA4_AREA))
        layout.add("m5", x - MET5_WIDTH // 2, plate_y - MET5_WIDTH // 2, x + MET5_WIDTH // 2, y + MET5_WIDTH // 2)

    # Tie each load's bottom plate to the substrate ring of the inverter above it
    ring_outer, ring_inner = rings("inv4", "vss")
    trunk_box = trunk("inv4", "vss")
    x0 = max(sheet[0], ring_outer[0]) + TIE_MARGIN
    x1 = min(sheet[2], ring_outer[2]) - TIE_MARGIN
    y = snap((ring_outer[1] + ring_inner[1]) // 2)
    ties = [x for x in range(x0, x1 + 1, TIE_PITCH) if apart(centred(x, y, *M2_PAD), trunk_box, tech.MET2_SPACING)]
    if not ties:
        raise RoutingError(f"{ota.name}: no room to tie a load to the substrate ring")
    for sign in (1, -1):
        for x in ties:
            layout.add("via1", *centred(sign * x, y, VIA1_AREA, VIA1_AREA))
            layout.add("m2", *centred(sign * x, y, *M2_PAD))
            layout.add("via2", *centred(sign * x, y, VIA2_AREA, VIA2_AREA))
        strap = (min(ties) - M3_PAD[0] // 2, sheet[3] - tech.BUS_WIDTH, max(ties) + M3_PAD[0] // 2, y + M3_PAD[0] // 2)
        layout.add("m3", *(strap if sign > 0 else mirrored(strap)))

    # Run the supply and well lines on metal 4 across the block, each dropped onto its rings and trunks
    core = layout.bbox()
    left = core[0] - SPINE_GAP - STUB_WIDTH
    lines = {}

    def ring_drops(names, net):
        found = []
        for name in names:
            ring = rings(name, net) if name != "pair" else (pair.rings[net][0], pair.rings[net][1])
            for side in (-1, 1):
                found.append((side_x(ring, side), ring[1][1], ring[1][3], None))
        return found

    def window(*boxes):
        return max(box[1] for box in boxes), min(box[3] for box in boxes)

    pair_supply = [moved(box, 0, 0) for box in supply_trunks(pair)]
    plans = [
        ("vss", ring_drops(("inv4", "inv5"), "vss"), window(rings("inv4", "vss")[1], pair.rings["vss"][1])),
        ("vpw", ring_drops(("inv4", "inv5", "pair"), "vpw"), window(rings("inv4", "vpw")[1], pair.rings["vpw"][1])),
        ("vdd", ring_drops(("inv4", "inv5", "pair"), "vdd"), window(rings("inv4", "vdd")[1], pair.rings["vdd"][1])),
        ("vnw", ring_drops(("inv4", "inv5"), "vnw"), window(rings("inv4", "vnw")[1])),
        ("vnw_pair", ring_drops(("pair",), "vnw"), window(pair.rings["vnw"][1])),
        ("vdd_upper", ring_drops(("inv6", "inv3"), "vdd")
         + [((box[0] + box[2]) // 2, box[1], box[3], box) for box in pair_supply],
         window(rings("inv6", "vdd")[1], *pair_supply)),
        ("vpwx", ring_drops(("inv6", "inv3"), "vpw"), window(rings("inv6", "vpw")[1])),
        ("vnwx", ring_drops(("inv6", "inv3"), "vnw"), window(rings("inv6", "vnw")[1])),
    ]
    for net, drops, (low, high) in plans:
        y = line_place(layout, drops, low, high, left)
        if y is None:
            raise RoutingError(f"{ota.name}: no room for the {net} line between y = {low} and {high}")
        line = (left, y - LINE_WIDTH // 2, -left, y + LINE_WIDTH // 2)
        layout.add("m4", *line)
        for x, _, _, _ in drops:
            drop_stack(layout, x, y)
        lines[net] = line

    # Join the pair's n-well line to the inverters' with a metal 3 spine at each edge
    for x in (left + STUB_WIDTH // 2, -left - STUB_WIDTH // 2):
        ys = [(lines[net][1] + lines[net][3]) // 2 for net in ("vnw", "vnw_pair")]
        layout.add("m3", x - STUB_WIDTH // 2, min(ys) - M3_PAD[1] // 2, x + STUB_WIDTH // 2, max(ys) + M3_PAD[1] // 2)
        for y in ys:
            layout.add("via3", *centred(x, y, tech.VIA3_AREA, tech.VIA3_AREA))

    # Label the ports
    layout.label("inp", "m2", *label_box(pair, "a1"))
    inn = label_box(pair, "a2")
    layout.label("inn", "m2", *mirrored(inn))
    layout.label("outp", "m3", *mirrored(outputs["outn"][0]))
    layout.label("outn", "m3", *outputs["outn"][0])
    for net in ("vdd", "vss", "vpw", "vnw", "vpwx", "vnwx"):
        layout.label(net, "m4", *lines[net])
    return layout


SWAPPED = {"y1": "y2", "y2": "y1"}


def output_net(stub, mirror):
    net = {"inv4_y": "outn", "inv6_y": "outn", "inv6_a": "outp"}[stub]
    return {"outn": "outp", "outp": "outn"}[net] if mirror else net


def end_trunks(pair):
    """The x of each net's end trunk on the pair's left and right, in the pair's frame."""
    found = {}
    for net in ("a1", "a2", "y1", "y2"):
        box = label_box(pair, net)
        x = (box[0] + box[2]) // 2
        found[net] = (x, -x)
    return found


def supply_trunks(pair):
    box = label_box(pair, "vdd")
    return [box, mirrored(box)]


def drop_via2(layout, x, y):
    layout.add("via2", *centred(x, y, VIA2_AREA, VIA2_AREA))
    layout.add("m2", *centred(x, y, *M2_PAD))


def drop_stack(layout, x, y):
    layout.add("via1", *centred(x, y, VIA1_AREA, VIA1_AREA))
    layout.add("m1", *centred(x, y, tech.RING_WIDTH, VIA1_AREA + 2 * 30))
    layout.add("m2", *centred(x, y, *M2_PAD))
    layout.add("via2", *centred(x, y, VIA2_AREA, VIA2_AREA))
    layout.add("m3", *centred(x, y, *M3_PAD))
    layout.add("via3", *centred(x, y, tech.VIA3_AREA, tech.VIA3_AREA))


def stub_places(pair, lower, upper):
    """Return the y of each output stub, or None where a stub finds no room.

    lower and upper are Inv4's and Inv6's layout with its place (x, y).
    Each stub is (y, the inverter's trunks it drops onto, the pair's end trunk).
    """
    ends = end_trunks(pair)
    m3 = [(r.x0, r.y0, r.x1, r.y1) for r in pair.rects if r.layer == "m3"]
    reach_x1 = max(ends[net][0] for net in ends) + STUB_WIDTH
    nets = {net: label_box(pair, net) for net in ("y1", "y2")}

    def windows(cell):
        # Keep each via 2 clear of the supply trunk beside it and of the via 1 at the trunk's end
        a, y, vdd = (label_box(cell, net) for net in ("a", "y", "vdd"))
        landing = tech.VIA1_LANDING // 2 + VIA2_AREA // 2 + 10
        top = vdd[1] - tech.MET2_SPACING - M2_PAD[1] // 2
        return (y[1] + landing + VIA1_AREA // 2, top), (a[1] + landing + VIA1_AREA // 2, top)

    def first(place, window, end, avoid=None):
        cell, x, shift = place
        a, y = label_box(cell, "a"), label_box(cell, "y")
        reach_x0 = x + min(a[0], y[0]) - STUB_WIDTH
        low, high = window
        trunk = nets[end]
        for at in range(snap(high), low - 1, -SEARCH_STEP):
            if avoid is not None and abs(at + shift - avoid) < STUB_WIDTH + tech.MET3_SPACING:
                continue
            stub = (reach_x0, at + shift - STUB_WIDTH // 2, reach_x1, at + shift + STUB_WIDTH // 2)
            if (trunk[1] + M2_PAD[1] // 2 <= at + shift <= trunk[3] - M2_PAD[1] // 2
                    and all(apart(stub, box, tech.MET3_SPACING) for box in m3)):
                return at + shift
        return None

    lower_output, _ = windows(lower[0])
    upper_output, upper_gate = windows(upper[0])
    below = first(lower, lower_output, "y1")
    above = first(upper, upper_output, "y1")
    if below is None or above is None:
        return None
    cross = first(upper, upper_gate, "y2", avoid=above)
    if cross is None:
        return None
    return {"inv4_y": (below, ("a", "y"), "y1"), "inv6_y": (above, ("y",), "y1"), "inv6_a": (cross, ("a",), "y2")}


def line_place(layout, drops, low, high, left):
    """Return the y nearest the window's middle where a line and all its drop stacks fit, or None."""
    m2 = Obstacles(layout, "m2")
    m3 = Obstacles(layout, "m3")
    m4 = Obstacles(layout, "m4")
    middle = snap((low + high) // 2)
    half = max(M3_PAD[1], M2_PAD[1]) // 2 + tech.MET3_SPACING
    candidates = sorted(range(snap(low) + half, high - half, SEARCH_STEP), key=lambda y: (abs(y - middle), y))
    for y in candidates:
        line = (left, y - LINE_WIDTH // 2, -left, y + LINE_WIDTH // 2)
        if not m4.clear(line, MET4_SPACING):
            continue
        ok = True
        for x, bottom, top, target in drops:
            if not bottom + half <= y <= top - half:
                ok = False
                break
            if not (m2.clear(centred(x, y, *M2_PAD), tech.MET2_SPACING, target)
                    and m3.clear(centred(x, y, *M3_PAD), tech.MET3_SPACING)):
                ok = False
                break
        if ok:
            return y
    return None
