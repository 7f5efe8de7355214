Row decoder bench

.param wire_scale=1

* Supplies
vsupply vdd 0 {vdd}
vread vdd_read 0 {vdd}
vwrite vdd_write 0 {vdd}

* Stop the clock high for 350 ns, then run 17 cycles of 100 ns
vclk clk_source 0 pulse({vdd} 0 350n 0.1n 0.1n 49.9n 100n)

* Count the address up from the second cycle, and drop EN for the last one
va0 a0_source 0 pulse(0 {vdd} 400.2n 0.1n 0.1n 99.9n 200n)
va1 a1_source 0 pulse(0 {vdd} 500.2n 0.1n 0.1n 199.9n 400n)
va2 a2_source 0 pulse(0 {vdd} 700.2n 0.1n 0.1n 399.9n 800n)
va3 a3_source 0 pulse(0 {vdd} 1100.2n 0.1n 0.1n 799.9n 1600n)
ven en_source 0 pwl(0 0 300.2n 0 300.3n {vdd} 1900.2n {vdd} 1900.3n 0)

* Buffer the inputs with kit cells
xbuf_clk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbuf_a0 a0_source 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_source 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_source 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_source 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbuf_en en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Read decoder, each RWL with 16 read-access gates and wire
xread a0 a1 a2 a3 en clk rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12
+ rwl13 rwl14 rwl15 vdd_read 0 row_decoder
crwl0 rwl0 0 {12f + 8f * wire_scale}
crwl1 rwl1 0 {12f + 8f * wire_scale}
crwl2 rwl2 0 {12f + 8f * wire_scale}
crwl3 rwl3 0 {12f + 8f * wire_scale}
crwl4 rwl4 0 {12f + 8f * wire_scale}
crwl5 rwl5 0 {12f + 8f * wire_scale}
crwl6 rwl6 0 {12f + 8f * wire_scale}
crwl7 rwl7 0 {12f + 8f * wire_scale}
crwl8 rwl8 0 {12f + 8f * wire_scale}
crwl9 rwl9 0 {12f + 8f * wire_scale}
crwl10 rwl10 0 {12f + 8f * wire_scale}
crwl11 rwl11 0 {12f + 8f * wire_scale}
crwl12 rwl12 0 {12f + 8f * wire_scale}
crwl13 rwl13 0 {12f + 8f * wire_scale}
crwl14 rwl14 0 {12f + 8f * wire_scale}
crwl15 rwl15 0 {12f + 8f * wire_scale}

* Write decoder, each WWL with 32 pass gates and wire
xwrite a0 a1 a2 a3 en clk wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 vdd_write 0 row_decoder
cwwl0 wwl0 0 {37f + 8f * wire_scale}
cwwl1 wwl1 0 {37f + 8f * wire_scale}
cwwl2 wwl2 0 {37f + 8f * wire_scale}
cwwl3 wwl3 0 {37f + 8f * wire_scale}
cwwl4 wwl4 0 {37f + 8f * wire_scale}
cwwl5 wwl5 0 {37f + 8f * wire_scale}
cwwl6 wwl6 0 {37f + 8f * wire_scale}
cwwl7 wwl7 0 {37f + 8f * wire_scale}
cwwl8 wwl8 0 {37f + 8f * wire_scale}
cwwl9 wwl9 0 {37f + 8f * wire_scale}
cwwl10 wwl10 0 {37f + 8f * wire_scale}
cwwl11 wwl11 0 {37f + 8f * wire_scale}
cwwl12 wwl12 0 {37f + 8f * wire_scale}
cwwl13 wwl13 0 {37f + 8f * wire_scale}
cwwl14 wwl14 0 {37f + 8f * wire_scale}
cwwl15 wwl15 0 {37f + 8f * wire_scale}

.csparam vdd={vdd}

* KLU takes a third off the run time with the same figures (138 s against 91 s at typical)
.option klu

.control
set num_threads=1
save v(clk) i(vread) i(vwrite)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
tran 0.2n 2000n

let half = vdd / 2
let low = 0.1 * vdd
let failures = 0

