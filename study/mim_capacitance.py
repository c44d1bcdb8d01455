# MiM load capacitance study

import argparse
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from datetime import date
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack import build, cells, magic, tech  # noqa: E402
from ilistack.primitives import mim  # noqa: E402
from ilistack.primitives.mim import MimArray  # noqa: E402
from ilistack.record import commit, tool_version  # noqa: E402
from ilistack.spice import SimulationError, capacitor_element, model_dir, parse_figures, simulate  # noqa: E402

REPORT = Path(__file__).with_name("mim_capacitance.md")
RUN = Path("build/study/mim_capacitance")
# Name the configuration's bench, which signoff asks for and extract does not run
BENCHES = (("vsp", "build/benches/vsp.spice"),)

CORNER = "tt"
TEMPERATURE = 27.0
FREQUENCY = 1e3
VOLTS = 1.0

# Each output of the Nauta OTA drives one load to vss.
TARGET_FF = 10000.0
TARGET_TOLERANCE = 0.02
LOAD = cells.MIM_LOAD
SIZES = cells.MIM_SIZES

# Arrays weighed against mim_load, as rows and columns
CANDIDATES = ((3, 3), (4, 4), (5, 5), (6, 6), (7, 7), (6, 8), (8, 8), (10, 10), (12, 12))

# A current whose in-phase part exceeds this share of its quadrature part is
# not a capacitor's. The extracted netlist holds no series resistance.
LOSS_LIMIT = 1e-3

# Measured capacitance above the kit's model, over the wiring calculated by
# hand. The hand figure takes the whole fringe of the top-plate sheet's
# edge, where Magic counts only the part that lands short of the ring, so
# it reads high. Each end catches an error of a factor of 2.
WIRING_WINDOW = (0.75, 1.10)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(RuntimeError):
    """A figure the study cannot read or trust."""


@dataclass(frozen=True)
class KitModel:
    """The kit's MiM model: capacitance per um2 of (W + dw) x (L + dw)."""

    area_ff_per_um2: float
    width_offset_um: float

    @property
    def perimeter_ff_per_um(self):
        return self.area_ff_per_um2 * self.width_offset_um / 2


# Kit model

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} does not exist")
    return path.read_text()


def read_parameter(text, name):
    """Return the nominal value of a kit parameter written as {value+corner_factor*0.0}."""
    pattern = re.compile(
        rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*0(?:\.0*)?\s*\}}",
        re.MULTILINE | re.IGNORECASE)
    values = pattern.findall(text)
    if len(values) != 1:
        raise StudyError(f"found {len(values)} nominal values of {name} in the kit's capacitor parameters, not 1")
    return float(values[0])


# The hand calculation holds only while the model keeps this form.
MODEL_FORM = ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc")


