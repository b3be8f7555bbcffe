package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools word_check.tcl]
set cases [file join $root tests cases]
set figures $word::deck_figures

# Runs the check as signoff does, from the project root, on a copy of a case log.
proc run_check {log environment} {
    global root
    set folder [makeDirectory word_check_run]
    file copy -force $log [file join $folder run.log]
    set command [list env SIGNOFF_DIR=$folder]
    foreach {key value} $environment { lappend command $key=$value }
    lappend command tclsh [file join $root tools word_check.tcl]
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    removeDirectory word_check_run
    list $status $output
}

set tt_nom {SIGNOFF_CORNER tt_nom SIGNOFF_PROCESS tt SIGNOFF_RES typ SIGNOFF_CAP typ SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27}
set crossing {SIGNOFF_CORNER ss_lowrc_1v62_m40c SIGNOFF_PROCESS ss SIGNOFF_RES low SIGNOFF_CAP low SIGNOFF_VDD 1.62
    SIGNOFF_TEMP -40}

# The tolerances of the agreement rows, read from the rows themselves.
proc tolerance {figure} {
    global root
    set channel [open [file join $root signoff fm_word_benches.toml]]
    set text [read $channel]
    close $channel
    set bounds {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {![regexp "figure = \"word.$figure\"" $block]} continue
        foreach key {min max} {
            if {[regexp "\n$key = (\[0-9.\]+)" $block -> value]} { dict set bounds $key $value }
        }
    }
    if {[dict size $bounds] != 2} {
        error "no min and max row for word.$figure in fm_word_benches.toml"
    }
    return $bounds
}

proc printed {report name} {
    if {![regexp -line "^$name = (\\S+)\$" $report -> value]} {
        error "$name is not printed"
    }
    return $value
}

set predicted {t_ml_ns 0.8 trip_mv 640.0 v1mm_mv 200.0 lead_ps 400.0}

# Simulated figures that put one ratio at the given value and the others at 1.
proc simulated_at {name value} {
    set simulated {t_ml_ns 0.8 trip_mv 640.0 v1mm_near_mv 200.0 v1mm_far_mv 150.0 lead_ps 400.0}
    switch $name {
        tml_ratio { dict set simulated t_ml_ns [expr {0.8 * $value}] }
        trip_ratio { dict set simulated trip_mv [expr {640.0 * $value}] }
        v1mm_ratio {
            dict set simulated v1mm_near_mv [expr {200.0 * $value}]
            dict set simulated v1mm_far_mv [expr {100.0 * $value}]
        }
    }
    return $simulated
}

# DECK FIGURES
test figures-1 {the four figures of a good log, "at=" and "from=" tails ignored} -body {
    dict get [word::read_figures [file join $cases word_run.txt] $figures] v1mm_near_mv
} -result 2.89325e+02

