"""Tests of the layout check on synthetic GDS"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ilistack import check_layout
from ilistack.check_layout import LayoutError, columns, gate_count

sys.path.insert(0, str(Path(__file__).parent))
import layouts  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def run(capsys, *paths):
    """Run the check as the command line does, and return its exit code and lines"""
    code = check_layout.main([str(path) for path in paths])
    lines = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print()
        for line in lines:
            print(f"  {line}")
    return code, lines


def failures(lines):
    return [line for line in lines if line.startswith("FAIL")]


def place(line):
    """Return the last (x, y) that a line reports, in um"""
    x, y = re.findall(r"\((-?[\d.]+), (-?[\d.]+)\)", line)[-1]
    return float(x), float(y)


def only_failure(lines, text):
    """Assert that exactly one check failed, and that it says text"""
    failed = failures(lines)
    assert len(failed) == 1, failed
    assert text in failed[0], failed[0]
    return failed[0]


# Good matrices

def test_good_nfet_matrix_passes(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "good.gds", m=3, lengths=(0.5, 0.5))
    code, lines = run(capsys, gds)
    assert code == 0
    assert not failures(lines)
    assert any("guard ring closed, p-tap" in line for line in lines)


def test_gate_count_of_good_matrix(tmp_path):
    gds = layouts.write_matrix(tmp_path / "good.gds", m=3, lengths=(0.5, 0.5, 0.5))
    print("\n  m = 3, p = 3: expect 9 active and 6 dummy gates")
    assert gate_count(gds) == 15
    assert gate_count(gds, dummy=False) == 9
    assert gate_count(gds, dummy=True) == 6
    assert gate_count(gds, device="nfet") == 15
    assert gate_count(gds, device="pfet") == 0
    found = columns(gds)
    assert [column.dummy for column in found] == [True, False, False, False, True]
    assert {column.gate_count for column in found} == {3}
    assert {length for column in found for length in column.lengths} == {500}
    assert {width for column in found for width in column.widths} == {1000}


@pytest.mark.parametrize("widths", [(1.5, 0.6), (0.6, 1.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_dummies_pass(tmp_path, capsys, widths, reverse):
    gds = layouts.write_matrix(tmp_path / "unequal.gds", m=2, dummy_widths=widths, reverse=reverse)
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    found = columns(gds)
    assert [column.dummy for column in found] == [True, False, False, True]
    assert [column.widths[0] for column in found] == [round(widths[0] * 1000), 1000, 1000,
                                                      round(widths[1] * 1000)]
    assert gate_count(gds, dummy=True) == 4


def test_inverter_with_two_rings_passes(tmp_path, capsys):
    gds = layouts.write_inverter(tmp_path / "inverter.gds", nfet={"m": 4}, pfet={"m": 1})
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    assert any("nfet matrix 1" in line and "p-tap" in line for line in lines)
    assert any("pfet matrix 2" in line and "n-tap" in line for line in lines)
    assert gate_count(gds, device="nfet", dummy=False) == 8
    assert gate_count(gds, device="pfet", dummy=False) == 1
    assert gate_count(gds, device="pfet", dummy=True) == 2


# Body-biased inverter
# The nfet sits in deep n-well, inside an n-tap ring, and a substrate p-tap ring closes around the whole cell.

def test_biased_inverter_passes(tmp_path, capsys):
    gds = layouts.write_biased_inverter(tmp_path / "biased.gds")
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    assert any("2 matrix transistor(s)" in line for line in lines)
    assert any("nfet matrix 1" in line and "guard ring closed, p-tap" in line for line in lines)
    assert any("pfet matrix 2" in line and "guard ring closed, n-tap" in line for line in lines)
    assert gate_count(gds, device="nfet", dummy=False) == 6
    assert gate_count(gds, device="pfet", dummy=False) == 2


def test_biased_inverter_without_nfet_ring_fails(tmp_path, capsys):
    gds = layouts.write_biased_inverter(tmp_path / "biased.gds", nfet_ring=None)
    code, lines = run(capsys, gds)
    assert code != 0
    nfet = [line for line in failures(lines) if "nfet matrix" in line]
    assert any("missing guard ring: the p-tap ring around it also holds n-well" in line for line in nfet), nfet
    assert not any("nfet matrix" in line and "guard ring closed" in line for line in lines)
    assert not any("pfet matrix" in line for line in failures(lines))


@pytest.mark.parametrize("overlap, passes", [(0.0, True), (0.005, False)])
def test_nwell_in_ptap_ring_hole(tmp_path, capsys, overlap, passes):
    gds = layouts.write_nwell_near_ring(tmp_path / "near.gds", overlap)
    code, lines = run(capsys, gds)
    if passes:
        assert code == 0, failures(lines)
    else:
        assert code != 0
        assert any("also holds n-well" in line for line in failures(lines))


# Dummy columns

def test_missing_dummies_fail(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "bare.gds", m=3, dummies=())
    code, lines = run(capsys, gds)
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 2
    assert "matrix nfet" in failed[0] and "missing dummy column on the left" in failed[0]
    assert "matrix nfet" in failed[1] and "missing dummy column on the right" in failed[1]
    assert gate_count(gds, dummy=True) == 0


def test_missing_dummies_of_single_column_fail(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "single.gds", m=1, dummies=())
    code, lines = run(capsys, gds)
    assert code != 0
    assert sum("missing dummy column" in line for line in failures(lines)) == 2


@pytest.mark.parametrize("kept, missing", [("left", "right"), ("right", "left")])
def test_one_missing_dummy_fails_on_its_side(tmp_path, capsys, kept, missing):
    gds = layouts.write_matrix(tmp_path / "one.gds", m=3, dummies=(kept,))
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, f"missing dummy column on the {missing}")


def test_good_matrix_has_diffusion_straps(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "good.gds", m=2, lengths=(0.5, 0.5, 0.5))
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    for side in ("left", "right"):
        assert any(f"{side} dummy column isolated and tied to the guard ring at its gate and both "
                   f"diffusion ends" in line for line in lines)


# The joined dummy is still tied, so the active gates reach the ring through it as well.
@pytest.mark.parametrize("widths", [(1.5, 0.6), (0.6, 1.5)])
@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_joined_dummy_fails_on_its_side(tmp_path, capsys, side, other, widths):
    gds = layouts.write_matrix(tmp_path / "joined.gds", m=2, joined=(side,), dummy_widths=widths)
    code, lines = run(capsys, gds)
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 2, failed
    assert f"missing dummy column on the {side}: its gate poly is joined to the active gates" in failed[0]
    assert "active gates tied to the guard ring" in failed[1]
    assert any(f"{other} dummy column isolated and tied" in text for text in lines)


@pytest.mark.parametrize("path, named", [("li", "li"), ("met1", "metal 1"), ("met2", "metal 2")])
@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_dummy_linked_to_active_gates_fails_on_its_side(tmp_path, capsys, side, other, path, named):
    gds = layouts.write_matrix(tmp_path / "linked.gds", m=2, link=(side, path))
    code, lines = run(capsys, gds)
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 2, failed
    assert (f"missing dummy column on the {side}: its gate is joined to the active gates "
            f"through {named}") in failed[0]
    assert "active gates tied to the guard ring" in failed[1]
    assert any(f"{other} dummy column isolated and tied" in text for text in lines)


@pytest.mark.parametrize("side", ["left", "right"])
def test_untied_dummy_linked_to_active_gates_fails(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "linked.gds", m=2, link=(side, "li"), untied=(side,))
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, f"missing dummy column on the {side}")
    assert "its gate is joined to the active gates through li" in line


def test_active_gates_tied_to_ring_fail(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "tied.gds", m=2, gate_to_ring=True)
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "active gates tied to the guard ring")


@pytest.mark.parametrize("ends", [("bottom",), ("top",), ("bottom", "top")])
@pytest.mark.parametrize("side", ["left", "right"])
def test_unstrapped_dummy_diffusion_fails(tmp_path, capsys, side, ends):
    unstrapped = [(side, end) for end in ends]
    gds = layouts.write_matrix(tmp_path / "unstrapped.gds", m=2, lengths=(0.5, 0.5, 0.5),
                               unstrapped=unstrapped)
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, f"missing dummy column on the {side}")
    named = " and ".join(ends) + (" ends" if len(ends) > 1 else " end")
    assert f"its diffusion is not tied to the guard ring at its {named}" in line
    assert "gate poly" not in line


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_unstrapped_single_gate_dummy_fails(tmp_path, capsys, device):
    gds = layouts.write_matrix(tmp_path / "unstrapped.gds", device=device, m=1, lengths=(0.5,),
                               unstrapped=[("right", "top")])
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "missing dummy column on the right")
    assert "not tied to the guard ring at its top end" in line


@pytest.mark.parametrize("side", ["left", "right"])
def test_untied_dummy_fails(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "untied.gds", m=2, untied=(side,), dummy_widths=(0.6, 1.5))
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, f"missing dummy column on the {side}")
    assert "not tied to the guard ring" in line


@pytest.mark.parametrize("widths, shown", [((1.0, 0.8), "1.000, 0.800"), ((0.8, 1.0), "0.800, 1.000")])
def test_unequal_active_widths_fail(tmp_path, capsys, widths, shown):
    gds = layouts.write_matrix(tmp_path / "narrow.gds", active_widths=widths)
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "active columns carry unequal gate widths")
    assert f"{shown} um from left to right" in line


# A bite out of a strip's side inside one gate leaves the gate's box whole. The first active column of the
# synthetic matrix runs from x = 3.2 to 4.2 um, and its first gate from y = 0.29 to 0.79 um.
BITES = {"bottom": (0.29, 0.49), "middle": (0.44, 0.64), "top": (0.59, 0.79)}


def bite(column, side, where="middle", depth=0.005, extent=0.2):
    return {"column": column, "side": side, "where": where, "depth": depth, "extent": extent}


@pytest.mark.parametrize("depth", [0.005, 0.001, 0.0])
@pytest.mark.parametrize("where", ["bottom", "middle", "top"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_bite_out_of_active_diffusion(tmp_path, capsys, side, where, depth):
    gds = layouts.write_matrix(tmp_path / "bite.gds", m=2, bites=[bite(0, side, where, depth)])
    code, lines = run(capsys, gds)
    if depth == 0:
        assert code == 0, failures(lines)
        assert any("active gates 1.000 um wide" in line for line in lines)
        return

    # Expect the narrowest width across the bite, halfway between its floor and the far side
    width = 1.0 - depth
    assert code != 0
    line = only_failure(lines, "active columns carry unequal gate widths")
    assert f"{width:.3f}/1.000, 1.000 um from left to right, narrowest {width:.3f} um at" in line
    x, y = place(line)
    assert x == pytest.approx(3.7 + (depth if side == "left" else -depth) / 2, abs=0.001), line
    low, high = BITES[where]
    assert low <= y <= high, line


@pytest.mark.parametrize("depths", [(0.005, 0.01), (0.01, 0.005)])
def test_narrowest_of_two_bites_is_reported(tmp_path, capsys, depths):
    bites = [bite(0, "left", depth=depths[0]), bite(1, "right", depth=depths[1])]
    gds = layouts.write_matrix(tmp_path / "bites.gds", m=2, bites=bites)
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "active columns carry unequal gate widths")
    shown = ", ".join(f"{1.0 - depth:.3f}/1.000" for depth in depths)
    assert f"{shown} um from left to right, narrowest 0.990 um at" in line
    x = place(line)[0]
    assert (3.2 < x < 4.2) if depths[0] > depths[1] else (4.8 < x < 5.8), line


# Dummies may differ in width by design, so a bite out of one is measured but not compared.
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("dummy", ["left", "right"])
def test_bite_out_of_dummy_diffusion_passes(tmp_path, capsys, dummy, side):
    gds = layouts.write_matrix(tmp_path / "bite.gds", m=2, bites=[bite(dummy, side, depth=0.1)])
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    assert any("active gates 1.000 um wide" in line for line in lines)
    found = columns(gds)
    assert [column.dummy for column in found] == [True, False, False, True]
    bitten = 0 if dummy == "left" else -1
    assert found[bitten].widths == [900, 1000]
    assert {width for column in found[1:-1] for width in column.widths} == {1000}


def test_gate_without_two_sides_fails(tmp_path, capsys, monkeypatch):
    gds = layouts.write_matrix(tmp_path / "good.gds", m=2)
    monkeypatch.setattr(check_layout, "chains", lambda edges: [list(edges.each())])
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "4 active gate(s) without two diffusion sides to measure a width across")


def test_no_active_gate_width_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "pullback.gds", m=1, lengths=(0.5,), pullback=("left", 0.1))
    code, lines = run(capsys, gds)
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 2, failed
    assert "no active gate width measured" in failed[0]
    assert "1 gate(s) do not cross their diffusion" in failed[1]


@pytest.mark.parametrize("side", ["left", "right"])
def test_unequal_series_gates_fail(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "short.gds", m=2, short_dummy=side)
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "unequal series gate counts")
    assert ("[1, 2, 2, 2]" if side == "left" else "[2, 2, 2, 1]") in line


def test_contact_between_series_gates_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "series.gds", m=2, series_contact=True)
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "contact on the diffusion between series gates")


# Guard rings

def test_missing_ring_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "open.gds", ring=None)
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("missing guard ring: no p-tap ring" in line for line in failures(lines))


@pytest.mark.parametrize("side", layouts.SIDES)
def test_ring_with_gap_fails(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "gap.gds", ring_gap=side)
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("guard ring open" in line for line in failures(lines))
    assert not any("missing dummy column" in line for line in lines)


@pytest.mark.parametrize("side", layouts.SIDES)
def test_ring_without_cuts_on_one_side_fails(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "bare.gds", bare_side=side)
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "guard ring contacts")
    assert f"{side} side" in line
    others = [other for other in layouts.SIDES if other != side]
    assert not any(f"{other} side" in line for other in others)


@pytest.mark.parametrize("pitch, passes", [(0.355, False), (0.35, True), (0.345, True), (0.34, True)])
def test_ring_cut_pitch_limit(tmp_path, capsys, pitch, passes):
    gds = layouts.write_matrix(tmp_path / "pitch.gds", cut_pitch=pitch)
    code, lines = run(capsys, gds)
    if passes:
        assert code == 0, failures(lines)
    else:
        assert code != 0
        only_failure(lines, "guard ring contacts")


# A cut under no li joins the tap to nothing. Without ring li on the left or right, the dummy ties on that
# side fail as well.
@pytest.mark.parametrize("side", layouts.SIDES)
def test_ring_cuts_without_li_fail(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "bare_li.gds", bare_li=side)
    code, lines = run(capsys, gds)
    assert code != 0
    contacts = [line for line in failures(lines) if "guard ring contacts" in line]
    assert len(contacts) == 1, failures(lines)
    assert f"{side} side" in contacts[0]
    assert not any(f"{other} side" in contacts[0] for other in layouts.SIDES if other != side)
    if side in ("bottom", "top"):
        assert len(failures(lines)) == 1
    else:
        only = [line for line in failures(lines) if "missing dummy column" in line]
        assert len(only) == 1 and f"on the {side}: its gate poly is not tied" in only[0]


# The inner ring is the one judged. Each ring is drawn first once, so that a pick by drawing order shows.
@pytest.mark.parametrize("outer_first", [False, True])
@pytest.mark.parametrize("bare, passes", [("inner", False), ("outer", True)])
def test_innermost_of_nested_rings_is_judged(tmp_path, capsys, outer_first, bare, passes):
    outer_ring = {"first": outer_first, "bare_side": "top" if bare == "outer" else None}
    gds = layouts.write_matrix(tmp_path / "nested.gds", m=2, outer_ring=outer_ring,
                               bare_side="top" if bare == "inner" else None)
    code, lines = run(capsys, gds)
    assert any("1 matrix transistor(s)" in line for line in lines)
    if passes:
        assert code == 0, failures(lines)
    else:
        assert code != 0
        line = only_failure(lines, "guard ring contacts: top side")
        assert "(0 cuts)" in line


@pytest.mark.parametrize("sizes", [(3, 1), (1, 3)])
def test_two_matrices_without_rings_report_apart(tmp_path, capsys, sizes):
    gds = layouts.write_side_by_side(tmp_path / "pair.gds", sizes=sizes, ring=None)
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("2 matrix transistor(s)" in line for line in lines)
    for number, size in enumerate(sizes, 1):
        own = [line for line in lines if f"nfet matrix {number} at" in line]
        assert any(f"{size + 2} columns" in line for line in own), own
        assert any("missing guard ring: no p-tap ring around it" in line for line in own), own
        for side in ("left", "right"):
            assert any(f"{side} dummy column isolated, its ties not checked" in line for line in own), own
    assert len(failures(lines)) == 6
    flags = [column.dummy for column in columns(gds)]
    expected = [[True] + [False] * size + [True] for size in sizes]
    assert flags == expected[0] + expected[1]
    assert [column.matrix for column in columns(gds)] == [1] * (sizes[0] + 2) + [2] * (sizes[1] + 2)


# The bottom and top rows carry the corner cuts, so their first cut along the hole is number 1.
FIRST = {"bottom": 1, "top": 1, "left": 0, "right": 0}


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("end", ["start", "end"])
def test_one_wide_cut_gap_fails_at_either_end(tmp_path, capsys, side, end):
    index, shift = (FIRST[side] + 1, 0.015) if end == "start" else (-FIRST[side] - 2, -0.015)
    gds = layouts.write_matrix(tmp_path / "shift.gds", cut_shift=(side, index, shift))
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "guard ring contacts")
    assert f"{side} side has a 0.355 um gap" in line


@pytest.mark.parametrize("index, shift", [(2, 0.01), (-3, -0.01)])
def test_one_cut_gap_at_limit_passes(tmp_path, capsys, index, shift):
    gds = layouts.write_matrix(tmp_path / "shift.gds", cut_shift=("top", index, shift))
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)


# Folded matrices
# Three rows of one nfet matrix, each in its own hole of one p-tap ring
# polygon, with a strip of that polygon between two rows. The check judges
# each row as a matrix of its own, numbered from the bottom.

def test_folded_matrix_passes(tmp_path, capsys):
    gds = layouts.write_folded(tmp_path / "folded.gds")
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    assert any("folded: 3 matrix transistor(s)" in line for line in lines)
    assert sum("guard ring closed, p-tap" in line for line in lines) == 3
    assert sum("guard ring contacts on 4 sides" in line for line in lines) == 3
    assert [column.dummy for column in columns(gds)] == [True, False, False, True] * 3
    assert [column.matrix for column in columns(gds)] == [1] * 4 + [2] * 4 + [3] * 4


@pytest.mark.parametrize("side", ["left", "right"])
def test_missing_dummy_of_middle_row_fails(tmp_path, capsys, side):
    gds = layouts.write_folded(tmp_path / "missing.gds", missing=(2, side))
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, f"missing dummy column on the {side}: its gate poly is joined to the active gates")
    assert "nfet matrix 2 at" in line
    assert [column.dummy for column in columns(gds)].count(True) == 5


@pytest.mark.parametrize("row", [1, 3])
def test_row_outside_ring_fails(tmp_path, capsys, row):
    gds = layouts.write_folded(tmp_path / "outside.gds", outside=row)
    code, lines = run(capsys, gds)
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 3, failed
    assert all(f"nfet matrix {row} at" in line for line in failed), failed
    assert any("guard ring open: a p-tap ring around it does not close" in line for line in failed)


@pytest.mark.parametrize("strip", [1, 2])
def test_strip_without_contacts_fails(tmp_path, capsys, strip):
    gds = layouts.write_folded(tmp_path / "bare.gds", bare=strip)
    code, lines = run(capsys, gds)
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 2, failed
    assert f"nfet matrix {strip} at" in failed[0] and "top side has a 9.110 um gap" in failed[0], failed
    assert f"nfet matrix {strip + 1} at" in failed[1] and "bottom side has a 9.110 um gap" in failed[1], failed


# The corner cuts sit in the strip's row of cuts, so its first cut along the hole is number 1.
@pytest.mark.parametrize("index, shift, passes", [(2, 0.015, False), (-3, -0.015, False),
                                                  (2, 0.01, True), (-3, -0.01, True)])
def test_strip_cut_gap_limit(tmp_path, capsys, index, shift, passes):
    gds = layouts.write_folded(tmp_path / "shift.gds", shift=(1, index, shift))
    code, lines = run(capsys, gds)
    if passes:
        assert code == 0, failures(lines)
        return
    assert code != 0
    failed = failures(lines)
    assert len(failed) == 2, failed
    assert "nfet matrix 1 at" in failed[0] and "top side has a 0.355 um gap" in failed[0], failed
    assert "nfet matrix 2 at" in failed[1] and "bottom side has a 0.355 um gap" in failed[1], failed


# Device and ring type

def test_pfet_in_ntap_ring_passes(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "pfet.gds", device="pfet", lengths=(0.5, 0.5))
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)
    assert any("guard ring closed, n-tap" in line for line in lines)
    assert gate_count(gds, device="pfet", dummy=False) == 4


def test_pfet_in_ptap_ring_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "pfet.gds", device="pfet", ring="ptap")
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("missing guard ring" in line and "p-tap" in line for line in failures(lines))


def test_nfet_in_ntap_ring_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "nfet.gds", device="nfet", ring="ntap")
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("missing guard ring" in line and "n-tap" in line for line in failures(lines))


def test_ntap_ring_outside_nwell_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "pfet.gds", device="pfet", nwell="inner")
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("missing guard ring" in line and "not inside nwell" in line for line in failures(lines))


# The other implant over part of a strip leaves a device of neither kind.
@pytest.mark.parametrize("device, stray", [("nfet", "psdm"), ("pfet", "nsdm")])
def test_strip_under_both_implants_fails(tmp_path, capsys, device, stray):
    drawing = layouts.Drawing()
    layouts.matrix(drawing, device=device, m=2)
    drawing.box(stray, 3.2, 0.3, 3.5, 0.6)
    gds = drawing.write(tmp_path / "stray.gds")
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("neither nfet" in line for line in failures(lines))


# The other implant over part of the ring leaves a stretch of neither tap kind, which opens the ring.
@pytest.mark.parametrize("device, stray", [("nfet", "nsdm"), ("pfet", "psdm")])
def test_ring_under_both_implants_fails(tmp_path, capsys, device, stray):
    drawing = layouts.Drawing()
    outer = layouts.matrix(drawing, device=device, m=2)
    middle = (outer[1] + outer[3]) / 2
    drawing.box(stray, outer[2] - 0.5, middle - 0.3, outer[2] + 0.2, middle + 0.3)
    gds = drawing.write(tmp_path / "stray.gds")
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("guard ring open" in line for line in failures(lines))


def test_nfet_in_nwell_fails(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "nfet.gds", device="nfet", nwell="all")
    code, lines = run(capsys, gds)
    assert code != 0
    assert any("neither nfet" in line for line in failures(lines))


# Gate length

@pytest.mark.parametrize("lengths, passes", [
    ((0.345,), False),
    ((0.35,), True),
    ((0.5, 0.345), False),
    ((0.345, 0.5), False),
    ((0.5, 0.35), True),
    ((0.35, 0.5), True),
])
def test_pfet_gate_length(tmp_path, capsys, lengths, passes):
    gds = layouts.write_matrix(tmp_path / "pfet.gds", device="pfet", lengths=lengths)
    code, lines = run(capsys, gds)
    if passes:
        assert code == 0, failures(lines)
        assert any("shortest pfet gate 0.350 um" in line for line in lines)
    else:
        assert code != 0
        line = only_failure(lines, "pfet gate shorter than 0.35 um")
        assert "0.345 um" in line


# Neck spans over the diffusion in x. The synthetic matrix's first active column runs from x = 3.2 to 4.2 um.
NECKS = {"left": (3.2, 3.4), "middle": (3.55, 3.85), "right": (4.0, 4.2)}


@pytest.mark.parametrize("length, passes", [(0.345, False), (0.35, True)])
@pytest.mark.parametrize("where", ["left", "middle", "right"])
def test_pfet_gate_neck(tmp_path, capsys, where, length, passes):
    gds = layouts.write_matrix(tmp_path / "neck.gds", device="pfet", lengths=(2.0,), neck=(where, length))
    code, lines = run(capsys, gds)
    if passes:
        assert code == 0, failures(lines)
        line = next(line for line in lines if "shortest pfet gate" in line)
        assert "shortest pfet gate 0.350 um" in line
    else:
        assert code != 0
        line = only_failure(lines, "pfet gate shorter than 0.35 um: 0.345 um")
    low, high = NECKS[where]
    assert low <= place(line)[0] <= high, line


# Steps on both sides at one x leave a shorter gap than either side's own step.
@pytest.mark.parametrize("depth, shortest", [(0.08, 0.34), (0.075, 0.35)])
@pytest.mark.parametrize("raised", ["left", "right"])
def test_pfet_gate_staggered_steps(tmp_path, capsys, raised, depth, shortest):
    gds = layouts.write_matrix(tmp_path / "stagger.gds", device="pfet", lengths=(0.5,),
                               stagger=(depth, raised))
    code, lines = run(capsys, gds)
    if shortest < 0.35:
        assert code != 0
        line = only_failure(lines, f"pfet gate shorter than 0.35 um: {shortest:.3f} um")
    else:
        assert code == 0, failures(lines)
        line = next(line for line in lines if "shortest pfet gate" in line)
        assert f"shortest pfet gate {shortest:.3f} um" in line
    assert place(line)[0] == pytest.approx(3.7, abs=0.001)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_gate_pulled_back_into_diffusion_fails(tmp_path, capsys, device, side):
    gds = layouts.write_matrix(tmp_path / "pullback.gds", device=device, lengths=(0.5,), pullback=(side, 0.1))
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, "1 gate(s) do not cross their diffusion")
    x = place(line)[0]
    assert (3.2 < x < 4.2) if side == "left" else (4.8 < x < 5.8), line


def test_short_nfet_gate_passes(tmp_path, capsys):
    gds = layouts.write_matrix(tmp_path / "nfet.gds", device="nfet", lengths=(0.15,))
    code, lines = run(capsys, gds)
    assert code == 0, failures(lines)


# Bad input

def test_missing_file_fails(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code != 0
    only_failure(lines, "no such file")


def test_garbled_file_fails(tmp_path, capsys):
    gds = layouts.write_garbled(tmp_path / "garbled.gds")
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "not a GDS file")


def test_truncated_file_fails(tmp_path, capsys):
    good = layouts.write_matrix(tmp_path / "good.gds")
    gds = layouts.write_truncated(tmp_path / "truncated.gds", good)
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "cannot read")


def test_library_without_cell_fails(tmp_path, capsys):
    gds = layouts.write_empty(tmp_path / "empty.gds")
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "no top cell")


def test_two_top_cells_fail(tmp_path, capsys):
    gds = layouts.write_two_tops(tmp_path / "two.gds")
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "more than one top cell")


def test_cell_without_transistor_fails(tmp_path, capsys):
    gds = layouts.write_ring_only(tmp_path / "ring.gds")
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "no transistor")


def test_one_bad_file_among_good_fails(tmp_path, capsys):
    good = layouts.write_matrix(tmp_path / "good.gds")
    code, lines = run(capsys, good, tmp_path / "absent.gds", good)
    assert code != 0
    assert len(failures(lines)) == 1


def test_crash_inside_a_check_fails(tmp_path, capsys, monkeypatch):
    def broken(flat):
        raise RuntimeError("broken region")

    gds = layouts.write_matrix(tmp_path / "good.gds")
    monkeypatch.setattr(check_layout, "find_matrices", broken)
    code, lines = run(capsys, gds)
    assert code != 0
    only_failure(lines, "check crashed: RuntimeError: broken region")


def test_gate_count_of_missing_file_raises(tmp_path):
    with pytest.raises(LayoutError):
        gate_count(tmp_path / "absent.gds")


@pytest.mark.parametrize("case", ["good", "absent", "garbled"])
def test_command_line_exit_code(tmp_path, case):
    paths = {
        "good": lambda: layouts.write_matrix(tmp_path / "good.gds"),
        "absent": lambda: tmp_path / "absent.gds",
        "garbled": lambda: layouts.write_garbled(tmp_path / "garbled.gds"),
    }
    gds = paths[case]()
    result = subprocess.run([sys.executable, "-m", "ilistack.check_layout", str(gds)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    print(f"\n  {case}: exit {result.returncode}, {result.stdout.splitlines()[-1]}")
    assert (result.returncode == 0) == (case == "good")


def test_command_line_without_files_fails():
    result = subprocess.run([sys.executable, "-m", "ilistack.check_layout"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    print(f"\n  no files: exit {result.returncode}")
    assert result.returncode != 0


def test_rows_sharing_one_hole_fail(tmp_path, capsys):
    gds = layouts.write_folded(tmp_path / "merged.gds")

    # Remove the tap and cuts of the first strip between two rows, so that the two rows share one hole
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    tap = db.Region(top.begin_shapes_rec(layout.find_layer(db.LayerInfo(*layouts.LAYERS["tap"])))).merged()
    holes = sorted((db.Polygon(list(polygon.each_point_hole(index))).bbox()
                    for polygon in tap.each() for index in range(polygon.holes())), key=lambda box: box.bottom)
    strip = db.Box(holes[0].left, holes[0].top, holes[0].right, holes[1].bottom)
    print(f"removing the strip {strip}")
    for name in ("tap", "licon", "psdm"):
        index = layout.find_layer(db.LayerInfo(*layouts.LAYERS[name]))
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(index)) - db.Region(strip)
        top.clear(index)
        top.shapes(index).insert(shapes)
    layout.write(str(gds))

    code, lines = run(capsys, gds)
    failed = failures(lines)
    print(failed)
    assert code != 0
    assert any("share one ring hole" in line for line in failed), failed


@pytest.mark.parametrize("spans, rows", [
    ([(0, 10), (2, 8)], 1),
    ([(2, 8), (0, 10)], 1),
    ([(0, 10), (10, 20)], 2),
    ([(10, 20), (0, 10)], 2),
    ([(0, 10), (9, 20), (30, 40)], 2),
    ([(30, 40), (0, 10), (9, 20)], 2),
])
def test_row_count_of_column_spans(spans, rows):
    class Column:
        def __init__(self, bottom, top):
            self.box = db.Box(0, bottom, 1, top)

    print(f"columns spanning {spans} in y")
    assert check_layout.row_count([Column(*span) for span in spans]) == rows
