# Range budget of the OTA's bias

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import date
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import xhigh_po_resistance as resistor_model  # noqa: E402

from ilistack import cells  # noqa: E402
from ilistack.equations import thermal_voltage  # noqa: E402
from ilistack.primitives.matrix import MatrixTransistor  # noqa: E402
from ilistack.record import commit  # noqa: E402
from ilistack.schematic import (KIT_PREFIX, NAUTA_GAIN_AND_GM, matrix_subckt, nauta_subckt,  # noqa: E402
                                nauta_testbench)
from ilistack.spice import (SimulationError, capacitor_element, checked, echo_loop, model_dir,  # noqa: E402
                            ngspice_version, records, run_parallel, simulate, workers)

VDD = 0.3
HALF = VDD / 2
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20.0, 27.0, 85.0)
TYPICAL = ("tt", 27.0)
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
INVERTER = cells.INVERTER
LOAD = 10e-12

SIZING = ROOT / "study" / "sizing.json"
LIMITS = ROOT / "signoff" / "nauta_ota.limits.toml"
RUN_ROOT = ROOT / "build" / "study" / "bias_range"
REPORT = ROOT / "study" / "bias_range.md"
RESULT = ROOT / "study" / "bias_range.json"
REFERENCE_NETLIST = ROOT / "study" / "beta_reference.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{INVERTER.name}.spice"
COMMAND = "python3 study/bias_range.py"

# A restored replica holds its switching point this close to VDD/2, and
# its channel current this close to the target
CENTRE_TOLERANCE = 0.005
CURRENT_TOLERANCE = 0.02

# Well ranges
FORWARD_LIMIT = 0.45
PUMPED_P_WELL = -0.3
PUMPED_N_WELL = 1.2


@dataclass(frozen=True)
class Range:
    name: str
    title: str
    p_well: tuple
    n_well: tuple


RANGES = (
    Range("rails", "within the rails", (0.0, VDD), (0.0, VDD)),
    Range("forward", f"forward bias up to {FORWARD_LIMIT:g} V", (0.0, FORWARD_LIMIT), (VDD - FORWARD_LIMIT, VDD)),
    Range("pumped", "reverse bias from pumped rails", (PUMPED_P_WELL, VDD), (0.0, PUMPED_N_WELL)),
)

# Well sweeps of one unit at VGS = VDS = VDD/2, over every range at once
SWEEP_STEP = 0.0025
P_WELL_SWEEP = (PUMPED_P_WELL, FORWARD_LIMIT)
N_WELL_SWEEP = (VDD - FORWARD_LIMIT, PUMPED_N_WELL)

# Extrapolate past a bound from the log-linear fit of this many sweep points inside it
EXTRAPOLATION_POINTS = 5

# AC sweep for the phase margin, ten points a decade
AC_START_HZ = 0.1
AC_STOP_HZ = 10e6
AC_POINTS_PER_DECADE = 10
AC_COUNT = AC_POINTS_PER_DECADE * round(math.log10(AC_STOP_HZ / AC_START_HZ)) + 1

# Noise at 10 kHz, the 40th point of ten a decade from 1 Hz
NOISE_FREQUENCY = 10e3
NOISE_INDEX = 40

# Beta-multiplier reference
# The replica's target is ten times the reference's branch current. M2 is
# four times M1, and each pfet of the mirror carries the branch current at
# the pfet's current density of the inverter.
MIRROR_RATIO = 10
REFERENCE_K = 4
REFERENCE_UNITS = {"m1": 8, "m2": 32, "p1": 6, "p2": 6}
RESISTOR_DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_SEGMENTS = 10
# Ten segments of 89.2 um give ln(4) U_T over a tenth of the replica's
# current at tt and 27 C, 6.54 Mohm in all.
RESISTOR_LENGTH = 89.2

# Power-up of the reference: every supply ramps from 0 in 10 us, read every 50 us to 5 ms
RAMP_SECONDS = 10e-6
POWER_UP_STEP = 50e-6
POWER_UP_STOP = 5e-3
POWER_UP_COUNT = round(POWER_UP_STOP / POWER_UP_STEP) + 1
STARTED = 0.9

# Second calculations and their bounds, each well inside a factor of 2
BODY_EFFECT_POINT = ("tt", 85.0)
JUNCTION_POINT = ("tt", 27.0)
JUNCTION_BIAS = FORWARD_LIMIT
BOUNDS = {"body_effect": 1.3, "junction": 1.2, "reference": 1.15, "noise": 1.3, "power": 1.05,
          "extrapolation": 1.4}
MARGIN_BOUND_DEG = 5.0

PROBE = {NFET: "msky130_fd_pr__nfet_01v8_lvt", PFET: "msky130_fd_pr__pfet_01v8_lvt"}


class StudyError(RuntimeError):
    """A figure the study cannot stand behind."""


# Kit sections

PARAMETER = r"\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"


def corner_shifts(corner, folder=None):
    """Read the threshold shift and mobility factor of both lvt devices from one kit section."""
    folder = Path(folder) if folder else model_dir()
    path = folder / f"parameters_fet_{corner}.spice"
    if not path.is_file():
        raise StudyError(f"the kit has no section file {path.name} for corner {corner}")
    text = path.read_text()
    shifts = {}
    for device in (NFET, PFET):
        found = {}
        for quantity in ("vth0", "u0"):
            name = f"sw_{quantity}_{KIT_PREFIX}{device}"
            match = re.search(PARAMETER.format(name=re.escape(name)), text)
            if match is None:
                raise StudyError(f"{path.name} gives no {name}")
            base, step = (float(value) for value in match.groups())
            found[quantity] = base + step
        shifts[device] = found
    return shifts


def mobility_applied(device, folder=None):
    """Whether the kit's subcircuit passes its section's mobility factor to the model."""
    folder = Path(folder) if folder else model_dir()
    path = folder / "models_fet.spice"
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    text = path.read_text()
    line = re.search(rf"^(.*)\bmulu0\s*=\s*sw_u0_{KIT_PREFIX}{device}\b", text, re.M)
    if line is None:
        raise StudyError(f"{path.name} names no mulu0 for {device}")
    return not line.group(1).lstrip().startswith("*")


def describe(shifts):
    """Name a section's devices as slow, typical or fast from their threshold shifts."""
    words = []
    for device in (NFET, PFET):
        shift = shifts[device]["vth0"]

        # A positive delvto raises an nfet's threshold and lowers a pfet's magnitude
        slower = shift > 0 if device == NFET else shift < 0
        speed = "typical" if shift == 0 else ("slow" if slower else "fast")
        words.append(f"{device} {speed}")
    return ", ".join(words)


# Limits of the specification

@dataclass(frozen=True)
class Row:
    name: str
    low: float
    high: float
    unit: str


ROW_NAMES = ("gm", "gain", "phase_margin", "noise", "power")
TYPICAL_ROW_NAMES = ("gm_typical", "gain_typical", "phase_margin_typical", "power_typical")


def read_limits(path=LIMITS):
    """Return the binding rows that the study judges, from the OTA's limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise StudyError(f"cannot read {path}: {failure}") from None
    rows = {}
    for spec in table.get("spec", []):
        if spec.get("name") in ROW_NAMES + TYPICAL_ROW_NAMES:
            rows[spec["name"]] = Row(spec["name"], spec.get("min", -math.inf), spec.get("max", math.inf),
                                     spec.get("unit", ""))
    missing = [name for name in ROW_NAMES + TYPICAL_ROW_NAMES if name not in rows]
    if missing:
        raise StudyError(f"{path} has no row {', '.join(missing)}")
    return rows


def meets(row, value):
    """Whether a figure holds a row. A missing figure never does."""
    if value is None or isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        return False
    return row.low <= value <= row.high


def fixed_wells(path=SIZING):
    """Return the sizing's p-well and n-well voltages."""
    try:
        wells = json.loads(Path(path).read_text())["choice"]["well_voltages"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as failure:
        raise StudyError(f"cannot read the well voltages from {path}: {failure}") from None
    if len(wells) != 2 or not all(isinstance(value, Real) for value in wells):
        raise StudyError(f"{path} gives well voltages {wells!r}")
    return float(wells[0]), float(wells[1])


# Well search

@dataclass(frozen=True)
class Solution:
    """Well voltage that brings one matrix's channel current to the target, or why none does."""

    voltage: float
    reached: bool
    bound: float = None
    needed: float = None


def _sweep(voltages, currents):
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise StudyError("a well sweep needs at least two points and as many currents as voltages")
    for value in list(voltages) + list(currents):
        if isinstance(value, bool) or not (isinstance(value, Real) and math.isfinite(value)):
            raise StudyError(f"a well sweep holds {value!r}, not a finite number")
    if min(currents) <= 0:
        raise StudyError("a well sweep holds a channel current that is not positive")
    pairs = sorted(zip(voltages, currents))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise StudyError("a well sweep repeats a voltage")
    return [v for v, _ in pairs], [math.log(i) for _, i in pairs]


def extrapolate(voltages, logs, target_log, upper):
    """Voltage past the end of a sweep where the log-linear fit of its points meets the target.

    The points are those nearest the bound, the last ones for an upper bound
    and the first for a lower. Returns None where the fit moves away from the
    target beyond the bound.
    """
    if len(voltages) < 2:
        return None
    mean_x, mean_y = sum(voltages) / len(voltages), sum(logs) / len(logs)
    spread = sum((x - mean_x) ** 2 for x in voltages)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(voltages, logs)) / spread
    if slope == 0:
        return None
    needed = mean_x + (target_log - mean_y) / slope
    bound = max(voltages) if upper else min(voltages)
    beyond = needed > bound if upper else needed < bound
    return needed if beyond else None


