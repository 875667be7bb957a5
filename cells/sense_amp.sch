v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier with output latch} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=SLEEP}
C {opin.sym} -400 -280 0 0 {name=p5 lab=Q_SA}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=OUT}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=OUTB}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=WPH}
T {isolation, on while SAE is low
1.5 um, so that SL follows BL closely up to SAE} -40 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MISO W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 -320 0 0 {name=l3 lab=SL}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=MISOB W=1.5 L=0.15 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -380 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 180 -350 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 220 -320 0 0 {name=l7 lab=SLB}
C {lab_pin.sym} 220 -350 0 1 {name=l8 lab=VDDP}
T {Cross-coupled pair. Gate areas of 0.6 and 0.3 um2 hold the offset sigma under 15 mV.
L = 0.2 rather than 0.3 at the same area about halves the regeneration time.} -40 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MLP W=1.5 L=0.2 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=SLB}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=SL}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MLPB W=1.5 L=0.2 nf=1 mult=1
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=SL}
C {lab_pin.sym} 220 -120 0 0 {name=l15 lab=SLB}
C {lab_pin.sym} 220 -150 0 1 {name=l16 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MLN W=3 L=0.2 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l17 lab=SL}
C {lab_pin.sym} -20 -50 0 0 {name=l18 lab=SLB}
C {lab_pin.sym} 20 -20 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 -50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MLNB W=3 L=0.2 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l21 lab=SLB}
C {lab_pin.sym} 180 -50 0 0 {name=l22 lab=SL}
C {lab_pin.sym} 220 -20 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 220 -50 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=MTAIL W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 20 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 80 50 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 120 80 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l28 lab=VSS}
T {Each latch node drives one inverter with a low threshold, so the common-mode
fall of the latch as SAE rises does not reach the output latch.
0.84/1.0 um drive the 3 um stack gate and about 4.5 fF of drawn wire, which
is enough against the output latch's 0.84 um keepers.} 400 -480 0 0 0.2 0.2 {}
T {WPH, high through a write until the precharge is back, takes both rails of the
set and reset inverters away: the driven bitline brings SL or SLB down to the
PMOS threshold through the open isolation, where an inverter would draw
crowbar current or raise its output and load the output latch's foot. WPH_B
is their supply and their foot's gate. The read edge of SET and RESET comes
through MWENP, the supply's pull-up. WPH_B is charged again after every
write, so MWENP is 1.26 um, enough for the one inverter that switches.} 400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -450 0 0 {name=MWENP W=1.26 L=0.15 nf=1 mult=1
ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} 740 -450 0 0 {name=l106 lab=WPH}
C {lab_pin.sym} 780 -420 0 0 {name=l107 lab=WPH_B}
C {lab_pin.sym} 780 -450 0 1 {name=l108 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 760 -350 0 0 {name=MWENN W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l109 lab=WPH_B}
C {lab_pin.sym} 740 -350 0 0 {name=l110 lab=WPH}
C {lab_pin.sym} 780 -320 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 780 -350 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -350 0 0 {name=MINVF W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -380 0 0 {name=l113 lab=INV_VSS}
C {lab_pin.sym} 900 -350 0 0 {name=l114 lab=WPH_B}
C {lab_pin.sym} 940 -320 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 940 -350 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 -350 0 0 {name=MRSTP W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -380 0 0 {name=l29 lab=WPH_B}
C {lab_pin.sym} 420 -350 0 0 {name=l30 lab=SL}
C {lab_pin.sym} 460 -320 0 0 {name=l31 lab=RESET}
C {lab_pin.sym} 460 -350 0 1 {name=l32 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 440 -250 0 0 {name=MRSTN W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -280 0 0 {name=l33 lab=RESET}
C {lab_pin.sym} 420 -250 0 0 {name=l34 lab=SL}
C {lab_pin.sym} 460 -220 0 0 {name=l35 lab=INV_VSS}
C {lab_pin.sym} 460 -250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MSETP W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l37 lab=WPH_B}
C {lab_pin.sym} 580 -350 0 0 {name=l38 lab=SLB}
C {lab_pin.sym} 620 -320 0 0 {name=l39 lab=SET}
C {lab_pin.sym} 620 -350 0 1 {name=l40 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MSETN W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l41 lab=SET}
C {lab_pin.sym} 580 -250 0 0 {name=l42 lab=SLB}
C {lab_pin.sym} 620 -220 0 0 {name=l43 lab=INV_VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l44 lab=VSS}
T {output latch, loaded only while SAE is high
0.84 um pull-ups: every read that changes the bit
flips the latch against them, and they still lift
SA_OUT and its 7 fF of drawn wire} 400 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -50 0 0 {name=MOP W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -80 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 420 -50 0 0 {name=l46 lab=OUTB}
C {lab_pin.sym} 460 -20 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 460 -50 0 1 {name=l48 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MON W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 20 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 420 50 0 0 {name=l50 lab=OUTB}
C {lab_pin.sym} 460 80 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 460 50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MOPB W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l53 lab=VDDP}
C {lab_pin.sym} 580 -50 0 0 {name=l54 lab=OUT}
C {lab_pin.sym} 620 -20 0 0 {name=l55 lab=OUTB}
C {lab_pin.sym} 620 -50 0 1 {name=l56 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MONB W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l57 lab=OUTB}
C {lab_pin.sym} 580 50 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 620 80 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=l60 lab=VSS}
T {The set and reset stacks share one SAE foot, since only one of them conducts,
which saves 3 um of SAE gate in every amplifier.} 760 -220 0 0 0.2 0.2 {}
T {set: BL read high
3 um, so the stack overrides a 0.84 um pull-up quickly} 760 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MSET1 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l61 lab=OUTB}
C {lab_pin.sym} 780 -50 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 820 -20 0 0 {name=l63 lab=LOAD_S}
C {lab_pin.sym} 820 -50 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MLOAD W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l65 lab=LOAD_S}
C {lab_pin.sym} 780 50 0 0 {name=l66 lab=SAE}
C {lab_pin.sym} 820 80 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 50 0 1 {name=l68 lab=VSS}
T {reset: BL read low} 960 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MRST1 W=3 L=0.15 nf=1 mult=1
ad="'3*0.29'" as="'3*0.29'" pd="'2*(3+0.29)'" ps="'2*(3+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 980 -50 0 0 {name=l70 lab=RESET}
C {lab_pin.sym} 1020 -20 0 0 {name=l71 lab=LOAD_S}
C {lab_pin.sym} 1020 -50 0 1 {name=l72 lab=VSS}
T {SLEEP clears OUT. SLEEP comes from the VDD domain, so the clear holds OUT low while VDDP comes back.} 1160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MCLR W=0.42 L=0.15 nf=1 mult=1
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1180 -50 0 0 {name=l78 lab=SLEEP}
C {lab_pin.sym} 1220 -20 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l80 lab=VSS}
T {Output buffer on VDD. OUT is held low in power-down, so Q_SA is a driven 0
there and never floats while VDDP is off.
A 0.84 um MQ1P keeps the load on OUT light.} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MQ1P W=0.84 L=0.15 nf=1 mult=1
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l82 lab=OUT}
C {lab_pin.sym} 1220 230 0 0 {name=l83 lab=Q_SA_N}
C {lab_pin.sym} 1220 200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MQ1N W=1.26 L=0.15 nf=1 mult=1
ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l85 lab=Q_SA_N}
C {lab_pin.sym} 1180 300 0 0 {name=l86 lab=OUT}
C {lab_pin.sym} 1220 330 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MQ2P W=2.5 L=0.15 nf=1 mult=1
ad="'2.5*0.29'" as="'2.5*0.29'" pd="'2*(2.5+0.29)'" ps="'2*(2.5+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l90 lab=Q_SA_N}
C {lab_pin.sym} 1420 230 0 0 {name=l91 lab=Q_SA}
C {lab_pin.sym} 1420 200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MQ2N W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l93 lab=Q_SA}
C {lab_pin.sym} 1380 300 0 0 {name=l94 lab=Q_SA_N}
C {lab_pin.sym} 1420 330 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l96 lab=VSS}
