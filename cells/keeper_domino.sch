v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PRE_B}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=RBL}
C {opin.sym} -300 -120 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VDDB}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MPRE_D sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 1 {name=l_MPRE_G sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPRE_S sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 20 0 0 0 {name=l_MPRE_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MK
L=2.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_MK_D sig_type=std_logic lab=RBL}
C {lab_pin.sym} 180 0 0 1 {name=l_MK_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 -30 0 0 {name=l_MK_S sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 220 0 0 0 {name=l_MK_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP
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
C {lab_pin.sym} 420 30 0 0 {name=l_MP_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 0 0 1 {name=l_MP_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 -30 0 0 {name=l_MP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_MP_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN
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
C {lab_pin.sym} 620 -30 0 0 {name=l_MN_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 0 0 1 {name=l_MN_G sig_type=std_logic lab=RBL}
C {lab_pin.sym} 620 30 0 0 {name=l_MN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MN_B sig_type=std_logic lab=VSS}
T {precharge 0.42/0.15: the same device as the LISRF precharge} -40 60 0 0 0.2 0.2 {}
T {keeper 0.42/2.2, gate on Q: keeper ratio 0.20 at typical (keeper over read stack current, RBL at VDD/2, read devices at L = 1.0), the middle of the usual 0.1 to 0.3. Weaker needs a longer gate on Q, stronger fights the read longer} 160 100 0 0 0.2 0.2 {}
T {output pull-up 0.84/0.15: twice the minimum, for Q with the keeper gate and a D pin} 360 60 0 0 0.2 0.2 {}
T {output pull-down 0.42/0.5: the LISRF restore's pull-down, for a trip point near 0.92 V at typical} 560 60 0 0 0.2 0.2 {}
T {precharge and keeper sources on VDDB, the metered bitline supply, as in the LISRF precharge} -40 140 0 0 0.2 0.2 {}
