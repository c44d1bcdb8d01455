# First sizing choices and checks on made-up figures

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import first_sizing  # noqa: E402
from ilistack.primitives.matrix import MatrixTransistor  # noqa: E402
from ilistack.spice import SimulationError  # noqa: E402

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


class FakeRunner(first_sizing.Runner):
    """Made-up run output in place of ngspice."""

    def __init__(self, output, figures=None):
        super().__init__()
        self.output = output
        self.figures = figures

    def switching_point(self, nmatrix):
        self.count += 1
        return self.output(nmatrix)

    def characterise(self, nmatrix):
        self.count += 1
        return self.figures


def by_columns(errors):
    return FakeRunner(lambda nmatrix: {"vsp_error_mv": errors[nmatrix.columns]})


def linear(zero_nm, slope=0.02):
    """Error in mV that falls by slope for each nm of nfet W and crosses zero at zero_nm."""
    return FakeRunner(lambda nmatrix: {"vsp_error_mv": slope * (zero_nm - nmatrix.w_nm)})


def inverter_figures(gain=-74.1, error=0.04):
    return {"vsp_mv": 150 + error, "vsp_error_mv": error, "short_circuit_pa": 66.0,
            "gain_tf": gain, "gain_tf_db": 20 * math.log10(abs(gain)), "gain_step": gain * 0.998}


# Column choice

@pytest.mark.parametrize("errors, expected", [
    ({4: 0.2, 5: 0.9, 6: 1.5, 7: 2.0, 8: 3.1}, 4),
    ({4: 3.1, 5: 2.0, 6: 1.5, 7: 0.9, 8: 0.2}, 8),
    ({4: -3.1, 5: -2.0, 6: 1.5, 7: -0.9, 8: 0.2}, 8),
])
def test_columns_nearest_vdd_half_wins(errors, expected):
    print(f"columns: errors {errors} pick {expected} columns")
    columns, error = first_sizing.choose_columns(by_columns(errors))
    assert (columns, error) == (expected, errors[expected])


@pytest.mark.parametrize("errors, expected", [
    ({4: 0.4, 5: -0.7}, 4),
    ({4: -0.7, 5: 0.4}, 5),
    ({4: -0.4, 5: 0.7}, 4),
    ({4: 0.7, 5: -0.4}, 5),
])
def test_columns_compare_errors_of_either_sign(monkeypatch, errors, expected):
    print(f"columns: a positive and a negative error, {errors}, pick {expected} columns")
    monkeypatch.setattr(first_sizing, "COLUMN_CHOICES", range(4, 6))
    assert first_sizing.choose_columns(by_columns(errors))[0] == expected


def test_columns_outside_the_budget_are_skipped(monkeypatch):
    print("columns: 8 columns give 56 devices, one past a budget of 55, so 7 columns win")
    monkeypatch.setattr(first_sizing, "MAX_DEVICES", 55)
    errors = {4: 3.1, 5: 2.0, 6: 1.5, 7: 0.9, 8: 0.2}
    assert first_sizing.choose_columns(by_columns(errors)) == (7, 0.9)


def test_no_column_count_within_the_budget_fails(monkeypatch):
    print("columns: a device budget that no column count meets fails")
    monkeypatch.setattr(first_sizing, "MAX_DEVICES", 20)
    with pytest.raises(RuntimeError, match="no nfet column count"):
        first_sizing.choose_columns(by_columns({}))


@pytest.mark.parametrize("output", [{}, {"vsp_error_mv": "0.5.1"}, {"vsp_error_mv": math.nan},
                                    {"vsp_error_mv": None}, {"vsp_error_mv": True}, "vsp_error_mv = 0.5"])
def test_missing_or_garbled_output_fails(output):
    print(f"columns: runner output {output!r} fails")
    with pytest.raises(SimulationError):
        first_sizing.choose_columns(FakeRunner(lambda nmatrix: output))


# Width trim

@pytest.mark.parametrize("zero_nm, expected_nm", [
    (1032, 1030),
    (1034, 1035),
    (962, 960),
    (964, 965),
])
def test_trim_keeps_the_smaller_of_the_last_two_errors(zero_nm, expected_nm):
    runner = linear(zero_nm)
    start_error = 0.02 * (zero_nm - 1000)
    print(f"trim: zero at W = {zero_nm} nm, start error {start_error:+.2f} mV, expect {expected_nm} nm")
    width, error = first_sizing.trim_width(runner, 8, start_error)
    assert round(width * 1000) == expected_nm
    assert error == pytest.approx(0.02 * (zero_nm - expected_nm))


def test_trim_beyond_one_column_fails():
    print("trim: a zero past the W of one more column is not bracketed and fails")
    with pytest.raises(RuntimeError, match="does not bracket"):
        first_sizing.trim_width(linear(1200), 8, 0.02 * 200)


