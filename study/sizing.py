# Inverter sizing study

import argparse
import json
import math
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from datetime import date
from itertools import product
from numbers import Real
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ilistack.primitives.inverter import MatchedInverter  # noqa: E402
from ilistack.primitives.matrix import MatrixTransistor  # noqa: E402
from ilistack.schematic import (NAUTA_GAIN_AND_GM, inverter_subckt, matrix_subckt, nauta_subckt,  # noqa: E402
                               nauta_testbench)
from ilistack.spice import SimulationError, checked, model_dir, ngspice_version, simulate, workers  # noqa: E402
from ilistack.record import commit, table  # noqa: E402

VDD = 0.3
HALF = VDD / 2
CORNER = "tt"
TEMPERATURE = 27.0
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# Sweep
UNIT_W = 6.0
LENGTHS = (0.5, 1.0, 2.0, 4.0)
SERIES = (1, 2, 4)
BIASES = (0.0, 0.1, 0.2, 0.3)

# The OTA's Gm is one inverter's gmn + gmp (thesis, eq. 3.4), so the study
# sizes each inverter for that Gm, near the middle of the gm_typical row
# where the plan aims it.
TARGET_GM = 3.0e-6
LOAD = 10e-12
OTA_INVERTERS = 6

# Budgets of the plan, per inverter
MIN_GAIN_DB = 34.0
MIN_GATE_AREA = {NFET: 5.0, PFET: 15.0}
MIN_UNITY_GAIN_HZ = 10e3
MIN_ZERO_HZ = 100e3
MAX_CORNER_HZ = 3e3
MAX_DEVICES = 250

# Chosen OTA inverter
# Both wells forward-biased by 0.2 V, a third of the range short of its
# end, so that the bias loop can move either way.
CHOICE = {
    "nfet": {"l": 4.0, "series": 1, "bias": 0.2},
    "pfet": {"l": 4.0, "series": 1, "bias": 0.2},
}

# The chosen inverter keeps the unit W where its switching point lies this close to VDD/2
TRIM_MV = 0.5

# Small inverters of the sweep hold at most this many columns in all
SMALL_COLUMNS = 64
MAX_COLUMNS = 400

# Noise analysis, ten points a decade from 1 Hz to 1 MHz
NOISE_START_HZ = 1.0
NOISE_POINTS_PER_DECADE = 10
NOISE_DECADES = 6
FLOOR_TOLERANCE = 0.05

# Mismatch samples of the second calculation
MISMATCH_SAMPLES = 40
MAX_RUNS = 1000
WORKERS = min(3, workers())
RUN_ROOT = ROOT / "build" / "study" / "sizing"
BENCHES = ROOT / "study" / "benches"
REPORT = ROOT / "study" / "sizing.md"
RESULT = ROOT / "study" / "sizing.json"

COLUMN_FIGURES = ["current", "body", "gm", "gds", "cgg", "cdd", "cgd"]
NOISE_COUNT = NOISE_POINTS_PER_DECADE * NOISE_DECADES + 1
INVERTER_FIGURES = ["vsp_error_mv", "supply_pa", "gain_tf"] + [f"noise_{k}" for k in range(NOISE_COUNT)]


# Testbench decks

BENCH_NAMES = ("column", "inverter", "ota", "charge", "switching_point")
PLACEHOLDER = re.compile(r"\{(\w+)\}")


def read_bench(name, folder=None):
    """Return the text of a testbench deck of study/benches, refusing a missing deck or a stray brace."""
    path = Path(folder or BENCHES) / f"{name}.spice"
    if not path.is_file():
        raise SimulationError(f"testbench deck {path} does not exist")
    text = path.read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if re.search(r"[{}]", PLACEHOLDER.sub("", line)):
            raise SimulationError(f"{path}, line {number}: garbled placeholder in {line.strip()!r}")
    return text


def bench(name, folder=None, **values):
    """Return a testbench deck with each {name} placeholder replaced by its value's text.

    A placeholder without a value and a value without a placeholder are
    both refused, so that a deck and the script cannot drift apart.
    """
    text = read_bench(name, folder)
    used = set(PLACEHOLDER.findall(text))
    unknown = sorted(used - set(values))
    if unknown:
        raise SimulationError(f"testbench deck {name} has placeholder(s) the script does not fill: "
                              f"{', '.join(unknown)}")
    unused = sorted(set(values) - used)
    if unused:
        raise SimulationError(f"testbench deck {name} has no placeholder for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


# Kit coefficients

def mismatch_coefficients(folder=None):
    """Read the kit's threshold mismatch coefficients, in mV um, for both lvt devices."""
    folder = Path(folder) if folder else model_dir()
    path = folder / "models_global.spice"
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    text = path.read_text()
    found = {}
    for device in (NFET, PFET):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"{path} gives no mismatch coefficient for {device}")
        found[device] = float(match.group(1)) * 1000
    return found


# Columns

@dataclass(frozen=True)
class Column:
    """Figures of one matrix column at VGS = VDS = VDD/2, per um of width."""

    device: str
    l: float
    series: int
    bias: float
    w: float
    current: float
    body: float
    gm: float
    gds: float
    cgg: float
    cdd: float
    cgd: float

    @property
    def key(self):
        return (self.device, self.l, self.series, self.bias)

    @property
    def gm_over_current(self):
        return self.gm / self.current

    @property
    def intrinsic_gain(self):
        return self.gm / self.gds


def bias_voltages(nfet_bias, pfet_bias):
    """Return the p-well and n-well voltages for forward biases of each well."""
    for value in (nfet_bias, pfet_bias):
        if not 0 <= value <= VDD:
            raise ValueError(f"forward well bias {value} V is outside 0 to {VDD} V")
    return round(nfet_bias, 6), round(VDD - pfet_bias, 6)


def column_deck(matrix, bias):
    """Deck of one column at the switching point, with its small-signal figures."""
    n = matrix.device == NFET
    return bench("column", subcircuit=matrix_subckt(matrix), cell=matrix.name, half=HALF,
                 source=0.0 if n else VDD, body=bias if n else VDD - bias)


def column_matrix(device, l, series, w=UNIT_W):
    return MatrixTransistor(f"column_{device[0]}", device, w=w, l=l, columns=1, series=series)


def measure_column(device, l, series, bias, w=UNIT_W, run_dir=None, bare=False):
    """Run one column and return its figures per um of width.

    A bare column leaves the junction areas out of its netlist, as the plan's
    netlists of bare kit devices did.
    """
    matrix = column_matrix(device, l, series, w)
    deck = column_deck(matrix, bias)
    if bare:
        deck = re.sub(r" ad=\S+ as=\S+ pd=\S+ ps=\S+", "", deck)
    title = f"{'bare ' if bare else ''}{device} column L={l} x{series} bias {bias}"
    figures = checked(simulate(title, deck, COLUMN_FIGURES, run_dir, CORNER, TEMPERATURE), COLUMN_FIGURES)
    per_um = {name: value / w for name, value in figures.items()}
    return Column(device, l, series, bias, w, **per_um)


