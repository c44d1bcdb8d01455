# ilistack

ilistack draws SKY130 layout primitives for inverter-based analog circuits that run from supplies under 0.5 V. You describe a cell by its parameters in Python, and one build gives you its Magic layout, its GDS, its schematic netlist and its testbenches. `signoff` then judges the result.

## The design

The first primitive is the matrix transistor. It places m columns in parallel, and each column holds p units of W x L in series that share their diffusion. A dummy column at each end has its gates and diffusion tied to the bulk, and the whole matrix sits inside its guard ring. Units in series give a long effective length, and so a high output resistance.

A long matrix folds into rows. With `rows` greater than 1, the columns split into that many rows, the larger counts in the middle rows, and each row is centred on the widest. Every row has a dummy column at each end, and a contacted tap strip runs between two rows, joined to the ring at both ends, so that each row sits in a hole of its own in the ring and its diffusion stays near a tap. Three metal 2 trunks at the matrix's centre join the rows' gate buses, sources and drains, in the order gate, source, drain from left to right, which is the order of a matched inverter's own trunks. A row count that would leave a row without an active column is refused.

Every point of a matrix's diffusion lies within 14 um of a tap contact, 1 um inside the kit's latch-up rules LU.2 and LU.3. Where the columns are too tall for the ring's top and bottom sides to reach their middle, the matrix splits its columns into groups and draws a contacted tap strip between each two groups, tied to the ring on li. Each group has its own gate comb, and the metal 1 gate bus and the source and drain stripes run across the strips. The ring stays one closed ring, with one dummy column at each end of the whole array. The columns beside a strip see other neighbours than the rest, but every copy of one size is drawn alike, so two matrices of the same size still match. A unit too wide for any strip to reach its middle, in a column too tall for the ring to reach it, is refused, and the error gives the widest W and the tallest column that would do.

The second primitive is the matched inverter. It joins one `nfet_01v8_lvt` matrix and one `pfet_01v8_lvt` matrix, with a p-tap ring around the nfet and an n-tap ring in n-well around the pfet. You size the two matrices, and no pfet gate may be shorter than 0.35 um. The OTA's `matched_inverter` is sized so that its self-biased switching point sits at VDD/2, while the inverters of the size list cover the layout rules and are not centred.

`ilistack.primitives.inverter.folded(inverter)` returns the inverter with both matrices folded into the rows that make the cell near square. Among the row counts whose cell lies within an aspect ratio of 1.2, it takes the one of least area. The OTA's `matched_inverter` carries the rows it picks, 10 for the nfet and 6 for the pfet.

An inverter drawn with `body_bias=True` takes both wells as ports, so that they can be forward-biased. The nfet matrix then sits in a p-well isolated by deep n-well, and its p-tap ring is the net `vpw`. An n-well ring over the deep n-well's edge carries an n-tap ring on `vdd`. The pfet's n-tap ring is the net `vnw`, and its n-well keeps the 4.5 um of nwell.7 from the deep n-well. A p-tap ring on `vss` around the whole cell ties the substrate, and keeps half of dnwell.3 from the deep n-well to the cell's edge, so that two such cells can share one side of it.

The third primitive is the common-centroid inverter pair, which the OTA uses for Inv1 and Inv2. It takes two equal matched inverters and draws both of their nfet matrices as one matrix and both of their pfet matrices as another, one row each unless folded, with one dummy column at each end of each row and the rings around the whole. The columns alternate between the two inverters, in groups of at most `interleave` columns, and the right half of each row mirrors the left. Each inverter's columns therefore come in mirror pairs about the row's axis, and the centroids of the two inverters' gate areas coincide in x and in y. A contacted tap strip separates each two groups. Each group's drain and gate reach their inverter's metal 3 buses on metal 2, and the buses of each net are joined at both ends of the cell, outside the rings. Both inverters need an even number of columns in each matrix, which the sizing report keeps.

A pair folds in two dimensions with `fold`, the rows of its nfet and its pfet matrix. Each row holds as many columns of one inverter as of the other, an even number of each, in mirror pairs about its axis, and the owners swap from one row to the next, as in rows of ABBA over BAAB. The centroids therefore meet in x within each row and in y over the rows. Two metal 3 tracks for each inverter's drains lie above each row and two for its gates below it, and the tracks of each net join at both ends of the cell. Each row's source reaches its rail on a metal 2 trunk at the outer dummy columns. `ilistack.primitives.pair.folded_pair(pair)` picks the near-square fold as `folded()` does, and `inverter_pair` carries the fold it picks, 11 nfet and 7 pfet rows.

The guard ring is a primitive of its own. It draws a closed p-tap ring, or an n-tap ring in n-well, at a width that you give, with li and metal 1 over the whole ring and contacts on all four sides. The ring encloses one unit transistor of the smallest W and L, with its dummies, in a box of at least the size you give. A p-tap ring is the body of an nfet unit. An n-tap ring is the body of a pfet unit in the n-well that fills the box, or, given an nfet, it guards an nfet in a p-tap ring of its own inside a hole of the n-well. The box grows by less than half a contact pitch on each side so that each side holds whole contacts. Every ring of the other primitives is drawn by the same ring writer. A ring alone holds no device, and `signoff` refuses a cell without one, so each ring cell carries its unit.

The `cap_mim_m3_1` array places rows x columns of equal MiM units at one pitch, with a ring of dummy units of the same size on every edge. The bottom plates share one metal 3 sheet and the active top plates one metal 4 sheet. Both plates of each dummy sit on `bot`. The metal 4 ring that ties the dummies' top plates down closes around the top-plate sheet, so you reach `top` from metal 5 through via 4. The study `study/mim_capacitance.md` sizes `mim_load`, the OTA's 10 pF load.

