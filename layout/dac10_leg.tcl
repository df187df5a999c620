# dac10_leg: one thermometer leg, eight res_high_po units as four series pairs, with end dummies and a VSS guard ring
source [file join [file dirname [info script]] common.tcl]

load dac10_leg -force
box 0 0 0 0

# the strips: one kit device cell with twelve units, dummies at both ends
set strips 12
set pitch 1.89
set devname sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $unit_w]]
strip_row units $devname $unit_w $unit_l $strips 1

# head pads of the generated cell: met1 over each contact, 1.31 um wide, and the tap ring of the guard
set body_end [expr {$unit_l / 2.0 - 0.08}]
set pad_lo [expr {$body_end + 0.025}]
set pad_hi [expr {$body_end + 2.13}]
set ring_x [expr {($strips / 2.0) * $pitch + 0.41}]
set ring_y [expr {$body_end + 2.81}]

proc strip_x {i} {
    global strips pitch
    return [expr {($i - ($strips - 1) / 2.0) * $pitch}]
}

# met1 across the pads of strips first..last at one end (+1 top, -1 bottom)
proc join_pads {first last end} {
    global pad_lo pad_hi
    set x1 [expr {[strip_x $first] - 0.655}]
    set x2 [expr {[strip_x $last] + 0.655}]
    if {$end > 0} {
        rect metal1 $x1 $pad_lo $x2 $pad_hi
    } else {
        rect metal1 $x1 [expr {-$pad_hi}] $x2 [expr {-$pad_lo}]
    }
}

# four series groups of two parallel units between TOP and BOT
join_pads 2 3 1
join_pads 2 5 -1
join_pads 4 7 1
join_pads 6 9 -1
join_pads 8 9 1

# guard ring: li widened outside the kit's tap ring, with mcon and a closed met1 ring on it
set li_in_x [expr {$ring_x - 0.17}]
set li_in_y [expr {$ring_y - 0.17}]
set out_x [expr {$ring_x + 0.6}]
set out_y [expr {$ring_y + 0.6}]
ring locali $li_in_x $li_in_y $out_x $out_y
set via_x [expr {$ring_x + 0.2}]
set via_y [expr {$ring_y + 0.2}]
set via2_x [expr {$via_x + 0.17}]
set via2_y [expr {$via_y + 0.17}]
# single cuts along the ring, because Magic's long contact bars fail its own mcon spacing rule
set step 0.5
for {set x [expr {-$via2_x}]} {$x + 0.17 <= $via2_x} {set x [expr {$x + $step}]} {
    rect viali $x $via_y [expr {$x + 0.17}] $via2_y
    rect viali $x [expr {-$via2_y}] [expr {$x + 0.17}] [expr {-$via_y}]
}
for {set y [expr {-$via_y + $step}]} {$y + 0.17 <= $via_y - 0.3} {set y [expr {$y + $step}]} {
    rect viali [expr {-$via2_x}] $y [expr {-$via_x}] [expr {$y + 0.17}]
    rect viali $via_x $y $via2_x [expr {$y + 0.17}]
}
set m_in_x [expr {$via_x - 0.06}]
set m_in_y [expr {$via_y - 0.06}]
set m_out_x [expr {$via2_x + 0.06}]
set m_out_y [expr {$via2_y + 0.06}]
ring metal1 $m_in_x $m_in_y $m_out_x $m_out_y

# dummies: both heads on the met1 ring
foreach end {1 -1} {
    join_pads 0 1 $end
    join_pads 10 11 $end
    set y1 [expr {$end * $pad_lo}]
    set y2 [expr {$end * $m_out_y}]
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect metal1 [expr {[strip_x 0] - 0.655}] $y1 [expr {[strip_x 1] + 0.655}] $y2
    rect metal1 [expr {[strip_x 10] - 0.655}] $y1 [expr {[strip_x 11] + 0.655}] $y2
}

# ports on met1
pin TOP metal1 [expr {[strip_x 2] - 0.655}] $pad_lo [expr {[strip_x 3] + 0.655}] $pad_hi
pin BOT metal1 [expr {[strip_x 8] - 0.655}] $pad_lo [expr {[strip_x 9] + 0.655}] $pad_hi
pin VSS metal1 [expr {-$m_out_x}] $m_in_y $m_out_x $m_out_y

finish dac10_leg
