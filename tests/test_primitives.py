# Primitive parameters and drawing

import pytest

from ilistack import build, tech
from ilistack.geometry import Layout
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor, balanced, reached
from ilistack.primitives.ring import draw_ring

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
    (dict(l=0.345), "under 0.35 um"),
    (dict(l=0.3), "under 0.35 um"),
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
    print("refusing swapped and dummy-less inverters")
    with pytest.raises(ValueError, match="nfet matrix as nmos"):
        MatchedInverter("inv", pmatrix(), nmatrix())
    with pytest.raises(ValueError, match="dummy columns"):
        MatchedInverter("inv", nmatrix(dummies=False), pmatrix())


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
        assert reached(w, [1, 4], True) == reached(w, [4, 1], True)
    assert reached(2000, [10, 10], True)
    assert not reached(2000, [11, 9], True) and not reached(2000, [9, 11], True)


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
    for key, value in dict(name="bad", device=NFET, w=20.0, l=15.0, columns=2, series=2, dummies=True).items():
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
