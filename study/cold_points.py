# Cold points, gain margin and the bias generator's proposal

import argparse
import json
import math
import re
import sys
from dataclasses import replace
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack import xhigh_po  # noqa: E402
from ilistack.bias import (HALF, INVERTER, LOAD, MIRROR_RATIO, NFET, PFET, PUMPED_N_WELL, PUMPED_P_WELL,  # noqa: E402
                           REFERENCE_UNITS, ROW_NAMES, SWEEP_STEP, TYPICAL, VDD, BiasError, Range, Run, bias_runs,
                           body_factor, closed, fixed_wells, interpolate, junction_hand, meets, plain, point_name,
                           points, prepare_extracted, probe, read_limits, read_sweep, reference_netlist, replica_lines,
                           restore, run_one, setting_figures, shown, solve_well, sweep_deck, sweep_figures,
                           unit_parameters)
from ilistack.record import commit, table  # noqa: E402
from ilistack.schematic import (KIT_PREFIX, NAUTA_GAIN_AND_GM, inverter_subckt, nauta_subckt,  # noqa: E402
                                nauta_testbench)
from ilistack.spice import (SimulationError, echo_loop, ngspice_version, records, run_parallel,  # noqa: E402
                            workers)
from ilistack.wells import (WellError, diode_subcircuit, junction_lines, junction_probe, read_junctions,  # noqa: E402
                            wells_subckt)

StudyError = BiasError

RUN_ROOT = ROOT / "build" / "study" / "cold_points"
REPORT = ROOT / "study" / "cold_points.md"
RESULT = ROOT / "study" / "cold_points.json"
RANGE_BUDGET = ROOT / "study" / "bias_range.json"
GDS = ROOT / "build" / "gds" / f"{INVERTER.name}.gds"
COMMAND = "python3 study/cold_points.py"
RANGE_NAMES = ("rails", "forward", "pumped")

# Forward limit: the well's junctions carry this share of the target channel current
SHARE = 0.10
FORWARD_SWEEP = 0.8

# Unit sweeps wide enough for the forward limit at -20 C and for 32 times the columns
P_SPAN = (PUMPED_P_WELL, FORWARD_SWEEP)
N_SPAN = (VDD - FORWARD_SWEEP, PUMPED_N_WELL)

# Open points against the matrix's columns
MULTIPLES = (1, 2, 4, 8, 16, 32)
DEVICE_BUDGET = 1500
UNITY_FLOOR_HZ = 10e3

# Gain margin over mismatch, seeds 1 to 40
SAMPLES = 40
GAIN_MARGIN_DB = 1.0
HELD_STEP = 0.0005

# Forward offsets of Inv3's and Inv6's wells from the others', in volts
OFFSETS = (0.0005, 0.001, 0.002)
OFFSET_POINT = ("sf", 85.0)
OFFSET_CHECK = 0.001

# Loop gain by finite differences of each well
WELL_STEP = 0.005
NET_GAIN_FLOOR = 0.5

# Bias generator
GENERATOR_DEVICES = 300
GENERATOR_SHARE = 0.15

# Second calculations and their bounds, each inside a factor of 2
DIODE_POINT = ("tt", 27.0)
DIODE_BIAS = 0.25
BOUNDS = {"diode": 1.2, "held_gain": 1.1, "unity": 1.3, "limit": 1.25, "offset": 1.25}


# Forward limit

def crossing(voltages, currents, level):
    """First voltage of a rising sweep at which the current reaches level, by log interpolation, or None."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise StudyError("a junction sweep needs at least two points and as many currents as voltages")
    for value in list(voltages) + list(currents) + [level]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"a junction sweep holds {value!r}, not a finite number")
    if level <= 0:
        raise StudyError(f"junction level {level!r} is not positive")
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise StudyError("a junction sweep's forward bias does not rise")
    if currents[0] >= level:
        return voltages[0]
    for k in range(1, len(voltages)):
        if currents[k] >= level:
            low, high = max(currents[k - 1], level * 1e-12), currents[k]
            fraction = math.log(level / low) / math.log(high / low)
            return voltages[k - 1] + fraction * (voltages[k] - voltages[k - 1])
    return None


def temperature_limits(limits):
    """The least forward limit of each well over the corners at each temperature.

    limits maps (corner, temperature) to {"p": volts, "n": volts}. A limit
    that the sweep did not reach is None and stands for the sweep's end, so
    any reached limit is lower.
    """
    found = {}
    for (corner, temperature), both in sorted(limits.items(), key=lambda item: (item[0][1], item[0][0])):
        entry = found.setdefault(temperature, {"p": None, "n": None, "p_corner": None, "n_corner": None})
        for side in ("p", "n"):
            value = both[side]
            if value is None:
                continue
            if entry[side] is None or value < entry[side]:
                entry[side], entry[f"{side}_corner"] = value, corner
    for temperature, entry in found.items():
        for side in ("p", "n"):
            if entry[side] is None:
                entry[side], entry[f"{side}_corner"] = FORWARD_SWEEP, None
    return found


def on_grid(limit):
    """A forward limit rounded down to the sweeps' step, so that the search's bound is a swept point."""
    return round(math.floor(limit / SWEEP_STEP + 1e-9) * SWEEP_STEP, 6)


def limited_range(limit):
    """The pumped rails with each well's forward bias held to its limit at one temperature."""
    return Range("limited", "pumped rails and the junction limit", (PUMPED_P_WELL, on_grid(limit["p"])),
                 (round(VDD - on_grid(limit["n"]), 6), PUMPED_N_WELL))


def refuse_past_limit(wells, limit):
    """Raise where a well lies past its forward limit."""
    p_bias, n_bias = wells[0], VDD - wells[1]
    if p_bias > limit["p"] + 1e-9:
        raise StudyError(f"vpw at {wells[0]:.4f} V lies past the p-well's forward limit of {limit['p']:.4f} V")
    if n_bias > limit["n"] + 1e-9:
        raise StudyError(f"vnw at {wells[1]:.4f} V lies past the n-well's forward limit of "
                         f"{VDD - limit['n']:.4f} V")


# Decks

def limit_deck(junctions):
    """Deck of the replica with its well diodes, each well swept forward with the other at its rail."""
    cell = f"{INVERTER.name}_wells"
    pw, nw = (next(j for j in junctions if j.name == name) for name in ("pw2dn", "nw2ps"))
    count = round(FORWARD_SWEEP / SWEEP_STEP) + 1
    return inverter_subckt(INVERTER) + wells_subckt(INVERTER.name, junctions, cell) + f"""
Vdd dd 0 {VDD}
Vpw pw 0 0
Vnw nw 0 {VDD}
x1 y y dd 0 pw nw {cell}
.control
save all {junction_probe('x1', pw)} {junction_probe('x1', nw)}
dc vpw 0 {FORWARD_SWEEP} {SWEEP_STEP}
let p_fet = -i(vpw)
let p_diode = {junction_probe('x1', pw)}
{echo_loop('p_fet', 'p_fet')}
{echo_loop('p_diode', 'p_diode')}
dc vnw {VDD - FORWARD_SWEEP:g} {VDD} {SWEEP_STEP}
let n_fet = i(vnw)
let n_diode = {junction_probe('x1', nw)}
{echo_loop('n_fet', 'n_fet')}
{echo_loop('n_diode', 'n_diode')}
.endc
""", count


def limit_figures(count):
    names = []
    for prefix in ("p_fet", "p_diode", "n_fet", "n_diode"):
        names += [f"{prefix}_count"] + [f"{prefix}_{k}" for k in range(count)]
    return names


def read_limit(figures, count, target):
    """Forward bias of each well at which its junctions carry SHARE of the target, and the sweeps."""
    biases = [round(k * SWEEP_STEP, 6) for k in range(count)]
    p_total = [a + b for a, b in zip(records(figures, "p_fet", count), records(figures, "p_diode", count))]

    # Sweep the n-well from its lowest voltage, so reverse the order to rise in forward bias
    n_fet = list(reversed(records(figures, "n_fet", count)))
    n_diode = list(reversed(records(figures, "n_diode", count)))
    n_total = [a + b for a, b in zip(n_fet, n_diode)]
    level = SHARE * target
    return {
        "p": crossing(biases, [abs(value) for value in p_total], level),
        "n": crossing(biases, [abs(value) for value in n_total], level),
        "sweep": {"bias": biases, "p_total": p_total, "p_diode": records(figures, "p_diode", count),
                  "n_total": n_total, "n_diode": n_diode},
    }


def diode_deck(junctions, cases):
    """Deck of the well diodes alone at given node voltages, read from each device.

    cases is a list of (label, {"vdd": v, "vpw": v, "vnw": v}, scale), and
    scale multiplies each junction's area and perimeter.
    """
    lines, names, control = [], [], []
    for label, nodes, scale in cases:
        for node, value in nodes.items():
            lines.append(f"V{label}{node} {label}{node} 0 {value:.6g}")
        placed = [replace(junction, anode="0" if junction.anode == "vss" else f"{label}{junction.anode}",
                          cathode="0" if junction.cathode == "vss" else f"{label}{junction.cathode}",
                          area=junction.area * scale, perimeter=junction.perimeter * scale)
                  for junction in junctions]
        lines += junction_lines(placed, prefix=label)
        for junction in placed:
            names.append(f"{label}_{junction.name}")
            control.append(f"let {names[-1]} = {junction_probe('', junction, prefix=label)}\n")
    return "\n".join(lines) + f"""
.control
op
{''.join(control)}print {' '.join(names)}
.endc
""", names


