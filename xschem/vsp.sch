v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased switching point of the matched inverter} 100 -300 0 0 0.3 0.3 {}
N 160 0 200 0 {lab=y}
N 160 0 160 60 {lab=y}
N 160 60 280 60 {lab=y}
N 280 0 280 60 {lab=y}
N 240 -40 240 -120 {lab=vdd}
N 80 -120 240 -120 {lab=vdd}
N 80 -120 80 -90 {lab=vdd}
N 80 -30 80 80 {lab=0}
N 80 80 240 80 {lab=0}
N 240 40 240 80 {lab=0}
C {matched_inverter.sym} 240 0 0 0 {name=xdut}
C {devices/vsource.sym} 80 -60 0 0 {name=Vdd value=\{vdd\}}
C {devices/gnd.sym} 80 80 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 280 60 0 1 {name=l2 lab=y}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l3 lab=vdd}
C {devices/code_shown.sym} 400 -200 0 0 {name=measure only_toplevel=false value="
.control
op
let vsp_error_mv = 1000 * (v(y) - v(vdd) / 2)
print vsp_error_mv
.endc
"}
