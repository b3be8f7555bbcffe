package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools sizing.tcl]
set cases [file join $root tests cases]
set three [sizing::read_table [file join $cases devices_three.tsv]]
set corners [sizing::read_corners [file join $cases limits_three.toml]]

proc round3 {value} { format %.3f $value }

# INPUT FILES
test table-1 {a missing table} -body {
    sizing::read_table [file join $cases no_such.tsv]
} -returnCodes error -match glob -result {sizing: no figure table at *no_such.tsv (run make figures)}

test table-2 {a value that is no number} -body {
    sizing::read_table [file join $cases devices_garbled.tsv]
} -returnCodes error -match glob -result {*devices_garbled.tsv:2: the value of pair_ua@0.10 at tt_nom is not a number: 'ten'}

test table-3 {a figure given twice} -body {
    sizing::read_table [file join $cases devices_twice.tsv]
} -returnCodes error -match glob -result {*devices_twice.tsv:3: pair_ua@0.10 at tt_nom is given twice}

test table-4 {fields split by spaces, not tabs} -body {
    sizing::read_table [file join $cases devices_spaces.tsv]
} -returnCodes error -match glob -result {*devices_spaces.tsv:1: expected the header 'corner figure value'*}

test table-5 {a figure that the table lacks} -body {
    sizing::figure $three tt_nom no_such_figure
} -returnCodes error -result {sizing: the table has no no_such_figure at tt_nom}

test corners-1 {corners come in the file's order with their supplies} -body {
    lmap corner $corners { list [dict get $corner name] [dict get $corner vdd] }
} -result {{tt_nom 1.8} {ss_1v62_m40c 1.62} {sf_1v62_125c 1.62}}

