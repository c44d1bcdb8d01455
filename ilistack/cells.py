# Cells of the primitives configuration

from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor

# First sizing of the OTA's matched inverter, centred at VDD/2 at tt and 27 C.
# The sizing report of the next issue replaces it.
NMATRIX = MatrixTransistor("inverter_nmatrix", "nfet_01v8_lvt", w=1.03, l=0.5, columns=8, series=4)
PMATRIX = MatrixTransistor("inverter_pmatrix", "pfet_01v8_lvt", w=1.0, l=2.0, columns=2, series=4)
INVERTER = MatchedInverter("matched_inverter", NMATRIX, PMATRIX)

MATRICES = (NMATRIX, PMATRIX)
CELLS = (NMATRIX, PMATRIX, INVERTER)
