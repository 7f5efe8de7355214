# LISRF clock driver

# every view goes to build/layout, which make layout empties first
file mkdir build/layout
cd build/layout

snap internal
drc off

# shapes, pins and contacts
source ../../layout/procs.tcl

load clock_driver

# ---------------------------------------------------------------- rows
# Three rows of gates in the usual standard-cell manner: a tap strip under
# each rail, the nfet strip next to VSS, a gap for the poly contacts, the
# pfet strip next to VDD. Each row is drawn in its own y (VSS rail at 0, VDD
# rail above), placed at y0 and flipped when s is -1. Devices narrower than
# their strip sit against the gap.
set gap 0.9
set strip_edge 0.5

proc row {name y0 s wn wp} {
    global rows gap strip_edge
    set yn [expr {$strip_edge + $wn}]
    set yp [expr {$yn + $gap}]
    dict set rows $name [dict create y0 $y0 s $s wn $wn wp $wp \
        yn $yn yg [expr {$yn + $gap / 2.0}] yp $yp yv [expr {$yp + $wp + $strip_edge}]]
}

proc rowget {name key} {
    return [dict get $::rows $name $key]
}

# row-local y to the leaf's y
proc Y {name y} {
    return [expr {[rowget $name y0] + [rowget $name s] * $y}]
}

proc r {name layer x1 y1 x2 y2} {
    set a [Y $name $y1]
    set b [Y $name $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# Row B holds PRE_B and REV_B with VSS on top, so both outputs run to the
# right edge just above it at the column's heights and layers (PRE_B on met1
# at y = -0.43, REV_B on met3 at y = -0.83).
# Rows B and A stay 1.4 um from the right edge, so the column's well can
# abut there. Row C lies below the column's periphery.
row B -1.35 -1 1.5 2.0
row A [expr {-1.35 - 5.4 - 4.4}] 1 1.0 1.5
row C [expr {-1.35 - 5.4 - 4.4}] -1 1.92 1.4
set width 13.2

# ---------------------------------------------------------------- groups
# A group is one run of diffusion on either strip, given as nodes and gates
# from left to right: {n PNET NNET} and {g NET}, with "." for a node that is
# not contacted and "-" for a strip that the group does not use. Gate and
# node positions go to the array at(GROUP,INDEX). A node that carries li into
# the gap keeps 0.34 from a gate of another net, for the gate's li pad.
proc group {name rowname x0 wn wp items {ln 0.15} {lp 0.2}} {
    global at
    set yn [rowget $rowname yn]
    set yg [rowget $rowname yg]
    set yp [rowget $rowname yp]
    set yv [rowget $rowname yv]
    set x $x0
    set previous {}
    set index 0

    # positions
    foreach item $items {
        set kind [lindex $item 0]
        if {$previous ne ""} {
            set pkind [lindex $previous 0]
            if {$pkind eq "n"} {set node $previous; set gate $item} else {set node $item; set gate $previous}
            set gnet [lindex $gate 1]
            set half [expr {max($ln, $lp) / 2.0}]
            set step [expr {$half + 0.14}]
            set gapnet [nodegap $node]
            if {$gapnet ne "" && $gapnet ne $gnet} {set step [expr {max($step, 0.34)}]}
            if {[llength $item] > 3 && $kind eq "n" && [lindex $item 3] ne ""} {set step [lindex $item 3]}
            if {[llength $item] > 2 && $kind eq "g" && [lindex $item 2] ne ""} {set step [lindex $item 2]}
            set x [expr {$x + $step}]
        }
        set at($name,$index) $x
        lappend positions $x
        set previous $item
        incr index
    }
    set at($name,left) [expr {$x0 - 0.145}]
    set at($name,right) [expr {$x + 0.145}]

    # diffusion
    if {$wn > 0} {r $rowname ndiff [expr {$x0 - 0.145}] [expr {$yn - $wn}] [expr {$x + 0.145}] $yn}
    if {$wp > 0} {r $rowname pdiff [expr {$x0 - 0.145}] $yp [expr {$x + 0.145}] [expr {$yp + $wp}]}

    # gates, with a poly bar in the gap joining each run of one net
    set runstart -1
    set index 0
    foreach item $items x $positions {
        if {[lindex $item 0] eq "g"} {
            set net [lindex $item 1]
            set bottom [expr {$wn > 0 ? $yn - $wn - 0.13 : $yg - 0.1}]
            set top [expr {$wp > 0 ? $yp + $wp + 0.13 : $yg + 0.1}]
            if {$wn > 0} {r $rowname poly [expr {$x - $ln / 2.0}] $bottom [expr {$x + $ln / 2.0}] $yg}
            if {$wp > 0} {r $rowname poly [expr {$x - $lp / 2.0}] $yg [expr {$x + $lp / 2.0}] $top}
            if {$wn == 0} {r $rowname poly [expr {$x - $lp / 2.0}] [expr {$yg - 0.1}] [expr {$x + $lp / 2.0}] $yg}
            if {$wp == 0} {r $rowname poly [expr {$x - $ln / 2.0}] $yg [expr {$x + $ln / 2.0}] [expr {$yg + 0.1}]}
            set pad [lindex $item 3]
            if {$runstart >= 0 && $runnet eq $net} {
                r $rowname poly $at($name,$runstart) [expr {$yg - 0.1}] $x [expr {$yg + 0.1}]
                if {$pad eq "1"} {gatepad $rowname $x}
            } else {
                set runstart $index
                set runnet $net
                if {$pad ne "0"} {gatepad $rowname $x}
            }
        }
        incr index
    }

    # contacts, rail straps and outputs across the gap
    set index 0
    foreach item $items x $positions {
        if {[lindex $item 0] eq "n"} {
            lassign $item kind pnet nnet
            if {$wn > 0 && $nnet ni {. -}} {
                column $rowname ndc $x [expr {$yn - $wn}] $yn
                if {$nnet eq "VSS"} {r $rowname li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$yn - $wn + 0.2}]}
            }
            if {$wp > 0 && $pnet ni {. -}} {
                column $rowname pdc $x $yp [expr {$yp + $wp}]
                if {$pnet eq "VDD"} {r $rowname li [expr {$x - 0.085}] [expr {$yp + $wp - 0.2}] [expr {$x + 0.085}] $yv}
            }
            if {$pnet eq $nnet && $pnet ni {. - VDD VSS}} {
                r $rowname li [expr {$x - 0.085}] [expr {$yn - 0.2}] [expr {$x + 0.085}] [expr {$yp + 0.2}]
            }
        }
        incr index
    }

    # gates tied to a rail take it on li from the neighbouring rail contact
    set index 0
    foreach item $items x $positions {
        if {[lindex $item 0] eq "g" && [lindex $item 1] in {VDD VSS}} {
            set net [lindex $item 1]
            foreach side {-1 1} {
                set neighbour [lindex $items [expr {$index + $side}]]
                if {($net eq "VDD" && [lindex $neighbour 1] eq "VDD") || ($net eq "VSS" && [lindex $neighbour 2] eq "VSS")} {
                    set xn [lindex $positions [expr {$index + $side}]]
                    if {$net eq "VDD"} {
                        r $rowname li [expr {$xn - 0.085}] [expr {$yg - 0.165}] [expr {$xn + 0.085}] [expr {$yp + 0.2}]
                    } else {
                        r $rowname li [expr {$xn - 0.085}] [expr {$yn - 0.2}] [expr {$xn + 0.085}] [expr {$yg + 0.165}]
                    }
                    r $rowname li [expr {min($x, $xn) - 0.085}] [expr {$yg - 0.165}] [expr {max($x, $xn) + 0.085}] [expr {$yg + 0.165}]
                    break
                }
            }
        }
        incr index
    }
}

