# LISRF write driver

file mkdir build/layout
cd build/layout

snap internal
drc off

# shapes, pins and contacts
source ../../layout/procs.tcl

# The bottom edge meets the top of the column, where WBL and WBLB leave it on
# met2, and the top edge meets the data latch, whose Q lands on D. Only met2
# comes within 0.45 um of the bottom edge, because the column's top row
# reaches 0.385 um past its edge (well) and 0.16 um (met1 and met2).
# The kit's SRAM macros put a write_driver of their own on Magic's search
# path, so the cell is created empty before it is loaded.
cellname create write_driver
load write_driver
set width 6.43
set top 4.64

# column tracks and the latch's Q
set xWBL 1.05
set xWBLB 4.04
set xVSSL 0.35
set xVDD 2.61
set xVSSR 3.60
set xData 4.17

# strip A, the WBL inverter: WBL, gate on DB, source
set xGateA [expr {$xWBL + 0.27}]
set xSourceA [expr {$xGateA + 0.27}]

# Strip B, the DB inverter and the WBLB inverter on one shared source. Its
# contacts sit 0.32 um from the gates, against 0.27 um in strip A, so that the
# step in the diffusion at the shared source clears the DB gate.
set xDB [expr {$xWBLB - 4 * 0.32}]
set xGateDB [expr {$xDB + 0.32}]
set xSourceB [expr {$xDB + 0.64}]
set xGateB [expr {$xDB + 0.96}]

# rows
set yTap 0.75
set yN0 1.25
set yN1 2.25
set yGap 2.60
set yP0 2.93
set yP1 3.77
set yWell [expr {$yP0 - 0.18}]
set yNwTap 4.25

# ---------------------------------------------------------------- taps and rails
# The rails and the substrate strip run edge to edge, so abutted drivers share
# them. The well tap stops 0.18 um short of both edges, inside the well.
rect psd 0 [expr {$yTap - 0.21}] $width [expr {$yTap + 0.21}]
rect li 0 [expr {$yTap - 0.085}] $width [expr {$yTap + 0.085}]
rect m1 0 [expr {$yTap - 0.3}] $width [expr {$yTap + 0.3}]
rect nwell 0 $yWell $width $top
rect nsd 0.18 [expr {$yNwTap - 0.21}] [expr {$width - 0.18}] [expr {$yNwTap + 0.21}]
rect li 0 [expr {$yNwTap - 0.085}] $width [expr {$yNwTap + 0.085}]
rect m1 0 [expr {$yNwTap - 0.26}] $width $top
for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
    cut psc $x $yTap
    cut mcon $x $yTap
    cut nsc $x $yNwTap
    cut mcon $x $yNwTap
}

# ---------------------------------------------------------------- nfets
# WBL and WBLB nfets 1.0 um, the DB nfet 0.42 um on the gap side
rect ndiff [expr {$xWBL - 0.145}] $yN0 [expr {$xSourceA + 0.145}] $yN1
rect ndiff [expr {$xDB - 0.145}] [expr {$yN1 - 0.42}] [expr {$xSourceB - 0.125}] $yN1
rect ndiff [expr {$xSourceB - 0.125}] $yN0 [expr {$xWBLB + 0.145}] $yN1
set nRows {1.395 1.75 2.105}
foreach x [list $xWBL $xSourceA $xSourceB $xWBLB] {
    foreach y $nRows {
        cut ndc $x $y
    }
}
cut ndc $xDB [expr {$yN1 - 0.21}]

# ---------------------------------------------------------------- pfets
# WBL and WBLB pfets 0.84 um, the DB pfet 0.42 um on the gap side
rect pdiff [expr {$xWBL - 0.145}] $yP0 [expr {$xSourceA + 0.145}] $yP1
rect pdiff [expr {$xDB - 0.145}] $yP0 [expr {$xSourceB - 0.125}] [expr {$yP0 + 0.42}]
rect pdiff [expr {$xSourceB - 0.125}] $yP0 [expr {$xWBLB + 0.145}] $yP1
set pRows [list [expr {$yP0 + 0.145}] [expr {$yP1 - 0.145}]]
foreach x [list $xWBL $xSourceA $xSourceB $xWBLB] {
    foreach y $pRows {
        cut pdc $x $y
    }
}
cut pdc $xDB [expr {$yP0 + 0.21}]

