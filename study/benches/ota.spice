* Six-inverter OTA with ideal 10 pF loads
* Each brace pair is a placeholder that study/sizing.py fills. The
* testbench and the gain and Gm lines are the library's, shared with the
* bias study.
{subcircuit}
{testbench}
.control
* Supply and well currents
op
let supply_a = -i(vdd)
let well_p_a = abs(i(vpw))
let well_n_a = abs(i(vnw))
print supply_a well_p_a well_n_a

{gain_and_gm}
* Unity-gain frequency
ac dec 20 1 10meg
let magnitude = abs(v(outp) - v(outn))
meas ac unity_gain_hz when magnitude = 1 fall = 1

* Input-referred noise at 10 kHz, the 41st point of ten a decade from 1 Hz
noise v(outp, outn) vid dec 10 1 1meg
setplot noise1
let noise_10k = inoise_spectrum[40]
print noise_10k
.endc
