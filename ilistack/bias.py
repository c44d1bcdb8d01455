# Bias of the OTA's inverter over the corners

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from ilistack import cells, xhigh_po
from ilistack.primitives.matrix import MatrixTransistor
from ilistack.schematic import KIT_PREFIX, NAUTA_GAIN_AND_GM, matrix_subckt, nauta_subckt, nauta_testbench
from ilistack.spice import capacitor_element, checked, echo_loop, model_dir, records, simulate
from ilistack.wells import junction_probe, wells_subckt

ROOT = Path(__file__).resolve().parents[1]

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
EXTRACTED = ROOT / "build" / "extracted" / f"{INVERTER.name}.spice"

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

PROBE = {NFET: "msky130_fd_pr__nfet_01v8_lvt", PFET: "msky130_fd_pr__pfet_01v8_lvt"}


class BiasError(RuntimeError):
    """A bias figure that cannot be stood behind."""


# Kit sections

PARAMETER = r"\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"


def corner_shifts(corner, folder=None):
    """Read the threshold shift and mobility factor of both lvt devices from one kit section."""
    folder = Path(folder) if folder else model_dir()
    path = folder / f"parameters_fet_{corner}.spice"
    if not path.is_file():
        raise BiasError(f"the kit has no section file {path.name} for corner {corner}")
    text = path.read_text()
    shifts = {}
    for device in (NFET, PFET):
        found = {}
        for quantity in ("vth0", "u0"):
            name = f"sw_{quantity}_{KIT_PREFIX}{device}"
            match = re.search(PARAMETER.format(name=re.escape(name)), text)
            if match is None:
                raise BiasError(f"{path.name} gives no {name}")
            base, step = (float(value) for value in match.groups())
            found[quantity] = base + step
        shifts[device] = found
    return shifts


def mobility_applied(device, folder=None):
    """Whether the kit's subcircuit passes its section's mobility factor to the model."""
    folder = Path(folder) if folder else model_dir()
    path = folder / "models_fet.spice"
    if not path.is_file():
        raise BiasError(f"{path} does not exist")
    text = path.read_text()
    line = re.search(rf"^(.*)\bmulu0\s*=\s*sw_u0_{KIT_PREFIX}{device}\b", text, re.M)
    if line is None:
        raise BiasError(f"{path.name} names no mulu0 for {device}")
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
        raise BiasError(f"cannot read {path}: {failure}") from None
    rows = {}
    for spec in table.get("spec", []):
        if spec.get("name") in ROW_NAMES + TYPICAL_ROW_NAMES:
            rows[spec["name"]] = Row(spec["name"], spec.get("min", -math.inf), spec.get("max", math.inf),
                                     spec.get("unit", ""))
    missing = [name for name in ROW_NAMES + TYPICAL_ROW_NAMES if name not in rows]
    if missing:
        raise BiasError(f"{path} has no row {', '.join(missing)}")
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
        raise BiasError(f"cannot read the well voltages from {path}: {failure}") from None
    if len(wells) != 2 or not all(isinstance(value, Real) for value in wells):
        raise BiasError(f"{path} gives well voltages {wells!r}")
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
        raise BiasError("a well sweep needs at least two points and as many currents as voltages")
    for value in list(voltages) + list(currents):
        if isinstance(value, bool) or not (isinstance(value, Real) and math.isfinite(value)):
            raise BiasError(f"a well sweep holds {value!r}, not a finite number")
    if min(currents) <= 0:
        raise BiasError("a well sweep holds a channel current that is not positive")
    pairs = sorted(zip(voltages, currents))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise BiasError("a well sweep repeats a voltage")
    return [v for v, _ in pairs], [math.log(i) for _, i in pairs]


