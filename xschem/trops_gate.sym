v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -70 70 -70 70 70 -70 70 -70 -70 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 40 -70 40 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 -40 90 -40 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 -20 -70 -20 -90 {}
L 4 20 -70 20 -90 {}
L 4 0 70 0 90 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=pulse_in dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=loop dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=arm dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=clear dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=out dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=busy dir=out}
B 5 87.5 17.5 92.5 22.5 {name=ovr dir=out}
B 5 -22.5 -92.5 -17.5 -87.5 {name=vdda dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 75 -70 0 0 0.2 0.2 {}
T {pulse_in} -65 -47 0 0 0.12 0.12 {}
T {arm} -65 -7 0 0 0.12 0.12 {}
T {clear} -65 13 0 0 0.12 0.12 {}
T {loop} -65 33 0 0 0.12 0.12 {}
T {out} -65 -47 0 1 0.12 0.12 {}
