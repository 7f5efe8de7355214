v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input latch} 0 -520 0 0 0.5 0.5 {}
T {Clocked-inverter latch, transparent while G is high. Every pfet uses L = 0.2 um because the stored state is arbitrary in standby and the ff pfet at L = 0.15 um leaks about 50 nA/um at 85 C.} 0 -460 0 0 0.25 0.25 {}
T {Minimum devices keep the load on CLK_LATE small, about 3 fF of gate per latch on G.} 0 -420 0 0 0.25 0.25 {}
T {Stack nodes NP1, NN1, NP2 and NN2 are shared diffusions, so their AD/AS are halved.} 0 -390 0 0 0.25 0.25 {}
T {Input stage} 80 -330 0 0 0.2 0.2 {}
T {Output inverter: pfet 0.64 um for the decoder or driver load on Q} 380 -330 0 0 0.2 0.2 {}
T {Feedback stage, on while G is low} 680 -330 0 0 0.2 0.2 {}
T {Local G inverter} 980 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=G}
C {devices/opin.sym} -200 -20 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M1 W=0.42 L=0.2 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l3 lab=NP1}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M2 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l5 lab=NP1}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l6 lab=GB}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=M3 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l11 lab=NN1}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M4 W=0.42 L=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 20 0 0 {name=l13 lab=NN1}
C {devices/lab_pin.sym} 80 50 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 120 80 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 50 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M5 W=0.64 L=0.2 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M6 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=M7 W=0.42 L=0.2 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l26 lab=Q}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l27 lab=NP2}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M8 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l29 lab=NP2}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=M9 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l34 lab=GB}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l35 lab=NN2}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M10 W=0.42 L=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 20 0 0 {name=l37 lab=NN2}
C {devices/lab_pin.sym} 680 50 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 720 80 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 720 50 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M11 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l42 lab=G}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l43 lab=GB}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M12 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l45 lab=GB}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l46 lab=G}
C {devices/lab_pin.sym} 1020 -20 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l48 lab=VSS}
