LISRF column against the keeper-domino baseline
.include $ROOT/netlist/loads.spice
.include $ROOT/netlist/baseline_column.spice
.param level=0

* supplies: each column's bitline supply (precharge and keeper) and the rest of the column on
* their own. The latches, clock driver, read decoder and the other columns' loads are on the
* periphery supply and the bench drivers on the bench supply, and neither is in the figures.
vlisrf_bitline vdd_lisrf_bitline 0 {vdd}
vlisrf vdd_lisrf 0 {vdd}
vbaseline_bitline vdd_baseline_bitline 0 {vdd}
vbaseline vdd_baseline 0 {vdd}
vnoise vdd_noise 0 {vdd}
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock, the reference edge for both access times, high (precharge) first
vclock clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
xclock_buffer clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* read port inputs: row 15 in every cycle
vre re_src 0 {vdd}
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

* LISRF column, write port idle
xlisrf rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_lisrf pre_b rev_b lisrf_rbl lisrf_vs q_lisrf vdd_lisrf_bitline vdd_lisrf 0 column
crbl_lisrf lisrf_rbl 0 {column_wire_scale*c_rbl_wire}
cvs_lisrf lisrf_vs 0 {column_wire_scale*c_vs_wire}
xload_lisrf clk q_lisrf 0 0 vbench vbench sampled_lisrf sky130_fd_sc_hd__dfxtp_1

* baseline column, write port idle
* Both baseline copies hang on the LISRF column's PRE_B and RWL15, so every column sees the same
* edges, and they stand for two of the other 15 columns' precharge gates and row 15 cells.
* The baseline stays a schematic, so its RBL keeps the wire estimate after the LISRF column is drawn.
xbaseline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_baseline pre_b baseline_rbl q_baseline vdd_baseline_bitline vdd_baseline 0 baseline_column
crbl_baseline baseline_rbl 0 {c_rbl_wire}
xload_baseline clk q_baseline 0 0 vbench vbench sampled_baseline sky130_fd_sc_hd__dfxtp_1

* baseline copy for the noise margin, with a DC level on its 15 unselected read wordlines
vlevel rwl_noise 0 {level}
xnoise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise
+ rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_noise pre_b noise_rbl q_noise vdd_noise vdd_noise 0 baseline_column
crbl_noise noise_rbl 0 {c_rbl_wire}
xload_noise clk q_noise 0 0 vbench vbench sampled_noise sky130_fd_sc_hd__dfxtp_1

* other 13 columns on PRE_B and the other 15 on REV_B, reading zeros, so their footer switches
* hold FOOT low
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
cpre pre_b 0 {c_clock_wire}
crev rev_b 0 {c_clock_wire}

* wordline loads of the other 15 columns, two of them the baseline copies on RWL15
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
crwl15 rwl15 0 {13*c_cell_rwl+c_wordline_wire}

