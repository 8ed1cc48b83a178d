source layout/procs.tcl

# The block scripts share the global namespace, so the core's places that the top level needs are copied
# before the other blocks are drawn.
source layout/taush_core.tcl
foreach net {vss vdd ph1 ph1b ph2 ph2b} {
    set core(y_$net) $sw(y_$net)
}
foreach net {decide decideb tail casc} {
    set core(y_$net) [expr {$y_preamp + $pre(y_$net)}]
}
set core(y_presetb) $y_preset
foreach net {lp ln} {
    set core(x_$net) $pre(x_$net)
    set core(y_$net) [expr {$y_preamp + $pre(y_$net) + 1.0}]
}
set core(x_out) [expr {$x_buffer + $buf(x_out)}]
set core(x_capacitor) [expr {$x_switch + $sw(edge) - 6.0}]   ;# input capacitor of the sense switch

foreach block {taush_clockgen taush_bias taush_por} {
    source layout/$block.tcl
}

# FLOOR PLAN
# The core keeps its own coordinates, centre line at x = 0. The clock generator sits over the core's clock bus,
# the mirror row under the core, and the power-on reset in the empty corner right of the buffer. The supply ring
# runs around all of them, VDD inside VSS, Metal3 across and Metal4 up the sides.

set y_clock 73.8                        ;# clock generator's VSS rail, over the bus
set y_bias -10.2                        ;# mirror row's bottom edge
set x_reset 12.6                        ;# power-on reset's lower left corner
set y_reset 3.0

set x_side 62.6                         ;# EN and ENABLE, outside the core
foreach {net centre} {vdd 63.65 vss 65.15} {set ring_x($net) $centre}
set y_top_vdd 82.1
set y_top_vss 83.6
set y_bottom_vdd [expr {$y_bias - 1.8}]
set y_bottom_vss [expr {$y_bias - 3.3}]
set ring_width 1.0
set top [expr {$y_top_vss + $ring_width / 2.0}]
set bottom [expr {$y_bottom_vss - $ring_width / 2.0}]
set left [expr {-$ring_x(vss) - $ring_width / 2.0}]

# channel between the mirror row and the core
set y_lp -2.9
set y_ln -2.2
set y_tail -1.5
set y_en -0.9
set y_enable -0.3

cellname create taush
load taush -silent

place taush_core xcore 0 0 0
place taush_clockgen xclock 0 $y_clock 0
place taush_bias xbias 0 $y_bias 0
place taush_por xpor $x_reset $y_reset 0

# Port of a placed block in the macro's coordinates, as x y layer
proc block_port {block x0 y0 name} {
    lassign $::pins($block,$name) x y layer
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] $layer]
}

proc clock_port {name} {return [block_port taush_clockgen 0 $::y_clock $name]}
proc bias_port {name} {return [block_port taush_bias 0 $::y_bias $name]}
proc reset_port {name} {return [block_port taush_por $::x_reset $::y_reset $name]}

# Four stacks on a 0.5 um grid, where the ring's 1 um lines meet
proc via_block {x y from to} {
    foreach dx {-0.25 0.25} {
        foreach dy {-0.25 0.25} {via [expr {$x + $dx}] [expr {$y + $dy}] $from $to}
    }
}

# SUPPLY RING
foreach net {vdd vss} {
    set x $ring_x($net)
    set y_high [set y_top_$net]
    set y_low [set y_bottom_$net]
    wire m3 $ring_width -$x $y_high $x $y_high
    wire m3 $ring_width -$x $y_low $x $y_low
    wire m4 $ring_width -$x $y_low -$x $y_high
    wire m4 $ring_width $x $y_low $x $y_high
    foreach corner_x [list -$x $x] {
        foreach corner_y [list $y_low $y_high] {via_block $corner_x $corner_y 3 4}
    }
}

# CORE SUPPLIES
# The core's own VSS and VDD lines on the clock bus end at both of its edges, where they are taken out to the ring.
foreach {net y} [list vss $core(y_vss) vdd $core(y_vdd)] {
    foreach side {-1 1} {
        wire m3 0.3 [expr {$side * 61.7}] $y [expr {$side * $ring_x($net)}] $y
        via [expr {$side * $ring_x($net)}] $y 3 4
    }
}

