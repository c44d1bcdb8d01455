# MiM load capacitance

This file is generated. `python3 study/mim_capacitance.py`, run from the repository's root, builds the cells
below, signs them off for DRC, LVS and pex, extracts each with `signoff extract` and measures its capacitance
with ngspice. Change the script and run it again rather than edit this file.

Every figure here comes from one run: `python3 study/mim_capacitance.py` on 2026-12-24 at commit b08ada0.

## The load

Each output of the Nauta OTA drives a 10 pF MiM load to vss. `mim_load` is an `MimArray` of 8 x 8 active
`sky130_fd_pr__cap_mim_m3_1` units of 8.7 x 8.7 um inside one ring of 36 dummy units of the same size, on
9,162 um2. The kit's model gives it 10.025 pF, +0.25% from 10 pF. Connect the output to `top` and vss to
`bot`.

| Port | Plate | Layer |
|---|---|---|
| `top` | top plates of the active units | metal 4 sheet |
| `bot` | bottom plates of all units, and both plates of each dummy | metal 3 sheet |

The metal 4 ring that ties the dummies' top plates to `bot` closes around the top-plate sheet, so you reach
`top` from metal 5 through via 4.

## Sizing

The kit's model of `sky130_fd_pr__cap_mim_m3_1` gives each unit sw_cap_mim_ca x (W + dw) x (L + dw), with dw =
sw_cap_mim_dw. Both come from the MiM capacitor section of the kit's combined capacitor models and its nominal
capacitor parameters, which give sw_cap_mim_ca = 2 fF/um2 and sw_cap_mim_dw = 0.15 um. As area and perimeter
terms, that is 2 fF/um2 of area and 0.15 fF/um of perimeter, plus 0.045 fF per unit. The models give no size
range, so units stay inside the 2 to 30 um sides that the kit's Magic device generator takes.

The dummy ring costs area in proportion to the unit size, while small units lose more of the array to the 0.84
um gaps between them. These square arrays each take the unit side, on a 0.05 um step, that brings them nearest
10 pF.

| Active units | Unit side (um) | Model (pF) | From 10 pF | Area (um2) | Units with dummies |
|---|---|---|---|---|---|
| 3 x 3 | 23.4 | 9.983 | -0.17% | 14,767 | 25 |
| 4 x 4 | 17.55 | 10.025 | +0.25% | 12,246 | 36 |
| 5 x 5 | 14 | 10.011 | +0.11% | 10,858 | 49 |
| 6 x 6 | 11.65 | 10.025 | +0.25% | 10,048 | 64 |
| 7 x 7 | 9.95 | 9.997 | -0.03% | 9,493 | 81 |
| 6 x 8 | 10.05 | 9.988 | -0.12% | 9,550 | 80 |
| 8 x 8 | 8.7 | 10.025 | +0.25% | 9,162 | 100 |
| 10 x 10 | 6.9 | 9.941 | -0.59% | 8,686 | 144 |
| 12 x 12 | 5.75 | 10.025 | +0.25% | 8,571 | 196 |

Past 8 x 8, the area falls by only 5 to 7% for 44 to 96 more units, and each unit is one more kit device in
every simulation of the OTA. `mim_load` is therefore 8 x 8.

## Cells

Besides the load, the size list holds the smallest and the largest unit, the tallest unit in a column of
three, and a wide unit on an off-integer width in two rows of five.

| Cell | Rows x columns | Unit W x L (um) | Active units | Dummy units | Area (um2) |
|---|---|---|---|---|---|
| `mim_load` | 8 x 8 | 8.7 x 8.7 | 64 | 36 | 9,162 |
| `mim_w2_l2_1x1` | 1 x 1 | 2 x 2 | 1 | 8 | 78 |
| `mim_w30_l30_1x1` | 1 x 1 | 30 x 30 | 1 | 8 | 8,619 |
| `mim_w2_l30_3x1` | 3 x 1 | 2 x 30 | 3 | 12 | 1,366 |
| `mim_w12p5_l4_2x5` | 2 x 5 | 12.5 x 4 | 10 | 18 | 1,844 |

## Measured capacitance

The testbench drives `top` with 1 V of AC at 1 kHz and holds `bot` and the substrate at ground, as vss holds
them in the OTA. It reads the capacitance from the quadrature part of the current into `top`, and refuses a
current whose in-phase part exceeds 0.001 of it. The measurement therefore holds the units, the extracted
wiring capacitance between the plates and any extracted capacitance from `top` to other nets such as the
substrate. The capacitance from `bot` to the substrate is shorted, as vss shorts it in the OTA. The model's
value is the kit's model of one unit times the number of active units.

