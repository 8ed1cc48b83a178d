# PROCEDURES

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

# SAMPLING SWITCH
# Drawn once for the sense channel with the preamp to its right; the reference channel is its mirror image.

proc draw_switch {} {
    global sw

    # capacitor column, MIM right edges aligned at sw(edge)
    set e $sw(edge)
    capacitor xcin 12 [expr {$e - 6}] 6.6
    capacitor xch 18.25 [expr {$e - 9.125}] 23.925
    capacitor xcbot 7 [expr {$e - 3.5}] 38.75
    capacitor xcb 10 [expr {$e - 5}] 49.45
    foreach {net offset} {vss 1.0 vout 1.7 vin 2.4 bottom 3.1 top 3.8 gate 4.5 transfer 5.2 vdd 5.9} {
        set lane($net) [expr {$e + $offset}]
        set sw(lane_$net) $lane($net)
    }

    set vin_cap [topplate xcin $lane(vin) 9.0]
    set vss_in [bottomplate xcin $lane(vss) 3.0]
    set vout_cap [topplate xch $lane(vout) 26.0]
    set vss_hold [bottomplate xch $lane(vss) 18.0]
    set bottom_low [topplate xcbot $lane(bottom) 40.0]
    set vss_bot [bottomplate xcbot $lane(vss) 37.0]
    set top_cap [topplate xcb $lane(top) 51.5]
    set bottom_cap [bottomplate xcb $lane(bottom) 46.5]

    # nmos row, gates up to the clock tracks
    set yn 61.0
    row 4.0 $yn {
        {xmbot sg13_lv_nmos 1 up w 0.3 l 1}
        {xmzn sg13_lv_nmos 1 up w 0.3 l 0.13}
        {xmin sg13_lv_nmos 0 up w 0.5 l 0.13}
        {xms sg13_lv_nmos 0 up w 0.5 l 0.13}
        {xmc sg13_lv_nmos 0 up w 0.5 l 0.5}
        {xmd1 sg13_lv_nmos 0 up w 0.5 l 0.5}
        {xmd2 sg13_lv_nmos 0 up w 0.5 l 0.5}
    }

    # pmos row, gates down to the clock tracks; the gate-node load sits in its own well
    set yp 68.4
    device xmcg sg13_lv_pmos 4.6 $yp 0 down w 1.6 l 1
    row 9.6 $yp {
        {xmchg sg13_lv_pmos 0 down w 0.5 l 1}
        {xmxfer sg13_lv_pmos 0 down w 1 l 0.13}
        {xmzh sg13_lv_pmos 0 down w 0.3 l 0.5}
    }

    # NMOS SOURCES AND DRAINS
    set bottom_pair [sd xmbot D]
    wire m2 0.2 {*}$bottom_pair {*}[sd xmzn S]
    set vin_pair [sd xmin S]
    wire m2 0.2 {*}$vin_pair {*}[sd xms D]
    wire m2 0.2 {*}[sd xmc S] {*}[sd xmd1 D]
    wire m2 0.2 {*}[sd xmd1 S] {*}[sd xmd2 D]
    set y [expr {$yn - 1.4}]
    track $y [list [sd xmbot S] [sd xmd2 S] [ring xmbot bl] [ring xmin bl] [ring xmd2 br]] $lane(vss)
    track [expr {$y - 0.6}] [list $bottom_pair [sd xmin D]] $lane(bottom)
    track [expr {$y - 1.2}] [list [sd xmzn D]] $lane(transfer)
    track [expr {$y - 1.8}] [list $vin_pair] $lane(vin)
    track [expr {$y - 2.4}] [list [sd xms S]] $lane(vout)
    track [expr {$y - 3.0}] [list [sd xmc D]] $lane(gate)

    # CLOCK AND GATE TRACKS
    set gate_pair [gate xmin G]
    wire m2 0.2 {*}$gate_pair {*}[gate xms G]
    set ph1b_pair [gate xmd1 G]
    wire m2 0.2 {*}$ph1b_pair {*}[gate xmd2 G]
    set y [expr {$yn + 1.4}]
    set sw(y_gate) $y
    track $y [list $gate_pair] $lane(gate)
    foreach {net offset} {vss 0.6 vdd 1.2 ph1 1.8 ph1b 2.4 ph2 3.0 ph2b 3.6 transfer 4.2} {
        set sw(y_$net) [expr {$y + $offset}]
    }
    set sw(width) [expr {$e + 6.3}]
    track $sw(y_vss) [list [gate xmcg G]] 0 $sw(width)
    track $sw(y_vdd) [list [gate xmc G]] 0 $sw(width)
    track $sw(y_ph1) [list [gate xmzn G] [gate xmzh G]] 0 $sw(width)
    track $sw(y_ph1b) [list $ph1b_pair] 0 $sw(width)
    track $sw(y_ph2) [list [gate xmbot G]] 0 $sw(width)
    track $sw(y_ph2b) [list [gate xmchg G]] 0 $sw(width)
    track $sw(y_transfer) [list [gate xmxfer G]] $lane(transfer)

    # PMOS SOURCES, DRAINS AND WELLS
    tie xmcg D
    tie xmcg S
    foreach inst {xmchg xmxfer xmzh} {tie $inst S}
    set y [expr {$yp + 2.4}]
    track $y [list [sd xmchg D]] $lane(vdd)
    track [expr {$y + 0.6}] [list [sd xmxfer D] [ring xmcg tr]] $lane(gate)
    track [expr {$y + 1.2}] [list [sd xmzh D]] $lane(transfer)
    track [expr {$y + 1.8}] [list [ring xmchg tl] [ring xmzh tr]] $lane(top)

    # LANES
    set y [expr {$yn - 1.4}]
    riser $lane(vss) [lindex $vss_in 1] $sw(y_vss) $y $sw(y_vss)
    riser $lane(vout) [lindex $vout_cap 1] [expr {$y - 2.4}] [expr {$y - 2.4}]
    riser $lane(vin) [lindex $vin_cap 1] [expr {$y - 1.8}] [expr {$y - 1.8}]
    riser $lane(bottom) [lindex $bottom_low 1] [expr {$y - 0.6}] [expr {$y - 0.6}]
    riser $lane(top) [lindex $top_cap 1] [expr {$yp + 4.2}] [expr {$yp + 4.2}]
    riser $lane(gate) [expr {$y - 3.0}] [expr {$yp + 3.0}] [expr {$y - 3.0}] $sw(y_gate) [expr {$yp + 3.0}]
    riser $lane(transfer) [expr {$y - 1.2}] [expr {$yp + 3.6}] [expr {$y - 1.2}] $sw(y_transfer) [expr {$yp + 3.6}]
    riser $lane(vdd) $sw(y_vdd) [expr {$yp + 2.4}] $sw(y_vdd) [expr {$yp + 2.4}]
}

