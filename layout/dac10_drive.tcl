# dac10_drive: the thermometer decoder, the ladder bit path and the switch row, with each output under its array port
source [file join [file dirname [info script]] common.tcl]
source [file join $jeslad_layout gates.tcl]
source [file join $jeslad_layout dac10 ports.tcl]

# the switch cell as Magic saved it beside its GDS
addpath [file normalize ../dac10_switch]

# pieces of at most 2.5 um with 0.3 um between, so that no island counts as wide metal
proc segments {a b} {
    set count [expr {max(1, int(ceil(($b - $a + 0.3) / 2.8)))}]
    set length [expr {($b - $a - 0.3 * ($count - 1)) / $count}]
    set found [list]
    for {set i 0} {$i < $count} {incr i} {
        set start [expr {$a + $i * ($length + 0.3)}]
        lappend found $start [expr {$start + $length}]
    }
    return $found
}

proc clear {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    erase $layer
}

# the switch's pins and bounding box, relative to its origin
load dac10_switch
select top cell
foreach name {D LEG VREF VDD VSS} {
    findlabel $name
    set pin($name) [lmap value [box values] {um_of $value}]
    puts "jeslad: switch pin $name $pin($name)"
}
select top cell
lassign [lmap value [box values] {um_of $value}] sw_x1 sw_y1 sw_x2 sw_y2
set sw_w [expr {$sw_x2 - $sw_x1}]
set sw_h [expr {$sw_y2 - $sw_y1}]
puts "jeslad: switch box $sw_x1 $sw_y1 $sw_x2 $sw_y2"

load dac10_drive -force
box 0 0 0 0

# outputs left to right as the array's pads stand
set outputs [list]
foreach {name x1 y1 x2 y2} $array_ports {
    lappend outputs [list $name [expr {($x1 + $x2) / 2.0}]]
}
set columns [llength $outputs]

# floorplan
set col_gap 0.8
set row_gap 1.2
set pitch [on_grid [expr {$sw_w + $col_gap}]]
set row_pitch [on_grid [expr {$sw_h + $row_gap}]]
set rows 3
set gate_h [gate_height]
# switch row 1 has its bounding box on y = 0; the logic row sits under a channel of met3 lines
set channel 4.0
set logic_top [expr {-$channel}]
set logic_bottom [expr {$logic_top - $gate_h}]
set bus_pitch 0.8
set bus_width 0.4
set bus_top [expr {$logic_bottom - 1.0}]

# Columns stand as near under their ports as the pitch allows: the least squares placement
# in order, by pooling neighbours that would come closer than the pitch.
set leg_offset [expr {([lindex $pin(LEG) 0] + [lindex $pin(LEG) 2]) / 2.0}]
set pools [list]
set k 0
foreach output $outputs {
    lappend pools [list [expr {[lindex $output 1] - $leg_offset - $k * $pitch}] 1]
    while {[llength $pools] > 1} {
        lassign [lindex $pools end-1] sum_a count_a
        lassign [lindex $pools end] sum_b count_b
        if {$sum_a / $count_a <= $sum_b / $count_b} break
        set pools [lreplace $pools end-1 end [list [expr {$sum_a + $sum_b}] [expr {$count_a + $count_b}]]]
    }
    incr k
}
set col_ox [list]
set k 0
foreach pool $pools {
    lassign $pool sum count
    for {set i 0} {$i < $count} {incr i} {
        lappend col_ox [on_grid [expr {$sum / $count + $k * $pitch}]]
        incr k
    }
}
set left [expr {[lindex $col_ox 0] + $sw_x1}]
set right [expr {[lindex $col_ox end] + $sw_x2}]

proc column_origin {k row} {
    global col_ox sw_y1 row_pitch
    return [list [lindex $col_ox $k] [expr {($row - 1) * $row_pitch - $sw_y1}]]
}