The `res_xhigh_po` segment draws one straight resistor body of one of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um) between two contacted heads, inside a p-tap ring that ties its body terminal. The study `study/xhigh_po_resistance.md` compares its resistance with the kit's sheet and head resistance.

| Cell | Contents | Ports (SPICE order) |
|---|---|---|
| `inverter_nmatrix` | `nfet_01v8_lvt` matrix inside its p-tap guard ring | `d g s b` |
| `inverter_pmatrix` | `pfet_01v8_lvt` matrix inside its n-tap ring in n-well | `d g s b` |
| `matched_inverter` | one `inverter_nmatrix` and one `inverter_pmatrix`, each folded, wired, with forward-biased wells | `a y vdd vss vpw vnw` |
| `inverter_pair` | two copies of `matched_inverter` about a common centroid in two dimensions, Inv1 from `a1` to `y1` and Inv2 from `a2` to `y2` | `a1 y1 a2 y2 vdd vss vpw vnw` |
| `mim_load` | 8 x 8 `cap_mim_m3_1` units of 8.7 x 8.7 um in a ring of dummies, 10.03 pF by the kit's model | `top bot` |
| `xhigh_po_wW_lL` | one `res_xhigh_po` segment of width W and body length L | `p n b` |
| `ring_*` | a guard ring, its net `b`, around one unit transistor | `d g s b`, or `d g s sub b` where an nfet sits in its own p-tap ring `sub` inside an n-well ring |

In the inverter, both matrices connect `d` to `y` and `g` to `a`. The nfet matrix connects `s` to `vss` and `b` to `vpw`, and the pfet matrix connects `s` to `vdd` and `b` to `vnw`. A plain inverter, drawn with `body_bias=False`, has the ports `a y vdd vss` and ties each matrix's `b` to its `s`. The size list's inverters and pairs are plain, except `inv_bias_n20x10_p24x10` and `pair_bias_n20x10_p24x10`, which are body-biased.

The OTA's inverter comes from the sizing report `doc/sizing.md`, which sizes it for gmn + gmp = 3 uS at tt and 27 C, near the middle of the `gm_typical` row, and holds it against the project's budgets. `python3 study/sizing.py` repeats its sweep of 251 ngspice runs, reading its testbench decks from `study/benches/`, and rewrites `study/sizing.md` and `study/sizing.json`.

| Matrix | Columns x series | Rows | Unit W / L (um) | Gate area (um2) | Well |
|---|---|---|---|---|---|
| `inverter_nmatrix` | 106 x 1 | 10 | 6 / 4 | 2544 | p-well 0.2 V above `vss` |
| `inverter_pmatrix` | 70 x 1 | 6 | 6 / 4 | 1680 | n-well 0.2 V below `vdd` |

The OTA's two cells are folded near square. `python3 study/folding.py` builds `matched_inverter` beside the same inverter in one row, extracts both with `signoff extract` and runs their switching point, and writes `study/folding.md`. The inverter figures below are from its run at commit 9590c68 on 2026-12-24. The pair's are read from the GDS that the layout writer drew at ba35d12 (one row) and at fb073af (folded), and its centroids from `python3 -m ilistack.centroid` on the folded GDS.

| Cell | Rows, nfet and pfet | Width x height (um) | Area (um2) | Aspect ratio |
|---|---|---|---|---|
| `matched_inverter`, one row | 1 and 1 | 689.14 x 25.80 | 17,780 | 26.7 |
| `matched_inverter`, folded | 10 and 6 | 93.80 x 107.74 | 10,106 | 1.15 |
| `inverter_pair`, one row | 1 and 1 | 1,487.38 x 28.11 | 41,810 | 52.9 |
| `inverter_pair`, folded | 11 and 7 | 162.40 x 154.25 | 25,050 | 1.05 |

Folding costs wiring. The extracted capacitance of the inverter's nets, wiring alone, grows as this table gives, while its devices and their junctions stay the same. The gate centroids of the folded pair's two inverters lie 0.00 nm apart in x and in y, as the centroid check prints them.

| Figure of `matched_inverter` | One row | Folded |
|---|---|---|
| Input `a`, extracted wiring capacitance | 426.6 fF | 481.7 fF |
| Output `y`, extracted wiring capacitance | 266.3 fF | 310.2 fF |
| Switching point from VDD/2, tt and 27 C | -0.139 mV | -0.139 mV |

The testbench `xschem/vsp.sch` holds `vpw` at 0.2 V and `vnw` at 0.2 V below `vdd` with ideal sources. In it, the extracted inverter's switching point lies 0.139 mV below VDD/2 at tt and 27 C, which is the `switching_point` row of `signoff run signoff/primitives.toml` on 2026-12-24, run by `make` after the pfet matrix went to 70 columns. Until a bias generator is built, whatever drives the OTA must supply the wells. The six inverters of the OTA draw 1.7 nA from the p-well source through their forward-biased junctions.

