# SKY130 rule values

# All lengths are integers in nm on the kit's 5 nm manufacturing grid. Each
# value carries the name of the rule it comes from in the SKY130 periphery
# rules; values the generators choose above a rule minimum say so.

GRID = 5


def round_up(value, pitch):
    return -(-value // pitch) * pitch


# Diffusion and tap
DIFF_SPACING = 270  # difftap.3
NWELL_ENCLOSE_NTAP = 180  # difftap.10
PTAP_TO_NWELL = 130  # difftap.11

# Poly
POLY_WIDTH = 150  # poly.1a
POLY_SPACING = 210  # poly.2
POLY_TO_DIFF = 75  # poly.4
POLY_TO_TAP = 55  # poly.5
POLY_ENDCAP = 130  # poly.8

# Local interconnect contact
LICON_SIZE = 170  # licon.1
LICON_SPACING = 170  # licon.2
DIFF_ENCLOSE_LICON_END = 60  # licon.5c
TAP_ENCLOSE_LICON_END = 120  # licon.7
POLY_ENCLOSE_LICON_END = 80  # licon.8a
POLY_LICON_TO_PDIFF = 235  # licon.9 with psdm.5a
LICON_TO_GATE = 55  # licon.11
LICON_PITCH = LICON_SIZE + LICON_SPACING

# Local interconnect
LI_ENCLOSE_LICON_END = 80  # li.5

# Metal 1 contact
MCON_SIZE = 170  # ct.1
MCON_SPACING = 190  # ct.2
MET1_ENCLOSE_MCON_END = 60  # m1.5
MCON_PITCH = MCON_SIZE + MCON_SPACING

# Metal 1 and via 1
MET1_SPACING = 140  # m1.2
VIA1_SIZE = 150  # via.1a
MET1_ENCLOSE_VIA1 = 55  # via.4a
MET1_ENCLOSE_VIA1_END = 85  # via.5a

# Metal 2
MET2_SPACING = 140  # m2.2
MET2_ENCLOSE_VIA1 = 55  # m2.4

# Latch-up
# The layout keeps every diffusion within 14 um of a tap contact, 1 um inside
# LU.2 (nfet) and LU.3 (pfet), since Magic's check grows the contacts by only
# 14.915 um, in steps that stop at an n-well edge.
LATCHUP_DISTANCE = 15000  # LU.2, LU.3
LATCHUP_MARGIN = 1000
TAP_REACH = LATCHUP_DISTANCE - LATCHUP_MARGIN

# Matrix transistor
# Each end of a column holds one contact row: licon.11 to the gate, the cut,
# and licon.5c to the diffusion end (55 + 170 + 60 nm), rounded up to 10 nm,
# which gives the 0.29 um diffusion extension of the kit's Magic device generator.
SOURCE_DRAIN_LENGTH = round_up(LICON_TO_GATE + LICON_SIZE + DIFF_ENCLOSE_LICON_END, 10)
SERIES_GATE_SPACING = POLY_SPACING
ACTIVE_COLUMN_GAP = DIFF_SPACING

# Column contacts are inset licon.5c from the diffusion on every side.
CONTACT_INSET = DIFF_ENCLOSE_LICON_END

# Metal 1 over a contact row or the gate pads takes a via 1 anywhere along it,
# with via.4a across the stripe and via.5a along it.
STRIPE_HEIGHT = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1

# Poly contact pads below the diffusion take a licon with licon.8a on all sides.
POLY_PAD = LICON_SIZE + 2 * POLY_ENCLOSE_LICON_END

# The pad row sits under the diffusion so that its cuts keep licon.9 with
# psdm.5a from a pfet's diffusion and from an nfet's tap strips, which also
# holds licon.14 for an nfet.
PAD_TO_DIFFUSION = POLY_LICON_TO_PDIFF - POLY_ENCLOSE_LICON_END

# Space between an nfet's p-tap ring and the n-well of the pfet above it
WELL_GAP = PTAP_TO_NWELL

# Deep n-well
# An n-well ring over the deep n-well's edge closes the isolated p-well. Magic
# grows a p-tap contact in deep n-well by 14.075 um only, which TAP_REACH keeps.
DNWELL_WIDTH = 3000  # dnwell.2
DNWELL_SPACING = 6300  # dnwell.3
NWELL_WIDTH = 840  # nwell.1
NWELL_SPACING = 1270  # nwell.2a
NWELL_ENCLOSE_DNWELL = 400  # nwell.5
DNWELL_ENCLOSE_NWELL_HOLE = 1030  # nwell.6
NWELL_TO_DNWELL = 4500  # nwell.7

# A body-biased inverter keeps half of dnwell.3 from its deep n-well to the
# inner edge of its substrate ring, and the rest of nwell.7 from its other
# n-well, so that two such cells can share a side of that ring in any orientation.
DNWELL_TO_SUBSTRATE_RING = DNWELL_SPACING // 2
NWELL_TO_SUBSTRATE_RING = NWELL_TO_DNWELL - DNWELL_TO_SUBSTRATE_RING

# Guard ring
RING_WIDTH = 340  # two licon widths, room for one row of cuts with margin
RING_CLEARANCE = 200  # puts a pad cut more than licon.9 with psdm.5a from the tap
# Contact strips stop this far short of the inner corner, so that the cuts of
# two sides keep ct.2 across the corner in x and in y.
RING_CORNER_GAP = 110

# Via 1 landing, drawn along a metal 1 stripe and across a metal 2 trunk,
# with via.5a and m2.5 along and via.4a and m2.4 across
VIA1_LANDING = VIA1_SIZE + 2 * MET1_ENCLOSE_VIA1_END
TRUNK_WIDTH = VIA1_SIZE + 2 * MET2_ENCLOSE_VIA1

# Device models
# Edges of the lvt devices' bins in the kit's models.
MIN_WIDTH = {"nfet_01v8_lvt": 420, "pfet_01v8_lvt": 420}
MIN_LENGTH = {"nfet_01v8_lvt": 150, "pfet_01v8_lvt": 350}
MAX_WIDTH = 1010000
MAX_LENGTH = 20200
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")


# MiM capacitor
# capm rules of the SKY130 periphery rules. Magic draws a via3 or mimcc area
# whose edge lies via3.4 outside its cuts, so a cut distance of the rules is
# that much shorter when measured to the drawn area.
CAPM_WIDTH = 1000  # capm.1
CAPM_SPACING = 840  # capm.2a
MET3_ENCLOSE_CAPM = 140  # capm.3
CAPM_ENCLOSE_VIA3 = 140  # capm.4
CAPM_TO_VIA3 = 140  # capm.5
CAPM_MAX_ASPECT = 20  # capm.6
VIA3_SIZE = 200  # via3.1
MET3_ENCLOSE_VIA3 = 60  # via3.4
MET4_ENCLOSE_VIA3 = 65  # met4.3
MET4_WIDTH = 300  # met4.1
MET4_WIDE_SPACING = 400  # met4.5b
VIA3_AREA = VIA3_SIZE + 2 * MET3_ENCLOSE_VIA3

# The kit's models of sky130_fd_pr__cap_mim_m3_1 hold no size bins. These
# side limits are those of the kit's Magic device generator (wmin, lmin,
# wmax and lmax), and keep every unit inside capm.1 and capm.6.
MIM_MIN_SIDE = 2000
MIM_MAX_SIDE = 30000
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"


# Precision resistor
# A res_xhigh_po head is an xpc area that reaches 2.16 um past the body, the
# length of Magic's "extend xpc/a" rule, which holds a 2 um cut (licon.1c)
# with li.5 at both ends. Magic extracts the body's length plus each head's
# 0.08 um up to its cut as the model's l.
XHIGH_PO_DEVICE = "sky130_fd_pr__res_xhigh_po"
XHIGH_PO_WIDTHS = (350, 690, 1410, 2850, 5730)
XPC_EXTENSION = 2160  # licon.1c + li.5
XPC_CUT_INSET = 80  # li.5
PRECISION_RESISTOR_TO_TAP = 480  # poly.9
UHRPOLY_WIDTH = 350  # poly.1a in Magic's uhrpoly width rule

# The kit's models state no length range. Its Magic device generator takes
# l from 0.5 um (lmin), but Magic's width rule refuses the 0.34 um body that
# gives, so the body starts at 0.35 um. Neither the models nor the generator
# set a longest length, and ilistack stops at a straight body of 1 mm.
XHIGH_PO_MIN_L = 500
XHIGH_PO_MIN_BODY = max(XHIGH_PO_MIN_L - 2 * XPC_CUT_INSET, UHRPOLY_WIDTH)
XHIGH_PO_MAX_BODY = 1000000

# Via 2 and metal 3
# Magic draws a via 2 with via2.4 of metal 2 around the cut, so its contact
# is 0.28 um across. Metal 2 adds via2.4a - via2.4 along the trunk, and metal 3
# adds met3.4 - via2.4 all round.
VIA2_SIZE = 280  # via2.1a + 2 * via2.4
MET2_ENCLOSE_VIA2_END = 45  # via2.4a - via2.4
MET3_ENCLOSE_VIA2 = 25  # met3.4 - via2.4
MET3_SPACING = 300  # met3.2
BUS_WIDTH = VIA2_SIZE + 2 * MET3_ENCLOSE_VIA2
BUS_PITCH = BUS_WIDTH + MET3_SPACING