# Centred inverters

def centred_gain(n, p):
    """Gain of a centred inverter, (gmn + gmp) / (gdsn + gdsp), from its two columns.

    At the switching point both columns carry the same current, so each
    conductance scales with that current over the column's current per um.
    """
    return (n.gm_over_current + p.gm_over_current) / (n.gds / n.current + p.gds / p.current)


def width_ratio(n, p):
    """nfet over pfet width of a centred inverter."""
    return p.current / n.current


def whole_columns(ratio, most=SMALL_COLUMNS, limit=MAX_COLUMNS):
    """Return the nfet and pfet column counts whose ratio lies nearest the given one.

    The smaller count grows from one while the two together stay within
    most columns, and ties go to the smaller count. A ratio that needs more
    than limit columns of either device is refused.
    """
    if isinstance(ratio, bool) or not (isinstance(ratio, Real) and math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"width ratio {ratio!r} is not a positive number")
    best = None
    for smaller in range(1, most):
        larger = max(1, round(smaller * max(ratio, 1 / ratio)))
        if larger > limit:
            break
        if best is not None and smaller + larger > most:
            break
        counts = (larger, smaller) if ratio >= 1 else (smaller, larger)
        error = abs(math.log(counts[0] / counts[1] / ratio))
        if best is None or error < best[0] - 1e-12:
            best = (error, *counts)
    if best is None:
        raise ValueError(f"width ratio {ratio:.4g} needs more than {limit} columns")
    return best[1], best[2]


def pelgrom_sigma(coefficient, area):
    """Threshold sigma in mV of a gate area in um2 from a coefficient in mV um."""
    if area <= 0:
        raise ValueError(f"gate area {area} um2 is not positive")
    return coefficient / math.sqrt(area)


@dataclass(frozen=True)
class Sizing:
    """One centred inverter sized for the target Gm."""

    nfet_columns: int
    pfet_columns: int
    current: float
    gm: float
    gain_db: float
    devices: int
    nfet_area: float
    pfet_area: float
    sigma_mv: float
    ota_sigma_mv: float
    gate_pf: float
    drain_pf: float
    gate_drain_pf: float
    node_pf: float
    unity_gain_hz: float
    zero_hz: float


def even_columns(count):
    """Round a column count to the nearest even number, at least 2.

    The common-centroid pair of Inv1 and Inv2 places each matrix's columns in
    mirror pairs about its centre, which needs an even count.
    """
    return max(2, 2 * round(count / 2))


def column_counts(n, p, target=TARGET_GM, w=UNIT_W):
    """Return the nfet and pfet column counts, not yet whole, of a centred inverter of the target Gm."""
    current = target / (n.gm_over_current + p.gm_over_current)
    return current / (n.current * w), current / (p.current * w)


def size_for_gm(n, p, coefficients, target=TARGET_GM, w=UNIT_W):
    """Size a centred inverter of columns n and p for the target Gm, in whole columns of width w."""
    nfet_columns, pfet_columns = (even_columns(count) for count in column_counts(n, p, target, w))
    nfet_width, pfet_width = nfet_columns * w, pfet_columns * w
    gmn, gmp = n.gm * nfet_width, p.gm * pfet_width
    nfet_area = nfet_width * n.series * n.l
    pfet_area = pfet_width * p.series * p.l
    sigma_n = pelgrom_sigma(coefficients[NFET], nfet_area)
    sigma_p = pelgrom_sigma(coefficients[PFET], pfet_area)

    # Refer both thresholds to the input through their share of the gm
    sigma = math.hypot(gmn * sigma_n, gmp * sigma_p) / (gmn + gmp)

    gate = n.cgg * nfet_width + p.cgg * pfet_width
    drain = n.cdd * nfet_width + p.cdd * pfet_width
    gate_drain = n.cgd * nfet_width + p.cgd * pfet_width

    # Load each output with two gates and three drains: Inv4 or Inv5 on
    # itself, one cross-coupled gate and one cross-coupled drain, and the
    # drain of Inv1 or Inv2.
    node = 2 * gate + 3 * drain
    gm = gmn + gmp
    devices = (nfet_columns + 2) * n.series + (pfet_columns + 2) * p.series
    return Sizing(
        nfet_columns=nfet_columns, pfet_columns=pfet_columns,
        current=min(n.current * nfet_width, p.current * pfet_width),
        gm=gm, gain_db=20 * math.log10(centred_gain(n, p)), devices=devices,
        nfet_area=nfet_area, pfet_area=pfet_area,
        sigma_mv=sigma, ota_sigma_mv=math.sqrt(OTA_INVERTERS) * sigma,
        gate_pf=gate * 1e12, drain_pf=drain * 1e12, gate_drain_pf=gate_drain * 1e12, node_pf=node * 1e12,
        unity_gain_hz=gm / (2 * math.pi * (LOAD + node)),
        zero_hz=gm / (2 * math.pi * gate_drain),
    )


def budget_checks(sizing, corner_hz=None):
    """Return each budget of the plan as a label and pass or fail.

    A flicker corner that was not measured fails its budget.
    """
    checks = {
        f"inverter gain at least {MIN_GAIN_DB:g} dB": sizing.gain_db >= MIN_GAIN_DB,
        f"nfet gate area at least {MIN_GATE_AREA[NFET]:g} um2": sizing.nfet_area >= MIN_GATE_AREA[NFET],
        f"pfet gate area at least {MIN_GATE_AREA[PFET]:g} um2": sizing.pfet_area >= MIN_GATE_AREA[PFET],
        f"unity-gain frequency at least {MIN_UNITY_GAIN_HZ / 1e3:g} kHz":
            sizing.unity_gain_hz >= MIN_UNITY_GAIN_HZ,
        f"feedthrough zero at least {MIN_ZERO_HZ / 1e3:g} kHz": sizing.zero_hz >= MIN_ZERO_HZ,
        f"flicker corner under {MAX_CORNER_HZ / 1e3:g} kHz":
            corner_hz is not None and math.isfinite(corner_hz) and corner_hz < MAX_CORNER_HZ,
        f"at most {MAX_DEVICES} transistors": sizing.devices <= MAX_DEVICES,
    }
    return checks


# Inverter runs

