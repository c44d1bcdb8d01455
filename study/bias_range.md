# Range budget of the OTA's bias

This file is generated. `python3 study/bias_range.py`, run from the repository's root, writes it and `study/bias_range.json` from ngspice runs in `build/study/bias_range/`, and writes the reference's netlist `study/beta_reference.spice`. Change the script and run it again rather than edit these files.

Every figure here comes from one run: `python3 study/bias_range.py` on 2026-12-24 at commit fb073af, ngspice 45, 135 ngspice runs with one thread each, one point per run, spread over 6 workers, with no random draw. The kit's models are loaded in the include form of their sections.

The study measures what the wells of the OTA's inverter can give at each of the 15 points of the binding rows before any bias circuit is drawn. It is the first recorded attempt at the corners.

## The points

Each of the 15 points is a section of the kit at -20, 27 or 85 C, all at 0.3 V. The sections move the threshold of each lvt device by the shift below, read from the kit's `parameters_fet_*.spice`. The sections also set a mobility factor, but the kit's subcircuits leave the line that would pass it to the model as a comment, so only the thresholds move.

| Section | nfet_01v8_lvt delvto (mV) | pfet_01v8_lvt delvto (mV) | Mobility factors | Devices |
|---|---|---|---|---|
| tt | +0 | +0 | 1.00 / 1.00 | nfet_01v8_lvt typical, pfet_01v8_lvt typical |
| ss | +19 | -90 | 0.97 / 0.93 | nfet_01v8_lvt slow, pfet_01v8_lvt slow |
| ff | -19 | +90 | 1.03 / 1.07 | nfet_01v8_lvt fast, pfet_01v8_lvt fast |
| sf | -27 | -149 | 1.05 / 0.90 | nfet_01v8_lvt fast, pfet_01v8_lvt slow |
| fs | +27 | +155 | 0.95 / 1.10 | nfet_01v8_lvt slow, pfet_01v8_lvt fast |

A positive delvto raises the nfet's threshold and lowers the magnitude of the pfet's. In the skewed sections the pfet's threshold moves by up to 155 mV from tt and by 304 mV from `sf` to `fs`, against 27 and 54 mV for the nfet.

## The benches

The replica is the OTA's `matched_inverter`, 106 nfet and 70 pfet columns of 6/4 um, self-biased with its input tied to its output. It runs twice at each bias, as its schematic from `ilistack.schematic` and as the netlist that `signoff extract` writes from its layout. Its channel current is the nfet matrix's, read from the model's drain current without the junctions, and its short-circuit current is what its supply delivers.

The OTA is six copies of the schematic inverter wired as in the sizing study, with ideal 10 pF loads, ideal well sources and both inputs at VDD/2. Gm comes from a copy with its outputs held at VDD/2, the DC gain from `.tf` with its sign, the phase margin from an AC run from 0.1 Hz to 10 MHz with the phase unwrapped from the lowest frequency, and the noise from the input-referred density at 10 kHz. The power is the supply's plus what each ideal well source delivers or takes, the magnitude of its voltage times its current.

The rows are those of the OTA's specification.

| Row | Limit |
|---|---|
| gm | 0.5 to 8 uS |
| gain | at least 24 dB |
| phase_margin | at least 80 deg |
| noise | at most 250 nV/rtHz |
| power | at most 1000 nW |

The target is the replica's channel current at tt and 27 C with the sizing's wells, `vpw` = 0.2 V and `vnw` = 0.1 V: 54.731 nA.

## At the sizing's wells

| Point | Channel current (nA) | Over target | Short-circuit current (nA) | Switching point from VDD/2 (mV) |
|---|---|---|---|---|
| tt at -20 C | 3.550 | 0.065 | 3.560 | -11.39 |
| tt at 27 C | 54.731 | 1.000 | 54.755 | -0.14 |
| tt at 85 C | 555.717 | 10.154 | 558.047 | +12.86 |
| ss at -20 C | 0.610 | 0.011 | 0.615 | -37.58 |
| ss at 27 C | 13.125 | 0.240 | 13.141 | -25.15 |
| ss at 85 C | 180.873 | 3.305 | 182.576 | -10.72 |
| ff at -20 C | 19.429 | 0.355 | 19.444 | +13.74 |
| ff at 27 C | 210.080 | 3.838 | 210.109 | +23.27 |
| ff at 85 C | 1605.351 | 29.332 | 1608.069 | +35.51 |
| sf at -20 C | 0.526 | 0.010 | 0.522 | -87.53 |
| sf at 27 C | 11.664 | 0.213 | 11.650 | -75.16 |
| sf at 85 C | 168.641 | 3.081 | 167.129 | -60.06 |
| fs at -20 C | 23.616 | 0.431 | 23.640 | +65.78 |
| fs at 27 C | 238.442 | 4.357 | 238.483 | +74.37 |
| fs at 85 C | 1681.141 | 30.716 | 1684.549 | +84.63 |

The weakest point is sf at -20 C at 0.0096 of the target and the strongest fs at 85 C at 30.72 times it, a spread of 3199 to 1. These are the study's extreme points. Both lie in the skewed sections, where the pfet's threshold moves most.

