v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nauta OTA of six matched inverters, as Figure 9 of the thesis: Inv1 and Inv2 are the common-centroid pair} 0 -400 0 0 0.3 0.3 {}
T {Inv3 and Inv6 take their own wells vpwx and vnwx, and each output carries a 10 pF MiM load to vss} 0 -370 0 0 0.3 0.3 {}
C {inverter_pair.sym} 400 0 0 0 {name=x12}
C {devices/lab_pin.sym} 360 -20 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 440 -20 0 1 {name=l2 lab=outn}
C {devices/lab_pin.sym} 360 20 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 440 20 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 40 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 40 0 1 {name=l7 lab=vpw}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l8 lab=vnw}
C {matched_inverter.sym} 700 -200 0 0 {name=x3}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l13 lab=vpwx}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l14 lab=vnwx}
C {matched_inverter.sym} 700 0 0 0 {name=x4}
C {devices/lab_pin.sym} 660 0 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 lab=outn}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 700 40 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 720 40 0 1 {name=l19 lab=vpw}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l20 lab=vnw}
C {matched_inverter.sym} 700 200 0 0 {name=x5}
C {devices/lab_pin.sym} 660 200 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 740 200 0 1 {name=l22 lab=outp}
C {devices/lab_pin.sym} 700 160 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 700 240 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 720 240 0 1 {name=l25 lab=vpw}
C {devices/lab_pin.sym} 720 160 0 1 {name=l26 lab=vnw}
C {matched_inverter.sym} 700 400 0 0 {name=x6}
C {devices/lab_pin.sym} 660 400 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 740 400 0 1 {name=l28 lab=outn}
C {devices/lab_pin.sym} 700 360 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 700 440 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 720 440 0 1 {name=l31 lab=vpwx}
C {devices/lab_pin.sym} 720 360 0 1 {name=l32 lab=vnwx}
C {mim_load.sym} 1000 0 0 0 {name=xcn}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l34 lab=vss}
C {mim_load.sym} 1150 0 0 0 {name=xcp}
C {devices/lab_pin.sym} 1150 -30 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1150 30 0 1 {name=l36 lab=vss}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l37 lab=inp}
C {devices/ipin.sym} 100 -160 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l38 lab=inn}
C {devices/opin.sym} 100 -120 0 0 {name=p3 lab=outp}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l39 lab=outp}
C {devices/opin.sym} 100 -80 0 0 {name=p4 lab=outn}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l40 lab=outn}
C {devices/iopin.sym} 100 -40 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l41 lab=vdd}
C {devices/iopin.sym} 100 0 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} 100 0 0 1 {name=l42 lab=vss}
C {devices/iopin.sym} 100 40 0 0 {name=p7 lab=vpw}
C {devices/lab_pin.sym} 100 40 0 1 {name=l43 lab=vpw}
C {devices/iopin.sym} 100 80 0 0 {name=p8 lab=vnw}
C {devices/lab_pin.sym} 100 80 0 1 {name=l44 lab=vnw}
C {devices/iopin.sym} 100 120 0 0 {name=p9 lab=vpwx}
C {devices/lab_pin.sym} 100 120 0 1 {name=l45 lab=vpwx}
C {devices/iopin.sym} 100 160 0 0 {name=p10 lab=vnwx}
C {devices/lab_pin.sym} 100 160 0 1 {name=l46 lab=vnwx}
