# Design equations against ngspice on the matched inverter

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

from ilistack import cells
from ilistack.spice import SimulationError, checked, simulate

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("equation_study", ROOT / "study" / "equations.py")
study = importlib.util.module_from_spec(SPEC)

# Register the study under its own name, since the run's workers look it up there
sys.modules[SPEC.name] = study
SPEC.loader.exec_module(study)

SAMPLES = study.SAMPLES_PER_PERIOD


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("equations")
    print(f"running the comparison decks of {cells.INVERTER.name} in {folder}")
    return study.run_all(cells.INVERTER, folder, integrator=False)


@pytest.fixture(scope="module")
def compared(runs):
    return study.compare(runs)


@pytest.fixture(scope="module")
def keys():
    return study.pending_keys()


def by_name(compared):
    _, comparisons, _ = compared
    return {c.name: c for c in comparisons}


# Each equation against ngspice

@pytest.mark.parametrize("name", [equation.name for equation in study.EQUATIONS])
def test_equation_agrees_with_ngspice(name, compared, keys):
    comparison = by_name(compared)[name]
    state = study.verdict(comparison, keys)
    print(f"({comparison.equation.number}) {name}: ratio {comparison.ratio:.4f}, {state}")
    if state == "listed miss":
        pytest.xfail(f"listed as {study.miss_key(name)}: {study.message(comparison)}")
    if state == "listed but met":
        pytest.fail(f"{study.miss_key(name)} is listed in signoff/pending, but the equation now holds"
                    f" with ratio {comparison.ratio:.4f}; drop the row")
    if state != "met":
        pytest.fail(study.message(comparison))


def test_every_equation_is_compared(compared):
    assert sorted(by_name(compared)) == sorted(equation.name for equation in study.EQUATIONS)


def test_ratios_match_the_committed_report(compared):
    committed = {c["name"]: c["ratio"] for c in json.loads(study.RESULT.read_text())["comparisons"]}
    for name, comparison in by_name(compared).items():
        print(f"{name}: {comparison.ratio:.6f} now, {committed[name]:.6f} in study/equations.json")
        assert comparison.ratio == pytest.approx(committed[name], rel=1e-4), \
            f"{name} moved since study/equations.json was written; run python3 study/equations.py again"


# Second calculations

def test_ota_gm_equals_the_device_gm_of_one_inverter(compared):
    op, comparisons, _ = compared
    gm = by_name(compared)["gm"].simulated
    print(f"Gm {gm * 1e6:.4f} uS from the OTA sweep, gm_p + gm_n {(op.gm_p + op.gm_n) * 1e6:.4f} uS from the op")
    assert gm == pytest.approx(op.gm_p + op.gm_n, rel=0.01)


def test_transient_hd3_equals_the_polynomial_of_the_dc_sweep(compared):
    _, _, extra = compared
    transient = by_name(compared)["hd3"].simulated
    print(f"HD3 {100 * transient:.4f}% from the transient, {100 * extra['hd3_polynomial']:.4f}% from the sweep")
    assert transient == pytest.approx(extra["hd3_polynomial"], rel=0.03)


def test_common_mode_transconductance_follows_the_difference_of_the_slope_factors(compared):
    _, _, extra = compared
    simulated = abs(extra["offset"]["common_mode"])
    print(f"common-mode transconductance {simulated * 1e9:.3f} nS, difference form"
          f" {extra['common_mode_difference'] * 1e9:.3f} nS")
    assert simulated == pytest.approx(extra["common_mode_difference"], rel=0.15)


def test_short_circuit_current_is_the_same_in_both_devices(compared):
    op, _, _ = compared
    assert op.current_n == pytest.approx(op.current_p, rel=1e-3)
    assert op.vsp == pytest.approx(study.HALF, abs=0.01)


def test_thesis_hd3_figures_match_the_hand_values():
    # Take 0.64995 x (18.8 / 25.9)^2 / 96, and 18.8 mV x sqrt(0.1 / 0.35672)
    assert study.thesis_hd3() == pytest.approx(3.5672e-3, rel=1e-4)
    assert study.thesis_peak_for(1e-3) == pytest.approx(9.954e-3, rel=1e-3)