| Point | Gm (uS) | DC gain (V/V) | Phase margin (deg) | Noise at 10 kHz (nV/rtHz) | Power, supply + wells (nW) | Rows met |
|---|---|---|---|---|---|---|
| tt at -20 C | 0.282 | +32.12 (30.13 dB) | 89.6 | 471.4 | 6.7 + 0.04 | gain, phase_margin, power |
| tt at 27 C | 2.987 | +23.98 (27.60 dB) | 89.5 | 173.6 | 98.6 + 0.36 | gm, gain, phase_margin, noise, power |
| tt at 85 C | 22.899 | +14.10 (22.98 dB) | 90.3 | 70.9 | 1020.1 + 52.77 | phase_margin, noise |
| ss at -20 C | 0.104 | +27.72 (28.86 dB) | 90.1 | 510.9 | 1.8 + 0.05 | gain, phase_margin, power |
| ss at 27 C | 1.104 | +29.86 (29.50 dB) | 89.2 | 252.0 | 27.1 + 0.37 | gm, gain, phase_margin, power |
| ss at 85 C | 9.007 | +17.72 (24.97 dB) | 89.7 | 104.6 | 333.3 + 53.78 | gain, phase_margin, noise, power |
| ff at -20 C | 1.188 | +21.45 (26.63 dB) | 90.3 | 265.8 | 36.5 + 0.04 | gm, gain, phase_margin, power |
| ff at 27 C | 10.262 | +13.96 (22.90 dB) | 90.9 | 99.9 | 405.1 + 0.35 | phase_margin, noise, power |
| ff at 85 C | 64.972 | +5.97 (15.51 dB) | 95.4 | 45.5 | 3166.7 + 52.44 | phase_margin, noise |
| sf at -20 C | 0.579 | +0.37 (-8.53 dB) | none, the gain is under 1 at the lowest frequency | 545.4 | 3.2 + 0.06 | gm, power |
| sf at 27 C | 4.028 | +1.11 (0.91 dB) | 152.4 | 163.2 | 52.0 + 0.52 | gm, phase_margin, noise, power |
| sf at 85 C | 20.925 | +3.32 (10.42 dB) | 102.9 | 60.7 | 470.0 + 66.87 | phase_margin, noise, power |
| fs at -20 C | 3.095 | +4.32 (12.71 dB) | 101.7 | 168.7 | 80.4 + 0.04 | gm, phase_margin, noise, power |
| fs at 27 C | 22.043 | +1.78 (5.02 dB) | 122.0 | 78.5 | 677.4 + 0.35 | phase_margin, noise, power |
| fs at 85 C | 107.948 | +0.59 (-4.64 dB) | none, the gain is under 1 at the lowest frequency | 59.0 | 3744.6 + 52.64 | noise |

With the sizing's wells, the OTA meets gm at 6, gain at 6, phase_margin at 13, noise at 10 and power at 12 of 15 points, and all five rows at 1.

### Schematic and extracted replica

The extracted replica ran beside the schematic at every point and bias. Its switching point differs from the schematic's by at most 0.2 uV, and its channel and short-circuit currents by at most 0.001%. The two netlists hold the same 208 devices with the same sizes and junction areas, since the matrix writer gives each schematic device the diffusion that the layout draws. The extracted netlist adds 14 wiring capacitors, 2467 fF in all, which no DC figure sees. Neither netlist holds the diodes of the wells themselves: the p-well to its deep n-well on `vdd`, and the n-well and the deep n-well to the substrate. Magic extracts no well diode, so their current is not in this study, and it grows where `vpw` rises above `vdd` or `vnw` falls below `vss`.

## Restoring the current

The search runs on one unit of each device at VGS = VDS = VDD/2 with its well swept in steps of 2.5 mV, its currents multiplied by the matrix's columns. Where both matrices carry the target at VDD/2, the inverter carries the target with its switching point at VDD/2, so the two wells are found apart. Where the current crosses the target more than once, the crossing nearest the sizing's voltage is taken. The replica and the OTA then run at the wells found.

A point is closed in a range where both wells lie inside it, and the replica then holds its channel current within 2% of the target and its switching point within 5 mV of VDD/2. Where a range does not reach the target, it runs at its nearest bias: both matrices meet at VDD/2 at the current of the range nearest the target, or, where no current lets them meet, each well stays at the bound that stopped it. The voltage a well would need past its bound is extrapolated from the log-linear fit of the 5 sweep points nearest the bound.

The junction current is that of the replica's forward-biased source and drain junctions, read from the unit sweep. The well sources' current is what the OTA's two ideal well sources deliver, with their power as above.

| Range | Meaning | `vpw` (V) | `vnw` (V) |
|---|---|---|---|
| rails | within the rails | 0.00 to 0.30 | 0.00 to 0.30 |
| forward | forward bias up to 0.45 V | 0.00 to 0.45 | -0.15 to 0.30 |
| pumped | reverse bias from pumped rails | -0.30 to 0.30 | 0.00 to 1.20 |

### Rails: within the rails