def inverter(name, nfet, pfet, nfet_columns, pfet_columns, nfet_w=UNIT_W, pfet_w=UNIT_W):
    nmos = MatrixTransistor(f"{name}_n", NFET, w=nfet_w, l=nfet.l, columns=nfet_columns, series=nfet.series)
    pmos = MatrixTransistor(f"{name}_p", PFET, w=pfet_w, l=pfet.l, columns=pfet_columns, series=pfet.series)
    return MatchedInverter(name, nmos, pmos, body_bias=True)


def inverter_deck(cell, nfet_bias, pfet_bias):
    """Deck of a self-biased inverter and an open copy held at its switching point.

    The open copy gives the gain from .tf and the input-referred noise.
    """
    well_p, well_n = bias_voltages(nfet_bias, pfet_bias)
    noise_stop = NOISE_START_HZ * 10 ** NOISE_DECADES
    return bench("inverter", subcircuit=inverter_subckt(cell), cell=cell.name, vdd=VDD, half=HALF,
                 well_p=well_p, well_n=well_n, points_per_decade=NOISE_POINTS_PER_DECADE,
                 start_hz=f"{NOISE_START_HZ:g}", stop_hz=f"{noise_stop:g}")


def noise_frequencies():
    return [NOISE_START_HZ * 10 ** (k / NOISE_POINTS_PER_DECADE) for k in range(NOISE_COUNT)]


def white_floor(frequencies, densities):
    """Return the index of the flattest point of a noise spectrum, its white floor.

    The gate-drain feedthrough lowers the input-referred density above a few
    tens of kHz, so the floor is looked for across the sweep rather than at
    its top. Of equally flat points the highest in frequency is taken.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 3:
        raise ValueError("the noise spectrum has under three points or its lengths differ")
    for value in list(frequencies) + list(densities):
        if isinstance(value, bool) or not (isinstance(value, Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"the noise spectrum holds {value!r}, not a positive number")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise ValueError("the noise spectrum's frequencies do not rise")
    slopes = [(abs(math.log(densities[k + 1] / densities[k - 1])), -k) for k in range(1, len(densities) - 1)]
    return -min(slopes)[1]


def flicker_corner(frequencies, densities):
    """Return the frequency below the white floor where the density is sqrt(2) times the floor.

    The corner is interpolated on log scales. A spectrum that dips under its
    floor below the floor's frequency is refused, since its floor is not
    white there.
    """
    index = white_floor(frequencies, densities)
    floor = densities[index]
    if min(densities[:index + 1]) < (1 - FLOOR_TOLERANCE) * floor:
        raise ValueError(f"the noise density dips under its floor at {frequencies[index]:g} Hz")
    level = math.sqrt(2) * floor
    if densities[0] <= level:
        return frequencies[0]

    # Take the last step from above the band to inside it, below the floor
    k = max(j for j in range(1, index + 1) if densities[j - 1] > level)
    low, high = densities[k - 1], densities[k]
    fraction = math.log(low / level) / math.log(low / high)
    return math.exp(math.log(frequencies[k - 1]) + fraction * math.log(frequencies[k] / frequencies[k - 1]))


@dataclass(frozen=True)
class InverterRun:
    nfet_columns: int
    pfet_columns: int
    vsp_error_mv: float
    current: float
    gain: float
    corner_hz: float
    white_nv: float


def run_inverter(cell, nfet_bias, pfet_bias, run_dir):
    """Simulate one inverter and return its switching point, current, gain and flicker corner."""
    deck = inverter_deck(cell, nfet_bias, pfet_bias)
    figures = checked(simulate(f"inverter {cell.name}", deck, INVERTER_FIGURES, run_dir, CORNER, TEMPERATURE),
                      INVERTER_FIGURES)

    # Read the short-circuit current from the self-biased copy's own supply
    densities = [figures[f"noise_{k}"] for k in range(NOISE_COUNT)]
    frequencies = noise_frequencies()
    white = densities[white_floor(frequencies, densities)]
    return InverterRun(
        nfet_columns=cell.nmos.columns, pfet_columns=cell.pmos.columns,
        vsp_error_mv=figures["vsp_error_mv"], current=figures["supply_pa"] * 1e-12,
        gain=figures["gain_tf"], corner_hz=flicker_corner(frequencies, densities), white_nv=white * 1e9,
    )


# Six-inverter OTA

OTA_FIGURES = ["gm_ota", "gain_ota", "unity_gain_hz", "noise_10k", "supply_a", "well_p_a", "well_n_a"]


def ota_deck(cell, nfet_bias, pfet_bias):
    """Deck of the six-inverter Nauta OTA with ideal 10 pF loads, for the study only."""
    well_p, well_n = bias_voltages(nfet_bias, pfet_bias)
    return bench("ota", subcircuit=nauta_subckt(cell), testbench=nauta_testbench(VDD, well_p, well_n, LOAD),
                 gain_and_gm=NAUTA_GAIN_AND_GM)


def run_ota(cell, nfet_bias, pfet_bias, run_dir):
    figures = simulate(f"six-inverter OTA of {cell.name}", ota_deck(cell, nfet_bias, pfet_bias),
                       OTA_FIGURES, run_dir, CORNER, TEMPERATURE)
    return checked(figures, OTA_FIGURES)


# Second calculations

CHARGE_FIGURES = ["cgg", "cgd", "cdd"]


def charge_deck(matrix, bias):
    """Deck that steps the gate, then the drain, by 1 mV in 1 ns and integrates the charge."""
    n = matrix.device == NFET
    step = 1e-3
    return bench("charge", subcircuit=matrix_subckt(matrix), cell=matrix.name, half=HALF, stepped=HALF + step,
                 step=step, source=0.0 if n else VDD, body=bias if n else VDD - bias)


def charge_capacitances(device, l, bias, w=UNIT_W, run_dir=None):
    """Return Cgg, Cgd and Cdd per um of a one-unit column, from the charge of a transient step."""
    matrix = column_matrix(device, l, 1, w)
    figures = checked(simulate(f"{device} charge L={l} bias {bias}", charge_deck(matrix, bias),
                               CHARGE_FIGURES, run_dir, CORNER, TEMPERATURE), CHARGE_FIGURES)
    return {name: value / w for name, value in figures.items()}


def switching_point_deck(cell, nfet_bias, pfet_bias):
    """Deck of a self-biased inverter that prints its switching point."""
    well_p, well_n = bias_voltages(nfet_bias, pfet_bias)
    return bench("switching_point", subcircuit=inverter_subckt(cell), cell=cell.name, vdd=VDD, half=HALF,
                 well_p=well_p, well_n=well_n)


def switching_point_samples(cell, nfet_bias, pfet_bias, samples, run_root, worker_count=WORKERS):
    """Return the self-biased switching point, in mV from VDD/2, of mismatch samples seeded 1 to samples."""
    deck = switching_point_deck(cell, nfet_bias, pfet_bias)
    jobs = [(f"switching point sample {seed}", deck, ["vsp_error_mv"], Path(run_root) / f"sample_{seed:03d}",
             CORNER, TEMPERATURE, True, seed) for seed in range(1, samples + 1)]
    with ProcessPoolExecutor(worker_count) as pool:
        results = list(pool.map(_simulate_job, jobs))
    return [checked(result, ["vsp_error_mv"])["vsp_error_mv"] for result in results]


def _simulate_job(job):
    title, deck, figures, run_dir, corner, temperature, mismatch, seed = job
    return simulate(title, deck, figures, run_dir, corner, temperature, mismatch=mismatch, seed=seed)


def sample_sigma(values):
    """Sample standard deviation, refusing fewer than two finite values."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"sample {value!r} is not a finite number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def inverter_gm(cell, n, p):
    """gmn + gmp of a drawn inverter from the figures per um of its columns."""
    return n.gm * cell.nmos.columns * cell.nmos.w + p.gm * cell.pmos.columns * cell.pmos.w


