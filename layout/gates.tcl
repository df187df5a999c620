# Static CMOS gates for the dac10 decoder, painted flat into the current cell in um, sourced after
# common.tcl. Each input is a poly column that crosses the NMOS at the bottom and the PMOS at the
# top, with its contact pad in a row between them, and the output is a met1 column right of the
# last input. Every gate has the same height, rails, taps and well, so a row of them abuts.

# device sizes, which the xschem gate schematics repeat
set gate_l 0.175
set gate_nmos_w 1.0
set gate_pmos_w 2.0

# on the 5 nm grid
proc gate_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc gate_paint {layer x1 y1 x2 y2} {
    rect $layer [gate_grid [expr {min($x1, $x2)}]] [gate_grid [expr {min($y1, $y2)}]] \
        [gate_grid [expr {max($x1, $x2)}]] [gate_grid [expr {max($y1, $y2)}]]
}

proc gate_box {x1 y1 x2 y2} {
    return [list [gate_grid $x1] [gate_grid $y1] [gate_grid $x2] [gate_grid $y2]]
}

# The column pitch is 0.48 um at l = 0.15 and at 0.175, because neighbouring input pads need
# 0.21 um of poly space.
proc gate_pitch {} {
    global gate_l
    set pitch [expr {max(0.48, $gate_l + 0.28, $gate_l / 2.0 + 0.345)}]
    return [expr {ceil($pitch * 100 - 1e-6) / 100.0}]
}

# heights of every level above the lower edge of a gate
proc gate_levels {} {
    global gate_nmos_w gate_pmos_w
    set n_bottom 0.655
    set n_top [expr {$n_bottom + $gate_nmos_w}]
    set pad [expr {$n_top + 0.355}]
    set p_bottom [expr {$pad + 0.355}]
    set p_top [expr {$p_bottom + $gate_pmos_w}]
    set height [expr {$p_top + 0.74}]
    return [dict create n_bottom $n_bottom n_top $n_top pad $pad \
        p_bottom $p_bottom p_top $p_top height $height]
}

proc gate_height {} {
    return [gate_grid [dict get [gate_levels] height]]
}

# strip roles from left to right: S on the supply, Y on the output, - between series devices
proc gate_networks {kind} {
    switch -- $kind {
        inv   { return {1 {S Y} {S Y}} }
        nand2 { return {2 {S - Y} {S Y S}} }
        nand3 { return {3 {S - - Y} {S Y S Y}} }
        nor2  { return {2 {S Y S} {S - Y}} }
        nor3  { return {3 {S Y S Y} {S - - Y}} }
        default { error "gate: unknown kind $kind" }
    }
}

# tap stripe across the full width under a rail, with a contact bar, li and single mcon cuts
proc gate_tap {tap contact x width y1 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    gate_paint $tap $x $y1 [expr {$x + $width}] $y2
    gate_paint $contact [expr {$x + 0.15}] [expr {$middle - 0.085}] [expr {$x + $width - 0.15}] [expr {$middle + 0.085}]
    gate_paint locali $x [expr {$middle - 0.085}] [expr {$x + $width}] [expr {$middle + 0.085}]
    # Cuts stay 0.1 um inside both edges, so that cuts of abutted gates keep their 0.19 um spacing.
    set count [expr {int(($width - 0.2 - 0.17) / 0.5) + 1}]
    set start [expr {$x + ($width - 0.17 - ($count - 1) * 0.5) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$start + $i * 0.5}]
        gate_paint viali $left [expr {$middle - 0.085}] [expr {$left + 0.17}] [expr {$middle + 0.085}]
    }
}

# One diffusion row with its source and drain strips. Supply strips are li only and run to the
# tap li at tap_y, so that the met1 output strap can cross them.
proc gate_row {type roles x0 bottom top tap_y output_x} {
    if {$type eq "n"} {
        set diff ndiff; set contact ndc
    } else {
        set diff pdiff; set contact pdc
    }
    set pitch [gate_pitch]
    set first [expr {$x0 + 0.28}]
    set last [expr {$first + ([llength $roles] - 1) * $pitch}]
    gate_paint $diff [expr {$first - 0.145}] $bottom [expr {$last + 0.145}] $top

    set outputs [list]
    set index 0
    foreach role $roles {
        set centre [expr {$first + $index * $pitch}]
        incr index
        if {$role eq "-"} continue
        gate_paint $contact [expr {$centre - 0.085}] [expr {$bottom + 0.06}] [expr {$centre + 0.085}] [expr {$top - 0.06}]
        gate_paint locali [expr {$centre - 0.085}] [expr {$bottom - 0.02}] [expr {$centre + 0.085}] [expr {$top + 0.02}]
        if {$role eq "S"} {
            gate_paint locali [expr {$centre - 0.085}] $tap_y [expr {$centre + 0.085}] [expr {($bottom + $top) / 2.0}]
        } else {
            gate_paint viali [expr {$centre - 0.085}] [expr {$bottom + 0.06}] [expr {$centre + 0.085}] [expr {$top - 0.06}]
            gate_paint metal1 [expr {$centre - 0.13}] $bottom [expr {$centre + 0.13}] $top
            lappend outputs $centre
        }
    }

    # output strap along the diffusion edge that faces the input pads
    if {$type eq "n"} {
        set low [expr {$top - 0.26}]; set high $top
    } else {
        set low $bottom; set high [expr {$bottom + 0.26}]
    }
    gate_paint metal1 [expr {[lindex $outputs 0] - 0.13}] $low [expr {$output_x + 0.16}] $high
}