# BUFFER

proc draw_buffer {} {
    global buf

    # pmos row on top, gates down
    set yp 16.0
    row 6.41 $yp {
        {xmep sg13_lv_pmos 0 down w 0.3 l 0.13}
        {xmpe sg13_lv_pmos 1 down w 1.2 l 0.13}
        {xmpt sg13_lv_pmos 1 down w 1.2 l 0.3}
        {xmpl sg13_lv_pmos 0 down w 1.2 l 0.3}
        {xmpr sg13_lv_pmos 1 down w 1.2 l 0.3}
        {xmpu sg13_lv_pmos 0 down w 0.3 l 0.13}
        {xmop sg13_lv_pmos 1 down w 0.6 l 0.13}
    }
    well {xmep xmpe xmpt xmpl xmpr xmpu xmop}

    # input and output nmos, gates up
    set y1 9.0
    row 1.0 $y1 {
        {xmen sg13_lv_nmos 0 up w 0.3 l 0.13}
        {xmnl sg13_lv_nmos 0 up w 0.15 l 6}
        {xmnr sg13_lv_nmos 1 up w 0.15 l 6}
        {xmon sg13_lv_nmos 0 up w 0.15 l 4}
    }

    # tail stack, gates down
    set y2 3.0
    row 4.0 $y2 {
        {xmnt1 sg13_lv_nmos 0 down w 0.15 l 6}
        {xmnt2 sg13_lv_nmos 0 down w 0.15 l 6}
        {xmne sg13_lv_nmos 0 down w 0.3 l 0.13}
    }

    foreach {net x} {en 2.6 enb 4.2 vdd 5.4 dn 9.0 bias 11.2 dp 14.4 amp 18.6 out 19.4 vss 21.5} {
        set buf(x_$net) $x
    }

    # PMOS SOURCES AND DRAINS
    foreach inst {xmep xmpe xmpu xmop} {tie $inst S}
    wire m2 0.2 {*}[sd xmpe D] {*}[sd xmpt S]
    set sp [sd xmpl S]
    wire m2 0.2 {*}$sp {*}[sd xmpr S]
    set amp [sd xmpr D]
    wire m2 0.2 {*}$amp {*}[sd xmpu D]
    track 18.4 [list [ring xmep tl] [ring xmop tr]] $buf(x_vdd)
    track 19.0 [list [sd xmep D]] $buf(x_enb)
    track 19.0 [list [sd xmpt D] $sp]
    track 19.6 [list [sd xmpl D]] $buf(x_bias)
    track 19.6 [list $amp] $buf(x_amp)
    track 20.2 [list [sd xmop D]] $buf(x_out)

    # GATES
    track 10.6 [list [gate xmep G] [gate xmpu G] [gate xmen G]] $buf(x_en)
    track 11.2 [list [gate xmpl G] [gate xmnl G]] $buf(x_dn)
    track 11.8 [list [gate xmpr G] [gate xmnr G]] $buf(x_dp)
    track 11.8 [list [gate xmop G] [gate xmon G]] $buf(x_amp)
    track 12.4 [list [gate xmpt G]] $buf(x_bias)
    track 12.4 [list [gate xmpe G]] $buf(x_enb)
    track 1.6 [list [gate xmnt1 G] [gate xmnt2 G]] $buf(x_bias)
    track 1.0 [list [gate xmne G]] $buf(x_en)

    # NMOS SOURCES AND DRAINS
    foreach inst {xmen xmon xmne} {tie $inst S}
    set sn [sd xmnl S]
    wire m2 0.2 {*}$sn {*}[sd xmnr S]
    wire m2 0.2 {*}[sd xmnt1 S] {*}[sd xmnt2 D]
    wire m2 0.2 {*}[sd xmnt2 S] {*}[sd xmne D]
    track 7.4 [list [ring xmen bl] [ring xmon br] [ring xmnt2 tl]] $buf(x_vss)
    track 6.8 [list $sn [sd xmnt1 D]]
    track 6.2 [list [sd xmen D]] $buf(x_enb)
    track 5.6 [list [sd xmnl D]] $buf(x_bias)
    track 5.6 [list [sd xmnr D]] $buf(x_amp)
    track 5.0 [list [sd xmon D]] $buf(x_out)

    # RISERS
    riser $buf(x_enb) 6.2 19.0 6.2 12.4 19.0
    riser $buf(x_bias) 1.6 19.6 1.6 5.6 12.4 19.6
    riser $buf(x_amp) 5.6 19.6 5.6 11.8 19.6
    riser $buf(x_out) 0 20.2 5.0 20.2
    set buf(top) 21.0
    riser $buf(x_en) 1.0 $buf(top) 1.0 10.6
    riser $buf(x_dn) 11.2 $buf(top) 11.2
    riser $buf(x_dp) 11.8 $buf(top) 11.8
    riser $buf(x_vdd) 18.4 $buf(top) 18.4
    riser $buf(x_vss) 7.4 $buf(top) 7.4
}