# pin rectangle of a placed switch
proc switch_pin {name k row} {
    global pin
    lassign [column_origin $k $row] ox oy
    lassign $pin($name) x1 y1 x2 y2
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# switches: three in a thermometer column, one in a ladder bit's or the termination's
set k 0
foreach output $outputs {
    set name [lindex $output 0]
    # a single switch sits in the top row, next to the jogs, so that its route is short
    set used [expr {[string match leg* $name] ? {1 2 3} : {3}}]
    dict set rows_of $name $used
    foreach row $used {
        lassign [column_origin $k $row] ox oy
        box [on_grid [expr {$ox + $sw_x1}]]um [on_grid [expr {$oy + $sw_y1}]]um \
            [on_grid [expr {$ox + $sw_x1}]]um [on_grid [expr {$oy + $sw_y1}]]um
        getcell dac10_switch
        identify x${name}_$row
    }
    incr k
}
set top_row [expr {$rows * $row_pitch - $row_gap}]
set sheet_x1 [expr {$left - 0.5}]
set sheet_x2 [expr {$right + 0.5}]
lassign [switch_pin VSS 0 1] - vss_bar_low
set sheet_y1 [expr {$vss_bar_low - 0.3}]
set sheet_y2 [expr {$top_row + 1.5}]

# VREF on a met5 sheet over every switch. VSS runs on met3 in two bands along each row,
# clear of the VREF and output stacks, joined by lanes in the gaps between the columns.
# A sheet with holes conducts as well, but Magic's resistance extraction reduces such a sheet
# to a tree that reads several times its resistance; plain rectangles it reads as drawn.
draw metal5 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2
for {set row 1} {$row <= $rows} {incr row} {
    set oy [lindex [column_origin 0 $row] 1]
    draw metal3 $sheet_x1 [expr {$oy + [lindex $pin(VSS) 1] - 0.3}] $sheet_x2 [expr {$oy + 2.65}]
    draw metal3 $sheet_x1 [expr {$oy + 6.25}] $sheet_x2 [expr {$oy + 9.35}]
}
set lane_low [expr {[lindex [column_origin 0 1] 1] + [lindex $pin(VSS) 1] - 0.3}]
set lane_high [expr {[lindex [column_origin 0 $rows] 1] + 9.35}]
set lane_from $sheet_x1
for {set k 0} {$k <= $columns} {incr k} {
    if {$k < $columns} {
        set lane_to [expr {[lindex $col_ox $k] + [lindex $pin(VREF) 0] - 0.2}]
    } else {
        set lane_to $sheet_x2
    }
    if {$lane_to > $lane_from + 0.5} {
        draw metal3 $lane_from $lane_low $lane_to $lane_high
    }
    if {$k < $columns} {
        set lane_from [expr {[lindex $col_ox $k] + ([lindex $pin(LEG) 0] + [lindex $pin(LEG) 2]) / 2.0 + 1.3}]
    }
}
# The termination's column is empty under its switch, and its met3 is filled there from lane to
# lane, so that the current of both halves of the row meets the pin on a wide front.
set k [lsearch -index 0 $outputs term]
set leg_middle [expr {([lindex $pin(LEG) 0] + [lindex $pin(LEG) 2]) / 2.0}]
draw metal3 [expr {[lindex $col_ox [expr {$k - 1}]] + $leg_middle + 1.3}] $lane_low \
    [expr {[lindex $col_ox [expr {$k + 1}]] + [lindex $pin(VREF) 0] - 0.2}] \
    [expr {[lindex [column_origin $k $rows] 1] + 2.65}]

set k 0
foreach output $outputs {
    set name [lindex $output 0]
    foreach row [dict get $rows_of $name] {
        lassign [column_origin $k $row] ox oy

        lassign [switch_pin VREF $k $row] x1 y1 x2 y2
        set a [expr {$x1 + 0.4}]
        set b [expr {$x2 - 1.2}]
        lassign [switch_pin LEG $k $row] x1 - x2 -
        set middle [expr {($x1 + $x2) / 2.0}]
        set low [expr {$oy + 3.2}]
        set high [expr {$oy + 5.7}]

        # VSS bar: via1, a met2 island and via2 up to the sheet
        lassign [switch_pin VSS $k $row] x1 y1 x2 y2
        foreach {a b} [segments [expr {$ox + 0.7}] [expr {$x2 - 0.4}]] {
            draw via1 $a [expr {$y1 + 0.12}] $b [expr {$y2 - 0.12}]
            draw metal2 [expr {$a - 0.06}] [expr {$y1 + 0.06}] [expr {$b + 0.06}] [expr {$y2 - 0.06}]
            draw via2 [expr {$a + 0.03}] [expr {$y1 + 0.15}] [expr {$b - 0.03}] [expr {$y2 - 0.15}]
        }

        # VREF bar: a stack of islands up to the met5 sheet, through a hole in the VSS sheet
        lassign [switch_pin VREF $k $row] x1 y1 x2 y2
        set a [expr {$x1 + 0.4}]
        set b [expr {$x2 - 1.2}]
        foreach {c d} [segments $a $b] {
            # the island keeps the wide-metal spacing to the PMOS drain strap under the bar
            draw via1 $c [expr {$y1 + 0.22}] $d [expr {$y2 - 0.1}]
            draw metal2 [expr {$c - 0.06}] [expr {$y1 + 0.16}] [expr {$d + 0.06}] [expr {$y1 + 1.0}]
            draw via2 $c [expr {$y1 + 0.22}] $d [expr {$y1 + 0.9}]
        }
        draw metal3 [expr {$a - 0.1}] $y1 [expr {$b + 0.1}] [expr {$y1 + 1.0}]
        draw via3 $a [expr {$y1 + 0.1}] $b [expr {$y1 + 0.9}]
        draw metal4 [expr {$a - 0.2}] [expr {$y1 - 0.2}] [expr {$b + 0.2}] [expr {$y1 + 1.2}]
        draw via4 $a [expr {$y1 - 0.1}] $b [expr {$y1 + 1.1}]

        # LEG strap: widened into the column gap, via2 to a met3 island in a short hole of the
        # sheet, so that VSS still runs along the row above and below it, and via3 to the
        # output's met4
        draw metal2 [expr {$middle - 0.2}] [expr {$low - 0.06}] [expr {$middle + 0.8}] [expr {$high + 0.06}]
        draw via2 [expr {$middle - 0.14}] $low [expr {$middle + 0.7}] $high
        draw metal3 [expr {$middle - 0.25}] [expr {$low - 0.1}] [expr {$middle + 0.85}] [expr {$high + 0.1}]
        draw via3 [expr {$middle - 0.16}] $low [expr {$middle + 0.72}] $high

        # D pin: via1 to the column's D wire
        lassign [switch_pin D $k $row] x1 y1 x2 y2
        draw via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.02}] [expr {$x2 - 0.03}] [expr {$y1 + 0.28}]

        # VDD bar: via1 to the column's VDD wire at the bar's left end
        lassign [switch_pin VDD $k $row] x1 y1 x2 y2
        draw via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.12}] [expr {$x1 + 0.29}] [expr {$y2 - 0.12}]
    }
    incr k
}

