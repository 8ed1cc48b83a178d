source layout/procs.tcl

cellname create taush_clockgen
load taush_clockgen -silent

# KIT CELLS

array set clockgen {
    width,sg13g2_inv_1      1.44
    width,sg13g2_buf_1      1.92
    width,sg13g2_nand2_1    1.92
    width,sg13g2_nand3_1    2.4
}

# Via points on the pins in the cell's own coordinates, as x and the range of y that the pin's Metal1 allows
array set clockgen {
    pin,sg13g2_inv_1,A      {0.4675 1.685 1.685}
    pin,sg13g2_inv_1,Y      {0.97 0.8 3.02}
    pin,sg13g2_buf_1,A      {0.4825 2.095 2.095}
    pin,sg13g2_buf_1,X      {1.455 0.92 0.92}
    pin,sg13g2_nand2_1,A    {1.435 1.685 1.685}
    pin,sg13g2_nand2_1,B    {0.475 1.685 1.685}
    pin,sg13g2_nand2_1,Y    {0.96 1.21 3.01}
    pin,sg13g2_nand3_1,A    {2.0 1.6975 1.6975}
    pin,sg13g2_nand3_1,B    {1.03 1.6975 1.6975}
    pin,sg13g2_nand3_1,C    {0.475 1.6975 1.6975}
    pin,sg13g2_nand3_1,Y    {1.55 1.1 1.1}
}

# Kit cell with its own origin at x, y = 0, mirrored when flip is 1; returns the x where the next cell starts
proc clockgen_cell {name type x flip} {
    global clockgen
    box [um $x] 0 [um $x] 0
    set use [getcell $type]
    select cell $use
    identify $name
    if {$flip} {sideways}
    move to [um [expr {$x - 0.24}]] -0.28um
    set clockgen(cell,$name) [list $type $x $flip]
    return [expr {$x + $clockgen(width,$type)}]
}

# Via point on a kit cell's pin, as x and the range of y
proc clockgen_point {name pin} {
    global clockgen
    lassign $clockgen(cell,$name) type x_cell flip
    lassign $clockgen(pin,$type,$pin) x y1 y2
    if {$flip} {set x [expr {$clockgen(width,$type) - $x}]}
    return [list [expr {$x_cell + $x}] $y1 $y2]
}

# Height for the via1 on a pin, 0.45 um or more off the track at y where the pin's range allows. Closer, the
# via2 would overlap it.
proc clockgen_offset {y y1 y2} {
    foreach candidate [list [expr {max($y + 0.45, $y1)}] [expr {min($y - 0.45, $y2)}]] {
        if {$candidate >= $y1 && $candidate <= $y2} {return $candidate}
    }
    return $y1
}

proc clockgen_cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 line at x from a via to a track, lengthened past the track for the least area
proc clockgen_column {x y_via y} {
    set low [expr {min($y_via, $y) - 0.15}]
    set high [expr {max($y_via, $y) + 0.15}]
    if {$high - $low < 0.72} {
        if {$y < $y_via} {set low [expr {$high - 0.72}]} else {set high [expr {$low + 0.72}]}
    }
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Via1 on a delay device's terminal. The pads of gate and sd crowd the contacts of a 0.15 um device, so the
# gate pad here is narrow and grows away from them, and the drain via sits 0.2 um off its contact.
proc clockgen_terminal {name label} {
    lassign [pin $name $label] x y
    if {$label eq "G"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.215}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        set y_contact $y
        set y [expr {$y + 0.2 * $::facing($name)}]
        rect m1 [expr {$x - 0.13}] [expr {min($y_contact, $y - 0.145)}] [expr {$x + 0.13}] \
            [expr {max($y_contact, $y + 0.145)}]
    }
    clockgen_cut via1 $x $y
    return [list $x $y]
}