def rounding_figures(cell, nearest, run, nearest_run, n, p):
    """Return what rounding the nearest whole column counts to even changes, from the two inverter runs."""
    return {"nfet_columns": nearest.nmos.columns, "pfet_columns": nearest.pmos.columns,
            "vsp_error_mv": nearest_run.vsp_error_mv,
            "vsp_shift_mv": run.vsp_error_mv - nearest_run.vsp_error_mv,
            "gm": inverter_gm(nearest, n, p),
            "gm_change": inverter_gm(cell, n, p) / inverter_gm(nearest, n, p) - 1}


def inverter_sigma(cell, n, p, coefficients):
    """Pelgrom estimate of a drawn inverter's switching-point sigma in mV."""
    nfet_width = cell.nmos.columns * cell.nmos.w
    pfet_width = cell.pmos.columns * cell.pmos.w
    gmn, gmp = n.gm * nfet_width, p.gm * pfet_width
    sigma_n = pelgrom_sigma(coefficients[NFET], nfet_width * cell.nmos.series * cell.nmos.l)
    sigma_p = pelgrom_sigma(coefficients[PFET], pfet_width * cell.pmos.series * cell.pmos.l)
    return math.hypot(gmn * sigma_n, gmp * sigma_p) / (gmn + gmp)


# Plan check points
# Rows of the plan's tables ("Primitives" section): devices, then the first
# and second sweeps, each with the figures the plan gives.

PLAN_DEVICES = [
    (NFET, 1.0, 0.5, 32.5e-12), (NFET, 1.0, 2.0, 18.6e-12), (NFET, 4.0, 0.5, 160e-12),
    (PFET, 1.0, 0.5, 4.71e-9), (PFET, 1.0, 0.35, 26.6e-9), (PFET, 1.0, 2.0, 0.143e-9),
]

# nfet (L, series, bias) and pfet (L, series, bias) in 1 um units, then gain in dB
# and the nfet and pfet currents in pA per um
PLAN_FIRST_SWEEP = [
    ((0.5, 4, 0.0), (8.0, 1, 0.0), 38.2, 7.95, 23.6),
    ((2.0, 1, 0.0), (8.0, 1, 0.0), 35.9, 17.5, 23.6),
    ((2.0, 1, 0.0), (2.0, 1, 0.0), 32.7, 17.5, 133),
    ((2.0, 1, 0.3), (8.0, 1, 0.0), 33.5, 177, 23.6),
    ((2.0, 2, 0.3), (4.0, 1, 0.0), 33.7, 58.9, 66.3),
    ((2.0, 2, 0.3), (8.0, 1, 0.0), 35.3, 58.9, 23.6),
]

# The same in 2 um units sized for 45 nA, then nfet and pfet pA per um, nfet
# and pfet columns, gate area in um2, devices and gain in dB
PLAN_SECOND_CURRENT = 45e-9
PLAN_SECOND_SWEEP = [
    ((1.0, 2, 0.0), (2.0, 2, 0.0), 14.9, 50.3, 1511, 447, 9620, 3915, 34.8),
    ((1.0, 2, 0.3), (2.0, 2, 0.0), 116, 50.3, 194, 447, 4352, 1282, 33.7),
    ((1.0, 2, 0.3), (2.0, 2, 0.3), 116, 498, 194, 45, 1135, 477, 32.9),
    ((1.0, 2, 0.3), (4.0, 2, 0.3), 116, 181, 194, 62, 2762, 511, 35.0),
    ((1.0, 2, 0.2), (4.0, 2, 0.2), 61.1, 84.0, 368, 134, 5759, 1004, 36.5),
    ((2.0, 2, 0.3), (4.0, 2, 0.3), 86.6, 181, 260, 62, 4067, 644, 36.0),
]
PLAN_TOLERANCE = 0.2

# Column of the first sweep whose body current shows the junction areas
JUNCTION_COLUMN = (NFET, 2.0, 1, 0.3, 1.0)


def ratio_flag(ours, theirs, tolerance=PLAN_TOLERANCE):
    """Return this run's figure over the plan's, and whether it differs by more than the tolerance."""
    if not (isinstance(theirs, Real) and theirs > 0 and isinstance(ours, Real) and math.isfinite(ours)):
        raise ValueError(f"cannot compare {ours!r} with {theirs!r}")
    ratio = ours / theirs
    return ratio, abs(ratio - 1) > tolerance


# Sweep

class Budget:
    """Counts runs and refuses more than MAX_RUNS."""

    def __init__(self, limit=MAX_RUNS):
        self.limit = limit
        self.count = 0

    def take(self, runs=1):
        self.count += runs
        if self.count > self.limit:
            raise RuntimeError(f"the study needs more than {self.limit} runs")


def _column_job(job):
    kind, device, l, series, bias, w, run_dir = job
    return measure_column(device, l, series, bias, w, run_dir, bare=kind == "bare")


def _inverter_job(job):
    cell, nfet_bias, pfet_bias, run_dir = job
    return run_inverter(cell, nfet_bias, pfet_bias, run_dir)


def run_columns(keys, budget, pool, kind="kit"):
    """Measure every column named by (device, L, series, bias, W), each in its own folder."""
    keys = list(dict.fromkeys(keys))
    budget.take(len(keys))
    jobs = [(kind, device, l, series, bias, w,
             RUN_ROOT / kind / f"{device[0]}_w{w:g}_l{l:g}_s{series}_b{bias:g}")
            for device, l, series, bias, w in keys]
    return dict(zip(keys, pool.map(_column_job, jobs)))


