# Cost of folding the matched inverter

import json
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import folding as study  # noqa: E402

EXTRACTED = """* inv, extracted by Magic
.subckt inv a y vdd vss vpw vnw
X0 y a vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X1 vdd a y vnw sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X2 vpw vpw vpw vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=0 ps=0 w=6 l=4
Cw0 a y 2e-15
Cw1 y vpw 3e-15
Cw2 vss y 1.5e-15
Cw3 a vss 4e-15
Cw4 vpw y 0.5e-15
.ends inv
"""


def saved():
    return json.loads(study.RESULT.read_text())


def read_output(text):
    study.net_capacitance(text, "inv", "y")
    study.net_devices(text, "inv", "y")


# Report

def test_report_renders_from_saved_figures():
    print(f"report: {study.REPORT.name} against a render of {study.RESULT.name}")
    assert study.render(saved()) == study.REPORT.read_text()


def test_saved_figures_hold_to_the_bounds():
    ratios = study.hold(saved())
    print(f"saved figures: folded over one row {ratios['output']:.3f}, {ratios['devices']} devices on the output")
    assert ratios["devices"] == study.FOLDED.nmos.columns + study.FOLDED.pmos.columns


def test_saved_figures_with_a_doubled_output_fail():
    figures = saved()
    folded = figures["cells"][0]
    folded["output"] = {net: 2 * value for net, value in folded["output"].items()}
    print("saved figures: the folded output doubled is refused")
    with pytest.raises(study.StudyError):
        study.hold(figures)


# Extracted netlists

def test_net_capacitance_sums_each_node():
    print("extracted netlist: capacitance of y and a by node, in either node order")
    assert study.net_capacitance(EXTRACTED, "inv", "y") == pytest.approx({"a": 2.0, "vpw": 3.5, "vss": 1.5})
    assert study.net_capacitance(EXTRACTED, "inv", "a") == pytest.approx({"vss": 4.0, "y": 2.0})


def test_missing_netlist_fails(tmp_path):
    print("extracted netlist: a missing file is refused")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.read_netlist(tmp_path / "inv.spice")


@pytest.mark.parametrize("old, new", [
    ("Cw1 y vpw 3e-15", "Cw1 y vpw 3e-1x"),
    ("Cw1 y vpw 3e-15", "Cw1 y vpw"),
    ("Cw1 y vpw 3e-15", "Cw1 y vpw -3e-15"),
    ("Cw1 y vpw 3e-15", "L1 y vpw 1n"),
    ("X0 y a vss vpw", "X0 y a vss"),
    (".ends inv\n", ""),
    (".subckt inv", ".subckt other"),
    (".ends inv\n", ".ends inv\n.subckt inv a y\n.ends inv\n"),
])
def test_garbled_netlist_fails(old, new):
    text = EXTRACTED.replace(old, new)
    print(f"extracted netlist: refusing {old.strip()!r} as {new.strip()!r}")
    with pytest.raises(study.StudyError):
        read_output(text)


def test_missing_net_fails():
    print("extracted netlist: a net that is no port is refused")
    with pytest.raises(study.StudyError, match="no port z"):
        study.net_capacitance(EXTRACTED, "inv", "z")


def test_net_without_capacitors_fails():
    print("extracted netlist: a port without a capacitor is refused")
    with pytest.raises(study.StudyError, match="no capacitor on vnw"):
        study.net_capacitance(EXTRACTED, "inv", "vnw")


def test_devices_on_the_output_are_counted():
    devices = study.net_devices(EXTRACTED, "inv", "y")
    print(f"extracted netlist: {sum(devices.values())} devices on y")
    assert sum(devices.values()) == 2


@pytest.mark.parametrize("change", [("w=6", "w=5"), ("ad=1.74", "ad=1.16"), ("vdd a y vnw", "vdd a y vdd")])
def test_cells_with_different_output_devices_fail(change):
    first = study.net_devices(EXTRACTED, "inv", "y")
    second = study.net_devices(EXTRACTED.replace(*change), "inv", "y")
    print(f"devices: refusing {change[0]} against {change[1]}")
    with pytest.raises(study.StudyError, match="differ in the devices"):
        study.same_devices(first, second, "y")


