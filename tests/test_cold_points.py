# Cold points, gain margin and the bias generator's proposal

import importlib.util
import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from ilistack import build, cells, wells
from ilistack.spice import SimulationError, model_dir, simulate

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cold_points", ROOT / "study" / "cold_points.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

StudyError = study.StudyError
TARGET = 54.731e-9


def saved():
    return json.loads(study.RESULT.read_text())


def committed_junctions():
    return tuple(wells.Junction(**entry) for entry in saved()["result"]["junctions"])


def by_point(result):
    return {(entry["corner"], entry["temperature"]): entry for entry in result["points"]}


# Forward limit

def test_crossing_interpolates_between_sweep_points():
    voltages = [0.0, 0.1, 0.2, 0.3]
    currents = [1e-12, 1e-11, 1e-10, 1e-9]
    found = study.crossing(voltages, currents, math.sqrt(1e-11 * 1e-10))
    print(f"crossing at {found:.6f} V")
    assert found == pytest.approx(0.15, abs=1e-9)


def test_crossing_is_none_where_the_sweep_stays_under():
    assert study.crossing([0.0, 0.1], [1e-12, 1e-11], 1e-9) is None


@pytest.mark.parametrize("voltages, currents", [
    ([0.0], [1e-12]),
    ([0.0, 0.1], [1e-12]),
    ([0.1, 0.0], [1e-12, 1e-11]),
    ([0.0, 0.1], [1e-12, float("nan")]),
    ([0.0, 0.1], [1e-12, "1e-11"]),
])
def test_crossing_refuses_a_garbled_sweep(voltages, currents):
    with pytest.raises(StudyError):
        study.crossing(voltages, currents, 1e-10)


def test_temperature_limits_pick_the_least_corner_in_both_orders():
    first = {("tt", 27.0): {"p": 0.31, "n": 0.41}, ("ss", 27.0): {"p": 0.30, "n": 0.42}}
    second = dict(reversed(list(first.items())))
    for limits in (first, second):
        found = study.temperature_limits(limits)[27.0]
        print(f"limit p {found['p']} at {found['p_corner']}, n {found['n']} at {found['n_corner']}")
        assert (found["p"], found["p_corner"], found["n"], found["n_corner"]) == (0.30, "ss", 0.41, "tt")


def test_temperature_limits_take_the_sweep_end_only_where_no_corner_reaches_the_share():
    found = study.temperature_limits({("tt", 27.0): {"p": None, "n": 0.4}, ("ff", 27.0): {"p": None, "n": None}})
    assert found[27.0]["p"] == study.FORWARD_SWEEP and found[27.0]["p_corner"] is None
    assert found[27.0]["n"] == 0.4


def test_limited_range_rounds_each_limit_down_to_the_sweep():
    window = study.limited_range({"p": 0.30098, "n": 0.40770})
    print(f"vpw {window.p_well}, vnw {window.n_well}")
    assert window.p_well == (study.PUMPED_P_WELL, 0.3)
    assert window.n_well == (round(study.VDD - 0.4075, 6), study.PUMPED_N_WELL)


def test_a_forward_bias_just_past_the_limit_is_refused():
    limit = {"p": 0.3010, "n": 0.4077}
    study.refuse_past_limit((0.3010, study.VDD - 0.4077), limit)
    with pytest.raises(StudyError, match="p-well"):
        study.refuse_past_limit((0.3011, 0.1), limit)
    with pytest.raises(StudyError, match="n-well"):
        study.refuse_past_limit((0.2, study.VDD - 0.4078), limit)


def test_the_search_keeps_a_restored_well_inside_the_limit():
    # Sweep a unit whose current would meet the target only past the limit
    voltages = [round(-0.3 + 0.0025 * k, 6) for k in range(441)]
    currents = [1e-14 * math.exp(30 * v) for v in voltages]
    window = study.limited_range({"p": 0.30, "n": 0.40})
    found = study.solve_well(voltages, [106 * value for value in currents], TARGET, *window.p_well, 0.2)
    print(f"stopped at {found.voltage} V, would need {found.needed}")
    assert not found.reached and found.voltage == pytest.approx(0.30)
    study.refuse_past_limit((found.voltage, 0.1), {"p": 0.30, "n": 0.40})


