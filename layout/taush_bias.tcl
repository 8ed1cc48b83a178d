source layout/procs.tcl

cellname create taush_bias
load taush_bias -silent

# MIRROR ROW
# One diffusion of 0.25u/1u fingers with the gates down. The pattern gives the net of each contact and gate in
# turn, from the diode group out to the right end, and the left half is its mirror image. Off dummies with
# their gates at VDD close the odd counts, because every drain contact serves the two fingers beside it.

set unit {w 0.25 l 1}
set centre {vdd  vdd vdd  ibias ibias  ibias vdd  ibias ibias  ibias vdd  ibias ibias  vdd vdd}
set outward {ibias casc  vdd vdd  ibias ln  vdd vdd}
for {set i 0} {$i < 10} {incr i} {lappend outward ibias tail ibias vdd}
lappend outward ibias lp
set pattern [concat [lreverse $outward] $centre $outward]
set fingers [expr {[llength $pattern] / 2}]

set y_row 1.275
device mirror sg13_lv_pmos 0 $y_row 0 down {*}$unit nf $fingers
lassign [pin mirror D0] x_first y_contact
set pitch [expr {[lindex [pin mirror S1] 0] - $x_first}]
lassign [pin mirror G0] x_gate y_gate
set ring_top [edge mirror t]
set ring_bottom [edge mirror b]
set y_drain [expr {$y_contact + 0.1}]
set y_gate_line [expr {$y_gate - 0.05}]

# CONTACTS
foreach net {tail lp ln casc} {set drains($net) {}}
for {set j 0} {$j <= $fingers} {incr j} {
    set net [lindex $pattern [expr {2 * $j}]]
    set x [expr {$x_first + $j * $pitch}]
    if {$net eq "vdd"} {
        rect m1 [expr {$x - 0.13}] $y_contact [expr {$x + 0.13}] $ring_top
        continue
    }
    via $x $y_drain 1 2
    if {$net eq "ibias"} {
        rect m2 [expr {$x - 0.15}] $y_gate_line [expr {$x + 0.15}] $y_drain
    } else {
        lappend drains($net) [list $x $y_drain]
    }
}

# GATES
# The gate vias sit below the gate contacts, where their Metal1 clears the source and drain contacts.
set gates {}
for {set k 0} {$k < $fingers} {incr k} {
    set x [expr {$x_gate + $k * $pitch}]
    if {[lindex $pattern [expr {2 * $k + 1}]] eq "vdd"} {
        rect m1 [expr {$x - 0.2}] $ring_bottom [expr {$x + 0.2}] $y_gate
        continue
    }
    rect m1 [expr {$x - 0.2}] [expr {$y_gate_line - 0.105}] [expr {$x + 0.2}] [expr {$y_gate_line + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y_gate_line - 0.1}] [expr {$x + 0.1}] [expr {$y_gate_line + 0.1}]
    lappend gates $x
}
rect m2 [expr {[tcl::mathfunc::min {*}$gates] - 0.15}] [expr {$y_gate_line - 0.105}] \
    [expr {[tcl::mathfunc::max {*}$gates] + 0.15}] [expr {$y_gate_line + 0.105}]

# ENABLE SWITCHES
# Gates up, so the sources drop to the drain tracks and the drains rise to the top edge. Only the tail switch
# reaches down to the mirror ring, whose top side it shares.
set y_switch [expr {$ring_top + [lindex [unit_size sg13_lv_pmos {w 2 l 0.5}] 1] / 2.0}]
row [expr {-2 * [unit_width sg13_lv_pmos {w 0.5 l 0.5}]}] $y_switch {
    {xsc sg13_lv_pmos 0 up w 0.5 l 0.5}
    {xsn sg13_lv_pmos 0 up w 0.5 l 0.5}
    {xst sg13_lv_pmos 0 up w 2 l 0.5 gbc 0}
    {xsp sg13_lv_pmos 1 up w 0.5 l 0.5}
}
well {xsc xsn xst xsp}

