# First sizing of the matched inverter

import json
import math
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ilistack.schematic import matrix_subckt  # noqa: E402
from ilistack.spice import simulate  # noqa: E402

VDD = 0.3
CORNER = "tt"
TEMPERATURE = 27.0
TARGET_MV = 1.0

PMATRIX = {"device": "pfet_01v8_lvt", "w": 1.0, "l": 2.0, "columns": 2, "series": 4}
NMATRIX = {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5, "series": 4}
COLUMN_CHOICES = range(4, 9)

# Budgets per matched inverter
MAX_DEVICES = 80
MIN_GATE_AREA = {"pfet_01v8_lvt": 15.0, "nfet_01v8_lvt": 5.0}
MIN_GAIN_DB = 34.0

# Column currents at VGS = VDS = 0.15 V, pA per um of width
# These are the architecture's sweep figures for a column of 4 x 0.5 um nfet
# units and for a single 8 um pfet unit. Only the nfet figure describes the
# same column as this study, so only it checks the current. The pfet figure
# is printed beside the measured one, since four 2 um units in series do not
# conduct like one 8 um unit.
NFET_COLUMN_PA_PER_UM = 7.95
PFET_SINGLE_UNIT_PA_PER_UM = 23.6
CURRENT_TOLERANCE = 0.3
GAIN_TOLERANCE = 0.05

MAX_RUNS = 24
GRID_NM = 5
RUN_ROOT = Path("build/study/first_sizing")


class Runs:
    """Numbered run folders under RUN_ROOT, refused past MAX_RUNS."""

    def __init__(self):
        self.count = 0
        self.seconds = []

    def folder(self):
        self.count += 1
        if self.count > MAX_RUNS:
            raise RuntimeError(f"the study needs more than {MAX_RUNS} runs")
        return RUN_ROOT / f"run_{self.count:02d}"

    def simulate(self, title, body, figures):
        start = time.perf_counter()
        result = simulate(title, body, figures, self.folder(), CORNER, TEMPERATURE)
        self.seconds.append(time.perf_counter() - start)
        return result


def device_count(matrix):
    return (matrix["columns"] + 2) * matrix["series"]


def gate_area(matrix):
    return matrix["columns"] * matrix["series"] * matrix["w"] * matrix["l"]


def within_budget(nmatrix):
    devices = device_count(nmatrix) + device_count(PMATRIX)
    return (devices <= MAX_DEVICES
            and gate_area(nmatrix) >= MIN_GATE_AREA[nmatrix["device"]]
            and gate_area(PMATRIX) >= MIN_GATE_AREA[PMATRIX["device"]])


def cells(nmatrix):
    """Subcircuits of both matrices and the matched inverter."""
    # Wire as xschem/matched_inverter.sch does
    return (
        matrix_subckt("inverter_nmatrix", **nmatrix)
        + matrix_subckt("inverter_pmatrix", **PMATRIX)
        + ".subckt matched_inverter a y vdd vss\n"
        + "XP y a vdd vdd inverter_pmatrix\n"
        + "XN y a vss vss inverter_nmatrix\n"
        + ".ends matched_inverter\n"
    )


def switching_point(runs, nmatrix):
    """Return the self-biased switching point less VDD/2, in mV."""
    body = cells(nmatrix) + f"""
Vdd vdd 0 {VDD}
xdut y y vdd 0 matched_inverter
.control
op
let vsp_error_mv = 1000 * (v(y) - {VDD / 2})
print vsp_error_mv
.endc
"""
    error = runs.simulate("switching point", body, ["vsp_error_mv"])["vsp_error_mv"]
    print(f"  run {runs.count:2d}: nfet {nmatrix['columns']} columns, W = {nmatrix['w']:.3f} um:"
          f" switching point {error:+.3f} mV from VDD/2")
    return error


