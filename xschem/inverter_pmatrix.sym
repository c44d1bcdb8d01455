v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=XP"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
A 4 -16.25 0 3.75 0 360 {}
L 4 -12.5 -20 -12.5 20 {}
L 4 -5 -22.5 -5 22.5 {}
L 4 -5 -20 20 -20 {}
L 4 20 -40 20 -20 {}
L 4 -5 20 20 20 {}
L 4 20 20 20 40 {}
L 4 -5 0 40 0 {}
L 4 7.5 -20 12.5 -25 {}
L 4 7.5 -20 12.5 -15 {}
B 5 17.5 37.5 22.5 42.5 {name=d dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=g dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=s dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {pfet matrix} 25 12.5 0 0 0.15 0.15 {}
T {s} 25 -50 0 0 0.15 0.15 {}
T {g} -40 -15 0 0 0.15 0.15 {}
T {d} 25 35 0 0 0.15 0.15 {}
T {b} 35 -15 0 0 0.15 0.15 {}