# Open points

def multiples_rows(p_junctions, n_junctions):
    rows = []
    for multiple, p_junction, n_junction in zip(study.MULTIPLES, p_junctions, n_junctions):
        rows.append({"multiple": multiple,
                     "p": {"reached": True, "junction": p_junction},
                     "n": {"reached": n_junction is not None, "junction": n_junction}})
    return rows


def test_segment_choice_takes_the_fewest_columns_under_the_share():
    level = study.SHARE * TARGET
    rows = multiples_rows([2 * level, 0.9 * level, 0.5 * level, 0.4 * level, 0.3 * level, 0.2 * level],
                          [9 * level, 5 * level, 1.1 * level, 0.99 * level, 0.5 * level, 0.1 * level])
    choice = study.segment_choice(rows, {}, TARGET)
    print(f"choice {choice}")
    assert choice == {"p": 2, "n": 8}

    # Give the rows in the other order, largest first
    assert study.segment_choice(list(reversed(rows)), {}, TARGET) == {"p": 2, "n": 8}


def test_segment_choice_counts_the_well_diode():
    level = study.SHARE * TARGET
    rows = multiples_rows([0.9 * level] * 6, [0.9 * level] * 6)
    choice = study.segment_choice(rows, {(1, "p"): 0.2 * level, (2, "p"): 0.05 * level}, TARGET)
    assert choice == {"p": 2, "n": 1}


def test_segment_choice_refuses_a_junction_just_past_the_share():
    level = study.SHARE * TARGET
    rows = multiples_rows([level * 1.001] * 6, [level] * 6)
    assert study.segment_choice(rows, {}, TARGET) == {"p": None, "n": 1}


def test_segment_devices_count_columns_and_switches():
    devices, extra = study.segment_devices({"p": 1, "n": 4})
    print(f"{devices} devices, extra columns {extra}")
    assert extra == {"p": 0, "n": 3 * 70}
    assert devices == 6 * (106 + 70 + 4 + 210 + 2)
    assert study.segment_devices({"p": None, "n": 2}) == (None, None)


def test_the_fitting_segment_stays_within_the_device_budget():
    fit = study.fitting_segment()
    devices = 6 * (106 + 70 + 4 + fit + 1)
    print(f"one segment of {fit} pfet columns gives {devices} devices")
    assert devices <= study.DEVICE_BUDGET < devices + 6


def test_segment_frequency_adds_each_device_by_its_own_columns():
    base = {"gm": 3e-6, "frequency": 13e3}
    capacitances = {"segment_cdd_n": 1e-14, "segment_cgg_n": 2e-14, "segment_cdd_p": 4e-14, "segment_cgg_p": 5e-14}
    load = 3e-6 / (2 * math.pi * 13e3)
    for columns, added in (({"n": 10, "p": 0}, 10 * 7e-14), ({"n": 0, "p": 10}, 10 * 22e-14),
                           ({"n": 2, "p": 5}, 2 * 7e-14 + 5 * 22e-14)):
        found = study.segment_frequency(base, capacitances, columns)
        print(f"{columns}: added {found['added']:.4g} F, {found['hand']:.5g} Hz")
        assert found["added"] == pytest.approx(added)
        assert found["hand"] == pytest.approx(3e-6 / (2 * math.pi * (load + added)))


# Gain margin