# ---------------------------------------------------------------- gates
# nfets at L = 0.15 up to the gap row, pfets at L = 0.2 above it
foreach {x bottom top} [list \
        $xGateA [expr {$yN0 - 0.13}] [expr {$yP1 + 0.13}] \
        $xGateDB [expr {$yN1 - 0.55}] [expr {$yP0 + 0.55}] \
        $xGateB [expr {$yN0 - 0.13}] [expr {$yP1 + 0.13}]] {
    rect poly [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $yGap
    rect poly [expr {$x - 0.1}] $yGap [expr {$x + 0.1}] $top
}

# DB on the WBL gate, picked up right of it in the gap
rect poly $xGateA [expr {$yGap - 0.135}] $xSourceA [expr {$yGap + 0.135}]
polycontact $xSourceA $yGap
lipad $xSourceA $yGap

# D on both strip B gates, joined by a bar in the gap
rect poly $xGateDB [expr {$yGap - 0.135}] $xGateB [expr {$yGap + 0.135}]
polycontact $xSourceB $yGap
lipad $xSourceB $yGap

# ---------------------------------------------------------------- wiring
# sources down to the VSS strip and up to the VDD strip
foreach x [list $xSourceA $xSourceB] {
    rect li [expr {$x - 0.085}] $yTap [expr {$x + 0.085}] [expr {[lindex $nRows end] + 0.165}]
    rect li [expr {$x - 0.085}] [expr {[lindex $pRows 0] - 0.165}] [expr {$x + 0.085}] $yNwTap
}

# WBL and WBLB drains, joined across the gap and taken to met2
foreach x [list $xWBL $xWBLB] {
    rect li [expr {$x - 0.085}] [expr {[lindex $nRows 0] - 0.165}] [expr {$x + 0.085}] [expr {[lindex $pRows end] + 0.165}]
    mcon_at $x $yGap
    via_at $x $yGap
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $yGap
}

# DB drains to the WBL gate
rect li [expr {$xDB - 0.085}] [expr {$yN1 - 0.375}] [expr {$xDB + 0.085}] [expr {$yP0 + 0.375}]
rect li $xSourceA [expr {$yGap - 0.085}] $xDB [expr {$yGap + 0.085}]

# D from the top edge, jogged on met2 over the pfets to the gate bar
set yJog [expr {$yP0 + 0.30}]
mcon_at $xSourceB $yGap
via_at $xSourceB $yGap
rect m2 [expr {$xSourceB - 0.07}] $yGap [expr {$xSourceB + 0.07}] [expr {$yJog + 0.07}]
rect m2 [expr {$xSourceB - 0.07}] [expr {$yJog - 0.07}] [expr {$xData + 0.07}] [expr {$yJog + 0.07}]
rect m2 [expr {$xData - 0.07}] [expr {$yJog - 0.07}] [expr {$xData + 0.07}] $top

# VSS and VDD tracks of the column, met2 from the bottom edge to the rails
foreach {x half} [list $xVSSL 0.13 $xVSSR 0.07] {
    rect m2 [expr {$x - $half}] 0 [expr {$x + $half}] $yTap
    via_at $x $yTap
}
rect m2 [expr {$xVDD - 0.13}] 0 [expr {$xVDD + 0.13}] $yNwTap
via_at $xVDD $yNwTap

# ---------------------------------------------------------------- ports
pin D m2 $xData [expr {$top - 0.1}]
pin WBL m2 $xWBL 0.1
pin WBLB m2 $xWBLB 0.1
pin VDD m1 1.2 $yNwTap
pin VSS m1 1.2 $yTap
make_ports {D WBL WBLB VDD VSS}

# check, write and report
set errors [check_drc write_driver]
lassign [bounding_box] width height
puts [format "write_driver area: %.2f um2 (bounding box %.3f um by %.3f um)" [expr {$width * $height}] $width $height]
write_views write_driver $errors
