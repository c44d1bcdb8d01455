# Range budget of the OTA's bias

import copy
import importlib.util
import inspect
import json
import math
from pathlib import Path

import pytest

from ilistack import bias
from ilistack.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_range", ROOT / "study" / "bias_range.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

StudyError = study.StudyError
SHORT_POINTS = [("tt", 27.0), ("fs", 85.0)]


def exponential(voltages, start, slope):
    return [start * math.exp(slope * voltage) for voltage in voltages]


def grid(low, high, step=0.01):
    return [round(low + k * step, 6) for k in range(round((high - low) / step) + 1)]


# Well search

def test_solve_well_finds_the_crossing_by_hand():
    voltages = grid(0.0, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    target = 1e-9 * math.exp(20.0 * 0.123)
    found = bias.solve_well(voltages, currents, target, 0.0, 0.3, 0.2)
    print(f"crossing at {found.voltage:.6f} V, by hand 0.123 V")
    assert found.reached and found.voltage == pytest.approx(0.123, abs=1e-9)


def test_solve_well_reaches_a_target_at_the_bound_and_stops_just_past_it():
    voltages = grid(0.0, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    at_bound = bias.solve_well(voltages, currents, currents[-1], 0.0, 0.3, 0.2)
    assert at_bound.reached and at_bound.voltage == pytest.approx(0.3)
    past = bias.solve_well(voltages, currents, currents[-1] * 1.001, 0.0, 0.3, 0.2)
    print(f"just past the upper bound: stopped at {past.bound} V, needs {past.needed:.6f} V")
    assert not past.reached and past.bound == pytest.approx(0.3)
    assert past.needed == pytest.approx(0.3 + math.log(1.001) / 20.0, abs=1e-9)


def test_solve_well_stops_at_the_lower_bound_for_a_small_target():
    voltages = grid(-0.3, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    found = bias.solve_well(voltages, currents, currents[0] / 2, -0.3, 0.3, 0.2)
    assert not found.reached and found.bound == pytest.approx(-0.3)
    assert found.needed == pytest.approx(-0.3 - math.log(2) / 20.0, abs=1e-9)


def test_solve_well_takes_the_same_crossing_in_both_orders():
    voltages = grid(0.0, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    target = 1e-9 * math.exp(20.0 * 0.2)
    forward = bias.solve_well(voltages, currents, target, 0.0, 0.3, 0.1)
    backward = bias.solve_well(voltages[::-1], currents[::-1], target, 0.0, 0.3, 0.1)
    assert forward == backward


@pytest.mark.parametrize("preferred, expected", [(0.05, 0.1), (0.25, 0.2)])
def test_solve_well_takes_the_crossing_nearest_the_preferred_voltage(preferred, expected):
    voltages = grid(0.0, 0.3)

    # A current that rises, peaks at 0.15 V and falls back through the target at 0.1 and 0.2 V
    currents = [1e-9 * math.exp(-200 * (voltage - 0.15) ** 2) for voltage in voltages]
    target = 1e-9 * math.exp(-200 * 0.05 ** 2)
    found = bias.solve_well(voltages, currents, target, 0.0, 0.3, preferred)
    print(f"preferred {preferred} V: crossing at {found.voltage:.4f} V")
    assert found.reached and found.voltage == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("change", ["nan", "bool", "length", "zero", "repeat", "short", "narrow"])
def test_solve_well_refuses_a_garbled_sweep(change):
    voltages = grid(0.0, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    low, high = 0.0, 0.3
    if change == "nan":
        currents[4] = math.nan
    elif change == "bool":
        currents[4] = True
    elif change == "length":
        currents = currents[:-1]
    elif change == "zero":
        currents[4] = 0.0
    elif change == "repeat":
        voltages[5] = voltages[4]
    elif change == "short":
        voltages, currents = voltages[:1], currents[:1]
    elif change == "narrow":
        low, high = -0.1, 0.3
    with pytest.raises(StudyError):
        bias.solve_well(voltages, currents, 2e-9, low, high, 0.2)


@pytest.mark.parametrize("end", ["upper", "lower"])
def test_solve_well_takes_a_sweep_within_1_nv_of_its_bound_and_refuses_one_2_nv_short(end):
    voltages = grid(0.0, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    target = 1e-9 * math.exp(20.0 * 0.123)
    index, inward = (-1, -1) if end == "upper" else (0, 1)
    for short, accepted in ((0.5e-9, True), (2e-9, False)):
        moved = list(voltages)
        moved[index] += inward * short
        print(f"{end} end {short * 1e9:g} nV short of its bound: {'taken' if accepted else 'refused'}")
        if accepted:
            found = bias.solve_well(moved, currents, target, 0.0, 0.3, 0.2)
            assert found.reached and found.voltage == pytest.approx(0.123, abs=1e-9)
        else:
            with pytest.raises(StudyError, match="does not cover"):
                bias.solve_well(moved, currents, target, 0.0, 0.3, 0.2)


@pytest.mark.parametrize("target, low, high", [(0.0, 0.0, 0.3), (-1e-9, 0.0, 0.3), (math.nan, 0.0, 0.3),
                                               (1e-9, 0.3, 0.0)])
def test_solve_well_refuses_a_bad_target_or_range(target, low, high):
    voltages = grid(0.0, 0.3)
    with pytest.raises(StudyError):
        bias.solve_well(voltages, exponential(voltages, 1e-9, 20.0), target, low, high, 0.2)


def test_extrapolate_meets_an_exponential_past_either_bound():
    voltages = [0.26, 0.27, 0.28, 0.29, 0.30]
    logs = [math.log(1e-9) + 20.0 * voltage for voltage in voltages]
    upper = bias.extrapolate(voltages, logs, math.log(1e-9) + 20.0 * 0.4, True)
    assert upper == pytest.approx(0.4, abs=1e-9)
    lower = bias.extrapolate(voltages, logs, math.log(1e-9) + 20.0 * 0.1, False)
    assert lower == pytest.approx(0.1, abs=1e-9)


def test_extrapolate_at_the_bound_gives_the_bound_and_just_inside_nothing():
    # A fit of slope 4 through 0 at 0 V and 4 at 1 V, every sum exact in binary
    voltages = [0.0, 0.25, 0.5, 0.75, 1.0]
    logs = [4.0 * voltage for voltage in voltages]
    for upper, bound, target in ((True, 1.0, 4.0), (False, 0.0, 0.0)):
        outward = 1.0 if upper else -1.0
        at = bias.extrapolate(voltages, logs, target, upper)
        past = bias.extrapolate(voltages, logs, target + outward * 4e-9, upper)
        inside = bias.extrapolate(voltages, logs, target - outward * 4e-9, upper)
        print(f"bound {bound} V: at it {at}, 1 nV past {past}, 1 nV inside {inside}")
        assert at == bound
        assert past == pytest.approx(bound + outward * 1e-9, abs=1e-15)
        assert inside is None


def test_extrapolate_gives_nothing_where_the_fit_moves_away():
    voltages = [0.26, 0.27, 0.28, 0.29, 0.30]
    logs = [math.log(1e-9) + 20.0 * voltage for voltage in voltages]
    assert bias.extrapolate(voltages, logs, math.log(1e-9) + 20.0 * 0.1, True) is None
    assert bias.extrapolate(voltages, [0.0] * 5, 1.0, True) is None
    assert bias.extrapolate(voltages[:1], logs[:1], 0.0, True) is None


def test_followable_overlap_and_no_overlap():
    window = bias.Range("test", "test", (0.0, 0.3), (0.0, 0.3))
    voltages = grid(0.0, 0.3)
    n = exponential(voltages, 1e-9, 20.0)
    p = exponential(voltages, 4e-9, -5.0)
    least, greatest = bias.followable(voltages, n, voltages, p, window)
    assert least == pytest.approx(max(min(n), min(p))) and greatest == pytest.approx(min(max(n), max(p)))
    apart = exponential(voltages, 1e-3, -5.0)
    assert bias.followable(voltages, n, voltages, apart, window) is None
    assert bias.followable(voltages, apart, voltages, n, window) is None


def test_followable_refuses_a_sweep_outside_the_range():
    window = bias.Range("test", "test", (0.5, 0.6), (0.0, 0.3))
    voltages = grid(0.0, 0.3)
    currents = exponential(voltages, 1e-9, 20.0)
    with pytest.raises(StudyError):
        bias.followable(voltages, currents, voltages, currents, window)


# Phase margin

def two_pole(gain, first, second, frequencies):
    magnitudes, phases = [], []
    for frequency in frequencies:
        response = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        magnitudes.append(abs(response))
        phases.append(math.degrees(-math.atan(frequency / first) - math.atan(frequency / second)))
    return magnitudes, phases


def test_phase_margin_of_two_poles_by_hand():
    frequencies = [10 ** (k / 50) for k in range(-50, 351)]
    gain, first, second = 1000.0, 1.0, 1000.0
    magnitudes, phases = two_pole(gain, first, second, frequencies)
    margin, reason = bias.phase_margin(frequencies, magnitudes, phases, gain)

    # Solve |H| = 1 by bisection for the exact margin
    low, high = 10.0, 1e5
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if two_pole(gain, first, second, [middle])[0][0] > 1 else (low, middle)
    exact = 180 + two_pole(gain, first, second, [low])[1][0]
    print(f"two poles: margin {margin:.3f} deg, exact {exact:.3f} deg")
    assert reason is None and margin == pytest.approx(exact, abs=0.3)


@pytest.mark.parametrize("case", ["negative", "under_one", "no_crossing", "phase_start"])
def test_phase_margin_gives_none_with_a_reason(case):
    frequencies = [10 ** (k / 10) for k in range(0, 41)]
    magnitudes, phases = two_pole(100.0, 10.0, 1e6, frequencies)
    gain = 100.0
    if case == "negative":
        gain = -100.0
    elif case == "under_one":
        magnitudes = [value / 200 for value in magnitudes]
    elif case == "no_crossing":
        magnitudes = [value + 10 for value in magnitudes]
    elif case == "phase_start":
        phases = [value + 180 for value in phases]
    margin, reason = bias.phase_margin(frequencies, magnitudes, phases, gain)
    print(f"{case}: {reason}")
    assert margin is None and reason


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_phase_margin_at_the_45_degree_edge_of_its_start(sign):
    frequencies = [10 ** (k / 10) for k in range(0, 41)]
    magnitudes, phases = two_pole(100.0, 10.0, 1e6, frequencies)
    base, _ = bias.phase_margin(frequencies, magnitudes, phases, 100.0)
    for offset, given in ((-1e-9, True), (1e-9, False)):
        start = math.copysign(45.0 + offset, sign)
        shifted = [value + start - phases[0] for value in phases]
        margin, reason = bias.phase_margin(frequencies, magnitudes, shifted, 100.0)
        print(f"phase starting at {start:.9f} deg: margin {margin}, {reason}")
        if given:
            assert reason is None and margin == pytest.approx(base + start - phases[0], abs=1e-9)
        else:
            assert margin is None and "not near 0" in reason


@pytest.mark.parametrize("change", ["nan", "length", "falling", "zero_frequency", "one_point"])
def test_phase_margin_refuses_a_garbled_sweep(change):
    frequencies = [10 ** (k / 10) for k in range(0, 41)]
    magnitudes, phases = two_pole(100.0, 10.0, 1e6, frequencies)
    if change == "nan":
        phases[3] = math.nan
    elif change == "length":
        phases = phases[:-1]
    elif change == "falling":
        frequencies = frequencies[::-1]
    elif change == "zero_frequency":
        frequencies[0] = 0.0
    elif change == "one_point":
        frequencies, magnitudes, phases = frequencies[:1], magnitudes[:1], phases[:1]
    with pytest.raises(StudyError):
        bias.phase_margin(frequencies, magnitudes, phases, 100.0)


def test_single_pole_margin():
    assert study.single_pole_margin(1e6) == pytest.approx(90.0, abs=1e-3)
    assert study.single_pole_margin(math.sqrt(2)) == pytest.approx(135.0)
    with pytest.raises(StudyError):
        study.single_pole_margin(1.0)


# Limits of the specification

def test_meets_at_and_just_past_each_limit():
    rows = study.read_limits()
    for name in study.ROW_NAMES:
        row = rows[name]
        for edge in (row.low, row.high):
            if math.isfinite(edge):
                assert bias.meets(row, edge)
                outward = edge - 1e-9 * max(abs(edge), 1) if edge == row.low else edge + 1e-9 * max(abs(edge), 1)
                print(f"{name}: {edge:g} met, {outward:.12g} not")
                assert not bias.meets(row, outward)
    for value in (None, math.nan, math.inf, True, "1"):
        assert not bias.meets(rows["gm"], value)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'gm'\nmin = 0.5\n", "[[spec\nname = 'gm'"])
def test_read_limits_refuses_a_short_or_garbled_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.read_limits(path)


def test_read_limits_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError):
        study.read_limits(tmp_path / "absent.toml")


def test_fixed_wells_refuses_a_garbled_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    for text in ("{", '{"choice": {}}', '{"choice": {"well_voltages": [0.2]}}',
                 '{"choice": {"well_voltages": [0.2, "x"]}}'):
        path.write_text(text)
        with pytest.raises(StudyError):
            study.fixed_wells(path)


# Kit sections

SECTION = """
.param sw_vth0_sky130_fd_pr__nfet_01v8_lvt = {{ 0.0 + corner_factor * {nfet} }}
.param sw_u0_sky130_fd_pr__nfet_01v8_lvt = {{ 1.0 + corner_factor * 0.05 }}
.param sw_vth0_sky130_fd_pr__pfet_01v8_lvt = {{ 0.0 + corner_factor * {pfet} }}
.param sw_u0_sky130_fd_pr__pfet_01v8_lvt = {{ 1.0 + corner_factor * -0.1 }}
"""


def test_corner_shifts_reads_a_section(tmp_path):
    (tmp_path / "parameters_fet_sf.spice").write_text(SECTION.format(nfet=-0.027, pfet=-0.149))
    shifts = study.corner_shifts("sf", tmp_path)
    assert shifts[study.NFET] == {"vth0": pytest.approx(-0.027), "u0": pytest.approx(1.05)}
    assert shifts[study.PFET] == {"vth0": pytest.approx(-0.149), "u0": pytest.approx(0.9)}
    assert study.describe(shifts) == "nfet_01v8_lvt fast, pfet_01v8_lvt slow"


def test_corner_shifts_of_the_kit_skew_the_pfet_most():
    fs, sf = study.corner_shifts("fs"), study.corner_shifts("sf")
    print(f"fs: {fs}\nsf: {sf}")
    assert study.describe(fs) == "nfet_01v8_lvt slow, pfet_01v8_lvt fast"
    assert study.describe(sf) == "nfet_01v8_lvt fast, pfet_01v8_lvt slow"
    assert abs(fs[study.PFET]["vth0"]) > 3 * abs(fs[study.NFET]["vth0"])


def test_corner_shifts_refuses_a_missing_or_garbled_section(tmp_path):
    with pytest.raises(StudyError):
        study.corner_shifts("nokit", tmp_path)
    (tmp_path / "parameters_fet_tt.spice").write_text(SECTION.format(nfet=0.0, pfet=0.0).replace("sw_u0_", "sw_x_"))
    with pytest.raises(StudyError):
        study.corner_shifts("tt", tmp_path)


def test_mobility_applied_reads_a_comment(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text("*+ mulu0 = sw_u0_sky130_fd_pr__nfet_01v8_lvt\n+ mulu0 = sw_u0_sky130_fd_pr__pfet_01v8_lvt\n")
    assert not study.mobility_applied(study.NFET, tmp_path)
    assert study.mobility_applied(study.PFET, tmp_path)
    path.write_text("* no mobility here\n")
    with pytest.raises(StudyError):
        study.mobility_applied(study.NFET, tmp_path)
    with pytest.raises(StudyError):
        study.mobility_applied(study.NFET, tmp_path / "absent")


# Conclusion

def synthetic(values):
    """A result of two points whose OTA figures at each setting come from values[setting][point]."""
    rows = study.read_limits()
    points = []
    for index, point in enumerate((("tt", 27.0), ("ss", -20.0))):
        settings = {}
        for setting in study.SETTINGS:
            ota = dict(values[setting][index])
            settings[setting] = {"ota": ota, "rows": bias.rows_met(ota, rows)}
        points.append({"corner": point[0], "temperature": point[1], "settings": settings})
    return {"points": points}, rows


def figures(gm=2.0, gain=27.0, phase_margin=89.0, noise=170.0, power=100.0):
    return {"gm": gm, "gain": gain, "phase_margin": phase_margin, "noise": noise, "power": power}


def test_worst_picks_the_same_figure_in_both_orders():
    low, high = figures(noise=150.0, gain=20.0), figures(noise=300.0, gain=26.0)
    for order in ((low, high), (high, low)):
        result, _ = synthetic({setting: order for setting in study.SETTINGS})
        assert study.worst(result, "fixed", "noise")[0] == 300.0
        assert study.worst(result, "fixed", "gain")[0] == 20.0
    result, _ = synthetic({setting: (figures(phase_margin=None), figures()) for setting in study.SETTINGS})
    assert study.worst(result, "fixed", "phase_margin") == (None, ("tt", 27.0))


def test_best_figures_score_a_negative_gain_in_db():
    # One setting's worst gain is -3.7 dB and another's -7.9 dB, in both orders of the settings
    for better, poorer in (("forward", "pumped"), ("pumped", "forward")):
        values = {setting: (figures(), figures(gain=-20.0)) for setting in study.SETTINGS}
        values[better] = (figures(), figures(gain=-3.7))
        values[poorer] = (figures(), figures(gain=-7.9))
        result, rows = synthetic(values)
        best = study.best_figures(result, rows)["gain"]
        print(f"{better} better than {poorer}: best gain {best['figure']} dB in {best['setting']}")
        assert best["setting"] == better and best["figure"] == -3.7


def test_best_figures_take_the_gm_nearest_its_row_in_both_orders():
    for better, poorer in (("rails", "forward"), ("forward", "rails")):
        values = {setting: (figures(gm=0.01), figures(gm=100.0)) for setting in study.SETTINGS}
        values[better] = (figures(gm=0.4), figures(gm=9.0))
        values[poorer] = (figures(gm=2.0), figures(gm=50.0))
        result, rows = synthetic(values)
        best = study.best_figures(result, rows)["gm"]
        assert best["setting"] == better and best["figure"] == (0.4, 9.0)


def test_gm_excursion_of_a_non_positive_gm_is_infinite():
    result, rows = synthetic({setting: (figures(gm=0.0), figures()) for setting in study.SETTINGS})
    assert study.gm_excursion(result, "fixed", rows["gm"]) == (math.inf, ("tt", 27.0))


def need_entry(point, p_need, n_need):
    setting = {"p_reached": False, "n_reached": False, "p_swept": None, "n_swept": None,
               "p_needed": p_need, "n_needed": n_need}
    return {"corner": point[0], "temperature": point[1], "settings": {"pumped": setting}}


def test_needed_rails_span_both_orders():
    a, b = need_entry(("sf", 85.0), -0.25, 0.05), need_entry(("fs", 85.0), 0.1, 1.19)
    for order in ((a, b), (b, a)):
        span = study.needed_rails({"points": list(order)})
        assert span["p"] == ((-0.25, ("sf", 85.0)), (0.1, ("fs", 85.0)))
        assert span["n"] == ((0.05, ("sf", 85.0)), (1.19, ("fs", 85.0)))


def test_needed_rails_refuse_a_point_with_no_need():
    with pytest.raises(StudyError):
        study.needed_rails({"points": [need_entry(("sf", -20.0), None, 0.1)]})


def test_ranges_hold_the_rails_range():
    rails, forward, pumped = study.RANGES
    assert study.holds(forward, rails) and study.holds(pumped, rails)
    assert not study.holds(rails, forward) and not study.holds(forward, pumped)


def test_contained_losses_name_what_the_wider_range_misses():
    values = {setting: (figures(), figures()) for setting in study.SETTINGS}
    values["pumped"] = (figures(), figures(gm=0.2, noise=600.0))
    result, _ = synthetic(values)
    losses = study.contained_losses(result)
    print(losses)
    assert losses == [{"point": ("ss", -20.0), "wide": "pumped", "narrow": "rails", "rows": ["gm", "noise"]}]
    values["pumped"], values["rails"] = values["rails"], values["pumped"]
    assert study.contained_losses(synthetic(values)[0]) == []


def reference_result(follows):
    """Two points whose reference each range follows, or misses by a factor, as follows[range] gives."""
    points = []
    for index, point in enumerate((("tt", 27.0), ("ss", -20.0))):
        settings = {}
        for name, outcomes in follows.items():
            outside = outcomes[index]
            settings[name] = {"reference": {"followed": outside == 1.0, "outside": outside}}
        points.append({"corner": point[0], "temperature": point[1], "settings": settings})
    return {"points": points}


def test_reference_verdict_takes_the_range_that_follows_most_in_both_orders():
    for first, second in ((2.0, 5.0), (5.0, 2.0)):
        verdict = study.reference_verdict(reference_result(
            {"rails": (first, second), "forward": (1.0, 3.0), "pumped": (second, first)}))
        print(verdict["text"].strip())
        assert not verdict["followed"] and verdict["range"] == "forward" and verdict["count"] == 1
        assert verdict["point"] == ["ss", -20.0] and verdict["outside"] == 3.0


def test_reference_verdict_names_a_point_with_no_current_as_worst():
    verdict = study.reference_verdict(reference_result(
        {"rails": (2.0, 2.0), "forward": (None, 40.0), "pumped": (3.0, 3.0)}))
    assert verdict["range"] == "rails" and verdict["outside"] == 2.0
    verdict = study.reference_verdict(reference_result(
        {"rails": (1.0, None), "forward": (2.0, 2.0), "pumped": (40.0, 3.0)}))
    assert verdict["range"] == "rails" and math.isinf(verdict["outside"]) and verdict["point"] == ["ss", -20.0]


def test_reference_verdict_breaks_a_tie_by_the_nearer_worst_in_both_orders():
    for near, far in (("rails", "pumped"), ("pumped", "rails")):
        follows = {"forward": (None, None), near: (3.0, 3.0), far: (2.0, 5.0)}
        verdict = study.reference_verdict(reference_result(follows))
        assert verdict["range"] == near and verdict["outside"] == 3.0


def test_reference_verdict_met_where_a_range_follows_every_point():
    verdict = study.reference_verdict(reference_result(
        {"rails": (2.0, 1.0), "forward": (1.0, 1.0), "pumped": (1.0, 1.0)}))
    assert verdict["followed"] and verdict["range"] == "forward"


def power_up_figures(samples, current=5e-9):
    figures = {"reference": current, "reference_m1": current, "reference_supply": 2 * current,
               "reference_vr": 0.034, "power_up_count": len(samples)}
    figures.update({f"power_up_{k}": value for k, value in enumerate(samples)})
    return figures


def test_power_up_starts_where_the_current_reaches_and_stays_at_its_bound():
    count = bias.POWER_UP_COUNT
    step = study.POWER_UP_STEP
    rising = [5e-9 * min(1.0, k / 10) for k in range(count)]
    found = bias.reference_figures_of(power_up_figures(rising), 54.7e-9)
    print(f"started at {found['start_seconds'] * 1e6:.0f} us")
    assert found["started"] and found["start_seconds"] == pytest.approx(9 * step)
    assert found["ratio"] == pytest.approx(10 * 5e-9 / 54.7e-9)

    # Just under the bound at the end, and a current that reaches it and falls back
    short = [5e-9 * study.STARTED * 0.999] * count
    assert not bias.reference_figures_of(power_up_figures(short), 54.7e-9)["started"]
    dropping = rising[:-1] + [5e-9 * 0.5]
    assert not bias.reference_figures_of(power_up_figures(dropping), 54.7e-9)["started"]
    relapse = list(rising)
    relapse[count // 2] = 0.0
    found = bias.reference_figures_of(power_up_figures(relapse), 54.7e-9)
    assert found["start_seconds"] == pytest.approx((count // 2 + 1) * step)


def test_power_up_refuses_a_short_record():
    with pytest.raises(SimulationError):
        bias.reference_figures_of(power_up_figures([5e-9] * (bias.POWER_UP_COUNT - 1)), 54.7e-9)


def test_spoken_lists():
    assert study.spoken(["a"]) == "a"
    assert study.spoken(["a", "b"]) == "a and b"
    assert study.spoken(["a", "b", "c"], "or") == "a, b or c"


# Second calculations

def passing_checks():
    checks = {name: {"ratio": 1.0} for name in ("body_effect", "junction", "reference", "noise", "power")}
    checks["phase_margin"] = {"difference": 0.0}
    checks["extrapolation"] = [{"ratio": 1.0}]
    return checks


def test_check_verdicts_at_and_just_past_each_bound():
    assert all(study.check_verdicts(passing_checks()).values())
    for name, bound in study.BOUNDS.items():
        for inside, outside in ((bound * 0.999, bound * 1.001), (1 / bound * 1.001, 1 / bound * 0.999)):
            checks = passing_checks()
            target = checks[name] if name != "extrapolation" else checks[name][0]
            target["ratio"] = inside
            assert study.check_verdicts(checks)[name], (name, inside)
            target["ratio"] = outside
            assert not study.check_verdicts(checks)[name], (name, outside)
    for difference in (study.MARGIN_BOUND_DEG * 1.001, -study.MARGIN_BOUND_DEG * 1.001):
        checks = passing_checks()
        checks["phase_margin"]["difference"] = difference
        assert not study.check_verdicts(checks)["phase_margin"]


def test_check_verdicts_fail_what_did_not_run():
    for name in ("body_effect", "junction", "reference", "noise", "power", "phase_margin"):
        checks = passing_checks()
        del checks[name]
        assert not study.check_verdicts(checks)[name]
    checks = passing_checks()
    checks["extrapolation"] = []
    assert not study.check_verdicts(checks)["extrapolation"]


def test_every_bound_catches_a_factor_of_two():
    assert all(bound < 2 for bound in study.BOUNDS.values())


def test_noise_hand_by_hand():
    # 24 q I at 54.7 nA over 3 uS
    expected = math.sqrt(24 * 1.602176634e-19 * 54.7e-9) / 3e-6
    assert study.noise_hand(54.7e-9, 3e-6) == pytest.approx(expected)
    assert 150e-9 < expected < 160e-9


def test_junction_hand_grows_with_forward_bias():
    low, high = study.junction_hand(27.0, 0.35), study.junction_hand(27.0, 0.45)
    print(f"hand junction current of one nfet unit: {low:.4g} A at 0.35 V, {high:.4g} A at 0.45 V")
    assert 10 < high / low < 100


# Extracted netlist

def extracted_text(nfet_count=study.INVERTER.nmos.columns, pfet_count=study.INVERTER.pmos.columns, odd=False):
    name = study.INVERTER.name
    lines = [f".subckt {name} a y vdd vss vpw vnw"]
    for k in range(nfet_count):
        width = "w=7" if odd and k == 0 else "w=6"
        lines.append(f"X{k} y a vss vpw sky130_fd_pr__nfet_01v8_lvt {width} l=4")
    for k in range(pfet_count):
        lines.append(f"XP{k} vdd a y vnw sky130_fd_pr__pfet_01v8_lvt w=6 l=4")
    lines.append("C1 a y 1.5e-15")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_read_extracted_reads_a_whole_inverter(tmp_path):
    path = tmp_path / "inverter.spice"
    path.write_text(extracted_text())
    extracted = bias.read_extracted(path)
    assert (extracted.nfet, extracted.pfet) == ("x0", "xp0")
    assert (extracted.nfet_count, extracted.pfet_count) == (study.INVERTER.nmos.columns, study.INVERTER.pmos.columns)
    assert f"{study.INVERTER.name}_extracted" in extracted.text
    assert study.capacitance(extracted) == (1, pytest.approx(1.5))


@pytest.mark.parametrize("change", ["missing", "header", "count", "odd", "short_line"])
def test_read_extracted_refuses_a_bad_netlist(tmp_path, change):
    path = tmp_path / "inverter.spice"
    text = extracted_text()
    if change == "header":
        text = text.replace(" vpw vnw\n", " vpw\n", 1)
    elif change == "count":
        text = extracted_text(nfet_count=study.INVERTER.nmos.columns - 1)
    elif change == "odd":
        text = extracted_text(odd=True)
    elif change == "short_line":
        text = text.replace(".ends", "X99 y a\n.ends")
    if change != "missing":
        path.write_text(text)
    with pytest.raises(StudyError):
        bias.read_extracted(path)


def test_capacitance_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "inverter.spice"
    path.write_text(extracted_text().replace("C1 a y 1.5e-15", "C1 a y 1.5f"))
    with pytest.raises(StudyError):
        study.capacitance(bias.read_extracted(path))


# Committed files

def test_reference_netlist_matches_its_committed_file():
    assert study.reference_netlist(command=study.COMMAND) == study.REFERENCE_NETLIST.read_text()


def test_report_renders_from_its_committed_figures():
    saved = json.loads(study.RESULT.read_text())
    rows = study.read_limits()
    print(f"rendering {study.REPORT.name} from {study.RESULT.name}, run at commit {saved['run']['commit']}")
    assert study.render(saved, rows) == study.REPORT.read_text()
    assert json.loads(json.dumps(study.plain(study.best_figures(saved["result"], rows)))) == saved["best"]
    assert study.reference_verdict(saved["result"])["text"] == saved["reference"]["text"]


def test_committed_second_calculations_lie_within_their_bounds():
    saved = json.loads(study.RESULT.read_text())
    verdicts = study.check_verdicts(saved["checks"])
    print(verdicts)
    assert all(verdicts.values())


def test_report_only_refuses_missing_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study, "RESULT", tmp_path / "absent.json")
    monkeypatch.setattr(study, "REPORT", tmp_path / "report.md")
    assert study.main(["--report-only"]) == 2
    assert not (tmp_path / "report.md").exists()


# Short form

@pytest.fixture(scope="module")
def extracted():
    # Run the extracted replica beside the schematic, as the study does, since it shares the decks.
    print(f"extracting {bias.INVERTER.name} for the short form")
    return bias.prepare_extracted()


@pytest.fixture(scope="module")
def short(tmp_path_factory, extracted):
    folder = tmp_path_factory.mktemp("bias_range")
    print(f"running the short form of the study at {SHORT_POINTS} in {folder}")
    result, run_count = study.study(folder, SHORT_POINTS, extracted=extracted, worker_count=2)
    print(f"{run_count} ngspice runs")
    return result


def by_point(result):
    return {(entry["corner"], entry["temperature"]): entry for entry in result["points"]}


# Tolerances of a rerun figure against the committed one
# The committed run's decks also held the extracted replica, which moves ngspice's
# convergence on the nanoamp well currents by up to a few parts in 10^4, inside its
# default reltol of 1e-3. Well voltages are held to 1 nV whatever their size.
RELATIVE = 1e-4
RELATIVE_BY_NAME = {"channel_n": 1e-6, "gm": 1e-6, "well_p": 1e-3, "well_n": 1e-3, "well_power": 1e-3}
VOLTAGE_NAMES = {"wells", "p_well", "n_well", "p_target", "n_target", "p_stop", "n_stop", "p_needed", "n_needed",
                 "p_swept", "n_swept"}


def differences(mine, theirs, path=()):
    """Paths at which a rerun differs from the committed figures, with both values.

    The short form runs no extracted replica, so its figures are not compared.
    """
    name = next((part for part in reversed(path) if isinstance(part, str)), "")
    if isinstance(mine, dict) and isinstance(theirs, dict):
        found = [(path + (key,), None, theirs[key]) for key in theirs if key not in mine and key != "extracted"]
        for key, value in mine.items():
            if key == "extracted":
                continue
            if key not in theirs:
                found.append((path + (key,), value, None))
            else:
                found += differences(value, theirs[key], path + (key,))
        return found
    if isinstance(mine, list) and isinstance(theirs, list) and len(mine) == len(theirs):
        return [item for k, (a, b) in enumerate(zip(mine, theirs)) for item in differences(a, b, path + (k,))]
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (mine, theirs))
    if not numbers:
        return [] if mine == theirs and type(mine) is type(theirs) else [(path, mine, theirs)]
    if name in VOLTAGE_NAMES:
        same = math.isclose(mine, theirs, rel_tol=0, abs_tol=1e-9)
    else:
        same = math.isclose(mine, theirs, rel_tol=RELATIVE_BY_NAME.get(name, RELATIVE), abs_tol=0)
    return [] if same else [(path, mine, theirs)]


def rerun_differences(result):
    """Differences of a rerun from the committed figures at each of its points, the target included."""
    saved = json.loads(study.RESULT.read_text())["result"]
    mine = json.loads(json.dumps(study.plain(result)))
    committed = by_point(saved)
    found = differences(mine["target"], saved["target"], ("target",))
    for point, entry in by_point(mine).items():
        found += differences(entry, committed[point], point)
    return found


def test_differences_find_a_changed_figure_of_each_kind():
    saved = json.loads(study.RESULT.read_text())["result"]
    entry = by_point(saved)[study.TYPICAL]
    assert differences(entry, entry) == []
    changes = [(("settings", "rails", "span", 1), 1.001), (("settings", "rails", "centred"), 1.001),
               (("settings", "forward", "wells", 0), None), (("settings", "pumped", "ota", "gm"), 1 + 2e-6),
               (("settings", "rails", "ota", "well_p"), 1.002)]
    for keys, factor in changes:
        changed = copy.deepcopy(entry)
        holder = changed
        for key in keys[:-1]:
            holder = holder[key]
        holder[keys[-1]] = holder[keys[-1]] + 2e-9 if factor is None else holder[keys[-1]] * factor
        print(f"changed {keys}: {differences(changed, entry)}")
        assert [path for path, _, _ in differences(changed, entry)] == [keys]
    for key, value in (("followed", False), ("outside", None), ("started", 1)):
        changed = copy.deepcopy(entry)
        changed["settings"]["rails"]["reference"][key] = value
        assert [path for path, _, _ in differences(changed, entry)] == [("settings", "rails", "reference", key)]


def test_short_form_reproduces_the_committed_figures(short):
    for point, entry in by_point(short).items():
        for setting in study.SETTINGS:
            mine = entry["settings"][setting]
            print(f"{point} {setting}: wells {mine['wells']}, channel {mine['replica']['channel_n']:.6g} A,"
                  f" span {mine.get('span')}, reference followed {mine['reference'].get('followed')}")
    found = rerun_differences(short)
    for path, mine, theirs in found:
        print(f"  {path}: rerun {mine!r}, committed {theirs!r}")
    assert found == []


def swapped_restore():
    """restore with the second and third arguments of its followable call swapped."""
    source = inspect.getsource(bias.restore)
    call = 'followable(sweep["n_voltage"], n_currents, sweep["p_voltage"], p_currents, window)'
    swapped = 'followable(sweep["n_voltage"], sweep["p_voltage"], n_currents, p_currents, window)'
    assert source.count(call) == 1
    namespace = dict(vars(bias))
    exec(source.replace(call, swapped), namespace)
    return namespace["restore"]


def test_short_form_catches_swapped_followable_arguments(monkeypatch, tmp_path, extracted):
    monkeypatch.setattr(study, "restore", swapped_restore())
    print(f"running tt at 27 C with the mutant in {tmp_path}")
    result, _ = study.study(tmp_path, [study.TYPICAL], extracted=extracted, worker_count=2)
    found = rerun_differences(result)
    for path, mine, theirs in found:
        print(f"  {path}: mutant {mine!r}, committed {theirs!r}")
    paths = {path for path, _, _ in found}

    # Wells, current and Gm stay
    for path in paths:
        assert not {"wells", "p_well", "n_well", "channel_n", "gm"} & set(path), path

    # The span moves in every range, and the reference is lost in the rails and forward ranges
    for window in study.RANGES:
        assert any(path[:5] == study.TYPICAL + ("settings", window.name, "span") for path in paths), window.name
    for name in ("rails", "forward"):
        for key in ("followed", "outside"):
            assert study.TYPICAL + ("settings", name, "reference", key) in paths, (name, key)


def test_short_form_closes_the_typical_point_in_every_range(short):
    typical = by_point(short)[study.TYPICAL]
    for window in study.RANGES:
        setting = typical["settings"][window.name]
        print(f"{window.name}: vsp {setting['replica']['vsp']:.5f} V, channel {setting['replica']['channel_n']:.4g} A")
        assert setting["closed"]


def test_short_form_second_calculations(short):
    checks = study.second_calculations(short)
    verdicts = study.check_verdicts(checks)
    print(f"second calculations of the short form: {verdicts}")
    for name in ("junction", "reference", "noise", "power", "phase_margin"):
        assert verdicts[name], name

    # Its points hold no body-effect point, so that calculation does not run and is not within its bound
    assert "body_effect" not in checks and not verdicts["body_effect"]


def test_short_form_doubled_figures_fall_outside_their_bounds(short):
    checks = study.second_calculations(short)
    for name in ("junction", "reference", "noise", "power"):
        for factor in (2.0, 0.5):
            planted = copy.deepcopy(checks)
            planted[name]["ratio"] *= factor
            assert not study.check_verdicts(planted)[name], (name, factor)


def test_a_figure_ngspice_never_printed_fails(tmp_path):
    deck = "V1 a 0 0.3\nR1 a 0 1k\n.control\nop\nlet found = v(a)\nprint found\n.endc\n"
    run = study.Run(("test",), "unprinted figure", deck, ("found", "absent"), tmp_path / "run", "tt", 27.0)
    with pytest.raises(SimulationError):
        study.run_one(run)


def test_the_study_refuses_to_run_without_the_typical_point(tmp_path):
    with pytest.raises(StudyError):
        study.study(tmp_path, [("fs", 85.0)], extracted=None, worker_count=1)
