# LISRF bit column

# Keeper device below the switch: its length and how many are drawn in series
# between the switch and VDD, each with its gate on its own drain
set keeper_length 0.3
set keeper_count 1

# every view goes to build/layout, which make layout empties first
file mkdir build/layout
cd build/layout
set rows 16

snap internal
drc off

# shapes, pins and contacts
source ../../layout/procs.tcl

# ---------------------------------------------------------------- bitcell
# Rows alternate in y, so the cell's bottom edge (y = 0) holds the VS, VSS,
# VDD and WBL contacts and its top edge (y = H) the RBL, VSS, VDD and WBLB
# contacts. Each boundary contact is drawn whole in both neighbours, where
# the two copies coincide.
set cell_height 1.7
set cell_width 6.43

load bitcell
set H $cell_height

# strip centres: A pass gate and pull-down, B and C pull-ups, D pull-down
# and pass gate, E read stack
set xL 0.35
set xA 1.05
set xB 2.06
set xC 3.16
set xD 4.27
set xE 5.65
set xVDD 2.61
set xWBLB [expr {$xD - 0.23}]
set xVSSR 3.6
set xRBL $xE
set xVS 4.6
set yBand0 0.14
set yBand1 [expr {$H - 0.29}]
set yWWL 0.80
set yRWL 1.20

# diffusion
rect ndiff [expr {$xA - 0.275}] -0.125 [expr {$xA + 0.275}] 0.74
rect ndiff [expr {$xA - 0.21}] 0.74 [expr {$xA + 0.21}] [expr {$H + 0.125}]
rect pdiff [expr {$xB - 0.21}] [expr {$H - 0.575}] [expr {$xB + 0.21}] [expr {$H + 0.125}]
rect pdiff [expr {$xC - 0.21}] -0.125 [expr {$xC + 0.21}] 0.575
rect ndiff [expr {$xD - 0.21}] -0.125 [expr {$xD + 0.21}] 0.96
rect ndiff [expr {$xD - 0.275}] 0.96 [expr {$xD + 0.275}] [expr {$H + 0.125}]
rect ndiff [expr {$xE - 0.21}] -0.125 [expr {$xE + 0.21}] [expr {$H + 0.125}]
rect nwell 1.67 -0.385 3.60 [expr {$H + 0.385}]

# gates: WWL on A, q across C D E, qb across A B, WWL on D, RWL on E
rect poly [expr {$xL - 0.165}] $yBand0 [expr {$xA + 0.405}] [expr {$yBand0 + 0.15}]
polycontact $xL 0.385
rect poly 2.37 $yBand0 [expr {$xE + 0.34}] [expr {$yBand0 + 0.15}]
polycontact 2.535 0.385
rect poly [expr {$xA - 0.34}] $yBand1 2.78 [expr {$yBand1 + 0.15}]
polycontact 2.615 [expr {$H - 0.385}]
rect poly 3.50 $yBand1 [expr {$xD + 0.405}] [expr {$yBand1 + 0.15}]
polycontact 3.665 [expr {$H - 0.385}]
rect poly [expr {$xE - 0.34}] $yBand1 [expr {$xE + 0.65}] [expr {$yBand1 + 0.15}]
polycontact [expr {$xE + 0.485}] [expr {$H - 0.385}]

# diffusion contacts
foreach {type x y} [list \
        ndc $xA 0 ndc $xA [expr {$H - 0.43}] ndc $xA $H \
        pdc $xB [expr {$H - 0.43}] pdc $xB $H \
        pdc $xC 0 pdc $xC 0.43 \
        ndc $xD 0 ndc $xD 0.43 ndc $xD $H \
        ndc $xE 0 ndc $xE $H] {
    cut $type $x $y
}
tap n $xB 0
tap n $xC $H
tap p $xL $H

# substrate tap between D and E, flat so that it clears the q gate
rect psd 4.75 -0.085 5.17 0.085
cut psc 4.96 0
rect li $xD -0.085 5.125 0.085

# q: A and B drains to the gate of C, D and E
rect li [expr {$xA - 0.165}] [expr {$H - 0.515}] [expr {$xB + 0.085}] [expr {$H - 0.345}]
rect li [expr {$xB - 0.085}] 0.30 [expr {$xB + 0.085}] [expr {$H - 0.265}]
rect li [expr {$xB - 0.085}] 0.30 2.70 0.47

