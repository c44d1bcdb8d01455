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
C {devices/lab_pin.sym} 260 40 0 1 {name=l4 lab=vpw}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l5 lab=vnw}
C {devices/vsource.sym} -80 -60 0 0 {name=Vpw value=0.2}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l6 lab=vpw}
C {devices/gnd.sym} -80 -30 0 0 {name=l7 lab=0}
C {devices/vsource.sym} -200 -60 0 0 {name=Vnw value=\{vdd-0.2\}}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l8 lab=vnw}
C {devices/gnd.sym} -200 -30 0 0 {name=l9 lab=0}
T {Both wells forward-biased by 0.2 V, as the sizing report chose} -220 -200 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 400 -200 0 0 {name=measure only_toplevel=false value="
.control
op
let vsp_error_mv = 1000 * (v(y) - v(vdd) / 2)
print vsp_error_mv
.endc
"}
