# Reference-range study figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import review_cases  # noqa: E402
from ilistack.spice import SimulationError  # noqa: E402

# The plan's measured drain current of the 4/0.5 nfet at tt, 27 C, VGS = VDS = 0.15 V
PLAN_DRAIN_PA = 160.0
TOLERANCE = 0.2


def test_drain_current_matches_the_plan(tmp_path, monkeypatch):
    monkeypatch.setattr(review_cases, "RUN", tmp_path)
    current = review_cases.drain_current("tt", 27.0, 0.15, 0.15)
    print(f"4/0.5 nfet at tt, 27 C: {current:.4g} pA against the plan's {PLAN_DRAIN_PA:g} pA")
    assert current == pytest.approx(PLAN_DRAIN_PA, rel=TOLERANCE)


def test_drain_current_rises_with_gate_voltage(tmp_path, monkeypatch):
    monkeypatch.setattr(review_cases, "RUN", tmp_path)
    low = review_cases.drain_current("tt", 27.0, 0.10, 0.15)
    high = review_cases.drain_current("tt", 27.0, 0.15, 0.15)
    print(f"VGS 100 mV: {low:.4g} pA, VGS 150 mV: {high:.4g} pA")
    assert 0 < low < high


def test_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(review_cases, "RUN", tmp_path)
    monkeypatch.setattr(review_cases, "DEVICE", "sky130_fd_pr__nokit_nfet")
    with pytest.raises(SimulationError):
        review_cases.drain_current("tt", 27.0, 0.15, 0.15)
