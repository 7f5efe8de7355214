* Keeper-domino baseline column

* Read device length of the baseline bitcells. The grounded stack reads faster than the LISRF
* stack, which returns to VS above ground, so this length alone slows the baseline to the LISRF
* column's access time at typical. Retune it here when the LISRF read path changes.
.param baseline_read_length=0.68

.subckt baseline_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_B RBL Q VDDB VDD VSS

* bitcells with their read sources on ground, row 0 next to the periphery
x0 WWL0 RWL0 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x1 WWL1 RWL1 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x2 WWL2 RWL2 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x3 WWL3 RWL3 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x4 WWL4 RWL4 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x5 WWL5 RWL5 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x6 WWL6 RWL6 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x7 WWL7 RWL7 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x8 WWL8 RWL8 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x9 WWL9 RWL9 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x10 WWL10 RWL10 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x11 WWL11 RWL11 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x12 WWL12 RWL12 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x13 WWL13 RWL13 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x14 WWL14 RWL14 WBL WBLB RBL VSS VDD VSS baseline_bitcell
x15 WWL15 RWL15 WBL WBLB RBL VSS VDD VSS baseline_bitcell

* precharge, keeper and output inverter
xdomino PRE_B RBL Q VDDB VDD VSS keeper_domino
.ends baseline_column
