* LISRF two-read model characterisation, restore trip points

.include $ROOT/netlist/loads.spice
.include $ROOT/netlist/loads2r.spice

* supplies
vcol vcol 0 {vdd}
vdrv vdrv 0 {vdd}

* precharge off, no row read, headers off for the first 5 ns and on after
* With the headers off the footers are grounded, so the operating point holds both Q low, as
* the read cycle does before it evaluates.
vpre pre_b 0 {vdd}
vrev rev_b 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vclk clk 0 {vdd}
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* column under test
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b rev_b rev_b rbla vsa qa rblb vsb qb vcol vcol vcol 0 column2r

* column wire estimates and bitline couplings, as the access bench has them
crbla rbla 0 {c_rbl_wire2r}
crblb rblb 0 {c_rbl_wire2r}
cvsa vsa 0 {c_vs_wire2r}
cvsb vsb 0 {c_vs_wire2r}
cwbl wbl 0 {c_wbl_wire2r}
cwblb wblb 0 {c_wbl_wire2r}
ccouple_a_vs rbla vsa {c_rbl_couple}
ccouple_b_vs rblb vsb {c_rbl_couple}
ccouple_a_track rbla 0 {c_rbl_couple}
ccouple_b_track rblb 0 {c_rbl_couple}
ccouple_ab rbla rblb {c_rbl_couple}

* both outputs loaded by a flip-flop D pin
xff_a clk qa 0 0 vdrv vdrv qff_a sky130_fd_sc_hd__dfxtp_1
xff_b clk qb 0 0 vdrv vdrv qff_b sky130_fd_sc_hd__dfxtp_1

* both bitlines forced through 1 ohm and ramped from VDD to 0.3 V over 10 us
* Q rises through VDD/2 at the trip point while the pull-down is enabled. Once Q is high the
* footer switch opens and Q is held, so the ramp runs downwards only. The slow ramp stands in
* for a DC sweep, whose every point would be a gmin-stepping operating point under noopiter.
vforce force 0 pwl(0 {vdd} 10n {vdd} 10010n 0.3)
rforce_a force rbla 1
rforce_b force rblb 1

* row 15 holds 1, the others 0
.ic v(xcol.x15.q)={vdd} v(xcol.x15.qb)=0
.ic v(xcol.x14.q)=0 v(xcol.x14.qb)={vdd} v(xcol.x13.q)=0 v(xcol.x13.qb)={vdd}
.ic v(xcol.x12.q)=0 v(xcol.x12.qb)={vdd} v(xcol.x11.q)=0 v(xcol.x11.qb)={vdd}
.ic v(xcol.x10.q)=0 v(xcol.x10.qb)={vdd} v(xcol.x9.q)=0 v(xcol.x9.qb)={vdd}
.ic v(xcol.x8.q)=0 v(xcol.x8.qb)={vdd} v(xcol.x7.q)=0 v(xcol.x7.qb)={vdd}
.ic v(xcol.x6.q)=0 v(xcol.x6.qb)={vdd} v(xcol.x5.q)=0 v(xcol.x5.qb)={vdd}
.ic v(xcol.x4.q)=0 v(xcol.x4.qb)={vdd} v(xcol.x3.q)=0 v(xcol.x3.qb)={vdd}
.ic v(xcol.x2.q)=0 v(xcol.x2.qb)={vdd} v(xcol.x1.q)=0 v(xcol.x1.qb)={vdd}
.ic v(xcol.x0.q)=0 v(xcol.x0.qb)={vdd}

.control
set num_threads=1
save force qa qb
tran 5n 10010n 0 10n
write model2r_trip.raw force qa qb
.endc
.end
