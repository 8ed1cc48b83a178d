# PREAMP AND DECISION UNITS
# Generator sizes of one unit (w per finger) and the unit counts; the drawing follows them.

set input_unit {w 4 l 1}            ;# input pair, per side
set input_units 4
set load_unit {w 2 l 4 nf 2}        ;# diode loads and 1:2 mirrors
set load_units 1                    ;# per diode load
set mirror_units 2                  ;# per mirror output
set cascode_unit {w 2 l 0.5 nf 2}   ;# one per mirror output
set decision_unit {w 0.15 l 1}
set decision_row {AP AP BP BP BP BP BP AP AP}  ;# finger pairs of the DP row, 8 A and 10 B fingers

source layout/procs.tcl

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
    # Metal4 lanes beside the column. A VSS shield runs between the held node and the input, which would
    # otherwise couple into the hold capacitor while the input moves in hold.
    foreach {net offset} {vss 1.0 vout 1.7 shield 2.4 vin 3.1 bottom 3.8 top 4.5 gate 5.2 transfer 5.9 vdd 6.6} {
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
    set yn $sw(yn)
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
    set yp [expr {$yn + 7.4}]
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
    track $y [list [sd xmbot S] [sd xmd2 S] [ring xmbot bl] [ring xmin bl] [ring xmd2 br]] $lane(vss) $lane(shield)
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
    set sw(width) [expr {$e + 7.0}]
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
    riser $lane(shield) [lindex $vout_cap 1] $y $y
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
    row 4.7 $y1 {
        {xmen sg13_lv_nmos 0 up w 0.3 l 0.13}
        {xmnl sg13_lv_nmos 0 up w 0.15 l 2}
        {xmnr sg13_lv_nmos 1 up w 0.15 l 2}
        {xmon sg13_lv_nmos 0 up w 0.15 l 4}
    }

    # tail stack, gates down
    set y2 3.0
    row 4.0 $y2 {
        {xmnt1 sg13_lv_nmos 0 down w 0.15 l 2}
        {xmnt2 sg13_lv_nmos 0 down w 0.15 l 2}
        {xmne sg13_lv_nmos 0 down w 0.3 l 0.13}
    }

    foreach {net x} {en 2.6 enb 4.2 vdd 5.4 dp 9.0 bias 11.2 dn 14.4 amp 18.6 out 19.4 vss 21.5} {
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
    track 11.4 [list [gate xmpl G] [gate xmnl G]] $buf(x_dn)
    track 12.2 [list [gate xmpr G] [gate xmnr G]] $buf(x_dp)
    track 11.8 [list [gate xmop G] [gate xmon G]] $buf(x_amp)
    track 13.0 [list [gate xmpt G]] $buf(x_bias)
    track 13.0 [list [gate xmpe G]] $buf(x_enb)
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
    riser $buf(x_enb) 6.2 19.0 6.2 13.0 19.0
    riser $buf(x_bias) 1.6 19.6 1.6 5.6 13.0 19.6
    riser $buf(x_amp) 5.6 19.6 5.6 11.8 19.6
    riser $buf(x_out) 0 20.2 5.0 20.2
    set buf(top) 21.0
    riser $buf(x_en) 1.0 $buf(top) 1.0 10.6
    riser $buf(x_dn) 11.4 $buf(top) 11.4
    riser $buf(x_dp) 12.2 $buf(top) 12.2
    riser $buf(x_vdd) 18.4 $buf(top) 18.4
    riser $buf(x_vss) 7.4 $buf(top) 7.4
}


# PREAMP
# Centred on x = 0 with the sense side (P) on the left; each half is the mirror image of the other with the
# sides exchanged. From the bottom up: the cascodes with their bias replica, the loads and 1:2 mirrors with
# the mirror units interdigitated in the middle, the mirror switches, and the common-centroid input pair with
# a dummy at each end.

proc draw_preamp {} {
    global pre buf x_buffer input_unit input_units load_unit load_units mirror_units cascode_unit

    foreach {net y} {bm 0.3 casc 0.9 dp 4.1 dn 4.1 sp 5.0 sn 5.6 gn 8.8 gp 9.4 ln 10.0 lp 10.6 vss 11.2 \
                     decide 14.1 decideb 14.7 vdd 15.3 ln_drain 16.3 lp_drain 16.9 \
                     hs 23.4 tail 24.0 hr 24.6} {set pre(y_$net) $y}

    # INPUT PAIR, GATES UP
    set half {}
    for {set i 0} {$i < $input_units} {incr i} {
        lappend half [expr {$i % 4 == 0 || $i % 4 == 3 ? "inputP" : "inputN"}]
    }
    set k 0
    set inputs [lmap role [list dummy {*}$half {*}[mirrored $half] dummy] {string cat $role [incr k]}]
    centred_row 20.0 sg13_lv_pmos [list up {*}$input_unit] $inputs
    well $inputs

    # LOADS AND MIRRORS, GATES UP
    # The loads close the row at its ends and the mirror units alternate in the middle, which keeps the
    # mirror gate and output tracks to half the row.
    set y_mirror 6.55
    set half {}
    for {set i 0} {$i < $load_units} {incr i} {lappend half [expr {$i % 2 ? "loadN" : "loadP"}]}
    for {set i 0} {$i < $mirror_units} {incr i} {lappend half [expr {$i % 2 ? "mirrorP" : "mirrorN"}]}
    set k 0
    set mirrors [lmap role [list {*}$half {*}[mirrored $half]] {string cat $role [incr k]}]
    set width [centred_row $y_mirror sg13_lv_nmos [list up {*}$load_unit] $mirrors]

    # CASCODES AND REPLICA, GATES DOWN
    # The rings close up under the mirror row, which ties them.
    set y_cascode [expr {[edge [lindex $mirrors 0] b] - [lindex [unit_size sg13_lv_nmos $cascode_unit] 1] / 2.0}]
    set x [expr {-[unit_width sg13_lv_nmos {w 0.4 l 1}] - [unit_width sg13_lv_nmos $cascode_unit]}]
    row $x $y_cascode [list {xmbc sg13_lv_nmos 0 down w 0.4 l 1 gtc 0} \
        [list cascodeP sg13_lv_nmos 1 down {*}$cascode_unit gtc 0] \
        [list cascodeN sg13_lv_nmos 0 down {*}$cascode_unit gtc 0] {xmbm sg13_lv_nmos 0 down w 0.5 l 5 gtc 0}]

    # MIRROR SWITCHES AND EQUALISER, GATES UP
    set y_switch 12.7
    device xmeq sg13_lv_nmos -10.0 $y_switch 0 up w 0.3 l 0.13
    device xmsp sg13_lv_nmos -5.28 $y_switch 0 up w 0.3 l 0.13
    centred_row $y_switch sg13_lv_pmos {up w 0.3 l 0.13} {xmspb xmeqb xmsnb}
    device xmsn sg13_lv_nmos 5.28 $y_switch 1 up w 0.3 l 0.13
    well {xmspb xmeqb xmsnb}

    set pre(x_lp) [expr {-$width - 0.9}]
    set pre(x_ln) [expr {$width + 0.9}]

    # INPUT PAIR WIRING
    array set gates {P {} N {}}
    array set drains {P {} N {}}
    foreach inst $inputs {
        tie $inst S
        if {[string match dummy* $inst]} {
            tie $inst D
            tiegate $inst
            continue
        }
        set side [string index $inst 5]
        lappend gates($side) [gate $inst G]
        lappend drains($side) [sd $inst D]
    }
    track $pre(y_hs) $gates(P)
    track $pre(y_hr) $gates(N)
    track $pre(y_tail) [list [ring [lindex $inputs 0] tl] [ring [lindex $inputs end] tr]]

    # LOAD AND MIRROR WIRING
    foreach name {load_gates mirror_gates mirror_drains} {
        array set $name {P {} N {}}
    }
    foreach inst $mirrors {
        tie $inst S1
        set role [string trimright $inst 0123456789]
        set side [string index $role end]
        set points [list [gate $inst G0] [gate $inst G1]]
        if {[string match load* $role]} {
            lappend load_gates($side) {*}$points
            lappend drains($side) {*}[drains $inst]
        } else {
            lappend mirror_gates($side) {*}$points
            lappend mirror_drains($side) {*}[drains $inst]
        }
    }
    track $pre(y_lp_drain) $drains(P) $pre(x_lp)
    track $pre(y_ln_drain) $drains(N) $pre(x_ln)

    # CASCODE WIRING
    # The decision node tracks reach out to the buffer inputs, where the risers from the decision circuit land.
    track $pre(y_sp) [list {*}$mirror_drains(P) [sd cascodeP S1]]
    track $pre(y_sn) [list {*}$mirror_drains(N) [sd cascodeN S1]]
    track $pre(y_dp) [drains cascodeP] [expr {$x_buffer + $buf(x_dp)}]
    track $pre(y_dn) [drains cascodeN] [expr {$x_buffer + $buf(x_dn)}]
    track $pre(y_casc) [list [gate cascodeP G0] [gate cascodeP G1] [gate cascodeN G0] [gate cascodeN G1] \
        [gate xmbc G] [sd xmbc D]]
    tie xmbm S
    track $pre(y_bm) [list [sd xmbc S] [sd xmbm D] [gate xmbm G]]

    # GATE AND SWITCH WIRING
    track $pre(y_vss) [list [ring [lindex $mirrors 0] tl] [ring [lindex $mirrors end] tr] \
        [ring xmsp bl] [ring xmsn br] [ring xmeq bl]]
    track $pre(y_lp) [list {*}$load_gates(P) [sd xmsp S] [sd xmspb S]] $pre(x_lp)
    track $pre(y_ln) [list {*}$load_gates(N) [sd xmsn S] [sd xmsnb S]] $pre(x_ln)
    track $pre(y_gp) [list {*}$mirror_gates(P) [sd xmsp D] [sd xmspb D] [sd xmeq D] [sd xmeqb D]]
    track $pre(y_gn) [list {*}$mirror_gates(N) [sd xmsn D] [sd xmsnb D] [sd xmeq S] [sd xmeqb S]]
    track $pre(y_decide) [list [gate xmsp G] [gate xmsn G] [gate xmeqb G]]
    track $pre(y_decideb) [list [gate xmspb G] [gate xmsnb G] [gate xmeq G]]
    track $pre(y_vdd) [list [ring xmspb tl] [ring xmsnb tr]] -7.0 7.0
    riser $pre(x_lp) $pre(y_lp) $pre(y_lp_drain) $pre(y_lp) $pre(y_lp_drain)
    riser $pre(x_ln) $pre(y_ln) $pre(y_ln_drain) $pre(y_ln) $pre(y_ln_drain)
}

# DECISION CIRCUIT
# Two rows of shared-drain fingers in one ring, each drain contact taking the two fingers beside it. The lower
# row holds every DP drain with its gates up, and the upper row is its mirror image with DN and its gates down.
# The diode units close each row at its ends around the cross-coupled units, so both pairs have their
# centroids on the centre line.

proc draw_decision {} {
    global dec buf x_buffer decision_unit decision_row

    set pairs [llength $decision_row]
    set fingers [expr {2 * $pairs}]
    set rows [list lower DP $decision_row upper DN [mirrored $decision_row]]
    device lower sg13_lv_pmos 0 0 0 up {*}$decision_unit nf $fingers
    set height [expr {[edge lower t] - [edge lower b]}]
    device upper sg13_lv_pmos 0 $height 0 down {*}$decision_unit nf $fingers gbc 0

    # preset clamp on DN and its off dummy on DP, at opposite ends of the two rows
    set clamp_width [unit_width sg13_lv_pmos {w 0.6 l 0.3}]
    set x [expr {[edge lower r] + $clamp_width / 2.0}]
    device xmpred sg13_lv_pmos [expr {-$x}] 0 1 up w 0.6 l 0.3 glc 0
    device xmpre sg13_lv_pmos $x $height 0 down w 0.6 l 0.3 glc 0
    well {lower upper xmpred xmpre}
    set clamp(lower) xmpred
    set clamp(upper) xmpre

    # FINGERS
    # Drains and diode gates join on a narrow Metal2 line just off the contacts, where it clears the gate pads
    # of the cross-coupled units. Those gates go to a Metal3 track over their contacts.
    foreach {inst drain_net pattern} $rows {
        lassign [pin $inst D0] x0 y_contact
        set pitch [expr {[lindex [pin $inst S1] 0] - $x0}]
        lassign [pin $inst G0] x_gate y_gate
        set facing $::facing($inst)
        set away [expr {$facing > 0 ? "t" : "b"}]
        set line [expr {$y_contact + 0.22 * $facing}]
        set cross {}
        set xs {}

        # sources to the ring
        for {set k 0} {$k <= $fingers} {incr k 2} {
            set x [expr {$x0 + $k * $pitch}]
            rect m1 [expr {$x - 0.13}] $y_contact [expr {$x + 0.13}] [edge $inst $away]
        }

        set k -1
        foreach role $pattern {
            incr k 2
            set x [expr {$x0 + $k * $pitch}]
            line_via $x $line $y_contact
            lappend xs $x
            foreach j [list [expr {$k - 1}] $k] {
                set x [expr {$x_gate + $j * $pitch}]
                rect m1 [expr {$x - 0.22}] [expr {$y_gate - 0.105}] [expr {$x + 0.22}] [expr {$y_gate + 0.105}]
                rect via1 [expr {$x - 0.1}] [expr {$y_gate - 0.1}] [expr {$x + 0.1}] [expr {$y_gate + 0.1}]
                rect m2 [expr {$x - 0.15}] [expr {$y_gate - 0.105}] [expr {$x + 0.15}] [expr {$y_gate + 0.105}]
                if {[string index $role 0] eq "A"} {
                    rect m2 [expr {$x - 0.15}] $y_gate [expr {$x + 0.15}] $line
                    lappend xs $x
                } else {
                    rect m2 [expr {$x - 0.15}] $y_gate [expr {$x + 0.15}] [expr {$y_gate - 0.4 * $facing}]
                    lappend cross [list $x $y_gate]
                }
            }
        }
        lassign [pin $clamp($inst) D] x y
        line_via $x $line $y
        lappend xs $x
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$line - 0.105}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$line + 0.105}]

        # drain line down to Metal3 outside the ring, under the riser from the buffer input
        set net [string tolower $drain_net]
        set x [expr {$x_buffer + $buf(x_$net)}]
        set tap [expr {[edge $inst $away] + 0.245 * $facing}]
        rect m2 [expr {$x - 0.15}] $line [expr {$x + 0.15}] $tap
        via $x $tap 2 3
        rect m3 [expr {$x - 0.15}] [expr {$tap - 0.25}] [expr {$x + 0.15}] [expr {$tap + 0.25}]
        set other [expr {$net eq "dp" ? "dn" : "dp"}]
        track $y_gate $cross
        lappend dec(levels_$net) $tap
        lappend dec(levels_$other) $y_gate
    }

    # CLAMPS, RING AND PRESET
    tie xmpred S
    tie xmpre S
    tiegate xmpred
    set dec(y_vdd) [expr {[edge xmpred b] - 1.025}]
    set dec(x_preset) [expr {[edge xmpre r] + 1.5}]
    set gate [gate xmpre G]
    set dec(y_preset) [expr {[lindex $gate 1] - 0.3}]
    track $dec(y_preset) [list $gate] $dec(x_preset)
    track $dec(y_vdd) [list [ring xmpred bl]] -6.0
    set dec(top) [expr {[edge xmpre t] + 0.46}]
}

