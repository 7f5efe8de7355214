* LISRF two-read column sense margin

.include $ROOT/netlist/loads.spice
.include $ROOT/netlist/loads2r.spice
.param rser=1e12 one=1 a15=1 b15=1 a14=0 b14=0

* supplies
vcol vcol 0 {vdd}
vdrv vdrv 0 {vdd}

* two reads, each a precharge and a 50 ns evaluation
* The first precharge lasts 10 ns only, because the bitlines start from the operating point.
* VS keeps its charge from the first read, so the second read starts with less overdrive
* on the stack.
vclk clkin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 60n 0 60.1n {vdd} 110n {vdd} 110.1n 0)
vpre prein 0 pwl(0 0 10n 0 10.1n {vdd} 61.5n {vdd} 61.6n 0
+ 110n 0 110.1n {vdd})
vrev revin 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 60.2n 0 60.3n {vdd}
+ 110.2n {vdd} 110.3n 0)

* wordlines that the selection parameters turn on
vrwla15 rwla15in 0 pwl(0 0 11.5n 0 11.6n {vdd*a15} 60n {vdd*a15} 60.1n 0 111.5n 0 111.6n {vdd*a15})
vrwlb15 rwlb15in 0 pwl(0 0 11.5n 0 11.6n {vdd*b15} 60n {vdd*b15} 60.1n 0 111.5n 0 111.6n {vdd*b15})
vrwla14 rwla14in 0 pwl(0 0 11.5n 0 11.6n {vdd*a14} 60n {vdd*a14} 60.1n 0 111.5n 0 111.6n {vdd*a14})
vrwlb14 rwlb14in 0 pwl(0 0 11.5n 0 11.6n {vdd*b14} 60n {vdd*b14} 60.1n 0 111.5n 0 111.6n {vdd*b14})

* drivers
xbclk clkin 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpre prein 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__buf_2
xbrev_a revin 0 0 vdrv vdrv rev_ba sky130_fd_sc_hd__buf_2
xbrev_b revin 0 0 vdrv vdrv rev_bb sky130_fd_sc_hd__buf_2
xba15 rwla15in 0 0 vdrv vdrv rwla15 sky130_fd_sc_hd__buf_4
xbb15 rwlb15in 0 0 vdrv vdrv rwlb15 sky130_fd_sc_hd__buf_4
xba14 rwla14in 0 0 vdrv vdrv rwla14 sky130_fd_sc_hd__buf_4
xbb14 rwlb14in 0 0 vdrv vdrv rwlb14 sky130_fd_sc_hd__buf_4
xbidle 0 0 0 vdrv vdrv rwlidle sky130_fd_sc_hd__buf_2
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* column under test
xcol rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwla14 rwla15
+ rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlb14 rwlb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b rev_ba rev_bb rbla vsa qa rblb vsb qb vcol vcol vcol 0 column2r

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

* wordline wires and the other 15 columns' access gates on each driven wordline
crwla15 rwla15 0 {c_wordline_wire2r}
crwlb15 rwlb15 0 {c_wordline_wire2r}
crwla14 rwla14 0 {c_wordline_wire2r}
crwlb14 rwlb14 0 {c_wordline_wire2r}
xga15 0 rwla15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13
xgb15 0 rwlb15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13
xga14 0 rwla14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13
xgb14 0 rwlb14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13

* both outputs loaded by a flip-flop D pin
xff_a clk qa 0 0 vdrv vdrv qff_a sky130_fd_sc_hd__dfxtp_1
xff_b clk qb 0 0 vdrv vdrv qff_b sky130_fd_sc_hd__dfxtp_1

* trip point source on both bitlines, cut off by rser during the transients
vforce force 0 pwl(0 {vdd} 1u {vdd})
rforce_a force rbla {rser}
rforce_b force rblb {rser}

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
save rbla rblb qa qb vcol

* both ports read the stored 1 of row 15, each the higher of its two evaluated levels
tran 0.1n 160n
meas tran supply find v(vcol) at=1n
meas tran one_a_first find v(rbla) at=59.9n
meas tran one_a find v(rbla) at=159.9n
meas tran one_b_first find v(rblb) at=59.9n
meas tran one_b find v(rblb) at=159.9n
set volts = "$&supply"
let low_a=max(one_a_first, one_a)
let low_b=max(one_b_first, one_b)
set low_a = "$&low_a"
set low_b = "$&low_b"

* port A reads the 0 of row 15 while port B discharges on row 14, the lower of two levels
alterparam one=0
alterparam b15=0
alterparam b14=1
reset
tran 0.1n 160n
meas tran zero_a_first find v(rbla) at=59.9n
meas tran zero_a find v(rbla) at=159.9n
let high_a=min(zero_a_first, zero_a)
set high_a = "$&high_a"

* the same with the ports swapped
alterparam a15=0
alterparam a14=1
alterparam b15=1
alterparam b14=0
reset
tran 0.1n 160n
meas tran zero_b_first find v(rblb) at=59.9n
meas tran zero_b find v(rblb) at=159.9n
let high_b=min(zero_b_first, zero_b)
set high_b = "$&high_b"

* trip points: both bitlines forced through 1 ohm, precharge off, no row read, the headers
* off for the first 5 ns (footers grounded, so the operating point holds Q low) and on after,
* and the bitlines ramped down from VDD to 0.3 V, below every V_low, over 10 us. Q rises
* through VDD/2 at the trip point while the pull-down is enabled; once Q is high the footer
* switch opens and Q is held, so the ramp runs downwards only. Q lags the ramp where the
* high-skewed inverter's output current is small: on LISRF's column at slow_cold a 10 us ramp
* read the trip point 0.3 mV low against a DC sweep in 4 mV steps, a 400 ns ramp 16 mV low.
alterparam one=1
alterparam rser=1
reset
alter @vclk[pwl] = [ 0 $volts 20u $volts ]
alter @vpre[pwl] = [ 0 $volts 20u $volts ]
alter @vrev[pwl] = [ 0 $volts 5n $volts 5.1n 0 20u 0 ]
alter @vrwla15[pwl] = [ 0 0 20u 0 ]
alter @vrwlb15[pwl] = [ 0 0 20u 0 ]
alter @vrwla14[pwl] = [ 0 0 20u 0 ]
alter @vrwlb14[pwl] = [ 0 0 20u 0 ]
alter @vforce[pwl] = [ 0 $volts 10n $volts 10010n 0.3 ]
tran 5n 10010n 0 10n
let half=$volts/2
meas tran qa_half find v(force) when v(qa)=half rise=1
meas tran qb_half find v(force) when v(qb)=half rise=1
set trip_a = "$&qa_half"
set trip_b = "$&qb_half"

setplot const
let v_low_a=$low_a
let v_low_b=$low_b
let v_high_a=$high_a
let v_high_b=$high_b
let v_trip_a=$trip_a
let v_trip_b=$trip_b
let margin_a=min(v_high_a - v_trip_a, v_trip_a - v_low_a)
let margin_b=min(v_high_b - v_trip_b, v_trip_b - v_low_b)
let margin_mv=1000*min(margin_a, margin_b)
print margin_mv v_low_a v_low_b v_high_a v_high_b v_trip_a v_trip_b
.endc
.end
