# Output capacitance of the extracted OTA against the hand sum

import json
import math
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import ota_capacitance as study  # noqa: E402
from ilistack import capacitance  # noqa: E402
from ilistack.capacitance import CapacitanceError  # noqa: E402
from ilistack.primitives.mim import MimArray  # noqa: E402

# Two nets and their wiring in fF, each Cw on either side of the pair
EXTRACTED = """* nauta_ota, extracted by Magic
.subckt nauta_ota inp inn outp outn vdd vss vpw vnw vpwx vnwx
X0 outn outn vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X1 vdd outn outn vnw sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X2 outn outn vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X3 outn inp vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X4 outp outp vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X5 vdd outp outp vnw sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4
X6 outn vss sky130_fd_pr__cap_mim_m3_1 l=2 w=3
X7 outn vss sky130_fd_pr__cap_mim_m3_1 l=2 w=3
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=3
Cw0 inn outn 1e-13
Cw1 outn outp 2.5e-13
Cw2 vss outn 4e-13
Cw3 outp vdd 3e-13
Cw4 outn outn 9e-13
Cw5 vdd vss 1e-12
.ends nauta_ota
"""

TWO_BY_THREE = MimArray("tiny_load", w=3.0, l=2.0, rows=1, columns=2)


def garbled(old, new):
    assert old in EXTRACTED
    return EXTRACTED.replace(old, new)


# Wiring from the extracted netlist

def test_wiring_sums_the_capacitors_on_either_side():
    print("wiring: outn's Cw to inn, outp and vss; outp's to outn and vdd; none to itself")
    assert capacitance.wiring_ff(EXTRACTED, "outn") == pytest.approx(750.0, rel=1e-12)
    assert capacitance.wiring_ff(EXTRACTED, "outp") == pytest.approx(550.0, rel=1e-12)
    assert capacitance.wiring_partners(EXTRACTED, "outn") == pytest.approx({"inn": 100.0, "outp": 250.0,
                                                                            "vss": 400.0})


def test_missing_netlist_fails(tmp_path):
    print("wiring: a netlist that the extraction did not write is refused")
    with pytest.raises(CapacitanceError, match="does not exist"):
        capacitance.read_netlist(tmp_path / "nauta_ota.spice")


@pytest.mark.parametrize("old, new", [
    ("Cw2 vss outn 4e-13", "Cw2 vss outn"),
    ("Cw2 vss outn 4e-13", "Cw2 vss outn 4e-13 m=2"),
    ("Cw2 vss outn 4e-13", "Cw2 vss outn 4pF"),
    ("Cw2 vss outn 4e-13", "Cw2 vss outn nan"),
    ("Cw2 vss outn 4e-13", "Cw2 vss outn -4e-13"),
    ("Cw5 vdd vss 1e-12", "Cw5 vdd vss 1e-12x"),
    ("Cw1 outn outp 2.5e-13", "Cw1 outn outp 2.5e-13\n+ 1e-15"),
    (".ends nauta_ota\n", ""),
    (".subckt nauta_ota", ".subckt nauta_ota_copy"),
    ("* nauta_ota, extracted by Magic\n", EXTRACTED),
], ids=["no value", "extra field", "unit suffix", "not a number", "negative", "garbled off the net",
        "continued line", "no ends", "no subcircuit", "two subcircuits"])
def test_garbled_netlist_fails(old, new):
    print(f"wiring: refusing {old.strip()[:30]!r} as {new.strip()[:30]!r}")
    with pytest.raises(CapacitanceError):
        capacitance.wiring_ff(garbled(old, new), "outn")


def test_net_that_is_no_port_fails():
    print("wiring: a net that the OTA does not have is refused")
    with pytest.raises(CapacitanceError, match="no port"):
        capacitance.wiring_ff(EXTRACTED, "out")


def test_port_without_wiring_fails():
    print("wiring: a port without any Cw is refused")
    with pytest.raises(CapacitanceError, match="no wiring capacitor"):
        capacitance.wiring_ff(EXTRACTED, "vpwx")


# Self-biased units and the load's units

