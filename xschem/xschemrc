source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set top_is_subckt 1
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
source [file dirname [file normalize [info script]]]/../lib/framematch/sizes.tcl
source [file dirname [file normalize [info script]]]/../lib/framematch/sense_sizes.tcl
