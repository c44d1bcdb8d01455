# Design equations against ngspice

This file is generated. `python3 study/equations.py`, run from the repository's root, writes it and
`study/equations.json` from ngspice runs in `build/study/equations/`. Change the script and run it again
rather than edit this file.

The run of 2026-12-25 at commit f8790ed used ngspice 45 at tt, 27 C and
VDD = 0.3 V, with the kit's models in the include form and 7 ngspice runs. Every run
uses the OTA's matched inverter of `ilistack/cells.py` (106 nfet and 70 pfet columns of 6/4 um units) with the p-well at 0.2 V and
the n-well at 0.1 V from ideal sources, and the six-inverter OTA is the schematic that
`ilistack.schematic.nauta_subckt` writes, Inv1 from `inp` to `outn` and Inv2 from `inn` to `outp`.
kT/q is 25.865 mV.

## The operating point

Every equation is fed from one operating point, that of the self-biased inverter, read from the
device figures `@m...[id]`, `[gm]` and `[gds]` summed over each matrix. The zero-gate currents
come from a copy of the inverter with its output held at VDD/2.

| Figure | Value | Where from |
|---|---|---|
| Switching point V_SP | 149.861 mV | voltage of the self-biased inverter |
| I_SC | 54.73 nA | mean of the nfet's 54.73 nA and the pfet's 54.73 nA |
| n_p | 1.6682 | pfet current over gm_p kT/q (eq. B.1) |
| n_n | 1.2338 | nfet current over gm_n kT/q (eq. B.1) |
| gm_p, gm_n | 1.268 uS, 1.715 uS | sums of each matrix's device gm |
| go_p, go_n | 24.16 nS, 17.1 nS | sums of each matrix's device gds |
| I_D0 (W/L), pfet | 1.339 nA | held copy, input at VDD, output at VDD/2 |
| I_D0 (W/L), nfet | 455.5 pA | held copy, input at 0, output at VDD/2 |
| n_p at no gate voltage | 1.5034 | held copy, input at VDD |
| n_n at no gate voltage | 1.1985 | held copy, input at 0 |

## Comparisons

Each ratio is the equation's prediction over the figure ngspice gives for the same netlist. A
comparison is met when the ratio lies within its bound of 1. A miss stays in the tests as a listed
miss, with its own row in `signoff/pending` under the key that the list of misses gives.

| Equation | Figure | Predicted | ngspice | Ratio | Bound | Verdict |
|---|---|---|---|---|---|---|
| (2.4a) | I_SC from the pfet's zero-gate current | 43.17 nA | 54.73 nA | 0.7888 | 20% | listed miss |
| (2.4b) | I_SC from the nfet's zero-gate current | 49.87 nA | 54.73 nA | 0.9113 | 20% | met |
| (2.5) | inverter output current, worst point, Vi = 50 mV | 551.4 nA | 476.2 nA | 1.1579 | 20% | met |
| (3.2) | OTA output current, worst point, Vid = -100 mV | -408 nA | -397 nA | 1.0277 | 10% | met |
| (3.4) | Gm at Vid = 0 | 2.983 uS | 2.987 uS | 0.9988 | 2% | met |
| (3.6) | DC gain | 24.1 V/V (27.64 dB) | 23.98 V/V (27.60 dB) | 1.0049 | 5% | met |
| (3.12b) | HD3 at 15 mV peak | 0.1858% | 0.1708% | 1.0877 | 20% | met |
| (3.13) | CMRR, common mode moved at a fixed supply | 35.89 V/V (31.10 dB) | 113 V/V (41.06 dB) | 0.3176 | 20% | listed miss |
| (3.14) | PSRR, supply moved at fixed inputs | 71.77 V/V (37.12 dB) | 80.16 V/V (38.08 dB) | 0.8953 | 20% | met |