test corners-2 {a missing limits file} -body {
    sizing::read_corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result {figures: cannot read the limits file *no_such.toml}

test corners-3 {a garbled supply} -body {
    sizing::read_corners [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml:1: 'vdd' is not a number}

# EQUATIONS WORKED BY HAND
test v1mm-3 {the curve read from the table starts at 0 V} -body {
    lrange [sizing::pair_curve $three tt_nom] 0 3
} -result {0.0 0.0 0.05 10.000}

# THE LINE'S RISE
# q(V) = 6 - 2 V fC below 0.5 V: 40 V = 6 - 2 V gives V = 6 / 42.
test step-1 {the step settles where the line's charge meets the source node's} -body {
    round3 [sizing::step_v {0 6 0.5 5 1.0 2} 40 1.8]
} -result 0.143

test step-2 {a source node with no charge gives no step} -body {
    round3 [sizing::step_v {0 0 1.0 0} 40 1.8]
} -result 0.000

test cramp-1 {the source node adds -dq/dV to the line while it follows it} -body {
    list [sizing::c_ramp_ff {0 6 0.5 5 1.0 2} 40 0.3] [sizing::c_ramp_ff {0 6 0.5 5 1.0 2} 40 0.7]
} -result {42.0 46.0}

test cramp-2 {a charge that rises with V adds nothing} -body {
    sizing::c_ramp_ff {0 2 1.0 4} 40 0.5
} -result 40.0

# 42 fF x 0.2 V / 20 uA = 0.42 ns; across the bend 0.21 + 0.23 ns
test ramp-1 {the ramp on a flat current is C dV / I} -body {
    list [round3 [sizing::ramp_ns {0 20 1 20} {0 6 0.5 5 1.0 2} 40 0.2 0.4]] \
        [round3 [sizing::ramp_ns {0 20 1 20} {0 6 0.5 5 1.0 2} 40 0.4 0.6]]
} -result {0.420 0.440}

test ramp-2 {a ramp to below its start takes no time} -body {
    sizing::ramp_ns {0 20 1 20} {0 6 1.0 2} 40 0.4 0.3
} -result 0.0

test ramp-3 {a current that falls to zero below the trip fails} -body {
    sizing::ramp_ns {0 20 0.5 0 1 -20} {0 6 1.0 2} 40 0.2 0.8
} -returnCodes error -result {sizing: the source current reaches zero below the trip}

test curve-1 {a curve reads linearly between points and along its end segments} -body {
    list [sizing::curve_at {0 10 1 20} 0.25] [sizing::curve_at {0 10 1 20} 1.5] [sizing::curve_slope {0 10 1 20 2.0 40} 1.5]
} -result {12.5 25.0 20.0}

test curve-2 {a curve of one point fails} -body {
    sizing::curve_at {0 10} 0.5
} -returnCodes error -result {sizing: a curve needs two points, not '0 10'}

test curve-3 {a table without the source current fails} -body {
    sizing::iml_curve [dict create tt_nom {ileg_ua 2.0}] tt_nom
} -returnCodes error -result {sizing: the table has no iml_ua curve at tt_nom}

test curve-4 {a source current that is not positive fails} -body {
    sizing::iml_curve [dict create tt_nom {iml_ua@0.0 40 iml_ua@1.0 0}] tt_nom
} -returnCodes error -result {sizing: iml_ua@1.0 at tt_nom is not a positive current}

test curve-5 {a negative step charge fails} -body {
    sizing::qstep_curve [dict create tt_nom {qstep_fc@0.0 6 qstep_fc@1.0 -0.1}] tt_nom
} -returnCodes error -result {sizing: qstep_fc@1.0 at tt_nom is negative}

test curve-6 {the curve comes in rising V whatever the table's order} -body {
    sizing::line_curve [dict create tt_nom {iml_ua@1.0 38 iml_ua@0.0 40 iml_ua@0.5 39}] tt_nom iml_ua
} -result {0.0 40 0.5 39 1.0 38}

# THE TRIP DURING THE RAMP
# At 0.6 V/ns the weight is (1/0.6 - 1/1.2) / (1/0.4 - 1/1.2) = 0.5.
test tripdyn-1 {the trip between the two ramps, and at or past the fast one} -body {
    list [round3 [sizing::trip_on_ramp $three tt_nom 0.84_2 0.6]] [sizing::trip_on_ramp $three tt_nom 0.84_2 1.2] \
        [sizing::trip_on_ramp $three tt_nom 0.84_2 3.0] [round3 [sizing::trip_on_ramp $three tt_nom 0.84_2 0.4]]
} -result {0.690 0.72 0.72 0.660}

test tripdyn-2 {no ramp reads below the static trip} -body {
    set low $three
    dict set low tt_nom tripdyn_v@0.84_2@0.4 0.5
    dict set low tt_nom tripdyn_v@0.84_2@1.2 0.55
    sizing::trip_on_ramp $low tt_nom 0.84_2 0.5
} -result 0.6

test tripdyn-3 {a ramp that does not rise has no trip} -body {
    sizing::trip_on_ramp $three tt_nom 0.84_2 0
} -returnCodes error -result {sizing: a ramp of slope 0 V/ns has no trip}

test tripdyn-4 {a table without the dynamic trip fails} -body {
    set short $three
    dict unset short tt_nom tripdyn_v@0.84_2@0.4
    sizing::trip_on_ramp $short tt_nom 0.84_2 0.6
} -returnCodes error -result {sizing: the table has no tripdyn_v@0.84_2@0.4 at tt_nom}

# a line whose trip reads as the static one: 40 uA flat, no step charge
# past the start, 40 fF: 0.6 V in 0.6 ns
test rise-1 {a rise with no step and a flat current reaches the static trip in C V / I} -body {
    set flat $three
    dict set flat tt_nom tripdyn_v@0.84_2@0.4 0.6
    dict set flat tt_nom tripdyn_v@0.84_2@1.2 0.6
    lmap value [sizing::rise $flat tt_nom 0.84_2 {0 40 1 40} {0 0 1 0} 40 1.8] { round3 $value }
} -result {0.000 0.600 0.600 1.000}

test rise-2 {a faster ramp reads a higher trip} -body {
    set slow [lindex [sizing::rise $three tt_nom 0.84_2 {0 20 1 20} {0 0 1 0} 40 1.8] 2]
    set fast [lindex [sizing::rise $three tt_nom 0.84_2 {0 60 1 60} {0 0 1 0} 40 1.8] 2]
    expr {$fast > $slow}
} -result 1

# THE 1-BIT-MISMATCH LEVEL
test balance-1 {30 uA settles on a pair of 20 uA at 0.1 V and 40 uA at 0.2 V at 0.15 V} -body {
    round3 [sizing::balance_v {0 0 0.1 20 0.2 40} {0 30 1 30}]
} -result 0.150

test balance-2 {a current past the pair's curve lifts the line past it} -body {
    sizing::balance_v {0 0 0.1 20 0.2 40} {0 50 1 50}
} -result Inf

# 30 uA into 50 fF against a pair of 100 uA/V from 0 V at t_step: the line
# nears 0.3 V with a time constant of 0.5 ns, 0.3 (1 - exp(-3.8 / 0.5))
# = 0.29985 V at the end of the window.
test peak-1 {a flat current settles a line on a linear pair at I / g} -body {
    set peak [sizing::peak_v {0 30 1 30} {0 30 1 30} {0 0 1.0 100} 50 0.0]
    expr {abs($peak - 0.29985) < 2e-5}
} -result 1

test peak-2 {a line that starts above the balance falls, and its peak is the step} -body {
    sizing::peak_v {0 30 1 30} {0 30 1 30} {0 0 1.0 100} 50 0.5
} -result 0.5

test peak-3 {a current that falls from 40 to 20 uA peaks below the early balance and above the late one} -body {
    set peak [sizing::peak_v {0 40 1 40} {0 20 1 20} {0 0 1.0 100} 50 0.0]
    expr {$peak > 0.2 && $peak < 0.4}
} -result 1

test peak-4 {the current between the windows is a straight line in time} -body {
    list [sizing::source_at {0 40 1 40} {0 20 1 20} 0.3 0.5] [sizing::source_at {0 40 1 40} {0 20 1 20} 2.05 0.5] \
        [sizing::source_at {0 40 1 40} {0 20 1 20} 3.9 0.5]
} -result {40.0 30.0 20.0}

test peak-5 {a late current that is not positive fails} -body {
    sizing::late_curve [dict create tt_nom {imllate_ua@0.0 30 imllate_ua@1.0 -1}] tt_nom
} -returnCodes error -result {sizing: imllate_ua@1.0 at tt_nom is not a positive current}

test level-1 {the level is the step where the step is higher, in both orders} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set corner [lindex $corners 0]
    set low [sizing::predict $three $corner $design]
    set high $three
    foreach volts {0.0 0.5 1.0} {
        dict set high tt_nom qstep_fc@$volts [expr {40 * [dict get $three tt_nom qstep_fc@$volts]}]
    }
    set stepped [sizing::predict $high $corner $design]
    list [expr {[dict get $low v_1mm] > [dict get $low v_step]}] \
        [expr {[dict get $stepped v_1mm] == [dict get $stepped v_step] && [dict get $stepped v_step] > [dict get $stepped v_balance]}]
} -result {1 1}

test memo-1 {choose leaves no memo behind, and predict gives the same row with or without it} -setup {
    set held_legs $sizing::target(word_legs)
    set sizing::target(word_legs) 0
} -cleanup {
    set sizing::target(word_legs) $held_legs
} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set corner [lindex $corners 1]
    set before [sizing::predict $three $corner $design]
    sizing::choose $three $corners
    set after [sizing::predict $three $corner $design]
    list [llength $sizing::memo] $sizing::memo_on [expr {$before eq $after}]
} -result {0 0 1}

