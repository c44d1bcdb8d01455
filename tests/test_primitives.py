# Primitive parameters and drawing

import dataclasses
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ilistack import build, cells, check_layout, tech
from ilistack.geometry import Layout
from ilistack.primitives.guard_ring import GuardRing
from ilistack.primitives.inverter import MatchedInverter, aspect, folded, near_square
from ilistack.primitives.matrix import MatrixTransistor, balanced, reached
from ilistack.primitives.mim import MimArray
from ilistack.primitives.resistor import XhighPoSegment
from ilistack.primitives.ring import GROWTH_LIMIT, draw_ring

sys.path.insert(0, str(Path(__file__).parent))
import layouts  # noqa: E402

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def nmatrix(**changes):
    values = dict(name="n", device="nfet_01v8_lvt", w=1.0, l=0.5, columns=2, series=2)
    values.update(changes)
    return MatrixTransistor(**values)


def pmatrix(**changes):
    values = dict(name="p", device="pfet_01v8_lvt", w=1.0, l=0.35, columns=2, series=2)
    values.update(changes)
    return MatrixTransistor(**values)


# Bad parameters

@pytest.mark.parametrize("changes, message", [
    (dict(l=0.345), "outside the pfet_01v8_lvt model bins"),
    (dict(l=0.3), "outside the pfet_01v8_lvt model bins"),
    (dict(w=0.415), "smallest"),
    (dict(columns=0), "at least 1"),
    (dict(series=0), "at least 1"),
    (dict(columns=1.5), "whole number"),
    (dict(w=1.0025), "off the 5 nm grid"),
    (dict(l=0.3525), "off the 5 nm grid"),
    (dict(device="nokit_pfet"), "device must be"),
])
def test_bad_pfet_matrix_is_refused(changes, message):
    print(f"refusing pfet matrix {changes}")
    with pytest.raises(ValueError, match=message):
        pmatrix(**changes)


@pytest.mark.parametrize("changes, message", [
    (dict(w=0.415), "smallest"),
    (dict(l=0.145), "outside"),
    (dict(l=20.205), "outside"),
    (dict(series=-1), "at least 1"),
])
def test_bad_nfet_matrix_is_refused(changes, message):
    print(f"refusing nfet matrix {changes}")
    with pytest.raises(ValueError, match=message):
        nmatrix(**changes)


def test_sizes_at_each_limit_are_taken():
    print("taking sizes at each limit")
    assert pmatrix(l=0.35).l_nm == 350
    assert pmatrix(w=0.42).w_nm == 420
    assert nmatrix(l=0.15).l_nm == 150
    assert nmatrix(columns=1, series=1).gate_area_um2 == pytest.approx(0.5)