def test_integrator_divides_the_third_harmonic_by_three(tmp_path):
    # Drive a capacitor with a cubic current, its pole far below the sine,
    # so that the voltage's third harmonic is a third of the current's
    gm, cubic, peak, frequency = 1e-6, -300.0, 0.02, 1e3
    period = 1 / frequency
    step = period / SAMPLES
    current = f"{gm} * (v(in) + {cubic} * v(in) ^ 3)"
    deck = f"""Vin in 0 sin(0 {peak} {frequency:g})
Bout 0 out i = {current}
Cout out 0 1n
Rout out 0 1e12
Bsense 0 sense i = {current}
Rsense sense 0 1
.control
tran {step:.9g} {3 * period:.9g} {2 * period:.9g} {step:.9g}
linearize
let voltage = v(out)
{study.echo_loop("voltage", "voltage")}
let current = v(sense)
{study.echo_loop("current", "current")}
.endc
"""
    figures = study.numbered("voltage", SAMPLES + 1) + study.numbered("current", SAMPLES + 1)
    values = checked(simulate("integrator harmonics", deck, figures, tmp_path), figures)
    voltage = study.third_harmonic_ratio(study.records(values, "voltage", SAMPLES + 1))
    current = study.third_harmonic_ratio(study.records(values, "current", SAMPLES + 1))

    # Take the cubic term by hand, (c A^2 / 4) / (1 + 3 c A^2 / 4)
    hand = abs(cubic * peak ** 2 / 4 / (1 + 3 * cubic * peak ** 2 / 4))
    print(f"HD3 of the current {100 * current:.4f}% (hand {100 * hand:.4f}%), of the voltage {100 * voltage:.4f}%")
    assert current == pytest.approx(hand, rel=0.01)
    assert voltage == pytest.approx(current / 3, rel=0.02)


# Comparison

def comparison(name, ratio):
    return study.Comparison(name, ratio, 1.0)


@pytest.mark.parametrize("predicted, holds", [
    (1.2, True), (1.2001, False), (0.8, True), (0.7999, False), (-1.0, False),
])
def test_within_holds_at_the_bound_and_not_past_it(predicted, holds):
    assert study.within(predicted, 1.0, 0.2) is holds
    assert study.within(-predicted, -1.0, 0.2) is holds


@pytest.mark.parametrize("name", [equation.name for equation in study.EQUATIONS])
def test_each_bound_holds_at_its_edge_and_not_past_it(name):
    bound = study.BY_NAME[name].bound
    print(f"{name}: bound {bound:.0%}")
    assert study.verdict(comparison(name, 1 + bound - 1e-4), set()) == "met"
    assert study.verdict(comparison(name, 1 - bound + 1e-4), set()) == "met"
    assert study.verdict(comparison(name, 1 + bound + 1e-4), set()) == "missed"
    assert study.verdict(comparison(name, 1 - bound - 1e-4), set()) == "missed"


def test_swapped_slope_factors_miss_the_inverter_curve(compared):
    op, _, extra = compared
    t = study.TEMPERATURE
    inputs = [vi for vi in study.output_points() if abs(vi - op.vsp) >= study.CENTRE_GAP]
    assert len(inputs) == len(extra["output_curve"])
    swapped = [(where, study.equations.inverter_output_current(vi, op.vsp, op.isc, op.n_n, op.n_p, t), simulated)
               for vi, (where, _, simulated) in zip(inputs, extra["output_curve"])]
    where, predicted, simulated = study.worst_point(swapped)
    print(f"(2.5) with n_p and n_n swapped: ratio {predicted / simulated:.3f} at {where}")
    assert not study.within(predicted, simulated, study.BY_NAME["inverter_output_current"].bound)


def test_flipped_sign_misses_the_sinh_curve(compared):
    _, _, extra = compared
    where, predicted, simulated = study.worst_point([(w, -p, s) for w, p, s in extra["sinh_curve"]])
    assert not study.within(predicted, simulated, study.BY_NAME["output_current_sinh"].bound)


def test_within_refuses_a_zero_or_a_garbled_figure():
    assert study.within(1.0, 0.0, 0.2) is False
    for bad in (math.nan, math.inf, None, "1.0", True):
        with pytest.raises(ValueError):
            study.within(bad, 1.0, 0.2)
        with pytest.raises(ValueError):
            study.within(1.0, bad, 0.2)
    with pytest.raises(ValueError):
        study.within(1.0, 1.0, -0.1)


def test_worst_point_picks_the_furthest_ratio_in_either_order():
    low = ("low", 0.8, 1.0)
    high = ("high", 1.1, 1.0)
    assert study.worst_point([low, high])[0] == "low"
    assert study.worst_point([high, low])[0] == "low"

    # A ratio of 1.3 lies further out than one of 0.8
    higher = ("higher", 1.3, 1.0)
    assert study.worst_point([low, higher])[0] == "higher"
    assert study.worst_point([higher, low])[0] == "higher"


def test_worst_point_puts_a_wrong_sign_or_zero_first():
    flipped = ("flipped", -1.0, 1.0)
    zero = ("zero", 1.0, 0.0)
    far = ("far", 3.0, 1.0)
    assert study.worst_point([far, flipped])[0] == "flipped"
    assert study.worst_point([flipped, far])[0] == "flipped"
    assert study.worst_point([far, zero])[0] == "zero"
    with pytest.raises(ValueError):
        study.worst_point([])


