# MiM array parameters and drawn geometry

from dataclasses import dataclass

import klayout.db as db
import pytest

from ilistack import build, tech
from ilistack.primitives import mim
from ilistack.primitives.mim import GAP, MimArray

# Layers of the kit's GDS
CAPM = (89, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)

ARRAYS = (
    MimArray("mim_geometry_load", w=8.7, l=8.7, rows=8, columns=8),
    MimArray("mim_geometry_small", w=2.0, l=2.0, rows=1, columns=1),
    MimArray("mim_geometry_wide", w=6.0, l=3.5, rows=2, columns=3),
)


def array(**changes):
    values = dict(name="mim", w=5.0, l=4.0, rows=2, columns=3)
    values.update(changes)
    return MimArray(**values)


# Bad parameters

@pytest.mark.parametrize("changes, message", [
    (dict(rows=0), "rows must be a whole number of at least 1"),
    (dict(columns=0), "columns must be a whole number of at least 1"),
    (dict(rows=0, columns=0), "at least 1"),
    (dict(rows=-2), "at least 1"),
    (dict(columns=2.0), "whole number"),
    (dict(rows=True), "whole number"),
    (dict(w=-5.0), "outside the 2 to 30 um"),
    (dict(l=-2.0), "outside the 2 to 30 um"),
    (dict(w=5.0025), "off the 5 nm grid"),
    (dict(l=4.001), "off the 5 nm grid"),
    (dict(w=1.995), "outside the 2 to 30 um"),
    (dict(l=30.005), "outside the 2 to 30 um"),
    (dict(w="5"), "must be a number of um"),
    (dict(l=float("nan")), "must be a number of um"),
    (dict(name="1mim"), "not a SPICE identifier"),
    (dict(name="mim-load"), "not a SPICE identifier"),
    (dict(name=""), "not a SPICE identifier"),
])
def test_bad_array_is_refused(changes, message):
    print(f"refusing MiM array {changes}")
    with pytest.raises(ValueError, match=message):
        array(**changes)


def test_sizes_at_each_limit_are_taken():
    print("taking units of 2 and 30 um and one active unit")
    assert array(w=2.0, l=30.0, rows=1, columns=1).units == 1
    assert array(w=30.0, l=2.0).w_nm == 30000
    assert array(rows=1, columns=1).dummies == 8


def bypassed(**values):
    # Make an array around its constructor, as a caller that changes a frozen field would.
    cell = object.__new__(MimArray)
    for name, value in {**dict(name="mim_bad", w=5.0, l=4.0, rows=2, columns=3), **values}.items():
        object.__setattr__(cell, name, value)
    return cell


