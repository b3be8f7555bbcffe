namespace eval fm {
    variable home [file dirname [file normalize [info script]]]
}

# TABLES AND DRAWING
foreach part {rules sizes sense_sizes draw helpers plan floorplan} {
    source [file join $fm::home $part.tcl]
}

# PRIMITIVES
foreach part {storage_half compare_stack tap_strip guard_ring mirror tile} {
    source [file join $fm::home primitives $part.tcl]
}

# BLOCK GENERATORS
foreach part {sense cell bias mloff_gate word sl_driver} {
    source [file join $fm::home blocks $part.tcl]
}

package provide framematch 0.1
