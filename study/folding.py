# Measured cost of folding the matched inverter

import argparse
import json
import math
import re
import sys
import textwrap
from collections import Counter
from dataclasses import replace
from datetime import date
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from ilistack import build, cells, magic, tech  # noqa: E402
from ilistack.primitives.matrix import TRUNK_OFFSETS  # noqa: E402
from ilistack.record import commit, table, tool_version  # noqa: E402
from ilistack.spice import SimulationError, ngspice_version, run_deck, write_deck  # noqa: E402
from ilistack.spice import net_capacitance as node_capacitance  # noqa: E402
from ilistack.spice import subcircuit as netlist_subcircuit  # noqa: E402

RUN = Path("build/study/folding")
REPORT = ROOT / "study" / "folding.md"
RESULT = ROOT / "study" / "folding.json"
COMMAND = "python3 study/folding.py"
BENCH = ROOT / "build" / "benches" / "vsp.spice"

CORNER = "tt"
TEMPERATURE = 27.0
VDD = 0.3
WELL_BIAS = 0.2
INPUT, OUTPUT = "a", "y"

# Cells
# The folded inverter is the OTA's own. The one-row inverter holds the same
# matrices with rows=1, under names of their own so that both build side by side.
FOLDED = cells.INVERTER
ROW = replace(FOLDED, name="matched_inverter_row",
              nmos=replace(FOLDED.nmos, name="inverter_nmatrix_row", rows=1),
              pmos=replace(FOLDED.pmos, name="inverter_pmatrix_row", rows=1))
CELLS = (FOLDED, ROW)

# Folding adds dummies, tap strips and trunks to the output net, which may
# raise its wiring by a part of itself. The larger of the two cells' output
# capacitance may be at most this many times the smaller.
FOLD_LIMIT = 1.5

# Extracted over hand-calculated output wiring. Either end catches a hand
# figure or an extraction that is out by a factor of 2.
HAND_WINDOW = (0.75, 1.33)

# Both netlists hold the same active devices, so the extracted and the
# schematic inverter switch within the simulator's own tolerance of each other.
VSP_AGREEMENT_MV = 0.1

# Magic's GDS output grows the p+ implant 0.125 um past the outer p-tap ring
# (psd.5a), so the GDS box is that much larger on each side than the drawn
# shapes. The rest may differ by no more than Magic's rounding to its grid.
IMPLANT_MARGIN_UM = 0.125
BOX_TOLERANCE_UM = 0.005

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WRAP = 110


class StudyError(RuntimeError):
    """A figure the study cannot read or trust."""


# Extracted netlists

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise StudyError(f"{name} is not a finite number: {value!r}")
    return float(value)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist; the extraction wrote no netlist")
    return path.read_text()


def subcircuit(text, cell):
    """Return the ports and the element lines of one subcircuit, refusing a line it cannot read."""
    ports, body = netlist_subcircuit(text, cell, StudyError)
    for line in body:
        if line.split()[0][0].upper() not in "CXR":
            raise StudyError(f"unread line in the extracted {cell}: {line.strip()!r}")
    return ports, body


def net_capacitance(text, cell, net):
    """Extracted capacitance in fF from net to each other node, by node."""
    ports, body = subcircuit(text, cell)
    if net not in ports:
        raise StudyError(f"the extracted {cell} has no port {net}; its ports are {' '.join(ports) or 'none'}")
    try:
        partners = node_capacitance([line for line in body if line.split()[0][0].upper() == "C"], net)
    except ValueError as failure:
        raise StudyError(f"the extracted {cell}: {failure}") from None
    if not partners:
        raise StudyError(f"the extracted {cell} holds no capacitor on {net}")
    return partners


def net_devices(text, cell, net):
    """Count the devices with a terminal on net, by terminals, model and parameters."""
    _, body = subcircuit(text, cell)
    found = Counter()
    for line in body:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        if len(words) < 6 or "=" in "".join(words[1:6]) or not all("=" in word for word in words[6:]):
            raise StudyError(f"unread device line in the extracted {cell}: {line.strip()!r}")
        if net in words[1:5]:
            found[" ".join(words[1:6] + sorted(words[6:]))] += 1
    if not found:
        raise StudyError(f"the extracted {cell} holds no device on {net}")
    return found


def same_devices(first, second, net):
    """Refuse two cells whose devices on net differ in count, terminals, size or junction."""
    if first != second:
        differ = sorted(set(first) ^ set(second) | {key for key in first if first[key] != second.get(key)})
        raise StudyError(f"the two cells differ in the devices on {net}: {'; '.join(differ)}")
    return sum(first.values())


