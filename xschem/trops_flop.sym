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
L 4 -70 -30 -50 -30 {}
L 4 -70 0 -50 0 {}
L 4 -70 30 -50 30 {}
L 4 50 0 70 0 {}
L 4 0 -50 0 -70 {}
L 4 0 50 0 70 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=clk dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=rst dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=clear dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {clk} -45 -36 0 0 0.15 0.15 {}
T {rst} -45 -6 0 0 0.15 0.15 {}
T {clear} -45 24 0 0 0.15 0.15 {}
T {q} 35 -6 0 0 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} 55 10 0 0 0.2 0.2 {}