def test_bad_cell_writes_no_file(tmp_path, monkeypatch):
    print("building with a bad cell in the list")
    bad = MatrixTransistor.__new__(MatrixTransistor)
    object.__setattr__(bad, "name", "bad")
    object.__setattr__(bad, "device", "pfet_01v8_lvt")
    object.__setattr__(bad, "w", 1.0)
    object.__setattr__(bad, "l", 0.345)
    object.__setattr__(bad, "columns", 2)
    object.__setattr__(bad, "series", 2)
    object.__setattr__(bad, "dummies", True)
    monkeypatch.setattr(build.cells, "CELLS", (nmatrix(), bad))
    monkeypatch.setattr(build.cells, "MATRICES", (nmatrix(), bad))
    with pytest.raises(ValueError):
        build.build(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_inverter_takes_one_matrix_of_each_kind():
    print("refusing swapped inverters")
    with pytest.raises(ValueError, match="nfet matrix as nmos"):
        MatchedInverter("inv", pmatrix(), nmatrix())


# Ring parameters

def test_ring_refuses_bad_boxes():
    print("refusing bad ring boxes")
    layout = Layout("ring")
    with pytest.raises(ValueError, match="empty box"):
        draw_ring(layout, (0, 0, 0, 1000))
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        draw_ring(layout, (0, 0, 1002, 1000))
    with pytest.raises(ValueError, match="licon.1"):
        draw_ring(layout, (0, 0, 1000, 1000), width=165)
    with pytest.raises(ValueError, match="tap type"):
        draw_ring(layout, (0, 0, 1000, 1000), tap="x")
    assert layout.rects == []


# Drawn geometry before Magic

def test_matrix_draws_columns_and_dummies():
    print("drawing a 3 x 2 nfet matrix")
    layout = nmatrix(columns=3, series=2).draw()
    columns = [r for r in layout.rects if r.layer == "ndiff"]
    gates = [r for r in layout.rects if r.layer == "nfetlvt"]
    assert len(columns) == 3 + 2
    assert len(gates) == (3 + 2) * 2
    assert all(g.height == 500 and g.width == 1000 for g in gates)
    xs = sorted(c.x0 for c in columns)
    assert xs[1] - xs[0] > tech.DIFF_SPACING + 1000
    assert layout.ports == ["d", "g", "s", "b"]


def test_pfet_matrix_sits_in_nwell():
    print("drawing a pfet matrix")
    layout = pmatrix().draw()
    wells = [r for r in layout.rects if r.layer == "nwell"]
    assert len(wells) == 1
    x0, y0, x1, y1 = layout.bbox({r.layer for r in layout.rects} - {"nwell"})
    assert wells[0].x0 <= x0 - tech.NWELL_ENCLOSE_NTAP and wells[0].y1 >= y1 + tech.NWELL_ENCLOSE_NTAP


def test_inverter_labels_its_ports():
    print("drawing the matched inverter")
    layout = MatchedInverter("inv", nmatrix(columns=4), pmatrix(columns=2)).draw()
    assert layout.ports == ["a", "y", "vdd", "vss"]
    assert all(label.layer == "m2" for label in layout.labels)


# Drawn geometry helpers

def spacing(a, b):
    """Return the edge-to-edge distance of two boxes, 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def pieces(layout, layer):
    """Return the boxes of one layer, joined into groups of touching boxes."""
    boxes = [(r.x0, r.y0, r.x1, r.y1) for r in layout.rects if r.layer == layer]
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(spacing(box, other) == 0 for other in group)]
        merged = [box] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def closest(groups):
    return min(spacing(a, b) for i, one in enumerate(groups) for two in groups[i + 1:]
               for a in one for b in two)


def subtract(box, cut):
    # Return the parts of box outside cut.
    x0, y0, x1, y1 = box
    c0, d0, c1, d1 = cut
    if c0 >= x1 or c1 <= x0 or d0 >= y1 or d1 <= y0:
        return [box]
    parts = [(x0, y0, x1, d0), (x0, d1, x1, y1),
             (x0, max(y0, d0), c0, min(y1, d1)), (c1, max(y0, d0), x1, min(y1, d1))]
    return [p for p in parts if p[2] > p[0] and p[3] > p[1]]


def out_of_reach(layout, reach=tech.TAP_REACH):
    """Return the diffusion that lies farther than reach from every tap contact, growing squares as Magic does."""
    taps = [(r.x0 - reach, r.y0 - reach, r.x1 + reach, r.y1 + reach)
            for r in layout.rects if r.layer in ("psc", "nsc")]
    left = [(r.x0, r.y0, r.x1, r.y1) for r in layout.rects if r.layer in ("ndiff", "pdiff")]
    for tap in taps:
        left = [part for box in left for part in subtract(box, tap)]
    return left


# Metal 1 stripes

@pytest.mark.parametrize("columns, series, l", [(1, 1, 0.15), (3, 1, 0.15), (2, 2, 0.15), (2, 1, 0.155)])
def test_stripes_keep_metal1_spacing(columns, series, l):
    print(f"drawing an nfet matrix of {columns} x {series} at L = {l} um")
    layout = nmatrix(columns=columns, series=series, l=l).draw()
    stripes = layout.stripes
    gap = stripes["d"][1] - stripes["s"][3]
    print(f"source to drain stripe {gap} nm, m1.2 {tech.MET1_SPACING} nm")
    assert gap >= tech.MET1_SPACING

    # Count the nets on metal 1 and their closest approach
    groups = pieces(layout, "m1")
    assert len(groups) == 4
    assert closest(groups) >= tech.MET1_SPACING


# Tap strips and latch-up reach

@pytest.mark.parametrize("device, w, l, columns, series, strips", [
    (NFET, 2.0, 3.0, 20, 10, 1),
    (PFET, 2.0, 3.0, 24, 10, 2),
    (NFET, 0.42, 3.0, 36, 10, 0),
    (NFET, 0.42, 3.0, 37, 10, 1),
    (NFET, 2.0, 12.87, 20, 2, 0),
    (NFET, 2.0, 12.875, 20, 2, 1),
    (NFET, 13.23, 15.0, 2, 2, 1),
    (NFET, 8.44, 15.0, 1, 2, 0),
    (PFET, 13.23, 15.0, 3, 2, 2),
    (PFET, 2.0, 4.0, 24, 2, 0),
])
def test_every_diffusion_is_within_reach_of_a_tap(device, w, l, columns, series, strips):
    print(f"drawing a {device} matrix of {columns} x {series} units of {w} / {l} um")
    matrix = MatrixTransistor("m", device, w=w, l=l, columns=columns, series=series)
    layout = matrix.draw()
    outer, inner = layout.ring
    contact = "psc" if device == NFET else "nsc"
    inside = [r for r in layout.rects if r.layer == contact
              and r.x0 > inner[0] and r.x1 < inner[2] and r.y0 > inner[1] and r.y1 < inner[3]]
    print(f"{len(inside)} tap strip(s) in groups of {matrix.group_sizes()}")
    assert len(inside) == strips

    # Tie each strip to the ring's top on li
    for cut in inside:
        assert any(r.layer == "li" and r.x0 <= cut.x0 and r.x1 >= cut.x1 and r.y0 < cut.y0
                   and r.y1 >= inner[3] for r in layout.rects)

    # Leave no diffusion out of reach
    assert out_of_reach(layout) == []


def test_reach_check_finds_a_far_diffusion():
    print("drawing a tall array with its strips taken out")
    layout = nmatrix(w=2.0, l=3.0, columns=20, series=10).draw()
    outer, inner = layout.ring
    strips = [r for r in layout.rects if r.layer == "psc" and r.x0 > inner[0] and r.x1 < inner[2]
              and r.y0 > inner[1] and r.y1 < inner[3]]
    assert len(strips) == 1
    layout.rects = [r for r in layout.rects if r not in strips]
    far = out_of_reach(layout)
    print(f"{len(far)} piece(s) of diffusion out of reach")
    assert far and all(strips[0].x0 - 14000 < box[0] < strips[0].x1 + 14000 for box in far)


def test_group_split_is_mirrored():
    print("splitting columns into groups both ways round")
    assert balanced(7, 3) == [2, 3, 2]
    assert balanced(8, 3) == [3, 3, 2]
    for w in (2000, 6000, 9000):
        assert reached(w, [1, 4]) == reached(w, [4, 1])
    assert reached(2000, [10, 10])
    assert not reached(2000, [11, 9]) and not reached(2000, [9, 11])


@pytest.mark.parametrize("device, w, l, columns, bound", [
    (NFET, 13.235, 15.0, 2, "13.23"),
    (NFET, 8.445, 15.0, 1, "8.44"),
    (PFET, 13.235, 15.0, 3, "13.23"),
    (NFET, 30.0, 15.0, 4, "13.23"),
])
def test_unreachable_matrix_is_refused(device, w, l, columns, bound):
    print(f"refusing {columns} column(s) of {w} / {l} um x 2")
    rule = "LU.2" if device == NFET else "LU.3"
    with pytest.raises(ValueError, match=rf"{rule}.*W at most {bound} um, or columns at most 26.535 um tall"):
        MatrixTransistor("m", device, w=w, l=l, columns=columns, series=2)


def test_matrix_at_each_reach_bound_is_taken():
    print("taking the widest unit of a tall column and the tallest column of a wide unit")
    assert MatrixTransistor("m", NFET, w=13.23, l=15.0, columns=2, series=2).group_sizes() == [1, 1]
    assert MatrixTransistor("m", NFET, w=30.0, l=12.87, columns=4, series=2).group_sizes() == [4]
    with pytest.raises(ValueError, match="LU.2"):
        MatrixTransistor("m", NFET, w=30.0, l=12.875, columns=4, series=2)


def test_unreachable_cell_writes_no_file(tmp_path, monkeypatch):
    print("building with a matrix that no tap strip can reach")
    bad = MatrixTransistor.__new__(MatrixTransistor)
    for key, value in dict(name="bad", device=NFET, w=20.0, l=15.0, columns=2, series=2).items():
        object.__setattr__(bad, key, value)
    monkeypatch.setattr(build.cells, "CELLS", (nmatrix(), bad))
    monkeypatch.setattr(build.cells, "MATRICES", (nmatrix(), bad))
    with pytest.raises(ValueError, match="LU.2"):
        build.build(tmp_path)
    assert list(tmp_path.iterdir()) == []


# Inverter trunks

@pytest.mark.parametrize("nmos, pmos", [
    (dict(w=2.0, l=0.5, columns=8, series=2), dict(w=0.42, l=0.35, columns=1, series=1)),
    (dict(w=0.42, l=0.15, columns=1, series=1), dict(w=2.0, l=0.5, columns=8, series=2)),
    (dict(w=0.42, l=0.15, columns=1, series=1), dict(w=0.42, l=0.35, columns=1, series=1)),
    (dict(w=0.42, l=0.15, columns=1, series=1), dict(w=0.42, l=0.35, columns=1, series=4)),
])
def test_inverter_of_a_narrow_matrix_is_drawn(nmos, pmos):
    print(f"drawing an inverter of nfet {nmos} and pfet {pmos}")
    layout = MatchedInverter("inv", nmatrix(**nmos), pmatrix(**pmos)).draw()

    # Keep four nets on metal 2 and eight on metal 1, each apart by its spacing rule
    trunks = pieces(layout, "m2")
    assert len(trunks) == 4
    assert closest(trunks) >= tech.MET2_SPACING
    stripes = pieces(layout, "m1")
    assert len(stripes) == 8
    assert closest(stripes) >= tech.MET1_SPACING

    # Land every via 1 on metal 1 and metal 2
    for via in (r for r in layout.rects if r.layer == "via1"):
        for layer in ("m1", "m2"):
            assert any(r.layer == layer and r.x0 <= via.x0 and r.x1 >= via.x1 and r.y0 <= via.y0
                       and r.y1 >= via.y1 for r in layout.rects)


# Body-biased inverter, drawn

def biased(nmos=None, pmos=None, name="inv"):
    n = nmatrix(name=f"{name}_n", **(nmos or {}))
    p = pmatrix(name=f"{name}_p", **(pmos or {}))
    return MatchedInverter(name, n, p, body_bias=True)


def test_plain_inverter_is_drawn_alike_with_body_bias_false():
    print("drawing the plain inverter with and without body_bias=False")
    default = MatchedInverter("inv", nmatrix(columns=4), pmatrix(columns=2)).draw()
    explicit = MatchedInverter("inv", nmatrix(columns=4), pmatrix(columns=2), body_bias=False).draw()
    assert default.rects == explicit.rects
    assert default.labels == explicit.labels
    assert not any(r.layer == "dnwell" for r in explicit.rects)
    assert explicit.ports == ["a", "y", "vdd", "vss"]


def test_biased_inverter_labels_six_ports_on_metal():
    print("drawing a body-biased inverter")
    inverter = biased(dict(columns=4), dict(columns=2))
    layout = inverter.draw()
    assert layout.ports == ["a", "y", "vdd", "vss", "vpw", "vnw"] == list(inverter.ports)
    assert {label.layer for label in layout.labels} <= {"m1", "m2"}
    assert sum(r.layer == "dnwell" for r in layout.rects) == 1


@pytest.mark.parametrize("value", [1, 0, "yes", None])
def test_body_bias_takes_a_bool_only(value):
    print(f"refusing body_bias={value!r}")
    with pytest.raises(ValueError, match="body_bias must be True or False"):
        MatchedInverter("inv", nmatrix(), pmatrix(), body_bias=value)


def test_biased_inverter_changed_after_construction_writes_no_file(tmp_path):
    print("building a body-biased inverter whose body_bias became a string")
    inverter = biased()
    object.__setattr__(inverter, "body_bias", "yes")
    with pytest.raises(ValueError, match="body_bias"):
        build.build_cells([inverter], tmp_path)
    assert list(tmp_path.iterdir()) == []


# Body-biased inverter, built
# A wide nfet under a narrow pfet and the other way round, so that each well sets the substrate ring's
# sides once, and a tall nfet with an inner tap strip.

BUILT = {
    "bias_wide_n": biased(dict(w=6.0, l=2.0, columns=4, series=1), dict(w=6.0, l=4.0, columns=1, series=1),
                          "bias_wide_n"),
    "bias_wide_p": biased(dict(w=0.42, l=0.15, columns=1, series=1), dict(w=6.0, l=2.0, columns=8, series=2),
                          "bias_wide_p"),
    "bias_tall": biased(dict(w=2.0, l=3.0, columns=20, series=10), dict(w=1.0, l=0.5, columns=2, series=2),
                        "bias_tall"),
    "plain": MatchedInverter("plain", nmatrix(name="plain_n", columns=4), pmatrix(name="plain_p", columns=2)),
}

# Text layers of metal 1 and metal 2 that Magic writes labels on
GDS = layouts.LAYERS
LABEL_LAYERS = {68: "met1", 69: "met2"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the built GDS cannot be checked")
    folder = tmp_path_factory.mktemp("bias")
    print(f"building {len(BUILT)} inverters into {folder}")
    build.build_cells(list(BUILT.values()), folder)
    return folder


class Built:
    """One built GDS, flattened and merged by layer"""

    def __init__(self, folder, name):
        self.path = folder / "gds" / f"{name}.gds"
        self.layout = db.Layout()
        self.layout.read(str(self.path))
        self.top = self.layout.top_cell()
        self.regions = {}
        for layer, (number, datatype) in GDS.items():
            index = self.layout.find_layer(db.LayerInfo(number, datatype))
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = region.merged()

    def __getitem__(self, layer):
        return self.regions[layer]

    def nm(self, value):
        return round(value * self.layout.dbu * 1000)

    def labels(self):
        """Return each label's text with the metal it sits on, or None where no metal lies under it"""
        found = {}
        for info in self.layout.layer_infos():
            metal = LABEL_LAYERS.get(info.layer)
            if metal is None or (info.layer, info.datatype) == GDS[metal]:
                continue
            index = self.layout.find_layer(info)
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    point = db.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1,
                                   shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1)
                    over = not self[metal].interacting(db.Region(point)).is_empty()
                    found.setdefault(shape.text.string, set()).add(metal if over else None)
        return found

    def rings(self, implant):
        """Return the closed tap rings of one implant as (ring, hole) pairs, smallest hole first"""
        taps = (self["tap"] & self[implant]).merged()
        pairs = []
        for polygon in taps.each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                pairs.append((db.Region(polygon), db.Region(hole)))
        return sorted(pairs, key=lambda pair: pair[1].area())


