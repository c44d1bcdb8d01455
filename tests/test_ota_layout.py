"""Geometry of the Nauta OTA's built GDS"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ilistack import cells, check_block
from ilistack.check_layout import Flat
from ilistack.ota import DEVICE_BUDGET, PORTS, end_trunks, label_box

ROOT = Path(__file__).resolve().parents[1]
VIA2 = (69, 44)

# Each side has three output stubs, and each stub's via 2 on the pair's end
# trunk has no mirror image, nor has the other side's via its own.
STUBS_PER_SIDE = 3


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    print(f"\n  building {cells.OTA.name} into {folder}")
    result = subprocess.run([sys.executable, "-m", "ilistack.build", "--build", str(folder), cells.OTA.name],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return Flat(folder / "gds" / f"{cells.OTA.name}.gds")


def test_block_is_near_square(built):
    box = built.top.bbox()
    width, height = built.um(box.width()), built.um(box.height())
    ratio = check_block.aspect(built)
    print(f"  {width:.2f} x {height:.2f} um, {width * height:,.0f} um2, aspect ratio {ratio:.3f}")
    assert ratio <= check_block.ASPECT_LIMIT


def test_core_is_mirror_symmetric_but_where_the_outputs_meet_the_pair(built):
    difference = check_block.mirror_difference(built, 0)
    print(f"  layers that differ from their mirror image: {sorted(difference)}")
    assert sorted(difference) == [VIA2]

    # Find each differing cut on one of the pair's output trunks, which the pair orders alike on both sides
    pair = cells.PAIR.draw()
    trunks = []
    for net in ("y1", "y2"):
        box = label_box(pair, net)
        for sign in (1, -1):
            x = sign * end_trunks(pair)[net][0]
            half = (box[2] - box[0]) // 2
            trunks.append(db.Box(built.units(x - half), built.units(box[1]), built.units(x + half),
                                 built.units(box[3])))
    cuts = list(difference[VIA2].each())
    print(f"  {len(cuts)} via 2 cuts differ, all expected on the pair's y1 and y2 end trunks")
    assert len(cuts) == 4 * STUBS_PER_SIDE
    for cut in cuts:
        assert any(cut.bbox().inside(trunk) for trunk in trunks), f"cut {cut.bbox()} is off the end trunks"


def test_every_island_lies_in_a_closed_ring_of_its_body(built):
    found = check_block.unringed(built)
    islands = built["diff"].count()
    print(f"  {islands} diffusion islands, {len(found)} outside a ring of their body's tap")
    assert found == []


def test_every_port_is_labelled_in_the_top_cell(built):
    texts = set()
    for index in built.layout.layer_indexes():
        for shape in built.top.shapes(index).each(db.Shapes.STexts):
            texts.add(shape.text_string)
    print(f"  labels in the top cell: {sorted(texts)}")
    assert set(PORTS) <= texts


def test_transistors_fit_the_device_budget(built):
    # Count the gates, where poly crosses diffusion, one for each transistor of a single-unit column
    gates = (built["poly"] & built["diff"]).count()
    print(f"  {gates} gates in the block, budget {DEVICE_BUDGET}")
    assert gates == 4 * 208 + 388
    assert gates <= DEVICE_BUDGET
