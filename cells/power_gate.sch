v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery header, decoupling and rail-good detector} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -270 0 0 {name=p1 lab=HDR_B}
C {opin.sym} -400 -240 0 0 {name=p2 lab=VDDP}
C {opin.sym} -400 -210 0 0 {name=p3 lab=VDDP_OK}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MG1P W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {high threshold, off for the whole power-down, wide so HDR rises within 0.1 ns} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HDR_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=HDR}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MG1N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=HDR}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=HDR_B}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MG2P W=6 L=0.15 nf=1 mult=1
ad="'6*0.29'" as="'6*0.29'" pd="'2*(6+0.29)'" ps="'2*(6+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fast turn-off} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=HDR}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=HEADER_GATE}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MG2N W=5 L=0.15 nf=1 mult=1
ad="'5*0.29'" as="'5*0.29'" pd="'2*(5+0.29)'" ps="'2*(5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slews the turn-on over about 0.5 ns, VDD droop into 1 ohm at most 42 mV} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=HEADER_GATE}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=HDR}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 250 0 0 {name=MH W=600 L=0.15 nf=60 mult=1
ad="'int((60+1)/2)*600/60*0.29'" as="'int((60+2)/2)*600/60*0.29'" pd="'2*int((60+1)/2)*(600/60+0.29)'" ps="'2*int((60+2)/2)*(600/60+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {about 8 ohm at ss, peak precharge current with little drop} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=HEADER_GATE}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=VDDP}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MDC W=120 L=4 nf=12 mult=1
ad="'int((12+1)/2)*120/12*0.29'" as="'int((12+2)/2)*120/12*0.29'" pd="'2*int((12+1)/2)*(120/12+0.29)'" ps="'2*int((12+2)/2)*(120/12+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate capacitance, about 4 pF, 4 um fingers keep the channel resistance low} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MS1P W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, nearly off once VDDP is above 80% of VDD} 40 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 20 780 0 0 {name=l27 lab=SENSE}
C {lab_pin.sym} 20 750 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MS1N W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l29 lab=SENSE}
C {lab_pin.sym} 280 750 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 320 780 0 0 {name=l31 lab=SENSE_MID}
C {lab_pin.sym} 320 750 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MS1S W=0.42 L=0.5 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {against MS1F sets the rising trip at 83 to 88% of VDD over the corners} 640 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 720 0 0 {name=l33 lab=SENSE_MID}
C {lab_pin.sym} 580 750 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 620 780 0 0 {name=l35 lab=SENSE_FOOT}
C {lab_pin.sym} 620 750 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MS1F W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback, holds SENSE_MID up until the trip, then lets go} 940 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 720 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=l38 lab=SENSE}
C {lab_pin.sym} 920 780 0 0 {name=l39 lab=SENSE_MID}
C {lab_pin.sym} 920 750 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MS1E W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {together with MS1K, opens the pull-down once VDDP_OK falls in power-down, so a VDDP resting mid-rail draws no current} 1240 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 720 0 0 {name=l41 lab=SENSE_FOOT}
C {lab_pin.sym} 1180 750 0 0 {name=l42 lab=HDR}
C {lab_pin.sym} 1220 780 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MS1K W=0.42 L=8 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps the detector live in power-down while VDDP stays high, long channel caps its current} 1540 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 720 0 0 {name=l45 lab=SENSE_FOOT}
C {lab_pin.sym} 1480 750 0 0 {name=l46 lab=VDDP_OK}
C {lab_pin.sym} 1520 780 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MS2P W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 750 0 0 {name=l50 lab=SENSE}
C {lab_pin.sym} 1820 780 0 0 {name=l51 lab=VDDP_OK}
C {lab_pin.sym} 1820 750 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MS2N W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l53 lab=VDDP_OK}
C {lab_pin.sym} 2080 750 0 0 {name=l54 lab=SENSE}
C {lab_pin.sym} 2120 780 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l56 lab=VSS}
T {Generated by scripts/schematics/power_gate.tcl} 0 -440 0 0 0.3 0.3 {}