Beside the OTA's own cells, `ilistack/cells.py` holds a size list, which `make` signs off with them in `signoff run signoff/primitives.toml`. That run ended in `SIGNOFF PASS` on 2026-12-24 at 74485a1, with the folded cells. Its 21 matrices and inverters cover each L bin and each W bin of the kit's `nfet_01v8_lvt` and `pfet_01v8_lvt` models, one column, one series unit, the shortest and longest L, the narrowest and widest W, an nfet and a pfet array with inner tap strips, inverters whose pfet matrix is a single column of W = 0.42 um, and a body-biased inverter whose inner tap strips lie in deep n-well, where Magic's tap reach is 14.075 um. Two more pairs draw a plain pair of single-column groups and a body-biased pair of tall columns in groups of up to four. Four folded cells take an nfet and a pfet matrix in 3 rows, an inverter folded into 3 and 2 rows, and a pair of series units folded into 2 rows of each device. Four MiM arrays take the smallest and the largest unit, a tall unit and a wide one, six segments take each of the kit's resistor widths and the shortest body, and three guard rings, each around one unit transistor, take both tap types, an n-well with a hole and one without, and a ring 1 um wide.

A Nauta OTA at 0.3 V follows, built from six identical matched inverters. It is the Gm-C integrator of a continuous-time delta-sigma modulator, with `inverter_pair` as its Inv1 and Inv2 and `mim_load` on each output.

The OTA's schematic `xschem/nauta_ota.sch` wires the six inverters as Figure 9 of A Calibration-Less CMOS Nauta OTA Topology at Ultra-Low Voltage and Ultra-Low Power, section 3.1. Inv1 and Inv2 are one instance of `inverter_pair`, so that the schematic holds the pair's own dummy columns, which differ in number from two separate inverters'. Inv3 to Inv6 are instances of `matched_inverter`, and each output carries one `mim_load` to `vss`. `make netlist` writes it to `build/netlist/nauta_ota.spice`, and `xschem/nauta_ota.sym` is its symbol for the testbenches.

| Port | Direction | Net |
|---|---|---|
| `inp`, `inn` | in | the inputs, of Inv1 and of Inv2 |
| `outp`, `outn` | out | the outputs, Inv2's and Inv1's, each with its 10 pF load |
| `vdd`, `vss` | supply | the 0.3 V supply and ground |
| `vpw`, `vnw` | supply | the p-well and n-well of Inv1, Inv2, Inv4 and Inv5 |
| `vpwx`, `vnwx` | supply | the p-well and n-well of Inv3 and Inv6, whose cross-coupling the study of the cold points offsets forward by 0.5 mV. Hold the offset between 0.5 and 2 mV, the range that the study's mismatch samples allow at its wells. Further forward, Inv3 and Inv6 can latch the outputs |

### The OTA's layout

`ilistack.ota.NautaOta` draws the block whole from the folded cells, and `make layout` writes `build/gds/nauta_ota.gds`. The pair stands on the block's vertical axis. Inv4 stands under Inv6 in a column on its left, the two sharing one side of their substrate ring, and Inv5 and Inv3 mirror them on its right. Each output's `mim_load` lies below its half of the block.

- **Outputs.** On each side, three metal 3 stubs join the inverters' `a` and `y` trunks to the pair's end trunks. The pair's own tracks carry each output across the block, so no output wire crosses the axis at the top level. Each output climbs to metal 5 in the gap beside the pair and comes down onto its load's top plate.
- **Supplies and wells.** `vdd`, `vss`, `vpw`, `vnw`, `vpwx` and `vnwx` run on metal 4 lines across the whole width, each dropped onto its rings through a stack of vias. The pair's n-well lies level with no other n-well of its net, so a metal 3 spine at each edge joins its line to the inverters'. Metal 1 straps close the substrate between each inverter and the pair, and each load's bottom plate ties to the substrate ring of the inverter above it.
- **Symmetry.** The block is mirror symmetric about its axis, but for 12 via 2 cuts where the stubs meet the pair's end trunks. The pair keeps its own mirror symmetry, with each inverter's columns mirrored onto themselves, so its end trunks carry `y1` and `y2` in the same order on both sides. Inside the pair, the two inverters' tracks swap places from one gap between rows to the next, so that each output runs beside the other inverter's input in half of the gaps.

The figures below come from the GDS that `make layout` drew at commit 3eb9a1e on 2026-12-25 and from the extraction of `signoff run signoff/nauta_ota.toml` at that commit, whose times the section on run time gives.

| Figure | Value |
|---|---|
| Width x height | 354.16 x 312.49 um |
| Area, as `signoff` reports it | 110,670 um2 |
| Aspect ratio | 1.13 |
| Transistors, extracted | 1,220, of at most 1,500 |
| MiM units, extracted | 200, of which 72 dummies |
| Extracted wiring capacitance, whole block | 18,471 fF |

`tests/test_ota_layout.py` builds the block and reads its GDS. It checks the aspect ratio, the mirror symmetry of every layer with those 12 cuts as the only difference, that every diffusion island lies in a closed ring of its body's tap, and that every port is labelled in the top cell. `NautaOta` also takes an inverter of its own for Inv3 and Inv6, which the planted fault `oversized_inv3_inv6` uses.

### Testbenches

The testbench `xschem/op.sch` runs the OTA's operating point with both inputs at VDD/2 and the outputs free, so that Inv4 and Inv5 self-bias them. It holds `vpw` at 0.2 V and `vnw` at 0.2 V below `vdd`, the wells of the sizing report, and `vpwx` and `vnwx` 0.5 mV forward of them. It prints `power_nw`, the power in nW that the supply, the four well sources and the two input sources deliver together. The n-well sources sink the pfets' junction current, so their share counts against the sum.

