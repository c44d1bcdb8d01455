# Design review S3: the reference's range

This file is generated. `python3 study/review_cases.py`, run from the repository's root, writes it from
ngspice runs in `build/study/review_cases/`. Change the script and run it again rather than edit this file.

Every figure here comes from one run with ngspice-45: `python3 study/review_cases.py` on 2026-12-24 at commit
b08ada0.

Each figure comes from one operating point of a single nfet_01v8_lvt of W/L = 4/0.5 um, with the kit's models
in include form.

| Corner | Temperature (C) | VGS (mV) | VDS (mV) | Drain current (pA) |
|---|---|---|---|---|
| ss | -20 | 150.0 | 150.0 | 4.207 |
| ss | -20 | 235.0 | 235.0 | 73.64 |
| ff | 85 | 0.0 | 150.0 | 87.21 |
| ff | 85 | 92.6 | 92.6 | 723.7 |
| ff | 85 | 150.0 | 150.0 | 2895 |

A diode-connected reference device that carries 73.64 pA at ss and -20 C with VGS = 235 mV must carry 104.2 pA
at ff and 85 C if its current is PTAT, proportional to absolute temperature. With VGS = 0 at ff and 85 C it
carries 87.21 pA, under the target, so the case overstates the spread of a lone device. The case also asks for
at least three thermal voltages across the diode, 92.6 mV at 85 C, where the device carries 723.7 pA, 6.95
times the target. No allowed VGS gives the target, so the conclusion of the case holds.

The script exits with 0 when the case holds, 1 when it does not, and 2 when the runs give no usable figure.
