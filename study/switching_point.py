# Switching point of matrix and equivalent inverters

import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from datetime import date
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack import equations  # noqa: E402
from ilistack.primitives.matrix import MatrixTransistor  # noqa: E402
from ilistack.record import commit, table  # noqa: E402
from ilistack.schematic import KIT_PREFIX, matrix_subckt  # noqa: E402
from ilistack.spice import (SimulationError, checked, echo_loop, model_dir, ngspice_version,  # noqa: E402
                            records, run_parallel, simulate, workers)

VDD = 0.3
HALF = VDD / 2
TEMPERATURE = 27.0
SUPPLIES = (0.27, 0.3, 0.33)
TEMPERATURES = (-20.0, 0.0, 27.0, 70.0, 85.0)

# Corners in the thesis's column order. This kit's section fs makes
# nfet_01v8_lvt slow and pfet_01v8_lvt fast, so the thesis's FS (fast nMOS,
# slow pMOS) is the kit's sf.
CORNERS = ("tt", "ff", "sf", "fs", "ss")
SKEW = {"tt": "typical", "ff": "both fast", "sf": "nfet fast, pfet slow", "fs": "nfet slow, pfet fast",
        "ss": "both slow"}

SIZES = (1, 2, 4, 8)
KINDS = ("matrix", "equivalent")
SAMPLES = 1000
SHORT_SIZES = (1, 8)
SHORT_SAMPLES = 40

# Keep to three ngspice processes at once, since the machine's cores are shared
WORKERS = min(3, workers())

# The 1x1 inverter's switching point lies this close to VDD/2 at tt, 27 C and 0.3 V
BALANCE = 0.005

# Transfer curve about the switching point
# An inverter with a gain near 80 crosses its whole 0.3 V swing within 4 mV of
# input, so the grid is fine enough to hold a central difference's
# curvature error well under 0.1%.
CURVE_STEP = 0.02e-3
CURVE_SIDE = 25

# Input step of the second gain simulation
GAIN_STEP = 0.02e-3

# The thesis's equivalent gains 7.7% from 1x1 to 8x8, which it reads as constant
FLAT = 0.10

# Take a figure that equals a bound up to rounding as lying on it
ROUNDING = 1e-12

RUN_ROOT = ROOT / "build" / "study" / "switching_point"
REPORT = ROOT / "study" / "switching_point.md"
RESULT = ROOT / "study" / "switching_point.json"
COMMAND = "python3 study/switching_point.py"


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    matrices: int


# Units
# Both take 2.5 um, the longest unit whose 8x8 equivalent (20 um) stays in
# the kit's last L bin, which ends at 20.2 um. The pfet is the stronger
# device per square at 0.15 V, so three nfet matrices stand in parallel with
# one pfet matrix, and the nfet unit's width sets the switching point.
NFET_UNIT = Unit("nfet_01v8_lvt", w=2.0, l=2.5, matrices=3)
PFET_UNIT = Unit("pfet_01v8_lvt", w=1.2, l=2.5, matrices=1)

# Thesis, section 2.2, at 0.25 V: (matrix, equivalent) for each size
THESIS_VDD = 0.25
THESIS_GAIN = {1: (34.63, 34.63), 2: (57.79, 36.27), 4: (88.85, 36.99), 8: (113.90, 37.29)}
THESIS_MONTE_CARLO = {1: ((124.8, 2.6), (124.8, 2.6)), 2: ((125.1, 1.3), (115.4, 1.4)),
                      4: ((125.4, 0.6), (108.2, 0.7)), 8: ((125.5, 0.3), (103.2, 0.4))}

# Thesis corners as TT, FF, FS, SF, SS, where its FS is a fast nMOS and a slow pMOS
THESIS_CORNERS = {
    "matrix": {1: (124.7, 119.0, 100.4, 151.7, 132.2), 2: (125.1, 118.1, 99.9, 158.8, 133.6),
               4: (125.3, 120.1, 101.3, 152.0, 132.4), 8: (125.5, 121.5, 102.3, 151.4, 131.5)},
    "equivalent": {1: (124.7, 119.0, 100.4, 151.7, 132.2), 2: (115.4, 112.4, 93.4, 140.1, 120.6),
                   4: (108.2, 107.0, 87.6, 131.5, 111.8), 8: (103.2, 103.0, 83.4, 125.7, 105.9)},
}
THESIS_SUPPLIES = (0.225, 0.25, 0.275)
THESIS_SUPPLY_VSP = {
    "matrix": {1: (113.4, 124.7, 136.0), 2: (113.7, 125.1, 136.5), 4: (113.9, 125.3, 136.7),
               8: (113.9, 125.5, 136.9)},
    "equivalent": {1: (113.4, 124.7, 136.0), 2: (104.1, 115.4, 126.7), 4: (96.9, 108.2, 119.4),
                   8: (91.9, 103.2, 114.4)},
}
THESIS_TEMPERATURES = (0.0, 27.0, 70.0)
THESIS_TEMPERATURE_VSP = {
    "matrix": {1: (129.3, 124.7, 118.6), 2: (129.7, 125.1, 118.9), 4: (129.9, 125.3, 119.1),
               8: (130.0, 125.5, 119.2)},
    "equivalent": {1: (129.3, 124.7, 118.6), 2: (120.6, 115.4, 109.1), 4: (113.5, 108.2, 102.0),
                   8: (108.5, 103.2, 97.1)},
}


# Inverters