def solve_well(voltages, currents, target, low, high, preferred):
    """Find the well voltage in [low, high] where the channel current meets the target.

    The sweep may come in any order. Where the current crosses the target
    more than once, the crossing nearest the preferred voltage is taken, and
    of two as near the lower. Where it does not cross, the bound whose
    current lies nearest the target stops the search, and the voltage it
    would need is extrapolated past that bound.
    """
    if not (isinstance(target, Real) and math.isfinite(target) and target > 0):
        raise StudyError(f"target current {target!r} is not a positive number")
    if not low < high:
        raise StudyError(f"well range {low} to {high} V is empty")
    voltages, logs = _sweep(voltages, currents)
    inside = [k for k, v in enumerate(voltages) if low - 1e-9 <= v <= high + 1e-9]
    if len(inside) < 2 or abs(voltages[inside[0]] - low) > 1e-9 or abs(voltages[inside[-1]] - high) > 1e-9:
        raise StudyError(f"the sweep does not cover the range {low:g} to {high:g} V")
    goal = math.log(target)

    # Collect the crossings inside the range
    candidates = []
    for a, b in zip(inside, inside[1:]):
        da, db = logs[a] - goal, logs[b] - goal
        if da == 0:
            candidates.append(voltages[a])
        elif da * db < 0:
            candidates.append(voltages[a] + (voltages[b] - voltages[a]) * da / (da - db))
    if logs[inside[-1]] == goal:
        candidates.append(voltages[inside[-1]])
    if candidates:
        best = min(candidates, key=lambda v: (abs(v - preferred), v))
        return Solution(voltage=best, reached=True)

    # Stop at the bound nearest the target and extrapolate past it
    ends = (inside[0], inside[-1])
    stop = min(ends, key=lambda k: (abs(logs[k] - goal), voltages[k]))
    bound = voltages[stop]
    upper = stop == inside[-1]
    nearest = inside[-EXTRAPOLATION_POINTS:] if upper else inside[:EXTRAPOLATION_POINTS]
    needed = extrapolate([voltages[k] for k in nearest], [logs[k] for k in nearest], goal, upper)
    return Solution(voltage=bound, reached=False, bound=bound, needed=needed)


def followable(voltages_n, currents_n, voltages_p, currents_p, window):
    """Range of matrix currents that both wells can reach together inside one range.

    Returns the least and greatest current at which both matrices meet at
    VDD/2, or None where their spans do not overlap.
    """
    spans = []
    for voltages, currents, (low, high) in ((voltages_n, currents_n, window.p_well),
                                             (voltages_p, currents_p, window.n_well)):
        inside = [i for v, i in zip(voltages, currents) if low - 1e-9 <= v <= high + 1e-9]
        if len(inside) < 2:
            raise StudyError(f"the sweep does not cover {window.name}")
        spans.append((min(inside), max(inside)))
    least, greatest = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
    return (least, greatest) if least <= greatest else None


# Phase margin

def phase_margin(frequencies, magnitudes, phases, dc_gain):
    """Phase margin in degrees at the first unity crossing, or None with its reason.

    The phase is unwrapped from the lowest frequency, and the DC gain keeps
    its sign. A negative DC gain, a gain under 1 at the lowest frequency and
    a sweep that never falls through 1 give no margin.
    """
    count = len(frequencies)
    if count < 2 or len(magnitudes) != count or len(phases) != count:
        raise StudyError("the AC sweep has under two points or its vectors differ in length")
    for value in list(frequencies) + list(magnitudes) + list(phases) + [dc_gain]:
        if isinstance(value, bool) or not (isinstance(value, Real) and math.isfinite(value)):
            raise StudyError(f"the AC sweep holds {value!r}, not a finite number")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise StudyError("the AC sweep's frequencies do not rise from above zero")
    if dc_gain <= 0:
        return None, "the DC gain is not positive"
    if abs(phases[0]) > 45:
        return None, f"the phase starts at {phases[0]:.1f} deg, not near 0"
    if magnitudes[0] <= 1:
        return None, "the gain is under 1 at the lowest frequency"
    for k in range(1, count):
        if magnitudes[k] <= 1 < magnitudes[k - 1]:
            a, b = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
            fraction = a / (a - b)
            phase = phases[k - 1] + fraction * (phases[k] - phases[k - 1])
            return 180 + phase, None
    return None, "the gain does not fall through 1 in the sweep"


def single_pole_margin(dc_gain):
    """Phase margin of a single-pole amplifier of the given DC gain, in degrees."""
    if dc_gain <= 1:
        raise StudyError(f"a single pole with DC gain {dc_gain} has no unity crossing")
    return 90 + math.degrees(math.atan(1 / math.sqrt(dc_gain * dc_gain - 1)))


# Netlists

def unit_column(device):
    """One column of the inverter's unit, with the same junction areas as its matrix."""
    matrix = INVERTER.nmos if device == NFET else INVERTER.pmos
    return MatrixTransistor(f"unit_{device[0]}", device, w=matrix.w, l=matrix.l, columns=1, series=1)


def unit_parameters(device):
    """Size and junction parameters of the inverter's unit, as its matrix writer gives them."""
    for line in matrix_subckt(unit_column(device)).splitlines():
        if line.startswith("XC1U1 "):
            return line.split(f"{KIT_PREFIX}{device} ", 1)[1]
    raise StudyError(f"the matrix writer gives no unit line for {device}")


def probe(path, device, quantity):
    return f"@m.{path}.{PROBE[device]}[{quantity}]"


@dataclass(frozen=True)
class Extracted:
    text: str
    nfet: str
    pfet: str
    nfet_count: int
    pfet_count: int


def read_extracted(path=EXTRACTED, name=f"{INVERTER.name}_extracted"):
    """Read the extracted inverter, renamed, with one active device of each kind to probe.

    Every active device of a kind must share one size and junction, so that
    one device times the count gives the matrix's channel current.
    """
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist; run signoff extract first")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{INVERTER.name}\s+a\s+y\s+vdd\s+vss\s+vpw\s+vnw\s*$", text, re.M):
        raise StudyError(f"{path} holds no subcircuit {INVERTER.name} a y vdd vss vpw vnw")
    active = {NFET: [], PFET: []}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if len(fields) < 6:
            raise StudyError(f"unread device line in {path.name}: {line.strip()!r}")
        nodes, model, parameters = fields[1:5], fields[5], tuple(sorted(fields[6:]))
        for device, pattern in ((NFET, ["y", "a", "vss", "vpw"]), (PFET, ["vdd", "a", "y", "vnw"])):
            if model == KIT_PREFIX + device and nodes == pattern:
                active[device].append((fields[0].lower(), parameters))
    for device, matrix in ((NFET, INVERTER.nmos), (PFET, INVERTER.pmos)):
        found = active[device]
        if len(found) != matrix.columns:
            raise StudyError(f"{path.name} holds {len(found)} active {device}, not {matrix.columns}")
        if len({parameters for _, parameters in found}) != 1:
            raise StudyError(f"the active {device} of {path.name} differ in size or junction")
    renamed = re.sub(rf"\b{INVERTER.name}\b", name, text)
    return Extracted(renamed, active[NFET][0][0], active[PFET][0][0], len(active[NFET]), len(active[PFET]))


def reference_netlist(model=None):
    """Text of the beta-multiplier reference, with a parameter for the resistor body's temperature factor.

    ngspice applies no temperature coefficient to the body of res_xhigh_po,
    so each segment's length is scaled by the kit's body factor, which an
    instance passes as body_factor.
    """
    model = model or resistor_model.read_model()
    offset = model.length_offset
    body = RESISTOR_LENGTH - offset
    lines = [
        "* Beta-multiplier current reference, weak inversion, res_xhigh_po resistor",
        f"* written by {COMMAND} (reference_netlist); run the study rather than edit this file",
        ".subckt beta_reference vdd vss vpw vnw body_factor=1",
    ]

    # Mirror and the two nfets, M2 four times M1, on the inverter's unit
    groups = (("M1", "nn", "nn", "vss", "vpw", NFET), ("M2", "np", "nn", "r0", "vpw", NFET),
              ("P1", "np", "np", "vdd", "vnw", PFET), ("P2", "nn", "np", "vdd", "vnw", PFET))
    for label, drain, gate, source, body_net, device in groups:
        for unit in range(1, REFERENCE_UNITS[label.lower()] + 1):
            lines.append(f"X{label}U{unit} {drain} {gate} {source} {body_net} {KIT_PREFIX}{device}"
                         f" {unit_parameters(device)}")

    # Resistor segments in series, their bodies on vss
    for segment in range(RESISTOR_SEGMENTS):
        top = f"r{segment}"
        bottom = "vss" if segment == RESISTOR_SEGMENTS - 1 else f"r{segment + 1}"
        lines.append(f"XR{segment + 1} {top} {bottom} vss {RESISTOR_DEVICE}"
                     f" l={{{offset:g}+{body:.6g}*body_factor}}")
    lines.append(".ends beta_reference")
    return "\n".join(lines) + "\n"


def body_factor(temperature, model=None):
    model = model or resistor_model.read_model()
    return resistor_model.temperature_factor(model.body_tc1, model.body_tc2, model.body_tnom, temperature)


def reference_resistance(temperature, model=None):
    """Hand resistance of the reference's segments in series, with the body's temperature factor."""
    model = model or resistor_model.read_model()
    hand = resistor_model.hand_resistance(model, RESISTOR_DEVICE, RESISTOR_LENGTH, temperature)
    return RESISTOR_SEGMENTS * hand.total


# Decks

SWEEP_FIGURES = ["fixed_n_id", "fixed_n_gmbs", "fixed_p_id", "fixed_p_gmbs"]


def sweep_points(span):
    low, high = span
    count = round((high - low) / SWEEP_STEP) + 1
    return [round(low + k * SWEEP_STEP, 6) for k in range(count)]


def sweep_deck(wells):
    """Deck of one nfet and one pfet unit at VGS = VDS = VDD/2, each with its well swept."""
    n, p = unit_column(NFET), unit_column(PFET)
    vpw, vnw = wells
    lines = [matrix_subckt(n), matrix_subckt(p), f"""
Vdn dn 0 {HALF}
Vbn bn 0 {vpw}
xn dn dn 0 bn {n.name}
Vdp dp 0 {HALF}
Vsp sp 0 {VDD}
Vbp bp 0 {vnw}
xp dp dp sp bp {p.name}
.control
save {probe('xn.xc1u1', NFET, 'id')} {probe('xn.xc1u1', NFET, 'ibs')} {probe('xn.xc1u1', NFET, 'ibd')}
save {probe('xp.xc1u1', PFET, 'id')} {probe('xp.xc1u1', PFET, 'ibs')} {probe('xp.xc1u1', PFET, 'ibd')}
op
let fixed_n_id = {probe('xn.xc1u1', NFET, 'id')}
let fixed_n_gmbs = {probe('xn.xc1u1', NFET, 'gmbs')}
let fixed_p_id = abs({probe('xp.xc1u1', PFET, 'id')})
let fixed_p_gmbs = abs({probe('xp.xc1u1', PFET, 'gmbs')})
print fixed_n_id fixed_n_gmbs fixed_p_id fixed_p_gmbs
dc vbn {P_WELL_SWEEP[0]} {P_WELL_SWEEP[1]} {SWEEP_STEP}
let n_channel = {probe('xn.xc1u1', NFET, 'id')}
let n_junction = {probe('xn.xc1u1', NFET, 'ibs')} + {probe('xn.xc1u1', NFET, 'ibd')}
{echo_loop('n_channel', 'n_channel')}
{echo_loop('n_junction', 'n_junction')}
dc vbp {N_WELL_SWEEP[0]} {N_WELL_SWEEP[1]} {SWEEP_STEP}
let p_channel = abs({probe('xp.xc1u1', PFET, 'id')})
let p_junction = abs({probe('xp.xc1u1', PFET, 'ibs')} + {probe('xp.xc1u1', PFET, 'ibd')})
{echo_loop('p_channel', 'p_channel')}
{echo_loop('p_junction', 'p_junction')}
.endc
"""]
    return "\n".join(lines)


