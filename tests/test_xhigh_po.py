# res_xhigh_po segment

import math
import shutil
import stat
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ilistack import build, tech, xhigh_po
from ilistack.primitives.resistor import XhighPoSegment, size_name
from ilistack.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import xhigh_po_resistance as study  # noqa: E402

# Kit layers read back from the GDS
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
URPM = (79, 20)
PSDM = (94, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
TAP = (65, 44)

# Built segments: the narrowest and widest body, and the shortest
SEGMENTS = [XhighPoSegment(size_name(w, l), w, l) for w, l in ((0.35, 3.0), (5.73, 2.5), (0.69, 0.35))]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xhigh_po")
    print(f"building {', '.join(cell.name for cell in SEGMENTS)}")
    build.build_cells(SEGMENTS, folder)
    return folder


def read(folder, cell):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{cell.name}.gds"))
    top = layout.top_cell()

    def region(layer):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        shapes.merge()
        return shapes

    return layout, top, region


def nm(value_um):
    return round(value_um * 1000)


def inside(inner, outer):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


# Drawn geometry read from the GDS

@pytest.mark.parametrize("cell", SEGMENTS, ids=lambda cell: cell.name)
def test_body_is_drawn_at_its_width_and_length(built, cell):
    _, _, region = read(built, cell)
    body = region(POLY) - region(LI)
    boxes = [polygon.bbox() for polygon in body.each()]
    print(f"{cell.name}: body {[(box.width(), box.height()) for box in boxes]} nm")
    assert len(boxes) == 1 and body.count() == 1 and body.is_box()
    assert (boxes[0].width(), boxes[0].height()) == (nm(cell.width), nm(cell.length))

    # Check the marker, which spans the model's l from cut to cut
    marker = [polygon.bbox() for polygon in region(POLY_RESISTOR).each()]
    assert len(marker) == 1
    assert (marker[0].width(), marker[0].height()) == (nm(cell.width), cell.model_length_nm)


@pytest.mark.parametrize("cell", SEGMENTS, ids=lambda cell: cell.name)
def test_resistor_layers_cover_the_whole_body(built, cell):
    _, _, region = read(built, cell)
    body = region(POLY) - region(LI)
    for name, layer in (("URPM", URPM), ("poly resistor marker", POLY_RESISTOR), ("PSDM", PSDM),
                        ("NPC", NPC)):
        uncovered = body - region(layer)
        print(f"{cell.name}: {name} leaves {uncovered.area()} nm2 of the body uncovered")
        assert uncovered.is_empty()


@pytest.mark.parametrize("cell", SEGMENTS, ids=lambda cell: cell.name)
def test_contacts_sit_only_in_the_heads(built, cell):
    _, _, region = read(built, cell)
    poly, li = region(POLY), region(LI)
    body = poly - li
    heads = poly & li
    cuts = region(LICON) & poly
    print(f"{cell.name}: {cuts.count()} poly cuts, {(region(LICON) & body).count()} over the body")
    assert (region(LICON) & body).is_empty()
    assert (region(MCON) & body).is_empty()
    assert (cuts - heads).is_empty()

    # Check each head holds slots of the kit's size under li and metal 1
    assert heads.count() == 2
    for head in heads.each():
        slots = [polygon.bbox() for polygon in cuts.each() if head.bbox().contains(polygon.bbox().center())]
        assert slots and all((box.width(), box.height()) == (190, 2000) for box in slots)
        assert (db.Region(head) - region(MET1)).is_empty()
        assert not (region(MCON) & db.Region(head)).is_empty()
        assert head.bbox().height() == tech.XPC_EXTENSION


@pytest.mark.parametrize("cell", SEGMENTS, ids=lambda cell: cell.name)
def test_ring_is_closed_around_the_segment(built, cell):
    _, top, region = read(built, cell)
    taps = [polygon for polygon in region(TAP).each()]
    print(f"{cell.name}: tap in {len(taps)} piece(s) with {sum(p.holes() for p in taps)} hole(s)")
    assert len(taps) == 1 and taps[0].holes() == 1
    hole = db.Polygon(list(taps[0].each_point_hole(0)))
    clearance = hole.bbox().enlarged(-tech.PRECISION_RESISTOR_TO_TAP, -tech.PRECISION_RESISTOR_TO_TAP)
    print(f"{cell.name}: ring opening {hole.bbox()}, poly {region(POLY).bbox()}")
    assert inside(region(POLY).bbox(), clearance)
    for layer in (LI, MET1):
        ring = [polygon for polygon in region(layer).each() if polygon.holes()]
        assert len(ring) == 1

    # Check the port labels
    texts = {shape.text_string for index in top.layout().layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text()}
    assert {"p", "n", "b"} <= texts


def test_netlist_names_the_fixed_width_device():
    print("writing the subcircuit of a 0.69 x 10 um segment")
    text = XhighPoSegment("segment", 0.69, 10).netlist()
    assert ".subckt segment p n b" in text
    assert "XR p n b sky130_fd_pr__res_xhigh_po_0p69 l=10.16" in text
    assert text.splitlines()[1].startswith("* written by ilistack")


# Bad parameters

@pytest.mark.parametrize("changes, message", [
    (dict(width=0.5), "not one of the kit's"),
    (dict(width=0.345), "not one of the kit's"),
    (dict(width=-0.35), "not one of the kit's"),
    (dict(width="0.35"), "finite number"),
    (dict(length=0), "positive"),
    (dict(length=-10), "positive"),
    (dict(length=10.0025), "off the 5 nm grid"),
    (dict(length=0.345), "under 0.35 um"),
    (dict(length=1000.005), "over 1000 um"),
    (dict(length=math.nan), "finite number"),
    (dict(length=True), "finite number"),
    (dict(name="1segment"), "not a SPICE identifier"),
    (dict(name="bad name"), "not a SPICE identifier"),
])
def test_bad_segment_is_refused_before_any_file(tmp_path, changes, message):
    values = dict(name="segment", width=0.35, length=10)
    values.update(changes)
    print(f"refusing {changes}")
    with pytest.raises(ValueError, match=message):
        build.build_cells([XhighPoSegment(**values)], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_segment_built_around_its_constructor_writes_no_file(tmp_path):
    print("building a list that holds a segment made around its constructor")
    bad = XhighPoSegment.__new__(XhighPoSegment)
    for field, value in (("name", "bad"), ("width", 0.35), ("length", 0.3)):
        object.__setattr__(bad, field, value)
    with pytest.raises(ValueError, match="under 0.35 um"):
        build.build_cells([XhighPoSegment("good", 0.35, 10), bad], tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_each_kit_width_is_taken_at_both_length_limits(width):
    print(f"taking W = {width} um at the shortest and longest body")
    assert XhighPoSegment("short", width, 0.35).model_length_nm == 510
    assert XhighPoSegment("long", width, 1000).length_nm == 1000000


# Resistance from a DC run

def test_resistance_is_voltage_over_current():
    print("10 mV over 1 uA")
    assert study.resistance_from_run(0.01, 1e-6) == pytest.approx(1e4)


@pytest.mark.parametrize("current", [1e-15, 1e-3])
def test_any_current_from_p_to_n_is_taken(current):
    print(f"taking {current} A")
    assert study.resistance_from_run(0.01, current) > 0


@pytest.mark.parametrize("current", [0.0, -1e-15, -1e-6])
def test_no_current_or_reversed_current_fails(current):
    print(f"refusing {current} A")
    with pytest.raises(study.StudyError, match="no current flows"):
        study.resistance_from_run(0.01, current)


@pytest.mark.parametrize("applied", [0.01 * (1 + 2e-6), 0.01 * (1 - 2e-6), 0.0])
def test_other_applied_voltage_fails(applied):
    print(f"refusing a run at {applied} V")
    with pytest.raises(study.StudyError, match="applied"):
        study.resistance_from_run(applied, 1e-6)


@pytest.mark.parametrize("applied, current", [(math.nan, 1e-6), (0.01, math.inf), (0.01, None), ("0.01", 1e-6)])
def test_non_numbers_fail(applied, current):
    print(f"refusing {applied!r}, {current!r}")
    with pytest.raises(study.StudyError, match="finite number"):
        study.resistance_from_run(applied, current)


def fake_ngspice(folder, output):
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + output + "\nEOF\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


def test_printed_figures_give_the_resistance(tmp_path):
    print("reading a printed run")
    ngspice = fake_ngspice(tmp_path, "applied = 1.0000000000e-02\ncurrent = 2.0000000000e-07")
    assert study.measure("segment", tmp_path / "segment.spice", tmp_path / "run", ngspice=ngspice) == \
        pytest.approx(5e4)


@pytest.mark.parametrize("output", [
    "",
    "applied = 1.0000000000e-02",
    "current = 2.0000000000e-07",
    "applied = 1.0000000000e-02\ncurrent = 2.0000e-0x7",
    "applied = 1.0000000000e-02\ncurrent = nan",
    "applied = 1.0000000000e-02\ncurrent = 2.0e-07\nError: no such subcircuit",
    "applied = 1.0000000000e-02\ncurrent = -2.0e-07",
])
def test_missing_or_garbled_output_fails(tmp_path, output):
    print(f"refusing {output!r}")
    ngspice = fake_ngspice(tmp_path, output)
    with pytest.raises((SimulationError, study.StudyError)):
        study.measure("segment", tmp_path / "segment.spice", tmp_path / "run", ngspice=ngspice)


@pytest.mark.parametrize("ratio", [1 + study.TOLERANCE - 1e-6, 1 - study.TOLERANCE + 1e-6, 1.0])
def test_ratio_inside_the_bound_is_taken(ratio):
    print(f"taking measured / hand = {ratio}")
    assert study.compare(ratio * 1e4, 1e4) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [1 + study.TOLERANCE + 1e-6, 1 - study.TOLERANCE - 1e-6, 2.0, 0.5])
def test_ratio_past_the_bound_fails(ratio):
    print(f"refusing measured / hand = {ratio}")
    with pytest.raises(study.StudyError, match="outside"):
        study.compare(ratio * 1e4, 1e4)


# Kit model read for the hand calculation

def test_kit_model_is_read():
    model = xhigh_po.read_model()
    print(f"sheet {model.sheet} ohm/sq, head {model.head} ohm um, widths {sorted(model.widths.values())}")
    assert model.sheet == 2000.0
    assert model.head == 188.2
    assert sorted(model.widths.values()) == [w / 1000 for w in tech.XHIGH_PO_WIDTHS]
    assert model.body_tc1 == pytest.approx(-2.47e-3)


def test_hand_figure_of_a_narrow_segment():
    # The model's equations for w = 0.35 um and l = 10 um, worked apart from the script
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (10 - 0.0592) / width
    head = 188.2 / (width + 1.41)
    hand = xhigh_po.hand_resistance(xhigh_po.read_model(), "sky130_fd_pr__res_xhigh_po_0p35", 10, body_tc=False)
    print(f"body {hand.body:.2f} ohm, head {hand.head:.3f} ohm")
    assert hand.body == pytest.approx(body, rel=1e-9)
    assert hand.head == pytest.approx(head * (1 - 4.3e-4 * 2 - 1.3e-5 * 4), rel=1e-9)


def copy_models(tmp_path):
    source, fixed = xhigh_po.model_files()
    folder = tmp_path / "continuous"
    folder.mkdir()
    for name in ("parameters_res_nom.spice", f"parameters_fet_{study.CORNER}.spice", "models_resistors.spice"):
        shutil.copy(source / name, folder / name)
    (tmp_path / "rescap").mkdir()
    shutil.copy(fixed, tmp_path / "rescap" / fixed.name)
    return folder


@pytest.mark.parametrize("name, old, new", [
    ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0", "sw_sky130_fd_pr__res_xhigh_po_rs = {2k"),
    ("parameters_res_nom.spice", "sw_poly_head_res", "sw_poly_end_res"),
    ("models_resistors.spice", "rhead0 = {188.2/", "rhead0 = {head/"),
    ("models_resistors.spice", "+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*",
     "+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0600*"),
    ("models_resistors.spice", ".ends sky130_fd_pr__res_xhigh_po", ".ends"),
    ("models_resistors.spice", ".model reshead r tc1", ".model reshead r tc"),
])
def test_changed_kit_model_fails(tmp_path, name, old, new):
    print(f"changing {old!r} in {name}")
    folder = copy_models(tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(study.StudyError):
        xhigh_po.read_model(folder)


def test_missing_kit_file_fails(tmp_path):
    print("reading models without the fixed-width subcircuits")
    folder = copy_models(tmp_path)
    shutil.rmtree(tmp_path / "rescap")
    with pytest.raises(study.StudyError, match="cannot read"):
        xhigh_po.read_model(folder)


# Extracted resistance against the hand figure

def test_extracted_resistance_matches_hand_calculation(tmp_path):
    # Take the shortest body, where the heads and the cut-to-cut length weigh most
    cell = XhighPoSegment(size_name(0.35, 0.35), 0.35, 0.35)
    print(f"building and extracting {cell.name}")
    extracted = study.extract([cell], tmp_path)[cell.name]
    measured = study.measure(cell.name, extracted, tmp_path / "run")
    hand = xhigh_po.hand_resistance(xhigh_po.read_model(), cell.device, cell.model_length_nm / 1000)
    print(f"measured {measured:.2f} ohm, hand {hand.total:.2f} ohm, ratio {measured / hand.total:.5f}")
    study.compare(measured, hand.total)
