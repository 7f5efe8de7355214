v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=REV_B}
C {opin.sym} -300 -120 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MH_D sig_type=std_logic lab=h}
C {lab_pin.sym} -20 0 0 1 {name=l_MH_G sig_type=std_logic lab=REV_B}
C {lab_pin.sym} 20 -30 0 0 {name=l_MH_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MH_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_MP_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 0 0 1 {name=l_MP_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 220 -30 0 0 {name=l_MP_S sig_type=std_logic lab=h}
C {lab_pin.sym} 220 0 0 0 {name=l_MP_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.0609
ps=0.71
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_MN_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 0 0 1 {name=l_MN_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 30 0 0 {name=l_MN_S sig_type=std_logic lab=n}
C {lab_pin.sym} 420 0 0 0 {name=l_MN_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN2_D sig_type=std_logic lab=n}
C {lab_pin.sym} 580 0 0 1 {name=l_MN2_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 620 30 0 0 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {header 0.84/0.15: on only while REV_B is low, cuts the lvt pull-up's leakage} -40 60 0 0 0.2 0.2 {}
T {pull-up lvt 0.42/0.35: minimum width, its gate is a fixed load on RBL} 160 60 0 0 0.2 0.2 {}
T {pull-down two 0.42/0.15 in series: less gate load on RBL than one 0.42/0.5, trip point 0.95 V at typical and 0.92 V at slow_cold, and about 25 nA through a held read at sf_hot with V_low at 0.41 V} 360 60 0 0 0.2 0.2 {}
T {n is shared by the two pull-down devices: half area each} 360 100 0 0 0.2 0.2 {}
