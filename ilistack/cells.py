# Cells of the primitives configuration

from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor
from ilistack.primitives.mim import MimArray
from ilistack.primitives.pair import CentroidPair
from ilistack.primitives.resistor import XhighPoSegment
from ilistack.primitives.resistor import size_name as resistor_name
from ilistack.primitives.guard_ring import GuardRing
from ilistack.ota import NautaOta

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# OTA's matched inverter
# Chosen by the sizing report (doc/sizing.md) for gmn + gmp = 3 uS at tt and
# 27 C, with both wells forward-biased by 0.2 V. The rows are those that
# ilistack.primitives.inverter.folded() picks for a near-square cell.
NMATRIX = MatrixTransistor("inverter_nmatrix", NFET, w=6.0, l=4.0, columns=106, series=1, rows=10)
PMATRIX = MatrixTransistor("inverter_pmatrix", PFET, w=6.0, l=4.0, columns=70, series=1, rows=6)
INVERTER = MatchedInverter("matched_inverter", NMATRIX, PMATRIX, body_bias=True)

# OTA's Inv1 and Inv2, their columns interleaved one by one
# The rows are those that ilistack.primitives.pair.folded_pair() picks for a
# near-square cell.
PAIR = CentroidPair("inverter_pair", INVERTER, INVERTER, fold=(11, 7))

# OTA's 10 pF load on each output
# The study study/mim_capacitance.md chose 8 x 8 units, which the kit's model
# puts at 10.03 pF.
MIM_LOAD = MimArray("mim_load", w=8.7, l=8.7, rows=8, columns=8)

# The OTA, laid out whole from the cells above
OTA = NautaOta("nauta_ota", PAIR, INVERTER, MIM_LOAD)

# Cells netlisted by xschem rather than by ilistack.schematic
XSCHEM_CELLS = ("matched_inverter", "nauta_ota")


def size_name(device, w, l, columns, series, rows=1):
    def text(value):
        return f"{value:g}".replace(".", "p")

    folded = f"_r{rows}" if rows > 1 else ""
    return f"{device[0]}_w{text(w)}_l{text(l)}_{columns}x{series}{folded}"


def matrix(device, w, l, columns, series, rows=1):
    return MatrixTransistor(size_name(device, w, l, columns, series, rows), device, w=w, l=l,
                            columns=columns, series=series, rows=rows)


def inverter(name, nmos, pmos, body_bias=False):
    n = MatrixTransistor(f"{name}_n", NFET, **nmos)
    p = MatrixTransistor(f"{name}_p", PFET, **pmos)
    return MatchedInverter(name, n, p, body_bias=body_bias)


def pair(name, nmos, pmos, body_bias=False, interleave=1, fold=(1, 1)):
    first = inverter(f"{name}_first", nmos, pmos, body_bias)
    second = inverter(f"{name}_second", nmos, pmos, body_bias)
    return CentroidPair(name, first, second, interleave, fold)


