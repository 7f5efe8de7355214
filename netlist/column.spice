* LISRF read column

.subckt column RWL[15] RWL[14] RWL[13] RWL[12] RWL[11] RWL[10] RWL[9] RWL[8] RWL[7] RWL[6] RWL[5] RWL[4] RWL[3] RWL[2] RWL[1] RWL[0]
+ WWL[15] WWL[14] WWL[13] WWL[12] WWL[11] WWL[10] WWL[9] WWL[8] WWL[7] WWL[6] WWL[5] WWL[4] WWL[3] WWL[2] WWL[1] WWL[0]
+ WBL WBLB PRE_B REV_B RBL VS Q VDD VSS

* bitcells, row 0 next to the periphery, row 15 at the far end
x0 WWL[0] RWL[0] WBL WBLB RBL VS VDD VSS bitcell
x1 WWL[1] RWL[1] WBL WBLB RBL VS VDD VSS bitcell
x2 WWL[2] RWL[2] WBL WBLB RBL VS VDD VSS bitcell
x3 WWL[3] RWL[3] WBL WBLB RBL VS VDD VSS bitcell
x4 WWL[4] RWL[4] WBL WBLB RBL VS VDD VSS bitcell
x5 WWL[5] RWL[5] WBL WBLB RBL VS VDD VSS bitcell
x6 WWL[6] RWL[6] WBL WBLB RBL VS VDD VSS bitcell
x7 WWL[7] RWL[7] WBL WBLB RBL VS VDD VSS bitcell
x8 WWL[8] RWL[8] WBL WBLB RBL VS VDD VSS bitcell
x9 WWL[9] RWL[9] WBL WBLB RBL VS VDD VSS bitcell
x10 WWL[10] RWL[10] WBL WBLB RBL VS VDD VSS bitcell
x11 WWL[11] RWL[11] WBL WBLB RBL VS VDD VSS bitcell
x12 WWL[12] RWL[12] WBL WBLB RBL VS VDD VSS bitcell
x13 WWL[13] RWL[13] WBL WBLB RBL VS VDD VSS bitcell
x14 WWL[14] RWL[14] WBL WBLB RBL VS VDD VSS bitcell
x15 WWL[15] RWL[15] WBL WBLB RBL VS VDD VSS bitcell

* periphery
xpre PRE_B Q RBL VDD VSS precharge
xfoot VS VSS footer
xsense RBL REV_B Q VDD VSS sense_restore
.ends column
