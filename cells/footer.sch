v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VS}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MF
L=12
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_D sig_type=std_logic lab=VS}
C {lab_pin.sym} -20 0 0 1 {name=l_MF_G sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_B sig_type=std_logic lab=VSS}
T {diode 2/12: the long channel's steep subthreshold slope stops VS near 0.49 V at typical, so RBL swings less, while its low threshold keeps the read current's peak on VS at 0.52 V. The 8/0.5 diode let VS fall to 0.32 V} -40 60 0 0 0.2 0.2 {}
T {V_low stays 0.19 V below the restore pull-down's threshold at sf_hot. Short footers of the same ratio read slowly (W = 1, L = 6 took 1.9 ns from CLK at typical)} -40 100 0 0 0.2 0.2 {}
