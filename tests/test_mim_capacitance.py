# MiM capacitance measurement

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import mim_capacitance as study  # noqa: E402
from ilistack import build  # noqa: E402
from ilistack.primitives.mim import MimArray  # noqa: E402
from ilistack.spice import model_dir  # noqa: E402

# 2 pi x 1 kHz x 10 fF
TEN_FF = 2 * math.pi * 1e3 * 10e-15

EXTRACTED = """* mim, extracted by Magic
.subckt mim top bot
X0 bot bot sky130_fd_pr__cap_mim_m3_1 l=3 w=5
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=3 w=5
Cw0 bot top 5.18157e-15
Cw1 top bot 1e-15
Cw2 bot untied_substrate 9.05267e-15
Rsubstrate untied_substrate 0 1m
.ends mim
"""


# Capacitance from the AC current

def test_quadrature_current_gives_capacitance():
    print("capacitance: 2 pi f C of current at 1 kHz and 1 V reads back as 10 fF")
    assert study.capacitance_ff(0.0, TEN_FF) == pytest.approx(10.0, rel=1e-12)
    assert study.capacitance_ff(0.0, 2 * TEN_FF, frequency=2e3, volts=1.0) == pytest.approx(10.0, rel=1e-12)
    assert study.capacitance_ff(0.0, TEN_FF / 2, volts=0.5) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("real", [0.999e-3, -0.999e-3])
def test_in_phase_current_just_inside_the_limit_is_taken(real):
    print(f"capacitance: in-phase current of {real:g} of the quadrature current is taken")
    assert study.capacitance_ff(real * TEN_FF, TEN_FF) == pytest.approx(10.0)


@pytest.mark.parametrize("real", [1.001e-3, -1.001e-3])
def test_in_phase_current_just_past_the_limit_fails(real):
    print(f"capacitance: in-phase current of {real:g} of the quadrature current is refused")
    with pytest.raises(study.StudyError, match="in-phase"):
        study.capacitance_ff(real * TEN_FF, TEN_FF)


@pytest.mark.parametrize("imag", [0.0, -TEN_FF])
def test_current_that_does_not_lead_fails(imag):
    print(f"capacitance: a quadrature current of {imag:g} A is not a capacitor's")
    with pytest.raises(study.StudyError, match="not a capacitor"):
        study.capacitance_ff(0.0, imag)


@pytest.mark.parametrize("values", [
    (float("nan"), TEN_FF), (0.0, float("inf")), (0.0, None), (0.0, True),
])
def test_non_numbers_fail(values):
    print(f"capacitance: refusing {values}")
    with pytest.raises(study.StudyError, match="finite number"):
        study.capacitance_ff(*values)


@pytest.mark.parametrize("changes", [dict(frequency=0.0), dict(volts=-1.0)])
def test_bad_drive_fails(changes):
    print(f"capacitance: refusing a drive of {changes}")
    with pytest.raises(study.StudyError, match="positive"):
        study.capacitance_ff(0.0, TEN_FF, **changes)


# ngspice output

def test_printed_currents_are_read():
    print("ngspice output: reading both currents")
    text = "No. of Data Rows : 1\ncurrent_real = -0.0000000000e+00\ncurrent_imag = 6.4155091897e-11\n"
    assert study.read_current(text) == (0.0, 6.4155091897e-11)


@pytest.mark.parametrize("text", [
    "",
    "current_real = 0.0\n",
    "current_imag = 6.4e-11\n",
    "current_real = 0.0\ncurrent_imag = 6.4e-11x\n",
    "current_real = 0.0\ncurrent_imag = nan\n",
    "current_real = 0.0\ncurrent_imag = 6.4e-11\ncurrent_imag = 6.5e-11\n",
])
def test_missing_or_garbled_output_fails(text):
    print(f"ngspice output: refusing {text!r}")
    with pytest.raises(study.StudyError):
        study.read_current(text)


# Extracted netlist

def test_wiring_sums_both_orders_of_the_plates():
    print("extracted netlist: top-bot wiring in either node order, substrate apart")
    assert study.wiring_ff(EXTRACTED) == pytest.approx(6.18157)
    assert study.other_ff(EXTRACTED, "top", "bot") == 0.0
    assert study.other_ff(EXTRACTED, "bot", "top") == pytest.approx(9.05267)


@pytest.mark.parametrize("line", ["Cw3 bot top", "Cw3 bot top 1e-15 m=2", "Cw3 bot top 1fF x", "Cw3 bot top -1e-15"])
def test_garbled_capacitor_line_fails(line):
    print(f"extracted netlist: refusing {line!r}")
    with pytest.raises(study.StudyError):
        study.wiring_ff(EXTRACTED.replace(".ends", f"{line}\n.ends"))


def test_netlist_without_subcircuit_fails():
    print("extracted netlist: refusing text with no subcircuit")
    with pytest.raises(study.StudyError, match="no subcircuit"):
        study.wiring_ff("Cw0 bot top 1e-15\n")


