v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Boost timing for Tran-NBL writes} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=WLEN}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=WEN}
C {opin.sym} -400 -210 0 0 {name=p3 lab=BOOST_B}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD1P W=0.84 L=0.5 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long channel sets the boost delay} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WLEN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=WLD1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MD1N W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=WLD1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=WLEN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MD2P W=0.84 L=0.5 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same as MD1} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=WLD1}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=WLD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD2N W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=WLD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=WLD1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=WLD}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=BOOST_N}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MGP2 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 280 250 0 0 {name=l22 lab=WEN}
C {lab_pin.sym} 320 280 0 0 {name=l23 lab=BOOST_N}
C {lab_pin.sym} 320 250 0 1 {name=l24 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MGP3 W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 580 250 0 0 {name=l26 lab=WLEN}
C {lab_pin.sym} 620 280 0 0 {name=l27 lab=BOOST_N}
C {lab_pin.sym} 620 250 0 1 {name=l28 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MGN1 W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {WLD arrives last, so it sits nearest the output} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 220 0 0 {name=l29 lab=BOOST_N}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=WLD}
C {lab_pin.sym} 920 280 0 0 {name=l31 lab=MG_1}
C {lab_pin.sym} 920 250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MGN2 W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=MG_1}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=WEN}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=MG_2}
C {lab_pin.sym} 1220 250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MGN3 W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l37 lab=MG_2}
C {lab_pin.sym} 1480 250 0 0 {name=l38 lab=WLEN}
C {lab_pin.sym} 1520 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MB1P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the output stage} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=BOOST_N}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=BOOST_I}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MB1N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l45 lab=BOOST_I}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=BOOST_N}
C {lab_pin.sym} 320 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MB2P W=8 L=0.15 nf=1 mult=1
ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 footers, 16 plate inverters and 15 fF of wire} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=VDDP}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=BOOST_I}
C {lab_pin.sym} 620 530 0 0 {name=l51 lab=BOOST_B}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MB2N W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sharp fall turns the footers off before the plates move} 940 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=BOOST_B}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=BOOST_I}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l56 lab=VSS}
T {Generated by scripts/schematics/boost_delay.tcl} 0 -440 0 0 0.3 0.3 {}