| Point | `vpw` (V) | `vnw` (V) | p-well search | n-well search | Replica channel current (nA) | Replica junction current, p-well / n-well (nA) | OTA well sources' current, p / n (nA) | OTA well sources' power (nW) | Switching point from VDD/2 (mV) | Closed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt at -20 C | 0.2306 | 0.0000 | upper bound 0.30 V, needs 0.4218 V | lower bound 0.00 V, needs -0.1823 V | 7.44 | 0.035 / 0.033 | +0.212 / -0.196 | 0.05 | -0.00 | no |
| tt at 27 C | 0.1995 | 0.0996 | reached at 0.1995 V | reached at 0.0996 V | 54.73 | 0.278 / 0.032 | +1.669 / -0.190 | 0.35 | +0.00 | yes |
| tt at 85 C | 0.1089 | 0.3000 | lower bound 0.00 V, needs -0.1177 V | upper bound 0.30 V, needs 0.5431 V | 221.34 | 3.877 / 0.033 | +23.247 / +0.198 | 2.59 | -0.01 | no |
| ss at -20 C | 0.0510 | 0.0000 | upper bound 0.30 V, needs 0.4885 V | lower bound 0.00 V, needs -0.3623 V | 0.61 | -0.005 / 0.033 | -0.030 / -0.196 | 0.00 | -0.48 | no |
| ss at 27 C | 0.1362 | 0.0000 | reached at 0.2733 V | lower bound 0.00 V, needs -0.1221 V | 17.48 | 0.050 / 0.271 | +0.299 / -1.627 | 0.04 | -0.02 | no |
| ss at 85 C | 0.0000 | 0.2197 | lower bound 0.00 V, needs -0.0296 V | reached at 0.2475 V | 65.60 | -0.292 / 0.116 | -1.752 / -0.693 | 0.15 | -0.08 | no |
| ff at -20 C | 0.3000 | 0.0883 | upper bound 0.30 V, needs 0.3537 V | reached at 0.0274 V | 31.49 | 0.075 / 0.019 | +0.453 / -0.115 | 0.15 | +0.01 | no |
| ff at 27 C | 0.1850 | 0.3000 | reached at 0.1206 V | upper bound 0.30 V, needs 0.3752 V | 90.53 | 0.186 / 0.011 | +1.116 / +0.063 | 0.23 | +0.00 | no |
| ff at 85 C | 0.2741 | 0.3000 | lower bound 0.00 V, needs -0.2081 V | upper bound 0.30 V, needs 0.8894 V | 1079.68 | 278.561 / 0.033 | +1670.445 / +0.198 | 458.01 | +0.13 | no |
| sf at -20 C | 0.3000 | 0.0000 | upper bound 0.30 V, needs 0.3270 V | lower bound 0.00 V, needs -0.4699 V | 1.60 | 0.075 / 0.033 | +0.662 / -0.137 | 0.20 | -86.24 | no |
| sf at 27 C | 0.0885 | 0.0000 | reached at 0.0885 V | lower bound 0.00 V, needs -0.2459 V | 13.37 | 0.011 / 0.271 | +0.117 / -1.578 | 0.01 | -43.48 | no |
| sf at 85 C | 0.0000 | 0.0836 | lower bound 0.00 V, needs -0.2441 V | reached at 0.0836 V | 102.24 | -0.292 / 4.065 | -1.625 / -23.894 | 2.00 | -30.76 | no |
| fs at -20 C | 0.3000 | 0.2104 | upper bound 0.30 V, needs 0.5132 V | reached at 0.2104 V | 20.86 | 0.075 / 0.002 | +0.421 / -0.034 | 0.13 | +35.68 | no |
| fs at 27 C | 0.3000 | 0.3000 | upper bound 0.30 V, needs 0.3001 V | upper bound 0.30 V, needs 0.6100 V | 159.13 | 5.164 / 0.011 | +30.687 / +0.043 | 9.22 | +34.59 | no |
| fs at 85 C | 0.0039 | 0.3000 | reached at 0.0039 V | upper bound 0.30 V, needs 1.1830 V | 562.92 | -0.262 / 0.033 | -1.685 / +0.094 | 0.03 | +87.42 | no |

This range closes 1 of 15 points.

| Point | Gm (uS) | DC gain (V/V) | Phase margin (deg) | Noise at 10 kHz (nV/rtHz) | Power, supply + wells (nW) | Rows met |
|---|---|---|---|---|---|---|
| tt at -20 C | 0.488 | +27.38 (28.75 dB) | 89.9 | 392.2 | 13.4 + 0.05 | gain, phase_margin, power |
| tt at 27 C | 2.984 | +23.93 (27.58 dB) | 89.5 | 173.8 | 98.6 + 0.35 | gm, gain, phase_margin, noise, power |
| tt at 85 C | 10.134 | +19.47 (25.79 dB) | 89.4 | 102.9 | 398.7 + 2.59 | gain, phase_margin, noise, power |
| ss at -20 C | 0.043 | +21.60 (26.69 dB) | 91.2 | 426.4 | 1.2 + 0.00 | gain, phase_margin, power |
| ss at 27 C | 0.977 | +24.33 (27.72 dB) | 89.9 | 306.3 | 32.0 + 0.04 | gm, gain, phase_margin, power |
| ss at 85 C | 3.129 | +20.60 (26.28 dB) | 89.8 | 187.3 | 118.8 + 0.15 | gm, gain, phase_margin, noise, power |
| ff at -20 C | 1.982 | +26.78 (28.56 dB) | 89.4 | 194.4 | 56.7 + 0.15 | gm, gain, phase_margin, noise, power |
| ff at 27 C | 4.906 | +23.51 (27.42 dB) | 89.2 | 134.8 | 162.9 + 0.23 | gm, gain, phase_margin, noise, power |
| ff at 85 C | 45.527 | +14.87 (23.45 dB) | 89.5 | 48.2 | 1932.4 + 458.01 | phase_margin, noise |
| sf at -20 C | 1.518 | +0.40 (-7.94 dB) | none, the gain is under 1 at the lowest frequency | 374.3 | 9.4 + 0.20 | gm, power |
| sf at 27 C | 1.849 | +18.74 (25.45 dB) | 89.8 | 177.8 | 37.6 + 0.01 | gm, gain, phase_margin, noise, power |
| sf at 85 C | 7.265 | +21.59 (26.68 dB) | 88.9 | 106.1 | 218.8 + 2.00 | gm, gain, phase_margin, noise, power |
| fs at -20 C | 1.601 | +13.69 (22.73 dB) | 92.1 | 228.5 | 47.7 + 0.13 | gm, phase_margin, noise, power |
| fs at 27 C | 8.785 | +10.41 (20.35 dB) | 92.6 | 107.6 | 332.3 + 9.22 | phase_margin, noise, power |
| fs at 85 C | 50.641 | +0.65 (-3.70 dB) | none, the gain is under 1 at the lowest frequency | 77.1 | 1399.4 + 0.03 | noise |