`tests/test_op_bench.py` runs that deck on the schematic at tt and 27 C and holds its power within 10% of a hand figure, `ilistack.power.hand_power_nw()`. The hand figure takes six times one inverter's short-circuit current at its switching point, from `study/sizing.json`, times `vdd`, adds the power that the p-well source delivers and takes off what the n-well source sinks. A 10% bound catches one inverter too many or too few as well as a factor of 2. In the run `python3 -m pytest -q -s tests/test_op_bench.py` at commit fbb6d35 on 2026-12-25, the deck gave 99.01 nW against 98.88 nW by hand.

Each output's capacitance sets the integrator's unity-gain frequency. `python3 study/ota_capacitance.py` builds the OTA, extracts it with `signoff extract` and runs the extracted netlist at tt and 27 C with the op testbench's sources. It holds both outputs at the voltages of the free operating point, drives one of them with AC, and reads that output's capacitance from its source's quadrature current at 1 kHz, and again at 10 kHz. It compares the result with a hand sum of the kit's model of `mim_load`, the two gates and three drains of the sizing report and Magic's wiring capacitors on the net, and writes `study/ota_capacitance.md`. The simulated total falls about 5% short of the hand sum, because the self-biased inverter on each output, Inv4 on `outn` and Inv5 on `outp`, has its gate and drain both there, so its gate-drain transcapacitances draw no current from the output. The study measures them on one unit of each of its matrices, and holds the total within 1% of the hand sum less them and within 0.90 to 1.02 of the plain hand sum. `tests/test_ota_capacitance.py` repeats the whole comparison on a fresh build and extraction in about 25 s. In the run `python3 study/ota_capacitance.py` at commit 3b099bc on 2026-12-25, the outputs gave these figures, in pF.

| Figure | `outn` | `outp` |
|---|---|---|
| Wiring, Magic's `Cw` capacitors on the net | 2.887 | 2.849 |
| Hand sum of the load, the devices and the wiring | 38.971 | 38.933 |
| Simulated total | 36.897 | 36.859 |
| Simulated total over hand sum | 0.9468 | 0.9467 |
| Gate-drain transcapacitances of Inv4 or Inv5 | 2.074 | 2.074 |
| Simulated total over hand sum less them | 1.0000 | 1.0000 |

The two outputs differ by 37.6 fF, all of it wiring, and 34.9 fF of that is the outputs' coupling to the two inputs.

## Design equations

`ilistack/equations.py` holds the thesis's weak-inversion models of the inverter and the Nauta OTA, from A Calibration-Less CMOS Nauta OTA Topology at Ultra-Low Voltage and Ultra-Low Power, sections 2.1 and 3.1 and Appendix A. Each function takes slope factors, currents in A, conductances in S, voltages in V and the temperature in degrees C, and none runs a simulator. A value that is not a finite number, or a current, conductance or slope factor that is not positive, raises a `ValueError`.

| Function | Equation | Returns |
|---|---|---|
| `slope_factor(current, gm, temperature)` | (B.1) | n = I / (gm kT/q) |
| `short_circuit_current(zero_gate_current, vsp, n, temperature)` | (2.4) | I_SC from one device's current at no gate-source voltage |
| `inverter_output_current(vi, vsp, isc, n_p, n_n, temperature)` | (2.5) | I_p - I_n, out of the output |
| `ota_output_current(vid, isc, n_p, n_n, temperature)` | (3.2) | the differential output current, with the sign of `vid` |
| `ota_gm(isc, n_p, n_n, temperature)` | (3.4) | Gm at Vid = 0 |
| `ota_gain(gm_p, gm_n, go_p, go_n)` | (3.6) | the DC gain in V/V, a third of one inverter's |
| `hd3(peak, n_p, n_n, temperature)` | (3.12b) | the third harmonic of the output current over its fundamental, as a fraction |
| `cmrr(offset, n_p, n_n, temperature)` | (3.13) | the CMRR in V/V for an input offset |
| `psrr(offset, n_p, n_n, temperature)` | (3.14) | the PSRR in V/V for an input offset |

```python
from ilistack import equations

gm = equations.ota_gm(isc=54.7e-9, n_p=1.67, n_n=1.23, temperature=27)
```

`python3 study/equations.py` compares each equation with ngspice on the OTA's matched inverter and on the six-inverter OTA at tt and 27 C. It reads the slope factors, I_SC and the conductances from one ngspice operating point, runs the same netlists' sweeps and transients, and rewrites `study/equations.md` and `study/equations.json`. The report gives each comparison with its run. `tests/test_equation_comparison.py` repeats every run but the two at the thesis's 18.8 mV peak, and holds each ratio within its bound. The planted fault `doubled_gm` of `signoff/primitives.toml` checks that the test catches a wrong Gm. Where an equation misses its bound, its test stays in as a listed miss with a row of its own in `signoff/pending`, under the key that `MISS_KEYS` in `study/equations.py` gives it.

## Switching-point study

`python3 study/switching_point.py` repeats the thesis's comparison of matrix transistors with equivalent single devices (A Calibration-Less CMOS Nauta OTA Topology at Ultra-Low Voltage and Ultra-Low Power, section 2.2, Tables 2 to 6) on SKY130 at 0.3 V. Its self-biased inverters hold 1x1 to 8x8 matrices of 2/2.5 um `nfet_01v8_lvt` units, three matrices in parallel, against one matrix of 1.2/2.5 um `pfet_01v8_lvt` units. Each equivalent is one device of m W by m L. The study gives the gain at the switching point and the switching point over 1,000 mismatch samples, the five corners, three supplies and five temperatures. It makes 8,096 ngspice runs, one for each sample. It rewrites `study/switching_point.md` and `study/switching_point.json`, and `python3 study/switching_point.py --report-only` writes the report again from the JSON file. `tests/test_switching_point.py` runs a short form with 40 samples of the 1x1 and 8x8 inverters. It holds their sigma to a Pelgrom calculation from the kit's mismatch coefficients and the 1x1 gain to a second simulation, a step of the input.

