v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point and power of the Nauta OTA, outputs left free} 0 -420 0 0 0.3 0.3 {}
T {vpw = 0.2 V and vnw = vdd - 0.2 V are the wells of the sizing report, Sizing the OTA's inverter} 0 -380 0 0 0.2 0.2 {}
T {vpwx and vnwx sit 0.5 mV forward of them, the offset of Inv3 and Inv6 that the cold points study chose} 0 -355 0 0 0.2 0.2 {}
T {Both inputs sit at VDD/2, and Inv4 and Inv5 self-bias the outputs} 0 -330 0 0 0.2 0.2 {}
C {nauta_ota.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 350 -20 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 350 20 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 450 -20 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 450 20 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 380 -60 3 0 {name=l5 lab=vdd}
C {devices/gnd.sym} 380 60 0 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 400 60 1 0 {name=l7 lab=vpw}
C {devices/lab_pin.sym} 400 -60 3 0 {name=l8 lab=vnw}
C {devices/lab_pin.sym} 420 60 1 0 {name=l9 lab=vpwx}
C {devices/lab_pin.sym} 420 -60 3 0 {name=l10 lab=vnwx}
C {devices/vsource.sym} 0 -200 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l11 lab=vdd}
C {devices/gnd.sym} 0 -170 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 100 -200 0 0 {name=Vinp value=\{vdd/2\}}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l13 lab=inp}
C {devices/gnd.sym} 100 -170 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 200 -200 0 0 {name=Vinn value=\{vdd/2\}}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l15 lab=inn}
C {devices/gnd.sym} 200 -170 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 0 200 0 0 {name=Vpw value=0.2}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=vpw}
C {devices/gnd.sym} 0 230 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 100 200 0 0 {name=Vnw value=\{vdd-0.2\}}
C {devices/lab_pin.sym} 100 170 0 0 {name=l19 lab=vnw}
C {devices/gnd.sym} 100 230 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vpwx value=0.2005}
C {devices/lab_pin.sym} 200 170 0 0 {name=l21 lab=vpwx}
C {devices/gnd.sym} 200 230 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 300 200 0 0 {name=Vnwx value=\{vdd-0.2005\}}
C {devices/lab_pin.sym} 300 170 0 0 {name=l23 lab=vnwx}
C {devices/gnd.sym} 300 230 0 0 {name=l24 lab=0}
C {devices/code_shown.sym} 600 -200 0 0 {name=measure only_toplevel=false value="
.control
op
* Sum the power that every source delivers
* The n-well sources sink the pfets' junction current, so their terms are
* negative and the sum is the power that the OTA dissipates.
let wells = v(vpw) * i(vpw) + v(vnw) * i(vnw) + v(vpwx) * i(vpwx) + v(vnwx) * i(vnwx)
let inputs = v(inp) * i(vinp) + v(inn) * i(vinn)
let power_nw = -1e9 * (v(vdd) * i(vdd) + wells + inputs)
print power_nw
.endc
"}
