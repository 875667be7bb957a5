v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Access timing from GCLK rising} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=GCLK}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=WE_R}
C {opin.sym} -400 -210 0 0 {name=p3 lab=PCH_B}
C {opin.sym} -400 -180 0 0 {name=p4 lab=WLEN}
C {opin.sym} -400 -150 0 0 {name=p5 lab=SAE}
C {opin.sym} -400 -120 0 0 {name=p6 lab=WEN}
C {iopin.sym} -400 -90 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MGD1P W=0.84 L=0.3 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sets the length of the set pulse} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GCLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=GCLK_D1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MGD1N W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=GCLK_D1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GCLK}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MGD2P W=0.84 L=0.3 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MGD1} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=GCLK_D1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=GCLK_D2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MGD2N W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=GCLK_D2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=GCLK_D1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MGD3P W=0.84 L=0.3 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MGD1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=GCLK_D2}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=GCLK_DB}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MGD3N W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=GCLK_DB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=GCLK_D2}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSPP1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives one latch input} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=GCLK}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=SET_B}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSPP2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDDP}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=GCLK_DB}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=SET_B}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MSPN1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=SET_B}
C {lab_pin.sym} -20 250 0 0 {name=l34 lab=GCLK}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=MSP_1}
C {lab_pin.sym} 20 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MSPN2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=MSP_1}
C {lab_pin.sym} 280 250 0 0 {name=l38 lab=GCLK_DB}
C {lab_pin.sym} 320 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MLAP1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the line, the precharge buffer and the power-up capacitor} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=SET_B}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=ACTIVE}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MLAP2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=HOLD}
C {lab_pin.sym} 320 530 0 0 {name=l47 lab=ACTIVE}
C {lab_pin.sym} 320 500 0 1 {name=l48 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MLAN1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=ACTIVE}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=SET_B}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=MLA_1}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MLAN2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=MLA_1}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MLHP1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch feedback, light load} 1240 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=ACTIVE}
C {lab_pin.sym} 1220 530 0 0 {name=l59 lab=HOLD}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MLHP2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l61 lab=VDDP}
C {lab_pin.sym} 1480 500 0 0 {name=l62 lab=RESET_B}
C {lab_pin.sym} 1520 530 0 0 {name=l63 lab=HOLD}
C {lab_pin.sym} 1520 500 0 1 {name=l64 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MLHN1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l65 lab=HOLD}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=ACTIVE}
C {lab_pin.sym} 1820 530 0 0 {name=l67 lab=MLH_1}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MLHN2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l69 lab=MLH_1}
C {lab_pin.sym} 2080 500 0 0 {name=l70 lab=RESET_B}
C {lab_pin.sym} 2120 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MRSPA1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two in series each way, one gate load} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=VDDP}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=READ}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=MRS_p}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MRSPA2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l77 lab=VDDP}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=T5}
C {lab_pin.sym} 320 780 0 0 {name=l79 lab=MRS_p}
C {lab_pin.sym} 320 750 0 1 {name=l80 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MRSPB1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l81 lab=MRS_p}
C {lab_pin.sym} 580 750 0 0 {name=l82 lab=WE_R}
C {lab_pin.sym} 620 780 0 0 {name=l83 lab=RESET_B}
C {lab_pin.sym} 620 750 0 1 {name=l84 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MRSPB2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l85 lab=MRS_p}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=T7}
C {lab_pin.sym} 920 780 0 0 {name=l87 lab=RESET_B}
C {lab_pin.sym} 920 750 0 1 {name=l88 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MRSNA1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l89 lab=RESET_B}
C {lab_pin.sym} 1180 750 0 0 {name=l90 lab=READ}
C {lab_pin.sym} 1220 780 0 0 {name=l91 lab=MRS_a}
C {lab_pin.sym} 1220 750 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MRSNA2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l93 lab=MRS_a}
C {lab_pin.sym} 1480 750 0 0 {name=l94 lab=T5}
C {lab_pin.sym} 1520 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MRSNB1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l97 lab=RESET_B}
C {lab_pin.sym} 1780 750 0 0 {name=l98 lab=WE_R}
C {lab_pin.sym} 1820 780 0 0 {name=l99 lab=MRS_b}
C {lab_pin.sym} 1820 750 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MRSNB2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l101 lab=MRS_b}
C {lab_pin.sym} 2080 750 0 0 {name=l102 lab=T7}
C {lab_pin.sym} 2120 780 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MRDP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three gate inputs} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=WE_R}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=READ}
C {lab_pin.sym} 20 1000 0 1 {name=l108 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MRDN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l109 lab=READ}
C {lab_pin.sym} 280 1000 0 0 {name=l110 lab=WE_R}
C {lab_pin.sym} 320 1030 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MUA W=2 L=1 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 17 fF, holds ACTIVE low while VDDP ramps} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 580 1000 0 0 {name=l114 lab=ACTIVE}
C {lab_pin.sym} 620 1030 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MUH W=2 L=1 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {about 17 fF, lifts HOLD with VDDP} 940 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 970 0 0 {name=l117 lab=VDDP}
C {lab_pin.sym} 880 1000 0 0 {name=l118 lab=HOLD}
C {lab_pin.sym} 920 1030 0 0 {name=l119 lab=VDDP}
C {lab_pin.sym} 920 1000 0 1 {name=l120 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MC1AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 40 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 0 {name=l121 lab=VDDP}
C {lab_pin.sym} -20 1250 0 0 {name=l122 lab=ACTIVE}
C {lab_pin.sym} 20 1280 0 0 {name=l123 lab=LINE1_B}
C {lab_pin.sym} 20 1250 0 1 {name=l124 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MC1AN W=0.42 L=0.6 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 340 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1220 0 0 {name=l125 lab=LINE1_B}
C {lab_pin.sym} 280 1250 0 0 {name=l126 lab=ACTIVE}
C {lab_pin.sym} 320 1280 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1250 0 0 {name=MC1BP W=0.84 L=0.6 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 640 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1220 0 0 {name=l129 lab=VDDP}
C {lab_pin.sym} 580 1250 0 0 {name=l130 lab=LINE1_B}
C {lab_pin.sym} 620 1280 0 0 {name=l131 lab=LINE1}
C {lab_pin.sym} 620 1250 0 1 {name=l132 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MC1BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 940 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1220 0 0 {name=l133 lab=LINE1}
C {lab_pin.sym} 880 1250 0 0 {name=l134 lab=LINE1_B}
C {lab_pin.sym} 920 1280 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MC2AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 1240 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1220 0 0 {name=l137 lab=VDDP}
C {lab_pin.sym} 1180 1250 0 0 {name=l138 lab=LINE1}
C {lab_pin.sym} 1220 1280 0 0 {name=l139 lab=LINE2_B}
C {lab_pin.sym} 1220 1250 0 1 {name=l140 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MC2AN W=0.42 L=0.6 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1540 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1220 0 0 {name=l141 lab=LINE2_B}
C {lab_pin.sym} 1480 1250 0 0 {name=l142 lab=LINE1}
C {lab_pin.sym} 1520 1280 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MC2BP W=0.84 L=0.6 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1840 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1220 0 0 {name=l145 lab=VDDP}
C {lab_pin.sym} 1780 1250 0 0 {name=l146 lab=LINE2_B}
C {lab_pin.sym} 1820 1280 0 0 {name=l147 lab=LINE2}
C {lab_pin.sym} 1820 1250 0 1 {name=l148 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MC2BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 2140 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1220 0 0 {name=l149 lab=LINE2}
C {lab_pin.sym} 2080 1250 0 0 {name=l150 lab=LINE2_B}
C {lab_pin.sym} 2120 1280 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MC3AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l153 lab=VDDP}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=LINE2}
C {lab_pin.sym} 20 1530 0 0 {name=l155 lab=LINE3_B}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MC3AN W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 0 {name=l157 lab=LINE3_B}
C {lab_pin.sym} 280 1500 0 0 {name=l158 lab=LINE2}
C {lab_pin.sym} 320 1530 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 320 1500 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MC3BP W=0.84 L=0.3 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 0 {name=l161 lab=VDDP}
C {lab_pin.sym} 580 1500 0 0 {name=l162 lab=LINE3_B}
C {lab_pin.sym} 620 1530 0 0 {name=l163 lab=T1}
C {lab_pin.sym} 620 1500 0 1 {name=l164 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MC3BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 0 {name=l165 lab=T1}
C {lab_pin.sym} 880 1500 0 0 {name=l166 lab=LINE3_B}
C {lab_pin.sym} 920 1530 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 920 1500 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MC4AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l169 lab=VDDP}
C {lab_pin.sym} 1180 1500 0 0 {name=l170 lab=T1}
C {lab_pin.sym} 1220 1530 0 0 {name=l171 lab=LINE4_B}
C {lab_pin.sym} 1220 1500 0 1 {name=l172 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MC4AN W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 0 {name=l173 lab=LINE4_B}
C {lab_pin.sym} 1480 1500 0 0 {name=l174 lab=T1}
C {lab_pin.sym} 1520 1530 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MC4BP W=0.84 L=0.3 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 0 {name=l177 lab=VDDP}
C {lab_pin.sym} 1780 1500 0 0 {name=l178 lab=LINE4_B}
C {lab_pin.sym} 1820 1530 0 0 {name=l179 lab=T2}
C {lab_pin.sym} 1820 1500 0 1 {name=l180 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MC4BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 2140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1470 0 0 {name=l181 lab=T2}
C {lab_pin.sym} 2080 1500 0 0 {name=l182 lab=LINE4_B}
C {lab_pin.sym} 2120 1530 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MC5AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 40 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 0 {name=l185 lab=VDDP}
C {lab_pin.sym} -20 1750 0 0 {name=l186 lab=T2}
C {lab_pin.sym} 20 1780 0 0 {name=l187 lab=LINE5_B}
C {lab_pin.sym} 20 1750 0 1 {name=l188 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=MC5AN W=0.42 L=0.6 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 340 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1720 0 0 {name=l189 lab=LINE5_B}
C {lab_pin.sym} 280 1750 0 0 {name=l190 lab=T2}
C {lab_pin.sym} 320 1780 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 320 1750 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=MC5BP W=0.84 L=0.6 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 640 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1720 0 0 {name=l193 lab=VDDP}
C {lab_pin.sym} 580 1750 0 0 {name=l194 lab=LINE5_B}
C {lab_pin.sym} 620 1780 0 0 {name=l195 lab=LINE5}
C {lab_pin.sym} 620 1750 0 1 {name=l196 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 1750 0 0 {name=MC5BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 940 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1720 0 0 {name=l197 lab=LINE5}
C {lab_pin.sym} 880 1750 0 0 {name=l198 lab=LINE5_B}
C {lab_pin.sym} 920 1780 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=MC6AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 1240 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1720 0 0 {name=l201 lab=VDDP}
C {lab_pin.sym} 1180 1750 0 0 {name=l202 lab=LINE5}
C {lab_pin.sym} 1220 1780 0 0 {name=l203 lab=LINE6_B}
C {lab_pin.sym} 1220 1750 0 1 {name=l204 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=MC6AN W=0.42 L=0.25 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1540 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1720 0 0 {name=l205 lab=LINE6_B}
C {lab_pin.sym} 1480 1750 0 0 {name=l206 lab=LINE5}
C {lab_pin.sym} 1520 1780 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1750 0 0 {name=MC6BP W=0.84 L=0.25 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1840 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1720 0 0 {name=l209 lab=VDDP}
C {lab_pin.sym} 1780 1750 0 0 {name=l210 lab=LINE6_B}
C {lab_pin.sym} 1820 1780 0 0 {name=l211 lab=T3}
C {lab_pin.sym} 1820 1750 0 1 {name=l212 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=MC6BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 2140 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1720 0 0 {name=l213 lab=T3}
C {lab_pin.sym} 2080 1750 0 0 {name=l214 lab=LINE6_B}
C {lab_pin.sym} 2120 1780 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2120 1750 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MC7AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 40 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 0 {name=l217 lab=VDDP}
C {lab_pin.sym} -20 2000 0 0 {name=l218 lab=T3}
C {lab_pin.sym} 20 2030 0 0 {name=l219 lab=LINE7_B}
C {lab_pin.sym} 20 2000 0 1 {name=l220 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MC7AN W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 340 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1970 0 0 {name=l221 lab=LINE7_B}
C {lab_pin.sym} 280 2000 0 0 {name=l222 lab=T3}
C {lab_pin.sym} 320 2030 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MC7BP W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 640 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1970 0 0 {name=l225 lab=VDDP}
C {lab_pin.sym} 580 2000 0 0 {name=l226 lab=LINE7_B}
C {lab_pin.sym} 620 2030 0 0 {name=l227 lab=T4}
C {lab_pin.sym} 620 2000 0 1 {name=l228 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MC7BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 940 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1970 0 0 {name=l229 lab=T4}
C {lab_pin.sym} 880 2000 0 0 {name=l230 lab=LINE7_B}
C {lab_pin.sym} 920 2030 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MC8AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 1240 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 0 {name=l233 lab=VDDP}
C {lab_pin.sym} 1180 2000 0 0 {name=l234 lab=T4}
C {lab_pin.sym} 1220 2030 0 0 {name=l235 lab=LINE8_B}
C {lab_pin.sym} 1220 2000 0 1 {name=l236 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MC8AN W=0.42 L=0.6 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1540 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1970 0 0 {name=l237 lab=LINE8_B}
C {lab_pin.sym} 1480 2000 0 0 {name=l238 lab=T4}
C {lab_pin.sym} 1520 2030 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MC8BP W=0.84 L=0.6 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1840 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1970 0 0 {name=l241 lab=VDDP}
C {lab_pin.sym} 1780 2000 0 0 {name=l242 lab=LINE8_B}
C {lab_pin.sym} 1820 2030 0 0 {name=l243 lab=T5}
C {lab_pin.sym} 1820 2000 0 1 {name=l244 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MC8BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 2140 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1970 0 0 {name=l245 lab=T5}
C {lab_pin.sym} 2080 2000 0 0 {name=l246 lab=LINE8_B}
C {lab_pin.sym} 2120 2030 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MC9AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 40 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2220 0 0 {name=l249 lab=VDDP}
C {lab_pin.sym} -20 2250 0 0 {name=l250 lab=T5}
C {lab_pin.sym} 20 2280 0 0 {name=l251 lab=LINE9_B}
C {lab_pin.sym} 20 2250 0 1 {name=l252 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 2250 0 0 {name=MC9AN W=0.42 L=0.3 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 340 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2220 0 0 {name=l253 lab=LINE9_B}
C {lab_pin.sym} 280 2250 0 0 {name=l254 lab=T5}
C {lab_pin.sym} 320 2280 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 320 2250 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MC9BP W=0.84 L=0.3 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 640 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2220 0 0 {name=l257 lab=VDDP}
C {lab_pin.sym} 580 2250 0 0 {name=l258 lab=LINE9_B}
C {lab_pin.sym} 620 2280 0 0 {name=l259 lab=T6}
C {lab_pin.sym} 620 2250 0 1 {name=l260 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 2250 0 0 {name=MC9BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 940 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2220 0 0 {name=l261 lab=T6}
C {lab_pin.sym} 880 2250 0 0 {name=l262 lab=LINE9_B}
C {lab_pin.sym} 920 2280 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 920 2250 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2250 0 0 {name=MC10AP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strong, clears the line} 1240 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2220 0 0 {name=l265 lab=VDDP}
C {lab_pin.sym} 1180 2250 0 0 {name=l266 lab=T6}
C {lab_pin.sym} 1220 2280 0 0 {name=l267 lab=LINE10_B}
C {lab_pin.sym} 1220 2250 0 1 {name=l268 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=MC10AN W=0.42 L=0.35 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1540 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2220 0 0 {name=l269 lab=LINE10_B}
C {lab_pin.sym} 1480 2250 0 0 {name=l270 lab=T6}
C {lab_pin.sym} 1520 2280 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1520 2250 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2250 0 0 {name=MC10BP W=0.84 L=0.35 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L sets this pair's delay} 1840 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2220 0 0 {name=l273 lab=VDDP}
C {lab_pin.sym} 1780 2250 0 0 {name=l274 lab=LINE10_B}
C {lab_pin.sym} 1820 2280 0 0 {name=l275 lab=T7}
C {lab_pin.sym} 1820 2250 0 1 {name=l276 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=MC10BN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, clears the line} 2140 2190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2220 0 0 {name=l277 lab=T7}
C {lab_pin.sym} 2080 2250 0 0 {name=l278 lab=LINE10_B}
C {lab_pin.sym} 2120 2280 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2120 2250 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=MPC1P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the output stage} 40 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2470 0 0 {name=l281 lab=VDDP}
C {lab_pin.sym} -20 2500 0 0 {name=l282 lab=ACTIVE}
C {lab_pin.sym} 20 2530 0 0 {name=l283 lab=ACTIVE_B}
C {lab_pin.sym} 20 2500 0 1 {name=l284 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 2500 0 0 {name=MPC1N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2470 0 0 {name=l285 lab=ACTIVE_B}
C {lab_pin.sym} 280 2500 0 0 {name=l286 lab=ACTIVE}
C {lab_pin.sym} 320 2530 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 320 2500 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=MPC2P W=8 L=0.15 nf=1 mult=1
ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {48 precharge gates and wire} 640 2440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2470 0 0 {name=l289 lab=VDDP}
C {lab_pin.sym} 580 2500 0 0 {name=l290 lab=ACTIVE_B}
C {lab_pin.sym} 620 2530 0 0 {name=l291 lab=PCH_B}
C {lab_pin.sym} 620 2500 0 1 {name=l292 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=MPC2N W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2470 0 0 {name=l293 lab=PCH_B}
C {lab_pin.sym} 880 2500 0 0 {name=l294 lab=ACTIVE_B}
C {lab_pin.sym} 920 2530 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 920 2500 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2750 0 0 {name=MWEPA1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {selects the read or write end of WLEN} 40 2690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2720 0 0 {name=l297 lab=VDDP}
C {lab_pin.sym} -20 2750 0 0 {name=l298 lab=READ}
C {lab_pin.sym} 20 2780 0 0 {name=l299 lab=MWE_p}
C {lab_pin.sym} 20 2750 0 1 {name=l300 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 2750 0 0 {name=MWEPA2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2720 0 0 {name=l301 lab=VDDP}
C {lab_pin.sym} 280 2750 0 0 {name=l302 lab=T4}
C {lab_pin.sym} 320 2780 0 0 {name=l303 lab=MWE_p}
C {lab_pin.sym} 320 2750 0 1 {name=l304 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 600 2750 0 0 {name=MWEPB1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2720 0 0 {name=l305 lab=MWE_p}
C {lab_pin.sym} 580 2750 0 0 {name=l306 lab=WE_R}
C {lab_pin.sym} 620 2780 0 0 {name=l307 lab=WL_KEEP}
C {lab_pin.sym} 620 2750 0 1 {name=l308 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 900 2750 0 0 {name=MWEPB2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2720 0 0 {name=l309 lab=MWE_p}
C {lab_pin.sym} 880 2750 0 0 {name=l310 lab=T6}
C {lab_pin.sym} 920 2780 0 0 {name=l311 lab=WL_KEEP}
C {lab_pin.sym} 920 2750 0 1 {name=l312 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2750 0 0 {name=MWENA1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2720 0 0 {name=l313 lab=WL_KEEP}
C {lab_pin.sym} 1180 2750 0 0 {name=l314 lab=READ}
C {lab_pin.sym} 1220 2780 0 0 {name=l315 lab=MWE_a}
C {lab_pin.sym} 1220 2750 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2750 0 0 {name=MWENA2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2720 0 0 {name=l317 lab=MWE_a}
C {lab_pin.sym} 1480 2750 0 0 {name=l318 lab=T4}
C {lab_pin.sym} 1520 2780 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1520 2750 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2750 0 0 {name=MWENB1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2720 0 0 {name=l321 lab=WL_KEEP}
C {lab_pin.sym} 1780 2750 0 0 {name=l322 lab=WE_R}
C {lab_pin.sym} 1820 2780 0 0 {name=l323 lab=MWE_b}
C {lab_pin.sym} 1820 2750 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2750 0 0 {name=MWENB2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2720 0 0 {name=l325 lab=MWE_b}
C {lab_pin.sym} 2080 2750 0 0 {name=l326 lab=T6}
C {lab_pin.sym} 2120 2780 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 2120 2750 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MWNP1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 12 um of output gate} 40 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2970 0 0 {name=l329 lab=VDDP}
C {lab_pin.sym} -20 3000 0 0 {name=l330 lab=T2}
C {lab_pin.sym} 20 3030 0 0 {name=l331 lab=WLEN_B}
C {lab_pin.sym} 20 3000 0 1 {name=l332 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=MWNP2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l333 lab=VDDP}
C {lab_pin.sym} 280 3000 0 0 {name=l334 lab=WL_KEEP}
C {lab_pin.sym} 320 3030 0 0 {name=l335 lab=WLEN_B}
C {lab_pin.sym} 320 3000 0 1 {name=l336 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MWNN1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2970 0 0 {name=l337 lab=WLEN_B}
C {lab_pin.sym} 580 3000 0 0 {name=l338 lab=T2}
C {lab_pin.sym} 620 3030 0 0 {name=l339 lab=MWN_1}
C {lab_pin.sym} 620 3000 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=MWNN2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2970 0 0 {name=l341 lab=MWN_1}
C {lab_pin.sym} 880 3000 0 0 {name=l342 lab=WL_KEEP}
C {lab_pin.sym} 920 3030 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 920 3000 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=MWOP W=8 L=0.15 nf=1 mult=1
ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 row NAND3 gates, boost delay and wire} 1240 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2970 0 0 {name=l345 lab=VDDP}
C {lab_pin.sym} 1180 3000 0 0 {name=l346 lab=WLEN_B}
C {lab_pin.sym} 1220 3030 0 0 {name=l347 lab=WLEN}
C {lab_pin.sym} 1220 3000 0 1 {name=l348 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3000 0 0 {name=MWON W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l349 lab=WLEN}
C {lab_pin.sym} 1480 3000 0 0 {name=l350 lab=WLEN_B}
C {lab_pin.sym} 1520 3030 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1520 3000 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3250 0 0 {name=MSIP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one gate input} 40 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3220 0 0 {name=l353 lab=VDDP}
C {lab_pin.sym} -20 3250 0 0 {name=l354 lab=T5}
C {lab_pin.sym} 20 3280 0 0 {name=l355 lab=T5_B}
C {lab_pin.sym} 20 3250 0 1 {name=l356 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 3250 0 0 {name=MSIN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3220 0 0 {name=l357 lab=T5_B}
C {lab_pin.sym} 280 3250 0 0 {name=l358 lab=T5}
C {lab_pin.sym} 320 3280 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 320 3250 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3250 0 0 {name=MSNP1 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three in series, drives 18 um of output gate} 640 3190 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3220 0 0 {name=l361 lab=VDDP}
C {lab_pin.sym} 580 3250 0 0 {name=l362 lab=T3}
C {lab_pin.sym} 620 3280 0 0 {name=l363 lab=SAE_B}
C {lab_pin.sym} 620 3250 0 1 {name=l364 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 900 3250 0 0 {name=MSNP2 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3220 0 0 {name=l365 lab=VDDP}
C {lab_pin.sym} 880 3250 0 0 {name=l366 lab=READ}
C {lab_pin.sym} 920 3280 0 0 {name=l367 lab=SAE_B}
C {lab_pin.sym} 920 3250 0 1 {name=l368 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3250 0 0 {name=MSNP3 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3220 0 0 {name=l369 lab=VDDP}
C {lab_pin.sym} 1180 3250 0 0 {name=l370 lab=T5_B}
C {lab_pin.sym} 1220 3280 0 0 {name=l371 lab=SAE_B}
C {lab_pin.sym} 1220 3250 0 1 {name=l372 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3250 0 0 {name=MSNN1 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3220 0 0 {name=l373 lab=SAE_B}
C {lab_pin.sym} 1480 3250 0 0 {name=l374 lab=T3}
C {lab_pin.sym} 1520 3280 0 0 {name=l375 lab=MSN_1}
C {lab_pin.sym} 1520 3250 0 1 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3250 0 0 {name=MSNN2 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3220 0 0 {name=l377 lab=MSN_1}
C {lab_pin.sym} 1780 3250 0 0 {name=l378 lab=READ}
C {lab_pin.sym} 1820 3280 0 0 {name=l379 lab=MSN_2}
C {lab_pin.sym} 1820 3250 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3250 0 0 {name=MSNN3 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3220 0 0 {name=l381 lab=MSN_2}
C {lab_pin.sym} 2080 3250 0 0 {name=l382 lab=T5_B}
C {lab_pin.sym} 2120 3280 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 2120 3250 0 1 {name=l384 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MSOP W=12 L=0.15 nf=1 mult=1
ad="'12*0.29'" as="'12*0.29'" pd="'2*(12+0.29)'" ps="'2*(12+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 sense amplifiers, about 80 um of gate} 40 3440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3470 0 0 {name=l385 lab=VDDP}
C {lab_pin.sym} -20 3500 0 0 {name=l386 lab=SAE_B}
C {lab_pin.sym} 20 3530 0 0 {name=l387 lab=SAE}
C {lab_pin.sym} 20 3500 0 1 {name=l388 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 3500 0 0 {name=MSON W=6 L=0.15 nf=1 mult=1
ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3470 0 0 {name=l389 lab=SAE}
C {lab_pin.sym} 280 3500 0 0 {name=l390 lab=SAE_B}
C {lab_pin.sym} 320 3530 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 320 3500 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3750 0 0 {name=MEIP W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one gate input} 40 3690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3720 0 0 {name=l393 lab=VDDP}
C {lab_pin.sym} -20 3750 0 0 {name=l394 lab=T7}
C {lab_pin.sym} 20 3780 0 0 {name=l395 lab=T7_B}
C {lab_pin.sym} 20 3750 0 1 {name=l396 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 3750 0 0 {name=MEIN W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3720 0 0 {name=l397 lab=T7_B}
C {lab_pin.sym} 280 3750 0 0 {name=l398 lab=T7}
C {lab_pin.sym} 320 3780 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 320 3750 0 1 {name=l400 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 3750 0 0 {name=MENP1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 9 um of output gate} 640 3690 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3720 0 0 {name=l401 lab=VDDP}
C {lab_pin.sym} 580 3750 0 0 {name=l402 lab=T1}
C {lab_pin.sym} 620 3780 0 0 {name=l403 lab=WEN_B}
C {lab_pin.sym} 620 3750 0 1 {name=l404 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 900 3750 0 0 {name=MENP2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3720 0 0 {name=l405 lab=VDDP}
C {lab_pin.sym} 880 3750 0 0 {name=l406 lab=WE_R}
C {lab_pin.sym} 920 3780 0 0 {name=l407 lab=WEN_B}
C {lab_pin.sym} 920 3750 0 1 {name=l408 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3750 0 0 {name=MENP3 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3720 0 0 {name=l409 lab=VDDP}
C {lab_pin.sym} 1180 3750 0 0 {name=l410 lab=T7_B}
C {lab_pin.sym} 1220 3780 0 0 {name=l411 lab=WEN_B}
C {lab_pin.sym} 1220 3750 0 1 {name=l412 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3750 0 0 {name=MENN1 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3720 0 0 {name=l413 lab=WEN_B}
C {lab_pin.sym} 1480 3750 0 0 {name=l414 lab=T1}
C {lab_pin.sym} 1520 3780 0 0 {name=l415 lab=MEN_1}
C {lab_pin.sym} 1520 3750 0 1 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3750 0 0 {name=MENN2 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3720 0 0 {name=l417 lab=MEN_1}
C {lab_pin.sym} 1780 3750 0 0 {name=l418 lab=WE_R}
C {lab_pin.sym} 1820 3780 0 0 {name=l419 lab=MEN_2}
C {lab_pin.sym} 1820 3750 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3750 0 0 {name=MENN3 W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3720 0 0 {name=l421 lab=MEN_2}
C {lab_pin.sym} 2080 3750 0 0 {name=l422 lab=T7_B}
C {lab_pin.sym} 2120 3780 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 2120 3750 0 1 {name=l424 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MEOP W=6 L=0.15 nf=1 mult=1
ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 write drivers at 2 um of gate} 40 3940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3970 0 0 {name=l425 lab=VDDP}
C {lab_pin.sym} -20 4000 0 0 {name=l426 lab=WEN_B}
C {lab_pin.sym} 20 4030 0 0 {name=l427 lab=WEN}
C {lab_pin.sym} 20 4000 0 1 {name=l428 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 4000 0 0 {name=MEON W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3970 0 0 {name=l429 lab=WEN}
C {lab_pin.sym} 280 4000 0 0 {name=l430 lab=WEN_B}
C {lab_pin.sym} 320 4030 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 320 4000 0 1 {name=l432 lab=VSS}
T {Generated by scripts/schematics/timing_chain.tcl} 0 -440 0 0 0.3 0.3 {}
