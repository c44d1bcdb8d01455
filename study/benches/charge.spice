* Charge of a gate step, then a drain step
* Each brace pair is a placeholder that study/sizing.py fills.
* The gate draws no DC current, so its charge gives Cgg and then Cgd. The
* drain's DC current changes by gds times the step, some thousand times
* less than the charge over the window, and is subtracted all the same.
{subcircuit}
Vd d 0 pwl(0 {half} 5n {half} 6n {stepped})
Vg g 0 pwl(0 {half} 1n {half} 2n {stepped})
Vs s 0 {source}
Vb b 0 {body}
xcolumn d g s b {cell}
.control
tran 5p 10n

* Gate step at 1 ns, drain step at 5 ns
meas tran qgg integ i(vg) from=0.5n to=4.5n
meas tran qgd integ i(vg) from=4.5n to=9.5n
meas tran idd_before find i(vd) at=4.5n
meas tran idd_after find i(vd) at=9.5n
meas tran qdd_total integ i(vd) from=4.5n to=9.5n

* Charge over the step
let cgg = abs(qgg) / {step}
let cgd = abs(qgd) / {step}
let qdd = qdd_total - idd_before * 1.5n - idd_after * 3.5n
let cdd = abs(qdd) / {step}
print cgg cgd cdd
.endc