def small_inverter(name, n, p):
    """A centred inverter of whole columns, at most SMALL_COLUMNS of them where the ratio allows."""
    nfet_columns, pfet_columns = whole_columns(width_ratio(n, p))
    return inverter(name, n, p, nfet_columns, pfet_columns)


def run_points(rows, folder, budget, pool):
    """Run a small centred inverter for each row and judge the row's budgets with its flicker corner."""
    jobs = [(small_inverter(f"{folder}_{k}", n, p), n.bias, p.bias, RUN_ROOT / folder / f"point_{k:03d}")
            for k, (n, p, _) in enumerate(rows)]
    budget.take(len(jobs))
    runs = pool.map(_inverter_job, jobs)
    return [(n, p, sizing, run, budget_checks(sizing, run.corner_hz)) for (n, p, sizing), run in zip(rows, runs)]


def sweep_rows(columns, coefficients):
    """Centred inverters of equal unit L and series, over the nfet body bias, pfet well at vdd."""
    rows = []
    for l, series, bias in product(LENGTHS, SERIES, BIASES):
        n = columns[(NFET, l, series, bias, UNIT_W)]
        p = columns[(PFET, l, series, 0.0, UNIT_W)]
        rows.append((n, p, size_for_gm(n, p, coefficients)))
    return rows


def pair_rows(columns, coefficients, biases=((0.2, 0.2), (0.3, 0.3))):
    """Every nfet and pfet column pair at the given well biases, sized for the target Gm."""
    rows = []
    for nfet_bias, pfet_bias in biases:
        for (nl, ns), (pl, ps) in product(product(LENGTHS, SERIES), repeat=2):
            n = columns[(NFET, nl, ns, nfet_bias, UNIT_W)]
            p = columns[(PFET, pl, ps, pfet_bias, UNIT_W)]
            rows.append((n, p, size_for_gm(n, p, coefficients)))
    return rows


def meets_column_budgets(sizing):
    """Every budget but the flicker corner, which needs an inverter run."""
    checks = budget_checks(sizing, corner_hz=0.0)
    return all(checks.values())


def trim_choice(n, p, coefficients, budget):
    """Size the chosen inverter and bisect the nfet unit W on the grid to centre its switching point."""
    sizing = size_for_gm(n, p, coefficients)
    bias_n, bias_p = n.bias, p.bias

    def error_at(width_nm):
        budget.take()
        cell = inverter("matched_inverter", n, p, sizing.nfet_columns, sizing.pfet_columns, nfet_w=width_nm / 1000)
        run = run_inverter(cell, bias_n, bias_p, RUN_ROOT / "trim" / f"w{width_nm}")
        print(f"  nfet W = {width_nm / 1000:.3f} um: switching point {run.vsp_error_mv:+.3f} mV")
        return run.vsp_error_mv

    # Keep the unit W where it already centres the switching point
    start = round(UNIT_W * 1000)
    points = {start: error_at(start)}
    if abs(points[start]) <= TRIM_MV:
        return inverter("matched_inverter", n, p, sizing.nfet_columns, sizing.pfet_columns)

    # Bracket the zero, positive error on the narrow side
    step = 5 if points[start] > 0 else -5
    far = start
    while points[far] * points[start] > 0:
        far += step * 20
        if abs(far - start) > 1500:
            raise RuntimeError("no nfet W within 1.5 um of the unit W centres the switching point")
        points[far] = error_at(far)
    narrow, wide = min(start, far), max(start, far)

    # Halve the bracket down to one grid step
    while wide - narrow > 5:
        middle = (narrow + wide) // 2 // 5 * 5
        if middle in (narrow, wide):
            middle = narrow + 5
        points[middle] = error_at(middle)
        if points[middle] > 0:
            narrow = middle
        else:
            wide = middle
    width = min((narrow, wide), key=lambda w: abs(points[w]))
    return inverter("matched_inverter", n, p, sizing.nfet_columns, sizing.pfet_columns, nfet_w=width / 1000)


# Report




def misses(checks):
    failed = [label for label, passed in checks.items() if not passed]
    return "all met" if not failed else "misses " + "; ".join(failed)


def column_table(columns, coefficients):
    rows = []
    for device in (NFET, PFET):
        for l, series, bias in product(LENGTHS, SERIES, BIASES):
            c = columns[(device, l, series, bias, UNIT_W)]
            sigma = pelgrom_sigma(coefficients[device], UNIT_W * l * series)
            rows.append((device, f"{l:g}", series, f"{bias:g}", f"{c.current * 1e12:.4g}",
                         f"{c.gm_over_current:.1f}", f"{c.intrinsic_gain:.1f}", f"{c.cgg * 1e15:.3g}",
                         f"{c.cdd * 1e15:.3g}", f"{c.cgd * 1e15:.3g}", f"{c.body * 1e12:.3g}", f"{sigma:.2f}"))
    return table(["Device", "Unit L (um)", "Series", "Forward bias (V)", "Current (pA/um)", "gm/I (1/V)",
                  "gm/gds", "Cgg (fF/um)", "Cdd (fF/um)", "Cgd (fF/um)", "Body current (pA/um)",
                  "Column sigma Vt (mV)"], rows)


def corner_text(corner_hz):
    if corner_hz <= NOISE_START_HZ:
        return f"{NOISE_START_HZ:g} or less"
    return f"{corner_hz:.2g}"


def sizing_cells(n, p, sizing, run, checks):
    return (f"{sizing.gain_db:.1f}", f"{20 * math.log10(abs(run.gain)):.1f}", f"{n.current * 1e12:.4g}",
            f"{p.current * 1e12:.4g}", f"{run.nfet_columns}/{run.pfet_columns}", f"{run.vsp_error_mv:+.2f}",
            corner_text(run.corner_hz), f"{sizing.nfet_columns}/{sizing.pfet_columns}", sizing.devices,
            f"{sizing.nfet_area:.0f}/{sizing.pfet_area:.0f}", f"{sizing.sigma_mv:.2f}",
            f"{n.cgg * 1e15:.3g}/{p.cgg * 1e15:.3g}", f"{n.cdd * 1e15:.3g}/{p.cdd * 1e15:.3g}",
            f"{sizing.node_pf:.1f}", f"{sizing.unity_gain_hz / 1e3:.1f}",
            f"{sizing.zero_hz / 1e3:.0f}", misses(checks))


SIZING_HEADER = ["Gain, columns (dB)", "Gain, inverter run (dB)", "nfet current (pA/um)", "pfet current (pA/um)",
                 "Run columns n/p", "Switching point (mV)", "Flicker corner (Hz)", "Columns n/p at 3 uS",
                 "Devices", "Gate area n/p (um2)", "Sigma (mV)", "Gate C n/p (fF/um)", "Drain C n/p (fF/um)",
                 "Output node C (pF)", "Unity gain (kHz)",
                 "Zero (kHz)", "Budgets"]


