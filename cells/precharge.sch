v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=PRE_B}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=KEEP_B}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=RBL}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VDDB}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MPRE_D sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 1 {name=l_MPRE_G sig_type=std_logic lab=PRE_B}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPRE_S sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 20 0 0 0 {name=l_MPRE_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MKS
L=0.15
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as=0.0609
ps=0.71
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l_MKS_D sig_type=std_logic lab=RBL}
C {lab_pin.sym} 180 0 0 1 {name=l_MKS_G sig_type=std_logic lab=KEEP_B}
C {lab_pin.sym} 220 -30 0 0 {name=l_MKS_S sig_type=std_logic lab=kn}
C {lab_pin.sym} 220 0 0 0 {name=l_MKS_B sig_type=std_logic lab=VDD}
T {switch on the RBL side} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MKL
L=0.3
W=0.42
nf=1
mult=1
ad=0.0609
pd=0.71
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l_MKL_D sig_type=std_logic lab=kn}
C {lab_pin.sym} 380 0 0 1 {name=l_MKL_G sig_type=std_logic lab=kn}
C {lab_pin.sym} 420 -30 0 0 {name=l_MKL_S sig_type=std_logic lab=VDDB}
C {lab_pin.sym} 420 0 0 0 {name=l_MKL_B sig_type=std_logic lab=VDD}
T {diode-connected: off until RBL droops} 360 60 0 0 0.2 0.2 {}
T {precharge 0.42/0.15: RBL is about 14 fF, restored well inside the high phase} -40 100 0 0 0.2 0.2 {}
T {keeper 0.42/0.3 as a diode: L = 5 with its gate on VSS fought every read at fs_cold (14.8 ns, 176 fJ), and a longer L dumps its channel charge onto RBL} 360 100 0 0 0.2 0.2 {}
T {sources on VDDB, the metered bitline supply; bodies on VDD, so the devices share the array's n-well} -40 140 0 0 0.2 0.2 {}
T {RBL is shared by the precharge and the keeper switch, and kn by the switch and the keeper, in one diffusion strip: half area each} -40 180 0 0 0.2 0.2 {}
