# Power of the op testbench against the hand figure

import json
import subprocess
import sys
from pathlib import Path

import pytest

from ilistack import cells, power
from ilistack.spice import run_deck, write_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "benches" / "op.spice"
NETLISTS = ROOT / "build" / "netlist"
OTA_PORTS = "inp inn outp outn vdd 0 vpw vnw vpwx vnwx"

# Cells of the OTA's schematic, those that ilistack.build writes and the OTA itself
BUILT_CELLS = (cells.NMATRIX.name, cells.PMATRIX.name, cells.PAIR.name, cells.MIM_LOAD.name)
OTA_CELL = "nauta_ota"


def bench_body(bench, netlists, vdd):
    """The op deck with its own copies of the cells dropped and the cells' netlists included, as signoff runs it."""
    lines, inside = [], False
    for line in bench.splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".subckt"):
            inside = True
        if not inside and word != ".end":
            lines.append(line)
        if word.startswith(".ends"):
            inside = False
    instances = [line for line in lines if line.split()[:1] == ["xdut"]]
    if instances != [f"xdut {OTA_PORTS} {OTA_CELL}"]:
        raise ValueError(f"the op testbench holds {instances}, not one xdut of {OTA_CELL}")
    includes = [f".include {path}" for path in netlists]
    return "\n".join(includes + [f".param vdd={vdd:g}"] + lines)


