v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T cell, logic rules, cell ratio 2.0} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=Q}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=QB}
T {storage nodes as pins, so probes and presets name them at the column} -280 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum width, no wider than access} 40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNL W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the access width for read stability} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 80 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MPR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum width, no wider than access} 440 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MNR W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the access width for read stability} 440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 20 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MAL W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum access, sets the read current} -160 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 170 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -220 200 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -180 230 0 0 {name=l19 lab=Q}
C {lab_pin.sym} -180 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MAR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum access, sets the read current} 640 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