def test_self_biased_units_are_counted_in_either_diffusion_order():
    units = capacitance.diode_units(EXTRACTED, "outn")
    print(f"self-biased units on outn: {units}")
    assert {model: entry["count"] for model, entry in units.items()} == {
        "sky130_fd_pr__nfet_01v8_lvt": 2, "sky130_fd_pr__pfet_01v8_lvt": 1}
    assert units["sky130_fd_pr__pfet_01v8_lvt"]["unit"].split()[:4] == ["vdd", "g", "d", "vnw"]
    assert units["sky130_fd_pr__nfet_01v8_lvt"]["unit"].split()[:4] == ["d", "g", "vss", "vpw"]


@pytest.mark.parametrize("old, new, says", [
    ("X2 outn outn vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=4",
     "X2 outn outn vss vpw sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=7 l=4", "differ"),
    ("X2 outn outn vss vpw sky130_fd_pr__nfet_01v8_lvt", "X2 outn outn vss sky130_fd_pr__nfet_01v8_lvt",
     "unread fet line"),
    ("X2 outn outn vss vpw", "X2 outn outn vss vpwx", "differ"),
], ids=["one unit wider", "no body terminal", "a unit on another body"])
def test_garbled_self_biased_units_fail(old, new, says):
    print(f"self-biased units: {old[:20]!r} as {new[:20]!r} is refused, {says}")
    with pytest.raises(CapacitanceError, match=says):
        capacitance.diode_units(garbled(old, new), "outn")


def test_output_without_self_biased_units_fails():
    print("self-biased units: none on inn is refused")
    with pytest.raises(CapacitanceError, match="no fet"):
        capacitance.diode_units(EXTRACTED, "inn")


def test_load_units_of_the_array_are_taken():
    found = capacitance.mim_units(EXTRACTED, "outn")
    print(f"load units on outn: {found}")
    assert capacitance.check_load_units(found, TWO_BY_THREE) == 2


@pytest.mark.parametrize("found", [
    {"l=2 w=3": 1}, {"l=2 w=3": 3}, {"l=3 w=2": 2}, {"l=2 w=3": 2, "l=2 w=4": 1}, {},
], ids=["one short", "one over", "turned", "another size beside", "none"])
def test_other_load_units_fail(found):
    print(f"load units: {found} is not 2 units of 3 x 2 um")
    with pytest.raises(CapacitanceError, match="MiM units"):
        capacitance.check_load_units(found, TWO_BY_THREE)


# Hand figures

def test_load_of_the_mim_report():
    load = capacitance.load_ff()
    print(f"load: the MiM report gives mim_load {load:.1f} fF")
    assert 9900 < load < 10100


MIM_TABLES = """# MiM load capacitance

| Cell | Model (fF) | Measured (fF) |
|---|---|---|
| `mim_load` | 10,025.3 | 10,531.8 |
| `mim_small` | 9.2 | 10.2 |

| Cell | Model (fF) | Window |
|---|---|---|
| `mim_load` | 10,025.3 | 1.0384 to 1.0563 |
"""


def test_load_of_a_report_with_two_tables(tmp_path):
    path = tmp_path / "mim.md"
    path.write_text(MIM_TABLES)
    print("load: two tables that agree give 10,025.3 fF")
    assert capacitance.load_ff(path) == pytest.approx(10025.3, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    (None, None),
    ("| `mim_load` | 10,025.3 | 1.0384", "| `mim_load` | 10,025.4 | 1.0384"),
    ("| `mim_load` | 10,025.3 | 10,531.8 |", "| `mim_load` | ten pF | 10,531.8 |"),
    ("| `mim_load` | 10,025.3 | 10,531.8 |", "| `mim_load` | -10,025.3 | 10,531.8 |"),
    ("Model (fF)", "Hand (fF)"),
    ("`mim_load`", "`mim_other`"),
], ids=["missing report", "tables disagree", "value as text", "negative", "no model column", "no row"])
def test_garbled_mim_report_fails(tmp_path, old, new):
    path = tmp_path / "mim.md"
    if old is not None:
        path.write_text(MIM_TABLES.replace(old, new))
    print(f"load: refusing {old!r} as {new!r}")
    with pytest.raises(CapacitanceError):
        capacitance.load_ff(path)


