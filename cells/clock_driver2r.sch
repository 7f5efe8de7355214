v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-read clock driver} 0 -560 0 0 0.5 0.5 {}
T {Every pfet uses L = 0.2 um. The ff pfet at L = 0.15 um leaks about 50 nA/um at 85 C.} 0 -500 0 0 0.25 0.25 {}
T {Stack nodes are shared diffusions, so their AD/AS and PD/PS are halved.} 0 -470 0 0 0.25 0.25 {}
T {Replica of the wordline turn-off path. Devices M1 to M18 copy the row decoder sizes. The enable and the two address inputs are tied to their active levels.} 0 -420 0 0 0.25 0.25 {}
T {M7 and M8 stand in for the other 15 NOR3 inputs on GATE_B (15 x 0.84 um pfet, 15 x 0.42 um nfet).} 0 -390 0 0 0.25 0.25 {}
T {M19 and M20 load the replica wordline like a write wordline: 32 pass gates of 0.6 um and the wire as about 1 um2 of gate. Dummy gates track the real load over corners, where a capacitor would not.} 0 -360 0 0 0.25 0.25 {}
T {The detector M21/M22 has a weak pfet, so R_DET rises only once R_WL is well below mid-rail. With the two buffers after it, this covers the wire delay of the real wordlines.} 0 -330 0 0 0.25 0.25 {}
T {CLK_LATE driver p 3.6 n 1.8: 31 latches, about 110 fF of gates plus wire} 2050 -70 0 0 0.2 0.2 {}
T {Precharge gate: PRE_B = NAND2(CLK, CLK_LATE) drives the 32 precharge pfets of both ports and wire (about 80 fF) in one stage, so its devices are twice those of the one-port driver. A buffered NAND2 let PRE_B reach 90 % only after the read wordline passed 10 %. The 2 um pfets end precharge quickly after CLK falls.} 0 420 0 0 0.2 0.2 {}
T {Read evaluation gate: REV_B = NAND2(RE, REV_PRE), buffered for 16 header pfets and wire, about 40 fF. REV_PRE = NAND2(CLK, CLK_LATE) is a minimum copy of the precharge gate, so REV_B rises only with precharge, once the read wordline is off, and the restore's FOOT reset no longer drains RBL and VS through the still open read stack (1 fJ on VDDB at typical). A copy, not PRE_B itself, so PRE_B keeps its load and its turn-off margin} 0 820 0 0 0.2 0.2 {}
T {Port B: REV_BB = NAND2(REB, REV_PRE), a copy of the port A gate and buffer (M45 to M52) for the other 16 headers, so both ports see the same timing.} 0 1300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=REA}
C {devices/ipin.sym} -300 -80 0 0 {name=p9 lab=REB}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=CLK_LATE}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=PRE_B}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=REV_BA}
C {devices/opin.sym} -300 80 0 0 {name=p8 lab=REV_BB}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=R_CLKB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=R_CLKB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 W=1.0 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=R_GATE_B}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M4 W=1.0 L=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 300 0 0 0 {name=l14 lab=R_CLKB}
C {devices/lab_pin.sym} 340 30 0 0 {name=l15 lab=R_GATE_B}
C {devices/lab_pin.sym} 340 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M5 W=2.0 L=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l17 lab=R_GATE_B}
C {devices/lab_pin.sym} 180 100 0 0 {name=l18 lab=R_CLKB}
C {devices/lab_pin.sym} 220 130 0 0 {name=l19 lab=R_GATE_S}
C {devices/lab_pin.sym} 220 100 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M6 W=2.0 L=0.15 nf=1 ad=0.29 as=0.58 pd=2.29 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l21 lab=R_GATE_S}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M7 W=12.6 L=0.2 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l26 lab=R_GATE_B}
C {devices/lab_pin.sym} 470 30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 470 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M8 W=6.3 L=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 70 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 430 100 0 0 {name=l30 lab=R_GATE_B}
C {devices/lab_pin.sym} 470 130 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 470 100 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M9 W=0.84 L=0.2 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=R_P1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M10 W=0.84 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=R_P1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=R_P2}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M11 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=R_P2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=R_GATE_B}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=R_SEL}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M12 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=R_SEL}
C {devices/lab_pin.sym} 580 300 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 620 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M13 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l49 lab=R_SEL}
C {devices/lab_pin.sym} 700 300 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 740 330 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M14 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 860 270 0 0 {name=l53 lab=R_SEL}
C {devices/lab_pin.sym} 820 300 0 0 {name=l54 lab=R_GATE_B}
C {devices/lab_pin.sym} 860 330 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M15 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l58 lab=R_SEL}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l59 lab=R_WLB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M16 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l61 lab=R_WLB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l62 lab=R_SEL}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M17 W=3.0 L=0.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=R_WLB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=R_WL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M18 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l69 lab=R_WL}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l70 lab=R_WLB}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M19 W=19.2 L=0.15 nf=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l74 lab=R_WL}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=M20 W=2.0 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1570 70 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1530 100 0 0 {name=l78 lab=R_WL}
C {devices/lab_pin.sym} 1570 130 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1570 100 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M21 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l82 lab=R_WL}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l83 lab=R_DET}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M22 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l85 lab=R_DET}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l86 lab=R_WL}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M23 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l90 lab=R_DET}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l91 lab=LATE_B}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M24 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l93 lab=LATE_B}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l94 lab=R_DET}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M25 W=3.6 L=0.2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l98 lab=LATE_B}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l99 lab=CLK_LATE}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M26 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l101 lab=CLK_LATE}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l102 lab=LATE_B}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M27 W=4.0 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l106 lab=CLK}
C {devices/lab_pin.sym} 20 530 0 0 {name=l107 lab=PRE_B}
C {devices/lab_pin.sym} 20 500 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 500 0 0 {name=M28 W=4.0 L=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 470 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 100 500 0 0 {name=l110 lab=CLK_LATE}
C {devices/lab_pin.sym} 140 530 0 0 {name=l111 lab=PRE_B}
C {devices/lab_pin.sym} 140 500 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M29 W=3.0 L=0.15 nf=1 ad=0.87 as=0.435 pd=6.58 ps=3.29 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l113 lab=PRE_B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l114 lab=CLK_LATE}
C {devices/lab_pin.sym} 20 630 0 0 {name=l115 lab=PRE_S}
C {devices/lab_pin.sym} 20 600 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M30 W=3.0 L=0.15 nf=1 ad=0.435 as=0.87 pd=3.29 ps=6.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l117 lab=PRE_S}
C {devices/lab_pin.sym} -20 700 0 0 {name=l118 lab=CLK}
C {devices/lab_pin.sym} 20 730 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M33 W=0.64 L=0.2 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 870 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 180 900 0 0 {name=l146 lab=REA}
C {devices/lab_pin.sym} 220 930 0 0 {name=l147 lab=REV_NANDA}
C {devices/lab_pin.sym} 220 900 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=M34 W=0.64 L=0.2 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 870 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 300 900 0 0 {name=l150 lab=REV_PRE}
C {devices/lab_pin.sym} 340 930 0 0 {name=l151 lab=REV_NANDA}
C {devices/lab_pin.sym} 340 900 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M35 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 970 0 0 {name=l153 lab=REV_NANDA}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l154 lab=REV_PRE}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l155 lab=REV_SA}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M36 W=0.84 L=0.15 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l157 lab=REV_SA}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l158 lab=REA}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 900 0 0 {name=M37 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 870 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 430 900 0 0 {name=l162 lab=REV_NANDA}
C {devices/lab_pin.sym} 470 930 0 0 {name=l163 lab=REV_NA}
C {devices/lab_pin.sym} 470 900 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 1000 0 0 {name=M38 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 970 0 0 {name=l165 lab=REV_NA}
C {devices/lab_pin.sym} 430 1000 0 0 {name=l166 lab=REV_NANDA}
C {devices/lab_pin.sym} 470 1030 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 470 1000 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 900 0 0 {name=M39 W=2.0 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 670 870 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 630 900 0 0 {name=l170 lab=REV_NA}
C {devices/lab_pin.sym} 670 930 0 0 {name=l171 lab=REV_BA}
C {devices/lab_pin.sym} 670 900 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 1000 0 0 {name=M40 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 670 970 0 0 {name=l173 lab=REV_BA}
C {devices/lab_pin.sym} 630 1000 0 0 {name=l174 lab=REV_NA}
C {devices/lab_pin.sym} 670 1030 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 670 1000 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=M45 W=0.64 L=0.2 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1270 0 0 {name=lb145 lab=VDD}
C {devices/lab_pin.sym} 180 1300 0 0 {name=lb146 lab=REB}
C {devices/lab_pin.sym} 220 1330 0 0 {name=lb147 lab=REV_NANDB}
C {devices/lab_pin.sym} 220 1300 0 0 {name=lb148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 1300 0 0 {name=M46 W=0.64 L=0.2 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 1270 0 0 {name=lb149 lab=VDD}
C {devices/lab_pin.sym} 300 1300 0 0 {name=lb150 lab=REV_PRE}
C {devices/lab_pin.sym} 340 1330 0 0 {name=lb151 lab=REV_NANDB}
C {devices/lab_pin.sym} 340 1300 0 0 {name=lb152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M47 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1370 0 0 {name=lb153 lab=REV_NANDB}
C {devices/lab_pin.sym} 180 1400 0 0 {name=lb154 lab=REV_PRE}
C {devices/lab_pin.sym} 220 1430 0 0 {name=lb155 lab=REV_SB}
C {devices/lab_pin.sym} 220 1400 0 0 {name=lb156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M48 W=0.84 L=0.15 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1470 0 0 {name=lb157 lab=REV_SB}
C {devices/lab_pin.sym} 180 1500 0 0 {name=lb158 lab=REB}
C {devices/lab_pin.sym} 220 1530 0 0 {name=lb159 lab=VSS}
C {devices/lab_pin.sym} 220 1500 0 0 {name=lb160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 1300 0 0 {name=M49 W=0.84 L=0.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 1270 0 0 {name=lb161 lab=VDD}
C {devices/lab_pin.sym} 430 1300 0 0 {name=lb162 lab=REV_NANDB}
C {devices/lab_pin.sym} 470 1330 0 0 {name=lb163 lab=REV_NB}
C {devices/lab_pin.sym} 470 1300 0 0 {name=lb164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 1400 0 0 {name=M50 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 1370 0 0 {name=lb165 lab=REV_NB}
C {devices/lab_pin.sym} 430 1400 0 0 {name=lb166 lab=REV_NANDB}
C {devices/lab_pin.sym} 470 1430 0 0 {name=lb167 lab=VSS}
C {devices/lab_pin.sym} 470 1400 0 0 {name=lb168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 1300 0 0 {name=M51 W=2.0 L=0.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 670 1270 0 0 {name=lb169 lab=VDD}
C {devices/lab_pin.sym} 630 1300 0 0 {name=lb170 lab=REV_NB}
C {devices/lab_pin.sym} 670 1330 0 0 {name=lb171 lab=REV_BB}
C {devices/lab_pin.sym} 670 1300 0 0 {name=lb172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 1400 0 0 {name=M52 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 670 1370 0 0 {name=lb173 lab=REV_BB}
C {devices/lab_pin.sym} 630 1400 0 0 {name=lb174 lab=REV_NB}
C {devices/lab_pin.sym} 670 1430 0 0 {name=lb175 lab=VSS}
C {devices/lab_pin.sym} 670 1400 0 0 {name=lb176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M41 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l242 lab=CLK}
C {devices/lab_pin.sym} 20 930 0 0 {name=l243 lab=REV_PRE}
C {devices/lab_pin.sym} 20 900 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -150 900 0 0 {name=M42 W=0.42 L=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -130 870 0 0 {name=l245 lab=VDD}
C {devices/lab_pin.sym} -170 900 0 0 {name=l246 lab=CLK_LATE}
C {devices/lab_pin.sym} -130 930 0 0 {name=l247 lab=REV_PRE}
C {devices/lab_pin.sym} -130 900 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M43 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l249 lab=REV_PRE}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l250 lab=CLK_LATE}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l251 lab=REV_PS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M44 W=0.42 L=0.15 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l253 lab=REV_PS}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l254 lab=CLK}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l256 lab=VSS}