In the rails range, the OTA meets gm at 9, gain at 10, phase_margin at 13, noise at 11 and power at 13 of 15 points, and all five rows at 6.

### Forward: forward bias up to 0.45 V

| Point | `vpw` (V) | `vnw` (V) | p-well search | n-well search | Replica channel current (nA) | Replica junction current, p-well / n-well (nA) | OTA well sources' current, p / n (nA) | OTA well sources' power (nW) | Switching point from VDD/2 (mV) | Closed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt at -20 C | 0.3871 | -0.1500 | reached at 0.4165 V | lower bound -0.15 V, needs -0.1799 V | 39.21 | 0.676 / 0.229 | +4.051 / -1.376 | 1.77 | +0.00 | no |
| tt at 27 C | 0.1995 | 0.0996 | reached at 0.1995 V | reached at 0.0996 V | 54.73 | 0.278 / 0.032 | +1.669 / -0.190 | 0.35 | +0.00 | yes |
| tt at 85 C | 0.1089 | 0.3000 | lower bound 0.00 V, needs -0.1177 V | upper bound 0.30 V, needs 0.5431 V | 221.34 | 3.877 / 0.033 | +23.247 / +0.198 | 2.59 | -0.01 | no |
| ss at -20 C | 0.2495 | -0.1500 | upper bound 0.45 V, needs 0.4758 V | lower bound -0.15 V, needs -0.3426 V | 4.28 | 0.042 / 0.229 | +0.250 / -1.376 | 0.27 | -0.04 | no |
| ss at 27 C | 0.2733 | -0.1206 | reached at 0.2733 V | reached at -0.1206 V | 54.68 | 2.345 / 7.388 | +14.060 / -44.306 | 9.19 | -0.03 | yes |
| ss at 85 C | 0.0000 | 0.2197 | lower bound 0.00 V, needs -0.0296 V | reached at 0.2475 V | 65.60 | -0.292 / 0.116 | -1.752 / -0.693 | 0.15 | -0.08 | no |
| ff at -20 C | 0.3526 | 0.0274 | reached at 0.3526 V | reached at 0.0274 V | 54.74 | 0.238 / 0.028 | +1.431 / -0.169 | 0.51 | +0.00 | yes |
| ff at 27 C | 0.1850 | 0.3000 | reached at 0.1206 V | upper bound 0.30 V, needs 0.3752 V | 90.53 | 0.186 / 0.011 | +1.116 / +0.063 | 0.23 | +0.00 | no |
| ff at 85 C | 0.2741 | 0.3000 | lower bound 0.00 V, needs -0.2081 V | upper bound 0.30 V, needs 0.8894 V | 1079.68 | 278.561 / 0.033 | +1670.445 / +0.198 | 458.01 | +0.13 | no |
| sf at -20 C | 0.3267 | -0.1500 | reached at 0.3267 V | lower bound -0.15 V, needs -0.4338 V | 5.34 | 0.125 / 0.229 | +0.954 / -1.321 | 0.51 | -62.67 | no |
| sf at 27 C | 0.0885 | -0.1500 | reached at 0.0885 V | lower bound -0.15 V, needs -0.2372 V | 31.72 | 0.011 / 16.933 | +0.082 / -100.839 | 15.13 | -16.95 | no |
| sf at 85 C | 0.0000 | -0.1133 | lower bound 0.00 V, needs -0.2441 V | reached at 0.0836 V | 226.86 | -0.292 / 441.379 | -1.750 / -2644.356 | 299.70 | -1.15 | no |
| fs at -20 C | 0.4500 | 0.2838 | upper bound 0.45 V, needs 0.4975 V | reached at 0.2104 V | 30.79 | 5.750 / 0.008 | +34.502 / +0.049 | 15.54 | +0.04 | no |
| fs at 27 C | 0.3001 | 0.3000 | reached at 0.3001 V | upper bound 0.30 V, needs 0.6100 V | 159.20 | 5.182 / 0.011 | +30.791 / +0.043 | 9.25 | +34.57 | no |
| fs at 85 C | 0.0039 | 0.3000 | reached at 0.0039 V | upper bound 0.30 V, needs 1.1830 V | 562.92 | -0.262 / 0.033 | -1.685 / +0.094 | 0.03 | +87.42 | no |

