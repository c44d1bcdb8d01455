# Guard rings, drawn and read back from the GDS

import dataclasses
import shutil

import klayout.db as db
import pytest

from ilistack import build, cells, check_layout, tech
from ilistack.primitives.guard_ring import HOLE_MARGIN, GuardRing
from ilistack.primitives.ring import CUT_MARGIN

# Magic centres each cut array on the 5 nm grid, so two grid steps are allowed on a pitch.
PITCH_TOLERANCE = 10


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the built GDS cannot be checked")
    folder = tmp_path_factory.mktemp("rings")
    print(f"building the guard rings into {folder}")
    build.build_cells(cells.RINGS, folder)
    return folder


def texts(path):
    """Map each label of the GDS top cell to its point."""
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                assert shape.text_string not in found, f"label {shape.text_string} stands twice"
                found[shape.text_string] = shape.bbox().center()
    return found


@pytest.mark.parametrize("ring", cells.RINGS, ids=lambda r: r.name)
def test_guard_ring(built, ring):
    path = built / "gds" / f"{ring.name}.gds"
    assert path.is_file(), f"{path} was not written"
    layers = check_layout.Flat(path)
    tap = layers["tap"]

    # Take the outermost tap polygon as the guard ring, closed around one hole
    polygons = sorted(tap.each(), key=lambda polygon: polygon.bbox().area())
    guard = polygons[-1]
    print(f"{ring.name}: {len(polygons)} tap polygon(s), the guard ring with {guard.holes()} hole(s)")
    assert guard.holes() == 1
    assert len(polygons) == (2 if ring.hole else 1)
    hole = db.Polygon(list(guard.each_point_hole(0))).bbox()
    outer = guard.bbox()
    assert outer.left == hole.left - ring.ring_width_nm and outer.top == hole.top + ring.ring_width_nm

    # Hold the least box and the unit, and grow by less than a cut pitch past whichever needs more
    diffusion = layers["diff"].bbox()
    needed = (diffusion.enlarged(tech.DIFF_SPACING, tech.DIFF_SPACING) if not ring.hole
              else polygons[0].bbox().enlarged(HOLE_MARGIN, HOLE_MARGIN))
    least_w, least_h = ring.least
    print(f"hole {hole}, least box {least_w} x {least_h} nm, the unit needs {needed}")
    assert hole.contains(needed.p1) and hole.contains(needed.p2)
    assert hole.width() >= least_w and hole.height() >= least_h
    assert hole.width() - max(least_w, needed.width()) < 2 * tech.LICON_PITCH
    assert hole.height() - max(least_h, needed.height()) < 2 * tech.LICON_PITCH

    # Contact every side at the licon and the mcon pitch, from corner to corner
    for cut, cover, pitch in (("licon", "li", tech.LICON_PITCH), ("mcon", "met1", tech.MCON_PITCH)):
        for side, (step, _, count) in check_layout.side_gaps(layers, guard, hole, cut, cover).items():
            print(f"{cut} {side}: {count} cuts, largest step {step} nm from corner to corner")
            assert count >= 1
            assert step <= pitch + PITCH_TOLERANCE

    # Check the enclosures of the ring's cuts
    ring_tap = db.Region(guard)
    licon = layers["licon"] & ring_tap
    assert (licon.sized(tech.DIFF_ENCLOSE_LICON_END) - tap).is_empty()
    assert (licon.sized(tech.LI_ENCLOSE_LICON_END) - layers["li"]).is_empty()
    assert ((layers["mcon"] & ring_tap).sized(tech.MET1_ENCLOSE_MCON_END) - layers["met1"]).is_empty()
    implant = layers["nsdm"] if ring.tap == "n" else layers["psdm"]
    assert (ring_tap - implant).is_empty()
    if ring.tap == "p":
        assert layers["nwell"].is_empty()
    elif ring.hole:
        assert (ring_tap.sized(tech.NWELL_ENCLOSE_NTAP) - layers["nwell"]).is_empty()
        assert (layers["nwell"] & db.Region(polygons[0].bbox())).is_empty()
    else:
        assert (db.Region(outer).sized(tech.NWELL_ENCLOSE_NTAP) - layers["nwell"]).is_empty()

    # Label the body on the guard ring's metal 1, and the unit's ports inside it
    found = texts(path)
    print(f"labels {sorted(found)}")
    assert set(found) == set(ring.ports)
    body = found["b"]
    assert guard.inside(body) and not hole.contains(body)
    assert not (layers["met1"] & db.Region(db.Box(body, body).enlarged(1, 1))).is_empty()
    for port in set(ring.ports) - {"b"}:
        assert hole.contains(found[port])
    if ring.hole:
        assert polygons[0].inside(found["sub"])


