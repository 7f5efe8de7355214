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
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MF_D sig_type=std_logic lab=VS}
C {lab_pin.sym} -20 0 0 1 {name=l_MF_G sig_type=std_logic lab=VS}
C {lab_pin.sym} 20 30 0 0 {name=l_MF_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l_MF_B sig_type=std_logic lab=VSS}
T {diode 3/12: the long channel's steep subthreshold slope holds VS higher between reads than the 8/0.5 diode, so RBL swings less (V_low about 0.46 V at typical against 0.32 V)} -40 60 0 0 0.2 0.2 {}
T {W = 2 saved another 1 fJ a read but left VS too high for a weak read stack: 5 of 30 mismatch samples at fs_cold read in over 10 ns} -40 100 0 0 0.2 0.2 {}
