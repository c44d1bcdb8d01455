# First sizing of the matched inverter

import json
import math
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ilistack.primitives.inverter import MatchedInverter  # noqa: E402
from ilistack.primitives.matrix import MatrixTransistor  # noqa: E402
from ilistack.schematic import inverter_subckt  # noqa: E402
from ilistack.spice import checked, simulate  # noqa: E402

VDD = 0.3
CORNER = "tt"
TEMPERATURE = 27.0
TARGET_MV = 1.0

PMATRIX = MatrixTransistor("inverter_pmatrix", "pfet_01v8_lvt", w=1.0, l=2.0, columns=2, series=4)
NFET_DEVICE = "nfet_01v8_lvt"
NFET_L = 0.5
NFET_SERIES = 4
START_W = 1.0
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
SMALLEST_W_NM = 420
RUN_ROOT = Path("build/study/first_sizing")

SWITCHING_FIGURES = ["vsp_error_mv"]
INVERTER_FIGURES = ["vsp_mv", "vsp_error_mv", "short_circuit_pa", "gain_tf", "gain_tf_db", "gain_step"]


def nfet_matrix(columns, width=START_W):
    return MatrixTransistor("inverter_nmatrix", NFET_DEVICE, w=width, l=NFET_L, columns=columns,
                            series=NFET_SERIES)


# Result of this study, the OTA's inverter until the sizing report replaced it
RESULT_NMATRIX = nfet_matrix(8, 1.03)


def cells(nmatrix):
    """Subcircuits of both matrices and the matched inverter."""
    return inverter_subckt(MatchedInverter("matched_inverter", nmatrix, PMATRIX))


class Runner:
    """ngspice runs of one sizing each, in numbered folders under RUN_ROOT."""

    def __init__(self):
        self.count = 0
        self.seconds = []

    def run(self, title, body, figures):
        self.count += 1
        if self.count > MAX_RUNS:
            raise RuntimeError(f"the study needs more than {MAX_RUNS} runs")
        start = time.perf_counter()
        result = simulate(title, body, figures, RUN_ROOT / f"run_{self.count:02d}", CORNER, TEMPERATURE)
        self.seconds.append(time.perf_counter() - start)
        return result

    def switching_point(self, nmatrix):
        body = cells(nmatrix) + f"""
Vdd vdd 0 {VDD}
xdut y y vdd 0 matched_inverter
.control
op
let vsp_error_mv = 1000 * (v(y) - {VDD / 2})
print vsp_error_mv
.endc
"""
        return self.run("switching point", body, SWITCHING_FIGURES)

    def characterise(self, nmatrix):
        # Read the gain twice, from .tf and from a +-0.1 mV DC step, on a
        # second inverter whose input is held at the first one's switching point.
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
        return self.run("matched inverter figures", body, INVERTER_FIGURES)


def switching_point(runner, nmatrix):
    """Return the self-biased switching point less VDD/2, in mV."""
    error = checked(runner.switching_point(nmatrix), SWITCHING_FIGURES)["vsp_error_mv"]
    print(f"  nfet {nmatrix.columns} columns, W = {nmatrix.w:.3f} um:"
          f" switching point {error:+.3f} mV from VDD/2")
    return error


def characterise(runner, nmatrix):
    """Return the switching point, gain and short-circuit current of one sizing."""
    return checked(runner.characterise(nmatrix), INVERTER_FIGURES)


def device_count(matrix):
    dummy_columns = 2 if matrix.dummies else 0
    return (matrix.columns + dummy_columns) * matrix.series


def gate_area(matrix):
    # Round off the float error so that an area on the limit meets it
    return round(matrix.gate_area_um2, 6)


def budget_checks(nmatrix, pmatrix=PMATRIX):
    """Return the device and gate area budgets, each as a label and pass or fail."""
    devices = device_count(nmatrix) + device_count(pmatrix)
    checks = {f"at most {MAX_DEVICES} devices, dummies included": devices <= MAX_DEVICES}
    for matrix in (nmatrix, pmatrix):
        least = MIN_GATE_AREA[matrix.device]
        checks[f"{matrix.device} gate area at least {least:g} um2"] = gate_area(matrix) >= least
    return checks


def within_budget(nmatrix, pmatrix=PMATRIX):
    return all(budget_checks(nmatrix, pmatrix).values())


def column_estimate(nmatrix):
    return NFET_COLUMN_PA_PER_UM * nmatrix.columns * nmatrix.w


def sizing_checks(nmatrix, figures):
    """Return every check of the trimmed sizing, each as a label and pass or fail."""
    estimate = column_estimate(nmatrix)
    gain_tf, gain_step = figures["gain_tf"], figures["gain_step"]
    checks = {
        f"centred within {TARGET_MV:g} mV": abs(figures["vsp_error_mv"]) <= TARGET_MV,
        f"gain at least {MIN_GAIN_DB:g} dB": figures["gain_tf_db"] >= MIN_GAIN_DB,
        "gain is inverting": gain_tf < 0 and gain_step < 0,
        "gain from .tf agrees with the DC step": abs(gain_tf - gain_step) <= GAIN_TOLERANCE * abs(gain_step),
        "current agrees with the nfet column estimate":
            abs(figures["short_circuit_pa"] - estimate) <= CURRENT_TOLERANCE * estimate,
    }
    checks.update(budget_checks(nmatrix))
    return checks