def sweep_figures():
    names = list(SWEEP_FIGURES)
    for prefix, span in (("n_channel", P_WELL_SWEEP), ("n_junction", P_WELL_SWEEP),
                         ("p_channel", N_WELL_SWEEP), ("p_junction", N_WELL_SWEEP)):
        names += [f"{prefix}_count"] + [f"{prefix}_{k}" for k in range(len(sweep_points(span)))]
    return names


REPLICA_FIGURES = ["vsp", "supply", "channel_n", "channel_p", "well_p", "well_n"]
OTA_FIGURES = ["supply_a", "well_p_a", "well_n_a", "gain_ota", "gm_ota", "noise_10k"]


def replica_lines(prefix, subckt, nfet_path, pfet_path, nfet_count, pfet_count, wells):
    vpw, vnw = wells
    return f"""
V{prefix} {prefix}_dd 0 {VDD}
V{prefix}_pw {prefix}_pw 0 {vpw}
V{prefix}_nw {prefix}_nw 0 {vnw}
x{prefix} {prefix}_y {prefix}_y {prefix}_dd 0 {prefix}_pw {prefix}_nw {subckt}
""", f"""let {prefix}_vsp = v({prefix}_y)
let {prefix}_supply = -i(v{prefix})
let {prefix}_channel_n = {nfet_count} * {probe(f'x{prefix}.{nfet_path}', NFET, 'id')}
let {prefix}_channel_p = {pfet_count} * abs({probe(f'x{prefix}.{pfet_path}', PFET, 'id')})
let {prefix}_well_p = -i(v{prefix}_pw)
let {prefix}_well_n = -i(v{prefix}_nw)
print {' '.join(f'{prefix}_{name}' for name in REPLICA_FIGURES)}
"""


def bias_deck(wells, extracted=None):
    """Deck of the replica, schematic and extracted, and of the six-inverter OTA at one well bias.

    The OTA's testbench is the sizing study's: ideal 10 pF loads, ideal well
    sources, inputs at VDD/2, and a copy with its outputs held at VDD/2 for Gm.
    """
    vpw, vnw = wells
    circuits, control = [nauta_subckt(INVERTER)], []
    nmos, pmos = INVERTER.nmos, INVERTER.pmos
    lines, probes = replica_lines("rep", INVERTER.name, "xn.xc1u1", "xp.xc1u1", nmos.columns, pmos.columns, wells)
    circuits.append(lines)
    control.append(probes)
    if extracted is not None:
        circuits.append(extracted.text)
        lines, probes = replica_lines("ext", f"{INVERTER.name}_extracted", extracted.nfet, extracted.pfet,
                                      extracted.nfet_count, extracted.pfet_count, wells)
        circuits.append(lines)
        control.append(probes)
    circuits.append(nauta_testbench(VDD, vpw, vnw, LOAD))
    return "\n".join(circuits) + f"""
.control
op
{''.join(control)}
let supply_a = -i(vdd)
let well_p_a = -i(vpw)
let well_n_a = -i(vnw)
print supply_a well_p_a well_n_a
{NAUTA_GAIN_AND_GM}ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}
let ac_frequency = real(frequency)
let ac_magnitude = abs(v(outp) - v(outn))
let ac_phase = 180 / pi * cph(v(outp) - v(outn))
{echo_loop('ac_frequency', 'ac_frequency')}
{echo_loop('ac_magnitude', 'ac_magnitude')}
{echo_loop('ac_phase', 'ac_phase')}
noise v(outp, outn) vid dec 10 1 1meg
setplot noise1
let noise_10k = inoise_spectrum[{NOISE_INDEX}]
print noise_10k
.endc
"""


def bias_figures(extracted):
    names = [f"rep_{name}" for name in REPLICA_FIGURES] + list(OTA_FIGURES)
    if extracted:
        names += [f"ext_{name}" for name in REPLICA_FIGURES]
    for prefix in ("ac_frequency", "ac_magnitude", "ac_phase"):
        names += [f"{prefix}_count"] + [f"{prefix}_{k}" for k in range(AC_COUNT)]
    return names


REFERENCE_FIGURES = ["reference", "reference_m1", "reference_supply", "reference_well_p", "reference_well_n",
                     "reference_vr"]


def reference_deck(wells, temperature, model=None):
    """Deck of the reference at one well bias, at DC and powering up from zero."""
    vpw, vnw = wells
    factor = body_factor(temperature, model)
    m2 = REFERENCE_UNITS["m2"]
    m1 = REFERENCE_UNITS["m1"]
    ramp = f"PWL(0 0 {RAMP_SECONDS:g} {{level}})"
    return reference_netlist(model) + f"""
Vdd vdd 0 {VDD}
Vpw vpw 0 {vpw}
Vnw vnw 0 {vnw}
xref vdd 0 vpw vnw beta_reference body_factor={factor:.8g}
Vudd udd 0 {ramp.format(level=VDD)}
Vupw upw 0 {ramp.format(level=vpw)}
Vunw unw 0 {ramp.format(level=vnw)}
xup udd 0 upw unw beta_reference body_factor={factor:.8g}
.control
save all {probe('xup.xm2u1', NFET, 'id')}
op
let reference = {m2} * {probe('xref.xm2u1', NFET, 'id')}
let reference_m1 = {m1} * {probe('xref.xm1u1', NFET, 'id')}
let reference_supply = -i(vdd)
let reference_well_p = -i(vpw)
let reference_well_n = -i(vnw)
let reference_vr = v(xref.r0)
print {' '.join(REFERENCE_FIGURES)}
tran {POWER_UP_STEP:g} {POWER_UP_STOP:g} uic
linearize
let power_up = {m2} * {probe('xup.xm2u1', NFET, 'id')}
{echo_loop('power_up', 'power_up')}
.endc
"""


def reference_figures():
    return REFERENCE_FIGURES + ["power_up_count"] + [f"power_up_{k}" for k in range(POWER_UP_COUNT)]


# Runs

@dataclass(frozen=True)
class Run:
    key: tuple
    title: str
    deck: str
    figures: tuple
    folder: Path
    corner: str
    temperature: float
    passives: bool = False


def points():
    return [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]


def point_name(corner, temperature):
    return f"{corner}_{temperature:g}C"


def run_one(run):
    output = simulate(run.title, run.deck, list(run.figures), run.folder, run.corner, run.temperature,
                      passives=run.passives)
    return run.key, checked(output, run.figures)


def first_runs(run_root, chosen, wells, extracted, model):
    """Runs of each point at the sizing's wells: the unit sweeps, the replica and OTA, and the reference."""
    runs = []
    for corner, temperature in chosen:
        folder = Path(run_root) / point_name(corner, temperature)
        runs.append(Run(("sweep", corner, temperature), f"well sweeps {corner} {temperature:g} C", sweep_deck(wells),
                        tuple(sweep_figures()), folder / "sweep", corner, temperature))
        runs += bias_runs(folder, corner, temperature, "fixed", wells, extracted, model)
    return runs


def bias_runs(folder, corner, temperature, setting, wells, extracted, model):
    return [
        Run(("bias", corner, temperature, setting), f"replica and OTA {corner} {temperature:g} C {setting}",
            bias_deck(wells, extracted), tuple(bias_figures(extracted)), folder / f"bias_{setting}", corner,
            temperature),
        Run(("reference", corner, temperature, setting), f"reference {corner} {temperature:g} C {setting}",
            reference_deck(wells, temperature, model), tuple(reference_figures()), folder / f"reference_{setting}",
            corner, temperature, passives=True),
    ]


# Analysis

def read_sweep(figures):
    """Unit sweeps of one point as voltages and per-unit currents."""
    sweep = {}
    for prefix, span in (("n_channel", P_WELL_SWEEP), ("n_junction", P_WELL_SWEEP),
                         ("p_channel", N_WELL_SWEEP), ("p_junction", N_WELL_SWEEP)):
        sweep[prefix] = records(figures, prefix, len(sweep_points(span)))
    sweep["n_voltage"] = sweep_points(P_WELL_SWEEP)
    sweep["p_voltage"] = sweep_points(N_WELL_SWEEP)
    return sweep


def interpolate(voltages, values, voltage):
    """Value at a voltage by linear interpolation between sweep points."""
    if not voltages[0] - 1e-9 <= voltage <= voltages[-1] + 1e-9:
        raise StudyError(f"{voltage:g} V lies outside the sweep")
    for k in range(1, len(voltages)):
        if voltage <= voltages[k] + 1e-12:
            fraction = (voltage - voltages[k - 1]) / (voltages[k] - voltages[k - 1])
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    return values[-1]


def replica(figures, prefix):
    return {name: figures[f"{prefix}_{name}"] for name in REPLICA_FIGURES}


def ota_figures(figures, wells):
    """The OTA's row figures from one bias run."""
    gain = figures["gain_ota"]
    frequencies, magnitudes, phases = (records(figures, prefix, AC_COUNT)
                                       for prefix in ("ac_frequency", "ac_magnitude", "ac_phase"))
    margin, reason = phase_margin(frequencies, magnitudes, phases, gain)
    supply_nw = VDD * figures["supply_a"] * 1e9
    wells_nw = (abs(wells[0] * figures["well_p_a"]) + abs(wells[1] * figures["well_n_a"])) * 1e9
    return {
        "gm": figures["gm_ota"] * 1e6,
        "gain_vv": gain,
        "gain": 20 * math.log10(gain) if gain > 0 else None,
        "phase_margin": margin,
        "phase_margin_reason": reason,
        "noise": figures["noise_10k"] * 1e9,
        "supply_power": supply_nw,
        "well_power": wells_nw,
        "power": supply_nw + wells_nw,
        "well_p": figures["well_p_a"],
        "well_n": figures["well_n_a"],
    }


def rows_met(ota, rows):
    met = {}
    for name in ROW_NAMES:
        value = ota[name]
        met[name] = meets(rows[name], value)
    return met


def reference_figures_of(figures, target):
    """Reference current against the replica's target, and its power-up from zero."""
    current = figures["reference"]
    samples = records(figures, "power_up", POWER_UP_COUNT)
    start = None
    for k in range(len(samples) - 1, -1, -1):
        if samples[k] < STARTED * current:
            break
        start = k * POWER_UP_STEP
    return {
        "current": current,
        "m1": figures["reference_m1"],
        "ratio": MIRROR_RATIO * current / target,
        "supply": figures["reference_supply"],
        "vr": figures["reference_vr"],
        "power_up_final": samples[-1],
        "power_up_ratio": samples[-1] / current,
        "start_seconds": start,
        "started": start is not None,
    }


