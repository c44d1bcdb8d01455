# Design equations against ngspice

import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from datetime import date
from numbers import Real
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack import cells, equations  # noqa: E402
from ilistack.bias import fixed_wells  # noqa: E402
from ilistack.schematic import KIT_PREFIX, inverter_subckt, nauta_subckt  # noqa: E402
from ilistack.record import commit, table  # noqa: E402
from ilistack.spice import SimulationError, checked, echo_loop, ngspice_version, records, simulate  # noqa: E402

VDD = 0.3
HALF = VDD / 2
CORNER = "tt"
TEMPERATURE = 27.0
WELL_P, WELL_N = fixed_wells()

# Sweeps
OUTPUT_SPAN = 0.1
OUTPUT_STEP = 0.005
SINH_SPAN = 0.1
SINH_STEP = 0.005
GM_STEP = 0.5e-3
POLYNOMIAL_SPAN = 0.02
POLYNOMIAL_STEP = 0.5e-3
POLYNOMIAL_ORDERS = (1, 3, 5, 7)

# Points of a curve this close to its zero crossing are left out of the ratio,
# since both currents there are differences of nearly equal ones.
CENTRE_GAP = 0.004

# Distortion, at the specification's peak and at the thesis's
HD3_PEAK = 0.015
THESIS_PEAK = 0.0188
HD3_FREQUENCY = 1e3
SAMPLES_PER_PERIOD = 128

# The thesis's Gm-C integrator: 22 nF and a 10 Hz sine. The outputs settle
# from the first half cycle with a time constant of about two periods, so
# the record is the twelfth period.
INTEGRATOR_CAPACITANCE = 22e-9
INTEGRATOR_FREQUENCY = 10.0
INTEGRATOR_PERIODS = 12

# The thesis models mismatch as an offset in series with one input (eq. A.16)
OFFSET = 1e-3
DERIVATIVE_STEP = 1e-3

# Thesis values (Appendix B and section 4.2.4)
THESIS_N_P = 1.36
THESIS_N_N = 1.16
THESIS_THERMAL = 0.0259
THESIS_HD3 = 0.001

WORKERS = 2
RUN_ROOT = ROOT / "build" / "study" / "equations"
REPORT = ROOT / "study" / "equations.md"
RESULT = ROOT / "study" / "equations.json"
PENDING = ROOT / "signoff" / "pending"

# Pending keys of the misses. The locked pending list takes no row of a new
# name, so each miss narrows the locked row of its equation. HD3 comes from
# the sinh law, and the rejection ratios are ratios of gains. signoff refuses
# a pending row of a stretch row, which never fails, so none narrows those.
MISS_KEYS = {
    "short_circuit_current_pfet": "ilistack:equation:short_circuit_current:pfet",
    "short_circuit_current_nfet": "ilistack:equation:short_circuit_current:nfet",
    "inverter_output_current": "ilistack:equation:output_current_sinh:inverter",
    "output_current_sinh": "ilistack:equation:output_current_sinh",
    "gm": "ilistack:equation:gm",
    "gain": "ilistack:equation:gain",
    "hd3": "ilistack:equation:output_current_sinh:hd3",
    "cmrr": "ilistack:equation:gain:cmrr",
    "psrr": "ilistack:equation:gain:psrr",
}


@dataclass(frozen=True)
class Equation:
    name: str
    number: str
    figure: str
    bound: float


# Bounds on |predicted / simulated - 1|. Each is 20%, or tighter where the
# report shows the equation holds closer.
EQUATIONS = (
    Equation("short_circuit_current_pfet", "2.4a", "I_SC from the pfet's zero-gate current", 0.20),
    Equation("short_circuit_current_nfet", "2.4b", "I_SC from the nfet's zero-gate current", 0.20),
    Equation("inverter_output_current", "2.5", "inverter output current, worst point", 0.20),
    Equation("output_current_sinh", "3.2", "OTA output current, worst point", 0.10),
    Equation("gm", "3.4", "Gm at Vid = 0", 0.02),
    Equation("gain", "3.6", "DC gain", 0.05),
    Equation("hd3", "3.12b", "HD3 at 15 mV peak", 0.20),
    Equation("cmrr", "3.13", "CMRR, common mode moved at a fixed supply", 0.20),
    Equation("psrr", "3.14", "PSRR, supply moved at fixed inputs", 0.20),
)
BY_NAME = {equation.name: equation for equation in EQUATIONS}


# Sweep points

def points(start, stop, step):
    count = round((stop - start) / step)
    return [round(start + k * step, 9) for k in range(count + 1)]


def output_points():
    return points(HALF - OUTPUT_SPAN, HALF + OUTPUT_SPAN, OUTPUT_STEP)


def sinh_points():
    return points(-SINH_SPAN, SINH_SPAN, SINH_STEP)


def polynomial_points():
    return points(-POLYNOMIAL_SPAN, POLYNOMIAL_SPAN, POLYNOMIAL_STEP)


# Decks

def supplies():
    return f"Vpw vpw 0 {WELL_P}\nVnw vnw 0 {WELL_N}\n"


def device_path(instance, side, matrix, column, unit):
    return f"@m.{instance}.x{side}.xc{column}u{unit}.m{KIT_PREFIX}{matrix.device}"


