# res_xhigh_po segment resistance

import argparse
import math
import shutil
import sys
import textwrap
from dataclasses import dataclass
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from ilistack import build, cells, spice, tech  # noqa: E402
from ilistack.primitives.resistor import XhighPoSegment  # noqa: E402
from ilistack.record import commit  # noqa: E402
from ilistack.spice import SimulationError, ngspice_version  # noqa: E402
from ilistack.xhigh_po import Hand, ModelError, hand_resistance, read_model, temperature_factor  # noqa: E402

CORNER = "tt"
TEMPERATURE = 27.0
# A second run far from 27 C shows which temperature coefficients ngspice applies.
HOT = 100.0
VOLTAGE = 0.01
TOLERANCE = 0.02
BUILD = Path("build/study/xhigh_po")
REPORT = ROOT / "study" / "xhigh_po_resistance.md"
WRAP = 110

FIGURES = ["applied", "current"]

StudyError = ModelError


@dataclass(frozen=True)
class Row:
    cell: XhighPoSegment
    area: float
    hand: Hand
    untempered: Hand
    measured: float
    hot_hand: Hand
    hot_measured: float

    @property
    def ratio(self):
        return self.measured / self.hand.total


# DC run

def resistance_from_run(applied, current, voltage=VOLTAGE):
    """Return p to n resistance from the source's voltage and the current it drives into p."""
    for name, value in (("applied voltage", applied), ("current", current)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"the {name} is not a finite number: {value!r}")
    if not math.isclose(applied, voltage, rel_tol=1e-6):
        raise StudyError(f"the run applied {applied} V, not {voltage} V")
    if current <= 0:
        raise StudyError(f"the source drives {current} A into p, so no current flows from p to n")
    return applied / current


def deck(cell_name, extracted, voltage=VOLTAGE):
    return "\n".join([
        f".include {Path(extracted).resolve()}",
        f"X1 p 0 0 {cell_name}",
        f"Vp p 0 DC {voltage}",
        ".control",
        "op",
        "let applied = v(p)",
        "let current = -i(vp)",
        "print applied current",
        ".endc",
    ])


def measure(cell_name, extracted, run_dir, temperature=TEMPERATURE, ngspice="ngspice"):
    """Run one DC operating point of an extracted segment and return its resistance in ohms."""
    path = spice.write_deck(run_dir, f"{cell_name} DC resistance", deck(cell_name, extracted), CORNER,
                            temperature, passives=True)
    figures = spice.run_deck(path, FIGURES, ngspice=ngspice)
    return resistance_from_run(figures["applied"], figures["current"])


def compare(measured, hand, tolerance=TOLERANCE):
    """Return measured / hand, refusing a ratio outside 1 +- tolerance."""
    if not hand > 0:
        raise StudyError(f"the hand figure {hand} ohm is not a resistance")
    ratio = measured / hand
    if not abs(ratio - 1) <= tolerance:
        raise StudyError(f"measured {measured:.6g} ohm is {ratio:.4f} times the hand figure {hand:.6g} ohm,"
                         f" outside 1 +- {tolerance:g}")
    return ratio


# Extraction

def extract(segments, build_dir):
    """Build the cells and extract them with signoff; return each one's extracted netlist."""
    return build.extract(segments, build_dir, "xhigh_po", error=StudyError)


def cell_area(build_dir, name):
    # Take the GDS bounding box, implants included, as signoff's area figure does
    layout = db.Layout()
    layout.read(str(Path(build_dir) / "gds" / f"{name}.gds"))
    box = layout.top_cell().bbox()
    return box.width() * box.height() * layout.dbu * layout.dbu


def run_cell(cell, extracted, model, build_dir):
    l = cell.model_length_nm / 1000
    runs = Path(build_dir) / "runs" / cell.name
    measured = measure(cell.name, extracted, runs / f"{TEMPERATURE:g}C")
    hot = measure(cell.name, extracted, runs / f"{HOT:g}C", HOT)
    return Row(cell=cell, area=cell_area(build_dir, cell.name), hand=hand_resistance(model, cell.device, l),
               untempered=hand_resistance(model, cell.device, l, body_tc=False), measured=measured,
               hot_hand=hand_resistance(model, cell.device, l, HOT, body_tc=False), hot_measured=hot)


# Report

def body_change(row):
    # Take the heads' modelled change out of the measured change from TEMPERATURE to HOT
    heads = 2 * (row.hot_hand.head - row.untempered.head)
    return (row.hot_measured - row.measured - heads) / row.untempered.body


