# Sizing the OTA's inverter

The Nauta OTA is six copies of one matched inverter, so its gain, Gm, noise, offset and run time all follow from that inverter's size. This chapter gives the size that `ilistack/cells.py` draws as `matched_inverter`, the budgets it is held against, and the sweep it was chosen from.

Unless a figure names another run or document, it comes from one run: `python3 study/sizing.py --workers 3` on 2026-12-24 at commit 990d3c1, with ngspice 45 at tt, 27 C and VDD = 0.3 V and the kit's models in the include form. That run took 251 ngspice runs. The script writes every table of the sweep to its report "Inverter sizing sweep" (`study/sizing.md`) and the chosen inverter's figures to `study/sizing.json`. Its testbench decks are in `study/benches/`. Both output files are generated, so you rerun the script rather than edit them.

## The chosen inverter

Both matrices use single units of W/L = 6/4 um, and both wells are forward-biased by 0.2 V. The p-well of the nfet matrix sits in deep n-well at `vpw`, and the n-well of the pfet matrix is at `vnw`.

| Matrix | Columns x series | Unit W/L (um) | Gate area (um2) | Well |
|---|---|---|---|---|
| `inverter_nmatrix` | 106 x 1 | 6 / 4 | 2544 | p-well at `vpw` = 0.2 V |
| `inverter_pmatrix` | 70 x 1 | 6 / 4 | 1680 | n-well at `vnw` = 0.1 V, 0.2 V below `vdd` |

The inverter has 180 transistors with its dummy columns. At the switching point it carries 54.8 nA of short-circuit current, and its switching point lies -0.139 mV from VDD/2. The nfet unit keeps W = 6 um because the whole columns already centre it within 0.5 mV.

Both column counts are rounded to even numbers. The common-centroid pair of Inv1 and Inv2 places each matrix's columns in mirror pairs about the centre, and an odd count leaves the two inverters' centroids apart by a fraction of a column pitch that no arrangement on one pitch can close. The study also runs the inverter with the nearest whole counts, 106 and 71 columns. Rounding to 70 pfet columns moves the switching point by -0.257 mV, from +0.117 to -0.139 mV, and lowers gmn + gmp from the columns by 0.60%.

The layout folds these columns into rows without changing either count. `matched_inverter` takes 10 nfet rows of 10 or 11 columns and 6 pfet rows of 11 or 12. The pair `inverter_pair` takes 11 nfet and 7 pfet rows, each holding as many columns of Inv1 as of Inv2 in mirror pairs, 8 or 10 nfet columns and 10 pfet columns of each inverter in a row. Rows of unequal length keep both centroids together, so 106 and 70 split as they are, and neither the switching point nor Gm moves with the folding.

The well voltages sit a third of the way short of the end of their range, so a bias loop can later move them either way. Forward bias costs little here. Raising the nfet's forward bias from 0 to 0.3 V multiplies its current per um by 8 to 11. In the sweep it lowers the gain from the columns by at most 0.5 dB, and that of the inverter runs by at most 0.6 dB.

## Budgets

Each budget is checked on the schematic before any layout is drawn. The sizing meets all seven.

| Budget | Limit | This sizing | Verdict |
|---|---|---|---|
| Inverter gain | at least 34 dB | 37.12 dB | met |
| nfet gate area per matrix | at least 5 um2 | 2544 um2 | met |
| pfet gate area per matrix | at least 15 um2 | 1680 um2 | met |
| Unity-gain frequency with the 10 pF loads | at least 10 kHz | 13.18 kHz | met |
| Feedthrough zero gm/(2 pi Cgd) | at least 100 kHz | 1.96 MHz | met |
| Flicker corner of the input-referred noise | under 3 kHz | 3.4 Hz | met |
| Transistors per inverter | at most 250 | 180 | met |

The unity-gain frequency lies closest to its limit, 32% above it. Each output of the OTA carries 26.1 pF of device capacitance besides its 10 pF load, almost all of it the gates of two inverters. The gain was given more margin than the unity-gain frequency, since the `gain` row must hold at every corner while the unity-gain budget is judged at tt alone.

## What the inverter gives the OTA

The study also ran the six-inverter OTA as a schematic, wired as Figure 9 of A Calibration-Less CMOS Nauta OTA Topology at Ultra-Low Voltage and Ultra-Low Power, section 3.1, with ideal 10 pF loads and ideal well sources in its testbench. These figures are a forecast at tt and 27 C. The specification's rows are judged later, after extraction of the OTA's layout.