# qb: C and D drains to the gate of A and B
rect li [expr {$xC - 0.165}] 0.345 [expr {$xD + 0.165}] 0.515
rect li [expr {$xC - 0.085}] 0.345 [expr {$xC + 0.085}] [expr {$H - 0.30}]
rect li 2.45 [expr {$H - 0.47}] [expr {$xC + 0.085}] [expr {$H - 0.30}]

# supply, bitline and read contacts on both edges
foreach x [list $xA $xD $xE] {
    lipad $x 0
    lipad $x $H
}
rect li [expr {$xB - 0.165}] -0.085 [expr {$xC + 0.165}] 0.085
rect li [expr {$xB - 0.165}] [expr {$H - 0.085}] [expr {$xC + 0.165}] [expr {$H + 0.085}]
rect li [expr {$xL - 0.165}] [expr {$H - 0.085}] [expr {$xA + 0.165}] [expr {$H + 0.085}]
rect li [expr {$xVSSR - 0.085}] -0.085 $xD 0.085
foreach {x y} [list $xA 0 $xVDD 0 $xVSSR 0 $xE 0 $xL $H $xVDD $H $xD $H $xE $H] {
    mcon_at $x $y
}
foreach {x y} [list $xA 0 $xVDD 0 $xVSSR 0 $xVS 0 $xL $H $xVDD $H $xWBLB $H $xRBL $H] {
    via_at $x $y
}
rect m1 [expr {$xVS - 0.16}] -0.16 [expr {$xE + 0.16}] 0.16
rect m1 [expr {$xWBLB - 0.16}] [expr {$H - 0.16}] [expr {$xD + 0.16}] [expr {$H + 0.16}]
rect m1 [expr {$xRBL - 0.16}] [expr {$H - 0.16}] [expr {$xE + 0.16}] [expr {$H + 0.16}]