@pytest.mark.parametrize("values", [dict(rows=0), dict(w=-5.0), dict(l=4.0025), dict(w=31.0), dict(name="mim bad")])
def test_bad_array_writes_no_file(tmp_path, values):
    print(f"building a good array and one made around the constructor with {values}")
    with pytest.raises(ValueError):
        build.build_cells([array(name="mim_good"), bypassed(**values)], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_netlist_has_one_line_per_unit():
    print("writing the subcircuit of a 2 x 3 array of 5 x 4 um units")
    text = array().netlist()
    lines = text.splitlines()
    assert lines[2] == ".subckt mim top bot"
    assert lines[-1] == ".ends mim"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 6 + 14
    assert all(device[3:] == [tech.MIM_DEVICE, "w=5", "l=4"] for device in devices)
    assert sum(device[1:3] == ["top", "bot"] for device in devices) == 6
    assert sum(device[1:3] == ["bot", "bot"] for device in devices) == 14
    assert " m=" not in text and "mult" not in text


def test_drawing_keeps_the_rules():
    print("checking the unit range against capm.1 and capm.6, and the drawing's spacings against the rules")
    assert tech.MIM_MIN_SIDE >= tech.CAPM_WIDTH
    assert tech.MIM_MAX_SIDE / tech.MIM_MIN_SIDE <= tech.CAPM_MAX_ASPECT
    assert mim.CONTACT_INSET + tech.MET3_ENCLOSE_VIA3 >= tech.CAPM_ENCLOSE_VIA3
    assert mim.VIA3_GAP + tech.MET3_ENCLOSE_VIA3 >= tech.CAPM_TO_VIA3
    assert tech.MIM_MIN_SIDE - 2 * mim.CONTACT_INSET >= tech.VIA3_AREA
    assert mim.BAND >= tech.MET3_ENCLOSE_CAPM and mim.BAND >= tech.MET4_WIDTH
    assert mim.BAND_OVERHANG + tech.MET3_ENCLOSE_VIA3 >= tech.MET4_ENCLOSE_VIA3
    assert mim.GAP + 2 * mim.PLATE_INSET >= tech.MET4_WIDE_SPACING


# Built geometry

@dataclass
class Built:
    capm: list
    met3: db.Region
    via3: db.Region
    met4: db.Region
    labels: dict


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    cell = layout.top_cell()
    labels = {}
    for layer in (MET3_LABEL, MET4_LABEL):
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels[shape.text.string] = (layer, shape.text.trans.disp)
    capm = [polygon.bbox() for polygon in region(layout, cell, CAPM).each()]
    return Built(capm, region(layout, cell, MET3), region(layout, cell, VIA3), region(layout, cell, MET4), labels)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim_arrays")
    print(f"building {len(ARRAYS)} MiM arrays into {folder}")
    build.build_cells(ARRAYS, folder)
    return {cell.name: read_gds(folder / "gds" / f"{cell.name}.gds") for cell in ARRAYS}


def at(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def grid(cell, built):
    """Return each unit's box by its column and row, after checking sizes and pitch."""
    boxes = built.capm
    assert len(boxes) == (cell.rows + 2) * (cell.columns + 2)
    assert all(box.width() == cell.w_nm and box.height() == cell.l_nm for box in boxes)
    xs = sorted({box.left for box in boxes})
    ys = sorted({box.bottom for box in boxes})
    assert len(xs) == cell.columns + 2 and len(ys) == cell.rows + 2
    steps_x = {b - a for a, b in zip(xs, xs[1:])}
    steps_y = {b - a for a, b in zip(ys, ys[1:])}
    assert steps_x == {cell.w_nm + GAP} and steps_y == {cell.l_nm + GAP}
    return {(xs.index(box.left), ys.index(box.bottom)): box for box in boxes}


@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_units_sit_at_one_pitch(built, cell):
    print(f"{cell.name}: {cell.rows} x {cell.columns} units of {cell.w} x {cell.l} um, gaps equal in x and y")
    units = grid(cell, built[cell.name])
    pitch_x = units[1, 0].left - units[0, 0].left
    pitch_y = units[0, 1].bottom - units[0, 0].bottom
    assert pitch_x - cell.w_nm == pitch_y - cell.l_nm == tech.CAPM_SPACING


@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_top_plates_join_on_metal4_at_the_label(built, cell):
    print(f"{cell.name}: active units on the metal 4 net of the top label, dummies in a ring on every edge")
    gds = built[cell.name]
    units = grid(cell, gds)
    layer, point = gds.labels["top"]
    assert layer == MET4_LABEL
    top = gds.met4.interacting(at(point))
    assert top.count() == 1
    others = gds.met4 - top

    active, dummy = set(), set()
    for place, box in units.items():
        cuts = gds.via3 & db.Region(box)
        assert not cuts.is_empty(), f"unit {place} has no top-plate contact"
        if (cuts - top).is_empty():
            active.add(place)
        elif (cuts - others).is_empty():
            dummy.add(place)
    inner = {(c, r) for c in range(1, cell.columns + 1) for r in range(1, cell.rows + 1)}
    assert active == inner
    assert dummy == set(units) - inner
    assert len(dummy) == cell.dummies
    for side in (lambda c, r: c == 0, lambda c, r: c == cell.columns + 1,
                 lambda c, r: r == 0, lambda c, r: r == cell.rows + 1):
        edge = {place for place in units if side(*place)}
        assert edge and edge <= dummy


@pytest.mark.parametrize("cell", ARRAYS, ids=lambda cell: cell.name)
def test_bottom_plates_share_metal3(built, cell):
    print(f"{cell.name}: every unit over one metal 3 sheet that holds the bot label, dummies tied to it")
    gds = built[cell.name]
    capm = db.Region()
    for box in gds.capm:
        capm.insert(box)
    assert gds.met3.count() == 1
    assert (capm.sized(tech.MET3_ENCLOSE_CAPM) - gds.met3).is_empty()
    layer, point = gds.labels["bot"]
    assert layer == MET3_LABEL
    assert not gds.met3.interacting(at(point)).is_empty()

    # The dummy ring reaches the sheet through via 3 outside the units, and top never does
    layer, point = gds.labels["top"]
    top = gds.met4.interacting(at(point))
    ties = gds.via3 - capm
    assert not ties.is_empty()
    assert (ties & top).is_empty()
    assert ((gds.met4 - top).interacting(ties)).count() == (gds.met4 - top).count()