def extrapolate(voltages, logs, target_log, upper):
    """Voltage past the end of a sweep where the log-linear fit of its points meets the target.

    The points are those nearest the bound, the last ones for an upper bound
    and the first for a lower. A fit that meets the target at the bound gives
    the bound. Returns None where the fit moves away from the target beyond
    the bound.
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
    beyond = needed >= bound if upper else needed <= bound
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
        raise BiasError(f"target current {target!r} is not a positive number")
    if not low < high:
        raise BiasError(f"well range {low} to {high} V is empty")
    voltages, logs = _sweep(voltages, currents)
    inside = [k for k, v in enumerate(voltages) if low - 1e-9 <= v <= high + 1e-9]
    if len(inside) < 2 or abs(voltages[inside[0]] - low) > 1e-9 or abs(voltages[inside[-1]] - high) > 1e-9:
        raise BiasError(f"the sweep does not cover the range {low:g} to {high:g} V")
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
            raise BiasError(f"the sweep does not cover {window.name}")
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
        raise BiasError("the AC sweep has under two points or its vectors differ in length")
    for value in list(frequencies) + list(magnitudes) + list(phases) + [dc_gain]:
        if isinstance(value, bool) or not (isinstance(value, Real) and math.isfinite(value)):
            raise BiasError(f"the AC sweep holds {value!r}, not a finite number")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise BiasError("the AC sweep's frequencies do not rise from above zero")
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
        raise BiasError(f"a single pole with DC gain {dc_gain} has no unity crossing")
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
    raise BiasError(f"the matrix writer gives no unit line for {device}")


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
        raise BiasError(f"{path} does not exist; run signoff extract first")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{INVERTER.name}\s+a\s+y\s+vdd\s+vss\s+vpw\s+vnw\s*$", text, re.M):
        raise BiasError(f"{path} holds no subcircuit {INVERTER.name} a y vdd vss vpw vnw")
    active = {NFET: [], PFET: []}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if len(fields) < 6:
            raise BiasError(f"unread device line in {path.name}: {line.strip()!r}")
        nodes, model, parameters = fields[1:5], fields[5], tuple(sorted(fields[6:]))
        for device, pattern in ((NFET, ["y", "a", "vss", "vpw"]), (PFET, ["vdd", "a", "y", "vnw"])):
            if model == KIT_PREFIX + device and nodes == pattern:
                active[device].append((fields[0].lower(), parameters))
    for device, matrix in ((NFET, INVERTER.nmos), (PFET, INVERTER.pmos)):
        found = active[device]
        if len(found) != matrix.columns:
            raise BiasError(f"{path.name} holds {len(found)} active {device}, not {matrix.columns}")
        if len({parameters for _, parameters in found}) != 1:
            raise BiasError(f"the active {device} of {path.name} differ in size or junction")
    renamed = re.sub(rf"\b{INVERTER.name}\b", name, text)
    return Extracted(renamed, active[NFET][0][0], active[PFET][0][0], len(active[NFET]), len(active[PFET]))


def reference_netlist(model=None, command="ilistack.bias"):
    """Text of the beta-multiplier reference, with a parameter for the resistor body's temperature factor.

    ngspice applies no temperature coefficient to the body of res_xhigh_po,
    so each segment's length is scaled by the kit's body factor, which an
    instance passes as body_factor.
    """
    model = model or xhigh_po.read_model()
    offset = model.length_offset
    body = RESISTOR_LENGTH - offset
    lines = [
        "* Beta-multiplier current reference, weak inversion, res_xhigh_po resistor",
        f"* written by {command} (reference_netlist); run the study rather than edit this file",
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
    model = model or xhigh_po.read_model()
    return xhigh_po.temperature_factor(model.body_tc1, model.body_tc2, model.body_tnom, temperature)


def reference_resistance(temperature, model=None):
    """Hand resistance of the reference's segments in series, with the body's temperature factor."""
    model = model or xhigh_po.read_model()
    hand = xhigh_po.hand_resistance(model, RESISTOR_DEVICE, RESISTOR_LENGTH, temperature)
    return RESISTOR_SEGMENTS * hand.total


# Decks

SWEEP_FIGURES = ["fixed_n_id", "fixed_n_gmbs", "fixed_p_id", "fixed_p_gmbs"]


def sweep_points(span):
    low, high = span
    count = round((high - low) / SWEEP_STEP) + 1
    return [round(low + k * SWEEP_STEP, 6) for k in range(count)]


def sweep_deck(wells, p_span=P_WELL_SWEEP, n_span=N_WELL_SWEEP):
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
dc vbn {p_span[0]} {p_span[1]} {SWEEP_STEP}
let n_channel = {probe('xn.xc1u1', NFET, 'id')}
let n_junction = {probe('xn.xc1u1', NFET, 'ibs')} + {probe('xn.xc1u1', NFET, 'ibd')}
{echo_loop('n_channel', 'n_channel')}
{echo_loop('n_junction', 'n_junction')}
dc vbp {n_span[0]} {n_span[1]} {SWEEP_STEP}
let p_channel = abs({probe('xp.xc1u1', PFET, 'id')})
let p_junction = abs({probe('xp.xc1u1', PFET, 'ibs')} + {probe('xp.xc1u1', PFET, 'ibd')})
{echo_loop('p_channel', 'p_channel')}
{echo_loop('p_junction', 'p_junction')}
.endc
"""]
    return "\n".join(lines)