# wordlines on met1, picked up from the gate contacts through li
rect li [expr {$xL - 0.085}] 0.22 [expr {$xL + 0.085}] [expr {$yWWL + 0.085}]
rect li 3.58 [expr {$yWWL - 0.085}] 3.75 [expr {$H - 0.22}]
rect li [expr {$xE + 0.40}] [expr {$yRWL - 0.085}] [expr {$xE + 0.57}] [expr {$H - 0.22}]
foreach {x y} [list $xL $yWWL 3.665 $yWWL [expr {$xE + 0.485}] $yRWL] {
    cut mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
rect m1 0 [expr {$yWWL - 0.07}] $cell_width [expr {$yWWL + 0.07}]
rect m1 0 [expr {$yRWL - 0.07}] $cell_width [expr {$yRWL + 0.07}]

# vertical met2 tracks at minimum width except VDD and the left VSS. RBL
# lands straight on its contacts, away from the wordline pick-ups, and has
# the next column's VSS on its right, because every fF on it costs about 3 fJ
# a read.
foreach {x half} [list $xL 0.13 $xA 0.07 $xVDD 0.13 $xWBLB 0.07 $xVSSR 0.07 $xRBL 0.07 $xVS 0.07] {
    rect m2 [expr {$x - $half}] -0.16 [expr {$x + $half}] [expr {$H + 0.16}]
}

# inner nets named for the benches' probes
pin q li $xB [expr {$H - 0.43}]
pin qb li $xC 0.43

save bitcell

# ---------------------------------------------------------------- periphery
# The precharge and restore sit right under row 0, so RBL stays short, and
# the footer under them at the end of VS. The restore's inverter and the
# footer's switch fill the corner left of the footer. Both groups are drawn in
# their own local y and shifted by dy.
set dyLogic 2.75
set dyFooter -3.0

# ---------------------------------------------------------------- footer
# Diode-connected nfet_01v8_lvt, four fingers of 4 um, drains and gates on VS
# and sources on FOOT. The switch sits at the diode's lower left, its drain
# joined on li to the diode's first source.
load footer
set dy $dyFooter
set footer_finger 4.0
set footer_top -0.9
set footer_bottom [expr {$footer_top - $footer_finger}]
set footer_contacts {2.795 3.575 4.355 5.135 5.915}
set footer_gates {3.185 3.965 4.745 5.525}
set footer_rows {}
for {set y -1.045} {$y > $footer_bottom + 0.145} {set y [expr {$y - 0.34}]} {
    lappend footer_rows $y
}
set footer_last_row [lindex $footer_rows end]
set footer_tap_y [expr {$footer_bottom - 0.52}]

rect ndiff 2.65 $footer_bottom 6.06 $footer_top
foreach x $footer_gates {
    rect poly [expr {$x - 0.25}] [expr {$footer_bottom - 0.13}] [expr {$x + 0.25}] -0.41
    rect nfetlvt [expr {$x - 0.25}] $footer_bottom [expr {$x + 0.25}] $footer_top
}
rect poly 2.935 -0.74 5.775 -0.41
foreach x $footer_contacts {
    foreach y $footer_rows {
        cut ndc $x $y
    }
}
foreach x {3.575 5.135} {
    cut pc $x -0.575
    rect li [expr {$x - 0.085}] [expr {$footer_bottom - 0.01}] [expr {$x + 0.085}] -0.41
}
foreach x {2.795 4.355 5.915} {
    rect li [expr {$x - 0.085}] [expr {$footer_bottom - 0.01}] [expr {$x + 0.085}] -0.88
}
tap p 2.795 $footer_tap_y

# switch on Q_B: VSS on the left, FOOT on the right, gate picked up below
rect ndiff 1.64 -2.72 2.36 -2.3
rect poly 1.925 -2.975 2.075 -2.17
rect poly 1.2 -2.975 2.075 -2.825
polycontact 1.365 -2.9
lipad 1.365 -2.9
foreach x {1.785 2.215} {
    cut ndc $x -2.51
    rect li [expr {$x - 0.085}] -2.675 [expr {$x + 0.085}] -2.345
}
rect li 2.13 -2.595 2.88 -2.425
set dy 0
set yFooterFoot [expr {$footer_last_row + $dyFooter}]
set yFooterVss [expr {$footer_tap_y + $dyFooter}]
save footer

# ---------------------------------------------------------------- precharge
# Precharge, keeper switch and keeper devices share one vertical strip: VDD,
# PRE_B gate, RBL, KEEP_B gate, kn, keeper gates, VDD. PRE_B is picked up on
# the left of the strip and KEEP_B on the right. Each keeper device has its
# gate on its own drain: li runs from the contact above the gate, over the
# gate, to a poly contact on the left.
load precharge
set dy $dyLogic
set xK 0.85
set yPrechargeGate -4.535
set ySwitchGate -5.155

# keeper devices below both gates, each with a contacted node above it
set keeper_gates {}
set y [expr {min($yPrechargeGate, $ySwitchGate) - 0.075}]
for {set i 0} {$i < $keeper_count} {incr i} {
    set top [expr {$y - 0.4}]
    lappend keeper_gates [expr {$y - 0.2}] [expr {$top - $keeper_length}] $top
    set y [expr {$top - $keeper_length}]
}
set yKeeperTop [lindex $keeper_gates 2]
set yKeeperVdd [expr {$y - 0.235}]

rect pdiff [expr {$xK - 0.21}] [expr {$yKeeperVdd - 0.145}] [expr {$xK + 0.21}] -4.08
rect poly 0.155 [expr {$yPrechargeGate - 0.075}] [expr {$xK + 0.34}] [expr {$yPrechargeGate + 0.075}]
polycontact 0.32 $yPrechargeGate
rect li 0.235 [expr {$yPrechargeGate - 0.165}] 0.405 -3.095
rect poly [expr {$xK - 0.34}] [expr {$ySwitchGate - 0.075}] 1.52 [expr {$ySwitchGate + 0.075}]
rect poly 1.25 [expr {$ySwitchGate - 0.165}] 1.52 [expr {$ySwitchGate + 0.165}]
cut pc 1.385 $ySwitchGate
rect li 1.30 -5.905 1.47 [expr {$ySwitchGate + 0.165}]
foreach {node bottom top} $keeper_gates {
    set gate [expr {($bottom + $top) / 2.0}]
    rect poly 0.155 $bottom [expr {$xK + 0.34}] $top
    rect poly 0.155 [expr {$gate - 0.135}] 0.485 [expr {$gate + 0.135}]
    cut pc 0.32 $gate
    cut pdc $xK $node
    lipad $xK $node
    rect li [expr {$xK - 0.085}] [expr {$gate - 0.085}] [expr {$xK + 0.085}] $node
    rect li 0.155 [expr {$gate - 0.085}] [expr {$xK + 0.085}] [expr {$gate + 0.085}]
}
cut pdc $xK -4.225
cut pdc $xK -4.845
cut pdc $xK $yKeeperVdd
foreach y [list -4.225 -4.845 $yKeeperVdd] {
    lipad $xK $y
}
pin kn li $xK [lindex $keeper_gates 0]
set dy 0
save precharge

# ---------------------------------------------------------------- sense_restore
# Header and lvt pull-up in one strip, the well tap above the header. The
# nfet strip beside it holds the reset on the header's gate, from VSS to FOOT.
# The pull-down and the always-on device under it share a second nfet strip
# right of the FOOT line, which leaves the column's height as it was. The
# inverter hangs from the Q line, its pfet in the keeper's well.
load sense_restore
set dy $dyLogic
set xS 2.3
set xN 3.8
rect pdiff [expr {$xS - 0.21}] -4.885 [expr {$xS + 0.21}] -4.08
rect pdiff [expr {$xS - 0.21}] -5.89 [expr {$xS + 0.21}] -4.885
rect poly [expr {$xS - 0.55}] -4.61 [expr {$xN + 0.34}] -4.46
rect poly 2.88 -4.56 3.21 -4.29
cut pc 3.045 -4.425
rect poly [expr {$xS - 0.38}] -5.51 3.46 -5.16
rect pfetlvt [expr {$xS - 0.21}] -5.51 [expr {$xS + 0.21}] -5.16
cut pc 3.075 -5.335
cut pdc $xS -4.225
cut pdc $xS -5.745
lipad $xS -4.225
rect nsd [expr {$xS - 0.21}] -4.08 [expr {$xS + 0.21}] -3.67
cut nsc $xS -3.875
lipad $xS -3.875
rect li [expr {$xS - 0.085}] -4.31 [expr {$xS + 0.085}] -3.79
rect li 2.96 -4.59 3.13 -3.495
rect li 2.91 -5.42 3.24 -5.25
rect li 2.99 -5.42 3.16 -4.76
rect li 1.30 -5.905 3.36 -5.66

# reset strip: VSS with its substrate tap, REV_B, FOOT
rect ndiff [expr {$xN - 0.21}] -5.245 [expr {$xN + 0.21}] -4.08
rect psd [expr {$xN - 0.21}] -4.08 [expr {$xN + 0.21}] -3.67
cut psc $xN -3.875
foreach y {-3.875 -4.225 -5.1} {
    lipad $xN $y
}
foreach y {-4.225 -5.1} {
    cut ndc $xN $y
}
rect li [expr {$xN - 0.085}] -4.31 [expr {$xN + 0.085}] -3.79

# pull-down strip: FOOT, VDD gate 1 um long, down, RBL, Q. The VDD gate's
# tie sits right of the RBL track, not under it.
set xM 4.9
set xVddTie 6.1
set xRblTie 5.405
rect ndiff [expr {$xM - 0.21}] -5.925 [expr {$xM + 0.21}] -3.995
rect poly [expr {$xM - 0.34}] -5.28 [expr {$xM + 0.34}] -4.28
rect poly [expr {$xM + 0.34}] -4.55 [expr {$xVddTie + 0.165}] -4.28
cut pc $xVddTie -4.415
rect li [expr {$xVddTie - 0.085}] -4.58 [expr {$xVddTie + 0.085}] -4.25
rect poly [expr {$xM - 0.34}] -5.64 [expr {$xRblTie + 0.165}] -5.49
rect poly [expr {$xRblTie - 0.165}] -5.76 [expr {$xRblTie + 0.165}] -5.49
cut pc $xRblTie -5.625
rect li [expr {$xRblTie - 0.085}] -5.79 [expr {$xRblTie + 0.085}] -4.76
foreach y {-4.14 -5.78} {
    cut ndc $xM $y
    lipad $xM $y
}
pin down ndiff $xM -5.385

# inverter: pfet Q_B and VDD, nfet Q_B and VSS, one gate from the Q line
rect pdiff 1.33 -6.60 2.05 -6.18
rect ndiff 1.64 -7.54 2.36 -7.12
polycontact 1.69 -5.86
lipad 1.69 -5.86
rect poly 1.615 -6.87 1.765 -5.86
rect poly 1.615 -6.87 2.075 -6.72
rect poly 1.925 -7.67 2.075 -6.72
foreach {type x y} {pdc 1.475 -6.39 pdc 1.905 -6.39 ndc 1.785 -7.33 ndc 2.215 -7.33} {
    cut $type $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
pin h pdiff $xS -4.885
set dy 0
save sense_restore

# ---------------------------------------------------------------- column
load column
set column_top [expr {$rows * $H}]

# bitcells, mirrored in pairs, row 0 next to the periphery
for {set i 0} {$i < $rows} {incr i} {
    if {$i % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [expr {$i * $H}]um
    } else {
        getcell bitcell v child 0 0 parent 0 [expr {($i + 1) * $H}]um
    }
    identify x$i
}
foreach {cell name} {precharge xpre footer xfoot sense_restore xsense} {
    getcell $cell child 0 0 parent 0 0
    identify $name
}

# Wells of the precharge and restore, joined to the array's well. The
# keeper's own well stops at x = 1.3 so that the inverter's nfet and the
# switch still clear it when keeper_count grows.
rect nwell 0.3 [expr {-5.89 - 0.18 + $dyLogic}] 3.0 -0.5
rect nwell 1.67 -0.5 3.0 -0.3
rect nwell 0.3 [expr {-6.60 - 0.18 + $dyLogic}] 2.23 -3.0
rect nwell 0.3 [expr {$yKeeperVdd + $dyLogic - 0.41}] 1.3 -0.5

# the rest of the periphery routing is drawn in the local y of the logic
set dy $dyLogic

# PRE_B crosses the column on met1 and REV_B on met3, kept apart because
# the two switch in opposite directions at both clock edges, which charges
# any coupling between them through twice the swing in all 16 columns.
rect m1 0 -3.25 $cell_width -3.11
cut mcon 0.32 -3.18
rect m1 0.175 -3.295 0.465 -3.065
rect m3 0 -3.73 $cell_width -3.43
mcon_at 3.045 -3.58
via_at 3.045 -3.58
via2_at 3.045 -3.58

# VDDB to the precharge source, VDD to the restore header
set xVDDB 1.05
rect m1 0.69 -4.385 [expr {$xVDDB + 0.16}] -4.065
cut mcon $xK -4.225
via_at $xVDDB -4.225
rect m1 1.36 -4.385 2.77 -4.065
cut mcon $xS -4.225
via_at $xVDD -4.225

# RBL from its track to the precharge drain and both restore gates
rect m1 $xK -4.915 $xRBL -4.775
mcon_at $xK -4.845
mcon_at 3.075 -4.845
mcon_at $xRblTie -4.845
via_at $xRBL -4.845

# VSS to the reset strip
mcon_at $xN -4.225
via_at $xVSSR -4.225

# FOOT from both strips down to the diode's middle source
rect li [expr {$xN - 0.165}] -5.185 4.44 -5.015
rect li 4.27 -4.225 $xM -4.055
rect li 4.27 -6.65 4.44 -4.055

# Q on met1 from the pull-up across the FOOT line to the pull-down
set xQ 3.2
mcon_at $xQ -5.78
cut mcon $xM -5.78
rect m1 $xQ -5.895 [expr {$xM + 0.145}] -5.665

# VDD to the always-on gate, on li from the header's well tap over both strips
rect li [expr {$xS - 0.085}] -3.79 [expr {$xS + 0.085}] -3.135
rect li [expr {$xS - 0.085}] -3.305 [expr {$xVddTie + 0.085}] -3.135
rect li [expr {$xVddTie - 0.085}] -4.25 [expr {$xVddTie + 0.085}] -3.135

# VDD to the inverter's pfet
mcon_at 1.905 -6.39
rect m1 1.745 -6.55 2.77 -6.23
via_at $xVDD -6.39
set yVddEnd -6.39

# Q_B from the inverter to the footer switch's gate
rect li 1.36 -8.735 1.53 -6.225
rect li 1.36 -7.495 1.87 -7.165

# well taps along the keeper, each strapped to the VDD track
set yTap [expr {$yKeeperTop - 1.0}]
while {$yTap > $yKeeperVdd + 1.0} {
    tap n 1.6 $yTap
    mcon_at 1.6 $yTap
    rect m1 1.6 [expr {$yTap - 0.16}] $xVDD [expr {$yTap + 0.16}]
    via_at $xVDD $yTap
    set yVddEnd [expr {min($yVddEnd, $yTap)}]
    set yTap [expr {$yTap - 8.0}]
}

# keeper source on VDDB
rect m1 0.69 [expr {$yKeeperVdd - 0.16}] [expr {$xVDDB + 0.16}] [expr {$yKeeperVdd + 0.16}]
cut mcon $xK $yKeeperVdd
via_at $xVDDB $yKeeperVdd

# VDDB track between the keeper and precharge sources, below the end of WBL
rect m2 [expr {$xVDDB - 0.13}] [expr {$yKeeperVdd - 0.16}] [expr {$xVDDB + 0.13}] -4.065
set dy 0

# VS: footer drains and gates to the VS track
set yFooterVs [expr {-0.575 + $dyFooter}]
rect m1 3.415 [expr {$yFooterVs - 0.16}] 5.295 [expr {$yFooterVs + 0.16}]
cut mcon 3.575 $yFooterVs
cut mcon 5.135 $yFooterVs
via_at $xVS $yFooterVs

# FOOT: the diode's sources joined under the footer
rect m1 2.635 [expr {$yFooterFoot - 0.16}] 6.075 [expr {$yFooterFoot + 0.16}]
foreach x {2.795 4.355 5.915} {
    cut mcon $x $yFooterFoot
}

# VSS: inverter nfet and switch sources, down to the bar on the footer's tap
mcon_at 2.215 -4.58
mcon_at 1.785 -5.51
rect m1 2.055 $yFooterVss 2.375 -4.42
rect m1 1.625 -5.67 2.375 -5.35

# VSS on the footer's tap, joining both VSS tracks
rect m1 0.19 [expr {$yFooterVss - 0.16}] 3.73 [expr {$yFooterVss + 0.16}]
mcon_at 2.795 $yFooterVss
via_at $xL $yFooterVss
via_at $xVSSR $yFooterVss

# tracks into the periphery
rect m2 [expr {$xL - 0.13}] [expr {$yFooterVss - 0.16}] [expr {$xL + 0.13}] 0
rect m2 [expr {$xVDD - 0.13}] [expr {$yVddEnd + $dyLogic - 0.16}] [expr {$xVDD + 0.13}] 0
rect m2 [expr {$xVSSR - 0.13}] [expr {$yFooterVss - 0.16}] [expr {$xVSSR + 0.13}] 0
rect m2 [expr {$xRBL - 0.07}] [expr {-4.845 + $dyLogic}] [expr {$xRBL + 0.07}] 0
rect m2 [expr {$xVS - 0.07}] $yFooterVs [expr {$xVS + 0.07}] 0

# inner nets named for the benches' probes
pin q_b li 1.445 -4.9
pin foot m1 3.95 $yFooterFoot

# ports
for {set i 0} {$i < $rows} {incr i} {
    if {$i % 2 == 0} {
        set yw [expr {$i * $H + $yWWL}]
        set yr [expr {$i * $H + $yRWL}]
    } else {
        set yw [expr {($i + 1) * $H - $yWWL}]
        set yr [expr {($i + 1) * $H - $yRWL}]
    }
    pin WWL$i m1 0.1 $yw
    pin RWL$i m1 0.1 $yr
}
pin WBL m2 $xA [expr {$column_top - 0.3}]
pin WBLB m2 $xWBLB [expr {$column_top - 0.3}]
pin RBL m2 $xRBL -0.8
pin VS m2 $xVS -0.8
pin PRE_B m1 0.1 [expr {-3.18 + $dyLogic}]
pin REV_B m3 0.2 [expr {-3.58 + $dyLogic}]
pin Q m1 $xQ [expr {-5.78 + $dyLogic}]
pin VDDB m2 $xVDDB [expr {-4.6 + $dyLogic}]
pin VDD m2 $xVDD -0.8
pin VSS m2 $xL -0.8
set port_order {}
for {set i 0} {$i < $rows} {incr i} {lappend port_order RWL$i}
for {set i 0} {$i < $rows} {incr i} {lappend port_order WWL$i}
lappend port_order WBL WBLB PRE_B REV_B RBL VS Q VDDB VDD VSS
make_ports $port_order

# check, write and report
set errors [check_drc column]
lassign [bounding_box] width height
puts [format "bitcell area: %.3f um2 (pitch %.2f um by %.2f um)" [expr {$cell_width * $H}] $cell_width $H]
puts [format "column area: %.2f um2 (bounding box %.3f um by %.3f um)" [expr {$width * $height}] $width $height]
write_views column $errors