def loop_deck(wells, temperature, model):
    """Deck of the replica and the reference at the restored wells and at one step either side on each well."""
    vpw, vnw = wells
    factor = body_factor(temperature, model)
    circuits, control = [inverter_subckt(INVERTER), reference_netlist(model, COMMAND)], []
    steps = {"c": (0, 0), "pu": (WELL_STEP, 0), "pd": (-WELL_STEP, 0), "nu": (0, WELL_STEP), "nd": (0, -WELL_STEP)}
    for key, (dp, dn) in steps.items():
        lines, probes = replica_lines(f"r{key}", INVERTER.name, "xn.xc1u1", "xp.xc1u1", INVERTER.nmos.columns,
                                      INVERTER.pmos.columns, (vpw + dp, vnw + dn))
        circuits.append(lines)
        circuits.append(f"Vq{key} q{key} 0 {VDD}\nxq{key} q{key} 0 r{key}_pw r{key}_nw beta_reference"
                        f" body_factor={factor:.8g}\n")
        control.append(probes)
        control.append(f"let q{key}_current = {REFERENCE_UNITS['m2']} * {probe(f'xq{key}.xm2u1', NFET, 'id')}\n"
                       f"print q{key}_current\n")
    own_p, own_n = fixed_wells()
    circuits.append(f"Vqown qown 0 {VDD}\nVqownp qownp 0 {own_p}\nVqownn qownn 0 {own_n}\n"
                    f"xqown qown 0 qownp qownn beta_reference body_factor={factor:.8g}\n")
    control.append(f"let qown_current = {REFERENCE_UNITS['m2']} * {probe('xqown.xm2u1', NFET, 'id')}\n"
                   f"print qown_current\n")
    return "\n".join(circuits) + f"\n.control\nop\n{''.join(control)}.endc\n", list(steps)


def loop_figures(keys):
    names = ["qown_current"]
    for key in keys:
        names += [f"r{key}_channel_n", f"r{key}_vsp", f"q{key}_current"]
    return names


def held_deck(wells, extracted, offset=0.0):
    """Deck of the extracted OTA with its outputs held at VDD/2, for Gm, output conductance and the pair's share.

    With an offset, Inv3 and Inv6 sit on wells of their own, each that
    many volts further forward than the others'.
    """
    vpw, vnw = wells
    cell = f"{INVERTER.name}_extracted"
    crossed = offset != 0.0
    cross_wells = f"Vpwx pwx 0 {vpw + offset:.6g}\nVnwx nwx 0 {vnw - offset:.6g}\n" if crossed else ""
    ports = "pw nw pwx nwx" if crossed else "pw nw"
    return extracted.text + nauta_subckt(INVERTER, name="held_ota", cell=cell, probes=True,
                                         cross_wells=crossed) + f"""
Vdd dd 0 {VDD}
Vpw pw 0 {vpw}
Vnw nw 0 {vnw}
{cross_wells}Vcm cm 0 {HALF}
Vid id 0 0
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
Vod od 0 0
Eop op cm od 0 0.5
Eon on cm od 0 -0.5
xota inp inn op on dd 0 {ports} held_ota
.control
dc vid {-HELD_STEP} {HELD_STEP} {HELD_STEP}
let iod = i(eop) - i(eon)
let held_gm = (iod[2] - iod[0]) / {2 * HELD_STEP}
print held_gm
dc vod {-HELD_STEP} {HELD_STEP} {HELD_STEP}
let iout = i(eop) - i(eon)
let held_gout = -(iout[2] - iout[0]) / {2 * HELD_STEP}
let icross = i(v.xota.v3) - i(v.xota.v6)
let held_cross = (icross[2] - icross[0]) / {2 * HELD_STEP}
print held_gout held_cross
.endc
"""


HELD_FIGURES = ["held_gm", "held_gout", "held_cross"]


def held_figures(figures):
    """Gain and the margin of Inv3 and Inv6 to the latch point from one held run.

    Inv3 and Inv6 push current into the output that rises, so they make a
    negative conductance held_cross inside the net output conductance
    held_gout. The margin is the share by which they could grow before the
    net conductance reaches zero. A net conductance at or under zero is a
    latched sample: it has no gain and fails its margin.
    """
    gm, gout, cross = figures["held_gm"], figures["held_gout"], figures["held_cross"]
    if cross <= 0:
        raise StudyError(f"Inv3 and Inv6 give a conductance of {cross:g} S, not a negative one at the outputs")
    latched = gout <= 0
    gain = None if latched or gm <= 0 else gm / gout
    return {"gm": gm, "gout": gout, "cross": cross, "latched": latched,
            "gain_vv": gain, "gain": 20 * math.log10(gain) if gain else None,
            "margin": gout / cross}