def plan_tables(checks):
    device_rows = [(d, f"{w:g}/{l:g}", f"{theirs * 1e12:.4g}", f"{ours * 1e12:.4g}", f"{ratio:.2f}",
                    "yes" if flagged else "no") for d, w, l, theirs, ours, ratio, flagged in checks["devices"]]

    def cells(row):
        return [f"{theirs:.4g} / {ours:.4g} / {bare:.4g}" for theirs, ours, bare in row["figures"]]

    first_rows = [(row["nfet"], row["pfet"], *cells(row), ", ".join(row["flagged"]) or "none")
                  for row in checks["first"]]
    second_rows = [(row["nfet"], row["pfet"], *cells(row), ", ".join(row["flagged"]) or "none")
                   for row in checks["second"]]
    return "\n\n".join([
        "Devices at VGS = VDS = 0.15 V, drain current in pA, the plan's figure then this run's.",
        table(["Device", "W/L (um)", "Plan (pA)", "This run (pA)", "Ratio", "Over 20%"], device_rows),
        "First sweep in 1 um units. Each cell gives the plan's figure, this run's, and this run's with the "
        "junction areas left out of the netlist. The flag compares the plan with this run.",
        table(["nfet column", "pfet column", "Gain (dB)", "nfet (pA/um)", "pfet (pA/um)", "Over 20%"], first_rows),
        junction_sentence(checks["junction"]),
        "Second sweep in 2 um units sized for 45 nA, with the same three figures in each cell. Devices leave "
        "out the dummy columns, as the plan's count does.",
        table(["nfet column", "pfet column", "nfet (pA/um)", "pfet (pA/um)", "nfet columns", "pfet columns",
               "Gate area (um2)", "Devices", "Gain (dB)", "Over 20%"], second_rows),
    ])


def junction_sentence(junction):
    return (f"The nfet column of {junction['column']} in {junction['w']:g} um units draws "
            f"{junction['body_pa_um']:.1f} pA per um of body current with the junction areas and "
            f"{junction['bare_body_pa_um']:.1f} pA per um without them.")


def describe(c):
    return f"{c.series} x {c.l:g} um, {c.bias:g} V"


def plan_checks(pool, budget):
    """Run the plan's check points and compare each figure with the plan's."""
    devices = run_columns([(d, l, 1, 0.0, w) for d, w, l, _ in PLAN_DEVICES], budget, pool)
    device_rows = []
    for d, w, l, theirs in PLAN_DEVICES:
        ours = devices[(d, l, 1, 0.0, w)].current * w
        ratio, flagged = ratio_flag(ours, theirs)
        device_rows.append((d, w, l, theirs, ours, ratio, flagged))

    keys = [(NFET, *n, 1.0) for n, _, *_ in PLAN_FIRST_SWEEP] + [(PFET, *p, 1.0) for _, p, *_ in PLAN_FIRST_SWEEP]
    keys += [(NFET, *n, 2.0) for n, _, *_ in PLAN_SECOND_SWEEP] + [(PFET, *p, 2.0) for _, p, *_ in PLAN_SECOND_SWEEP]
    kit = run_columns(keys, budget, pool)
    bare = run_columns(keys, budget, pool, kind="bare")

    def compare(names, plan_figures, ours, without):
        figures = list(zip(plan_figures, ours, without))
        flagged = [name for name, (theirs, mine, _) in zip(names, figures)
                   if ratio_flag(10 ** (mine / 20) if name == "gain" else mine,
                                 10 ** (theirs / 20) if name == "gain" else theirs)[1]]
        return figures, flagged

    def gain(n, p):
        return 20 * math.log10(centred_gain(n, p))

    first = []
    for n_key, p_key, *plan_figures in PLAN_FIRST_SWEEP:
        pairs = [(columns[(NFET, *n_key, 1.0)], columns[(PFET, *p_key, 1.0)]) for columns in (kit, bare)]
        ours, without = ([gain(n, p), n.current * 1e12, p.current * 1e12] for n, p in pairs)
        figures, flagged = compare(("gain", "nfet", "pfet"), plan_figures, ours, without)
        first.append({"nfet": describe(pairs[0][0]), "pfet": describe(pairs[0][1]), "figures": figures,
                      "flagged": flagged})

    def second_figures(n, p):
        nfet_columns = round(PLAN_SECOND_CURRENT / (n.current * 2.0))
        pfet_columns = round(PLAN_SECOND_CURRENT / (p.current * 2.0))
        area = 2.0 * (nfet_columns * n.series * n.l + pfet_columns * p.series * p.l)
        return [n.current * 1e12, p.current * 1e12, nfet_columns, pfet_columns, area,
                nfet_columns * n.series + pfet_columns * p.series, gain(n, p)]

    second = []
    names = ("nfet", "pfet", "nfet columns", "pfet columns", "gate area", "devices", "gain")
    for n_key, p_key, *plan_figures in PLAN_SECOND_SWEEP:
        pairs = [(columns[(NFET, *n_key, 2.0)], columns[(PFET, *p_key, 2.0)]) for columns in (kit, bare)]
        ours, without = (second_figures(n, p) for n, p in pairs)
        figures, flagged = compare(names, plan_figures, ours, without)
        second.append({"nfet": describe(pairs[0][0]), "pfet": describe(pairs[0][1]), "figures": figures,
                       "flagged": flagged})
    junction = {"column": describe(kit[JUNCTION_COLUMN]), "w": JUNCTION_COLUMN[4],
                "body_pa_um": kit[JUNCTION_COLUMN].body * 1e12, "bare_body_pa_um": bare[JUNCTION_COLUMN].body * 1e12}
    return {"devices": device_rows, "first": first, "second": second, "junction": junction}


def main(argv=None):
    """Run the study, and return 0 when the chosen inverter meets every budget and 2 when the run fails."""
    parser = argparse.ArgumentParser(description="sizing study of the OTA's inverter")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"ngspice processes at once, {WORKERS} by default")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    command = " ".join(["python3 study/sizing.py", *(sys.argv[1:] if argv is None else argv)])
    try:
        return study(command, arguments.workers)
    except (SimulationError, RuntimeError, ValueError, OSError) as failure:
        print(f"sizing: {failure}", file=sys.stderr)
        return 2


