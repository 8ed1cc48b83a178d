source layout/procs.tcl

# Point on the 5 nm grid, for vias on the kit cell's pins
proc por_grid {point} {
    return [lmap value $point {expr {round($value / 0.005) * 0.005}}]
}

cellname create taush_por
load taush_por -silent

set narrow 0.795                    ;# half ring height, w 0.15
set wide 0.825                      ;# half ring height, w 0.3 and the 0.13 um switch
set mirror 0.815                    ;# half ring height of the 0.25u/1u units

# NMOS PAIRS
# Each pair has its second unit on the left, so that its chain runs from the rail end on the left to the drain
# on the right. The rows share their rings, and only the bottom row keeps contacts on the shared lines.
set y_vss 0.46
set y_hysteresis [expr {$y_vss + $narrow}]
set y_sink [expr {$y_hysteresis + $narrow + $wide}]
set y_diode_n [expr {$y_sink + $wide + $narrow}]
row 0.46 $y_hysteresis {{xmh2 sg13_lv_nmos 1 down w 0.15 l 7} {xmh1 sg13_lv_nmos 1 down w 0.15 l 7}}
# The 0.3 um pair is 0.12 um narrower and is centred on the others, which keeps its gates on the same lines.
row 0.52 $y_sink {{xms2 sg13_lv_nmos 1 down w 0.3 l 7 gbc 0} {xms1 sg13_lv_nmos 1 down w 0.3 l 7 gbc 0}}
row 0.46 $y_diode_n {{xmn2 sg13_lv_nmos 1 down w 0.15 l 7 gbc 0} {xmn1 sg13_lv_nmos 1 down w 0.15 l 7 gbc 0}}

# switch and output NMOS on the pairs' top ring, between the two gate lines
set y_output [expr {$y_diode_n + $narrow + $wide}]
row 6.4 $y_output {{xmhs sg13_lv_nmos 0 up w 0.15 l 0.13 gbc 0} {xin sg13_lv_nmos 1 up w 0.15 l 2 gbc 0}}

# DIODE PMOS
set y_diode_p [expr {$y_output + $wide + 0.92 + $narrow}]
row 0.46 $y_diode_p {{xmd2 sg13_lv_pmos 1 down w 0.15 l 7} {xmd1 sg13_lv_pmos 1 down w 0.15 l 7}}

# MIRROR STACKS
# The two stacks are mirror images about the shared VDD end of XMB3 and XML3. Their well is kept exactly
# 1.8 um above the stack_top well (NW.b1), a spacing that Magic's own rules do not check.
set y_vdd [expr {$y_diode_p + $narrow + 0.46 + 1.8 + 0.46 + 2 * $mirror}]
set y_mirror [expr {$y_vdd - $mirror}]
row 0.46 $y_mirror {
    {xmb1 sg13_lv_pmos 0 down w 0.25 l 1}
    {xmb2 sg13_lv_pmos 0 down w 0.25 l 1}
    {xmb3 sg13_lv_pmos 0 down w 0.25 l 1}
    {xml3 sg13_lv_pmos 1 down w 0.25 l 1}
    {xml2 sg13_lv_pmos 1 down w 0.25 l 1}
    {xml1 sg13_lv_pmos 1 down w 0.25 l 1}
    {xip sg13_lv_pmos 1 down w 0.15 l 0.5}
}
well {xmb1 xmb2 xmb3 xml3 xml2 xml1 xip}

# AND GATE
box [um 18.1] [um $y_vss] [um 18.1] [um $y_vss]
set use [getcell sg13g2_and2_1]
select cell $use
identify xand
set width [lindex [box values] 2]

# CAPACITORS
# Both lie over the devices. Their plates come out to the right, where the Via4 clears the MIM by 0.9 um
# (bottom plate) and 1.6 um (top plate).
capacitor xck 10 5.6 7.0
capacitor xcs 2 13.5 2.2
select cell xck
set xck_edge [lindex [box values] 2]
select cell xcs
set xcs_edge [lindex [box values] 2]

# RAILS
rect m1 0 [expr {$y_vss - 0.2}] $width [expr {$y_vss + 0.2}]
rect m1 0 [expr {$y_vdd - 0.2}] $width [expr {$y_vdd + 0.2}]
lassign [pin xand VDD] x y
set x [expr {$width - 0.64}]
wire m1 0.4 $x $y $x $y_vdd

# IBIAS
# One line below the six gate contacts, clear of the source and drain vias
set y_ibias [expr {$y_mirror - 0.5}]
set gates [lmap inst {xmb1 xmb2 xmb3 xml3 xml2 xml1} {gate $inst G}]
foreach point $gates {
    lassign $point x y
    rect m2 [expr {$x - 0.15}] $y_ibias [expr {$x + 0.15}] $y
}
set x_first [lindex $gates 0 0]
wire m2 0.3 $x_first $y_ibias [lindex $gates end 0] $y_ibias
via $x_first $y_ibias 2 3
wire m3 0.3 0.15 $y_ibias $x_first $y_ibias

# SERIES LINKS
foreach {unit next} {xmb1 xmb2 xmb2 xmb3 xml1 xml2 xml2 xml3 xmd1 xmd2 xmn1 xmn2 xms1 xms2 xmh1 xmh2} {
    wire m2 0.2 {*}[sd $unit S] {*}[sd $next D]
}

