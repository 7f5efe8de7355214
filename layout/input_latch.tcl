# LISRF input latch

file mkdir build/layout
cd build/layout

snap internal
drc off

# shapes, pins and contacts
source ../../layout/procs.tcl

# The bottom edge meets the write driver's top edge: VDD rail, well and Q
# against the driver's VDD rail, well and D. D enters at the top edge, and
# G crosses the whole cell on met1 so that abutted latches share CLK_LATE.
cellname create input_latch
load input_latch
set width 6.43
set top 4.21

# Gate order, the same in both strips: G inverter, input stage, feedback
# stage, output inverter. Between the input and feedback gates the pfet takes
# GB where the nfet takes G and the other way round, so those two gates are
# split in the gap and GB crosses over on poly.
set xGB 0.40
set xGateG 0.70
set xSource1 1.05
set xGateD 1.40
set xGateIn 2.00
set xX 2.30
set xGateBack 2.60
set xGateQ 3.22
set xSource2 3.57
set xGateOut 3.87
set xQ 4.17

# rows
set yNwTap 0.39
set yP0 0.87
set yP1 1.51
set yWell [expr {$yP1 + 0.18}]
set yRowP 1.83
set yRowG 2.26
set yRowN 2.69
set yN0 3.01
set yN1 3.43
set yTap 3.91

# ---------------------------------------------------------------- taps and rails
# The rails, the G line and the substrate strip run edge to edge, so abutted
# latches share them. The well tap stops 0.18 um short of both edges.
rect nwell 0 0 $width $yWell
rect nsd 0.18 [expr {$yNwTap - 0.21}] [expr {$width - 0.18}] [expr {$yNwTap + 0.21}]
rect li 0 [expr {$yNwTap - 0.085}] $width [expr {$yNwTap + 0.085}]
rect m1 0 0 $width [expr {$yNwTap + 0.16}]
rect psd 0 [expr {$yTap - 0.21}] $width [expr {$yTap + 0.21}]
rect li 0 [expr {$yTap - 0.085}] $width [expr {$yTap + 0.085}]
rect m1 0 [expr {$yTap - 0.26}] $width $top
for {set x 0.45} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
    cut nsc $x $yNwTap
    cut mcon $x $yNwTap
    cut psc $x $yTap
    cut mcon $x $yTap
}
rect m1 0 [expr {$yRowG - 0.115}] $width [expr {$yRowG + 0.115}]

# ---------------------------------------------------------------- pfets
# every pfet 0.42 um on the gap side, the output pfet 0.64 um
rect pdiff [expr {$xGB - 0.145}] [expr {$yP1 - 0.42}] [expr {$xSource2 - 0.125}] $yP1
rect pdiff [expr {$xSource2 - 0.125}] $yP0 [expr {$xQ + 0.145}] $yP1
foreach x [list $xGB $xSource1 $xX] {
    cut pdc $x [expr {$yP1 - 0.21}]
}
foreach x [list $xSource2 $xQ] {
    cut pdc $x [expr {$yP0 + 0.145}]
    cut pdc $x [expr {$yP1 - 0.145}]
}

# ---------------------------------------------------------------- nfets
rect ndiff [expr {$xGB - 0.145}] $yN0 [expr {$xQ + 0.145}] $yN1
foreach x [list $xGB $xSource1 $xX $xSource2 $xQ] {
    cut ndc $x [expr {$yN0 + 0.21}]
}

# ---------------------------------------------------------------- gates
# whole gates: pfet at L = 0.2 up to the G line, nfet at L = 0.15 above it
foreach x [list $xGateG $xGateD $xGateQ] {
    rect poly [expr {$x - 0.1}] [expr {$yP1 - 0.55}] [expr {$x + 0.1}] $yRowG
    rect poly [expr {$x - 0.075}] $yRowG [expr {$x + 0.075}] [expr {$yN1 + 0.13}]
}
rect poly [expr {$xGateOut - 0.1}] [expr {$yP0 - 0.13}] [expr {$xGateOut + 0.1}] $yRowG
rect poly [expr {$xGateOut - 0.075}] $yRowG [expr {$xGateOut + 0.075}] [expr {$yN1 + 0.13}]