def test_unit_count_is_checked():
    print("extracted netlist: one active and one dummy unit against arrays that need more")
    one = MimArray("mim", w=5.0, l=3.0, rows=1, columns=1)
    text = EXTRACTED + "".join(f"X{k} bot bot sky130_fd_pr__cap_mim_m3_1 l=3 w=5\n" for k in range(2, 9))
    study.check_units(text, one)
    with pytest.raises(study.StudyError, match="extracted 1 active and 1 dummy"):
        study.check_units(EXTRACTED, one)
    with pytest.raises(study.StudyError, match="unexpected nets"):
        study.check_units(text.replace("X1 top bot", "X1 top top"), one)
    with pytest.raises(study.StudyError, match="unread device"):
        study.check_units(text.replace("X1 top bot sky130_fd_pr__cap_mim_m3_1", "X1 top bot nokit_cap"), one)


# Kit model

def test_kit_model_is_read():
    print("kit model: 2 fF/um2 of (W + 0.15 um) x (L + 0.15 um)")
    model = study.kit_model()
    assert model.area_ff_per_um2 == pytest.approx(2.0)
    assert model.width_offset_um == pytest.approx(0.15)
    assert model.perimeter_ff_per_um == pytest.approx(0.15)


def copy_kit(tmp_path, parameters=None, models=None):
    source = model_dir()
    for name, text in (("parameters_cap_nom.spice", parameters), ("models_capacitors.spice", models)):
        original = (source / name).read_text()
        (tmp_path / name).write_text(original if text is None else text(original))
    return tmp_path


@pytest.mark.parametrize("change", [
    lambda text: text.replace("sw_cap_mim_ca", "sw_cap_mim_xx"),
    lambda text: text.replace("{2e-15+corner_factor*0.0}", "{2e-15+corner_factor*0.1}"),
    lambda text: text + ".param sw_cap_mim_dw = {1.6e-07+corner_factor*0.0}\n",
])
def test_changed_kit_parameters_fail(tmp_path, change):
    print("kit model: refusing a missing, corner-dependent or doubled parameter")
    with pytest.raises(study.StudyError, match="nominal values"):
        study.kit_model(copy_kit(tmp_path, parameters=change))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("{w+sw_cap_mim_dw*1e6}", "{w+2*sw_cap_mim_dw*1e6}", 1),
    lambda text: text.replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap"),
])
def test_changed_kit_model_form_fails(tmp_path, change):
    print("kit model: refusing a model of another form")
    with pytest.raises(study.StudyError):
        study.kit_model(copy_kit(tmp_path, models=change))


def test_missing_kit_file_fails(tmp_path):
    print("kit model: refusing a folder without the capacitor models")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.kit_model(tmp_path)


# Load size

def test_load_is_ten_picofarads_by_the_model():
    value = study.hand_ff(study.LOAD, study.kit_model())
    print(f"load: {value:.1f} fF by the kit's model")
    assert abs(value / study.TARGET_FF - 1) <= study.TARGET_TOLERANCE


# Magic rules

def test_magic_rules_are_read():
    print("magic rules: 84.03 aF/um2 overlap, 70.52 aF/um fringe, 94 aF/um over the separation plus 0.57 um")
    rules = study.magic_rules()
    assert rules.overlap_af_per_um2 == pytest.approx(84.03)
    assert rules.fringe_af_per_um == pytest.approx(70.52)
    assert (rules.sidewall_af, rules.sidewall_offset_um) == pytest.approx((94.0, 0.57))


@pytest.fixture(scope="module")
def tech_text():
    return study.magic.magicrc().with_name("sky130A.tech").read_text()


@pytest.mark.parametrize("old, new", [
    (" defaultsideoverlap allm4 metal4 allm3 metal3 70.52", " defaultsideoverlap allm4 metal4 allm3 metal3 x"),
    (" defaultsidewall    allm4 metal4 94.0\t0.57", " defaultsidewall    allm4 metal4 94.0"),
    (" defaultoverlap     allm4 metal4 allm3 metal3 84.03",
     " defaultoverlap     allm4 metal4 allm3 metal3 84.03\n defaultoverlap     allm4 metal4 allm3 metal3 84.03"),
], ids=["garbled fringe", "sidewall without offset", "doubled overlap"])
def test_changed_magic_rules_fail(tmp_path, tech_text, old, new):
    print(f"magic rules: refusing {new.strip()!r}")
    assert tech_text.count(old) == 1
    (tmp_path / "sky130A.tech").write_text(tech_text.replace(old, new))
    with pytest.raises(study.StudyError, match="not 1"):
        study.magic_rules(tmp_path / "sky130A.tech")


def test_missing_tech_file_fails(tmp_path):
    print("magic rules: refusing a missing tech file")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.magic_rules(tmp_path / "sky130A.tech")


# Hand wiring

