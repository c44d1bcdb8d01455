# Review table

This table follows each finding of the plan's design review to the test or run of this project that shows it. Most findings concern the Nauta OTA, its sizing and its bias, which are not built yet. For those, the table names the part that will cover the finding and the row of `signoff/pending` that keeps it open.

## Findings of the design review

| ID | Finding | Covered by | Open item |
|---|---|---|---|
| O1 | Short units cannot give the OTA its gain, so the inverter needs a long effective length and a gain budget well above the OTA's row. | Not covered yet. The OTA's sizing report will cover it with its table of inverter gain against effective length and series count. | `nauta_ota:spec:gain_typical` |
| O2 | Sign-off time grows faster than the device count, so the count is capped and offset is read from one servo operating point. | Not covered yet. The OTA's first whole sign-off after extraction, timed per bench and entered in the budget, will cover it. | `ilistack:layout:nauta_ota` |
| O3 | A planted fault cannot be caught on a row that already fails at some corner on the clean design. | Not covered yet. The `oversized_inv3_inv6` fault in `signoff/nauta_ota.toml`, caught on `gain_typical` at tt and 27 C, will cover it. | `nauta_ota:faults:oversized_inv3_inv6` |
| O4 | The open-loop ac method reports a latched OTA as a good one, because the gain magnitude and the phase margin both look normal. | Not covered yet. The same fault will cover it, with the `ac` bench failing a gain of the wrong sign and a listed case just inside the latch point. | `nauta_ota:faults:oversized_inv3_inv6` |
| O5 | The noise row, not the Gm row, sets the lower edge of the Gm window that the bias must hold. | Not covered yet. The corner study's table of noise against Gm will cover it. | `nauta_ota:spec:noise` |
| L1 | A small pfet matrix alone breaks the offset row, so each matrix has a gate area budget from the kit's mismatch coefficients. | Not covered yet. The `offset_sigma` row at 40 samples, with the sizing report's mismatch estimate beside it, will cover it. | `nauta_ota:spec:offset_sigma` |
| L2 | A small oversize of Inv3 and Inv6 raises the gain instead of failing it, so the fault as first written would not be caught. | Not covered yet. The `oversized_inv3_inv6` fault, which doubles their columns and names the one row `gain_typical`, will cover it. | `nauta_ota:faults:oversized_inv3_inv6` |
| L3 | An analog configuration without a bench-measured binding row is refused, so the primitives need the locked `switching_point` row. | `signoff run signoff/primitives.toml`, `switching_point` row. | none |
| L4 | Searching for the offset with a sweep is slow, and a sample outside the search window is missed. | Not covered yet. The `offset` bench with one servo operating point per sample, timed in the OTA's whole sign-off, will cover it. | `nauta_ota:spec:offset_sigma` |
| L5 | Forward well bias alone cannot correct the current spread toward the fast and hot corners. | Not covered yet. The corner study's range budget, computed and then simulated on a replica inverter, will cover it. | `nauta_ota:spec:gm` |
| B1 | The sign-off budget ignored that every kit device adds its own model cost to each run. | Not covered yet. The OTA's timed whole sign-off will cover it, with each bench run at tt held to the budget. | `ilistack:layout:nauta_ota` |
| B2 | A core sized for gain alone loads each output with far more than the 10 pF capacitor. | Not covered yet. The sizing report's gain table, with the node capacitance of each output, unity-gain frequency and feedthrough zero, will cover it. | `nauta_ota:spec:gain_typical` |
| B3 | On a large core the gate-drain feedthrough lifts the input-referred noise at 10 kHz above the row. | Not covered yet. The corner study's table of noise against Gm will cover it. | `nauta_ota:spec:noise` |
| B4 | None of the planned bias knobs alone has the range that the corners need, even across temperature at tt. | Not covered yet. The corner study's range budget on a replica will cover it. | `nauta_ota:spec:gm` |
| B5 | The noise floor narrows the Gm window, and its lower edge depends on the sizing, so both measured edges are kept. | Not covered yet. The corner study's table of noise against Gm, on the project's own sizing, will cover it. | `nauta_ota:spec:noise` |

## Cases of the second review

A second review of the plan found three more cases by reading the plan and the specification. Each falls on a part that is not built yet, so its rule goes into that part's description, and a row of `signoff/pending` keeps it open until a test or run shows it. Cases 1 and 2 need the bias and the OTA, so nothing was simulated for them. Case 3 was checked on a lone reference device, as its section says.

### Case 1: bias start-up

Every binding row of the OTA is read at an operating point, or linearised around one. With a stored column selection, every column code is a valid DC solution, so the solver can land on the good one while the real block, powered up from zero, stops at another code, hunts between two codes or stays in the reference's near-zero-current state. An oscillating servo also has a normal operating point. All rows could then pass on an OTA with the wrong Gm or none.

The bias therefore gets a start-up transient check at all 15 points, the five corners at each of the three temperatures. The check ramps vdd from 0 and requires the column code and the bias to settle, without hunting, at the values that the other benches use. The row `ilistack:miss:bias_startup_transient` stays in `signoff/pending` until the check is written and met.

### Case 2: latch through mismatch

Mismatch between the inverters can make Inv3 and Inv6 stronger than Inv4 and Inv5 by more than 1/A in some samples, and the OTA then latches. The offset servo still converges on the balanced, unstable solution and prints an ordinary `vos_mv`, and the offset sigma can stay inside its row. The rows that could show a latch run without mismatch or hold the outputs.

Each offset sample therefore repeats its operating point with the servo's output target moved by a few mV, and prints a failing `vos_mv` when the input moves the wrong way. The matrix areas are sized for the latch margin as well as for the offset sigma. The row `ilistack:miss:offset_latch_detect` stays in `signoff/pending` until the `offset` bench does this.

### Case 3: reference range

A beta multiplier of fixed devices may not work at both ss and -20 C and ff and 85 C. Its diode-connected device needs a gate voltage of a few kT/q and must leave headroom for the mirror, yet at the fast and hot end the same device may carry more than the reference current with no gate voltage at all. Scaling the width moves both ends alike, and the well bias that could help is set by a loop that itself needs this reference.

`study/review_cases.py` runs the shortest simulation that shows this case, one nfet_01v8_lvt of 4/0.5 um at both ends, and writes `study/review_cases.md`. Its figures differ from the case's, since the case borrowed the self-biased inverter's currents. At VGS = 0 the device carries 87 pA at ff and 85 C, under the PTAP target of 104 pA that follows from 74 pA at ss and -20 C with VGS = 235 mV. With three thermal voltages across the diode, 92.6 mV at 85 C, it carries 724 pA, about seven times the target, so the case's conclusion holds.

The reference therefore enters the range budget of the corner study's first step, at both extremes, beside the replica inverter. Its devices share the replica's well bias and column selection, and the bias has a defined power-up setting. The row `ilistack:miss:reference_range` stays in `signoff/pending` until the range budget shows the reference working at both ends.