def test_biased_inverter_sits_in_deep_nwell(built):
    for key in ("bias_wide_n", "bias_wide_p", "bias_tall"):
        cell = Built(built, key)
        deep = cell["dnwell"]
        print(f"{key}: {deep.count()} deep n-well, box {deep.bbox()}")
        assert deep.count() == 1
        assert min(deep.bbox().width(), deep.bbox().height()) >= tech.DNWELL_WIDTH

        # Enclose the nfet's own p-tap ring, the innermost around the nfet diffusion
        nfet = cell["diff"] & cell["nsdm"]
        ring, hole = next((ring, hole) for ring, hole in cell.rings("psdm") if (nfet - hole).is_empty())
        assert (ring - deep).is_empty()
        margin = tech.PTAP_TO_NWELL + tech.DNWELL_ENCLOSE_NWELL_HOLE
        assert deep.enclosing_check(ring, margin).is_empty()
        assert not deep.enclosing_check(ring, margin + tech.GRID).is_empty()


def test_nwell_ring_overlaps_the_deep_nwell_edge(built):
    for key in ("bias_wide_n", "bias_wide_p", "bias_tall"):
        cell = Built(built, key)
        deep = cell["dnwell"]

        # Cover the edge from 1.03 um inside to 0.4 um outside, and no more
        inside, outside = tech.DNWELL_ENCLOSE_NWELL_HOLE, tech.NWELL_ENCLOSE_DNWELL
        band = deep.sized(outside) - deep.sized(-inside)
        wider = deep.sized(outside + tech.GRID) - deep.sized(-inside - tech.GRID)
        print(f"{key}: n-well over the deep n-well edge, {outside} nm out and {inside} nm in")
        assert (band - cell["nwell"]).is_empty()
        assert not (wider - cell["nwell"]).is_empty()

        # Carry a contacted n-tap ring inside that n-well ring
        ring_well = cell["nwell"].interacting(deep)
        taps = [(ring, hole) for ring, hole in cell.rings("nsdm") if (ring - ring_well).is_empty()]
        assert len(taps) == 1
        ring, hole = taps[0]
        assert (deep.sized(-inside) - hole).is_empty()
        cuts = cell["licon"] & ring
        print(f"{key}: n-tap ring with {cuts.count()} contacts")
        assert cuts.count() > 4 and (cuts - cell["li"]).is_empty()