# each slice: gates left to right, the second level first, as kind, input nets and output net
set slices [dict create \
    leg0 {{inv n out} {inv n out} {inv n out} {nor3 {D9 D8 D7} n}} \
    leg1 {{inv n out} {inv n out} {inv n out} {nor2 {D9 D8} n}} \
    leg2 {{nand2 {a b} out} {nand2 {a b} out} {nand2 {a b} out} {inv D9 a} {nand2 {D8 D7} b}} \
    leg3 {{inv n out} {inv n out} {inv n out} {inv D9 n}} \
    leg4 {{nor2 {a b} out} {nor2 {a b} out} {nor2 {a b} out} {inv D9 a} {nor2 {D8 D7} b}} \
    leg5 {{inv n out} {inv n out} {inv n out} {nand2 {D9 D8} n}} \
    leg6 {{inv n out} {inv n out} {inv n out} {nand3 {D9 D8 D7} n}}]
for {set bit 0} {$bit < 7} {incr bit} {
    # two more inverters on the first gate's output load it as a thermometer slice's is loaded
    dict set slices bit$bit [list {inv n out} {inv n -} {inv n -} [list inv D$bit n]]
}

# channel lines on met3 between the logic row and the switches: the slice's output on top
set line_of [dict create out 0 n 1 a 1 b 2]
proc line_y {index} {
    return [expr {-1.0 - 0.8 * $index}]
}
# D buses on met4 under the logic row, D9 on top
proc bus_y {bit} {
    global bus_top
    return [expr {$bus_top - 0.25 - 0.9 * (9 - $bit)}]
}