# CLOCK GENERATOR SUPPLIES
lassign [clock_port VSS] x y
rect m1 [expr {$x - 0.8}] [expr {$y - 0.22}] $x [expr {$y + 0.22}]
via -21.1 $y 1 2
wire m2 0.3 -21.1 $y -21.1 $y_top_vss
via -21.1 $y_top_vss 2 3
lassign [clock_port VDD] x y
set x_end [lindex $bbox(taush_clockgen) 2]
rect m1 $x_end [expr {$y - 0.22}] [expr {$x_end + 0.8}] [expr {$y + 0.22}]
via [expr {$x_end + 0.5}] $y 1 2
wire m2 0.3 [expr {$x_end + 0.5}] $y [expr {$x_end + 0.5}] $y_top_vdd
via [expr {$x_end + 0.5}] $y_top_vdd 2 3

# MIRROR ROW SUPPLIES
# VDD runs along the row's bottom edge and VSS along its top, each out past both ends.
lassign [bias_port VDD] x y_vdd
lassign [bias_port VSS] x y_vss
foreach side {-1 1} {
    set x [expr {$side * 41.5}]
    via $x $y_vdd 1 2
    wire m2 0.3 $x $y_vdd $x $y_bottom_vdd
    via $x $y_bottom_vdd 2 3
    set x [expr {$side * 42.9}]
    rect m1 [expr {$side * 42.0}] [expr {$y_vss - 0.22}] [expr {$side * 43.2}] [expr {$y_vss + 0.22}]
    via $x $y_vss 1 4
    wire m4 0.3 $x $y_vss $x $y_bottom_vss
    via $x $y_bottom_vss 3 4
}

