# Geometry of the built primitives

import shutil

import pytest

from ilistack import build, centroid, cells, check_layout
from ilistack.primitives.inverter import MatchedInverter


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # Build every cell once through Magic, as make does.
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the built GDS cannot be checked")
    folder = tmp_path_factory.mktemp("build")
    print(f"building the primitives into {folder}")
    build.build(folder)
    return folder


def gds(built, cell):
    path = built / "gds" / f"{cell.name}.gds"
    assert path.is_file(), f"{path} was not written"
    return path


def run_checks(path):
    results = list(check_layout.check_file(path))
    for passed, message in results:
        print(("PASS " if passed else "FAIL ") + message)
    assert all(passed for passed, _ in results)
    return results


def check_matrix_columns(columns, matrix):
    active = [c for c in columns if not c.dummy]
    dummies = [c for c in columns if c.dummy]
    print(f"{matrix.name}: {len(active)} active and {len(dummies)} dummy columns")
    assert len(active) == matrix.columns
    assert len(dummies) == 2
    assert columns[0].dummy and columns[-1].dummy
    assert all(c.gate_count == matrix.series for c in columns)
    assert all(length == matrix.l_nm for c in columns for length in c.lengths)
    assert all(width == matrix.w_nm for c in columns for width in c.widths)


@pytest.mark.parametrize("matrix", cells.MATRICES, ids=lambda m: m.name)
def test_matrix_transistor(built, matrix):
    path = gds(built, matrix)
    device = matrix.device.split("_")[0]

    # Count gates and place the dummies
    assert check_layout.gate_count(path, dummy=False) == matrix.columns * matrix.series
    assert check_layout.gate_count(path, dummy=True) == 2 * matrix.series
    columns = check_layout.columns(path)
    assert {c.device for c in columns} == {device}
    check_matrix_columns(columns, matrix)

    # Run every layout check on the cell
    results = run_checks(path)
    assert any("guard ring closed" in message for _, message in results)
    assert any("contacts on 4 sides" in message for _, message in results)


INVERTERS = [cell for cell in cells.CELLS if isinstance(cell, MatchedInverter)]


@pytest.mark.parametrize("inverter", INVERTERS, ids=lambda i: i.name)
def test_matched_inverter(built, inverter):
    path = gds(built, inverter)
    columns = check_layout.columns(path)

    # Split the columns by device and check each matrix
    for matrix in (inverter.nmos, inverter.pmos):
        device = matrix.device.split("_")[0]
        check_matrix_columns([c for c in columns if c.device == device], matrix)
    pfet_lengths = [length for c in columns if c.device == "pfet" for length in c.lengths]
    print(f"shortest pfet gate {min(pfet_lengths)} nm")
    assert min(pfet_lengths) >= 350

    # Run every layout check, one ring of each kind
    results = run_checks(path)
    assert any("guard ring closed, p-tap" in message for _, message in results)
    assert any("guard ring closed, n-tap" in message for _, message in results)


# Common-centroid pairs

@pytest.mark.parametrize("pair", cells.PAIRS, ids=lambda p: p.name)
def test_centroid_pair(built, pair):
    path = gds(built, pair)

    # Meet both centroids within a grid step, with equal columns in every row
    results = list(centroid.check_pair(path))
    for passed, message in results:
        print(("PASS " if passed else "FAIL ") + message)
    assert all(passed for passed, _ in results)
    gates = centroid.gates_by_label(path, ("a1", "a2"))
    for label in ("a1", "a2"):
        expected = pair.first.nmos.columns * pair.first.nmos.series + pair.first.pmos.columns * pair.first.pmos.series
        assert gates[label].units == expected

    # Find each row's dummies at its two ends only
    columns = check_layout.columns(path)
    for matrix in (pair.first.nmos, pair.first.pmos):
        device = matrix.device.split("_")[0]
        row = [c for c in columns if c.device == device]
        print(f"{pair.name} {device}: {len(row)} columns")
        assert len([c for c in row if not c.dummy]) == 2 * matrix.columns
        assert [c.dummy for c in row] == [True] + [False] * 2 * matrix.columns + [True]

    # Run every layout check
    results = run_checks(path)
    assert any("guard ring closed" in message for _, message in results)
