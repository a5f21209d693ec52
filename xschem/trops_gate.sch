v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trops_gate.sch  input gate: stretch, latches, width-neutral delay} -200 -420 0 0 0.4 0.4 {}
T {input stretch} -70 -80 0 0 0.3 0.3 {}
T {12 unit stages: delayed copy that sets the 0.4 ns stretch} -40 170 0 0 0.2 0.2 {}
T {W 1.68 series pull-up: OR of the pulse and its delayed copy} 860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS[11:0] L=0.15 W=0.9 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=stretch[11:1],pulse_in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vdda}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=stretch[12:1]}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNS[11:0] L=0.25 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=stretch[11:1],pulse_in}
C {devices/lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=stretch[12:1]}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPSN1 L=0.15 W=1.68 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l9 lab=pulse_in}
C {devices/lab_pin.sym} 920 0 0 1 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 920 30 0 1 {name=l12 lab=sn_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=MPSN2 L=0.15 W=1.68 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l13 lab=stretch[12]}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l14 lab=vdda}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l15 lab=sn_stack1}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l16 lab=stretched_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNSN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l17 lab=pulse_in}
C {devices/lab_pin.sym} 920 100 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 920 70 0 1 {name=l19 lab=stretched_n}
C {devices/lab_pin.sym} 920 130 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 100 0 0 {name=MNSN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l21 lab=stretch[12]}
C {devices/lab_pin.sym} 1170 100 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1170 70 0 1 {name=l23 lab=stretched_n}
C {devices/lab_pin.sym} 1170 130 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=MPSP L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l25 lab=stretched_n}
C {devices/lab_pin.sym} 1570 0 0 1 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 1570 -30 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 1570 30 0 1 {name=l28 lab=stretched}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=MNSP L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 100 0 0 {name=l29 lab=stretched_n}
C {devices/lab_pin.sym} 1570 100 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1570 70 0 1 {name=l31 lab=stretched}
C {devices/lab_pin.sym} 1570 130 0 1 {name=l32 lab=vss}
T {injection and latches} -70 320 0 0 0.3 0.3 {}
T {W 1 in a stack of three: passes the stretched pulse until busy} -40 570 0 0 0.2 0.2 {}
T {W 1.68 / 0.84: drives the started, busy and over-range gates} 860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPINJ1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=stretched}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 20 430 0 1 {name=l36 lab=inject_n}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MPINJ2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 400 0 0 {name=l37 lab=arm}
C {devices/lab_pin.sym} 270 400 0 1 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 270 370 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 270 430 0 1 {name=l40 lab=inject_n}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPINJ3 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=l41 lab=busy_n}
C {devices/lab_pin.sym} 520 400 0 1 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 520 370 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 520 430 0 1 {name=l44 lab=inject_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNINJ1 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l45 lab=stretched}
C {devices/lab_pin.sym} 20 500 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 20 470 0 1 {name=l47 lab=inject_n}
C {devices/lab_pin.sym} 20 530 0 1 {name=l48 lab=inj_stack1}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=MNINJ2 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 500 0 0 {name=l49 lab=arm}
C {devices/lab_pin.sym} 270 500 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 270 470 0 1 {name=l51 lab=inj_stack1}
C {devices/lab_pin.sym} 270 530 0 1 {name=l52 lab=inj_stack2}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MNINJ3 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 500 0 0 {name=l53 lab=busy_n}
C {devices/lab_pin.sym} 520 500 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 520 470 0 1 {name=l55 lab=inj_stack2}
C {devices/lab_pin.sym} 520 530 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPINJ L=0.15 W=1.68 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l57 lab=inject_n}
C {devices/lab_pin.sym} 920 400 0 1 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 920 370 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 920 430 0 1 {name=l60 lab=inject}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNINJ L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 500 0 0 {name=l61 lab=inject_n}
C {devices/lab_pin.sym} 920 500 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 920 470 0 1 {name=l63 lab=inject}
C {devices/lab_pin.sym} 920 530 0 1 {name=l64 lab=vss}
T {started latch, set by the injected pulse} -40 870 0 0 0.2 0.2 {}
T {minimum size, off the pulse path} 610 870 0 0 0.2 0.2 {}
T {set busy when the injected pulse ends} 1260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPSTN1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l65 lab=inject}
C {devices/lab_pin.sym} 20 700 0 1 {name=l66 lab=vdda}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 20 730 0 1 {name=l68 lab=stn_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 250 700 0 0 {name=MPSTN2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 700 0 0 {name=l69 lab=started}
C {devices/lab_pin.sym} 270 700 0 1 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 270 670 0 1 {name=l71 lab=stn_stack1}
C {devices/lab_pin.sym} 270 730 0 1 {name=l72 lab=started_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNSTN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l73 lab=inject}
C {devices/lab_pin.sym} 20 800 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l75 lab=started_n}
C {devices/lab_pin.sym} 20 830 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=MNSTN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 800 0 0 {name=l77 lab=started}
C {devices/lab_pin.sym} 270 800 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 270 770 0 1 {name=l79 lab=started_n}
C {devices/lab_pin.sym} 270 830 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 700 0 0 {name=MPST1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 700 0 0 {name=l81 lab=clear}
C {devices/lab_pin.sym} 670 700 0 1 {name=l82 lab=vdda}
C {devices/lab_pin.sym} 670 670 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 670 730 0 1 {name=l84 lab=st_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPST2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 700 0 0 {name=l85 lab=started_n}
C {devices/lab_pin.sym} 920 700 0 1 {name=l86 lab=vdda}
C {devices/lab_pin.sym} 920 670 0 1 {name=l87 lab=st_stack1}
C {devices/lab_pin.sym} 920 730 0 1 {name=l88 lab=started}
C {sky130_fd_pr/nfet_01v8.sym} 650 800 0 0 {name=MNST1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 800 0 0 {name=l89 lab=clear}
C {devices/lab_pin.sym} 670 800 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 670 770 0 1 {name=l91 lab=started}
C {devices/lab_pin.sym} 670 830 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNST2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 800 0 0 {name=l93 lab=started_n}
C {devices/lab_pin.sym} 920 800 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 920 770 0 1 {name=l95 lab=started}
C {devices/lab_pin.sym} 920 830 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MPSB1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l97 lab=started_n}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l100 lab=sb_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 1550 700 0 0 {name=MPSB2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 700 0 0 {name=l101 lab=inject}
C {devices/lab_pin.sym} 1570 700 0 1 {name=l102 lab=vdda}
C {devices/lab_pin.sym} 1570 670 0 1 {name=l103 lab=sb_stack1}
C {devices/lab_pin.sym} 1570 730 0 1 {name=l104 lab=set_busy}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MNSB1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l105 lab=started_n}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l107 lab=set_busy}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 800 0 0 {name=MNSB2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 800 0 0 {name=l109 lab=inject}
C {devices/lab_pin.sym} 1570 800 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1570 770 0 1 {name=l111 lab=set_busy}
C {devices/lab_pin.sym} 1570 830 0 1 {name=l112 lab=vss}
T {busy latch, reset by clear} -40 1170 0 0 0.2 0.2 {}
T {minimum size, off the pulse path} 610 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l113 lab=set_busy}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l114 lab=vdda}
C {devices/lab_pin.sym} 20 970 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l116 lab=bn_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 250 1000 0 0 {name=MPBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l117 lab=busy_q}
C {devices/lab_pin.sym} 270 1000 0 1 {name=l118 lab=vdda}
C {devices/lab_pin.sym} 270 970 0 1 {name=l119 lab=bn_stack1}
C {devices/lab_pin.sym} 270 1030 0 1 {name=l120 lab=busy_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l121 lab=set_busy}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l123 lab=busy_n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1100 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1100 0 0 {name=l125 lab=busy_q}
C {devices/lab_pin.sym} 270 1100 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 270 1070 0 1 {name=l127 lab=busy_n}
C {devices/lab_pin.sym} 270 1130 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 1000 0 0 {name=MPBY1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 1000 0 0 {name=l129 lab=clear}
C {devices/lab_pin.sym} 670 1000 0 1 {name=l130 lab=vdda}
C {devices/lab_pin.sym} 670 970 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 670 1030 0 1 {name=l132 lab=by_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPBY2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l133 lab=busy_n}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l134 lab=vdda}
C {devices/lab_pin.sym} 920 970 0 1 {name=l135 lab=by_stack1}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l136 lab=busy_q}
C {sky130_fd_pr/nfet_01v8.sym} 650 1100 0 0 {name=MNBY1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 1100 0 0 {name=l137 lab=clear}
C {devices/lab_pin.sym} 670 1100 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 670 1070 0 1 {name=l139 lab=busy_q}
C {devices/lab_pin.sym} 670 1130 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MNBY2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l141 lab=busy_n}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l143 lab=busy_q}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l144 lab=vss}
T {loop high after the start and before enable: the injection window and the release of recirculation} 1260 1170 0 0 0.2 0.2 {}
T {busy and over-range outputs, W 0.84 / 0.42 on vdd: 2 fF of wire into the bridge} 1940 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPSO1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l145 lab=loop_n}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l146 lab=vdda}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l147 lab=vdda}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l148 lab=so_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1000 0 0 {name=MPSO2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 1000 0 0 {name=l149 lab=started_n}
C {devices/lab_pin.sym} 1570 1000 0 1 {name=l150 lab=vdda}
C {devices/lab_pin.sym} 1570 970 0 1 {name=l151 lab=so_stack1}
C {devices/lab_pin.sym} 1570 1030 0 1 {name=l152 lab=so_stack2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPSO3 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l153 lab=enable}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l154 lab=vdda}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l155 lab=so_stack2}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l156 lab=set_ovr}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MNSO1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l157 lab=loop_n}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l159 lab=set_ovr}
C {devices/lab_pin.sym} 1320 1130 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1100 0 0 {name=MNSO2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 1100 0 0 {name=l161 lab=started_n}
C {devices/lab_pin.sym} 1570 1100 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1570 1070 0 1 {name=l163 lab=set_ovr}
C {devices/lab_pin.sym} 1570 1130 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MNSO3 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l165 lab=enable}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l167 lab=set_ovr}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2230 1000 0 0 {name=MPBO L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 1000 0 0 {name=l169 lab=busy_n}
C {devices/lab_pin.sym} 2250 1000 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 2250 970 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2250 1030 0 1 {name=l172 lab=busy}
C {sky130_fd_pr/nfet_01v8.sym} 2230 1100 0 0 {name=MNBO L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 1100 0 0 {name=l173 lab=busy_n}
C {devices/lab_pin.sym} 2250 1100 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2250 1070 0 1 {name=l175 lab=busy}
C {devices/lab_pin.sym} 2250 1130 0 1 {name=l176 lab=vss}
T {over-range latch, reset by clear} -40 1470 0 0 0.2 0.2 {}
T {minimum size, off the pulse path} 610 1470 0 0 0.2 0.2 {}
T {recirculation enable, busy and arm} 1260 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPON1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l177 lab=set_ovr}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l178 lab=vdda}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l179 lab=vdda}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l180 lab=on_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 250 1300 0 0 {name=MPON2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1300 0 0 {name=l181 lab=ovr_q}
C {devices/lab_pin.sym} 270 1300 0 1 {name=l182 lab=vdda}
C {devices/lab_pin.sym} 270 1270 0 1 {name=l183 lab=on_stack1}
C {devices/lab_pin.sym} 270 1330 0 1 {name=l184 lab=ovr_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNON1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l185 lab=set_ovr}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l187 lab=ovr_n}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1400 0 0 {name=MNON2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 1400 0 0 {name=l189 lab=ovr_q}
C {devices/lab_pin.sym} 270 1400 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 270 1370 0 1 {name=l191 lab=ovr_n}
C {devices/lab_pin.sym} 270 1430 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 1300 0 0 {name=MPOV1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 1300 0 0 {name=l193 lab=clear}
C {devices/lab_pin.sym} 670 1300 0 1 {name=l194 lab=vdda}
C {devices/lab_pin.sym} 670 1270 0 1 {name=l195 lab=vdda}
C {devices/lab_pin.sym} 670 1330 0 1 {name=l196 lab=ov_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPOV2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l197 lab=ovr_n}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l198 lab=vdda}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l199 lab=ov_stack1}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l200 lab=ovr_q}
C {sky130_fd_pr/nfet_01v8.sym} 650 1400 0 0 {name=MNOV1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 630 1400 0 0 {name=l201 lab=clear}
C {devices/lab_pin.sym} 670 1400 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 670 1370 0 1 {name=l203 lab=ovr_q}
C {devices/lab_pin.sym} 670 1430 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MNOV2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l205 lab=ovr_n}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l207 lab=ovr_q}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MPEN1 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l209 lab=busy_q}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l210 lab=vdda}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l212 lab=enable_n}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1300 0 0 {name=MPEN2 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 1300 0 0 {name=l213 lab=arm}
C {devices/lab_pin.sym} 1570 1300 0 1 {name=l214 lab=vdda}
C {devices/lab_pin.sym} 1570 1270 0 1 {name=l215 lab=vdda}
C {devices/lab_pin.sym} 1570 1330 0 1 {name=l216 lab=enable_n}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MNEN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l217 lab=busy_q}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l219 lab=enable_n}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l220 lab=en_stack1}
C {sky130_fd_pr/nfet_01v8.sym} 1550 1400 0 0 {name=MNEN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1530 1400 0 0 {name=l221 lab=arm}
C {devices/lab_pin.sym} 1570 1400 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1570 1370 0 1 {name=l223 lab=en_stack1}
C {devices/lab_pin.sym} 1570 1430 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l225 lab=enable_n}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l226 lab=vdda}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l227 lab=vdda}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l228 lab=enable}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l229 lab=enable_n}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l231 lab=enable}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2230 1300 0 0 {name=MPOO L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 1300 0 0 {name=l233 lab=ovr_n}
C {devices/lab_pin.sym} 2250 1300 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 2250 1270 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2250 1330 0 1 {name=l236 lab=ovr}
C {sky130_fd_pr/nfet_01v8.sym} 2230 1400 0 0 {name=MNOO L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2210 1400 0 0 {name=l237 lab=ovr_n}
C {devices/lab_pin.sym} 2250 1400 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2250 1370 0 1 {name=l239 lab=ovr}
C {devices/lab_pin.sym} 2250 1430 0 1 {name=l240 lab=vss}
T {delay supply} -70 1620 0 0 0.3 0.3 {}
T {W 2 L 96 of metal 1, about 6 ohm: filters the cells' bounce off vdelay} -40 1800 0 0 0.2 0.2 {}
T {6 ohm rather than 3: the narrow-pulse and 9.9 ns width changes balance at fast} -40 1830 0 0 0.2 0.2 {}
T {12 squares of 40 um, about 39 pF: the delay path draws its edges from here} 860 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 1700 0 0 {name=R1 W=2 L=96 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l241 lab=vdda}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l242 lab=vdelay}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1700 0 0 {name=C[11:0] model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l243 lab=vdelay}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l244 lab=vss}
T {recirculation} -70 1920 0 0 0.3 0.3 {}
T {loop_n only feeds the over-range set, minimum size} -40 2170 0 0 0.2 0.2 {}
T {W 16 / 16: about the gate area of a cell input, so the loop sees a cell's load} 500 2170 0 0 0.2 0.2 {}
T {W 16 / 16: injected or recirculated pulse} 1150 2170 0 0 0.2 0.2 {}
T {112 stages, W 16 / 8: sets the loop delay, large for low mismatch} 1940 2170 0 0 0.2 0.2 {}
T {copies of a cell's slow and output stages on vdda: cell 1 sees a neighbouring cell} 2700 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPLP L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l245 lab=loop}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l246 lab=vdda}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l247 lab=vdda}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l248 lab=loop_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNLP L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l249 lab=loop}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l251 lab=loop_n}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=MPREC1 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l253 lab=loop}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l254 lab=vdelay}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l255 lab=vdelay}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l256 lab=recirculate_n}
C {sky130_fd_pr/pfet_01v8.sym} 750 2000 0 0 {name=MPREC2 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 2000 0 0 {name=l257 lab=enable}
C {devices/lab_pin.sym} 770 2000 0 1 {name=l258 lab=vdelay}
C {devices/lab_pin.sym} 770 1970 0 1 {name=l259 lab=vdelay}
C {devices/lab_pin.sym} 770 2030 0 1 {name=l260 lab=recirculate_n}
C {sky130_fd_pr/nfet_01v8.sym} 500 2100 0 0 {name=MNREC1 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2100 0 0 {name=l261 lab=loop}
C {devices/lab_pin.sym} 520 2100 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l263 lab=recirculate_n}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l264 lab=rec_stack1}
C {sky130_fd_pr/nfet_01v8.sym} 750 2100 0 0 {name=MNREC2 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 730 2100 0 0 {name=l265 lab=enable}
C {devices/lab_pin.sym} 770 2100 0 1 {name=l266 lab=vss}
C {devices/lab_pin.sym} 770 2070 0 1 {name=l267 lab=rec_stack1}
C {devices/lab_pin.sym} 770 2130 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1150 2000 0 0 {name=MPMUX1 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 2000 0 0 {name=l269 lab=recirculate_n}
C {devices/lab_pin.sym} 1170 2000 0 1 {name=l270 lab=vdelay}
C {devices/lab_pin.sym} 1170 1970 0 1 {name=l271 lab=vdelay}
C {devices/lab_pin.sym} 1170 2030 0 1 {name=l272 lab=delay[0]}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=MPMUX2 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l273 lab=inject_n}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l274 lab=vdelay}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l275 lab=vdelay}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l276 lab=delay[0]}
C {sky130_fd_pr/nfet_01v8.sym} 1150 2100 0 0 {name=MNMUX1 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 2100 0 0 {name=l277 lab=recirculate_n}
C {devices/lab_pin.sym} 1170 2100 0 1 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1170 2070 0 1 {name=l279 lab=delay[0]}
C {devices/lab_pin.sym} 1170 2130 0 1 {name=l280 lab=mux_stack1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MNMUX2 L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l281 lab=inject_n}
C {devices/lab_pin.sym} 1420 2100 0 1 {name=l282 lab=vss}
C {devices/lab_pin.sym} 1420 2070 0 1 {name=l283 lab=mux_stack1}
C {devices/lab_pin.sym} 1420 2130 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2000 0 0 {name=MPD[111:0] L=0.15 W=16 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 2000 0 0 {name=l285 lab=delay[111:0]}
C {devices/lab_pin.sym} 2000 2000 0 1 {name=l286 lab=vdelay}
C {devices/lab_pin.sym} 2000 1970 0 1 {name=l287 lab=vdelay}
C {devices/lab_pin.sym} 2000 2030 0 1 {name=l288 lab=delay[112:1]}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2100 0 0 {name=MND[111:0] L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1960 2100 0 0 {name=l289 lab=delay[111:0]}
C {devices/lab_pin.sym} 2000 2100 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 2000 2070 0 1 {name=l291 lab=delay[112:1]}
C {devices/lab_pin.sym} 2000 2130 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2740 2000 0 0 {name=MPSL L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2000 0 0 {name=l293 lab=delay[112]}
C {devices/lab_pin.sym} 2760 2000 0 1 {name=l294 lab=vdda}
C {devices/lab_pin.sym} 2760 1970 0 1 {name=l295 lab=vdda}
C {devices/lab_pin.sym} 2760 2030 0 1 {name=l296 lab=slow}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2100 0 0 {name=MNSL L=0.5 W=6.7 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2100 0 0 {name=l297 lab=delay[112]}
C {devices/lab_pin.sym} 2760 2100 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} 2760 2070 0 1 {name=l299 lab=slow}
C {devices/lab_pin.sym} 2760 2130 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 2000 0 0 {name=MPOUT L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 2000 0 0 {name=l301 lab=slow}
C {devices/lab_pin.sym} 3120 2000 0 1 {name=l302 lab=vdda}
C {devices/lab_pin.sym} 3120 1970 0 1 {name=l303 lab=vdda}
C {devices/lab_pin.sym} 3120 2030 0 1 {name=l304 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2100 0 0 {name=MNOUT L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 2100 0 0 {name=l305 lab=slow}
C {devices/lab_pin.sym} 3120 2100 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 3120 2070 0 1 {name=l307 lab=out}
C {devices/lab_pin.sym} 3120 2130 0 1 {name=l308 lab=vss}
C {devices/ipin.sym} -160 -300 0 0 {name=p1 lab=pulse_in}
C {devices/ipin.sym} -50 -300 0 0 {name=p2 lab=loop}
C {devices/ipin.sym} 60 -300 0 0 {name=p3 lab=arm}
C {devices/ipin.sym} 170 -300 0 0 {name=p4 lab=clear}
C {devices/opin.sym} 280 -300 0 0 {name=p5 lab=out}
C {devices/opin.sym} 390 -300 0 0 {name=p6 lab=busy}
C {devices/opin.sym} 500 -300 0 0 {name=p7 lab=ovr}
C {devices/iopin.sym} 610 -300 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} 720 -300 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 830 -300 0 0 {name=p10 lab=vss}
