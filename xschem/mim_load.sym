v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=XC"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 0 5 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bot dir=inout}
T {@name} 20 -20 0 0 0.2 0.2 {}
T {10 pF MiM} 20 0 0 0 0.15 0.15 {}
T {top} 5 -40 0 0 0.15 0.15 {}
T {bot} 5 30 0 0 0.15 0.15 {}