def test_cells_with_one_device_more_fail():
    first = study.net_devices(EXTRACTED, "inv", "y")
    second = first + Counter({next(iter(first)): 1})
    print("devices: refusing one more device on the output")
    for pair in ((first, second), (second, first)):
        with pytest.raises(study.StudyError, match="differ in the devices"):
            study.same_devices(*pair, "y")


# Folded against one row

@pytest.mark.parametrize("folded, row", [(1.499, 1.0), (1.0, 1.499)])
def test_fold_ratio_inside_the_limit_is_taken(folded, row):
    print(f"fold ratio: {folded:g} against {row:g} is taken")
    assert study.fold_ratio(300 * folded, 300 * row) == pytest.approx(folded / row)


@pytest.mark.parametrize("folded, row", [(1.501, 1.0), (1.0, 1.501), (2.0, 1.0), (1.0, 2.0)])
def test_fold_ratio_past_the_limit_fails(folded, row):
    print(f"fold ratio: {folded:g} against {row:g} is refused")
    with pytest.raises(study.StudyError, match="apart"):
        study.fold_ratio(300 * folded, 300 * row)


@pytest.mark.parametrize("folded, row", [(0.0, 300.0), (300.0, 0.0), (float("nan"), 300.0), (300.0, None)])
def test_fold_ratio_of_no_capacitance_fails(folded, row):
    print(f"fold ratio: {folded!r} against {row!r} is refused")
    with pytest.raises(study.StudyError):
        study.fold_ratio(folded, row)


# Hand calculation

@pytest.mark.parametrize("ratio", [0.7501, 1.3299])
def test_hand_ratio_inside_the_window_is_taken(ratio):
    print(f"hand ratio: {ratio:g} is taken")
    assert study.hand_ratio(ratio * 200, 200) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.7499, 1.3301, 0.5, 2.0])
def test_hand_ratio_outside_the_window_fails(ratio):
    print(f"hand ratio: {ratio:g} is refused")
    with pytest.raises(study.StudyError, match="outside"):
        study.hand_ratio(ratio * 200, 200)


def test_sidewall_stops_at_the_halo():
    rule = [44.0, 0.25]
    print("sidewall: 44 aF/um over s + 0.25 um, none past an 8 um halo")
    assert study.sidewall(rule, 0.25, 8.0) == pytest.approx(88.0)
    assert study.sidewall(rule, 8.0, 8.0) == pytest.approx(44.0 / 8.25)
    assert study.sidewall(rule, 8.001, 8.0) == 0.0


def test_hand_terms_of_one_row():
    rules = {"li_poly_fringe": 50.0, "m1_poly_fringe": 40.0, "li_sidewall": [20.0, 0.0],
             "m1_sidewall": [40.0, 0.0], "m2_sidewall": [50.0, 0.0], "m2_area": 10.0, "m2_fringe": 30.0,
             "side_halo": 8.0}
    row = {"length": 100.0, "m1_above": 0.5, "li_above": 0.5, "m1_source": 4.0, "li_source": 4.0}
    shape = {"nmos": [row], "pmos": [], "trunk": {"length": 10.0, "facing": 5.0, "width": 0.5, "separation": 0.5}}
    terms = study.hand_terms(shape, rules)
    print(f"hand terms of one 100 um row and a 10 um trunk: {terms}")
    assert terms == pytest.approx({"gate": 9.0, "above": 12.0, "source": 1.5, "trunk_wells": 0.5,
                                   "trunk_rail": 0.5})


def test_stray_partner_of_the_output_fails():
    terms = dict.fromkeys(("gate", "above", "source", "trunk_wells", "trunk_rail"), 1.0)
    print("hand groups: an output capacitor to a node no group holds is refused")
    with pytest.raises(study.StudyError, match="no group"):
        study.grouped(terms, {"a": 1.0, "vpw": 1.0, "nokit": 1.0})


