v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trops_flop.sch  flip-flop with edge-triggered set and reset} -200 -1020 0 0 0.4 0.4 {}
T {set one-shot} -40 -820 0 0 0.3 0.3 {}
T {reset one-shot} -40 -120 0 0 0.3 0.3 {}
T {latch and clear} 2160 -820 0 0 0.3 0.3 {}
T {output buffer} 2160 -120 0 0 0.3 0.3 {}
T {W 0.42 minimum: the clk pin stays near 3 fF with MNSA} 80 -710 0 0 0.2 0.2 {}
T {W 0.42 minimum: the clk pin stays near 3 fF with MNSA} 80 -570 0 0 0.2 0.2 {}
T {L 0.58: the chain sets the set window, 0.3 to 0.6 ns} 630 -710 0 0 0.2 0.2 {}
T {L 0.58: the chain sets the set window, 0.3 to 0.6 ns} 630 -570 0 0 0.2 0.2 {}
T {W 0.84: small drop in series with MPS3} 1180 -710 0 0 0.2 0.2 {}
T {L 0.58: as MPS2} 1180 -570 0 0 0.2 0.2 {}
T {L 0.58: as MNS2} 1180 -430 0 0 0.2 0.2 {}
T {W 0.42: clear holds sd3 low, so clk edges are ignored} 1180 -290 0 0 0.2 0.2 {}
T {W 1.3: drive for narrow clk pulses, within about 3 fF on the pin} 1730 -710 0 0 0.2 0.2 {}
T {W 2: opens the stack until sd3 falls, wide so MNSA sets the drive} 1730 -570 0 0 0.2 0.2 {}
T {as MPS1, so set and reset need alike widths} 80 -10 0 0 0.2 0.2 {}
T {as MNS1, so set and reset need alike widths} 80 130 0 0 0.2 0.2 {}
T {as MPS2, so set and reset need alike widths} 630 -10 0 0 0.2 0.2 {}
T {as MNS2, so set and reset need alike widths} 630 130 0 0 0.2 0.2 {}
T {as MPSC, so set and reset need alike widths} 1180 -10 0 0 0.2 0.2 {}
T {as MPS3, so set and reset need alike widths} 1180 130 0 0 0.2 0.2 {}
T {as MNS3, so set and reset need alike widths} 1180 270 0 0 0.2 0.2 {}
T {as MNSC, so set and reset need alike widths} 1180 410 0 0 0.2 0.2 {}
T {as MNSA, so set and reset need alike widths} 1730 -10 0 0 0.2 0.2 {}
T {as MNSB, so set and reset need alike widths} 1730 130 0 0 0.2 0.2 {}
T {W 0.42 minimum: weak keeper, so one stack flips the latch} 2280 -710 0 0 0.2 0.2 {}
T {W 0.42: holds qn low once set} 2280 -570 0 0 0.2 0.2 {}
T {W 0.42 minimum: weak keeper, so one stack flips the latch} 2830 -710 0 0 0.2 0.2 {}
T {W 0.42: holds qi low once reset} 2830 -570 0 0 0.2 0.2 {}
T {W 0.42: beats MPLB, and loads qi about as MPO and MNO load qn} 2830 -430 0 0 0.2 0.2 {}
T {W 0.42: keeps the q load off the latch, small to balance qn and qi} 2280 -10 0 0 0.2 0.2 {}
T {W 0.42: as MPO} 2280 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=sd1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l5 lab=sd1}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 -700 0 0 {name=MPS2 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -730 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 530 -700 0 0 {name=l10 lab=sd1}
C {devices/lab_pin.sym} 570 -670 0 1 {name=l11 lab=sd2}
C {devices/lab_pin.sym} 570 -700 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -560 0 0 {name=MNS2 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -590 0 1 {name=l13 lab=sd2}
C {devices/lab_pin.sym} 530 -560 0 0 {name=l14 lab=sd1}
C {devices/lab_pin.sym} 570 -530 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 570 -560 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MPSC L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l18 lab=clear}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l19 lab=sc}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -560 0 0 {name=MPS3 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l21 lab=sc}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l22 lab=sd2}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l23 lab=sd3}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=MNS3 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l25 lab=sd3}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l26 lab=sd2}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=MNSC L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l29 lab=sd3}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l30 lab=clear}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -700 0 0 {name=MNSA L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -730 0 1 {name=l33 lab=qn}
C {devices/lab_pin.sym} 1630 -700 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 1670 -670 0 1 {name=l35 lab=sm}
C {devices/lab_pin.sym} 1670 -700 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -560 0 0 {name=MNSB L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -590 0 1 {name=l37 lab=sm}
C {devices/lab_pin.sym} 1630 -560 0 0 {name=l38 lab=sd3}
C {devices/lab_pin.sym} 1670 -530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1670 -560 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l43 lab=rd1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l45 lab=rd1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l46 lab=rst}
C {devices/lab_pin.sym} 20 170 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MPR2 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 530 0 0 0 {name=l50 lab=rd1}
C {devices/lab_pin.sym} 570 30 0 1 {name=l51 lab=rd2}
C {devices/lab_pin.sym} 570 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 140 0 0 {name=MNR2 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 110 0 1 {name=l53 lab=rd2}
C {devices/lab_pin.sym} 530 140 0 0 {name=l54 lab=rd1}
C {devices/lab_pin.sym} 570 170 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 570 140 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPRC L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l58 lab=clear}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l59 lab=rc}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=MPR3 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l61 lab=rc}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l62 lab=rd2}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l63 lab=rd3}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 280 0 0 {name=MNR3 L=0.58 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l65 lab=rd3}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l66 lab=rd2}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=MNRC L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l69 lab=rd3}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l70 lab=clear}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=MNRA L=0.15 W=1.3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l73 lab=qi}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l75 lab=rm}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 140 0 0 {name=MNRB L=0.15 W=2.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 110 0 1 {name=l77 lab=rm}
C {devices/lab_pin.sym} 1630 140 0 0 {name=l78 lab=rd3}
C {devices/lab_pin.sym} 1670 170 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1670 140 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MPLA L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l82 lab=qi}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l83 lab=qn}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -560 0 0 {name=MNLA L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l85 lab=qn}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l86 lab=qi}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -700 0 0 {name=MPLB L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -730 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2730 -700 0 0 {name=l90 lab=qn}
C {devices/lab_pin.sym} 2770 -670 0 1 {name=l91 lab=qi}
C {devices/lab_pin.sym} 2770 -700 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -560 0 0 {name=MNLB L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -590 0 1 {name=l93 lab=qi}
C {devices/lab_pin.sym} 2730 -560 0 0 {name=l94 lab=qn}
C {devices/lab_pin.sym} 2770 -530 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2770 -560 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -420 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -450 0 1 {name=l97 lab=qi}
C {devices/lab_pin.sym} 2730 -420 0 0 {name=l98 lab=clear}
C {devices/lab_pin.sym} 2770 -390 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2770 -420 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPO L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l102 lab=qn}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l103 lab=q}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 2180 140 0 0 {name=l106 lab=qn}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2220 140 0 1 {name=l108 lab=vss}
C {devices/ipin.sym} -160 -920 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -60 -920 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=clear}
C {devices/opin.sym} 140 -920 0 0 {name=p4 lab=q}
C {devices/iopin.sym} 240 -920 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 340 -920 0 0 {name=p6 lab=vss}
