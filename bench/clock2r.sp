Two-read clock driver bench

.include $ROOT/netlist/loads2r.spice

* Supplies
vsupply vdd 0 {vdd}
vclock vdd_clock 0 {vdd}
vlatches vdd_latches 0 {vdd}
vdecoders vdd_decoders 0 {vdd}
vloads vdd_loads 0 {vdd}

* Stop the clock high for 350 ns, then run 100 ns cycles
vclk clk_source 0 pulse({vdd} 0 350n 0.1n 0.1n 49.9n 100n)

* Launch inputs 0.2 ns after each rising edge: port A reads in cycles 0, 2, 3, port B in 0, 1, 3,
* and writes in 0, 1, 3
vrea rea_source 0 pwl(0 0 300.2n 0 300.3n {vdd} 400.2n {vdd} 400.3n 0 500.2n 0 500.3n {vdd}
+ 700.2n {vdd} 700.3n 0)
vreb reb_source 0 pwl(0 0 300.2n 0 300.3n {vdd} 500.2n {vdd} 500.3n 0 600.2n 0 600.3n {vdd}
+ 700.2n {vdd} 700.3n 0)
vwe we_source 0 pwl(0 0 300.2n 0 300.3n {vdd} 500.2n {vdd} 500.3n 0 600.2n 0 600.3n {vdd}
+ 700.2n {vdd} 700.3n 0)
vtoggle toggle_source 0 pulse(0 {vdd} 300.2n 0.1n 0.1n 99.9n 200n)
vstatic static_source 0 pwl(0 0 300.2n 0 300.3n {vdd})

* Buffer the inputs with kit cells
xbuf_clk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbuf_rea rea_source 0 0 vdd vdd rea sky130_fd_sc_hd__buf_2
xbuf_reb reb_source 0 0 vdd vdd reb sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_toggle toggle_source 0 0 vdd vdd toggle sky130_fd_sc_hd__buf_4
xbuf_static static_source 0 0 vdd vdd static sky130_fd_sc_hd__buf_2
xbuf_toggle_b toggle_source 0 0 vdd vdd toggle_b sky130_fd_sc_hd__inv_2

* Clock driver under test
* CLK_LATE runs under the 16 data latches, so its wire is taken as two clock wires.
xclock clk rea_q reb_q clk_late pre_b rev_ba rev_bb vdd_clock 0 clock_driver2r
cclk_late clk_late 0 {2 * c_clock_wire2r}
cpre_b pre_b 0 {c_clock_wire2r}
crev_ba rev_ba 0 {c_clock_wire2r}
crev_bb rev_bb 0 {c_clock_wire2r}

* PRE_B, REV_BA and REV_BB wiring inside all 16 columns
cpre_columns pre_b 0 {16*c_column_pre_b2r}
crev_a_columns rev_ba 0 {16*c_column_rev_b2r}
crev_b_columns rev_bb 0 {16*c_column_rev_b2r}
cclock_a_columns pre_b rev_ba {16*c_column_clock_couple2r}
cclock_b_columns pre_b rev_bb {16*c_column_clock_couple2r}

