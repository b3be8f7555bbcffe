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
# The 1-bit-mismatch line: the currents after the kick and 3 ns later, each
# taken at the predicted level, into the line from its step. The model's
# peak on those flat currents is what the simulation is held to.
set v_1mm [dict get $row v_1mm]
set i_early [sizing::curve_at [dict get $row iml_curve] $v_1mm]
set i_late [sizing::curve_at [dict get $row late_curve] $v_1mm]
set c_ml [dict get $row c_ml_ff]
set c_rest [expr {$c_ml - 2.0 * [sizing::figure $table tt_nom cml_match_ff]}]
set v_peak [sizing::peak_v [list 0 $i_early 1 $i_early] [list 0 $i_late 1 $i_late] \
    [sizing::pair_curve $table tt_nom pairx_ua] $c_ml [dict get $row v_step]]
# the word's current after the kick with its line at 0.5 V
set v_kick 0.5
set predicted [dict create \
    v1mm_v $v_peak \
    t_ml_ns [expr {2.0 * [sizing::figure $table tt_nom cml_match_ff] * $v_trip / $i_tile}] \
    e_flip_fj [sizing::flip_fj [sizing::c_sl_ff $table tt_nom 2] $vdd 0] \
    trip_v [dict get $row v_trip_static] \
    iml_kick_ua [sizing::curve_at [dict get $row iml_curve] $v_kick]]

# SIMULATION
foreach name {fm_tcam_tile fm_ml_sense fm_bias} {
    set extracted($name) [file join $root build extracted $name.spice]
    if {![file exists $extracted($name)]} {
        error "$extracted($name) is missing: run signoff extract signoff/fm_cells.toml $name"
    }
}
set folder [file join $root build second_sim]
file mkdir $folder
set channel [open [file join $folder .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel
set ::env(SPICE_USERINIT_DIR) $folder

# one deck of tests/cases, written to build/second_sim and run there;
# returns ngspice's output
proc run_deck {name tokens} {
    upvar root root corner corner folder folder
    set channel [open [file join $root tests cases $name.sp]]
    set template [read $channel]
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts $channel [figures::deck_text $template [figures::corner_header $corner] $tokens {}]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice failed on the second simulation $name, see [file join $folder $name.log]"
    }
    return $output
}

set t0 $sizing::target(t_step_ns)
set output [run_deck second_sim [dict create TILE $extracted(fm_tcam_tile) I_EARLY $i_early I_LATE $i_late \
    T_EARLY [expr {$sizing::target(t_early_ns) - $t0}] T_LATE [expr {$sizing::target(t_late_ns) - $t0}] \
    T_WINDOW [expr {$sizing::target(t_window_ns) - $t0}] C_REST $c_rest V_STEP [dict get $row v_step] I_TILE $i_tile \
    V_TRIP $v_trip SNS_W [dict get $design sense_w] SNS_NF [figures::fingers [dict get $design sense_w]] \
    KEEP_L [dict get $design keeper_l] DRV_N $sizing::fixed(drv_n_w) DRV_P $sizing::fixed(drv_p_w) \
    EQ_W $sizing::fixed(eq_w) CLAMP_W $sizing::fixed(sl_clamp_w) DECIDE_W $sizing::fixed(sl_decide_w)]]
set simulated [figures::parse $output {v1mm_v t_ml_ns e_flip_fj trip_v}]
set output [run_deck second_sim_kick [dict create BIAS $extracted(fm_bias) SENSE $extracted(fm_ml_sense) \
    ARRAY_LOAD [file join $root benches array_load.spi] V $v_kick]]
set simulated [dict merge $simulated [figures::parse $output {iml_kick_ua}]]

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

test second-1 {the 1-bit-mismatch line's peak on the drawn pair under the falling current} -body {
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

test second-5 {a word's current after the kick, on the drawn reference and the array load} -body {
    compare iml_kick_ua 0.25
} -result 1

cleanupTests
