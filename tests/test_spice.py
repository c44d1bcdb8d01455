# ngspice runner

import shutil

import pytest

from ilistack.spice import (SimulationError, capacitor_element, checked, ngspice_version, parse_figures,
                            net_capacitance, run_parallel, simulate, subcircuit, write_deck)

DIVIDER = """V1 in 0 1
R1 in mid 1k
R2 mid 0 3k
.control
op
let current = -i(v1)
let middle = v(mid)
print current middle
{extra}
.endc
"""


def divider(extra=""):
    return DIVIDER.format(extra=extra)


@pytest.fixture(autouse=True)
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, and the runner tests need it")


def test_divider_matches_hand_calculation(tmp_path):
    print("spice: 1 V across 1 k + 3 k gives 0.25 mA and 0.75 V")
    figures = simulate("divider", divider(), ["current", "middle"], tmp_path / "run")
    assert figures["current"] == pytest.approx(1 / 4000, rel=1e-6)
    assert figures["middle"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "run" / "run.log").is_file()


def test_deck_uses_include_form_and_one_thread(tmp_path):
    print("spice: the deck includes the models, never .lib, and runs on one thread")
    deck = write_deck(tmp_path, "header", "R1 a 0 1k", corner="ss", temperature=-40)
    text = deck.read_text()
    assert ".lib" not in text
    assert "parameters_fet_ss.spice" in text
    assert ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0" in text
    assert ".temp -40" in text
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_passive_models_only_when_asked(tmp_path):
    print("spice: the resistor and capacitor models join the header only with passives")
    plain = write_deck(tmp_path / "plain", "header", "R1 a 0 1k").read_text()
    passive = write_deck(tmp_path / "passive", "header", "R1 a 0 1k", passives=True).read_text()
    for name in ("models_resistors.spice", "models_capacitors.spice", "sky130_fd_pr__model__res.model.spice"):
        assert name not in plain
        assert name in passive


def test_passive_subcircuit_runs(tmp_path):
    print("spice: a 0.35 um xhigh_po subcircuit resolves with passives")
    body = """V1 a 0 0.01
X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.16
.control
op
let ohms = 0.01 / -i(v1)
print ohms
.endc"""
    ohms = simulate("resistor", body, ["ohms"], tmp_path, passives=True)["ohms"]
    # 2000 ohm/sq over 10.1 / 0.271 squares, and two heads of 112 ohm, make 74.7 kohm by hand
    print(f"{ohms:.1f} ohm")
    assert ohms == pytest.approx(74.7e3, rel=0.02)
    with pytest.raises(SimulationError):
        simulate("resistor", body, ["ohms"], tmp_path / "plain")


def test_kit_device_runs(tmp_path):
    print("spice: an nfet_01v8_lvt 1/0.5 at VGS = VDS = 0.15 V conducts tens of pA")
    body = """Vd d 0 0.15
Vg g 0 0.15
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
.control
op
let drain_pa = -1e12 * i(vd)
print drain_pa
.endc
"""
    figures = simulate("nfet", body, ["drain_pa"], tmp_path)
    assert 15 < figures["drain_pa"] < 65


PAIR = """Vd d 0 0.15
Vd2 d2 0 0.15
Vg g 0 0.15
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
X2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.control
op
let ratio = i(vd2) / i(vd)
print ratio
.endc
"""


def test_mismatch_draws_apart_and_repeats_with_its_seed(tmp_path):
    print("spice: two equal nfets differ under mismatch, alike without it, and a seed repeats its draw")
    plain = simulate("pair", PAIR, ["ratio"], tmp_path / "plain")["ratio"]
    first = simulate("pair", PAIR, ["ratio"], tmp_path / "first", mismatch=True, seed=3)["ratio"]
    again = simulate("pair", PAIR, ["ratio"], tmp_path / "again", mismatch=True, seed=3)["ratio"]
    other = simulate("pair", PAIR, ["ratio"], tmp_path / "other", mismatch=True, seed=4)["ratio"]
    print(f"ratio {plain:.6f} without mismatch, {first:.6f} and {again:.6f} with seed 3, {other:.6f} with seed 4")
    assert plain == pytest.approx(1.0, abs=1e-6)
    assert abs(first - 1) > 1e-4
    assert first == again
    assert first != other


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "1"])
def test_bad_seed_raises(tmp_path, seed):
    with pytest.raises(SimulationError):
        write_deck(tmp_path, "seed", "R1 a 0 1k", seed=seed)


def test_missing_figure_raises(tmp_path):
    print("spice: a figure the deck does not print raises")
    with pytest.raises(SimulationError, match="missing"):
        simulate("divider", divider(), ["current", "gain"], tmp_path)


def test_garbled_number_raises(tmp_path):
    print("spice: a figure printed as text raises")
    with pytest.raises(SimulationError, match="not a number"):
        simulate("divider", divider("echo gain = 1.2.3"), ["gain"], tmp_path)


@pytest.mark.parametrize("text", ["gain = nan", "gain = inf", "gain = 12x"])
def test_parse_refuses_non_numbers(text):
    print(f"spice: '{text}' is refused")
    with pytest.raises(SimulationError):
        parse_figures(text, ["gain"])


def test_parse_refuses_conflicting_values():
    print("spice: a figure printed twice with different values raises")
    with pytest.raises(SimulationError, match="twice"):
        parse_figures("gain = 1\ngain = 2\n", ["gain"])
    assert parse_figures("gain = 2\ngain = 2\n", ["gain"]) == {"gain": 2.0}