def test_wide_ring_holds_several_rows():
    print("guard ring: a 1 um ring holds two rows of cuts across each side")
    ring = next(r for r in cells.RINGS if r.ring_width == 1.0)
    layout = ring.draw()
    outer, inner = layout.ring
    strips = [r for r in layout.rects if r.layer == "nsc" and r.x0 >= outer[0] and r.x0 < inner[0] - 1]
    strips += [r for r in layout.rects if r.layer == "nsc" and r.y0 >= outer[1] and r.y1 <= inner[1]]
    across = {min(r.width, r.height) for r in strips}
    print(f"contact strips {across} nm across")
    assert across == {ring.ring_width_nm - 2 * CUT_MARGIN}
    assert (across.pop() + tech.LICON_SPACING) // tech.LICON_PITCH == 2


# Bad input

@pytest.mark.parametrize("fields, message", [
    (dict(width=-1.0), "at least 0"),
    (dict(height="2u"), "at least 0"),
    (dict(width=27.495, height=27.495), "tap reach"),
    (dict(height=float("nan")), "finite"),
    (dict(tap="x"), "tap type"),
    (dict(ring_width=0.2), "two licon.1 widths"),
    (dict(width=1.002), "off the 5 nm grid"),
    (dict(name="1ring"), "SPICE identifier"),
    (dict(device="pfet_01v8_lvt"), "cannot hold a pfet"),
    (dict(device="nokit_nfet"), "device must be"),
])
def test_bad_ring_is_refused(fields, message):
    print(f"guard ring: refusing {fields}")
    with pytest.raises(ValueError, match=message):
        GuardRing(**{**dict(name="ring", width=2.0, height=2.0, tap="p"), **fields})


def test_box_at_the_tap_reach_is_drawn():
    print("guard ring: the widest box whose unit stays within the tap reach")
    for tap in ("p", "n"):
        ring = GuardRing("ring", 27.49, 40.0, tap)
        assert min(ring.least) // 2 + CUT_MARGIN + tech.LICON_SIZE == tech.TAP_REACH
    GuardRing("ring", 40.0, 40.0, "n", device="nfet_01v8_lvt")


def test_bad_ring_writes_no_file(tmp_path):
    print("guard ring: a ring changed after its checks stops the build before any file")
    good = GuardRing("ring_good", 2.0, 2.0)
    bad = GuardRing("ring_bad", 2.0, 2.0)
    object.__setattr__(bad, "width", -1.0)
    with pytest.raises(ValueError, match="at least 0"):
        build.build_cells([good, bad], tmp_path / "build")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("ring", cells.RINGS, ids=lambda r: r.name)
def test_ring_netlist_holds_its_unit(ring):
    print(f"guard ring: {ring.name} holds one unit and its two dummies")
    text = dataclasses.replace(ring).netlist()
    print(text)
    unit = ring.unit()
    body = "sub" if ring.hole else "b"
    assert f".subckt {ring.name} {' '.join(ring.ports)}\n" in text
    assert f"\nX1 d g s {body} {unit.name}\n" in text
    assert text.rstrip().endswith(f".ends {ring.name}")
    devices = [line for line in text.splitlines() if line.startswith("X") and unit.device in line]
    assert len(devices) == 3
    assert (unit.w, unit.l) == (0.42, 0.15 if unit.device.startswith("n") else 0.35)
