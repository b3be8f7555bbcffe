set here [file dirname [file normalize [info script]]]
source [file join $here runner.tcl]
exit [unit::run [file join $here sim] sim]
