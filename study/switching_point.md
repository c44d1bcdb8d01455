# Switching point of matrix and equivalent inverters

This file is generated. `python3 study/switching_point.py --workers 3`, run from the repository's root, writes it and
`study/switching_point.json` from ngspice runs in `build/study/switching_point/`, and
`python3 study/switching_point.py --report-only` writes it again from that JSON file alone. Change the
script and run it again rather than edit this file.

Every figure here comes from one run: `python3 study/switching_point.py --workers 3` on 2026-12-24 at commit 96d5c38, ngspice 45, 8096 ngspice runs with one thread
each, spread over 3 workers. The kit's models are loaded in the include form of their
sections. The thesis's figures are those of A Calibration-Less CMOS Nauta OTA Topology at Ultra-Low
Voltage and Ultra-Low Power, section 2.2, Tables 2 to 6, at 0.25 V on another 130 nm process.

## The inverters

Each inverter stands self-biased, its input tied to its output, with each body on its source's rail.
An m x m matrix transistor is m columns of m units in series, written by
`ilistack.schematic.matrix_subckt` with a dummy column at each end. Its equivalent is one device of
m W by m L, written by the same writer as a 1 x 1 matrix, so it carries dummies of its own size too.
3 nfet matrices stand in parallel with 1 pfet matrix, since the pfet is the
stronger device per square at 0.15 V. The instances are repeated in the netlist rather than multiplied.

| Device | Unit W / L (um) | Matrices in parallel | Units of the 8x8 inverter |
|---|---|---|---|
| nfet_01v8_lvt | 2 / 2.5 | 3 | 192 |
| pfet_01v8_lvt | 1.2 / 2.5 | 1 | 64 |

The 1x1 inverter's switching point is 150.4 mV at tt, 27 C and 0.3 V, +0.35 mV from
VDD/2, within the 5 mV that the study asks. The unit L of 2.5 um is the longest whose 8x8
equivalent, 20 um, stays inside the kit's last L bin, which ends at 20.2 um. No device of the study sits on
the edge of a bin. These are the bins that hold each device, read from the kit's `models_fet.spice`.
`tests/test_switching_point.py` holds them to the limits that ngspice's `showmod` prints for the same
devices.

| Inverter | nfet W / L (um) | nfet bin | pfet W / L (um) | pfet bin |
|---|---|---|---|---|
| 1x1 matrix | 2 / 2.5 | nlowvt_model.27 (L 2 to 4 um, W 1 to 3 um) | 1.2 / 2.5 | plowvt_model.24 (L 2 to 4 um, W 1 to 3 um) |
| 1x1 equivalent | 2 / 2.5 | nlowvt_model.27 (L 2 to 4 um, W 1 to 3 um) | 1.2 / 2.5 | plowvt_model.24 (L 2 to 4 um, W 1 to 3 um) |
| 2x2 matrix | 2 / 2.5 | nlowvt_model.27 (L 2 to 4 um, W 1 to 3 um) | 1.2 / 2.5 | plowvt_model.24 (L 2 to 4 um, W 1 to 3 um) |
| 2x2 equivalent | 4 / 5 | nlowvt_model.18 (L 4 to 8 um, W 3 to 5 um) | 2.4 / 5 | plowvt_model.23 (L 4 to 8 um, W 1 to 3 um) |
| 4x4 matrix | 2 / 2.5 | nlowvt_model.27 (L 2 to 4 um, W 1 to 3 um) | 1.2 / 2.5 | plowvt_model.24 (L 2 to 4 um, W 1 to 3 um) |
| 4x4 equivalent | 8 / 10 | nlowvt_model.1 (L 8 to 20.2 um, W 7 to 1010 um) | 4.8 / 10 | plowvt_model.15 (L 8 to 20.2 um, W 3 to 5 um) |
| 8x8 matrix | 2 / 2.5 | nlowvt_model.27 (L 2 to 4 um, W 1 to 3 um) | 1.2 / 2.5 | plowvt_model.24 (L 2 to 4 um, W 1 to 3 um) |
| 8x8 equivalent | 16 / 20 | nlowvt_model.1 (L 8 to 20.2 um, W 7 to 1010 um) | 9.6 / 20 | plowvt_model.1 (L 8 to 20.2 um, W 7 to 1010 um) |

