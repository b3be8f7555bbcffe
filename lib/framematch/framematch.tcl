namespace eval fm {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules sizes sense_sizes draw plan storage_half compare_stack tap_strip guard_ring mirror sense cell} {
    source [file join $fm::home $part.tcl]
}

package provide framematch 0.1