@dataclass(frozen=True)
class Inverter:
    size: int
    kind: str

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {self.kind!r}")
        if isinstance(self.size, bool) or not isinstance(self.size, int) or self.size < 1:
            raise ValueError(f"size must be a whole number of at least 1, not {self.size!r}")

    @property
    def name(self):
        return f"sp_{self.kind}_{self.size}x{self.size}"

    @property
    def label(self):
        return f"{self.size}x{self.size} {self.kind}"

    def matrix(self, unit):
        """Return the matrix transistor of one polarity, m x p units or one m W by p L device."""
        name = f"{self.name}_{unit.device[0]}"
        if self.kind == "matrix":
            return MatrixTransistor(name, unit.device, w=unit.w, l=unit.l, columns=self.size, series=self.size)
        return MatrixTransistor(name, unit.device, w=round(unit.w * self.size, 3), l=round(unit.l * self.size, 3),
                                columns=1, series=1)

    def subckt(self):
        """Return the inverter's subcircuit, its matrices repeated rather than multiplied."""
        nmatrix, pmatrix = self.matrix(NFET_UNIT), self.matrix(PFET_UNIT)
        lines = [f".subckt {self.name} a y vdd vss"]
        lines += [f"xn{k} y a vss vss {nmatrix.name}" for k in range(1, NFET_UNIT.matrices + 1)]
        lines += [f"xp{k} y a vdd vdd {pmatrix.name}" for k in range(1, PFET_UNIT.matrices + 1)]
        lines.append(f".ends {self.name}")
        return matrix_subckt(nmatrix) + matrix_subckt(pmatrix) + "\n".join(lines) + "\n"


def inverters(sizes=SIZES):
    return [Inverter(size, kind) for size in sizes for kind in KINDS]


# Model bins

@dataclass(frozen=True)
class Bin:
    model: str
    number: int
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    @property
    def text(self):
        return f"{self.model}.{self.number} (L {self.lmin:g} to {self.lmax:g} um, W {self.wmin:g} to {self.wmax:g} um)"


BIN_LINE = re.compile(r"^\.model\s+(\w+)\.(\d+)\s+[np]mos\s*\n\+\s*level\s*=\s*54\s+lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)"
                      r"\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)", re.MULTILINE)


def kit_model(text, device):
    """Return the name of the binned model that the kit's subcircuit of a device instantiates."""
    match = re.search(rf"^M{KIT_PREFIX}{device}\s+d\s+g\s+s\s+b\s+(\w+)\s", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"the kit's model file holds no instance line of {KIT_PREFIX}{device}")
    return match.group(1)


def kit_bins(device, text=None):
    """Return the model bins of one device, read from the kit's models_fet.spice."""
    if text is None:
        text = (model_dir() / "models_fet.spice").read_text()
    model = kit_model(text, device)
    bins = []
    for match in BIN_LINE.finditer(text):
        name, number, *limits = match.groups()
        if name != model:
            continue
        try:
            lmin, lmax, wmin, wmax = (1e6 * float(value) for value in limits)
        except ValueError:
            raise SimulationError(f"bin {name}.{number} has a limit that is not a number: {limits}") from None
        bins.append(Bin(name, int(number), round(lmin, 4), round(lmax, 4), round(wmin, 4), round(wmax, 4)))
    if not bins:
        raise SimulationError(f"the kit's model file holds no bins of {model}")
    return bins


def model_bin(bins, w, l):
    """Return the one bin that holds W and L in um, refusing a size outside every bin or on a bin's edge."""
    for edge in sorted({b.lmin for b in bins} | {b.lmax for b in bins}):
        if math.isclose(l, edge, abs_tol=1e-6):
            raise SimulationError(f"L = {l:g} um sits on the edge of a model bin")
    for edge in sorted({b.wmin for b in bins} | {b.wmax for b in bins}):
        if math.isclose(w, edge, abs_tol=1e-6):
            raise SimulationError(f"W = {w:g} um sits on the edge of a model bin")
    found = [b for b in bins if b.lmin < l < b.lmax and b.wmin < w < b.wmax]
    if len(found) != 1:
        raise SimulationError(f"W = {w:g} um, L = {l:g} um lies in {len(found)} model bins, not one")
    return found[0]


def bins_used(configurations):
    """Return the bin of each polarity's devices, by inverter name."""
    table = {unit.device: kit_bins(unit.device) for unit in (NFET_UNIT, PFET_UNIT)}
    used = {}
    for inverter in configurations:
        used[inverter.name] = {}
        for unit in (NFET_UNIT, PFET_UNIT):
            matrix = inverter.matrix(unit)
            used[inverter.name][unit.device] = model_bin(table[unit.device], matrix.w, matrix.l)
    return used


# Mismatch coefficients