# The drawn pair carries 0.8 times the schematic one: 10 uA needs 0.0625 V
# there and 0.05 V on the schematic, so the doubled stack's 10 uA moves from
# 0.1 to 0.1125 V.
test drawn-1 {the doubled stack takes the drawn cell's extra drop at each current} -body {
    lmap value [sizing::drawn_curve {0 0 0.1 10 0.2 20} {0 0 0.1 20 0.2 40} {0 0 0.1 16 0.2 32}] { round3 $value }
} -result {0.000 0.000 0.113 10.000 0.225 20.000}

test drawn-2 {a current beyond the pair curves fails} -body {
    sizing::drawn_curve {0 0 0.1 50} {0 0 0.1 20 0.2 40} {0 0 0.1 16 0.2 32}
} -returnCodes error -result {sizing: 50 uA is outside the pair curves, so the drawn cell's drop there is unknown}

test lead-1 {a replica of the word's own legs leads by nothing, a stronger one by the word's rise less its own} -body {
    set corner [lindex $corners 0]
    set same [sizing::predict $three $corner {sense_w 0.84 keeper_l 2 legs 10 replica_legs 10 mloff_cells 4}]
    set strong [sizing::predict $three $corner {sense_w 0.84 keeper_l 2 legs 10 replica_legs 16 mloff_cells 4}]
    list [dict get $same t_lead_ns] [expr {abs([dict get $strong t_lead_ns] - ([dict get $strong t_ml_ns] - [dict get $strong t_rep_ns])) < 1e-12}] \
        [expr {[dict get $strong t_lead_ns] > 0}]
} -result {0.0 1 1}

test spread-1 {spread from 3% and 4% source sigmas and 15 mV trip sigma} -body {
    round3 [sizing::spread_ns 1.0 0.03 0.04 0.6 0.015 3]
} -result 0.184

# 20 ns / ln(100) = 4.343 ns, times 10 V^-1 x 2.8 uA = 28 uS
test cvbp-1 {VBP capacitor for 1% settling in 20 ns at 2.8 uA} -body {
    round3 [sizing::c_vbp_pf 2.8]
} -result 0.122

# 0.8 V/ns lies at (1/0.8 - 1/1.2) / (1/0.4 - 1/1.2) = 0.25 of the way
# from the fast figure: 180 + 0.25 x (300 - 180) = 210 ps at tt_nom
test sense-1 {sense delay between the two measured slopes} -body {
    round3 [sizing::sense_delay_ns $three tt_nom 0.84_2 tsa 0.8]
} -result 0.210

test sense-2 {a faster slope keeps the fast figure} -body {
    round3 [sizing::sense_delay_ns $three tt_nom 0.84_2 tsa 3.0]
} -result 0.180

# 0.2 V/ns: (5 - 0.833) / (2.5 - 0.833) = 2.5, so 180 + 2.5 x 120 = 480 ps
test sense-3 {a slower slope extends the line} -body {
    round3 [sizing::sense_delay_ns $three tt_nom 0.84_2 tsa 0.2]
} -result 0.480

# at 0.8 V/ns, a quarter of the way: 80 + 0.25 x 40 = 90 ps to SN at half
# of vdd and 180 + 0.25 x 120 = 210 ps to EN_B
test sense-4 {the MLOFF chain's figures read like the others} -body {
    list [round3 [sizing::sense_delay_ns $three tt_nom 0.84_2 tsnr 0.8]] \
        [round3 [sizing::sense_delay_ns $three tt_nom 0.84_2 tenl 0.8]]
} -result {0.090 0.210}

test sense-5 {a kind of delay that the decks do not measure fails} -body {
    sizing::sense_delay_ns $three tt_nom 0.84_2 tmloff 0.8
} -returnCodes error -result {sizing: no sense delay of kind 'tmloff'}

# THE MLOFF DELAY LINE
# 4 x 1.7 + 1.6 x 0.84 + 0.9 x 2.52 + 0.8 x (0.42 + 0.42) = 11.084 fF
test cline-1 {the delay line is a word's line with fewer cells} -body {
    list [round3 [sizing::c_line_ff $three tt_nom 0.84 4]] \
        [expr {[sizing::c_line_ff $three tt_nom 0.84 16] == [sizing::c_ml_ff $three tt_nom 0.84]}]
} -result {11.084 1}

test cline-2 {no cells, or a count that is no whole number, fails} -body {
    list [catch {sizing::c_line_ff $three tt_nom 0.84 0} zero] $zero [catch {sizing::c_line_ff $three tt_nom 0.84 2.5} half] $half
} -result {1 {sizing: a line needs a whole number of cells from 1 up, not '0'} 1 {sizing: a line needs a whole number of cells from 1 up, not '2.5'}}

# Ten legs give 20 uA and q = 3 - V fC below 0.5 V, so the line steps to
# 3 / 12.084 = 0.248 V. It then ramps on 12.084 fF to 0.5 V in 0.152 ns and
# on 14.084 fF, 20 uA falling by 2 uA/V, to the fast trip of 0.72 V in
# 14.084 / 2 x ln(20 / 19.56) = 0.157 ns, at 19.56 / 14.084 = 1.39 V/ns,
# so its SN and the MLOFF gate take the fast 180 ps to EN_B.
test mloff-1 {the delay line's rise and its gate by hand at tt_nom} -body {
    set row [sizing::predict $three [lindex $corners 0] {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}]
    lmap key {c_delay_ff v_step_delay v_trip_delay t_line_ns t_line_sense_ns} { round3 [dict get $row $key] }
} -result {11.084 0.248 0.720 0.309 0.180}

# A 24-leg replica meets its trip at over 1.2 V/ns, so its SN takes the
# fast 80 ps; with the line's 0.309 ns and the gate's 180 ps the delay is
# 0.080 + 0.180 + 0.309 = 0.569 ns.
test mloff-2 {MLOFF: the replica's SN, the line and the line's SN through the gate, by hand} -body {
    set row [sizing::predict $three [lindex $corners 0] {sense_w 0.84 keeper_l 2 legs 10 replica_legs 24 mloff_cells 4}]
    list [expr {[dict get $row slope_rep_v_ns] >= 1.2}] \
        {*}[lmap key {t_replica_sense_ns t_line_sense_ns t_intrinsic_ns t_delay_ns} { round3 [dict get $row $key] }]
} -result {1 0.080 0.180 0.260 0.569}

test mloff-3 {the replica's SN is read at the replica's slope, between the measured ones} -body {
    set row [sizing::predict $three [lindex $corners 0] {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}]
    set replica_sense [sizing::sense_delay_ns $three tt_nom 0.84_2 tsnr [dict get $row slope_rep_v_ns]]
    list [expr {[dict get $row slope_rep_v_ns] < 1.2}] [expr {$replica_sense > 0.080 && $replica_sense < 0.120}] \
        [expr {abs([dict get $row t_intrinsic_ns] - ($replica_sense + [dict get $row t_line_sense_ns])) < 1e-12}] \
        [expr {abs([dict get $row t_delay_ns] - ([dict get $row t_intrinsic_ns] + [dict get $row t_line_ns])) < 1e-12}]
} -result {1 1 1 1}

# Two and four cells both rise faster than 1.2 V/ns and keep the fast gate
# figure; twelve rise slower, so the gate takes longer too.
test mloff-4 {more cells lengthen the delay, and leave the replica's part alone} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15}
    lassign [lmap cells {2 4 12} {sizing::predict $three [lindex $corners 0] [dict replace $design mloff_cells $cells]}] short middle long
    list [expr {[dict get $long t_delay_ns] > [dict get $middle t_delay_ns] && [dict get $middle t_delay_ns] > [dict get $short t_delay_ns]}] \
        [expr {[dict get $middle t_intrinsic_ns] == [dict get $short t_intrinsic_ns]}] \
        [expr {[dict get $long t_replica_sense_ns] == [dict get $short t_replica_sense_ns]}] \
        [expr {[dict get $long t_line_sense_ns] > [dict get $short t_line_sense_ns]}]
} -result {1 1 1 1}

test mloff-5 {a design without a cell count fails} -body {
    sizing::predict $three [lindex $corners 0] {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15}
} -returnCodes error -result {can't read "mloff_cells": no such variable}

test mloff-6 {a table without either figure of the chain fails} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set corner [lindex $corners 1]
    set messages {}
    foreach name {tsnr_ps@0.84_2@1.2 tenl_ps@0.84_2@0.4} {
        set short $three
        dict unset short ss_1v62_m40c $name
        catch {sizing::predict $short $corner $design} message
        lappend messages $message
    }
    return $messages
} -result {{sizing: the table has no tsnr_ps@0.84_2@1.2 at ss_1v62_m40c} {sizing: the table has no tenl_ps@0.84_2@0.4 at ss_1v62_m40c}}

# THE REPLICA
# 1.5 x 10 = 15 legs rounds up to 16 and 4 x 10 = 40 is kept; 1.5 x 8 = 12
# and 4 x 20 = 80 can be drawn themselves.
test replica-1 {the chooser offers only replicas that the mirror can draw, 1.5 to 4 times the word's} -body {
    list [sizing::replica_choices 10] [sizing::replica_choices 8] [lindex [sizing::replica_choices 20] 0] \
        [lindex [sizing::replica_choices 20] end]
} -result {{16 20 24 28 32 36 40} {12 16 20 24 28 32} 32 80}

# up to 1.6 x 10 = 16 legs holds the 16; up to 1.55 x 10 = 15.5 holds none
test replica-2 {a range of k that holds no drawable replica fails} -setup {
    set held $sizing::target(k_replica_max)
} -body {
    set sizing::target(k_replica_max) 1.6
    set one [sizing::replica_choices 10]
    set sizing::target(k_replica_max) 1.55
    list $one [catch {sizing::replica_choices 10} message] $message
} -cleanup {
    set sizing::target(k_replica_max) $held
} -result {16 1 {sizing: no replica of 1.5 to 1.55 times 10 legs can be drawn in whole pairs}}

# Past 40 legs the mirror is four parts, so 44 and 52 are no whole pairs a
# part while 48 and 56 are; 20 legs are two parts of 10, 22 two of 11.
test replica-5 {the mirror's rule on the replica's legs, either side of 40} -body {
    list [lmap legs {20 22 40 44 48 52 56 80} { sizing::drawable_legs $legs }] \
        [lsearch -all -inline [sizing::replica_choices 20] 4*]
} -result {{1 0 1 0 1 0 1 1} {40 48}}

# With 16 legs the chain's own part (0.342 ns) outlasts the lead (0.281 ns)
# at sf_1v62_125c alone; with 20 legs it is 0.340 against 0.381 ns.
test replica-3 {the weakest drawable replica that leads the chain's own part at every corner} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 10 mloff_cells 4}
    lassign $corners tt ss sf
    list [sizing::replica_legs $three [list $tt $sf] $design] [sizing::replica_legs $three [list $sf $tt] $design] \
        [sizing::replica_legs $three [list $tt $ss] $design]
} -result {20 20 16}

test replica-4 {a chain that no replica in range can time takes the strongest} -body {
    set slow $three
    foreach slope {0.4 1.2} {
        dict set slow sf_1v62_125c tenl_ps@0.84_2@$slope 2000
    }
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 10 mloff_cells 4}
    set legs [sizing::replica_legs $slow $corners $design]
    list $legs [sizing::chain_timed [sizing::predict_all $slow $corners [dict replace $design replica_legs $legs]]]
} -result {40 0}