def test_a_latched_sample_fails_its_margin_and_has_no_gain():
    sample = study.held_figures({"held_gm": 3e-6, "held_gout": -1e-9, "held_cross": 3e-6})
    assert sample["latched"] and sample["gain"] is None and sample["margin"] < 0
    summary = study.sample_summary([sample, study.held_figures({"held_gm": 3e-6, "held_gout": 1e-7,
                                                                "held_cross": 3e-6})], 24.0)
    print(f"summary {summary}")
    assert summary["latched"] == 1 and summary["worst_gain"] is None and not summary["holds"]


def test_a_sample_just_at_the_latch_point_is_latched():
    assert study.held_figures({"held_gm": 3e-6, "held_gout": 0.0, "held_cross": 3e-6})["latched"]


def test_held_gain_is_gm_over_the_net_output_conductance():
    sample = study.held_figures({"held_gm": 3e-6, "held_gout": 1.25e-7, "held_cross": 3e-6})
    assert sample["gain_vv"] == pytest.approx(24.0)
    assert sample["margin"] == pytest.approx(1.25e-7 / 3e-6)


def test_held_figures_refuse_a_cross_pair_of_the_wrong_sense():
    with pytest.raises(StudyError, match="negative one"):
        study.held_figures({"held_gm": 3e-6, "held_gout": 1e-7, "held_cross": -3e-6})


def test_sample_summary_holds_just_at_the_gain_floor_and_not_under():
    floor = 24.0 + study.GAIN_MARGIN_DB
    for gain_db, holds in ((floor, True), (floor - 0.001, False)):
        gout = 3e-6 / 10 ** (gain_db / 20)
        summary = study.sample_summary([study.held_figures({"held_gm": 3e-6, "held_gout": gout,
                                                            "held_cross": 3e-6})], 24.0)
        print(f"worst {summary['worst_gain']:.4f} dB holds {summary['holds']}")
        assert summary["holds"] is holds


def test_least_picks_the_same_entry_in_both_orders():
    entries = [{"name": "a", "value": 0.04}, {"name": "b", "value": 0.03}, {"name": "c", "value": None}]
    for ordered in (entries, list(reversed(entries))):
        assert study.least(ordered, lambda entry: entry["value"])["name"] == "b"
    assert study.least([], lambda entry: entry) is None


# Well offset of Inv3 and Inv6

def offset_entry(name, worst_gains, latched=(0, 0, 0)):
    return {"corner": name, "temperature": 27.0,
            "offsets": [{"offset": offset, "mismatch": {"holds": gain is not None and gain >= 25.0 and not count,
                                                        "worst_gain": gain, "latched": count,
                                                        "least_margin": 0.03 - 0.005 * index}}
                        for index, (offset, gain, count) in enumerate(zip(study.OFFSETS, worst_gains, latched))]}


def test_offset_window_needs_every_point_in_both_orders():
    entries = [offset_entry("a", [24.9, 25.3, 26.0]), offset_entry("b", [25.1, 25.6, 26.5])]
    for ordered in (entries, list(reversed(entries))):
        window = study.offset_window(ordered)
        print(f"offsets held from {window[0]} to {window[1]} V")
        assert window == (study.OFFSETS[1], study.OFFSETS[2])
        text, chosen = study.offset_conclusion(ordered, 25.0)
        assert chosen == study.OFFSETS[1] and "all 2 points" in text


def test_a_latched_sample_closes_the_offset_window():
    entries = [offset_entry("a", [25.1, 25.3, None], latched=(0, 0, 1)), offset_entry("b", [25.1, 25.6, 26.5])]
    assert study.offset_window(entries) == (study.OFFSETS[0], study.OFFSETS[1])
    entries = [offset_entry("a", [24.99, 24.99, None], latched=(0, 0, 1))]
    assert study.offset_window(entries) is None
    assert study.offset_conclusion(entries, 25.0)[1] is None


