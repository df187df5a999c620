# project xschemrc: the kit's set-up, our own symbols, subcircuit netlists and the dac10 sizes
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
set jeslad_xschem [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$jeslad_xschem
set top_is_subckt 1
source [file join $jeslad_xschem .. layout dac10 sizes.tcl]
