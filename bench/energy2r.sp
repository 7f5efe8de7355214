LISRF two-read energy bench
.include $ROOT/netlist/loads.spice
.include $ROOT/netlist/loads2r.spice

* supplies: column, both bitline supplies and the clock driver each on their own
vdd vdd 0 {vdd}
vcolumn vdd_column 0 {vdd}
vbitline_a vdd_bitline_a 0 {vdd}
vbitline_b vdd_bitline_b 0 {vdd}
vclock_driver vdd_clock 0 {vdd}
vbench vbench 0 {vdd}

* clock through a clock buffer, high (precharge) first
vclock clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
xclock_buffer clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* port A reads row 15 and port B row 14, both stored 1
* Cycle 1 reads both and warms VS, cycle 2 reads port A alone, cycle 3 port B alone and
* cycle 4 both again. Enables change 0.2 ns after each rising edge.
vrea rea_src 0 pwl(0 {vdd} 200.2n {vdd} 200.3n 0 300.2n 0 300.3n {vdd})
vreb reb_src 0 pwl(0 {vdd} 100.2n {vdd} 100.3n 0 200.2n 0 200.3n {vdd})
vraa raa_src 0 {vdd}
vrab0 rab0_src 0 0
vrab1 rab1_src 0 {vdd}
xbuffer_rea rea_src 0 0 vbench vbench rea sky130_fd_sc_hd__buf_2
xbuffer_reb reb_src 0 0 vbench vbench reb sky130_fd_sc_hd__buf_2
xbuffer_raa0 raa_src 0 0 vbench vbench raa0 sky130_fd_sc_hd__buf_2
xbuffer_raa1 raa_src 0 0 vbench vbench raa1 sky130_fd_sc_hd__buf_2
xbuffer_raa2 raa_src 0 0 vbench vbench raa2 sky130_fd_sc_hd__buf_2
xbuffer_raa3 raa_src 0 0 vbench vbench raa3 sky130_fd_sc_hd__buf_2
xbuffer_rab0 rab0_src 0 0 vbench vbench rab0 sky130_fd_sc_hd__buf_2
xbuffer_rab1 rab1_src 0 0 vbench vbench rab1 sky130_fd_sc_hd__buf_2
xbuffer_rab2 rab1_src 0 0 vbench vbench rab2 sky130_fd_sc_hd__buf_2
xbuffer_rab3 rab1_src 0 0 vbench vbench rab3 sky130_fd_sc_hd__buf_2

* latches, clock driver and both read decoders
xlatch_rea rea clk_late rea_l vdd 0 input_latch
xlatch_raa0 raa0 clk_late raa_l0 vdd 0 input_latch
xlatch_raa1 raa1 clk_late raa_l1 vdd 0 input_latch
xlatch_raa2 raa2 clk_late raa_l2 vdd 0 input_latch
xlatch_raa3 raa3 clk_late raa_l3 vdd 0 input_latch
xlatch_reb reb clk_late reb_l vdd 0 input_latch
xlatch_rab0 rab0 clk_late rab_l0 vdd 0 input_latch
xlatch_rab1 rab1 clk_late rab_l1 vdd 0 input_latch
xlatch_rab2 rab2 clk_late rab_l2 vdd 0 input_latch
xlatch_rab3 rab3 clk_late rab_l3 vdd 0 input_latch
xclock clk rea_l reb_l clk_late pre_b_drive rev_ba_drive rev_bb_drive vdd_clock 0 clock_driver2r

* ammeters on PRE_B, REV_BA and REV_BB, whose charging the column shares with 15 others
vpre_meter pre_b_drive pre_b 0
vrev_a_meter rev_ba_drive rev_ba 0
vrev_b_meter rev_bb_drive rev_bb 0
xread_decoder_a raa_l0 raa_l1 raa_l2 raa_l3 rea_l clk
+ rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ vdd 0 row_decoder
xread_decoder_b rab_l0 rab_l1 rab_l2 rab_l3 reb_l clk
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd 0 row_decoder

