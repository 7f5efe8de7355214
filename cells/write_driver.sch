v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} 0 -420 0 0 0.5 0.5 {}
T {Every pfet is off in one of the two data states, so all use L = 0.2 um. At L = 0.15 um the ff pfet leaks about 50 nA/um at 85 C.} 0 -360 0 0 0.25 0.25 {}
T {Data inverter: minimum, it only drives the WBL stage} 0 -300 0 0 0.2 0.2 {}
T {WBL and WBLB drivers: nfet 1.0 um pulls a bitline of about 10 fF low through the 0.6 um pass gate and must win against the cell pfet at fs_cold. The pfet only restores the high side.} 300 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {devices/opin.sym} -200 -60 0 0 {name=p2 lab=WBL}
C {devices/opin.sym} -200 -20 0 0 {name=p3 lab=WBLB}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M1 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l3 lab=DB}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=DB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M3 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l10 lab=DB}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l11 lab=WBL}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=WBL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=DB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M5 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l19 lab=WBLB}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