# Size list
# Every landing signs these off beside the OTA's own cells. Together they
# cover each L bin and each W bin of the kit's lvt models for both devices,
# one column, one series unit, the shortest and longest L, the narrowest
# and widest W, an nfet and a pfet array that need inner tap strips,
# inverters whose pfet matrix is a single narrow column, and a body-biased
# inverter whose tap strips sit in deep n-well, where Magic's tap reach is
# shortest.
SIZES = (
    matrix(NFET, 0.42, 0.15, 1, 1),
    matrix(NFET, 2.0, 0.15, 3, 1),
    matrix(NFET, 4.0, 0.2, 2, 2),
    matrix(NFET, 6.0, 0.35, 2, 3),
    matrix(NFET, 8.0, 0.8, 1, 2),
    matrix(NFET, 1.5, 1.5, 4, 2),
    matrix(NFET, 2.0, 3.0, 20, 10),
    matrix(NFET, 0.6, 6.0, 2, 1),
    matrix(NFET, 1.0, 20.2, 1, 1),
    matrix(NFET, 1010.0, 0.15, 1, 1),
    matrix(PFET, 0.42, 0.35, 1, 1),
    matrix(PFET, 0.8, 0.7, 3, 2),
    matrix(PFET, 2.0, 1.2, 2, 4),
    matrix(PFET, 4.0, 1.8, 1, 3),
    matrix(PFET, 2.0, 3.0, 24, 10),
    matrix(PFET, 6.0, 5.0, 1, 1),
    matrix(PFET, 20.0, 10.0, 1, 2),
    inverter("inv_n4x2_p1x1", dict(w=1.0, l=0.5, columns=4, series=2),
             dict(w=0.42, l=0.35, columns=1, series=1)),
    inverter("inv_n1x1_p1x3", dict(w=0.42, l=0.15, columns=1, series=1),
             dict(w=0.42, l=2.0, columns=1, series=3)),
    inverter("inv_n8x2_p1x4", dict(w=2.0, l=0.5, columns=8, series=2),
             dict(w=0.42, l=1.0, columns=1, series=4)),
    inverter("inv_bias_n20x10_p24x10", dict(w=2.0, l=3.0, columns=20, series=10),
             dict(w=2.0, l=3.0, columns=24, series=10), body_bias=True),
    pair("pair_n4x2_p2x1", dict(w=1.0, l=0.5, columns=4, series=2), dict(w=0.42, l=0.35, columns=2, series=1)),
    pair("pair_bias_n20x10_p24x10", dict(w=2.0, l=3.0, columns=20, series=10),
         dict(w=2.0, l=3.0, columns=24, series=10), body_bias=True, interleave=4),

    # Folded cells
    matrix(NFET, 1.0, 0.5, 7, 2, rows=3),
    matrix(PFET, 0.8, 0.7, 6, 2, rows=3),
    inverter("inv_fold_n9x2_p6x1", dict(w=1.0, l=0.5, columns=9, series=2, rows=3),
             dict(w=0.42, l=0.35, columns=6, series=1, rows=2)),
    pair("pair_fold_n8x2_p4x2", dict(w=1.0, l=0.5, columns=8, series=2), dict(w=0.42, l=0.5, columns=4, series=2),
         fold=(2, 2)),
)

# MiM arrays
# The smallest and the largest unit, the tallest unit in a column of three,
# and a wide unit off the whole um in two rows of five.
MIM_SIZES = (
    MimArray("mim_w2_l2_1x1", w=2.0, l=2.0, rows=1, columns=1),
    MimArray("mim_w30_l30_1x1", w=30.0, l=30.0, rows=1, columns=1),
    MimArray("mim_w2_l30_3x1", w=2.0, l=30.0, rows=3, columns=1),
    MimArray("mim_w12p5_l4_2x5", w=12.5, l=4.0, rows=2, columns=5),
)

# xhigh_po segments
# Each of the kit's five widths, and the shortest body at the narrowest width.
RESISTORS = tuple(
    XhighPoSegment(resistor_name(width, length), width, length)
    for width, length in ((0.35, 20), (0.69, 10), (1.41, 5), (2.85, 2), (5.73, 50), (0.35, 0.35))
)

# Guard rings, each around one unit transistor
# A p-tap ring around an nfet, a 1 um n-tap ring with several rows of cuts
# whose n-well keeps a hole for an nfet in its own p-tap ring, and the
# smallest n-tap ring, around a pfet in the n-well that fills its box.
RINGS = (
    GuardRing("ring_p_10x5", 10.0, 5.0, "p"),
    GuardRing("ring_n_20x4_w1", 20.0, 4.0, "n", ring_width=1.0, device=NFET),
    GuardRing("ring_n_smallest", 0.0, 0.0, "n"),
)

# Cells of the primitives configuration, and blocks with configurations of their own
CELLS = (NMATRIX, PMATRIX, INVERTER, PAIR, MIM_LOAD) + SIZES + MIM_SIZES + RESISTORS + RINGS
BLOCKS = (OTA,)
MATRICES = tuple(cell for cell in CELLS if isinstance(cell, MatrixTransistor))
PAIRS = tuple(cell for cell in CELLS if isinstance(cell, CentroidPair))

# Cells that make check-layout judges, those that hold transistors
TRANSISTOR_CELLS = tuple(cell for cell in CELLS + BLOCKS
                         if isinstance(cell, (MatrixTransistor, MatchedInverter, CentroidPair, GuardRing, NautaOta)))