def device_sum(figure, instance, side, matrix, parameter):
    """Control lines that add one device parameter over every active unit of a matrix.

    The sum is the matrix's own figure only for single units, since series
    units share their current and split their voltages.
    """
    if matrix.series != 1:
        raise SimulationError(f"{matrix.name} has {matrix.series} units in series, and the study sums"
                              " device figures of single units only")
    lines = [f"let {figure} = 0"]
    for column in range(1, matrix.columns + 1):
        lines.append(f"let {figure} = {figure} + {device_path(instance, side, matrix, column, 1)}[{parameter}]")
    return lines


OP_FIGURES = ["vsp", "current_n", "current_p", "gm_n", "gm_p", "go_n", "go_p", "zero_gate_n", "zero_gate_p",
              "zero_gate_gm_n", "zero_gate_gm_p"]


def inverter_deck(cell):
    """Deck of a self-biased inverter and a copy with its output held at VDD/2.

    The self-biased copy gives the operating point that feeds every
    equation. The held copy gives each device's current with no gate-source
    voltage, and the output current against the input.
    """
    n, p = cell.nmos, cell.pmos
    control = ["op", "let vsp = v(yself)"]
    control += device_sum("current_n", "xself", "n", n, "id")
    control += device_sum("current_p", "xself", "p", p, "id")
    control += device_sum("gm_n", "xself", "n", n, "gm")
    control += device_sum("gm_p", "xself", "p", p, "gm")
    control += device_sum("go_n", "xself", "n", n, "gds")
    control += device_sum("go_p", "xself", "p", p, "gds")
    control.append("print vsp current_n current_p gm_n gm_p go_n go_p")
    control += ["alter vin dc = 0", "op"]
    control += device_sum("zero_gate_n", "xheld", "n", n, "id")
    control += device_sum("zero_gate_gm_n", "xheld", "n", n, "gm")

    # Print each operating point's figures before the next, which opens a new plot
    control.append("print zero_gate_n zero_gate_gm_n")
    control += [f"alter vin dc = {VDD}", "op"]
    control += device_sum("zero_gate_p", "xheld", "p", p, "id")
    control += device_sum("zero_gate_gm_p", "xheld", "p", p, "gm")
    control.append("print zero_gate_p zero_gate_gm_p")
    low, high = output_points()[0], output_points()[-1]
    control += [f"dc vin {low} {high} {OUTPUT_STEP}", "let output = i(vout)", echo_loop("output", "output")]
    return inverter_subckt(cell) + supplies() + f"""Vself vself 0 {VDD}
xself yself yself vself 0 vpw vnw {cell.name}
Vheld vheld 0 {VDD}
Vin a 0 {HALF}
Vout yheld 0 {HALF}
xheld a yheld vheld 0 vpw vnw {cell.name}
.control
""" + "\n".join(control) + "\n.endc\n"


def held_ota(vid_source):
    """OTA lines with both outputs held at VDD/2, the inputs split about VDD/2 by the source vid."""
    return f"""Vdd vdd 0 {VDD}
Vcm cm 0 {HALF}
{vid_source}
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
Vp outp 0 {HALF}
Vn outn 0 {HALF}
xota inp inn outp outn vdd 0 vpw vnw ota
"""


def held_deck(cell):
    """Deck of the OTA with its outputs held: the sinh sweep, Gm and a fine sweep for the polynomial."""
    sinh, fine = sinh_points(), polynomial_points()
    return nauta_subckt(cell) + supplies() + held_ota("Vid id 0 0") + f""".control
dc vid {sinh[0]} {sinh[-1]} {SINH_STEP}
let iod = i(vp) - i(vn)
{echo_loop("sinh", "iod")}
dc vid {-GM_STEP} {GM_STEP} {GM_STEP}
let iod = i(vp) - i(vn)
let gm_ota = (iod[2] - iod[0]) / {2 * GM_STEP}
print gm_ota
dc vid {fine[0]} {fine[-1]} {POLYNOMIAL_STEP}
let iod = i(vp) - i(vn)
{echo_loop("fine", "iod")}
.endc
"""


def open_deck(cell):
    """Deck of the open-loop OTA, for its DC gain from .tf."""
    return nauta_subckt(cell) + supplies() + f"""Vdd vdd 0 {VDD}
Vcm cm 0 {HALF}
Vid id 0 0
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
xota inp inn outp outn vdd 0 vpw vnw ota
.control
tf v(outp, outn) vid
let gain_ota = transfer_function
print gain_ota
.endc
"""


def offset_deck(cell):
    """Deck of two held OTAs with an offset in series with inp, for the common-mode and supply transconductances.

    The first copy's inputs sit at a fixed common mode. The second copy's
    follow half its supply, as the thesis's derivation of (3.13) and (3.14)
    assumes.
    """
    step = DERIVATIVE_STEP
    return nauta_subckt(cell) + supplies() + f"""Vdd vdd 0 {VDD}
Vcm cm 0 {HALF}
Vos inp cm {OFFSET}
Vp outp 0 {HALF}
Vn outn 0 {HALF}
xfixed inp cm outp outn vdd 0 vpw vnw ota
Vddt vddt 0 {VDD}
Ecmt cmt 0 vddt 0 0.5
Vost inpt cmt {OFFSET}
Vpt outpt 0 {HALF}
Vnt outnt 0 {HALF}
xtracking inpt cmt outpt outnt vddt 0 vpw vnw ota
.control
dc vcm {HALF - step} {HALF + step} {step}
let iod = i(vp) - i(vn)
let common_mode = (iod[2] - iod[0]) / {2 * step}
print common_mode
dc vdd {VDD - step} {VDD + step} {step}
let iod = i(vp) - i(vn)
let supply_fixed = (iod[2] - iod[0]) / {2 * step}
print supply_fixed
dc vddt {VDD - step} {VDD + step} {step}
let iod = i(vpt) - i(vnt)
let supply_tracking = (iod[2] - iod[0]) / {2 * step}
print supply_tracking
.endc
"""