* The 31 input latches on CLK_LATE: port A reads 8 or 1, port B 5 or 2, writes go to 15 or 6
xlatch_rea rea clk_late rea_q vdd_latches 0 input_latch
xlatch_reb reb clk_late reb_q vdd_latches 0 input_latch
xlatch_we we clk_late we_q vdd_latches 0 input_latch
xlatch_raa0 toggle_b clk_late raa0_q vdd_latches 0 input_latch
xlatch_raa1 0 clk_late raa1_q vdd_latches 0 input_latch
xlatch_raa2 0 clk_late raa2_q vdd_latches 0 input_latch
xlatch_raa3 toggle clk_late raa3_q vdd_latches 0 input_latch
xlatch_rab0 toggle clk_late rab0_q vdd_latches 0 input_latch
xlatch_rab1 toggle_b clk_late rab1_q vdd_latches 0 input_latch
xlatch_rab2 toggle clk_late rab2_q vdd_latches 0 input_latch
xlatch_rab3 0 clk_late rab3_q vdd_latches 0 input_latch
xlatch_wa0 toggle clk_late wa0_q vdd_latches 0 input_latch
xlatch_wa1 static clk_late wa1_q vdd_latches 0 input_latch
xlatch_wa2 static clk_late wa2_q vdd_latches 0 input_latch
xlatch_wa3 toggle clk_late wa3_q vdd_latches 0 input_latch
xlatch_d0 toggle clk_late d0_q vdd_latches 0 input_latch
xlatch_d1 toggle clk_late d1_q vdd_latches 0 input_latch
xlatch_d2 toggle clk_late d2_q vdd_latches 0 input_latch
xlatch_d3 toggle clk_late d3_q vdd_latches 0 input_latch
xlatch_d4 toggle clk_late d4_q vdd_latches 0 input_latch
xlatch_d5 toggle clk_late d5_q vdd_latches 0 input_latch
xlatch_d6 toggle clk_late d6_q vdd_latches 0 input_latch
xlatch_d7 toggle clk_late d7_q vdd_latches 0 input_latch
xlatch_d8 toggle_b clk_late d8_q vdd_latches 0 input_latch
xlatch_d9 toggle_b clk_late d9_q vdd_latches 0 input_latch
xlatch_d10 toggle_b clk_late d10_q vdd_latches 0 input_latch
xlatch_d11 toggle_b clk_late d11_q vdd_latches 0 input_latch
xlatch_d12 toggle_b clk_late d12_q vdd_latches 0 input_latch
xlatch_d13 toggle_b clk_late d13_q vdd_latches 0 input_latch
xlatch_d14 toggle_b clk_late d14_q vdd_latches 0 input_latch
xlatch_d15 toggle_b clk_late d15_q vdd_latches 0 input_latch
cd0 d0_q 0 3f
cd1 d1_q 0 3f
cd2 d2_q 0 3f
cd3 d3_q 0 3f
cd4 d4_q 0 3f
cd5 d5_q 0 3f
cd6 d6_q 0 3f
cd7 d7_q 0 3f
cd8 d8_q 0 3f
cd9 d9_q 0 3f
cd10 d10_q 0 3f
cd11 d11_q 0 3f
cd12 d12_q 0 3f
cd13 d13_q 0 3f
cd14 d14_q 0 3f
cd15 d15_q 0 3f

* PRE_B on the 32 precharge gates and each REV_B on 16 restore headers, bitlines held high
xprecharge_a0 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b0 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a1 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b1 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a2 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b2 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a3 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b3 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a4 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b4 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a5 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b5 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a6 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b6 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a7 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b7 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a8 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b8 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a9 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b9 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a10 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b10 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a11 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b11 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a12 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b12 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a13 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b13 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a14 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b14 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_a15 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xprecharge_b15 pre_b vdd_loads vdd_loads vdd_loads vdd_loads 0 precharge
xrestore_a0 vdd_loads rev_ba qa0 qa_b0 foota0 vdd_loads 0 sense_restore
xrestore_a1 vdd_loads rev_ba qa1 qa_b1 foota1 vdd_loads 0 sense_restore
xrestore_a2 vdd_loads rev_ba qa2 qa_b2 foota2 vdd_loads 0 sense_restore
xrestore_a3 vdd_loads rev_ba qa3 qa_b3 foota3 vdd_loads 0 sense_restore
xrestore_a4 vdd_loads rev_ba qa4 qa_b4 foota4 vdd_loads 0 sense_restore
xrestore_a5 vdd_loads rev_ba qa5 qa_b5 foota5 vdd_loads 0 sense_restore
xrestore_a6 vdd_loads rev_ba qa6 qa_b6 foota6 vdd_loads 0 sense_restore
xrestore_a7 vdd_loads rev_ba qa7 qa_b7 foota7 vdd_loads 0 sense_restore
xrestore_a8 vdd_loads rev_ba qa8 qa_b8 foota8 vdd_loads 0 sense_restore
xrestore_a9 vdd_loads rev_ba qa9 qa_b9 foota9 vdd_loads 0 sense_restore
xrestore_a10 vdd_loads rev_ba qa10 qa_b10 foota10 vdd_loads 0 sense_restore
xrestore_a11 vdd_loads rev_ba qa11 qa_b11 foota11 vdd_loads 0 sense_restore
xrestore_a12 vdd_loads rev_ba qa12 qa_b12 foota12 vdd_loads 0 sense_restore
xrestore_a13 vdd_loads rev_ba qa13 qa_b13 foota13 vdd_loads 0 sense_restore
xrestore_a14 vdd_loads rev_ba qa14 qa_b14 foota14 vdd_loads 0 sense_restore
xrestore_a15 vdd_loads rev_ba qa15 qa_b15 foota15 vdd_loads 0 sense_restore
xrestore_b0 vdd_loads rev_bb qb0 qb_b0 footb0 vdd_loads 0 sense_restore
xrestore_b1 vdd_loads rev_bb qb1 qb_b1 footb1 vdd_loads 0 sense_restore
xrestore_b2 vdd_loads rev_bb qb2 qb_b2 footb2 vdd_loads 0 sense_restore
xrestore_b3 vdd_loads rev_bb qb3 qb_b3 footb3 vdd_loads 0 sense_restore
xrestore_b4 vdd_loads rev_bb qb4 qb_b4 footb4 vdd_loads 0 sense_restore
xrestore_b5 vdd_loads rev_bb qb5 qb_b5 footb5 vdd_loads 0 sense_restore
xrestore_b6 vdd_loads rev_bb qb6 qb_b6 footb6 vdd_loads 0 sense_restore
xrestore_b7 vdd_loads rev_bb qb7 qb_b7 footb7 vdd_loads 0 sense_restore
xrestore_b8 vdd_loads rev_bb qb8 qb_b8 footb8 vdd_loads 0 sense_restore
xrestore_b9 vdd_loads rev_bb qb9 qb_b9 footb9 vdd_loads 0 sense_restore
xrestore_b10 vdd_loads rev_bb qb10 qb_b10 footb10 vdd_loads 0 sense_restore
xrestore_b11 vdd_loads rev_bb qb11 qb_b11 footb11 vdd_loads 0 sense_restore
xrestore_b12 vdd_loads rev_bb qb12 qb_b12 footb12 vdd_loads 0 sense_restore
xrestore_b13 vdd_loads rev_bb qb13 qb_b13 footb13 vdd_loads 0 sense_restore
xrestore_b14 vdd_loads rev_bb qb14 qb_b14 footb14 vdd_loads 0 sense_restore
xrestore_b15 vdd_loads rev_bb qb15 qb_b15 footb15 vdd_loads 0 sense_restore