def kit_mismatch(device, text=None):
    """Return the kit's threshold mismatch coefficient of a device, in V um."""
    if text is None:
        text = (model_dir() / "models_global.spice").read_text()
    match = re.search(rf"\bsw_mm_vth0_{KIT_PREFIX}{device}\s*=\s*(\S+)", text)
    if not match:
        raise SimulationError(f"the kit's global models hold no mismatch coefficient of {device}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SimulationError(f"the mismatch coefficient of {device} is not a number: {match.group(1)!r}") from None
    if not value > 0:
        raise SimulationError(f"the mismatch coefficient of {device} is {value!r}, not positive")
    return value


def pelgrom_sigma(inverter, n_n, n_p, coefficient_n, coefficient_p):
    """Return the switching point's sigma from each polarity's gate area and slope factor.

    In weak inversion a matrix's threshold offset is the mean of its units',
    so each polarity's sigma is its coefficient over the root of its whole
    gate area. The switching point moves by n_p / (n_n + n_p) of an nfet
    offset and n_n / (n_n + n_p) of a pfet offset.
    """
    for name, value in (("n_n", n_n), ("n_p", n_p), ("nfet coefficient", coefficient_n),
                        ("pfet coefficient", coefficient_p)):
        if isinstance(value, bool) or not isinstance(value, Real) or not value > 0 or not math.isfinite(value):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    area = {}
    for unit in (NFET_UNIT, PFET_UNIT):
        area[unit.device] = unit.matrices * inverter.size ** 2 * unit.w * unit.l
    sigma_n = coefficient_n / math.sqrt(area[NFET_UNIT.device])
    sigma_p = coefficient_p / math.sqrt(area[PFET_UNIT.device])
    return math.hypot(n_p * sigma_n, n_n * sigma_p) / (n_n + n_p)


# Decks

def device(instance, side, inverter, unit):
    """Path of the first unit at the source end of the first matrix of one polarity."""
    return f"@m.{instance}.x{side}1.xc1u1.m{KIT_PREFIX}{unit.device}"


def self_biased_deck(inverter, supply=VDD):
    """Deck of the inverter with its input tied to its output."""
    return inverter.subckt() + f"""Vdd vdd 0 {supply:g}
xself y y vdd 0 {inverter.name}
.control
op
let vsp = v(y)
print vsp
.endc
"""


def curve_points():
    return 2 * CURVE_SIDE + 1


def curve_deck(inverter):
    """Deck of a self-biased copy, for the switching point and slope factors, and the transfer curve of an open copy."""
    n, p = device("xself", "n", inverter, NFET_UNIT), device("xself", "p", inverter, PFET_UNIT)
    return inverter.subckt() + f"""Vdd vdd 0 {VDD:g}
xself y y vdd 0 {inverter.name}
Vin a 0 {HALF:g}
xopen a out vdd 0 {inverter.name}
.control
op
let vsp = v(y)
let current_n = abs({n}[id])
let gm_n = {n}[gm]
let current_p = abs({p}[id])
let gm_p = {p}[gm]
print vsp current_n gm_n current_p gm_p
let low = vsp - {CURVE_SIDE * CURVE_STEP:g}
let high = vsp + {(CURVE_SIDE + 0.5) * CURVE_STEP:g}
set low = "$&low"
set high = "$&high"
dc vin $low $high {CURVE_STEP:g}
let input = v(a)
let output = v(out)
{echo_loop("input", "input")}
{echo_loop("output", "output")}
.endc
"""


def step_deck(inverter):
    """Deck of the second gain simulation: two operating points of the open copy, a step about its switching point."""
    return inverter.subckt() + f"""Vdd vdd 0 {VDD:g}
xself y y vdd 0 {inverter.name}
Vin a 0 {HALF:g}
xopen a out vdd 0 {inverter.name}
.control
op
let vsp = v(y)
let low = vsp - {GAIN_STEP:g}
let high = vsp + {GAIN_STEP:g}
set low = "$&low"
set high = "$&high"
print vsp
alter vin dc = $low
op
let input_low = v(a)
let output_low = v(out)
print input_low output_low
alter vin dc = $high
op
let input_high = v(a)
let output_high = v(out)
print input_high output_high
.endc
"""


STEP_FIGURES = ["vsp", "input_low", "output_low", "input_high", "output_high"]
CURVE_FIGURES = ["vsp", "current_n", "gm_n", "current_p", "gm_p"]


def numbered(prefix, count):
    return [f"{prefix}_count"] + [f"{prefix}_{k}" for k in range(count)]


# Runs

@dataclass(frozen=True)
class Run:
    key: tuple
    deck: str
    figures: tuple
    folder: Path
    corner: str = "tt"
    temperature: float = TEMPERATURE
    mismatch: bool = False
    seed: int = 1


def points():
    """Return every corner, supply and temperature point as (corner, temperature, supply)."""
    found = [(corner, TEMPERATURE, VDD) for corner in CORNERS]
    found += [("tt", TEMPERATURE, supply) for supply in SUPPLIES if supply != VDD]
    found += [("tt", temperature, VDD) for temperature in TEMPERATURES if temperature != TEMPERATURE]
    return found


def point_folder(corner, temperature, supply):
    return f"{corner}_{temperature:g}C_{1000 * supply:g}mV"


def study_runs(run_root, sizes=SIZES, samples=SAMPLES):
    """Return every run of the study: the points, the transfer curves and the mismatch samples."""
    run_root = Path(run_root)
    runs = []
    for inverter in inverters(sizes):
        folder = run_root / inverter.name
        for corner, temperature, supply in points():
            runs.append(Run(("point", inverter.name, corner, temperature, supply),
                            self_biased_deck(inverter, supply), ("vsp",),
                            folder / point_folder(corner, temperature, supply), corner, temperature))
        runs.append(Run(("curve", inverter.name), curve_deck(inverter),
                        tuple(CURVE_FIGURES + numbered("input", curve_points()) + numbered("output", curve_points())),
                        folder / "curve"))

        # Seed each sample by its number, so that the 1x1 matrix and its equivalent draw alike
        for sample in range(samples):
            runs.append(Run(("sample", inverter.name, sample), self_biased_deck(inverter), ("vsp",),
                            folder / f"sample_{sample + 1:04d}", mismatch=True, seed=sample + 1))
    return runs


def run_one(run):
    title = f"switching point {' '.join(str(part) for part in run.key)}"
    output = simulate(title, run.deck, list(run.figures), run.folder, run.corner, run.temperature,
                      mismatch=run.mismatch, seed=run.seed)
    return run.key, checked(output, run.figures)


# Measurements

def mean_sigma(values):
    """Return the mean and the sample standard deviation, refusing fewer than two finite numbers."""
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"sample {value!r} is not a finite number")
        numbers.append(float(value))
    if len(numbers) < 2:
        raise ValueError(f"{len(numbers)} sample(s) give no sigma, at least 2 are needed")
    mean = math.fsum(numbers) / len(numbers)
    variance = math.fsum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1)
    return mean, math.sqrt(variance)


