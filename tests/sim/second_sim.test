package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools sizing.tcl]

# PREDICTION AT TT_NOM
set table [sizing::read_table [file join $root doc figures devices.tsv]]
set corner [figures::corner_named [figures::read_corners [file join $root signoff fm_tcam16x16.limits.toml]] tt_nom]
set design [sizing::read_design [file join $root lib framematch sense_sizes.tcl]]
set row [sizing::predict $table $corner $design]
set vdd [dict get $corner vdd]

# The tile's ML0 has two cells, so it gets two sixteenths of the word's current.
set i_ml [dict get $row i_ml_ua]
set i_tile [expr {$i_ml * 2.0 / $sizing::target(words)}]
set v_trip [dict get $row v_trip]
set predicted [dict create \
    v1mm_v [dict get $row v_1mm] \
    t_ml_ns [sizing::t_ml_ns [expr {2.0 * [sizing::figure $table tt_nom cml_match_ff]}] $v_trip $i_tile] \
    e_flip_fj [sizing::flip_fj [sizing::c_sl_ff $table tt_nom 2] $vdd 0] \
    trip_v $v_trip]

# SIMULATION
set tile [file join $root build extracted fm_tcam_tile.spice]
if {![file exists $tile]} {
    error "$tile is missing: run signoff extract signoff/fm_cells.toml fm_tcam_tile"
}
set channel [open [file join $root tests cases second_sim.sp]]
set template [read $channel]
close $channel
set tokens [dict create TILE $tile I_ML $i_ml I_TILE $i_tile V_TRIP $v_trip \
    SNS_W [dict get $design sense_w] KEEP_L [dict get $design keeper_l] \
    DRV_N $sizing::fixed(drv_n_w) DRV_P $sizing::fixed(drv_p_w)]
set folder [file join $root build second_sim]
file mkdir $folder
set channel [open [file join $folder run.sp] w]
puts $channel [figures::deck_text $template [figures::corner_header $corner] $tokens {}]
close $channel
set channel [open [file join $folder .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel
set ::env(SPICE_USERINIT_DIR) $folder
set here [pwd]
cd $folder
set status [catch {exec ngspice -b run.sp 2>@1} output]
cd $here
set channel [open [file join $folder run.log] w]
puts $channel $output
close $channel
if {$status} {
    error "ngspice failed on the second simulation, see [file join $folder run.log]"
}
set simulated [figures::parse $output [dict keys $predicted]]

# COMPARISON
# Each tolerance catches a factor of 2 and a swapped sense; the trip is a
# second analysis of the same devices and is held closer.
proc compare {name tolerance} {
    upvar predicted predicted simulated simulated
    set p [dict get $predicted $name]
    set s [dict get $simulated $name]
    puts [format "second simulation: %-10s predicted %8.4f, simulated %8.4f, ratio %.3f" $name $p $s [expr {$s / $p}]]
    expr {abs($s / $p - 1.0) <= $tolerance}
}

test second-1 {1-bit-mismatch level of ML0 under I_ML} -body {
    compare v1mm_v 0.25
} -result 1

test second-2 {charge time of a matched ML0 to the trip} -body {
    compare t_ml_ns 0.25
} -result 1

test second-3 {supply energy of one search-line flip over two cells} -body {
    compare e_flip_fj 0.25
} -result 1

test second-4 {sense trip on a slow ramp against the swept trip} -body {
    compare trip_v 0.10
} -result 1

cleanupTests