def restore(sweep, target, window, wells):
    """Well voltages of one range that bring both matrices to the target at VDD/2.

    Where a range does not reach the target, its bias is the nearest it
    has: both matrices meet at VDD/2 at the current of the range nearest the
    target, or, where no current of the range lets them meet, each well
    stays at the bound that stopped it.
    """
    n_columns, p_columns = INVERTER.nmos.columns, INVERTER.pmos.columns
    n_currents = [n_columns * value for value in sweep["n_channel"]]
    p_currents = [p_columns * value for value in sweep["p_channel"]]
    n = solve_well(sweep["n_voltage"], n_currents, target, *window.p_well, wells[0])
    p = solve_well(sweep["p_voltage"], p_currents, target, *window.n_well, wells[1])
    span = followable(sweep["n_voltage"], n_currents, sweep["p_voltage"], p_currents, window)
    bias, centred = (n.voltage, p.voltage), None
    if n.reached and p.reached:
        centred = target
    elif span is not None:
        centred = min(max(target, span[0] * (1 + 1e-9)), span[1] * (1 - 1e-9))
        bias = (solve_well(sweep["n_voltage"], n_currents, centred, *window.p_well, wells[0]).voltage,
                solve_well(sweep["p_voltage"], p_currents, centred, *window.n_well, wells[1]).voltage)
    return {
        "p_well": bias[0], "n_well": bias[1],
        "p_target": n.voltage, "n_target": p.voltage,
        "p_reached": n.reached, "n_reached": p.reached,
        "p_stop": n.bound, "n_stop": p.bound,
        "p_needed": n.needed, "n_needed": p.needed,
        "centred": centred,
        "p_junction": n_columns * interpolate(sweep["n_voltage"], sweep["n_junction"], bias[0]),
        "n_junction": p_columns * interpolate(sweep["p_voltage"], sweep["p_junction"], bias[1]),
        "span": span,
    }


def swept_need(sweep, target, side):
    """Voltage where the widest sweep meets the target, or None where it does not."""
    columns = INVERTER.nmos.columns if side == "p" else INVERTER.pmos.columns
    voltages = sweep["n_voltage"] if side == "p" else sweep["p_voltage"]
    currents = [columns * value for value in (sweep["n_channel"] if side == "p" else sweep["p_channel"])]
    found = solve_well(voltages, currents, target, voltages[0], voltages[-1], voltages[0])
    return found.voltage if found.reached else None


def closed(setting):
    """Whether a range's bias restores the replica: both wells inside, current and switching point held."""
    if not (setting["p_reached"] and setting["n_reached"]):
        return False
    replica_figures = setting["replica"]
    return (abs(replica_figures["channel_n"] / setting["target"] - 1) <= CURRENT_TOLERANCE
            and abs(replica_figures["vsp"] - HALF) <= CENTRE_TOLERANCE)


def setting_figures(figures, wells, target, rows, reference, extracted):
    ota = ota_figures(figures, wells)
    return {
        "wells": list(wells),
        "target": target,
        "replica": replica(figures, "rep"),
        "extracted": replica(figures, "ext") if extracted else None,
        "ota": ota,
        "rows": rows_met(ota, rows),
        "reference": reference_figures_of(reference, target),
    }


def study(run_root, chosen=None, extracted=None, worker_count=None):
    """Run every point at the sizing's wells, search each range, and run every point at each range's bias."""
    chosen = list(chosen or points())
    if TYPICAL not in chosen:
        raise StudyError("the typical point sets the target and must be run")
    model = resistor_model.read_model()
    rows = read_limits()
    wells = fixed_wells()

    print(f"first pass: unit sweeps, replica, OTA and reference at the sizing's wells, {len(chosen)} points",
          flush=True)
    first = run_parallel(run_one, first_runs(run_root, chosen, wells, extracted, model), worker_count)
    target = first[("bias", *TYPICAL, "fixed")]["rep_channel_n"]
    print(f"target: the replica's channel current at tt and 27 C, {target * 1e9:.3f} nA", flush=True)

    # Search each range at each point
    searched, second = {}, []
    for corner, temperature in chosen:
        sweep = read_sweep(first[("sweep", corner, temperature)])
        folder = Path(run_root) / point_name(corner, temperature)
        for window in RANGES:
            found = restore(sweep, target, window, wells)
            found["p_swept"] = None if found["p_reached"] else swept_need(sweep, target, "p")
            found["n_swept"] = None if found["n_reached"] else swept_need(sweep, target, "n")
            searched[(corner, temperature, window.name)] = found
            second += bias_runs(folder, corner, temperature, window.name, (found["p_well"], found["n_well"]),
                                extracted, model)
    print(f"second pass: replica, OTA and reference at each range's wells, {len(second)} runs", flush=True)
    later = run_parallel(run_one, second, worker_count)

    result = {"target": target, "wells": list(wells), "points": []}
    for corner, temperature in chosen:
        sweep_run = first[("sweep", corner, temperature)]
        sweep = read_sweep(sweep_run)
        entry = {
            "corner": corner, "temperature": temperature,
            "unit": {name: sweep_run[name] for name in SWEEP_FIGURES},
            "junction_at_limit": {
                "p": interpolate(sweep["n_voltage"], sweep["n_junction"], JUNCTION_BIAS),
                "n": interpolate(sweep["p_voltage"], sweep["p_junction"], VDD - JUNCTION_BIAS),
            },
            "settings": {},
        }
        entry["settings"]["fixed"] = setting_figures(
            first[("bias", corner, temperature, "fixed")], wells, target, rows,
            first[("reference", corner, temperature, "fixed")], extracted)
        for window in RANGES:
            found = searched[(corner, temperature, window.name)]
            setting = setting_figures(later[("bias", corner, temperature, window.name)],
                                      (found["p_well"], found["n_well"]), target, rows,
                                      later[("reference", corner, temperature, window.name)], extracted)
            setting.update(found)
            setting["span"] = list(found["span"]) if found["span"] else None
            setting["closed"] = closed(setting)
            span = setting["span"]
            current = MIRROR_RATIO * setting["reference"]["current"]
            setting["reference"]["followed"] = (setting["reference"]["started"] and span is not None
                                                and span[0] <= current <= span[1])
            setting["reference"]["outside"] = (None if span is None else
                                               max(span[0] / current, current / span[1], 1.0))
            entry["settings"][window.name] = setting
        result["points"].append(entry)
    run_count = len(first) + len(later)
    return result, run_count


# Second calculations

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def model_bin(device, w, l, folder=None):
    """Parameters of the kit's model bin that holds a device of W and L in um."""
    folder = Path(folder) if folder else model_dir()
    text = (folder / "models_fet.spice").read_text()
    kind = "nlowvt" if device == NFET else "plowvt"
    for match in re.finditer(rf"^\.model\s+({kind}_model\.\d+)\s+[np]mos\s*\n((?:\+.*\n)+)", text, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", match.group(2)))
        try:
            lmin, lmax = float(values["lmin"]) * 1e6, float(values["lmax"]) * 1e6
            wmin, wmax = float(values["wmin"]) * 1e6, float(values["wmax"]) * 1e6
        except KeyError:
            continue
        if lmin <= l < lmax and wmin <= w < wmax:
            return match.group(1), {name: float(value) for name, value in values.items()}
    raise StudyError(f"the kit has no {kind} bin for W = {w} um, L = {l} um")


def band_gap(kelvin):
    """BSIM4's silicon band gap in eV."""
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108)


def diode_current(parameters, area, perimeter, width, voltage, temperature):
    """Junction current of one side of a unit by BSIM4's diode law, in A.

    area in m2, perimeter and width in m. The perimeter holds the gate edge,
    which BSIM4 takes out and counts at its own density.
    """
    kelvin, nominal = temperature + 273.15, parameters["tnom"] + 273.15
    thermal, thermal_nominal = BOLTZMANN * kelvin / CHARGE, BOLTZMANN * nominal / CHARGE
    emission = parameters["njs"]
    scale = math.exp((band_gap(nominal) / thermal_nominal - band_gap(kelvin) / thermal
                      + parameters.get("xtis", 3.0) * math.log(kelvin / nominal)) / emission)
    saturation = (parameters["jss"] * area + parameters["jsws"] * (perimeter - width)
                  + parameters.get("jswgs", 0.0) * width) * scale
    return saturation * (math.exp(voltage / (emission * thermal)) - 1) + parameters.get("gbmin", 1e-12) * voltage


def junction_hand(temperature, bias, folder=None):
    """Hand junction current of the nfet unit at VDD/2 from drain and source with its p-well at bias."""
    unit = unit_column(NFET)
    _, parameters = model_bin(NFET, unit.w, unit.l, folder)
    fields = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", unit_parameters(NFET)))
    area, perimeter, width = float(fields["as"]) * 1e-12, float(fields["ps"]) * 1e-6, unit.w * 1e-6
    source = diode_current(parameters, area, perimeter, width, bias, temperature)
    drain = diode_current(parameters, area, perimeter, width, bias - HALF, temperature)
    return source + drain


def noise_hand(current, gm):
    """Input-referred white noise of the six-inverter OTA in V/rtHz.

    Each inverter's two devices give 2qI each in weak inversion, and each
    output collects three inverters, so the differential output current
    holds 24qI against Gm.
    """
    return math.sqrt(24 * CHARGE * current) / gm


