* Self-biased inverter and an open copy at its switching point
* Each brace pair is a placeholder that study/sizing.py fills.
* The open copy's input is moved to the self-biased copy's output before
* the transfer function and the noise are taken.
{subcircuit}
Vself vself 0 {vdd}
xself yself yself vself 0 vpw vnw {cell}
Vopen vopen 0 {vdd}
Vin a 0 {half} ac 1
xopen a y vopen 0 vpw vnw {cell}
Vpw vpw 0 {well_p}
Vnw vnw 0 {well_n}
.control
* Switching point and short-circuit current
op
let vsp_error_mv = 1000 * (v(yself) - {half})
let supply_pa = -1e12 * i(vself)
print vsp_error_mv supply_pa

* Gain at the switching point
set vsp = $&v(yself)
alter vin dc = $vsp
tf v(y) vin
let gain_tf = transfer_function
print gain_tf

* Input-referred noise
noise v(y) vin dec {points_per_decade} {start_hz} {stop_hz}
setplot noise1
let k = 0
while k < length(inoise_spectrum)
  let density = inoise_spectrum[k]
  echo noise_$&k = $&density
  let k = k + 1
end
.endc