def test_pfet_nwell_keeps_its_spacing_from_the_deep_nwell(built):
    for key in ("bias_wide_n", "bias_wide_p", "bias_tall"):
        cell = Built(built, key)
        deep = cell["dnwell"]
        other = cell["nwell"].not_interacting(deep)
        print(f"{key}: {other.count()} other n-well, nwell.7 {tech.NWELL_TO_DNWELL} nm")
        assert other.count() == 1
        assert deep.separation_check(other, tech.NWELL_TO_DNWELL).is_empty()
        assert not deep.separation_check(other, tech.NWELL_TO_DNWELL + tech.GRID).is_empty()


def test_substrate_ring_closes_around_the_cell(built):
    for key in ("bias_wide_n", "bias_wide_p", "bias_tall"):
        cell = Built(built, key)
        ring, hole = cell.rings("psdm")[-1]
        everything = db.Region()
        for layer in ("nwell", "diff", "met1", "met2"):
            everything += cell[layer]
        assert (everything - ring - hole).is_empty()
        assert not (cell["licon"] & ring).is_empty()

        # Keep half of dnwell.3 from the deep n-well and the rest of nwell.7 from the pfet's n-well
        inner = hole.bbox()
        deep = cell["dnwell"].bbox()
        pwell = cell["nwell"].not_interacting(cell["dnwell"]).bbox()
        to_deep = min(deep.left - inner.left, inner.right - deep.right, deep.bottom - inner.bottom)
        to_pwell = min(pwell.left - inner.left, inner.right - pwell.right, inner.top - pwell.top)
        print(f"{key}: ring {to_deep} nm from the deep n-well, {to_pwell} nm from the pfet n-well")
        assert to_deep >= tech.DNWELL_TO_SUBSTRATE_RING == tech.DNWELL_SPACING / 2
        assert to_pwell >= tech.NWELL_TO_SUBSTRATE_RING == tech.NWELL_TO_DNWELL - tech.DNWELL_SPACING / 2