This range closes 3 of 15 points.

| Point | Gm (uS) | DC gain (V/V) | Phase margin (deg) | Noise at 10 kHz (nV/rtHz) | Power, supply + wells (nW) | Rows met |
|---|---|---|---|---|---|---|
| tt at -20 C | 2.376 | +26.23 (28.38 dB) | 89.5 | 177.6 | 70.9 + 1.77 | gm, gain, phase_margin, noise, power |
| tt at 27 C | 2.984 | +23.93 (27.58 dB) | 89.5 | 173.8 | 98.6 + 0.35 | gm, gain, phase_margin, noise, power |
| tt at 85 C | 10.134 | +19.47 (25.79 dB) | 89.4 | 102.9 | 398.7 + 2.59 | gain, phase_margin, noise, power |
| ss at -20 C | 0.278 | +26.47 (28.46 dB) | 90.3 | 513.1 | 8.1 + 0.27 | gain, phase_margin, power |
| ss at 27 C | 2.899 | +21.87 (26.80 dB) | 89.9 | 176.6 | 111.7 + 9.19 | gm, gain, phase_margin, noise, power |
| ss at 85 C | 3.129 | +20.60 (26.28 dB) | 89.8 | 187.3 | 118.8 + 0.15 | gm, gain, phase_margin, noise, power |
| ff at -20 C | 3.337 | +26.15 (28.35 dB) | 89.2 | 149.1 | 98.5 + 0.51 | gm, gain, phase_margin, noise, power |
| ff at 27 C | 4.906 | +23.51 (27.42 dB) | 89.2 | 134.8 | 162.9 + 0.23 | gm, gain, phase_margin, noise, power |
| ff at 85 C | 45.527 | +14.87 (23.45 dB) | 89.5 | 48.2 | 1932.4 + 458.01 | phase_margin, noise |
| sf at -20 C | 2.000 | +3.49 (10.85 dB) | 103.2 | 159.9 | 28.2 + 0.51 | gm, phase_margin, noise, power |
| sf at 27 C | 2.224 | +26.82 (28.57 dB) | 89.2 | 183.6 | 90.7 + 15.13 | gm, gain, phase_margin, noise, power |
| sf at 85 C | 10.399 | +7.72 (17.76 dB) | 93.9 | 101.2 | 1202.4 + 299.70 | phase_margin, noise |
| fs at -20 C | 1.922 | +25.36 (28.08 dB) | 89.6 | 196.1 | 55.3 + 15.54 | gm, gain, phase_margin, noise, power |
| fs at 27 C | 8.786 | +10.42 (20.35 dB) | 92.6 | 107.6 | 332.4 + 9.25 | phase_margin, noise, power |
| fs at 85 C | 50.641 | +0.65 (-3.70 dB) | none, the gain is under 1 at the lowest frequency | 77.1 | 1399.4 + 0.03 | noise |

In the forward range, the OTA meets gm at 9, gain at 10, phase_margin at 14, noise at 14 and power at 12 of 15 points, and all five rows at 8.

### Pumped: reverse bias from pumped rails

| Point | `vpw` (V) | `vnw` (V) | p-well search | n-well search | Replica channel current (nA) | Replica junction current, p-well / n-well (nA) | OTA well sources' current, p / n (nA) | OTA well sources' power (nW) | Switching point from VDD/2 (mV) | Closed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt at -20 C | 0.2306 | 0.0000 | upper bound 0.30 V, needs 0.4218 V | lower bound 0.00 V, needs -0.1823 V | 7.44 | 0.035 / 0.033 | +0.212 / -0.196 | 0.05 | -0.00 | no |
| tt at 27 C | 0.1995 | 0.0996 | reached at 0.1995 V | reached at 0.0996 V | 54.73 | 0.278 / 0.032 | +1.669 / -0.190 | 0.35 | +0.00 | yes |
| tt at 85 C | -0.1208 | 0.5447 | reached at -0.1208 V | reached at 0.5447 V | 54.59 | -0.593 / 0.091 | -3.558 / +0.547 | 0.73 | -0.10 | yes |
| ss at -20 C | 0.0510 | 0.0000 | upper bound 0.30 V, needs 0.4885 V | lower bound 0.00 V, needs -0.3623 V | 0.61 | -0.005 / 0.033 | -0.030 / -0.196 | 0.00 | -0.48 | no |
| ss at 27 C | 0.1362 | 0.0000 | reached at 0.2733 V | lower bound 0.00 V, needs -0.1221 V | 17.48 | 0.050 / 0.271 | +0.299 / -1.627 | 0.04 | -0.02 | no |
| ss at 85 C | -0.0298 | 0.2475 | reached at -0.0298 V | reached at 0.2475 V | 54.58 | -0.451 / 0.033 | -2.705 / -0.201 | 0.13 | -0.10 | yes |
| ff at -20 C | 0.3000 | 0.0883 | upper bound 0.30 V, needs 0.3537 V | reached at 0.0274 V | 31.49 | 0.075 / 0.019 | +0.453 / -0.115 | 0.15 | +0.01 | no |
| ff at 27 C | 0.1206 | 0.3752 | reached at 0.1206 V | reached at 0.3752 V | 54.74 | 0.032 / 0.021 | +0.194 / +0.127 | 0.07 | +0.00 | yes |
| ff at 85 C | -0.2167 | 0.8992 | reached at -0.2167 V | reached at 0.8992 V | 54.60 | -0.626 / 0.141 | -3.757 / +0.845 | 1.57 | -0.09 | yes |
| sf at -20 C | 0.3000 | 0.0000 | upper bound 0.30 V, needs 0.3270 V | lower bound 0.00 V, needs -0.4699 V | 1.60 | 0.075 / 0.033 | +0.662 / -0.137 | 0.20 | -86.24 | no |
| sf at 27 C | -0.2690 | 0.0000 | reached at 0.0885 V | lower bound 0.00 V, needs -0.2459 V | 4.53 | -0.074 / 0.271 | -0.445 / -1.627 | 0.12 | -0.22 | no |
| sf at 85 C | -0.2555 | 0.0836 | reached at -0.2555 V | reached at 0.0836 V | 54.49 | -0.635 / 4.065 | -3.811 / -24.377 | 3.01 | -0.16 | yes |
| fs at -20 C | 0.3000 | 0.5011 | upper bound 0.30 V, needs 0.5132 V | reached at 0.2104 V | 5.52 | 0.075 / 0.039 | +0.453 / +0.232 | 0.25 | +0.11 | no |
| fs at 27 C | 0.3000 | 0.6100 | upper bound 0.30 V, needs 0.3001 V | reached at 0.6098 V | 54.73 | 5.164 / 0.054 | +30.981 / +0.325 | 9.49 | +0.03 | no |
| fs at 85 C | 0.0039 | 1.1904 | reached at 0.0039 V | reached at 1.1904 V | 54.63 | -0.262 / 0.182 | -1.571 / +1.090 | 1.30 | -0.07 | yes |