def test_magic_rules_read_the_default_variant(tmp_path):
    rules = study.magic_rules()
    print(f"Magic rules: {rules}")
    assert set(rules) == set(study.RULES)
    text = study.magic.magicrc().with_name("sky130A.tech").read_text()
    line = next(line for line in text.splitlines() if line.split()[:3] == ["defaultsidewall", "allm1", "metal1"])
    (tmp_path / "doubled.tech").write_text(text.replace(line, f"{line}\n{line}", 1))
    with pytest.raises(study.StudyError, match="found 2 default m1_sidewall"):
        study.magic_rules(tmp_path / "doubled.tech")
    (tmp_path / "missing.tech").write_text(text.replace("sidehalo", "sidehello"))
    with pytest.raises(study.StudyError, match="found 0 default side_halo"):
        study.magic_rules(tmp_path / "missing.tech")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.magic_rules(tmp_path / "absent.tech")


# Switching point and box

@pytest.mark.parametrize("difference_mv", [0.1001, -0.1001])
def test_switching_points_past_the_agreement_fail(difference_mv):
    print(f"switching point: extracted {difference_mv:+g} mV from the schematic is refused")
    with pytest.raises(study.StudyError, match="from its schematic"):
        study.vsp_agreement(0.15 + difference_mv / 1000, 0.15)


def test_switching_points_inside_the_agreement_are_taken():
    assert study.vsp_agreement(0.15 + 0.0999e-3, 0.15) == pytest.approx(0.0999)


@pytest.mark.parametrize("gds", [(10.256, 20.25), (10.25, 20.244)])
def test_box_past_the_implant_margin_fails(gds):
    print(f"box: {gds} against a drawn 10 x 20 um box is refused")
    with pytest.raises(study.StudyError, match="implant"):
        study.box_agreement(gds, (10.0, 20.0))


def test_box_with_the_implant_margin_is_taken():
    study.box_agreement((10.254, 20.246), (10.0, 20.0))


def test_bench_without_the_inverter_fails():
    bench = "xdut y y vdd 0 vpw vnw other_cell\nVpw vpw 0 0.2\nVnw vnw 0 {vdd-0.2}\n"
    print("bench: a vsp testbench without the matched inverter is refused")
    with pytest.raises(study.StudyError, match="instances xdut"):
        study.bench_body(bench, "matched_inverter_row", "/tmp/absent.spice")


def test_bench_with_other_well_bias_fails():
    bench = "xdut y y vdd 0 vpw vnw matched_inverter\nVpw vpw 0 0.1\nVnw vnw 0 {vdd-0.2}\n"
    print("bench: a vsp testbench with other well biases is refused")
    with pytest.raises(study.StudyError, match="wells"):
        study.bench_body(bench, "matched_inverter_row", "/tmp/absent.spice")


# Extraction again

def test_folded_extraction_matches_the_saved_figures(tmp_path):
    print(f"building and extracting {study.FOLDED.name} into {tmp_path}")
    extracted = study.extract([study.FOLDED], tmp_path)[study.FOLDED.name]
    text = study.read_netlist(extracted)
    committed = saved()["cells"][0]
    assert committed["name"] == study.FOLDED.name
    for key, net in (("input", study.INPUT), ("output", study.OUTPUT)):
        found = study.net_capacitance(text, study.FOLDED.name, net)
        print(f"{net}: {sum(found.values()):.2f} fF against {sum(committed[key].values()):.2f} fF saved")
        assert found == pytest.approx(committed[key], rel=1e-3)
    assert dict(study.net_devices(text, study.FOLDED.name, study.OUTPUT)) == committed["devices"]
    assert study.hand_terms(study.geometry(study.FOLDED), study.magic_rules()) == pytest.approx(committed["hand"])
