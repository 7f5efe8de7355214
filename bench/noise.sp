* LISRF column noise margin

.include $ROOT/netlist/loads.spice
.param level=0

* supplies
vcol vcol 0 {vdd}
vdrv vdrv 0 {vdd}

* one precharge and a 50 ns evaluation of row 15
vclk clkin 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vpre prein 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 50n 0 50.1n {vdd})
vrev revin 0 pwl(0 {vdd} 50.2n {vdd} 50.3n 0)
vr15 r15in 0 pwl(0 0 51.5n 0 51.6n {vdd})

* drivers
xbclk clkin 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpre prein 0 0 vdrv vdrv pre_b sky130_fd_sc_hd__buf_2
xbrev revin 0 0 vdrv vdrv rev_b sky130_fd_sc_hd__buf_2
xb15 r15in 0 0 vdrv vdrv rwl15 sky130_fd_sc_hd__buf_4
vwbl wbl 0 0
vwblb wblb 0 {vdd}

* DC level on the 15 unselected read wordlines
vlevel rwlnoise 0 {level}

* column under test
xcol rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwlnoise rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b rev_b rbl vs q vcol vcol 0 column

* wire estimates and the other 15 columns' access gates on RWL15
crbl rbl 0 {column_wire_scale*c_rbl_wire}
cvs vs 0 {column_wire_scale*c_vs_wire}
crwl15 rwl15 0 {c_wordline_wire}
xg15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=15 ad=0.9135 as=0.9135 pd=11.13 ps=11.13

* Q loaded by a flip-flop D pin
xff clk q 0 0 vdrv vdrv qff sky130_fd_sc_hd__dfxtp_1

* row 15 holds 0, the other rows 1
.ic v(xcol.x15.q)=0 v(xcol.x15.qb)={vdd}
.ic v(xcol.x14.q)={vdd} v(xcol.x14.qb)=0 v(xcol.x13.q)={vdd} v(xcol.x13.qb)=0 v(xcol.x12.q)={vdd} v(xcol.x12.qb)=0
.ic v(xcol.x11.q)={vdd} v(xcol.x11.qb)=0 v(xcol.x10.q)={vdd} v(xcol.x10.qb)=0 v(xcol.x9.q)={vdd} v(xcol.x9.qb)=0
.ic v(xcol.x8.q)={vdd} v(xcol.x8.qb)=0 v(xcol.x7.q)={vdd} v(xcol.x7.qb)=0 v(xcol.x6.q)={vdd} v(xcol.x6.qb)=0
.ic v(xcol.x5.q)={vdd} v(xcol.x5.qb)=0 v(xcol.x4.q)={vdd} v(xcol.x4.qb)=0 v(xcol.x3.q)={vdd} v(xcol.x3.qb)=0
.ic v(xcol.x2.q)={vdd} v(xcol.x2.qb)=0 v(xcol.x1.q)={vdd} v(xcol.x1.qb)=0 v(xcol.x0.q)={vdd} v(xcol.x0.qb)=0

.control
set num_threads=1
save q rbl vs vcol

* level 0 first; a Q that rises there leaves no margin
tran 50p 100n
meas tran supply find v(vcol) at=1n
meas tran q_peak max v(q) from=50n to=100n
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
  meas tran q_peak max v(q) from=50n to=100n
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