# CORE
# The sense switch sits on the left and the reference switch, its mirror image, on the right. The comparator
# stack between them runs from the buffer at the bottom up to the input pair, and the clock and supply
# lines cross the core above it.

set sw(edge) 19.5                       ;# MIM right edges in the switch cell
set sw(yn) 66.5                         ;# switch nmos row, above the comparator stack
set x_buffer -11.7                      ;# the buffer inputs set where DP and DN rise
foreach {cell draw} {taush_switch draw_switch taush_buffer draw_buffer taush_preamp draw_preamp
                     taush_decision draw_decision} {
    cellname create $cell
    load $cell -silent
    $draw
    select top cell
    set bbox($cell) [box values]
}

cellname create taush_core
load taush_core -silent

set inner 35.2                          ;# centre line to the switch cells
set x_switch [expr {-$inner - $sw(width)}]
set y_decision 24.2
set y_preamp 27.5
place taush_switch xsense $x_switch 0 0
place taush_switch xref $x_switch 0 1
place taush_buffer xbuf $x_buffer 0 0
place taush_decision xdec 0 $y_decision 0
place taush_preamp xpre 0 $y_preamp 0

# CLOCK AND SUPPLY LINES
foreach net {vss vdd ph1 ph1b ph2 ph2b} {
    wire m3 0.3 [expr {-$inner - 0.5}] $sw(y_$net) [expr {$inner + 0.5}] $sw(y_$net)
    portlabel [string toupper $net] m3 0 $sw(y_$net)
}
foreach {net level} [list vdd [expr {$y_decision + $dec(y_vdd)}] vdd [expr {$y_preamp + $pre(y_vdd)}] \
                         vss [expr {$y_preamp + $pre(y_vss)}]] {
    via [expr {$x_buffer + $buf(x_$net)}] $level 3 4
}
foreach net {vdd vss} {
    set x [expr {$x_buffer + $buf(x_$net)}]
    riser $x $buf(top) $sw(y_$net) $sw(y_$net)
}