# a via1 on a gate pad and a met2 stub from it to y, with via2 and a met3 landing there
proc stub {pad y} {
    lassign $pad x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set yp [expr {($y1 + $y2) / 2.0}]
    draw via1 [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]
    draw metal2 [expr {$x - 0.16}] [expr {min($yp, $y) - 0.2}] [expr {$x + 0.16}] [expr {max($yp, $y) + 0.2}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    return $x
}

set logic_x1 [expr {$left - 0.2}]
set logic_x2 [expr {$right + 0.2}]
set levels [gate_levels]
draw metal1 $logic_x1 $logic_bottom $logic_x2 [expr {$logic_bottom + 0.48}]
draw metal1 $logic_x1 [expr {$logic_top - 0.48}] $logic_x2 $logic_top
draw nwell [expr {$logic_x1 - 0.18}] [expr {$logic_bottom + [dict get $levels p_bottom] - 0.18}] \
    [expr {$logic_x2 + 0.18}] $logic_top

# Each output takes the lowest jog level at which its met3 jog and met4 risers keep clear of
# those placed before it.
set jog_low [expr {$top_row + 2.0}]
set jog_levels 8
# half-width of the met4 riser up to a port: ports on neighbouring strips stand 1.89 um apart
set riser 0.6
set out_top [expr {$jog_low + 3.2 * $jog_levels + 1.0}]
set level_top 0
proc apart {r s gap} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    return [expr {$a2 + $gap <= $c1 || $c2 + $gap <= $a1 || $b2 + $gap <= $d1 || $d2 + $gap <= $b1}]
}
# An output whose column riser stands under another's port riser must jog below it, so the
# outputs are placed in an order that puts every such output first.
set middles [dict create]
set ports [dict create]
set k 0
foreach output $outputs {
    lassign $output name port_x
    lassign [switch_pin LEG $k 1] l_x1 - l_x2 -
    dict set middles $name [expr {($l_x1 + $l_x2) / 2.0}]
    dict set ports $name $port_x
    incr k
}
set order [list]
set left [lmap output $outputs {lindex $output 0}]
while {[llength $left]} {
    set next ""
    foreach name $left {
        set under 0
        foreach other $left {
            if {$other ne $name && abs([dict get $middles $other] - [dict get $ports $name]) < 0.8 + $riser + 0.5} {
                set under 1
            }
        }
        if {!$under} { set next $name; break }
    }
    if {$next eq ""} {
        puts "jeslad: the output jogs wait on each other in a loop: $left"
        quit -noprompt
    }
    lappend order $next
    set left [lsearch -all -inline -not -exact $left $next]
}
set placed [list]
foreach name $order {
    set port_x [dict get $ports $name]
    set middle [dict get $middles $name]
    for {set level 0} {$level < $jog_levels} {incr level} {
        set jog_y [expr {$jog_low + 3.2 * $level}]
        set shapes [list \
            metal4 [list [expr {$middle - 0.8}] 0 [expr {$middle + 0.8}] [expr {$jog_y + 0.9}]] \
            metal4 [list [expr {$port_x - $riser}] [expr {$jog_y + 1.7}] [expr {$port_x + $riser}] $out_top] \
            metal3 [list [expr {min($middle, $port_x) - 0.8}] $jog_y [expr {max($middle, $port_x) + 0.8}] \
                [expr {$jog_y + 2.6}]]]
        set clear 1
        foreach {layer shape} $shapes {
            foreach {other_layer other} $placed {
                if {$layer eq $other_layer && ![apart $shape $other 0.5]} { set clear 0 }
            }
        }
        if {$clear} break
    }
    if {!$clear} {
        puts "jeslad: no jog level clear for $name"
        quit -noprompt
    }
    lappend placed {*}$shapes
    dict set jog_of $name $jog_y
    set level_top [expr {max($level_top, $level)}]
}
set out_top [expr {$jog_low + 3.2 * ($level_top + 1) + 1.0}]

