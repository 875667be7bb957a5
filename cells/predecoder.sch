v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two one-of-four predecoders} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=A_R0}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=A_R1}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=A_R2}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=A_R3}
C {opin.sym} -400 -150 0 0 {name=p5 lab=PA0}
C {opin.sym} -400 -120 0 0 {name=p6 lab=PA1}
C {opin.sym} -400 -90 0 0 {name=p7 lab=PA2}
C {opin.sym} -400 -60 0 0 {name=p8 lab=PA3}
C {opin.sym} -400 -30 0 0 {name=p9 lab=PB0}
C {opin.sym} -400 0 0 0 {name=p10 lab=PB1}
C {opin.sym} -400 30 0 0 {name=p11 lab=PB2}
C {opin.sym} -400 60 0 0 {name=p12 lab=PB3}
C {iopin.sym} -400 90 0 0 {name=p13 lab=VDDP}
C {iopin.sym} -400 120 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI0P W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one NAND input and light wire} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A_R0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A_B0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MI0N W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=A_B0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=A_R0}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MI1P W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MI0} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=A_R1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=A_B1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MI1N W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=A_B1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=A_R1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MI2P W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MI0} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=A_R2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=A_B2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MI2N W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=A_B2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=A_R2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MI3P W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MI0} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=A_R3}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=A_B3}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MI3N W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=A_B3}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=A_R3}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPAG0P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=A_B1}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=PA_B0}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPAG0P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=A_B0}
C {lab_pin.sym} 320 280 0 0 {name=l39 lab=PA_B0}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MPAG0N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=PA_B0}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=A_B1}
C {lab_pin.sym} 620 280 0 0 {name=l43 lab=MPAG0_1}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MPAG0N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l45 lab=MPAG0_1}
C {lab_pin.sym} 880 250 0 0 {name=l46 lab=A_B0}
C {lab_pin.sym} 920 280 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MPAO0P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 1180 250 0 0 {name=l50 lab=PA_B0}
C {lab_pin.sym} 1220 280 0 0 {name=l51 lab=PA0}
C {lab_pin.sym} 1220 250 0 1 {name=l52 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MPAO0N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=PA0}
C {lab_pin.sym} 1480 250 0 0 {name=l54 lab=PA_B0}
C {lab_pin.sym} 1520 280 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPAG1P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=A_B1}
C {lab_pin.sym} 20 530 0 0 {name=l59 lab=PA_B1}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPAG1P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 280 500 0 0 {name=l62 lab=A_R0}
C {lab_pin.sym} 320 530 0 0 {name=l63 lab=PA_B1}
C {lab_pin.sym} 320 500 0 1 {name=l64 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MPAG1N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l65 lab=PA_B1}
C {lab_pin.sym} 580 500 0 0 {name=l66 lab=A_B1}
C {lab_pin.sym} 620 530 0 0 {name=l67 lab=MPAG1_1}
C {lab_pin.sym} 620 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MPAG1N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l69 lab=MPAG1_1}
C {lab_pin.sym} 880 500 0 0 {name=l70 lab=A_R0}
C {lab_pin.sym} 920 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPAO1P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=PA_B1}
C {lab_pin.sym} 1220 530 0 0 {name=l75 lab=PA1}
C {lab_pin.sym} 1220 500 0 1 {name=l76 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MPAO1N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l77 lab=PA1}
C {lab_pin.sym} 1480 500 0 0 {name=l78 lab=PA_B1}
C {lab_pin.sym} 1520 530 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MPAG2P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} -20 750 0 0 {name=l82 lab=A_R1}
C {lab_pin.sym} 20 780 0 0 {name=l83 lab=PA_B2}
C {lab_pin.sym} 20 750 0 1 {name=l84 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MPAG2P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l85 lab=VDDP}
C {lab_pin.sym} 280 750 0 0 {name=l86 lab=A_B0}
C {lab_pin.sym} 320 780 0 0 {name=l87 lab=PA_B2}
C {lab_pin.sym} 320 750 0 1 {name=l88 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MPAG2N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l89 lab=PA_B2}
C {lab_pin.sym} 580 750 0 0 {name=l90 lab=A_R1}
C {lab_pin.sym} 620 780 0 0 {name=l91 lab=MPAG2_1}
C {lab_pin.sym} 620 750 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MPAG2N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l93 lab=MPAG2_1}
C {lab_pin.sym} 880 750 0 0 {name=l94 lab=A_B0}
C {lab_pin.sym} 920 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 750 0 0 {name=MPAO2P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 720 0 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 1180 750 0 0 {name=l98 lab=PA_B2}
C {lab_pin.sym} 1220 780 0 0 {name=l99 lab=PA2}
C {lab_pin.sym} 1220 750 0 1 {name=l100 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MPAO2N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l101 lab=PA2}
C {lab_pin.sym} 1480 750 0 0 {name=l102 lab=PA_B2}
C {lab_pin.sym} 1520 780 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPAG3P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=A_R1}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=PA_B3}
C {lab_pin.sym} 20 1000 0 1 {name=l108 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPAG3P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l109 lab=VDDP}
C {lab_pin.sym} 280 1000 0 0 {name=l110 lab=A_R0}
C {lab_pin.sym} 320 1030 0 0 {name=l111 lab=PA_B3}
C {lab_pin.sym} 320 1000 0 1 {name=l112 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MPAG3N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=PA_B3}
C {lab_pin.sym} 580 1000 0 0 {name=l114 lab=A_R1}
C {lab_pin.sym} 620 1030 0 0 {name=l115 lab=MPAG3_1}
C {lab_pin.sym} 620 1000 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MPAG3N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l117 lab=MPAG3_1}
C {lab_pin.sym} 880 1000 0 0 {name=l118 lab=A_R0}
C {lab_pin.sym} 920 1030 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPAO3P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 0 {name=l121 lab=VDDP}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=PA_B3}
C {lab_pin.sym} 1220 1030 0 0 {name=l123 lab=PA3}
C {lab_pin.sym} 1220 1000 0 1 {name=l124 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MPAO3N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l125 lab=PA3}
C {lab_pin.sym} 1480 1000 0 0 {name=l126 lab=PA_B3}
C {lab_pin.sym} 1520 1030 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MPBG0P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 0 {name=l129 lab=VDDP}
C {lab_pin.sym} -20 1250 0 0 {name=l130 lab=A_B3}
C {lab_pin.sym} 20 1280 0 0 {name=l131 lab=PB_B0}
C {lab_pin.sym} 20 1250 0 1 {name=l132 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=MPBG0P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l133 lab=VDDP}
C {lab_pin.sym} 280 1250 0 0 {name=l134 lab=A_B2}
C {lab_pin.sym} 320 1280 0 0 {name=l135 lab=PB_B0}
C {lab_pin.sym} 320 1250 0 1 {name=l136 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MPBG0N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l137 lab=PB_B0}
C {lab_pin.sym} 580 1250 0 0 {name=l138 lab=A_B3}
C {lab_pin.sym} 620 1280 0 0 {name=l139 lab=MPBG0_1}
C {lab_pin.sym} 620 1250 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MPBG0N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l141 lab=MPBG0_1}
C {lab_pin.sym} 880 1250 0 0 {name=l142 lab=A_B2}
C {lab_pin.sym} 920 1280 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MPBO0P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1220 0 0 {name=l145 lab=VDDP}
C {lab_pin.sym} 1180 1250 0 0 {name=l146 lab=PB_B0}
C {lab_pin.sym} 1220 1280 0 0 {name=l147 lab=PB0}
C {lab_pin.sym} 1220 1250 0 1 {name=l148 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MPBO0N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l149 lab=PB0}
C {lab_pin.sym} 1480 1250 0 0 {name=l150 lab=PB_B0}
C {lab_pin.sym} 1520 1280 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPBG1P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l153 lab=VDDP}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=A_B3}
C {lab_pin.sym} 20 1530 0 0 {name=l155 lab=PB_B1}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPBG1P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l157 lab=VDDP}
C {lab_pin.sym} 280 1500 0 0 {name=l158 lab=A_R2}
C {lab_pin.sym} 320 1530 0 0 {name=l159 lab=PB_B1}
C {lab_pin.sym} 320 1500 0 1 {name=l160 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MPBG1N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l161 lab=PB_B1}
C {lab_pin.sym} 580 1500 0 0 {name=l162 lab=A_B3}
C {lab_pin.sym} 620 1530 0 0 {name=l163 lab=MPBG1_1}
C {lab_pin.sym} 620 1500 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MPBG1N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l165 lab=MPBG1_1}
C {lab_pin.sym} 880 1500 0 0 {name=l166 lab=A_R2}
C {lab_pin.sym} 920 1530 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPBO1P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l169 lab=VDDP}
C {lab_pin.sym} 1180 1500 0 0 {name=l170 lab=PB_B1}
C {lab_pin.sym} 1220 1530 0 0 {name=l171 lab=PB1}
C {lab_pin.sym} 1220 1500 0 1 {name=l172 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MPBO1N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l173 lab=PB1}
C {lab_pin.sym} 1480 1500 0 0 {name=l174 lab=PB_B1}
C {lab_pin.sym} 1520 1530 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MPBG2P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 0 {name=l177 lab=VDDP}
C {lab_pin.sym} -20 1750 0 0 {name=l178 lab=A_R3}
C {lab_pin.sym} 20 1780 0 0 {name=l179 lab=PB_B2}
C {lab_pin.sym} 20 1750 0 1 {name=l180 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 1750 0 0 {name=MPBG2P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1720 0 0 {name=l181 lab=VDDP}
C {lab_pin.sym} 280 1750 0 0 {name=l182 lab=A_B2}
C {lab_pin.sym} 320 1780 0 0 {name=l183 lab=PB_B2}
C {lab_pin.sym} 320 1750 0 1 {name=l184 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MPBG2N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 0 {name=l185 lab=PB_B2}
C {lab_pin.sym} 580 1750 0 0 {name=l186 lab=A_R3}
C {lab_pin.sym} 620 1780 0 0 {name=l187 lab=MPBG2_1}
C {lab_pin.sym} 620 1750 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MPBG2N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l189 lab=MPBG2_1}
C {lab_pin.sym} 880 1750 0 0 {name=l190 lab=A_B2}
C {lab_pin.sym} 920 1780 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=MPBO2P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1720 0 0 {name=l193 lab=VDDP}
C {lab_pin.sym} 1180 1750 0 0 {name=l194 lab=PB_B2}
C {lab_pin.sym} 1220 1780 0 0 {name=l195 lab=PB2}
C {lab_pin.sym} 1220 1750 0 1 {name=l196 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=MPBO2N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l197 lab=PB2}
C {lab_pin.sym} 1480 1750 0 0 {name=l198 lab=PB_B2}
C {lab_pin.sym} 1520 1780 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPBG3P1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one output inverter} 40 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 0 {name=l201 lab=VDDP}
C {lab_pin.sym} -20 2000 0 0 {name=l202 lab=A_R3}
C {lab_pin.sym} 20 2030 0 0 {name=l203 lab=PB_B3}
C {lab_pin.sym} 20 2000 0 1 {name=l204 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MPBG3P2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l205 lab=VDDP}
C {lab_pin.sym} 280 2000 0 0 {name=l206 lab=A_R2}
C {lab_pin.sym} 320 2030 0 0 {name=l207 lab=PB_B3}
C {lab_pin.sym} 320 2000 0 1 {name=l208 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MPBG3N1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l209 lab=PB_B3}
C {lab_pin.sym} 580 2000 0 0 {name=l210 lab=A_R3}
C {lab_pin.sym} 620 2030 0 0 {name=l211 lab=MPBG3_1}
C {lab_pin.sym} 620 2000 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MPBG3N2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l213 lab=MPBG3_1}
C {lab_pin.sym} 880 2000 0 0 {name=l214 lab=A_R2}
C {lab_pin.sym} 920 2030 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPBO3P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {four row NAND3 gates and wire} 1240 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 0 {name=l217 lab=VDDP}
C {lab_pin.sym} 1180 2000 0 0 {name=l218 lab=PB_B3}
C {lab_pin.sym} 1220 2030 0 0 {name=l219 lab=PB3}
C {lab_pin.sym} 1220 2000 0 1 {name=l220 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MPBO3N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l221 lab=PB3}
C {lab_pin.sym} 1480 2000 0 0 {name=l222 lab=PB_B3}
C {lab_pin.sym} 1520 2030 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l224 lab=VSS}
T {Generated by scripts/schematics/predecoder.tcl} 0 -440 0 0 0.3 0.3 {}
