set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
# tcltest reads argv, which holds Magic's own command line here
set ::argv {}
source [file join $here runner.tcl]
drc off
exit [unit::run [file join $here magic] magic]
