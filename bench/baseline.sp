LISRF column against the keeper-domino baseline
.include $ROOT/netlist/loads.spice
.include $ROOT/netlist/baseline_column.spice
.param level=0

* supplies: each column's bitline supply (precharge and keeper) and the rest of the column on
* their own, drivers on the bench supply. PRE_B, REV_B and RWL15 are charged from the bench
* supply and are in none of the figures.
vlisrf_bitline vdd_lisrf_bitline 0 {vdd}
vlisrf vdd_lisrf 0 {vdd}
vbaseline_bitline vdd_baseline_bitline 0 {vdd}
vbaseline vdd_baseline 0 {vdd}
vnoise vdd_noise 0 {vdd}
vbench vbench 0 {vdd}

* clock, the reference edge for both access times, high (precharge) first
vclock clk_src 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)
xclock_buffer clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* Drive both columns with the same timing: precharge ends at the falling clock edge and starts
* 1 ns after the rising edge, once RWL15 is off; RWL15 is on from 1 ns after the falling edge.
* As from the clock driver, the LISRF restore is enabled just after precharge ends and reset
* together with the start of precharge.
vprecharge pre_src 0 pulse(0 {vdd} 50n 0.1n 0.1n 50.9n 100n)
vrestore rev_src 0 pulse({vdd} 0 50.2n 0.1n 0.1n 50.7n 100n)
vwordline rwl_src 0 pulse(0 {vdd} 51n 0.1n 0.1n 49.2n 100n)

* LISRF drivers
xlisrf_pre pre_src 0 0 vbench vbench lisrf_pre_b sky130_fd_sc_hd__buf_2
xlisrf_rev rev_src 0 0 vbench vbench lisrf_rev_b sky130_fd_sc_hd__buf_2
xlisrf_rwl rwl_src 0 0 vbench vbench lisrf_rwl15 sky130_fd_sc_hd__buf_4

* baseline drivers
xbaseline_pre pre_src 0 0 vbench vbench baseline_pre_b sky130_fd_sc_hd__buf_2
xbaseline_rwl rwl_src 0 0 vbench vbench baseline_rwl15 sky130_fd_sc_hd__buf_4

* noise copy drivers
xnoise_pre pre_src 0 0 vbench vbench noise_pre_b sky130_fd_sc_hd__buf_2
xnoise_rwl rwl_src 0 0 vbench vbench noise_rwl15 sky130_fd_sc_hd__buf_4

* LISRF column, write port idle
xlisrf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lisrf_rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_lisrf lisrf_pre_b lisrf_rev_b lisrf_rbl lisrf_vs q_lisrf vdd_lisrf_bitline vdd_lisrf 0 column
crbl_lisrf lisrf_rbl 0 {column_wire_scale*c_rbl_wire}
cvs_lisrf lisrf_vs 0 {column_wire_scale*c_vs_wire}
xload_lisrf clk q_lisrf 0 0 vbench vbench sampled_lisrf sky130_fd_sc_hd__dfxtp_1

* baseline column, write port idle
* The baseline stays a schematic, so its RBL keeps the wire estimate after the LISRF column is drawn.
xbaseline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 baseline_rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_baseline baseline_pre_b baseline_rbl q_baseline vdd_baseline_bitline vdd_baseline 0 baseline_column
crbl_baseline baseline_rbl 0 {c_rbl_wire}
xload_baseline clk q_baseline 0 0 vbench vbench sampled_baseline sky130_fd_sc_hd__dfxtp_1

* baseline copy for the noise margin, with a DC level on its 15 unselected read wordlines
vlevel rwl_noise 0 {level}
xnoise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise
+ rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise rwl_noise noise_rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd_noise noise_pre_b noise_rbl q_noise vdd_noise vdd_noise 0 baseline_column
crbl_noise noise_rbl 0 {c_rbl_wire}
xload_noise clk q_noise 0 0 vbench vbench sampled_noise sky130_fd_sc_hd__dfxtp_1

* wire and clock loads, with the other 15 columns' read access gates on RWL15
cpre_lisrf lisrf_pre_b 0 {c_clock_wire}
crev_lisrf lisrf_rev_b 0 {c_clock_wire}
crwl_lisrf lisrf_rwl15 0 {15*c_cell_rwl+c_wordline_wire}
cpre_baseline baseline_pre_b 0 {c_clock_wire}
crwl_baseline baseline_rwl15 0 {15*c_cell_rwl+c_wordline_wire}
cpre_noise noise_pre_b 0 {c_clock_wire}
crwl_noise noise_rwl15 0 {15*c_cell_rwl+c_wordline_wire}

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
