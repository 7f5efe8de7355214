* LISRF model characterisation, read column

.include $ROOT/netlist/loads.spice
.param rser=1e12 sweep=0

* Save the channel current of every device on RBL. The model bench writes this file into
* the run folder from the column netlist that it is given.
.include rbl_devices.spice

* supplies: column and its bitline supply alone, drivers and loads apart
vcol vcol 0 {vdd}
vbit vbit 0 {vdd}
vdrv vdrv 0 {vdd}

* four reads of row 15 in consecutive cycles, then a precharge
* Only the values at time 0 matter to the DC sweep of the trip point.
vclk clkin 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0
+ 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0
+ 400n 0 400.1n {vdd})
vpre prein 0 pwl(0 {vdd*sweep} 1.5n {vdd*sweep} 1.6n 0 50n 0 50.1n {vdd} 101.5n {vdd} 101.6n 0
+ 150n 0 150.1n {vdd} 201.5n {vdd} 201.6n 0 250n 0 250.1n {vdd} 301.5n {vdd} 301.6n 0
+ 350n 0 350.1n {vdd} 401.5n {vdd} 401.6n 0)
vrev revin 0 pwl(0 {vdd*(1-sweep)} 50.2n {vdd*(1-sweep)} 50.3n 0 100.5n 0 100.6n {vdd}
+ 150.2n {vdd} 150.3n 0 200.5n 0 200.6n {vdd} 250.2n {vdd} 250.3n 0 300.5n 0 300.6n {vdd}
+ 350.2n {vdd} 350.3n 0 400.5n 0 400.6n {vdd})
vr15 r15in 0 pwl(0 0 51.5n 0 51.6n {vdd} 100n {vdd} 100.1n 0 151.5n 0 151.6n {vdd}
+ 200n {vdd} 200.1n 0 251.5n 0 251.6n {vdd} 300n {vdd} 300.1n 0 351.5n 0 351.6n {vdd}
+ 400n {vdd} 400.1n 0)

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
+ wbl wblb pre_b rev_b rbl vs q vbit vcol 0 column

* wire estimates and the other 15 columns' access gates on RWL15
crbl rbl 0 {column_wire_scale*c_rbl_wire}
cvs vs 0 {column_wire_scale*c_vs_wire}
crwl15 rwl15 0 {c_wordline_wire}
xg15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13

* Q loaded by a flip-flop D pin
xff clk q 0 0 vdrv vdrv qff sky130_fd_sc_hd__dfxtp_1

* trip point source, cut off by rser during the transient
vforce force 0 {vdd}
rforce force rbl {rser}

* row 15 holds 1, the others 0
.ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0 v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd}
.ic v(xcol.x13.q)=0 v(xcol.x13.qb)={vdd} v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd} v(xcol.x11.q)=0 v(xcol.x11.qb)={vdd}
.ic v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd} v(xcol.x9.q)=0 v(xcol.x9.qb)={vdd} v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd}
.ic v(xcol.x7.q)=0 v(xcol.x7.qb)={vdd} v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd} v(xcol.x5.q)=0 v(xcol.x5.qb)={vdd}
.ic v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd} v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd} v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd}
.ic v(xcol.x1.q)=0 v(xcol.x1.qb)={vdd} v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}

.save v(clk) v(rwl15) v(rbl) v(vs) v(q) i(vcol) i(vbit) v(vcol)

.control
set num_threads=1

* four reads and the precharge after the last
tran 20p 450n
write model_column.raw

* trip point: RBL forced through 1 ohm, header on
* Sweep down from VDD: Q rises through VDD/2 at the trip point while the pull-down is
* enabled. Once Q is high the footer switch opens and Q is held, so an upward sweep finds
* no trip point. Without noopiter, ngspice in HSPICE mode lets Q jump between its two held
* states from one sweep point to the next.
meas tran supply find v(vcol) at=1n
set volts = "$&supply"
alterparam rser=1
alterparam sweep=1
reset
option noopiter
dc vforce $volts 0 -0.001
write model_trip.raw v(rbl) v(q)
.endc
.end