# split gates: GB from the input pfet across to the feedback nfet, G on the
# other two halves, each picked up beside its gate
set yBar0 [expr {$yRowG - 0.075}]
set yBar1 [expr {$yRowG + 0.075}]
rect poly [expr {$xGateIn - 0.1}] [expr {$yP1 - 0.55}] [expr {$xGateIn + 0.1}] $yBar1
rect poly [expr {$xGateIn - 0.1}] $yBar0 [expr {$xGateBack + 0.1}] $yBar1
rect poly [expr {$xGateBack - 0.075}] $yBar0 [expr {$xGateBack + 0.075}] [expr {$yN1 + 0.13}]
rect poly [expr {$xGateBack - 0.1}] [expr {$yP1 - 0.55}] [expr {$xGateBack + 0.1}] $yRowP
rect poly [expr {$xGateIn - 0.075}] $yRowN [expr {$xGateIn + 0.075}] [expr {$yN1 + 0.13}]

# gate contacts
set xContactG 0.85
set xContactIn 1.875
set xContactBack 2.74
set xContactQ 3.35
set xContactOut 3.75
foreach {x y} [list \
        $xContactG $yRowG $xGateD $yRowG \
        $xContactIn $yRowP $xContactIn $yRowN \
        $xContactBack $yRowP $xContactQ $yRowP $xContactOut $yRowN] {
    polycontact $x $y
    lipad $x $y
}

# ---------------------------------------------------------------- wiring
# sources to the rails
rect li [expr {$xSource1 - 0.085}] $yNwTap [expr {$xSource1 + 0.085}] [expr {$yP1 - 0.045}]
rect li [expr {$xSource2 - 0.085}] $yNwTap [expr {$xSource2 + 0.085}] [expr {$yP1 + 0.02}]
foreach x [list $xSource1 $xSource2] {
    rect li [expr {$x - 0.085}] [expr {$yN0 + 0.045}] [expr {$x + 0.085}] $yTap
}

# GB, X and Q drains joined across the gap
foreach x [list $xGB $xX] {
    rect li [expr {$x - 0.085}] [expr {$yP1 - 0.375}] [expr {$x + 0.085}] [expr {$yN0 + 0.375}]
}
rect li [expr {$xQ - 0.085}] [expr {$yP0 - 0.02}] [expr {$xQ + 0.085}] [expr {$yN0 + 0.375}]

# GB to the input pfet's gate
rect li $xGB [expr {$yRowP - 0.085}] $xContactIn [expr {$yRowP + 0.085}]

# G: both half gates and the G inverter onto the G line
rect li [expr {$xContactIn - 0.085}] [expr {$yRowG - 0.085}] [expr {$xContactIn + 0.085}] $yRowN
rect li [expr {$xContactBack - 0.085}] $yRowP [expr {$xContactBack + 0.085}] [expr {$yRowG + 0.085}]
foreach x [list $xContactG $xContactIn $xContactBack] {
    cut mcon $x $yRowG
}

# Q to the feedback gates, X to the output gates
rect li $xContactQ [expr {$yRowP - 0.085}] $xQ [expr {$yRowP + 0.085}]
rect li $xX [expr {$yRowN - 0.085}] $xContactOut [expr {$yRowN + 0.085}]

# D from the top edge onto its gate
rect li [expr {$xGateD - 0.085}] $yRowG [expr {$xGateD + 0.085}] [expr {$yRowN + 0.085}]
mcon_at $xGateD $yRowN
via_at $xGateD $yRowN
rect m2 [expr {$xGateD - 0.07}] $yRowN [expr {$xGateD + 0.07}] $top

# Q down to the bottom edge
mcon_at $xQ $yRowP
via_at $xQ $yRowP
rect m2 [expr {$xQ - 0.07}] 0 [expr {$xQ + 0.07}] $yRowP

# ---------------------------------------------------------------- ports
pin D m2 $xGateD [expr {$top - 0.1}]
pin G m1 5.5 $yRowG
pin Q m2 $xQ 0.1
pin VDD m1 1.2 $yNwTap
pin VSS m1 1.2 $yTap
make_ports {D G Q VDD VSS}

# check, write and report
set errors [check_drc input_latch]
lassign [bounding_box] width height
puts [format "input_latch area: %.2f um2 (bounding box %.3f um by %.3f um)" [expr {$width * $height}] $width $height]
write_views input_latch $errors