# net that a node carries into the gap, if any
proc nodegap {node} {
    lassign $node kind pnet nnet
    if {$pnet eq $nnet && $pnet ni {. - VDD VSS}} {return $pnet}
    return ""
}

# column of diffusion contacts at 0.34 pitch, 0.06 inside the strip, with li
proc column {rowname type x y1 y2} {
    set count [expr {int(($y2 - $y1 - 0.29) / 0.34) + 1}]
    set span [expr {($count - 1) * 0.34}]
    set first [expr {($y1 + $y2 - $span) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$first + $i * 0.34}]
        set a [Y $rowname $y]
        cut $type $x $a
    }
    r $rowname li [expr {$x - 0.085}] [expr {$first - 0.165}] [expr {$x + 0.085}] [expr {$first + $span + 0.165}]
}

# poly contact in the gap with its li pad
proc gatepad {rowname x} {
    set yg [rowget $rowname yg]
    r $rowname poly [expr {$x - 0.135}] [expr {$yg - 0.165}] [expr {$x + 0.135}] [expr {$yg + 0.165}]
    cut pc $x [Y $rowname $yg]
    r $rowname li [expr {$x - 0.085}] [expr {$yg - 0.165}] [expr {$x + 0.085}] [expr {$yg + 0.165}]
}