test figures-2 {a missing log} -body {
    word::read_figures [file join $cases no_such.log] $figures
} -returnCodes error -match glob -result {word_check: cannot read the deck's log *no_such.log}

test figures-3 {a figure that the log lacks} -body {
    word::read_figures [file join $cases word_run_missing.txt] $figures
} -returnCodes error -match glob -result {word_check: *word_run_missing.txt does not give v1mm_far_mv}

test figures-4 {a failed measure} -body {
    word::read_figures [file join $cases word_run_garbled.txt] $figures
} -returnCodes error -match glob -result {word_check: *word_run_garbled.txt gives t_ml_ns as 'failed', not a number}

test figures-5 {a figure printed twice} -body {
    word::read_figures [file join $cases word_run_twice.txt] $figures
} -returnCodes error -match glob -result {word_check: *word_run_twice.txt gives trip_mv twice}

# CORNER
set corners [figures::all_corners [file join $root signoff fm_tcam16x16.limits.toml] \
    [file join $root signoff fm_crossings.toml]]

test corner-1 {the run's corner is found with its supply} -body {
    dict get [word::corner $corners $tt_nom] vdd
} -result 1.8

test corner-2 {a corner in neither list} -body {
    word::corner $corners [dict replace $tt_nom SIGNOFF_CORNER nokit_nom]
} -returnCodes error -result {word_check: corner nokit_nom is neither in the limits file nor in the crossing list}

test corner-3 {a run whose supply differs from the corner of that name} -body {
    word::corner $corners [dict replace $tt_nom SIGNOFF_VDD 1.62]
} -returnCodes error -result {word_check: corner tt_nom has vdd 1.8 in its list but '1.62' in the run}

test corner-4 {a run without its corner} -body {
    word::corner $corners [dict remove $tt_nom SIGNOFF_CORNER]
} -returnCodes error -result {word_check: SIGNOFF_CORNER is not set}

test corner-5 {a crossing is found with its resistor and capacitor corners} -body {
    set corner [word::corner $corners $crossing]
    list [dict get $corner process] [dict get $corner res] [dict get $corner cap] [dict get $corner temp]
} -result {ss low low -40}

test corner-6 {a crossing run with the res of the locked corner beside it} -body {
    word::corner $corners [dict replace $crossing SIGNOFF_RES high]
} -returnCodes error -result {word_check: corner ss_lowrc_1v62_m40c has res low in its list but high in the run}

test corner-7 {a locked corner run with a capacitor corner that it lacks} -body {
    word::corner $corners [dict replace $tt_nom SIGNOFF_CAP low]
} -returnCodes error -result {word_check: corner tt_nom has cap typ in its list but low in the run}

test corner-8 {a run without its resistor corner} -body {
    word::corner $corners [dict remove $crossing SIGNOFF_RES]
} -returnCodes error -result {word_check: SIGNOFF_RES is not set}

# RATIOS WORKED BY HAND
# 0.6 / 0.8 = 0.75, 700 / 640 = 1.09375, max(180, 240) / 200 = 1.2, 300 / 400 = 0.75
test ratio-1 {ratios of hand-picked figures, the far mismatch higher} -body {
    set ratios [word::ratios {t_ml_ns 0.6 trip_mv 700 v1mm_near_mv 180 v1mm_far_mv 240 lead_ps 300} $predicted]
    lmap name {tml_ratio trip_ratio v1mm_ratio lead_ratio} { format %.5f [dict get $ratios $name] }
} -result {0.75000 1.09375 1.20000 0.75000}

test ratio-2 {the near mismatch higher} -body {
    set ratios [word::ratios {t_ml_ns 0.6 trip_mv 700 v1mm_near_mv 240 v1mm_far_mv 180 lead_ps 300} $predicted]
    format %.5f [dict get $ratios v1mm_ratio]
} -result 1.20000

# 0.28 V of the sizing's V_1mm is 280 mV in the prediction
test ratio-3 {the prediction is given in mV} -body {
    set three [sizing::read_table [file join $cases devices_three.tsv]]
    set corner [lindex [sizing::read_corners [file join $cases limits_three.toml]] 0]
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set row [sizing::predict $three $corner $design]
    set mv [word::predicted $three $corner $design]
    list [expr {[dict get $mv trip_mv] == 1000.0 * [dict get $row v_trip]}] \
        [expr {[dict get $mv v1mm_mv] == 1000.0 * [dict get $row v_1mm]}] \
        [expr {[dict get $mv t_ml_ns] == [dict get $row t_ml_ns]}]
} -result {1 1 1}

# the stand-in replica has twice the word's legs: 20 for a 10-leg word
test ratio-4 {the lead is predicted for the bench's stand-in replica, not the design's} -body {
    set three [sizing::read_table [file join $cases devices_three.tsv]]
    set corner [lindex [sizing::read_corners [file join $cases limits_three.toml]] 0]
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 mloff_cells 4}
    set stand_in [sizing::predict $three $corner [dict replace $design replica_legs 20]]
    set mv [word::predicted $three $corner $design]
    expr {[dict get $mv lead_ps] == 1000.0 * [dict get $stand_in t_lead_ns]}
} -result 1

