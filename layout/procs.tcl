# LAYERS

set metal {m1 m2 m3 m4 m5}
set cut {via1 via2 via3 via4}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Manhattan wire through x y pairs, each end extended by half the width
proc wire {layer width args} {
    set h [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Via stack between metal levels, with larger pads on the levels in between for their least area
proc via {x y from to} {
    for {set k $from} {$k <= $to} {incr k} {
        set h [expr {$k > $from && $k < $to ? 0.19 : 0.15}]
        rect [lindex $::metal $k-1] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set k $from} {$k < $to} {incr k} {
        rect [lindex $::cut $k-1] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Kit device centred on x y, mirrored when flip is 1, with its gate contacts on the side given (down or up).
# With gate contacts on one side only the generator puts the ring too close to the other gate end (pSD.i,
# pSD.j), so the ring distance is set by hand.
proc device {name type x y flip gates args} {
    set ::facing($name) [expr {$gates eq "up" ? -1 : 1}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0 guard 1 \
        topc [expr {$gates eq "up"}] botc [expr {$gates ne "up"}] set_y_to_guard 0.4
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
}

proc pin {inst label} {
    box -1000um -1000um -1000um -1000um
    goto $inst/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000} {error "no label $label on $inst"}
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Source or drain via, moved up off the contact row so that its pads clear the gate contact
proc sd {inst label} {
    lassign [pin $inst $label] x y
    set y [expr {$y + 0.1 * $::facing($inst)}]
    via $x $y 1 2
    return [list $x $y]
}

# Both drains of a two-finger device; the right-hand contact carries no label and mirrors D0 about S1
proc drains {inst} {
    lassign [pin $inst D0] x0 y
    lassign [pin $inst S1] x1
    set y [expr {$y + 0.1 * $::facing($inst)}]
    set x2 [expr {2 * $x1 - $x0}]
    via $x0 $y 1 2
    via $x2 $y 1 2
    return [list [list $x0 $y] [list $x2 $y]]
}

proc gate {inst label} {
    lassign [pin $inst $label] x y
    rect m1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return [list $x $y]
}

# Devices left to right from x with overlapping guard rings, centred on y. Only the first ring has contacts on
# its left side, so that no two contacts overlap.
proc row {x y devices} {
    set contacts 1
    foreach entry $devices {
        lassign $entry name type flip gates
        device $name $type 0 0 $flip $gates {*}[lrange $entry 4 end] [expr {$flip ? "grc" : "glc"}] $contacts
        set contacts 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [um [expr {$x - 0.46}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
        set x [expr {$x + $x2 - $x1 - 0.92}]
    }
    return $x
}

# Guard ring line of a device on one side (l r b t); the bounding box is the ring grown by 0.46
proc edge {inst side} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    return [dict get [list l [expr {$x1 + 0.46}] r [expr {$x2 - 0.46}] \
        b [expr {$y1 + 0.46}] t [expr {$y2 - 0.46}]] $side]
}

# Via on a guard ring corner (bl br tl tr)
proc ring {inst corner} {
    set x [edge $inst [string index $corner 1]]
    set y [edge $inst [string index $corner 0]]
    via $x $y 1 2
    return [list $x $y]
}

# Width and height of a device's guard ring, from a trial placement
proc unit_size {type params} {
    device trial $type 0 0 0 down {*}$params
    select cell trial
    lassign [box values] x1 y1 x2 y2
    delete
    return [list [expr {$x2 - $x1 - 0.92}] [expr {$y2 - $y1 - 0.92}]]
}

proc unit_width {type params} {
    return [lindex [unit_size $type $params] 0]
}

# Mirror image of a row pattern, sense and reference sides exchanged
proc mirrored {pattern} {
    return [lmap role [lreverse $pattern] {string map {P N N P} $role}]
}

# Row of units centred on x = 0; the left half is flipped, so that the two halves are mirror images
proc centred_row {y type params names} {
    set half [expr {[llength $names] / 2}]
    set units {}
    foreach name $names {
        lappend units [list $name $type [expr {[llength $units] < $half}] [lindex $params 0] {*}[lrange $params 1 end]]
    }
    set width [expr {[row 0 $y $units]}]
    foreach name $names {
        select cell $name
        lassign [box values] x1 y1
        move to [um [expr {$x1 - $width / 2.0}]] [um $y1]
    }
    return [expr {$width / 2.0}]
}

# N-well over the bounding box of a row of pmos, so that rings of different heights leave no notch
proc well {insts} {
    set boxes {}
    foreach inst $insts {
        select cell $inst
        lappend boxes [box values]
    }
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect nwell $x1 $y1 $x2 $y2
}

# Gate contact joined to the guard ring beside it
proc tiegate {inst} {
    lassign [pin $inst G] x y
    set ring [edge $inst [expr {$::facing($inst) > 0 ? "b" : "t"}]]
    rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ring
}

# Source or drain strip joined to the guard ring on the side away from the gate contacts
proc tie {inst label} {
    lassign [pin $inst $label] x y
    set ring [edge $inst [expr {$::facing($inst) > 0 ? "t" : "b"}]]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ring
}

# Metal3 track at height y fed by Metal2 risers from the given via points; more x values stretch it
proc track {y points args} {
    set xs $args
    foreach point $points {
        lassign $point x from
        rect m2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $y
        via $x $y 2 3
        lappend xs $x
    }
    wire m3 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Metal4 riser at x from y1 to y2, with a via to Metal3 at each further height
proc riser {x y1 y2 args} {
    wire m4 0.3 $x $y1 $x $y2
    foreach y $args {via $x $y 3 4}
}

# MIM capacitor centred on x y
proc capacitor {name size x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
}

# Top plate brought out on TopMetal1 to the right, down to Metal4 at x
proc topplate {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    rect m6 [expr {$x2 - 1.8}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.85}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    via $x [expr {$y - 0.6}] 4 5
    return [list $x [expr {$y - 0.6}]]
}

# Bottom plate brought out on a Metal5 tab to the right, down to Metal4 at x
proc bottomplate {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    rect m5 [expr {$x2 - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via $x $y 4 5
    return [list $x $y]
}

# Via1 with its Metal1 reaching from y to the contact at y_contact; the Metal2 is drawn by the caller
proc line_via {x y y_contact} {
    rect m1 [expr {$x - 0.15}] [expr {min($y - 0.105, $y_contact)}] [expr {$x + 0.15}] [expr {max($y + 0.105, $y_contact)}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Instance with its own origin at x y, or the mirror image of that placement when flip is 1
proc place {cell name x y flip} {
    lassign $::bbox($cell) x1 y1 x2
    box 0 0 0 0
    getcell $cell
    identify $name
    if {$flip} {
        sideways
        move to [um [expr {-$x - $x2}]] [um [expr {$y + $y1}]]
    } else {
        move to [um [expr {$x + $x1}]] [um [expr {$y + $y1}]]
    }
}

proc portlabel {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