# row-local contacts and pads
proc rmcon {rowname x y} {
    mcon_at $x [Y $rowname $y]
}
proc rvia {rowname x y} {
    via_at $x [Y $rowname $y]
}

# ---------------------------------------------------------------- row A
# CLK inverter, gate NAND2, NOR3 and the wordline driver of the replica,
# placed right to left so that R_WL meets its loads in row C below and the
# detector on its left. The NAND2 is split in two fingers a side.
set space 0.56

set x 0.5
group det A $x 1.0 0.42 {{n R_DET R_DET} {g R_WL} {n VDD VSS}}
set x [expr {$at(det,right) + $space - 0.145}]
group drive A $x 0.75 1.5 {{n VDD VSS} {g R_WLB {} 0} {n R_WL R_WL} {g R_WLB {} 1} {n VDD VSS}}
set x [expr {$at(drive,right) + $space - 0.145}]
group select A $x 1.0 0.84 {{n R_WLB R_WLB} {g R_SEL} {n VDD VSS}}
set x [expr {$at(select,right) + $space - 0.145}]
group nor A $x 0.42 0.84 {{n R_SEL R_SEL} {g R_GATE_B} {n . VSS 0.34} {g VSS} {n . R_SEL} {g VSS} {n VDD VSS}}
set x [expr {$at(nor,right) + $space - 0.145}]
group nand A $x 1.0 0.5 {{n VDD R_GATE_B} {g R_CLKB 0.38} {n R_GATE_B R_GATE_S} {g VDD} {n VDD VSS} {g VDD} {n R_GATE_B R_GATE_S} {g R_CLKB} {n VDD R_GATE_B}}
set x [expr {$at(nand,right) + $space - 0.145}]
group clock A $x 0.64 0.42 {{n R_CLKB R_CLKB} {g CLK} {n VDD VSS}}

# ---------------------------------------------------------------- row C
# Dummy gates: the replica wordline's load under the driver, the GATE_B
# load under the NAND2.
set x 0.5
group wordline C $x 1.92 0 [concat {{n - VSS}} [lrepeat 10 {g R_WL} {n - VSS}]]
set x [expr {$at(wordline,right) + $space - 0.145}]
group wire C $x 1.0 0 {{n - VSS} {g R_WL} {n - VSS} {g R_WL} {n - VSS}} 0.5
set x [expr {$at(wire,right) + $space - 0.145}]
group gate C $x 0.7 1.4 [concat {{n VDD VSS}} [lrepeat 9 {g R_GATE_B} {n VDD VSS}]]

# ---------------------------------------------------------------- row B
# CLK_LATE buffers on the left, then the REV_B path and the precharge gate,
# whose PRE_B leaves straight to the right edge.
set x 0.5
group buffer B $x 0.64 0.84 {{n VDD VSS} {g R_DET} {n LATE_B LATE_B}}
set x [expr {$at(buffer,right) + $space - 0.145}]
group output B $x 0.75 1.5 {{n VDD VSS} {g LATE_B} {n CLK_LATE CLK_LATE} {g LATE_B} {n VDD VSS}}
set x [expr {$at(output,right) + $space - 0.145}]
group copy B $x 0.42 0.42 {{n REV_PRE REV_PRE} {g CLK_LATE 0.42} {n VDD .} {g CLK 0.48} {n REV_PRE VSS 0.38}}
set x [expr {$at(copy,right) + $space - 0.145}]
group evaluate B $x 0.84 0.64 {{n REV_NAND REV_NAND} {g REV_PRE 0.42} {n VDD .} {g RE 0.48} {n REV_NAND VSS 0.38}}
set x [expr {$at(evaluate,right) + $space - 0.145}]
group inner B $x 0.42 0.84 {{n VDD VSS} {g REV_NAND} {n REV_N REV_N}}
set x [expr {$at(inner,right) + $space - 0.145}]
group header B $x 1.0 2.0 {{n VDD VSS} {g REV_N} {n REV_B REV_B}}
set x [expr {$at(header,right) + $space - 0.145}]
group precharge B $x 1.5 2.0 {{n PRE_B PRE_B} {g CLK_LATE 0.42} {n VDD .} {g CLK 0.48} {n PRE_B VSS 0.38}}