# HELD INPUTS
# Each hold capacitor's lane is taken across below the switch transistors and up beside the preamp.
set y_held 45.0
set x_gap 34.5
foreach {side track} {-1 hs 1 hr} {
    set lane [expr {$side * -($x_switch + $sw(lane_vout))}]
    set x [expr {$side * $x_gap}]
    set y [expr {$y_preamp + $pre(y_$track)}]
    via $lane $y_held 3 4
    wire m3 0.3 $lane $y_held $x $y_held
    riser $x $y_held $y $y_held $y
    wire m3 0.3 $x $y 0 $y
}

# DECISION NODES AND PRESET
# DP and DN rise straight from the buffer inputs through the decision tracks to the cascode drains.
foreach net {dp dn} {
    set x [expr {$x_buffer + $buf(x_$net)}]
    set levels [lmap y $dec(levels_$net) {expr {$y_decision + $y}}]
    riser $x $buf(top) [expr {$y_preamp + $pre(y_$net)}] {*}$levels [expr {$y_preamp + $pre(y_$net)}]
}
set y_preset 21.3
set x [expr {$x_buffer + $buf(x_en)}]
riser $x $buf(top) $y_preset $y_preset
riser $dec(x_preset) $y_preset [expr {$y_decision + $dec(y_preset)}] $y_preset [expr {$y_decision + $dec(y_preset)}]
wire m3 0.3 $x $y_preset $dec(x_preset) $y_preset

# PORTS
portlabel VSENSE m4 [expr {$x_switch + $sw(lane_vin)}] 10.0
portlabel VREF m4 [expr {-$x_switch - $sw(lane_vin)}] 10.0
portlabel OUT m4 [expr {$x_buffer + $buf(x_out)}] 0.3
portlabel PRESETB m3 0 $y_preset
portlabel TAIL m3 0 [expr {$y_preamp + $pre(y_tail)}]
portlabel DECIDE m3 0 [expr {$y_preamp + $pre(y_decide)}]
portlabel DECIDEB m3 0 [expr {$y_preamp + $pre(y_decideb)}]
portlabel LP m4 $pre(x_lp) [expr {$y_preamp + $pre(y_lp) + 1.0}]
portlabel LN m4 $pre(x_ln) [expr {$y_preamp + $pre(y_ln) + 1.0}]
portlabel CASC m3 0 [expr {$y_preamp + $pre(y_casc)}]

select top cell
set bbox(taush_core) [box values]