def gain_at(inputs, outputs, vsp):
    """Return the gain magnitude at vsp from a transfer curve, by central differences.

    The curve must rise in its input, and vsp must lie between its second
    and its last but one point. An output that rises with the input is not
    an inverter's, and is refused.
    """
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise ValueError(f"a transfer curve of {len(inputs)} inputs and {len(outputs)} outputs is too short"
                         " or uneven")
    for value in (*inputs, *outputs, vsp):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"the transfer curve holds {value!r}, not a finite number")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ValueError("the transfer curve's input does not rise at every point")
    if not inputs[1] <= vsp <= inputs[-2]:
        raise ValueError(f"the switching point {vsp:g} V lies outside the curve's inner points"
                         f" {inputs[1]:g} to {inputs[-2]:g} V")
    slopes = [(outputs[k + 1] - outputs[k - 1]) / (inputs[k + 1] - inputs[k - 1]) for k in range(1, len(inputs) - 1)]
    centres = inputs[1:-1]
    for k in range(len(centres) - 1):
        if centres[k] <= vsp <= centres[k + 1]:
            share = (vsp - centres[k]) / (centres[k + 1] - centres[k])
            slope = slopes[k] + share * (slopes[k + 1] - slopes[k])
            break
    if not slope < 0:
        raise ValueError(f"the output rises with the input at the switching point (slope {slope:g})")
    return -slope


def step_gain(figures):
    """Return the gain magnitude from the two operating points of the step deck."""
    figures = checked(figures, STEP_FIGURES)
    step = figures["input_high"] - figures["input_low"]
    if not step > 0:
        raise ValueError(f"the step deck's inputs do not rise: {figures['input_low']!r} to {figures['input_high']!r}")
    slope = (figures["output_high"] - figures["output_low"]) / step
    if not slope < 0:
        raise ValueError(f"the output rises with the input at the switching point (slope {slope:g})")
    return -slope


def slope_factors(figures, temperature=TEMPERATURE):
    """Return n_n and n_p of the units at the source end, from their current and gm."""
    figures = checked(figures, CURVE_FIGURES)
    return (equations.slope_factor(figures["current_n"], figures["gm_n"], temperature),
            equations.slope_factor(figures["current_p"], figures["gm_p"], temperature))


# Trends

def rises(values):
    """True when every value is above the one before it."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a trend needs at least two values")
    return all(b > a for a, b in zip(values, values[1:]))


def falls(values):
    return rises([-value for value in values])


def flat(values, tolerance=FLAT):
    """True when the largest value exceeds the smallest by no more than the tolerance."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a trend needs at least two values")
    low, high = min(values), max(values)
    if not low > 0:
        raise ValueError(f"flatness is read on positive values, and the smallest is {low!r}")
    return high / low - 1 <= tolerance + ROUNDING


def spread(values):
    """Return the largest value less the smallest."""
    values = list(values)
    if not values:
        raise ValueError("no values to spread")
    return max(values) - min(values)


def largest(values):
    """Return the key and value of the greatest of a table of finite numbers."""
    items = list(dict(values).items())
    if not items:
        raise ValueError("no values to pick from")
    for key, value in items:
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"value {value!r} of {key!r} is not a finite number")
    return max(items, key=lambda item: item[1])


def within(values, centre, bound):
    """True when every value lies within bound of centre."""
    values = list(values)
    if not values:
        raise ValueError("no values to hold")
    return all(abs(value - centre) <= bound + ROUNDING for value in values)


# Study

def analyse(results, sizes, samples):
    """Return the study's figures by inverter, refusing a missing run."""
    figures = {}
    for inverter in inverters(sizes):
        name = inverter.name

        def get(*key):
            try:
                return results[key]
            except KeyError:
                raise SimulationError(f"the run {key} is missing") from None

        curve = get("curve", name)
        inputs = records(curve, "input", curve_points())
        outputs = records(curve, "output", curve_points())
        n_n, n_p = slope_factors(curve)
        vsp = [get("sample", name, sample)["vsp"] for sample in range(samples)]
        mean, sigma = mean_sigma(vsp)
        figures[name] = {
            "size": inverter.size,
            "kind": inverter.kind,
            "vsp": curve["vsp"],
            "gain": gain_at(inputs, outputs, curve["vsp"]),
            "n_n": n_n,
            "n_p": n_p,
            "mean": mean,
            "sigma": sigma,
            "samples": len(vsp),
            "points": {point_folder(*point): get("point", name, *point)["vsp"] for point in points()},
        }
    return figures


def balance_error(figures):
    """Return the 1x1 matrix inverter's switching point less VDD/2 at tt, 27 C and 0.3 V."""
    return figures[Inverter(1, "matrix").name]["vsp"] - HALF


def check_balance(figures):
    """Refuse units whose 1x1 inverter's switching point lies past BALANCE from VDD/2."""
    balance = balance_error(figures)
    if isinstance(balance, bool) or not isinstance(balance, Real) or not math.isfinite(balance):
        raise SimulationError(f"the 1x1 inverter's switching point is not a finite number: {balance!r}")
    if abs(balance) > BALANCE + ROUNDING:
        raise SimulationError(f"the 1x1 inverter's switching point lies {1000 * balance:+.3f} mV from VDD/2,"
                              f" past the {1000 * BALANCE:g} mV the units are chosen for")
    return balance


