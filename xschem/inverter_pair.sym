v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=XPAIR"
}
V {}
S {}
E {}
P 4 5 -30 -30 30 -30 30 30 -30 30 -30 -30 {}
L 4 -40 -20 -30 -20 {}
L 4 30 -20 40 -20 {}
L 4 -40 20 -30 20 {}
L 4 30 20 40 20 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 20 30 20 40 {}
L 4 20 -40 20 -30 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a1 dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=y1 dir=out}
B 5 -42.5 17.5 -37.5 22.5 {name=a2 dir=in}
B 5 37.5 17.5 42.5 22.5 {name=y2 dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vpw dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=vnw dir=inout}
T {@name} 35 -45 0 0 0.2 0.2 {}
T {inverter pair} -25 -5 0 0 0.15 0.15 {}
T {a1} -55 -30 0 0 0.15 0.15 {}
T {y1} 45 -30 0 0 0.15 0.15 {}
T {a2} -55 10 0 0 0.15 0.15 {}
T {y2} 45 10 0 0 0.15 0.15 {}
T {vdd} -20 -50 0 0 0.15 0.15 {}
T {vss} -20 40 0 0 0.15 0.15 {}
T {vpw} 25 40 0 0 0.15 0.15 {}
T {vnw} 25 -50 0 0 0.15 0.15 {}
