* LISRF two-read column noise margin

.include $ROOT/netlist/loads.spice
.include $ROOT/netlist/loads2r.spice
.param level=0

* supplies
vcol vcol 0 {vdd}
vdrv vdrv 0 {vdd}

* one precharge and a 50 ns evaluation, port A on row 15 and port B on row 14
vclk clkin 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vpre prein 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 50n 0 50.1n {vdd})
vrev revin 0 pwl(0 {vdd} 50.2n {vdd} 50.3n 0)
vread readin 0 pwl(0 0 51.5n 0 51.6n {vdd})

* drivers
xbclk clkin 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpre prein 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__buf_2
xbrev_a revin 0 0 vdrv vdrv rev_ba sky130_fd_sc_hd__buf_2
xbrev_b revin 0 0 vdrv vdrv rev_bb sky130_fd_sc_hd__buf_2
xba15 readin 0 0 vdrv vdrv rwla15 sky130_fd_sc_hd__buf_4
xbb14 readin 0 0 vdrv vdrv rwlb14 sky130_fd_sc_hd__buf_4
xbidle 0 0 0 vdrv vdrv rwlidle sky130_fd_sc_hd__buf_2
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* DC level on port A's 15 unselected read wordlines
vlevel rwlnoise 0 {level}

* column under test
* Port B is the mirror of port A in the column netlist, so port A alone is taken, with port B
* discharging its bitline in the same cycle.
xcol rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwla15
+ rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlidle rwlb14 rwlidle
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

* wordline wires and the other 15 columns' access gates on both selected wordlines
crwla15 rwla15 0 {c_wordline_wire2r}
crwlb14 rwlb14 0 {c_wordline_wire2r}
xga15 0 rwla15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13
xgb14 0 rwlb14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13

* both outputs loaded by a flip-flop D pin
xff_a clk qa 0 0 vdrv vdrv qff_a sky130_fd_sc_hd__dfxtp_1
xff_b clk qb 0 0 vdrv vdrv qff_b sky130_fd_sc_hd__dfxtp_1

* row 15 holds 0, the other rows 1
.ic v(xcol.x15.q)=0 v(xcol.x15.qb)={vdd}
.ic v(xcol.x14.q)={vdd} v(xcol.x14.qb)=0 v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0 v(xcol.x12.q)={vdd} v(xcol.x12.qb)=0
.ic v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0 v(xcol.x10.q)={vdd} v(xcol.x10.qb)=0 v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0
.ic v(xcol.x8.q)={vdd} v(xcol.x8.qb)=0 v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0 v(xcol.x6.q)={vdd} v(xcol.x6.qb)=0
.ic v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0 v(xcol.x4.q)={vdd} v(xcol.x4.qb)=0 v(xcol.x3.q)={vdd} v(xcol.x3.qb)=0
.ic v(xcol.x2.q)={vdd} v(xcol.x2.qb)=0 v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0 v(xcol.x0.q)={vdd} v(xcol.x0.qb)=0

.control
set num_threads=1
save qa qb vcol

* level 0 first; a Q that rises there leaves no margin
* Port B must read its 1, or its bitline never fell beside port A and the run is void.
tran 50p 100n
meas tran supply find v(vcol) at=1n
meas tran q_peak max v(qa) from=50n to=100n
meas tran qb_rise when v(qb)=0.5*supply rise=1 from=50n
let qb_rise_ns=(qb_rise-50e-9)*1e9
print qb_rise_ns
set volts = "$&supply"
set peak = "$&q_peak"
setplot const
let half=$volts/2
let low=0
let high=$volts
if $peak > half
  let high=0
end

* bisect the level, ten steps up to VDD
let step=0
while step < 10
  let mid=(low+high)/2
  alterparam level=$&mid
  reset
  tran 50p 100n
  meas tran q_peak max v(qa) from=50n to=100n
  set peak = "$&q_peak"
  setplot const
  if $peak < half
    let low=mid
  else
    let high=mid
  end
  let step=step+1
end
let margin_mv=low*1000
print margin_mv
.endc
.end