The 8x8 inverters of the run `python3 study/switching_point.py --workers 3` at commit 96d5c38 on 2026-12-24 read as follows, at tt and 27 C.

| Inverter | Gain at the switching point | Mean switching point | Sigma | Pelgrom sigma |
|---|---|---|---|---|
| 8x8 matrix | 86.38 V/V | 148.09 mV | 0.355 mV | 0.360 mV |
| 8x8 equivalent | 94.47 V/V | 115.81 mV | 0.336 mV | 0.357 mV |

The study bears on the OTA's sizing (`doc/sizing.md`) in these ways. Each row cites the same run.

| What the study shows | What the OTA's inverter takes from it |
|---|---|
| A matrix of identical units keeps its mean switching point within 2 mV of VDD/2 from 1x1 to 8x8, while the 8x8 equivalent sits 34.2 mV below it. | The OTA's inverter sets its nfet-to-pfet ratio by counts of one 6/4 um unit (106 and 70 columns). Scale it by changing the counts, never by widening or lengthening the unit of one device alone. |
| Series units buy no gain. The matrix's gain is largest at 4x4, 91.5 V/V, and the 8x8 equivalent gains 1.094 times as much as the 8x8 matrix. | The OTA's inverter takes its gain from one long unit in each column (series count 1), as the sizing sweep found too. |
| The sigma of every inverter lies within 0.93 to 0.99 of the Pelgrom figure, and a matrix and its equivalent of the same gate area differ by at most 5.9%. | The gate-area budgets of the sizing report hold whether the area is drawn as a matrix or as one device. |
| At every size the matrix's switching point sits at 65 to 69 mV at `sf` and at 230.5 to 230.7 mV at `fs`, and from -20 to 85 C the 1x1 inverter's rises by 20.9 mV. | The matrix does not centre the switching point over process or temperature. The bias study must. |

## Bias range study

`python3 study/bias_range.py` measures what the wells of the OTA's inverter can give at each of the 15 points of the binding rows, before any bias circuit is drawn. It extracts `matched_inverter` with `signoff extract`, sweeps one unit of each device against its well, and searches the wells that bring the replica's channel current back to its value at tt and 27 C with its switching point at VDD/2. It searches three ranges and then runs the replica, the six-inverter OTA and a beta-multiplier reference at each range's wells. The run makes 135 ngspice runs. It rewrites `study/bias_range.md`, `study/bias_range.json` and the reference's netlist `study/beta_reference.spice`, and `python3 study/bias_range.py --report-only` writes the report again from the JSON file. `tests/test_bias_range.py` reruns tt at 27 C and fs at 85 C and holds them to the committed figures.

The run at commit fb073af on 2026-12-24, on the folded inverter, reads as follows. Each count is of 15 points, on the schematic OTA with ideal 10 pF loads.

| Wells | `vpw` (V) | `vnw` (V) | Points where the current is restored | Points that meet all five every-point rows |
|---|---|---|---|---|
| the sizing's | 0.2 | 0.1 | not searched | 1 |
| within the rails | 0 to 0.3 | 0 to 0.3 | 1 | 6 |
| forward bias | 0 to 0.45 | -0.15 to 0.3 | 3 | 8 |
| pumped rails | -0.3 to 0.3 | 0 to 1.2 | 7 | 9 |

The replica's current spreads 3199 to 1 between sf at -20 C and fs at 85 C with the sizing's wells. To restore it at every point, `vpw` must span -0.255 to 0.513 V and `vnw` -0.470 to 1.190 V, so the wells alone cannot close the corners within the ranges searched. No range meets all five rows at ss or sf at -20 C, and no range follows the reference at every point.

## Cold points study

`python3 study/cold_points.py` takes the range budget's search a step further. It adds the wells' own diodes to the replica and the OTA, with areas read from the built `matched_inverter`, and limits each well's forward bias to where its junctions carry 10% of the target current at each temperature. It searches the wells again between that limit and the pumped rails, runs the replica and the OTA of six extracted inverters at every point, and runs the OTA's gain and its margin to the latch point over 40 mismatch samples, also with Inv3's and Inv6's wells offset forward. For each point left open it gives the column multiples that would close it and what they cost, and it ends with the proposal for the bias generator `well_bias`. It builds and extracts the inverter itself, as the range budget does. The run rewrites `study/cold_points.md` and `study/cold_points.json`, and `python3 study/cold_points.py --report-only` writes the report again from the JSON file. `tests/test_cold_points.py` reruns the forward limit and the search at tt and 27 C and at sf and -20 C and holds them to the committed figures.

The run at commit 79b71a1 on 2026-12-24, on the folded inverter, made 2,560 ngspice runs on six workers. Its main figures are these.

| Figure | Result |
|---|---|
| Forward limit of the p-well at -20, 27 and 85 C | 0.4394, 0.2927 and 0.1167 V |
| Forward limit of the n-well at -20, 27 and 85 C | 0.5375, 0.3969 and 0.2187 V |
| Points where the current is restored | 9 of 15 |
| Points that meet all five every-point rows | 12 of 15 |
| Worst of 40 samples, least over the points | 24.89 dB at sf at 85 C, 25.34 dB with Inv3's and Inv6's wells 0.5 mV forward |
| Least margin to the latch point | 3.14% at fs at -20 C, 2.64% with the 0.5 mV offset |
| Generator's estimated power at tt and 27 C | 10.8 nW, against 14.8 nW allowed |

