# Matrix subcircuit writer

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ilistack.schematic import matrix_subckt, write_matrix

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def devices(text):
    """Map each device name to its four terminals and its parameters."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], fields[5], parameters)
    return found


def test_device_count_and_port_order():
    print("schematic: 3 columns x 4 series with one dummy column each side")
    text = matrix_subckt("inverter_nmatrix", NFET, 1.0, 0.5, 3, 4)
    lines = text.splitlines()
    assert ".subckt inverter_nmatrix d g s b" in lines
    assert lines[-1] == ".ends inverter_nmatrix"
    found = devices(text)
    assert len(found) == 3 * 4 + 2 * 4
    assert all(model == "sky130_fd_pr__nfet_01v8_lvt" for _, model, _ in found.values())
    assert all(p["W"] == "1" and p["L"] == "0.5" and p["nf"] == "1" for *_, p in found.values())


def test_series_nodes_run_from_source_to_drain():
    print("schematic: each column chains s, c{c}_1 .. c{c}_{p-1}, d")
    found = devices(matrix_subckt("m", PFET, 0.42, 0.35, 2, 3))
    for column in (1, 2):
        chain = ["s", f"c{column}_1", f"c{column}_2", "d"]
        for unit in (1, 2, 3):
            (drain, gate, source, body), _, _ = found[f"XC{column}U{unit}"]
            assert (source, drain) == (chain[unit - 1], chain[unit])
            assert (gate, body) == ("g", "b")


def test_dummy_columns_tie_gates_and_ends_to_body():
    print("schematic: dummy columns XDL and XDR, gates and column ends on b")
    found = devices(matrix_subckt("m", NFET, 1.0, 0.5, 2, 3, dummies=2))
    names = sorted(name for name in found if name.startswith("XD"))
    assert len(names) == 2 * 2 * 3
    for side in ("l", "r"):
        for index in (1, 2):
            chain = ["b", f"d{side}{index}_1", f"d{side}{index}_2", "b"]
            for unit in (1, 2, 3):
                (drain, gate, source, body), _, _ = found[f"XD{side.upper()}{index}U{unit}"]
                assert (source, drain) == (chain[unit - 1], chain[unit])
                assert (gate, body) == ("b", "b")
    assert len(devices(matrix_subckt("m", NFET, 1.0, 0.5, 2, 2, dummies=0))) == 4


def test_diffusion_areas_by_hand():
    print("schematic: ad, as, pd, ps of end and shared diffusion, W = 2 um")
    found = devices(matrix_subckt("m", NFET, 2.0, 0.5, 1, 2))
    first, last = found["XC1U1"][2], found["XC1U2"][2]
    # End diffusion 2 x 0.29 um, shared diffusion 2 x 0.21 um split in half
    assert float(first["as"]) == pytest.approx(0.58)
    assert float(first["ps"]) == pytest.approx(4.58)
    assert float(first["ad"]) == pytest.approx(0.21)
    assert float(first["pd"]) == pytest.approx(2.21)
    assert float(last["ad"]) == pytest.approx(0.58)
    assert float(last["as"]) == pytest.approx(0.21)
    single = devices(matrix_subckt("m", NFET, 2.0, 0.5, 1, 1))["XC1U1"][2]
    assert float(single["ad"]) == float(single["as"]) == pytest.approx(0.58)


def test_limits_pass_at_the_edge():
    print("schematic: pfet L 0.35, W 0.42, nfet L 0.15, one column of one unit")
    assert ".subckt" in matrix_subckt("m", PFET, 0.42, 0.35, 1, 1)
    assert ".subckt" in matrix_subckt("m", NFET, 0.42, 0.15, 1, 1)


BAD_INPUTS = [
    ("unknown device", {"device": "nokit_nfet"}),
    ("pfet L just under 0.35 um", {"device": PFET, "l": 0.345}),
    ("nfet L just under 0.15 um", {"l": 0.145}),
    ("W just under 0.42 um", {"w": 0.415}),
    ("zero columns", {"columns": 0}),
    ("zero series", {"series": 0}),
    ("negative dummies", {"dummies": -1}),
    ("fractional columns", {"columns": 1.5}),
    ("boolean series", {"series": True}),
    ("W off the 5 nm grid", {"w": 1.002}),
    ("L off the 5 nm grid", {"l": 0.5001}),
    ("W not a number", {"w": "1"}),
    ("W not finite", {"w": float("nan")}),
    ("name with a space", {"name": "inverter nmatrix"}),
]


@pytest.mark.parametrize("label,change", BAD_INPUTS, ids=[label for label, _ in BAD_INPUTS])
def test_bad_input_raises_before_writing(tmp_path, label, change):
    print(f"schematic: {label} is refused and nothing is written")
    arguments = {"name": "m", "device": NFET, "w": 1.0, "l": 0.5, "columns": 2, "series": 2,
                 "dummies": 1, **change}
    path = tmp_path / "out" / "m.spice"
    with pytest.raises(ValueError):
        write_matrix(path, **arguments)
    assert not path.parent.exists()


def test_write_matrix_writes_the_text(tmp_path):
    print("schematic: write_matrix writes what matrix_subckt returns")
    path = write_matrix(tmp_path / "netlist" / "m.spice", "m", PFET, 1.0, 2.0, 2, 4)
    assert path.read_text() == matrix_subckt("m", PFET, 1.0, 2.0, 2, 4)


# xschem netlisting

def copy_project(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(XSCHEM, project / "xschem")
    return project


def netlist(project):
    # Start from an empty HOME, as CI does
    home = project / "home"
    home.mkdir(exist_ok=True)
    return subprocess.run(["bash", str(project / "xschem" / "netlist.sh")],
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, "HOME": str(home)})


@pytest.fixture
def xschem_present():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH, and the netlist tests need it")


def test_netlist_script_writes_cell_and_bench(tmp_path, xschem_present):
    print("netlist: matched_inverter as a subcircuit a y vdd vss, vsp as a deck")
    project = copy_project(tmp_path)
    result = netlist(project)
    assert result.returncode == 0, result.stdout + result.stderr
    cell = (project / "build" / "netlist" / "matched_inverter.spice").read_text().splitlines()
    assert ".subckt matched_inverter a y vdd vss" in cell
    assert "XP y a vdd vdd inverter_pmatrix" in cell
    assert "XN y a vss vss inverter_nmatrix" in cell
    bench = (project / "build" / "benches" / "vsp.spice").read_text().splitlines()
    assert bench[0].startswith("*")
    assert bench[-1] == ".end"
    assert "xdut y y vdd 0 matched_inverter" in bench
    assert "Vdd vdd 0 {vdd}" in bench
    assert "print vsp_error_mv" in bench


def test_netlist_script_fails_on_a_missing_symbol(tmp_path, xschem_present):
    print("netlist: a schematic whose symbol is missing fails the script")
    project = copy_project(tmp_path)
    schematic = project / "xschem" / "matched_inverter.sch"
    schematic.write_text(schematic.read_text().replace("inverter_nmatrix.sym", "nokit_matrix.sym"))
    result = netlist(project)
    assert result.returncode != 0
    assert "did not find" in result.stderr


def test_netlist_script_fails_on_a_missing_schematic(tmp_path, xschem_present):
    print("netlist: a missing testbench schematic fails the script")
    project = copy_project(tmp_path)
    (project / "xschem" / "vsp.sch").unlink()
    result = netlist(project)
    assert result.returncode != 0
    assert not (project / "build" / "benches" / "vsp.spice").exists()
