v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trops_schmitt.sch  modified Schmitt inverter of the delay cell} -200 -320 0 0 0.4 0.4 {}
T {W 12: wide pull-up stack, low vt mismatch and a fast rising output} 40 -200 0 0 0.2 0.2 {}
T {W 12: equal to MP1, both in the pull-up path} 40 -70 0 0 0.2 0.2 {}
T {lvt W 6: low VT, so vrefh sits higher for the same high trip} 40 40 0 0 0.2 0.2 {}
T {W 4.2 L 0.3: weak against MNF, which flattens the shrink over temperature at fast and slow} 40 170 0 0 0.2 0.2 {}
T {W 18: strong, so vrefl holds np through the rising edge} 240 -110 0 0 0.2 0.2 {}
T {W 18: holds nn at vrefh, which sets the shrink and its tempco} 240 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2 L=0.15 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN2 L=0.15 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1 L=0.3 W=4.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -90 0 0 {name=MPF L=0.15 W=18 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 90 0 0 {name=MNF L=0.15 W=18 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=np}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdda}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l5 lab=np}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdda}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 lab=nn}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 lab=nn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l17 lab=np}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l19 lab=vrefl}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 220 60 0 1 {name=l21 lab=vrefh}
C {devices/lab_pin.sym} 180 90 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 220 120 0 1 {name=l23 lab=nn}
C {devices/lab_pin.sym} 220 90 0 1 {name=l24 lab=vss}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=in}
C {devices/opin.sym} -60 -260 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 40 -260 0 0 {name=p3 lab=vrefh}
C {devices/iopin.sym} 140 -260 0 0 {name=p4 lab=vrefl}
C {devices/iopin.sym} 240 -260 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 340 -260 0 0 {name=p6 lab=vss}