def sweep_figures(p_span=P_WELL_SWEEP, n_span=N_WELL_SWEEP):
    names = list(SWEEP_FIGURES)
    for prefix, span in (("n_channel", p_span), ("n_junction", p_span), ("p_channel", n_span),
                         ("p_junction", n_span)):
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


def bias_deck(wells, extracted=None, junctions=None):
    """Deck of the replica, schematic and extracted, and of the six-inverter OTA at one well bias.

    The OTA's testbench is the sizing study's: ideal 10 pF loads, ideal well
    sources, inputs at VDD/2, and a copy with its outputs held at VDD/2 for Gm.
    With junctions, every inverter carries its well diodes, and the
    schematic replica reports each diode's current.
    """
    vpw, vnw = wells
    nmos, pmos = INVERTER.nmos, INVERTER.pmos
    cell, inside = INVERTER.name, ""
    if junctions:
        cell, inside = f"{INVERTER.name}_wells", "x0."
    circuits, control = [nauta_subckt(INVERTER, cell=cell)], []
    if junctions:
        circuits.append(wells_subckt(INVERTER.name, junctions, cell))
    lines, probes = replica_lines("rep", cell, f"{inside}xn.xc1u1", f"{inside}xp.xc1u1", nmos.columns, pmos.columns,
                                  wells)
    circuits.append(lines)
    control.append(probes)
    if junctions:
        control.append("".join(f"let rep_{junction.name} = {junction_probe('xrep', junction)}\n"
                               for junction in junctions)
                       + f"print {' '.join(f'rep_{junction.name}' for junction in junctions)}\n")
    if extracted is not None:
        circuits.append(extracted.text)
        extracted_cell = f"{INVERTER.name}_extracted"
        if junctions:
            circuits.append(wells_subckt(extracted_cell, junctions, f"{extracted_cell}_wells"))
            extracted_cell += "_wells"
        lines, probes = replica_lines("ext", extracted_cell, f"{inside}{extracted.nfet}", f"{inside}{extracted.pfet}",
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


def bias_figures(extracted, junctions=None):
    names = [f"rep_{name}" for name in REPLICA_FIGURES] + list(OTA_FIGURES)
    names += [f"rep_{junction.name}" for junction in junctions or ()]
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
    diodes: bool = False
    mismatch: bool = False
    seed: int = 1


def points():
    return [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]


def point_name(corner, temperature):
    return f"{corner}_{temperature:g}C"


def run_one(run):
    output = simulate(run.title, run.deck, list(run.figures), run.folder, run.corner, run.temperature,
                      passives=run.passives, diodes=run.diodes, mismatch=run.mismatch, seed=run.seed)
    return run.key, checked(output, run.figures)


def bias_runs(folder, corner, temperature, setting, wells, extracted, model, junctions=None):
    return [
        Run(("bias", corner, temperature, setting), f"replica and OTA {corner} {temperature:g} C {setting}",
            bias_deck(wells, extracted, junctions), tuple(bias_figures(extracted, junctions)),
            folder / f"bias_{setting}", corner, temperature, diodes=bool(junctions)),
        Run(("reference", corner, temperature, setting), f"reference {corner} {temperature:g} C {setting}",
            reference_deck(wells, temperature, model), tuple(reference_figures()), folder / f"reference_{setting}",
            corner, temperature, passives=True),
    ]


# Analysis

def read_sweep(figures, p_span=P_WELL_SWEEP, n_span=N_WELL_SWEEP):
    """Unit sweeps of one point as voltages and per-unit currents."""
    sweep = {}
    for prefix, span in (("n_channel", p_span), ("n_junction", p_span), ("p_channel", n_span),
                         ("p_junction", n_span)):
        sweep[prefix] = records(figures, prefix, len(sweep_points(span)))
    sweep["n_voltage"] = sweep_points(p_span)
    sweep["p_voltage"] = sweep_points(n_span)
    return sweep


def interpolate(voltages, values, voltage):
    """Value at a voltage by linear interpolation between sweep points."""
    if not voltages[0] - 1e-9 <= voltage <= voltages[-1] + 1e-9:
        raise BiasError(f"{voltage:g} V lies outside the sweep")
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
    raise BiasError(f"the kit has no {kind} bin for W = {w} um, L = {l} um")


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
            raise BiasError(f"{command[0]} is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise BiasError(f"{' '.join(command)} did not finish in 1800 s") from None
        if done.returncode != 0:
            tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
            raise BiasError(f"{' '.join(command)} failed ({done.returncode}): {tail}")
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
                raise BiasError(str(failure)) from None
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