The two forms of (2.4) extrapolate each device's current from no gate-source voltage to V_SP with
the slope factor at V_SP. Over those 150 mV the nfet's slope factor goes from
1.199 to 1.234 and the pfet's from 1.503 to 1.668, so the pfet's form carries the larger error. Near the
switching point, where the OTA works, the curves below hold closer.

(3.4) follows from (B.1) at the operating point, so its ratio shows that the OTA's Gm with held
outputs is the transconductance of one inverter. The gain of (3.6) counts only the devices'
gds at each output.

## Output current of the OTA

The outputs are held at VDD/2 and Vid is split evenly about VDD/2. The current is the one into
`outp` less the one into `outn`, which has the sign of Vid. The point at Vid = 0, where both
are zero, is left out.

| Vid | (3.2) | ngspice | Ratio |
|---|---|---|---|
| -100 mV | -408 nA | -397 nA | 1.0277 |
| -95 mV | -376.5 nA | -367.4 nA | 1.0248 |
| -90 mV | -346.8 nA | -339.4 nA | 1.0220 |
| -85 mV | -319 nA | -312.9 nA | 1.0194 |
| -80 mV | -292.7 nA | -287.8 nA | 1.0170 |
| -75 mV | -267.9 nA | -264 nA | 1.0147 |
| -70 mV | -244.5 nA | -241.4 nA | 1.0126 |
| -65 mV | -222.2 nA | -219.9 nA | 1.0107 |
| -60 mV | -201.1 nA | -199.3 nA | 1.0089 |
| -55 mV | -181 nA | -179.7 nA | 1.0073 |
| -50 mV | -161.8 nA | -160.9 nA | 1.0058 |
| -45 mV | -143.4 nA | -142.8 nA | 1.0045 |
| -40 mV | -125.8 nA | -125.3 nA | 1.0033 |
| -35 mV | -108.7 nA | -108.5 nA | 1.0022 |
| -30 mV | -92.19 nA | -92.07 nA | 1.0013 |
| -25 mV | -76.14 nA | -76.09 nA | 1.0005 |
| -20 mV | -60.46 nA | -60.46 nA | 0.9999 |
| -15 mV | -45.08 nA | -45.11 nA | 0.9994 |
| -10 mV | -29.93 nA | -29.96 nA | 0.9991 |
| -5 mV | -14.93 nA | -14.95 nA | 0.9989 |
| 5 mV | 14.93 nA | 14.95 nA | 0.9989 |
| 10 mV | 29.93 nA | 29.96 nA | 0.9991 |
| 15 mV | 45.08 nA | 45.11 nA | 0.9994 |
| 20 mV | 60.46 nA | 60.46 nA | 0.9999 |
| 25 mV | 76.14 nA | 76.09 nA | 1.0005 |
| 30 mV | 92.19 nA | 92.07 nA | 1.0013 |
| 35 mV | 108.7 nA | 108.5 nA | 1.0022 |
| 40 mV | 125.8 nA | 125.3 nA | 1.0033 |
| 45 mV | 143.4 nA | 142.8 nA | 1.0045 |
| 50 mV | 161.8 nA | 160.9 nA | 1.0058 |
| 55 mV | 181 nA | 179.7 nA | 1.0073 |
| 60 mV | 201.1 nA | 199.3 nA | 1.0089 |
| 65 mV | 222.2 nA | 219.9 nA | 1.0107 |
| 70 mV | 244.5 nA | 241.4 nA | 1.0126 |
| 75 mV | 267.9 nA | 264 nA | 1.0147 |
| 80 mV | 292.7 nA | 287.8 nA | 1.0170 |
| 85 mV | 319 nA | 312.9 nA | 1.0194 |
| 90 mV | 346.8 nA | 339.4 nA | 1.0220 |
| 95 mV | 376.5 nA | 367.4 nA | 1.0248 |
| 100 mV | 408 nA | 397 nA | 1.0277 |

## Output current of the inverter

The output is held at VDD/2 while the input is swept. The current is the one out of the output,
I_p - I_n. Points within 4 mV of the switching point are left out.

