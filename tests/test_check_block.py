"""Tests of the block check on synthetic GDS"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

from ilistack import check_block
from ilistack.check_layout import Flat, LayoutError

sys.path.insert(0, str(Path(__file__).parent))
import layouts  # noqa: E402


def ring(drawing, layer_implant, x0, y0, x1, y1, width=0.4, open_side=None):
    """Draw a tap ring of one implant around a box, with one side left out where asked"""
    sides = {
        "bottom": (x0 - width, y0 - width, x1 + width, y0),
        "top": (x0 - width, y1, x1 + width, y1 + width),
        "left": (x0 - width, y0, x0, y1),
        "right": (x1, y0, x1 + width, y1),
    }
    for side, box in sides.items():
        if side != open_side:
            drawing.box("tap", *box)
            drawing.box(layer_implant, *box)


def island(drawing, implant, x0, y0, x1, y1):
    drawing.box("diff", x0, y0, x1, y1)
    if implant:
        drawing.box(implant, x0, y0, x1, y1)


def nested(path, inner="psdm", outer="nsdm", device="nsdm", open_side=None):
    """An island in an inner ring inside an outer ring"""
    drawing = layouts.Drawing("nested")
    island(drawing, device, 0, 0, 2, 1)
    ring(drawing, inner, -1, -1, 3, 2, open_side=open_side)
    ring(drawing, outer, -3, -3, 5, 4)
    return drawing.write(path)


def flat(path):
    return Flat(path)


# Rings

def test_nfet_in_p_ring_inside_n_ring_passes(tmp_path):
    found = check_block.unringed(flat(nested(tmp_path / "good.gds")))
    print(f"  nfet island in a p-tap ring inside an n-tap ring: {found}")
    assert found == []


def test_pfet_in_n_ring_inside_p_ring_passes(tmp_path):
    found = check_block.unringed(flat(nested(tmp_path / "good.gds", inner="nsdm", outer="psdm", device="psdm")))
    print(f"  pfet island in an n-tap ring inside a p-tap ring: {found}")
    assert found == []


@pytest.mark.parametrize("side", layouts.SIDES)
def test_open_inner_ring_fails_on_the_outer_ring_type(tmp_path, side):
    found = check_block.unringed(flat(nested(tmp_path / "open.gds", open_side=side)))
    print(f"  p-tap ring open at its {side}: {found}")
    assert len(found) == 1
    assert "innermost ring is n-tap, where p-tap belongs" in found[0][1]


def test_nfet_in_n_ring_inside_p_ring_fails(tmp_path):
    found = check_block.unringed(flat(nested(tmp_path / "swapped.gds", inner="nsdm", outer="psdm")))
    print(f"  nfet island in an n-tap ring inside a p-tap ring: {found}")
    assert len(found) == 1 and "innermost ring is n-tap" in found[0][1]


def test_pfet_in_p_ring_fails(tmp_path):
    found = check_block.unringed(flat(nested(tmp_path / "pfet.gds", inner="psdm", outer="nsdm", device="psdm")))
    print(f"  pfet island in a p-tap ring inside an n-tap ring: {found}")
    assert len(found) == 1 and "innermost ring is p-tap, where n-tap belongs" in found[0][1]


def test_island_without_a_ring_fails(tmp_path):
    drawing = layouts.Drawing("bare")
    island(drawing, "nsdm", 0, 0, 2, 1)
    ring(drawing, "psdm", 10, 10, 12, 12)
    found = check_block.unringed(flat(drawing.write(tmp_path / "bare.gds")))
    print(f"  island beside a ring: {found}")
    assert len(found) == 1 and found[0][1] == "no closed ring"


@pytest.mark.parametrize("implants", [(), ("nsdm", "psdm")], ids=["none", "both"])
def test_island_of_no_single_implant_fails(tmp_path, implants):
    drawing = layouts.Drawing("implants")
    island(drawing, None, 0, 0, 2, 1)
    for implant in implants:
        drawing.box(implant, 0, 0, 2, 1)
    ring(drawing, "psdm", -1, -1, 3, 2)
    found = check_block.unringed(flat(drawing.write(tmp_path / "implants.gds")))
    print(f"  island with implants {implants}: {found}")
    assert len(found) == 1 and "implant" in found[0][1]


# Aspect ratio

@pytest.mark.parametrize("width, height, passes", [
    (2.0, 1.0, True), (2.01, 1.0, False), (1.0, 2.0, True), (1.0, 2.01, False)])
def test_aspect_limit_in_both_orientations(tmp_path, capsys, width, height, passes):
    drawing = layouts.Drawing("outline")
    drawing.box("met1", 0, 0, width, height)
    path = drawing.write(tmp_path / "outline.gds")
    failures = check_block.check_file(path)
    print(capsys.readouterr().out.rstrip())
    assert (failures == 0) == passes


# Mirror symmetry

def test_mirror_image_has_no_difference(tmp_path):
    drawing = layouts.Drawing("mirror")
    drawing.box("met1", -3, 0, -1, 1)
    drawing.box("met1", 1, 0, 3, 1)
    drawing.box("met2", -0.5, 0, 0.5, 4)
    assert check_block.mirror_difference(flat(drawing.write(tmp_path / "mirror.gds")), 0) == {}


def test_mirror_image_about_an_axis_off_the_origin(tmp_path):
    drawing = layouts.Drawing("off")
    drawing.box("met1", 7, 0, 9, 1)
    drawing.box("met1", 11, 0, 13, 1)
    path = drawing.write(tmp_path / "off.gds")
    assert check_block.mirror_difference(flat(path), 10) == {}
    assert sorted(check_block.mirror_difference(flat(path), 0)) == [layouts.LAYERS["met1"]]


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_one_shape_moved_is_a_difference_on_its_layer(tmp_path, shift):
    drawing = layouts.Drawing("moved")
    drawing.box("met1", -3, 0, -1, 1)
    drawing.box("met1", 1 + shift, 0, 3 + shift, 1)
    drawing.box("met2", -3, 0, 3, 1)
    found = check_block.mirror_difference(flat(drawing.write(tmp_path / "moved.gds")), 0)
    print(f"  shape moved by {shift} um: layers {sorted(found)}")
    assert sorted(found) == [layouts.LAYERS["met1"]]


def test_pin_shapes_are_left_out(tmp_path):
    drawing = layouts.Drawing("pins")
    drawing.box("met1", -3, 0, 3, 1)
    pin = drawing.layout.layer(68, check_block.PIN_DATATYPE)
    drawing.cell.shapes(pin).insert(db.Box(-3000, 0, -2000, 1000))
    assert check_block.mirror_difference(flat(drawing.write(tmp_path / "pins.gds")), 0) == {}


# Inputs that cannot be checked

def test_missing_file_fails(tmp_path, capsys):
    assert check_block.main([str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = layouts.write_garbled(tmp_path / "garbled.gds")
    assert check_block.main([str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_empty_top_cell_fails(tmp_path):
    path = layouts.Drawing("empty").write(tmp_path / "empty.gds")
    with pytest.raises(LayoutError, match="empty"):
        check_block.aspect(flat(path))