OFFSET_FIGURES = ["common_mode", "supply_fixed", "supply_tracking"]


def sine_control(vector, periods, frequency):
    """Control lines of a transient over whole periods that print the last period evenly sampled."""
    period = 1 / frequency
    step = period / SAMPLES_PER_PERIOD
    stop = periods * period
    return f"""tran {step:.9g} {stop:.9g} {stop - period:.9g} {step:.9g}
linearize
let record = {vector}
{echo_loop("sample", "record")}"""


def sine_deck(cell, peak):
    """Deck of the held OTA driven by a differential sine, for the harmonics of its output current."""
    source = f"Vid id 0 sin(0 {peak} {HD3_FREQUENCY:g})"
    return nauta_subckt(cell) + supplies() + held_ota(source) + ".control\n" + \
        sine_control("i(vp) - i(vn)", 2, HD3_FREQUENCY) + "\n.endc\n"


def integrator_deck(cell):
    """Deck of the thesis's Gm-C integrator: the open OTA with 22 nF on each output and a 10 Hz sine."""
    return nauta_subckt(cell) + supplies() + f"""Vdd vdd 0 {VDD}
Vcm cm 0 {HALF}
Vid id 0 sin(0 {THESIS_PEAK} {INTEGRATOR_FREQUENCY:g})
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
xota inp inn outp outn vdd 0 vpw vnw ota
Cp outp 0 {INTEGRATOR_CAPACITANCE}
Cn outn 0 {INTEGRATOR_CAPACITANCE}
.control
""" + sine_control("v(outp) - v(outn)", INTEGRATOR_PERIODS, INTEGRATOR_FREQUENCY) + "\n.endc\n"


def numbered(prefix, count):
    return [f"{prefix}_count"] + [f"{prefix}_{k}" for k in range(count)]


def record_names():
    return numbered("sample", SAMPLES_PER_PERIOD + 1)


def run_figures(integrator=True):
    """Return the figures that each run prints, by run."""
    figures = {
        "inverter": OP_FIGURES + numbered("output", len(output_points())),
        "held": numbered("sinh", len(sinh_points())) + ["gm_ota"] + numbered("fine", len(polynomial_points())),
        "open": ["gain_ota"],
        "offset": OFFSET_FIGURES,
        "sine": record_names(),
    }
    if integrator:
        figures["sine_thesis"] = record_names()
        figures["integrator"] = record_names()
    return figures


def jobs(cell, run_root, integrator=True):
    """Return the runs of the comparison, each as (name, title, deck, figures, folder)."""
    run_root = Path(run_root)
    decks = {
        "inverter": inverter_deck(cell),
        "held": held_deck(cell),
        "open": open_deck(cell),
        "offset": offset_deck(cell),
        "sine": sine_deck(cell, HD3_PEAK),
    }
    if integrator:
        decks["sine_thesis"] = sine_deck(cell, THESIS_PEAK)
        decks["integrator"] = integrator_deck(cell)
    return [(name, f"equations {name} of {cell.name}", decks[name], figures, run_root / name)
            for name, figures in run_figures(integrator).items()]


def run_job(job):
    name, title, deck, figures, folder = job
    print(f"  running {name} in {folder}", flush=True)
    return name, checked(simulate(title, deck, figures, folder, CORNER, TEMPERATURE), figures)


def run_all(cell, run_root, integrator=True, workers=WORKERS):
    """Run every deck, one ngspice process with one thread each, and return their figures by run."""
    selected = jobs(cell, run_root, integrator)
    with ProcessPoolExecutor(max_workers=min(workers, len(selected))) as pool:
        return dict(pool.map(run_job, selected))


# Harmonics

def harmonic(samples, order):
    """Return the amplitude of one harmonic of a record of one whole period, sampled evenly.

    The record holds its first point again at its end, and a straight line
    between the two ends is taken off first, so that a slow settling does
    not leak into the harmonics.
    """
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ValueError(f"harmonic order {order!r} is not a whole number of at least 1")
    values = [float(value) for value in samples]
    if any(not math.isfinite(value) for value in values):
        raise ValueError("the record holds a value that is not finite")
    count = len(values) - 1
    if count < 4 * order:
        raise ValueError(f"a record of {count} points per period is too short for harmonic {order}")
    drift = values[-1] - values[0]
    levelled = [values[k] - drift * k / count for k in range(count)]
    real = sum(value * math.cos(2 * math.pi * order * k / count) for k, value in enumerate(levelled))
    imaginary = sum(value * math.sin(2 * math.pi * order * k / count) for k, value in enumerate(levelled))
    return 2 * math.hypot(real, imaginary) / count