test chain-1 {a lead equal to the chain's own part is not enough, in either order} -body {
    set equal {t_intrinsic_ns 0.3 t_lead_ns 0.3}
    set over {t_intrinsic_ns 0.3 t_lead_ns 0.301}
    list [sizing::chain_timed [list $equal $over]] [sizing::chain_timed [list $over $equal]] \
        [sizing::chain_timed [list $over $over]]
} -result {0 0 1}

# For 10 legs and a 15-leg replica, lead, spread and the 0.15 ns over the
# trip need 0.586, 0.896 and 0.474 ns at tt_nom, ss_1v62_m40c and
# sf_1v62_125c. Four cells give 0.578 ns at tt_nom and five 0.640 ns, one
# cell 0.817 ns at ss_1v62_m40c and two 0.937 ns, two cells 0.466 ns at
# sf_1v62_125c and three 0.510 ns.
set timed {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 1}
test cells-1 {each corner's own count} -body {
    lmap corner $corners { sizing::cells_needed $three [list $corner] $timed }
} -result {5 2 3}

test cells-2 {the greatest count over the corners, in either order} -body {
    lassign $corners tt ss sf
    list [sizing::cells_needed $three [list $tt $ss] $timed] [sizing::cells_needed $three [list $ss $tt] $timed] \
        [sizing::cells_needed $three [list $ss $sf] $timed] [sizing::cells_needed $three [list $sf $ss] $timed]
} -result {5 5 3 3}