* both read columns: row 15 holds 1, the others 0
.ic v(xlisrf.x15.q)={vdd} v(xlisrf.x15.qb)=0 v(xlisrf.x14.q)=0 v(xlisrf.x14.qb)={vdd} v(xlisrf.x13.q)=0 v(xlisrf.x13.qb)={vdd} v(xlisrf.x12.q)=0 v(xlisrf.x12.qb)={vdd}
.ic v(xlisrf.x11.q)=0 v(xlisrf.x11.qb)={vdd} v(xlisrf.x10.q)=0 v(xlisrf.x10.qb)={vdd} v(xlisrf.x9.q)=0 v(xlisrf.x9.qb)={vdd} v(xlisrf.x8.q)=0 v(xlisrf.x8.qb)={vdd}
.ic v(xlisrf.x7.q)=0 v(xlisrf.x7.qb)={vdd} v(xlisrf.x6.q)=0 v(xlisrf.x6.qb)={vdd} v(xlisrf.x5.q)=0 v(xlisrf.x5.qb)={vdd} v(xlisrf.x4.q)=0 v(xlisrf.x4.qb)={vdd}
.ic v(xlisrf.x3.q)=0 v(xlisrf.x3.qb)={vdd} v(xlisrf.x2.q)=0 v(xlisrf.x2.qb)={vdd} v(xlisrf.x1.q)=0 v(xlisrf.x1.qb)={vdd} v(xlisrf.x0.q)=0 v(xlisrf.x0.qb)={vdd}
.ic v(xbaseline.x15.q)={vdd} v(xbaseline.x15.qb)=0 v(xbaseline.x14.q)=0 v(xbaseline.x14.qb)={vdd} v(xbaseline.x13.q)=0 v(xbaseline.x13.qb)={vdd} v(xbaseline.x12.q)=0 v(xbaseline.x12.qb)={vdd}
.ic v(xbaseline.x11.q)=0 v(xbaseline.x11.qb)={vdd} v(xbaseline.x10.q)=0 v(xbaseline.x10.qb)={vdd} v(xbaseline.x9.q)=0 v(xbaseline.x9.qb)={vdd} v(xbaseline.x8.q)=0 v(xbaseline.x8.qb)={vdd}
.ic v(xbaseline.x7.q)=0 v(xbaseline.x7.qb)={vdd} v(xbaseline.x6.q)=0 v(xbaseline.x6.qb)={vdd} v(xbaseline.x5.q)=0 v(xbaseline.x5.qb)={vdd} v(xbaseline.x4.q)=0 v(xbaseline.x4.qb)={vdd}
.ic v(xbaseline.x3.q)=0 v(xbaseline.x3.qb)={vdd} v(xbaseline.x2.q)=0 v(xbaseline.x2.qb)={vdd} v(xbaseline.x1.q)=0 v(xbaseline.x1.qb)={vdd} v(xbaseline.x0.q)=0 v(xbaseline.x0.qb)={vdd}

* noise copy: row 15 holds 0, the others 1
.ic v(xnoise.x15.q)=0 v(xnoise.x15.qb)={vdd} v(xnoise.x14.q)={vdd} v(xnoise.x14.qb)=0 v(xnoise.x13.q)={vdd} v(xnoise.x13.qb)=0 v(xnoise.x12.q)={vdd} v(xnoise.x12.qb)=0
.ic v(xnoise.x11.q)={vdd} v(xnoise.x11.qb)=0 v(xnoise.x10.q)={vdd} v(xnoise.x10.qb)=0 v(xnoise.x9.q)={vdd} v(xnoise.x9.qb)=0 v(xnoise.x8.q)={vdd} v(xnoise.x8.qb)=0
.ic v(xnoise.x7.q)={vdd} v(xnoise.x7.qb)=0 v(xnoise.x6.q)={vdd} v(xnoise.x6.qb)=0 v(xnoise.x5.q)={vdd} v(xnoise.x5.qb)=0 v(xnoise.x4.q)={vdd} v(xnoise.x4.qb)=0
.ic v(xnoise.x3.q)={vdd} v(xnoise.x3.qb)=0 v(xnoise.x2.q)={vdd} v(xnoise.x2.qb)=0 v(xnoise.x1.q)={vdd} v(xnoise.x1.qb)=0 v(xnoise.x0.q)={vdd} v(xnoise.x0.qb)=0

.control
set num_threads=1
save clk q_lisrf q_baseline q_noise i(vlisrf) i(vbaseline) i(vlisrf_bitline) i(vbaseline_bitline) vdd_lisrf vdd_baseline vdd_lisrf_bitline vdd_baseline_bitline

* four reads of row 15 for the energy and access measurement, level 0 on the noise copy
tran 0.01n 400n 0 0.2n
write baseline.raw clk q_lisrf q_baseline i(vlisrf) i(vbaseline) i(vlisrf_bitline) i(vbaseline_bitline) vdd_lisrf vdd_baseline vdd_lisrf_bitline vdd_baseline_bitline
meas tran supply find v(vdd_lisrf) at=1n
meas tran q_peak max v(q_noise) from=50n to=100n
set volts = "$&supply"
set peak = "$&q_peak"
setplot const
let half=$volts/2
let low=0
let high=$volts
if $peak > half
  let high=0
end

* bisect the level on the first evaluation, ten steps up to VDD
let step=0
while step < 10
  let mid=(low+high)/2
  alterparam level=$&mid
  reset
  tran 50p 100n
  meas tran q_peak max v(q_noise) from=50n to=100n
  set peak = "$&q_peak"
  setplot const
  if $peak < half
    let low=mid
  else
    let high=mid
  end
  let step=step+1
end
let baseline_margin_mv=low*1000
print baseline_margin_mv
.endc
.end