def test_trim_with_the_wrong_sense_fails():
    print("trim: an error that rises with W is not bracketed and fails")
    runner = FakeRunner(lambda nmatrix: {"vsp_error_mv": 0.02 * (nmatrix.w_nm - 968)})
    with pytest.raises(RuntimeError, match="does not bracket"):
        first_sizing.trim_width(runner, 8, 0.02 * 32)


def test_trim_with_garbled_output_fails():
    print("trim: a run with no figure fails the trim")
    with pytest.raises(SimulationError):
        first_sizing.trim_width(FakeRunner(lambda nmatrix: {"vsp_mv": 150.0}), 8, 0.6)


# Budgets

def nfet(columns=8, series=4, w=1.0, l=0.5):
    return MatrixTransistor("inverter_nmatrix", NFET, w=w, l=l, columns=columns, series=series)


def pfet(l=2.0):
    return MatrixTransistor("inverter_pmatrix", PFET, w=1.0, l=l, columns=2, series=4)


@pytest.mark.parametrize("nmatrix, pmatrix, passes", [
    (nfet(columns=14, series=4), pfet(), True),
    (nfet(columns=11, series=5), pfet(), False),
    (nfet(columns=2, series=5, w=1.0), pfet(), True),
    (nfet(columns=2, series=5, w=0.995), pfet(), False),
    (nfet(), pfet(l=1.875), True),
    (nfet(), pfet(l=1.87), False),
], ids=["80 devices", "81 devices", "nfet 5 um2", "nfet 4.975 um2", "pfet 15 um2", "pfet 14.96 um2"])
def test_budget_on_and_just_past_each_limit(nmatrix, pmatrix, passes):
    devices = first_sizing.device_count(nmatrix) + first_sizing.device_count(pmatrix)
    print(f"budget: {devices} devices, gate areas {first_sizing.gate_area(nmatrix):g} and"
          f" {first_sizing.gate_area(pmatrix):g} um2, expect {'pass' if passes else 'fail'}")
    assert first_sizing.within_budget(nmatrix, pmatrix) is passes


# Checks of the trimmed sizing

@pytest.mark.parametrize("figures, label, passes", [
    (inverter_figures(gain=-50.2), "gain at least 34 dB", True),
    (inverter_figures(gain=-50.0), "gain at least 34 dB", False),
    (inverter_figures(error=1.0), "centred within 1 mV", True),
    (inverter_figures(error=1.001), "centred within 1 mV", False),
    (inverter_figures(error=-1.001), "centred within 1 mV", False),
    (inverter_figures(gain=74.1), "gain is inverting", False),
    ({**inverter_figures(), "gain_step": -74.1 * 0.9}, "gain from .tf agrees with the DC step", False),
    ({**inverter_figures(), "short_circuit_pa": 132.0}, "current agrees with the nfet column estimate", False),
])
def test_sizing_check_just_past_its_limit(figures, label, passes):
    print(f"checks: '{label}' on gain {figures['gain_tf_db']:.3f} dB, error {figures['vsp_error_mv']:+.3f} mV,"
          f" expect {'pass' if passes else 'fail'}")
    assert first_sizing.sizing_checks(nfet(w=1.03), figures)[label] is passes


def test_sizing_checks_carry_the_budgets():
    checks = first_sizing.sizing_checks(nfet(columns=11, series=5), inverter_figures())
    print(f"checks: 81 devices fail '{[label for label, passed in checks.items() if not passed]}'")
    assert [label for label, passed in checks.items() if not passed] == ["at most 80 devices, dummies included"]


# Exit status of the study

def study_runner(figures):
    # Centre the made-up switching point at 8 columns of 1.0315 um
    return FakeRunner(lambda nmatrix: {"vsp_error_mv": 0.0025 * (8252 - nmatrix.columns * nmatrix.w_nm)},
                      figures)


@pytest.mark.parametrize("gain, status", [(-74.1, 0), (-50.0, 1)])
def test_gain_budget_sets_the_exit_status(tmp_path, monkeypatch, capsys, gain, status):
    monkeypatch.setattr(first_sizing, "RUN_ROOT", tmp_path / "study")
    result = first_sizing.main(study_runner(inverter_figures(gain=gain)))
    output = capsys.readouterr().out
    print(output)
    assert result == status
    assert ("FAIL gain at least 34 dB" in output) is bool(status)
    assert "nfet matrix                    8 columns x 4 series, W = 1.03 um" in output


def test_garbled_figures_fail_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(first_sizing, "RUN_ROOT", tmp_path / "study")
    figures = {**inverter_figures(), "gain_tf_db": "-inf"}
    result = first_sizing.main(study_runner(figures))
    output = capsys.readouterr().out
    print(output)
    assert result == 1
    assert "FAIL the study did not finish: figure gain_tf_db" in output