def test_hand_wiring_of_one_large_unit():
    # A 30 um unit leaves a 29.72 um sheet inside 0.14 um insets, 1.12 um from the ring.
    print("hand wiring: 29.72 um square sheet, 883.28 um2 and 118.88 um of edge")
    wiring = study.hand_wiring(MimArray("mim", w=30.0, l=30.0, rows=1, columns=1), study.magic_rules())
    assert wiring.overlap_ff == pytest.approx(883.2784 * 84.03e-3, rel=1e-9)
    assert wiring.fringe_ff == pytest.approx(118.88 * 70.52e-3, rel=1e-9)
    assert wiring.ring_ff == pytest.approx(118.88 * 94.0e-3 / 1.69, rel=1e-9)
    assert wiring.total_ff == pytest.approx(74.222 + 8.383 + 6.612, abs=0.01)


def test_hand_wiring_of_a_column():
    print("hand wiring: three 2 x 30 um units in a column, a 1.72 x 91.4 um sheet")
    wiring = study.hand_wiring(MimArray("mim", w=2.0, l=30.0, rows=3, columns=1), study.magic_rules())
    assert wiring.overlap_ff == pytest.approx(1.72 * 91.4 * 84.03e-3, rel=1e-9)
    assert wiring.fringe_ff + wiring.ring_ff == pytest.approx(186.24 * (70.52e-3 + 94.0e-3 / 1.69), rel=1e-9)


# Wiring window

def test_window_in_measured_over_model():
    print("window: 100 fF of hand wiring on 1000 fF of model gives 1.075 to 1.11")
    assert study.window(1000.0, 100.0) == pytest.approx((1.075, 1.11))


@pytest.mark.parametrize("share", [0.75, 0.9, 1.10])
def test_share_inside_the_window_is_taken(share):
    print(f"window: measured wiring of {share} of the hand wiring is taken")
    least, greatest = study.hold({"mim": (1000.0 + share * 100.0, 1000.0, 100.0)})
    assert least == greatest == ("mim", pytest.approx(share))


@pytest.mark.parametrize("share", [0.7499, 1.1001, 0.5, 2.0, 0.0, -0.1])
def test_share_past_the_window_fails(share):
    print(f"window: measured wiring of {share} of the hand wiring is refused")
    with pytest.raises(study.StudyError, match="outside"):
        study.hold({"mim": (1000.0 + share * 100.0, 1000.0, 100.0)})


def test_every_cell_outside_is_named():
    print("window: two cells outside and one inside, both named in the failure")
    figures = {"low": (1070.0, 1000.0, 100.0), "inside": (1090.0, 1000.0, 100.0), "high": (1120.0, 1000.0, 100.0)}
    with pytest.raises(study.StudyError, match="low measures 1.0700.*high measures 1.1200"):
        study.hold(figures)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_least_and_greatest_share_in_either_order(order):
    print(f"window: shares 0.8 and 1.05, given as {order}")
    figures = {"small": (10.8, 10.0, 1.0), "large": (1105.0, 1000.0, 100.0)}
    least, greatest = study.hold({name: figures[name] for name in order})
    assert least == ("small", pytest.approx(0.8))
    assert greatest == ("large", pytest.approx(1.05))


@pytest.mark.parametrize("figures", [
    {},
    {"mim": (float("nan"), 1000.0, 100.0)},
    {"mim": (1090.0, None, 100.0)},
    {"mim": ("1090", 1000.0, 100.0)},
    {"mim": (1090.0, 1000.0, float("inf"))},
    {"mim": (1090.0, 1000.0, 0.0)},
    {"mim": (1090.0, 0.0, 100.0)},
    {"mim": (1090.0, 1000.0)},
    {"mim": None},
], ids=["empty", "nan", "missing model", "text", "infinite", "no wiring", "no model", "short", "none"])
def test_missing_or_garbled_figures_fail(figures):
    print(f"window: refusing {figures}")
    with pytest.raises(study.StudyError):
        study.hold(figures)


# Extracted load against the hand calculation

def test_extracted_load_matches_hand_calculation(tmp_path):
    cell = MimArray("mim_test_load", w=study.LOAD.w, l=study.LOAD.l, rows=study.LOAD.rows,
                    columns=study.LOAD.columns)
    print(f"building, extracting and measuring {cell.name}, sized as {study.LOAD.name}")
    build.build_cells([cell], tmp_path / "build")
    config = build.write_config(tmp_path / "mim_test.toml", [cell], tmp_path / "build", study.BENCHES)
    netlist = study.extract(config, cell.name)
    try:
        text = netlist.read_text()
    finally:
        netlist.unlink()
    study.check_units(text, cell)
    (tmp_path / "extracted.spice").write_text(text)
    measured = study.measure(tmp_path / "extracted.spice", cell.name, tmp_path / "ngspice")
    hand = study.hand_ff(cell, study.kit_model())
    wiring = study.hand_wiring(cell, study.magic_rules())
    (_, share), _ = study.hold({cell.name: (measured, hand, wiring.total_ff)})
    print(f"measured {measured:.1f} fF, model {hand:.1f} fF, {share:.3f} of {wiring.total_ff:.1f} fF of hand wiring")
    assert measured - hand == pytest.approx(study.wiring_ff(text) + study.other_ff(text), abs=0.5)
