# Nauta OTA power by hand

import json
import math
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "study" / "sizing.json"
INVERTERS = 6

# Inv3's and Inv6's offset wells and the outputs' small offset from VDD/2
# move the bench's power far less than 10%, and a 10% bound still catches
# one inverter too many or too few (7/6 and 5/6).
POWER_RATIO = (0.9, 1.1)


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, Real) and math.isfinite(value)


def _number(saved, group, name):
    try:
        value = saved[group][name]
    except (KeyError, TypeError):
        raise ValueError(f"the sizing figures lack {group}.{name}") from None
    if not _finite(value):
        raise ValueError(f"the sizing figure {group}.{name} is not a finite number: {value!r}")
    return float(value)


def hand_power_nw(path=SIZING):
    """Power of the six-inverter OTA at tt and 27 C in nW, from the sizing report's figures.

    Each inverter draws its short-circuit current at its switching point from
    vdd. The p-well source delivers the nfets' junction current, and the
    n-well source sinks the pfets', so its term is taken off.
    """
    try:
        saved = json.loads(Path(path).read_text())
    except (OSError, ValueError) as failure:
        raise ValueError(f"no sizing figures in {path}: {failure}") from None
    if not isinstance(saved, dict) or not isinstance(saved.get("run"), dict):
        raise ValueError(f"{path} holds no run record")
    corner, temperature = saved["run"].get("corner"), _number(saved, "run", "temperature")
    if corner != "tt" or temperature != 27:
        raise ValueError(f"the sizing figures are at {corner} and {temperature:g} C, not tt and 27 C")
    vdd = _number(saved, "run", "vdd")
    current = _number(saved, "inverter", "current")
    well_p, well_n = _number(saved, "ota", "well_p_a"), _number(saved, "ota", "well_n_a")
    wells = saved["choice"].get("well_voltages") if isinstance(saved.get("choice"), dict) else None
    if not (isinstance(wells, list) and len(wells) == 2 and all(_finite(value) for value in wells)):
        raise ValueError(f"the sizing figures lack the two well voltages: {wells!r}")
    vpw, vnw = map(float, wells)
    if min(vdd, current) <= 0 or min(well_p, well_n) < 0:
        raise ValueError("the sizing figures hold a supply or current that is not positive")
    return (INVERTERS * current * vdd + vpw * well_p - vnw * well_n) * 1e9


def power_ratio(measured_nw, hand_nw, bounds=POWER_RATIO):
    """Return the bench's power over the hand figure, raising where it lies outside the bounds."""
    for name, value in (("measured", measured_nw), ("hand", hand_nw)):
        if not _finite(value) or value <= 0:
            raise ValueError(f"the {name} power is not a positive number: {value!r}")
    ratio = measured_nw / hand_nw
    if not bounds[0] <= ratio <= bounds[1]:
        raise ValueError(f"the power {measured_nw:.4g} nW is {ratio:.4f} times the hand figure {hand_nw:.4g} nW,"
                         f" outside {bounds[0]:g} to {bounds[1]:g}")
    return ratio