* Sum the wordlines, and weight each by its row number
let read_sum = v(rwl0) + v(rwl1) + v(rwl2) + v(rwl3) + v(rwl4) + v(rwl5) + v(rwl6) + v(rwl7)
+ + v(rwl8) + v(rwl9) + v(rwl10) + v(rwl11) + v(rwl12) + v(rwl13) + v(rwl14) + v(rwl15)
let read_row = v(rwl1) + 2 * v(rwl2) + 3 * v(rwl3) + 4 * v(rwl4) + 5 * v(rwl5) + 6 * v(rwl6)
+ + 7 * v(rwl7) + 8 * v(rwl8) + 9 * v(rwl9) + 10 * v(rwl10) + 11 * v(rwl11) + 12 * v(rwl12)
+ + 13 * v(rwl13) + 14 * v(rwl14) + 15 * v(rwl15)
let write_sum = v(wwl0) + v(wwl1) + v(wwl2) + v(wwl3) + v(wwl4) + v(wwl5) + v(wwl6) + v(wwl7)
+ + v(wwl8) + v(wwl9) + v(wwl10) + v(wwl11) + v(wwl12) + v(wwl13) + v(wwl14) + v(wwl15)
let write_row = v(wwl1) + 2 * v(wwl2) + 3 * v(wwl3) + 4 * v(wwl4) + 5 * v(wwl5) + 6 * v(wwl6)
+ + 7 * v(wwl7) + 8 * v(wwl8) + 9 * v(wwl9) + 10 * v(wwl10) + 11 * v(wwl11) + 12 * v(wwl12)
+ + 13 * v(wwl13) + 14 * v(wwl14) + 15 * v(wwl15)

* Check each cycle: no wordline in precharge, exactly the addressed one in evaluation
let errors = 0
let cycle = 0
while cycle lt 17
  let t_precharge = (340 + 100 * cycle) * 1e-9
  let t_evaluate = (395 + 100 * cycle) * 1e-9
  let enabled = cycle lt 16
  let level = -99
  meas tran level find read_sum at=$&t_precharge
  let errors = errors + (level gt low) + (level lt -10)
  let level = -99
  meas tran level find write_sum at=$&t_precharge
  let errors = errors + (level gt low) + (level lt -10)
  let level = -99
  meas tran level find read_sum at=$&t_evaluate
  let errors = errors + (abs(level / vdd - enabled) gt 0.1)
  let level = -99
  meas tran level find write_sum at=$&t_evaluate
  let errors = errors + (abs(level / vdd - enabled) gt 0.1)
  let level = -99
  meas tran level find read_row at=$&t_evaluate
  let errors = errors + (abs(level / vdd - enabled * cycle) gt 0.1)
  let level = -99
  meas tran level find write_row at=$&t_evaluate
  let errors = errors + (abs(level / vdd - enabled * cycle) gt 0.1)
  let cycle = cycle + 1
end
echo "function_errors = $&errors"

* Take the worst CLK-to-wordline delays over the 16 addresses
let read_on = 0
let write_on = 0
let write_off = 0
let cycle = 1
while cycle le 16
  let delay = -1
  meas tran delay trig v(clk) val=$&half fall=$&cycle targ read_sum val=$&half rise=$&cycle
  let failures = failures + (delay lt 0)
  if delay gt read_on
    let read_on = delay
  end
  let delay = -1
  meas tran delay trig v(clk) val=$&half fall=$&cycle targ write_sum val=$&half rise=$&cycle
  let failures = failures + (delay lt 0)
  if delay gt write_on
    let write_on = delay
  end
  let delay = -1
  meas tran delay trig v(clk) val=$&half rise=$&cycle targ write_sum val=$&low fall=$&cycle
  let failures = failures + (delay lt 0)
  if delay gt write_off
    let write_off = delay
  end
  let cycle = cycle + 1
end
let clk_to_rwl_ns = read_on * 1e9
let clk_to_wwl_ns = write_on * 1e9
let clk_to_wwl_off_10_ns = write_off * 1e9
echo "clk_to_rwl_ns = $&clk_to_rwl_ns"
echo "clk_to_wwl_ns = $&clk_to_wwl_ns"
echo "clk_to_wwl_off_10_ns = $&clk_to_wwl_off_10_ns"

* Average the standby current with the clock stopped high and EN low
let i_read = 1
let i_write = 1
meas tran i_read avg i(vread) from=200n to=295n
meas tran i_write avg i(vwrite) from=200n to=295n
let failures = failures + (i_read gt 0) + (i_write gt 0)
let leakage_read_na = -i_read * 1e9
let leakage_write_na = -i_write * 1e9
let leakage_two_ua = (leakage_read_na + leakage_write_na) / 1000
echo "leakage_read_na = $&leakage_read_na"
echo "leakage_write_na = $&leakage_write_na"
echo "leakage_two_ua = $&leakage_two_ua"
echo "measure_failures = $&failures"
.endc

.end