# Paint a gate with its lower-left corner at x y. Returns its width, the met1 pads A B C and Y,
# each 0.32 um square for a via1 at its centre and a vertical met2 wire, and the VSS and VDD rails.
proc gate {kind x y} {
    global gate_l
    lassign [gate_networks $kind] inputs n_roles p_roles
    set pitch [gate_pitch]
    set levels [gate_levels]
    dict with levels {}
    set columns [list]
    for {set i 0} {$i <= $inputs} {incr i} {
        lappend columns [expr {$x + 0.28 + ($i + 0.5) * $pitch}]
    }
    set output_x [lindex $columns end]
    set width [gate_grid [expr {$output_x - $x + 0.23}]]

    # rails over their taps, the n-tap 0.18 um inside the top edge of the well
    set top [expr {$y + $height}]
    gate_paint metal1 $x $y [expr {$x + $width}] [expr {$y + 0.48}]
    gate_tap psd psc $x $width [expr {$y + 0.095}] [expr {$y + 0.385}]
    gate_paint metal1 $x [expr {$top - 0.48}] [expr {$x + $width}] $top
    gate_tap nsd nsc $x $width [expr {$top - 0.47}] [expr {$top - 0.18}]
    # The well reaches 0.18 um past both sides, to enclose the tap stripe where a row ends.
    gate_paint nwell [expr {$x - 0.18}] [expr {$y + $p_bottom - 0.18}] [expr {$x + $width + 0.18}] $top

    # devices
    gate_row n $n_roles $x [expr {$y + $n_bottom}] [expr {$y + $n_top}] [expr {$y + 0.155}] $output_x
    gate_row p $p_roles $x [expr {$y + $p_bottom}] [expr {$y + $p_top}] [expr {$top - 0.24}] $output_x

    # poly columns with their contact pads
    set pad_y [expr {$y + $pad}]
    set result [dict create width $width]
    foreach name {A B C} column [lrange $columns 0 end-1] {
        if {$column eq ""} break
        # both edges on the 5 nm grid at exactly gate_l apart, since a centred 0.175 um gate
        # would round to 0.17 or 0.18
        set gate_x1 [gate_grid [expr {$column - $gate_l / 2.0}]]
        gate_paint poly $gate_x1 [expr {$y + $n_bottom - 0.13}] \
            [expr {$gate_x1 + $gate_l}] [expr {$y + $p_top + 0.13}]
        gate_paint poly [expr {$column - 0.135}] [expr {$pad_y - 0.165}] [expr {$column + 0.135}] [expr {$pad_y + 0.165}]
        gate_paint pc [expr {$column - 0.085}] [expr {$pad_y - 0.085}] [expr {$column + 0.085}] [expr {$pad_y + 0.085}]
        gate_paint locali [expr {$column - 0.085}] [expr {$pad_y - 0.165}] [expr {$column + 0.085}] [expr {$pad_y + 0.165}]
        gate_paint viali [expr {$column - 0.085}] [expr {$pad_y - 0.085}] [expr {$column + 0.085}] [expr {$pad_y + 0.085}]
        gate_paint metal1 [expr {$column - 0.16}] [expr {$pad_y - 0.16}] [expr {$column + 0.16}] [expr {$pad_y + 0.16}]
        dict set result $name [gate_box [expr {$column - 0.16}] [expr {$pad_y - 0.16}] \
            [expr {$column + 0.16}] [expr {$pad_y + 0.16}]]
    }

    # output column from the NMOS strap to the PMOS strap
    gate_paint metal1 [expr {$output_x - 0.16}] [expr {$y + $n_top - 0.26}] \
        [expr {$output_x + 0.16}] [expr {$y + $p_bottom + 0.26}]
    dict set result Y [gate_box [expr {$output_x - 0.16}] [expr {$pad_y - 0.16}] \
        [expr {$output_x + 0.16}] [expr {$pad_y + 0.16}]]

    dict set result VSS [gate_box $x $y [expr {$x + $width}] [expr {$y + 0.48}]]
    dict set result VDD [gate_box $x [expr {$top - 0.48}] [expr {$x + $width}] $top]
    return $result
}
