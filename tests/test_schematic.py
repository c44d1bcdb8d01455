# Matrix and inverter netlists

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ilistack import build, cells, schematic
from ilistack.ota import DEVICE_BUDGET
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor
from ilistack.schematic import (cell_netlist, inverter_subckt, matrix_subckt, nauta_subckt, nauta_testbench, validated,
                                write_netlist)

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
XSCHEM = Path(__file__).resolve().parents[1] / "xschem"


def matrix(name="m", device=NFET, w=1.0, l=0.5, columns=2, series=2):
    return MatrixTransistor(name, device, w=w, l=l, columns=columns, series=series)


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
    text = matrix_subckt(matrix("inverter_nmatrix", columns=3, series=4))
    lines = text.splitlines()
    assert ".subckt inverter_nmatrix d g s b" in lines
    assert lines[-1] == ".ends inverter_nmatrix"
    found = devices(text)
    assert len(found) == 3 * 4 + 2 * 4
    assert all(model == "sky130_fd_pr__nfet_01v8_lvt" for _, model, _ in found.values())
    assert all(p["W"] == "1" and p["L"] == "0.5" and p["nf"] == "1" for *_, p in found.values())


def test_series_nodes_run_from_source_to_drain():
    print("schematic: each column chains s, c{c}_1 .. c{c}_{p-1}, d")
    found = devices(matrix_subckt(matrix(device=PFET, w=0.42, l=0.35, columns=2, series=3)))
    for column in (1, 2):
        chain = ["s", f"c{column}_1", f"c{column}_2", "d"]
        for unit in (1, 2, 3):
            (drain, gate, source, body), _, _ = found[f"XC{column}U{unit}"]
            assert (source, drain) == (chain[unit - 1], chain[unit])
            assert (gate, body) == ("g", "b")


def test_dummy_columns_tie_gates_and_ends_to_body():
    print("schematic: dummy columns XDL1 and XDR1, gates and column ends on b")
    found = devices(matrix_subckt(matrix(columns=2, series=3)))
    names = sorted(name for name in found if name.startswith("XD"))
    assert len(names) == 2 * 3
    for side in ("l", "r"):
        chain = ["b", f"d{side}1_1", f"d{side}1_2", "b"]
        for unit in (1, 2, 3):
            (drain, gate, source, body), _, _ = found[f"XD{side.upper()}1U{unit}"]
            assert (source, drain) == (chain[unit - 1], chain[unit])
            assert (gate, body) == ("b", "b")
    assert len([name for name in devices(matrix_subckt(matrix())) if name.startswith("XC")]) == 4


def test_diffusion_areas_by_hand():
    print("schematic: ad, as, pd, ps of end and shared diffusion, W = 2 um")
    found = devices(matrix_subckt(matrix(w=2.0, columns=1, series=2)))
    first, last = found["XC1U1"][2], found["XC1U2"][2]

    # End diffusion 2 x 0.29 um, shared diffusion 2 x 0.21 um split in half
    assert float(first["as"]) == pytest.approx(0.58)
    assert float(first["ps"]) == pytest.approx(4.58)
    assert float(first["ad"]) == pytest.approx(0.21)
    assert float(first["pd"]) == pytest.approx(2.21)
    assert float(last["ad"]) == pytest.approx(0.58)
    assert float(last["as"]) == pytest.approx(0.21)
    single = devices(matrix_subckt(matrix(w=2.0, columns=1, series=1)))["XC1U1"][2]
    assert float(single["ad"]) == float(single["as"]) == pytest.approx(0.58)


def test_limits_pass_at_the_edge():
    print("schematic: pfet L 0.35, W 0.42, nfet L 0.15 and 20.2, one column of one unit")
    assert ".subckt" in matrix_subckt(matrix(device=PFET, w=0.42, l=0.35, columns=1, series=1))
    assert ".subckt" in matrix_subckt(matrix(w=0.42, l=0.15, columns=1, series=1))
    assert ".subckt" in matrix_subckt(matrix(l=20.2, columns=1, series=1))


# The probe's case: the loose-size writer took L = 25 um, which the layout refuses.
BAD_SIZES = [
    ("L past the longest model bin", {"l": 25.0}),
    ("L just past the longest model bin", {"l": 20.205}),
    ("pfet L just under 0.35 um", {"device": PFET, "l": 0.345}),
    ("W just under 0.42 um", {"w": 0.415}),
    ("unknown device", {"device": "nokit_nfet"}),
    ("zero columns", {"columns": 0}),
    ("W off the 5 nm grid", {"w": 1.002}),
]