This range closes 7 of 15 points.

| Point | Gm (uS) | DC gain (V/V) | Phase margin (deg) | Noise at 10 kHz (nV/rtHz) | Power, supply + wells (nW) | Rows met |
|---|---|---|---|---|---|---|
| tt at -20 C | 0.488 | +27.38 (28.75 dB) | 89.9 | 392.2 | 13.4 + 0.05 | gain, phase_margin, power |
| tt at 27 C | 2.984 | +23.93 (27.58 dB) | 89.5 | 173.8 | 98.6 + 0.35 | gm, gain, phase_margin, noise, power |
| tt at 85 C | 2.679 | +20.72 (26.33 dB) | 89.7 | 202.6 | 98.7 + 0.73 | gm, gain, phase_margin, noise, power |
| ss at -20 C | 0.043 | +21.60 (26.69 dB) | 91.2 | 426.4 | 1.2 + 0.00 | gain, phase_margin, power |
| ss at 27 C | 0.977 | +24.33 (27.72 dB) | 89.9 | 306.3 | 32.0 + 0.04 | gm, gain, phase_margin, power |
| ss at 85 C | 2.625 | +20.74 (26.34 dB) | 89.8 | 204.8 | 98.8 + 0.13 | gm, gain, phase_margin, noise, power |
| ff at -20 C | 1.982 | +26.78 (28.56 dB) | 89.4 | 194.4 | 56.7 + 0.15 | gm, gain, phase_margin, noise, power |
| ff at 27 C | 3.047 | +23.99 (27.60 dB) | 89.3 | 171.9 | 98.5 + 0.07 | gm, gain, phase_margin, noise, power |
| ff at 85 C | 2.724 | +20.61 (26.28 dB) | 89.6 | 201.1 | 98.6 + 1.57 | gm, gain, phase_margin, noise, power |
| sf at -20 C | 1.518 | +0.40 (-7.94 dB) | none, the gain is under 1 at the lowest frequency | 374.3 | 9.4 + 0.20 | gm, power |
| sf at 27 C | 0.265 | +23.81 (27.53 dB) | 90.3 | 576.9 | 8.7 + 0.12 | gain, phase_margin, power |
| sf at 85 C | 2.614 | +19.68 (25.88 dB) | 89.9 | 206.2 | 106.0 + 3.01 | gm, gain, phase_margin, noise, power |
| fs at -20 C | 0.373 | +27.36 (28.74 dB) | 89.9 | 443.3 | 9.8 + 0.25 | gain, phase_margin, power |
| fs at 27 C | 3.029 | +22.78 (27.15 dB) | 89.6 | 171.4 | 98.3 + 9.49 | gm, gain, phase_margin, noise, power |
| fs at 85 C | 2.720 | +20.33 (26.16 dB) | 89.7 | 200.4 | 98.5 + 1.30 | gm, gain, phase_margin, noise, power |

In the pumped range, the OTA meets gm at 11, gain at 14, phase_margin at 14, noise at 9 and power at 15 of 15 points, and all five rows at 9.

## The reference

The reference is a beta multiplier in weak inversion, written to `study/beta_reference.spice`. Its M1 is 8 nfet units and its M2 32, so K = 4, with M2's source on 10 segments of `res_xhigh_po_0p35`, 89.2 um each. A mirror of 6 pfet units on each side closes the loop. All units are the inverter's 6/4 um, the nfets on `vpw` and the pfets on `vnw`, so the replica's bias applies to it. With both nfets on one well, the loop sets U_T ln(K) across the resistor, the current is U_T ln(K) / R, and the transconductance to the source of either nfet, I / U_T, is ln(K) / R.

