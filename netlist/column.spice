* LISRF read column

.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_B REV_B RBL VS Q VDDB VDD VSS

* bitcells, row 0 next to the periphery, row 15 at the far end
x0 WWL0 RWL0 WBL WBLB RBL VS VDD VSS bitcell
x1 WWL1 RWL1 WBL WBLB RBL VS VDD VSS bitcell
x2 WWL2 RWL2 WBL WBLB RBL VS VDD VSS bitcell
x3 WWL3 RWL3 WBL WBLB RBL VS VDD VSS bitcell
x4 WWL4 RWL4 WBL WBLB RBL VS VDD VSS bitcell
x5 WWL5 RWL5 WBL WBLB RBL VS VDD VSS bitcell
x6 WWL6 RWL6 WBL WBLB RBL VS VDD VSS bitcell
x7 WWL7 RWL7 WBL WBLB RBL VS VDD VSS bitcell
x8 WWL8 RWL8 WBL WBLB RBL VS VDD VSS bitcell
x9 WWL9 RWL9 WBL WBLB RBL VS VDD VSS bitcell
x10 WWL10 RWL10 WBL WBLB RBL VS VDD VSS bitcell
x11 WWL11 RWL11 WBL WBLB RBL VS VDD VSS bitcell
x12 WWL12 RWL12 WBL WBLB RBL VS VDD VSS bitcell
x13 WWL13 RWL13 WBL WBLB RBL VS VDD VSS bitcell
x14 WWL14 RWL14 WBL WBLB RBL VS VDD VSS bitcell
x15 WWL15 RWL15 WBL WBLB RBL VS VDD VSS bitcell

* periphery
xpre PRE_B Q RBL VDDB VDD VSS precharge
xfoot VS q_b foot VSS footer
xsense RBL REV_B Q q_b foot VDD VSS sense_restore
.ends column
