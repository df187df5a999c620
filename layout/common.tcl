# shared procedures of the dac10 layout scripts, in um
set jeslad_layout [file normalize [file dirname [info script]]]
source [file join $jeslad_layout dac10 sizes.tcl]

snap internal
drc off
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Magic's internal units to um, and um to its 5 nm grid; not named snap, which is Magic's own
# command and the kit's device generators call it
proc um_of {value} {
    return [expr {$value / 200.0}]
}

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# a rectangle from any two corners, on the grid
proc draw {layer x1 y1 x2 y2} {
    rect $layer [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
}

# move an instance so that its bounding box is centred on the origin, as the kit generator draws its cells
proc centre_instance {name} {
    select cell $name
    set bb [box values]
    set dx [expr {-([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set dy [expr {-([lindex $bb 1] + [lindex $bb 3]) / 2}]
    move ${dx}i ${dy}i
    select clear
}

# a row of kit res_high_po strips as one generated cell, centred on x and on y = 0
proc strip_row {name device w l count {guard 0} {x 0}} {
    magic::gencell sky130::$device $name w $w l $l nx $count guard $guard
    centre_instance $name
    select cell $name
    move ${x}um 0
    select clear
}

# a closed ring centred on the origin, between the inner and outer half-widths
proc ring {layer in_x in_y out_x out_y} {
    rect $layer [expr {-$out_x}] $in_y $out_x $out_y
    rect $layer [expr {-$out_x}] [expr {-$out_y}] $out_x [expr {-$in_y}]
    rect $layer [expr {-$out_x}] [expr {-$out_y}] [expr {-$in_x}] $out_y
    rect $layer $in_x [expr {-$out_y}] $out_x $out_y
}

# a closed ring of width w outside the inner edges x1 y1 x2 y2
proc band {layer x1 y1 x2 y2 w} {
    rect $layer [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    rect $layer [expr {$x1 - $w}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $w}] $y2
}

# p-tap guard ring of width w outside the inner edges x1 y1 x2 y2: tap, a licon band along its
# middle, li, single mcon cuts and met1
proc guard_ring {x1 y1 x2 y2 w} {
    band psubdiff $x1 $y1 $x2 $y2 $w
    band locali $x1 $y1 $x2 $y2 $w
    band metal1 $x1 $y1 $x2 $y2 $w
    set c [expr {($w - 0.17) / 2}]
    set a [expr {$x1 - $w + $c}]
    set b [expr {$x2 + $c}]
    set lo [expr {$y1 - $w + $c}]
    set hi [expr {$y2 + $c}]
    # contact bars stop short of the corners, as the kit generator draws its rings
    rect psubdiffcont [expr {$a + 0.5}] $lo [expr {$b + 0.17 - 0.5}] [expr {$lo + 0.17}]
    rect psubdiffcont [expr {$a + 0.5}] $hi [expr {$b + 0.17 - 0.5}] [expr {$hi + 0.17}]
    rect psubdiffcont $a [expr {$lo + 0.5}] [expr {$a + 0.17}] [expr {$hi + 0.17 - 0.5}]
    rect psubdiffcont $b [expr {$lo + 0.5}] [expr {$b + 0.17}] [expr {$hi + 0.17 - 0.5}]
    # single mcon cuts, because Magic's long contact bars fail its own mcon spacing rule
    for {set x [expr {$a + 0.5}]} {$x + 0.17 <= $b + 0.17 - 0.5} {set x [expr {$x + 0.5}]} {
        rect viali $x $lo [expr {$x + 0.17}] [expr {$lo + 0.17}]
        rect viali $x $hi [expr {$x + 0.17}] [expr {$hi + 0.17}]
    }
    for {set y [expr {$lo + 0.5}]} {$y + 0.17 <= $hi + 0.17 - 0.5} {set y [expr {$y + 0.5}]} {
        rect viali $a $y [expr {$a + 0.17}] [expr {$y + 0.17}]
        rect viali $b $y [expr {$b + 0.17}] [expr {$y + 0.17}]
    }
}

# a port label on metal, over the given rectangle
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# save the cell, write its GDS and stop on any DRC error of Magic's own rules.
# The GDS is written before the check, because the full DRC style changes the CIF output style and drops the RPM layer.
# The check runs on the cell as saved, with the generated device cells read back beside it.
# A cell that places cells saved in other folders saves only itself, because writing those
# again rounds their 5 nm coordinates to Magic's grid of this run.
proc finish {cell {alone 0}} {
    if {$alone} {
        save $cell
    } else {
        writeall force
    }
    load $cell
    set gds ../../gds/$cell.gds
    file delete -force $gds
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        puts "jeslad: $cell GDS not written"
        quit -noprompt
    }
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "drc: $rule ([llength $boxes] places): [lrange $boxes 0 3]"
        }
        puts "jeslad: $cell has $count DRC errors"
        file delete -force $gds
        quit -noprompt
    }
    puts "jeslad: $cell written"
    quit -noprompt
}