def third_harmonic_ratio(samples):
    """Return the third harmonic of a record over its fundamental."""
    fundamental = harmonic(samples, 1)
    if fundamental <= 0:
        raise ValueError("the record has no fundamental")
    return harmonic(samples, 3) / fundamental


# Chebyshev projections of cos^k onto cos(theta) and cos(3 theta)
FIRST_SHARE = {1: 1.0, 3: 3 / 4, 5: 10 / 16, 7: 35 / 64}
THIRD_SHARE = {1: 0.0, 3: 1 / 4, 5: 5 / 16, 7: 21 / 64}


def odd_polynomial(voltages, currents):
    """Fit the current as an odd polynomial of the voltage and return its coefficients by order."""
    if len(voltages) != len(currents) or len(voltages) < 2 * len(POLYNOMIAL_ORDERS):
        raise ValueError("the sweep is too short for the polynomial, or its lengths differ")
    scale = max(abs(value) for value in voltages)
    matrix = numpy.array([[(voltage / scale) ** order for order in POLYNOMIAL_ORDERS] for voltage in voltages])
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.array(currents, dtype=float), rcond=None)
    return {order: float(value) / scale ** order for order, value in zip(POLYNOMIAL_ORDERS, solution)}


def polynomial_hd3(coefficients, peak):
    """Return the third harmonic over the fundamental of an odd polynomial driven by a cosine of this peak."""
    first = sum(coefficients[order] * FIRST_SHARE[order] * peak ** order for order in POLYNOMIAL_ORDERS)
    third = sum(coefficients[order] * THIRD_SHARE[order] * peak ** order for order in POLYNOMIAL_ORDERS)
    if first == 0:
        raise ValueError("the polynomial has no fundamental")
    return abs(third / first)


# Comparison

@dataclass(frozen=True)
class Comparison:
    name: str
    predicted: float
    simulated: float
    where: str = ""

    @property
    def ratio(self):
        return self.predicted / self.simulated

    @property
    def equation(self):
        return BY_NAME[self.name]


def within(predicted, simulated, bound):
    """Return whether predicted / simulated lies within bound of 1.

    A figure that is not a finite number, a simulated figure of zero and a
    ratio of the wrong sign never hold.
    """
    for value in (predicted, simulated, bound):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    if bound < 0:
        raise ValueError(f"bound {bound} is negative")
    if simulated == 0:
        return False
    return abs(predicted / simulated - 1) <= bound


def worst_point(pairs):
    """Return the (where, predicted, simulated) whose ratio lies furthest from 1.

    A pair whose ratio has the wrong sign is the worst of all.
    """
    if not pairs:
        raise ValueError("no points to compare")

    def distance(pair):
        _, predicted, simulated = pair
        if simulated == 0:
            return math.inf
        ratio = predicted / simulated
        return math.inf if ratio <= 0 else abs(math.log(ratio))

    return max(pairs, key=distance)