def offset_point(cross_growth, sense=1.0):
    gm, gout, cross = 3e-6, 1.5e-7, 3e-6
    slope = 3.0
    moved_gout = gout - sense * cross_growth * cross
    return {"corner": "sf", "temperature": 85.0,
            "loop": {"p": {"replica": slope}, "n": {"replica": -slope}},
            "held_nominal": study.held_figures({"held_gm": gm, "held_gout": gout, "held_cross": cross}),
            "offsets": [{"offset": study.OFFSET_CHECK,
                         "nominal": study.held_figures({"held_gm": gm, "held_gout": moved_gout,
                                                        "held_cross": cross * (1 + cross_growth)})}]}


def test_offset_check_predicts_the_gain_rise_by_hand():
    growth = study.OFFSET_CHECK * 6.0
    check = study.offset_check(offset_point(growth), study.OFFSET_CHECK)
    print(f"hand {check['hand']:.4f} dB, simulated {check['simulated']:.4f} dB")
    assert check["ratio"] == pytest.approx(1.0)

    # Catch twice the offset and an offset of the wrong sense
    assert not study.within(study.offset_check(offset_point(2 * growth), study.OFFSET_CHECK)["ratio"],
                            study.BOUNDS["offset"])
    assert not study.within(study.offset_check(offset_point(growth, sense=-1.0), study.OFFSET_CHECK)["ratio"],
                            study.BOUNDS["offset"])


def test_segments_text_names_a_point_that_needs_no_segment():
    entry = {"corner": "fs", "temperature": 27.0}
    text = study.segments_text(entry, {"p": 1, "n": 1}, 1080, {"p": 0, "n": 0}, 69,
                               {"p": 0.29, "n": 0.39, "p_corner": "sf", "n_corner": "fs"})
    print(text)
    assert "needs no segment" in text and "fs and sf set" in text


# Loop gain

def test_loop_gains_split_replica_and_reference():
    step = study.WELL_STEP
    figures = {"qown_current": 5e-9, "qc_current": 5e-9}
    for key, (dp, dn) in {"c": (0, 0), "pu": (step, 0), "pd": (-step, 0), "nu": (0, step), "nd": (0, -step)}.items():
        figures[f"r{key}_channel_n"] = 5e-8 * math.exp(4 * dp - 6 * dn)
        figures[f"q{key}_current"] = 5e-9 * math.exp(3 * dp - 1 * dn)
    gains = study.loop_gains(figures, ["c", "pu", "pd", "nu", "nd"])
    print(f"p {gains['p']}, n {gains['n']}")
    assert gains["p"]["ratio"] == pytest.approx(0.25) and gains["p"]["own_wells_needed"]
    assert gains["n"]["ratio"] == pytest.approx(5 / 6) and not gains["n"]["own_wells_needed"]


# Well diodes

def test_read_junctions_from_the_built_inverter(tmp_path):
    print("building matched_inverter")
    build.build_cells([cells.INVERTER], tmp_path)
    found = {junction.name: junction for junction in
             wells.read_junctions(tmp_path / "gds" / f"{cells.INVERTER.name}.gds", cells.INVERTER.name)}
    print({name: (round(j.area, 1), round(j.perimeter, 1)) for name, j in found.items()})
    assert set(found) == {"pw2dn", "ps2dn", "nw2ps"}
    assert found["pw2dn"].area < found["ps2dn"].area
    assert (found["pw2dn"].anode, found["pw2dn"].cathode) == ("vpw", "vdd")
    assert (found["nw2ps"].anode, found["nw2ps"].cathode) == ("vss", "vnw")
    for junction in committed_junctions():
        assert (junction.area, junction.perimeter) == pytest.approx(
            (found[junction.name].area, found[junction.name].perimeter))


def test_read_junctions_refuses_a_cell_without_a_deep_nwell(tmp_path):
    build.build_cells([cells.INVERTER.nmos], tmp_path)
    with pytest.raises(wells.WellError, match="deep n-wells"):
        wells.read_junctions(tmp_path / "gds" / f"{cells.INVERTER.nmos.name}.gds", cells.INVERTER.nmos.name)