def test_wells_set_the_substrate_ring_in_both_orders(built):
    print("the wider nfet sets the ring's sides in one cell, the wider pfet in the other")
    sides = {}
    for key in ("bias_wide_n", "bias_wide_p"):
        cell = Built(built, key)
        inner = cell.rings("psdm")[-1][1].bbox()
        deep = cell["dnwell"].bbox()
        pwell = cell["nwell"].not_interacting(cell["dnwell"]).bbox()
        sides[key] = (deep.left - inner.left, pwell.left - inner.left)
        print(f"{key}: left side {sides[key][0]} nm from the deep n-well, {sides[key][1]} nm from the pfet n-well")
    deep, well = tech.DNWELL_TO_SUBSTRATE_RING, tech.NWELL_TO_SUBSTRATE_RING
    assert deep <= sides["bias_wide_n"][0] <= deep + GROWTH_LIMIT < sides["bias_wide_p"][0]
    assert well <= sides["bias_wide_p"][1] <= well + GROWTH_LIMIT < sides["bias_wide_n"][1]


# Two cells that share a side of their substrate ring, side by side, mirrored bottom to bottom or top to
# top, or stacked
def pair(region, box, arrangement):
    shared = tech.RING_WIDTH
    moves = {
        "side": db.Trans(box.width() - shared, 0),
        "bottom": db.Trans(db.Trans.M0, 0, 2 * box.bottom + shared),
        "top": db.Trans(db.Trans.M0, 0, 2 * box.top - shared),
        "stack": db.Trans(0, box.height() - shared),
    }
    return region + region.transformed(moves[arrangement])