def choose_columns(runner):
    """Pick the nfet column count whose switching point lies nearest VDD/2 at the start W."""
    print(f"== columns: nfet column count at W = {START_W:g} um")
    best = None
    for columns in COLUMN_CHOICES:
        nmatrix = nfet_matrix(columns)
        if not within_budget(nmatrix):
            print(f"  {columns} columns: outside the device or gate area budget, skipped")
            continue
        error = switching_point(runner, nmatrix)
        if best is None or abs(error) < abs(best[1]):
            best = (columns, error)
    if best is None:
        raise RuntimeError("no nfet column count meets the budgets")
    return best


def trim_width(runner, columns, start_error):
    """Bisect the nfet unit W on the grid to centre the switching point.

    A wider nfet pulls the switching point down. The search brackets the
    zero between the start W and the W of one column more or less.
    """
    print(f"== trim: nfet unit W with {columns} columns")
    start = round(START_W * 1000)
    if start_error == 0:
        return start / 1000, start_error
    direction = 1 if start_error > 0 else -1
    far = round(start * (columns + direction) / columns / GRID_NM) * GRID_NM
    far = max(far, SMALLEST_W_NM)

    def error_at(width_nm):
        return switching_point(runner, nfet_matrix(columns, width_nm / 1000))

    # Bracket the zero, positive error on the narrow side
    points = {start: start_error, far: error_at(far)}
    if points[far] * start_error > 0:
        raise RuntimeError(f"W = {far / 1000} um does not bracket the switching point")
    narrow, wide = min(start, far), max(start, far)

    # Halve the bracket down to one grid step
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


def report(runner, nmatrix, figures, checks):
    """Print the figures and checks and write result.json."""
    estimate = column_estimate(nmatrix)
    pfet_per_um = figures["short_circuit_pa"] / (PMATRIX.columns * PMATRIX.w)
    gain_step_db = 20 * math.log10(abs(figures["gain_step"])) if figures["gain_step"] else -math.inf
    devices = device_count(nmatrix) + device_count(PMATRIX)
    mean_seconds = sum(runner.seconds) / len(runner.seconds) if runner.seconds else 0.0
    result = {
        "corner": CORNER, "temperature": TEMPERATURE, "vdd": VDD,
        "nmatrix": {"columns": nmatrix.columns, "series": nmatrix.series, "w": nmatrix.w, "l": nmatrix.l},
        "pmatrix": {"columns": PMATRIX.columns, "series": PMATRIX.series, "w": PMATRIX.w, "l": PMATRIX.l},
        "devices": devices,
        "nfet_gate_area_um2": gate_area(nmatrix), "pfet_gate_area_um2": gate_area(PMATRIX),
        **figures,
        "gain_step_db": gain_step_db,
        "short_circuit_estimate_pa": estimate,
        "pfet_column_pa_per_um": pfet_per_um,
        "runs": runner.count, "mean_run_seconds": mean_seconds,
        "checks": checks,
    }
    RUN_ROOT.mkdir(parents=True, exist_ok=True)
    (RUN_ROOT / "result.json").write_text(json.dumps(result, indent=2) + "\n")

    rows = [
        ("nfet matrix", f"{nmatrix.columns} columns x {nmatrix.series} series,"
                        f" W = {nmatrix.w:g} um, L = {nmatrix.l:g} um"),
        ("pfet matrix", f"{PMATRIX.columns} columns x {PMATRIX.series} series,"
                        f" W = {PMATRIX.w:g} um, L = {PMATRIX.l:g} um"),
        ("devices, dummies included", f"{devices}"),
        ("gate area nfet / pfet", f"{gate_area(nmatrix):.2f} / {gate_area(PMATRIX):.2f} um2"),
        ("switching point", f"{figures['vsp_mv']:.3f} mV ({figures['vsp_error_mv']:+.3f} mV)"),
        ("gain at the switching point", f"{figures['gain_tf_db']:.2f} dB ({abs(figures['gain_tf']):.1f} V/V),"
                                        f" DC step {gain_step_db:.2f} dB"),
        ("short-circuit current", f"{figures['short_circuit_pa']:.2f} pA"
                                  f" (nfet column estimate {estimate:.1f} pA)"),
        ("pfet column current", f"{pfet_per_um:.1f} pA per um (single 8 um unit"
                                f" {PFET_SINGLE_UNIT_PA_PER_UM} pA per um)"),
        ("runs", f"{runner.count}, {mean_seconds:.3f} s each on average"),
    ]
    print("== result")
    for label, value in rows:
        print(f"  {label:30s} {value}")
    for label, passed in checks.items():
        print(f"  {'PASS' if passed else 'FAIL'} {label}")


def main(runner=None):
    """Run the study and return 0 only when every check passes."""
    if RUN_ROOT.exists():
        shutil.rmtree(RUN_ROOT)
    runner = runner or Runner()
    print(f"first sizing: {CORNER}, {TEMPERATURE:g} C, VDD = {VDD} V, runs under {RUN_ROOT}")
    print(f"pfet matrix: {PMATRIX.columns} columns of {PMATRIX.series} x {PMATRIX.w:g}/{PMATRIX.l:g} um, fixed")

    # Choose, trim, characterise
    # A run that fails or gives no usable figure fails the study.
    try:
        columns, error = choose_columns(runner)
        print(f"  chosen: {columns} columns")
        width, error = trim_width(runner, columns, error)
        nmatrix = nfet_matrix(columns, width)
        print("== figures at the trimmed sizing")
        figures = characterise(runner, nmatrix)
    except (RuntimeError, ValueError) as failure:
        print(f"  FAIL the study did not finish: {failure}")
        return 1

    checks = sizing_checks(nmatrix, figures)
    report(runner, nmatrix, figures, checks)
    return 0 if all(checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