def characterise(runs, nmatrix):
    """Return the switching point, gain and short-circuit current of one sizing.

    The gain is read twice, from .tf at the switching point and from a
    +-0.1 mV DC step, on a second inverter whose input is held at the first
    one's switching point.
    """
    body = cells(nmatrix) + f"""
Vself vself 0 {VDD}
xself yself yself vself 0 matched_inverter
Vopen vopen 0 {VDD}
Vin a 0 {VDD / 2}
xopen a y vopen 0 matched_inverter
.control
op
let vsp_mv = 1000 * v(yself)
let vsp_error_mv = vsp_mv - {1000 * VDD / 2}
let short_circuit_pa = -1e12 * i(vself)
print vsp_mv vsp_error_mv short_circuit_pa
let low = v(yself) - 1e-4
let high = v(yself) + 1e-4
set vsp = $&v(yself)
set low = $&low
set high = $&high

* Hold the second inverter's input at the switching point
alter vin dc = $vsp
tf v(y) vin
let gain_tf = transfer_function
let gain_tf_db = 20 * log10(abs(transfer_function))
print gain_tf gain_tf_db
dc vin $low $high 1e-4
let gain_step = (v(y)[2] - v(y)[0]) / (v(a)[2] - v(a)[0])
print gain_step
.endc
"""
    names = ["vsp_mv", "vsp_error_mv", "short_circuit_pa", "gain_tf", "gain_tf_db", "gain_step"]
    return runs.simulate("matched inverter figures", body, names)


def choose_columns(runs):
    """Pick the nfet column count whose switching point lies nearest VDD/2 at the start W."""
    print("== columns: nfet column count at W = 1 um")
    best = None
    for columns in COLUMN_CHOICES:
        nmatrix = {**NMATRIX, "columns": columns}
        if not within_budget(nmatrix):
            print(f"  {columns} columns: outside the device or gate area budget, skipped")
            continue
        error = switching_point(runs, nmatrix)
        if best is None or abs(error) < abs(best[1]):
            best = (columns, error)
    if best is None:
        raise RuntimeError("no nfet column count meets the budgets")
    return best


def trim_width(runs, columns, start_error):
    """Bisect the nfet unit W on the grid to centre the switching point.

    A wider nfet pulls the switching point down. The search brackets the
    zero between the start W and the W of one column more or less.
    """
    print(f"== trim: nfet unit W with {columns} columns")
    start = round(NMATRIX["w"] * 1000)
    direction = 1 if start_error > 0 else -1
    other_columns = columns + direction
    far = round(start * other_columns / columns / GRID_NM) * GRID_NM
    far = max(far, 420)

    def error_at(width_nm):
        return switching_point(runs, {**NMATRIX, "columns": columns, "w": width_nm / 1000})

    far_error = error_at(far)
    if math.copysign(1, far_error) == math.copysign(1, start_error):
        raise RuntimeError(f"W = {far / 1000} um does not bracket the switching point")

    # Positive error on the narrow side
    points = {start: start_error, far: far_error}
    narrow, wide = min(start, far), max(start, far)
    while wide - narrow > GRID_NM:
        middle = (narrow + wide) // 2 // GRID_NM * GRID_NM
        if middle in (narrow, wide):
            middle = narrow + GRID_NM
        points[middle] = error_at(middle)
        if points[middle] > 0:
            narrow = middle
        else:
            wide = middle
    width = min((narrow, wide), key=lambda w: abs(points[w]))
    return width / 1000, points[width]