The points left open are ss and sf at -20 C and at 27 C, and fs at -20 C and at 27 C. At sf at -20 C even 32 times the pfet's columns leave its junctions at 25 nA, far over the 5.47 nA limit.

## How a cell is made

Data moves in one direction. The layout writer turns a cell's parameters into rectangles on named layers on the 5 nm grid, and renders them through a jinja2 template into a Magic Tcl script. Magic runs the script in batch and writes `build/mag/CELL.mag` and `build/gds/CELL.gds`.

The schematic is written apart from the layout. `ilistack.schematic` writes each matrix transistor as a SPICE subcircuit from its parameters, never from the geometry, and writes any matched inverter with its two matrices the same way. Both views take the same `MatrixTransistor` object, so a size that the layout writer refuses never reaches a netlist either. The OTA's own inverter, `matched_inverter`, and every testbench are xschem schematics under `xschem/`, netlisted in batch into `build/netlist/` and `build/benches/`.

## Drawing your own cells

You can draw a matrix transistor or a matched inverter of any legal size from Python. Save this as `my_cells.py` in the repository's root, so that it imports the library from the tree.

```python
from ilistack.build import build_cells
from ilistack.primitives.inverter import MatchedInverter
from ilistack.primitives.matrix import MatrixTransistor

nmos = MatrixTransistor("my_n", "nfet_01v8_lvt", w=2.0, l=0.5, columns=6, series=2)
pmos = MatrixTransistor("my_p", "pfet_01v8_lvt", w=1.0, l=2.0, columns=2, series=4)
inverter = MatchedInverter("my_inverter", nmos, pmos)

build_cells([nmos, inverter], "build/mine")
```

`python3 my_cells.py` writes `build/mine/gds/CELL.gds`, `build/mine/mag/CELL.mag` and `build/mine/netlist/CELL.spice` for each cell. The inverter's netlist holds the subcircuits of its two matrices. A size outside the rules below raises a `ValueError` that names the rule, before any file is written.

The other primitives are drawn the same way.

```python
from ilistack.primitives.mim import MimArray
from ilistack.primitives.pair import CentroidPair
from ilistack.primitives.resistor import XhighPoSegment
from ilistack.primitives.guard_ring import GuardRing

pair = CentroidPair("my_pair", inverter, inverter, interleave=2)
load = MimArray("my_load", w=8.7, l=8.7, rows=4, columns=4)
resistor = XhighPoSegment("my_resistor", width=0.69, length=20.0)
ring = GuardRing("my_ring", width=10.0, height=5.0, tap="n", ring_width=0.68)

build_cells([pair, load, resistor, ring], "build/mine")
```

| Parameter | Legal values |
|---|---|
| `device` | `nfet_01v8_lvt` or `pfet_01v8_lvt` |
| `w` | 0.42 to 1010 um, on the 5 nm grid |
| `l` | 0.15 um (nfet) or 0.35 um (pfet) to 20.2 um, on the 5 nm grid |
| `columns`, `series` | whole numbers of at least 1 |
| `rows` of a matrix | a whole number from 1 to `columns` |
| `w` of a tall column | small enough for a tap strip beside the column to reach its middle, about 13 um, where the column is more than 26.5 um tall |
| `body_bias` of an inverter | `True` or `False` |
| inverters of a pair | equal in every matrix parameter and in body bias, with an even number of columns in each matrix |
| `interleave` of a pair | a whole number of columns, at least 1 |
| `fold` of a pair | two whole numbers of rows, the nfet's and the pfet's, each from 1 to half the inverter's columns of that device |
| `w`, `l` of a MiM unit | 2 to 30 um, on the 5 nm grid |
| `rows`, `columns` of a MiM array | whole numbers of at least 1 |
| `width` of a segment | 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| `length` of a segment | 0.35 um to 1 mm, on the 5 nm grid |
| `width`, `height` of a ring | at least 0 um on the 5 nm grid, the least size of the box inside the ring, which grows to hold its unit. Where the ring is its unit's body, the smaller of the two is at most 27.49 um, so that the unit stays within the tap reach (LU.2, LU.3) |
| `tap`, `ring_width` of a ring | `"p"` or `"n"`, and at least 0.34 um on the 5 nm grid |
| `device` of a ring | its unit, `nfet_01v8_lvt` in a p-tap ring, and `pfet_01v8_lvt` (the default) or `nfet_01v8_lvt` in an n-tap ring. An nfet in an n-tap ring sits in a p-tap ring of its own, in a hole of the n-well |
| cell names | SPICE identifiers, and an inverter's or a pair's name differs from its parts' names |

To sign the cells off, write a configuration in a folder of your own, for example `mine/mine.toml`. Keep it out of `build/`, which `make clean` removes, and out of `signoff/`, since `make` runs every configuration there.

```toml
include = "signoff/primitives.limits.toml"

[library]
cells = ["my_n", "my_inverter"]
layout = "build/mine/gds/{cell}.gds"
schematic = "build/mine/netlist/{cell}.spice"
```

Then `signoff run mine/mine.toml --only drc,lvs,pex` runs the kit's DRC, LVS and extraction on them and ends in `SIGNOFF PARTIAL`, since the other checks are left out. Every check that it ran must say `PASS`. To have `make` sign off a size, add it to `SIZES` in `ilistack/cells.py` and its name to the cells of `signoff/primitives.toml`.

## Building and signing off

Two commands do everything, from the repository's root.

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist from source, then runs `signoff run` on each configuration under `signoff/` |
| `make test` | runs the tests |

