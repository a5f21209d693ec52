v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trops_cell.sch  pulse-shrinking delay cell} -200 -420 0 0 0.4 0.4 {}
T {W 20 / 6.7 L 0.5: four large, slow stages carry the loop delay with little mismatch} 160 -130 0 0 0.2 0.2 {}
T {W / L ratio 3: rise and fall balanced at L 0.5} 160 110 0 0 0.2 0.2 {}
T {W 4.3 / 2.1 at L 0.15: sharp edges into the next Schmitt input and its 7 fF of drawn wire} 960 110 0 0 0.2 0.2 {}
T {W 0.84 / 0.42: tap buffer, decides with the Schmitt output} 240 -300 0 0 0.2 0.2 {}
C {trops_schmitt.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=sx}
C {devices/lab_pin.sym} -20 60 0 0 {name=l3 lab=vrefh}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 lab=vrefl}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 0 60 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPA L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l8 lab=sx}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=da}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l10 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNA L=0.5 W=6.7 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=da}
C {devices/lab_pin.sym} 180 60 0 0 {name=l12 lab=sx}
C {devices/lab_pin.sym} 220 90 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 220 60 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MPB L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l16 lab=da}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=db}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l18 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MNB L=0.5 W=6.7 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=db}
C {devices/lab_pin.sym} 380 60 0 0 {name=l20 lab=da}
C {devices/lab_pin.sym} 420 90 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPO L=0.15 W=4.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l24 lab=dd}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l26 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNO L=0.15 W=2.1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 980 60 0 0 {name=l28 lab=dd}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MPT L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l32 lab=sx}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l33 lab=tap}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l34 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -170 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l35 lab=tap}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l36 lab=sx}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l38 lab=vss}
C {devices/ipin.sym} -160 -360 0 0 {name=p1 lab=in}
C {devices/opin.sym} -60 -360 0 0 {name=p2 lab=out}
C {devices/opin.sym} 40 -360 0 0 {name=p3 lab=tap}
C {devices/iopin.sym} 140 -360 0 0 {name=p4 lab=vrefh}
C {devices/iopin.sym} 240 -360 0 0 {name=p5 lab=vrefl}
C {devices/iopin.sym} 340 -360 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 440 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPC L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l108 lab=db}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l109 lab=dc}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MNC L=0.5 W=6.7 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l111 lab=dc}
C {devices/lab_pin.sym} 580 60 0 0 {name=l112 lab=db}
C {devices/lab_pin.sym} 620 90 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=MPD L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l116 lab=dc}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l117 lab=dd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l118 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=MND L=0.5 W=6.7 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l119 lab=dd}
C {devices/lab_pin.sym} 780 60 0 0 {name=l120 lab=dc}
C {devices/lab_pin.sym} 820 90 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l122 lab=vss}