def second_calculations(result, model=None):
    """Each kind of new figure against a hand calculation or a second simulation, at one point."""
    by_point = {(entry["corner"], entry["temperature"]): entry for entry in result["points"]}
    checks = {}
    typical = by_point[TYPICAL]["settings"]["fixed"]

    # Restored current by the body effect
    if BODY_EFFECT_POINT in by_point:
        entry = by_point[BODY_EFFECT_POINT]
        window = next((name for name in (w.name for w in RANGES) if entry["settings"][name]["p_reached"]), None)
        if window is None:
            raise StudyError(f"no range reaches the target at {BODY_EFFECT_POINT}")
        unit = entry["unit"]
        shift = entry["settings"][window]["p_well"] - result["wells"][0]
        estimate = INVERTER.nmos.columns * unit["fixed_n_id"] * math.exp(unit["fixed_n_gmbs"] / unit["fixed_n_id"]
                                                                         * shift)
        checks["body_effect"] = {"point": list(BODY_EFFECT_POINT), "range": window, "shift": shift,
                                 "estimate": estimate, "simulated": result["target"],
                                 "ratio": estimate / result["target"]}

    # Junction current by the diode law
    if JUNCTION_POINT in by_point:
        hand = junction_hand(JUNCTION_POINT[1], JUNCTION_BIAS)
        simulated = by_point[JUNCTION_POINT]["junction_at_limit"]["p"]
        checks["junction"] = {"point": list(JUNCTION_POINT), "bias": JUNCTION_BIAS, "hand": hand,
                              "simulated": simulated, "ratio": hand / simulated}

    # Reference current, phase margin, noise and power at the typical point
    resistance = reference_resistance(TYPICAL[1], model)
    hand = thermal_voltage(TYPICAL[1]) * math.log(REFERENCE_K) / resistance
    checks["reference"] = {"resistance": resistance, "hand": hand, "simulated": typical["reference"]["current"],
                           "ratio": hand / typical["reference"]["current"]}
    ota = typical["ota"]
    checks["phase_margin"] = {"hand": single_pole_margin(ota["gain_vv"]), "simulated": ota["phase_margin"]}
    checks["phase_margin"]["difference"] = checks["phase_margin"]["simulated"] - checks["phase_margin"]["hand"]
    channel = typical["replica"]["channel_n"]
    checks["noise"] = {"hand": noise_hand(channel, ota["gm"] * 1e-6) * 1e9, "simulated": ota["noise"]}
    checks["noise"]["ratio"] = checks["noise"]["simulated"] / checks["noise"]["hand"]
    six = 6 * VDD * typical["replica"]["supply"] * 1e9
    checks["power"] = {"hand": six, "simulated": ota["supply_power"], "ratio": ota["supply_power"] / six}

    # Extrapolated well voltages against the widest sweep
    pairs = []
    for entry in result["points"]:
        for window in RANGES:
            setting = entry["settings"][window.name]
            for side in ("p", "n"):
                needed, swept = setting[f"{side}_needed"], setting[f"{side}_swept"]
                if needed is not None and swept is not None:
                    bound = setting[f"{side}_stop"]
                    pairs.append({"point": [entry["corner"], entry["temperature"]], "range": window.name,
                                  "side": side, "bound": bound, "extrapolated": needed, "swept": swept,
                                  "ratio": (needed - bound) / (swept - bound)})
    checks["extrapolation"] = pairs
    return checks


def within(ratio, bound):
    return ratio is not None and 1 / bound <= ratio <= bound


def check_verdicts(checks):
    """Whether each second calculation lies inside its bound.

    A calculation that did not run, such as the body effect where its point
    was not simulated, or an extrapolation with no pair to compare, is not
    within its bound.
    """
    verdicts = {}
    for name in ("body_effect", "junction", "reference", "noise", "power"):
        verdicts[name] = name in checks and within(checks[name]["ratio"], BOUNDS[name])
    difference = checks.get("phase_margin", {}).get("difference")
    verdicts["phase_margin"] = difference is not None and abs(difference) <= MARGIN_BOUND_DEG
    pairs = checks.get("extrapolation") or []
    verdicts["extrapolation"] = bool(pairs) and all(within(pair["ratio"], BOUNDS["extrapolation"]) for pair in pairs)
    return verdicts


# Conclusion

SETTINGS = ("fixed",) + tuple(window.name for window in RANGES)


def worst(result, setting, row):
    """Worst figure of one row over every point at one setting, and its point.

    A missing figure, such as a phase margin that does not exist, is the
    worst of all. Of two equal figures the earlier point is named.
    """
    found = [(entry["settings"][setting]["ota"][row], (entry["corner"], entry["temperature"]))
             for entry in result["points"]]
    missing = [point for value, point in found if value is None]
    if missing:
        return None, missing[0]
    if row in ("noise", "power"):
        return max(found, key=lambda item: item[0])
    return min(found, key=lambda item: item[0])


def gm_excursion(result, setting, row):
    """Farthest that Gm lies outside its row at one setting, as a ratio of at least 1, with its point."""
    excursion, where = 1.0, None
    for entry in result["points"]:
        gm = entry["settings"][setting]["ota"]["gm"]
        ratio = max(row.low / gm, gm / row.high) if gm > 0 else math.inf
        if ratio > excursion:
            excursion, where = ratio, (entry["corner"], entry["temperature"])
    return excursion, where


def best_figures(result, rows):
    """For each every-point row, the setting whose worst point is best, with that figure and point."""
    best = {}
    for name in ROW_NAMES:
        candidates = []
        for setting in SETTINGS:
            met = sum(entry["settings"][setting]["rows"][name] for entry in result["points"])
            if name == "gm":
                excursion, point = gm_excursion(result, setting, rows["gm"])
                values = [entry["settings"][setting]["ota"]["gm"] for entry in result["points"]]
                figure = (min(values), max(values))
                score = excursion
            else:
                figure, point = worst(result, setting, name)
                if figure is None:
                    score = math.inf
                elif name in ("noise", "power"):
                    score = figure / rows[name].high
                else:
                    # Score gain and phase margin by their shortfall, since a gain in dB can be negative
                    score = rows[name].low - figure
            candidates.append((score, -met, SETTINGS.index(setting), setting, figure, point, met))
        score, _, _, setting, figure, point, met = min(candidates)
        best[name] = {"setting": setting, "figure": figure, "point": point, "met": met, "score": score}
    return best


def holds(wide, narrow):
    """Whether one range holds every bias of another."""
    return (wide.p_well[0] <= narrow.p_well[0] and narrow.p_well[1] <= wide.p_well[1]
            and wide.n_well[0] <= narrow.n_well[0] and narrow.n_well[1] <= wide.n_well[1])


def contained_losses(result):
    """Rows that a range misses at a point although a range it holds meets them there."""
    found = []
    for entry in result["points"]:
        settings = entry["settings"]
        for wide in RANGES:
            for narrow in RANGES:
                if wide is narrow or not holds(wide, narrow):
                    continue
                lost = [name for name in ROW_NAMES
                        if settings[narrow.name]["rows"][name] and not settings[wide.name]["rows"][name]]
                if lost:
                    found.append({"point": (entry["corner"], entry["temperature"]), "wide": wide.name,
                                  "narrow": narrow.name, "rows": lost})
    return found


def full_need(setting, side):
    """Voltage a well needs for the target: its solution, the widest sweep's, or the extrapolated one."""
    if setting[f"{side}_reached"]:
        return setting[f"{side}_target"]
    if setting[f"{side}_swept"] is not None:
        return setting[f"{side}_swept"]
    return setting[f"{side}_needed"]


def needed_rails(result):
    """Span of each well that the target needs over every point, each end with its point.

    The pumped range gives the need where it reaches or where the widest
    sweep does, and its extrapolation past the sweep otherwise. A point
    with no need for a well, which neither the sweep nor the fit gives,
    fails the study.
    """
    needs = {"p": [], "n": []}
    for entry in result["points"]:
        point = (entry["corner"], entry["temperature"])
        for side in needs:
            need = full_need(entry["settings"]["pumped"], side)
            if need is None:
                raise StudyError(f"no voltage of the {side}-well gives the target at {label(point)}")
            needs[side].append((need, point))
    return {side: (min(found, key=lambda item: item[0]), max(found, key=lambda item: item[0]))
            for side, found in needs.items()}


def union_closes(result):
    """Points whose two wells both meet the target inside the union of the forward and pumped ranges."""
    low_p, high_p = min(PUMPED_P_WELL, 0.0), FORWARD_LIMIT
    low_n, high_n = VDD - FORWARD_LIMIT, PUMPED_N_WELL
    found = []
    for entry in result["points"]:
        setting = entry["settings"]["pumped"]
        p_need, n_need = full_need(setting, "p"), full_need(setting, "n")
        if p_need is not None and n_need is not None and low_p <= p_need <= high_p and low_n <= n_need <= high_n:
            found.append((entry["corner"], entry["temperature"]))
    return found


# Report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def label(point):
    corner, temperature = point
    return f"{corner} at {temperature:g} C"


def number(value, digits=3, scale=1.0):
    if value is None:
        return "none"
    return f"{value * scale:.{digits}f}"


def yes(flag):
    return "met" if flag else "missed"


def gain_text(ota):
    return f"{ota['gain_vv']:+.2f}" + (f" ({ota['gain']:.2f} dB)" if ota["gain"] is not None else " (negative)")


def margin_text(ota):
    if ota["phase_margin"] is None:
        return f"none, {ota['phase_margin_reason']}"
    return f"{ota['phase_margin']:.1f}"


def ota_row(point, setting):
    ota = setting["ota"]
    met = [name for name in ROW_NAMES if setting["rows"][name]]
    return [label(point), f"{ota['gm']:.3f}", gain_text(ota), margin_text(ota), f"{ota['noise']:.1f}",
            f"{ota['supply_power']:.1f} + {ota['well_power']:.2f}",
            ", ".join(met) if met else "none"]


OTA_HEADER = ["Point", "Gm (uS)", "DC gain (V/V)", "Phase margin (deg)", "Noise at 10 kHz (nV/rtHz)",
              "Power, supply + wells (nW)", "Rows met"]


