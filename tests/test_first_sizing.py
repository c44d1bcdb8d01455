# First sizing figures

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import first_sizing  # noqa: E402
from ilistack import cells  # noqa: E402


def chosen():
    matrix = cells.NMATRIX
    return {"device": matrix.device, "w": matrix.w, "l": matrix.l, "columns": matrix.columns,
            "series": matrix.series}


@pytest.fixture
def figures(tmp_path, monkeypatch):
    monkeypatch.setattr(first_sizing, "RUN_ROOT", tmp_path)
    assert first_sizing.PMATRIX == {"device": cells.PMATRIX.device, "w": cells.PMATRIX.w, "l": cells.PMATRIX.l,
                                    "columns": cells.PMATRIX.columns, "series": cells.PMATRIX.series}
    print("characterising the sizing of ilistack.cells")
    return first_sizing.characterise(first_sizing.Runs(), chosen())


def test_sizing_is_centred(figures):
    print(f"switching point {figures['vsp_error_mv']:+.3f} mV from VDD/2")
    assert abs(figures["vsp_error_mv"]) <= first_sizing.TARGET_MV


def test_gain_agrees_with_a_dc_step(figures):
    step_db = 20 * math.log10(abs(figures["gain_step"]))
    print(f"gain {figures['gain_tf_db']:.2f} dB from .tf, {step_db:.2f} dB from the step")
    assert figures["gain_tf"] < 0 and figures["gain_step"] < 0
    assert figures["gain_tf"] == pytest.approx(figures["gain_step"], rel=first_sizing.GAIN_TOLERANCE)


def test_current_agrees_with_the_column_figure(figures):
    matrix = chosen()
    estimate = first_sizing.NFET_COLUMN_PA_PER_UM * matrix["columns"] * matrix["w"]
    print(f"short-circuit current {figures['short_circuit_pa']:.3g} pA, column estimate {estimate:.3g} pA")
    assert figures["short_circuit_pa"] == pytest.approx(estimate, rel=first_sizing.CURRENT_TOLERANCE)