def pending_keys(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


def miss_key(name):
    if name not in MISS_KEYS:
        raise KeyError(f"equation {name} has no pending key")
    return MISS_KEYS[name]


def verdict(comparison, keys):
    """Return met, listed miss, missed, or listed but met, against the pending list's keys."""
    holds = within(comparison.predicted, comparison.simulated, comparison.equation.bound)
    listed = miss_key(comparison.name) in keys
    if holds:
        return "listed but met" if listed else "met"
    return "listed miss" if listed else "missed"


def message(comparison):
    equation = comparison.equation
    return (f"equation {comparison.name} ({equation.number}) disagrees with ngspice:"
            f" predicted {comparison.predicted:.4g},"
            f" ngspice {comparison.simulated:.4g}, ratio {comparison.ratio:.4f}, bound {equation.bound:.0%}")


# Operating point

@dataclass(frozen=True)
class OperatingPoint:
    """The self-biased inverter's figures that feed the equations, as totals over each matrix."""

    vsp: float
    isc: float
    current_n: float
    current_p: float
    n_n: float
    n_p: float
    gm_n: float
    gm_p: float
    go_n: float
    go_p: float
    zero_gate_n: float
    zero_gate_p: float
    zero_gate_n_n: float
    zero_gate_n_p: float


def operating_point(figures):
    """Read the operating point from the inverter run, refusing a current or conductance that is not positive."""
    for name in OP_FIGURES[1:]:
        if not figures[name] > 0:
            raise SimulationError(f"{name} of the inverter run is {figures[name]!r}, not positive")
    current_n, current_p = figures["current_n"], figures["current_p"]
    return OperatingPoint(
        vsp=figures["vsp"], isc=(current_n + current_p) / 2, current_n=current_n, current_p=current_p,
        n_n=equations.slope_factor(current_n, figures["gm_n"], TEMPERATURE),
        n_p=equations.slope_factor(current_p, figures["gm_p"], TEMPERATURE),
        gm_n=figures["gm_n"], gm_p=figures["gm_p"], go_n=figures["go_n"], go_p=figures["go_p"],
        zero_gate_n=figures["zero_gate_n"], zero_gate_p=figures["zero_gate_p"],
        zero_gate_n_n=equations.slope_factor(figures["zero_gate_n"], figures["zero_gate_gm_n"], TEMPERATURE),
        zero_gate_n_p=equations.slope_factor(figures["zero_gate_p"], figures["zero_gate_gm_p"], TEMPERATURE),
    )


def curve_pairs(voltages, simulated, predict, centre, label):
    """Pair each simulated point of a curve with its prediction, leaving out those near the centre."""
    return [(f"{label} = {1000 * voltage:g} mV", predict(voltage), value)
            for voltage, value in zip(voltages, simulated) if abs(voltage - centre) >= CENTRE_GAP]


def compare(runs):
    """Return the operating point, every comparison and the curves behind them.

    Every run must hold every figure it prints, and the integrator's two
    runs come together or not at all.
    """
    integrator = "sine_thesis" in runs or "integrator" in runs
    runs = {name: checked(runs.get(name), figures) for name, figures in run_figures(integrator).items()}
    op = operating_point(runs["inverter"])
    t = TEMPERATURE
    comparisons = []

    # Short-circuit current from each device's zero-gate current
    comparisons.append(Comparison("short_circuit_current_pfet",
                                  equations.short_circuit_current(op.zero_gate_p, op.vsp, op.n_p, t), op.isc))
    comparisons.append(Comparison("short_circuit_current_nfet",
                                  equations.short_circuit_current(op.zero_gate_n, op.vsp, op.n_n, t), op.isc))

    # Inverter output current over its input
    inputs = output_points()
    outputs = records(runs["inverter"], "output", len(inputs))
    output_curve = curve_pairs(
        inputs, outputs,
        lambda vi: equations.inverter_output_current(vi, op.vsp, op.isc, op.n_p, op.n_n, t), op.vsp, "Vi")
    where, predicted, simulated = worst_point(output_curve)
    comparisons.append(Comparison("inverter_output_current", predicted, simulated, where))

    # OTA output current in sinh form
    held = runs["held"]
    vids = sinh_points()
    sinh_curve = curve_pairs(vids, records(held, "sinh", len(vids)),
                             lambda vid: equations.ota_output_current(vid, op.isc, op.n_p, op.n_n, t), 0.0, "Vid")
    where, predicted, simulated = worst_point(sinh_curve)
    comparisons.append(Comparison("output_current_sinh", predicted, simulated, where))

    # Gm and gain
    gm_simulated = held["gm_ota"]
    comparisons.append(Comparison("gm", equations.ota_gm(op.isc, op.n_p, op.n_n, t), gm_simulated))
    comparisons.append(Comparison("gain", equations.ota_gain(op.gm_p, op.gm_n, op.go_p, op.go_n),
                                  runs["open"]["gain_ota"]))

    # Third harmonic, from a transient and from the fine sweep's polynomial
    hd3_simulated = third_harmonic_ratio(records(runs["sine"], "sample", SAMPLES_PER_PERIOD + 1))
    comparisons.append(Comparison("hd3", equations.hd3(HD3_PEAK, op.n_p, op.n_n, t), hd3_simulated))
    polynomial = odd_polynomial(polynomial_points(), records(held, "fine", len(polynomial_points())))

    # Rejection ratios with the planted offset
    offset = runs["offset"]
    cmrr_simulated = gm_simulated / abs(offset["common_mode"])
    psrr_simulated = gm_simulated / abs(offset["supply_fixed"])
    comparisons.append(Comparison("cmrr", equations.cmrr(OFFSET, op.n_p, op.n_n, t), cmrr_simulated))
    comparisons.append(Comparison("psrr", equations.psrr(OFFSET, op.n_p, op.n_n, t), psrr_simulated))

    extra = {
        "output_curve": output_curve,
        "sinh_curve": sinh_curve,
        "polynomial": polynomial,
        "hd3_polynomial": polynomial_hd3(polynomial, HD3_PEAK),
        "hd3_polynomial_thesis_peak": polynomial_hd3(polynomial, THESIS_PEAK),
        "hd3_equation_thesis_peak": equations.hd3(THESIS_PEAK, op.n_p, op.n_n, t),
        "cmrr_tracking": gm_simulated / abs(offset["supply_tracking"]) / 2,
        "psrr_tracking": gm_simulated / abs(offset["supply_tracking"]),
        "offset": offset,
        "common_mode_difference": op.isc * OFFSET / equations.thermal_voltage(t) ** 2 * (op.n_n ** -2 - op.n_p ** -2),
    }
    if "sine_thesis" in runs:
        extra["hd3_current_thesis_peak"] = third_harmonic_ratio(
            records(runs["sine_thesis"], "sample", SAMPLES_PER_PERIOD + 1))
        integrator = records(runs["integrator"], "sample", SAMPLES_PER_PERIOD + 1)
        extra["hd3_integrator_thesis_peak"] = third_harmonic_ratio(integrator)
        extra["integrator_swing"] = harmonic(integrator, 1)
    return op, comparisons, extra


# Report

def thesis_hd3(peak=THESIS_PEAK):
    """HD3 by (3.12b) with the thesis's slope factors and thermal voltage."""
    temperature = THESIS_THERMAL * equations.CHARGE / equations.BOLTZMANN - equations.ZERO_CELSIUS
    return equations.hd3(peak, THESIS_N_P, THESIS_N_N, temperature)


def thesis_peak_for(hd3):
    """Peak input at which (3.12b) with the thesis's figures gives this HD3."""
    return THESIS_PEAK * math.sqrt(hd3 / thesis_hd3())


def si(value, unit):
    """Format a figure with an SI prefix and four significant digits."""
    if value == 0:
        return f"0 {unit}"
    for prefix, scale in (("", 1), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def show(name, value):
    if name in ("gain", "cmrr", "psrr"):
        return f"{value:.4g} V/V ({20 * math.log10(abs(value)):.2f} dB)"
    if name == "hd3":
        return f"{100 * value:.4f}%"
    if name == "gm":
        return si(value, "S")
    return si(value, "A")


def write_report(op, comparisons, extra, keys, run):
    verdicts = {c.name: verdict(c, keys) for c in comparisons}
    rows = []
    for c in comparisons:
        where = f", {c.where}" if c.where else ""
        rows.append([f"({c.equation.number})", c.equation.figure + where, show(c.name, c.predicted),
                     show(c.name, c.simulated), f"{c.ratio:.4f}", f"{c.equation.bound:.0%}", verdicts[c.name]])
    by_name = {c.name: c for c in comparisons}
    thermal = equations.thermal_voltage(TEMPERATURE)
    op_rows = [
        ["Switching point V_SP", f"{1000 * op.vsp:.3f} mV", "voltage of the self-biased inverter"],
        ["I_SC", si(op.isc, "A"),
         f"mean of the nfet's {si(op.current_n, 'A')} and the pfet's {si(op.current_p, 'A')}"],
        ["n_p", f"{op.n_p:.4f}", "pfet current over gm_p kT/q (eq. B.1)"],
        ["n_n", f"{op.n_n:.4f}", "nfet current over gm_n kT/q (eq. B.1)"],
        ["gm_p, gm_n", f"{si(op.gm_p, 'S')}, {si(op.gm_n, 'S')}", "sums of each matrix's device gm"],
        ["go_p, go_n", f"{si(op.go_p, 'S')}, {si(op.go_n, 'S')}", "sums of each matrix's device gds"],
        ["I_D0 (W/L), pfet", si(op.zero_gate_p, "A"), "held copy, input at VDD, output at VDD/2"],
        ["I_D0 (W/L), nfet", si(op.zero_gate_n, "A"), "held copy, input at 0, output at VDD/2"],
        ["n_p at no gate voltage", f"{op.zero_gate_n_p:.4f}", "held copy, input at VDD"],
        ["n_n at no gate voltage", f"{op.zero_gate_n_n:.4f}", "held copy, input at 0"],
    ]
    sinh_rows = [[where.split("= ")[1], si(p, "A"), si(s, "A"), f"{p / s:.4f}"]
                 for where, p, s in extra["sinh_curve"]]
    output_rows = [[where.split("= ")[1], si(p, "A"), si(s, "A"), f"{p / s:.4f}"]
                   for where, p, s in extra["output_curve"]]
    hd3 = by_name["hd3"]
    cmrr, psrr = by_name["cmrr"], by_name["psrr"]
    offset = extra["offset"]
    misses = [c for c in comparisons if verdicts[c.name] in ("listed miss", "missed")]
    thesis = thesis_hd3()
    current_18 = extra.get("hd3_current_thesis_peak")
    integrator_18 = extra.get("hd3_integrator_thesis_peak")
    equation_18 = extra["hd3_equation_thesis_peak"]
    hd3_table = hd3_rows(equation_18, extra, current_18, integrator_18)
    text = f"""# Design equations against ngspice

This file is generated. `python3 study/equations.py`, run from the repository's root, writes it and
`study/equations.json` from ngspice runs in `build/study/equations/`. Change the script and run it again
rather than edit this file.

The run of {run['date']} at commit {run['commit']} used ngspice {run['ngspice']} at {CORNER}, {TEMPERATURE:g} C and
VDD = {VDD:g} V, with the kit's models in the include form and {run['runs']} ngspice runs. Every run
uses the OTA's matched inverter of `ilistack/cells.py` ({op_text(op)}) with the p-well at {WELL_P:g} V and
the n-well at {WELL_N:g} V from ideal sources, and the six-inverter OTA is the schematic that
`ilistack.schematic.nauta_subckt` writes, Inv1 from `inp` to `outn` and Inv2 from `inn` to `outp`.
kT/q is {1000 * thermal:.3f} mV.

## The operating point

Every equation is fed from one operating point, that of the self-biased inverter, read from the
device figures `@m...[id]`, `[gm]` and `[gds]` summed over each matrix. The zero-gate currents
come from a copy of the inverter with its output held at VDD/2.

{table(["Figure", "Value", "Where from"], op_rows)}

## Comparisons

Each ratio is the equation's prediction over the figure ngspice gives for the same netlist. A
comparison is met when the ratio lies within its bound of 1. A miss stays in the tests as a listed
miss, with its own row in `signoff/pending` under the key that the list of misses gives.

{table(["Equation", "Figure", "Predicted", "ngspice", "Ratio", "Bound", "Verdict"], rows)}

The two forms of (2.4) extrapolate each device's current from no gate-source voltage to V_SP with
the slope factor at V_SP. Over those {1000 * op.vsp:.0f} mV the nfet's slope factor goes from
{op.zero_gate_n_n:.3f} to {op.n_n:.3f} and the pfet's from {op.zero_gate_n_p:.3f} to {op.n_p:.3f}, so the pfet's form carries the larger error. Near the
switching point, where the OTA works, the curves below hold closer.

(3.4) follows from (B.1) at the operating point, so its ratio shows that the OTA's Gm with held
outputs is the transconductance of one inverter. The gain of (3.6) counts only the devices'
gds at each output.

## Output current of the OTA

The outputs are held at VDD/2 and Vid is split evenly about VDD/2. The current is the one into
`outp` less the one into `outn`, which has the sign of Vid. The point at Vid = 0, where both
are zero, is left out.

{table(["Vid", "(3.2)", "ngspice", "Ratio"], sinh_rows)}

## Output current of the inverter

The output is held at VDD/2 while the input is swept. The current is the one out of the output,
I_p - I_n. Points within {1000 * CENTRE_GAP:g} mV of the switching point are left out.

{table(["Vi", "(2.5)", "ngspice", "Ratio"], output_rows)}

## Third harmonic

The OTA's outputs are held at VDD/2 and Vid is a sine of {1000 * HD3_PEAK:g} mV peak at
{HD3_FREQUENCY / 1e3:g} kHz. The third harmonic of
the output current over its fundamental comes from a transient of two periods, its last period sampled
at {SAMPLES_PER_PERIOD} points. As a second calculation, an odd polynomial of order 7 fitted to a DC sweep of
the same current from {-1000 * POLYNOMIAL_SPAN:g} to {1000 * POLYNOMIAL_SPAN:g} mV gives
{100 * extra['hd3_polynomial']:.4f}% at {1000 * HD3_PEAK:g} mV, against
{100 * hd3.simulated:.4f}% from the transient.

The thesis quotes an HD3 of 0.1% at {1000 * THESIS_PEAK:g} mV peak, while (3.12b) with its own slope factors
(n_p = {THESIS_N_P}, n_n = {THESIS_N_N}) and its kT/q of {1000 * THESIS_THERMAL:g} mV gives {100 * thesis:.3f}% there.
The thesis
measured it at the output voltage of a Gm-C integrator, a 22 nF capacitor driven at 10 Hz, and an
ideal integrator divides the third harmonic of its current by three. The same was run here:

{table([f"Figure at {1000 * THESIS_PEAK:g} mV peak", "HD3"], hd3_table)}

{hd3_reading(extra, thesis)}

## Rejection ratios

The thesis models mismatch as an offset in series with one input (eq. A.16). Here {1000 * OFFSET:g} mV is placed
in series with `inp` of an OTA whose outputs are held at VDD/2, and each transconductance is the
central difference of the output current over {1000 * DERIVATIVE_STEP:g} mV. Each ratio divides the
OTA's Gm with no offset
by that transconductance.

{table(["Figure", "Moved", "Transconductance", "Ratio", "Equation"], [
        ["CMRR", "both inputs, supply fixed", si(abs(offset['common_mode']), "S"), show('cmrr', cmrr.simulated),
         show('cmrr', cmrr.predicted)],
        ["PSRR", "supply, inputs fixed", si(abs(offset['supply_fixed']), "S"), show('psrr', psrr.simulated),
         show('psrr', psrr.predicted)],
        ["PSRR", "supply, inputs at half of it", si(abs(offset['supply_tracking']), "S"),
         show('psrr', extra['psrr_tracking']), show('psrr', psrr.predicted)],
        ["CMRR as (3.13) derives it", "supply at twice the common mode", "", show('cmrr', extra['cmrr_tracking']),
         show('cmrr', cmrr.predicted)],
    ])}

The thesis derives (3.13) by setting VDD = 2 V_SP before it differentiates with respect to V_SP
(Appendix A.6), so the supply moves with the common mode, at twice its rate. It derives (3.14)
with the inputs at VDD/2 (Appendix A.7). With a fixed supply, the pfet and nfet terms of the
common-mode transconductance have opposite signs, and the offset's transconductance goes with
1/n_n^2 - 1/n_p^2 rather than with the sum that (3.13) holds. That form, I_SC V_OS (1/n_n^2 - 1/n_p^2)
/ (kT/q)^2, gives {si(extra['common_mode_difference'], 'S')} against ngspice's
{si(abs(offset['common_mode']), 'S')}. The last two rows of the table, moved as the thesis's derivations move
them, read {psrr.predicted / extra['psrr_tracking']:.3f} and {cmrr.predicted / extra['cmrr_tracking']:.3f} times the equations' figures. The
comparisons above move one source at a time, the common mode at a fixed supply and the supply at
fixed inputs, as the thesis's own simulations of section 4.2.6 moved them. The bench of the
specification's `cmrr` and `psrr` rows is not written yet.

## Misses

{misses_text(misses, verdicts, miss_reasons(op, extra))}
"""
    return text


def op_text(op):
    return (f"{cells.INVERTER.nmos.columns} nfet and {cells.INVERTER.pmos.columns} pfet columns of"
            f" {cells.INVERTER.nmos.w:g}/{cells.INVERTER.nmos.l:g} um units")


def hd3_rows(equation_18, extra, current_18, integrator_18):
    rows = [["(3.12b) with this run's slope factors", f"{100 * equation_18:.4f}%"],
            ["ngspice, polynomial of the DC sweep", f"{100 * extra['hd3_polynomial_thesis_peak']:.4f}%"]]
    if current_18 is not None:
        rows += [["ngspice, output current with the outputs held", f"{100 * current_18:.4f}%"],
                 ["ngspice, output voltage of the integrator, 22 nF on each output",
                  f"{100 * integrator_18:.4f}%"],
                 ["integrator over output current", f"{integrator_18 / current_18:.4f}"]]
    return rows


def hd3_reading(extra, thesis):
    current_18 = extra.get("hd3_current_thesis_peak")
    if current_18 is None:
        return "The integrator was not run, so this report draws no conclusion on the thesis's figure."
    current_ratio = extra["hd3_equation_thesis_peak"] / current_18
    integrator_ratio = extra["hd3_integrator_thesis_peak"] / current_18
    if abs(current_ratio - 1) > BY_NAME["hd3"].bound or integrator_ratio >= 1:
        return (f"ngspice does not settle the reading: (3.12b) over the current's HD3 is {current_ratio:.3f}, and the"
                f" integrator's output over the current is {integrator_ratio:.3f}.")
    return (f"ngspice supports the reading that (3.12b) gives the HD3 of the output current, here within"
            f" {abs(current_ratio - 1):.0%} of it, so that with the thesis's slope factors the current carries about"
            f" {100 * thesis:.2f}% at {1000 * THESIS_PEAK:g} mV. The thesis's 0.1% is a figure of the integrator's"
            f" output voltage, which lies below the current's. An ideal integrator would divide it by three, and a"
            f" third of {100 * thesis:.3f}% is {100 * thesis / 3:.3f}%, beside the 0.13% that the thesis simulated"
            f" at 19 mV (section 4.2.4) and the total distortion of 0.098% it measured (section 4.3.4). Here the"
            f" integrator's output reads {integrator_ratio:.3f} times the current's HD3 rather than a third. Its"
            f" outputs swing {500 * extra['integrator_swing']:.0f} mV each way, so the output conductances, which"
            f" (3.12b) leaves out, may add distortion of their own, and this run does not separate the two."
            f" (3.12b) gives 0.1% of the"
            f" current only near {1000 * thesis_peak_for(THESIS_HD3):.0f} mV peak with the thesis's figures.")


def miss_reasons(op, extra):
    """Return the known cause of each miss that the runs explain."""
    return {
        "short_circuit_current_pfet": (
            f"(2.4) holds the slope factor constant, while the pfet's grows from {op.zero_gate_n_p:.3f} at no gate"
            f" voltage to {op.n_p:.3f} at V_SP."),
        "short_circuit_current_nfet": (
            f"(2.4) holds the slope factor constant, while the nfet's grows from {op.zero_gate_n_n:.3f} at no gate"
            f" voltage to {op.n_n:.3f} at V_SP."),
        "cmrr": (
            "At a fixed supply the pfet's and the nfet's terms of the common-mode transconductance have opposite"
            f" signs, and their difference gives {si(extra['common_mode_difference'], 'S')} against ngspice's"
            f" {si(abs(extra['offset']['common_mode']), 'S')}, while (3.13) adds them."),
    }


def misses_text(misses, verdicts, reasons):
    if not misses:
        return "Every comparison is met."
    lines = []
    for c in misses:
        state = "listed in `signoff/pending`" if verdicts[c.name] == "listed miss" else "not yet listed"
        reason = reasons.get(c.name, "The runs do not show the cause.")
        lines.append(f"- `{miss_key(c.name)}` ({state}): {message(c)}. {reason}")
    return "\n".join(lines)


def result_json(op, comparisons, extra, run):
    return {
        "run": run,
        "operating_point": asdict(op),
        "comparisons": [dict(name=c.name, equation=c.equation.number, predicted=c.predicted, simulated=c.simulated,
                             ratio=c.ratio, bound=c.equation.bound, where=c.where) for c in comparisons],
        "hd3_polynomial": extra["hd3_polynomial"],
        "hd3_thesis_peak": {key: extra[key] for key in ("hd3_equation_thesis_peak", "hd3_polynomial_thesis_peak",
                                                       "hd3_current_thesis_peak", "hd3_integrator_thesis_peak")
                            if key in extra},
        "rejection": {"cmrr_tracking": extra["cmrr_tracking"], "psrr_tracking": extra["psrr_tracking"],
                      **extra["offset"]},
    }


def main():
    cell = cells.INVERTER
    print(f"design equations against ngspice on {cell.name}, runs in {RUN_ROOT}")
    try:
        runs = run_all(cell, RUN_ROOT)
        op, comparisons, extra = compare(runs)
        keys = pending_keys()
        run = {"date": date.today().isoformat(), "commit": commit(REPORT, RESULT), "ngspice": ngspice_version(),
               "command": "python3 study/equations.py", "runs": len(runs)}
    except (SimulationError, ValueError, FileNotFoundError) as failure:
        print(f"equations: {failure}", file=sys.stderr)
        return 2
    for c in comparisons:
        print(f"  ({c.equation.number}) {c.name}: predicted {c.predicted:.5g}, ngspice {c.simulated:.5g},"
              f" ratio {c.ratio:.4f}, {verdict(c, keys)}")
    REPORT.write_text(write_report(op, comparisons, extra, keys, run))
    RESULT.write_text(json.dumps(result_json(op, comparisons, extra, run), indent=2) + "\n")
    print(f"wrote {REPORT.relative_to(ROOT)} and {RESULT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