# RING TIES
foreach inst {xmb3 xml3 xip xmd2 xmn2 xms2 xmhs xin} {
    tie $inst S
}

# STACK_TOP
lassign [sd xmb1 D] x y
set y_stack [edge xmd2 t]
wire m2 0.3 $x $y $x $y_stack
via $x $y_stack 1 2
bottomplate xck [expr {$xck_edge + 0.4}] $y_stack
via [expr {$xck_edge + 0.4}] $y_stack 1 5

# DIODE_GATE
# A line up each column of gates, the two joined on Metal3 in the 0.3 um row
set left [lmap inst {xmh2 xms2 xmn2 xmd2} {gate $inst G}]
set right [lmap inst {xmh1 xms1 xmn1 xmd1} {gate $inst G}]
set x_left [lindex $left 0 0]
set x_right [lindex $right 0 0]
wire m2 0.3 $x_left [lindex $left 0 1] $x_left [lindex $left end 1]
foreach inst {xmn1 xmd1} {
    lassign [sd $inst D] x y_top
    wire m2 0.2 $x_right $y_top $x $y_top
}
wire m2 0.3 $x_right [lindex $right 0 1] $x_right $y_top
set y [lindex $left 1 1]
via $x_left $y 2 3
via $x_right $y 2 3
wire m3 0.3 $x_left $y $x_right $y

# HYSTERESIS
# The switch drain pad is lengthened to the left for the Metal2 least area, since its gate pad sits just above.
lassign [sd xmh2 S] x y
lassign [sd xmhs D] x_drain y_drain
set x_landing [expr {$x_drain - 0.3}]
rect m2 [expr {$x_landing - 0.15}] [expr {$y_drain - 0.15}] $x_drain [expr {$y_drain + 0.15}]
wire m2 0.3 $x $y $x $y_drain
via $x $y_drain 2 3
via $x_landing $y_drain 2 3
wire m3 0.3 $x $y_drain $x_landing $y_drain

# SENSE
# Metal4 riser from the pair drains up to the load drain, with the small capacitor's bottom plate on its foot
set x_sense [expr {$xcs_edge + 0.4}]
lassign [sd xmh1 D] x1 y1
lassign [sd xms1 D] x2 y_foot
wire m2 0.3 $x1 $y1 $x1 $y_foot $x2 $y_foot
wire m2 0.3 $x2 $y_foot $x_sense $y_foot
via $x_sense $y_foot 2 4
bottomplate xcs $x_sense $y_foot

# The output PMOS has its source and drain pads close beside the gate contact, so its gate pad is narrower
# and runs down instead.
lassign [pin xip G] x_gate y_gate
rect m1 [expr {$x_gate - 0.15}] [expr {$y_gate - 0.2}] [expr {$x_gate + 0.15}] [expr {$y_gate + 0.105}]
rect via1 [expr {$x_gate - 0.1}] [expr {$y_gate - 0.1}] [expr {$x_gate + 0.1}] [expr {$y_gate + 0.1}]
lassign [sd xml1 D] x y
wire m2 0.3 $x $y $x $y_gate
wire m2 0.21 $x $y_gate [expr {$x_gate + 0.045}] $y_gate
via $x_sense $y_gate 2 4
wire m4 0.3 $x_sense $y_foot $x_sense $y_gate

lassign [gate xin G] x y
via $x $y 1 3
via $x_sense $y 3 4
wire m3 0.3 $x $y $x_sense $y

# READY
# Across on Metal3 above the output row, then down the right-hand side from the output PMOS to the AND gate
set y_ready [expr {[edge xmhs t] + 0.46}]
lassign [por_grid [pin xand B]] x_ready y_b
lassign [gate xmhs G] x y
rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_ready
via $x $y_ready 2 3
set x_switch $x
lassign [sd xin D] x y
wire m2 0.3 $x $y $x $y_ready
via $x $y_ready 2 3
wire m3 0.3 $x_switch $y_ready $x_ready $y_ready
via $x_ready $y_ready 2 3
lassign [sd xip D] x y
wire m2 0.3 $x $y $x_ready $y $x_ready $y_b
via $x_ready $y_b 1 2

# TOP PLATES
foreach {name x y} [list xck [expr {$xck_edge + 1.1}] 11.0 xcs [expr {$xcs_edge + 1.1}] 2.2] {
    lassign [topplate $name $x $y] x y
    wire m4 0.3 $x $y $x $y_vdd
    via $x $y_vdd 1 4
}

# PORTS
lassign [por_grid [pin xand A]] x y
via $x $y 1 2
wire m2 0.3 $x $y $x 0.15
set ::pins(taush_por,EN) [list $x 0.15 m2]

set ::pins(taush_por,IBIAS) [list 0.15 $y_ibias m3]

lassign [por_grid [pin xand X]] x y
via $x $y 1 2
wire m2 0.3 $x $y [expr {$width - 0.15}] $y
set ::pins(taush_por,ENABLE) [list [expr {$width - 0.15}] $y m2]

set ::pins(taush_por,VDD) [list 0.15 $y_vdd m1]
set ::pins(taush_por,VSS) [list 0.15 $y_vss m1]

foreach port {EN IBIAS ENABLE VDD VSS} {
    lassign $::pins(taush_por,$port) x y layer
    set ::pins(taush_por,$port) [list [format %.3f $x] [format %.3f $y] $layer]
    portlabel $port $layer $x $y
}

select top cell
set ::bbox(taush_por) [box values]