set k 0
foreach output $outputs {
    lassign $output name port_x
    lassign [column_origin $k 1] ox -
    set top [lindex [dict get $rows_of $name] end]
    set first [lindex [dict get $rows_of $name] 0]
    lassign [switch_pin D $k 1] d_x1 - d_x2 -
    lassign [switch_pin D $k $top] - - - d_top
    lassign [switch_pin VDD $k $top] - - - vdd_top

    # VDD wire from the logic row's rail to every switch's bar
    draw metal2 $ox [expr {$logic_top - 0.4}] [expr {$ox + 0.32}] [expr {$vdd_top - 0.06}]
    draw via1 [expr {$ox + 0.03}] [expr {$logic_top - 0.37}] [expr {$ox + 0.29}] [expr {$logic_top - 0.11}]

    if {$name eq "term"} {
        # always on: D to the VSS bar of its own switch
        lassign [switch_pin VSS $k $top] - v_y1 - v_y2
        draw metal1 [expr {$d_x1 - 0.1}] $v_y1 [expr {$d_x2 + 0.1}] $v_y2
        draw via1 [expr {$d_x1 + 0.03}] [expr {$v_y1 + 0.15}] [expr {$d_x2 - 0.03}] [expr {$v_y1 + 0.41}]
        draw metal2 $d_x1 [expr {$v_y1 + 0.09}] $d_x2 [expr {$d_top + 0.05}]
    } else {
        # the slice, and its D wire from the output line to every switch
        set x [expr {$ox + 0.6}]
        set spans [dict create]
        foreach spec [dict get $slices $name] {
            lassign $spec kind inputs net
            set pins [gate $kind $x $logic_bottom]
            foreach input $inputs port {A B C} {
                if {$input eq ""} break
                if {[string match D* $input]} {
                    set bit [string range $input 1 end]
                    set y [bus_y $bit]
                    set sx [stub [dict get $pins $port] $y]
                    draw metal3 [expr {$sx - 0.25}] [expr {$y - 0.25}] [expr {$sx + 0.25}] [expr {$y + 0.25}]
                    draw via3 [expr {$sx - 0.16}] [expr {$y - 0.16}] [expr {$sx + 0.16}] [expr {$y + 0.16}]
                } else {
                    set sx [stub [dict get $pins $port] [line_y [dict get $line_of $input]]]
                    dict lappend spans $input $sx
                }
            }
            if {$net ne "-"} {
                dict lappend spans $net [stub [dict get $pins Y] [line_y [dict get $line_of $net]]]
            }
            set x [expr {$x + [dict get $pins width]}]
        }
        dict set slice_end $name $x
        set d_middle [expr {($d_x1 + $d_x2) / 2.0}]
        dict lappend spans out $d_middle
        dict set line_end $name $x
        dict for {net xs} $spans {
            set y [line_y [dict get $line_of $net]]
            set end [expr {[tcl::mathfunc::max {*}$xs] + 0.22}]
            draw metal3 [expr {min([tcl::mathfunc::min {*}$xs]) - 0.22}] [expr {$y - 0.21}] $end \
                [expr {$y + 0.21}]
            dict set line_end $name [expr {max([dict get $line_end $name], $end)}]
        }
        set y [line_y 0]
        draw via2 [expr {$d_middle - 0.14}] [expr {$y - 0.14}] [expr {$d_middle + 0.14}] [expr {$y + 0.14}]
        draw metal2 $d_x1 [expr {$y - 0.2}] $d_x2 [expr {$d_top + 0.05}]
    }

    # the output: met4 over the column from its lowest switch to the jog, met3 across, met4 up
    lassign [switch_pin LEG $k $first] l_x1 l_y1 l_x2 -
    set middle [expr {($l_x1 + $l_x2) / 2.0}]
    lassign [column_origin $k $first] - oy
    set jog_y [dict get $jog_of $name]
    draw metal4 [expr {$middle - 0.8}] [expr {$oy + 0.5}] [expr {$middle + 0.8}] [expr {$jog_y + 0.9}]
    draw via3 [expr {$middle - 0.6}] [expr {$jog_y + 0.1}] [expr {$middle + 0.6}] [expr {$jog_y + 0.8}]
    draw metal3 [expr {min($middle, $port_x) - 0.8}] $jog_y [expr {max($middle, $port_x) + 0.8}] [expr {$jog_y + 2.6}]
    draw via3 [expr {$port_x - $riser + 0.15}] [expr {$jog_y + 1.8}] [expr {$port_x + $riser - 0.15}] \
        [expr {$jog_y + 2.5}]
    draw metal4 [expr {$port_x - $riser}] [expr {$jog_y + 1.7}] [expr {$port_x + $riser}] $out_top
    pin $name metal4 [on_grid [expr {$port_x - $riser}]] [on_grid [expr {$out_top - 0.6}]] \
        [on_grid [expr {$port_x + $riser}]] [on_grid $out_top]
    incr k
}

