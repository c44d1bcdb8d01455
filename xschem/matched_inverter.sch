v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched inverter with forward-biased wells: the nfet and pfet matrices come from ilistack.schematic} 200 -260 0 0 0.3 0.3 {}
N 300 0 360 0 {lab=a}
N 360 -100 360 0 {lab=a}
N 360 0 360 100 {lab=a}
N 420 -60 420 0 {lab=y}
N 420 0 420 60 {lab=y}
N 420 0 500 0 {lab=y}
N 300 -180 420 -180 {lab=vdd}
N 420 -180 420 -140 {lab=vdd}
N 440 -100 520 -100 {lab=vnw}
N 300 180 420 180 {lab=vss}
N 420 140 420 180 {lab=vss}
N 440 100 520 100 {lab=vpw}
C {devices/ipin.sym} 300 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 500 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 300 -180 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} 300 180 0 1 {name=p4 lab=vss}
C {devices/iopin.sym} 520 100 0 0 {name=p5 lab=vpw}
C {devices/iopin.sym} 520 -100 0 0 {name=p6 lab=vnw}
C {inverter_pmatrix.sym} 400 -100 0 0 {name=XP}
C {inverter_nmatrix.sym} 400 100 0 0 {name=XN}