# Comparisons

def fold_ratio(folded_ff, row_ff, limit=FOLD_LIMIT):
    """Return folded over one-row capacitance, refusing a larger over smaller past the limit."""
    folded_ff, row_ff = _finite("the folded capacitance", folded_ff), _finite("the one-row capacitance", row_ff)
    if folded_ff <= 0 or row_ff <= 0:
        raise StudyError(f"cannot weigh {folded_ff} fF against {row_ff} fF")
    ratio = folded_ff / row_ff
    if max(ratio, 1 / ratio) > limit:
        raise StudyError(f"the folded cell's {folded_ff:.1f} fF is {ratio:.3f} times the one row's {row_ff:.1f} fF,"
                         f" more than a factor of {limit:g} apart")
    return ratio


def hand_ratio(extracted_ff, hand_ff, window=HAND_WINDOW):
    """Return extracted over hand capacitance, refusing a ratio outside the window."""
    extracted_ff, hand_ff = _finite("the extracted capacitance", extracted_ff), _finite("the hand figure", hand_ff)
    if hand_ff <= 0:
        raise StudyError(f"the hand figure {hand_ff} fF is not a capacitance")
    ratio = extracted_ff / hand_ff
    low, high = window
    if not low <= ratio <= high:
        raise StudyError(f"extracted {extracted_ff:.1f} fF is {ratio:.3f} of the hand figure {hand_ff:.1f} fF,"
                         f" outside {low:g} to {high:g}")
    return ratio


def vsp_agreement(extracted, schematic, limit_mv=VSP_AGREEMENT_MV):
    difference = 1000 * (_finite("the extracted switching point", extracted)
                         - _finite("the schematic switching point", schematic))
    if abs(difference) > limit_mv:
        raise StudyError(f"the extracted inverter switches {difference:+.4f} mV from its schematic, more than"
                         f" {limit_mv:g} mV")
    return difference


def box_agreement(gds, drawn, margin=IMPLANT_MARGIN_UM, tolerance=BOX_TOLERANCE_UM):
    """Refuse a GDS box that is not the drawn box grown by the implant margin on each side."""
    for what, first, second in (("width", gds[0], drawn[0]), ("height", gds[1], drawn[1])):
        first, second = _finite(f"the GDS {what}", first), _finite(f"the drawn {what}", second)
        if abs(first - second - 2 * margin) > tolerance:
            raise StudyError(f"the GDS {what} {first:.3f} um is not the drawn {second:.3f} um and"
                             f" {margin:g} um of implant on each side")


# Kit's Magic extraction rules

RULES = {
    "li_poly_fringe": rf"defaultsideoverlap\s+allli\s+locali\s+allpolynonres\s+active\s+({NUMBER})",
    "m1_poly_fringe": rf"defaultsideoverlap\s+allm1\s+metal1\s+allpolynonres\s+active\s+({NUMBER})",
    "li_sidewall": rf"defaultsidewall\s+allli\s+locali\s+({NUMBER})\s+({NUMBER})",
    "m1_sidewall": rf"defaultsidewall\s+allm1\s+metal1\s+({NUMBER})\s+({NUMBER})",
    "m2_sidewall": rf"defaultsidewall\s+allm2\s+metal2\s+({NUMBER})\s+({NUMBER})",
    "m2_area": rf"defaultareacap\s+allm2\s+metal2\s+({NUMBER})",
    "m2_fringe": rf"defaultperimeter\s+allm2\s+metal2\s+({NUMBER})",
    "side_halo": rf"sidehalo\s+({NUMBER})",
}


def magic_rules(path=None):
    """Read the rules of the hand calculation from the default variant of the Magic tech file.

    Fringe and area rules are in aF/um and aF/um2. A sidewall rule is a
    pair, aF/um over the separation plus an offset in um. The side halo, in
    um, is the furthest that Magic looks for a sidewall.
    """
    path = magic.magicrc().with_name("sky130A.tech") if path is None else Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    found = {name: [] for name in RULES}
    variants = "*"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = line
        if not ("()" in variants or variants.strip() == "variants *" or variants == "*"):
            continue
        for name, pattern in RULES.items():
            match = re.fullmatch(rf"\s*{pattern}\s*", line)
            if match:
                found[name].append([float(value) for value in match.groups()])
    rules = {}
    for name, values in found.items():
        if len(values) != 1:
            raise StudyError(f"found {len(values)} default {name} rules in the Magic tech file, not 1")
        if not all(value >= 0 for value in values[0]) or values[0][0] <= 0:
            raise StudyError(f"the {name} rule is out of range: {values[0]}")
        rules[name] = values[0] if len(values[0]) > 1 else values[0][0]
    return rules