* Both read decoders and the write decoder on the latched inputs
* Wordline cell loads are those of the one-port clock bench, since bitcell2r has the same access
* and pass devices.
xread_a raa0_q raa1_q raa2_q raa3_q rea_q clk rwla0 rwla1 rwla2 rwla3 rwla4 rwla5 rwla6 rwla7
+ rwla8 rwla9 rwla10 rwla11 rwla12 rwla13 rwla14 rwla15 vdd_decoders 0 row_decoder
xread_b rab0_q rab1_q rab2_q rab3_q reb_q clk rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 vdd_decoders 0 row_decoder
xwrite wa0_q wa1_q wa2_q wa3_q we_q clk wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 vdd_decoders 0 row_decoder
crwla1 rwla1 0 {12f + c_wordline_wire2r}
crwla8 rwla8 0 {12f + c_wordline_wire2r}
crwlb2 rwlb2 0 {12f + c_wordline_wire2r}
crwlb5 rwlb5 0 {12f + c_wordline_wire2r}
cwwl6 wwl6 0 {37f + c_wordline_wire2r}
cwwl15 wwl15 0 {37f + c_wordline_wire2r}

.csparam vdd={vdd}

* KLU takes a third off the run time with the same figures (154 s against 94 s at typical)
.option klu

.control
set num_threads=1
save v(clk) v(clk_late) v(pre_b) v(rev_ba) v(rev_bb) v(rwla1) v(rwla8) v(rwlb2) v(rwlb5)
+ v(wwl6) v(wwl15) i(vclock) i(vlatches) i(vdecoders)

* Cap the step at 0.25 ns, not 50 ps: the error control still resolves the edges within about
* 20 ps, and the finer cap tripled the run time through the flat phases.
tran 50p 760n 0 0.25n

let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
let pre_off = vdd - 0.4
let failures = 0
let errors = 0
let read_sum_a = v(rwla1) + v(rwla8)
let read_sum_b = v(rwlb2) + v(rwlb5)
let write_sum = v(wwl6) + v(wwl15)