def study(command, worker_count):
    """Run every measurement, write the report and the figures, and return 0 when every budget is met."""

    # Check every testbench deck before the first run
    for name in BENCH_NAMES:
        read_bench(name)

    if RUN_ROOT.exists():
        shutil.rmtree(RUN_ROOT)
    RUN_ROOT.mkdir(parents=True)
    budget = Budget()
    coefficients = mismatch_coefficients()
    version = ngspice_version()
    revision = commit(REPORT, RESULT)
    print(f"sizing: {command} at commit {revision}")
    print(f"sizing: {CORNER}, {TEMPERATURE:g} C, VDD = {VDD} V, ngspice {version}, {worker_count} workers,"
          f" runs under {RUN_ROOT}")
    print(f"sizing: mismatch coefficients {coefficients[NFET]:.3g} mV um (nfet), {coefficients[PFET]:.4g} mV um (pfet)")

    with ProcessPoolExecutor(worker_count) as pool:
        # Measure the columns
        print("== columns")
        keys = [(d, l, s, b, UNIT_W) for d in (NFET, PFET) for l, s, b in product(LENGTHS, SERIES, BIASES)]
        columns = run_columns(keys, budget, pool)
        print(f"  {len(columns)} columns of W = {UNIT_W:g} um")

        # Run a small centred inverter for each sweep point
        print("== sweep: equal unit L and series, nfet body bias, pfet well at vdd")
        sweep = run_points(sweep_rows(columns, coefficients), "sweep", budget, pool)
        for n, p, sizing, run, checks in sweep:
            print(f"  L = {n.l:g} x{n.series}, nfet {n.bias:g} V: gain {sizing.gain_db:.1f} dB"
                  f" ({20 * math.log10(abs(run.gain)):.1f} dB run), switching point {run.vsp_error_mv:+.2f} mV,"
                  f" {sizing.devices} devices, {misses(checks)}")

        # Run the pairs that meet the column budgets
        print("== pairs: both wells forward-biased")
        pairs = [row for row in pair_rows(columns, coefficients) if meets_column_budgets(row[2])]
        pairs.sort(key=lambda row: (row[0].bias, -row[2].unity_gain_hz))
        candidates = run_points(pairs, "pairs", budget, pool)
        print(f"  {len(candidates)} pairs meet the column budgets,"
              f" {sum(all(c[4].values()) for c in candidates)} meet every budget")

        # Check the plan's figures
        print("== plan check points")
        plan = plan_checks(pool, budget)
        for row in plan["first"] + plan["second"]:
            print(f"  {row['nfet']} with {row['pfet']}: over 20% on {', '.join(row['flagged']) or 'nothing'}")

    # Trim and characterise the chosen inverter
    print("== chosen inverter")
    n = columns[(NFET, CHOICE["nfet"]["l"], CHOICE["nfet"]["series"], CHOICE["nfet"]["bias"], UNIT_W)]
    p = columns[(PFET, CHOICE["pfet"]["l"], CHOICE["pfet"]["series"], CHOICE["pfet"]["bias"], UNIT_W)]
    cell = trim_choice(n, p, coefficients, budget)
    sizing = size_for_gm(n, p, coefficients)
    budget.take()
    run = run_inverter(cell, n.bias, p.bias, RUN_ROOT / "chosen")
    checks = budget_checks(sizing, run.corner_hz)
    print(f"  nfet {cell.nmos.columns} x {cell.nmos.series} of {cell.nmos.w:g}/{cell.nmos.l:g} um,"
          f" pfet {cell.pmos.columns} x {cell.pmos.series} of {cell.pmos.w:g}/{cell.pmos.l:g} um")
    print(f"  switching point {run.vsp_error_mv:+.3f} mV, gain {20 * math.log10(abs(run.gain)):.2f} dB,"
          f" current {run.current * 1e9:.2f} nA, flicker corner {run.corner_hz:.0f} Hz")

    # Run the nearest whole column counts, before they are rounded to even
    nearest_counts = tuple(round(count) for count in column_counts(n, p))
    rounding = None
    if nearest_counts != (cell.nmos.columns, cell.pmos.columns):
        print(f"== nearest whole columns, {nearest_counts[0]} nfet and {nearest_counts[1]} pfet")
        budget.take()
        nearest = inverter("nearest_inverter", n, p, *nearest_counts, nfet_w=cell.nmos.w, pfet_w=cell.pmos.w)
        nearest_run = run_inverter(nearest, n.bias, p.bias, RUN_ROOT / "nearest")
        rounding = rounding_figures(cell, nearest, run, nearest_run, n, p)
        print(f"  switching point {nearest_run.vsp_error_mv:+.3f} mV; rounding to even moves it by"
              f" {rounding['vsp_shift_mv']:+.3f} mV and Gm by {rounding['gm_change'] * 100:+.2f}%")

    # Sample its mismatch
    print(f"== mismatch: {MISMATCH_SAMPLES} samples of the chosen inverter")
    budget.take(MISMATCH_SAMPLES)
    samples = switching_point_samples(cell, n.bias, p.bias, MISMATCH_SAMPLES, RUN_ROOT / "mismatch", worker_count)
    sampled = sample_sigma(samples)
    estimate = inverter_sigma(cell, n, p, coefficients)
    print(f"  sigma {sampled:.3f} mV over {MISMATCH_SAMPLES} samples, Pelgrom estimate {estimate:.3f} mV")

    # Run the six-inverter OTA
    print("== six-inverter OTA")
    budget.take()
    ota = run_ota(cell, n.bias, p.bias, RUN_ROOT / "ota")
    node_pf = (ota["gm_ota"] / (2 * math.pi * ota["unity_gain_hz"]) - LOAD) * 1e12
    print(f"  Gm {ota['gm_ota'] * 1e6:.3f} uS, gain {20 * math.log10(abs(ota['gain_ota'])):.2f} dB,"
          f" unity gain {ota['unity_gain_hz'] / 1e3:.2f} kHz, noise {ota['noise_10k'] * 1e9:.1f} nV/rtHz,"
          f" power {ota['supply_a'] * VDD * 1e9:.1f} nW")

    result = {
        "run": {"command": command, "date": date.today().isoformat(), "commit": revision, "ngspice": version,
                "corner": CORNER, "temperature": TEMPERATURE, "vdd": VDD, "runs": budget.count,
                "workers": worker_count},
        "coefficients_mv_um": coefficients,
        "choice": {
            "nmos": {"w": cell.nmos.w, "l": cell.nmos.l, "columns": cell.nmos.columns, "series": cell.nmos.series},
            "pmos": {"w": cell.pmos.w, "l": cell.pmos.l, "columns": cell.pmos.columns, "series": cell.pmos.series},
            "nfet_bias": n.bias, "pfet_bias": p.bias,
            "well_voltages": bias_voltages(n.bias, p.bias),
        },
        "sizing": asdict(sizing),
        "inverter": asdict(run),
        "checks": checks,
        "mismatch": {"samples": MISMATCH_SAMPLES, "sigma_mv": sampled, "estimate_mv": estimate,
                     "ota_estimate_mv": math.sqrt(OTA_INVERTERS) * estimate},
        "ota": {**ota, "node_pf": node_pf, "power_nw": ota["supply_a"] * VDD * 1e9,
                "devices": OTA_INVERTERS * sizing.devices},
        "nfet": asdict(n), "pfet": asdict(p),
        "rounding": rounding,
        "junction": plan["junction"],
    }
    RESULT.write_text(json.dumps(result, indent=2) + "\n")
    write_report(result, columns, coefficients, sweep, candidates, plan)
    print(f"sizing: {budget.count} runs; wrote {REPORT.relative_to(ROOT)} and {RESULT.relative_to(ROOT)}")
    for label, passed in checks.items():
        print(f"  {'PASS' if passed else 'FAIL'} {label}")
    return 0 if all(checks.values()) else 1