ngspice applies no temperature coefficient to the body of `res_xhigh_po`, so each segment's length is scaled by the kit's body factor at the point's temperature. The replica's target is 10 times the reference's branch current, the current in M2 and the resistor.

The power-up bench ramps the supply and both wells from 0 in 10 us with every node at 0 V, and reads the branch current every 50 us to 5 ms. It has no start-up circuit. The reference starts where the current reaches 90% of its DC value and stays there.

| Point | 10 I_ref / target, sizing's wells | rails | forward | pumped | V_R at the sizing's wells (mV) | Power-up at the sizing's wells | Followed, rails | Followed, forward | Followed, pumped |
|---|---|---|---|---|---|---|---|---|---|
| tt at -20 C | 0.583 | 0.664 | 0.702 | 0.664 | 23.50 | 300 us | 4.88 times outside | yes | 4.88 times outside |
| tt at 27 C | 0.952 | 0.952 | 0.952 | 0.952 | 34.32 | 50 us | yes | yes | yes |
| tt at 85 C | 1.075 | 1.338 | 1.338 | 1.321 | 52.42 | 50 us | 3.02 times outside | 3.02 times outside | yes |
| ss at -20 C | 0.170 | 0.326 | 0.617 | 0.326 | 6.87 | 500 us | 28.48 times outside | 7.88 times outside | 28.48 times outside |
| ss at 27 C | 0.816 | 0.899 | 0.907 | 0.899 | 29.47 | 150 us | 2.81 times outside | yes | 2.81 times outside |
| ss at 85 C | 0.732 | 1.324 | 1.324 | 1.314 | 45.50 | 50 us | yes | yes | yes |
| ff at -20 C | 0.705 | 0.713 | 0.722 | 0.713 | 28.36 | 150 us | 1.24 times outside | yes | 1.24 times outside |
| ff at 27 C | 1.034 | 0.976 | 0.976 | 0.961 | 37.23 | 50 us | 1.69 times outside | 1.69 times outside | yes |
| ff at 85 C | 1.859 | 0.565 | 0.565 | 1.326 | 69.82 | 50 us | 34.82 times outside | 34.82 times outside | yes |
| sf at -20 C | 0.043 | 0.114 | 0.386 | 0.114 | 1.77 | 50 us | no centred current | no centred current | no centred current |
| sf at 27 C | 0.502 | 0.735 | 0.929 | 0.706 | 18.29 | 50 us | no centred current | no centred current | 8.47 times outside, does not start |
| sf at 85 C | 0.813 | 1.346 | 1.563 | 1.325 | 47.10 | 50 us | no centred current | 2.73 times outside | yes |
| fs at -20 C | 0.689 | 0.695 | 0.588 | 0.646 | 27.74 | 200 us | no centred current | 1.05 times outside | 6.43 times outside |
| fs at 27 C | 1.190 | 0.932 | 0.932 | 0.850 | 42.79 | 50 us | no centred current | no centred current | yes |
| fs at 85 C | 2.565 | 2.081 | 2.081 | 1.309 | 87.26 | 50 us | no centred current | no centred current | yes |

The middle columns give ten times the reference's current over the target with the reference on each range's wells. A range follows the reference at a point where the reference starts and some well bias inside the range lets both matrices meet at VDD/2 at ten times the reference's current.

Over the 15 points and 4 biases, the reference's slowest start takes 3400 us, on the rails range's wells at ss at -20 C. It does not start on the pumped range's wells at sf at 27 C, where its current is 0.009 of the DC value at 5 ms, so the bias needs a start-up circuit.

At the weakest point, sf at -20 C, ten times the reference carries 0.043 of the target on the sizing's wells and 0.114 on the rails range's, 0.386 on the forward range's, 0.114 on the pumped range's.

At the strongest point, fs at 85 C, ten times the reference carries 2.565 of the target on the sizing's wells and 2.081 on the rails range's, 2.081 on the forward range's, 1.309 on the pumped range's.

No range follows the reference at every point. The pumped range follows it at 8 of 15 points, and its worst is sf at -20 C, where no current lets both matrices meet at VDD/2.

## Second calculations

Each kind of figure that the study adds is compared at one point with a hand calculation or a second simulation, inside a bound that a factor of 2 would break.

| Figure | Point | Second calculation | Study | Ratio | Bound | Verdict |
|---|---|---|---|---|---|---|
| Restored channel current | tt at 85 C, pumped range | weak-inversion body effect, I e^(gmbs/I dV) from the sizing's `vpw`, dV = -320.8 mV: 48.03 nA | 54.73 nA | 0.878 | within 1.3x | met |
| Junction current of one nfet unit | tt at 27 C, `vpw` = 0.45 V | BSIM4 diode law with the kit's jss, jsws, njs and xtis: 4.269 nA | 4.286 nA | 0.996 | within 1.2x | met |
| Reference current | tt, 27 C, sizing's wells | U_T ln(K) / R, R = 6.545 Mohm by the kit's equations: 5.479 nA | 5.211 nA | 1.051 | within 1.15x | met |
| Phase margin | tt, 27 C, sizing's wells | single pole at the same DC gain: 92.39 deg | 89.47 deg | -2.92 deg | within 5 deg | met |
| Input-referred noise | tt, 27 C, sizing's wells | sqrt(24 q I) / Gm from the replica's current: 153.6 nV/rtHz | 173.6 nV/rtHz | 1.130 | within 1.3x | met |
| OTA supply power | tt, 27 C, sizing's wells | six replicas' short-circuit current at 0.3 V: 98.56 nW | 98.56 nW | 1.0000 | within 1.05x | met |