test cells-3 {a need just under five cells' delay takes five, one just over it takes six} -setup {
    set over $sizing::target(t_over_ns)
} -body {
    set corner [lindex $corners 0]
    set row [sizing::predict $three $corner [dict replace $timed mloff_cells 5]]
    set exact [expr {[dict get $row t_delay_ns] - [dict get $row t_lead_ns] - [dict get $row spread_ns]}]
    set counts {}
    foreach shift {-1e-9 1e-9} {
        set sizing::target(t_over_ns) [expr {$exact + $shift}]
        lappend counts [sizing::cells_needed $three [list $corner] $timed]
    }
    return $counts
} -cleanup {
    set sizing::target(t_over_ns) $over
} -result {5 6}

test cells-4 {a time over the trip that sixteen cells cannot cover fails} -setup {
    set over $sizing::target(t_over_ns)
} -body {
    set sizing::target(t_over_ns) 10.0
    sizing::cells_needed $three $corners $timed
} -cleanup {
    set sizing::target(t_over_ns) $over
} -returnCodes error -result {sizing: no delay line of up to 16 cells covers the replica's lead, spread and t_over}

# LIMITS
test margin-1 {149.9 mV misses the 150 mV margin} -body {
    sizing::margin_met 0.1499 0.150
} -result 0

test margin-2 {150.1 mV meets it} -body {
    sizing::margin_met 0.1501 0.150
} -result 1

test delay-1 {a delay equal to lead plus spread is not enough} -body {
    sizing::delay_met 0.5 0.3 0.2
} -result 0

test delay-2 {a delay just over lead plus spread is enough} -body {
    sizing::delay_met 0.501 0.3 0.2
} -result 1

# WORST CORNER
test worst-1 {greatest, larger value second} -body {
    sizing::worst {a 1 b 2} max
} -result {b 2}

test worst-2 {greatest, larger value first} -body {
    sizing::worst {b 2 a 1} max
} -result {b 2}

test worst-3 {least, in both orders} -body {
    list [sizing::worst {a 1 b 2} min] [sizing::worst {b 2 a 1} min]
} -result {{a 1} {a 1}}

test worst-4 {nothing to pick from} -body {
    sizing::worst {} max
} -returnCodes error -result {sizing: no value to pick the worst of}

# ENERGY
# C_SL = 17 x 1.0 + 0.8 x (1.68 + 2.52 + 0.42) + (0.9 + 1.5) x 3.36 + 1.6 x 0.84
# = 30.104 fF; 8 x 30.104 fF x 1.8^2 / 2 = 390.15 fJ
test energy-1 {search-line term of the synthetic table at tt_nom} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set terms [dict get [sizing::energy $three [lindex $corners 0] $design] terms]
    format %.2f [lindex [lsearch -inline -index 0 $terms search_lines] 1]
} -result 390.15

