# Geometry of the built primitives

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ilistack import build, centroid, cells, check_layout, tech
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor, place_columns
from ilistack.primitives.pair import CentroidPair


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
    print(f"{matrix.name}: {len(active)} active and {len(dummies)} dummy columns in {matrix.rows} row(s)")
    assert len(active) == matrix.columns
    assert len(dummies) == 2 * matrix.rows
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
    assert check_layout.gate_count(path, dummy=True) == 2 * matrix.rows * matrix.series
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
    for matrix, split in zip(pair.rows(), pair.groups()):
        device = matrix.device.split("_")[0]
        row = [c for c in columns if c.device == device]
        print(f"{pair.name} {device}: {len(row)} columns in {len(split)} row(s)")
        assert len([c for c in row if not c.dummy]) == matrix.columns
        assert [c.dummy for c in row] == [flag for sizes, _ in split for flag in [True] + [False] * sum(sizes) + [True]]

    # Run every layout check
    results = run_checks(path)
    assert any("guard ring closed" in message for _, message in results)


# Folded cells
# Each row of a folded matrix sits in its own hole of the ring's tap polygon,
# with a dummy column at each end, and a contacted tap strip of that polygon
# lies between two rows.

def matrices_of(cell):
    if isinstance(cell, MatrixTransistor):
        return (cell,)
    if isinstance(cell, MatchedInverter):
        return (cell.nmos, cell.pmos)
    return cell.rows()


def row_groups(cell):
    """Return the group sizes of each row, from the bottom up, for each device."""
    if isinstance(cell, CentroidPair):
        return {matrix.device: [sizes for sizes, _ in split] for matrix, split in zip(cell.rows(), cell.groups())}
    return {matrix.device: matrix.fold_sizes() for matrix in matrices_of(cell)}


FOLDED = [cell for cell in cells.CELLS
          if isinstance(cell, (MatrixTransistor, MatchedInverter, CentroidPair))
          and any(matrix.rows > 1 for matrix in matrices_of(cell))]


def cut_gaps(centres, start, end):
    """Return the gaps from the strip's start to the first cut, between cuts, and from the last cut to its end."""
    points = [start, *sorted(centres), end]
    gaps = [after - before for before, after in zip(points, points[1:])]
    return gaps[0], max(gaps[1:-1], default=0), gaps[-1]


def check_strip(flat, lower, upper, name):
    """Check the tap strip between two rows' holes, with its licon and mcon cuts."""
    band = db.Box(lower.hole.left, lower.hole.top, lower.hole.right, upper.hole.bottom)
    strip = db.Region(band)
    for layer in ("tap", "li", "met1"):
        assert (strip - flat[layer]).is_empty(), f"{name}: {layer} does not cover the strip {band}"

    # Space the cuts as the ring's own, from the hole's corners inward
    for cut, covers, pitch in (("licon", ("tap", "li"), tech.LICON_PITCH), ("mcon", ("li", "met1"), tech.MCON_PITCH)):
        found = flat[cut].inside(strip)
        for cover in covers:
            found = found.inside(flat[cover])
        centres = [polygon.bbox().center().x for polygon in found.each()]
        assert centres, f"{name}: no {cut} in the strip {band}"
        first, between, last = cut_gaps(centres, band.left, band.right)
        print(f"{name}: strip at y = {band.bottom} nm, {len(centres)} {cut} cuts, "
              f"ends {first} and {last} nm, largest gap {between} nm")
        assert between <= pitch + check_layout.RING_CUT_TOLERANCE
        assert max(first, last) <= tech.RING_CORNER_GAP + pitch


