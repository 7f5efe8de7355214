* LISRF column read, design deck

.include $ROOT/netlist/loads.spice
.param rser=1e12 sweep=0

* supplies: column and its bitline supply alone, drivers and loads apart
vcol vcol 0 {vdd}
vbit vbit 0 {vdd}
vdrv vdrv 0 {vdd}

* 10 MHz clock, precharge while high; row 15 (1) read in the second cycle, row 14 (0) in the third
vclk clkin 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd})
vpre prein 0 pwl(0 {vdd*sweep} 1.5n {vdd*sweep} 1.6n 0 50n 0 50.1n {vdd} 101.5n {vdd} 101.6n 0 150n 0 150.1n {vdd} 201.5n {vdd} 201.6n 0 250n 0 250.1n {vdd} 301.5n {vdd} 301.6n 0)
vrev revin 0 pwl(0 {vdd*(1-sweep)} 50.2n {vdd*(1-sweep)} 50.3n 0 100.5n 0 100.6n {vdd} 150.2n {vdd} 150.3n 0 200.5n 0 200.6n {vdd} 250.2n {vdd} 250.3n 0 300.5n 0 300.6n {vdd})
vr15 r15in 0 pwl(0 0 151.5n 0 151.6n {vdd} 200.5n {vdd} 200.6n 0)
vr14 r14in 0 pwl(0 0 251.5n 0 251.6n {vdd} 300.5n {vdd} 300.6n 0)

* drivers
xbclk clkin 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpre prein 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__buf_2
xbrev revin 0 0 vdrv vdrv rev_b sky130_fd_sc_hd__buf_2
xb15 r15in 0 0 vdrv vdrv rwl15 sky130_fd_sc_hd__buf_4
xb14 r14in 0 0 vdrv vdrv rwl14 sky130_fd_sc_hd__buf_4
xbidle 0 0 0 vdrv vdrv rwlidle sky130_fd_sc_hd__buf_2
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* column under test
xcol rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b rev_b rbl vs q vbit vcol 0 column

* wire estimates and the other 15 columns' access gates on each selected wordline
crbl rbl 0 {column_wire_scale*c_rbl_wire}
cvs vs 0 {column_wire_scale*c_vs_wire}
crwl15 rwl15 0 {c_wordline_wire}
crwl14 rwl14 0 {c_wordline_wire}
xg15a 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13
xg14a 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13

* Q loaded by a flip-flop D pin
xff clk q 0 0 vdrv vdrv qff sky130_fd_sc_hd__dfxtp_1

* trip point source, cut off by rser during the transient
vforce force 0 {vdd}
rforce force rbl {rser}

.ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0 v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd}
.ic v(xcol.x13.q)=0 v(xcol.x13.qb)={vdd} v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd} v(xcol.x11.q)=0 v(xcol.x11.qb)={vdd}
.ic v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd} v(xcol.x9.q)=0 v(xcol.x9.qb)={vdd} v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd}
.ic v(xcol.x7.q)=0 v(xcol.x7.qb)={vdd} v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd} v(xcol.x5.q)=0 v(xcol.x5.qb)={vdd}
.ic v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd} v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd} v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd}
.ic v(xcol.x1.q)=0 v(xcol.x1.qb)={vdd} v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}

.control
set num_threads=1
save rbl vs q rwl15 rwl14 vcol i(vcol) i(vbit)
tran 0.1n 300n
write column_read.raw rbl vs q rwl15 rwl14

* levels, speed and energy of the read of row 15
meas tran supply find v(vcol) at=1n
meas tran v_low find v(rbl) at=199.9n
meas tran v_high find v(rbl) at=299.9n
meas tran vs_peak max v(vs) from=150n to=200n
meas tran t_rwl when v(rwl15)=supply/2 rise=1
meas tran t_q when v(q)=supply/2 rise=1
meas tran charge integ i(vcol) from=150n to=250n
meas tran bitline_charge integ i(vbit) from=150n to=250n
meas tran recharge integ i(vbit) from=200.5n to=250n
let energy_fj=-(charge+bitline_charge)*supply*1e15
let q_delay_ns=(t_q-t_rwl)*1e9
let c_rbl_ff=-recharge/(supply-v_low)*1e15
set start = "$&t_rwl"
set plotname = "$curplot"
set volts = "$&supply"
print v_low v_high vs_peak energy_fj q_delay_ns c_rbl_ff

* trip point: RBL forced through 1 ohm, header on
* Sweep down from VDD: Q rises through VDD/2 at the trip point while the pull-down is
* enabled. Once Q is high the footer switch opens and Q is held, so an upward sweep finds
* no trip point. Without noopiter, ngspice in HSPICE mode lets Q jump between its two held
* states from one sweep point to the next.
alterparam rser=1
alterparam sweep=1
reset
option noopiter
dc vforce $volts 0 -0.002
let half=$volts/2
meas dc v_trip when v(q)=half rise=1
set trip = "$&v_trip"
print v_trip

* RBL fall from VDD to the trip level
setplot $plotname
meas tran t_trip when v(rbl)=$trip fall=1 from=150n
let rbl_fall_ns=(t_trip-$start)*1e9
print rbl_fall_ns
.endc
.end
