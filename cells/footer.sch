v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VS}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MF
L=0.5
W=8
nf=4
mult=1
ad=1.16
pd=9.16
as=1.74
ps=13.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_D sig_type=std_logic lab=VS}
C {lab_pin.sym} -20 0 0 1 {name=l_MF_G sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_B sig_type=std_logic lab=VSS}
T {diode 8/0.5 in 4 fingers: clamps V_low near 0.32 V at typical and keeps the stack's overdrive at slow_cold and fs_cold. W = 1 stalled the read at slow_cold} -40 60 0 0 0.2 0.2 {}