# D buses with their pins at the left end
for {set bit 9} {$bit >= 0} {incr bit -1} {
    set y [bus_y $bit]
    draw metal4 $logic_x1 [expr {$y - 0.25}] $logic_x2 [expr {$y + 0.25}]
    pin D$bit metal4 [on_grid $logic_x1] [on_grid [expr {$y - 0.25}]] [on_grid [expr {$logic_x1 + 1.0}]] \
        [on_grid [expr {$y + 0.25}]]
}

# the logic row's VSS rail joins the row-1 band beside every slice, so that the logic's own
# leakage does not run the length of the rail
set k 0
foreach output $outputs {
    set name [lindex $output 0]
    if {$name ne "term" && [lindex [lindex $outputs [expr {$k + 1}]] 0] ne "term"} {
        # clear of the slice and of its channel lines, which can reach past it to the D pin
        set g1 [expr {max([dict get $slice_end $name] + 0.45, [dict get $line_end $name] + 0.5)}]
        if {$k + 1 < $columns} {
            set g2 [expr {[lindex $col_ox [expr {$k + 1}]] - 1.25}]
        } else {
            set g2 [expr {$logic_x2 - 0.2}]
        }
        if {$g2 - $g1 >= 1.0} {
            draw metal3 $g1 [expr {$logic_bottom + 0.05}] $g2 $lane_low
            draw via1 [expr {$g1 + 0.1}] [expr {$logic_bottom + 0.11}] [expr {$g2 - 0.1}] [expr {$logic_bottom + 0.37}]
            draw metal2 [expr {$g1 + 0.04}] [expr {$logic_bottom + 0.05}] [expr {$g2 - 0.04}] [expr {$logic_bottom + 0.43}]
            draw via2 [expr {$g1 + 0.1}] [expr {$logic_bottom + 0.1}] [expr {$g2 - 0.1}] [expr {$logic_bottom + 0.38}]
        }
    }
    incr k
}

# VSS: a met3 tab from the sheet down through the termination's logic slot, tied to the logic
# row's rail there; the pin is where the tab meets the sheet
set k [lsearch -index 0 $outputs term]
lassign [column_origin $k 1] ox -
set tab_x1 [expr {$ox - 0.8}]
if {$k + 1 < $columns} {
    set tab_x2 [expr {[lindex $col_ox [expr {$k + 1}]] - 1.7}]
} else {
    set tab_x2 [expr {$ox + $pitch - 1.7}]
}
draw metal3 $tab_x1 [expr {$logic_bottom - 0.3}] $tab_x2 $sheet_y1
foreach {a b} [segments [expr {$tab_x1 + 0.3}] [expr {$tab_x2 - 0.3}]] {
    draw via1 $a [expr {$logic_bottom + 0.11}] $b [expr {$logic_bottom + 0.37}]
    draw metal2 [expr {$a - 0.06}] [expr {$logic_bottom + 0.05}] [expr {$b + 0.06}] [expr {$logic_bottom + 0.43}]
    draw via2 [expr {$a + 0.03}] [expr {$logic_bottom + 0.1}] [expr {$b - 0.03}] [expr {$logic_bottom + 0.38}]
}
pin VSS metal3 [on_grid $tab_x1] [on_grid [expr {$sheet_y1 - 0.6}]] [on_grid $tab_x2] [on_grid $sheet_y1]

# VREF on the met5 sheet at the middle, VDD on the logic row's rail at the left end
pin VREF metal5 -2 [on_grid [expr {($sheet_y1 + $sheet_y2) / 2.0 - 1.0}]] 2 \
    [on_grid [expr {($sheet_y1 + $sheet_y2) / 2.0 + 1.0}]]
pin VDD metal1 [on_grid $logic_x1] [on_grid [expr {$logic_top - 0.48}]] [on_grid [expr {$logic_x1 + 1.0}]] \
    [on_grid $logic_top]

finish dac10_drive 1
