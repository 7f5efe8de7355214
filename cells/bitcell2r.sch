v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=WWL}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=RWLA}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=RWLB}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=WBL}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=WBLB}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=RBLA}
C {iopin.sym} -300 0 0 0 {name=p7 lab=VSA}
C {iopin.sym} -300 40 0 0 {name=p8 lab=RBLB}
C {iopin.sym} -300 80 0 0 {name=p9 lab=VSB}
C {iopin.sym} -300 120 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPUL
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
C {lab_pin.sym} 20 30 0 0 {name=l_MPUL_D sig_type=std_logic lab=q}
C {lab_pin.sym} -20 0 0 1 {name=l_MPUL_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPUL_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MPUL_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPUR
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
C {lab_pin.sym} 220 30 0 0 {name=l_MPUR_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 0 0 1 {name=l_MPUR_G sig_type=std_logic lab=q}
C {lab_pin.sym} 220 -30 0 0 {name=l_MPUR_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l_MPUR_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPDL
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
C {lab_pin.sym} 420 -30 0 0 {name=l_MPDL_D sig_type=std_logic lab=q}
C {lab_pin.sym} 380 0 0 1 {name=l_MPDL_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 30 0 0 {name=l_MPDL_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_MPDL_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPDR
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
C {lab_pin.sym} 620 -30 0 0 {name=l_MPDR_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 0 0 1 {name=l_MPDR_G sig_type=std_logic lab=q}
C {lab_pin.sym} 620 30 0 0 {name=l_MPDR_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MPDR_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MPGL
L=0.15
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_MPGL_D sig_type=std_logic lab=WBL}
C {lab_pin.sym} 780 0 0 1 {name=l_MPGL_G sig_type=std_logic lab=WWL}
C {lab_pin.sym} 820 30 0 0 {name=l_MPGL_S sig_type=std_logic lab=q}
C {lab_pin.sym} 820 0 0 0 {name=l_MPGL_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MPGR
L=0.15
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MPGR_D sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 980 0 0 1 {name=l_MPGR_G sig_type=std_logic lab=WWL}
C {lab_pin.sym} 1020 30 0 0 {name=l_MPGR_S sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 0 0 0 {name=l_MPGR_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRAA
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
C {lab_pin.sym} 1220 -30 0 0 {name=l_MRAA_D sig_type=std_logic lab=RBLA}
C {lab_pin.sym} 1180 0 0 1 {name=l_MRAA_G sig_type=std_logic lab=RWLA}
C {lab_pin.sym} 1220 30 0 0 {name=l_MRAA_S sig_type=std_logic lab=rna}
C {lab_pin.sym} 1220 0 0 0 {name=l_MRAA_B sig_type=std_logic lab=VSS}
T {RBL drain shared with the mirrored cell: half area} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MRDA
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
C {lab_pin.sym} 1420 -30 0 0 {name=l_MRDA_D sig_type=std_logic lab=rna}
C {lab_pin.sym} 1380 0 0 1 {name=l_MRDA_G sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 30 0 0 {name=l_MRDA_S sig_type=std_logic lab=VSA}
C {lab_pin.sym} 1420 0 0 0 {name=l_MRDA_B sig_type=std_logic lab=VSS}
T {VS source shared with the mirrored cell: half area} 1360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRAB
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
C {lab_pin.sym} 1620 -30 0 0 {name=l_MRAB_D sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 1580 0 0 1 {name=l_MRAB_G sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 1620 30 0 0 {name=l_MRAB_S sig_type=std_logic lab=rnb}
C {lab_pin.sym} 1620 0 0 0 {name=l_MRAB_B sig_type=std_logic lab=VSS}
T {RBLB drain shared with the mirrored cell: half area} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MRDB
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
C {lab_pin.sym} 1820 -30 0 0 {name=l_MRDB_D sig_type=std_logic lab=rnb}
C {lab_pin.sym} 1780 0 0 1 {name=l_MRDB_G sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 30 0 0 {name=l_MRDB_S sig_type=std_logic lab=VSB}
C {lab_pin.sym} 1820 0 0 0 {name=l_MRDB_B sig_type=std_logic lab=VSS}
T {VSB source shared with the mirrored cell: half area} 1760 60 0 0 0.2 0.2 {}
T {pull-ups 0.42/0.15: minimum, so the pass gates win a write at fs_cold} -40 100 0 0 0.2 0.2 {}
T {pull-downs 0.42/0.15: minimum, the 6T is never read through its pass gates} 360 100 0 0 0.2 0.2 {}
T {pass gates 0.55/0.15: stronger than the pull-up pfet} 760 100 0 0 0.2 0.2 {}
T {read stacks 0.42/0.15 as in the one-port cell, both gated by q: the pass gates still flip q against two read gates at fs_cold} 1160 100 0 0 0.2 0.2 {}