# The widths that the model hangs on a line are those that fm_sl_driver draws.
test energy-driver-1 {the driver's widths in the model follow the size files} -body {
    namespace eval ::fm {}
    source [file join $root lib framematch sizes.tcl]
    source [file join $root lib framematch sense_sizes.tcl]
    list [expr {$sizing::fixed(sl_clamp_w) == $fm::driver(clamp_w)}] \
        [expr {$sizing::fixed(sl_decide_w) == $fm::driver(eqd_n_w)}] \
        [expr {$sizing::fixed(drv_n_w) == $fm::sense(drv_n_w)}] \
        [expr {$sizing::fixed(drv_p_w) == $fm::sense(drv_p_w)}] \
        [expr {$sizing::fixed(eq_w) == $fm::sense(eq_w)}]
} -result {1 1 1 1 1}

test energy-2 {matchline term is VDD x charge drawn until MLOFF} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set row [sizing::predict $three [lindex $corners 0] $design]
    set expected [expr {1.8 * (16 * 20.0 + 30.0) * ([dict get $row t_off_ns] - [dict get $row t_en_ns])}]
    set terms [dict get [sizing::energy $three [lindex $corners 0] $design] terms]
    expr {abs([lindex [lsearch -inline -index 0 $terms matchlines] 1] - $expected) < 1e-6}
} -result 1

# The chain's switched nodes at tt_nom: the line's MEN gate on DEN_B 3.78,
# MLOFF_B 3.36 + 3.1 x 5.04 = 18.984, MLSO_INT 4.326, MLOFF 2.184 and the
# NAND's drains 2.6 x 5.04 = 13.104, 42.378 fF; the line takes 20 uA.
test energy-3 {delay-line term: its charge to the trip and the chain's switched nodes} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set row [sizing::predict $three [lindex $corners 0] $design]
    set expected [expr {1.8 * (11.084 * [dict get $row v_step_delay] + 20.0 * [dict get $row t_line_ns]) + 42.378 * 1.8 * 1.8}]
    set terms [dict get [sizing::energy $three [lindex $corners 0] $design] terms]
    list [format %.2f $expected] [expr {abs([lindex [lsearch -inline -index 0 $terms mloff_line] 1] - $expected) < 1e-6}]
} -result {153.38 1}

test energy-4 {the cell count moves the delay-line term, not the control nets} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15}
    set short [dict get [sizing::energy $three [lindex $corners 0] [dict replace $design mloff_cells 2]] terms]
    set long [dict get [sizing::energy $three [lindex $corners 0] [dict replace $design mloff_cells 12]] terms]
    list [expr {[lindex [lsearch -inline -index 0 $long control_nets] 1] == [lindex [lsearch -inline -index 0 $short control_nets] 1]}] \
        [expr {[lindex [lsearch -inline -index 0 $long mloff_line] 1] > [lindex [lsearch -inline -index 0 $short mloff_line] 1]}]
} -result {1 1}

# FAULTS ON PAPER
# The row v1mm_ratio holds the margin bench's level to 0.75 to 1.25 times
# the clean prediction.
test ratio-1 {a ratio just inside either bound is not caught} -body {
    list [sizing::ratio_caught 1.2499] [sizing::ratio_caught 0.7501]
} -result {0 0}

test ratio-2 {a ratio just past either bound is caught} -body {
    list [sizing::ratio_caught 1.2501] [sizing::ratio_caught 0.7499]
} -result {1 1}

