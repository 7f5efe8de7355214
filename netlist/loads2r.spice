* LISRF two-read load estimates

* estimated wire loads of the column, which is not drawn yet
* RBL to ground: the drawn one-port column's RBL wiring without its two neighbours (6.43 fF
* less 1.76 fF to VS and 1.75 fF to VSS, column extraction at commit 229a21f), plus a third
* wordline crossing of 16 x 0.061 fF. The neighbours are the coupling capacitors below.
.param c_rbl_wire2r=3.9f
* each coupling is the drawn one-port column's largest RBL neighbour, RBL to VS, 1.76 fF
* (column extraction at commit 229a21f): RBLA to VSA, RBLB to VSB, each to the VSS track
* between them, and one directly from RBLA to RBLB
.param c_rbl_couple=1.76f
* VS to ground: the drawn column's 10.33 fF less its 1.76 fF to RBL, plus the third crossing
.param c_vs_wire2r=9.6f
* WBL and WBLB: the drawn column's 5.09 and 6.95 fF, plus the third crossing
.param c_wbl_wire2r=8f

* wordline and clock wires cross a cell estimated at 8.5 um wide (three more met2 tracks:
* RBLB, VSB and the VSS track between the bitlines), against 6.43 um for one port
.param c_wordline_wire2r=11f c_clock_wire2r=20f

* PRE_B, REV_BA and REV_BB wiring inside each column, which column2r does not carry: the drawn
* one-port column's (extraction at commit e7f0b1c) scaled by 8.5/6.43 = 1.322. PRE_B to every
* net but the REV_B nets is 1.31 x 1.322 = 1.73 fF, each REV_B to every net but PRE_B is
* 1.46 x 1.322 = 1.93 fF, and each REV_B to PRE_B is 0.085 x 1.322 = 0.112 fF.
* The drawn cell is taken to keep REV_BA and REV_BB off PRE_B's track as the one-port column
* keeps REV_B, so no coupling is added between REV_BA and REV_BB.
.param c_column_pre_b2r=1.73f c_column_rev_b2r=1.93f c_column_clock_couple2r=0.112f