@pytest.mark.parametrize("cell", FOLDED, ids=lambda c: c.name)
def test_folded_rows(built, cell):
    path = gds(built, cell)
    flat = check_layout.Flat(path)
    found = check_layout.find_matrices(flat)

    for device, groups in row_groups(cell).items():
        kind = device.split("_")[0]
        rows = sorted((matrix for matrix in found if matrix.device == kind), key=lambda matrix: matrix.box.bottom)
        print(f"{cell.name} {kind}: {len(rows)} row(s), expect {len(groups)} of {[sum(sizes) for sizes in groups]} "
              f"active columns in groups {groups}")
        assert len(rows) == len(groups)
        if not isinstance(cell, CentroidPair):
            matrix = next(matrix for matrix in matrices_of(cell) if matrix.device == device)
            assert [sum(sizes) for sizes in groups] == matrix.row_columns()

        # Count each row's columns, its dummies at both ends and its groups between tap strips
        for number, (row, sizes) in enumerate(zip(rows, groups), 1):
            flags = [column.dummy for column in row.columns]
            assert flags == [True] + [False] * sum(sizes) + [True], f"row {number}: {flags}"
            inner = sorted(polygon.bbox().center().x for polygon in (flat["tap"] & db.Region(row.hole)).each())
            bounds = [None, *inner, None]
            centres = [column.box.center().x for column in row.columns[1:-1]]
            split = [sum(1 for x in centres if (low is None or x > low) and (high is None or x < high))
                     for low, high in zip(bounds, bounds[1:])]
            print(f"  row {number}: dummies at both ends, groups {split}")
            assert split == sizes

        # Hold every row in its own hole of one tap polygon
        assert all(row.ring is not None for row in rows)
        ring = rows[0].ring
        assert all(row.ring == ring for row in rows)
        assert ring.holes() == len(rows)
        for row in rows:
            assert all(column.box.inside(row.hole) for column in row.columns)
        assert all(lower.hole.top < upper.hole.bottom for lower, upper in zip(rows, rows[1:]))

        # Contact each strip between two rows on tap, li and metal 1
        for number, (lower, upper) in enumerate(zip(rows, rows[1:]), 1):
            check_strip(flat, lower, upper, f"{cell.name} {kind} strip {number}")


# Planted fault of swapped pair units
# The patch trades the owners of two equal groups in one row, which leaves
# every row's counts and both nets whole, so only the centroids show it.

ROOT = Path(__file__).resolve().parents[1]
SWAPPED = ROOT / "tests" / "faults" / "swapped_pair_units.patch"


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    # Copy the project without its build, plant the fault and build the pairs there.
    copy = tmp_path_factory.mktemp("swapped") / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    print(f"planting {SWAPPED.name} in {copy}")
    subprocess.run(["git", "apply", str(SWAPPED)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "ilistack.build", *(pair.name for pair in cells.PAIRS)], cwd=copy,
                   check=True)
    return copy / "build"


@pytest.mark.parametrize("pair", cells.PAIRS, ids=lambda p: p.name)
def test_swapped_pair_units_fail_the_centroid_check(built, swapped, pair):
    clean = list(centroid.check_pair(gds(built, pair)))
    planted = list(centroid.check_pair(gds(swapped, pair)))
    for name, results in (("clean", clean), ("planted", planted)):
        for passed, message in results:
            if not passed or "apart in" in message:
                print(f"{name} {'PASS' if passed else 'FAIL'} {message}")
    assert all(passed for passed, _ in clean)

    # Fail the x centroid alone, the row counts and gate areas staying equal
    failed = [message for passed, message in planted if not passed]
    assert len(failed) == 1, failed
    assert "apart in x, no common centroid" in failed[0]

    # Compare the centroids' distance with each swapped group's step, weighted by its share of the gate area
    nmos, pmos = pair.first.nmos, pair.first.pmos
    sizes, _ = pair.groups()[0][0]
    groups, _ = place_columns(nmos.w_nm, sizes)
    step = groups[1][0] - groups[0][0]
    share = sizes[0] * nmos.series * nmos.w_nm * nmos.l_nm / (
        nmos.columns * nmos.series * nmos.w_nm * nmos.l_nm + pmos.columns * pmos.series * pmos.w_nm * pmos.l_nm)
    measured = centroid.gates_by_label(gds(swapped, pair), ("a1", "a2"))
    apart = abs(measured["a1"].x - measured["a2"].x)
    print(f"{pair.name}: centroids {apart:.2f} nm apart, by hand 2 x {step} nm x {share:.5f} = {2 * step * share:.2f} nm")
    assert apart == pytest.approx(2 * step * share, abs=1)