def write_report(rows, model, run, path=REPORT):
    def kohm(value):
        return f"{value / 1000:.4f}"

    cold, hot = f"{TEMPERATURE:g} C", f"{HOT:g} C"
    tempered = temperature_factor(model.body_tc1, model.body_tc2, model.body_tnom, TEMPERATURE)
    cut_to_cut = 2 * tech.XPC_CUT_INSET / 1000

    # Tabulate the results
    results = [
        "| Cell | W (um) | Body L (um) | Model l (um) | Area (um2) | Body, hand (kohm) | Head, hand (ohm) |"
        f" Hand at {cold} (kohm) | Measured (kohm) | Measured / hand |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        cell = row.cell
        results.append(
            f"| {cell.name} | {cell.width:g} | {cell.length:g} | {cell.model_length_nm / 1000:g} |"
            f" {row.area:.2f} | {kohm(row.hand.body)} | {row.hand.head:.2f} | {kohm(row.hand.total)} |"
            f" {kohm(row.measured)} | {row.ratio:.4f} |")
    low, high = min(row.ratio for row in rows), max(row.ratio for row in rows)
    spread = max(abs(row.ratio - 1) for row in rows)

    # Tabulate the temperature runs
    causes = [
        f"| Cell | Measured / hand without the body's coefficients, {cold} | Same at {hot} |"
        f" Measured change of the body from {cold} to {hot} |",
        "|---|---|---|---|",
    ]
    for row in rows:
        causes.append(f"| {row.cell.name} | {row.measured / row.untempered.total:.6f} |"
                      f" {row.hot_measured / row.hot_hand.total:.6f} | {body_change(row):+.2e} |")
    untempered = max(max(abs(row.measured / row.untempered.total - 1),
                         abs(row.hot_measured / row.hot_hand.total - 1)) for row in rows)
    body_moves = max(abs(body_change(row)) for row in rows)

    # Phrase the causes from the figures
    if body_moves < 1e-4:
        body = (f"The body's value moves by less than 0.01 % from {cold} to {hot} in ngspice, while the heads"
                " follow their coefficients, so ngspice leaves out the temperature coefficients of the body. The kit"
                " writes the body as a resistor whose value depends on node voltages, with the coefficients in its"
                f" model card. At {cold} that leaves the simulated body {1 / tempered - 1:.2%} above the model's own"
                f" equations. The error grows with the distance from {model.body_tnom:g} C, so a temperature study"
                " of a circuit that holds this resistor must add the body's coefficients by hand.")
    else:
        body = (f"The body's value moves by up to {body_moves:.2%} from {cold} to {hot} in ngspice, so ngspice"
                " applies at least part of the body's temperature coefficients.")
    drawn = [(model.sheet * row.cell.length / row.cell.width + 2 * row.hand.head) / row.measured for row in rows]

    paragraphs = [
        "# res_xhigh_po segment resistance",
        f"This file is generated by `{run['command']}`, run from the repository's root. Change the script and run"
        " it again rather than edit this file.",
        f"Every figure here comes from one run with ngspice-{run['ngspice']}: `{run['command']}` on {run['date']}"
        f" at commit {run['commit']}.",
        "Each segment of `ilistack.primitives.resistor` is one straight res_xhigh_po body between two contacted"
        " heads p and n, inside a p-tap ring that ties the body terminal b. This study checks the resistance of"
        " the extracted segments against the kit model's own equations.",
        "\n".join([
            "| Port | Connects | Kit terminal |",
            "|---|---|---|",
            "| p | metal 1 over the head at the body's top end | r0 |",
            "| n | metal 1 over the head at the body's bottom end | r1 |",
            "| b | metal 1 of the p-tap ring, the substrate under the body | sub |",
        ]),
        "## What was run",
        "The script builds each segment of the table with `ilistack.build.build_cells`, extracts it with"
        f" `signoff extract` and runs one DC operating point of the extracted netlist in ngspice at {CORNER} and"
        f" {cold}. A source of {VOLTAGE * 1000:g} mV drives p, with n and the body b at ground, and the resistance"
        " is the source voltage over its current. The extraction keeps wiring capacitance only, so the metal and"
        " li of the heads add no resistance.",
        "The deck reads the include form of the kit's models from `ilistack.spice`, with the kit's resistor and"
        " capacitor models and its fixed-width resistor subcircuits, as the kit's `.lib tt` section holds them."
        " The area is the bounding box of the built GDS, implants included, which is the figure that signoff"
        " reports.",
        "## Hand calculation",
        "The hand figure follows the equations of the subcircuit sky130_fd_pr__res_xhigh_po in the \"2K Ohm/sq"
        " Poly Resistors\" section of the kit's continuous resistor models, with the nominal resistor parameters"
        " that the kit's `.lib tt` section reads. The script reads every number below from those files.",
        "\n".join([
            "| Quantity | Model term | Value |",
            "|---|---|---|",
            f"| Sheet resistance | sw_sky130_fd_pr__res_xhigh_po_rs | {model.sheet:g} ohm/sq |",
            f"| Head resistance | rhead0 times sw_poly_head_res | {model.head:g} / (weff - {model.crowding:g}"
            f" max({model.crowding_width:g} - w, 0) + {model.head_width:g}) times {model.head_factor:g} ohm |",
            f"| Effective length | leff | l - {model.length_offset:g} um |",
            f"| Effective width | weff | w - {model.width_offset:g} um + 2 sw_polycd, with sw_polycd ="
            f" {model.polycd:g} |",
            f"| Body | rbody0 | sw_sky130_fd_pr__res_xhigh_po_rs leff / (weff - {model.crowding:g}"
            f" max({model.crowding_width:g} - w, 0)) |",
            f"| Body temperature coefficients | resbody | tc1 = {model.body_tc1:.4g}, tc2 = {model.body_tc2:g},"
            f" tnom = {model.body_tnom:g} C, a factor of {tempered:.5f} at {cold} |",
            f"| Head temperature coefficients | reshead | tc1 = {model.head_tc1:g}, tc2 = {model.head_tc2:g},"
            f" tnom = {model.head_tnom:g} C |",
        ]),
        f"The model's l is the drawn body plus {cut_to_cut:g} um, as Magic extracts it, and w is the width that"
        " the extracted fixed-width subcircuit passes on. The model's voltage coefficient moves the body by less"
        f" than 0.01 % at {VOLTAGE * 1000:g} mV, and its substrate term is 1 with b and n at the same voltage, so"
        " the hand figure leaves both out.",
        "## Results",
        "\n".join(results),
        f"The measured resistance lies between {low:.4f} and {high:.4f} times the hand figure, at most"
        f" {spread:.2%} away from it, against the {TOLERANCE:.0%} that `tests/test_xhigh_po.py` allows at one"
        " size.",
        "## Where the difference comes from",
        f"Each segment runs a second time at {hot}, and both runs stand beside the hand figure without the body's"
        f" temperature coefficients. That figure matches the measured one to within {untempered:.1e} of its value"
        f" at either temperature. {body}",
        "\n".join(causes),
        "The drawn geometry alone, the sheet resistance times the drawn squares plus the two heads, gives between"
        f" {min(drawn):.3f} and {max(drawn):.3f} times the measured resistance. The model's width is"
        f" {model.width_offset * 1000:g} nm narrower than drawn, and narrower still under {model.crowding_width:g}"
        f" um, and its length runs {(cut_to_cut - model.length_offset) * 1000:.1f} nm longer than the body, from"
        " cut to cut less the length offset.",
    ]
    wrapped = [text if text.startswith(("#", "|")) else textwrap.fill(text, WRAP) for text in paragraphs]
    Path(path).write_text("\n\n".join(wrapped) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/xhigh_po_resistance.py")
    parser.add_argument("--build", default=str(BUILD), help="build folder, emptied first")
    args = parser.parse_args(argv)
    build_dir = ROOT / args.build
    if build_dir.exists():
        shutil.rmtree(build_dir)
    command = "python3 study/xhigh_po_resistance.py"
    if args.build != str(BUILD):
        command += f" --build {args.build}"
    segments = list(cells.RESISTORS)

    try:
        run = {"command": command, "date": date.today().isoformat(), "commit": commit(REPORT),
               "ngspice": ngspice_version()}
        model = read_model()
        print(f"xhigh_po: tt, {TEMPERATURE:g} C, {VOLTAGE * 1000:g} mV, ngspice {run['ngspice']},"
              f" commit {run['commit']}", flush=True)
        extracted = extract(segments, build_dir)
        rows = []
        for cell in segments:
            row = run_cell(cell, extracted[cell.name], model, build_dir)
            print(f"{cell.name:24s} hand {row.hand.total:12.2f} ohm  measured {row.measured:12.2f} ohm"
                  f"  ratio {row.ratio:.5f}", flush=True)
            rows.append(row)
    except (StudyError, SimulationError, OSError) as failure:
        print(f"FAIL {REPORT.name} is not written: {failure}")
        return 1

    write_report(rows, model, run)
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
