# Switching-point study of matrix and equivalent inverters

import importlib.util
import itertools
import json
import math
import re
import sys
from pathlib import Path

import pytest

from ilistack.spice import SimulationError, simulate

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("switching_point_study", ROOT / "study" / "switching_point.py")
study = importlib.util.module_from_spec(SPEC)

# Register the study under its own name, since the run's workers look it up there
sys.modules[SPEC.name] = study
SPEC.loader.exec_module(study)

# A factor of 2 either way falls far outside these
PELGROM_BOUND = 1.4
STEP_BOUND = 0.10

MATRIX_1 = study.Inverter(1, "matrix").name
MATRIX_8 = study.Inverter(8, "matrix").name


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switching_point")
    print(f"running the short form of the study, {study.SHORT_SAMPLES} samples of 1x1 and 8x8, in {folder}")
    figures, pelgrom, used, _ = study.study(folder, study.SHORT_SIZES, study.SHORT_SAMPLES)
    return figures, pelgrom, used


# Short form

def test_short_form_draws_the_samples_it_states(short):
    figures, _, _ = short
    for name, values in figures.items():
        print(f"{name}: {values['samples']} samples")
        assert values["samples"] == study.SHORT_SAMPLES


def test_short_samples_are_those_the_readme_states():
    text = (ROOT / "README.md").read_text()
    stated = re.findall(r"runs a short form with (\d+) samples", text)
    print(f"README.md states {stated} samples for the short form, the test draws {study.SHORT_SAMPLES}")
    assert stated == ["40"]
    assert study.SHORT_SAMPLES == int(stated[0])


def test_units_centre_the_1x1_inverter(short):
    figures, _, _ = short
    balance = study.check_balance(figures)
    print(f"1x1 switching point {1000 * balance:+.3f} mV from VDD/2")
    assert abs(balance) <= study.BALANCE


def test_1x1_matrix_and_equivalent_draw_alike(short):
    figures, _, _ = short
    matrix, equivalent = figures[MATRIX_1], figures[study.Inverter(1, "equivalent").name]
    assert matrix["mean"] == equivalent["mean"] and matrix["sigma"] == equivalent["sigma"]
    assert matrix["gain"] == equivalent["gain"]


@pytest.mark.parametrize("name", [MATRIX_1, MATRIX_8])
def test_sigma_matches_pelgrom(short, name):
    figures, pelgrom, _ = short
    ratio = figures[name]["sigma"] / pelgrom[name]
    print(f"{name}: sigma {1000 * figures[name]['sigma']:.3f} mV over {figures[name]['samples']} samples,"
          f" Pelgrom {1000 * pelgrom[name]:.3f} mV, ratio {ratio:.3f}")
    assert 1 / PELGROM_BOUND <= ratio <= PELGROM_BOUND


def test_gain_matches_a_step_simulation(short, tmp_path):
    figures, _, _ = short
    inverter = study.Inverter(1, "matrix")
    output = simulate("switching point gain step", study.step_deck(inverter), study.STEP_FIGURES,
                      tmp_path / "step", "tt", study.TEMPERATURE)
    step = study.step_gain(output)
    ratio = figures[MATRIX_1]["gain"] / step
    print(f"1x1 gain {figures[MATRIX_1]['gain']:.3f} from the curve, {step:.3f} from the step, ratio {ratio:.4f}")
    assert abs(ratio - 1) <= STEP_BOUND


def test_every_device_lies_in_one_bin(short):
    _, _, used = short
    for name, devices in used.items():
        for device, chosen in devices.items():
            print(f"{name} {device}: {chosen.text}")
    assert used[study.Inverter(8, "equivalent").name]["nfet_01v8_lvt"].lmax == pytest.approx(20.2)


def showmod_limits(text):
    """Read the bin limits that ngspice's showmod prints, by polarity of the first matrix."""
    limits, side = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "model":
            side = words[1].split(".")[1][1]
            limits[side] = {}
        elif side and len(words) == 2 and words[0] in ("lmin", "lmax", "wmin", "wmax"):
            limits[side][words[0]] = float(words[1]) * 1e6
    return limits