# ENABLE INVERTER
# Turned upside down so that its VDD rail faces the mirror ring. The rail is kept 0.55 um above the ring,
# where the two rows of tap contacts cannot meet.
set x_inverter -6.6
set y_inverter [expr {$ring_top + 0.55}]
box [um $x_inverter] [um $y_inverter] [um $x_inverter] [um $y_inverter]
select cell [getcell sg13g2_inv_1]
identify xinv
upsidedown
move to [um [expr {$x_inverter - 0.24}]] [um [expr {$y_inverter - 0.39}]]

# point of the kit cell's own layout, with its VSS rail at v = 0
proc bias_inverter_point {u v} {
    return [list [expr {$::x_inverter + $u}] [expr {$::y_inverter + 3.78 - $v}]]
}

rect m1 $x_inverter $ring_top [expr {$x_inverter + 1.44}] $y_inverter
rect nwell [expr {$x_inverter + 1.68}] [expr {$y_inverter - 0.39}] [edge xsc l] [expr {$y_inverter + 2.03}]

# DRAIN TRACKS
# LP and TAIL both run the length of the row, so they take the lowest and the highest track. LP lies at the
# height of the drain vias, and its via Metal2 is grown upwards for its least area, away from the gate line.
set y_track(lp) $y_drain
set y_track(casc) [expr {$y_drain + 0.6}]
set y_track(ln) [expr {$y_drain + 1.2}]
set y_track(tail) [expr {$y_drain + 1.8}]
foreach point $drains(lp) {
    lassign $point x y
    via $x $y 2 3
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.33}]
}
foreach {net inst} {lp xsp casc xsc ln xsn tail xst} {
    track $y_track($net) [list {*}$drains($net) [sd $inst S]]
}

# SWITCH GATES AND OUTPUTS
# The enable_bar line runs above the switch gates and clear of the EN via on the inverter input. Each drain
# rises on a narrow line kept to the side of its via away from the gate pad.
select cell xinv
set y_top [lindex [box values] 3]
set y_enable_bar [expr {$y_row + 4.0}]
set points {}
foreach {net inst} {CASC xsc LN xsn TAIL xst LP xsp} {
    lassign [gate $inst G] x_pad y
    rect m2 [expr {$x_pad - 0.15}] $y [expr {$x_pad + 0.15}] $y_enable_bar
    lappend points [list $x_pad $y_enable_bar]
    lassign [sd $inst D] x y
    set x [expr {$x < $x_pad ? $x - 0.05 : $x + 0.05}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_top
    set output($net) $x
}
lassign [bias_inverter_point 0.97 [expr {3.78 - $y_enable_bar + $y_inverter}]] x_inverter_output
via $x_inverter_output $y_enable_bar 1 3
foreach point $points {via {*}$point 2 3}
wire m3 0.3 $x_inverter_output $y_enable_bar [lindex $points end 0] $y_enable_bar

# RAILS AND INPUTS
select cell mirror
lassign [box values] x_left y_bottom x_right
rect m1 $x_left [expr {$ring_bottom - 0.36}] $x_right [expr {$ring_bottom + 0.08}]
rect m1 $x_left [expr {$y_inverter + 3.56}] $x_right $y_top
lassign [bias_inverter_point 0.4675 1.685] x_enable y_enable
via $x_enable $y_enable 1 2
wire m2 0.3 $x_enable $y_enable [expr {$x_left + 0.15}] $y_enable
rect m2 -0.15 $y_bottom 0.15 $y_gate_line

# PORTS
set y_port [expr {$y_top - 0.15}]
set y_vdd [expr {$ring_bottom - 0.14}]
set y_vss [expr {$y_inverter + 3.78}]
set ports [list IBIAS [list 0 [expr {$y_bottom + 0.15}] m2] EN [list [expr {$x_left + 0.15}] $y_enable m2] \
    TAIL [list $output(TAIL) $y_port m2] LP [list $output(LP) $y_port m2] LN [list $output(LN) $y_port m2] \
    CASC [list $output(CASC) $y_port m2] VDD [list [expr {$x_left + 0.15}] $y_vdd m1] \
    VSS [list [expr {$x_left + 0.15}] $y_vss m1]]
foreach {name point} $ports {
    portlabel $name [lindex $point 2] {*}[lrange $point 0 1]
    set pins(taush_bias,$name) [list {*}[lmap value [lrange $point 0 1] {format %.3f $value}] [lindex $point 2]]
}

select top cell
set bbox(taush_bias) [box values]
