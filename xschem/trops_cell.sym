v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -50 50 -50 50 50 -50 50 -50 -50 {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 50 -30 70 -30 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
L 4 -20 -50 -20 -70 {}
L 4 20 -50 20 -70 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=in dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=out dir=out}
B 5 67.5 -32.5 72.5 -27.5 {name=tap dir=out}
B 5 -22.5 67.5 -17.5 72.5 {name=vrefh dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vrefl dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=vdda dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 55 10 0 0 0.2 0.2 {}