def check_model_form(text):
    block = re.search(rf"^\.subckt\s+{tech.MIM_DEVICE}\b(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise StudyError(f"the kit's capacitor models hold no subcircuit {tech.MIM_DEVICE}")
    body = re.sub(r"\s+", "", block.group(1)).lower()
    for piece in MODEL_FORM:
        if piece not in body:
            raise StudyError(f"{tech.MIM_DEVICE} no longer has {piece}, which the hand calculation assumes")


def kit_model(folder=None):
    folder = model_dir() if folder is None else Path(folder)
    check_model_form(_read(folder / "models_capacitors.spice"))
    parameters = _read(folder / "parameters_cap_nom.spice")

    # Take F per um2 of w and l in um, and the width offset in m
    area = read_parameter(parameters, "sw_cap_mim_ca") * 1e15
    offset = read_parameter(parameters, "sw_cap_mim_dw") * 1e6
    if not (area > 0 and offset >= 0):
        raise StudyError(f"kit MiM parameters out of range: {area} fF/um2, {offset} um")
    return KitModel(area, offset)


@dataclass(frozen=True)
class MagicRules:
    """Metal 4 coefficients of the kit's Magic extraction rules."""

    overlap_af_per_um2: float
    fringe_af_per_um: float
    sidewall_af: float
    sidewall_offset_um: float

    def sidewall_af_per_um(self, separation_um):
        return self.sidewall_af / (separation_um + self.sidewall_offset_um)


RULES = (
    ("overlap", rf"defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+({NUMBER})"),
    ("fringe", rf"defaultsideoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+({NUMBER})"),
    ("sidewall", rf"defaultsidewall\s+allm4\s+metal4\s+({NUMBER})\s+({NUMBER})"),
)


def magic_rules(path=None):
    """Read the metal 4 to metal 3 and metal 4 to metal 4 rules from the Magic tech file."""
    path = magic.magicrc().with_name("sky130A.tech") if path is None else Path(path)
    text = _read(path)

    # Keep the values of the default variant, which the other variants bracket
    found = {name: [] for name, _ in RULES}
    variants = "*"
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = line
        if not ("()" in variants or variants == "*"):
            continue
        for name, pattern in RULES:
            match = re.fullmatch(rf"\s*{pattern}\s*", line)
            if match:
                found[name].append(tuple(float(value) for value in match.groups()))
    for name, values in found.items():
        if len(values) != 1:
            raise StudyError(f"found {len(values)} default metal 4 {name} rules in the Magic tech file, not 1")
    rules = MagicRules(found["overlap"][0][0], found["fringe"][0][0], *found["sidewall"][0])
    if not (rules.overlap_af_per_um2 > 0 and rules.fringe_af_per_um > 0 and rules.sidewall_af > 0
            and rules.sidewall_offset_um >= 0):
        raise StudyError(f"Magic metal 4 rules out of range: {rules}")
    return rules


# Hand calculation

def hand_ff(array, model):
    w, l = array.w_nm / 1e3, array.l_nm / 1e3
    offset = model.width_offset_um
    return array.units * model.area_ff_per_um2 * (w + offset) * (l + offset)


def sheet_sides_um(array):
    """Width and height of the top-plate metal 4 sheet."""
    inset = 2 * mim.PLATE_INSET / 1e3
    gap = mim.GAP / 1e3
    w, l = array.w_nm / 1e3, array.l_nm / 1e3
    return array.columns * w + (array.columns - 1) * gap - inset, array.rows * l + (array.rows - 1) * gap - inset


def sheet_um2(array):
    """Area of the top-plate metal 4 sheet, and the part of it over the units' capm."""
    inset = 2 * mim.PLATE_INSET / 1e3
    width, height = sheet_sides_um(array)
    return width * height, array.units * (array.w_nm / 1e3 - inset) * (array.l_nm / 1e3 - inset)


# The ring's inner edge stands this far from the sheet's edge all round.
RING_SEPARATION_UM = (mim.GAP + 2 * mim.PLATE_INSET) / 1e3


@dataclass(frozen=True)
class Wiring:
    """Hand-calculated wiring capacitance between the plates, in fF."""

    overlap_ff: float
    fringe_ff: float
    ring_ff: float

    @property
    def total_ff(self):
        return self.overlap_ff + self.fringe_ff + self.ring_ff


def hand_wiring(array, rules):
    width, height = sheet_sides_um(array)
    perimeter = 2 * (width + height)
    return Wiring(overlap_ff=width * height * rules.overlap_af_per_um2 / 1e3,
                  fringe_ff=perimeter * rules.fringe_af_per_um / 1e3,
                  ring_ff=perimeter * rules.sidewall_af_per_um(RING_SEPARATION_UM) / 1e3)


def window(model_ff, wiring_ff):
    """Least and greatest measured over model capacitance that the wiring allows."""
    low, high = WIRING_WINDOW
    return 1 + low * wiring_ff / model_ff, 1 + high * wiring_ff / model_ff


def unit_for(rows, columns, model, target_ff=TARGET_FF):
    """Square unit side on the 0.05 um grid that brings the array nearest the target, or None."""
    side = math.sqrt(target_ff / (rows * columns * model.area_ff_per_um2)) - model.width_offset_um
    side = round(side * 20) / 20
    if not tech.MIM_MIN_SIDE <= side * 1e3 <= tech.MIM_MAX_SIDE:
        return None
    return side


# Measurement

def capacitance_ff(current_real, current_imag, frequency=FREQUENCY, volts=VOLTS):
    """Capacitance from the AC current into the top plate at one frequency."""
    for name, value in (("current_real", current_real), ("current_imag", current_imag),
                        ("frequency", frequency), ("volts", volts)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} is not a finite number: {value!r}")
    if frequency <= 0 or volts <= 0:
        raise StudyError(f"frequency {frequency} Hz and drive {volts} V must both be positive")
    if current_imag <= 0:
        raise StudyError(f"the current leads by no quarter period ({current_imag} A), so it is not a capacitor's")
    if abs(current_real) > LOSS_LIMIT * current_imag:
        raise StudyError(f"the in-phase current {current_real} A exceeds {LOSS_LIMIT:g} of the quadrature "
                         f"current {current_imag} A")
    return current_imag / (2 * math.pi * frequency * volts) * 1e15


def read_current(text):
    """Return the in-phase and quadrature current printed by the bench."""
    try:
        figures = parse_figures(text, ["current_real", "current_imag"])
    except SimulationError as error:
        raise StudyError(str(error)) from None
    return figures["current_real"], figures["current_imag"]


def wiring_share(measured_ff, model_ff, wiring_ff):
    """Measured capacitance above the model, over the hand-calculated wiring."""
    for name, value in (("measured", measured_ff), ("model", model_ff), ("wiring", wiring_ff)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise StudyError(f"the {name} capacitance is not a finite number: {value!r}")
    if model_ff <= 0 or wiring_ff <= 0:
        raise StudyError(f"cannot weigh {measured_ff} fF against {model_ff} fF of model and {wiring_ff} fF of wiring")
    return (measured_ff - model_ff) / wiring_ff


def hold(figures):
    """Hold each cell's measured, model and wiring capacitance to the window.

    Return the name and wiring share of the cells of least and greatest share.
    """
    if not figures:
        raise StudyError("no cell to hold to its bound")
    shares = {}
    for name, values in figures.items():
        if not isinstance(values, (tuple, list)) or len(values) != 3:
            raise StudyError(f"{name}: expected measured, model and wiring capacitance, not {values!r}")
        shares[name] = wiring_share(*values)
    low, high = WIRING_WINDOW
    outside = [f"{name} measures {1 + shares[name] * wiring / model:.4f} of its model, {shares[name]:.3f} of its"
               f" hand wiring" for name, (_, model, wiring) in figures.items() if not low <= shares[name] <= high]
    if outside:
        raise StudyError(f"outside {low} to {high} of the hand wiring: {'; '.join(outside)}")
    least, greatest = min(shares, key=shares.get), max(shares, key=shares.get)
    return (least, shares[least]), (greatest, shares[greatest])


# Extracted netlist

def _element_value(line):
    try:
        return capacitor_element(line)
    except ValueError as failure:
        raise StudyError(f"{failure}, in the extracted netlist") from None


def wiring_ff(text, first="top", second="bot"):
    """Sum of the extracted wiring capacitors between two nets, in fF."""
    if not re.search(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE):
        raise StudyError("the extracted netlist holds no subcircuit")
    total = 0.0
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            a, b, value = _element_value(line)
            if {a, b} == {first, second}:
                total += value
    return total * 1e15


def other_ff(text, net="top", exclude="bot"):
    """Sum of the extracted capacitors from one net to any net but one, in fF."""
    total = 0.0
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            a, b, value = _element_value(line)
            if net in (a, b) and exclude not in (a, b):
                total += value
    return total * 1e15


def check_units(text, array):
    """Refuse an extracted netlist whose active and dummy unit counts differ from the array's."""
    size = rf"\bl={NUMBER}\s+w={NUMBER}|\bw={NUMBER}\s+l={NUMBER}"
    active = dummy = 0
    for line in text.splitlines():
        parts = line.split()
        if not parts or not parts[0][:1] in ("X", "x"):
            continue
        if len(parts) < 4 or parts[3] != tech.MIM_DEVICE or not re.search(size, line):
            raise StudyError(f"unread device line in the extracted netlist: {line.strip()!r}")
        if parts[1:3] == ["top", "bot"]:
            active += 1
        elif parts[1:3] == ["bot", "bot"]:
            dummy += 1
        else:
            raise StudyError(f"unit on unexpected nets: {line.strip()!r}")
    if (active, dummy) != (array.units, array.dummies):
        raise StudyError(f"{array.name}: extracted {active} active and {dummy} dummy units, "
                         f"drawn {array.units} and {array.dummies}")


# Runs

def extract(config, cell):
    """Run signoff extract on one cell and return the extracted netlist's path."""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), cell]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise StudyError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"signoff extract of {cell} did not finish in 600 s") from None
    if result.returncode != 0 or not netlist.is_file():
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise StudyError(f"signoff extract of {cell} failed ({result.returncode}): {tail}")
    return netlist


