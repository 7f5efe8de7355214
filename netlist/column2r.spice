* LISRF two-read column

.subckt column2r RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_B REV_BA REV_BB RBLA VSA QA RBLB VSB QB VDDBA VDDBB VDD VSS

* bitcells, row 0 next to the periphery, row 15 at the far end
x0 WWL0 RWLA0 RWLB0 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x1 WWL1 RWLA1 RWLB1 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x2 WWL2 RWLA2 RWLB2 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x3 WWL3 RWLA3 RWLB3 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x4 WWL4 RWLA4 RWLB4 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x5 WWL5 RWLA5 RWLB5 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x6 WWL6 RWLA6 RWLB6 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x7 WWL7 RWLA7 RWLB7 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x8 WWL8 RWLA8 RWLB8 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x9 WWL9 RWLA9 RWLB9 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x10 WWL10 RWLA10 RWLB10 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x11 WWL11 RWLA11 RWLB11 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x12 WWL12 RWLA12 RWLB12 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x13 WWL13 RWLA13 RWLB13 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x14 WWL14 RWLA14 RWLB14 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r
x15 WWL15 RWLA15 RWLB15 WBL WBLB RBLA VSA RBLB VSB VDD VSS bitcell2r

* port A periphery
xprea PRE_B QA RBLA VDDBA VDD VSS precharge
xfoota VSA qa_b foota VSS footer
xsensea RBLA REV_BA QA qa_b foota VDD VSS sense_restore

* port B periphery, with its own switch and FOOT so that a read on A never cuts or resets B
xpreb PRE_B QB RBLB VDDBB VDD VSS precharge
xfootb VSB qb_b footb VSS footer
xsenseb RBLB REV_BB QB qb_b footb VDD VSS sense_restore
.ends column2r
