# dac10: the resistor array over its drive, each drive output strapped up to its array port
source [file join [file dirname [info script]] common.tcl]
source [file join $jeslad_layout dac10 ports.tcl]

# the array and the drive as Magic saved them beside their GDS
addpath [file normalize ../dac10_array]
addpath [file normalize ../dac10_drive]
addpath [file normalize ../dac10_switch]

# bounding box and named pins of a saved cell, um in its own frame
proc outline {cell names} {
    load $cell
    select top cell
    set found [dict create box [lmap value [box values] {um_of $value}]]
    foreach name $names {
        findlabel $name
        dict set found $name [lmap value [box values] {um_of $value}]
    }
    return $found
}

set outputs [lmap {name x1 y1 x2 y2} $array_ports {set name}]
set drive_pins [concat D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDD VSS $outputs]
set array [outline dac10_array [list OUT VSS]]
set drive [outline dac10_drive $drive_pins]
set switch [outline dac10_switch {}]

# The drive's output pins all end on one line under the array's port pads, so the straps
# between them are all of one length.
set gap 2.0
lassign [dict get $array box] array_x1 array_y1 - -
lassign [dict get $drive box] drive_x1 drive_y1 drive_x2 drive_y2
set pad_y1 [lindex $array_ports 2]
set pad_y2 [lindex $array_ports 4]
set out_top [lindex [dict get $drive [lindex $outputs 0]] 3]
set dy [on_grid [expr {$pad_y1 - $gap - $out_top}]]

load dac10 -force
box ${array_x1}um ${array_y1}um ${array_x1}um ${array_y1}um
getcell dac10_array
identify xarray
box ${drive_x1}um [on_grid [expr {$drive_y1 + $dy}]]um ${drive_x1}um [on_grid [expr {$drive_y1 + $dy}]]um
getcell dac10_drive
identify xdrive

# straps: met4 from each drive pin up over its met2 port pad, with via2 and via3 on the pad
foreach {name x1 y1 x2 y2} $array_ports {
    lassign [dict get $drive $name] p_x1 p_y1 p_x2 -
    draw metal3 $x1 $y1 $x2 $y2
    draw via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.9}]
    draw via3 [expr {$x1 + 0.1}] [expr {$y2 - 0.9}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    draw metal4 $p_x1 [expr {$p_y1 + $dy}] $p_x2 $y2
}

# The array's ring joins the drive's VSS beyond the drive's right end: the top switch row's
# upper met3 band, drawn by the drive at 6.25 to 9.35 um over the row's switch origin, runs out
# to a met3 riser, which drops to the ring's lower side on via2 and via1 side by side.
lassign [dict get $switch box] - sw_y1 - sw_y2
set row_pitch [on_grid [expr {$sw_y2 - $sw_y1 + 1.2}]]
set top_band_y1 [expr {2 * $row_pitch - $sw_y1 + 6.25 + $dy}]
set top_band_y2 [expr {2 * $row_pitch - $sw_y1 + 9.35 + $dy}]
set riser_x1 [expr {$drive_x2 + 0.6}]
set riser_x2 [expr {$riser_x1 + 1.4}]
lassign [dict get $array VSS] - ring_y1 - ring_y2
draw metal3 [expr {$drive_x2 - 0.3}] $top_band_y1 $riser_x2 $top_band_y2
draw metal3 $riser_x1 $top_band_y1 $riser_x2 $ring_y2
draw via1 [expr {$riser_x1 + 0.2}] [expr {$ring_y1 + 0.1}] [expr {$riser_x2 - 0.2}] [expr {$ring_y2 - 0.1}]
draw metal2 [expr {$riser_x1 + 0.1}] [expr {$ring_y1 - 1.0}] [expr {$riser_x2 - 0.1}] $ring_y2
draw via2 [expr {$riser_x1 + 0.2}] [expr {$ring_y1 - 0.9}] [expr {$riser_x2 - 0.2}] [expr {$ring_y1 - 0.4}]

# ports over the cells' own pins, painted here as well so that each label sits on metal
foreach {name layer} {D9 metal4 D8 metal4 D7 metal4 D6 metal4 D5 metal4 D4 metal4 D3 metal4
        D2 metal4 D1 metal4 D0 metal4 VREF metal5 VDD metal1 VSS metal3} {
    lassign [dict get $drive $name] x1 y1 x2 y2
    draw $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    pin $name $layer $x1 [on_grid [expr {$y1 + $dy}]] $x2 [on_grid [expr {$y2 + $dy}]]
}
lassign [dict get $array OUT] x1 y1 x2 y2
draw metal3 $x1 $y1 $x2 $y2
pin OUT metal3 $x1 $y1 $x2 $y2

finish dac10 1