# Metal3 track at height y joining kit cell pins (name pin) and delay device terminals (name label)
proc clockgen_track {y args} {
    set xs {}
    foreach entry $args {
        lassign $entry name pin
        if {[info exists ::facing($name)]} {
            lassign [clockgen_terminal $name $pin] x y_via
        } else {
            lassign [clockgen_point $name $pin] x y1 y2
            set y_via [clockgen_offset $y $y1 $y2]
            clockgen_cut via1 $x $y_via
        }
        clockgen_column $x $y_via $y
        clockgen_cut via2 $x $y
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
}

# CELL ROW
# One row with VSS at y = 0 and VDD at y = 3.78. The phase drivers and the decision and preset outputs sit
# around x = 0, with the PH2 half mirrored from the PH1 half.

set x -20.4
foreach {name type flip} {
    xarmr   sg13g2_nand2_1  0
    xarmq   sg13g2_nand2_1  0
    xarms   sg13g2_nand3_1  0
    xcinv   sg13g2_inv_1    0
    xgate   sg13g2_nand2_1  0
    xseens  sg13g2_nand2_1  0
    xn1     sg13g2_nand2_1  0
    xp1pre  sg13g2_inv_1    0
    xp1b    sg13g2_inv_1    0
    xp1     sg13g2_inv_1    0
    xpre    sg13g2_buf_1    0
    xdecb   sg13g2_inv_1    1
    xdec    sg13g2_nand2_1  0
    xp2     sg13g2_inv_1    1
    xp2b    sg13g2_inv_1    1
    xp2pre  sg13g2_inv_1    1
    xn2     sg13g2_nand2_1  1
    xginv   sg13g2_inv_1    0
    xseenq  sg13g2_nand2_1  0
    xseenr  sg13g2_nand2_1  0
    xrels   sg13g2_nand2_1  0
    xrelq   sg13g2_nand2_1  0
    xrelr   sg13g2_nand2_1  0
} {
    set x [clockgen_cell $name $type $x $flip]
}

# DELAY DEVICES
# Each chain sits over the NAND gate that its output feeds, so that its slow nodes stay short and the phase_bar
# lines cross the middle instead. The NMOS are at the outside and the PMOS of both chains share one ring.
# y_delay is the lowest height at which Magic lets the NMOS devices' drawn area clear the cells' n-well.

set y_delay 5.43
row -16.87 $y_delay {
    {xd2an sg13_lv_nmos 1 down w 0.15 l 6}
    {xd2bn sg13_lv_nmos 0 down w 0.15 l 0.5}
}
row 7.45 $y_delay {
    {xd1bn sg13_lv_nmos 1 down w 0.15 l 0.5}
    {xd1an sg13_lv_nmos 0 down w 0.15 l 6}
}
row -6.05 $y_delay {
    {xd2bp sg13_lv_pmos 0 down w 0.15 l 3}
    {xd2ap sg13_lv_pmos 0 down w 0.15 l 0.13}
    {xd1ap sg13_lv_pmos 1 down w 0.15 l 0.13}
    {xd1bp sg13_lv_pmos 1 down w 0.15 l 3}
}
well {xd2bp xd2ap xd1ap xd1bp}

# SUPPLIES

foreach inst {xd1an xd1bn xd2an xd2bn xd1bp xd1ap xd2ap xd2bp} {tie $inst S}

# PMOS ring to the VDD rail
foreach x {-3.0 3.0} {
    rect m1 [expr {$x - 0.3}] 3.9 [expr {$x + 0.3}] [edge xd1bp b]
}

# NMOS rings to the VSS rail, between pin columns
foreach x {-14.125 14.125} {
    set y [edge xd1an b]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    clockgen_cut via1 $x $y
    clockgen_cut via1 $x 0
    clockgen_column $x 0 $y
}

# SIGNAL TRACKS
# Each height holds tracks that do not overlap along x. The delay devices' columns come down only to the
# tracks from 3.3 um up, which keeps them clear of the cell pins beside them. EN and the seen latch's set line
# run either side of PH2's phase_bar track, so that the two phase_bar lines and phase2 do not couple.

clockgen_track 0.6 {xarmr Y} {xarmq B}
clockgen_track 0.6 {xarms Y} {xarmq A}
clockgen_track 0.6 {xdec Y} {xdecb A}
clockgen_track 0.6 {xseenr Y} {xseenq B}
clockgen_track 0.6 {xrelr Y} {xrelq B}

clockgen_track 1.025 {xcinv Y} {xarms B}
clockgen_track 1.025 {xp1pre Y} {xp1b A} {xseens B}
clockgen_track 1.025 {xrelq Y} {xrelr A} {xpre A} {xdec B}

clockgen_track 1.45 {xgate Y} {xn2 A} {xginv A}
clockgen_track 1.45 {xrels Y} {xrelq A}

clockgen_track 1.95 {xarmq Y} {xarmr A} {xseens A}
clockgen_track 1.95 {xginv Y} {xn1 A}
clockgen_track 1.95 {xseenq Y} {xseenr A} {xrels A}

clockgen_track 2.4 {xp2pre Y} {xp2b A} {xarms C} {xrels B}

clockgen_track 2.85 {xcinv A} {xgate A}
clockgen_track 2.85 {xseens Y} {xseenq A}

clockgen_track 3.3 {xn2 Y} {xp2pre A} {xp2 A} {xdec A} {xd2an G} {xd2ap G}

set y_enable 3.75
clockgen_track $y_enable {xarmr B} {xarms A} {xgate B} {xseenr B} {xrelr B}

clockgen_track 4.2 {xn1 Y} {xp1pre A} {xp1 A} {xd1an G} {xd1ap G}

clockgen_track 4.65 {xd2bn D} {xd2bp D} {xn1 B}
clockgen_track 4.65 {xd1bn D} {xd1bp D} {xn2 B}

clockgen_track 5.95 {xd2an D} {xd2ap D} {xd2bn G} {xd2bp G}
clockgen_track 5.95 {xd1an D} {xd1ap D} {xd1bn G} {xd1bp G}

# EDGES
# Outputs run down to the bottom edge on Metal2, CLK comes in at the top on Metal2 and EN at the left on
# Metal3. The rails run the full width.

select top cell
lassign [box values] x_left y_bottom x_right y_top

foreach {port name pin} {PH1 xp1 Y PH1B xp1b Y PH2 xp2 Y PH2B xp2b Y DECIDE xdec Y DECIDEB xdecb Y PRESETB xpre X} {
    lassign [clockgen_point $name $pin] x y
    clockgen_cut via1 $x $y
    rect m2 [expr {$x - 0.1}] $y_bottom [expr {$x + 0.1}] [expr {$y + 0.15}]
    set port_point($port) [list $x [expr {$y_bottom + 0.15}] m2]
}

lassign [clockgen_point xgate A] x y
rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_top
set port_point(CLK) [list $x [expr {$y_top - 0.15}] m2]

rect m3 $x_left [expr {$y_enable - 0.1}] [lindex [clockgen_point xarmr B] 0] [expr {$y_enable + 0.1}]
set port_point(EN) [list [expr {$x_left + 0.15}] $y_enable m3]

foreach {port y} {VSS 0 VDD 3.78} {
    rect m1 $x_left [expr {$y - 0.22}] $x_right [expr {$y + 0.22}]
    set port_point($port) [list [expr {$x_left + 0.15}] $y m1]
}

# PORTS

foreach port {CLK EN PH1 PH1B PH2 PH2B DECIDE DECIDEB PRESETB VDD VSS} {
    lassign $port_point($port) x y layer
    set x [format %.3f $x]
    set y [format %.3f $y]
    box [um $x] [um $y] [um $x] [um $y]
    label $port c $layer
    port make
    set ::pins(taush_clockgen,$port) [list $x $y $layer]
}

select top cell
set ::bbox(taush_clockgen) [box values]
