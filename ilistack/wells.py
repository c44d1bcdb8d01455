# Well junctions of the body-biased inverter

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ilistack.check_layout import LAYERS
from ilistack.spice import model_dir

DEEP_NWELL = (64, 18)
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"


class WellError(RuntimeError):
    """A layout whose wells do not read as a body-biased inverter's."""


@dataclass(frozen=True)
class Junction:
    """One well junction, with the kit's diode subcircuit that stands for it and its size in um."""

    name: str
    anode: str
    cathode: str
    model: str
    area: float
    perimeter: float


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _measure(region, dbu):
    return region.area() * dbu * dbu, region.perimeter() * dbu


def read_junctions(gds, cell_name):
    """Read the three well junctions of a body-biased inverter from its GDS.

    The p-well is the deep n-well's inside that no n-well covers, against
    the deep n-well and its n-well ring at vdd. The substrate meets the deep
    n-well and the outer edge of that ring. The pfets' n-well, vnw, meets
    the substrate, and the kit's continuous models give no diode for that
    junction, so it is counted as the substrate to deep n-well diode of the
    same area and perimeter.
    """
    path = Path(gds)
    if not path.is_file():
        raise WellError(f"{path} does not exist; build the cell first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise WellError(f"{path.name} holds no cell {cell_name}")
    dbu = layout.dbu
    deep = _region(layout, cell, DEEP_NWELL)
    nwell = _region(layout, cell, LAYERS["nwell"])

    # Find the deep n-well, its ring and the pfets' n-well
    if deep.count() != 1:
        raise WellError(f"{cell_name} has {deep.count()} deep n-wells, not one")
    ring = nwell.interacting(deep)
    apart = nwell.not_interacting(deep)
    if ring.count() != 1 or apart.count() != 1:
        raise WellError(f"{cell_name} has {ring.count()} n-wells over its deep n-well and {apart.count()} apart,"
                        " not one of each")
    pwell = deep - nwell
    if pwell.count() != 1:
        raise WellError(f"{cell_name} has {pwell.count()} p-wells inside its deep n-well, not one")
    outline = db.Region([db.Polygon(list(polygon.each_point_hull())) for polygon in (deep + ring).merged().each()])

    return (
        Junction("pw2dn", "vpw", "vdd", PW2DN, *_measure(pwell, dbu)),
        Junction("ps2dn", "vss", "vdd", PS2DN, *_measure(outline, dbu)),
        Junction("nw2ps", "vss", "vnw", PS2DN, *_measure(apart, dbu)),
    )


def diode_subcircuit(model, folder=None):
    """Body of one of the kit's diode subcircuits, between its .subckt and .ends lines."""
    folder = Path(folder) if folder else model_dir()
    path = folder / "models_diodes.spice"
    if not path.is_file():
        raise WellError(f"{path} does not exist")
    body = re.search(rf"^\.subckt\s+{re.escape(model)}\s+a\s+c\b(.*?)^\.ends\s+{re.escape(model)}\b",
                     path.read_text(), re.M | re.S)
    if body is None:
        raise WellError(f"{path.name} holds no diode subcircuit {model} a c")
    return body.group(1)


def diode_device(model, folder=None):
    """Name of the diode inside one of the kit's diode subcircuits, as ngspice's device paths give it."""
    body = diode_subcircuit(model, folder)
    device = re.search(r"^(D\S+)\s+a\s+c\s+\S+\s+area\s*=\s*\{area\}\s+pj\s*=\s*\{perim\}", body, re.M)
    if device is None:
        raise WellError(f"{model} holds no diode line D... a c model area = {{area}} pj = {{perim}}")
    return device.group(1).lower()


def junction_lines(junctions, prefix=""):
    """Instance lines of the junctions, each driven through voltage-controlled sources.

    The kit's diode subcircuits hold a series resistance of 900e-12 ohm
    divided by the area in um2, so a source that drives one directly reads
    a current lost in rounding. Buffers carry that error instead, and each
    junction's current is read from its own device.
    """
    lines = []
    for junction in junctions:
        if not (junction.area > 0 and junction.perimeter > 0):
            raise WellError(f"junction {junction.name} has area {junction.area} and perimeter {junction.perimeter}")
        name = f"{prefix}j{junction.name}"
        anode, cathode = f"{name}_a", f"{name}_c"
        lines.append(f"e{name}a {anode} 0 {junction.anode} 0 1")
        lines.append(f"e{name}c {cathode} 0 {junction.cathode} 0 1")
        lines.append(f"x{name} {anode} {cathode} {junction.model}"
                     f" area={junction.area:.6g} perim={junction.perimeter:.6g}")
    return lines


def junction_probe(path, junction, prefix="", folder=None):
    """Vector of one junction's forward current, anode to cathode, inside the instance at path."""
    inside = f"{path}." if path else ""
    return f"@d.{inside}x{prefix}j{junction.name}.{diode_device(junction.model, folder)}[id]"


def wells_subckt(inverter_name, junctions, name):
    """Subcircuit of an inverter with its well junctions, on the inverter's ports a y vdd vss vpw vnw."""
    lines = [f".subckt {name} a y vdd vss vpw vnw", f"x0 a y vdd vss vpw vnw {inverter_name}"]
    lines += junction_lines(junctions)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