@pytest.mark.parametrize("arrangement", ["side", "bottom", "top", "stack"])
def test_cells_sharing_a_ring_side_keep_the_well_rules(built, arrangement):
    cell = Built(built, "bias_wide_n")
    box = cell.rings("psdm")[-1][0].bbox()
    deep = pair(cell["dnwell"], box, arrangement).merged()
    wells = pair(cell["nwell"], box, arrangement).merged()
    print(f"{arrangement}: {deep.count()} deep n-wells, {wells.count()} n-wells")
    assert deep.count() == 2 and wells.count() == 4
    assert deep.space_check(tech.DNWELL_SPACING).is_empty()
    assert wells.space_check(tech.NWELL_SPACING).is_empty()
    assert deep.separation_check(wells.not_interacting(deep), tech.NWELL_TO_DNWELL).is_empty()
    assert wells.width_check(tech.NWELL_WIDTH).is_empty()


def test_port_labels_sit_on_metal(built):
    for key, cell in BUILT.items():
        labels = Built(built, key).labels()
        print(f"{key}: {sorted(labels)}")
        assert sorted(labels) == sorted(cell.ports)
        assert all(None not in metals for metals in labels.values()), labels


def test_plain_inverter_has_no_deep_nwell(built):
    cell = Built(built, "plain")
    print(f"plain: {cell['dnwell'].count()} deep n-well")
    assert cell["dnwell"].is_empty()
    assert BUILT["plain"].ports == ("a", "y", "vdd", "vss")


