v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=RBL}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=REV_B}
C {opin.sym} -300 -120 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -80 0 0 {name=p4 lab=Q_B}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=FOOT}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH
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
C {lab_pin.sym} 420 30 0 0 {name=l_MN_S sig_type=std_logic lab=down}
C {lab_pin.sym} 420 0 0 0 {name=l_MN_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MIP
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
C {lab_pin.sym} 620 30 0 0 {name=l_MIP_D sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 580 0 0 1 {name=l_MIP_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 -30 0 0 {name=l_MIP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l_MIP_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MIN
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_MIN_D sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 780 0 0 1 {name=l_MIN_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 30 0 0 {name=l_MIN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l_MIN_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNR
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MNR_D sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 980 0 0 1 {name=l_MNR_G sig_type=std_logic lab=REV_B}
C {lab_pin.sym} 1020 30 0 0 {name=l_MNR_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l_MNR_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MND
L=1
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
C {lab_pin.sym} 1220 -30 0 0 {name=l_MND_D sig_type=std_logic lab=down}
C {lab_pin.sym} 1180 0 0 1 {name=l_MND_G sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l_MND_S sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1220 0 0 0 {name=l_MND_B sig_type=std_logic lab=VSS}
T {header 0.42/0.15: on only while REV_B is low, cuts the lvt pull-up's leakage. Minimum, since the pull-up limits the current and the header's gate is a REV_B load} -40 60 0 0 0.2 0.2 {}
T {pull-up lvt 0.42/0.35: minimum, to keep gate load on RBL and the crowbar current while RBL passes the trip point low} 160 60 0 0 0.2 0.2 {}
T {pull-down 0.42/0.15 to FOOT, through MND and the footer switch. Once the switch opens FOOT floats, so Q is held high through the read with no current} 360 100 0 0 0.2 0.2 {}
T {inverter 0.42/0.15: Q_B for the footer switch, minimum to keep the load on Q small} 560 60 0 0 0.2 0.2 {}
T {reset 0.42/0.15 on REV_B: grounds FOOT in precharge, so the pull-down can reset Q as RBL rises} 960 60 0 0 0.2 0.2 {}
T {Node down is a shared diffusion, so MN's source and MND's drain areas are halved} 360 160 0 0 0.2 0.2 {}
T {MND 0.42/1, gate on VDD: lifts the trip point and damps the short pull-down's threshold mismatch, with no gate on RBL. Without it one of 30 samples at sf_hot kept only 114 mV between V_low and the trip point} 1160 100 0 0 0.2 0.2 {}