# JUST PAST EACH TOLERANCE
# The printed ratio keeps enough digits that a figure 0.01% past a bound
# cannot round back inside it.
foreach {name figure} {tml_ratio tml_ratio trip_ratio trip_ratio v1mm_ratio v1mm_ratio} {
    set bounds [tolerance $figure]
    set low [dict get $bounds min]
    set high [dict get $bounds max]
    test past-$name-low "$name 0.01% under $low" -body {
        set report [word::report $predicted [word::ratios [simulated_at $name [expr {$low * 0.9999}]] $predicted]]
        expr {[printed $report $name] < $low}
    } -result 1
    test past-$name-high "$name 0.01% over $high" -body {
        set report [word::report $predicted [word::ratios [simulated_at $name [expr {$high * 1.0001}]] $predicted]]
        expr {[printed $report $name] > $high}
    } -result 1
    test inside-$name "$name 0.01% inside both bounds" -body {
        set under [word::report $predicted [word::ratios [simulated_at $name [expr {$low * 1.0001}]] $predicted]]
        set over [word::report $predicted [word::ratios [simulated_at $name [expr {$high * 0.9999}]] $predicted]]
        list [expr {[printed $under $name] >= $low}] [expr {[printed $over $name] <= $high}]
    } -result {1 1}
}

# AS A POST SCRIPT
test post-1 {a good log at tt_nom prints the four ratios and exits 0} -body {
    lassign [run_check [file join $cases word_run.txt] $tt_nom] status output
    list $status [regexp -all -line {^(tml|trip|v1mm|lead)_ratio = [0-9.]+$} $output]
} -result {0 4}

test post-2 {a garbled log exits 1 and says why} -body {
    run_check [file join $cases word_run_garbled.txt] $tt_nom
} -match glob -result {1 {*gives t_ml_ns as 'failed', not a number*}}

test post-3 {an unknown corner exits 1} -body {
    run_check [file join $cases word_run.txt] [dict replace $tt_nom SIGNOFF_CORNER nokit_nom]
} -match glob -result {1 {*corner nokit_nom is neither in the limits file nor in the crossing list*}}

test post-5 {a good log at a crossing prints the four ratios and exits 0} -body {
    lassign [run_check [file join $cases word_run.txt] $crossing] status output
    list $status [regexp -all -line {^(tml|trip|v1mm|lead)_ratio = [0-9.]+$} $output]
} -result {0 4}

# ss_lowrc_1v62_m40c and ss_1v62_m40c differ only in their resistor and capacitor figures.
test post-6 {a crossing is predicted from its own figures} -body {
    lassign [run_check [file join $cases word_run.txt] $crossing] status low
    lassign [run_check [file join $cases word_run.txt] [dict replace $crossing SIGNOFF_CORNER ss_1v62_m40c \
        SIGNOFF_RES high SIGNOFF_CAP high]] status high
    expr {[printed $low t_ml_pred_ns] < [printed $high t_ml_pred_ns]}
} -result 1

test post-4 {no run folder exits 1} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root tools word_check.tcl] 2>@1} output]
    list $status $output
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

# THE BENCH'S SATURATION LEG
# benches/word.sp cannot read the sense sizes, so its replica of a source leg
# is held to them here.
test sat-leg-1 {the word bench's saturation leg has the legs' size} -body {
    set channel [open [file join $root benches word.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^xsat_leg .* w=(\S+) l=(\S+) } $text -> w l]} {
        error "benches/word.sp has no xsat_leg line"
    }
    namespace eval ::fm {}
    source [file join $root lib framematch sense_sizes.tcl]
    list [expr {$w == $::fm::sense(src_w)}] [expr {$l == $::fm::sense(src_l)}]
} -result {1 1}

cleanupTests
