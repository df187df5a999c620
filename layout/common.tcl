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

# move an instance so that its bounding box is centred on the origin, as the kit generator draws its cells
proc centre_instance {name} {
    select cell $name
    set bb [box values]
    set dx [expr {-([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set dy [expr {-([lindex $bb 1] + [lindex $bb 3]) / 2}]
    move ${dx}i ${dy}i
    select clear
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
proc finish {cell} {
    writeall force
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