@pytest.mark.parametrize("size", study.SIZES)
def test_bins_match_what_ngspice_takes(tmp_path, size):
    used = study.bins_used(study.inverters((size,)))
    for kind in study.KINDS:
        inverter = study.Inverter(size, kind)
        lines = [f"showmod {study.device('xself', side, inverter, unit)[1:]} : lmin lmax wmin wmax"
                 for side, unit in (("n", study.NFET_UNIT), ("p", study.PFET_UNIT))]
        deck = study.self_biased_deck(inverter).replace("print vsp\n", "print vsp\n" + "\n".join(lines) + "\n")
        folder = tmp_path / inverter.name
        simulate("switching point bins", deck, ["vsp"], folder, "tt", study.TEMPERATURE)
        taken = showmod_limits((folder / "run.log").read_text())
        for side, unit in (("n", study.NFET_UNIT), ("p", study.PFET_UNIT)):
            chosen = used[inverter.name][unit.device]
            print(f"{inverter.name} {unit.device}: ngspice takes {taken[side]}, the study reads {chosen.text}")
            assert taken[side] == pytest.approx({"lmin": chosen.lmin, "lmax": chosen.lmax, "wmin": chosen.wmin,
                                                 "wmax": chosen.wmax})


# Balance

def fake_figures(vsp):
    return {MATRIX_1: {"vsp": vsp}}


def test_balance_at_the_bound_passes():
    assert study.check_balance(fake_figures(study.HALF + study.BALANCE)) == pytest.approx(study.BALANCE)
    assert study.check_balance(fake_figures(study.HALF - study.BALANCE)) == pytest.approx(-study.BALANCE)


@pytest.mark.parametrize("vsp", [study.HALF + study.BALANCE + 1e-6, study.HALF - study.BALANCE - 1e-6,
                                 float("nan"), None])
def test_balance_past_the_bound_fails(vsp):
    with pytest.raises((SimulationError, TypeError)):
        study.check_balance(fake_figures(vsp))


def test_main_writes_no_report_for_units_past_the_bound(monkeypatch, tmp_path, capsys):
    figures = fake_figures(study.HALF + study.BALANCE + 1e-6)
    monkeypatch.setattr(study, "study", lambda *arguments: (figures, {}, {}, 1))
    monkeypatch.setattr(study, "commit", lambda *generated: "0000000")
    monkeypatch.setattr(study, "REPORT", tmp_path / "switching_point.md")
    monkeypatch.setattr(study, "RESULT", tmp_path / "switching_point.json")
    assert study.main(["--workers", "1"]) == 2
    assert f"past the {1000 * study.BALANCE:g} mV" in capsys.readouterr().err
    assert not study.REPORT.exists() and not study.RESULT.exists()


# Mean and sigma

def test_mean_sigma_by_hand():
    mean, sigma = study.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert study.mean_sigma([4.0, 3.0, 2.0, 1.0]) == (mean, sigma)


def test_mean_sigma_of_two_samples_and_not_of_one():
    assert study.mean_sigma([0.149, 0.151]) == pytest.approx((0.15, math.sqrt(2e-6)))
    with pytest.raises(ValueError, match="1 sample.* at least 2 are needed"):
        study.mean_sigma([0.15])


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")], [1.0, "2"],
                                    [1.0, None], [True, 1.0]])
def test_mean_sigma_refuses_bad_samples(values):
    with pytest.raises(ValueError):
        study.mean_sigma(values)


# Gain from the transfer curve

