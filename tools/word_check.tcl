source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join [file dirname [file normalize [info script]]] deck_log.tcl]

namespace eval word {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck_figures {t_ml_ns trip_mv v1mm_near_mv v1mm_far_mv lead_ps}
}

# DECK FIGURES
proc word::read_figures {path names} {
    deck_log::read word_check $path $names
}

# CORNER
# The prediction is made for the corner of that name in the limits file or
# the crossing list, and that corner must have the run's process, resistor
# and capacitor corners, supply and temperature. A crossing differs from the
# locked corner beside it only in res and cap.
proc word::corner {corners environment} {
    foreach key {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_RES SIGNOFF_CAP SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![dict exists $environment $key] || [dict get $environment $key] eq ""} {
            error "word_check: $key is not set"
        }
    }
    set name [dict get $environment SIGNOFF_CORNER]
    if {[catch {figures::corner_named $corners $name} corner]} {
        error "word_check: corner $name is neither in the limits file nor in the crossing list"
    }
    foreach {field key} {process SIGNOFF_PROCESS res SIGNOFF_RES cap SIGNOFF_CAP} {
        set listed [dict get $corner $field]
        # signoff names the passives of a corner without res and cap typ
        if {$listed eq ""} {
            set listed typ
        }
        if {$listed ne [dict get $environment $key]} {
            error "word_check: corner $name has $field $listed in its list but [dict get $environment $key] in the run"
        }
    }
    foreach {field key} {vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        set run [dict get $environment $key]
        if {![string is double -strict $run] || abs($run - [dict get $corner $field]) > 1e-6} {
            error "word_check: corner $name has $field [dict get $corner $field] in its list but '$run' in the run"
        }
    }
    return $corner
}

# PREDICTION
# The bench's replica is benches/array_load.spi's stand-in, two amplifiers on
# one matched line with twice a word's legs, so its lead is predicted for
# that replica, not for the design's.
proc word::predicted {table corner design} {
    set row [sizing::predict $table $corner $design]
    set stand_in [sizing::predict $table $corner [dict replace $design replica_legs [expr {2 * [dict get $design legs]}]]]
    dict create t_ml_ns [dict get $row t_ml_ns] trip_mv [expr {1000.0 * [dict get $row v_trip]}] \
        v1mm_mv [expr {1000.0 * [dict get $row v_1mm]}] lead_ps [expr {1000.0 * [dict get $stand_in t_lead_ns]}]
}

# RATIOS
# The worse of the two 1-bit mismatches is held to the prediction.
proc word::ratios {simulated predicted} {
    set v1mm [expr {max([dict get $simulated v1mm_near_mv], [dict get $simulated v1mm_far_mv])}]
    dict create \
        tml_ratio [expr {[dict get $simulated t_ml_ns] / [dict get $predicted t_ml_ns]}] \
        trip_ratio [expr {[dict get $simulated trip_mv] / [dict get $predicted trip_mv]}] \
        v1mm_ratio [expr {$v1mm / [dict get $predicted v1mm_mv]}] \
        lead_ratio [expr {[dict get $simulated lead_ps] / [dict get $predicted lead_ps]}]
}

proc word::report {predicted ratios} {
    set lines {}
    lappend lines [format "t_ml_pred_ns = %.4f" [dict get $predicted t_ml_ns]]
    lappend lines [format "trip_pred_mv = %.2f" [dict get $predicted trip_mv]]
    lappend lines [format "v1mm_pred_mv = %.2f" [dict get $predicted v1mm_mv]]
    lappend lines [format "lead_pred_ps = %.2f" [dict get $predicted lead_ps]]
    foreach name {tml_ratio trip_ratio v1mm_ratio lead_ratio} {
        lappend lines [format "%s = %.5f" $name [dict get $ratios $name]]
    }
    join $lines \n
}

proc word::main {} {
    variable root
    variable deck_figures
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "word_check: SIGNOFF_DIR is not set"
    }
    set simulated [read_figures [file join $env(SIGNOFF_DIR) run.log] $deck_figures]
    set corners [figures::all_corners [file join $root signoff fm_tcam16x16.limits.toml] \
        [file join $root signoff fm_crossings.toml]]
    set corner [corner $corners [array get env SIGNOFF_*]]
    set table [sizing::read_table [file join $root doc figures devices.tsv]]
    set design [sizing::read_design [file join $root lib framematch sense_sizes.tcl]]
    set predicted [predicted $table $corner $design]
    puts [report $predicted [ratios $simulated $predicted]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {word::main} message]} {
        puts stderr $message
        exit 1
    }
}
