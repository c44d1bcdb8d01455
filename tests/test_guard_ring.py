# Lone guard rings, drawn and read back from the GDS

import dataclasses
import shutil

import klayout.db as db
import pytest

from ilistack import build, cells, check_layout, tech
from ilistack.primitives.ring import GuardRing

# Magic's mcon array pitch, licon's being tech.LICON_PITCH
MCON_PITCH = 170 + 190

# Magic centres each cut array on the 5 nm grid, so two grid steps are allowed on a pitch.
PITCH_TOLERANCE = 10


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the built GDS cannot be checked")
    folder = tmp_path_factory.mktemp("rings")
    print(f"building the lone guard rings into {folder}")
    build.build_cells(cells.RINGS, folder)
    return folder


@pytest.mark.parametrize("ring", cells.RINGS, ids=lambda r: r.name)
def test_guard_ring(built, ring):
    path = built / "gds" / f"{ring.name}.gds"
    assert path.is_file(), f"{path} was not written"
    layers = check_layout.Flat(path)
    tap = layers["tap"]

    # Close the ring around the given box
    polygons = list(tap.each())
    print(f"{ring.name}: {len(polygons)} tap polygon(s), {polygons[0].holes()} hole(s)")
    assert len(polygons) == 1 and polygons[0].holes() == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0))).bbox()
    box = db.Box(*ring.box)
    print(f"hole {hole}, given box {box}")
    assert hole.contains(box.p1) and hole.contains(box.p2)
    assert hole.width() - box.width() < 2 * tech.LICON_PITCH
    assert hole.height() - box.height() < 2 * tech.LICON_PITCH
    outer = polygons[0].bbox()
    assert outer.left == hole.left - ring.ring_width_nm and outer.top == hole.top + ring.ring_width_nm

    # Contact every side at the licon and the mcon pitch, from corner to corner
    for cut, cover, pitch in (("licon", "li", tech.LICON_PITCH), ("mcon", "met1", MCON_PITCH)):
        for side, (step, _, count) in check_layout.side_gaps(layers, polygons[0], hole, cut, cover).items():
            print(f"{cut} {side}: {count} cuts, largest step {step} nm from corner to corner")
            assert count >= 1
            assert step <= pitch + PITCH_TOLERANCE

    # Check the enclosures of the rule values
    licon = layers["licon"]
    assert (licon.sized(tech.DIFF_ENCLOSE_LICON_END) - tap).is_empty()
    assert (licon.sized(tech.LI_ENCLOSE_LICON_END) - layers["li"]).is_empty()
    assert (layers["mcon"].sized(tech.MET1_ENCLOSE_MCON_END) - layers["met1"]).is_empty()
    implant = layers["nsdm"] if ring.tap == "n" else layers["psdm"]
    assert (tap - implant).is_empty()
    if ring.tap == "n":
        assert (tap.sized(tech.NWELL_ENCLOSE_NTAP) - layers["nwell"]).is_empty()
    else:
        assert layers["nwell"].is_empty()


def test_wide_ring_holds_several_rows():
    print("guard ring: a 1 um ring holds two rows of cuts across each side")
    ring = next(r for r in cells.RINGS if r.ring_width == 1.0)
    layout = ring.draw()
    strips = [r for r in layout.rects if r.layer == "nsc"]
    across = {min(r.width, r.height) for r in strips}
    print(f"contact strips {across} nm across")
    assert across == {1000 - 2 * 85}
    assert (across.pop() + tech.LICON_SPACING) // tech.LICON_PITCH == 2


# Bad input

@pytest.mark.parametrize("fields, message", [
    (dict(width=0.0), "positive number"),
    (dict(height=-1.0), "positive number"),
    (dict(width=0.1), "empty box"),
    (dict(tap="x"), "tap type"),
    (dict(ring_width=0.2), "two licon.1 widths"),
    (dict(width=1.002), "off the 5 nm grid"),
    (dict(name="1ring"), "SPICE identifier"),
])
def test_bad_ring_is_refused(fields, message):
    print(f"guard ring: refusing {fields}")
    with pytest.raises(ValueError, match=message):
        GuardRing(**{**dict(name="ring", width=2.0, height=2.0, tap="p"), **fields})


def test_bad_ring_writes_no_file(tmp_path):
    print("guard ring: a ring changed after its checks stops the build before any file")
    good = GuardRing("ring_good", 2.0, 2.0)
    bad = GuardRing("ring_bad", 2.0, 2.0)
    object.__setattr__(bad, "width", 0.0)
    with pytest.raises(ValueError, match="positive number"):
        build.build_cells([good, bad], tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_ring_netlist_names_its_one_port():
    print("guard ring: the netlist is an empty subcircuit on b")
    text = dataclasses.replace(cells.RINGS[0]).netlist()
    print(text)
    assert f".subckt {cells.RINGS[0].name} b\n" in text
    assert text.rstrip().endswith(f".ends {cells.RINGS[0].name}")