* critical column, write port idle
vwbl wbl 0 0
vwblb wblb 0 {vdd}
xcol rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7 rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b rev_ba rev_bb rbla vsa qa rblb vsb qb vdd_bitline_a vdd_bitline_b vdd_column 0 column2r
xload_a clk qa 0 0 vbench vbench sampled_a sky130_fd_sc_hd__dfxtp_1
xload_b clk qb 0 0 vbench vbench sampled_b sky130_fd_sc_hd__dfxtp_1

* column wire estimates
crbla rbla 0 {c_rbl_wire2r}
crblb rblb 0 {c_rbl_wire2r}
cvsa vsa 0 {c_vs_wire2r}
cvsb vsb 0 {c_vs_wire2r}
cwbl wbl 0 {c_wbl_wire2r}
cwblb wblb 0 {c_wbl_wire2r}

* bitline couplings, each the drawn one-port column's RBL to VS (1.76 fF, extraction at 229a21f)
ccouple_a_vs rbla vsa {c_rbl_couple}
ccouple_b_vs rblb vsb {c_rbl_couple}
ccouple_a_track rbla 0 {c_rbl_couple}
ccouple_b_track rblb 0 {c_rbl_couple}
ccouple_ab rbla rblb {c_rbl_couple}

* other 15 columns on PRE_B, REV_BA and REV_BB, reading zeros, so their footer switches hold FOOT low
xprecharge_a1 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b1 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a2 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b2 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a3 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b3 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a4 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b4 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a5 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b5 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a6 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b6 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a7 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b7 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a8 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b8 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a9 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b9 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a10 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b10 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a11 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b11 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a12 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b12 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a13 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b13 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a14 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b14 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_a15 pre_b vdd vdd vdd vdd 0 precharge
xprecharge_b15 pre_b vdd vdd vdd vdd 0 precharge
xrestore_a1 vdd rev_ba qa_idle1 qa_b_idle1 0 vdd 0 sense_restore
xrestore_a2 vdd rev_ba qa_idle2 qa_b_idle2 0 vdd 0 sense_restore
xrestore_a3 vdd rev_ba qa_idle3 qa_b_idle3 0 vdd 0 sense_restore
xrestore_a4 vdd rev_ba qa_idle4 qa_b_idle4 0 vdd 0 sense_restore
xrestore_a5 vdd rev_ba qa_idle5 qa_b_idle5 0 vdd 0 sense_restore
xrestore_a6 vdd rev_ba qa_idle6 qa_b_idle6 0 vdd 0 sense_restore
xrestore_a7 vdd rev_ba qa_idle7 qa_b_idle7 0 vdd 0 sense_restore
xrestore_a8 vdd rev_ba qa_idle8 qa_b_idle8 0 vdd 0 sense_restore
xrestore_a9 vdd rev_ba qa_idle9 qa_b_idle9 0 vdd 0 sense_restore
xrestore_a10 vdd rev_ba qa_idle10 qa_b_idle10 0 vdd 0 sense_restore
xrestore_a11 vdd rev_ba qa_idle11 qa_b_idle11 0 vdd 0 sense_restore
xrestore_a12 vdd rev_ba qa_idle12 qa_b_idle12 0 vdd 0 sense_restore
xrestore_a13 vdd rev_ba qa_idle13 qa_b_idle13 0 vdd 0 sense_restore
xrestore_a14 vdd rev_ba qa_idle14 qa_b_idle14 0 vdd 0 sense_restore
xrestore_a15 vdd rev_ba qa_idle15 qa_b_idle15 0 vdd 0 sense_restore
xrestore_b1 vdd rev_bb qb_idle1 qb_b_idle1 0 vdd 0 sense_restore
xrestore_b2 vdd rev_bb qb_idle2 qb_b_idle2 0 vdd 0 sense_restore
xrestore_b3 vdd rev_bb qb_idle3 qb_b_idle3 0 vdd 0 sense_restore
xrestore_b4 vdd rev_bb qb_idle4 qb_b_idle4 0 vdd 0 sense_restore
xrestore_b5 vdd rev_bb qb_idle5 qb_b_idle5 0 vdd 0 sense_restore
xrestore_b6 vdd rev_bb qb_idle6 qb_b_idle6 0 vdd 0 sense_restore
xrestore_b7 vdd rev_bb qb_idle7 qb_b_idle7 0 vdd 0 sense_restore
xrestore_b8 vdd rev_bb qb_idle8 qb_b_idle8 0 vdd 0 sense_restore
xrestore_b9 vdd rev_bb qb_idle9 qb_b_idle9 0 vdd 0 sense_restore
xrestore_b10 vdd rev_bb qb_idle10 qb_b_idle10 0 vdd 0 sense_restore
xrestore_b11 vdd rev_bb qb_idle11 qb_b_idle11 0 vdd 0 sense_restore
xrestore_b12 vdd rev_bb qb_idle12 qb_b_idle12 0 vdd 0 sense_restore
xrestore_b13 vdd rev_bb qb_idle13 qb_b_idle13 0 vdd 0 sense_restore
xrestore_b14 vdd rev_bb qb_idle14 qb_b_idle14 0 vdd 0 sense_restore
xrestore_b15 vdd rev_bb qb_idle15 qb_b_idle15 0 vdd 0 sense_restore
cpre pre_b 0 {c_clock_wire2r}
crev_a rev_ba 0 {c_clock_wire2r}
crev_b rev_bb 0 {c_clock_wire2r}

