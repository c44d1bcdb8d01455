# Matrix and inverter netlists

import dataclasses
from pathlib import Path

from ilistack.geometry import um
from ilistack.ota import NautaOta
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor
from ilistack.primitives.pair import CentroidPair
from ilistack.tech import SERIES_GATE_SPACING, SOURCE_DRAIN_LENGTH

KIT_PREFIX = "sky130_fd_pr__"


# Each column ends in a contacted diffusion of SOURCE_DRAIN_LENGTH, and two
# neighbouring gates of a column share an uncontacted diffusion of
# SERIES_GATE_SPACING, split evenly between the units on either side.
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
        f"{label} {' '.join(nodes)} {KIT_PREFIX}{device} W={um(width)} L={um(length)} nf=1"
        f" ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"
    )


def _column_nodes(column, series):
    """Nodes from s to d along one active column."""
    inner = [f"c{column}_{k}" for k in range(1, series)]
    return ["s", *inner, "d"]


def validated(cell):
    """Return a copy of a cell made through its constructor, so that its checks run again.

    A cell built around its constructor, or changed after it, is refused here
    as the layout writer would refuse it.
    """
    if isinstance(cell, MatchedInverter):
        return dataclasses.replace(cell, nmos=validated(cell.nmos), pmos=validated(cell.pmos))
    if isinstance(cell, MatrixTransistor):
        return dataclasses.replace(cell)
    if isinstance(cell, CentroidPair):
        return dataclasses.replace(cell, first=validated(cell.first), second=validated(cell.second))
    if isinstance(cell, NautaOta):
        return dataclasses.replace(cell, pair=validated(cell.pair), inverter=validated(cell.inverter),
                                   load=validated(cell.load))
    if dataclasses.is_dataclass(cell) and hasattr(cell, "netlist"):
        return dataclasses.replace(cell)
    raise TypeError(f"no netlist writer for {type(cell).__name__}")


def dummy_lines(matrix):
    """Instance lines of the dummy column at each end of each row, its gates, body and ends on b.

    A dummy column is contacted only at its two ends, so its inner nodes
    float, as they do in the layout, and the column is not a shorted device.
    """
    lines = []
    for row in range(1, matrix.rows + 1):
        for side in ("L", "R"):
            inner = [f"d{side.lower()}{row}_{k}" for k in range(1, matrix.series)]
            nodes = ["b", *inner, "b"]
            for unit in range(1, matrix.series + 1):
                lines.append(_device(f"XD{side}{row}U{unit}", (nodes[unit], "b", nodes[unit - 1], "b"),
                                     matrix.device, matrix.w_nm, matrix.l_nm, unit, matrix.series))
    return lines


def matrix_subckt(matrix):
    """Return the subcircuit text of one matrix transistor.

    Each active column runs from s through its series units to d. A dummy
    column at each end has its gates, body and column ends tied to b.
    """
    if not isinstance(matrix, MatrixTransistor):
        raise TypeError(f"matrix_subckt takes a MatrixTransistor, not {type(matrix).__name__}")
    matrix = validated(matrix)
    name, device, series = matrix.name, matrix.device, matrix.series
    width, length = matrix.w_nm, matrix.l_nm
    lines = [
        f"* {name}: {device} matrix of {matrix.columns} x {series} units W={um(width)} L={um(length)},"
        f" {matrix.rows} row(s), one dummy column at each end of each row",
        "* written by ilistack.schematic from the parameters",
        f".subckt {name} {' '.join(matrix.ports)}",
    ]

    # Active columns
    for column in range(1, matrix.columns + 1):
        nodes = _column_nodes(column, series)
        for unit in range(1, series + 1):
            drain, source = nodes[unit], nodes[unit - 1]
            lines.append(_device(f"XC{column}U{unit}", (drain, "g", source, "b"),
                                 device, width, length, unit, series))

    lines += dummy_lines(matrix)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def inverter_subckt(inverter):
    """Return the subcircuits of a matched inverter and of its two matrices.

    A body-biased inverter takes its pfet body from vnw and its nfet body
    from vpw, as xschem/matched_inverter.sch does. A plain inverter ties
    each body to its source's rail.
    """
    if not isinstance(inverter, MatchedInverter):
        raise TypeError(f"inverter_subckt takes a MatchedInverter, not {type(inverter).__name__}")
    inverter = validated(inverter)
    nmos, pmos = inverter.nmos, inverter.pmos
    pbody, nbody = ("vnw", "vpw") if inverter.body_bias else ("vdd", "vss")
    lines = [
        f"* {inverter.name}: matched inverter of {nmos.name} and {pmos.name}",
        "* written by ilistack.schematic from the parameters",
        f".subckt {inverter.name} {' '.join(inverter.ports)}",
        f"XP y a vdd {pbody} {pmos.name}",
        f"XN y a vss {nbody} {nmos.name}",
        f".ends {inverter.name}",
    ]
    return matrix_subckt(nmos) + matrix_subckt(pmos) + "\n".join(lines) + "\n"