@pytest.mark.parametrize("ratio, listed, state", [
    (1.01, False, "met"),
    (1.5, False, "missed"),
    (1.5, True, "listed miss"),
    (1.01, True, "listed but met"),
])
def test_verdict_reads_the_pending_list(ratio, listed, state):
    keys = {study.miss_key("cmrr")} if listed else set()
    assert study.verdict(comparison("cmrr", ratio), keys) == state


def test_every_equation_has_a_pending_key_of_its_own():
    keys = [study.miss_key(equation.name) for equation in study.EQUATIONS]
    print(f"{len(keys)} pending keys, {len(set(keys))} distinct")
    assert len(set(keys)) == len(keys)
    with pytest.raises(KeyError, match="nokit"):
        study.miss_key("nokit")


def test_gm_bound_is_tight_enough_to_catch_a_doubled_gm():
    assert study.verdict(comparison("gm", 2.0), set()) == "missed"
    assert study.verdict(comparison("gm", 0.5), set()) == "missed"
    assert "equation gm (3.4) disagrees with ngspice" in study.message(comparison("gm", 2.0))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.pending_keys(tmp_path / "pending")


# Harmonics

def synthetic(first, third, drift=0.0, count=SAMPLES):
    return [first * math.sin(2 * math.pi * k / count) + third * math.sin(6 * math.pi * k / count + 0.3)
            + drift * k / count for k in range(count + 1)]


def test_harmonic_reads_a_known_third_harmonic_through_a_drift():
    samples = synthetic(1.0, 2e-3, drift=0.05)
    assert study.harmonic(samples, 1) == pytest.approx(1.0, rel=1e-9)
    assert study.harmonic(samples, 3) == pytest.approx(2e-3, rel=1e-9)
    assert study.third_harmonic_ratio(samples) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("samples", [
    synthetic(1.0, 0.0, count=8),
    synthetic(1.0, 0.0)[:-1] + [math.nan],
    synthetic(1.0, 0.0)[:5] + [math.inf] + synthetic(1.0, 0.0)[6:],
    [0.0] * (SAMPLES + 1),
])
def test_bad_records_fail(samples):
    with pytest.raises(ValueError):
        study.third_harmonic_ratio(samples)


def test_polynomial_hd3_of_a_cubic_matches_the_hand_value():
    voltages = study.polynomial_points()
    currents = [2e-6 * v - 1e-3 * v ** 3 for v in voltages]
    coefficients = study.odd_polynomial(voltages, currents)
    peak = 0.015

    # (b A^3 / 4) / (a A + 3 b A^3 / 4)
    hand = 1e-3 * peak ** 3 / 4 / (2e-6 * peak - 0.75e-3 * peak ** 3)
    assert coefficients[3] == pytest.approx(-1e-3, rel=1e-6)
    assert study.polynomial_hd3(coefficients, peak) == pytest.approx(hand, rel=1e-6)


def test_polynomial_refuses_a_short_or_uneven_sweep():
    with pytest.raises(ValueError):
        study.odd_polynomial([0.0, 0.01], [0.0, 1e-8])
    with pytest.raises(ValueError):
        study.odd_polynomial(study.polynomial_points(), [0.0] * 3)


# Missing and garbled ngspice output

def test_records_refuse_a_short_vector():
    figures = {"sinh_count": 3.0, "sinh_0": 1.0, "sinh_1": 2.0, "sinh_2": 3.0}
    assert study.records(figures, "sinh", 3) == [1.0, 2.0, 3.0]
    with pytest.raises(SimulationError):
        study.records(figures, "sinh", 4)


def test_compare_refuses_a_missing_run(runs):
    partial = {name: figures for name, figures in runs.items() if name != "offset"}
    with pytest.raises(SimulationError):
        study.compare(partial)


@pytest.mark.parametrize("bad", [None, math.nan, "2.9e-06", math.inf])
def test_compare_refuses_a_missing_or_garbled_figure(runs, bad):
    damaged = {name: dict(figures) for name, figures in runs.items()}
    if bad is None:
        del damaged["held"]["gm_ota"]
    else:
        damaged["held"]["gm_ota"] = bad
    with pytest.raises(SimulationError):
        study.compare(damaged)


def test_compare_refuses_a_current_that_is_not_positive(runs):
    damaged = {name: dict(figures) for name, figures in runs.items()}
    damaged["inverter"]["gm_p"] = -damaged["inverter"]["gm_p"]
    with pytest.raises(SimulationError):
        study.compare(damaged)


@pytest.mark.parametrize("control", [
    "echo gain_ota = 24.1x",
    "echo gain_ota = nan",
    "echo gain = 24.1",
    "echo gain_ota = 24.1\nechoo",
])
def test_run_fails_on_missing_or_garbled_ngspice_output(tmp_path, control):
    deck = f"R1 a 0 1k\nV1 a 0 1\n.control\nop\n{control}\n.endc\n"
    job = ("open", "garbled output", deck, ["gain_ota"], tmp_path / "run")
    with pytest.raises(SimulationError):
        study.run_job(job)