| Vi | (2.5) | ngspice | Ratio |
|---|---|---|---|
| 50 mV | 551.4 nA | 476.2 nA | 1.1579 |
| 55 mV | 490.4 nA | 429.5 nA | 1.1417 |
| 60 mV | 436 nA | 387 nA | 1.1266 |
| 65 mV | 387.4 nA | 348.2 nA | 1.1123 |
| 70 mV | 343.9 nA | 312.9 nA | 1.0991 |
| 75 mV | 305 nA | 280.7 nA | 1.0868 |
| 80 mV | 270.2 nA | 251.3 nA | 1.0753 |
| 85 mV | 238.9 nA | 224.4 nA | 1.0648 |
| 90 mV | 210.8 nA | 199.7 nA | 1.0552 |
| 95 mV | 185.4 nA | 177.1 nA | 1.0464 |
| 100 mV | 162.3 nA | 156.3 nA | 1.0385 |
| 105 mV | 141.4 nA | 137.1 nA | 1.0313 |
| 110 mV | 122.2 nA | 119.2 nA | 1.0250 |
| 115 mV | 104.4 nA | 102.4 nA | 1.0195 |
| 120 mV | 87.87 nA | 86.6 nA | 1.0147 |
| 125 mV | 72.26 nA | 71.51 nA | 1.0106 |
| 130 mV | 57.35 nA | 56.94 nA | 1.0072 |
| 135 mV | 42.88 nA | 42.68 nA | 1.0045 |
| 140 mV | 28.6 nA | 28.53 nA | 1.0025 |
| 145 mV | 14.26 nA | 14.24 nA | 1.0013 |
| 155 mV | -15.71 nA | -15.72 nA | 0.9993 |
| 160 mV | -31.93 nA | -31.94 nA | 0.9998 |
| 165 mV | -49.42 nA | -49.38 nA | 1.0007 |
| 170 mV | -68.55 nA | -68.41 nA | 1.0022 |
| 175 mV | -89.76 nA | -89.38 nA | 1.0042 |
| 180 mV | -113.5 nA | -112.8 nA | 1.0067 |
| 185 mV | -140.4 nA | -139 nA | 1.0099 |
| 190 mV | -170.9 nA | -168.6 nA | 1.0137 |
| 195 mV | -205.9 nA | -202.3 nA | 1.0181 |
| 200 mV | -246.2 nA | -240.7 nA | 1.0232 |
| 205 mV | -292.8 nA | -284.5 nA | 1.0290 |
| 210 mV | -346.7 nA | -334.8 nA | 1.0356 |
| 215 mV | -409.3 nA | -392.4 nA | 1.0430 |
| 220 mV | -482.1 nA | -458.6 nA | 1.0512 |
| 225 mV | -566.9 nA | -534.6 nA | 1.0604 |
| 230 mV | -665.7 nA | -621.9 nA | 1.0705 |
| 235 mV | -781 nA | -722 nA | 1.0817 |
| 240 mV | -915.6 nA | -837 nA | 1.0939 |
| 245 mV | -1.073 uA | -968.8 nA | 1.1074 |
| 250 mV | -1.256 uA | -1.12 uA | 1.1220 |

## Third harmonic

The OTA's outputs are held at VDD/2 and Vid is a sine of 15 mV peak at
1 kHz. The third harmonic of
the output current over its fundamental comes from a transient of two periods, its last period sampled
at 128 points. As a second calculation, an odd polynomial of order 7 fitted to a DC sweep of
the same current from -20 to 20 mV gives
0.1698% at 15 mV, against
0.1708% from the transient.

The thesis quotes an HD3 of 0.1% at 18.8 mV peak, while (3.12b) with its own slope factors
(n_p = 1.36, n_n = 1.16) and its kT/q of 25.9 mV gives 0.357% there.
The thesis
measured it at the output voltage of a Gm-C integrator, a 22 nF capacitor driven at 10 Hz, and an
ideal integrator divides the third harmonic of its current by three. The same was run here:

| Figure at 18.8 mV peak | HD3 |
|---|---|
| (3.12b) with this run's slope factors | 0.2919% |
| ngspice, polynomial of the DC sweep | 0.2664% |
| ngspice, output current with the outputs held | 0.2678% |
| ngspice, output voltage of the integrator, 22 nF on each output | 0.1438% |
| integrator over output current | 0.5368 |

ngspice supports the reading that (3.12b) gives the HD3 of the output current, here within 9% of it, so that with the thesis's slope factors the current carries about 0.36% at 18.8 mV. The thesis's 0.1% is a figure of the integrator's output voltage, which lies below the current's. An ideal integrator would divide it by three, and a third of 0.357% is 0.119%, beside the 0.13% that the thesis simulated at 19 mV (section 4.2.4) and the total distortion of 0.098% it measured (section 4.3.4). Here the integrator's output reads 0.537 times the current's HD3 rather than a third. Its outputs swing 20 mV each way, so the output conductances, which (3.12b) leaves out, may add distortion of their own, and this run does not separate the two. (3.12b) gives 0.1% of the current only near 10 mV peak with the thesis's figures.

## Rejection ratios

The thesis models mismatch as an offset in series with one input (eq. A.16). Here 1 mV is placed
in series with `inp` of an OTA whose outputs are held at VDD/2, and each transconductance is the
central difference of the output current over 1 mV. Each ratio divides the
OTA's Gm with no offset
by that transconductance.

| Figure | Moved | Transconductance | Ratio | Equation |
|---|---|---|---|---|
| CMRR | both inputs, supply fixed | 26.44 nS | 113 V/V (41.06 dB) | 35.89 V/V (31.10 dB) |
| PSRR | supply, inputs fixed | 37.26 nS | 80.16 V/V (38.08 dB) | 71.77 V/V (37.12 dB) |
| PSRR | supply, inputs at half of it | 50.48 nS | 59.18 V/V (35.44 dB) | 71.77 V/V (37.12 dB) |
| CMRR as (3.13) derives it | supply at twice the common mode |  | 29.59 V/V (29.42 dB) | 35.89 V/V (31.10 dB) |

The thesis derives (3.13) by setting VDD = 2 V_SP before it differentiates with respect to V_SP
(Appendix A.6), so the supply moves with the common mode, at twice its rate. It derives (3.14)
with the inputs at VDD/2 (Appendix A.7). With a fixed supply, the pfet and nfet terms of the
common-mode transconductance have opposite signs, and the offset's transconductance goes with
1/n_n^2 - 1/n_p^2 rather than with the sum that (3.13) holds. That form, I_SC V_OS (1/n_n^2 - 1/n_p^2)
/ (kT/q)^2, gives 24.34 nS against ngspice's
26.44 nS. The last two rows of the table, moved as the thesis's derivations move
them, read 1.213 and 1.213 times the equations' figures. The
comparisons above move one source at a time, the common mode at a fixed supply and the supply at
fixed inputs, as the thesis's own simulations of section 4.2.6 moved them. The bench of the
specification's `cmrr` and `psrr` rows is not written yet.

## Misses

- `ilistack:equation:short_circuit_current:pfet` (listed in `signoff/pending`): equation short_circuit_current_pfet (2.4a) disagrees with ngspice: predicted 4.317e-08, ngspice 5.473e-08, ratio 0.7888, bound 20%. (2.4) holds the slope factor constant, while the pfet's grows from 1.503 at no gate voltage to 1.668 at V_SP.
- `ilistack:equation:gain:cmrr` (listed in `signoff/pending`): equation cmrr (3.13) disagrees with ngspice: predicted 35.89, ngspice 113, ratio 0.3176, bound 20%. At a fixed supply the pfet's and the nfet's terms of the common-mode transconductance have opposite signs, and their difference gives 24.34 nS against ngspice's 26.44 nS, while (3.13) adds them.
