# Range budget of the OTA's bias

import argparse
import json
import math
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack import xhigh_po  # noqa: E402
from ilistack.bias import (CENTRE_TOLERANCE, CORNERS, CURRENT_TOLERANCE, EXTRAPOLATION_POINTS,  # noqa: E402
                           FORWARD_LIMIT, HALF, INVERTER, MIRROR_RATIO, NFET, PFET, POWER_UP_STEP,
                           POWER_UP_STOP, PUMPED_N_WELL, PUMPED_P_WELL, RANGES, REFERENCE_K,
                           REFERENCE_UNITS, RESISTOR_LENGTH, RESISTOR_SEGMENTS, ROW_NAMES, STARTED,
                           SWEEP_FIGURES, SWEEP_STEP, TYPICAL, VDD, BiasError, Run, bias_runs,
                           capacitance, closed, corner_shifts, describe, fixed_wells, interpolate,
                           junction_hand, mobility_applied, noise_hand, plain, point_name, points,
                           prepare_extracted, read_limits, read_sweep, reference_netlist,
                           reference_resistance, restore, run_one, setting_figures, shown,
                           single_pole_margin, sweep_deck, sweep_figures, swept_need)
from ilistack.equations import thermal_voltage  # noqa: E402
from ilistack.record import commit, table  # noqa: E402
from ilistack.spice import SimulationError, ngspice_version, run_parallel, workers  # noqa: E402

StudyError = BiasError

RUN_ROOT = ROOT / "build" / "study" / "bias_range"
REPORT = ROOT / "study" / "bias_range.md"
RESULT = ROOT / "study" / "bias_range.json"
REFERENCE_NETLIST = ROOT / "study" / "beta_reference.spice"
COMMAND = "python3 study/bias_range.py"

# Second calculations and their bounds, each well inside a factor of 2
BODY_EFFECT_POINT = ("tt", 85.0)
JUNCTION_POINT = ("tt", 27.0)
JUNCTION_BIAS = FORWARD_LIMIT
BOUNDS = {"body_effect": 1.3, "junction": 1.2, "reference": 1.15, "noise": 1.3, "power": 1.05,
          "extrapolation": 1.4}
MARGIN_BOUND_DEG = 5.0


# Runs

def first_runs(run_root, chosen, wells, extracted, model):
    """Runs of each point at the sizing's wells: the unit sweeps, the replica and OTA, and the reference."""
    runs = []
    for corner, temperature in chosen:
        folder = Path(run_root) / point_name(corner, temperature)
        runs.append(Run(("sweep", corner, temperature), f"well sweeps {corner} {temperature:g} C", sweep_deck(wells),
                        tuple(sweep_figures()), folder / "sweep", corner, temperature))
        runs += bias_runs(folder, corner, temperature, "fixed", wells, extracted, model)
    return runs


def study(run_root, chosen=None, extracted=None, worker_count=None):
    """Run every point at the sizing's wells, search each range, and run every point at each range's bias."""
    chosen = list(chosen or points())
    if TYPICAL not in chosen:
        raise StudyError("the typical point sets the target and must be run")
    model = xhigh_po.read_model()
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
        model = xhigh_po.read_model()
        REFERENCE_NETLIST.write_text(reference_netlist(model, COMMAND))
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
