# Drawing procedures of the layout scripts

# Every shape is shifted up by dy, which places a group of the periphery
set dy 0
proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::dy}]
    set y2 [expr {$y2 + $::dy}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y} {
    if {[string match m* $layer]} {
        rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    }
    set y [expr {$y + $::dy}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Square cut of a given size centred on (x, y)
proc cut {layer x y {size 0.17}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Local interconnect over a cut, 0.08 beyond it on the x sides
proc lipad {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# li to met1 contact with its met1 landing
proc mcon_at {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met1 to met2 via with both landings
proc via_at {x y} {
    cut via $x $y 0.26
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# met2 to met3 via with both landings, met2 long in y
proc via2_at {x y} {
    cut via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Tap of 0.41 um square with its cut and li
proc tap {type x y} {
    if {$type eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    cut $contact $x $y
    lipad $x $y
}

# Poly contact pad: 0.08 of poly beyond the cut on x, 0.05 on y
proc polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    cut pc $x $y
}

# Make the labelled pins ports, in the schematic's order
proc make_ports {names} {
    set index 1
    foreach name $names {
        select top cell
        findlabel $name
        port make $index
        incr index
    }
}

# Run Magic's full rules on the top cell, print and return the error count
proc check_drc {cell} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell DRC errors (Magic): $errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 1]"
    }
    return $errors
}

# Width and height of the top cell's bounding box in um
proc bounding_box {} {
    select top cell
    set bounds [box values]
    set scale [expr {[cif scale out] * 1.0}]
    return [list [expr {([lindex $bounds 2] - [lindex $bounds 0]) * $scale}] \
        [expr {([lindex $bounds 3] - [lindex $bounds 1]) * $scale}]]
}

# Write the views, then fail the build on any Magic DRC error
proc write_views {cell errors} {
    save $cell
    gds write $cell.gds
    if {$errors > 0} {
        puts "$cell layout has $errors Magic DRC errors"
        exit 1
    }
    quit -noprompt
}