| Cell | Model (fF) | Measured (fF) | Measured / model | Top to bot wiring (fF) | Top to other nets (fF) | Rest (fF) |
|---|---|---|---|---|---|---|
| `mim_load` | 10,025.3 | 10,531.8 | 1.0505 | 506.5 | 0.00 | 0.00 |
| `mim_w2_l2_1x1` | 9.2 | 10.2 | 1.1044 | 1.0 | 0.00 | 0.00 |
| `mim_w30_l30_1x1` | 1,818.0 | 1,904.7 | 1.0476 | 86.6 | 0.00 | 0.00 |
| `mim_w2_l30_3x1` | 388.9 | 421.6 | 1.0839 | 32.6 | 0.00 | 0.00 |
| `mim_w12p5_l4_2x5` | 1,050.0 | 1,112.6 | 1.0596 | 62.6 | 0.00 | 0.00 |

The rest is the measured value less the model's value and the extracted capacitors at `top`, and shows that
the testbench measures the extracted netlist in full.

## Where the difference comes from

The difference is the wiring capacitance that Magic extracts between the two plates. By hand, it has three
parts, each from a metal 4 rule of the kit's Magic extraction rules. The top-plate sheet overlaps the
bottom-plate sheet at 84.03 aF/um2. The sheet's edge fringes onto metal 3 at 70.52 aF/um. The same edge
couples to the metal 4 ring, which stands 1.12 um away all round, at 94 aF/um over the separation plus 0.57
um, or 55.6 aF/um.

| Cell | Sheet overlap (fF) | Edge fringe (fF) | Ring (fF) | Hand wiring (fF) | Extracted wiring (fF) | Extracted / hand |
|---|---|---|---|---|---|---|
| `mim_load` | 475.19 | 21.21 | 16.73 | 513.14 | 506.54 | 0.987 |
| `mim_w2_l2_1x1` | 0.25 | 0.49 | 0.38 | 1.12 | 0.97 | 0.865 |
| `mim_w30_l30_1x1` | 74.22 | 8.38 | 6.61 | 89.22 | 86.61 | 0.971 |
| `mim_w2_l30_3x1` | 13.21 | 13.13 | 10.36 | 36.70 | 32.62 | 0.889 |
| `mim_w12p5_l4_2x5` | 47.17 | 10.46 | 8.25 | 65.88 | 62.62 | 0.951 |

The extracted wiring lies between 0.865 and 0.987 of the hand figure. The hand figure takes the whole fringe
of the sheet's edge, while Magic counts only the part that lands on metal 3 short of the ring, so the hand
figure reads high, most where the edge is longest against the sheet's area.

The overlap grows with the units' area, as the model does, but the fringe and the ring grow with the sheet's
edge, so their share of the model grows as the array shrinks. In `mim_load` the edge adds 0.4% to the model,
and in `mim_w2_l2_1x1` 9.4%. This is why `mim_w2_l2_1x1` and `mim_w2_l30_3x1` read 1.1044 and 1.0839 of their
model, against 1.0505 for the load.

The study holds every cell to a window of measured over model capacitance, 1 + k x (hand wiring) / (model)
with k from 0.75 to 1.1. The ceiling leaves 10% over the hand wiring for what it leaves out, and the floor
catches an extraction that loses part of the wiring. Either end catches a hand figure or an extraction that is
out by a factor of 2. The study fails and writes no report when a cell falls outside its window.

| Cell | Model (fF) | Sheet overlap / model | Edge / model | Window of measured / model | Measured / model |
|---|---|---|---|---|---|
| `mim_load` | 10,025.3 | 4.7% | 0.4% | 1.0384 to 1.0563 | 1.0505 |
| `mim_w2_l2_1x1` | 9.2 | 2.7% | 9.4% | 1.0906 to 1.1328 | 1.1044 |
| `mim_w30_l30_1x1` | 1,818.0 | 4.1% | 0.8% | 1.0368 to 1.0540 | 1.0476 |
| `mim_w2_l30_3x1` | 388.9 | 3.4% | 6.0% | 1.0708 to 1.1038 | 1.0839 |
| `mim_w12p5_l4_2x5` | 1,050.0 | 4.5% | 1.8% | 1.0471 to 1.0690 | 1.0596 |

Counting the measured capacitance above the model as wiring, `mim_load` comes nearest its ceiling, at 0.987 of
its hand wiring, and `mim_w2_l2_1x1` nearest its floor, at 0.865.

In `mim_load`, the sheet's overlap comes to 94 fF over the gaps between units and 381 fF over the units
themselves. The extracted wiring comes near the hand figure only with both, so Magic counts the overlap over
the units too.

Of the overlap, only the part over the gaps is real. Over a unit, the capm top plate lies between metal 4 and
metal 3 at the potential of metal 4, so no field reaches metal 3 from metal 4 there, and the model already
holds all of that unit's capacitance. The extracted load therefore reads 3.8% high. The kit's Magic device
generator also covers its top-plate contacts with metal 4, so its cells would read high in the same way,
though this study did not extract one.

## Runs

| Item | Value |
|---|---|
| Sign-off | `signoff run CONFIG --only drc,lvs,pex` (signoff 1.6c): drc, lvs and pex pass |
| Extraction | `signoff extract CONFIG CELL` |
| Simulator | ngspice-45, tt, 27 C, include form of the model header and the kit's capacitor models |
