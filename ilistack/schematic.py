# Matrix transistor subcircuits

"""SPICE subcircuits of the matrix transistor, written from its parameters.

Nothing here reads the layout. The diffusion areas and perimeters follow
the drawn rules in ilistack.tech: each column ends in a contacted
diffusion of SOURCE_DRAIN_LENGTH, and neighbouring gates of a column share
an uncontacted diffusion of SERIES_GATE_SPACING, split evenly between the
two units on either side of it.
"""

import math
import re
from numbers import Integral, Real
from pathlib import Path

from ilistack.tech import (
    DEVICES,
    GRID,
    MIN_LENGTH,
    MIN_WIDTH,
    SERIES_GATE_SPACING,
    SOURCE_DRAIN_LENGTH,
)

KIT_PREFIX = "sky130_fd_pr__"
PORTS = ("d", "g", "s", "b")
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _nanometres(label, value):
    """Return a length in um as integer nm, refusing anything off the grid."""
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{label} must be a finite number in um, got {value!r}")
    nm = round(float(value) * 1000)
    if abs(float(value) * 1000 - nm) > 1e-6 or nm % GRID:
        raise ValueError(f"{label} = {value} um is off the {GRID} nm grid")
    return nm


def _count(label, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{label} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{label} = {value} is below {least}")
    return int(value)


def _validate(name, device, w, l, columns, series, dummies):
    """Check every parameter and return W and L in nm."""
    if not isinstance(name, str) or not NAME_PATTERN.match(name):
        raise ValueError(f"subcircuit name {name!r} is not a SPICE identifier")
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    width = _nanometres("W", w)
    length = _nanometres("L", l)
    if width < MIN_WIDTH[device]:
        raise ValueError(
            f"{device} W = {w} um is below {MIN_WIDTH[device] / 1000} um, the smallest model bin"
        )
    if length < MIN_LENGTH[device]:
        raise ValueError(f"{device} L = {l} um is below {MIN_LENGTH[device] / 1000} um")
    _count("columns", columns, 1)
    _count("series", series, 1)
    _count("dummies", dummies, 0)
    return width, length


def _um(nm):
    return f"{nm / 1000:g}"


def _junction(width, length, shared):
    """Area and perimeter of one side of a unit's diffusion, in um2 and um."""
    if shared:
        return width * length / 2e6, (width + length) / 1e3
    return width * length / 1e6, 2 * (width + length) / 1e3


def _device(label, nodes, device, width, length, unit, series):
    drain_shared = unit < series
    source_shared = unit > 1
    ad, pd = _junction(width, SERIES_GATE_SPACING if drain_shared else SOURCE_DRAIN_LENGTH,
                       drain_shared)
    as_, ps = _junction(width, SERIES_GATE_SPACING if source_shared else SOURCE_DRAIN_LENGTH,
                        source_shared)
    return (
        f"{label} {' '.join(nodes)} {KIT_PREFIX}{device} W={_um(width)} L={_um(length)} nf=1"
        f" ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
    )


def _column_nodes(column, series):
    """Nodes from s to d along one active column."""
    inner = [f"c{column}_{k}" for k in range(1, series)]
    return ["s", *inner, "d"]


def matrix_subckt(name, device, w, l, columns, series, dummies=1):
    """Return the subcircuit text of one matrix transistor.

    w and l are the unit's width and length in um. Each of the columns runs
    from s through series units to d. Each side carries dummies columns
    whose gates, body and column ends are tied to b.
    """
    width, length = _validate(name, device, w, l, columns, series, dummies)
    lines = [
        f"* {name}: {device} matrix of {columns} x {series} units W={_um(width)} L={_um(length)},"
        f" {dummies} dummy column(s) each side",
        "* written by ilistack.schematic from the parameters",
        f".subckt {name} {' '.join(PORTS)}",
    ]

    # Active columns
    for column in range(1, columns + 1):
        nodes = _column_nodes(column, series)
        for unit in range(1, series + 1):
            drain, source = nodes[unit], nodes[unit - 1]
            lines.append(_device(f"XC{column}U{unit}", (drain, "g", source, "b"),
                                 device, width, length, unit, series))

    # Dummy columns
    # A dummy column is contacted only at its two ends, so its inner nodes
    # float, as they do in the layout, and the column is not a shorted device.
    for side in ("L", "R"):
        for index in range(1, dummies + 1):
            inner = [f"d{side.lower()}{index}_{k}" for k in range(1, series)]
            nodes = ["b", *inner, "b"]
            for unit in range(1, series + 1):
                lines.append(_device(f"XD{side}{index}U{unit}", (nodes[unit], "b", nodes[unit - 1], "b"),
                                     device, width, length, unit, series))

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_matrix(path, name, device, w, l, columns, series, dummies=1):
    """Write one matrix subcircuit to path and return the path."""
    text = matrix_subckt(name, device, w, l, columns, series, dummies)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
