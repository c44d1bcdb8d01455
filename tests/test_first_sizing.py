# First sizing figures

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import first_sizing  # noqa: E402

RESULT = first_sizing.RESULT_NMATRIX


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    print("characterising the first sizing's result at tt, 27 C")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(first_sizing, "RUN_ROOT", tmp_path_factory.mktemp("first_sizing"))
        return first_sizing.characterise(first_sizing.Runner(), RESULT)


def test_sizing_is_centred(figures):
    print(f"switching point {figures['vsp_error_mv']:+.3f} mV from VDD/2")
    assert abs(figures["vsp_error_mv"]) <= first_sizing.TARGET_MV


def test_sizing_meets_the_gain_budget(figures):
    print(f"gain {figures['gain_tf_db']:.2f} dB against the budget of {first_sizing.MIN_GAIN_DB:g} dB")
    assert figures["gain_tf_db"] >= first_sizing.MIN_GAIN_DB


def test_gain_agrees_with_a_dc_step(figures):
    step_db = 20 * math.log10(abs(figures["gain_step"]))
    print(f"gain {figures['gain_tf_db']:.2f} dB from .tf, {step_db:.2f} dB from the step")
    assert figures["gain_tf"] < 0 and figures["gain_step"] < 0
    assert figures["gain_tf"] == pytest.approx(figures["gain_step"], rel=first_sizing.GAIN_TOLERANCE)


def test_current_agrees_with_the_column_figure(figures):
    matrix = RESULT
    estimate = first_sizing.NFET_COLUMN_PA_PER_UM * matrix.columns * matrix.w
    print(f"short-circuit current {figures['short_circuit_pa']:.3g} pA, column estimate {estimate:.3g} pA")
    assert figures["short_circuit_pa"] == pytest.approx(estimate, rel=first_sizing.CURRENT_TOLERANCE)


def test_sizing_passes_every_check(figures):
    checks = first_sizing.sizing_checks(RESULT, figures)
    print(f"{sum(checks.values())} of {len(checks)} checks pass on the first sizing's result")
    assert all(checks.values()), [label for label, passed in checks.items() if not passed]
