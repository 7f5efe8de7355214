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
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_MP_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 0 0 1 {name=l_MP_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 220 -30 0 0 {name=l_MP_S sig_type=std_logic lab=h}
C {lab_pin.sym} 220 0 0 0 {name=l_MP_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_MN_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 0 0 1 {name=l_MN_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 30 0 0 {name=l_MN_S sig_type=std_logic lab=s}
C {lab_pin.sym} 420 0 0 0 {name=l_MN_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l_MS_D sig_type=std_logic lab=s}
C {lab_pin.sym} 580 0 0 1 {name=l_MS_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l_MS_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MS_B sig_type=std_logic lab=VSS}
T {header 0.84/0.15: on only while REV_B is low, cuts the lvt pull-up's leakage} -40 60 0 0 0.2 0.2 {}
T {pull-up lvt 0.5/0.35: small, to keep gate load on RBL and crowbar current low} 160 60 0 0 0.2 0.2 {}
T {pull-down 0.42/0.5: the only gate on RBL, as small as the trip point allows} 360 60 0 0 0.2 0.2 {}
T {series 0.42/4, gate on VDD: lifts the trip point to 1.12 V at typical without more gate on RBL, so the slowest mismatch samples still read within 10 ns at fs_cold with V_low raised. A second 0.42/0.5 on RBL cost 4 fJ a read on VDDB} 560 60 0 0 0.2 0.2 {}
