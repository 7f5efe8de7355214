LISRF read access bench
.include $ROOT/netlist/loads.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock through a clock buffer, high (precharge) first
vclock clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
xclock_buffer clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* read port inputs: row 15 in five consecutive cycles, then no read
* VS keeps its charge from one read to the next, so every read after the first starts
* with less overdrive on the stack, and the worst of the five is the access time.
vre re_src 0 pwl(0 {vdd} 500.2n {vdd} 500.3n 0)
vra0 ra0_src 0 {vdd}
vra1 ra1_src 0 {vdd}
vra2 ra2_src 0 {vdd}
vra3 ra3_src 0 {vdd}
xbuffer_re re_src 0 0 vbench vbench re sky130_fd_sc_hd__buf_2
xbuffer_ra0 ra0_src 0 0 vbench vbench ra0 sky130_fd_sc_hd__buf_2
xbuffer_ra1 ra1_src 0 0 vbench vbench ra1 sky130_fd_sc_hd__buf_2
xbuffer_ra2 ra2_src 0 0 vbench vbench ra2 sky130_fd_sc_hd__buf_2
xbuffer_ra3 ra3_src 0 0 vbench vbench ra3 sky130_fd_sc_hd__buf_2

* latches, clock driver and read decoder
xlatch_re re clk_late re_l vdd 0 input_latch
xlatch_ra0 ra0 clk_late ra_l0 vdd 0 input_latch
xlatch_ra1 ra1 clk_late ra_l1 vdd 0 input_latch
xlatch_ra2 ra2 clk_late ra_l2 vdd 0 input_latch
xlatch_ra3 ra3 clk_late ra_l3 vdd 0 input_latch
xclock clk re_l clk_late pre_b rev_b vdd 0 clock_driver
xread_decoder ra_l0 ra_l1 ra_l2 ra_l3 re_l clk
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 row_decoder

* critical column, write port idle
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd pre_b rev_b rbl vs q vdd vdd 0 column
crbl rbl 0 {column_wire_scale*c_rbl_wire}
cvs vs 0 {column_wire_scale*c_vs_wire}
xload clk q 0 0 vbench vbench sampled sky130_fd_sc_hd__dfxtp_1

* other 15 columns on PRE_B and REV_B, reading zeros, so their footer switches hold FOOT low
xprecharge1 pre_b vdd vdd vdd vdd 0 precharge
xprecharge2 pre_b vdd vdd vdd vdd 0 precharge
xprecharge3 pre_b vdd vdd vdd vdd 0 precharge
xprecharge4 pre_b vdd vdd vdd vdd 0 precharge
xprecharge5 pre_b vdd vdd vdd vdd 0 precharge
xprecharge6 pre_b vdd vdd vdd vdd 0 precharge
xprecharge7 pre_b vdd vdd vdd vdd 0 precharge
xprecharge8 pre_b vdd vdd vdd vdd 0 precharge
xprecharge9 pre_b vdd vdd vdd vdd 0 precharge
xprecharge10 pre_b vdd vdd vdd vdd 0 precharge
xprecharge11 pre_b vdd vdd vdd vdd 0 precharge
xprecharge12 pre_b vdd vdd vdd vdd 0 precharge
xprecharge13 pre_b vdd vdd vdd vdd 0 precharge
xprecharge14 pre_b vdd vdd vdd vdd 0 precharge
xprecharge15 pre_b vdd vdd vdd vdd 0 precharge
xrestore1 vdd rev_b q_idle1 q_b_idle1 0 vdd 0 sense_restore
xrestore2 vdd rev_b q_idle2 q_b_idle2 0 vdd 0 sense_restore
xrestore3 vdd rev_b q_idle3 q_b_idle3 0 vdd 0 sense_restore
xrestore4 vdd rev_b q_idle4 q_b_idle4 0 vdd 0 sense_restore
xrestore5 vdd rev_b q_idle5 q_b_idle5 0 vdd 0 sense_restore
xrestore6 vdd rev_b q_idle6 q_b_idle6 0 vdd 0 sense_restore
xrestore7 vdd rev_b q_idle7 q_b_idle7 0 vdd 0 sense_restore
xrestore8 vdd rev_b q_idle8 q_b_idle8 0 vdd 0 sense_restore
xrestore9 vdd rev_b q_idle9 q_b_idle9 0 vdd 0 sense_restore
xrestore10 vdd rev_b q_idle10 q_b_idle10 0 vdd 0 sense_restore
xrestore11 vdd rev_b q_idle11 q_b_idle11 0 vdd 0 sense_restore
xrestore12 vdd rev_b q_idle12 q_b_idle12 0 vdd 0 sense_restore
xrestore13 vdd rev_b q_idle13 q_b_idle13 0 vdd 0 sense_restore
xrestore14 vdd rev_b q_idle14 q_b_idle14 0 vdd 0 sense_restore
xrestore15 vdd rev_b q_idle15 q_b_idle15 0 vdd 0 sense_restore
* their PRE_B and REV_B wiring
cpre_columns pre_b 0 {15*c_column_pre_b}
crev_columns rev_b 0 {15*c_column_rev_b}
cclock_columns pre_b rev_b {15*c_column_clock_couple}

* PRE_B and REV_B wire estimate
cpre pre_b 0 {c_clock_wire}
crev rev_b 0 {c_clock_wire}

* wordline loads of the other 15 columns
crwl0 rwl0 0 {15*c_cell_rwl+c_wordline_wire}
crwl1 rwl1 0 {15*c_cell_rwl+c_wordline_wire}
crwl2 rwl2 0 {15*c_cell_rwl+c_wordline_wire}
crwl3 rwl3 0 {15*c_cell_rwl+c_wordline_wire}
crwl4 rwl4 0 {15*c_cell_rwl+c_wordline_wire}
crwl5 rwl5 0 {15*c_cell_rwl+c_wordline_wire}
crwl6 rwl6 0 {15*c_cell_rwl+c_wordline_wire}
crwl7 rwl7 0 {15*c_cell_rwl+c_wordline_wire}
crwl8 rwl8 0 {15*c_cell_rwl+c_wordline_wire}
crwl9 rwl9 0 {15*c_cell_rwl+c_wordline_wire}
crwl10 rwl10 0 {15*c_cell_rwl+c_wordline_wire}
crwl11 rwl11 0 {15*c_cell_rwl+c_wordline_wire}
crwl12 rwl12 0 {15*c_cell_rwl+c_wordline_wire}
crwl13 rwl13 0 {15*c_cell_rwl+c_wordline_wire}
crwl14 rwl14 0 {15*c_cell_rwl+c_wordline_wire}
crwl15 rwl15 0 {15*c_cell_rwl+c_wordline_wire}

* row 15 holds 1, the others 0
.ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0
.ic v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd}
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

.tran 0.01n 600n 0 0.2n

.control
set num_threads=1
save clk q pre_b rwl15
run
write access.raw clk q pre_b rwl15
.endc
.end