def test_devices_of_the_sizing_report():
    devices = capacitance.device_ff()
    print(f"devices: the sizing report gives {devices:.1f} fF on each output")
    assert 25000 < devices < 27000


def write_sizing(path, change):
    saved = json.loads(capacitance.SIZING.read_text())
    change(saved)
    path.write_text(json.dumps(saved))
    return path


@pytest.mark.parametrize("change", [
    lambda saved: saved["sizing"].pop("node_pf"),
    lambda saved: saved["sizing"].__setitem__("node_pf", "26.1 pF"),
    lambda saved: saved["sizing"].__setitem__("node_pf", float("nan")),
    lambda saved: saved["sizing"].__setitem__("node_pf", -26.1),
    lambda saved: saved["run"].__setitem__("corner", "ss"),
    lambda saved: saved["run"].__setitem__("temperature", 85.0),
    lambda saved: saved.pop("run"),
], ids=["no figure", "text", "not a number", "negative", "another corner", "another temperature", "no run"])
def test_garbled_sizing_figures_fail(tmp_path, change):
    print("devices: garbled sizing figures are refused")
    with pytest.raises(CapacitanceError):
        capacitance.device_ff(write_sizing(tmp_path / "sizing.json", change))


@pytest.mark.parametrize("text", [None, "{not json", "[]"], ids=["missing", "unparsed", "list"])
def test_missing_or_unread_sizing_file_fails(tmp_path, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    print(f"devices: sizing file {text!r} is refused")
    with pytest.raises(CapacitanceError):
        capacitance.device_ff(path)


def test_hand_sum_of_round_figures():
    print("hand sum: 10,000 + 26,000 + 3,000 fF")
    assert capacitance.hand_ff(10000.0, 26000.0, 3000.0) == pytest.approx(39000.0, rel=1e-12)


@pytest.mark.parametrize("figures", [
    (0.0, 26000.0, 3000.0), (10000.0, -1.0, 3000.0), (10000.0, 26000.0, float("nan")), (None, 1.0, 1.0),
    ("10000", 26000.0, 3000.0), (True, 26000.0, 3000.0),
])
def test_garbled_hand_terms_fail(figures):
    print(f"hand sum: refusing {figures}")
    with pytest.raises(CapacitanceError):
        capacitance.hand_ff(*figures)


NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"


def test_shortfall_of_round_figures():
    units = {NFET: {"count": 100}, PFET: {"count": 70}}
    print("shortfall: 100 x 20 fF + 70 x 1 fF")
    assert capacitance.shortfall_ff(units, {NFET: 20.0, PFET: 1.0}) == pytest.approx(2070.0, rel=1e-12)


@pytest.mark.parametrize("units, figures", [
    ({NFET: {"count": 100}}, {NFET: 20.0, PFET: 1.0}),
    ({NFET: {"count": 100}, PFET: {"count": 70}}, {NFET: 20.0}),
    ({NFET: {"count": 0}}, {NFET: 20.0}),
    ({NFET: {"count": 1.5}}, {NFET: 20.0}),
    ({NFET: {}}, {NFET: 20.0}),
    ({NFET: {"count": 100}}, {NFET: -20.0}),
    ({}, {}),
], ids=["no pfet units", "no pfet figure", "no unit", "part of a unit", "no count", "negative", "none"])
def test_garbled_shortfall_fails(units, figures):
    print(f"shortfall: refusing {units} against {figures}")
    with pytest.raises(CapacitanceError):
        capacitance.shortfall_ff(units, figures)


# Simulated figures

# 2 pi x 1 kHz x 10 fF
TEN_FF = 2 * math.pi * 1e3 * 10e-15


def test_quadrature_current_gives_capacitance():
    print("capacitance: -2 pi f C of current at 1 kHz reads back as 10 fF")
    assert capacitance.quadrature_ff(-TEN_FF, 1e3) == pytest.approx(10.0, rel=1e-12)
    assert capacitance.quadrature_ff(-10 * TEN_FF, 1e4) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("current, frequency", [
    (TEN_FF, 1e3), (0.0, 1e3), (-TEN_FF, 0.0), (float("nan"), 1e3), (None, 1e3),
], ids=["lagging", "none", "no frequency", "not a number", "missing"])
def test_current_that_is_no_capacitor_fails(current, frequency):
    print(f"capacitance: refusing {current!r} A at {frequency!r} Hz")
    with pytest.raises(CapacitanceError):
        capacitance.quadrature_ff(current, frequency)


LIMIT = capacitance.FREQUENCY_AGREEMENT
STEP = 1e-6


@pytest.mark.parametrize("first, second", [(1.0, 1 + LIMIT * (1 - STEP)), (1 + LIMIT * (1 - STEP), 1.0)])
def test_frequencies_just_inside_the_limit_agree(first, second):
    print(f"frequency: {first:.7f} against {second:.7f} is taken")
    assert capacitance.frequency_agreement(first, second) < LIMIT


@pytest.mark.parametrize("first, second", [(1.0, 1 + LIMIT * (1 + STEP)), (1 + LIMIT * (1 + STEP), 1.0),
                                           (1.0, 2.0), (2.0, 1.0)])
def test_frequencies_past_the_limit_fail(first, second):
    print(f"frequency: {first:.7f} against {second:.7f} is refused")
    with pytest.raises(CapacitanceError, match="moves with the frequency"):
        capacitance.frequency_agreement(first, second)


HELD = capacitance.HELD_CURRENT_LIMIT


@pytest.mark.parametrize("current", [HELD * (1 - STEP), -HELD * (1 - STEP), 0.0])
def test_held_current_inside_the_limit_is_taken(current):
    print(f"held output: {current:g} A is taken")
    assert capacitance.held_current(current) == current


@pytest.mark.parametrize("current", [HELD * (1 + STEP), -HELD * (1 + STEP), float("inf"), "0"])
def test_held_current_past_the_limit_fails(current):
    print(f"held output: {current!r} A is refused")
    with pytest.raises(CapacitanceError):
        capacitance.held_current(current)


# Comparison

BOUNDS = [("hand sum", capacitance.RATIO_BOUNDS), ("corrected", capacitance.CORRECTED_BOUNDS)]


@pytest.mark.parametrize("name, bounds", BOUNDS, ids=[name for name, _ in BOUNDS])
def test_ratios_inside_the_bounds_are_taken(name, bounds):
    low, high = bounds
    for ratio in (low * (1 + STEP), high * (1 - STEP)):
        print(f"comparison, {name}: ratio {ratio:.7f} is taken")
        assert capacitance.capacitance_ratio(1000.0 * ratio, 1000.0, bounds) == pytest.approx(ratio)


@pytest.mark.parametrize("name, bounds", BOUNDS, ids=[name for name, _ in BOUNDS])
@pytest.mark.parametrize("ratio", ["low", "high", 0.5, 2.0])
def test_ratios_past_the_bounds_fail(name, bounds, ratio):
    ratio = {"low": bounds[0] * (1 - STEP), "high": bounds[1] * (1 + STEP)}.get(ratio, ratio)
    print(f"comparison, {name}: ratio {ratio:.7f} is refused")
    with pytest.raises(CapacitanceError, match="outside"):
        capacitance.capacitance_ratio(1000.0 * ratio, 1000.0, bounds)


@pytest.mark.parametrize("total, hand", [
    (float("nan"), 1000.0), ("990", 1000.0), (None, 1000.0), (0.0, 1000.0), (990.0, 0.0), (990.0, -1000.0),
    (True, 1.0),
])
def test_garbled_comparison_fails(total, hand):
    print(f"comparison: {total!r} against {hand!r} is refused")
    with pytest.raises(CapacitanceError, match="not"):
        capacitance.capacitance_ratio(total, hand)


def test_default_bounds_are_the_hand_sums():
    print(f"comparison: the default bounds are {capacitance.RATIO_BOUNDS}")
    assert capacitance.capacitance_ratio(950.0, 1000.0) == pytest.approx(0.95)
    with pytest.raises(CapacitanceError):
        capacitance.capacitance_ratio(950.0, 1000.0, capacitance.CORRECTED_BOUNDS)


# Testbench

PORTS = "inp inn outp outn vdd vss vpw vnw vpwx vnwx".split()
BENCH = """** sch_path: op.sch
**.subckt op
xdut inp inn outp outn vdd 0 vpw vnw vpwx vnwx nauta_ota
Vdd vdd 0 {vdd}
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Vpw vpw 0 0.2
Vnw vnw 0 {vdd-0.2}
Vpwx vpwx 0 0.2005
Vnwx vnwx 0 {vdd-0.2005}
**** begin user architecture code
.control
op
.endc
"""


def test_bench_gives_the_instance_and_its_sources():
    lines, nodes = study.bench_lines(BENCH, PORTS)
    print(f"op testbench: {len(lines)} lines, vss on node {nodes['vss']}")
    assert lines[0].startswith("xdut") and len(lines) == 8 and nodes["vss"] == "0"


@pytest.mark.parametrize("old, new", [
    ("xdut inp inn outp outn vdd 0 vpw vnw vpwx vnwx nauta_ota", "xdut inp inn outp outn vdd 0 vpw vnw vpwx vnwx inv"),
    ("xdut inp inn outp outn vdd 0 vpw vnw vpwx vnwx nauta_ota\n", ""),
    ("Vpwx vpwx 0 0.2005\n", ""),
    ("Vpw vpw 0 0.2\n", "Vpw vpw 0 0.2\nRload outp 0 1meg\n"),
    ("xdut inp inn outp outn vdd 0 vpw", "xdut inp inn outp outn vdd vpw"),
], ids=["another cell", "no instance", "undriven well", "an extra element", "a port short"])
def test_garbled_bench_fails(old, new):
    assert old in BENCH
    print(f"op testbench: refusing {old.strip()[:30]!r} as {new.strip()[:30]!r}")
    with pytest.raises(study.StudyError):
        study.bench_lines(BENCH.replace(old, new), PORTS)


# Report

def saved():
    return json.loads(study.RESULT.read_text())


def test_report_renders_from_saved_figures():
    print(f"report: {study.REPORT.name} against a render of {study.RESULT.name}")
    assert study.render(saved()) == study.REPORT.read_text()


def test_saved_figures_hold_to_the_bounds():
    held = study.hold(saved())
    for net, figures in held.items():
        print(f"saved figures: {net} ratio {figures['ratio']:.4f}, corrected {figures['corrected_ratio']:.4f}")
    assert set(held) == set(study.OUTPUTS)


@pytest.mark.parametrize("net", study.OUTPUTS)
def test_saved_figures_with_a_lost_load_fail(net):
    figures = saved()
    figures["outputs"][net]["total_ff"] -= figures["outputs"][net]["load_ff"]
    print(f"saved figures: {net} without its load is refused")
    with pytest.raises(CapacitanceError):
        study.hold(figures)


@pytest.mark.parametrize("net", study.OUTPUTS)
def test_saved_figures_without_the_wiring_fail(net):
    figures = saved()
    figures["outputs"][net]["wiring"] = {"vss": 1e-3}
    print(f"saved figures: {net} with its wiring left out of the hand sum is refused")
    with pytest.raises(CapacitanceError, match="outside"):
        study.hold(figures)


# Fresh extraction

def test_fresh_extraction_holds_to_the_bounds(tmp_path):
    start = time.monotonic()
    print(f"fresh extraction: build, extract and run nauta_ota at {study.CORNER} and {study.TEMPERATURE:g} C"
          f" in {tmp_path}", flush=True)
    measured = study.measure(tmp_path)
    held = study.hold(measured)
    for net in study.OUTPUTS:
        figures = measured["outputs"][net]
        print(f"fresh extraction: {net} wiring {held[net]['wiring']:.1f} fF, total {figures['total_ff']:.1f} fF,"
              f" hand {held[net]['hand']:.1f} fF, ratio {held[net]['ratio']:.4f},"
              f" corrected {held[net]['corrected_ratio']:.4f}", flush=True)
    print(f"fresh extraction: done in {time.monotonic() - start:.1f} s")
