Write driver bench

.param wire_scale=1

* Supplies
vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* Drive D through a kit buffer
vd d_source 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 400n {vdd} 400.1n 0)
xbuf_d d_source 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* Driver under test, each bitline with 16 pass-gate junctions and wire, about 10 fF
xdriver d wbl wblb vdd_driver 0 write_driver
cwbl wbl 0 {4f + 6f * wire_scale}
cwblb wblb 0 {4f + 6f * wire_scale}

.csparam vdd={vdd}

.control
set num_threads=1
save v(d) v(wbl) v(wblb) i(vdriver)
tran 10p 700n

let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
let failures = 0

* Measure delays from D and the bitline edges
let t_wbl_rise = -1
let t_wbl_fall = -1
let t_wblb_rise = -1
let t_wblb_fall = -1
let e_wbl_rise = -1
let e_wbl_fall = -1
let e_wblb_rise = -1
let e_wblb_fall = -1
meas tran t_wbl_rise trig v(d) val=$&half rise=1 targ v(wbl) val=$&half rise=1
meas tran t_wbl_fall trig v(d) val=$&half fall=1 targ v(wbl) val=$&half fall=1
meas tran t_wblb_fall trig v(d) val=$&half rise=1 targ v(wblb) val=$&half fall=1
meas tran t_wblb_rise trig v(d) val=$&half fall=1 targ v(wblb) val=$&half rise=1
meas tran e_wbl_rise trig v(wbl) val=$&low rise=1 targ v(wbl) val=$&high rise=1
meas tran e_wbl_fall trig v(wbl) val=$&high fall=1 targ v(wbl) val=$&low fall=1
meas tran e_wblb_rise trig v(wblb) val=$&low rise=1 targ v(wblb) val=$&high rise=1
meas tran e_wblb_fall trig v(wblb) val=$&high fall=1 targ v(wblb) val=$&low fall=1
let measured = vector(8)
let measured[0] = t_wbl_rise
let measured[1] = t_wbl_fall
let measured[2] = t_wblb_rise
let measured[3] = t_wblb_fall
let measured[4] = e_wbl_rise
let measured[5] = e_wbl_fall
let measured[6] = e_wblb_rise
let measured[7] = e_wblb_fall
let failures = failures + 8 * mean(measured lt 0)
let d_to_wbl_rise_ps = t_wbl_rise * 1e12
let d_to_wbl_fall_ps = t_wbl_fall * 1e12
let d_to_wblb_rise_ps = t_wblb_rise * 1e12
let d_to_wblb_fall_ps = t_wblb_fall * 1e12
let wbl_rise_10_90_ps = e_wbl_rise * 1e12
let wbl_fall_90_10_ps = e_wbl_fall * 1e12
let wblb_rise_10_90_ps = e_wblb_rise * 1e12
let wblb_fall_90_10_ps = e_wblb_fall * 1e12
echo "d_to_wbl_rise_ps = $&d_to_wbl_rise_ps"
echo "d_to_wbl_fall_ps = $&d_to_wbl_fall_ps"
echo "d_to_wblb_rise_ps = $&d_to_wblb_rise_ps"
echo "d_to_wblb_fall_ps = $&d_to_wblb_fall_ps"
echo "wbl_rise_10_90_ps = $&wbl_rise_10_90_ps"
echo "wbl_fall_90_10_ps = $&wbl_fall_90_10_ps"
echo "wblb_rise_10_90_ps = $&wblb_rise_10_90_ps"
echo "wblb_fall_90_10_ps = $&wblb_fall_90_10_ps"

* Check the settled bitline levels in both data states
let checks = vector(4)
let level = -99
meas tran level find v(wbl) at=395n
let checks[0] = level gt high
let level = -99
meas tran level find v(wblb) at=395n
let checks[1] = (level lt low) and (level gt -10)
let level = -99
meas tran level find v(wbl) at=695n
let checks[2] = (level lt low) and (level gt -10)
let level = -99
meas tran level find v(wblb) at=695n
let checks[3] = level gt high
let errors = 4 - 4 * mean(checks)
echo "function_errors = $&errors"

* Average the settled supply current in both data states
let i_high = 1
let i_low = 1
meas tran i_high avg i(vdriver) from=300n to=395n
meas tran i_low avg i(vdriver) from=600n to=695n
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
let leakage_16_ua = 16 * worst_na / 1000
echo "leakage_d1_na = $&leakage_d1_na"
echo "leakage_d0_na = $&leakage_d0_na"
echo "leakage_16_ua = $&leakage_16_ua"
echo "measure_failures = $&failures"
.endc

.end