def segmented_subckt(columns):
    """Inverter with off segments: columns of each device on the output, their sources behind an off switch."""
    name = f"{INVERTER.name}_segmented"
    lines = [f".subckt {name} a y vdd vss vpw vnw", f"x0 a y vdd vss vpw vnw {INVERTER.name}"]
    for device, count, source, off, body in ((NFET, columns["n"], "vss", "vss", "vpw"),
                                             (PFET, columns["p"], "vdd", "vdd", "vnw")):
        if count <= 0:
            continue
        inner = f"s{device[0]}"
        parameters = unit_parameters(device)
        for k in range(1, count + 1):
            lines.append(f"XS{device[0].upper()}{k} y a {inner} {body} {KIT_PREFIX}{device} {parameters}")
        lines.append(f"XW{device[0].upper()} {inner} {off} {source} {body} {KIT_PREFIX}{device} {parameters}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", name


AC_POINTS = 20


def unity_deck(columns):
    """Deck of the OTA at tt and 27 C with off segments on every inverter, for its unity-gain frequency."""
    text, cell = segmented_subckt(columns)
    vpw, vnw = fixed_wells()
    reads = ""
    for device, side in ((NFET, "n"), (PFET, "p")):
        if columns[side] > 0:
            path = f"xopen.x1.xs{device[0]}1"
            reads += (f"let segment_cdd_{device[0]} = {probe(path, device, 'cdd')}\n"
                      f"let segment_cgg_{device[0]} = {probe(path, device, 'cgg')}\n"
                      f"print segment_cdd_{device[0]} segment_cgg_{device[0]}\n")
    return nauta_subckt(INVERTER, cell=cell) + text + nauta_testbench(VDD, vpw, vnw, LOAD) + f"""
.control
op
{reads}{NAUTA_GAIN_AND_GM}ac dec {AC_POINTS} 1 1meg
let magnitude = abs(v(outp) - v(outn))
{echo_loop('magnitude', 'magnitude')}
.endc
"""


def unity_count():
    return AC_POINTS * 6 + 1


def unity_frequency(magnitudes):
    """Frequency in Hz at which the gain falls through 1, by log interpolation, or None."""
    frequencies = [10 ** (k / AC_POINTS) for k in range(len(magnitudes))]
    for k in range(1, len(magnitudes)):
        if magnitudes[k] <= 1 < magnitudes[k - 1]:
            a, b = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
            fraction = a / (a - b)
            return math.exp(math.log(frequencies[k - 1]) + fraction * math.log(frequencies[k] / frequencies[k - 1]))
    return None


# Runs

def first_runs(run_root, chosen, wells, junctions, budget):
    """Unit sweeps, forward-limit sweeps and the well diodes at the range budget's wells, at each point."""
    deck, count = limit_deck(junctions)
    runs = []
    for corner, temperature in chosen:
        folder = Path(run_root) / point_name(corner, temperature)
        runs.append(Run(("sweep", corner, temperature), f"wide well sweeps {corner} {temperature:g} C",
                        sweep_deck(wells, P_SPAN, N_SPAN), tuple(sweep_figures(P_SPAN, N_SPAN)), folder / "sweep",
                        corner, temperature))
        runs.append(Run(("limit", corner, temperature), f"forward limit {corner} {temperature:g} C", deck,
                        tuple(limit_figures(count)), folder / "limit", corner, temperature, diodes=True))
        settings = budget[(corner, temperature)]
        cases = [(name, {"vdd": VDD, "vpw": settings[name]["wells"][0], "vnw": settings[name]["wells"][1]}, 1)
                 for name in RANGE_NAMES]
        text, names = diode_deck(junctions, cases)
        runs.append(Run(("diodes", corner, temperature), f"well diodes {corner} {temperature:g} C", text,
                        tuple(names), folder / "diodes", corner, temperature, diodes=True))
    return runs, count


def second_runs(run_root, chosen, searched, extracted, junctions, model):
    """The replica and OTA at the limited range's wells, the loop gain, and the held OTA over mismatch."""
    runs = []
    for corner, temperature in chosen:
        folder = Path(run_root) / point_name(corner, temperature)
        wells = searched[(corner, temperature)]["wells"]
        runs += bias_runs(folder, corner, temperature, "limited", wells, extracted, model, junctions)
        text, keys = loop_deck(wells, temperature, model)
        runs.append(Run(("loop", corner, temperature), f"loop gain {corner} {temperature:g} C", text,
                        tuple(loop_figures(keys)), folder / "loop", corner, temperature, passives=True))
        held = held_deck(wells, extracted)
        runs.append(Run(("held", corner, temperature, 0), f"held OTA {corner} {temperature:g} C nominal", held,
                        tuple(HELD_FIGURES), folder / "held_nominal", corner, temperature))
        for seed in range(1, SAMPLES + 1):
            runs.append(Run(("held", corner, temperature, seed), f"held OTA {corner} {temperature:g} C seed {seed}",
                            held, tuple(HELD_FIGURES), folder / f"held_{seed}", corner, temperature, mismatch=True,
                            seed=seed))

        # Run the same samples with Inv3's and Inv6's wells offset forward
        for offset in OFFSETS:
            millivolts = f"{offset * 1e3:g}mV"
            text = held_deck(wells, extracted, offset)
            for seed in range(SAMPLES + 1):
                runs.append(Run(("offset", corner, temperature, offset, seed),
                                f"held OTA {corner} {temperature:g} C offset {millivolts} seed {seed}", text,
                                tuple(HELD_FIGURES), folder / f"offset_{millivolts}_{seed}", corner, temperature,
                                mismatch=seed > 0, seed=seed or 1))
    return runs


# Analysis

def read_budget(path=RANGE_BUDGET):
    """The range budget's target and its settings at each point, from its committed figures."""
    try:
        saved = json.loads(Path(path).read_text())
        result = saved["result"]
        budget = {(entry["corner"], entry["temperature"]): entry["settings"] for entry in result["points"]}
        target = result["target"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as failure:
        raise StudyError(f"cannot read the range budget's figures from {path}: {failure}") from None
    missing = [point for point in points() if point not in budget]
    if missing:
        raise StudyError(f"the range budget has no figures at {', '.join(point_name(*p) for p in missing)}")
    return target, budget, saved["run"]


def sweep_with_junction(sweep, side):
    """Voltages, per-unit channel and per-unit junction current of one side of a unit sweep."""
    if side == "p":
        return sweep["n_voltage"], sweep["n_channel"], sweep["n_junction"]
    return sweep["p_voltage"], sweep["p_channel"], sweep["p_junction"]


def columns_of(side):
    return INVERTER.nmos.columns if side == "p" else INVERTER.pmos.columns


def forward_bias(side, voltage):
    return voltage if side == "p" else VDD - voltage


def multiples(sweep, target, preferred):
    """Well, channel and junction current of each matrix at MULTIPLES of its columns, restoring the target."""
    rows = []
    for multiple in MULTIPLES:
        entry = {"multiple": multiple}
        for side in ("p", "n"):
            voltages, channel, junction = sweep_with_junction(sweep, side)
            count = multiple * columns_of(side)
            found = solve_well(voltages, [count * value for value in channel], target, voltages[0], voltages[-1],
                               preferred[0 if side == "p" else 1])
            within = found.reached
            voltage = found.voltage
            entry[side] = {
                "columns": count,
                "well": voltage if within else None,
                "needed": found.needed,
                "reached": within,
                "forward": forward_bias(side, voltage) if within else None,
                "channel": count * interpolate(voltages, channel, voltage),
                "junction": count * abs(interpolate(voltages, junction, voltage)) if within else None,
            }
        rows.append(entry)
    return rows


def loop_gains(figures, keys):
    """Change of ln(I_replica / (K I_ref)) with each well, with the reference on the replica's wells or its own."""
    gains = {}
    for side, up, down in (("p", "pu", "pd"), ("n", "nu", "nd")):
        replica = (math.log(figures[f"r{up}_channel_n"]) - math.log(figures[f"r{down}_channel_n"])) / (2 * WELL_STEP)
        reference = (math.log(figures[f"q{up}_current"]) - math.log(figures[f"q{down}_current"])) / (2 * WELL_STEP)
        shared = replica - reference
        gains[side] = {"replica": replica, "reference": reference, "shared": shared, "own": replica,
                       "ratio": shared / replica if replica else None}
        gains[side]["own_wells_needed"] = gains[side]["ratio"] is None or gains[side]["ratio"] < NET_GAIN_FLOOR
    gains["reference_current"] = figures["qc_current"]
    gains["own_reference_current"] = figures["qown_current"]
    return gains


def least(values, key):
    """The entry with the least key, the first of equals, or None for none."""
    best = None
    for value in values:
        if key(value) is None:
            continue
        if best is None or key(value) < key(best):
            best = value
    return best


def sample_summary(samples, row_low):
    """Worst gain and least margin over the mismatch samples of one point; a latched sample fails both."""
    latched = sum(1 for sample in samples if sample["latched"])
    gains = [sample["gain"] for sample in samples if sample["gain"] is not None]
    margins = [sample["margin"] for sample in samples]
    worst_gain = None if latched or not gains else min(gains)
    return {
        "count": len(samples),
        "latched": latched,
        "worst_gain": worst_gain,
        "mean_gain": sum(gains) / len(gains) if gains else None,
        "least_margin": min(margins) if margins else None,
        "holds": worst_gain is not None and worst_gain >= row_low + GAIN_MARGIN_DB,
    }



def study(run_root, chosen=None, extracted=None, junctions=None, worker_count=None):
    """Find the forward limits, search the limited range, and run the OTA, the loop and the mismatch samples."""
    chosen = list(chosen or points())
    if TYPICAL not in chosen:
        raise StudyError("the typical point sets the target and must be run")
    model = xhigh_po.read_model()
    rows = read_limits()
    wells = fixed_wells()
    target, budget, budget_run = read_budget()

    print(f"first pass: wide unit sweeps, forward-limit sweeps and well diodes, {len(chosen)} points", flush=True)
    runs, count = first_runs(run_root, chosen, wells, junctions, budget)
    first = run_parallel(run_one, runs, worker_count)

    # Set each temperature's forward limit from its least corner
    limits = {}
    for corner, temperature in chosen:
        found = read_limit(first[("limit", corner, temperature)], count, target)
        limits[(corner, temperature)] = found
    by_temperature = temperature_limits({point: {"p": found["p"], "n": found["n"]}
                                         for point, found in limits.items()})
    for temperature, limit in sorted(by_temperature.items()):
        print(f"forward limit at {temperature:g} C: p-well {limit['p']:.4f} V, n-well {limit['n']:.4f} V", flush=True)

    # Search the limited range at each point
    searched = {}
    for corner, temperature in chosen:
        sweep = read_sweep(first[("sweep", corner, temperature)], P_SPAN, N_SPAN)
        window = limited_range(by_temperature[temperature])
        found = restore(sweep, target, window, wells)
        found["wells"] = (found["p_well"], found["n_well"])
        refuse_past_limit(found["wells"], by_temperature[temperature])
        searched[(corner, temperature)] = found

    runs = second_runs(run_root, chosen, searched, extracted, junctions, model)
    print(f"second pass: replica, OTA, reference, loop gain and {SAMPLES} mismatch samples a point at "
          f"{len(OFFSETS) + 1} offsets, {len(runs)} runs", flush=True)
    later = run_parallel(run_one, runs, worker_count)

    result = {"target": target, "wells": list(wells), "share": SHARE, "budget_run": budget_run,
              "junctions": [{"name": j.name, "anode": j.anode, "cathode": j.cathode, "model": j.model,
                             "area": j.area, "perimeter": j.perimeter} for j in junctions],
              "limits": {f"{temperature:g}": limit for temperature, limit in sorted(by_temperature.items())},
              "points": []}
    for corner, temperature in chosen:
        point = (corner, temperature)
        sweep = read_sweep(first[("sweep", corner, temperature)], P_SPAN, N_SPAN)
        diodes = first[("diodes", corner, temperature)]
        found = searched[point]
        setting = setting_figures(later[("bias", corner, temperature, "limited")], found["wells"], target, rows,
                                  later[("reference", corner, temperature, "limited")], extracted)
        setting.update({key: value for key, value in found.items() if key != "wells"})
        setting["span"] = list(found["span"]) if found["span"] else None
        setting["closed"] = closed(setting)
        setting["diodes"] = {junction.name: later[("bias", corner, temperature, "limited")][f"rep_{junction.name}"]
                             for junction in junctions}
        account_junctions(setting, rows)
        samples = [held_figures(later[("held", corner, temperature, seed)]) for seed in range(1, SAMPLES + 1)]
        limit = limits[point]
        entry = {
            "corner": corner, "temperature": temperature,
            "limit": {"p": limit["p"], "n": limit["n"]},
            "budget_diodes": {name: {junction.name: diodes[f"{name}_{junction.name}"] for junction in junctions}
                              for name in RANGE_NAMES},
            "limited": setting,
            "loop": loop_gains(later[("loop", corner, temperature)], ["c", "pu", "pd", "nu", "nd"]),
            "held_nominal": held_figures(later[("held", corner, temperature, 0)]),
            "samples": samples,
            "mismatch": sample_summary(samples, rows["gain"].low),
            "offsets": [offset_figures(later, corner, temperature, offset, rows) for offset in OFFSETS],
            "multiples": None if setting["closed"] else multiples(sweep, target, wells),
        }
        result["points"].append(entry)
    return result, len(first) + len(later)


def offset_figures(done, corner, temperature, offset, rows):
    """The held OTA's nominal figures and mismatch summary with Inv3's and Inv6's wells offset."""
    samples = [held_figures(done[("offset", corner, temperature, offset, seed)]) for seed in range(1, SAMPLES + 1)]
    return {"offset": offset, "nominal": held_figures(done[("offset", corner, temperature, offset, 0)]),
            "mismatch": sample_summary(samples, rows["gain"].low)}


def account_junctions(setting, rows):
    """Add the six inverters' well diodes to the OTA's well and supply currents, and judge power again.

    The diodes hang on buffers, so the ideal sources do not carry their
    current. The p-well diode and the substrate diode of the deep n-well
    meet vdd, and the n-well diode meets vnw.
    """
    ota, diodes = setting["ota"], setting["diodes"]
    vpw, vnw = setting["wells"]
    well_p = ota["well_p"] + 6 * diodes["pw2dn"]
    well_n = ota["well_n"] - 6 * diodes["nw2ps"]
    supply = ota["supply_power"] * 1e-9 / VDD - 6 * (diodes["pw2dn"] + diodes["ps2dn"])
    ota["junction_p"], ota["junction_n"] = well_p, well_n
    ota["supply_power"] = VDD * supply * 1e9
    ota["well_power"] = (abs(vpw * well_p) + abs(vnw * well_n)) * 1e9
    ota["power"] = ota["supply_power"] + ota["well_power"]
    setting["rows"]["power"] = meets(rows["power"], ota["power"])


# Open points

def segment_choice(rows, diodes, target):
    """The fewest columns of each matrix that restore the target with its junctions under SHARE of it.

    rows are the multiples of one point, diodes the well diodes' current at
    each multiple's wells. Each side is judged apart, since each matrix has
    its own well.
    """
    choice = {}
    for side in ("p", "n"):
        chosen = None
        for row in rows:
            entry = row[side]
            if not entry["reached"] or entry["junction"] is None:
                continue
            total = entry["junction"] + abs(diodes.get((row["multiple"], side), 0.0))
            if total <= SHARE * target and (chosen is None or row["multiple"] < chosen):
                chosen = row["multiple"]
        choice[side] = chosen
    return choice


def segment_devices(choice):
    """Devices of the OTA after extraction with binary segments of each matrix and one switch a segment."""
    per_inverter = INVERTER.nmos.columns + INVERTER.pmos.columns + 4
    extra = {"p": 0, "n": 0}
    switches = 0
    for side in ("p", "n"):
        multiple = choice[side]
        if multiple is None:
            return None, None
        extra[side] = (multiple - 1) * columns_of(side)
        switches += int(round(math.log2(multiple)))
    return 6 * (per_inverter + extra["p"] + extra["n"] + switches), extra


def fitting_segment(device_budget=DEVICE_BUDGET):
    """The most pfet columns one segment and its switch can add to each inverter within the device budget."""
    per_inverter = INVERTER.nmos.columns + INVERTER.pmos.columns + 4
    return max(0, device_budget // 6 - per_inverter - 1)


def third_runs(run_root, result, junctions):
    """Well diodes at the multiples' wells of each open point, and the OTA's unity-gain frequency with off segments."""
    runs = []
    for entry in result["points"]:
        if entry["multiples"] is None:
            continue
        cases = []
        for row in entry["multiples"]:
            for side in ("p", "n"):
                well = row[side]["well"]
                if well is None:
                    continue
                nodes = {"vdd": VDD, "vpw": well if side == "p" else 0.0, "vnw": well if side == "n" else VDD}
                cases.append((f"m{row['multiple']}{side}", nodes, row["multiple"]))
        if cases:
            text, names = diode_deck(junctions, cases)
            folder = Path(run_root) / point_name(entry["corner"], entry["temperature"])
            runs.append(Run(("multiples", entry["corner"], entry["temperature"]),
                            f"well diodes at multiples {entry['corner']} {entry['temperature']:g} C", text,
                            tuple(names), folder / "multiples", entry["corner"], entry["temperature"], diodes=True))
    return runs


def unity_runs(run_root, segments):
    runs = []
    for name, columns in segments.items():
        runs.append(Run(("unity", name), f"unity-gain frequency with {name} segments", unity_deck(columns),
                        tuple(unity_names(columns)), Path(run_root) / "unity" / name, *TYPICAL))
    return runs


def unity_names(columns):
    names = ["gm_ota", "gain_ota", "magnitude_count"] + [f"magnitude_{k}" for k in range(unity_count())]
    return names + [f"segment_{kind}_{device[0]}" for device, side in ((NFET, "n"), (PFET, "p"))
                    if columns[side] > 0 for kind in ("cdd", "cgg")]


# Second calculations

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def diode_parameters(model, folder=None):
    """IV parameters of one of the kit's diode subcircuits."""
    body = diode_subcircuit(model, folder)
    values = {}
    for name in ("js", "jsw", "n", "xti", "eg", "tref"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", body, re.M)
        if match is None:
            raise StudyError(f"{model} gives no {name}")
        values[name] = float(match.group(1))
    return values


def diode_law(parameters, area, perimeter, voltage, temperature):
    """Forward current of a well diode by the SPICE diode law, area in um2 and perimeter in um as the kit reads them."""
    kelvin, nominal = temperature + 273.15, parameters["tref"] + 273.15
    emission = parameters["n"]
    thermal = BOLTZMANN * kelvin / CHARGE
    ratio = kelvin / nominal
    saturation = (parameters["js"] * area + parameters["jsw"] * perimeter) * ratio ** (parameters["xti"] / emission) \
        * math.exp((ratio - 1) * parameters["eg"] / (emission * thermal))
    return saturation * (math.exp(voltage / (emission * thermal)) - 1)


def second_calculations(result, checks_input, junctions):
    """Each kind of new figure against a hand calculation or a second simulation, at one point."""
    by_point = {(entry["corner"], entry["temperature"]): entry for entry in result["points"]}
    checks = {}

    # Well diode by the diode law
    pw = next(j for j in junctions if j.name == "pw2dn")
    hand = diode_law(diode_parameters(pw.model), pw.area, pw.perimeter, DIODE_BIAS, DIODE_POINT[1])
    simulated = checks_input["diode"]
    checks["diode"] = {"point": list(DIODE_POINT), "bias": DIODE_BIAS, "hand": hand, "simulated": simulated,
                       "ratio": hand / simulated if simulated else None}

    # Junction current at the p-well's forward limit by BSIM4's diode law
    entry = by_point.get(TYPICAL)
    if entry and entry["limit"]["p"] is not None:
        bias = entry["limit"]["p"]
        fets = INVERTER.nmos.columns * junction_hand(TYPICAL[1], bias)
        diode = diode_law(diode_parameters(pw.model), pw.area, pw.perimeter, bias - VDD, TYPICAL[1])
        level = SHARE * result["target"]
        checks["limit"] = {"bias": bias, "hand": fets + diode, "simulated": level, "ratio": (fets + diode) / level}

    # Held gain against the open copy's transfer function
    if entry:
        held = entry["held_nominal"]["gain_vv"]
        open_gain = entry["limited"]["ota"]["gain_vv"]
        checks["held_gain"] = {"hand": open_gain, "simulated": held,
                               "ratio": held / open_gain if held and open_gain else None}

    # Gain rise with Inv3's and Inv6's wells offset, from the replica's well slopes
    entry = by_point.get(OFFSET_POINT)
    if entry:
        checks["offset"] = offset_check(entry, OFFSET_CHECK)

    # Unity-gain frequency with off segments from the added device capacitance
    unity = checks_input.get("unity")
    if unity:
        checks["unity"] = unity
    return checks


def offset_check(entry, offset):
    """Gain rise in dB from offsetting Inv3's and Inv6's wells, by hand against the held OTA's.

    Inv3's and Inv6's conductance grows by the offset times the replica's
    slopes of ln(I) with both wells, and it cancels that much more of the
    net output conductance.
    """
    base = entry["held_nominal"]
    moved = next(item["nominal"] for item in entry["offsets"] if item["offset"] == offset)
    growth = offset * (abs(entry["loop"]["p"]["replica"]) + abs(entry["loop"]["n"]["replica"]))
    net = base["gout"] - growth * base["cross"]
    if net <= 0 or base["gain"] is None or moved["gain"] is None:
        return {"point": [entry["corner"], entry["temperature"]], "offset": offset, "growth": growth,
                "hand": None, "simulated": None, "ratio": None}
    hand = 20 * math.log10(base["gm"] / net) - base["gain"]
    simulated = moved["gain"] - base["gain"]
    return {"point": [entry["corner"], entry["temperature"]], "offset": offset, "growth": growth, "hand": hand,
            "simulated": simulated, "ratio": simulated / hand if hand else None}


def within(ratio, bound):
    return ratio is not None and 1 / bound <= ratio <= bound


def check_verdicts(checks):
    """Whether each second calculation lies inside its bound. One that did not run is not."""
    return {name: name in checks and within(checks[name]["ratio"], BOUNDS[name]) for name in BOUNDS}


def unity_check(base, segmented, columns):
    """Unity-gain frequency with off segments, from the base run's capacitance and the segments' own.

    Each output holds the drains of three inverters and the gates of two,
    so the segments add three times their drain capacitance and twice their
    gate capacitance to it.
    """
    if base["frequency"] is None or segmented["frequency"] is None:
        return None
    estimate = segment_frequency(base, segmented, columns)
    return {**estimate, "simulated": segmented["frequency"], "ratio": segmented["frequency"] / estimate["hand"]}


def segment_frequency(base, capacitances, columns):
    """Unity-gain frequency with off segments, from the base run and one off column's capacitances."""
    gm = base["gm"]
    capacitance = gm / (2 * math.pi * base["frequency"])
    added = 0.0
    for device, side in ((NFET, "n"), (PFET, "p")):
        count = columns[side]
        if count > 0:
            added += count * (3 * abs(capacitances[f"segment_cdd_{device[0]}"])
                              + 2 * abs(capacitances[f"segment_cgg_{device[0]}"]))
    return {"capacitance": capacitance, "added": added, "hand": gm / (2 * math.pi * (capacitance + added))}


# Proposal

# Device allowance of the generator, by block. The replica is the OTA's
# inverter at an eighth of its columns with one dummy column at each end.
REPLICA_SCALE = 8
ALLOWANCE = (
    ("replica inverter", "14 nfet and 9 pfet columns and 4 dummies", 27),
    ("beta-multiplier reference", "8 + 32 nfet and 6 + 6 pfet units, 10 resistor segments", 62),
    ("two 0.3 V comparators", "inverter-based, 12 devices each", 24),
    ("ring oscillator", "5 starved inverter stages and a 2-device mirror from the reference", 17),
    ("two charge pumps", "6 cross-coupled stages of 2 devices and 2 MiM capacitors each", 48),
    ("clock gates", "one per pump", 4),
    ("forward clamps", "a diode-connected pair on each well", 4),
    ("start-up", "a pull-up and its release", 4),
)
PUMP_STAGES = 6
PUMP_CAPACITANCE = 100e-15
RING_STAGES = 5
RING_CAPACITANCE = 20e-15
RING_FREQUENCY = 10e3
COMPARATOR_CURRENT = 1e-9


def power_budget(result):
    """The generator's power at the typical point, by block, against GENERATOR_SHARE of the OTA's."""
    by_point = {(entry["corner"], entry["temperature"]): entry for entry in result["points"]}
    typical = by_point[TYPICAL]["limited"]
    ota = typical["ota"]["power"]
    reference = VDD * typical["reference"]["supply"] * 1e9
    replica = VDD * result["target"] / REPLICA_SCALE * 1e9

    # Pumps deliver each well's current through (stages + 1) times their input current
    wells = typical["ota"]
    pump = VDD * (PUMP_STAGES + 1) * (abs(wells["junction_p"]) + abs(wells["junction_n"])) * 1e9
    switching = 2 * PUMP_STAGES * PUMP_CAPACITANCE * VDD * VDD * RING_FREQUENCY * 1e9
    ring = RING_STAGES * RING_CAPACITANCE * VDD * VDD * RING_FREQUENCY * 1e9
    comparators = 2 * VDD * COMPARATOR_CURRENT * 1e9
    items = [
        ("reference", reference, "simulated, its supply current at tt and 27 C"),
        ("replica", replica, f"the target over {REPLICA_SCALE}"),
        ("comparators", comparators, f"two at {COMPARATOR_CURRENT * 1e9:g} nA each"),
        ("ring oscillator", ring,
         f"{RING_STAGES} stages of {RING_CAPACITANCE * 1e15:g} fF at {RING_FREQUENCY / 1e3:g} kHz"),
        ("pump currents", pump, f"the OTA's well currents at tt times {PUMP_STAGES + 1}"),
        ("pump switching", switching, f"2 x {PUMP_STAGES} stages of {PUMP_CAPACITANCE * 1e15:g} fF at "
                                      f"{RING_FREQUENCY / 1e3:g} kHz"),
    ]
    total = sum(value for _, value, _ in items)
    return {"ota": ota, "limit": GENERATOR_SHARE * ota, "items": items, "total": total,
            "holds": total <= GENERATOR_SHARE * ota}


def swing(result):
    """Range of each well over the points the limited range closes, and the current its rail carries there."""
    closed_entries = [entry for entry in result["points"] if entry["limited"]["closed"]]
    chosen = closed_entries or result["points"]
    wells = [entry["limited"]["wells"] for entry in chosen]
    currents = [(entry["limited"]["ota"]["junction_p"], entry["limited"]["ota"]["junction_n"]) for entry in chosen]
    return {
        "vpw": (min(w[0] for w in wells), max(w[0] for w in wells)),
        "vnw": (min(w[1] for w in wells), max(w[1] for w in wells)),
        "p_current": (min(c[0] for c in currents), max(c[0] for c in currents)),
        "n_current": (min(c[1] for c in currents), max(c[1] for c in currents)),
        "points": len(chosen),
    }


def expected(entry):
    """Whether the generator is expected to close a point.

    Its loop holds the replica at ten times a reference on wells of its own,
    so the limited range must let both matrices meet at VDD/2 at that
    current, and the OTA must meet all five every-point rows at the limited
    range's bias, which holds the target instead.
    """
    span = entry["limited"]["span"]
    current = MIRROR_RATIO * entry["loop"]["own_reference_current"]
    followed = span is not None and span[0] <= current <= span[1]
    return followed and all(entry["limited"]["rows"].values())


# Report

def label(point):
    corner, temperature = point
    return f"{corner} at {temperature:g} C"


def number(value, digits=3, scale=1.0):
    return "none" if value is None else f"{value * scale:.{digits}g}"


def fixed(value, digits=3, scale=1.0):
    return "none" if value is None else f"{value * scale:.{digits}f}"


def yes(flag):
    return "yes" if flag else "no"


def rows_text(rows):
    return ", ".join(name for name in ROW_NAMES if rows[name]) or "none"


def write_report(saved, rows):
    result, run, checks = saved["result"], saved["run"], saved["checks"]
    verdicts = check_verdicts(checks)
    budget_run = result["budget_run"]
    points_ = result["points"]
    target = result["target"]
    out = []
    out.append("# Cold points, gain margin and the bias generator's proposal\n")
    out.append(f"Generated by `{run['command']}` on {run['date']} at commit {run['commit']} with ngspice "
               f"{run['ngspice']}, {run['runs']} runs on {run['workers']} workers. Write it again from "
               f"`study/cold_points.json` with `{run['command']} --report-only`.\n")
    out.append("This study is the second part of the first recorded attempt at the corners. It adds the wells' own "
               "diodes to the replica and the OTA, limits each well's forward bias by the current its junctions "
               "carry, searches the wells again within that limit and the pumped rails, and measures the OTA's "
               f"gain over {SAMPLES} mismatch samples at every point. The range budget's figures come from its run at "
               f"commit {budget_run['commit']} (`{budget_run['command']}`, {budget_run['date']}). The target is the "
               f"range budget's, the replica's channel current at tt and 27 C, {target * 1e9:.3f} nA.\n")

    # Well diodes
    out.append("## Well diodes\n")
    out.append("The body-biased inverter has three well junctions besides its transistors' own. The areas and "
               "perimeters are read from the built `matched_inverter` GDS.\n")
    out.append(table(["Junction", "Anode", "Cathode", "Kit subcircuit", "Area (um2)", "Perimeter (um)"],
                     [[j["name"], j["anode"], j["cathode"], f"`{j['model']}`", f"{j['area']:.1f}",
                       f"{j['perimeter']:.1f}"] for j in result["junctions"]]) + "\n")
    out.append("The p-well meets the deep n-well and its n-well ring, both at vdd (`pw2dn`). The substrate meets the "
               "deep n-well and the ring's outer edge (`ps2dn`). The pfets' n-well, vnw, meets the substrate "
               "(`nw2ps`). The kit's continuous models, which the project loads, have no n-well to substrate diode, "
               "so `nw2ps` is counted as a substrate to deep n-well diode of the n-well's area and perimeter. That "
               "model is the same p-substrate to n-type junction, deeper, and it leaks more per area than the "
               "n-well model of the kit's older model tree, so the count errs high.\n")
    out.append("The kit's diode subcircuits hold a series resistance of 900e-12 ohm divided by the area in um2, "
               "2e-13 ohm for the p-well. A voltage source that drives one directly then reads a current lost in "
               "rounding, microamperes either way in a trial at tt and 27 C. Each diode therefore hangs on "
               "voltage-controlled buffers of its nodes, its current is read from the device, and the study adds "
               "the six inverters' diode currents to the OTA's well and supply currents.\n")
    table_rows = []
    for entry in points_:
        cells = [label((entry["corner"], entry["temperature"]))]
        for name in ("pw2dn", "nw2ps"):
            cells += [number(entry["budget_diodes"][setting][name], 3, 1e12) for setting in RANGE_NAMES]
        cells.append(number(max(abs(entry["budget_diodes"][s]["ps2dn"]) for s in RANGE_NAMES), 3, 1e12))
        table_rows.append(cells)
    out.append("Forward current of each diode of one inverter at the range budget's restored wells, in pA. A "
               "negative figure is a reverse current.\n")
    out.append(table(["Point", "pw2dn rails", "pw2dn forward", "pw2dn pumped", "nw2ps rails", "nw2ps forward",
                      "nw2ps pumped", "ps2dn, largest reverse"], table_rows) + "\n")

    # Forward limit
    out.append("## Forward limit set by current\n")
    out.append(f"At each point the replica with its well diodes sweeps one well forward while the other sits at its "
               f"rail, and the limit is the forward bias at which that well's junctions, sources, drains and well "
               f"diode together, carry {SHARE:.0%} of the target, {SHARE * target * 1e9:.3f} nA. Each temperature "
               f"takes the least limit over its five corners.\n")
    out.append(table(["Temperature", "p-well forward limit (V)", "set at", "n-well forward limit (V)", "set at"],
                     [[f"{float(t):g} C", f"{limit['p']:.4f}", limit["p_corner"] or "sweep end",
                       f"{limit['n']:.4f}", limit["n_corner"] or "sweep end"]
                      for t, limit in result["limits"].items()]) + "\n")
    out.append("The range budget's forward range allowed 0.45 V on either well. The limits above are what the "
               "junctions allow. The search then takes each well between its pumped rail, -0.3 V for vpw and 1.2 V "
               "for vnw, and its forward limit at the point's temperature.\n")
    out.append(OTA_TABLE_TEXT)
    table_rows = []
    for entry in points_:
        setting = entry["limited"]
        ota = setting["ota"]
        budget_closed = saved["budget"][point_name(entry["corner"], entry["temperature"])]
        table_rows.append([
            label((entry["corner"], entry["temperature"])), fixed(setting["wells"][0]), fixed(setting["wells"][1]),
            fixed(setting["replica"]["channel_n"] / target, 3), fixed(setting["replica"]["vsp"], 4),
            number(ota["junction_p"], 3, 1e9), number(ota["junction_n"], 3, 1e9), yes(setting["closed"]),
            f"{number(ota['gm'], 3)}", fixed(ota["gain"], 2), fixed(ota["noise"], 1), fixed(ota["power"], 1),
            rows_text(setting["rows"]), budget_closed])
    out.append(table(["Point", "vpw (V)", "vnw (V)", "Current / target", "Switching point (V)",
                      "p-well current (nA)", "n-well current (nA)", "Closed", "Gm (uS)", "Gain (dB)",
                      "Noise (nV/rtHz)", "Power (nW)", "Rows met", "Range budget: closed by"], table_rows) + "\n")
    summary = saved["summary"]
    out.append(f"The limited range closes {summary['closed']} of 15 points, and the OTA meets all five every-point "
               f"rows at {summary['all_rows']}. The range budget closed {summary['budget_closed']['rails']} within "
               f"the rails, {summary['budget_closed']['forward']} with forward bias up to 0.45 V and "
               f"{summary['budget_closed']['pumped']} with pumped rails, and its rows held at "
               f"{summary['budget_rows']['rails']}, {summary['budget_rows']['forward']} and "
               f"{summary['budget_rows']['pumped']}. The power column counts the supply, the well sources and the "
               "well diodes of all six inverters.\n")

    # Open points
    out.append("## What stays open\n")
    open_entries = [entry for entry in points_ if entry["multiples"] is not None]
    if not open_entries:
        out.append("The limited range closes every point.\n")
    for entry in open_entries:
        point = (entry["corner"], entry["temperature"])
        out.append(f"### {label(point)}\n")
        table_rows = []
        for row in entry["multiples"]:
            cells = [f"{row['multiple']}"]
            for side in ("p", "n"):
                item = row[side]
                diode = saved["open"][point_name(*point)]["diodes"].get(f"{row['multiple']}{side}")
                cells += [str(item["columns"]), fixed(item["well"]) if item["well"] is not None else
                          f"needs {fixed(item['needed'])}" if item["needed"] is not None else "out of reach",
                          number(item["channel"], 3, 1e9),
                          number(None if item["junction"] is None else item["junction"] + abs(diode or 0.0), 3, 1e9)]
            table_rows.append(cells)
        out.append("Channel and junction current, in nA, of each matrix at the well that restores the target, "
                   "against its columns. The junction current holds the transistors' source and drain junctions "
                   "and the well diode, scaled with the columns.\n")
        out.append(table(["Multiple", "nfet columns", "vpw (V)", "nfet channel", "p-well junctions", "pfet columns",
                          "vnw (V)", "pfet channel", "n-well junctions"], table_rows) + "\n")
        info = saved["open"][point_name(*point)]
        best = info["best"]
        out.append("Best figure of each every-point row at this point over the range budget's four biases and the "
                   f"limited range: Gm {best['gm']['figure']:.3f} uS ({best['gm']['setting']}), gain "
                   f"{fixed(best['gain']['figure'], 2)} dB ({best['gain']['setting']}), phase margin "
                   f"{fixed(best['phase_margin']['figure'], 1)} deg ({best['phase_margin']['setting']}), noise "
                   f"{fixed(best['noise']['figure'], 1)} nV/rtHz ({best['noise']['setting']}), power "
                   f"{fixed(best['power']['figure'], 1)} nW ({best['power']['setting']}).\n")
        out.append(info["segments_text"] + "\n")

    out.append(saved["unity_text"] + "\n")

    # Gain margin
    out.append("## Gain margin over mismatch\n")
    out.append(f"The OTA built from six extracted inverters runs at each point's limited-range wells with its "
               f"outputs held at VDD/2, once without mismatch and once for each of {SAMPLES} seeds with the kit's "
               "mismatch on every device. The gain is Gm over the net differential output conductance, which is the "
               "gain that a feedback loop sees about the balanced outputs, and an open copy would instead read the "
               "gain at whatever output offset the sample leaves. The margin is the share by which Inv3 and Inv6 "
               "could grow before the net output conductance reaches zero and the pair latches. A sample at or past "
               "that point reads as latched, with no gain and a failing margin.\n")
    table_rows = []
    for entry in points_:
        summary_ = entry["mismatch"]
        table_rows.append([label((entry["corner"], entry["temperature"])), fixed(entry["held_nominal"]["gain"], 2),
                           fixed(summary_["mean_gain"], 2), fixed(summary_["worst_gain"], 2),
                           str(summary_["latched"]), fixed(entry["held_nominal"]["margin"] * 100, 2),
                           fixed(summary_["least_margin"] * 100, 2), yes(summary_["holds"])])
    out.append(table(["Point", "Gain, nominal (dB)", f"Mean of {SAMPLES} (dB)", f"Worst of {SAMPLES} (dB)",
                      "Latched", "Margin, nominal (%)", "Least margin (%)",
                      f"Worst at least {rows['gain'].low + GAIN_MARGIN_DB:g} dB"], table_rows) + "\n")
    out.append(saved["gain_text"] + "\n")
    out.append(f"The same {SAMPLES} samples run again with Inv3 and Inv6 on wells of their own, each offset forward of "
               "vpw and vnw by the same amount, vpw raised and vnw lowered. Worst gain of the samples in dB and least "
               "margin in percent at each offset, with the count of latched samples.\n")
    header = ["Point"] + [f"Worst, {offset * 1e3:g} mV" for offset in (0.0,) + OFFSETS] \
        + [f"Least margin, {offset * 1e3:g} mV" for offset in (0.0,) + OFFSETS] + ["Latched"]
    table_rows = []
    for entry in points_:
        summaries = [entry["mismatch"]] + [item["mismatch"] for item in entry["offsets"]]
        table_rows.append([label((entry["corner"], entry["temperature"]))]
                          + [fixed(item["worst_gain"], 2) for item in summaries]
                          + [fixed(item["least_margin"] * 100, 2) for item in summaries]
                          + [str(sum(item["latched"] for item in summaries))])
    out.append(table(header, table_rows) + "\n")
    out.append(saved["offset_text"] + "\n")

    # Proposal
    out.append("## Proposal for the bias generator\n")
    out.append(saved["proposal_text"] + "\n")
    table_rows = []
    for entry in points_:
        loop = entry["loop"]
        table_rows.append([label((entry["corner"], entry["temperature"])), fixed(loop["p"]["replica"], 2),
                           fixed(loop["p"]["reference"], 2), fixed(loop["p"]["ratio"], 2),
                           fixed(loop["n"]["replica"], 2), fixed(loop["n"]["reference"], 2),
                           fixed(loop["n"]["ratio"], 2),
                           yes(loop["p"]["own_wells_needed"] or loop["n"]["own_wells_needed"]),
                           yes(entry["expected"])])
    out.append("Change of ln(I) per volt of each well at the limited range's wells, for the replica and for the "
               "reference on the replica's wells. The ratio is the net gain of the current loop with the reference "
               "on the replica's wells over its gain with the reference on wells of its own.\n")
    out.append(table(["Point", "Replica, vpw (1/V)", "Reference, vpw (1/V)", "Ratio, vpw", "Replica, vnw (1/V)",
                      "Reference, vnw (1/V)", "Ratio, vnw", "Reference needs own wells", "Expected to close"],
                     table_rows) + "\n")
    out.append(table(["Block", "Devices", "Count"], [[name, what, str(count)] for name, what, count in ALLOWANCE]
                     + [["total", "", str(sum(count for _, _, count in ALLOWANCE))]]) + "\n")
    power = saved["power"]
    out.append(table(["Block", "Power at tt and 27 C (nW)", "Basis"],
                     [[name, f"{value:.3f}", basis] for name, value, basis in power["items"]]
                     + [["total", f"{power['total']:.3f}",
                         f"{GENERATOR_SHARE:.0%} of the OTA's {power['ota']:.1f} nW is {power['limit']:.2f} nW"]])
               + "\n")
    out.append(saved["expected_text"] + "\n")

    # Record
    out.append("## Record of attempts\n")
    out.append(saved["record_text"] + "\n")

    # Second calculations
    out.append("## Second calculations\n")
    table_rows = []
    names = {"diode": "p-well diode current by the SPICE diode law with the kit's parameters",
             "limit": "junction current at the p-well's forward limit at tt and 27 C by BSIM4's diode law",
             "held_gain": "held OTA's gain at tt and 27 C against the open copy's transfer function",
             "unity": "unity-gain frequency with off segments from the added device capacitance",
             "offset": f"gain rise in dB at {label(OFFSET_POINT)} with Inv3's and Inv6's wells "
                       f"{OFFSET_CHECK * 1e3:g} mV forward, from the replica's well slopes"}
    for name, bound in BOUNDS.items():
        check = checks.get(name)
        if check is None or check["hand"] is None:
            table_rows.append([names[name], "not run", "", "", f"1/{bound:g} to {bound:g}", "no"])
            continue
        table_rows.append([names[name], f"{check['hand']:.4g}", f"{check['simulated']:.4g}",
                           fixed(check["ratio"], 3), f"1/{bound:g} to {bound:g}", yes(verdicts[name])])
    out.append(table(["Figure", "Hand or second", "Simulated", "Ratio", "Bound", "Within"], table_rows) + "\n")
    return "\n".join(out)


OTA_TABLE_TEXT = ("The replica and the six-inverter OTA then run at each point's limited-range wells, with the well "
                  "diodes in both and the OTA's testbench of the range budget, ideal 10 pF loads and ideal well "
                  "sources.\n")


# Conclusion

def budget_summary(budget):
    """Which range of the range budget closed each point, and the points each range closed and met all rows at."""
    closed_by, closed_count, rows_count = {}, {}, {}
    for name in RANGE_NAMES:
        closed_count[name] = sum(1 for settings in budget.values() if settings[name]["closed"])
        rows_count[name] = sum(1 for settings in budget.values() if all(settings[name]["rows"].values()))
    for point, settings in budget.items():
        closed_by[point_name(*point)] = next((name for name in RANGE_NAMES if settings[name]["closed"]), "none")
    return closed_by, closed_count, rows_count


def best_at_point(entry, settings, rows):
    """Best figure of each every-point row at one point over the given settings."""
    best = {}
    for name in ROW_NAMES:
        candidates = []
        for setting_name, setting in settings.items():
            value = setting["ota"][name]
            if value is None:
                continue
            if name == "gm":
                row = rows["gm"]
                score = max(row.low / value, value / row.high, 1.0) if value > 0 else math.inf
            elif name in ("noise", "power"):
                score = value
            else:
                score = -value
            candidates.append((score, setting_name, value))
        if candidates:
            score, setting_name, value = min(candidates)
            best[name] = {"setting": setting_name, "figure": value}
        else:
            best[name] = {"setting": "none", "figure": None}
    return best


def segments_text(entry, choice, devices, extra, fit, limit):
    point = label((entry["corner"], entry["temperature"]))
    if devices is not None and not extra["p"] and not extra["n"]:
        setters = sorted({corner for corner in (limit["p_corner"], limit["n_corner"]) if corner})
        return (f"At {point}, both matrices restore the target at their own columns with their junctions under "
                f"{SHARE:.0%} of it, at a forward bias past this temperature's limit, which "
                f"{' and '.join(setters) or 'the sweep end'} set{'s' if len(setters) < 2 else ''}. The point needs no "
                "segment, only a forward limit of its own corner, which a generator that clamps by temperature "
                "does not know.")
    names = {"p": "nfet", "n": "pfet"}
    parts = []
    for side in ("p", "n"):
        multiple = choice[side]
        parts.append(f"the {names[side]} matrix needs {multiple} times its columns" if multiple else
                     f"no multiple up to {MULTIPLES[-1]} lets the {names[side]} matrix restore the target with its "
                     f"junctions under {SHARE:.0%} of it")
    text = f"At {point}, {parts[0]}, and {parts[1]}. "
    if devices is None:
        text += ("Column segments alone therefore do not close this point within the pumped rails and the junction "
                 "limit. ")
    else:
        verdict = "within" if devices <= DEVICE_BUDGET else "over"
        text += (f"Binary segments of those columns, with one switch each, give the OTA {devices} devices after "
                 f"extraction, {verdict} its {DEVICE_BUDGET}. ")
    text += (f"The device budget leaves room for one segment of at most {fit} pfet columns in each inverter, "
             f"{fit / INVERTER.pmos.columns:.2f} times the pfet matrix.")
    return text


def conclude(result, rows, budget, unity, checks):
    """The texts and summaries of the report, from the figures."""
    target = result["target"]
    closed_by, closed_count, rows_count = budget_summary(budget)
    summary = {
        "closed": sum(1 for entry in result["points"] if entry["limited"]["closed"]),
        "all_rows": sum(1 for entry in result["points"] if all(entry["limited"]["rows"].values())),
        "budget_closed": closed_count, "budget_rows": rows_count,
    }

    # Open points
    open_info = {}
    for entry in result["points"]:
        if entry["multiples"] is None:
            continue
        point = (entry["corner"], entry["temperature"])
        diodes = entry.get("multiple_diodes", {})
        choice = segment_choice(entry["multiples"],
                                {(int(key[:-1]), key[-1]): value for key, value in diodes.items()}, target)
        devices, extra = segment_devices(choice)
        settings = dict(budget[point])
        settings["limited"] = entry["limited"]
        best = best_at_point(entry, settings, rows)
        open_info[point_name(*point)] = {"choice": choice, "devices": devices, "extra": extra, "best": best,
                                         "diodes": diodes,
                                         "segments_text": segments_text(
                                             entry, choice, devices, extra, fitting_segment(),
                                             result["limits"][f"{entry['temperature']:g}"])}

    # Unity-gain frequency
    base = unity.get("none")
    lines = [f"The OTA's unity-gain frequency at tt and 27 C with the 10 pF loads is "
             f"{number(base['frequency'] if base else None, 4, 1e-3)} kHz without segments."]
    for name, figures in unity.items():
        if name in ("none", "column"):
            continue
        how = "estimated at " if figures.get("estimated") else ""
        lines.append(f"With {figures['columns']['p']} off pfet and {figures['columns']['n']} off nfet columns on "
                     f"each inverter ({name}) it is {how}{number(figures['frequency'], 4, 1e-3)} kHz, "
                     f"{'at or above' if figures['frequency'] and figures['frequency'] >= UNITY_FLOOR_HZ else 'under'}"
                     f" the {UNITY_FLOOR_HZ / 1e3:g} kHz floor.")
    if any(figures.get("estimated") for figures in unity.values()):
        lines.append("An estimate adds the drain and gate capacitance of one off column of each device, from a run "
                     "with one such column on each inverter, to the output capacitance of the run without segments. "
                     "An OTA with every closing column drawn as a device takes close to the 600 s limit of one "
                     "ngspice run, and passed it on a loaded machine, so it is estimated instead.")
    lines.append("The segments switch their sources, so their drains stay on the outputs and their gates on the "
                 "inputs of the inverters that the outputs drive.")
    unity_text = " ".join(lines)

    # Gain margin
    entries = result["points"]
    least_entry = least(entries, lambda entry: entry["mismatch"]["least_margin"])
    worst_entry = least(entries, lambda entry: entry["mismatch"]["worst_gain"])
    latched = sum(entry["mismatch"]["latched"] for entry in entries)
    holding = sum(1 for entry in entries if entry["mismatch"]["holds"])
    floor = rows["gain"].low + GAIN_MARGIN_DB
    gain_text = (f"The margin is least at {label((least_entry['corner'], least_entry['temperature']))}, "
                 f"{least_entry['mismatch']['least_margin'] * 100:.2f}% in its worst sample. "
                 f"{latched} of {SAMPLES * len(entries)} samples latch. ")
    if worst_entry is not None:
        gain_text += (f"The lowest gain of any sample is {worst_entry['mismatch']['worst_gain']:.2f} dB at "
                      f"{label((worst_entry['corner'], worst_entry['temperature']))}. ")
    if holding == len(entries):
        gain_text += (f"Every point keeps its worst sample at or above {floor:g} dB after extraction, so neither a "
                      "longer unit nor a well offset of Inv3 and Inv6 apart from Inv4 and Inv5 is needed for the "
                      "gain margin.")
    else:
        short = [label((entry["corner"], entry["temperature"])) for entry in entries if not entry["mismatch"]["holds"]]
        verb = "keeps its" if len(short) == 1 else "keep their"
        gain_text += (f"{count_text(len(short), 'point')} {verb} worst sample under {floor:g} dB: "
                      f"{', '.join(short)}. A well offset of Inv3 and Inv6 apart from Inv4 and Inv5 raises the gain by "
                      "cancelling more of the output conductance, at the cost of the margin, and the next table tries "
                      "it.")

    # Well offset of Inv3 and Inv6
    offset_text, chosen_offset = offset_conclusion(entries, floor)

    # Proposal
    reach = swing(result)
    power = power_budget(result)
    for entry in entries:
        entry["expected"] = expected(entry)
    own = [label((e["corner"], e["temperature"])) for e in entries
           if e["loop"]["p"]["own_wells_needed"] or e["loop"]["n"]["own_wells_needed"]]
    closes = [label((e["corner"], e["temperature"])) for e in entries if e["expected"]]
    stays = [e for e in entries if not e["expected"]]
    proposal_text = (
        f"The generator `well_bias` is a block of its own with an allowance of {GENERATOR_DEVICES} devices. A replica "
        f"of the OTA's inverter at 1/{REPLICA_SCALE} of its columns, self-biased, is held at "
        f"{MIRROR_RATIO / REPLICA_SCALE:g} times the beta multiplier's branch current by one loop on vpw, and its "
        "switching point is centred at VDD/2 by a second loop on vnw. Each loop is a 0.3 V inverter-based comparator "
        "of replica against reference that gates or starves the clock of a charge pump, and the pumps are the "
        "actuators, since an inverter at 0.3 V cannot drive a well outside the rails. One ring oscillator at 0.3 V, "
        "starved from the reference, clocks both pumps. A diode-connected clamp holds each well at the forward limit "
        "of its temperature, and a start-up pulls the reference out of its zero-current state. "
        f"Over the {count_text(reach['points'], 'point')} that the limited range closes, vpw swings from "
        f"{reach['vpw'][0]:.3f} to "
        f"{reach['vpw'][1]:.3f} V and vnw from {reach['vnw'][0]:.3f} to {reach['vnw'][1]:.3f} V. The OTA's p-well "
        f"rail sources {number(reach['p_current'][0], 3, 1e9)} to {number(reach['p_current'][1], 3, 1e9)} nA there, "
        f"and its n-well rail {number(reach['n_current'][0], 3, 1e9)} to {number(reach['n_current'][1], 3, 1e9)} nA, "
        "a negative figure being a current the rail sinks. "
        + (f"The reference needs wells of its own at {len(own)} of 15 points ({', '.join(own)}), where sharing the "
           f"replica's wells leaves the current loop under {NET_GAIN_FLOOR:.0%} of the replica's own gain, so the "
           "proposal puts it on wells of its own at every point. " if own else
           "The reference keeps at least half the loop's gain on the replica's wells at every point. ")
        + offset_proposal(entries)
        + f"The generator's power at tt and 27 C is estimated at {power['total']:.2f} nW against a budget of "
        f"{power['limit']:.2f} nW, {GENERATOR_SHARE:.0%} of the OTA's {power['ota']:.1f} nW, which "
        f"{'it meets' if power['holds'] else 'it misses'}. Only the reference's share is simulated. The others are "
        "estimates from the values in the table, to be replaced by the generator's own benches.")
    expected_text = (f"The generator is expected to close {len(closes)} of 15 points"
                     + (f": {', '.join(closes)}. " if closes else ". ")
                     + "A point counts where the limited range lets both matrices meet at VDD/2 at ten times the "
                       "reference's current on wells of its own, and the OTA meets all five every-point rows at the "
                       "limited range's bias, which holds the tt target instead of the reference's current.")
    if stays:
        expected_text += " It leaves " + ", ".join(
            f"{label((e['corner'], e['temperature']))} ({open_reason(e)})" for e in stays) + " open."

    # Record of attempts
    record_lines = []
    for e in stays:
        name = point_name(e["corner"], e["temperature"])
        setting = e["limited"]
        record_lines.append(
            f"- {label((e['corner'], e['temperature']))}: first attempt, part 1 (range budget) closed by "
            f"{closed_by[name]}; part 2 (this study) Gm {number(setting['ota']['gm'], 3)} uS, gain "
            f"{fixed(setting['ota']['gain'], 2)} dB, noise {fixed(setting['ota']['noise'], 1)} nV/rtHz, power "
            f"{fixed(setting['ota']['power'], 1)} nW at the limited range's wells, rows met: "
            f"{rows_text(setting['rows'])}.")
    record_text = ("The range budget and this study together are the first recorded attempt, and the generator "
                   "will be the second. Each point the first attempt leaves open enters the record with this study's "
                   "figures.\n\n" + ("\n".join(record_lines) if record_lines else "No point stays open."))
    return {"summary": summary, "budget": closed_by, "open": open_info, "unity_text": unity_text,
            "gain_text": gain_text, "offset_text": offset_text, "offset": chosen_offset, "proposal_text": proposal_text, "power": power, "expected_text": expected_text,
            "record_text": record_text}


def offset_conclusion(entries, floor):
    """The least offset of Inv3's and Inv6's wells that holds every point's worst sample at the floor, and its text."""
    chosen = None
    for index, offset in enumerate(OFFSETS):
        if all(entry["offsets"][index]["mismatch"]["holds"] for entry in entries):
            chosen = index
            break
    unit = f"{INVERTER.nmos.w:g}/{INVERTER.nmos.l:g} um"
    if chosen is None:
        text = (f"No offset up to {OFFSETS[-1] * 1e3:g} mV keeps the worst sample at or above {floor:g} dB at every "
                "point without a latched sample, so a longer unit must be weighed against the unity-gain frequency "
                "at tt.")
        return text, None
    offset = OFFSETS[chosen]
    tightest = least(entries, lambda entry: entry["offsets"][chosen]["mismatch"]["least_margin"])
    lowest = least(entries, lambda entry: entry["offsets"][chosen]["mismatch"]["worst_gain"])
    last = least(entries, lambda entry: entry["offsets"][-1]["mismatch"]["least_margin"])
    latched = sum(entry["offsets"][-1]["mismatch"]["latched"] for entry in entries)
    text = (f"A forward offset of {offset * 1e3:g} mV on Inv3's and Inv6's wells keeps the worst sample at or above "
            f"{floor:g} dB at all {len(entries)} points with no sample latched. Its lowest sample is "
            f"{lowest['offsets'][chosen]['mismatch']['worst_gain']:.2f} dB at "
            f"{label((lowest['corner'], lowest['temperature']))}, and its least margin is "
            f"{tightest['offsets'][chosen]['mismatch']['least_margin'] * 100:.2f}% at "
            f"{label((tightest['corner'], tightest['temperature']))}. The same offset in volts cancels more when cold, "
            f"since the replica's slopes with the wells are steeper there. At {OFFSETS[-1] * 1e3:g} mV the least "
            f"margin falls to {last['offsets'][-1]['mismatch']['least_margin'] * 100:.2f}% at "
            f"{label((last['corner'], last['temperature']))} and {latched} of {SAMPLES * len(entries)} samples latch. "
            f"A longer unit is therefore not needed for the gain margin, and the unit stays {unit}, so the "
            "unity-gain frequency at tt above stands. Inv3 and Inv6 take a well pair of their own, which the "
            "generator gives at the offset from vpw and vnw. The samples hold the outputs at VDD/2, so the shift of "
            "an open OTA's common-mode output with the offset is not run here.")
    return text, offset


def offset_proposal(entries):
    window = offset_window(entries)
    if window is None:
        return "No well offset of Inv3 and Inv6 tried here holds the gain margin, so the generator gives none. "
    return (f"Inv3 and Inv6 take a well pair of their own, vpwx and vnwx, forward of vpw and vnw by an offset that "
            f"the samples allow from {window[0] * 1e3:g} to {window[1] * 1e3:g} mV. How the generator holds so small "
            "an offset against the wells' junction current and its own mismatch is not settled here, and its "
            "benches must show it. The offset's driver is not in the allowance or the power below. ")


def offset_window(entries):
    """The least and greatest offsets tried that hold every point's worst sample with no sample latched."""
    held = [offset for index, offset in enumerate(OFFSETS)
            if all(entry["offsets"][index]["mismatch"]["holds"] for entry in entries)]
    return (min(held), max(held)) if held else None


def count_text(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def open_reason(entry):
    setting = entry["limited"]
    if not setting["closed"]:
        return "the limited range does not restore the target"
    if not all(setting["rows"].values()):
        return "rows missed: " + ", ".join(name for name in ROW_NAMES if not setting["rows"][name])
    return "the limited range does not follow ten times the reference's current"


# Main

def render(saved, rows):
    return write_report(saved, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold points, gain margin and the bias generator's proposal")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once")
    parser.add_argument("--points", nargs="*", default=None, help="corner:temperature points, all 15 by default")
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

        chosen = points() if not arguments.points else [
            (text.split(":")[0], float(text.split(":")[1])) for text in arguments.points]
        print(f"cold points, runs in {RUN_ROOT}", flush=True)
        print("extracting the replica", flush=True)
        extracted = prepare_extracted()
        junctions = read_junctions(GDS, INVERTER.name)
        result, run_count = study(RUN_ROOT, chosen, extracted, junctions, arguments.workers)
        _, budget, _ = read_budget()

        # Run the open points' diodes, the segments' unity-gain frequency and the diode check
        third = third_runs(RUN_ROOT, result, junctions)
        open_choices = {}
        for entry in result["points"]:
            if entry["multiples"] is not None:
                entry["multiple_diodes"] = {}
        folder = RUN_ROOT / point_name(*DIODE_POINT)
        text, names = diode_deck(junctions, [("check", {"vdd": VDD, "vpw": VDD + DIODE_BIAS, "vnw": VDD}, 1)])
        third.append(Run(("diode_check",), "diode check", text, tuple(names), folder / "diode_check", *DIODE_POINT,
                         diodes=True))
        print(f"third pass: open points' diodes and the diode check, {len(third)} runs", flush=True)
        done = run_parallel(run_one, third, arguments.workers)
        for entry in result["points"]:
            key = ("multiples", entry["corner"], entry["temperature"])
            if key in done:
                for name, value in done[key].items():
                    label_, junction = name.split("_", 1)
                    side = label_[-1]
                    if (junction == "pw2dn" and side == "p") or (junction == "nw2ps" and side == "n"):
                        entry["multiple_diodes"][label_[1:]] = value
            if entry["multiples"] is not None:
                choice = segment_choice(entry["multiples"], {(int(k[:-1]), k[-1]): v
                                                             for k, v in entry["multiple_diodes"].items()},
                                        result["target"])
                open_choices[point_name(entry["corner"], entry["temperature"])] = choice

        # Run the unity-gain frequency with the most pfet columns that fit, and one off column of each device
        segments = {"none": {"n": 0, "p": 0}, "fitting": {"n": 0, "p": fitting_segment()}, "column": {"n": 1, "p": 1}}
        print(f"unity-gain runs at tt and 27 C: {', '.join(segments)}", flush=True)
        unity_done = run_parallel(run_one, unity_runs(RUN_ROOT, segments), arguments.workers)
        unity = {}
        for name, columns in segments.items():
            figures = unity_done[("unity", name)]
            unity[name] = {"columns": columns, "gm": figures["gm_ota"],
                           "frequency": unity_frequency(records(figures, "magnitude", unity_count())),
                           **{key: value for key, value in figures.items() if key.startswith("segment_")}}

        # Estimate the segments that close the largest open point from one column's capacitance
        closing = [segment_devices(choice) for choice in open_choices.values()]
        closing = [extra for devices, extra in closing if extra is not None]
        if closing and unity["none"]["frequency"] is not None:
            largest = max(closing, key=lambda extra: (extra["p"] + extra["n"], extra["p"]))

            # Key the columns by device, since the p-well's extra columns are nfet columns
            columns = {"n": largest["p"], "p": largest["n"]}
            estimate = segment_frequency(unity["none"], unity["column"], columns)
            unity["closing"] = {"columns": columns, "gm": None, "frequency": estimate["hand"], "estimated": True}
        checks_input = {"diode": done[("diode_check",)]["check_pw2dn"]}
        if "fitting" in unity:
            checks_input["unity"] = unity_check(unity["none"], unity["fitting"], segments["fitting"])
        checks = second_calculations(result, checks_input, junctions)
        texts = conclude(result, rows, budget, unity, checks)
        run = {"command": COMMAND, "date": date.today().isoformat(), "commit": commit(REPORT, RESULT),
               "ngspice": ngspice_version(), "runs": run_count + len(done) + len(unity_done),
               "workers": arguments.workers or workers()}
        saved = {"run": run, "result": result, "checks": checks, "unity": unity, **texts}

        # Write the figures before the report, so that the report can be written again from them
        saved = json.loads(json.dumps(plain(saved)))
        RESULT.write_text(json.dumps(saved, indent=1) + "\n")
        REPORT.write_text(render(saved, rows))
        verdicts = check_verdicts(saved["checks"])
    except (SimulationError, StudyError, WellError, ValueError, OSError, KeyError, json.JSONDecodeError) as failure:
        print(f"cold points: {failure}", file=sys.stderr)
        return 2
    for name, verdict in verdicts.items():
        print(f"  second calculation {name}: {'within' if verdict else 'OUTSIDE'} its bound")
    print(f"wrote {shown(REPORT)} and {shown(RESULT)}")
    if not all(verdicts.values()):
        print("cold points: a second calculation lies outside its bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