def test_read_junctions_refuses_a_missing_layout(tmp_path):
    with pytest.raises(wells.WellError, match="does not exist"):
        wells.read_junctions(tmp_path / "absent.gds", "matched_inverter")


def copy_diodes(tmp_path):
    folder = tmp_path / "continuous"
    folder.mkdir()
    shutil.copy(model_dir() / "models_diodes.spice", folder)
    return folder


def test_a_missing_diode_model_fails(tmp_path):
    folder = copy_diodes(tmp_path)
    path = folder / "models_diodes.spice"
    path.write_text(path.read_text().replace(".subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c",
                                             ".subckt  sky130_fd_pr__model__parasitic__diode_pwdn a c"))
    with pytest.raises(wells.WellError, match="no diode subcircuit"):
        wells.diode_device(wells.PW2DN, folder)
    with pytest.raises(wells.WellError, match="no diode subcircuit"):
        study.diode_parameters(wells.PW2DN, folder)
    with pytest.raises(wells.WellError, match="does not exist"):
        wells.diode_device(wells.PW2DN, tmp_path)


def test_an_unparsed_diode_line_fails(tmp_path):
    folder = copy_diodes(tmp_path)
    path = folder / "models_diodes.spice"
    text = path.read_text()
    path.write_text(text.replace("Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area = {area} pj = {perim}",
                                 "Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint {area} {perim}"))
    with pytest.raises(wells.WellError, match="no diode line"):
        wells.diode_device(wells.PW2DN, folder)
    path.write_text(text.replace("+ js = 1.4693e-017", "+ js = 1.4693e-017 ; amperes"))
    with pytest.raises(StudyError, match="gives no js"):
        study.diode_parameters(wells.PW2DN, folder)


def test_junction_lines_refuse_an_empty_junction():
    junction = committed_junctions()[0]
    with pytest.raises(wells.WellError):
        wells.junction_lines([replace(junction, area=0.0)])


def test_well_diode_current_matches_the_diode_law(tmp_path):
    junction = committed_junctions()[0]
    bias = study.DIODE_BIAS
    text, names = study.diode_deck([junction], [("check", {"vdd": study.VDD, "vpw": study.VDD + bias}, 1)])
    print(f"simulating {junction.name} at {bias} V forward, tt and 27 C")
    simulated = simulate("diode check", text, names, tmp_path, "tt", 27.0, diodes=True)["check_pw2dn"]
    hand = study.diode_law(study.diode_parameters(junction.model), junction.area, junction.perimeter, bias, 27.0)
    ratio = hand / simulated
    print(f"hand {hand:.4g} A, simulated {simulated:.4g} A, ratio {ratio:.4f}")
    assert study.within(ratio, study.BOUNDS["diode"])

    # A factor of 2 in the law, as in an area read in the wrong unit, lies outside the bound
    assert not study.within(2 * ratio, study.BOUNDS["diode"])
    assert not study.within(ratio / 2, study.BOUNDS["diode"])


def test_check_verdicts_fail_a_check_that_did_not_run():
    checks = {name: {"ratio": 1.0} for name in study.BOUNDS}
    assert all(study.check_verdicts(checks).values())
    del checks["unity"]
    assert not study.check_verdicts(checks)["unity"]
    checks["unity"] = {"ratio": study.BOUNDS["unity"] * 1.001}
    assert not study.check_verdicts(checks)["unity"]


# Short form

