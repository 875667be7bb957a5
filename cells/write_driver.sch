v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver with Tran-NBL boost} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=D_R}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=WEN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=BOOST_B}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
T {data inverse} -40 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MDP W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=D_R}
C {lab_pin.sym} 20 -320 0 0 {name=l3 lab=D_RB}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=D_RB}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=D_R}
C {lab_pin.sym} 20 -220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
T {BLB side select, WEN and D_R. WEN rises three chain pairs before the word line,
so the select needs no speed: 1 um NAND pull-downs and 0.84 um pull-ups, and
a 1.5/1 inverter on the 3 um pull-down, equal rise and fall, so the select is
off well before the precharge returns.} 160 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=MSBP1 W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -380 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 180 -350 0 0 {name=l10 lab=WEN}
C {lab_pin.sym} 220 -320 0 0 {name=l11 lab=SELB_N}
C {lab_pin.sym} 220 -350 0 1 {name=l12 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MSBP2 W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 280 -350 0 0 {name=l14 lab=D_R}
C {lab_pin.sym} 320 -320 0 0 {name=l15 lab=SELB_N}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MSBN1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l17 lab=SELB_N}
C {lab_pin.sym} 180 -250 0 0 {name=l18 lab=WEN}
C {lab_pin.sym} 220 -220 0 0 {name=l19 lab=SELB_S}
C {lab_pin.sym} 220 -250 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -170 0 0 {name=MSBN2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l21 lab=SELB_S}
C {lab_pin.sym} 180 -170 0 0 {name=l22 lab=D_R}
C {lab_pin.sym} 220 -140 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MSBP3 W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 380 -350 0 0 {name=l26 lab=SELB_N}
C {lab_pin.sym} 420 -320 0 0 {name=l27 lab=SELB}
C {lab_pin.sym} 420 -350 0 1 {name=l28 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MSBN3 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l29 lab=SELB}
C {lab_pin.sym} 380 -250 0 0 {name=l30 lab=SELB_N}
C {lab_pin.sym} 420 -220 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l32 lab=VSS}
T {BL side select, WEN and not D_R} 160 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MSP1 W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=WEN}
C {lab_pin.sym} 220 30 0 0 {name=l35 lab=SEL_N}
C {lab_pin.sym} 220 0 0 1 {name=l36 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MSP2 W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l38 lab=D_RB}
C {lab_pin.sym} 320 30 0 0 {name=l39 lab=SEL_N}
C {lab_pin.sym} 320 0 0 1 {name=l40 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MSN1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l41 lab=SEL_N}
C {lab_pin.sym} 180 100 0 0 {name=l42 lab=WEN}
C {lab_pin.sym} 220 130 0 0 {name=l43 lab=SEL_S}
C {lab_pin.sym} 220 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l45 lab=SEL_S}
C {lab_pin.sym} 180 180 0 0 {name=l46 lab=D_RB}
C {lab_pin.sym} 220 210 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MSP3 W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=SEL_N}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=SEL}
C {lab_pin.sym} 420 0 0 1 {name=l52 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MSN3 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l53 lab=SEL}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=SEL_N}
C {lab_pin.sym} 420 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l56 lab=VSS}
T {pull-downs to the common source VNEG} 600 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MNBL W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l57 lab=BL}
C {lab_pin.sym} 620 -300 0 0 {name=l58 lab=SEL}
C {lab_pin.sym} 660 -270 0 0 {name=l59 lab=VNEG}
C {lab_pin.sym} 660 -300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MNBLB W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l61 lab=BLB}
C {lab_pin.sym} 780 -300 0 0 {name=l62 lab=SELB}
C {lab_pin.sym} 820 -270 0 0 {name=l63 lab=VNEG}
C {lab_pin.sym} 820 -300 0 1 {name=l64 lab=VSS}
T {footer} 600 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 0 {name=MNFOOT W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -150 0 0 {name=l65 lab=VNEG}
C {lab_pin.sym} 700 -120 0 0 {name=l66 lab=BOOST_B}
C {lab_pin.sym} 740 -90 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 740 -120 0 1 {name=l68 lab=VSS}
T {BOOST_B, from the timing chain, drives the footer directly and the plate
through two local inverters, so the footer is off before the plate falls
and on again before it rises. The first (0.42/1.5) switches low in the
BOOST_B edge, after the footer has passed its threshold, and its weak
pull-up lets PLATE_N rise slowly, so the plate's fall lands on the word
line's rise. The second (1/2) drives Cboost. The 2 um footer only has to
hold VNEG while WEN discharges the bitline, well ahead of the boost, and
adds less drain to VNEG than a wider one.} 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 0 {name=MB1P W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} 620 100 0 0 {name=l70 lab=BOOST_B}
C {lab_pin.sym} 660 130 0 0 {name=l71 lab=PLATE_N}
C {lab_pin.sym} 660 100 0 1 {name=l72 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=MB1N W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=l73 lab=PLATE_N}
C {lab_pin.sym} 620 200 0 0 {name=l74 lab=BOOST_B}
C {lab_pin.sym} 660 230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 660 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MB2P W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l77 lab=VDDP}
C {lab_pin.sym} 780 100 0 0 {name=l78 lab=PLATE_N}
C {lab_pin.sym} 820 130 0 0 {name=l79 lab=PLATE}
C {lab_pin.sym} 820 100 0 1 {name=l80 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB2N W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l81 lab=PLATE}
C {lab_pin.sym} 780 200 0 0 {name=l82 lab=PLATE_N}
C {lab_pin.sym} 820 230 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l84 lab=VSS}
T {Cboost, top plate on VNEG, and CVNEG from VNEG to VSS. The dip is VDD times
Cboost over the whole node that floats with the footer off, so with a MIM on
both sides of the divider the MIM corner moves it far less than Cboost alone.
Cboost stays 2.0 um for the write at fs_cold and 1.05 V. CVNEG is sized for a
write of the word that the row already holds, which shows the whole kick:
3.2 um keeps it under 250 mV with the high MIM at 1.98 V and -40 C and leaves
the bitline below ground at the flipping cell's trip at ff.} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 150 0 0 {name=CBOOST W=2.0 L=2.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l85 lab=VNEG}
C {lab_pin.sym} 980 180 0 0 {name=l86 lab=PLATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 150 0 0 {name=CVNEG W=3.2 L=3.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=l87 lab=VNEG}
C {lab_pin.sym} 1120 180 0 0 {name=l88 lab=VSS}
