v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -40 50 -40 50 40 -50 40 -50 -40 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -40 0 -60 {}
L 4 0 40 0 60 {}
B 5 67.5 -22.5 72.5 -17.5 {name=vrefh dir=inout}
B 5 67.5 17.5 72.5 22.5 {name=vrefl dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 55 -50 0 0 0.2 0.2 {}
T {vrefh} 45 -27 0 1 0.15 0.15 {}
T {vrefl} 45 13 0 1 0.15 0.15 {}