BENCH = """.include {netlist}
Vtop top 0 dc 0 ac {volts}
X1 top 0 {cell}
.control
ac lin 1 {frequency} {frequency}
let current_real = real(-i(vtop))
let current_imag = imag(-i(vtop))
print current_real current_imag
.endc
"""


def measure(netlist, cell, run_dir):
    """Top-to-bottom capacitance in fF, with bot and the substrate at ground."""
    body = BENCH.format(netlist=Path(netlist).resolve(), cell=cell, volts=VOLTS, frequency=FREQUENCY)
    try:
        simulate(f"{cell} top-plate capacitance", body, ["current_real", "current_imag"], run_dir,
                 corner=CORNER, temperature=TEMPERATURE, passives=True)
    except SimulationError as error:
        raise StudyError(str(error)) from None
    return capacitance_ff(*read_current((Path(run_dir) / "run.log").read_text()))


@dataclass(frozen=True)
class Row:
    cell: MimArray
    hand_ff: float
    measured_ff: float
    wiring_ff: float
    top_other_ff: float
    ratio: float
    hand_wiring: Wiring


def run_cell(cell, config, build_dir, model, rules):
    print(f"extract  {cell.name}", flush=True)
    netlist = extract(config, cell.name)
    text = netlist.read_text()
    check_units(text, cell)
    print(f"ngspice  {cell.name}", flush=True)
    measured = measure(netlist, cell.name, Path(build_dir) / "ngspice" / cell.name)
    hand = hand_ff(cell, model)
    row = Row(cell, hand, measured, wiring_ff(text), other_ff(text), measured / hand, hand_wiring(cell, rules))
    low, high = window(hand, row.hand_wiring.total_ff)
    print(f"measure  {cell.name}: {measured:.1f} fF against {hand:.1f} fF of model ({row.ratio:.4f},"
          f" window {low:.4f} to {high:.4f})", flush=True)
    return row


