package require tcltest 2
namespace import -force ::tcltest::*

# The figure decks' device wrappers (tools/figures/devices.spice) draw a
# width as fingers. A wrapper parameter named nf once left the kit device at
# the whole width, so the fingered wrapper is held to repeated instances of
# one finger, and to a different current from the single wide device, at
# tt_nom.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools figures.tcl]

set corner [figures::corner_named [figures::read_corners [file join $root signoff fm_tcam16x16.limits.toml]] tt_nom]
set template {* frame-match test: the wrappers' fingers
vdd vdd 0 {vdd}
vg g 0 0.6
vfingered vdd d_fingered 0
vrepeated vdd d_repeated 0
vwide vdd d_wide 0
xfingered d_fingered g 0 0 nfet w=1.26 l=0.15 fingers=3
xrepeated1 d_repeated g 0 0 nfet w=0.42 l=0.15
xrepeated2 d_repeated g 0 0 nfet w=0.42 l=0.15
xrepeated3 d_repeated g 0 0 nfet w=0.42 l=0.15
xwide d_wide g 0 0 nfet w=1.26 l=0.15
.control
op
let fingered = i(vfingered)*1e6
let repeated = i(vrepeated)*1e6
let wide = i(vwide)*1e6
echo "fingered_ua = $&fingered"
echo "repeated_ua = $&repeated"
echo "wide_ua = $&wide"
.endc
.end
}
set folder [file join $root build devices_test]
file mkdir $folder
set channel [open [file join $folder run.sp] w]
puts $channel [figures::deck_text $template [figures::corner_header $corner] {} {}]
close $channel
set channel [open [file join $folder .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel
set ::env(SPICE_USERINIT_DIR) $folder
set here [pwd]
cd $folder
set status [catch {exec ngspice -b run.sp 2>@1} output]
cd $here
if {$status} {
    error "ngspice failed on the wrapper test, see [file join $folder run.sp]"
}
set found [figures::parse $output {fingered_ua repeated_ua wide_ua}]

test fingers-1 {three fingers of 0.42 um carry what three 0.42 um devices carry} -body {
    expr {abs([dict get $found fingered_ua] / [dict get $found repeated_ua] - 1.0) < 1e-6}
} -result 1

test fingers-2 {and not what one 1.26 um device carries, which the kit bins apart} -body {
    expr {abs([dict get $found fingered_ua] / [dict get $found wide_ua] - 1.0) > 0.05}
} -result 1

cleanupTests