def mismatch_coefficients():
    """Return the kit's threshold mismatch coefficient of each unit's device, in V um."""
    return {unit.device: kit_mismatch(unit.device) for unit in (NFET_UNIT, PFET_UNIT)}


def pelgrom_figures(figures, sizes):
    """Return the Pelgrom sigma of each inverter, from its own slope factors."""
    coefficient_n, coefficient_p = kit_mismatch(NFET_UNIT.device), kit_mismatch(PFET_UNIT.device)
    return {inverter.name: pelgrom_sigma(inverter, figures[inverter.name]["n_n"], figures[inverter.name]["n_p"],
                                         coefficient_n, coefficient_p)
            for inverter in inverters(sizes)}


def study(run_root, sizes=SIZES, samples=SAMPLES, worker_count=WORKERS):
    """Run the study and return its figures, the Pelgrom sigmas, the bins used and the count of runs."""
    configurations = inverters(sizes)
    used = bins_used(configurations)
    runs = study_runs(run_root, sizes, samples)
    print(f"switching-point study: {len(configurations)} inverters, {len(runs)} ngspice runs in {run_root}",
          flush=True)
    figures = analyse(run_parallel(run_one, runs, worker_count, reports=20), sizes, samples)
    return figures, pelgrom_figures(figures, sizes), used, len(runs)


def by(figures, size, kind):
    return figures[Inverter(size, kind).name]


def thesis_steadier_points(sizes=SIZES):
    """Return, for each of the thesis's corner, supply and temperature points, whether its matrix spreads less."""
    # Count the typical point, which each of the three tables repeats, once
    tables = ((THESIS_CORNERS, None), (THESIS_SUPPLY_VSP, THESIS_SUPPLIES.index(THESIS_VDD)),
              (THESIS_TEMPERATURE_VSP, THESIS_TEMPERATURES.index(TEMPERATURE)))
    columns = []
    for values, typical in tables:
        for index in range(len(values["matrix"][sizes[0]])):
            if index != typical:
                columns.append(spread(values["matrix"][size][index] for size in sizes)
                               < spread(values["equivalent"][size][index] for size in sizes))
    return columns


def trends(figures, sizes=SIZES):
    """Return each of the thesis's trends with the thesis's figures, this study's and whether they agree."""
    gain = {kind: [by(figures, size, kind)["gain"] for size in sizes] for kind in KINDS}
    mean = {kind: [by(figures, size, kind)["mean"] for size in sizes] for kind in KINDS}
    sigma = {kind: [by(figures, size, kind)["sigma"] for size in sizes] for kind in KINDS}
    drift = [abs(value - HALF) for value in mean["equivalent"]]
    larger = [k for k, size in enumerate(sizes) if size > 1]
    conditions = [point_folder(*point) for point in points()]
    steadier = [spread(by(figures, size, "matrix")["points"][c] for size in sizes)
                < spread(by(figures, size, "equivalent")["points"][c] for size in sizes) for c in conditions]

    def volts(values):
        return ", ".join(f"{1000 * value:.1f}" for value in values) + " mV"

    def gains(values):
        return ", ".join(f"{value:.1f}" for value in values) + " V/V"

    thesis_steadier = thesis_steadier_points(sizes)
    temperature_points = [point_folder("tt", temperature, VDD) for temperature in TEMPERATURES]
    cooler = [falls(by(figures, size, kind)["points"][c] for c in temperature_points)
              for size in sizes for kind in KINDS]
    thesis_cooler = [falls(THESIS_TEMPERATURE_VSP[kind][size]) for size in sizes for kind in KINDS]
    supply_error = max(abs(by(figures, size, "matrix")["points"][point_folder("tt", TEMPERATURE, supply)] - supply / 2)
                       for size in sizes for supply in SUPPLIES)
    thesis_supply_error = max(abs(value / 1000 - supply / 2) for size in sizes
                              for value, supply in zip(THESIS_SUPPLY_VSP["matrix"][size], THESIS_SUPPLIES))
    thesis_gain = {kind: [THESIS_GAIN[size][KINDS.index(kind)] for size in sizes] for kind in KINDS}
    thesis_mean = {kind: [THESIS_MONTE_CARLO[size][KINDS.index(kind)][0] for size in sizes] for kind in KINDS}
    thesis_sigma = {kind: [THESIS_MONTE_CARLO[size][KINDS.index(kind)][1] for size in sizes] for kind in KINDS}
    return [
        ("The matrix's gain rises at each larger size", gains(thesis_gain["matrix"]), gains(gain["matrix"]),
         rises(gain["matrix"])),
        (f"The equivalent's gain stays within {FLAT:.0%} over size", gains(thesis_gain["equivalent"]),
         gains(gain["equivalent"]), flat(gain["equivalent"])),
        ("The matrix gains more than the equivalent above 1x1",
         "matrix above equivalent at " + ", ".join(f"{sizes[k]}x{sizes[k]}" for k in larger),
         ", ".join(f"{gain['matrix'][k]:.1f} against {gain['equivalent'][k]:.1f}" for k in larger) + " V/V",
         all(gain["matrix"][k] > gain["equivalent"][k] for k in larger)),
        (f"The matrix's mean switching point stays within {1000 * BALANCE:g} mV of VDD/2",
         ", ".join(f"{value:.1f}" for value in thesis_mean["matrix"]) + f" mV about {1000 * THESIS_VDD / 2:g} mV",
         volts(mean["matrix"]) + f" about {1000 * HALF:g} mV", within(mean["matrix"], HALF, BALANCE)),
        ("The equivalent's mean switching point moves further from VDD/2 at each larger size",
         ", ".join(f"{value:.1f}" for value in thesis_mean["equivalent"]) + " mV",
         volts(mean["equivalent"]), rises(drift)),
        ("The matrix's sigma falls at each larger size", ", ".join(f"{v:.1f}" for v in thesis_sigma["matrix"]) + " mV",
         ", ".join(f"{1000 * v:.2f}" for v in sigma["matrix"]) + " mV", falls(sigma["matrix"])),
        ("The equivalent's sigma falls at each larger size",
         ", ".join(f"{v:.1f}" for v in thesis_sigma["equivalent"]) + " mV",
         ", ".join(f"{1000 * v:.2f}" for v in sigma["equivalent"]) + " mV", falls(sigma["equivalent"])),
        ("At every corner, supply and temperature the matrix's switching point spreads less over size than"
         " the equivalent's", f"at {sum(thesis_steadier)} of {len(thesis_steadier)} points",
         f"at {sum(steadier)} of {len(steadier)} points",
         all(steadier)),
        ("The switching point falls as the temperature rises, for every inverter",
         f"falls for {sum(thesis_cooler)} of {len(thesis_cooler)} inverters",
         f"falls for {sum(cooler)} of {len(cooler)} inverters", all(cooler)),
        (f"The matrix's switching point stays within {1000 * BALANCE:g} mV of half the supply at each supply",
         f"within {1000 * thesis_supply_error:.1f} mV", f"within {1000 * supply_error:.1f} mV",
         supply_error <= BALANCE + ROUNDING),
    ]