def sidewall(rule, separation_um, halo_um):
    """Sidewall coupling in aF/um of two facing edges, none past the side halo."""
    if separation_um > halo_um:
        return 0.0
    return rule[0] / (separation_um + rule[1])


# Drawn geometry of the output net

def _nearest_above(rects, layer, box):
    # Find the lowest shape of a layer above a box that overlaps it in x.
    above = [rect.y0 for rect in rects if rect.layer == layer and rect.y0 >= box[3]
             and rect.x0 < box[2] and rect.x1 > box[0]]
    if not above:
        raise StudyError(f"no {layer} above the drain row at y = {box[3] / 1000:g} um")
    return (min(above) - box[3]) / 1000


def drain_rows(matrix):
    """Length and separations in um of each drain row of a matrix, from the bottom row up."""
    layout = matrix.draw()
    rows = []
    for fold in layout.folds:
        drain, source = fold["stripes"]["d"], fold["stripes"]["s"]
        contacts = fold["rows"]
        li_drain = (drain[0], contacts.drain[0], drain[2], contacts.drain[1])
        rows.append({
            "length": (drain[2] - drain[0]) / 1000,
            "m1_above": _nearest_above(layout.rects, "m1", drain),
            "li_above": _nearest_above(layout.rects, "li", li_drain),
            "m1_source": (drain[1] - source[3]) / 1000,
            "li_source": (contacts.drain[0] - contacts.source[1]) / 1000,
            "m1_gate": (drain[1] - contacts.gate_y1) / 1000,
            "li_gate": (contacts.drain[0] - contacts.gate_y1) / 1000,
        })
    return rows


def _union(spans):
    merged = []
    for y0, y1 in sorted(spans):
        if merged and y0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], y1)
        else:
            merged.append([y0, y1])
    return merged


def _overlap(first, second):
    return sum(max(0, min(a1, b1) - max(a0, b0)) for a0, a1 in first for b0, b1 in second)


def output_trunk(inverter):
    """Length of the output's metal 2 trunk, and the part of it that faces the rail trunk, in um."""
    gate_x, rail_x, output_x = TRUNK_OFFSETS
    rects = [rect for rect in inverter.draw().rects if rect.layer == "m2"]

    def spans(x):
        return _union([(rect.y0, rect.y1) for rect in rects if rect.x0 + rect.x1 == 2 * x
                       and rect.width == tech.TRUNK_WIDTH])

    output, rail = spans(output_x), spans(rail_x)
    if not output or not rail:
        raise StudyError(f"{inverter.name} has no metal 2 trunk at x = {output_x / 1000:g} or {rail_x / 1000:g} um")
    return {"length": sum(y1 - y0 for y0, y1 in output) / 1000, "facing": _overlap(output, rail) / 1000,
            "width": tech.TRUNK_WIDTH / 1000, "separation": (output_x - rail_x - tech.TRUNK_WIDTH) / 1000}


def geometry(inverter):
    return {"nmos": drain_rows(inverter.nmos), "pmos": drain_rows(inverter.pmos), "trunk": output_trunk(inverter)}


# Hand calculation

def hand_terms(shape, rules):
    """Hand-calculated wiring capacitance of the output, in fF, by the part of the net that carries it.

    Along each drain row, the li contact row and the metal 1 stripe face the
    gate poly with their lower edges and fringe onto it in full. Their upper
    edges face the tap strip or the ring above, which takes their sidewall
    coupling, and across the gate they face the source row. The metal 2
    trunk has its area and its outer edge over the wells, and its inner
    edge faces the rail trunk, or the wells where the rail trunk stops.
    """
    gate = above = source = 0.0
    halo = rules["side_halo"]
    for row in shape["nmos"] + shape["pmos"]:
        length = row["length"]
        gate += length * (rules["li_poly_fringe"] + rules["m1_poly_fringe"])
        above += length * (sidewall(rules["m1_sidewall"], row["m1_above"], halo)
                           + sidewall(rules["li_sidewall"], row["li_above"], halo))
        source += length * (sidewall(rules["m1_sidewall"], row["m1_source"], halo)
                            + sidewall(rules["li_sidewall"], row["li_source"], halo))
    trunk = shape["trunk"]
    wells = (trunk["length"] * (trunk["width"] * rules["m2_area"] + rules["m2_fringe"])
             + (trunk["length"] - trunk["facing"]) * rules["m2_fringe"])
    rail = trunk["facing"] * sidewall(rules["m2_sidewall"], trunk["separation"], halo)
    return {"gate": gate / 1e3, "above": above / 1e3, "source": source / 1e3, "trunk_wells": wells / 1e3,
            "trunk_rail": rail / 1e3}


