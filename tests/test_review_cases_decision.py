# Reference-range decision on made-up figures

import math
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import review_cases  # noqa: E402

# 100 pA at ss and -20 C scales as PTAT to 100 x 358.15 / 253.15 pA at ff and 85 C
TARGET_OF_100_PA = 141.478


def currents(cold=100.0, floor=200.0, at_zero=50.0):
    return {"cold 150 mV": cold / 10, "cold diode": cold, "hot zero gate": at_zero, "hot floor": floor,
            "hot 150 mV": floor * 4}


def test_ptat_target_by_hand():
    print(f"decision: 100 pA from -20 C to 85 C scales to {TARGET_OF_100_PA} pA")
    assert review_cases.ptat(100.0, -20.0, 85.0) == pytest.approx(TARGET_OF_100_PA, abs=1e-3)
    assert review_cases.decide(currents()).target == pytest.approx(TARGET_OF_100_PA, abs=1e-3)


def test_hot_floor_is_three_thermal_voltages():
    print("decision: 3 kT/q at 85 C is 92.6 mV")
    assert review_cases.HOT_FLOOR == pytest.approx(0.0926, abs=1e-4)


@pytest.mark.parametrize("cold, floor, holds", [
    (100.0, 200.0, True),
    (150.0, 200.0, False),
    (100.0, 120.0, False),
    (60.0, 120.0, True),
])
def test_case_holds_only_with_the_floor_over_the_target(cold, floor, holds):
    decision = review_cases.decide(currents(cold=cold, floor=floor))
    print(f"decision: target {decision.target:.4g} pA, floor {floor:g} pA, expect holds = {holds}")
    assert decision.holds is holds


@pytest.mark.parametrize("factor, holds", [(1 + 1e-6, True), (1.0, False), (1 - 1e-6, False)])
def test_case_on_and_just_past_the_target(factor, holds):
    floor = TARGET_OF_100_PA * factor
    decision = review_cases.decide(currents(floor=review_cases.ptat(100.0, -20.0, 85.0) * factor))
    print(f"decision: floor {floor:.7g} pA against the target, expect holds = {holds}")
    assert decision.holds is holds


@pytest.mark.parametrize("at_zero, under", [(141.0, True), (142.0, False)])
def test_zero_gate_current_against_the_target(at_zero, under):
    decision = review_cases.decide(currents(at_zero=at_zero))
    print(f"decision: VGS = 0 carries {at_zero:g} pA, expect under the target = {under}")
    assert decision.zero_gate_under_target is under


@pytest.mark.parametrize("change", [
    {"hot floor": None},
    {"hot floor": "723.7"},
    {"cold diode": math.nan},
    {"hot zero gate": math.inf},
    {"cold diode": -100.0},
    {"hot zero gate": 0.0},
    {"hot floor": 40.0},
    {"cold 150 mV": 100.0},
], ids=["missing", "text", "nan", "infinite", "negative", "zero", "floor under zero gate", "cold not rising"])
def test_unusable_figures_leave_the_case_undecided(change):
    figures = {**currents(), **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    print(f"decision: {change} leaves the case undecided")
    with pytest.raises(review_cases.Undecided):
        review_cases.decide(figures)


# Report and exit status

def fake_study(monkeypatch, tmp_path, figures):
    monkeypatch.setattr(review_cases, "RUN", tmp_path / "run")
    monkeypatch.setattr(review_cases, "REPORT", tmp_path / "review_cases.md")
    monkeypatch.setattr(review_cases, "ngspice_version", lambda ngspice: "45")
    monkeypatch.setattr(review_cases, "commit", lambda *generated: "abc1234")
    by_point = {(corner, temperature, vgs): figures[name] for name, corner, temperature, vgs, _ in review_cases.POINTS}
    monkeypatch.setattr(review_cases, "drain_current",
                        lambda corner, temperature, vgs, vds: by_point[(corner, temperature, vgs)])


HOLDS = "so the conclusion of the case holds."
DOES_NOT_HOLD = "so the conclusion of the case does not hold."


@pytest.mark.parametrize("floor, status, verdict, other", [
    (200.0, review_cases.HOLDS, HOLDS, DOES_NOT_HOLD),
    (120.0, review_cases.DOES_NOT_HOLD, DOES_NOT_HOLD, HOLDS),
])
def test_report_and_exit_status_follow_the_figures(monkeypatch, tmp_path, floor, status, verdict, other):
    fake_study(monkeypatch, tmp_path, currents(floor=floor))
    result = review_cases.main()
    text = " ".join((tmp_path / "review_cases.md").read_text().split())
    print(f"report: floor {floor:g} pA gives exit status {result} and '{verdict}'")
    assert result == status
    assert verdict in text and other not in text
    assert "PTAT" in text and "PTAP" not in text
    assert "This file is generated. `python3 study/review_cases.py`" in text
    assert "one run with ngspice-45: `python3 study/review_cases.py` on " in text and "at commit abc1234." in text


def test_zero_gate_sentence_follows_the_figures(monkeypatch, tmp_path):
    fake_study(monkeypatch, tmp_path, currents(at_zero=150.0, floor=300.0))
    review_cases.main()
    text = " ".join((tmp_path / "review_cases.md").read_text().split())
    print("report: 150 pA at VGS = 0 is over the 141 pA target, as the case says")
    assert "at or over the target, as the case says" in text
    assert "overstates" not in text


def fake_ngspice(tmp_path, output):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n"
                      "# Stands in for ngspice, printing a fixed output\n"
                      'if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi\n'
                      f"printf '%s\\n' '{output}'\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return script


@pytest.mark.parametrize("output", ["drain_pa = 1.2.3", "No. of Data Rows : 1", ""],
                         ids=["garbled", "missing", "empty"])
def test_unusable_ngspice_output_fails_the_study(monkeypatch, tmp_path, capsys, output):
    monkeypatch.setattr(review_cases, "RUN", tmp_path / "run")
    monkeypatch.setattr(review_cases, "REPORT", tmp_path / "review_cases.md")
    monkeypatch.setattr(review_cases, "NGSPICE", str(fake_ngspice(tmp_path, output)))
    monkeypatch.setattr(review_cases, "commit", lambda *generated: "abc1234")
    result = review_cases.main()
    printed = capsys.readouterr().out
    print(printed)
    assert result == review_cases.UNDECIDED
    assert "FAIL the case is undecided" in printed
    assert not (tmp_path / "review_cases.md").exists()