* Check the addressed wordlines and both REV_B in mid-evaluation of each cycle
compose evaluate_ns values 395 495 595 695
compose row_a values 8 1 8 1
compose on_a values 1 0 1 1
compose row_b values 5 2 5 2
compose on_b values 1 1 0 1
compose write_row values 15 6 15 6
compose write_on values 1 1 0 1
let cycle = 0
while cycle lt 4
  let when = evaluate_ns[cycle] * 1e-9
  let level = -99
  meas tran level find v(rwla1) at=$&when
  let errors = errors + (abs(level / vdd - on_a[cycle] * (row_a[cycle] eq 1)) gt 0.1)
  let level = -99
  meas tran level find v(rwla8) at=$&when
  let errors = errors + (abs(level / vdd - on_a[cycle] * (row_a[cycle] eq 8)) gt 0.1)
  let level = -99
  meas tran level find v(rwlb2) at=$&when
  let errors = errors + (abs(level / vdd - on_b[cycle] * (row_b[cycle] eq 2)) gt 0.1)
  let level = -99
  meas tran level find v(rwlb5) at=$&when
  let errors = errors + (abs(level / vdd - on_b[cycle] * (row_b[cycle] eq 5)) gt 0.1)
  let level = -99
  meas tran level find v(wwl6) at=$&when
  let errors = errors + (abs(level / vdd - write_on[cycle] * (write_row[cycle] eq 6)) gt 0.1)
  let level = -99
  meas tran level find v(wwl15) at=$&when
  let errors = errors + (abs(level / vdd - write_on[cycle] * (write_row[cycle] eq 15)) gt 0.1)
  let level = -99
  meas tran level find v(rev_ba) at=$&when
  let errors = errors + (abs(level / vdd - 1 + on_a[cycle]) gt 0.1)
  let level = -99
  meas tran level find v(rev_bb) at=$&when
  let errors = errors + (abs(level / vdd - 1 + on_b[cycle]) gt 0.1)
  let cycle = cycle + 1
end

* Check precharge on and both REV_B off late in each high phase
compose precharge_ns values 340 440 540 640 740
let cycle = 0
while cycle lt 5
  let when = precharge_ns[cycle] * 1e-9
  let level = -99
  meas tran level find v(pre_b) at=$&when
  let errors = errors + (level gt low) + (level lt -10)
  let level = -99
  meas tran level find v(rev_ba) at=$&when
  let errors = errors + (level lt high)
  let level = -99
  meas tran level find v(rev_bb) at=$&when
  let errors = errors + (level lt high)
  let cycle = cycle + 1
end
echo "function_errors = $&errors"

* Compare CLK_LATE rising with the wordlines falling to 10 % after each rising edge; the read
* margin is the worse of the two read decoders
let write_margin = 1
let read_margin = 1
let late_rise = 0
compose rising_ns values 400 500 600 700
let cycle = 0
while cycle lt 4
  let launch = rising_ns[cycle] * 1e-9
  let edge = -1
  meas tran edge when v(clk)=$&half rise=1 td=$&launch
  let failures = failures + (edge lt 0)
  let t_late = -1
  meas tran t_late when v(clk_late)=$&half rise=1 td=$&edge
  let failures = failures + (t_late lt 0)
  if t_late - edge gt late_rise
    let late_rise = t_late - edge
  end
  if write_on[cycle] gt 0
    let t_off = -1
    meas tran t_off when write_sum=$&low fall=1 td=$&edge
    let failures = failures + (t_off lt 0)
    if t_late - t_off lt write_margin
      let write_margin = t_late - t_off
    end
  end
  if on_a[cycle] gt 0
    let t_off = -1
    meas tran t_off when read_sum_a=$&low fall=1 td=$&edge
    let failures = failures + (t_off lt 0)
    if t_late - t_off lt read_margin
      let read_margin = t_late - t_off
    end
  end
  if on_b[cycle] gt 0
    let t_off = -1
    meas tran t_off when read_sum_b=$&low fall=1 td=$&edge
    let failures = failures + (t_off lt 0)
    if t_late - t_off lt read_margin
      let read_margin = t_late - t_off
    end
  end
  let cycle = cycle + 1
end
let replica_margin_write_ns = write_margin * 1e9
let replica_margin_read_ns = read_margin * 1e9
let clk_to_late_rise_ns = late_rise * 1e9
echo "replica_margin_write_ns = $&replica_margin_write_ns"
echo "replica_margin_read_ns = $&replica_margin_read_ns"
echo "clk_to_late_rise_ns = $&clk_to_late_rise_ns"