* PRE_B, REV_BA and REV_BB wiring inside all 16 columns, the simulated column2r included
cpre_columns pre_b 0 {16*c_column_pre_b2r}
crev_a_columns rev_ba 0 {16*c_column_rev_b2r}
crev_b_columns rev_bb 0 {16*c_column_rev_b2r}
cclock_a_columns pre_b rev_ba {16*c_column_clock_couple2r}
cclock_b_columns pre_b rev_bb {16*c_column_clock_couple2r}

* wordline loads of the other 15 columns
crwla0 rwla0 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla1 rwla1 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla2 rwla2 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla3 rwla3 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla4 rwla4 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla5 rwla5 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla6 rwla6 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla7 rwla7 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla8 rwla8 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla9 rwla9 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla10 rwla10 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla11 rwla11 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla12 rwla12 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla13 rwla13 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla14 rwla14 0 {15*c_cell_rwl+c_wordline_wire2r}
crwla15 rwla15 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb0 rwlb0 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb1 rwlb1 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb2 rwlb2 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb3 rwlb3 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb4 rwlb4 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb5 rwlb5 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb6 rwlb6 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb7 rwlb7 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb8 rwlb8 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb9 rwlb9 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb10 rwlb10 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb11 rwlb11 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb12 rwlb12 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb13 rwlb13 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb14 rwlb14 0 {15*c_cell_rwl+c_wordline_wire2r}
crwlb15 rwlb15 0 {15*c_cell_rwl+c_wordline_wire2r}

* rows 15 and 14 hold 1, the others 0
.ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0
.ic v(xcol.x14.q)={vdd} v(xcol.x14.qb)=0
.ic v(xcol.x13.q)=0 v(xcol.x13.qb)={vdd}
.ic v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd}
.ic v(xcol.x11.q)=0 v(xcol.x11.qb)={vdd}
.ic v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd}
.ic v(xcol.x9.q)=0 v(xcol.x9.qb)={vdd}
.ic v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd}
.ic v(xcol.x7.q)=0 v(xcol.x7.qb)={vdd}
.ic v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd}
.ic v(xcol.x5.q)=0 v(xcol.x5.qb)={vdd}
.ic v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd}
.ic v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd}
.ic v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd}
.ic v(xcol.x1.q)=0 v(xcol.x1.qb)={vdd}
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}

.tran 0.01n 451n 0 0.2n

.control
set num_threads=1
save clk qa qb i(vcolumn) i(vbitline_a) i(vbitline_b) i(vclock_driver) i(vpre_meter) i(vrev_a_meter) i(vrev_b_meter) vdd_column vdd_bitline_a vdd_bitline_b vdd_clock
run
write energy2r.raw clk qa qb i(vcolumn) i(vbitline_a) i(vbitline_b) i(vclock_driver) i(vpre_meter) i(vrev_a_meter) i(vrev_b_meter) vdd_column vdd_bitline_a vdd_bitline_b vdd_clock
.endc
.end