# ---------------------------------------------------------------- rails
# Rails on li and met1 over a continuous tap strip, across the whole width
foreach {name y0 net} [list B [rowget B y0] VSS B [Y B [rowget B yv]] VDD A [Y A [rowget A yv]] VDD \
        A [rowget A y0] VSS C [Y C [rowget C yv]] VDD] {
    rect li 0 [expr {$y0 - 0.17}] $width [expr {$y0 + 0.17}]
    rect m1 0 [expr {$y0 - 0.17}] $width [expr {$y0 + 0.17}]
    set type [expr {$net eq "VDD" ? "nsd" : "psd"}]
    set contact [expr {$net eq "VDD" ? "nsc" : "psc"}]
    rect $type 0.3 [expr {$y0 - 0.205}] 11.6 [expr {$y0 + 0.205}]
    for {set x 0.5} {$x < 11.5} {set x [expr {$x + 0.5}]} {
        cut $contact $x $y0
        cut mcon $x $y0
    }
    lappend rails($net) $y0
}

# wells of rows B and A in one piece, row C on its own
rect nwell 0.1 [Y A [expr {[rowget A yp] - 0.18}]] 11.8 [Y B [expr {[rowget B yp] - 0.18}]]
rect nwell 0.1 [expr {[Y C [rowget C yv]] - 0.385}] 12.7 [Y C [expr {[rowget C yp] - 0.18}]]

# VSS and VDD rails joined by met2 straps near the right edge
foreach {net x} {VSS 12.7 VDD 12.3} {
    set ys [lsort -real $rails($net)]
    rect m2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
    foreach y $ys {via_at $x $y}
}

# ---------------------------------------------------------------- wiring
# li bars in a gap, between the pads of one net
proc bar {rowname layer x1 x2 {half 0.165}} {
    set yg [rowget $rowname yg]
    r $rowname $layer [expr {min($x1, $x2) - 0.085}] [expr {$yg - $half}] [expr {max($x1, $x2) + 0.085}] [expr {$yg + $half}]
}