# Report

WRAP = 110


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def candidate_rows(model):
    rows = []
    for count_rows, count_columns in CANDIDATES:
        side = unit_for(count_rows, count_columns, model)
        if side is None:
            continue
        array = MimArray("candidate", w=side, l=side, rows=count_rows, columns=count_columns)
        value = hand_ff(array, model)
        rows.append([f"{count_rows} x {count_columns}", f"{side:g}", f"{value / 1e3:.3f}",
                     f"{100 * (value / TARGET_FF - 1):+.2f}%", f"{array.area_um2:,.0f}",
                     f"{array.units + array.dummies}"])
    return rows


def report_text(rows, model, rules, context):
    load = next(row for row in rows if row.cell.name == LOAD.name)
    overlap = rules.overlap_af_per_um2
    sheet, over_capm = sheet_um2(LOAD)
    over_capm_ff = over_capm * overlap / 1e3
    over_gaps_ff = (sheet - over_capm) * overlap / 1e3
    w, l = LOAD.w_nm / 1e3, LOAD.l_nm / 1e3
    offset = model.width_offset_um
    unit = lambda cell: f"{cell.w_nm / 1e3:g} x {cell.l_nm / 1e3:g}"

    cells = [[f"`{cell.name}`", f"{cell.rows} x {cell.columns}", unit(cell), f"{cell.units}", f"{cell.dummies}",
              f"{cell.area_um2:,.0f}"] for cell in (row.cell for row in rows)]
    least, greatest = hold({row.cell.name: (row.measured_ff, row.hand_ff, row.hand_wiring.total_ff) for row in rows})
    share = {row.cell.name: row.wiring_ff / row.hand_wiring.total_ff for row in rows}
    edge = {row.cell.name: (row.hand_wiring.fringe_ff + row.hand_wiring.ring_ff) / row.hand_ff for row in rows}
    longest = max(edge, key=edge.get)
    highest = sorted((row for row in rows if row.cell.name != LOAD.name), key=lambda row: row.ratio)[-2:]
    area = {row.cell.name: row.hand_wiring.overlap_ff / row.hand_ff for row in rows}
    low, high = WIRING_WINDOW
    wiring = [[f"`{row.cell.name}`", f"{row.hand_wiring.overlap_ff:,.2f}", f"{row.hand_wiring.fringe_ff:,.2f}",
               f"{row.hand_wiring.ring_ff:,.2f}", f"{row.hand_wiring.total_ff:,.2f}", f"{row.wiring_ff:,.2f}",
               f"{share[row.cell.name]:.3f}"] for row in rows]
    bounds = [[f"`{row.cell.name}`", f"{row.hand_ff:,.1f}", f"{100 * area[row.cell.name]:.1f}%",
               f"{100 * edge[row.cell.name]:.1f}%",
               "{:.4f} to {:.4f}".format(*window(row.hand_ff, row.hand_wiring.total_ff)), f"{row.ratio:.4f}"]
              for row in rows]
    measured = [[f"`{row.cell.name}`", f"{row.hand_ff:,.1f}", f"{row.measured_ff:,.1f}", f"{row.ratio:.4f}",
                 f"{row.wiring_ff:,.1f}", f"{row.top_other_ff:,.2f}",
                 f"{round(row.measured_ff - row.hand_ff - row.wiring_ff - row.top_other_ff, 2) + 0.0:.2f}"]
                for row in rows]
    runs = [
        ["Sign-off", f"`signoff run CONFIG --only drc,lvs,pex` ({context['signoff']}): drc, lvs and pex pass"],
        ["Extraction", "`signoff extract CONFIG CELL`"],
        ["Simulator", f"ngspice-{context['ngspice']}, {CORNER}, {TEMPERATURE:g} C, include form of the model header"
                      " and the kit's capacitor models"],
    ]

    paragraphs = [
        "# MiM load capacitance",
        "This file is generated. `python3 study/mim_capacitance.py`, run from the repository's root, builds the"
        " cells below, signs them off for DRC, LVS and pex, extracts each with `signoff extract` and measures its"
        " capacitance with ngspice. Change the script and run it again rather than edit this file.",
        f"Every figure here comes from one run: `{context['command']}` on {context['date']} at commit"
        f" {context['commit']}.",
        "## The load",
        f"Each output of the Nauta OTA drives a 10 pF MiM load to vss. `{LOAD.name}` is an `MimArray` of"
        f" {LOAD.rows} x {LOAD.columns} active `{tech.MIM_DEVICE}` units of {w:g} x {l:g} um inside one ring of"
        f" {LOAD.dummies} dummy units of the same size, on {LOAD.area_um2:,.0f} um2. The kit's model gives it"
        f" {load.hand_ff / 1e3:.3f} pF, {100 * (load.hand_ff / TARGET_FF - 1):+.2f}% from 10 pF. Connect the"
        " output to `top` and vss to `bot`.",
        _table(["Port", "Plate", "Layer"], [
            ["`top`", "top plates of the active units", "metal 4 sheet"],
            ["`bot`", "bottom plates of all units, and both plates of each dummy", "metal 3 sheet"],
        ]),
        "The metal 4 ring that ties the dummies' top plates to `bot` closes around the top-plate sheet, so you"
        " reach `top` from metal 5 through via 4.",
        "## Sizing",
        f"The kit's model of `{tech.MIM_DEVICE}` gives each unit sw_cap_mim_ca x (W + dw) x (L + dw), with"
        f" dw = sw_cap_mim_dw. Both come from the MiM capacitor section of the kit's combined capacitor models and"
        f" its nominal capacitor parameters, which give sw_cap_mim_ca = {model.area_ff_per_um2:g} fF/um2 and"
        f" sw_cap_mim_dw = {offset:g} um. As area and perimeter terms, that is {model.area_ff_per_um2:g} fF/um2 of"
        f" area and {model.perimeter_ff_per_um:g} fF/um of perimeter, plus"
        f" {model.area_ff_per_um2 * offset ** 2:g} fF per unit. The models give no size range, so units stay"
        f" inside the {tech.MIM_MIN_SIDE / 1e3:g} to {tech.MIM_MAX_SIDE / 1e3:g} um sides that the kit's Magic"
        " device generator takes.",
        f"The dummy ring costs area in proportion to the unit size, while small units lose more of the array to"
        f" the {mim.GAP / 1e3:g} um gaps between them. These square arrays each take the unit side, on a 0.05 um"
        " step, that brings them nearest 10 pF.",
        _table(["Active units", "Unit side (um)", "Model (pF)", "From 10 pF", "Area (um2)", "Units with dummies"],
               candidate_rows(model)),
        "Past 8 x 8, the area falls by only 5 to 7% for 44 to 96 more units, and each unit is one more kit"
        f" device in every simulation of the OTA. `{LOAD.name}` is therefore 8 x 8.",
        "## Cells",
        "Besides the load, the size list holds the smallest and the largest unit, the tallest unit in a column of"
        " three, and a wide unit on an off-integer width in two rows of five.",
        _table(["Cell", "Rows x columns", "Unit W x L (um)", "Active units", "Dummy units", "Area (um2)"], cells),
        "## Measured capacitance",
        f"The testbench drives `top` with {VOLTS:g} V of AC at {FREQUENCY / 1e3:g} kHz and holds `bot` and the"
        " substrate at ground, as vss holds them in the OTA. It reads the capacitance from the quadrature part"
        f" of the current into `top`, and refuses a current whose in-phase part exceeds {LOSS_LIMIT:g} of it."
        " The measurement therefore holds the units, the extracted wiring capacitance between the plates and any"
        " extracted capacitance from `top` to other nets such as the substrate. The capacitance from `bot` to the"
        " substrate is shorted, as vss shorts it in the OTA. The model's value is the kit's model of one unit"
        " times the number of active units.",
        _table(["Cell", "Model (fF)", "Measured (fF)", "Measured / model", "Top to bot wiring (fF)",
                "Top to other nets (fF)", "Rest (fF)"], measured),
        "The rest is the measured value less the model's value and the extracted capacitors at `top`, and shows"
        " that the testbench measures the extracted netlist in full.",
        "## Where the difference comes from",
        "The difference is the wiring capacitance that Magic extracts between the two plates. By hand, it has three"
        " parts, each from a metal 4 rule of the kit's Magic extraction rules. The top-plate sheet overlaps the"
        f" bottom-plate sheet at {overlap:g} aF/um2. The sheet's edge fringes onto metal 3 at"
        f" {rules.fringe_af_per_um:g} aF/um. The same edge couples to the metal 4 ring, which stands"
        f" {RING_SEPARATION_UM:g} um away all round, at {rules.sidewall_af:g} aF/um over the separation plus"
        f" {rules.sidewall_offset_um:g} um, or {rules.sidewall_af_per_um(RING_SEPARATION_UM):.1f} aF/um.",
        _table(["Cell", "Sheet overlap (fF)", "Edge fringe (fF)", "Ring (fF)", "Hand wiring (fF)",
                "Extracted wiring (fF)", "Extracted / hand"], wiring),
        f"The extracted wiring lies between {min(share.values()):.3f} and {max(share.values()):.3f} of the hand"
        " figure. The hand figure takes the whole fringe of the sheet's edge, while Magic counts only the part"
        " that lands on metal 3 short of the ring, so the hand figure reads high, most where the edge is"
        " longest against the sheet's area.",
        "The overlap grows with the units' area, as the model does, but the fringe and the ring grow with the"
        " sheet's edge, so their share of the model grows as the array shrinks. In"
        f" `{LOAD.name}` the edge adds {100 * edge[LOAD.name]:.1f}% to the model, and in `{longest}`"
        f" {100 * edge[longest]:.1f}%. This is why `{highest[1].cell.name}` and `{highest[0].cell.name}` read"
        f" {highest[1].ratio:.4f} and {highest[0].ratio:.4f} of their model, against {load.ratio:.4f} for the load.",
        "The study holds every cell to a window of measured over model capacitance, 1 + k x (hand wiring) /"
        f" (model) with k from {low:g} to {high:g}. The ceiling leaves {100 * (high - 1):.0f}% over the hand"
        " wiring for what it leaves out, and the floor catches an extraction that loses part of the wiring. Either"
        " end catches a hand figure or an extraction that is out by a factor of 2. The study fails and writes no"
        " report when a cell falls outside its window.",
        _table(["Cell", "Model (fF)", "Sheet overlap / model", "Edge / model", "Window of measured / model",
                "Measured / model"], bounds),
        "Counting the measured capacitance above the model as wiring,"
        f" `{greatest[0]}` comes nearest its ceiling, at {greatest[1]:.3f} of its hand wiring, and `{least[0]}`"
        f" nearest its floor, at {least[1]:.3f}.",
        f"In `{LOAD.name}`, the sheet's overlap comes to {over_gaps_ff:.0f} fF over the gaps between units and"
        f" {over_capm_ff:.0f} fF over the units themselves. The extracted wiring comes near the hand figure only"
        " with both, so Magic counts the overlap over the units too.",
        f"Of the overlap, only the part over the gaps is real. Over a unit, the capm top plate lies between metal 4"
        f" and metal 3 at the potential of metal 4, so no field reaches metal 3 from metal 4 there, and the model"
        f" already holds all of that unit's capacitance. The extracted load therefore reads"
        f" {100 * over_capm_ff / load.hand_ff:.1f}% high. The kit's Magic device generator also covers its"
        " top-plate contacts with metal 4, so its cells would read high in the same way, though this study did not"
        " extract one.",
        "## Runs",
        _table(["Item", "Value"], runs),
    ]
    wrapped = [text if text.startswith(("#", "|")) else textwrap.fill(text, WRAP, break_on_hyphens=False)
               for text in paragraphs]
    return "\n\n".join(wrapped) + "\n"


