# LISRF row decoder

# every view goes to build/layout, which make layout empties first
file mkdir build/layout
cd build/layout
set rows 16
set H 1.7

snap internal
drc off

# shapes, pins and contacts
source ../../layout/procs.tcl

# Row of diffusion contacts across a strip, each with its li pad
proc contacts {type x1 x2 y} {
    set count [expr {max(1, int(floor(($x2 - $x1 - 0.12 + 0.17) / 0.34)))}]
    set span [expr {$count * 0.34 - 0.17}]
    set x [expr {($x1 + $x2 - $span) / 2.0 + 0.085}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        cut $type $x $y
        lappend centres $x
        set x [expr {$x + 0.34}]
    }
    rect li [expr {[lindex $centres 0] - 0.165}] [expr {$y - 0.085}] \
        [expr {[lindex $centres end] + 0.165}] [expr {$y + 0.085}]
    return $centres
}

# met1 to met2 via between a horizontal stub and a vertical track, its
# landings long along each wire so that vias on neighbouring tracks clear
proc stub_via {x y} {
    cut via $x $y 0.26
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# li to met1 contacts at 0.4 um pitch, centred between x1 and x2
proc mcons {x1 x2 y} {
    set count [expr {int(floor(($x2 - $x1) / 0.4)) + 1}]
    set x [expr {($x1 + $x2 - ($count - 1) * 0.4) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        cut mcon $x $y
        set x [expr {$x + 0.4}]
    }
}

# ---------------------------------------------------------------- slice
# One wordline slice, drawn for an even row and mirrored for an odd one.
# Diffusion strips run vertically and gates horizontally, so a device's
# width is across x. Source contacts sit on the row edges (y = 0 and y = H),
# where the mirrored neighbour draws the same contact. From the left: the
# track bundle, the NOR3's input pads, the NOR3 pfet and nfet strips, the
# first inverter's nfet and pfet, the last inverter's pfet and nfet, and the
# wordline bar on the edge that faces the array.
load row_decoder_slice

# tracks: PRE1_0..3, PRE0_0..3, GATE_B
set track_pitch 0.4
set track_first 0.25
proc track_x {k} {
    return [expr {$::track_first + $k * $::track_pitch}]
}
set xGateTrack [track_x 8]

# NOR3 gate lines from the top: PRE0 (first, at VDD), PRE1, GATE_B (next to
# the output)
set yFirst 1.46
set ySecond 1.03
set yLate 0.60
set xPadSecond 4.0
set xPad 4.54

# strips (left, right)
set norP {5.10 5.94}
set norN {6.46 6.88}
set firstN {7.87 8.37}
set firstP {8.89 9.31}
set lastP {10.27 11.77}
set lastN {12.29 13.04}
set slice_width 13.75
set xFirstJoin 7.57
set xLastJoin 9.9
set xTapNor 4.56
set xTapSub 7.39
set xTapWell 9.79
set xTapEdge 13.52

proc mid {strip} {
    return [expr {([lindex $strip 0] + [lindex $strip 1]) / 2.0}]
}
set xNorN [mid $norN]

# NOR3 pfet stack: VDD on the top edge, three series gates, output at the bottom
rect pdiff [lindex $norP 0] 0.215 [lindex $norP 1] [expr {$H + 0.125}]
set norVdd [contacts pdc [lindex $norP 0] [lindex $norP 1] $H]
set norOut [contacts pdc [lindex $norP 0] [lindex $norP 1] 0.36]

# NOR3 nfets: VSS, first, out, second, VSS, late, out from the top
rect ndiff [lindex $norN 0] 0.24 [lindex $norN 1] [expr {$H + 0.125}]
foreach y {1.7 1.245 0.815 0.385} {
    cut ndc $xNorN $y
}
foreach y {1.7 0.815} {
    rect li [expr {$xNorN - 0.085}] [expr {$y - 0.165}] [expr {$xNorN + 0.085}] [expr {$y + 0.165}]
}

# NOR3 gate lines: 0.2 um over the pfets, 0.15 um elsewhere
foreach {y x} [list $yFirst $xPad $ySecond $xPadSecond $yLate $xPad] {
    rect poly [expr {$x - 0.075}] [expr {$y - 0.075}] [expr {[lindex $norN 1] + 0.13}] [expr {$y + 0.075}]
    rect poly [expr {[lindex $norP 0] - 0.13}] [expr {$y - 0.1}] [expr {[lindex $norP 1] + 0.13}] [expr {$y + 0.1}]
    polycontact $x $y
    lipad $x $y
    cut mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# input stubs on met1: PRE0 across its tracks, PRE1 across all, GATE_B to its track
rect m1 [expr {[track_x 4] - 0.16}] [expr {$yFirst - 0.07}] $xPad [expr {$yFirst + 0.07}]
rect m1 [expr {[track_x 0] - 0.16}] [expr {$ySecond - 0.07}] $xPadSecond [expr {$ySecond + 0.07}]
rect m1 $xGateTrack [expr {$yLate - 0.07}] $xPad [expr {$yLate + 0.07}]
via_at $xGateTrack $yLate
rect m2 [expr {$xGateTrack - 0.07}] -0.16 [expr {$xGateTrack + 0.07}] [expr {$H + 0.16}]

# SEL: both output contacts of the nfets and the pfet stack's output, on li
rect li [expr {[lindex $norOut 0] - 0.085}] 0.275 [expr {$xNorN + 0.425}] 0.47
rect li [expr {$xNorN - 0.165}] 1.16 [expr {$xNorN + 0.425}] 1.33
rect li [expr {$xNorN + 0.255}] 0.275 [expr {$xNorN + 0.425}] 1.33
rect li [expr {$xNorN + 0.255}] 0.765 [expr {$xFirstJoin + 0.165}] 0.935

# inverter strips, two fingers each with the drain in the middle
foreach {strip diff} [list $firstN ndiff $firstP pdiff $lastP pdiff $lastN ndiff] {
    rect $diff [lindex $strip 0] -0.125 [lindex $strip 1] [expr {$H + 0.125}]
}

# first inverter
set firstNBottom [contacts ndc {*}$firstN 0]
contacts ndc {*}$firstN $H
set firstNDrain [contacts ndc {*}$firstN 0.85]
set firstPBottom [contacts pdc {*}$firstP 0]
contacts pdc {*}$firstP $H
contacts pdc {*}$firstP 0.85
set gap [expr {([lindex $firstN 1] + [lindex $firstP 0]) / 2.0}]
foreach y {0.425 1.275} {
    rect poly [expr {$xFirstJoin - 0.075}] [expr {$y - 0.075}] [expr {[lindex $firstP 1] + 0.13}] [expr {$y + 0.075}]
    rect poly $gap [expr {$y - 0.1}] [expr {[lindex $firstP 1] + 0.13}] [expr {$y + 0.1}]
}
rect poly [expr {$xFirstJoin - 0.075}] 0.35 [expr {$xFirstJoin + 0.075}] 1.35
polycontact $xFirstJoin 0.85
lipad $xFirstJoin 0.85

# WLB from both drains to the last inverter's gate
rect li [expr {[lindex $firstNDrain 0] - 0.085}] 0.765 [expr {$xLastJoin + 0.165}] 0.935
lipad $xLastJoin 0.85

# last inverter: pfet 2 x 1.5 um, nfet 2 x 0.75 um
set lastPBottom [contacts pdc {*}$lastP 0]
contacts pdc {*}$lastP $H
set lastPDrain [contacts pdc {*}$lastP 0.85]
set lastNBottom [contacts ndc {*}$lastN 0]
contacts ndc {*}$lastN $H
contacts ndc {*}$lastN 0.85
set gap [expr {([lindex $lastP 1] + [lindex $lastN 0]) / 2.0}]
foreach y {0.425 1.275} {
    rect poly [expr {$xLastJoin - 0.075}] [expr {$y - 0.075}] [expr {[lindex $lastN 1] + 0.13}] [expr {$y + 0.075}]
    rect poly [expr {$xLastJoin + 0.165}] [expr {$y - 0.1}] $gap [expr {$y + 0.1}]
}
rect poly [expr {$xLastJoin - 0.165}] 0.35 [expr {$xLastJoin + 0.165}] 1.35
polycontact $xLastJoin 0.85

# WL from both drains to the bar on the array edge
set xWordline [expr {$slice_width - 0.16}]
rect li [expr {[lindex $lastPDrain 0] - 0.085}] 0.765 [expr {$xWordline + 0.085}] 0.935
cut mcon $xWordline 0.85
rect m1 [expr {$slice_width - 0.32}] 0.66 $slice_width 1.34

# taps: the NOR3 pfet's well, the substrate, the inverters' well, and the
# substrate again at the edge, because the inverters' well keeps the first
# substrate tap out of reach of the last nfet
tap n $xTapNor 0
tap p $xTapSub 0
tap n $xTapWell 0
tap p $xTapEdge 0

# VDD: NOR3 pfet and its tap on one rail, both inverter pfets and their tap on another
set rail_bottom -0.16
set rail_top [expr {$H + 0.16}]
rect li [expr {$xTapNor - 0.165}] -0.085 [expr {[mid $norP] + 0.085}] 0.085
rect m1 [expr {[lindex $norP 0] + 0.02}] $rail_bottom [expr {[lindex $norP 1] - 0.02}] $rail_top
mcons [lindex $norVdd 0] [lindex $norVdd end] $H
mcons [mid $norP] [mid $norP] 0
foreach y [list 0 $H] {
    rect li [expr {[lindex $firstPBottom 0] - 0.085}] [expr {$y - 0.085}] [expr {[lindex $lastPBottom end] + 0.085}] [expr {$y + 0.085}]
    mcons [lindex $lastPBottom 0] [lindex $lastPBottom end] $y
}
rect m1 [expr {[lindex $lastP 0] + 0.08}] $rail_bottom [expr {[lindex $lastP 1] - 0.08}] $rail_top

# VSS: NOR3 nfets, the tap and the first nfet on one rail, the last nfet on another
foreach y [list 0 $H] {
    rect li [expr {$xNorN - 0.085}] [expr {$y - 0.085}] [expr {[lindex $firstNBottom end] + 0.085}] [expr {$y + 0.085}]
}
rect m1 [expr {$xNorN - 0.15}] $rail_bottom [expr {$xNorN + 0.15}] $rail_top
foreach y [list 0 0.815 $H] {
    cut mcon $xNorN $y
}
foreach y [list 0 $H] {
    mcons [lindex $lastNBottom 0] [lindex $lastNBottom end] $y
}
rect li [lindex $lastNBottom end] -0.085 [expr {$xTapEdge + 0.165}] 0.085
rect m1 [expr {[lindex $lastN 0] + 0.06}] $rail_bottom [expr {[lindex $lastN 1] - 0.06}] $rail_top

# rails of each supply joined on met2 in every row
set yVssStrap 0.45
set yVddStrap 1.25
via_at $xNorN $yVssStrap
via_at [mid $lastN] $yVssStrap
rect m2 $xNorN [expr {$yVssStrap - 0.15}] [mid $lastN] [expr {$yVssStrap + 0.15}]
via_at [mid $norP] $yVddStrap
via_at [mid $lastP] $yVddStrap
rect m2 [mid $norP] [expr {$yVddStrap - 0.15}] [mid $lastP] [expr {$yVddStrap + 0.15}]

# wells, drawn past both edges so that neighbours overlap
rect nwell [expr {$xTapNor - 0.385}] -0.4 [expr {[lindex $norP 1] + 0.18}] [expr {$H + 0.4}]
rect nwell [expr {[lindex $firstP 0] - 0.18}] -0.4 [expr {[lindex $lastP 1] + 0.18}] [expr {$H + 0.4}]

save row_decoder_slice

# ---------------------------------------------------------------- foot
# Under row 0 the foot holds two rows of gates with horizontal diffusion and
# vertical gates. The upper row has the eight predecode NAND2s in mirrored
# pairs, the lower one the address inverters, the CLK inverter and the gate
# NAND2. Between them run the eight address lines on met1, and every gate
# line of the upper row comes down in poly to a contact on its own line.
# The NAND2 outputs climb on met2 and turn left into their tracks as a
# staircase, the rightmost output highest, so no two of them cross.
load row_decoder_foot
set yUpper -3.15
set yLower [expr {$yUpper - 2.315}]
set yPad [expr {$yLower - 3.25}]
set yBottom [expr {$yLower - 3.55}]
set pair_pitch 2.48
set pair_first 0.45

# Vertical gate line: 0.15 um, 0.2 um over the pfets between pBottom and pTop
proc gate_line {x y1 y2 pBottom pTop} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
    rect poly [expr {$x - 0.1}] [expr {$pBottom - 0.13}] [expr {$x + 0.1}] [expr {$pTop + 0.13}]
}

# Poly pad on a gate line, landed on met1
proc gate_pad {x y} {
    polycontact $x $y
    lipad $x $y
    cut mcon $x $y
}

# address lines: rows from the top, each group's nets in that order
set bus_nets(1) {A2B A2 A3B A3}
set bus_nets(0) {A0B A0 A1B A1}
set bus_span(1) {0.3 4.85}
set bus_span(0) {5.3 9.8}
proc bus_y {net} {
    foreach group {0 1} {
        set row [lsearch $::bus_nets($group) $net]
        if {$row >= 0} {
            return [expr {$::yUpper - 0.47 - 0.48 * $row}]
        }
    }
    error "no address line $net"
}
foreach group {0 1} {
    foreach net $bus_nets($group) {
        set y [bus_y $net]
        rect m1 [lindex $bus_span($group) 0] [expr {$y - 0.115}] [lindex $bus_span($group) 1] [expr {$y + 0.115}]
    }
}

# Predecode NAND2 pairs: per pair the late, early, early, late gate lines,
# nfets OUT late S early VSS early S late OUT, pfets VDD late OUT early VDD
# early OUT late VDD
set upperN [list [expr {$yUpper + 0.30}] [expr {$yUpper + 0.94}]]
set upperP [list [expr {$yUpper + 1.46}] [expr {$yUpper + 2.10}]]
set yUpperN [expr {$yUpper + 0.62}]
set yUpperP [expr {$yUpper + 1.78}]
set yUpperVdd [expr {$yUpper + 2.40}]
set outputs {}
foreach {pair low high} {0 2 3 1 2 3 2 0 1 3 0 1} {
    set x [expr {$pair_first + $pair * $pair_pitch}]
    set code [expr {($pair % 2) * 2}]
    rect ndiff [expr {$x - 0.145}] [lindex $upperN 0] [expr {$x + 2.065}] [lindex $upperN 1]
    rect pdiff [expr {$x - 0.145}] [lindex $upperP 0] [expr {$x + 2.065}] [lindex $upperP 1]
    foreach offset {0 0.96 1.92} {
        cut ndc [expr {$x + $offset}] $yUpperN
    }
    foreach offset {0 0.48 0.96 1.44 1.92} {
        cut pdc [expr {$x + $offset}] $yUpperP
    }

    # gate lines down to their address lines
    set late [expr {$code & 2 ? "A$high" : "A${high}B"}]
    set early_left "A${low}B"
    set early_right "A$low"
    foreach {offset net} [list 0.24 $late 0.72 $early_left 1.2 $early_right 1.68 $late] {
        set xg [expr {$x + $offset}]
        set yb [bus_y $net]
        gate_line $xg $yb [expr {[lindex $upperP 1] + 0.13}] {*}$upperP
        gate_pad $xg $yb
    }

    # outputs: nfet drain to pfet drain on li, then up to met2
    foreach {n p} {0 0.48 1.92 1.44} {
        set xn [expr {$x + $n}]
        set xp [expr {$x + $p}]
        rect li [expr {$xn - 0.085}] [expr {$yUpperN - 0.165}] [expr {$xn + 0.085}] [expr {$yUpper + 1.285}]
        rect li [expr {min($xn, $xp) - 0.085}] [expr {$yUpper + 1.115}] [expr {max($xn, $xp) + 0.085}] [expr {$yUpper + 1.285}]
        rect li [expr {$xp - 0.085}] [expr {$yUpper + 1.115}] [expr {$xp + 0.085}] [expr {$yUpperP + 0.165}]
        cut mcon $xn $yUpperN
        via_at $xn $yUpperN
        lappend outputs $xn
    }

    # supplies
    set xs [expr {$x + 0.96}]
    rect li [expr {$xs - 0.085}] [expr {$yUpper - 0.085}] [expr {$xs + 0.085}] [expr {$yUpperN + 0.165}]
    cut mcon $xs $yUpper
    foreach offset {0 0.96 1.92} {
        set xs [expr {$x + $offset}]
        rect li [expr {$xs - 0.085}] [expr {$yUpperP - 0.165}] [expr {$xs + 0.085}] [expr {$yUpperVdd + 0.085}]
        cut mcon $xs $yUpperVdd
    }

    # substrate tap on the VSS rail after each pair
    set xt [expr {$x + 2.2}]
    rect psd [expr {$xt - 0.21}] [expr {$yUpper - 0.145}] [expr {$xt + 0.21}] [expr {$yUpper + 0.025}]
    cut psc $xt [expr {$yUpper - 0.06}]
    rect li [expr {$xt - 0.165}] [expr {$yUpper - 0.145}] [expr {$xt + 0.165}] [expr {$yUpper + 0.025}]
    cut mcon $xt [expr {$yUpper - 0.06}]
}

# Lower row: nfets hang from the VSS rail on top, pfets stand on the VDD rail
set lowerN [list [expr {$yLower - 1.30}] [expr {$yLower - 0.30}]]
set lowerP [list [expr {$yLower - 2.46}] [expr {$yLower - 1.82}]]
set yLowerVdd [expr {$yLower - 2.76}]
set yLowerGap [expr {$yLower - 1.56}]

# Inverter with its output at x, the gate at x + 0.24 and the supplies at
# x + 0.48; the output climbs on met2 and the input comes from below
proc lower_inverter {x wn wp} {
    set nTop [expr {$::yLower - 0.30}]
    set pTop [expr {$::yLower - 1.82}]
    set yn [expr {$nTop - $wn / 2.0}]
    set yp [expr {$pTop - $wp / 2.0}]
    set xs [expr {$x + 0.48}]
    rect ndiff [expr {$x - 0.145}] [expr {$nTop - $wn}] [expr {$x + 0.625}] $nTop
    rect pdiff [expr {$x - 0.145}] [expr {$pTop - $wp}] [expr {$x + 0.625}] $pTop
    foreach xc [list $x $xs] {
        cut ndc $xc $yn
        cut pdc $xc $yp
    }
    gate_line [expr {$x + 0.24}] $::yPad [expr {$nTop + 0.13}] [expr {$pTop - $wp}] $pTop
    rect li [expr {$x - 0.085}] [expr {$yp - 0.165}] [expr {$x + 0.085}] [expr {$yn + 0.165}]
    rect li [expr {$xs - 0.085}] [expr {$yn - 0.165}] [expr {$xs + 0.085}] [expr {$::yLower + 0.085}]
    cut mcon $xs $::yLower
    rect li [expr {$xs - 0.085}] [expr {$::yLowerVdd - 0.085}] [expr {$xs + 0.085}] [expr {$yp + 0.165}]
    cut mcon $xs $::yLowerVdd
}

# Input pad under the VDD rail, taken to met2 at xPin
proc lower_input {x xPin} {
    polycontact $x $::yPad
    rect li [expr {min($x, $xPin) - 0.165}] [expr {$::yPad - 0.085}] [expr {max($x, $xPin) + 0.165}] [expr {$::yPad + 0.085}]
    cut mcon $xPin $::yPad
    via_at $xPin $::yPad
}

# address inverters under their groups: output to the complement line,
# input pin climbing to the true line
foreach {bit x} {3 1.0 2 2.8 1 6.0 0 7.8} {
    lower_inverter $x 0.42 0.64
    set xPin [expr {$x + 0.78}]
    lower_input [expr {$x + 0.24}] $xPin
    cut mcon $x $yLowerGap
    via_at $x $yLowerGap
    rect m2 [expr {$x - 0.07}] $yLowerGap [expr {$x + 0.07}] [bus_y "A${bit}B"]
    stub_via $x [bus_y "A${bit}B"]
    rect m2 [expr {$xPin - 0.07}] $yBottom [expr {$xPin + 0.07}] [bus_y "A$bit"]
    stub_via $xPin [bus_y "A$bit"]
    set pin_x(A$bit) $xPin
}

# Gate NAND2: two nfet stacks of 1 um in parallel (OUT CLKB S EN VSS EN S
# CLKB OUT) with both S contacted and joined, pfets of 2 x 0.5 um per input
set xNand 10.25
set nandP [list [expr {$yLower - 2.32}] [expr {$yLower - 1.82}]]
set yNandP [expr {$yLower - 2.07}]
rect ndiff [expr {$xNand - 0.145}] [lindex $lowerN 0] [expr {$xNand + 2.065}] [lindex $lowerN 1]
rect pdiff [expr {$xNand - 0.145}] [lindex $nandP 0] [expr {$xNand + 2.065}] [lindex $nandP 1]
foreach offset {0 0.48 0.96 1.44 1.92} {
    set xc [expr {$xNand + $offset}]
    foreach y [list [expr {$yLower - 0.55}] [expr {$yLower - 1.05}]] {
        cut ndc $xc $y
    }
    cut pdc $xc $yNandP
}
set yClkb [expr {$yLower + 0.6}]
foreach offset {0.24 1.68} {
    set xg [expr {$xNand + $offset}]
    gate_line $xg [expr {[lindex $nandP 0] - 0.13}] $yClkb {*}$nandP
    polycontact $xg $yClkb
}
foreach offset {0.72 1.2} {
    gate_line [expr {$xNand + $offset}] $yPad [expr {[lindex $lowerN 1] + 0.13}] {*}$nandP
}
rect poly [expr {$xNand + 0.645}] [expr {$yPad - 0.135}] [expr {$xNand + 1.275}] [expr {$yPad + 0.135}]
set pin_x(EN) [expr {$xNand + 0.96}]
lower_input $pin_x(EN) $pin_x(EN)

# S joined on met1 over the VSS contact, the outputs joined in the gap
set ySJoin [expr {$yLower - 0.55}]
set yOut [expr {$yLower - 1.56}]
foreach offset {0.48 1.44} {
    set xc [expr {$xNand + $offset}]
    rect li [expr {$xc - 0.085}] [expr {$yLower - 1.215}] [expr {$xc + 0.085}] [expr {$yLower - 0.385}]
    cut mcon $xc $ySJoin
    rect li [expr {$xc - 0.085}] [expr {$yNandP - 0.165}] [expr {$xc + 0.085}] [expr {$yOut + 0.085}]
}
rect m1 [expr {$xNand + 0.335}] [expr {$ySJoin - 0.115}] [expr {$xNand + 1.585}] [expr {$ySJoin + 0.115}]
foreach offset {0 1.92} {
    set xc [expr {$xNand + $offset}]
    rect li [expr {$xc - 0.085}] [expr {$yOut - 0.085}] [expr {$xc + 0.085}] [expr {$yLower - 0.385}]
}
rect li [expr {$xNand - 0.085}] [expr {$yOut - 0.085}] [expr {$xNand + 2.005}] [expr {$yOut + 0.085}]
set xs [expr {$xNand + 0.96}]
rect li [expr {$xs - 0.085}] [expr {$yLower - 1.215}] [expr {$xs + 0.085}] [expr {$yLower + 0.085}]
cut mcon $xs $yLower
foreach offset {0 0.96 1.92} {
    set xs [expr {$xNand + $offset}]
    rect li [expr {$xs - 0.085}] [expr {$yLowerVdd - 0.085}] [expr {$xs + 0.085}] [expr {$yNandP + 0.165}]
    cut mcon $xs $yLowerVdd
}
set yGateOut [expr {$yLower - 0.55}]
cut mcon $xNand $yGateOut
via_at $xNand $yGateOut
lappend outputs $xNand

# CLK inverter, mirrored: supplies at x, output at x + 0.48; CLKB climbs on
# li over the VSS rail to the late gate lines of the gate NAND2
set xClock 12.73
set wn 0.64
set wp 0.42
set nTop [expr {$yLower - 0.30}]
set pTop [expr {$yLower - 1.82}]
set yn [expr {$nTop - $wn / 2.0}]
set yp [expr {$pTop - $wp / 2.0}]
set xo [expr {$xClock + 0.48}]
rect ndiff [expr {$xClock - 0.145}] [expr {$nTop - $wn}] [expr {$xClock + 0.625}] $nTop
rect pdiff [expr {$xClock - 0.145}] [expr {$pTop - $wp}] [expr {$xClock + 0.625}] $pTop
foreach xc [list $xClock $xo] {
    cut ndc $xc $yn
    cut pdc $xc $yp
}
gate_line [expr {$xClock + 0.24}] $yPad [expr {$nTop + 0.13}] [expr {$pTop - $wp}] $pTop
set pin_x(CLK) [expr {$xClock + 0.24}]
lower_input $pin_x(CLK) $pin_x(CLK)
rect li [expr {$xClock - 0.085}] [expr {$yn - 0.165}] [expr {$xClock + 0.085}] [expr {$yLower + 0.085}]
cut mcon $xClock $yLower
rect li [expr {$xClock - 0.085}] [expr {$yLowerVdd - 0.085}] [expr {$xClock + 0.085}] [expr {$yp + 0.165}]
cut mcon $xClock $yLowerVdd
rect li [expr {$xo - 0.085}] [expr {$yp - 0.165}] [expr {$xo + 0.085}] [expr {$yClkb + 0.085}]
rect li [expr {$xNand + 0.24 - 0.165}] [expr {$yClkb - 0.085}] [expr {$xo + 0.085}] [expr {$yClkb + 0.085}]

# rails, their taps, and the links between the two rows
foreach y [list $yUpper [expr {$yUpper + 2.40}] $yLowerVdd] {
    rect m1 0 [expr {$y - 0.15}] $slice_width [expr {$y + 0.15}]
}
rect m1 0 [expr {$yLower - 0.13}] $slice_width [expr {$yLower + 0.13}]
rect m1 0 [expr {$yUpper - 0.18}] $slice_width $yUpper
foreach x {0.3 9.2} {
    rect psd [expr {$x - 0.21}] [expr {$yLower - 0.085}] [expr {$x + 0.21}] [expr {$yLower + 0.085}]
    cut psc $x $yLower
    rect li [expr {$x - 0.165}] [expr {$yLower - 0.085}] [expr {$x + 0.165}] [expr {$yLower + 0.085}]
    cut mcon $x $yLower
}
foreach x {2.14 5.0 9.2} {
    tap n $x $yLowerVdd
    cut mcon $x $yLowerVdd
}
rect m1 10.05 $yLower 10.35 $yUpper
set xVddLink 11.6
via_at $xVddLink $yLowerVdd
via_at $xVddLink [expr {$yUpper + 2.40}]
rect m2 [expr {$xVddLink - 0.13}] $yLowerVdd [expr {$xVddLink + 0.13}] [expr {$yUpper + 2.40}]

# wells of both rows
rect nwell 0 [expr {$yUpper + 1.28}] $slice_width -0.465
rect nwell 0 [expr {$yLower - 3.15}] $slice_width [expr {$yLower - 1.64}]

# Outputs on met2: up from each output, left at its step, up its track.
# The first step sits at the output contacts, the next 0.37 um higher and
# each further one 0.28 um higher.
set yStep [expr {$yUpperN}]
set steps {}
for {set k 0} {$k < 9} {incr k} {
    lappend steps $yStep
    set yStep [expr {$yStep + ($k == 0 ? 0.37 : 0.28)}]
}
for {set k 0} {$k < 9} {incr k} {
    set xo [lindex $outputs $k]
    set xt [track_x $k]
    set ys [lindex $steps $k]
    set yFrom [expr {$k == 8 ? $yGateOut : $yUpperN}]
    rect m2 [expr {$xo - 0.07}] $yFrom [expr {$xo + 0.07}] [expr {$ys + 0.07}]
    rect m2 [expr {$xt - 0.07}] [expr {$ys - 0.07}] [expr {$xo + 0.07}] [expr {$ys + 0.07}]
    set track_start($k) [expr {$ys - 0.07}]
}

# pins on the bottom edge
foreach name {A0 A1 A2 A3 EN CLK} {
    rect m2 [expr {$pin_x($name) - 0.07}] $yBottom [expr {$pin_x($name) + 0.07}] $yPad
}
save row_decoder_foot

# ---------------------------------------------------------------- row_decoder
load row_decoder
set top [expr {$rows * $H}]

# slices, mirrored in pairs like the bitcell rows, and the foot under row 0
for {set i 0} {$i < $rows} {incr i} {
    if {$i % 2 == 0} {
        getcell row_decoder_slice child 0 0 parent 0 [expr {$i * $H}]um
    } else {
        getcell row_decoder_slice v child 0 0 parent 0 [expr {($i + 1) * $H}]um
    }
    identify x$i
}
getcell row_decoder_foot child 0 0 parent 0 0
identify xfoot

# row's local y to the decoder's y
proc row_y {i y} {
    if {$i % 2 == 0} {
        return [expr {$i * $::H + $y}]
    }
    return [expr {($i + 1) * $::H - $y}]
}

# predecode tracks from their steps to the top, and each row's two contacts
for {set k 0} {$k < 8} {incr k} {
    set x [track_x $k]
    rect m2 [expr {$x - 0.07}] $track_start($k) [expr {$x + 0.07}] $top
}
for {set i 0} {$i < $rows} {incr i} {
    stub_via [track_x [expr {4 + $i % 4}]] [row_y $i $yFirst]
    stub_via [track_x [expr {$i / 4}]] [row_y $i $ySecond]
}

# wells of row 0 down to the foot's well
foreach {x1 x2} [list [expr {$xTapNor - 0.385}] [expr {[lindex $norP 1] + 0.18}] \
        [expr {[lindex $firstP 0] - 0.18}] [expr {[lindex $lastP 1] + 0.18}]] {
    rect nwell $x1 -0.6 $x2 -0.3
}

# VDD rails of the slices down to the foot's upper VDD rail; VSS through
# row 0's strap down to the foot's upper VSS rail
set yFootVdd [expr {$yUpper + 2.40}]
foreach {x1 x2} [list [expr {[lindex $norP 0] + 0.02}] [expr {[lindex $norP 1] - 0.02}] \
        [expr {[lindex $lastP 0] + 0.08}] [expr {[lindex $lastP 1] - 0.08}]] {
    rect m1 $x1 $yFootVdd $x2 0
}
set xVssDrop [mid $lastN]
rect m2 [expr {$xVssDrop - 0.13}] $yUpper [expr {$xVssDrop + 0.13}] $yVssStrap
via_at $xVssDrop $yUpper

# ports
foreach name {A0 A1 A2 A3 EN CLK} {
    pin $name m2 $pin_x($name) [expr {$yBottom + 0.1}]
}
set xWordlinePin [expr {$slice_width - 0.16}]
for {set i 0} {$i < $rows} {incr i} {
    pin WL$i m1 $xWordlinePin [row_y $i 1.0]
}
pin VDD m1 0.2 $yLowerVdd
pin VSS m1 0.2 $yLower
set port_order {A0 A1 A2 A3 EN CLK}
for {set i 0} {$i < $rows} {incr i} {lappend port_order WL$i}
lappend port_order VDD VSS
make_ports $port_order

# check, write and report
set errors [check_drc row_decoder]
lassign [bounding_box] width height
puts [format "slice area: %.2f um2 (pitch %.2f um by %.2f um)" [expr {$slice_width * $H}] $slice_width $H]
puts [format "row_decoder area: %.2f um2 (bounding box %.3f um by %.3f um, foot %.2f um under row 0)" \
    [expr {$width * $height}] $width $height [expr {-$yBottom}]]
write_views row_decoder $errors