def main():
    """Run the study and return 0 when the sizing is centred within TARGET_MV."""
    if RUN_ROOT.exists():
        shutil.rmtree(RUN_ROOT)
    runs = Runs()
    print(f"first sizing: {CORNER}, {TEMPERATURE:g} C, VDD = {VDD} V, runs under {RUN_ROOT}")
    print(f"pfet matrix: {PMATRIX['columns']} columns of {PMATRIX['series']} x"
          f" {PMATRIX['w']}/{PMATRIX['l']} um, fixed")

    # Choose, trim, characterise
    columns, error = choose_columns(runs)
    print(f"  chosen: {columns} columns")
    width, error = trim_width(runs, columns, error)
    nmatrix = {**NMATRIX, "columns": columns, "w": width}
    print("== figures at the trimmed sizing")
    figures = characterise(runs, nmatrix)

    # Compare with a hand estimate and with the second gain reading
    nfet_estimate = NFET_COLUMN_PA_PER_UM * columns * width
    pfet_per_um = figures["short_circuit_pa"] / (PMATRIX["columns"] * PMATRIX["w"])
    gain_db = figures["gain_tf_db"]
    gain_step_db = 20 * math.log10(abs(figures["gain_step"]))
    checks = {
        "centred within 1 mV": abs(figures["vsp_error_mv"]) <= TARGET_MV,
        "gain is inverting": figures["gain_tf"] < 0 and figures["gain_step"] < 0,
        "gain from .tf agrees with the DC step":
            abs(figures["gain_tf"] / figures["gain_step"] - 1) <= GAIN_TOLERANCE,
        "current agrees with the nfet column estimate":
            abs(figures["short_circuit_pa"] / nfet_estimate - 1) <= CURRENT_TOLERANCE,
        "within the device and gate area budgets": within_budget(nmatrix),
    }

    # Report
    result = {
        "corner": CORNER, "temperature": TEMPERATURE, "vdd": VDD,
        "nmatrix": nmatrix, "pmatrix": PMATRIX,
        "devices": device_count(nmatrix) + device_count(PMATRIX),
        "nfet_gate_area_um2": gate_area(nmatrix), "pfet_gate_area_um2": gate_area(PMATRIX),
        "vsp_mv": figures["vsp_mv"], "vsp_error_mv": figures["vsp_error_mv"],
        "gain_db": gain_db, "gain_step_db": gain_step_db,
        "gain_meets_budget": gain_db >= MIN_GAIN_DB,
        "short_circuit_pa": figures["short_circuit_pa"],
        "short_circuit_estimate_pa": nfet_estimate,
        "pfet_column_pa_per_um": pfet_per_um,
        "runs": runs.count, "mean_run_seconds": sum(runs.seconds) / len(runs.seconds),
        "checks": checks,
    }
    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    (RUN_ROOT / "result.json").write_text(json.dumps(result, indent=2) + "\n")

    rows = [
        ("nfet matrix", f"{columns} columns x {NMATRIX['series']} series,"
                        f" W = {width:g} um, L = {NMATRIX['l']} um"),
        ("pfet matrix", f"{PMATRIX['columns']} columns x {PMATRIX['series']} series,"
                        f" W = {PMATRIX['w']} um, L = {PMATRIX['l']} um"),
        ("devices, dummies included", f"{result['devices']}"),
        ("gate area nfet / pfet", f"{gate_area(nmatrix):.2f} / {gate_area(PMATRIX):.2f} um2"),
        ("switching point", f"{figures['vsp_mv']:.3f} mV ({figures['vsp_error_mv']:+.3f} mV)"),
        ("gain at the switching point", f"{gain_db:.2f} dB ({abs(figures['gain_tf']):.1f} V/V),"
                                        f" DC step {gain_step_db:.2f} dB"),
        ("short-circuit current", f"{figures['short_circuit_pa']:.2f} pA"
                                  f" (nfet column estimate {nfet_estimate:.1f} pA)"),
        ("pfet column current", f"{pfet_per_um:.1f} pA per um (single 8 um unit"
                                f" {PFET_SINGLE_UNIT_PA_PER_UM} pA per um)"),
        ("runs", f"{runs.count}, {result['mean_run_seconds']:.3f} s each on average"),
    ]
    print("== result")
    for label, value in rows:
        print(f"  {label:30s} {value}")
    print(f"  gain budget {MIN_GAIN_DB} dB: {'met' if result['gain_meets_budget'] else 'not met'}")
    for label, passed in checks.items():
        print(f"  {'PASS' if passed else 'FAIL'} {label}")
    return 0 if all(checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