@pytest.fixture(scope="module")
def netlists():
    """The cells' netlists and the op deck, built where they are missing."""
    paths = [NETLISTS / f"{name}.spice" for name in (*BUILT_CELLS, OTA_CELL)]
    steps = []
    if not all(path.is_file() for path in paths[:-1]):
        steps.append([sys.executable, "-m", "ilistack.build", *BUILT_CELLS])
    if not (paths[-1].is_file() and BENCH.is_file()):
        steps.append(["bash", "xschem/netlist.sh"])
    for command in steps:
        print(f"building: {' '.join(command)}", flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
    missing = [str(path) for path in (*paths, BENCH) if not path.is_file()]
    assert not missing, f"not built: {missing}"
    return paths


# Hand figure

def write_sizing(path, change=None):
    saved = json.loads(power.SIZING.read_text())
    if change:
        change(saved)
    path.write_text(json.dumps(saved))
    return path


def round_figures(saved):
    saved["run"]["vdd"] = 0.3
    saved["inverter"]["current"] = 50e-9
    saved["choice"]["well_voltages"] = [0.2, 0.1]
    saved["ota"]["well_p_a"] = 1e-9
    saved["ota"]["well_n_a"] = 2e-9


def test_hand_power_of_round_figures(tmp_path):
    # 6 x 50 nA x 0.3 V, plus 0.2 V x 1 nA from the p-well, less 0.1 V x 2 nA into the n-well
    hand = power.hand_power_nw(write_sizing(tmp_path / "sizing.json", round_figures))
    print(f"hand power of round figures {hand:.6f} nW, expected 90.000000")
    assert hand == pytest.approx(90.0, rel=1e-12)


def test_hand_power_of_the_sizing_report():
    hand = power.hand_power_nw()
    print(f"hand power from study/sizing.json {hand:.3f} nW")
    assert 95 < hand < 100


def delete(group, name):
    return lambda saved: saved[group].pop(name)


def put(group, name, value):
    return lambda saved: saved[group].__setitem__(name, value)


GARBLED = [
    ("no short-circuit current", delete("inverter", "current")),
    ("current as text", put("inverter", "current", "54.8 nA")),
    ("current not a number", put("inverter", "current", float("nan"))),
    ("negative current", put("inverter", "current", -5.4755e-8)),
    ("no p-well current", delete("ota", "well_p_a")),
    ("no supply", delete("run", "vdd")),
    ("one well voltage", put("choice", "well_voltages", [0.2])),
    ("well voltage as text", put("choice", "well_voltages", [0.2, "0.1"])),
    ("another corner", put("run", "corner", "ss")),
    ("another temperature", put("run", "temperature", 85.0)),
    ("no inverter group", lambda saved: saved.pop("inverter")),
]


@pytest.mark.parametrize("label, change", GARBLED, ids=[label for label, _ in GARBLED])
def test_garbled_sizing_figures_fail(tmp_path, label, change):
    print(f"hand power: {label} fails")
    with pytest.raises(ValueError):
        power.hand_power_nw(write_sizing(tmp_path / "sizing.json", change))


@pytest.mark.parametrize("text", [None, "", "{not json", "[]"], ids=["missing", "empty", "unparsed", "list"])
def test_missing_or_unread_sizing_file_fails(tmp_path, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    print(f"hand power: sizing file {text!r} fails")
    with pytest.raises(ValueError):
        power.hand_power_nw(path)


# Comparison

LOW, HIGH = power.POWER_RATIO
STEP = 1e-6


@pytest.mark.parametrize("ratio", [LOW * (1 + STEP), 1.0, HIGH * (1 - STEP)])
def test_power_inside_the_bounds_is_taken(ratio):
    print(f"comparison: ratio {ratio:.7f} is taken")
    assert power.power_ratio(100.0 * ratio, 100.0) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [LOW * (1 - STEP), HIGH * (1 + STEP), 0.5, 2.0, 5 / 6, 7 / 6])
def test_power_past_the_bounds_fails(ratio):
    print(f"comparison: ratio {ratio:.7f} fails")
    with pytest.raises(ValueError, match="outside"):
        power.power_ratio(100.0 * ratio, 100.0)


@pytest.mark.parametrize("measured, hand", [
    (float("nan"), 100.0), ("99", 100.0), (None, 100.0), (-99.0, -100.0), (0.0, 100.0), (99.0, 0.0),
    (99.0, float("inf")), (True, 1.0),
])
def test_garbled_powers_fail(measured, hand):
    print(f"comparison: {measured!r} against {hand!r} fails")
    with pytest.raises(ValueError, match="not a positive number"):
        power.power_ratio(measured, hand)


# Testbench

def test_bench_body_refuses_a_deck_without_the_ota(tmp_path):
    print("op deck: a deck whose xdut is another cell is refused")
    bench = f"* op\nxdut {OTA_PORTS} matched_inverter\n.end\n"
    with pytest.raises(ValueError, match="xdut"):
        bench_body(bench, [], 0.3)


def test_op_deck_feeds_the_ota_from_its_sources(netlists):
    lines = BENCH.read_text().splitlines()
    sources = {line.split()[0]: line.split()[1:] for line in lines if line[:1] == "V"}
    print(f"op deck: sources {sources}")
    assert sources == {
        "Vdd": ["vdd", "0", "{vdd}"],
        "Vinp": ["inp", "0", "{vdd/2}"],
        "Vinn": ["inn", "0", "{vdd/2}"],
        "Vpw": ["vpw", "0", "0.2"],
        "Vnw": ["vnw", "0", "{vdd-0.2}"],
        "Vpwx": ["vpwx", "0", "0.2005"],
        "Vnwx": ["vnwx", "0", "{vdd-0.2005}"],
    }
    assert lines[-1] == ".end" and "print power_nw" in lines


# Resistors in place of the OTA, each port's power known by hand
STAND_IN = f"""* Stand-in for the OTA
.subckt {OTA_CELL} inp inn outp outn vdd vss vpw vnw vpwx vnwx
Rsupply vdd vss 1meg
Rpw vpw vss 100meg
Rnw vdd vnw 100meg
Rpwx vpwx vss 100meg
Rnwx vdd vnwx 100meg
Rinput inp vss 1g
.ends
"""


def test_op_deck_sums_the_power_of_a_stand_in(netlists, tmp_path):
    # Every resistor's power, with the n-well sources absorbing what Rnw and Rnwx carry from vdd
    hand = (0.3 ** 2 / 1e6 + 0.2 ** 2 / 1e8 + 0.2 ** 2 / 1e8 + 2 * 0.2005 ** 2 / 1e8 + 0.15 ** 2 / 1e9) * 1e9
    stand_in = tmp_path / "stand_in.spice"
    stand_in.write_text(STAND_IN)
    body = bench_body(BENCH.read_text(), [stand_in], 0.3)
    measured = run_deck(write_deck(tmp_path / "run", "op testbench on resistors", body), ["power_nw"])["power_nw"]
    print(f"op deck: stand-in power_nw {measured:.6f} nW, hand {hand:.6f} nW")
    assert measured == pytest.approx(hand, rel=1e-6)


def test_op_deck_on_the_schematic_matches_the_hand_figure(netlists, tmp_path):
    body = bench_body(BENCH.read_text(), netlists, 0.3)
    assert "Vdd vdd 0 {vdd}" in body.splitlines()
    print(f"op deck: {BENCH.relative_to(ROOT)} on the schematic at tt and 27 C, in {tmp_path}", flush=True)
    deck = write_deck(tmp_path, "op testbench on the schematic", body, corner="tt", temperature=27.0,
                      passives=True)
    measured = run_deck(deck, ["power_nw"])["power_nw"]
    hand = power.hand_power_nw()
    print(f"op deck: power_nw {measured:.3f} nW, hand figure {hand:.3f} nW, ratio {measured / hand:.4f}")
    power.power_ratio(measured, hand)