def test_layout_check_judges_each_matrix_by_its_own_ring(built):
    for key in ("bias_wide_n", "bias_wide_p", "bias_tall"):
        results = list(check_layout.check_file(built / "gds" / f"{key}.gds"))
        for passed, message in results:
            print(("PASS " if passed else "FAIL ") + message)
        assert all(passed for passed, _ in results)
        assert any("nfet matrix 1" in message and "guard ring closed, p-tap" in message for _, message in results)
        assert any("pfet matrix 2" in message and "guard ring closed, n-tap" in message for _, message in results)

        # Find the nfet's ring inside the deep n-well, and no third matrix
        flat = check_layout.Flat(built / "gds" / f"{key}.gds")
        matrices = check_layout.find_matrices(flat)
        assert [matrix.device for matrix in matrices] == ["nfet", "pfet"]
        deep = Built(built, key)["dnwell"]
        assert (db.Region(matrices[0].ring) - deep).is_empty()


# Bad input as a new user types it

@pytest.mark.parametrize("make, message", [
    (lambda: nmatrix(name="mine", w="2u"), "mine: W must be a number of um, not '2u'"),
    (lambda: nmatrix(name="mine", w=float("nan")), "mine: W must be a finite number"),
    (lambda: nmatrix(name="mine", l=float("inf")), "mine: L must be a finite number"),
    (lambda: nmatrix(name="mine", columns=0), "mine: columns must be a whole number"),
    (lambda: pmatrix(name="mine", series=0), "mine: series must be a whole number"),
    (lambda: MimArray("cap", w="2u", l=2.0, rows=1, columns=1), "cap: unit W must be a number"),
    (lambda: MimArray("cap", w=2.0, l=float("nan"), rows=1, columns=1), "cap: unit L"),
    (lambda: XhighPoSegment("res", 0.35, float("inf")), "res: length must be a finite number"),
    (lambda: GuardRing("ring", "2u", 2.0), "ring: width"),
    (lambda: GuardRing("ring", 2.0, float("nan")), "ring: height must be a finite number"),
    (lambda: MatchedInverter("inv", "n", pmatrix()), "inv: nmos must be a MatrixTransistor"),
], ids=["string W", "NaN W", "infinite L", "zero columns", "zero series", "string MiM W", "NaN MiM L",
        "infinite resistor", "string ring width", "NaN ring height", "string inverter matrix"])