On a fresh machine you need nothing more. Each command first installs the Python packages that `pyproject.toml` lists, and leaves a stamp under `build/stamp/` so that the next run skips the step. Edit `pyproject.toml` or delete `build/` and the packages are installed again. ilistack itself is not installed. Every command runs from the repository's root and imports the library from the tree, so a copy of the project, such as the one `signoff` makes to plant a fault, always runs its own code.

You can also run the steps on their own.

| Target | What it does |
|---|---|
| `make layout` | runs `python3 -m ilistack.build`, which writes `build/mag/`, `build/gds/` and the netlists of every cell that xschem does not netlist into `build/netlist/` |
| `make netlist` | runs `xschem/netlist.sh`, which netlists the schematics into `build/netlist/` and the testbenches into `build/benches/` |
| `make signoff` | runs `signoff run` on each configuration and prints the last line of each |
| `make check-layout` | builds the layout and runs the project's layout check on every built cell that holds transistors, the OTA among them, which looks at the dummy columns and their ties, the guard rings and their contacts, and the gates of each matrix, then the centroid check on every common-centroid pair, and then the block check on the OTA |
| `make clean` | removes `build/` |

Three of the project's checks also run on any GDS file you give them.

| Command | What it checks |
|---|---|
| `python3 -m ilistack.check_layout FILE` | every matrix transistor in the file: its dummy columns and their ties, its guard ring and the ring's contacts, and its gates |
| `python3 -m ilistack.centroid FILE` | a common-centroid pair: the gate areas and centroids of its two inverters, `a1` and `a2`, and that each row holds as many columns of one as of the other |
| `python3 -m ilistack.check_block FILE` | a block: its aspect ratio of at most 2 to 1, and that the innermost tap ring around every diffusion island is closed and of its body's type, a p-tap ring around n+ and an n-tap ring around p+ |

## Sign-off

`signoff` is a tool the project needs. It is not part of this repository, and the machine image carries it. Run `signoff help` to read how it works. It builds nothing. It runs the kit's DRC, LVS, extraction and the project's testbenches over the corners, and compares the figures with the locked limits.

`make signoff` runs `signoff run signoff/NAME.toml` for every configuration that is not a limits file. Each run's output goes to your terminal and to `build/log/signoff_NAME.log`, and its report to `build/signoff/NAME/`. The last line of each run is its verdict.

| Last line | Exit status | Meaning |
|---|---|---|
| `SIGNOFF PASS` | 0 | every check passed; this alone is signed off |
| `SIGNOFF OPEN` | 0 | everything that failed is on the pending list; `make` passes, but nothing is signed off |
| `SIGNOFF FAIL` | 1 | a check failed that is not on the pending list; `make` fails |
| `SIGNOFF ERROR` | 2 | the configuration can't be read; `make` fails |

Only a last line of `SIGNOFF PASS` is signed off.

The limits files `signoff/primitives.limits.toml` and `signoff/nauta_ota.limits.toml` are exact copies of the locked specification. You never edit them, and `signoff run` checks that they are unchanged.

## Run time

The OTA's sign-off is the longest step of `make`. The times below come from `signoff run signoff/nauta_ota.toml` at commit 3eb9a1e on 2026-12-25, on a machine of 8 cores that ran nothing else. `signoff` runs checks side by side, so the whole run takes less than the sum of its checks.

| Check | Wall time | What it runs |
|---|---|---|
| `drc` | 27 s | the kit's KLayout deck and Magic's full rules on the whole block |
| `lvs` | 12 s | Magic's extraction and netgen on 1,420 devices and 10 ports |
| `pex` | 11 s | the extracted netlist that the benches simulate |
| `spec` | 18 s | the `op` bench at 15 points |
| `faults` | 441 s | `make check-layout` on the clean project and under two layout faults, one LVS and one build of the oversized Inv3 and Inv6 |
| `lock` | 1 s | the locked files and the pending list |
| Whole run | 7 min 49 s | |

The extracted OTA holds 1,220 transistors and 200 MiM units, of which 72 are dummies, 1,420 devices in all. The run's deck for tt, repeated three times by hand as `ngspice -b run.sp` with the kit's HSPICE compatibility mode that `signoff` also sets, took 1.4 to 1.7 s and 500 MB for one operating point. ngspice spent 0.18 s of it on the analysis and the rest on expanding the kit's model subcircuits, as its `rusage` gives them. Without that mode the same deck took 21 s.

Most of the faults' time is the layout check, which `make check-layout` runs on every cell with transistors, the OTA among them. On the OTA alone it takes about 80 s, most of it in growing the nets of the dummy columns through the whole block.

## What else you need

The machine image carries these tools. `.ci/run` checks for each of them and stops with a message that names any one that is missing.

| Tool | Used for |
|---|---|
| Magic | drawing the layout in batch, DRC and extraction |
| Netgen | LVS |
| KLayout, with its Python module | reading the built GDS in the tests and layout checks |
| xschem | netlisting schematics and testbenches |
| ngspice | the testbenches and the project's own studies |
| `signoff` | sign-off |
| `sky130A` under `$PDK_ROOT` | the kit's rules, decks and device models |

You also need `make`, `git` and Python 3.11 or later with `pip`. xschem exits without writing a netlist when `$HOME/.xschem` is missing, so create that folder before you netlist on a new account.

## Repository layout

