# Output capacitance of the Nauta OTA by hand

import json
import math
import re
from collections import Counter
from numbers import Real
from pathlib import Path

from ilistack.spice import net_capacitance
from ilistack.spice import subcircuit as netlist_subcircuit

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "study" / "sizing.json"
MIM_REPORT = ROOT / "study" / "mim_capacitance.md"
CELL = "nauta_ota"
LOAD_CELL = "mim_load"
WIRING_PREFIX = "Cw"

# Simulated total over the hand sum. The hand sum counts every gate and
# drain on the output with the device's other terminals at AC ground. The
# self-biased inverter on each output has its gate and drain both there, so
# its gate-drain transcapacitances draw no current from the output, which
# leaves the total some 5% short in the kit's models at this bias. The
# floor leaves as much again. The hand sum is otherwise an upper figure, and
# the ceiling leaves 2% for the bias of the sizing report's columns, which
# is not quite the OTA's. Either end catches a factor of 2 and a missing
# load.
RATIO_BOUNDS = (0.90, 1.02)

# Simulated total over the hand sum less the self-biased inverter's
# transcapacitances from a one-unit run. Only the bias difference remains,
# and 1% catches a missing or doubled wiring sum, some 7% of the total.
CORRECTED_BOUNDS = (0.99, 1.01)

# The kit's fet and MiM models are quasi-static and the extracted netlist
# holds no resistor, so the capacitance may not move with the frequency.
FREQUENCY_AGREEMENT = 1e-3

# A source held at the operating point's output voltage carries almost no
# DC current. 10 pA is 3 uV on the output's 3 uS.
HELD_CURRENT_LIMIT = 10e-12


class CapacitanceError(ValueError):
    """A figure of the capacitance comparison that cannot be read or trusted."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise CapacitanceError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise CapacitanceError(f"{name} is not positive: {value!r}")
    return value


# Extracted netlist

def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} does not exist; the extraction wrote no netlist")
    return path.read_text()


def subcircuit(text, cell=CELL):
    """Return the ports and the split element lines of one subcircuit."""
    ports, body = netlist_subcircuit(text, cell, CapacitanceError)
    return ports, [line.split() for line in body]


def _port(ports, net, cell):
    if net not in ports:
        raise CapacitanceError(f"the extracted {cell} has no port {net}; its ports are {' '.join(ports) or 'none'}")


def wiring_partners(text, net, cell=CELL):
    """Magic's wiring capacitance in fF between net and each other node, by node."""
    ports, body = subcircuit(text, cell)
    _port(ports, net, cell)
    lines = [" ".join(words) for words in body if words[0].startswith(WIRING_PREFIX)]
    try:
        partners = net_capacitance(lines, net)
    except ValueError as failure:
        raise CapacitanceError(f"the extracted {cell}: {failure}") from None
    if not partners:
        raise CapacitanceError(f"the extracted {cell} holds no wiring capacitor on {net}")
    return partners


def wiring_ff(text, net, cell=CELL):
    """Sum in fF of Magic's wiring capacitors between net and every other node."""
    return sum(wiring_partners(text, net, cell).values())


def diode_units(text, net, cell=CELL):
    """Count the fets whose gate and one diffusion are both on net, by model.

    Each model gives its count and its unit, the terminals with d and g for
    the net, the model and the parameters. A model whose units differ in
    anything but their names is refused.
    """
    _, body = subcircuit(text, cell)
    found = {}
    for words in body:
        if not words[0].upper().startswith("X") or not any(re.search(r"__[np]fet", word) for word in words):
            continue
        if len(words) < 6 or not re.search(r"__[np]fet", words[5]) or any("=" in word for word in words[1:6]):
            raise CapacitanceError(f"unread fet line: {' '.join(words)!r}")
        drain, gate, source, body_net, model = words[1:6]
        if gate != net or net not in (drain, source):
            continue
        terminals = ["d" if drain == net else drain, "g", "d" if source == net else source, body_net]
        key = " ".join(terminals + [model] + sorted(words[6:]))
        found.setdefault(model, Counter())[key] += 1
    if not found:
        raise CapacitanceError(f"the extracted {cell} holds no fet with gate and diffusion on {net}")
    units = {}
    for model, kinds in sorted(found.items()):
        if len(kinds) != 1:
            raise CapacitanceError(f"the {model} units on {net} differ: {'; '.join(sorted(kinds))}")
        (key, count), = kinds.items()
        units[model] = {"count": count, "unit": key}
    return units


def mim_units(text, net, cell=CELL):
    """Count the MiM units from net to another node, by their parameters."""
    _, body = subcircuit(text, cell)
    found = Counter()
    for words in body:
        if len(words) >= 4 and words[3].startswith("sky130_fd_pr__cap_mim") and net in words[1:3] \
                and words[1] != words[2]:
            found[" ".join(sorted(words[4:]))] += 1
    return dict(found)