| Figure | Six-inverter OTA, schematic | Row or budget |
|---|---|---|
| Gm | 2.987 uS | `gm_typical`, 1.5 to 4 uS |
| DC gain | 27.60 dB | `gain_typical`, at least 24 dB |
| Unity-gain frequency | 13.23 kHz | budget, at least 10 kHz |
| Input-referred noise at 10 kHz | 173.6 nV/rtHz | `noise`, at most 250 nV/rtHz |
| Supply power | 98.6 nW | `power_typical`, at most 200 nW |
| Offset sigma, Pelgrom estimate over six inverters | 0.315 mV | `offset_sigma`, at most 8 mV |
| Transistors | 1080 | budget, at most 1,500 after extraction |

The forward-biased junctions draw 1.69 nA from the p-well source and 0.19 nA from the n-well source of the whole OTA. Whatever generates `vpw` and `vnw` must supply that current.

## The wells of Inv3 and Inv6

The report "Cold points, gain margin and the bias generator's proposal", from `python3 study/cold_points.py` at commit 79b71a1 on 2026-12-24, keeps this inverter and its unit, folded as the layout draws it, and gives Inv3 and Inv6 a well pair of their own, `vpwx` and `vnwx`, 0.5 mV forward of `vpw` and `vnw`. At the wells that the report finds for each point, which the bias generator is to supply, that offset keeps the worst of 40 mismatch samples at least 1 dB above the `gain` row at all 15 points. It does not hold at this chapter's fixed wells. Held at every point with no offset, they leave the schematic OTA under the `gain` row at 9 of 15 points even without mismatch, and under 0 dB at sf at -20 C and fs at 85 C ("Range budget of the OTA's bias", section "At the sizing's wells", from `python3 study/bias_range.py` at commit fb073af). The OTA in the table below is from the cold-point runs, with six extracted inverters and the outputs held at VDD/2, at tt and 27 C.

| Figure | Without the offset | With 0.5 mV |
|---|---|---|
| DC gain, no mismatch | 27.58 dB | 28.41 dB |
| DC gain, worst of 40 samples | 26.26 dB | 26.96 dB |
| Margin of Inv3 and Inv6 to the latch point, no mismatch | 4.24% | 3.84% |
| Margin, least of 40 samples | 3.57% | 3.17% |

The sizing study, its testbenches and `cells.py` are unchanged, since the cell is the same and only the OTA's well nets split. The OTA's schematic and layout take the two extra ports.

## How the sweep was run

Every inverter of the sweep is centred by construction. At the switching point VDD/2, the nfet and the pfet each see 0.15 V from gate to source and from drain to source, so the inverter is centred when both columns carry the same current. The study therefore measures one column of each kind at VGS = VDS = 0.15 V, from the library's matrix writer, and takes per um of width its current, gm, gds, and its gate, drain and gate-drain capacitance. The two capacitances come from the imaginary part of the terminal currents at 10 Hz.

From two columns it then works out the inverter without another run.

- The width ratio of a centred inverter is the ratio of the columns' currents per um.
- The gain is (gmn + gmp) / (gdsn + gdsp) at equal currents, independent of the inverter's size.
- The size for Gm = gmn + gmp = 3 uS, near the middle of the `gm_typical` row, gives the columns, the transistor count and the gate areas.
- The mismatch estimate refers each matrix's threshold sigma, the kit's coefficient over the root of its gate area, to the input through its share of gm. The coefficients are read from the kit's model files, 5.456 mV um for `nfet_01v8_lvt` and 10.89 mV um for `pfet_01v8_lvt`. The OTA's offset sigma is that of one inverter times the root of six, since all six inverters' errors add at the outputs.
- Each output of the OTA carries two inverter gates and three inverter drains, which with the 10 pF load set the unity-gain frequency.

Each sweep point also runs a small inverter of whole columns whose ratio lies nearest the centred one. That run gives the switching point, the gain from `.tf` and the input-referred noise from 1 Hz to 1 MHz. The flicker corner is where the noise density is the square root of two times its white floor, and the floor is the flattest part of the spectrum, because the gate-drain feedthrough lowers the input-referred density above a few tens of kHz.

## What the sweep shows

The section "Centred inverters" of "Inverter sizing sweep" sweeps the unit L (0.5, 1, 2 and 4 um), the series count (1, 2 and 4) and the nfet's forward bias (0, 0.1, 0.2 and 0.3 V), with both devices sharing unit L and series count and the pfet's n-well at `vdd`. None of its 48 points meets every budget. Short effective lengths miss the gain, and long ones need more than 250 transistors and put so much gate capacitance on the outputs that the unity-gain frequency falls under 10 kHz.

