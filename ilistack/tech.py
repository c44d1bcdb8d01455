# SKY130 rule values

# All lengths are integers in nm on the kit's 5 nm manufacturing grid. Each
# value carries the name of the rule it comes from in the SKY130 periphery
# rules; values the generators choose above a rule minimum say so.

GRID = 5

# Diffusion and tap
DIFF_WIDTH = 150  # difftap.1
DIFF_SPACING = 270  # difftap.3
TAP_WIDTH = 150  # difftap.1
NWELL_ENCLOSE_PDIFF = 180  # difftap.8
NWELL_TO_NDIFF = 340  # difftap.9
NWELL_ENCLOSE_NTAP = 180  # difftap.10
PTAP_TO_NWELL = 130  # difftap.11

# Poly
POLY_WIDTH = 150  # poly.1a
POLY_SPACING = 210  # poly.2
POLY_TO_DIFF = 75  # poly.4
DIFF_PAST_GATE = 250  # poly.7
POLY_ENDCAP = 130  # poly.8

# Local interconnect contact
LICON_SIZE = 170  # licon.1
LICON_SPACING = 170  # licon.2
DIFF_ENCLOSE_LICON = 40  # licon.5a
DIFF_ENCLOSE_LICON_END = 60  # licon.5c
POLY_ENCLOSE_LICON = 50  # licon.8
POLY_ENCLOSE_LICON_END = 80  # licon.8a
LICON_TO_GATE = 55  # licon.11
POLY_LICON_TO_DIFF = 190  # licon.14
LICON_PITCH = LICON_SIZE + LICON_SPACING

# Local interconnect
LI_WIDTH = 170  # li.1
LI_SPACING = 170  # li.3
LI_ENCLOSE_LICON_END = 80  # li.5

# Metal 1 contact
MCON_SIZE = 170  # ct.1
MCON_SPACING = 190  # ct.2

# Metal 1 and via 1
MET1_WIDTH = 140  # m1.1
MET1_SPACING = 140  # m1.2
MET1_ENCLOSE_MCON = 30  # m1.4
MET1_ENCLOSE_MCON_END = 60  # m1.5
VIA1_SIZE = 150  # via.1a
MET1_ENCLOSE_VIA1 = 55  # via.4a
MET1_ENCLOSE_VIA1_END = 85  # via.5a

# Metal 2
MET2_WIDTH = 140  # m2.1
MET2_SPACING = 140  # m2.2
MET2_ENCLOSE_VIA1_END = 85  # m2.5

# N-well
NWELL_WIDTH = 840  # nwell.1
NWELL_SPACING = 1270  # nwell.2a

# Matrix transistor
# Each end of a column holds one contact row: licon.11 to the gate, the cut,
# and licon.5c to the diffusion end (55 + 170 + 60 nm), rounded up to the
# 10 nm pitch that the kit's own device generator uses.
SOURCE_DRAIN_LENGTH = 290
SERIES_GATE_SPACING = POLY_SPACING
ACTIVE_COLUMN_GAP = DIFF_SPACING

# Column contacts are inset licon.5c from the diffusion on every side.
CONTACT_INSET = DIFF_ENCLOSE_LICON_END

# Metal 1 over a contact row is drawn wide enough for a via 1 anywhere along it.
STRIPE_HEIGHT = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1_END

# Poly contact pads below the diffusion take a licon with licon.8a on all sides.
POLY_PAD = LICON_SIZE + 2 * POLY_ENCLOSE_LICON_END

# The pad row sits this far under the diffusion, above licon.14, so that the
# gate bus keeps m1.2 from the widened source stripe.
PAD_TO_DIFFUSION = 300

# Space between an nfet's p-tap ring and the n-well of the pfet above it
WELL_GAP = 300

# Guard ring
RING_WIDTH = 340  # two licon widths, room for one row of cuts with margin
RING_CLEARANCE = 200  # keeps licon.9 with psdm.5a (235 nm) from a pad cut to the tap
# Contact strips stop this far short of the inner corner, so that the cuts of
# two sides keep ct.2 (190 nm) across the corner in x and in y.
RING_CORNER_GAP = 110

# Via 1 landing, drawn square with via.5a and m2.5 on every side
VIA1_LANDING = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1_END

# Device models
# Edges of the lvt devices' bins in the kit's models.
MIN_WIDTH = {"nfet_01v8_lvt": 420, "pfet_01v8_lvt": 420}
MIN_LENGTH = {"nfet_01v8_lvt": 150, "pfet_01v8_lvt": 350}
MAX_WIDTH = 1010000
MAX_LENGTH = 20200
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
