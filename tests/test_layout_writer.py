# Rectangles and the Magic batch run

import pytest

from ilistack import magic
from ilistack.geometry import GridError, Layout, Rect


def test_rectangles_are_checked():
    print("refusing off-grid, empty and unknown rectangles")
    with pytest.raises(GridError, match="off the 5 nm grid"):
        Rect("m1", 0, 0, 142, 100)
    with pytest.raises(ValueError, match="empty"):
        Rect("m1", 0, 0, 0, 100)
    with pytest.raises(ValueError, match="empty"):
        Rect("m1", 0, 100, 100, 0)
    with pytest.raises(ValueError, match="unknown layer"):
        Rect("nokit_metal", 0, 0, 100, 100)
    assert Rect("m1", 0, 0, 145, 100).width == 145


def test_flip_keeps_the_box():
    print("flipping a rectangle about its layout's centre line")
    rect = Rect("m1", 0, 10, 100, 40)
    assert rect.flipped(100) == Rect("m1", 0, 60, 100, 90)


def test_bbox_of_an_empty_layer_fails():
    layout = Layout("empty")
    layout.add("m1", 0, 0, 100, 100)
    with pytest.raises(ValueError, match="no shapes"):
        layout.bbox({"poly"})


def test_missing_magic_fails(tmp_path, monkeypatch):
    print("running without magic on PATH")
    monkeypatch.setattr(magic.shutil, "which", lambda name: None)
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.run(tmp_path / "cell.tcl", tmp_path / "cell.log")


def test_missing_kit_fails(monkeypatch):
    print("running without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.magicrc()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(magic.MagicError, match="sky130A.magicrc does not exist"):
        magic.magicrc()


def test_magic_that_writes_nothing_fails(tmp_path, monkeypatch):
    print("a Magic run that leaves no GDS")
    monkeypatch.setattr(magic, "run", lambda script, log, timeout=600: None)
    layout = Layout("quiet")
    layout.add("m1", 0, 0, 1000, 1000)
    with pytest.raises(magic.MagicError, match="did not write"):
        magic.write_cell(layout, tmp_path)


def test_magic_script_error_fails(tmp_path, monkeypatch):
    print("a Magic run that stops on a bad command")
    layout = Layout("broken")
    layout.add("m1", 0, 0, 1000, 1000)
    real_render = magic.render

    def broken(*args, **kwargs):
        return "nokit_command\n" + real_render(*args, **kwargs).replace("gds write", "nokit_write")

    monkeypatch.setattr(magic, "render", broken)
    with pytest.raises(magic.MagicError):
        magic.write_cell(layout, tmp_path)
