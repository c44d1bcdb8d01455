v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xota"
}
V {}
S {}
E {}
P 4 4 -30 -40 -30 40 40 0 -30 -40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 20 -30 20 {}
L 4 20 -20 50 -20 {}
L 4 20 20 50 20 {}
L 4 -20 -60 -20 -34 {}
L 4 -20 34 -20 60 {}
L 4 0 -60 0 -23 {}
L 4 0 23 0 60 {}
L 4 20 -60 20 -11 {}
L 4 20 11 20 60 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=inp dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=inn dir=in}
B 5 47.5 -22.5 52.5 -17.5 {name=outp dir=out}
B 5 47.5 17.5 52.5 22.5 {name=outn dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vpw dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vnw dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vpwx dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vnwx dir=inout}
T {@name} 30 -50 0 0 0.2 0.2 {}
T {nauta_ota} -25 -5 0 0 0.15 0.15 {}
T {inp} -60 -35 0 0 0.15 0.15 {}
T {inn} -60 5 0 0 0.15 0.15 {}
T {outp} 40 -35 0 0 0.15 0.15 {}
T {outn} 40 5 0 0 0.15 0.15 {}
T {vdd} -35 -75 0 0 0.15 0.15 {}
T {vss} -35 65 0 0 0.15 0.15 {}
T {vnw} -5 -75 0 0 0.15 0.15 {}
T {vpw} -5 65 0 0 0.15 0.15 {}
T {vnwx} 20 -75 0 0 0.15 0.15 {}
T {vpwx} 20 65 0 0 0.15 0.15 {}