# The extracted partner nets that each group of hand terms stands for
GROUPS = (
    ("gate", ("gate",), ("a",)),
    ("body", ("above", "trunk_wells"), ("vpw", "vnw")),
    ("supply", ("source", "trunk_rail"), ("vss", "vdd")),
)


def grouped(terms, partners):
    """Hand and extracted capacitance of each group, refusing an extracted partner no group holds."""
    named = {net for _, _, nets in GROUPS for net in nets}
    stray = sorted(set(partners) - named)
    if stray:
        raise StudyError(f"the output couples to {', '.join(stray)}, which no group of the hand calculation holds")
    return {name: (sum(terms[key] for key in keys), sum(partners.get(net, 0.0) for net in nets))
            for name, keys, nets in GROUPS}


# Tools

def extract(chosen, build_dir):
    """Build the cells and extract them with signoff; return each one's extracted netlist."""
    return build.extract(chosen, build_dir, "folding", jobs=2, error=StudyError)


def gds_box(path, name):
    """Width and height in um of the bounding box of a GDS cell."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    found = [cell for cell in layout.top_cells() if cell.name == name]
    if len(found) != 1:
        raise StudyError(f"{path.name} has no top cell {name}")
    box = found[0].bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def drawn_box(cell):
    x0, y0, x1, y1 = cell.draw().bbox()
    return (x1 - x0) / 1000, (y1 - y0) / 1000


def bench_body(bench, cell, netlist):
    """The vsp testbench with its inverter renamed to cell and its netlist included."""
    lines = [line for line in bench.splitlines() if line.strip().lower() != ".end"]
    for source in (rf"Vpw\s+vpw\s+0\s+{WELL_BIAS:g}", rf"Vnw\s+vnw\s+0\s+\{{vdd-{WELL_BIAS:g}\}}"):
        if not any(re.fullmatch(rf"\s*{source}\s*", line) for line in lines):
            raise StudyError(f"the vsp testbench no longer biases the wells {WELL_BIAS:g} V from the rails")
    instances = [index for index, line in enumerate(lines)
                 if re.fullmatch(rf"\s*xdut(\s+\S+){{6}}\s+{FOLDED.name}\s*", line, re.I)]
    if len(instances) != 1:
        raise StudyError(f"the vsp testbench holds {len(instances)} instances xdut of {FOLDED.name}, not 1")
    words = lines[instances[0]].split()
    lines[instances[0]] = " ".join(words[:-1] + [cell])
    return "\n".join([f".include {Path(netlist).resolve()}", f".param vdd={VDD:g}", *lines])


def switching_point(netlist, cell, run_dir):
    """Self-biased switching point in V of one inverter netlist in the vsp testbench."""
    if not BENCH.is_file():
        raise StudyError(f"{BENCH.relative_to(ROOT)} does not exist; run make netlist first")
    body = bench_body(BENCH.read_text(), cell, netlist)
    deck = write_deck(run_dir, f"{cell} switching point", body, CORNER, TEMPERATURE)
    figures = run_deck(deck, ["vsp_error_mv"])
    return VDD / 2 + figures["vsp_error_mv"] / 1000


# Study

def measure_cell(cell, extracted, build_dir, rules):
    text = read_netlist(extracted)
    gds = gds_box(Path(build_dir) / "gds" / f"{cell.name}.gds", cell.name)
    drawn = drawn_box(cell)
    box_agreement(gds, drawn)
    runs = Path(build_dir) / "ngspice" / cell.name
    vsp = switching_point(extracted, cell.name, runs / "extracted")
    schematic = switching_point(Path(build_dir) / "netlist" / f"{cell.name}.spice", cell.name, runs / "schematic")
    vsp_agreement(vsp, schematic)
    shape = geometry(cell)
    figures = {
        "name": cell.name, "rows": [cell.nmos.rows, cell.pmos.rows],
        "width": gds[0], "height": gds[1], "drawn": list(drawn),
        "input": net_capacitance(text, cell.name, INPUT), "output": net_capacitance(text, cell.name, OUTPUT),
        "devices": net_devices(text, cell.name, OUTPUT), "vsp": vsp, "vsp_schematic": schematic,
        "geometry": shape, "hand": hand_terms(shape, rules),
    }
    print(f"measure  {cell.name}: {gds[0]:.2f} x {gds[1]:.2f} um, C(a) {sum(figures['input'].values()):.1f} fF,"
          f" C(y) {sum(figures['output'].values()):.1f} fF, vsp {1000 * vsp:.3f} mV", flush=True)
    return figures


def hold(saved):
    """Hold the saved figures to the study's bounds and return the ratios the report quotes."""
    folded, row = saved["cells"]
    ratios = {"output": fold_ratio(sum(folded["output"].values()), sum(row["output"].values())),
              "devices": same_devices(Counter(folded["devices"]), Counter(row["devices"]), OUTPUT)}
    for figures in (folded, row):
        ratios[figures["name"]] = hand_ratio(sum(figures["output"].values()), sum(figures["hand"].values()))
        vsp_agreement(figures["vsp"], figures["vsp_schematic"])
        box_agreement((figures["width"], figures["height"]), figures["drawn"])
        grouped(figures["hand"], figures["output"])
    return ratios


