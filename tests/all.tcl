set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
source [file join $here runner.tcl]
exit [unit::run [file join $here tclsh] tclsh]
