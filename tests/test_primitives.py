# Primitive parameters and drawing

import pytest

from ilistack import build, tech
from ilistack.geometry import Layout
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor
from ilistack.primitives.ring import draw_ring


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