# met1 line along a row at local y
proc track {rowname x1 x2 y {half 0.07}} {
    r $rowname m1 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# met1 line across the row at x
proc drop {rowname x y1 y2} {
    r $rowname m1 [expr {$x - 0.07}] [expr {min($y1, $y2) - 0.07}] [expr {$x + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

# met2 line between two leaf heights
proc rise {x y1 y2} {
    rect m2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}

# gap of one row to met2
proc padvia {rowname x} {
    set yg [rowget $rowname yg]
    rmcon $rowname $x $yg
    rvia $rowname $x $yg
}

set ygA [Y A [rowget A yg]]
set ygB [Y B [rowget B yg]]
set ygC [Y C [rowget C yg]]
set bottom [expr {[Y C [rowget C yv]] - 0.385}]

# R_WL: driver output to the detector, and down to both dummy loads. The
# dummies' poly bar runs on into the long gates, with no li along it, to
# keep the replica wordline's wire close to what the dummies stand for.
bar A li $at(det,1) $at(drive,2) 0.085
padvia A $at(drive,2)
gatepad C $at(wordline,7)
padvia C $at(wordline,7)
rise 2.2 $ygA $ygC
rect m2 2.13 [expr {$ygC - 0.13}] 2.27 [expr {$ygC + 0.13}]
r C poly $at(wordline,19) [expr {[rowget C yg] - 0.1}] $at(wire,1) [expr {[rowget C yg] + 0.1}]

# R_WLB and R_SEL along the gap of row A
bar A li $at(drive,3) $at(select,0)
bar A li $at(select,1) $at(nor,0)
rmcon A $at(nor,0) 1.29
rmcon A $at(nor,4) 1.29
track A $at(nor,0) $at(nor,4) 1.29

# R_GATE_B: NAND2 drains on both strips, then the NOR3 and the dummies of row C
foreach i {2 6} {rmcon A $at(nand,$i) 2.65}
track A $at(nand,0) $at(nand,6) 2.65
foreach i {0 8} {rmcon A $at(nand,$i) 0.9}
track A $at(nand,0) $at(nand,8) 0.9
drop A $at(nand,0) 0.9 2.65
rmcon A $at(nor,1) [rowget A yg]
track A $at(nor,1) $at(nand,0) [rowget A yg]
set xGate 6.0
rvia A $xGate [rowget A yg]
rise $xGate $ygA $ygC
rvia C $xGate [rowget C yg]
rmcon C $at(gate,1) [rowget C yg]
track C $xGate $at(gate,1) [rowget C yg]

# R_GATE_S: both stack nodes in one, so the fingers are parallel
foreach i {2 6} {rmcon A $at(nand,$i) 1.34}
track A $at(nand,2) $at(nand,6) 1.34

# R_CLKB to both pairs of NAND2 gates
bar A li $at(nand,7) $at(clock,0)
foreach i {1 7} {rmcon A $at(nand,$i) [rowget A yg]}
track A $at(nand,1) $at(nand,7) [rowget A yg]

# R_DET up to the first buffer of row B
padvia A $at(det,0)
rise $at(det,0) $ygA $ygB
rvia B $at(det,0) [rowget B yg]
rmcon B $at(buffer,1) [rowget B yg]
track B $at(det,0) $at(buffer,1) [rowget B yg]

# LATE_B
bar B li $at(buffer,2) $at(output,1)

# CLK_LATE along the nfet strip of row B to both NAND2 copies, and down to its pin
set yLate 1.75
rmcon B $at(output,2) $yLate
track B $at(output,2) $at(precharge,1) $yLate
foreach group {copy precharge} {
    drop B $at($group,1) $yLate [rowget B yg]
    rmcon B $at($group,1) [rowget B yg]
}
set xLate 3.0
rvia B $xLate $yLate
rise $xLate [Y B $yLate] $bottom

# CLK from its pin to the inverter, the precharge gate and its copy
set xClock $at(precharge,3)
set yClock 4.6
rise $xClock $bottom $ygB
padvia B $xClock
rvia A $xClock [rowget A yg]
rmcon A $at(clock,1) [rowget A yg]
track A $at(clock,1) $xClock [rowget A yg]
rvia B $xClock $yClock
track B $at(copy,3) $xClock $yClock
rvia B $at(copy,3) $yClock
rise $at(copy,3) [Y B $yClock] $ygB
padvia B $at(copy,3)

# REV_PRE from its copy to the read gate
rmcon B $at(copy,0) 3.11
rmcon B $at(copy,4) 3.11
track B $at(copy,0) $at(evaluate,1) 3.11
drop B $at(evaluate,1) [rowget B yg] 3.11
rmcon B $at(evaluate,1) [rowget B yg]

# REV_NAND: both pfet drains over the strip, then on li to the inverter
foreach i {0 4} {
    r B li [expr {$at(evaluate,$i) - 0.085}] 3.4 [expr {$at(evaluate,$i) + 0.085}] 3.91
    rmcon B $at(evaluate,$i) 3.75
}
track B $at(evaluate,0) $at(evaluate,4) 3.75
r B li [expr {$at(evaluate,4) - 0.085}] [expr {[rowget B yg] - 0.085}] [expr {$at(evaluate,4) + 0.085}] 3.1
bar B li $at(evaluate,4) $at(inner,1)

# RE from its pin
rise $at(evaluate,3) $bottom $ygB
padvia B $at(evaluate,3)

# REV_N
bar B li $at(inner,2) $at(header,1)

# PRE_B: the second pfet drain over the strip
foreach i {0 4} {rmcon B $at(precharge,$i) 3.05}
track B $at(precharge,0) $at(precharge,4) 3.05

# REV_B and PRE_B up over the VSS rail and out at the right edge, REV_B on met3
set yRev -0.83
set yPre -0.43
rmcon B $at(header,2) 1.16
rvia B $at(header,2) 1.16
rise $at(header,2) [Y B 1.16] $yRev
via2_at $at(header,2) $yRev
rect m3 [expr {$at(header,2) - 0.165}] [expr {$yRev - 0.15}] $width [expr {$yRev + 0.15}]
rmcon B $at(precharge,0) 0.74
rvia B $at(precharge,0) 0.74
rise $at(precharge,0) [Y B 0.74] $yPre
via_at $at(precharge,0) $yPre
rect m1 $at(precharge,0) [expr {$yPre - 0.07}] $width [expr {$yPre + 0.07}]

# ---------------------------------------------------------------- ports
pin CLK m2 $xClock [expr {$bottom + 0.1}]
pin RE m2 $at(evaluate,3) [expr {$bottom + 0.1}]
pin CLK_LATE m2 $xLate [expr {$bottom + 0.1}]
pin PRE_B m1 [expr {$width - 0.1}] $yPre
pin REV_B m3 [expr {$width - 0.2}] $yRev
pin VDD m1 0.1 [lindex $rails(VDD) 0]
pin VSS m1 0.1 [lindex $rails(VSS) 0]
make_ports {CLK RE CLK_LATE PRE_B REV_B VDD VSS}

# inner nets named as in the schematic, for probes
pin r_wl li $at(drive,2) [Y A [rowget A yp]]
pin r_gate_b m1 $at(nand,0) [Y A 1.8]

# check, write and report
set errors [check_drc clock_driver]
lassign [bounding_box] width height
puts [format "clock_driver area: %.2f um2 (bounding box %.3f um by %.3f um)" [expr {$width * $height}] $width $height]
write_views clock_driver $errors