test ratio-3 {the stack-L fault's ratio is its level over the clean one at the same corner} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set corner [lindex $corners 0]
    set clean [dict get [sizing::predict $three $corner $design] v_1mm]
    set fault [sizing::fault_stack_l $three $corner $design]
    list [expr {abs([dict get $fault ratio] - [dict get $fault v_1mm] / $clean) < 1e-12}] \
        [expr {[dict get $fault caught_v1mm] == ([dict get $fault ratio] > 1.25)}]
} -result {1 1}

test ratio-4 {a pair that carries almost nothing still gives a level, held to the window} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set corner [lindex $corners 0]
    set weak $three
    dict for {name value} [dict get $three tt_nom] {
        if {[string match pair_ua@* $name] || [string match pair2l_ua@* $name] || [string match pairx_ua@* $name]} {
            dict set weak tt_nom $name [expr {$value * 1e-3}]
        }
    }
    set row [sizing::predict $weak $corner $design]
    set fault [sizing::fault_stack_l $weak $corner $design]
    list [expr {[dict get $row v_1mm] > 1.0 && [dict get $row v_1mm] < 10.0}] [dict get $row v_balance] \
        [expr {[dict get $fault v_1mm] >= [dict get $row v_1mm]}]
} -result {1 Inf 1}

# The replica-delay fault cuts the delay line to one cell.
test fault-replica-1 {the fault ignores the design's cell count and stops the line where one cell's MLOFF finds it} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 20 mloff_cells 4}
    set corner [lindex $corners 0]
    set row [sizing::predict $three $corner [dict replace $design mloff_cells 1]]
    set v_step [dict get $row v_step]
    set v_stop [expr {$v_step + ([dict get $row v_trip] - $v_step) * ([dict get $row t_rep_ns] + [dict get $row t_delay_ns]) \
        / [dict get $row t_ml_ns]}]
    set fault [sizing::fault_replica $three $corner $design]
    list [expr {$fault eq [sizing::fault_replica $three $corner [dict replace $design mloff_cells 12]]}] \
        [expr {abs([dict get $fault v_stop] - $v_stop) < 1e-12}]
} -result {1 1}

# a replica of the word's legs leads by nothing, so one cell stops nothing
# short; one of twice the legs leads by more than one cell's delay
test fault-replica-2 {caught when the line stops below the trip, escaped when past it} -body {
    set corner [lindex $corners 0]
    lmap replica {10 20} {
        set row [sizing::predict $three $corner [list sense_w 0.84 keeper_l 2 legs 10 replica_legs $replica mloff_cells 1]]
        set fault [sizing::fault_replica $three $corner [list sense_w 0.84 keeper_l 2 legs 10 replica_legs $replica mloff_cells 4]]
        list [dict get $fault caught] [expr {[dict get $fault v_stop] < [dict get $row v_trip]}]
    }
} -result {{0 0} {1 1}}

# CHOICE
test choose-1 {every corner of the chosen design meets time and margin with their guards} -setup {
    set held_legs $sizing::target(word_legs)
    set sizing::target(word_legs) 0
} -cleanup {
    set sizing::target(word_legs) $held_legs
} -body {
    set design [sizing::choose $three $corners]
    sizing::feasible [sizing::predict_all $three $corners $design]
} -result 1

test choose-2 {the replica is 1.5 to 4 times a word's source, in legs that the mirror can draw} -setup {
    set held_legs $sizing::target(word_legs)
    set sizing::target(word_legs) 0
} -cleanup {
    set sizing::target(word_legs) $held_legs
} -body {
    set design [sizing::choose $three $corners]
    set k [expr {double([dict get $design replica_legs]) / [dict get $design legs]}]
    list [expr {$k >= 1.5 && $k <= 4.0}] [sizing::drawable_legs [dict get $design replica_legs]]
} -result {1 1}

test choose-3 {the delay line covers lead plus spread everywhere} -setup {
    set held_legs $sizing::target(word_legs)
    set held_cells $sizing::target(line_cells)
    set sizing::target(word_legs) 0
    set sizing::target(line_cells) 0
} -cleanup {
    set sizing::target(word_legs) $held_legs
    set sizing::target(line_cells) $held_cells
} -body {
    set design [sizing::choose $three $corners]
    lsort -unique [lmap row [sizing::predict_all $three $corners $design] { dict get $row delay_ok }]
} -result 1

# the project holds the word's legs; a held count that the corners refuse
# is an error, not a quiet fall back to the free choice
test choose-7 {a held line length is taken as it stands, and 0 lets the chooser count} -setup {
    set held_legs $sizing::target(word_legs)
    set held_cells $sizing::target(line_cells)
    set sizing::target(word_legs) 0
} -cleanup {
    set sizing::target(word_legs) $held_legs
    set sizing::target(line_cells) $held_cells
} -body {
    set sizing::target(line_cells) 7
    set held [dict get [sizing::choose $three $corners] mloff_cells]
    set sizing::target(line_cells) 0
    set design [sizing::choose $three $corners]
    list $held [expr {[dict get $design mloff_cells] == [sizing::cells_needed $three $corners $design]}]
} -result {7 1}