def check_load_units(found, array):
    """Refuse an output whose MiM units are not the load array's, whose model the hand sum takes."""
    expected = {f"l={array.l:g} w={array.w:g}": array.units}
    if found != expected:
        raise CapacitanceError(f"the output holds MiM units {found}, not the {array.units} units of"
                               f" {array.w:g} x {array.l:g} um of {array.name}")
    return array.units


# Hand figures

def load_ff(path=MIM_REPORT, cell=LOAD_CELL):
    """The kit's model of the load in fF, from the Model (fF) column of the MiM study's tables.

    Every table that gives it must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} does not exist")
    values, header = [], None
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell_text.strip() for cell_text in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if cells[0] == f"`{cell}`" and "Model (fF)" in header and len(cells) == len(header):
            text = cells[header.index("Model (fF)")].replace(",", "")
            try:
                value = float(text)
            except ValueError:
                raise CapacitanceError(f"unread model of {cell} in {path.name}: {text!r}") from None
            values.append(_positive(f"the model of {cell} in {path.name}", value))
    if not values:
        raise CapacitanceError(f"{path.name} gives no Model (fF) of {cell}")
    if len(set(values)) != 1:
        raise CapacitanceError(f"{path.name} gives {cell} models of {', '.join(f'{v:g}' for v in values)} fF")
    return values[0]


def device_ff(path=SIZING):
    """The device capacitance on each output in fF, two gates and three drains of the sizing report's inverter."""
    try:
        saved = json.loads(Path(path).read_text())
    except (OSError, ValueError) as failure:
        raise CapacitanceError(f"no sizing figures in {path}: {failure}") from None
    try:
        run, node_pf = saved["run"], saved["sizing"]["node_pf"]
        corner, temperature = run["corner"], run["temperature"]
    except (KeyError, TypeError):
        raise CapacitanceError(f"{path} lacks run.corner, run.temperature or sizing.node_pf") from None
    if corner != "tt" or _finite("the sizing temperature", temperature) != 27:
        raise CapacitanceError(f"the sizing figures are at {corner} and {temperature} C, not tt and 27 C")
    return _positive("the sizing figure sizing.node_pf", node_pf) * 1e3


def hand_ff(load, devices, wiring):
    """The hand sum in fF of the load, the devices and the wiring on one output."""
    return (_positive("the load", load) + _positive("the device capacitance", devices)
            + _positive("the wiring capacitance", wiring))


def shortfall_ff(units, transcapacitance_ff):
    """Cgd + Cdg in fF of the self-biased inverter, from each model's count and its unit's figure."""
    if not units or set(units) != set(transcapacitance_ff):
        raise CapacitanceError(f"units of {sorted(units)} but transcapacitances of {sorted(transcapacitance_ff)}")
    total = 0.0
    for model, entry in units.items():
        count = entry.get("count") if isinstance(entry, dict) else None
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise CapacitanceError(f"the {model} count is not a whole number of at least 1: {count!r}")
        total += count * _positive(f"the {model} unit's transcapacitance", transcapacitance_ff[model])
    return total


# Simulated figures

def quadrature_ff(imaginary_current, frequency):
    """Capacitance in fF of a held source's current at 1 V of AC, -imag(i) / (2 pi f)."""
    frequency = _positive("the frequency", frequency)
    farads = -_finite("the quadrature current", imaginary_current) / (2 * math.pi * frequency)
    if farads <= 0:
        raise CapacitanceError(f"a quadrature current of {imaginary_current:g} A is not a capacitor's")
    return farads * 1e15


def frequency_agreement(first, second, limit=FREQUENCY_AGREEMENT):
    """Relative difference of one capacitance at two frequencies, refusing one past the limit."""
    first, second = _positive("the first capacitance", first), _positive("the second capacitance", second)
    difference = abs(first - second) / min(first, second)
    if difference > limit:
        raise CapacitanceError(f"{first:.6g} and {second:.6g} fF differ by {difference:.3g},"
                               f" more than {limit:g}, so the capacitance moves with the frequency")
    return difference


def held_current(current, limit=HELD_CURRENT_LIMIT):
    """Refuse a held output's DC current past the limit, which means it is not held at the operating point."""
    current = _finite("the held output's current", current)
    if abs(current) > limit:
        raise CapacitanceError(f"the held output carries {current:.3g} A, more than {limit:g} A, so it is not"
                               " at the operating point")
    return current


def capacitance_ratio(total, hand, bounds=RATIO_BOUNDS):
    """Return the simulated total over the hand figure, raising where it lies outside the bounds."""
    total, hand = _positive("the simulated total", total), _positive("the hand figure", hand)
    ratio = total / hand
    if not bounds[0] <= ratio <= bounds[1]:
        raise CapacitanceError(f"the simulated {total:.1f} fF is {ratio:.4f} of the hand figure {hand:.1f} fF,"
                               f" outside {bounds[0]:g} to {bounds[1]:g}")
    return ratio
