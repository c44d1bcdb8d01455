"""Tests of the layout check on synthetic GDS"""

import subprocess
import sys
from pathlib import Path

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


@pytest.mark.parametrize("widths", [(1.5, 0.6), (0.6, 1.5)])
@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_joined_dummy_fails_on_its_side(tmp_path, capsys, side, other, widths):
    gds = layouts.write_matrix(tmp_path / "joined.gds", m=2, joined=(side,), dummy_widths=widths)
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, f"missing dummy column on the {side}")
    assert "joined to the active gates" in line
    assert any(f"{other} dummy column isolated and tied" in text for text in lines)


@pytest.mark.parametrize("side", ["left", "right"])
def test_untied_dummy_fails(tmp_path, capsys, side):
    gds = layouts.write_matrix(tmp_path / "untied.gds", m=2, untied=(side,), dummy_widths=(0.6, 1.5))
    code, lines = run(capsys, gds)
    assert code != 0
    line = only_failure(lines, f"missing dummy column on the {side}")
    assert "not tied to the guard ring" in line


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
