# Design review S3: beta-multiplier range

import math
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from datetime import date
from numbers import Real
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ilistack.record import commit  # noqa: E402
from ilistack.spice import SimulationError, ngspice_version, simulate  # noqa: E402

COMMAND = "python3 study/review_cases.py"
RUN = Path("build/study/review_cases")
REPORT = Path(__file__).with_name("review_cases.md")
NGSPICE = "ngspice"
WRAP = 110
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
W, L = 4.0, 0.5
BOLTZMANN_OVER_Q = 8.617333e-5
ZERO_CELSIUS = 273.15

COLD = ("ss", -20.0)
HOT = ("ff", 85.0)

# Keep three thermal voltages across the diode at the hot end, as the case asks.
HOT_FLOOR = round(3 * BOLTZMANN_OVER_Q * (ZERO_CELSIUS + HOT[1]), 4)

# Bias points of the case as name, corner, temperature, VGS and VDS
POINTS = [
    ("cold 150 mV", *COLD, 0.15, 0.15),
    ("cold diode", *COLD, 0.235, 0.235),
    ("hot zero gate", *HOT, 0.0, 0.15),
    ("hot floor", *HOT, HOT_FLOOR, HOT_FLOOR),
    ("hot 150 mV", *HOT, 0.15, 0.15),
]

# Exit status of the study
HOLDS, DOES_NOT_HOLD, UNDECIDED = 0, 1, 2

DECK = """
Vd d 0 {vds}
Vg g 0 {vgs}
XM d g 0 0 {device} W={w} L={l} nf=1
.control
op
let drain_pa = -1e12 * i(Vd)
print drain_pa
.endc
"""


class Undecided(RuntimeError):
    """Figures that cannot decide the case."""


@dataclass(frozen=True)
class Decision:
    cold: float
    target: float
    at_zero: float
    floor: float

    @property
    def holds(self):
        return self.floor > self.target

    @property
    def zero_gate_under_target(self):
        return self.at_zero < self.target


def drain_current(corner, temperature, vgs, vds):
    body = DECK.format(vds=vds, vgs=vgs, device=DEVICE, w=W, l=L)
    folder = RUN / f"{corner}_{temperature:g}C_{vgs * 1000:g}mV_{vds * 1000:g}mV"
    return simulate(f"reference device at {corner}", body, ["drain_pa"], folder, corner, temperature,
                    ngspice=NGSPICE)["drain_pa"]


def ptat(current, from_celsius, to_celsius):
    """Scale a current proportional to absolute temperature."""
    return current * (ZERO_CELSIUS + to_celsius) / (ZERO_CELSIUS + from_celsius)


def decide(currents):
    """Decide the case from the drain current in pA at each named point.

    The case holds when the hot device at the floor VGS carries more than
    the PTAT target. The floor is then the least current that an allowed
    VGS gives, so each end must show its current rising with VGS.
    """
    for name, *_ in POINTS:
        value = currents.get(name)
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise Undecided(f"the drain current at '{name}' is missing or not a finite number: {value!r}")
        if value <= 0:
            raise Undecided(f"the drain current at '{name}' is {value} pA, not a current into the drain")
    for names in (["cold 150 mV", "cold diode"], ["hot zero gate", "hot floor", "hot 150 mV"]):
        values = [currents[name] for name in names]
        if values != sorted(set(values)):
            raise Undecided(f"the drain current does not rise with VGS across {', '.join(names)}")
    cold = currents["cold diode"]
    return Decision(cold=cold, target=ptat(cold, COLD[1], HOT[1]), at_zero=currents["hot zero gate"],
                    floor=currents["hot floor"])


