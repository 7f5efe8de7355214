v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VS}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=Q_B}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=FOOT}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MF
L=0.5
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_D sig_type=std_logic lab=VS}
C {lab_pin.sym} -20 0 0 1 {name=l_MF_G sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_S sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_B sig_type=std_logic lab=VSS}
T {diode 16/0.5 in 4 fingers: holds VS near 0.3 V while the read current flows and keeps the stack's overdrive at slow_cold and fs_cold. W = 1 stalled the read at slow_cold; with W = 8 a weak read stack at fs_cold took 13.3 ns once VS kept its charge from the read before. A shorter L is weaker: its threshold is higher} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS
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
C {lab_pin.sym} 320 -30 0 0 {name=l_MS_D sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 280 0 0 1 {name=l_MS_G sig_type=std_logic lab=Q_B}
C {lab_pin.sym} 320 30 0 0 {name=l_MS_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l_MS_B sig_type=std_logic lab=VSS}
T {switch 0.42/0.15 on Q_B: cuts the read path once Q has risen, so RBL stops near the trip point. Above the diode it cut VS off from the diode's gate, and VS rose to 0.6 V at the start of a read} 260 60 0 0 0.2 0.2 {}
