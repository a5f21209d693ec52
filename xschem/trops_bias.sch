v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trops_bias.sch  self-biased reference with start-up} -200 -520 0 0 0.4 0.4 {}
T {W 20 L 1: VSG near 1 V at 3.5 uA, keeps pg clear of vss} 60 -310 0 0 0.2 0.2 {}
T {mirror of MP1} 60 -190 0 0 0.2 0.2 {}
T {W 20: weak inversion, so I = VGS(MN1) / R1 falls with temperature} 60 -70 0 0 0.2 0.2 {}
T {W 2: drives R1 from nx, closing the loop} 60 50 0 0 0.2 0.2 {}
T {L 165: sets the core current, about 3.5 uA} 60 170 0 0 0.2 0.2 {}
T {two L 8 in series: L 20 has no valid ss model bin} 660 -430 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA once started} 660 -310 0 0 0.2 0.2 {}
T {W 2: outruns MS3 as soon as nx rises} 660 -190 0 0 0.2 0.2 {}
T {pulls pg down while the core is off} 660 -70 0 0 0.2 0.2 {}
T {lifts vg to vdda - VT during the ramp, off once MP4 takes over} 660 50 0 0 0.2 0.2 {}
T {one core current into MT1} 1260 -310 0 0 0.2 0.2 {}
T {W 10: weak inversion at the core current} 1260 -190 0 0 0.2 0.2 {}
T {8 times MT1, so RT carries a delta VGS} 1260 -70 0 0 0.2 0.2 {}
T {L 9.2: sets the sink current and vrefh} 1260 50 0 0 0.2 0.2 {}
T {RA 190, RB 4 x 250: divider ratio 0.84} 1960 -190 0 0 0.2 0.2 {}
T {about 1.1 uA into the replica} 1960 110 0 0 0.2 0.2 {}
T {MO1 / 133, lvt like MO1: same density, so vrefh follows rh} 1960 230 0 0 0.2 0.2 {}
T {rh sits at 0.8 vdda less the MT2 sink current times RA || RB, so vrefh moves about 0.68 V per volt of vdda.} 1900 380 0 0 0.25 0.25 {}
T {The MT2 current stays nearly flat while RA || RB rises and the MR1 current falls with temperature, so vrefh falls about 1 mV/K.} 1900 410 0 0 0.25 0.25 {}
T {W 200 lvt: nfet_01v8 needs vg 0.14 V higher, too close to vdda at slow} 3360 -310 0 0 0.2 0.2 {}
T {5 in parallel, sets vrefh - vrefl} 3360 -170 0 0 0.2 0.2 {}
T {W 300: vrefl near 0.6 V, sinks the cells' charge} 3360 -30 0 0 0.2 0.2 {}
T {about 3.3 pF, holds vrefh through an edge} 3360 110 0 0 0.2 0.2 {}
T {about 3.3 pF, holds vrefl through an edge} 3360 230 0 0 0.2 0.2 {}
T {gate decoupling, flattens the follower above 1 MHz} 3360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP2 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 lab=nx}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MN1 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=nx}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=na}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=nx}
C {devices/lab_pin.sym} 20 90 0 1 {name=l15 lab=na}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 180 0 0 {name=R1 L=165 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 150 0 1 {name=l17 lab=na}
C {devices/lab_pin.sym} 0 210 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MS4 L=8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l22 lab=su}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l23 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l24 lab=su}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l26 lab=st}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l27 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l28 lab=st}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l29 lab=nx}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l32 lab=pg}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l33 lab=st}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MS5 L=0.5 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 580 60 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 620 90 0 1 {name=l38 lab=vg}
C {devices/lab_pin.sym} 620 60 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP3 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l41 lab=pg}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l42 lab=ga}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l43 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MT1 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l44 lab=ga}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l45 lab=ga}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MT2 L=1 W=80 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l48 lab=rh}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l49 lab=ga}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l50 lab=sb}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 60 0 0 {name=RT L=9.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l52 lab=sb}
C {devices/lab_pin.sym} 1200 90 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -180 0 0 {name=RA L=190 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -210 0 1 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1900 -150 0 1 {name=l56 lab=rh}
C {devices/lab_pin.sym} 1880 -180 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -40 0 0 {name=RB1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l58 lab=rh}
C {devices/lab_pin.sym} 1900 -10 0 1 {name=l59 lab=rb1}
C {devices/lab_pin.sym} 1880 -40 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 -40 0 0 {name=RB2 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l61 lab=rb1}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l62 lab=rb2}
C {devices/lab_pin.sym} 2200 -40 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2540 -40 0 0 {name=RB3 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2540 -70 0 1 {name=l64 lab=rb2}
C {devices/lab_pin.sym} 2540 -10 0 1 {name=l65 lab=rb3}
C {devices/lab_pin.sym} 2520 -40 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2860 -40 0 0 {name=RB4 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2860 -70 0 1 {name=l67 lab=rb3}
C {devices/lab_pin.sym} 2860 -10 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2840 -40 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=MP4 L=1 W=6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l71 lab=pg}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l72 lab=vg}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l73 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 240 0 0 {name=MR1 L=0.5 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l74 lab=vg}
C {devices/lab_pin.sym} 1880 240 0 0 {name=l75 lab=vg}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l76 lab=rh}
C {devices/lab_pin.sym} 1920 240 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -300 0 0 {name=MO1 L=0.5 W=200 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l78 lab=vdda}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l79 lab=vg}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l80 lab=vrefh}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -160 0 0 {name=RO1 L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -190 0 1 {name=l82 lab=vrefh}
C {devices/lab_pin.sym} 3300 -130 0 1 {name=l83 lab=vrefl}
C {devices/lab_pin.sym} 3280 -160 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 -160 0 0 {name=RO2 L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -190 0 1 {name=l85 lab=vrefh}
C {devices/lab_pin.sym} 3500 -130 0 1 {name=l86 lab=vrefl}
C {devices/lab_pin.sym} 3480 -160 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 -160 0 0 {name=RO3 L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -190 0 1 {name=l88 lab=vrefh}
C {devices/lab_pin.sym} 3700 -130 0 1 {name=l89 lab=vrefl}
C {devices/lab_pin.sym} 3680 -160 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 -160 0 0 {name=RO4 L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -190 0 1 {name=l91 lab=vrefh}
C {devices/lab_pin.sym} 3900 -130 0 1 {name=l92 lab=vrefl}
C {devices/lab_pin.sym} 3880 -160 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 -160 0 0 {name=RO5 L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 -190 0 1 {name=l94 lab=vrefh}
C {devices/lab_pin.sym} 4100 -130 0 1 {name=l95 lab=vrefl}
C {devices/lab_pin.sym} 4080 -160 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -20 0 0 {name=MO2 L=0.5 W=300 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -50 0 1 {name=l97 lab=vrefl}
C {devices/lab_pin.sym} 3280 -20 0 0 {name=l98 lab=vrefl}
C {devices/lab_pin.sym} 3320 10 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3320 -20 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 120 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 90 0 1 {name=l101 lab=vrefh}
C {devices/lab_pin.sym} 3300 150 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 240 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 210 0 1 {name=l103 lab=vrefl}
C {devices/lab_pin.sym} 3300 270 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 360 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 330 0 1 {name=l105 lab=vg}
C {devices/lab_pin.sym} 3300 390 0 1 {name=l106 lab=vss}
C {devices/iopin.sym} -160 -440 0 0 {name=p1 lab=vrefh}
C {devices/iopin.sym} -60 -440 0 0 {name=p2 lab=vrefl}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} 140 -440 0 0 {name=p4 lab=vss}