The extrapolated voltage past a bound is compared with the widest sweep wherever that sweep reaches the target, at 28 bounds. The distance past the bound by extrapolation over that by the sweep lies between 0.955 and 1.045, the farthest at sf at 85 C in the rails range, against a bound of 1.4x: met.

The noise estimate counts 2qI for each device, and ngspice's model gives more in weak inversion at this drain voltage. The phase margin falls short of a single pole's by the gate-drain feedthrough and the output's second-order terms.

## Conclusion

| Bias | Points closed | gm | gain | phase_margin | noise | power | All five |
|---|---|---|---|---|---|---|---|
| sizing's wells | not searched | 6 | 6 | 13 | 10 | 12 | 1 |
| rails | 1 | 9 | 10 | 13 | 11 | 13 | 6 |
| forward | 3 | 9 | 10 | 14 | 14 | 12 | 8 |
| pumped | 7 | 11 | 14 | 14 | 9 | 15 | 9 |

Each count is of 15 points.

Some range meets all five rows at tt at -20 C (forward), tt at 27 C (rails, forward, pumped), tt at 85 C (pumped), ss at 27 C (forward), ss at 85 C (rails, forward, pumped), ff at -20 C (rails, forward, pumped), ff at 27 C (rails, forward, pumped), ff at 85 C (pumped), sf at 27 C (rails, forward), sf at 85 C (rails, pumped), fs at -20 C (forward), fs at 27 C (pumped) and fs at 85 C (pumped).

No range meets all five rows at ss at -20 C and sf at -20 C.

| Point | Rows missed, rails | Rows missed, forward | Rows missed, pumped |
|---|---|---|---|
| tt at -20 C | gm, noise | none | gm, noise |
| tt at 27 C | none | none | none |
| tt at 85 C | gm | gm | none |
| ss at -20 C | gm, noise | gm, noise | gm, noise |
| ss at 27 C | noise | none | noise |
| ss at 85 C | none | none | none |
| ff at -20 C | none | none | none |
| ff at 27 C | none | none | none |
| ff at 85 C | gm, gain, power | gm, gain, power | none |
| sf at -20 C | gain, phase_margin, noise | gain | gain, phase_margin, noise |
| sf at 27 C | none | none | gm, noise |
| sf at 85 C | none | gm, gain, power | none |
| fs at -20 C | gain | none | gm, noise |
| fs at 27 C | gm, gain | gm, gain | none |
| fs at 85 C | gm, gain, phase_margin, power | gm, gain, phase_margin, power | none |

The pumped range holds the rails range, yet at sf at 27 C it misses gm and noise, which the rails range meets. The pumped range's bias there runs the replica at 4.53 nA with its switching point -0.22 mV from VDD/2, and the rails range's at 13.37 nA and -43.48 mV. The search prefers a centred switching point to a current nearer the target.

The forward range holds the rails range, yet at sf at 85 C it misses gm, gain and power, which the rails range meets. The forward range's bias there runs the replica at 226.86 nA with its switching point -1.15 mV from VDD/2, and the rails range's at 102.24 nA and -30.76 mV. The search prefers a centred switching point to a current nearer the target.

The pumped range holds the rails range, yet at fs at -20 C it misses gm and noise, which the rails range meets. The pumped range's bias there runs the replica at 5.52 nA with its switching point +0.11 mV from VDD/2, and the rails range's at 20.86 nA and +35.68 mV. The search prefers a centred switching point to a current nearer the target.

To restore the target at every point, `vpw` must span -0.255 V, at sf at 85 C, to 0.513 V, at fs at -20 C, and `vnw` -0.470 V, at sf at -20 C, to 1.190 V, at fs at 85 C. These are read from the widest sweep, or by extrapolation where it does not reach. Reverse bias would need pumped rails at -0.255 V and 1.190 V. At the other end, the wells would forward-bias the nfets' source junctions by 0.513 V and the pfets' source junctions by 0.770 V, past the forward range's 0.45 V.

With both the forward and the pumped range, `vpw` from -0.30 to 0.45 V and `vnw` from -0.15 to 1.20 V, the unit sweeps meet the target at 10 of 15 points, all but tt at -20 C, ss at -20 C, sf at -20 C, sf at 27 C and fs at -20 C. The replica and the OTA were not run at that union's wells.

The best figure of each every-point row so far, over the sizing's wells and the three ranges, is the following. It goes into the row's line of `signoff/pending`.

| Row | Bias | Worst point at that bias | Points met |
|---|---|---|---|
| gm | forward | 0.278 to 50.641 uS over the points, farthest outside at fs at 85 C | 9 |
| gain | forward | -3.70 dB at fs at 85 C | 10 |
| phase_margin | forward | no figure at fs at 85 C | 14 |
| noise | rails | 426.42 nV/rtHz at ss at -20 C | 11 |
| power | pumped | 109.00 nW at sf at 85 C | 15 |

The extreme points of the study are sf at -20 C and fs at 85 C.