def line(gain, centre=0.15, step=1e-4, count=11):
    inputs = [centre + (k - count // 2) * step for k in range(count)]
    return inputs, [0.15 - gain * (value - centre) for value in inputs]


def test_gain_of_a_straight_line():
    inputs, outputs = line(40.0)
    assert study.gain_at(inputs, outputs, 0.15) == pytest.approx(40.0)
    assert study.gain_at(inputs, outputs, 0.15003) == pytest.approx(40.0)


def test_gain_reads_the_slope_where_it_changes():
    inputs = [0.149 + k * 1e-4 for k in range(21)]
    outputs = [0.15 - 20 * (v - 0.15) - 1000 * (v - 0.15) ** 2 for v in inputs]
    assert study.gain_at(inputs, outputs, 0.15) == pytest.approx(20.0, rel=1e-6)
    assert study.gain_at(inputs, outputs, 0.1505) == pytest.approx(21.0, rel=1e-6)


def test_gain_at_the_inner_points_passes_and_past_them_fails():
    inputs, outputs = line(40.0)
    assert study.gain_at(inputs, outputs, inputs[1]) == pytest.approx(40.0)
    assert study.gain_at(inputs, outputs, inputs[-2]) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        study.gain_at(inputs, outputs, inputs[1] - 1e-9)
    with pytest.raises(ValueError):
        study.gain_at(inputs, outputs, inputs[-2] + 1e-9)


def test_gain_refuses_a_rising_output():
    inputs, outputs = line(-40.0)
    with pytest.raises(ValueError, match="rises"):
        study.gain_at(inputs, outputs, 0.15)


@pytest.mark.parametrize("change", ["short", "uneven", "falling input", "nan"])
def test_gain_refuses_a_garbled_curve(change):
    inputs, outputs = line(40.0)
    if change == "short":
        inputs, outputs = inputs[:2], outputs[:2]
    elif change == "uneven":
        outputs = outputs[:-1]
    elif change == "falling input":
        inputs = inputs[::-1]
    else:
        outputs[3] = float("nan")
    with pytest.raises(ValueError):
        study.gain_at(inputs, outputs, 0.15)


def test_step_gain_by_hand():
    figures = {"vsp": 0.15, "input_low": 0.1499, "output_low": 0.154, "input_high": 0.1501, "output_high": 0.146}
    assert study.step_gain(figures) == pytest.approx(40.0)


@pytest.mark.parametrize("change", ["missing", "garbled", "rising", "swapped"])
def test_step_gain_refuses_bad_output(change):
    figures = {"vsp": 0.15, "input_low": 0.1499, "output_low": 0.154, "input_high": 0.1501, "output_high": 0.146}
    if change == "missing":
        del figures["output_high"]
    elif change == "garbled":
        figures["output_low"] = "0.154V"
    elif change == "rising":
        figures["output_low"], figures["output_high"] = 0.146, 0.154
    else:
        figures["input_low"], figures["input_high"] = 0.1501, 0.1499
    with pytest.raises((SimulationError, ValueError)):
        study.step_gain(figures)


# Pelgrom hand calculation

def test_pelgrom_by_hand():
    inverter = study.Inverter(1, "matrix")
    area_n = study.NFET_UNIT.matrices * study.NFET_UNIT.w * study.NFET_UNIT.l
    area_p = study.PFET_UNIT.matrices * study.PFET_UNIT.w * study.PFET_UNIT.l
    sigma_n, sigma_p = 5.456e-3 / math.sqrt(area_n), 10.89e-3 / math.sqrt(area_p)

    # Equal slope factors weigh both offsets by one half
    assert study.pelgrom_sigma(inverter, 1.3, 1.3, 5.456e-3, 10.89e-3) == pytest.approx(math.hypot(sigma_n, sigma_p) / 2)

    # A larger n_p weighs the nfet's offset more, and the two orders differ
    heavy_n = study.pelgrom_sigma(inverter, 1.0, 2.0, 5.456e-3, 10.89e-3)
    heavy_p = study.pelgrom_sigma(inverter, 2.0, 1.0, 5.456e-3, 10.89e-3)
    assert heavy_n == pytest.approx(math.hypot(2 * sigma_n, sigma_p) / 3)
    assert heavy_p == pytest.approx(math.hypot(sigma_n, 2 * sigma_p) / 3)


def test_pelgrom_falls_with_the_root_of_the_area():
    one = study.pelgrom_sigma(study.Inverter(1, "matrix"), 1.2, 1.5, 5.456e-3, 10.89e-3)
    eight = study.pelgrom_sigma(study.Inverter(8, "matrix"), 1.2, 1.5, 5.456e-3, 10.89e-3)
    assert one / eight == pytest.approx(8.0)


@pytest.mark.parametrize("n_n", [0.0, -1.2, float("nan"), None, True])
def test_pelgrom_refuses_a_bad_slope_factor(n_n):
    with pytest.raises(ValueError):
        study.pelgrom_sigma(study.Inverter(1, "matrix"), n_n, 1.5, 5.456e-3, 10.89e-3)


def test_kit_mismatch_coefficients():
    assert study.kit_mismatch("nfet_01v8_lvt") == pytest.approx(5.46e-3, abs=0.005e-3)
    assert study.kit_mismatch("pfet_01v8_lvt") == pytest.approx(10.89e-3, abs=0.005e-3)


@pytest.mark.parametrize("text", ["", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = five",
                                  "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = -5e-3"])
def test_kit_mismatch_refuses_a_bad_file(text):
    with pytest.raises(SimulationError):
        study.kit_mismatch("nfet_01v8_lvt", text)


# Model bins

BINS = """.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nmodel l = {l} w = {w}
.ends
.model nmodel.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
.model nmodel.2 nmos
+ level = 54 lmin = 4E-6 lmax = 8E-6 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
.model other.1 nmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
"""


def test_bin_inside_and_past_the_last_edge():
    bins = study.kit_bins("nfet_01v8_lvt", BINS)
    assert [b.number for b in bins] == [1, 2]
    assert study.model_bin(bins, 16.0, 20.0).number == 1
    assert study.model_bin(bins, 16.0, 5.0).number == 2
    with pytest.raises(SimulationError, match="0 model bins"):
        study.model_bin(bins, 16.0, 20.21)
    with pytest.raises(SimulationError, match="0 model bins"):
        study.model_bin(bins, 16.0, 3.0)


@pytest.mark.parametrize("w, l", [(16.0, 8.0), (7.0, 10.0), (16.0, 20.2)])
def test_bin_refuses_an_edge(w, l):
    bins = study.kit_bins("nfet_01v8_lvt", BINS)
    with pytest.raises(SimulationError, match="edge"):
        study.model_bin(bins, w, l)


@pytest.mark.parametrize("text", ["", BINS.replace("Msky130_fd_pr__nfet_01v8_lvt", "Mnokit"),
                                  BINS.replace("lmax = 2.02E-5", "lmax = twenty"),
                                  BINS.replace("nmodel.", "nomodel.")])
def test_bins_refuse_a_garbled_file(text):
    with pytest.raises(SimulationError):
        study.kit_bins("nfet_01v8_lvt", text)


def test_study_devices_lie_in_the_kit_bins():
    used = study.bins_used(study.inverters())
    assert len(used) == 2 * len(study.SIZES)


# Trends

@pytest.mark.parametrize("values, expected", [([1, 2, 3], True), ([3, 2, 1], False), ([1, 2, 2], False)])
def test_rises_and_falls(values, expected):
    assert study.rises(values) is expected
    assert study.falls([-value for value in values]) is expected


def test_flat_at_and_past_the_tolerance_in_both_orders():
    assert study.flat([1.0, 1.0 + study.FLAT])
    assert study.flat([1.0 + study.FLAT, 1.0])
    assert not study.flat([1.0, 1.0 + study.FLAT + 1e-6])
    assert not study.flat([1.0 + study.FLAT + 1e-6, 1.0])


def test_spread_and_within_in_both_orders():
    assert study.spread([0.14, 0.16]) == study.spread([0.16, 0.14]) == pytest.approx(0.02)
    assert study.within([0.145, 0.155], 0.15, 0.005)
    assert not study.within([0.15, 0.1551], 0.15, 0.005)
    assert not study.within([0.1551, 0.15], 0.15, 0.005)


@pytest.mark.parametrize("function", [study.rises, study.flat, study.spread])
def test_trends_refuse_too_few_values(function):
    with pytest.raises(ValueError):
        function([] if function is study.spread else [1.0])


def test_thesis_matrix_spreads_less_at_all_its_points():
    steadier = study.thesis_steadier_points()
    assert len(steadier) == 9 and all(steadier)


def thesis_point(kind, size, corner, temperature, supply):
    """The thesis's switching point at one of this study's points, in V at 0.3 V, extrapolated past 0 and 70 C."""
    if supply != study.VDD:
        return study.THESIS_SUPPLY_VSP[kind][size][study.SUPPLIES.index(supply)] / 1000 * study.VDD / study.THESIS_VDD
    if temperature != study.TEMPERATURE:
        cold, typical, hot = study.THESIS_TEMPERATURE_VSP[kind][size]
        value = {-20.0: cold + (cold - typical) * 20 / 27, 0.0: cold, 70.0: hot,
                 85.0: hot + (hot - typical) * 15 / 43}[temperature]
        return value / 1000 * study.VDD / study.THESIS_VDD
    return study.THESIS_CORNERS[kind][size][study.CORNERS.index(corner)] / 1000 * study.VDD / study.THESIS_VDD


def thesis_like(equivalent_gain):
    figures = {}
    for size in study.SIZES:
        for kind in study.KINDS:
            (mean, sigma) = study.THESIS_MONTE_CARLO[size][study.KINDS.index(kind)]
            scale = study.HALF / (study.THESIS_VDD / 2)
            points = {study.point_folder(*point): thesis_point(kind, size, *point) for point in study.points()}
            gain = study.THESIS_GAIN[size][0] if kind == "matrix" else equivalent_gain[size]
            figures[study.Inverter(size, kind).name] = {"gain": gain, "mean": scale * mean / 1000,
                                                        "sigma": sigma / 1000, "points": points}
    return figures


def test_trends_of_the_thesis_read_as_reproduced():
    found = study.trends(thesis_like({size: study.THESIS_GAIN[size][1] for size in study.SIZES}))
    assert [held for *_, held in found] == [True] * len(found)


def test_a_rising_equivalent_gain_reads_as_not_reproduced():
    found = study.trends(thesis_like({size: study.THESIS_GAIN[size][0] for size in study.SIZES}))
    held = {name: value for name, _, _, value in found}
    assert not held[f"The equivalent's gain stays within {study.FLAT:.0%} over size"]
    assert not held["The matrix gains more than the equivalent above 1x1"]


# Missing runs

def test_analysis_refuses_a_missing_run():
    with pytest.raises(SimulationError, match="missing"):
        study.analyse({}, (1,), 2)


def test_analysis_refuses_a_short_curve():
    curve = {"vsp": 0.15, "current_n": 1e-9, "gm_n": 3e-8, "current_p": 1e-9, "gm_p": 2.5e-8,
             "input_count": 3.0, "output_count": 3.0}
    with pytest.raises(SimulationError, match="points of input"):
        study.analyse({("curve", MATRIX_1): curve}, (1,), 2)


# Picks

def test_largest_in_both_orders():
    assert study.largest({1: 49.2, 4: 91.5}) == (4, 91.5)
    assert study.largest({4: 91.5, 1: 49.2}) == (4, 91.5)
    assert study.largest([(8, 86.4), (4, 91.5), (2, 73.6)]) == (4, 91.5)


@pytest.mark.parametrize("values", [{}, {1: float("nan")}, {1: None}, {1: "91.5"}, {1: True}])
def test_largest_refuses_bad_values(values):
    with pytest.raises(ValueError):
        study.largest(values)


# Committed report

def changed_lines(rendered, committed):
    """Numbered lines at which the committed report differs from the rendering, with both lines."""
    pairs = itertools.zip_longest(rendered.splitlines(keepends=True), committed.splitlines(keepends=True))
    return [(number, mine, theirs) for number, (mine, theirs) in enumerate(pairs, 1) if mine != theirs]


def test_report_renders_from_its_committed_figures():
    saved = json.loads(study.RESULT.read_text())
    print(f"rendering {study.REPORT.name} from {study.RESULT.name}, run at commit {saved['run']['commit']}")
    rendered = study.render(saved)
    for number, mine, theirs in changed_lines(rendered, study.REPORT.read_text()):
        print(f"  line {number}: rendered {mine!r}, committed {theirs!r}")
    assert rendered == study.REPORT.read_text()


def test_a_report_with_a_changed_figure_differs_from_the_rendering():
    committed = study.REPORT.read_text()
    found = re.findall(r"sigma differ by at most (\d+\.\d)%", committed)
    print(f"the committed report gives the sigmas apart by at most {found}%")
    assert found == ["5.9"]
    changed = committed.replace("differ by at most 5.9%", "differ by at most 100.0%")
    rendered = study.render(json.loads(study.RESULT.read_text()))
    lines = changed_lines(rendered, changed)
    assert len(lines) == 1 and "100.0%" in lines[0][2] and "5.9%" in lines[0][1]


def test_report_only_writes_the_committed_report(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "REPORT", tmp_path / "switching_point.md")
    assert study.main(["--report-only"]) == 0
    assert study.REPORT.read_text() == (ROOT / "study" / "switching_point.md").read_text()


@pytest.mark.parametrize("change", ["missing", "garbled", "no mismatch", "bin"])
def test_report_only_refuses_missing_or_garbled_figures(monkeypatch, tmp_path, capsys, change):
    saved = json.loads(study.RESULT.read_text())
    text = ""
    if change == "garbled":
        text = json.dumps(saved)[:-40]
    elif change == "no mismatch":
        del saved["mismatch"]
        text = json.dumps(saved)
    elif change == "bin":
        del saved["inverters"][MATRIX_8]["bins"]["pfet_01v8_lvt"]["wmax"]
        text = json.dumps(saved)
    monkeypatch.setattr(study, "RESULT", tmp_path / "switching_point.json")
    monkeypatch.setattr(study, "REPORT", tmp_path / "switching_point.md")
    if change != "missing":
        study.RESULT.write_text(text)
    assert study.main(["--report-only"]) == 2
    print(capsys.readouterr().err.strip())
    assert not study.REPORT.exists()