# Report

def commit_text(run):
    return f"`{run['command']}` on {run['date']} at commit {run['commit']}, ngspice {run['ngspice']}"


def mv(value):
    return f"{1000 * value:.1f}"


def write_report(figures, pelgrom, used, run, coefficients, sizes=SIZES):
    balance = check_balance(figures)
    gain_rows = [[f"{size}x{size}", f"{by(figures, size, 'matrix')['gain']:.2f}",
                  f"{by(figures, size, 'equivalent')['gain']:.2f}", f"{THESIS_GAIN[size][0]:.2f}",
                  f"{THESIS_GAIN[size][1]:.2f}"] for size in sizes]
    monte_carlo_rows = []
    for size in sizes:
        m, e = by(figures, size, "matrix"), by(figures, size, "equivalent")
        (tm, ts), (te, tse) = THESIS_MONTE_CARLO[size]
        monte_carlo_rows.append([f"{size}x{size}", mv(m["mean"]), f"{1000 * m['sigma']:.3f}",
                                 mv(e["mean"]), f"{1000 * e['sigma']:.3f}",
                                 f"{1000 * pelgrom[Inverter(size, 'matrix').name]:.3f}",
                                 f"{tm:.1f}", f"{ts:.1f}", f"{te:.1f}", f"{tse:.1f}"])

    def point_rows(kind, conditions):
        return [[f"{size}x{size}"] + [mv(by(figures, size, kind)["points"][point_folder(*c)]) for c in conditions]
                for size in sizes]

    def thesis_rows(kind, values):
        return [[f"{size}x{size}"] + [f"{v:.1f}" for v in values[kind][size]] for size in sizes]

    def comparison(header, conditions, thesis_header, thesis_values, thesis_note=""):
        """Return the matrix's and the equivalent's tables, then the thesis's two."""
        parts = [f"{kind.capitalize()}:\n\n{table(header, point_rows(kind, conditions))}" for kind in KINDS]
        parts += [f"Thesis {kind}{thesis_note}:\n\n{table(thesis_header, thesis_rows(kind, thesis_values))}"
                  for kind in KINDS]
        return "\n\n".join(parts)

    corner_points = [(corner, TEMPERATURE, VDD) for corner in CORNERS]
    supply_points = [("tt", TEMPERATURE, supply) for supply in SUPPLIES]
    temperature_points = [("tt", temperature, VDD) for temperature in TEMPERATURES]
    corner_header = ["Size"] + [f"{corner} ({SKEW[corner]})" for corner in CORNERS]
    thesis_corner_header = ["Size", "TT", "FF", "FS (nMOS fast, pMOS slow)", "SF (nMOS slow, pMOS fast)", "SS"]
    supply_header = ["Size"] + [f"{1000 * supply:g} mV" for supply in SUPPLIES]
    thesis_supply_header = ["Size"] + [f"{1000 * supply:g} mV" for supply in THESIS_SUPPLIES]
    temperature_header = ["Size"] + [f"{temperature:g} C" for temperature in TEMPERATURES]
    thesis_temperature_header = ["Size"] + [f"{temperature:g} C" for temperature in THESIS_TEMPERATURES]

    bin_rows = []
    for size in sizes:
        for kind in KINDS:
            inverter = Inverter(size, kind)
            n, p = inverter.matrix(NFET_UNIT), inverter.matrix(PFET_UNIT)
            bin_rows.append([inverter.label, f"{n.w:g} / {n.l:g}", used[inverter.name][NFET_UNIT.device].text,
                             f"{p.w:g} / {p.l:g}", used[inverter.name][PFET_UNIT.device].text])

    found = trends(figures, sizes)
    trend_rows = [[name, ours_thesis, ours, "yes" if held else "no"] for name, ours_thesis, ours, held in found]
    reproduced = [name for name, _, _, held in found if held]
    missed = [name for name, _, _, held in found if not held]
    slope_rows = [[inverter.label, f"{figures[inverter.name]['n_n']:.4f}", f"{figures[inverter.name]['n_p']:.4f}"]
                  for inverter in inverters(sizes)]

    def sentence(names):
        if not names:
            return "none."
        return "; ".join(name[0].lower() + name[1:] for name in names) + "."

    nmatrix, pmatrix = Inverter(1, "matrix").matrix(NFET_UNIT), Inverter(1, "matrix").matrix(PFET_UNIT)
    return f"""# Switching point of matrix and equivalent inverters

This file is generated. `{run['command']}`, run from the repository's root, writes it and
`study/switching_point.json` from ngspice runs in `build/study/switching_point/`, and
`{COMMAND} --report-only` writes it again from that JSON file alone. Change the
script and run it again rather than edit this file.

Every figure here comes from one run: {commit_text(run)}, {run['runs']} ngspice runs with one thread
each, spread over {run['workers']} workers. The kit's models are loaded in the include form of their
sections. The thesis's figures are those of A Calibration-Less CMOS Nauta OTA Topology at Ultra-Low
Voltage and Ultra-Low Power, section 2.2, Tables 2 to 6, at 0.25 V on another 130 nm process.

## The inverters

Each inverter stands self-biased, its input tied to its output, with each body on its source's rail.
An m x m matrix transistor is m columns of m units in series, written by
`ilistack.schematic.matrix_subckt` with a dummy column at each end. Its equivalent is one device of
m W by m L, written by the same writer as a 1 x 1 matrix, so it carries dummies of its own size too.
{NFET_UNIT.matrices} nfet matrices stand in parallel with {PFET_UNIT.matrices} pfet matrix, since the pfet is the
stronger device per square at 0.15 V. The instances are repeated in the netlist rather than multiplied.

| Device | Unit W / L (um) | Matrices in parallel | Units of the 8x8 inverter |
|---|---|---|---|
| {NFET_UNIT.device} | {nmatrix.w:g} / {nmatrix.l:g} | {NFET_UNIT.matrices} | {NFET_UNIT.matrices * 64} |
| {PFET_UNIT.device} | {pmatrix.w:g} / {pmatrix.l:g} | {PFET_UNIT.matrices} | {PFET_UNIT.matrices * 64} |

The 1x1 inverter's switching point is {mv(HALF + balance)} mV at tt, 27 C and 0.3 V, {1000 * balance:+.2f} mV from
VDD/2, within the {1000 * BALANCE:g} mV that the study asks. The unit L of 2.5 um is the longest whose 8x8
equivalent, 20 um, stays inside the kit's last L bin, which ends at 20.2 um. No device of the study sits on
the edge of a bin. These are the bins that hold each device, read from the kit's `models_fet.spice`.
`tests/test_switching_point.py` holds them to the limits that ngspice's `showmod` prints for the same
devices.

{table(["Inverter", "nfet W / L (um)", "nfet bin", "pfet W / L (um)", "pfet bin"], bin_rows)}

## Gain at the switching point

The gain is the slope of the open inverter's transfer curve at the self-biased switching point, from
central differences over a {1000 * CURVE_STEP:g} mV grid, at tt, 27 C and 0.3 V. This is Table 2 of the
thesis.

{table(["Size", "Matrix (V/V)", "Equivalent (V/V)", "Thesis matrix (V/V)", "Thesis equivalent (V/V)"], gain_rows)}

## Switching point over mismatch

Each inverter ran {by(figures, sizes[0], 'matrix')['samples']} mismatch samples at tt and 27 C, one ngspice run a
sample, seeded with the sample's number from 1. The kit draws a threshold offset for every device from
its coefficient over the root of the device's area. Sigma is the sample standard deviation. The Pelgrom
column is the hand calculation of the matrix's sigma from the kit's coefficients
({1000 * coefficients[NFET_UNIT.device]:.3f} mV um for the nfet, {1000 * coefficients[PFET_UNIT.device]:.2f} mV um for
the pfet), each polarity's whole gate area and the slope factors below. Because the 1x1 matrix and its
equivalent are the same netlist and draw with the same seeds, their rows agree exactly. This is Table 3 of
the thesis.

{table(["Size", "Matrix mean (mV)", "Matrix sigma (mV)", "Equivalent mean (mV)", "Equivalent sigma (mV)",
        "Matrix Pelgrom sigma (mV)", "Thesis matrix mean (mV)", "Thesis matrix sigma (mV)",
        "Thesis equivalent mean (mV)", "Thesis equivalent sigma (mV)"], monte_carlo_rows)}

The slope factors are each polarity's current over gm kT/q at the unit on the source end of the first
matrix, at the self-biased point of the curve run.

{table(["Inverter", "n_n", "n_p"], slope_rows)}

## Switching point at the process corners

This kit's section `fs` makes `nfet_01v8_lvt` slow and `pfet_01v8_lvt` fast, and `sf` the reverse. Its
`parameters_fet_fs.spice` raises the nfet's threshold by 27 mV and moves the pfet's negative threshold
155 mV toward zero. The columns follow the
thesis's order by device, so the kit's `sf` stands under the thesis's FS. All at 27 C and 0.3 V, in mV.
This is Table 4 of the thesis.

{comparison(corner_header, corner_points, thesis_corner_header, THESIS_CORNERS, ", at 0.25 V")}

## Switching point against the supply

At tt and 27 C, in mV. The thesis moved its 0.25 V supply by 10% each way, and so does this study.
This is Table 5 of the thesis.

{comparison(supply_header, supply_points, thesis_supply_header, THESIS_SUPPLY_VSP)}

## Switching point against temperature

At tt and 0.3 V, in mV, at the thesis's temperatures and the specification's ends, -20 and 85 C.
This is Table 6 of the thesis.

{comparison(temperature_header, temperature_points, thesis_temperature_header, THESIS_TEMPERATURE_VSP,
            ", at 0.25 V")}

## Trends

The thesis ran another process at another supply, so its figures are compared here by trend and not
by value. Each trend is read from the tables above by the rule in its name.

{table(["Trend in the thesis", "Thesis", "SKY130 here", "Reproduced here"], trend_rows)}

SKY130 reproduces these trends: {sentence(reproduced)}

It does not reproduce these: {sentence(missed)}

## Reading

{reading(figures, pelgrom, sizes)}
"""