# POWER-ON RESET SUPPLIES
# Two Metal4 straps run down beside the mirror row's right end to the ring.
set x_reset_end [expr {$x_reset + [lindex $bbox(taush_por) 2]}]
foreach {net x strap_y} [list VSS 33.95 $y_bottom_vss VDD 34.65 $y_bottom_vdd] {
    lassign [reset_port $net] x_port y
    rect m1 [expr {$x_reset_end - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via $x $y 1 4
    wire m4 0.3 $x $y $x $strap_y
    via $x $strap_y 3 4
}

# CLOCK PHASES
# Each phase leaves the clock generator on Metal2, turns on Metal3 towards the centre line and drops on Metal4
# onto its line of the core's clock bus within 0.9 um of the centre, so both switches see about the same route.
foreach {net jog x_drop} {PH1 72.9 -0.3 PH2 72.9 0.3 PH1B 72.3 -0.9 PH2B 72.3 0.9} {
    lassign [clock_port $net] x y
    wire m2 0.2 $x $y $x $jog
    via $x $jog 2 3
    wire m3 0.3 $x $jog $x_drop $jog
    via $x_drop $jog 3 4
    set y_line $core(y_[string tolower $net])
    wire m4 0.3 $x_drop $jog $x_drop $y_line
    via $x_drop $y_line 3 4
}

# DECISION PHASE AND PRESET
# DECIDE, DECIDEB and PRESETB come down the centre line on Metal5 to their Metal3 tracks in the core. On the
# way they cross HS, the tail and HR, each once and over the same width, above a Metal4 plate on VSS that
# covers them from the core's clock bus down past the input pair.
foreach net {DECIDE DECIDEB PRESETB} {
    set y_target $core(y_[string tolower $net])
    lassign [clock_port $net] x y
    via $x $y 2 5
    wire m5 0.3 $x $y $x $y_target
    via $x $y_target 3 5
}
set y_shield 43.0
rect m4 -2.3 $y_shield 2.3 [expr {$core(y_vss) + 0.15}]
foreach x {-1.8 -0.6 0.6 1.8} {
    via $x $core(y_vss) 3 4
}

# BIAS LINES
# TAIL, LP and LN turn along the channel under the core on Metal4 and rise on Metal5. TAIL lands right of the
# held inputs' tracks, so it crosses neither, and LP and LN land on the ends of the mirror row's gate lines.
foreach {net y_jog x_rise y_target} [list TAIL $y_tail 8.4 $core(y_tail) LP $y_lp $core(x_lp) $core(y_lp) \
                                          LN $y_ln $core(x_ln) $core(y_ln)] {
    lassign [bias_port $net] x y
    wire m2 0.2 $x $y $x $y_jog
    via $x $y_jog 2 4
    wire m4 0.3 $x $y_jog $x_rise $y_jog
    via $x_rise $y_jog 4 5
    wire m5 0.3 $x_rise $y_jog $x_rise $y_target
    set to [expr {$net eq "TAIL" ? 3 : 4}]
    via $x_rise $y_target $to 5
}
lassign [bias_port CASC] x y
wire m2 0.2 $x $y $x $y_tail
via $x $y_tail 2 5
wire m5 0.3 $x $y_tail $x $core(y_casc)
via $x $core(y_casc) 3 5

# IBIAS
# The pin is under the mirror row's diode, and the power-on reset takes its share from a branch that rises on
# Metal5 left of it.
lassign [bias_port IBIAS] x_ibias y
wire m2 0.3 $x_ibias $y $x_ibias $bottom
set y_branch [expr {$y_bias - 0.7}]
set x_branch 11.6
wire m2 0.3 $x_ibias $y_branch $x_branch $y_branch
via $x_branch $y_branch 2 5
lassign [reset_port IBIAS] x y
wire m5 0.3 $x_branch $y_branch $x_branch $y
via $x_branch $y 3 5
wire m3 0.3 $x_branch $y $x $y

# OUT
set x_out $core(x_out)
via $x_out 0.3 4 5
wire m5 0.3 $x_out 0.3 $x_out $bottom

# EN
# From the top edge down the left side to the mirror row's switches, and along the channel to the power-on reset.
set x_en -$x_side
wire m4 0.3 $x_en $top $x_en [lindex [bias_port EN] 1]
via $x_en $y_en 3 4
lassign [reset_port EN] x y
wire m3 0.3 $x_en $y_en $x $y_en
via $x $y_en 2 3
wire m2 0.3 $x $y_en $x $y
lassign [bias_port EN] x y
via $x_en $y 2 4
wire m2 0.3 $x_en $y $x $y

# ENABLE
# From the power-on reset down to the channel, up the right side and over the clock generator to its input.
lassign [reset_port ENABLE] x y
wire m2 0.2 $x $y $x $y_enable
via $x $y_enable 2 3
wire m3 0.3 $x $y_enable $x_side $y_enable
via $x_side $y_enable 3 4
set y_over [expr {$y_clock + 7.4}]
wire m4 0.3 $x_side $y_enable $x_side $y_over
via $x_side $y_over 4 5
lassign [clock_port EN] x y
set x_down [expr {$x - 1.7}]
wire m5 0.3 $x_side $y_over $x_down $y_over
wire m5 0.3 $x_down $y_over $x_down $y
via $x_down $y 3 5
wire m3 0.3 $x_down $y $x $y

# CLK
lassign [clock_port CLK] x y
via $x $y 2 4
wire m4 0.3 $x $y $x $top

# SENSOR AND REFERENCE
# Each input leaves its switch column on TopMetal1 from the top plate of its input capacitor, which is the pin's
# own node, so it crosses none of the switch's lanes.
set y_cap 6.6
foreach side {-1 1} {
    rect m6 [expr {$side * -$core(x_capacitor)}] [expr {$y_cap - 0.82}] [expr {$side * -$left}] [expr {$y_cap + 0.82}]
}

# PINS
portlabel VSENSE m6 [expr {$left + 0.5}] $y_cap
portlabel VREF m6 [expr {-$left - 0.5}] $y_cap
portlabel CLK m4 [lindex [clock_port CLK] 0] [expr {$top - 0.15}]
portlabel EN m4 $x_en [expr {$top - 0.15}]
portlabel IBIAS m2 $x_ibias [expr {$bottom + 0.15}]
portlabel OUT m5 $x_out [expr {$bottom + 0.15}]
set x_vdd_pin 30.0
wire m4 0.3 $x_vdd_pin $y_top_vdd $x_vdd_pin $top
via $x_vdd_pin $y_top_vdd 3 4
portlabel VDD m4 $x_vdd_pin [expr {$top - 0.15}]
portlabel VSS m3 0 [expr {$top - 0.25}]