| Path | Contents |
|---|---|
| `ilistack/` | the library: the kit's rule values (`tech.py`), rectangles on the grid (`geometry.py`), template rendering and the Magic batch run (`magic.py`), the netlist writer (`schematic.py`), the ngspice runner (`spice.py`), the layout checks (`check_layout.py`), the gate centroids of a pair (`centroid.py`), the block checks (`check_block.py`), the OTA's layout (`ota.py`), its power by hand (`power.py`) and its output capacitance (`capacitance.py`), the configured cells (`cells.py`) and the build (`build.py`) |
| `ilistack/primitives/` | one module for each primitive |
| `ilistack/templates/` | jinja2 templates of Magic Tcl |
| `xschem/` | schematics, symbols and testbenches, the `xschemrc` that sources the kit's, and `netlist.sh` |
| `signoff/` | the sign-off configurations, the locked limits files and the pending list |
| `doc/` | this project's documents, among them the design review table `doc/design_review.rst` |
| `study/` | the project's own studies, each a script with a short report where it has one |
| `tests/` | the pytest tests |
| `tests/faults/` | the planted-fault patches |
| `Makefile` | the two commands and the steps behind them |
| `.ci/run` | the CI script |
| `build/` | everything built; never committed |

No GDS, waveform, `.spef`, `.def`, `.log` or extraction output is committed. `.gitignore` hides them.

## Tests

`make test` runs `python3 -m pytest -q tests`. A run that collects no test fails. The tests draw their own inputs, so the repository holds no test data yet. When you add a test input, put it in a folder `tests/cases/` if the project wrote it, or `tests/fixtures/` if you took it from elsewhere, and say where it came from.

A planted fault is a patch in `tests/faults/` whose first lines say it is a deliberate test bug. A `[[fault]]` entry in a configuration names it, and `signoff` applies it to a copy of the project and requires a check that passes on the clean project to fail on the copy. The patch never touches the real design.

| Fault of `signoff/primitives.toml` | What the patch does | What catches it |
|---|---|---|
| `missing_dummies` | the matrix writer draws no dummy columns | `make check-layout` |
| `missing_guard_ring` | the matrix writer draws no guard ring | `make check-layout` |
| `swapped_pair_units` | the first groups of Inv1 and Inv2 in a pair's bottom nfet row trade places | the centroid check in `make check-layout` |
| `doubled_gm` | `ota_gm` returns twice the transconductance of equation (3.4) | `tests/test_equation_comparison.py` |

The OTA's own faults are in `signoff/nauta_ota.toml`. The two layout faults of the primitives are entered again there, and each is caught on the OTA's GDS as well as on the cells'.

| Fault of `signoff/nauta_ota.toml` | What the patch does | What catches it |
|---|---|---|
| `missing_dummies` | the matrix writer draws no dummy columns | `make check-layout` |
| `missing_guard_ring` | the matrix writer draws no guard ring | `make check-layout` |
| `swapped_inv1_gate` | the pair's layout drops Inv1's gates onto Inv2's gate tracks, which the OTA wires to `inn` | `lvs` |
| `oversized_inv3_inv6` | Inv3 and Inv6 take twice the columns, in the schematic and the layout | `spec:gain_typical`, once the `ac` bench exists; until then the fault stays on the pending list |

## Continuous integration

CI runs `bash .ci/run` on a fresh clone. The script installs what is missing of `make`, `git`, `python3` and `pip`, checks for the tools above and for `sky130A` under `$PDK_ROOT`, installs the Python packages with `make install`, creates `$HOME/.xschem`, and runs `make test` and then `make`. It prints `signoff/pending` at the end, and fails when the tests fail or any `signoff run` ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`. It passes with an empty home folder.

## The pending list

`signoff/pending` lists every open item, one row each, as a key followed by its reason. `signoff` still runs and prints a pending item, and a run in which everything that fails is listed ends in `SIGNOFF OPEN`. CI passes such a run, but it is not signed off, and no release is cut while the list holds a row. These are the main kinds of key.

| Key | Open item |
|---|---|
| `nauta_ota:spec:ROW` | a row of the OTA's specification |
| `nauta_ota:faults:NAME` | a planted fault of the OTA |
| `ilistack:study:NAME` | a study and its report |
| `ilistack:view:NAME` | a committed view, such as the LEF or the datasheet |
| `ilistack:release2:NAME` | a part of the modulator of the next release |
| `ilistack:equation:NAME` | a design equation not yet compared with ngspice, or one that misses its bound |
| a locked key narrowed by an item, such as `ilistack:equation:gain:cmrr` | a test case that fails and stays in |
| `ilistack:crossings:BLOCK` | the corner crossings of a block, narrowed by the row it misses there |
| `CONFIG:CHECK:ITEM` with a reason that starts with `tool:` | a check that `signoff` itself cannot make on a cell, with what was seen and the project's own check that stands in |

Remove a row once nothing under it fails. A test case that fails stays in the tests and gets a row of its own. It is never replaced by one that passes.

The list is locked. `signoff lock` lets your copy drop a locked row or narrow it by an item, and add only `tool:` rows. The locked list's header also names `ilistack:miss:NAME` rows for failing cases, but no locked row covers that name, so `signoff lock` refuses them. Each failing case therefore narrows a locked row of the project, as the last rows of the list show.

`signoff run signoff/nauta_ota.toml` judges every row whose key starts with `nauta_ota:`, and fails a row under which nothing fails. A narrowed row of the OTA, such as a review's case under its figure's row, is refused for that reason, and so is any row of a stretch row, since a stretch row never fails. The review's open cases of the bias and the offset bench therefore stand in the reasons of the `gm` and `offset_sigma` rows, and the equation misses of HD3 and the rejection ratios narrow the locked equation rows.