def reading(figures, pelgrom, sizes=SIZES):
    """Return the paragraph that reads the tables' main figures."""
    best_size, best_gain = largest({size: by(figures, size, "matrix")["gain"] for size in sizes})
    top = sizes[-1]
    matrix, equivalent = by(figures, top, "matrix"), by(figures, top, "equivalent")
    ratios = [figures[inverter.name]["sigma"] / pelgrom[inverter.name] for inverter in inverters(sizes)]
    apart = max(abs(by(figures, size, "matrix")["sigma"] / by(figures, size, "equivalent")["sigma"] - 1)
                for size in sizes)
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    first = by(figures, sizes[0], "matrix")["points"]
    rise = first[point_folder("tt", hot, VDD)] - first[point_folder("tt", cold, VDD)]
    return (f"The matrix's gain is largest at {best_size}x{best_size}, {best_gain:.1f} V/V. At {top}x{top} the "
            f"equivalent's gain is {equivalent['gain'] / matrix['gain']:.3f} times the matrix's, while its mean "
            f"switching point lies {1000 * (equivalent['mean'] - HALF):+.1f} mV from VDD/2 against the matrix's "
            f"{1000 * (matrix['mean'] - HALF):+.1f} mV. The sigma over mismatch lies between "
            f"{min(ratios):.3f} and {max(ratios):.3f} times the Pelgrom figure for every inverter, and at each "
            f"size the matrix's and the equivalent's sigma differ by at most {apart:.1%}. From {cold:g} to {hot:g} C the 1x1 "
            f"inverter's switching point moves by {1000 * rise:+.1f} mV.")