- The gain follows the effective length, not how it is split. At 0 V, one 2 um unit gives 33.8 dB and four 0.5 um units in series give 33.3 dB, while one 4 um unit gives 37.4 dB against 37.7 dB for two 2 um units. Series units therefore buy no gain on these devices and cost transistors in proportion.
- Forward bias of the nfet alone is not enough with the pfet's n-well at `vdd`. At 0.3 V every point still misses the gain, the transistor count or both, and the closest, one 2 um unit, reaches 33.6 dB with 232 transistors.
- The flicker corner stays under 100 Hz at every point. The white floor of weak inversion at these currents is high and the gates are large, so the flicker noise shows only at the lowest frequencies.

Its section "Pairs with both wells forward-biased" pairs every nfet column with every pfet column at equal forward bias of 0.2 V and of 0.3 V. Of those pairs, 27 meet every budget. At 0.2 V the chosen pair has the most gain, 37.1 dB, and the least unity-gain frequency. The pair of a 2 um nfet unit with a 4 um pfet unit reaches 35.5 dB and 18.1 kHz, with 160 transistors, and was the alternative.

## Against the plan's sweep

The device table and the two sweeps of "ilistack architecture", section "Primitives", were rerun with this project's writer as check points. The section "Plan check points" of "Inverter sizing sweep" gives each of their figures beside this run's and beside this run's with the junction areas left out of the netlist. Figures that differ by more than 20% are these.

| Figure | ilistack architecture | This run | Why |
|---|---|---|---|
| pfet 1/0.5 um, drain current | 4.71 nA | 3.55 nA | not found |
| pfet 1/0.35 um, drain current | 26.6 nA | 18.5 nA | not found |
| nfet 2 x 2 um at 0.3 V, current per um (1 um units) | 58.9 pA | 92.2 pA | junction areas, see below |
| Gain of the three first-sweep rows with the nfet at 0.3 V | 33.5 to 35.3 dB | 35.7 to 39.1 dB | junction areas, see below |
| pfet 2 x 4 um at 0.2 and 0.3 V, current per um (2 um units) | 84 and 181 pA | 110 and 243 pA | not found. Without junction areas this run gives 110 and 230 pA |
| pfet columns of those rows at 45 nA | 134 and 62 | 204 and 93 | the rows are not consistent. Their gate areas use 268 and 124 columns, twice their column counts |
| nfet 2 x 2 um at 0.3 V, current per um (2 um units) | 86.6 pA | 106 pA | junction areas, see below |

Those figures match this run's with the junction areas left out of the netlist, since they came from bare kit devices without junction areas. Without them, the model's junction current under 0.3 V of forward bias is about eight times that with the drawn areas. The 1 x 2 um nfet column in 1 um units draws 80.1 pA per um of body current without them and 10.2 pA per um with them. A series column changes most, since that current enters its inner node. Left out, the junction areas give back 58.86 pA per um and 33.46 dB for the 2 x 2 um nfet with the 1 x 4 um pfet, against the earlier 58.9 pA and 33.7 dB. A single unit hardly changes, 177.4 against 176.6 pA per um, yet its row with the 1 x 8 um pfet still reads 35.1 dB without junctions against the earlier 33.5 dB, a difference this study leaves unexplained. This study keeps the junction areas, as the layout draws them.

## Second calculations

Each kind of figure that `signoff` does not simulate again is compared at one point with a second calculation, in `tests/test_sizing_study.py`.

| Figure | Second calculation | Bound | Test |
|---|---|---|---|
| Gain from the columns | `.tf` on a drawn inverter of whole columns at the chosen unit sizes and biases | 5% | `test_gain_from_the_columns_matches_an_inverter_run` |
| Current per um | the same inverter's supply current, and the 18.6 pA of "ilistack architecture", section "Primitives", for a lone 1/2 um nfet | 5% and 15% | `test_current_per_um_matches_the_inverter_current`, `test_current_per_um_matches_the_plan_device_figure` |
| Body current per um | the well currents of the OTA run, six inverters of the chosen columns | 5% | `test_body_current_per_um_matches_the_ota_well_currents` |
| Capacitance per um | the charge that a 1 mV step of the gate, then of the drain, moves in a transient run | 5% | `test_capacitance_per_um_matches_the_charge_of_a_step` |
| Mismatch estimate | 40 mismatch samples of the switching point of a two-by-two-column inverter, seeds 1 to 40 | 35% | `test_mismatch_estimate_matches_monte_carlo` |

The study repeats two of them at the chosen size. The 40 mismatch samples of the chosen inverter give a sigma of 0.128 mV against the estimate of 0.129 mV, and the OTA run's unity-gain frequency, 13.23 kHz, puts 25.9 pF on each output against the columns' 26.1 pF.

## What this chapter leaves open

Every figure here is at tt and 27 C. The other corners and temperatures belong to the bias study, which must also generate `vpw` and `vnw`. In this chapter and in the testbenches they come from ideal sources.
