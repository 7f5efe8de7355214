Input latch bench

* Supplies
vsupply vdd 0 {vdd}
vlatch vdd_latch 0 {vdd}

* Drive G and D through kit buffers
vg g_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 85n {vdd} 85.1n 0 100n 0 100.1n {vdd})
vd d_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd}
+ 40.5n {vdd} 40.6n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0
+ 105n 0 105.1n {vdd} 400n {vdd} 400.1n 0)
xbuf_g g_source 0 0 vdd vdd g sky130_fd_sc_hd__buf_2
xbuf_d d_source 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* Latch under test with an address-input load of about 5 fF
xlatch d g q vdd_latch 0 input_latch
cq q 0 5f

.csparam vdd={vdd}

.control
set num_threads=1
save v(g) v(d) v(q) i(vlatch)
tran 10p 700n

let half = vdd / 2
let failures = 0

* Measure transparent delays
let t_rise = -1
let t_fall = -1
let t_open = -1
meas tran t_rise trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_fall trig v(d) val=$&half fall=1 targ v(q) val=$&half fall=1
meas tran t_open trig v(g) val=$&half rise=1 targ v(q) val=$&half fall=2
if t_rise lt 0
  let failures = failures + 1
end
if t_fall lt 0
  let failures = failures + 1
end
if t_open lt 0
  let failures = failures + 1
end
let d_to_q_rise_ps = t_rise * 1e12
let d_to_q_fall_ps = t_fall * 1e12
let g_to_q_ps = t_open * 1e12
echo "d_to_q_rise_ps = $&d_to_q_rise_ps"
echo "d_to_q_fall_ps = $&d_to_q_fall_ps"
echo "g_to_q_ps = $&g_to_q_ps"

* Check Q against the expected level at each sample time
compose sample_ns values 15 25 35 45 55 65 75 84 95 110 395 695
compose expected values 1 0 1 1 1 1 0 1 1 1 1 0
let errors = 0
let index = 0
while index lt length(sample_ns)
  let when = sample_ns[index] * 1e-9
  let level = -99
  meas tran level find v(q) at=$&when
  if level lt -10
    let failures = failures + 1
  end
  let mismatch = abs((level gt half) - expected[index])
  if mismatch gt 0.5
    let errors = errors + 1
    let shown = sample_ns[index]
    echo "wrong level at $&shown ns: Q = $&level V"
  end
  let index = index + 1
end
echo "function_errors = $&errors"

* Average the settled supply current, G high as in standby
let i_high = 1
let i_low = 1
meas tran i_high avg i(vlatch) from=300n to=395n
meas tran i_low avg i(vlatch) from=600n to=695n
if i_high gt 0
  let failures = failures + 1
end
if i_low gt 0
  let failures = failures + 1
end
let leakage_d1_na = -i_high * 1e9
let leakage_d0_na = -i_low * 1e9
let worst_na = leakage_d1_na
if leakage_d0_na gt worst_na
  let worst_na = leakage_d0_na
end
let leakage_26_ua = 26 * worst_na / 1000
echo "leakage_d1_na = $&leakage_d1_na"
echo "leakage_d0_na = $&leakage_d0_na"
echo "leakage_26_ua = $&leakage_26_ua"
echo "measure_failures = $&failures"
.endc

.end