def test_ngspice_error_raises(tmp_path):
    print("spice: an error in the control block raises though ngspice exits 0")
    with pytest.raises(SimulationError, match="ngspice reported"):
        simulate("divider", divider("let broken = 1/0"), ["current"], tmp_path)


def test_unknown_command_raises(tmp_path):
    print("spice: a misspelt control command raises though ngspice exits 0")
    with pytest.raises(SimulationError, match="ngspice reported"):
        simulate("divider", divider("echoo gain = 1"), ["current"], tmp_path)


def test_failed_measure_raises(tmp_path):
    print("spice: a failed measurement raises")
    with pytest.raises(SimulationError):
        simulate("divider", divider("tran 1n 10n\nmeas tran never when v(mid)=5"), ["current"], tmp_path)


def test_non_zero_exit_raises(tmp_path):
    print("spice: a netlist ngspice cannot read exits non-zero and raises")
    body = "X1 a b nokit_subcircuit\n.control\nop\n.endc\n"
    with pytest.raises(SimulationError):
        simulate("broken", body, ["current"], tmp_path)


def test_missing_binary_raises(tmp_path):
    print("spice: a missing ngspice binary raises")
    with pytest.raises(SimulationError, match="not on the PATH"):
        simulate("divider", divider(), ["current"], tmp_path, ngspice="nokit-ngspice")


def test_version_is_read_from_ngspice():
    version = ngspice_version()
    print(f"spice: ngspice -v names version {version}")
    assert version and not version.isspace()


def test_version_of_a_missing_binary_raises():
    print("spice: the version of a missing ngspice binary raises")
    with pytest.raises(SimulationError, match="did not run"):
        ngspice_version("nokit-ngspice")


def test_version_of_a_program_that_names_none_raises():
    print("spice: a program that prints no ngspice version raises")
    with pytest.raises(SimulationError, match="names no version"):
        ngspice_version("true")


def test_time_out_raises(tmp_path):
    print("spice: a run past its time-out raises")
    body = """V1 in 0 sin(0 1 1meg)
R1 in out 1k
C1 out 0 1n
.control
tran 1p 10m
.endc
"""
    with pytest.raises(SimulationError, match="did not finish"):
        simulate("long", body, ["current"], tmp_path, timeout=0.5)


def test_missing_models_raise(tmp_path, monkeypatch):
    print("spice: an unset PDK_ROOT and an unknown corner raise")
    with pytest.raises(SimulationError, match="corner"):
        write_deck(tmp_path, "x", "", corner="nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        write_deck(tmp_path, "x", "")


# Capacitor lines of an extracted netlist

def test_capacitor_element_reads_nets_and_value():
    assert capacitor_element("C12 outp vss 2.5e-15") == ("outp", "vss", 2.5e-15)


@pytest.mark.parametrize("line", ["C1 a b", "C1 a b 1f", "C1 a b nan", "C1 a b -1e-15", "C1 a b 1e-15 m=2"])
def test_capacitor_element_refuses_a_garbled_line(line):
    with pytest.raises(ValueError):
        capacitor_element(line)


# Runs in parallel

def divider_run(run):
    folder, extra = run
    output = simulate("parallel divider", divider(extra), ["current", "middle"], folder)
    return extra, checked(output, ["current", "middle"])


def test_run_parallel_returns_every_run_by_key(tmp_path):
    runs = [(tmp_path / f"run_{k}", f"* run {k}") for k in range(3)]
    results = run_parallel(divider_run, runs, worker_count=2)
    print(f"{len(results)} runs: {sorted(results)}")
    assert sorted(results) == [f"* run {k}" for k in range(3)]
    assert all(figures["middle"] == pytest.approx(0.75) for figures in results.values())


def test_run_parallel_passes_a_failed_run_on(tmp_path):
    runs = [(tmp_path / "good", "* good"), (tmp_path / "bad", "nokitcommand")]
    with pytest.raises(SimulationError):
        run_parallel(divider_run, runs, worker_count=2)


# Subcircuit reader

NETLIST = """* two cells
.subckt inv a y vss
C1 y vss 1e-15
X1 y a vss vss nfet w=1 l=1
.ends
.subckt other p n
.ends
"""


def test_subcircuit_gives_ports_and_element_lines():
    ports, body = subcircuit(NETLIST, "inv")
    print(f"  ports {ports}, {len(body)} element lines")
    assert ports == ["a", "y", "vss"]
    assert [line.split()[0] for line in body] == ["C1", "X1"]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt inv", ".subckt vni"), "found 0 subcircuits inv"),
    (NETLIST + NETLIST, "found 2 subcircuits inv"),
    (NETLIST.replace("C1 y vss 1e-15", "C1 y\n+ vss 1e-15"), "continued line"),
    (NETLIST.split(".ends")[0], "has no .ends"),
], ids=["missing", "twice", "continued", "unended"])
def test_subcircuit_refuses_what_it_cannot_read(text, message):
    with pytest.raises(RuntimeError, match=message):
        subcircuit(text, "inv", error=RuntimeError)


def test_net_capacitance_sums_each_node_in_either_order():
    lines = ["C1 y vss 1e-15", "C2 vss y 2e-15", "C3 a y 0.5e-15", "C4 y y 9e-15", "C5 a vss 7e-15"]
    found = net_capacitance(lines, "y")
    print(f"  capacitance of y by node: {found}")
    assert found == pytest.approx({"a": 0.5, "vss": 3.0})


@pytest.mark.parametrize("line", ["C1 y vss", "C1 y vss one", "C1 y vss -1e-15", "C1 y vss nan"])
def test_net_capacitance_refuses_an_unread_line(line):
    with pytest.raises(ValueError):
        net_capacitance([line], "y")