def spoken(items, word="and"):
    """Items joined as in a sentence."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" {word} " + items[-1]


def volts(value, digits=3):
    """A voltage for the report, with no negative zero."""
    text = f"{value:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def stop_text(setting, side, window):
    if setting[f"{side}_reached"]:
        return f"reached at {volts(setting[f'{side}_target'], 4)} V"
    bound = setting[f"{side}_stop"]
    span = window.p_well if side == "p" else window.n_well
    which = "upper" if abs(bound - span[1]) < 1e-9 else "lower"
    needed = setting[f"{side}_needed"]
    need = f", needs {volts(needed, 4)} V" if needed is not None else ", no voltage past it reaches"
    return f"{which} bound {volts(bound, 2)} V{need}"


def write_report(result, checks, run, shifts, mobility, rows):
    points = [(entry["corner"], entry["temperature"]) for entry in result["points"]]
    by_point = dict(zip(points, result["points"]))
    target = result["target"]
    verdicts = check_verdicts(checks)
    wells = result["wells"]
    out = []

    out.append("# Range budget of the OTA's bias\n")
    out.append(f"This file is generated. `{COMMAND}`, run from the repository's root, writes it and "
               f"`study/bias_range.json` from ngspice runs in `build/study/bias_range/`, and writes the reference's "
               "netlist `study/beta_reference.spice`. Change the script and run it again rather than edit these files.\n")
    out.append(f"Every figure here comes from one run: `{run['command']}` on {run['date']} at commit {run['commit']}, "
               f"ngspice {run['ngspice']}, {run['runs']} ngspice runs with one thread each, one point per run, "
               f"spread over {run['workers']} workers, with no random draw. The kit's models are loaded in the include "
               "form of their sections.\n")
    out.append(f"The study measures what the wells of the OTA's inverter can give at each of the {len(points)} "
               "points of the binding rows before any bias circuit is drawn. It is the first recorded attempt at the corners.\n")

    # Points
    out.append("## The points\n")
    temperatures = sorted({temperature for _, temperature in points})
    out.append(f"Each of the {len(points)} points is a section of the kit at "
               f"{spoken([f'{value:g}' for value in temperatures], 'or')} C, all at {VDD:g} V. The sections move the "
               "threshold of each lvt device by the shift below, read from the kit's `parameters_fet_*.spice`.")
    if not (mobility[NFET] or mobility[PFET]):
        out[-1] += (" The sections also set a mobility factor, but the kit's subcircuits leave the line that would "
                    "pass it to the model as a comment, so only the thresholds move.")
    else:
        applied = [device for device in (NFET, PFET) if mobility[device]]
        out[-1] += f" The kit's subcircuits pass the section's mobility factor to {spoken(applied)}."
    out[-1] += "\n"
    section_rows = []
    for corner in CORNERS:
        found = shifts[corner]
        section_rows.append([corner, f"{1000 * found[NFET]['vth0']:+.0f}", f"{1000 * found[PFET]['vth0']:+.0f}",
                             f"{found[NFET]['u0']:.2f} / {found[PFET]['u0']:.2f}", describe(found)])
    out.append(table(["Section", "nfet_01v8_lvt delvto (mV)", "pfet_01v8_lvt delvto (mV)",
                      "Mobility factors", "Devices"], section_rows) + "\n")
    pfet_skew = max(abs(shifts[corner][PFET]["vth0"]) for corner in ("sf", "fs"))
    nfet_skew = max(abs(shifts[corner][NFET]["vth0"]) for corner in ("sf", "fs"))
    pfet_span = abs(shifts["fs"][PFET]["vth0"] - shifts["sf"][PFET]["vth0"])
    nfet_span = abs(shifts["fs"][NFET]["vth0"] - shifts["sf"][NFET]["vth0"])
    out.append("A positive delvto raises the nfet's threshold and lowers the magnitude of the pfet's. In the skewed "
               f"sections the pfet's threshold moves by up to {1000 * pfet_skew:.0f} mV from tt and by "
               f"{1000 * pfet_span:.0f} mV from `sf` to `fs`, against {1000 * nfet_skew:.0f} and "
               f"{1000 * nfet_span:.0f} mV for the nfet.\n")

    # Bench
    out.append("## The benches\n")
    out.append(f"The replica is the OTA's `{INVERTER.name}`, {INVERTER.nmos.columns} nfet and {INVERTER.pmos.columns} "
               f"pfet columns of 6/4 um, self-biased with its input tied to its output. It runs twice at each bias, "
               "as its schematic from `ilistack.schematic` and as the netlist that `signoff extract` writes from its "
               "layout. Its channel current is the nfet matrix's, read from the model's drain current without the "
               "junctions, and its short-circuit current is what its supply delivers.\n")
    out.append("The OTA is six copies of the schematic inverter wired as in the sizing study, with ideal 10 pF loads, "
               f"ideal well sources and both inputs at VDD/2. Gm comes from a copy with its outputs held at VDD/2, "
               "the DC gain from `.tf` with its sign, the phase margin from an AC run from 0.1 Hz to 10 MHz with the "
               "phase unwrapped from the lowest frequency, and the noise from the input-referred density at 10 kHz. "
               "The power is the supply's plus what each ideal well source delivers or takes, the magnitude of its "
               "voltage times its current.\n")
    out.append("The rows are those of the OTA's specification.\n")
    out.append(table(["Row", "Limit"], [[name, (f"{rows[name].low:g} to {rows[name].high:g} {rows[name].unit}"
                                                if math.isfinite(rows[name].low) and math.isfinite(rows[name].high)
                                                else f"at least {rows[name].low:g} {rows[name].unit}"
                                                if math.isfinite(rows[name].low)
                                                else f"at most {rows[name].high:g} {rows[name].unit}")]
                                        for name in ROW_NAMES]) + "\n")
    out.append(f"The target is the replica's channel current at tt and 27 C with the sizing's wells, "
               f"`vpw` = {wells[0]:g} V and `vnw` = {wells[1]:g} V: {target * 1e9:.3f} nA.\n")

    # Fixed wells
    out.append("## At the sizing's wells\n")
    fixed_rows = []
    for point in points:
        setting = by_point[point]["settings"]["fixed"]
        replica_figures = setting["replica"]
        fixed_rows.append([label(point), f"{replica_figures['channel_n'] * 1e9:.3f}",
                           f"{replica_figures['channel_n'] / target:.3f}",
                           f"{replica_figures['supply'] * 1e9:.3f}",
                           f"{1000 * (replica_figures['vsp'] - HALF):+.2f}"])
    out.append(table(["Point", "Channel current (nA)", "Over target", "Short-circuit current (nA)",
                      "Switching point from VDD/2 (mV)"], fixed_rows) + "\n")
    currents = {point: by_point[point]["settings"]["fixed"]["replica"]["channel_n"] for point in points}
    weakest, strongest = min(currents, key=currents.get), max(currents, key=currents.get)
    out.append(f"The weakest point is {label(weakest)} at {currents[weakest] / target:.4f} of the target and the "
               f"strongest {label(strongest)} at {currents[strongest] / target:.2f} times it, a spread of "
               f"{currents[strongest] / currents[weakest]:.0f} to 1. These are the study's extreme points.")
    if weakest[0] in ("sf", "fs") and strongest[0] in ("sf", "fs"):
        out[-1] += " Both lie in the skewed sections, where the pfet's threshold moves most."
    out[-1] += "\n"
    out.append(table(OTA_HEADER, [ota_row(point, by_point[point]["settings"]["fixed"]) for point in points]) + "\n")
    out.append(rows_sentence(result, "fixed", "With the sizing's wells"))

    # Schematic against extracted
    out.append("### Schematic and extracted replica\n")
    out.append(extracted_text(result, run))

    # Ranges
    out.append("## Restoring the current\n")
    out.append("The search runs on one unit of each device at VGS = VDS = VDD/2 with its well swept in steps of "
               f"{1000 * SWEEP_STEP:g} mV, its currents multiplied by the matrix's columns. Where both matrices carry the "
               "target at VDD/2, the inverter carries the target with its switching point at VDD/2, so the two "
               "wells are found apart. Where the current crosses the target more than once, the crossing nearest "
               "the sizing's voltage is taken. The replica and the OTA then run at the wells found.\n")
    out.append(f"A point is closed in a range where both wells lie inside it, and the replica then holds its channel "
               f"current within {100 * CURRENT_TOLERANCE:g}% of the target and its switching point within "
               f"{1000 * CENTRE_TOLERANCE:g} mV of VDD/2. Where a range does not reach the target, it runs at its "
               "nearest bias: both matrices meet at VDD/2 at the current of the range nearest the target, or, "
               "where no current lets them meet, each well stays at the bound that stopped it. The voltage a well "
               f"would need past its bound is extrapolated from the log-linear fit of the {EXTRAPOLATION_POINTS} "
               "sweep points nearest the bound.\n")
    out.append("The junction current is that of the replica's forward-biased source and drain junctions, read "
               "from the unit sweep. The well sources' current is what the OTA's two ideal well sources deliver, "
               "with their power as above.\n")
    range_rows = [[window.name, window.title, f"{volts(window.p_well[0], 2)} to {volts(window.p_well[1], 2)}",
                   f"{volts(window.n_well[0], 2)} to {volts(window.n_well[1], 2)}"] for window in RANGES]
    out.append(table(["Range", "Meaning", "`vpw` (V)", "`vnw` (V)"], range_rows) + "\n")
    for window in RANGES:
        out.append(f"### {window.name.capitalize()}: {window.title}\n")
        bias_rows = []
        for point in points:
            setting = by_point[point]["settings"][window.name]
            replica_figures = setting["replica"]
            bias_rows.append([
                label(point), volts(setting["p_well"], 4), volts(setting["n_well"], 4),
                stop_text(setting, "p", window), stop_text(setting, "n", window),
                f"{replica_figures['channel_n'] * 1e9:.2f}",
                f"{setting['p_junction'] * 1e9:.3f} / {setting['n_junction'] * 1e9:.3f}",
                f"{setting['ota']['well_p'] * 1e9:+.3f} / {setting['ota']['well_n'] * 1e9:+.3f}",
                f"{setting['ota']['well_power']:.2f}",
                f"{1000 * (replica_figures['vsp'] - HALF):+.2f}",
                "yes" if setting["closed"] else "no",
            ])
        out.append(table(["Point", "`vpw` (V)", "`vnw` (V)", "p-well search", "n-well search",
                          "Replica channel current (nA)", "Replica junction current, p-well / n-well (nA)",
                          "OTA well sources' current, p / n (nA)", "OTA well sources' power (nW)",
                          "Switching point from VDD/2 (mV)", "Closed"], bias_rows) + "\n")
        closed_count = sum(by_point[point]["settings"][window.name]["closed"] for point in points)
        out.append(f"This range closes {closed_count} of {len(points)} points.\n")
        out.append(table(OTA_HEADER, [ota_row(point, by_point[point]["settings"][window.name])
                                      for point in points]) + "\n")
        out.append(rows_sentence(result, window.name, f"In the {window.name} range"))

    # Reference
    out.append(reference_text(result, points, by_point))

    # Second calculations
    out.append(checks_text(checks, verdicts))

    # Conclusion
    out.append(conclusion_text(result, rows, points, by_point, weakest, strongest))
    return "\n".join(out)


def rows_sentence(result, setting, opening):
    counts = []
    for name in ROW_NAMES:
        met = sum(entry["settings"][setting]["rows"][name] for entry in result["points"])
        counts.append(f"{name} at {met}")
    every = sum(all(entry["settings"][setting]["rows"].values()) for entry in result["points"])
    return (f"{opening}, the OTA meets {', '.join(counts[:-1])} and {counts[-1]} of {len(result['points'])} "
            f"points, and all five rows at {every}.\n")


def extracted_differences(result):
    """Largest difference of the extracted replica's switching point and current from the schematic's."""
    vsp, current = 0.0, 0.0
    for entry in result["points"]:
        for setting in entry["settings"].values():
            schematic, extracted = setting["replica"], setting["extracted"]
            if extracted is None:
                return None
            vsp = max(vsp, abs(extracted["vsp"] - schematic["vsp"]))
            current = max(current, abs(extracted["channel_n"] / schematic["channel_n"] - 1),
                          abs(extracted["supply"] / schematic["supply"] - 1))
    return vsp, current


def extracted_text(result, run):
    found = extracted_differences(result)
    if found is None:
        return "This run did not include the extracted replica.\n"
    vsp, current = found
    netlist = result["extracted"]
    return (f"The extracted replica ran beside the schematic at every point and bias. Its switching point differs "
            f"from the schematic's by at most {1e6 * vsp:.1f} uV, and its channel and short-circuit currents by at "
            f"most {100 * current:.3f}%. The two netlists hold the same {netlist['devices']} devices with the same "
            "sizes and junction areas, since the matrix writer gives each schematic device the diffusion that the "
            f"layout draws. The extracted netlist adds {netlist['capacitors']} wiring capacitors, "
            f"{netlist['total_ff']:.0f} fF in all, which no DC figure sees. Neither netlist holds the diodes of the "
            "wells themselves: the p-well to its deep n-well on `vdd`, and the n-well and the deep n-well to the "
            "substrate. Magic extracts no well diode, so their current is not in this study, and it grows where "
            "`vpw` rises above `vdd` or `vnw` falls below `vss`.\n")


def reference_text(result, points, by_point):
    out = ["## The reference\n"]
    out.append(f"The reference is a beta multiplier in weak inversion, written to `study/beta_reference.spice`. Its "
               f"M1 is {REFERENCE_UNITS['m1']} nfet units and its M2 {REFERENCE_UNITS['m2']}, so K = {REFERENCE_K}, "
               f"with M2's source on {RESISTOR_SEGMENTS} segments of `res_xhigh_po_0p35`, {RESISTOR_LENGTH:g} um each. "
               f"A mirror of {REFERENCE_UNITS['p1']} pfet units on each side closes the loop. All units are the "
               "inverter's 6/4 um, the nfets on `vpw` and the pfets on `vnw`, so the replica's bias applies to it. "
               "With both nfets on one well, the loop sets U_T ln(K) across the resistor, the current is "
               "U_T ln(K) / R, and the transconductance to the source of either nfet, I / U_T, is ln(K) / R.\n")
    out.append("ngspice applies no temperature coefficient to the body of `res_xhigh_po`, so each segment's length "
               "is scaled by the kit's body factor at the point's temperature. The replica's target is "
               f"{MIRROR_RATIO} times the reference's branch current, the current in M2 and the resistor.\n")
    out.append("The power-up bench ramps the supply and both wells from 0 in 10 us with every node at 0 V, and reads "
               f"the branch current every {1e6 * POWER_UP_STEP:g} us to {1e3 * POWER_UP_STOP:g} ms. It has no "
               "start-up circuit. The reference starts where the current reaches "
               f"{100 * STARTED:g}% of its DC value and stays there.\n")
    rows = []
    for point in points:
        settings = by_point[point]["settings"]
        fixed = settings["fixed"]["reference"]
        cells = [label(point), f"{fixed['ratio']:.3f}"]
        cells += [f"{settings[window.name]['reference']['ratio']:.3f}" for window in RANGES]
        cells.append(f"{1000 * fixed['vr']:.2f}")
        start = fixed["start_seconds"]
        cells.append(f"{1e6 * start:.0f} us" if fixed["started"] else
                     f"not started, {fixed['power_up_ratio']:.3f} of DC at {1e3 * POWER_UP_STOP:g} ms")
        follow = []
        for window in RANGES:
            reference = settings[window.name]["reference"]
            if reference["followed"]:
                follow.append("yes")
            elif reference["outside"] is None:
                follow.append("no centred current")
            elif reference["outside"] > 1:
                follow.append(f"{reference['outside']:.2f} times outside")
            else:
                follow.append("inside")
            if not reference["started"]:
                follow[-1] += ", does not start"
        cells += follow
        rows.append(cells)
    header = (["Point", "10 I_ref / target, sizing's wells"] + [f"{window.name}" for window in RANGES]
              + ["V_R at the sizing's wells (mV)", "Power-up at the sizing's wells"]
              + [f"Followed, {window.name}" for window in RANGES])
    out.append(table(header, rows) + "\n")
    out.append("The middle columns give ten times the reference's current over the target with the reference on each "
               "range's wells. A range follows the reference at a point where the reference starts and some well "
               "bias inside the range lets both matrices meet at VDD/2 at ten times the reference's current.\n")

    # Power-up at every bias
    stuck = []
    for point in points:
        for setting in SETTINGS:
            reference = by_point[point]["settings"][setting]["reference"]
            if not reference["started"]:
                stuck.append((point, setting, reference["power_up_ratio"]))
    slowest = max(((by_point[point]["settings"][setting]["reference"]["start_seconds"], point, setting)
                   for point in points for setting in SETTINGS
                   if by_point[point]["settings"][setting]["reference"]["started"]),
                  key=lambda item: item[0], default=None)
    sentences = []
    if slowest:
        sentences.append(f"Over the {len(points)} points and {len(SETTINGS)} biases, the reference's slowest start "
                         f"takes {1e6 * slowest[0]:.0f} us, on {bias_name(slowest[2])} at {label(slowest[1])}.")
    if stuck:
        sentences.append("It does not start " + spoken([
            f"on {bias_name(setting)} at {label(point)}, where its current is {ratio:.3f} of the DC value at "
            f"{1e3 * POWER_UP_STOP:g} ms" for point, setting, ratio in stuck]) + ", so the bias needs a start-up "
            "circuit.")
    else:
        sentences.append("It starts at every point on every bias.")
    out.append(" ".join(sentences) + "\n")
    currents = {point: by_point[point]["settings"]["fixed"]["replica"]["channel_n"] for point in points}
    weakest, strongest = min(currents, key=currents.get), max(currents, key=currents.get)
    for name, point in (("weakest", weakest), ("strongest", strongest)):
        settings = by_point[point]["settings"]
        out.append(f"At the {name} point, {label(point)}, ten times the reference carries "
                   f"{settings['fixed']['reference']['ratio']:.3f} of the target on the sizing's wells and "
                   + ", ".join(f"{settings[window.name]['reference']['ratio']:.3f} on the {window.name} range's"
                               for window in RANGES) + ".\n")
    verdict = reference_verdict(result)
    out.append(verdict["text"])
    return "\n".join(out)


def bias_name(setting):
    return "the sizing's wells" if setting == "fixed" else f"the {setting} range's wells"


def reference_verdict(result):
    """Whether one range follows the reference at every point, or else the range that follows it at most.

    For that range the worst point is the one with no current at which both
    matrices meet, or else the one farthest outside what it can follow. Of two
    ranges that follow it at as many points, the one with the nearer worst is
    taken.
    """
    best = None
    for window in RANGES:
        followed, worst_point, worst_value = 0, None, 1.0
        for entry in result["points"]:
            reference = entry["settings"][window.name]["reference"]
            if reference["followed"]:
                followed += 1
                continue
            value = math.inf if reference["outside"] is None else reference["outside"]
            if worst_point is None or value > worst_value:
                worst_point, worst_value = (entry["corner"], entry["temperature"]), value
        if worst_point is None:
            return {"followed": True, "range": window.name, "count": followed,
                    "text": f"The {window.name} range follows the reference at every point.\n"}
        if best is None or (followed, -worst_value) > (best[0], -best[2]):
            best = (followed, worst_point, worst_value, window.name)
    followed, where, outside, name = best
    worst_text = ("where no current lets both matrices meet at VDD/2" if math.isinf(outside)
                  else f"{outside:.2f} times outside what it can follow")
    count = len(result["points"])
    return {"followed": False, "range": name, "count": followed, "outside": outside, "point": list(where),
            "text": (f"No range follows the reference at every point. The {name} range follows it at {followed} of "
                     f"{count} points, and its worst is {label(where)}, {worst_text}.\n")}


def checks_text(checks, verdicts):
    out = ["## Second calculations\n"]
    out.append("Each kind of figure that the study adds is compared at one point with a hand calculation or a "
               "second simulation, inside a bound that a factor of 2 would break.\n")
    rows = []
    if "body_effect" in checks:
        found = checks["body_effect"]
        rows.append(["Restored channel current", label(found["point"]) + f", {found['range']} range",
                     f"weak-inversion body effect, I e^(gmbs/I dV) from the sizing's `vpw`, dV = "
                     f"{1000 * found['shift']:+.1f} mV: {found['estimate'] * 1e9:.2f} nA",
                     f"{found['simulated'] * 1e9:.2f} nA", f"{found['ratio']:.3f}",
                     f"within {BOUNDS['body_effect']:g}x", yes(verdicts["body_effect"])])
    if "junction" in checks:
        found = checks["junction"]
        rows.append(["Junction current of one nfet unit", label(found["point"]) + f", `vpw` = {found['bias']:g} V",
                     f"BSIM4 diode law with the kit's jss, jsws, njs and xtis: {found['hand'] * 1e9:.3f} nA",
                     f"{found['simulated'] * 1e9:.3f} nA", f"{found['ratio']:.3f}",
                     f"within {BOUNDS['junction']:g}x", yes(verdicts["junction"])])
    found = checks["reference"]
    rows.append(["Reference current", "tt, 27 C, sizing's wells",
                 f"U_T ln(K) / R, R = {found['resistance'] / 1e6:.3f} Mohm by the kit's equations: "
                 f"{found['hand'] * 1e9:.3f} nA", f"{found['simulated'] * 1e9:.3f} nA", f"{found['ratio']:.3f}",
                 f"within {BOUNDS['reference']:g}x", yes(verdicts["reference"])])
    found = checks["phase_margin"]
    rows.append(["Phase margin", "tt, 27 C, sizing's wells", f"single pole at the same DC gain: {found['hand']:.2f} deg",
                 f"{found['simulated']:.2f} deg", f"{found['difference']:+.2f} deg", f"within {MARGIN_BOUND_DEG:g} deg",
                 yes(verdicts["phase_margin"])])
    found = checks["noise"]
    rows.append(["Input-referred noise", "tt, 27 C, sizing's wells",
                 f"sqrt(24 q I) / Gm from the replica's current: {found['hand']:.1f} nV/rtHz",
                 f"{found['simulated']:.1f} nV/rtHz", f"{found['ratio']:.3f}", f"within {BOUNDS['noise']:g}x",
                 yes(verdicts["noise"])])
    found = checks["power"]
    rows.append(["OTA supply power", "tt, 27 C, sizing's wells",
                 f"six replicas' short-circuit current at {VDD:g} V: {found['hand']:.2f} nW",
                 f"{found['simulated']:.2f} nW", f"{found['ratio']:.4f}", f"within {BOUNDS['power']:g}x",
                 yes(verdicts["power"])])
    out.append(table(["Figure", "Point", "Second calculation", "Study", "Ratio", "Bound", "Verdict"], rows) + "\n")
    pairs = checks["extrapolation"]
    if pairs:
        worst_pair = max(pairs, key=lambda pair: max(pair["ratio"], 1 / pair["ratio"]) if pair["ratio"] > 0 else math.inf)
        out.append(f"The extrapolated voltage past a bound is compared with the widest sweep wherever that sweep "
                   f"reaches the target, at {len(pairs)} bounds. The distance past the bound by extrapolation over "
                   f"that by the sweep lies between {min(pair['ratio'] for pair in pairs):.3f} and "
                   f"{max(pair['ratio'] for pair in pairs):.3f}, the farthest at {label(worst_pair['point'])} in the "
                   f"{worst_pair['range']} range, against a bound of {BOUNDS['extrapolation']:g}x: "
                   f"{yes(verdicts['extrapolation'])}.\n")
    else:
        out.append("No bound lies where the widest sweep reaches the target, so no extrapolation is compared.\n")
    out.append("The noise estimate counts 2qI for each device, and ngspice's model gives more in weak inversion at "
               "this drain voltage. The phase margin falls short of a single pole's by the gate-drain feedthrough "
               "and the output's second-order terms.\n")
    return "\n".join(out)


def conclusion_text(result, rows, points, by_point, weakest, strongest):
    out = ["## Conclusion\n"]
    count_rows = []
    for setting in SETTINGS:
        closed_count = ("" if setting == "fixed" else
                        str(sum(by_point[point]["settings"][setting]["closed"] for point in points)))
        met = [sum(by_point[point]["settings"][setting]["rows"][name] for point in points) for name in ROW_NAMES]
        every = sum(all(by_point[point]["settings"][setting]["rows"].values()) for point in points)
        count_rows.append([setting if setting != "fixed" else "sizing's wells", closed_count or "not searched",
                           *met, every])
    out.append(table(["Bias", "Points closed", *ROW_NAMES, "All five"], count_rows) + "\n")
    out.append(f"Each count is of {len(points)} points.\n")

    # Points that a range meets whole
    whole = {point: [setting for setting in SETTINGS[1:]
                     if all(by_point[point]["settings"][setting]["rows"].values())] for point in points}
    met_points = [label(point) + f" ({', '.join(settings)})" for point, settings in whole.items() if settings]
    unmet_points = [label(point) for point, settings in whole.items() if not settings]
    out.append("Some range meets all five rows at " + (spoken(met_points) if met_points else "no point") + ".\n")
    if unmet_points:
        out.append("No range meets all five rows at " + spoken(unmet_points) + ".\n")

    miss_rows = []
    for point in points:
        cells = [label(point)]
        for setting in SETTINGS[1:]:
            missed = [name for name in ROW_NAMES if not by_point[point]["settings"][setting]["rows"][name]]
            cells.append(", ".join(missed) if missed else "none")
        miss_rows.append(cells)
    out.append(table(["Point"] + [f"Rows missed, {setting}" for setting in SETTINGS[1:]], miss_rows) + "\n")

    for loss in contained_losses(result):
        wide = by_point[loss["point"]]["settings"][loss["wide"]]
        narrow = by_point[loss["point"]]["settings"][loss["narrow"]]
        out.append(f"The {loss['wide']} range holds the {loss['narrow']} range, yet at {label(loss['point'])} it misses "
                   f"{spoken(loss['rows'])}, which the {loss['narrow']} range meets. The {loss['wide']} range's "
                   f"bias there runs the replica at {wide['replica']['channel_n'] * 1e9:.2f} nA with its switching "
                   f"point {(wide['replica']['vsp'] - HALF) * 1e3:+.2f} mV from VDD/2, and the {loss['narrow']} "
                   f"range's at {narrow['replica']['channel_n'] * 1e9:.2f} nA and "
                   f"{(narrow['replica']['vsp'] - HALF) * 1e3:+.2f} mV. The search prefers a centred switching point "
                   "to a current nearer the target.\n")

    span = needed_rails(result)
    (p_low, p_low_point), (p_high, p_high_point) = span["p"]
    (n_low, n_low_point), (n_high, n_high_point) = span["n"]
    out.append(f"To restore the target at every point, `vpw` must span {volts(p_low)} V, at {label(p_low_point)}, to "
               f"{volts(p_high)} V, at {label(p_high_point)}, and `vnw` {volts(n_low)} V, at {label(n_low_point)}, "
               f"to {volts(n_high)} V, at {label(n_high_point)}. These are read from the widest sweep, or by "
               "extrapolation where it does not reach.")
    reverse = [f"{volts(value)} V" for value, outside in ((p_low, p_low < 0), (n_high, n_high > VDD)) if outside]
    if reverse:
        out[-1] += f" Reverse bias would need pumped rails at {spoken(reverse)}."
    forward = [(p_high, "nfets"), (VDD - n_low, "pfets")]
    forward = [f"the {devices}' source junctions by {volts(bias)} V" for bias, devices in forward if bias > 0]
    if forward:
        farthest = max(p_high, VDD - n_low)
        out[-1] += (f" At the other end, the wells would forward-bias {spoken(forward)}, "
                    + ("past" if farthest > FORWARD_LIMIT else "within")
                    + f" the forward range's {volts(FORWARD_LIMIT, 2)} V.")
    out[-1] += "\n"
    union = union_closes(result)
    out.append(f"With both the forward and the pumped range, `vpw` from {volts(PUMPED_P_WELL, 2)} to "
               f"{volts(FORWARD_LIMIT, 2)} V and `vnw` from {volts(VDD - FORWARD_LIMIT, 2)} to "
               f"{volts(PUMPED_N_WELL, 2)} V, the unit sweeps meet the target at {len(union)} of {len(points)} points"
               + (f", all but {spoken([label(point) for point in points if point not in union])}"
                  if 0 < len(union) < len(points) else "")
               + ". The replica and the OTA were not run at that union's wells.\n")

    best = best_figures(result, rows)
    out.append("The best figure of each every-point row so far, over the sizing's wells and the three ranges, is "
               "the following. It goes into the row's line of `signoff/pending`.\n")
    best_rows = []
    for name in ROW_NAMES:
        found = best[name]
        best_rows.append([name, found["setting"], best_figure_text(name, found, rows), found["met"]])
    out.append(table(["Row", "Bias", "Worst point at that bias", "Points met"], best_rows) + "\n")
    out.append(f"The extreme points of the study are {label(weakest)} and {label(strongest)}.\n")
    return "\n".join(out)


def best_figure_text(name, found, rows):
    point = found["point"]
    if name == "gm":
        low, high = found["figure"]
        where = f", farthest outside at {label(point)}" if point else ""
        return f"{low:.3f} to {high:.3f} uS over the points{where}"
    if found["figure"] is None:
        return f"no figure at {label(point)}"
    unit = {"gain": "dB", "phase_margin": "deg", "noise": "nV/rtHz", "power": "nW"}[name]
    return f"{found['figure']:.2f} {unit} at {label(point)}"


# Extraction

def prepare_extracted():
    """Build the inverter's layout and netlists, extract it with signoff, and read the extracted netlist."""
    steps = [
        [sys.executable, "-m", "ilistack.build", INVERTER.name, INVERTER.nmos.name, INVERTER.pmos.name],
        ["bash", "xschem/netlist.sh"],
        ["signoff", "extract", "signoff/primitives.toml", INVERTER.name],
    ]
    EXTRACTED.unlink(missing_ok=True)
    for command in steps:
        print(f"  {' '.join(command)}", flush=True)
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        except FileNotFoundError:
            raise StudyError(f"{command[0]} is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise StudyError(f"{' '.join(command)} did not finish in 1800 s") from None
        if done.returncode != 0:
            tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
            raise StudyError(f"{' '.join(command)} failed ({done.returncode}): {tail}")
    return read_extracted()


def capacitance(extracted):
    """Count and total in fF of the wiring capacitors of an extracted netlist."""
    count, total = 0, 0.0
    for line in extracted.text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C"):
            try:
                _, _, value = capacitor_element(line)
            except ValueError as failure:
                raise StudyError(str(failure)) from None
            count, total = count + 1, total + value * 1e15
    return count, total


def plain(value):
    """A JSON-ready copy, with infinities written as null."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def shown(path):
    """A path as the user gives it, from the repository's root where it lies inside."""
    return os.path.relpath(path, ROOT) if Path(path).is_relative_to(ROOT) else str(path)


def render(saved, rows):
    return write_report(saved["result"], saved["checks"], saved["run"], saved["shifts"], saved["mobility"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="range budget of the OTA's bias")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once")
    parser.add_argument("--report-only", action="store_true",
                        help=f"write the report again from {shown(RESULT)}, without running ngspice")
    arguments = parser.parse_args(argv)
    try:
        rows = read_limits()
        if arguments.report_only:
            print(f"writing the report from {shown(RESULT)}", flush=True)
            saved = json.loads(RESULT.read_text())
            REPORT.write_text(render(saved, rows))
            print(f"wrote {shown(REPORT)}")
            return 0

        print(f"range budget of the bias, runs in {RUN_ROOT}", flush=True)
        print("extracting the replica", flush=True)
        extracted = prepare_extracted()
        shifts = {corner: corner_shifts(corner) for corner in CORNERS}
        mobility = {device: mobility_applied(device) for device in (NFET, PFET)}
        model = resistor_model.read_model()
        REFERENCE_NETLIST.write_text(reference_netlist(model))
        result, run_count = study(RUN_ROOT, points(), extracted, arguments.workers)
        count, total = capacitance(extracted)
        result["extracted"] = {"devices": sum(1 for line in extracted.text.splitlines()
                                              if line.split() and line.split()[0].upper().startswith("X")),
                               "capacitors": count, "total_ff": total}
        checks = second_calculations(result, model)
        run = {"command": COMMAND, "date": date.today().isoformat(),
               "commit": commit(REPORT, RESULT, REFERENCE_NETLIST), "ngspice": ngspice_version(),
               "runs": run_count, "workers": arguments.workers or workers()}
        saved = {"run": run, "shifts": shifts, "mobility": mobility, "result": result, "checks": checks,
                 "best": best_figures(result, rows), "reference": reference_verdict(result)}

        # Write the figures before the report, so that the report can be written again from them
        saved = json.loads(json.dumps(plain(saved)))
        RESULT.write_text(json.dumps(saved, indent=1) + "\n")
        REPORT.write_text(render(saved, rows))
        verdicts = check_verdicts(saved["checks"])
    except (SimulationError, StudyError, ValueError, OSError, KeyError, json.JSONDecodeError) as failure:
        print(f"bias range: {failure}", file=sys.stderr)
        return 2
    for name, verdict in verdicts.items():
        print(f"  second calculation {name}: {'within' if verdict else 'OUTSIDE'} its bound")
    print(f"wrote {shown(REPORT)}, {shown(RESULT)} and {shown(REFERENCE_NETLIST)}")
    if not all(verdicts.values()):
        print("bias range: a second calculation lies outside its bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