SIGNOFF_LINE = re.compile(r"^(PASS|FAIL|ERROR|N/A)\s+(drc|lvs|pex)\b", re.MULTILINE)


def sign_off(config):
    """Run DRC, LVS and pex on the configuration, refusing anything but three passes."""
    command = ["signoff", "run", str(config), "--only", "drc,lvs,pex"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise StudyError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError("signoff run did not finish in 1800 s") from None
    output = result.stdout + result.stderr
    checks = dict((name, verdict) for verdict, name in SIGNOFF_LINE.findall(output))
    if checks != {"drc": "PASS", "lvs": "PASS", "pex": "PASS"}:
        raise StudyError(f"signoff run gave {checks or 'no check lines'}, see build/signoff/{Path(config).stem}")
    print(f"signoff  {output.strip().splitlines()[-1]}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/mim_capacitance.py")
    parser.add_argument("--build", default=str(RUN), help="build folder for the cells, the netlists and the runs")
    args = parser.parse_args(argv)
    build_dir = (ROOT / args.build).resolve()
    cells = (LOAD,) + SIZES

    try:
        model = kit_model()
        rules = magic_rules()
        context = {
            "command": " ".join(["python3 study/mim_capacitance.py", *(sys.argv[1:] if argv is None else argv)]),
            "signoff": tool_version(["signoff", "--version"], r"^(signoff \S+)", StudyError),
            "ngspice": tool_version(["ngspice", "--version"], r"ngspice-(\S+)", StudyError),
            "date": date.today().isoformat(),
            "commit": commit(REPORT),
        }
        print(f"build    {len(cells)} cells into {build_dir}", flush=True)
        build.build_cells(cells, build_dir)
        config = build.write_config(build_dir / "mim_capacitance.toml", cells, build_dir, BENCHES)
        sign_off(config)
        rows = [run_cell(cell, config, build_dir, model, rules) for cell in cells]
        (least, low), (greatest, high) = hold({row.cell.name: (row.measured_ff, row.hand_ff, row.hand_wiring.total_ff)
                                               for row in rows})
        print(f"hold     every cell inside its window, wiring share {low:.3f} ({least}) to {high:.3f} ({greatest})",
              flush=True)
        text = report_text(rows, model, rules, context)
    except (StudyError, SimulationError) as error:
        print(f"FAIL {error}; {REPORT.name} is not written")
        return 1
    REPORT.write_text(text)
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