def row_subckt(name, matrix):
    """Return the subcircuit of one row of a common-centroid pair.

    The row holds the matrix's columns twice, once for each inverter, with
    drains d1 and d2 and gates g1 and g2, and one dummy column at each end
    of the whole row.
    """
    lines = [
        f"* {name}: {matrix.device} row of 2 x {matrix.columns} x {matrix.series} units"
        f" W={um(matrix.w_nm)} L={um(matrix.l_nm)}",
        "* written by ilistack.schematic from the parameters",
        f".subckt {name} d1 d2 g1 g2 s b",
    ]
    for owner in (1, 2):
        for column in range(1, matrix.columns + 1):
            inner = [f"c{owner}_{column}_{k}" for k in range(1, matrix.series)]
            nodes = ["s", *inner, f"d{owner}"]
            for unit in range(1, matrix.series + 1):
                lines.append(_device(f"XI{owner}C{column}U{unit}", (nodes[unit], f"g{owner}", nodes[unit - 1], "b"),
                                     matrix.device, matrix.w_nm, matrix.l_nm, unit, matrix.series))
    lines += dummy_lines(matrix)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def pair_subckt(pair):
    """Return the subcircuits of a common-centroid pair and of its two rows."""
    if not isinstance(pair, CentroidPair):
        raise TypeError(f"pair_subckt takes a CentroidPair, not {type(pair).__name__}")
    pair = validated(pair)
    nrow, prow = pair.rows()
    pbody, nbody = ("vnw", "vpw") if pair.body_bias else ("vdd", "vss")
    lines = [
        f"* {pair.name}: common-centroid pair of {pair.first.name} and {pair.second.name}",
        "* written by ilistack.schematic from the parameters",
        f".subckt {pair.name} {' '.join(pair.ports)}",
        f"XP y1 y2 a1 a2 vdd {pbody} {prow.name}",
        f"XN y1 y2 a1 a2 vss {nbody} {nrow.name}",
        f".ends {pair.name}",
    ]
    return (row_subckt(nrow.name, dataclasses.replace(pair.first.nmos, rows=nrow.rows))
            + row_subckt(prow.name, dataclasses.replace(pair.first.pmos, rows=prow.rows))
            + "\n".join(lines) + "\n")


def nauta_subckt(inverter, name="ota", cell=None, probes=False, cross_wells=False):
    """Return the six-inverter Nauta OTA of the thesis's Figure 9 around one matched inverter.

    Inv1 takes inp and drives outn, Inv2 takes inn and drives outp, so the
    gain from inp - inn to outp - outn is positive. Inv4 and Inv5 load each
    output with itself, and Inv3 and Inv6 cross-couple the outputs. The
    subcircuit follows the inverter's, and its ports are inp inn outp outn
    vdd vss vpw vnw. With cell, the six instances take that subcircuit, with
    the inverter's ports, and the caller writes it. With probes, Inv3 and
    Inv6 drive their outputs through zero-volt sources v3 and v6. With
    cross_wells, Inv3 and Inv6 take wells of their own on two more ports,
    vpwx and vnwx.
    """
    inverter = validated(inverter)
    if not inverter.body_bias:
        raise ValueError(f"the OTA takes a body-biased inverter, and {inverter.name} is not one")
    wiring = (("inp", "outn"), ("inn", "outp"), ("outn", "outp"), ("outn", "outn"), ("outp", "outp"),
              ("outp", "outn"))
    lines = [f".subckt {name} inp inn outp outn vdd vss vpw vnw" + (" vpwx vnwx" if cross_wells else "")]
    for k, (a, y) in enumerate(wiring, 1):
        if probes and k in (3, 6):
            lines.append(f"v{k} y{k} {y} 0")
            y = f"y{k}"
        wells = "vpwx vnwx" if cross_wells and k in (3, 6) else "vpw vnw"
        lines.append(f"x{k} {a} {y} vdd vss {wells} {cell or inverter.name}")
    lines.append(f".ends {name}")
    return inverter_subckt(inverter) + "\n".join(lines) + "\n"


def nauta_testbench(vdd, well_p, well_n, load, name="ota"):
    """Return the study testbench of the Nauta OTA: an open copy with ideal loads and a copy with held outputs.

    Both copies take the same input, differential on vid and vhid about
    VDD/2. The open copy drives load to ground from each output and gives
    the gain and noise. The held copy's outputs sit on vhp and vhn at VDD/2,
    so their current difference against vhid gives Gm. Each copy has its
    own ideal supply and well sources.
    """
    half = vdd / 2
    return f"""Vdd vdd 0 {vdd}
Vpw vpw 0 {well_p}
Vnw vnw 0 {well_n}
Vcm cm 0 {half}
Vid id 0 0 ac 1
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
xopen inp inn outp outn vdd 0 vpw vnw {name}
Cp outp 0 {load}
Cn outn 0 {load}
Vhdd hdd 0 {vdd}
Vhpw hpw 0 {well_p}
Vhnw hnw 0 {well_n}
Vhp hp 0 {half}
Vhn hn 0 {half}
Vhid hid 0 0
Ehp hinp cm hid 0 0.5
Ehn hinn cm hid 0 -0.5
xheld hinp hinn hp hn hdd 0 hpw hnw {name}
"""


# Control lines of the testbench above that print its signed DC gain as gain_ota and its Gm as gm_ota
NAUTA_GAIN_AND_GM = """tf v(outp, outn) vid
let gain_ota = transfer_function
print gain_ota
dc vhid -0.0005 0.0005 0.0005
let iod = i(vhp) - i(vhn)
let gm_ota = (iod[2] - iod[0]) / 0.001
print gm_ota
"""


def cell_netlist(cell):
    """Return the netlist text of a matrix transistor, a matched inverter or a cell that writes its own."""
    if isinstance(cell, MatrixTransistor):
        return matrix_subckt(cell)
    if isinstance(cell, MatchedInverter):
        return inverter_subckt(cell)
    if isinstance(cell, CentroidPair):
        return pair_subckt(cell)
    if hasattr(cell, "netlist"):
        return validated(cell).netlist()
    raise TypeError(f"no netlist writer for {type(cell).__name__}")


def write_netlist(path, cell):
    """Write one cell's netlist to path and return the path."""
    text = cell_netlist(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
