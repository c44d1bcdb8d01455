* Self-biased switching point of one mismatch sample
* Each brace pair is a placeholder that study/sizing.py fills.
{subcircuit}
Vdd vdd 0 {vdd}
Vpw vpw 0 {well_p}
Vnw vnw 0 {well_n}
xself y y vdd 0 vpw vnw {cell}
.control
op
let vsp_error_mv = 1000 * (v(y) - {half})
print vsp_error_mv
.endc