## Gain at the switching point

The gain is the slope of the open inverter's transfer curve at the self-biased switching point, from
central differences over a 0.02 mV grid, at tt, 27 C and 0.3 V. This is Table 2 of the
thesis.

| Size | Matrix (V/V) | Equivalent (V/V) | Thesis matrix (V/V) | Thesis equivalent (V/V) |
|---|---|---|---|---|
| 1x1 | 49.21 | 49.21 | 34.63 | 34.63 |
| 2x2 | 73.57 | 69.63 | 57.79 | 36.27 |
| 4x4 | 91.55 | 91.92 | 88.85 | 36.99 |
| 8x8 | 86.38 | 94.47 | 113.90 | 37.29 |

## Switching point over mismatch

Each inverter ran 1000 mismatch samples at tt and 27 C, one ngspice run a
sample, seeded with the sample's number from 1. The kit draws a threshold offset for every device from
its coefficient over the root of the device's area. Sigma is the sample standard deviation. The Pelgrom
column is the hand calculation of the matrix's sigma from the kit's coefficients
(5.456 mV um for the nfet, 10.89 mV um for
the pfet), each polarity's whole gate area and the slope factors below. Because the 1x1 matrix and its
equivalent are the same netlist and draw with the same seeds, their rows agree exactly. This is Table 3 of
the thesis.

| Size | Matrix mean (mV) | Matrix sigma (mV) | Equivalent mean (mV) | Equivalent sigma (mV) | Matrix Pelgrom sigma (mV) | Thesis matrix mean (mV) | Thesis matrix sigma (mV) | Thesis equivalent mean (mV) | Thesis equivalent sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 1x1 | 150.2 | 2.697 | 150.2 | 2.697 | 2.887 | 124.8 | 2.6 | 124.8 | 2.6 |
| 2x2 | 149.4 | 1.359 | 135.6 | 1.341 | 1.441 | 125.1 | 1.3 | 115.4 | 1.4 |
| 4x4 | 148.8 | 0.692 | 122.0 | 0.670 | 0.720 | 125.4 | 0.6 | 108.2 | 0.7 |
| 8x8 | 148.1 | 0.355 | 115.8 | 0.336 | 0.360 | 125.5 | 0.3 | 103.2 | 0.4 |

The slope factors are each polarity's current over gm kT/q at the unit on the source end of the first
matrix, at the self-biased point of the curve run.

| Inverter | n_n | n_p |
|---|---|---|
| 1x1 matrix | 1.2289 | 1.5526 |
| 1x1 equivalent | 1.2289 | 1.5526 |
| 2x2 matrix | 1.2288 | 1.5574 |
| 2x2 equivalent | 1.1943 | 1.5464 |
| 4x4 matrix | 1.2287 | 1.5598 |
| 4x4 equivalent | 1.1885 | 1.5424 |
| 8x8 matrix | 1.2286 | 1.5617 |
| 8x8 equivalent | 1.1877 | 1.5325 |

## Switching point at the process corners

This kit's section `fs` makes `nfet_01v8_lvt` slow and `pfet_01v8_lvt` fast, and `sf` the reverse. Its
`parameters_fet_fs.spice` raises the nfet's threshold by 27 mV and moves the pfet's negative threshold
155 mV toward zero. The columns follow the
thesis's order by device, so the kit's `sf` stands under the thesis's FS. All at 27 C and 0.3 V, in mV.
This is Table 4 of the thesis.

Matrix:

| Size | tt (typical) | ff (both fast) | sf (nfet fast, pfet slow) | fs (nfet slow, pfet fast) | ss (both slow) |
|---|---|---|---|---|---|
| 1x1 | 150.4 | 176.7 | 69.0 | 230.5 | 122.0 |
| 2x2 | 149.4 | 176.3 | 67.5 | 230.6 | 120.6 |
| 4x4 | 148.9 | 176.2 | 66.6 | 230.7 | 119.4 |
| 8x8 | 148.2 | 176.1 | 65.2 | 230.7 | 117.1 |

Equivalent:

| Size | tt (typical) | ff (both fast) | sf (nfet fast, pfet slow) | fs (nfet slow, pfet fast) | ss (both slow) |
|---|---|---|---|---|---|
| 1x1 | 150.4 | 176.7 | 69.0 | 230.5 | 122.0 |
| 2x2 | 135.7 | 161.0 | 58.5 | 212.9 | 108.5 |
| 4x4 | 122.1 | 147.1 | 47.2 | 198.2 | 95.4 |
| 8x8 | 115.8 | 140.9 | 42.1 | 191.5 | 89.3 |

Thesis matrix, at 0.25 V:

| Size | TT | FF | FS (nMOS fast, pMOS slow) | SF (nMOS slow, pMOS fast) | SS |
|---|---|---|---|---|---|
| 1x1 | 124.7 | 119.0 | 100.4 | 151.7 | 132.2 |
| 2x2 | 125.1 | 118.1 | 99.9 | 158.8 | 133.6 |
| 4x4 | 125.3 | 120.1 | 101.3 | 152.0 | 132.4 |
| 8x8 | 125.5 | 121.5 | 102.3 | 151.4 | 131.5 |

Thesis equivalent, at 0.25 V:

| Size | TT | FF | FS (nMOS fast, pMOS slow) | SF (nMOS slow, pMOS fast) | SS |
|---|---|---|---|---|---|
| 1x1 | 124.7 | 119.0 | 100.4 | 151.7 | 132.2 |
| 2x2 | 115.4 | 112.4 | 93.4 | 140.1 | 120.6 |
| 4x4 | 108.2 | 107.0 | 87.6 | 131.5 | 111.8 |
| 8x8 | 103.2 | 103.0 | 83.4 | 125.7 | 105.9 |

## Switching point against the supply

At tt and 27 C, in mV. The thesis moved its 0.25 V supply by 10% each way, and so does this study.
This is Table 5 of the thesis.

Matrix:

| Size | 270 mV | 300 mV | 330 mV |
|---|---|---|---|
| 1x1 | 136.9 | 150.4 | 163.6 |
| 2x2 | 135.9 | 149.4 | 162.8 |
| 4x4 | 135.3 | 148.9 | 162.3 |
| 8x8 | 134.3 | 148.2 | 161.9 |

Equivalent:

| Size | 270 mV | 300 mV | 330 mV |
|---|---|---|---|
| 1x1 | 136.9 | 150.4 | 163.6 |
| 2x2 | 122.5 | 135.7 | 148.7 |
| 4x4 | 109.0 | 122.1 | 135.0 |
| 8x8 | 102.7 | 115.8 | 128.8 |

Thesis matrix:

| Size | 225 mV | 250 mV | 275 mV |
|---|---|---|---|
| 1x1 | 113.4 | 124.7 | 136.0 |
| 2x2 | 113.7 | 125.1 | 136.5 |
| 4x4 | 113.9 | 125.3 | 136.7 |
| 8x8 | 113.9 | 125.5 | 136.9 |

Thesis equivalent:

| Size | 225 mV | 250 mV | 275 mV |
|---|---|---|---|
| 1x1 | 113.4 | 124.7 | 136.0 |
| 2x2 | 104.1 | 115.4 | 126.7 |
| 4x4 | 96.9 | 108.2 | 119.4 |
| 8x8 | 91.9 | 103.2 | 114.4 |

## Switching point against temperature

At tt and 0.3 V, in mV, at the thesis's temperatures and the specification's ends, -20 and 85 C.
This is Table 6 of the thesis.

Matrix:

| Size | -20 C | 0 C | 27 C | 70 C | 85 C |
|---|---|---|---|---|---|
| 1x1 | 139.7 | 144.7 | 150.4 | 158.2 | 160.7 |
| 2x2 | 137.7 | 143.4 | 149.4 | 157.6 | 160.1 |
| 4x4 | 134.9 | 142.2 | 148.9 | 157.4 | 159.9 |
| 8x8 | 129.5 | 139.9 | 148.2 | 157.2 | 159.6 |

Equivalent:

