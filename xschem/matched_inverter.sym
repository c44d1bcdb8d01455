v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 18.75 0 3.75 0 360 {}
L 4 22.5 0 40 0 {}
L 4 0 -40 0 -11.25 {}
L 4 0 11.25 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vpw dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=vnw dir=inout}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@symname} -30 25 0 0 0.15 0.15 {}
T {a} -40 -15 0 0 0.15 0.15 {}
T {y} 35 -15 0 0 0.15 0.15 {}
T {vdd} -20 -40 0 0 0.15 0.15 {}
T {vss} -20 30 0 0 0.15 0.15 {}
T {vpw} 25 30 0 0 0.15 0.15 {}
T {vnw} 25 -40 0 0 0.15 0.15 {}