def result_json(figures, pelgrom, used, run, coefficients):
    return {
        "run": run,
        "units": {unit.device: {"w": unit.w, "l": unit.l, "matrices": unit.matrices}
                  for unit in (NFET_UNIT, PFET_UNIT)},
        "mismatch": coefficients,
        "inverters": {name: {**values, "pelgrom_sigma": pelgrom[name],
                             "bins": {device: asdict(b) for device, b in used[name].items()}}
                      for name, values in figures.items()},
    }


def render(saved):
    """Return the report written from the saved figures alone."""
    figures, pelgrom, used = {}, {}, {}
    for name, values in saved["inverters"].items():
        figures[name] = {key: value for key, value in values.items() if key not in ("pelgrom_sigma", "bins")}
        pelgrom[name] = values["pelgrom_sigma"]
        used[name] = {device: Bin(**found) for device, found in values["bins"].items()}
    sizes = tuple(sorted({values["size"] for values in figures.values()}))
    return write_report(figures, pelgrom, used, saved["run"], saved["mismatch"], sizes)


def shown(path):
    """A path as the user gives it, from the repository's root where it lies inside."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="switching point of matrix and equivalent inverters")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"ngspice processes at once, {WORKERS} by default")
    parser.add_argument("--report-only", action="store_true",
                        help=f"write the report again from {shown(RESULT)}, without running ngspice")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    if arguments.report_only:
        print(f"writing {shown(REPORT)} from {shown(RESULT)}", flush=True)
        try:
            report = render(json.loads(RESULT.read_text()))
        except (SimulationError, ValueError, OSError, KeyError, TypeError) as failure:
            print(f"switching point: cannot write the report from {shown(RESULT)}: {failure!r}", file=sys.stderr)
            return 2
        REPORT.write_text(report)
        print(f"wrote {shown(REPORT)}")
        return 0

    print(f"switching-point study, runs in {RUN_ROOT}")
    try:
        coefficients = mismatch_coefficients()
        figures, pelgrom, used, run_count = study(RUN_ROOT, SIZES, SAMPLES, arguments.workers)
        check_balance(figures)
        run = {"command": command, "date": date.today().isoformat(), "commit": commit(REPORT, RESULT),
               "ngspice": ngspice_version(), "runs": run_count, "workers": arguments.workers, "samples": SAMPLES}

        # Render the report from the figures as saved, so that --report-only writes it again byte for byte
        saved = json.loads(json.dumps(result_json(figures, pelgrom, used, run, coefficients)))
        report = render(saved)
    except (SimulationError, ValueError, OSError) as failure:
        print(f"switching point: {failure}", file=sys.stderr)
        return 2
    for name, values in figures.items():
        print(f"  {name}: gain {values['gain']:.2f}, mean {1000 * values['mean']:.2f} mV,"
              f" sigma {1000 * values['sigma']:.3f} mV, Pelgrom {1000 * pelgrom[name]:.3f} mV")
    RESULT.write_text(json.dumps(saved, indent=2) + "\n")
    REPORT.write_text(report)
    print(f"wrote {shown(REPORT)} and {shown(RESULT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