@pytest.mark.parametrize("label,change", BAD_SIZES, ids=[label for label, _ in BAD_SIZES])
def test_bad_sizes_are_refused_for_both_views(label, change):
    print(f"schematic: {label} is refused by the MatrixTransistor that both views take")
    with pytest.raises(ValueError):
        matrix(**change)


@pytest.mark.parametrize("loose", [
    ("m", NFET, 1.0, 25.0, 2, 2),
    {"name": "m", "device": NFET, "w": 1.0, "l": 0.5, "columns": 2, "series": 2},
    None,
], ids=["tuple", "dict", "none"])
def test_loose_sizes_are_refused_and_nothing_is_written(tmp_path, loose):
    print(f"schematic: {type(loose).__name__} in place of a cell is refused")
    path = tmp_path / "out" / "m.spice"
    with pytest.raises(TypeError):
        matrix_subckt(loose)
    with pytest.raises(TypeError):
        inverter_subckt(loose)
    with pytest.raises(TypeError):
        write_netlist(path, loose)
    assert not path.parent.exists()


@pytest.mark.parametrize("field, value", [("l", 25.0), ("w", 0.415), ("device", "nokit_nfet")])
def test_cell_changed_after_construction_is_refused(tmp_path, field, value):
    print(f"schematic: a matrix whose {field} became {value} after construction is refused")
    cell = matrix()
    object.__setattr__(cell, field, value)
    with pytest.raises(ValueError):
        matrix_subckt(cell)
    inverter = MatchedInverter("inv", cell, matrix("p", device=PFET, l=0.35))
    with pytest.raises(ValueError):
        inverter_subckt(inverter)
    with pytest.raises(ValueError):
        build.build_cells([inverter], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_write_netlist_writes_the_text(tmp_path):
    print("schematic: write_netlist writes what cell_netlist returns")
    cell = matrix(device=PFET, l=2.0, series=4)
    path = write_netlist(tmp_path / "netlist" / "m.spice", cell)
    assert path.read_text() == matrix_subckt(cell) == cell_netlist(cell)


# Inverter netlists

def test_inverter_netlist_holds_both_matrices_and_the_wiring():
    print("schematic: an inverter of any cell names, with its matrices")
    inverter = MatchedInverter("my_inverter", matrix("my_n", columns=3),
                               matrix("my_p", device=PFET, w=0.42, l=0.35, columns=1, series=1))
    text = inverter_subckt(inverter)
    lines = text.splitlines()
    assert ".subckt my_n d g s b" in lines
    assert ".subckt my_p d g s b" in lines
    start = lines.index(".subckt my_inverter a y vdd vss")
    assert lines[start + 1:start + 4] == ["XP y a vdd vdd my_p", "XN y a vss vss my_n", ".ends my_inverter"]
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == (3 + 2) * 2 + (1 + 2) * 1 + 2


# The plain inverter's subcircuit as it was written before the body-biased one existed
PLAIN_WIRING = """* my_inverter: matched inverter of my_n and my_p
* written by ilistack.schematic from the parameters
.subckt my_inverter a y vdd vss
XP y a vdd vdd my_p
XN y a vss vss my_n
.ends my_inverter
"""


def small_inverter(**options):
    return MatchedInverter("my_inverter", matrix("my_n", columns=3),
                           matrix("my_p", device=PFET, w=0.42, l=0.35, columns=1, series=1), **options)


def test_plain_inverter_text_is_unchanged():
    print("schematic: the plain inverter's text, with body_bias left out and given as False")
    inverter = small_inverter()
    matrices = matrix_subckt(inverter.nmos) + matrix_subckt(inverter.pmos)
    assert inverter_subckt(inverter) == matrices + PLAIN_WIRING
    assert inverter_subckt(small_inverter(body_bias=False)) == matrices + PLAIN_WIRING


def test_biased_inverter_netlist_has_six_ports():
    print("schematic: a body-biased inverter, its bodies on vpw and vnw")
    inverter = small_inverter(body_bias=True)
    text = inverter_subckt(inverter)
    lines = text.splitlines()
    start = lines.index(".subckt my_inverter a y vdd vss vpw vnw")
    assert lines[start + 1:start + 4] == ["XP y a vdd vnw my_p", "XN y a vss vpw my_n", ".ends my_inverter"]
    assert ".subckt my_n d g s b" in lines and ".subckt my_p d g s b" in lines
    assert text.startswith(matrix_subckt(inverter.nmos) + matrix_subckt(inverter.pmos))
    assert cell_netlist(inverter) == text


def test_nauta_netlist_wires_six_inverters():
    print("schematic: the six-inverter OTA around a body-biased inverter")
    inverter = small_inverter(body_bias=True)
    text = nauta_subckt(inverter)
    lines = text.splitlines()
    start = lines.index(".subckt ota inp inn outp outn vdd vss vpw vnw")
    assert lines[start + 1:] == [
        "x1 inp outn vdd vss vpw vnw my_inverter",
        "x2 inn outp vdd vss vpw vnw my_inverter",
        "x3 outn outp vdd vss vpw vnw my_inverter",
        "x4 outn outn vdd vss vpw vnw my_inverter",
        "x5 outp outp vdd vss vpw vnw my_inverter",
        "x6 outp outn vdd vss vpw vnw my_inverter",
        ".ends ota",
    ]
    assert text.startswith(inverter_subckt(inverter))


def test_nauta_netlist_gives_inv3_and_inv6_wells_of_their_own():
    print("schematic: Inv3 and Inv6 on the wells vpwx and vnwx, the others on vpw and vnw")
    text = nauta_subckt(small_inverter(body_bias=True), cross_wells=True)
    lines = text.splitlines()
    start = lines.index(".subckt ota inp inn outp outn vdd vss vpw vnw vpwx vnwx")
    wells = {line.split()[0]: line.split()[5:7] for line in lines[start + 1:start + 7]}
    assert wells == {"x1": ["vpw", "vnw"], "x2": ["vpw", "vnw"], "x3": ["vpwx", "vnwx"], "x4": ["vpw", "vnw"],
                     "x5": ["vpw", "vnw"], "x6": ["vpwx", "vnwx"]}


def test_nauta_netlist_refuses_a_plain_inverter():
    print("schematic: the OTA refuses an inverter without well ports")
    with pytest.raises(ValueError, match="body-biased"):
        nauta_subckt(small_inverter())


def test_validated_keeps_body_bias():
    print("schematic: validated() keeps body_bias and refuses it changed to a string")
    assert validated(small_inverter(body_bias=True)).body_bias is True
    assert validated(small_inverter()).body_bias is False
    inverter = small_inverter(body_bias=True)
    object.__setattr__(inverter, "body_bias", "yes")
    with pytest.raises(ValueError, match="body_bias"):
        validated(inverter)
    with pytest.raises(ValueError, match="body_bias"):
        inverter_subckt(inverter)


@pytest.mark.parametrize("body_bias", [False, True])
@pytest.mark.parametrize("names", [("same", "same", "p"), ("same", "n", "same"), ("inv", "same", "same")])
def test_inverter_with_clashing_names_is_refused(names, body_bias):
    print(f"schematic: inverter {names[0]} of {names[1]} and {names[2]}, body_bias={body_bias}, is refused")
    with pytest.raises(ValueError, match="three different names"):
        MatchedInverter(names[0], matrix(names[1]), matrix(names[2], device=PFET, l=0.35), body_bias=body_bias)


@pytest.mark.parametrize("name", ["inverter nmatrix", "1matrix", "m-1", "", None])
def test_names_that_are_no_spice_identifier_are_refused(name):
    print(f"schematic: cell name {name!r} is refused by both cells")
    with pytest.raises(ValueError, match="SPICE identifier"):
        matrix(name)
    with pytest.raises(ValueError, match="SPICE identifier"):
        MatchedInverter(name, matrix("n"), matrix("p", device=PFET, l=0.35))


def test_every_configured_cell_has_a_netlist_writer_or_a_schematic():
    print(f"schematic: {len(cells.CELLS)} configured cells")
    for cell in cells.CELLS:
        if cell.name in cells.XSCHEM_CELLS:
            assert (XSCHEM / f"{cell.name}.sch").is_file()
        else:
            assert f".subckt {cell.name} " in cell_netlist(cell)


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
    ports = " ".join(cells.INVERTER.ports)
    print(f"netlist: matched_inverter as a subcircuit {ports}, vsp as a deck")
    project = copy_project(tmp_path)
    result = netlist(project)
    assert result.returncode == 0, result.stdout + result.stderr
    cell = (project / "build" / "netlist" / "matched_inverter.spice").read_text().splitlines()
    assert f".subckt matched_inverter {ports}" in cell

    # Compare with the inverter netlist that ilistack.schematic writes
    python = inverter_subckt(cells.INVERTER).splitlines()
    start = python.index(f".subckt matched_inverter {ports}")
    wiring = [line for line in cell if line.startswith(("XP ", "XN "))]
    assert sorted(wiring) == sorted(python[start + 1:start + 3])
    bench = (project / "build" / "benches" / "vsp.spice").read_text().splitlines()
    assert bench[0].startswith("*")
    assert bench[-1] == ".end"
    bodies = " vpw vnw" if cells.INVERTER.body_bias else ""
    assert f"xdut y y vdd 0{bodies} matched_inverter" in bench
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


def test_nauta_testbench_loads_the_open_copy_and_holds_the_other():
    text = nauta_testbench(0.3, 0.2, 0.1, 1e-11)
    lines = text.splitlines()
    assert "xopen inp inn outp outn vdd 0 vpw vnw ota" in lines
    assert "xheld hinp hinn hp hn hdd 0 hpw hnw ota" in lines
    assert {"Cp outp 0 1e-11", "Cn outn 0 1e-11", "Vhp hp 0 0.15", "Vhn hn 0 0.15"} <= set(lines)
    assert {"Vpw vpw 0 0.2", "Vnw vnw 0 0.1", "Vhpw hpw 0 0.2", "Vhnw hnw 0 0.1"} <= set(lines)


# Nauta OTA schematic

OTA_PORTS = "inp inn outp outn vdd vss vpw vnw vpwx vnwx"

def ota_instances(text):
    """Map each instance of the nauta_ota subcircuit to its nodes and its cell."""
    lines = text.splitlines()
    start = lines.index(f".subckt nauta_ota {OTA_PORTS}")
    found = {}
    for line in lines[start + 1:lines.index(".ends", start)]:
        if line.startswith("x"):
            name, *nodes, cell = line.split()
            found[name] = (nodes, cell)
    return found


def figure_9_differences(found):
    """Return how the OTA's instances differ from Figure 9 as ilistack.schematic wires it with cross wells."""
    reference = {}
    for line in nauta_subckt(cells.INVERTER, cross_wells=True).splitlines():
        if line.startswith("x") and line.split()[-1] == cells.INVERTER.name:
            name, a, y, _, _, pw, nw, _ = line.split()
            reference[int(name[1:])] = (a, y, "vdd", "vss", pw, nw)
    pairs = [nodes for nodes, cell in found.values() if cell == cells.PAIR.name]
    if len(pairs) != 1:
        return [f"{len(pairs)} instances of {cells.PAIR.name}"]
    a1, y1, a2, y2, vdd, vss, vpw, vnw = pairs[0]
    drawn = sorted([(a1, y1, vdd, vss, vpw, vnw), (a2, y2, vdd, vss, vpw, vnw)]
                   + [tuple(nodes) for nodes, cell in found.values() if cell == cells.INVERTER.name])
    differences = [f"drawn {item}" for item in drawn if item not in reference.values()]
    differences += [f"Inv{k} {item} missing" for k, item in reference.items() if item not in drawn]
    loads = sorted(nodes for nodes, cell in found.values() if cell == cells.MIM_LOAD.name)
    if loads != [["outn", "vss"], ["outp", "vss"]]:
        differences.append(f"loads {loads}")
    return differences


def test_nauta_schematic_wires_figure_9(tmp_path, xschem_present):
    print("netlist: nauta_ota against the OTA that ilistack.schematic writes with cross wells")
    project = copy_project(tmp_path)
    result = netlist(project)
    assert result.returncode == 0, result.stdout + result.stderr
    found = ota_instances((project / "build" / "netlist" / "nauta_ota.spice").read_text())
    assert figure_9_differences(found) == []

    # Fail an Inv6 that drives outp instead of outn
    planted = dict(found)
    nodes, cell = planted["x6"]
    planted["x6"] = (["outp", "outp", *nodes[2:]], cell)
    print(f"planted {planted['x6']}: {figure_9_differences(planted)}")
    assert figure_9_differences(planted)


def test_nauta_schematic_holds_the_device_budget():
    inverter = len([line for line in schematic.cell_netlist(cells.INVERTER).splitlines() if line.startswith("X")
                    and "_01v8_lvt" in line])
    pair = len([line for line in schematic.cell_netlist(cells.PAIR).splitlines() if line.startswith("X")
                and "_01v8_lvt" in line])
    total = 4 * inverter + pair
    print(f"nauta_ota: 4 x {inverter} transistors of matched_inverter and {pair} of inverter_pair, {total} in all")
    assert inverter == 208 and pair == 388
    assert total <= DEVICE_BUDGET


def test_nauta_symbol_lists_the_ports_in_order():
    text = (XSCHEM / "nauta_ota.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    print(f"nauta_ota.sym pins {pins}")
    assert " ".join(pins) == OTA_PORTS
