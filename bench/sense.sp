* LISRF column sense margin

.include $ROOT/netlist/loads.spice
.param rser=1e12 one=1

* supplies
vcol vcol 0 {vdd}
vdrv vdrv 0 {vdd}

* two reads of row 15, each a precharge and a 50 ns evaluation
* The first precharge lasts 10 ns only, because RBL starts from the operating point.
* VS keeps its charge from the first read, so the second read starts with less overdrive
* on the stack.
vclk clkin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
vpre prein 0 pwl(0 0 10n 0 10.1n {vdd} 61.5n {vdd} 61.6n 0
+ 110n 0 110.1n {vdd})
vrev revin 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 60.2n 0 60.3n {vdd}
+ 110.2n {vdd} 110.3n 0)
vr15 r15in 0 pwl(0 0 11.5n 0 11.6n {vdd} 60n {vdd} 60.1n 0 111.5n 0 111.6n {vdd})

* drivers
xbclk clkin 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpre prein 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__buf_2
xbrev revin 0 0 vdrv vdrv rev_b sky130_fd_sc_hd__buf_2
xb15 r15in 0 0 vdrv vdrv rwl15 sky130_fd_sc_hd__buf_4
xbidle 0 0 0 vdrv vdrv rwlidle sky130_fd_sc_hd__buf_2
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* column under test
xcol rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b rev_b rbl vs q vcol vcol 0 column

* wire estimates and the other 15 columns' access gates on RWL15
crbl rbl 0 {column_wire_scale*c_rbl_wire}
cvs vs 0 {column_wire_scale*c_vs_wire}
crwl15 rwl15 0 {c_wordline_wire}
xg15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13

* Q loaded by a flip-flop D pin
xff clk q 0 0 vdrv vdrv qff sky130_fd_sc_hd__dfxtp_1

* trip point source, cut off by rser during the transients
vforce force 0 pwl(0 {vdd} 1u {vdd})
rforce force rbl {rser}

* read of 1 (one=1): row 15 holds 1, the rest 0; read of 0 (one=0): the reverse
.ic v(xcol.x15.q)={vdd*one} v(xcol.x15.qb)={vdd*(1-one)}
.ic v(xcol.x14.q)={vdd*(1-one)} v(xcol.x14.qb)={vdd*one} v(xcol.x13.q)={vdd*(1-one)} v(xcol.x13.qb)={vdd*one}
.ic v(xcol.x12.q)={vdd*(1-one)} v(xcol.x12.qb)={vdd*one} v(xcol.x11.q)={vdd*(1-one)} v(xcol.x11.qb)={vdd*one}
.ic v(xcol.x10.q)={vdd*(1-one)} v(xcol.x10.qb)={vdd*one} v(xcol.x9.q)={vdd*(1-one)} v(xcol.x9.qb)={vdd*one}
.ic v(xcol.x8.q)={vdd*(1-one)} v(xcol.x8.qb)={vdd*one} v(xcol.x7.q)={vdd*(1-one)} v(xcol.x7.qb)={vdd*one}
.ic v(xcol.x6.q)={vdd*(1-one)} v(xcol.x6.qb)={vdd*one} v(xcol.x5.q)={vdd*(1-one)} v(xcol.x5.qb)={vdd*one}
.ic v(xcol.x4.q)={vdd*(1-one)} v(xcol.x4.qb)={vdd*one} v(xcol.x3.q)={vdd*(1-one)} v(xcol.x3.qb)={vdd*one}
.ic v(xcol.x2.q)={vdd*(1-one)} v(xcol.x2.qb)={vdd*one} v(xcol.x1.q)={vdd*(1-one)} v(xcol.x1.qb)={vdd*one}
.ic v(xcol.x0.q)={vdd*(1-one)} v(xcol.x0.qb)={vdd*one}

.control
set num_threads=1
save rbl q vcol

* read of 1, the higher of the two evaluated levels
tran 0.1n 160n
meas tran supply find v(vcol) at=1n
meas tran rbl_one_first find v(rbl) at=59.9n
meas tran rbl_one find v(rbl) at=159.9n
set volts = "$&supply"
set low = "$&rbl_one"
if rbl_one_first > rbl_one
  set low = "$&rbl_one_first"
end

* read of 0, the lower of the two
alterparam one=0
reset
tran 0.1n 160n
meas tran rbl_zero_first find v(rbl) at=59.9n
meas tran rbl_zero find v(rbl) at=159.9n
set high = "$&rbl_zero"
if rbl_zero_first < rbl_zero
  set high = "$&rbl_zero_first"
end

* trip point: RBL forced through 1 ohm, precharge off, no row read, the header off for the
* first 5 ns and on after, and RBL ramped down from VDD to 0.5 V over 10 us. With the header
* off at time 0 the footer is grounded and the operating point holds Q low; with the header on
* from the start it held Q high in 6 of 150 samples, and the ramp then found no trip point.
* Q rises through VDD/2 at the trip point while the pull-down is enabled; once Q is high the
* footer switch opens and Q is held, so the ramp runs downwards only. Near the trip point the
* high-skewed inverter's output current is small and Q lags the ramp: a 400 ns ramp read the
* trip point 16 mV low at slow_cold, a 10 us ramp 0.3 mV low against a DC sweep in 4 mV
* steps, at about a quarter of the sweep's cost. A trip point below 0.5 V would stand within
* 150 mV of V_low (about 0.5 V), and the measure then finds no crossing and fails.
alterparam one=1
alterparam rser=1
reset
alter @vclk[pwl] = [ 0 $volts 20u $volts ]
alter @vpre[pwl] = [ 0 $volts 20u $volts ]
alter @vrev[pwl] = [ 0 $volts 5n $volts 5.1n 0 20u 0 ]
alter @vr15[pwl] = [ 0 0 20u 0 ]
alter @vforce[pwl] = [ 0 $volts 10n $volts 10010n 0.5 ]
tran 5n 10010n 0 10n
let half=$volts/2
meas tran q_half find v(force) when v(q)=half rise=1
set trip = "$&q_half"

setplot const
let v_low=$low
let v_high=$high
let v_trip=$trip
let margin_mv=1000*min(v_high - v_trip, v_trip - v_low)
print margin_mv v_low v_high v_trip
.endc
.end
