Clock driver bench
.include $ROOT/netlist/loads.spice

.param wire_scale=1

* Supplies
vsupply vdd 0 {vdd}
vclock vdd_clock 0 {vdd}
vlatches vdd_latches 0 {vdd}
vdecoders vdd_decoders 0 {vdd}

* Stop the clock high for 350 ns, then run 100 ns cycles
vclk clk_source 0 pulse({vdd} 0 350n 0.1n 0.1n 49.9n 100n)

* Launch inputs 0.2 ns after each rising edge: reads in cycles 0, 2, 3 and writes in 0, 1, 3
vre re_source 0 pwl(0 0 300.2n 0 300.3n {vdd} 400.2n {vdd} 400.3n 0 500.2n 0 500.3n {vdd}
+ 700.2n {vdd} 700.3n 0)
vwe we_source 0 pwl(0 0 300.2n 0 300.3n {vdd} 500.2n {vdd} 500.3n 0 600.2n 0 600.3n {vdd}
+ 700.2n {vdd} 700.3n 0)
vtoggle toggle_source 0 pulse(0 {vdd} 300.2n 0.1n 0.1n 99.9n 200n)
vstatic static_source 0 pwl(0 0 300.2n 0 300.3n {vdd})

* Buffer the inputs with kit cells
xbuf_clk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbuf_re re_source 0 0 vdd vdd re sky130_fd_sc_hd__buf_2
xbuf_we we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbuf_toggle toggle_source 0 0 vdd vdd toggle sky130_fd_sc_hd__buf_4
xbuf_static static_source 0 0 vdd vdd static sky130_fd_sc_hd__buf_2
xbuf_toggle_b toggle_source 0 0 vdd vdd toggle_b sky130_fd_sc_hd__inv_2

* Clock driver under test
xclock clk re_q clk_late pre_b rev_b vdd_clock 0 clock_driver
cclk_late clk_late 0 {30f * wire_scale}
cpre_b pre_b 0 {15f * wire_scale}
crev_b rev_b 0 {15f * wire_scale}

* PRE_B and REV_B in the 16 columns, gates and in-column wiring
cpre_columns pre_b 0 {16*(c_gate_pre_b+c_column_pre_b)}
crev_columns rev_b 0 {16*(c_gate_rev_b+c_column_rev_b)}
cclock_columns pre_b rev_b {16*c_column_clock_couple}

* The 26 input latches on CLK_LATE: read address 8 or 1, write address 15 or 6
xlatch_re re clk_late re_q vdd_latches 0 input_latch
xlatch_we we clk_late we_q vdd_latches 0 input_latch
xlatch_ra0 toggle_b clk_late ra0_q vdd_latches 0 input_latch
xlatch_ra1 0 clk_late ra1_q vdd_latches 0 input_latch
xlatch_ra2 0 clk_late ra2_q vdd_latches 0 input_latch
xlatch_ra3 toggle clk_late ra3_q vdd_latches 0 input_latch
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

* Read and write decoders on the latched inputs
xread ra0_q ra1_q ra2_q ra3_q re_q clk rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 vdd_decoders 0 row_decoder
xwrite wa0_q wa1_q wa2_q wa3_q we_q clk wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 vdd_decoders 0 row_decoder
crwl1 rwl1 0 {12f + 8f * wire_scale}
crwl8 rwl8 0 {12f + 8f * wire_scale}
cwwl6 wwl6 0 {37f + 8f * wire_scale}
cwwl15 wwl15 0 {37f + 8f * wire_scale}

.csparam vdd={vdd}

* KLU takes a quarter off the run time with the same figures (287 s against 215 s at typical)
.option klu

.control
set num_threads=1
save v(clk) v(clk_late) v(pre_b) v(rev_b) v(rwl1) v(rwl8) v(wwl6) v(wwl15)
+ i(vclock) i(vlatches) i(vdecoders)
tran 50p 760n

let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
let pre_off = vdd - 0.4
let failures = 0
let errors = 0
let read_sum = v(rwl1) + v(rwl8)
let write_sum = v(wwl6) + v(wwl15)

* Check the addressed wordlines and REV_B in mid-evaluation of each cycle
compose evaluate_ns values 395 495 595 695
compose read_row values 8 1 8 1
compose read_on values 1 0 1 1
compose write_row values 15 6 15 6
compose write_on values 1 1 0 1
let cycle = 0
while cycle lt 4
  let when = evaluate_ns[cycle] * 1e-9
  let level = -99
  meas tran level find v(rwl1) at=$&when
  let errors = errors + (abs(level / vdd - read_on[cycle] * (read_row[cycle] eq 1)) gt 0.1)
  let level = -99
  meas tran level find v(rwl8) at=$&when
  let errors = errors + (abs(level / vdd - read_on[cycle] * (read_row[cycle] eq 8)) gt 0.1)
  let level = -99
  meas tran level find v(wwl6) at=$&when
  let errors = errors + (abs(level / vdd - write_on[cycle] * (write_row[cycle] eq 6)) gt 0.1)
  let level = -99
  meas tran level find v(wwl15) at=$&when
  let errors = errors + (abs(level / vdd - write_on[cycle] * (write_row[cycle] eq 15)) gt 0.1)
  let level = -99
  meas tran level find v(rev_b) at=$&when
  let errors = errors + (abs(level / vdd - 1 + read_on[cycle]) gt 0.1)
  let cycle = cycle + 1
end

* Check precharge on and REV_B off late in each high phase
compose precharge_ns values 340 440 540 640 740
let cycle = 0
while cycle lt 5
  let when = precharge_ns[cycle] * 1e-9
  let level = -99
  meas tran level find v(pre_b) at=$&when
  let errors = errors + (level gt low) + (level lt -10)
  let level = -99
  meas tran level find v(rev_b) at=$&when
  let errors = errors + (level lt high)
  let cycle = cycle + 1
end
echo "function_errors = $&errors"

* Compare CLK_LATE rising with the wordlines falling to 10 % after each rising edge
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
  if read_on[cycle] gt 0
    let t_off = -1
    meas tran t_off when read_sum=$&low fall=1 td=$&edge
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

* Measure the falling-edge events: latches closing, precharge off, header on, read wordline on
* Precharge counts as off once PRE_B is within 0.4 V of VDD, below the pfet threshold, and the
* read wordline as on from 10 % of VDD.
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
  if read_on[cycle] gt 0
    let t_pre = -1
    let t_word = -1
    let t_word_half = -1
    let t_rev = -1
    meas tran t_pre when v(pre_b)=$&pre_off rise=1 td=$&edge
    meas tran t_word when read_sum=$&low rise=1 td=$&edge
    meas tran t_word_half when read_sum=$&half rise=1 td=$&edge
    meas tran t_rev when v(rev_b)=$&half fall=1 td=$&edge
    let failures = failures + (t_pre lt 0) + (t_word lt 0) + (t_word_half lt 0) + (t_rev lt 0)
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

* Average the standby current with the clock stopped high and RE, WE low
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

* Take the clock driver supply energy over one read cycle
let e_cycle = 1
meas tran e_cycle integ i(vclock) from=600n to=700n
let clock_read_cycle_fj = -e_cycle * vdd * 1e15
echo "clock_read_cycle_fj = $&clock_read_cycle_fj"
echo "measure_failures = $&failures"
.endc

.end
