* Column at the switching point
* Each brace pair is a placeholder that study/sizing.py fills.
* The gate and drain take the AC source in turn, at 10 Hz, where every
* node of a series column is still quasi-static.
{subcircuit}
Vd d 0 {half}
Vg g 0 {half}
Vs s 0 {source}
Vb b 0 {body}
xcolumn d g s b {cell}
.control
* Operating point
op
let current = abs(i(vd))
let body = abs(i(vb))
print current body

* Gate drive
alter vg ac = 1
ac lin 1 10 10
let gm = abs(real(i(vd)))
let cgg = abs(imag(i(vg))) / (2 * pi * 10)
print gm cgg

* Drain drive
alter vg ac = 0
alter vd ac = 1
ac lin 1 10 10
let gds = abs(real(i(vd)))
let cdd = abs(imag(i(vd))) / (2 * pi * 10)
let cgd = abs(imag(i(vg))) / (2 * pi * 10)
print gds cdd cgd
.endc
