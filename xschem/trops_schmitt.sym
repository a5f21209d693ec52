v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 -40 50 {}
L 4 -40 -50 40 0 {}
L 4 -40 50 40 0 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -60 {}
L 4 0 40 0 60 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=vrefh dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vrefl dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