| Size | -20 C | 0 C | 27 C | 70 C | 85 C |
|---|---|---|---|---|---|
| 1x1 | 139.7 | 144.7 | 150.4 | 158.2 | 160.7 |
| 2x2 | 125.2 | 130.0 | 135.7 | 143.4 | 145.9 |
| 4x4 | 111.7 | 116.4 | 122.1 | 129.7 | 132.1 |
| 8x8 | 105.3 | 110.1 | 115.8 | 123.6 | 125.9 |

Thesis matrix, at 0.25 V:

| Size | 0 C | 27 C | 70 C |
|---|---|---|---|
| 1x1 | 129.3 | 124.7 | 118.6 |
| 2x2 | 129.7 | 125.1 | 118.9 |
| 4x4 | 129.9 | 125.3 | 119.1 |
| 8x8 | 130.0 | 125.5 | 119.2 |

Thesis equivalent, at 0.25 V:

| Size | 0 C | 27 C | 70 C |
|---|---|---|---|
| 1x1 | 129.3 | 124.7 | 118.6 |
| 2x2 | 120.6 | 115.4 | 109.1 |
| 4x4 | 113.5 | 108.2 | 102.0 |
| 8x8 | 108.5 | 103.2 | 97.1 |

## Trends

The thesis ran another process at another supply, so its figures are compared here by trend and not
by value. Each trend is read from the tables above by the rule in its name.

| Trend in the thesis | Thesis | SKY130 here | Reproduced here |
|---|---|---|---|
| The matrix's gain rises at each larger size | 34.6, 57.8, 88.8, 113.9 V/V | 49.2, 73.6, 91.5, 86.4 V/V | no |
| The equivalent's gain stays within 10% over size | 34.6, 36.3, 37.0, 37.3 V/V | 49.2, 69.6, 91.9, 94.5 V/V | no |
| The matrix gains more than the equivalent above 1x1 | matrix above equivalent at 2x2, 4x4, 8x8 | 73.6 against 69.6, 91.5 against 91.9, 86.4 against 94.5 V/V | no |
| The matrix's mean switching point stays within 5 mV of VDD/2 | 124.8, 125.1, 125.4, 125.5 mV about 125 mV | 150.2, 149.4, 148.8, 148.1 mV about 150 mV | yes |
| The equivalent's mean switching point moves further from VDD/2 at each larger size | 124.8, 115.4, 108.2, 103.2 mV | 150.2, 135.6, 122.0, 115.8 mV | yes |
| The matrix's sigma falls at each larger size | 2.6, 1.3, 0.6, 0.3 mV | 2.70, 1.36, 0.69, 0.36 mV | yes |
| The equivalent's sigma falls at each larger size | 2.6, 1.4, 0.7, 0.4 mV | 2.70, 1.34, 0.67, 0.34 mV | yes |
| At every corner, supply and temperature the matrix's switching point spreads less over size than the equivalent's | at 9 of 9 points | at 11 of 11 points | yes |
| The switching point falls as the temperature rises, for every inverter | falls for 8 of 8 inverters | falls for 0 of 8 inverters | no |
| The matrix's switching point stays within 5 mV of half the supply at each supply | within 1.5 mV | within 3.1 mV | yes |

SKY130 reproduces these trends: the matrix's mean switching point stays within 5 mV of VDD/2; the equivalent's mean switching point moves further from VDD/2 at each larger size; the matrix's sigma falls at each larger size; the equivalent's sigma falls at each larger size; at every corner, supply and temperature the matrix's switching point spreads less over size than the equivalent's; the matrix's switching point stays within 5 mV of half the supply at each supply.

It does not reproduce these: the matrix's gain rises at each larger size; the equivalent's gain stays within 10% over size; the matrix gains more than the equivalent above 1x1; the switching point falls as the temperature rises, for every inverter.

## Reading

The matrix's gain is largest at 4x4, 91.5 V/V. At 8x8 the equivalent's gain is 1.094 times the matrix's, while its mean switching point lies -34.2 mV from VDD/2 against the matrix's -1.9 mV. The sigma over mismatch lies between 0.934 and 0.988 times the Pelgrom figure for every inverter, and at each size the matrix's and the equivalent's sigma differ by at most 5.9%. From -20 to 85 C the 1x1 inverter's switching point moves by +20.9 mV.
