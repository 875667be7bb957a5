v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline precharge and equalize} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPBL W=1.2 L=0.15 nf=1 mult=1
ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPBLB W=1.2 L=0.15 nf=1 mult=1
ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VDDP}
T {sized for a full swing back within 1 ns at ss} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 100 0 0 {name=MPEQ W=0.6 L=0.15 nf=1 mult=1
ad="'0.6*0.29'" as="'0.6*0.29'" pd="'2*(0.6+0.29)'" ps="'2*(0.6+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 130 100 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 170 130 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 170 100 0 1 {name=l12 lab=VDDP}
T {equalizer} 190 60 0 0 0.2 0.2 {}