* Measure the falling-edge events: latches closing, precharge off, headers on, read wordlines on
* Precharge counts as off once PRE_B is within 0.4 V of VDD, below the pfet threshold, and a
* read wordline as on from 10 % of VDD. Each figure is the worse of the two ports.
let late_fall = 0
let pre_margin = 1
let read_on_delay = 0
let rev_on = 0
compose falling_ns values 350 450 550 650
let cycle = 0
while cycle lt 4
  let launch = falling_ns[cycle] * 1e-9
  let edge = -1
  meas tran edge when v(clk)=$&half fall=1 td=$&launch
  let failures = failures + (edge lt 0)
  let t_close = -1
  meas tran t_close when v(clk_late)=$&half fall=1 td=$&edge
  let failures = failures + (t_close lt 0)
  if t_close - edge gt late_fall
    let late_fall = t_close - edge
  end
  if on_a[cycle] + on_b[cycle] gt 0
    let t_pre = -1
    meas tran t_pre when v(pre_b)=$&pre_off rise=1 td=$&edge
    let failures = failures + (t_pre lt 0)
  end
  if on_a[cycle] gt 0
    let t_word = -1
    let t_word_half = -1
    let t_rev = -1
    meas tran t_word when read_sum_a=$&low rise=1 td=$&edge
    meas tran t_word_half when read_sum_a=$&half rise=1 td=$&edge
    meas tran t_rev when v(rev_ba)=$&half fall=1 td=$&edge
    let failures = failures + (t_word lt 0) + (t_word_half lt 0) + (t_rev lt 0)
    if t_word - t_pre lt pre_margin
      let pre_margin = t_word - t_pre
    end
    if t_word_half - edge gt read_on_delay
      let read_on_delay = t_word_half - edge
    end
    if t_rev - edge gt rev_on
      let rev_on = t_rev - edge
    end
  end
  if on_b[cycle] gt 0
    let t_word = -1
    let t_word_half = -1
    let t_rev = -1
    meas tran t_word when read_sum_b=$&low rise=1 td=$&edge
    meas tran t_word_half when read_sum_b=$&half rise=1 td=$&edge
    meas tran t_rev when v(rev_bb)=$&half fall=1 td=$&edge
    let failures = failures + (t_word lt 0) + (t_word_half lt 0) + (t_rev lt 0)
    if t_word - t_pre lt pre_margin
      let pre_margin = t_word - t_pre
    end
    if t_word_half - edge gt read_on_delay
      let read_on_delay = t_word_half - edge
    end
    if t_rev - edge gt rev_on
      let rev_on = t_rev - edge
    end
  end
  let cycle = cycle + 1
end
let clk_to_late_fall_ns = late_fall * 1e9
let precharge_off_margin_ns = pre_margin * 1e9
let clk_to_rwl_ns = read_on_delay * 1e9
let clk_to_rev_b_fall_ns = rev_on * 1e9
echo "clk_to_late_fall_ns = $&clk_to_late_fall_ns"
echo "precharge_off_margin_ns = $&precharge_off_margin_ns"
echo "clk_to_rwl_ns = $&clk_to_rwl_ns"
echo "clk_to_rev_b_fall_ns = $&clk_to_rev_b_fall_ns"

* Average the standby current with the clock stopped high and REA, REB, WE low
let i_clock = 1
let i_latches = 1
let i_decoders = 1
meas tran i_clock avg i(vclock) from=200n to=295n
meas tran i_latches avg i(vlatches) from=200n to=295n
meas tran i_decoders avg i(vdecoders) from=200n to=295n
let failures = failures + (i_clock gt 0) + (i_latches gt 0) + (i_decoders gt 0)
let leakage_clock_na = -i_clock * 1e9
let leakage_latches_na = -i_latches * 1e9
let leakage_decoders_na = -i_decoders * 1e9
let leakage_latches_clock_ua = (leakage_clock_na + leakage_latches_na) / 1000
echo "leakage_clock_na = $&leakage_clock_na"
echo "leakage_latches_na = $&leakage_latches_na"
echo "leakage_decoders_na = $&leakage_decoders_na"
echo "leakage_latches_clock_ua = $&leakage_latches_clock_ua"

* Take the clock driver supply energy over one cycle in which both ports read
let e_cycle = 1
meas tran e_cycle integ i(vclock) from=600n to=700n
let clock_read_cycle_fj = -e_cycle * vdd * 1e15
echo "clock_read_cycle_fj = $&clock_read_cycle_fj"
echo "measure_failures = $&failures"
.endc

.end
