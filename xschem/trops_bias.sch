v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trops_bias.sch  process-tracking reference with regulated outputs} -200 -520 0 0 0.4 0.4 {}
T {W 20 L 1: PMOS mirror of the core} 60 -310 0 0 0.2 0.2 {}
T {mirror of MP1} 60 -190 0 0 0.2 0.2 {}
T {W 10: weak inversion at the core current} 60 -70 0 0 0.2 0.2 {}
T {8 times MT1, so RP carries a PTAT delta VGS} 60 50 0 0 0.2 0.2 {}
T {L 24.7: core current about 3 uA} 60 170 0 0 0.2 0.2 {}
T {two L 8 in series: L 20 has no valid ss model bin} 760 -310 0 0 0.2 0.2 {}
T {pull-up of about 1 uA} 760 -190 0 0 0.2 0.2 {}
T {W 10 like MT1: holds st near vss once started} 760 -70 0 0 0.2 0.2 {}
T {pulls pg down while the core is off} 760 50 0 0 0.2 0.2 {}
T {L 4: lifts vg during the ramp, too weak to clamp the drop when hot} 760 170 0 0 0.2 0.2 {}
T {L 100: PTAT drop from vdda} 1460 -310 0 0 0.2 0.2 {}
T {W 17: 1.7 core currents through RA} 1460 -190 0 0 0.2 0.2 {}
T {holds vg to vdda above a few MHz} 1460 -70 0 0 0.2 0.2 {}
T {W 50 L 4: VGS follows the NMOS corner} 1460 50 0 0 0.2 0.2 {}
T {W 70: follower bias, about 21 uA} 1460 170 0 0 0.2 0.2 {}
T {lvt W 130 L 1, weak inversion: vrefl follows the NMOS corner and rises with temperature} 1460 290 0 0 0.2 0.2 {}
T {W 9: diode bias, about 3 uA} 1460 410 0 0 0.2 0.2 {}
T {W 20 pfet pair: takes vrefh down to 0.28 V, where an nfet pair starves its tail} 2160 -310 0 0 0.2 0.2 {}
T {matched to MAH1} 2160 -190 0 0 0.2 0.2 {}
T {W 10 nfet mirror load, oh sits near ah1} 2160 -70 0 0 0.2 0.2 {}
T {matched to MAH3} 2160 50 0 0 0.2 0.2 {}
T {W 80 from pg: tail of about 12 uA} 2160 170 0 0 0.2 0.2 {}
T {lvt W 200 L 0.5: sources the cells, about 0.2 mA} 2160 290 0 0 0.2 0.2 {}
T {W 200: 60 uA, keeps MPH on without load} 2160 410 0 0 0.2 0.2 {}
T {damps the loop} 2160 530 0 0 0.2 0.2 {}
T {NMOS pair, inputs near vdda - 0.55 V} 2860 -310 0 0 0.2 0.2 {}
T {matched to MAL1} 2860 -190 0 0 0.2 0.2 {}
T {lvt mirror, matched to MAL4} 2860 -70 0 0 0.2 0.2 {}
T {matched to MAL3} 2860 50 0 0 0.2 0.2 {}
T {W 80: tail of about 24 uA, inside the power row at 1 MS/s} 2860 170 0 0 0.2 0.2 {}
T {lvt W 100 L 0.5: sinks the charge of the cells} 2860 290 0 0 0.2 0.2 {}
T {W 60: 9 uA, keeps MPL on without load} 2860 410 0 0 0.2 0.2 {}
T {damps the loop} 2860 530 0 0 0.2 0.2 {}
T {eleven 30 um squares, about 20 pF to vdda} 3560 -310 0 0 0.2 0.2 {}
T {eleven 30 um squares, about 20 pF to vdda} 4260 -310 0 0 0.2 0.2 {}
T {th sits a PTAT drop and one VGS below vdda, and tl one lvt VGS in weak inversion, so both rise where the NMOS devices are fast and tl rises with temperature.} 0 760 0 0 0.25 0.25 {}
T {Two regulators copy th to vrefh and tl to vrefl. MPH sources the charge that the cells draw from vrefh, MPL sinks what they return to vrefl.} 0 790 0 0 0.25 0.25 {}
T {Both outputs are decoupled to vdda, so that vrefh - vdda and vrefl - vdda hold through supply noise.} 0 820 0 0 0.25 0.25 {}
T {pfet_01v8 needs a VSG near 1 V at these currents, more than the headroom, so the vrefl mirror and MPL are lvt.} 0 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 lab=pg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP2 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 lab=ng}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MT1 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MT2 L=1 W=80 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 20 90 0 1 {name=l15 lab=sb}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 180 0 0 {name=RP L=24.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 150 0 1 {name=l17 lab=sb}
C {devices/lab_pin.sym} 0 210 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MS4 L=8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l20 lab=su}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l22 lab=vdda}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l23 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 700 -180 0 0 {name=MS3 L=8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l24 lab=st}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l26 lab=su}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l27 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MS2 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l28 lab=st}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l29 lab=ng}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l32 lab=pg}
C {devices/lab_pin.sym} 680 60 0 0 {name=l33 lab=st}
C {devices/lab_pin.sym} 720 90 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 60 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MS5 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l36 lab=vdda}
C {devices/lab_pin.sym} 680 180 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 720 210 0 1 {name=l38 lab=vg}
C {devices/lab_pin.sym} 720 180 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -300 0 0 {name=RA L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l40 lab=vdda}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l41 lab=vg}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=MA L=1 W=17.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l43 lab=vg}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l44 lab=ng}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -60 0 0 {name=CG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l47 lab=vg}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MO1 L=4 W=50 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l50 lab=vg}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l51 lab=th}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 180 0 0 {name=MF L=1 W=70 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l53 lab=th}
C {devices/lab_pin.sym} 1380 180 0 0 {name=l54 lab=ng}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MO2 L=1 W=130 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l57 lab=tl}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=ML L=1 W=9 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l61 lab=tl}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l62 lab=ng}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MAH1 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l65 lab=ah}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l66 lab=th}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l67 lab=ah1}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -180 0 0 {name=MAH2 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -210 0 1 {name=l69 lab=ah}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l70 lab=vrefh}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l71 lab=oh}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MAH3 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l73 lab=ah1}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l74 lab=ah1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=MAH4 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l77 lab=oh}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l78 lab=ah1}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 180 0 0 {name=MAH5 L=1 W=80 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l82 lab=pg}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l83 lab=ah}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=MPH L=0.5 W=200 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l86 lab=oh}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l87 lab=vrefh}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=MBH L=1 W=200 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l89 lab=vrefh}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l90 lab=ng}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 540 0 0 {name=COH model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 510 0 1 {name=l93 lab=oh}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l94 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MAL1 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l95 lab=al1}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l96 lab=tl}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l97 lab=al}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -180 0 0 {name=MAL2 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -210 0 1 {name=l99 lab=ol}
C {devices/lab_pin.sym} 2780 -180 0 0 {name=l100 lab=vrefl}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l101 lab=al}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -60 0 0 {name=MAL3 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l103 lab=al1}
C {devices/lab_pin.sym} 2780 -60 0 0 {name=l104 lab=al1}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l106 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 60 0 0 {name=MAL4 L=1 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l107 lab=ol}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l108 lab=al1}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l109 lab=vdda}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 180 0 0 {name=MAL5 L=1 W=80 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l111 lab=al}
C {devices/lab_pin.sym} 2780 180 0 0 {name=l112 lab=ng}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MPL L=0.5 W=100 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l116 lab=ol}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l117 lab=vrefl}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l118 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2800 420 0 0 {name=MBL L=1 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l119 lab=vrefl}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l120 lab=pg}
C {devices/lab_pin.sym} 2820 390 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 2820 420 0 1 {name=l122 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 540 0 0 {name=COL model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 510 0 1 {name=l123 lab=ol}
C {devices/lab_pin.sym} 2800 570 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -300 0 0 {name=CH1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -330 0 1 {name=l125 lab=vrefh}
C {devices/lab_pin.sym} 3500 -270 0 1 {name=l126 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -180 0 0 {name=CH2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -210 0 1 {name=l127 lab=vrefh}
C {devices/lab_pin.sym} 3500 -150 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -60 0 0 {name=CH3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -90 0 1 {name=l129 lab=vrefh}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 60 0 0 {name=CH4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l131 lab=vrefh}
C {devices/lab_pin.sym} 3500 90 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 180 0 0 {name=CH5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 150 0 1 {name=l133 lab=vrefh}
C {devices/lab_pin.sym} 3500 210 0 1 {name=l134 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 300 0 0 {name=CH6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 270 0 1 {name=l135 lab=vrefh}
C {devices/lab_pin.sym} 3500 330 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 420 0 0 {name=CH7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 390 0 1 {name=l137 lab=vrefh}
C {devices/lab_pin.sym} 3500 450 0 1 {name=l138 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 540 0 0 {name=CH8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 510 0 1 {name=l139 lab=vrefh}
C {devices/lab_pin.sym} 3500 570 0 1 {name=l140 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 660 0 0 {name=CH9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 630 0 1 {name=l141 lab=vrefh}
C {devices/lab_pin.sym} 3500 690 0 1 {name=l142 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 780 0 0 {name=CH10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 750 0 1 {name=l143 lab=vrefh}
C {devices/lab_pin.sym} 3500 810 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 900 0 0 {name=CH11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 870 0 1 {name=l145 lab=vrefh}
C {devices/lab_pin.sym} 3500 930 0 1 {name=l146 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -300 0 0 {name=CL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -330 0 1 {name=l147 lab=vrefl}
C {devices/lab_pin.sym} 4200 -270 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -180 0 0 {name=CL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -210 0 1 {name=l149 lab=vrefl}
C {devices/lab_pin.sym} 4200 -150 0 1 {name=l150 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -60 0 0 {name=CL3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -90 0 1 {name=l151 lab=vrefl}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l152 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 60 0 0 {name=CL4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l153 lab=vrefl}
C {devices/lab_pin.sym} 4200 90 0 1 {name=l154 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 180 0 0 {name=CL5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 150 0 1 {name=l155 lab=vrefl}
C {devices/lab_pin.sym} 4200 210 0 1 {name=l156 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 300 0 0 {name=CL6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l157 lab=vrefl}
C {devices/lab_pin.sym} 4200 330 0 1 {name=l158 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 420 0 0 {name=CL7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 390 0 1 {name=l159 lab=vrefl}
C {devices/lab_pin.sym} 4200 450 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 540 0 0 {name=CL8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 510 0 1 {name=l161 lab=vrefl}
C {devices/lab_pin.sym} 4200 570 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 660 0 0 {name=CL9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 630 0 1 {name=l163 lab=vrefl}
C {devices/lab_pin.sym} 4200 690 0 1 {name=l164 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 780 0 0 {name=CL10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 750 0 1 {name=l165 lab=vrefl}
C {devices/lab_pin.sym} 4200 810 0 1 {name=l166 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 900 0 0 {name=CL11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 870 0 1 {name=l167 lab=vrefl}
C {devices/lab_pin.sym} 4200 930 0 1 {name=l168 lab=vdda}
C {devices/iopin.sym} -160 -440 0 0 {name=p1 lab=vrefh}
C {devices/iopin.sym} -60 -440 0 0 {name=p2 lab=vrefl}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} 140 -440 0 0 {name=p4 lab=vss}