def chosen_section(result):
    choice, sizing, run, ota = result["choice"], result["sizing"], result["inverter"], result["ota"]
    nmos, pmos = choice["nmos"], choice["pmos"]
    well_p, well_n = choice["well_voltages"]
    text = (f"nfet matrix {nmos['columns']} x {nmos['series']} of W/L = {nmos['w']:g}/{nmos['l']:g} um with the "
            f"p-well at {well_p:g} V, and pfet matrix {pmos['columns']} x {pmos['series']} of "
            f"W/L = {pmos['w']:g}/{pmos['l']:g} um with the n-well at {well_n:g} V. The budgets use the figures "
            f"of the columns, and the run figures come from the drawn sizing.")
    budgets = [(label, "met" if passed else "missed") for label, passed in result["checks"].items()]
    figures = [
        ("Switching point, inverter run", f"{run['vsp_error_mv']:+.3f} mV from VDD/2"),
        ("Gain, columns / inverter run", f"{sizing['gain_db']:.2f} / {20 * math.log10(abs(run['gain'])):.2f} dB"),
        ("Short-circuit current, inverter run", f"{run['current'] * 1e9:.2f} nA"),
        ("gmn + gmp, columns", f"{sizing['gm'] * 1e6:.3f} uS"),
        ("Devices, dummies included", f"{sizing['devices']}"),
        ("Gate area nfet / pfet", f"{sizing['nfet_area']:.0f} / {sizing['pfet_area']:.0f} um2"),
        ("Gate, drain and gate-drain capacitance",
         f"{sizing['gate_pf']:.2f}, {sizing['drain_pf']:.2f} and {sizing['gate_drain_pf']:.3f} pF"),
        ("Output node capacitance, columns / OTA run", f"{sizing['node_pf']:.1f} / {ota['node_pf']:.1f} pF"),
        ("Unity-gain frequency, columns / OTA run",
         f"{sizing['unity_gain_hz'] / 1e3:.2f} / {ota['unity_gain_hz'] / 1e3:.2f} kHz"),
        ("Feedthrough zero, columns", f"{sizing['zero_hz'] / 1e6:.2f} MHz"),
        ("Flicker corner, inverter run", f"{corner_text(run['corner_hz'])} Hz"),
        ("Input-referred white noise of one inverter, inverter run", f"{run['white_nv']:.1f} nV/rtHz"),
        ("Switching-point sigma, Pelgrom / 40 samples",
         f"{result['mismatch']['estimate_mv']:.3f} / {result['mismatch']['sigma_mv']:.3f} mV"),
        ("OTA offset sigma, Pelgrom over six inverters", f"{result['mismatch']['ota_estimate_mv']:.3f} mV"),
        ("OTA Gm, OTA run", f"{ota['gm_ota'] * 1e6:.3f} uS"),
        ("OTA gain, OTA run", f"{20 * math.log10(abs(ota['gain_ota'])):.2f} dB"),
        ("OTA input-referred noise at 10 kHz, OTA run", f"{ota['noise_10k'] * 1e9:.1f} nV/rtHz"),
        ("OTA supply power, OTA run", f"{ota['power_nw']:.1f} nW"),
        ("OTA well currents p / n, OTA run", f"{ota['well_p_a'] * 1e9:.2f} / {ota['well_n_a'] * 1e9:.2f} nA"),
        ("OTA devices", f"{ota['devices']}"),
    ]
    return "\n\n".join([text, table(["Budget", "Verdict"], budgets), table(["Figure", "Value"], figures)])


def write_report(result, columns, coefficients, sweep, candidates, plan):
    run = result["run"]
    header = (f"# Inverter sizing sweep\n\n"
              f"This file is generated. `python3 study/sizing.py`, run from the repository's root, writes it and "
              f"`study/sizing.json` from ngspice runs in `build/study/sizing/`, with the testbench decks of "
              f"`study/benches/`. Change the script or a deck and run it again rather than edit these files.\n\n"
              f"Every figure here comes from one run: `{run['command']}` on {run['date']} at commit {run['commit']}, "
              f"ngspice {run['ngspice']} at {run['corner']}, {run['temperature']:g} C and VDD = {run['vdd']} V "
              f"with the kit's models in the include form, {run['runs']} ngspice runs with one thread each over "
              f"{run['workers']} workers. The mismatch samples are seeded 1 to {MISMATCH_SAMPLES}. "
              f"Every column has units of W = {UNIT_W:g} um, and every inverter is sized for "
              f"gmn + gmp = {TARGET_GM * 1e6:g} uS.\n")
    sweep_rows = [(f"{n.l:g}", n.series, f"{n.bias:g}", *sizing_cells(n, p, s, r, c)) for n, p, s, r, c in sweep]
    pair_rows = [(describe(n), describe(p), *sizing_cells(n, p, s, r, c)) for n, p, s, r, c in candidates]
    sections = [
        header,
        "## Columns\n",
        "One column of each device at VGS = VDS = 0.15 V, figures per um of width.\n",
        column_table(columns, coefficients),
        "\n## Centred inverters\n",
        "Both devices share the unit L and series count, and the pfet's n-well is at vdd. The gain from the "
        "columns is (gmn + gmp) / (gdsn + gdsp) at equal currents, and the run columns are those of the small "
        "inverter that gives the switching point, the run's gain and the flicker corner.\n",
        table(["Unit L (um)", "Series", "nfet bias (V)", *SIZING_HEADER], sweep_rows),
        "\n## Pairs with both wells forward-biased\n",
        "Every pair of columns at equal well biases that meets the budgets read from the columns alone.\n",
        table(["nfet column", "pfet column", *SIZING_HEADER], pair_rows) if pair_rows else "No pair meets them.",
        "\n## Chosen inverter\n",
        chosen_section(result),
        "\n## Plan check points\n",
        plan_tables(plan),
    ]
    REPORT.write_text("\n".join(sections) + "\n")


if __name__ == "__main__":
    sys.exit(main())