def study(build_dir, run):
    rules = magic_rules()
    print(f"build    {', '.join(cell.name for cell in CELLS)} into {build_dir}", flush=True)
    extracted = extract(CELLS, build_dir)
    measured = [measure_cell(cell, extracted[cell.name], build_dir, rules) for cell in CELLS]
    for figures in measured:
        figures["devices"] = dict(sorted(figures["devices"].items()))
    saved = {"run": run, "rules": rules, "cells": measured}
    hold(saved)
    return saved


# Report

def _fill(text):
    return text if text.startswith(("#", "|")) else textwrap.fill(text, WRAP, break_on_hyphens=False)


def render(saved):
    """The report, from the saved figures alone."""
    run, rules = saved["run"], saved["rules"]
    folded, row = saved["cells"]
    ratios = hold(saved)
    both = (folded, row)

    def total(figures, key):
        return sum(figures[key].values())

    def area(figures):
        return figures["width"] * figures["height"]

    def vsp_mv(figures):
        return 1000 * (figures["vsp"] - VDD / 2)

    def change(first, second):
        return f"{100 * (first / second - 1):+.1f}%"

    # Tabulate the cells and the figures
    designs = [[f"`{figures['name']}`", f"{figures['rows'][0]}", f"{figures['rows'][1]}",
                f"{sum(row['length'] for row in figures['geometry']['nmos']):.1f}",
                f"{sum(row['length'] for row in figures['geometry']['pmos']):.1f}",
                f"{figures['geometry']['trunk']['length']:.1f}"] for figures in both]
    results = [
        ["Width (um)", f"{folded['width']:.2f}", f"{row['width']:.2f}", change(folded["width"], row["width"])],
        ["Height (um)", f"{folded['height']:.2f}", f"{row['height']:.2f}", change(folded["height"], row["height"])],
        ["Area (um2)", f"{area(folded):,.0f}", f"{area(row):,.0f}", change(area(folded), area(row))],
        ["C(a) (fF)", f"{total(folded, 'input'):.1f}", f"{total(row, 'input'):.1f}",
         change(total(folded, "input"), total(row, "input"))],
        ["C(y) (fF)", f"{total(folded, 'output'):.1f}", f"{total(row, 'output'):.1f}",
         change(total(folded, "output"), total(row, "output"))],
        ["Switching point less VDD/2 (mV)", f"{vsp_mv(folded):+.3f}", f"{vsp_mv(row):+.3f}",
         f"{round(vsp_mv(folded) - vsp_mv(row), 3) + 0.0:+.3f} mV"],
    ]
    partners = sorted(set(folded["input"]) | set(folded["output"]) | set(row["input"]) | set(row["output"]))
    by_node = [[f"`{net}`"] + ["" if net == own else f"{figures[key].get(net, 0.0):.1f}"
                               for key, own in (("input", INPUT), ("output", OUTPUT)) for figures in both]
               for net in partners]
    by_node.append(["Total"] + [f"{total(figures, key):.1f}" for key in ("input", "output") for figures in both])
    coefficients = [
        ["li edge onto poly", "li to poly fringe", f"{rules['li_poly_fringe']:g} aF/um"],
        ["Metal 1 edge onto poly", "metal 1 to poly fringe", f"{rules['m1_poly_fringe']:g} aF/um"],
        ["li facing li", "li sidewall", f"{rules['li_sidewall'][0]:g} aF/um / (s + {rules['li_sidewall'][1]:g} um)"],
        ["Metal 1 facing metal 1", "metal 1 sidewall",
         f"{rules['m1_sidewall'][0]:g} aF/um / (s + {rules['m1_sidewall'][1]:g} um)"],
        ["Metal 2 facing metal 2", "metal 2 sidewall",
         f"{rules['m2_sidewall'][0]:g} aF/um / (s + {rules['m2_sidewall'][1]:g} um)"],
        ["Metal 2 over the wells", "metal 2 area and fringe",
         f"{rules['m2_area']:g} aF/um2 and {rules['m2_fringe']:g} aF/um"],
    ]

    def spread(figures, device, key):
        values = sorted({round(entry[key], 3) for entry in figures["geometry"][device]})
        return " to ".join(f"{value:g}" for value in (values[0], values[-1])) if len(values) > 1 else f"{values[0]:g}"

    shapes = [[f"`{figures['name']}`", device[0] + "fet", f"{len(figures['geometry'][device])}",
               spread(figures, device, "length"), spread(figures, device, "m1_above"),
               spread(figures, device, "li_above"), spread(figures, device, "m1_source"),
               spread(figures, device, "li_source")] for figures in both for device in ("nmos", "pmos")]
    trunks = [[f"`{figures['name']}`", f"{figures['geometry']['trunk']['length']:.2f}",
               f"{figures['geometry']['trunk']['facing']:.2f}"] for figures in both]
    terms = [[f"`{figures['name']}`"] + [f"{figures['hand'][key]:.1f}" for key in
                                         ("gate", "above", "source", "trunk_wells", "trunk_rail")]
             + [f"{total(figures, 'hand'):.1f}"] for figures in both]
    groups = []
    for figures in both:
        parts = grouped(figures["hand"], figures["output"])
        groups.append([f"`{figures['name']}`"] + [f"{parts[name][1]:.1f} / {parts[name][0]:.1f}"
                                                  for name, _, _ in GROUPS]
                      + [f"{total(figures, 'output'):.1f} / {total(figures, 'hand'):.1f}",
                         f"{ratios[figures['name']]:.3f}"])
    vsp_rows = [[f"`{figures['name']}`", f"{1000 * figures['vsp']:.4f}", f"{1000 * figures['vsp_schematic']:.4f}",
                 f"{round(1000 * (figures['vsp'] - figures['vsp_schematic']), 4) + 0.0:+.4f}"] for figures in both]
    devices = [[f"`{key.split()[0]} {key.split()[1]} {key.split()[2]} {key.split()[3]}`", f"`{key.split()[4]}`",
                " ".join(key.split()[5:]), f"{count}"] for key, count in folded["devices"].items()]
    low, high = HAND_WINDOW
    added = total(folded, "output") - total(row, "output")
    hand_added = total(folded, "hand") - total(row, "hand")
    strips_added = folded["hand"]["above"] - row["hand"]["above"]
    trunk_added = sum(folded["hand"][key] - row["hand"][key] for key in ("trunk_wells", "trunk_rail"))
    parts = grouped(folded["hand"], folded["output"])
    share = {name: extracted / hand for name, (hand, extracted) in parts.items()}
    row_parts = grouped(row["hand"], row["output"])
    moves = {name: [parts[name][index] - row_parts[name][index] for index in (1, 0)] for name in parts}
    causes = []
    if share["body"] > 1:
        causes.append("The hand figure leaves out the fringe of the drain rows' upper edges onto the well in the"
                      " gap below the strip above, so it reads low on the wells and strips.")
    if share["gate"] < 1:
        causes.append("It takes the fringe onto the gate poly in full, where Magic lets the fringe fall off with"
                      " the distance from the edge, so it reads high at the gate.")
    first = folded["geometry"]["nmos"][0]
    runs = [
        ["Command", f"`{run['command']}`"],
        ["Date", run["date"]],
        ["Commit", run["commit"]],
        ["Extraction", f"`signoff extract` ({run['signoff']}) on a configuration of the two cells"],
        ["Simulator", f"ngspice-{run['ngspice']}, {CORNER}, {TEMPERATURE:g} C, include form of the model header"],
    ]

    paragraphs = [
        "# Cost of folding the matched inverter",
        f"This file is generated by `{run['command']}`, run from the repository's root, from the figures it saves in"
        " `study/folding.json`. Change the script and run it again rather than edit this file, or write the report"
        f" again from the saved figures with `{COMMAND} --report-only`.",
        f"Every figure here comes from one run: `{run['command']}` on {run['date']} at commit {run['commit']}.",
        "## The two cells",
        f"The OTA's `{folded['name']}` folds its nfet matrix of {FOLDED.nmos.columns} columns into"
        f" {folded['rows'][0]} rows and its pfet matrix of {FOLDED.pmos.columns} columns into {folded['rows'][1]}"
        f" rows, as `ilistack.primitives.inverter.folded()` picks them for a near-square cell. Each row has a"
        " dummy column at each end, a contacted tap strip lies between two rows, and metal 2 trunks join the rows."
        f" `{row['name']}` is the same inverter with rows=1, one row of each matrix. Both are built of units"
        f" of W = {FOLDED.nmos.w:g} um and L = {FOLDED.nmos.l:g} um, and both are body-biased.",
        "The study builds both cells with `ilistack.build.build_cells`, extracts them with `signoff extract` and"
        " reads the extracted netlists. It runs no DRC or LVS of its own. The folded cell is the one in the"
        " primitives sign-off configuration, and the one-row cell is built here only to be measured.",
        table(["Cell", "nfet rows", "pfet rows", "nfet drain rows (um)", "pfet drain rows (um)",
               "Output trunk (um)"], designs),
        "## Results",
        "The width and height are those of the bounding box of each cell's GDS. The capacitance of a net is the"
        " sum of the extracted capacitors between it and every other node. The switching point is the output of"
        f" the self-biased inverter, input tied to output, in the `vsp` testbench at {CORNER} and"
        f" {TEMPERATURE:g} C, with vdd = {VDD:g} V, vpw = {WELL_BIAS:g} V and vnw = vdd - {WELL_BIAS:g} V.",
        table(["Figure", f"`{folded['name']}`", f"`{row['name']}`", "Folded against one row"], results),
        f"Folding changes the area by {area(folded) - area(row):+,.0f} um2 and the output capacitance by"
        f" {added:+.1f} fF. The output capacitance of the folded cell is {ratios['output']:.3f} times that of the one row. The study fails"
        f" when the larger of the two is more than {FOLD_LIMIT:g} times the smaller, which catches an"
        " extraction that loses or doubles the output's wiring in one cell.",
        f"The drawn shapes' own box, grown by the {IMPLANT_MARGIN_UM:g} um of p+ implant that Magic's GDS output"
        f" adds around the outer tap ring, matches each GDS box to within {BOX_TOLERANCE_UM * 1000:g} nm, or the"
        " study fails.",
        "## What the capacitance counts",
        "`signoff extract` writes the wiring capacitance that Magic extracts, between the nets and from each net"
        " to the wells and the substrate. The capacitance of the devices themselves is not counted. The drain"
        " junctions and the gate overlap and channel charge lie in the kit's models, which the extracted devices"
        " carry through their ad, pd, w and l.",
        f"Both cells hold the same {ratios['devices']} devices on the output, with the same terminals, sizes and"
        " junctions, as the study checks. The device part of the output's load is therefore the same in both, and"
        " the difference between the cells is wiring alone.",
        table(["Terminals d g s b", "Model", "Parameters", "Count"], devices),
        "By node, the extracted capacitance of the input and the output is as follows, in fF.",
        table(["Node", f"`a`, `{folded['name']}`", f"`a`, `{row['name']}`", f"`y`, `{folded['name']}`",
               f"`y`, `{row['name']}`"], by_node),
        "## Hand calculation of the output's wiring",
        "The output net is a metal 1 stripe over an li contact row along the drains of each row of each matrix, and"
        " a metal 2 trunk down the middle of the cell that joins the rows and the two matrices. The hand figure"
        " takes each part of the net against what lies beside it, with the coefficients of the default variant in"
        " the kit's Magic extraction rules, which the script reads from the tech file.",
        table(["Edge or area", "Magic rule", "Value"], coefficients),
        f"Along each drain row, the lower edges of the li row and the metal 1 stripe lie"
        f" {1000 * first['li_gate']:.0f} and {1000 * first['m1_gate']:.0f} nm from the gate poly, which runs the whole row, and their fringe lands on it in full. Their upper edges face the metal 1"
        " and li of the tap strip above, or of the ring above the top row, and couple to it as sidewalls. Across"
        " the gate they face the source row as sidewalls too. The metal 2 trunk has its area and its outer edge"
        " over the wells, and its inner edge faces the rail trunk of vss or vdd, or the wells where that trunk"
        " stops. Here s is the separation of the two edges, and no sidewall counts past Magic's side halo of"
        f" {rules['side_halo']:g} um.",
        table(["Cell", "Matrix", "Rows", "Drain row (um)", "Metal 1 to the strip above (um)",
               "li to the strip above (um)", "Metal 1 to the source (um)", "li to the source (um)"], shapes),
        table(["Cell", "Output trunk (um)", "Facing the rail trunk (um)"], trunks),
        "The terms come to the following, in fF.",
        table(["Cell", "Drain rows to the gate", "Drain rows to the strip above", "Drain rows to the source",
               "Trunk to the wells", "Trunk to the rail", "Hand total"], terms),
        "Against the extracted capacitors, the gate terms stand for the capacitance to `a`, the strip, ring and"
        " well terms for that to `vpw` and `vnw`, and the source and rail terms for that to `vss` and `vdd`. Each"
        " entry is extracted over hand, in fF.",
        table(["Cell", "To the gate", "To the wells and strips", "To the sources and rails", "Total",
               "Extracted / hand"], groups),
        f"The extracted output capacitance is {ratios[folded['name']]:.3f} of the hand figure in the folded cell"
        f" and {ratios[row['name']]:.3f} in the one row. The study holds both to {low:g} to {high:g}, and either"
        " end catches a hand figure or an extraction that is out by a factor of 2. In the folded cell the"
        f" extracted figure is {share['gate']:.2f} of the hand figure at the gate, {share['body']:.2f} on the"
        f" wells and strips and {share['supply']:.2f} on the sources and rails. " + " ".join(causes),
        f"By hand, folding adds {hand_added:+.2f} fF to the output, against {added:+.2f} fF extracted. Of the hand"
        f" figure's change, {strips_added:+.1f} fF is the coupling of the drain rows to the tap strips, which lie"
        f" closer to them than the ring does, and {trunk_added:+.1f} fF is the longer trunk. The totals agree more"
        " closely than their parts, whose changes are, extracted against hand,"
        f" {moves['gate'][0]:+.1f} against {moves['gate'][1]:+.1f} fF at the gate,"
        f" {moves['body'][0]:+.1f} against {moves['body'][1]:+.1f} fF on the wells and strips and"
        f" {moves['supply'][0]:+.1f} against {moves['supply'][1]:+.1f} fF on the sources and rails.",
        "## Switching point",
        "The study runs the `vsp` testbench, as `make netlist` writes it from its schematic, on each cell's"
        " extracted netlist and, as a second simulation, on its schematic netlist from `ilistack.schematic`. The"
        " two hold the same active devices, so they agree to within"
        f" {VSP_AGREEMENT_MV:g} mV, or the study fails. Values are in mV.",
        table(["Cell", "Extracted", "Schematic", "Extracted less schematic"], vsp_rows),
        "Folding moves the switching point by"
        f" {round(vsp_mv(folded) - vsp_mv(row), 4) + 0.0:+.4f} mV. The operating point sees neither the wiring capacitance nor the"
        " dummies, whose terminals all lie on the body.",
        "## Runs",
        table(["Item", "Value"], runs),
    ]
    return "\n\n".join(_fill(text) for text in paragraphs) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--build", default=str(RUN), help="build folder for the cells, the netlists and the runs")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report again from study/folding.json, running nothing")
    args = parser.parse_args(argv)

    try:
        if args.report_only:
            print(f"render   {REPORT.relative_to(ROOT)} from {RESULT.relative_to(ROOT)}", flush=True)
            REPORT.write_text(render(json.loads(RESULT.read_text())))
            print(f"wrote {REPORT.relative_to(ROOT)}")
            return 0
        command = COMMAND if args.build == str(RUN) else f"{COMMAND} --build {args.build}"
        run = {"command": command, "date": date.today().isoformat(), "commit": commit(REPORT, RESULT),
               "signoff": tool_version(["signoff", "--version"], r"^(signoff \S+)", StudyError),
               "ngspice": ngspice_version()}
        print(f"folding: {CORNER}, {TEMPERATURE:g} C, ngspice {run['ngspice']}, commit {run['commit']}", flush=True)
        saved = study((ROOT / args.build).resolve(), run)
        text = render(saved)
    except (StudyError, SimulationError, OSError, ValueError) as failure:
        print(f"FAIL {failure}; {REPORT.name} is not written")
        return 1
    RESULT.write_text(json.dumps(saved, indent=2) + "\n")
    REPORT.write_text(text)
    print(f"wrote {RESULT.relative_to(ROOT)} and {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
