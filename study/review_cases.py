# Second review, case 3: beta-multiplier range

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ilistack.spice import simulate  # noqa: E402

RUN = Path("build/study/review_cases")
REPORT = Path(__file__).with_name("review_cases.md")
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
W, L = 4.0, 0.5
BOLTZMANN_OVER_Q = 8.617333e-5

# Keep three thermal voltages across the diode at the hot end, as the case asks.
HOT_FLOOR = round(3 * BOLTZMANN_OVER_Q * (273.15 + 85), 4)

# Bias points of the case as (corner, temperature, VGS, VDS)
POINTS = [
    ("ss", -20.0, 0.15, 0.15),
    ("ss", -20.0, 0.235, 0.235),
    ("ff", 85.0, 0.0, 0.15),
    ("ff", 85.0, HOT_FLOOR, HOT_FLOOR),
    ("ff", 85.0, 0.15, 0.15),
]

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


def drain_current(corner, temperature, vgs, vds):
    body = DECK.format(vds=vds, vgs=vgs, device=DEVICE, w=W, l=L)
    folder = RUN / f"{corner}_{temperature:g}C_{vgs * 1000:g}mV_{vds * 1000:g}mV"
    return simulate(f"reference device at {corner}", body, ["drain_pa"], folder, corner, temperature)["drain_pa"]


def main():
    rows = []
    for corner, temperature, vgs, vds in POINTS:
        current = drain_current(corner, temperature, vgs, vds)
        print(f"{corner} {temperature:g} C  VGS {vgs * 1000:.1f} mV  VDS {vds * 1000:.1f} mV  Id {current:.4g} pA")
        rows.append((corner, temperature, vgs, vds, current))

    # Scale the slow, cold current as PTAP to 85 C and compare with the hot diode at its floor
    cold = rows[1][4]
    target = cold * (273.15 + 85) / (273.15 - 20)
    at_zero = rows[2][4]
    floor = rows[3][4]
    holds = floor > target
    print(f"PTAP target at ff, 85 C: {target:.4g} pA; VGS = 0: {at_zero:.4g} pA; "
          f"VGS = VDS = {HOT_FLOOR * 1000:.1f} mV: {floor:.4g} pA; case holds: {holds}")

    lines = [
        "# Second review, case 3: the reference's range",
        "",
        "Written by `study/review_cases.py`. Each figure comes from one ngspice 45 operating point of a single",
        f"nfet_01v8_lvt of W/L = {W:g}/{L:g} um, with the kit's models in include form.",
        "",
        "| Corner | Temperature (C) | VGS (mV) | VDS (mV) | Drain current (pA) |",
        "|---|---|---|---|---|",
    ]
    for corner, temperature, vgs, vds, current in rows:
        lines.append(f"| {corner} | {temperature:g} | {vgs * 1000:.1f} | {vds * 1000:.1f} | {current:.4g} |")
    lines += [
        "",
        f"A diode-connected reference device that carries {cold:.4g} pA at ss and -20 C with VGS = 235 mV must",
        f"carry {target:.4g} pA at ff and 85 C if its current is PTAP. At VGS = 0 the device carries {at_zero:.4g} pA",
        "there, so the figures in the case overstate the spread of a lone device. The case also asks for at least",
        f"three thermal voltages across the diode, {HOT_FLOOR * 1000:.1f} mV at 85 C, where the device carries",
        f"{floor:.4g} pA, {floor / target:.3g} times the target. "
        + ("No allowed VGS gives the target, so the conclusion of the case holds." if holds
           else "An allowed VGS still gives the target, so the case does not hold."),
        "",
    ]
    REPORT.write_text("\n".join(lines))
    print(f"wrote {REPORT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