test choose-4 {a held leg count is kept, and one that no corner allows fails} -setup {
    set held_legs $sizing::target(word_legs)
} -body {
    set sizing::target(word_legs) 0
    set free [sizing::choose $three $corners]
    set sizing::target(word_legs) [dict get $free legs]
    set kept [sizing::choose $three $corners]
    set sizing::target(word_legs) 2
    set status [catch {sizing::choose $three $corners} message]
    list [expr {$kept eq $free}] $status [string match "*no candidate*" $message]
} -cleanup {
    set sizing::target(word_legs) $held_legs
} -result {1 1 1}

# COMMAND
test command-1 {size_ml.tcl fails on a missing table} -body {
    set status [catch {exec tclsh [file join $root tools size_ml.tcl] -figures [file join $cases no_such.tsv] \
        -limits [file join $cases limits_three.toml] -sizes [file join [temporaryDirectory] s.tcl] \
        -tables [file join [temporaryDirectory] t.rst]} output]
    list $status [string match "*no figure table*" $output]
} -result {1 1}

test command-2 {size_ml.tcl fails on a garbled table and writes nothing} -body {
    set sizes [file join [temporaryDirectory] garbled_sizes.tcl]
    file delete $sizes
    set status [catch {exec tclsh [file join $root tools size_ml.tcl] -figures [file join $cases devices_garbled.tsv] \
        -limits [file join $cases limits_three.toml] -sizes $sizes -tables [file join [temporaryDirectory] t.rst]} output]
    list $status [file exists $sizes]
} -result {1 0}

test command-3 {size_ml.tcl prints the crossings and keeps them out of the generated files} -body {
    set folder [makeDirectory size_ml_run]
    set output [exec tclsh [file join $root tools size_ml.tcl] -sizes [file join $folder s.tcl] \
        -tables [file join $folder t.rst] -v1mm [file join $folder v.toml]]
    set written ""
    foreach name {s.tcl t.rst v.toml} {
        set channel [open [file join $folder $name]]
        append written [read $channel]
        close $channel
    }
    removeDirectory size_ml_run
    list [regexp -all -line {^(ss_lowrc|ff_highrc)_1v(62|98)_(m40c|125c) } $output] [regexp {lowrc|highrc} $written]
} -result {8 0}

test command-4 {size_ml.tcl fails on a garbled crossing list and writes nothing} -body {
    set sizes [file join [temporaryDirectory] crossing_sizes.tcl]
    file delete $sizes
    set status [catch {exec tclsh [file join $root tools size_ml.tcl] -crossings [file join $cases crossings_ss_high.toml] \
        -sizes $sizes -tables [file join [temporaryDirectory] t.rst] -v1mm [file join [temporaryDirectory] v.toml]} output]
    list $status [file exists $sizes] [string match "*crossing of ss has res 'low'*" $output]
} -result {1 0 1}

# LEVERS
test flat-1 {the flat reference takes the least source current of the given corners only} -body {
    set flat [sizing::flat_bias $three [lrange $corners 0 0]]
    lmap corner {tt_nom ss_1v62_m40c sf_1v62_125c} { sizing::curve_at [sizing::iml_curve $flat $corner] 0.5 }
} -result {40.0 40.0 40.0}

test flat-2 {the flat reference over every corner takes the least of all, and keeps each curve's shape} -body {
    set flat [sizing::flat_bias $three $corners]
    list [lmap corner {tt_nom ss_1v62_m40c sf_1v62_125c} { sizing::curve_at [sizing::iml_curve $flat $corner] 0.5 }] \
        [round3 [dict get $flat sf_1v62_125c iml_ua@1.0]]
} -result {{26.0 26.0 26.0} 24.700}

# DESIGN AND CORNER LOOKUP
test corner-named-1 {a corner found by name} -body {
    dict get [figures::corner_named $corners sf_1v62_125c] vdd
} -result 1.62

test corner-named-2 {a corner that the limits do not hold} -body {
    figures::corner_named $corners nokit_nom
} -returnCodes error -result {figures: the limits file has no corner nokit_nom}

test design-1 {the committed sizes give a design} -body {
    lsort [dict keys [sizing::read_design [file join $root lib framematch sense_sizes.tcl]]]
} -result {keeper_l legs mloff_cells replica_legs sense_w}

test design-2 {a sizes file without the source legs} -body {
    sizing::read_design [file join $cases sense_sizes_short.tcl]
} -returnCodes error -match glob -result {sizing: *sense_sizes_short.tcl has no src_legs}

test design-3 {no sizes file} -body {
    sizing::read_design [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {sizing: no sense sizes at *no_such.tcl}

test design-4 {a sizes file that still gives an inverter chain} -setup {
    set sizes [makeFile {
        namespace eval fm {
            variable sense
            array set sense {sns_w 1.26 keep_l 0.5 src_legs 20 replica_legs 36 mloff_stages 10}
        }
    } stages_sizes.tcl]
} -body {
    sizing::read_design $sizes
} -cleanup {
    removeFile stages_sizes.tcl
} -returnCodes error -match glob -result {sizing: *stages_sizes.tcl has no mloff_cells}

cleanupTests