def write_report(rows, decision, run):
    diode_vgs = next(vgs for name, _, _, vgs, _ in POINTS if name == "cold diode")

    # Phrase each finding from the figures
    if decision.zero_gate_under_target:
        zero_gate = (f"With VGS = 0 at {HOT[0]} and {HOT[1]:g} C it carries {decision.at_zero:.4g} pA, under the"
                     " target, so the case overstates the spread of a lone device.")
    else:
        zero_gate = (f"With VGS = 0 at {HOT[0]} and {HOT[1]:g} C it already carries {decision.at_zero:.4g} pA, at"
                     " or over the target, as the case says.")
    if decision.holds:
        verdict = "No allowed VGS gives the target, so the conclusion of the case holds."
    else:
        verdict = "An allowed VGS still gives the target, so the conclusion of the case does not hold."

    table = [
        "| Corner | Temperature (C) | VGS (mV) | VDS (mV) | Drain current (pA) |",
        "|---|---|---|---|---|",
    ]
    for _, corner, temperature, vgs, vds, current in rows:
        table.append(f"| {corner} | {temperature:g} | {vgs * 1000:.1f} | {vds * 1000:.1f} | {current:.4g} |")
    paragraphs = [
        "# Design review S3: the reference's range",
        f"This file is generated. `{COMMAND}`, run from the repository's root, writes it from ngspice runs in"
        f" `{RUN}/`. Change the script and run it again rather than edit this file.",
        f"Every figure here comes from one run with ngspice-{run['ngspice']}: `{run['command']}` on {run['date']}"
        f" at commit {run['commit']}.",
        f"Each figure comes from one operating point of a single nfet_01v8_lvt of W/L = {W:g}/{L:g} um, with"
        " the kit's models in include form.",
        "\n".join(table),
        f"A diode-connected reference device that carries {decision.cold:.4g} pA at {COLD[0]} and {COLD[1]:g} C"
        f" with VGS = {diode_vgs * 1000:g} mV must carry {decision.target:.4g} pA at {HOT[0]} and {HOT[1]:g} C if"
        f" its current is PTAT, proportional to absolute temperature. {zero_gate} The case also asks for at least"
        f" three thermal voltages across the diode, {HOT_FLOOR * 1000:.1f} mV at {HOT[1]:g} C, where the device"
        f" carries {decision.floor:.4g} pA, {decision.floor / decision.target:.3g} times the target. {verdict}",
        "The script exits with 0 when the case holds, 1 when it does not, and 2 when the runs give no usable"
        " figure.",
    ]
    wrapped = [text if text.startswith(("#", "|")) else textwrap.fill(text, WRAP) for text in paragraphs]
    REPORT.write_text("\n\n".join(wrapped) + "\n")


def main():
    if RUN.exists():
        shutil.rmtree(RUN)

    # Simulate each point
    try:
        run = {"command": COMMAND, "date": date.today().isoformat(), "commit": commit(REPORT),
               "ngspice": ngspice_version(NGSPICE)}
        print(f"review case S3 at commit {run['commit']}, ngspice-{run['ngspice']}", flush=True)
        rows, currents = [], {}
        for name, corner, temperature, vgs, vds in POINTS:
            current = drain_current(corner, temperature, vgs, vds)
            print(f"{corner} {temperature:g} C  VGS {vgs * 1000:.1f} mV  VDS {vds * 1000:.1f} mV  Id {current:.4g} pA")
            rows.append((name, corner, temperature, vgs, vds, current))
            currents[name] = current
        decision = decide(currents)
    except (SimulationError, Undecided, OSError, subprocess.TimeoutExpired) as failure:
        print(f"FAIL the case is undecided, {REPORT.name} is not written: {failure}")
        return UNDECIDED

    # Scale the cold diode current as PTAT and compare with the hot diode at its floor
    print(f"PTAT target at ff, 85 C: {decision.target:.4g} pA; VGS = 0: {decision.at_zero:.4g} pA; "
          f"VGS = VDS = {HOT_FLOOR * 1000:.1f} mV: {decision.floor:.4g} pA, {decision.floor / decision.target:.3g}"
          " times the target")
    write_report(rows, decision, run)
    print(f"wrote {REPORT}")
    print("case holds" if decision.holds else "case does not hold")
    return HOLDS if decision.holds else DOES_NOT_HOLD


if __name__ == "__main__":
    sys.exit(main())