def test_bad_input_names_the_cell_and_parameter(make, message):
    print(f"expecting ValueError '{message}'")
    with pytest.raises(ValueError, match=re.escape(message)):
        make()


def test_two_cells_of_one_name_stop_the_build(tmp_path):
    print("building two cells named alike")
    first = nmatrix(name="twin")
    second = pmatrix(name="twin")
    with pytest.raises(ValueError, match="twin: two cells of one name"):
        build.build_cells([first, second], tmp_path / "build")
    assert not (tmp_path / "build").exists()
    build.build_cells([first], tmp_path / "one")
    assert (tmp_path / "one" / "gds" / "twin.gds").is_file()


# Folding

@pytest.mark.parametrize("rows, message", [
    (0, "rows must be a whole number"),
    ("2", "rows must be a whole number"),
    (3, "3 rows leave a row without an active column"),
])
def test_bad_row_count_is_refused(tmp_path, rows, message):
    print(f"folding a 2-column matrix into {rows!r} rows")
    with pytest.raises(ValueError, match=message):
        nmatrix(rows=rows)
    nmatrix(rows=2)


def test_rows_split_the_columns_evenly():
    print("folding 7 columns into 3 rows and 106 into 10")
    assert nmatrix(columns=7, rows=3).row_columns() == [2, 3, 2]
    assert cells.NMATRIX.row_columns() == [10, 10, 11, 11, 11, 11, 11, 11, 10, 10]
    layout = nmatrix(columns=7, rows=3).draw()
    assert [len(fold["active"]) for fold in layout.folds] == [2, 3, 2]
    assert all(len(fold["dummies"]) == 2 for fold in layout.folds)


def test_ota_cells_fold_near_square():
    print("the OTA's inverter and pair against one row of the same sizing")
    for cell, rows, single_area in ((cells.INVERTER, (10, 6), 17_780e6), (cells.PAIR, (11, 7), 41_810e6)):
        box = cell.draw().bbox()
        width, height = box[2] - box[0], box[3] - box[1]
        print(f"  {cell.name}: {width / 1000:.2f} x {height / 1000:.2f} um, aspect {aspect(box):.3f}")
        assert aspect(box) <= 2
        assert width * height <= 1.3 * single_area
    assert (cells.INVERTER.nmos.rows, cells.INVERTER.pmos.rows) == (10, 6)
    assert cells.PAIR.fold == (11, 7)


def test_folded_picks_the_configured_rows():
    print("searching the near-square rows of the OTA's inverter again")
    single = dataclasses.replace(cells.INVERTER, nmos=dataclasses.replace(cells.NMATRIX, rows=1),
                                 pmos=dataclasses.replace(cells.PMATRIX, rows=1))
    chosen = folded(single)
    assert (chosen.nmos.rows, chosen.pmos.rows) == (cells.NMATRIX.rows, cells.PMATRIX.rows)


def test_near_square_takes_the_least_area_within_the_aspect():
    print("choosing between made-up cells in both orders")

    class Box:
        def __init__(self, width, height):
            self.box = (0, 0, width, height)

        def draw(self):
            return self

        def bbox(self):
            return self.box

    square, long, small = Box(100, 110), Box(300, 10), Box(90, 100)
    assert near_square([square, small]) is small and near_square([small, square]) is small
    assert near_square([long, square]) is square and near_square([square, long]) is square
    nearly = Box(100, 121)
    assert near_square([nearly, Box(100, 200)]) is nearly and near_square([Box(100, 200), nearly]) is nearly
    past = Box(1000, 1201)
    assert near_square([past, Box(1000, 1200)]).box == (0, 0, 1000, 1200)


def test_row_count_changed_after_construction_writes_no_file(tmp_path):
    print("building a matrix whose rows were set past its columns after its checks")
    bad = nmatrix(name="folded_bad", rows=2)
    object.__setattr__(bad, "rows", 3)
    with pytest.raises(ValueError, match="3 rows leave a row without an active column"):
        build.build_cells([nmatrix(name="folded_good"), bad], tmp_path / "build")
    assert not (tmp_path / "build").exists()
