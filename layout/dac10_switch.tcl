# dac10_switch: the leg switch and its gate driver, NMOS in a VSS guard ring, each PMOS in its own well
source [file join [file dirname [info script]] common.tcl]

load dac10_switch -force
box 0 0 0 0

# on the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc paint_at {layer x1 y1 x2 y2} {
    rect $layer [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

# a row of single 0.17 um cuts along x from x1 to x2, centred on y
proc cut_row {layer x1 x2 y {step 0.5}} {
    set count [expr {max(1, int(($x2 - $x1 - 0.17) / $step) + 1)}]
    set start [expr {($x1 + $x2 - 0.17 - ($count - 1) * $step) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * $step}]
        paint_at $layer $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# finger geometry, um
set contact_to_gate 0.145
set gate_to_bar 0.32
set strip_half 0.13

# The kit stretches the pitch of gates under 0.185 um. We round it up to 10 nm so that gate centres stay on the grid.
proc finger_pitch {l} {
    global contact_to_gate
    return [expr {ceil((max($l, 0.185) + 2 * $contact_to_gate) * 100 - 1e-6) / 100.0}]
}

proc finger_length {nf l} {
    global contact_to_gate
    return [expr {$nf * [finger_pitch $l] + 2 * $contact_to_gate}]
}

# A multi-finger MOS with its lower diffusion edge at y0; the gate bar is above it, or below it when flip is 1.
# Returns the x of the source and drain strips, the gate bar's m1 span and the drain strap's m2 span.
proc finger_array {type x0 y0 nf w l flip} {
    global contact_to_gate gate_to_bar strip_half
    if {$type eq "n"} {
        set diff ndiff; set contact ndc
    } else {
        set diff pdiff; set contact pdc
    }
    set pitch [finger_pitch $l]
    set length [finger_length $nf $l]
    # local y runs from the source side (0) through the diffusion (w) to the gate bar
    set to_global [list apply {{y0 w flip y} {
        if {$flip} { return [expr {$y0 + $w - $y}] } else { return [expr {$y0 + $y}] }
    }} $y0 $w $flip]

    paint_at $diff $x0 $y0 [expr {$x0 + $length}] [expr {$y0 + $w}]

    # source and drain strips
    set sources [list]
    set drains [list]
    for {set j 0} {$j <= $nf} {incr j} {
        set centre [expr {$x0 + $contact_to_gate + $j * $pitch}]
        paint_at $contact [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$y0 + $w - 0.06}]
        paint_at locali [expr {$centre - 0.085}] [expr {$y0 - 0.02}] [expr {$centre + 0.085}] [expr {$y0 + $w + 0.02}]
        paint_at mcon [expr {$centre - 0.085}] [expr {$y0 + 0.06}] [expr {$centre + 0.085}] [expr {$y0 + $w - 0.06}]
        paint_at metal1 [expr {$centre - $strip_half}] $y0 [expr {$centre + $strip_half}] [expr {$y0 + $w}]
        if {$j % 2 == 0} { lappend sources $centre } else { lappend drains $centre }
    }

    # gates and their bar
    set bar [{*}$to_global [expr {$w + $gate_to_bar}]]
    set first [expr {$x0 + $contact_to_gate + $pitch / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    for {set i 0} {$i < $nf} {incr i} {
        set gate_centre [expr {$first + $i * $pitch}]
        # both edges on the 5 nm grid at exactly l apart, since a centred 0.175 um gate would round to 0.17 or 0.18
        set gate_x1 [expr {round(($gate_centre - $l / 2.0) * 200) / 200.0}]
        paint_at poly $gate_x1 [{*}$to_global -0.13] [expr {$gate_x1 + $l}] $bar
        paint_at pc [expr {$gate_centre - 0.085}] [expr {$bar - 0.085}] [expr {$gate_centre + 0.085}] [expr {$bar + 0.085}]
        paint_at mcon [expr {$gate_centre - 0.085}] [expr {$bar - 0.085}] [expr {$gate_centre + 0.085}] [expr {$bar + 0.085}]
    }
    paint_at poly [expr {$first - 0.165}] [expr {$bar - 0.165}] [expr {$last + 0.165}] [expr {$bar + 0.165}]
    paint_at locali [expr {$first - 0.165}] [expr {$bar - 0.085}] [expr {$last + 0.165}] [expr {$bar + 0.085}]
    set gate_low [expr {$bar - 0.115}]
    set gate_high [expr {$bar + 0.115}]
    paint_at metal1 [expr {$first - 0.145}] $gate_low [expr {$last + 0.145}] $gate_high

    # drain strap on met2 over the whole finger height, a via1 row along each drain strip
    # The rows stop 0.03 um short of the strip ends, because met1 must enclose via1 by 0.085 um at the ends.
    foreach centre $drains {
        paint_at via1 [expr {$centre - 0.13}] [expr {$y0 + 0.03}] [expr {$centre + 0.13}] [expr {$y0 + $w - 0.03}]
    }
    set strap_low $y0
    set strap_high [expr {$y0 + $w}]
    paint_at metal2 [expr {[lindex $drains 0] - 0.16}] $strap_low [expr {[lindex $drains end] + 0.16}] $strap_high

    return [dict create length $length sources $sources drains $drains \
        gate [lsort -real [list $gate_low $gate_high]] gate_x [list [expr {$first - 0.145}] [expr {$last + 0.145}]] \
        strap [list $strap_low $strap_high]]
}

# source strips from the diffusion edge to a supply bar
proc source_strips {device from to} {
    global strip_half
    foreach centre [dict get $device sources] {
        paint_at metal1 [expr {$centre - $strip_half}] $from [expr {$centre + $strip_half}] $to
    }
}

# tap stripe with licon, li and single mcon cuts
proc tap_stripe {type x1 x2 y1 y2 {cuts 1}} {
    if {$type eq "n"} { set tap nsd; set contact nsc } else { set tap psd; set contact psc }
    set middle [expr {($y1 + $y2) / 2.0}]
    paint_at $tap $x1 $y1 $x2 $y2
    paint_at $contact [expr {$x1 + 0.15}] [expr {$middle - 0.085}] [expr {$x2 - 0.15}] [expr {$middle + 0.085}]
    paint_at locali [expr {$x1 + 0.06}] [expr {$middle - 0.085}] [expr {$x2 - 0.06}] [expr {$middle + 0.085}]
    if {$cuts} { cut_row mcon [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $middle }
}

set tap_width 0.29
set tap_gap 0.3
set bar_width 0.61
set well_margin 0.18
set well_space 1.27

# rows: NMOS from y 0 up, PMOS above the guard ring, gates facing each other
set driver_n_length [finger_length $driver_nmos_nf $driver_l]
set driver_p_length [finger_length $driver_pmos_nf $driver_l]
set switch_n_length [finger_length $switch_nmos_nf $switch_nmos_l]
set switch_p_length [finger_length $switch_pmos_nf $switch_pmos_l]
set driver_length [expr {max($driver_n_length, $driver_p_length)}]
set switch_length [expr {max($switch_n_length, $switch_p_length)}]

set n_top [expr {max($driver_nmos_wf, $switch_nmos_wf) + $gate_to_bar + 0.165}]
set ring_top_low [expr {$n_top + 0.2}]
set ring_top_high [expr {$ring_top_low + $tap_width}]
set p_bottom [expr {$ring_top_high + 0.2 + $gate_to_bar + 0.165}]

# columns: D link, driver, DB link, switch, LEG
set driver_x 0.0
set d_x [expr {$driver_x - $tap_gap - $tap_width / 2.0}]
set db_x [expr {$driver_x + $driver_length + 0.6}]
set switch_x [expr {max($driver_x + $driver_p_length + 2 * $well_margin + $well_space, $db_x + 0.6)}]
set leg_x [expr {$switch_x + $switch_length + 0.2}]

# devices
set mdn [finger_array n $driver_x 0 $driver_nmos_nf $driver_nmos_wf $driver_l 0]
set msn [finger_array n $switch_x 0 $switch_nmos_nf $switch_nmos_wf $switch_nmos_l 0]
set mdp [finger_array p $driver_x $p_bottom $driver_pmos_nf $driver_pmos_wf $driver_l 1]
set msp [finger_array p $switch_x $p_bottom $switch_pmos_nf $switch_pmos_wf $switch_pmos_l 1]

# VSS guard ring around both NMOS
# Only its lower side gets met1, because the gate links cross the upper side on met1.
set ring_left [expr {$driver_x - $tap_gap - $tap_width}]
set ring_right [expr {$switch_x + $switch_n_length + $tap_gap + $tap_width}]
set ring_bottom [expr {-$tap_gap - $tap_width}]
tap_stripe p $ring_left $ring_right $ring_bottom [expr {-$tap_gap}]
tap_stripe p $ring_left $ring_right $ring_top_low $ring_top_high 0
foreach x [list $ring_left [expr {$ring_right - $tap_width}]] {
    set centre [expr {$x + $tap_width / 2.0}]
    paint_at psd $x $ring_bottom [expr {$x + $tap_width}] $ring_top_high
    paint_at psc [expr {$centre - 0.085}] [expr {$ring_bottom + 0.45}] [expr {$centre + 0.085}] [expr {$ring_top_low - 0.16}]
    paint_at locali [expr {$centre - 0.085}] [expr {$ring_bottom + 0.06}] [expr {$centre + 0.085}] [expr {$ring_top_high - 0.06}]
}
set vss_low [expr {$ring_bottom - 0.16}]
set vss_high -0.14
paint_at metal1 $ring_left $vss_low $ring_right $vss_high
source_strips $mdn $vss_high 0
source_strips $msn $vss_high 0

# PMOS wells, each with an n-tap stripe under its supply bar
foreach device [list $mdp $msp] x [list $driver_x $switch_x] w [list $driver_pmos_wf $switch_pmos_wf] {
    set length [dict get $device length]
    set top [expr {$p_bottom + $w}]
    tap_stripe n $x [expr {$x + $length}] [expr {$top + $tap_gap}] [expr {$top + $tap_gap + $tap_width}]
    paint_at metal1 $x [expr {$top + 0.14}] [expr {$x + $length}] [expr {$top + 0.14 + $bar_width}]
    source_strips $device $top [expr {$top + 0.14}]
    paint_at nwell [expr {$x - $well_margin}] [expr {$p_bottom - $well_margin}] \
        [expr {$x + $length + $well_margin}] [expr {$top + $tap_gap + $tap_width + $well_margin}]
}

# gate links: D on the left, DB between the columns
proc gate_link {x lower upper} {
    paint_at metal1 [expr {$x - 0.16}] [lindex [dict get $lower gate] 0] [expr {$x + 0.16}] [lindex [dict get $upper gate] 1]
    foreach device [list $lower $upper] {
        lassign [dict get $device gate] y1 y2
        paint_at metal1 $x $y1 [lindex [dict get $device gate_x] 0] $y2
    }
}
gate_link $d_x $mdn $mdp
gate_link $db_x $msn $msp

# DB: driver drains down to the switch gates
set db_y [expr {($ring_top_low + $ring_top_high) / 2.0}]
paint_at via1 [expr {$db_x - 0.13}] [expr {$db_y - 0.13}] [expr {$db_x + 0.13}] [expr {$db_y + 0.13}]
paint_at metal2 [expr {$db_x - 0.16}] [lindex [dict get $mdn strap] 0] [expr {$db_x + 0.16}] [lindex [dict get $mdp strap] 1]
foreach device [list $mdn $mdp] {
    lassign [dict get $device strap] y1 y2
    paint_at metal2 [lindex [dict get $device drains] 0] $y1 [expr {$db_x + 0.16}] $y2
}

# LEG: switch drains joined on the right
paint_at metal2 [expr {$leg_x - 0.2}] [lindex [dict get $msn strap] 0] [expr {$leg_x + 0.2}] [lindex [dict get $msp strap] 1]
foreach device [list $msn $msp] {
    lassign [dict get $device strap] y1 y2
    paint_at metal2 [lindex [dict get $device drains] 0] $y1 [expr {$leg_x + 0.2}] $y2
}

# ports
set d_low [lindex [dict get $mdn gate] 0]
pin D metal1 [grid [expr {$d_x - 0.16}]] [grid $d_low] [grid [expr {$d_x + 0.16}]] [grid [expr {$d_low + 0.3}]]
set leg_y [expr {$db_y - 0.15}]
pin LEG metal2 [grid [expr {$leg_x - 0.2}]] [grid $leg_y] [grid [expr {$leg_x + 0.2}]] [grid [expr {$leg_y + 0.3}]]
set vdd_y [expr {$p_bottom + $driver_pmos_wf + 0.14}]
pin VDD metal1 [grid $driver_x] [grid $vdd_y] [grid [expr {$driver_x + $driver_p_length}]] [grid [expr {$vdd_y + $bar_width}]]
set vref_y [expr {$p_bottom + $switch_pmos_wf + 0.14}]
pin VREF metal1 [grid $switch_x] [grid $vref_y] [grid [expr {$switch_x + $switch_p_length}]] [grid [expr {$vref_y + $bar_width}]]
pin VSS metal1 [grid $ring_left] [grid $vss_low] [grid $ring_right] [grid $vss_high]

finish dac10_switch