def test_short_form_repeats_the_committed_limits_and_wells(tmp_path):
    result = saved()["result"]
    junctions = committed_junctions()
    committed = by_point(result)
    target = result["target"]
    deck, count = study.limit_deck(junctions)
    for corner, temperature in (("tt", 27.0), ("sf", -20.0)):
        print(f"rerunning the forward limit and the unit sweeps at {corner} and {temperature:g} C")
        figures = simulate("limit", deck, study.limit_figures(count), tmp_path / f"limit_{corner}", corner,
                           temperature, diodes=True)
        found = study.read_limit(figures, count, target)
        entry = committed[(corner, temperature)]
        assert found["p"] == pytest.approx(entry["limit"]["p"], abs=1e-6)
        assert found["n"] == pytest.approx(entry["limit"]["n"], abs=1e-6)

        sweep_figures = simulate("sweep", study.sweep_deck(tuple(result["wells"]), study.P_SPAN, study.N_SPAN),
                                 study.sweep_figures(study.P_SPAN, study.N_SPAN), tmp_path / f"sweep_{corner}",
                                 corner, temperature)
        sweep = study.read_sweep(sweep_figures, study.P_SPAN, study.N_SPAN)
        window = study.limited_range(result["limits"][f"{temperature:g}"])
        restored = study.restore(sweep, target, window, tuple(result["wells"]))
        setting = entry["limited"]
        print(f"  wells {restored['p_well']:.5f} {restored['n_well']:.5f}, committed {setting['wells']}")
        assert [restored["p_well"], restored["n_well"]] == pytest.approx(setting["wells"], abs=1e-6)
        assert restored["p_reached"] == setting["p_reached"] and restored["n_reached"] == setting["n_reached"]
        span = restored["span"]
        assert (span is None) == (setting["span"] is None)
        if span is not None:
            assert list(span) == pytest.approx(setting["span"], rel=1e-6)


# Committed files

def test_report_renders_from_its_committed_figures():
    figures = saved()
    print(f"rendering {study.REPORT.name} from {study.RESULT.name}, run at commit {figures['run']['commit']}")
    assert study.render(figures, study.read_limits()) == study.REPORT.read_text()


def test_report_counts_its_samples():
    result = saved()["result"]
    assert study.SAMPLES == 40
    for entry in result["points"]:
        assert len(entry["samples"]) == study.SAMPLES == entry["mismatch"]["count"]
        assert [item["offset"] for item in entry["offsets"]] == list(study.OFFSETS)
        assert all(item["mismatch"]["count"] == study.SAMPLES for item in entry["offsets"])
    assert len(result["points"]) == 15


def test_report_only_refuses_missing_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study, "RESULT", tmp_path / "absent.json")
    monkeypatch.setattr(study, "REPORT", tmp_path / "report.md")
    assert study.main(["--report-only"]) == 2
    assert "cold points" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_read_budget_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "bias_range.json"
    path.write_text('{"result": {"points": []}}')
    with pytest.raises(StudyError):
        study.read_budget(path)
    path.write_text("not json")
    with pytest.raises(StudyError):
        study.read_budget(path)


def test_a_garbled_limit_run_fails():
    deck, count = study.limit_deck(committed_junctions())
    figures = {name: 1e-12 for name in study.limit_figures(count)}
    figures["p_fet_count"] = count - 1
    with pytest.raises((SimulationError, StudyError, ValueError)):
        study.read_limit(figures, count, TARGET)


def test_sizing_guide_quotes_the_offset_figures():
    run = saved()["run"]
    entry = by_point(saved()["result"])[study.TYPICAL]
    offset = next(item for item in entry["offsets"] if item["offset"] == 0.0005)
    quoted = [f"at commit {run['commit']} on {run['date']}",
              f"| {entry['held_nominal']['gain']:.2f} dB | {offset['nominal']['gain']:.2f} dB |",
              f"| {entry['mismatch']['worst_gain']:.2f} dB | {offset['mismatch']['worst_gain']:.2f} dB |",
              f"| {entry['held_nominal']['margin'] * 100:.2f}% | {offset['nominal']['margin'] * 100:.2f}% |",
              f"| {entry['mismatch']['least_margin'] * 100:.2f}% | {offset['mismatch']['least_margin'] * 100:.2f}% |"]
    guide = (ROOT / "doc" / "sizing.md").read_text()
    missing = [text for text in quoted if text not in guide]
    print(f"{len(quoted) - len(missing)} of {len(quoted)} figures quoted in doc/sizing.md")
    assert missing == []
