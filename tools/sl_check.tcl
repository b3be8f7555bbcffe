source [file join [file dirname [file normalize [info script]]] deck_log.tcl]

namespace eval sl {
    variable searches 5
    variable lines {sl1_a sl2_a sl1_b sl2_b}
}

# DECK FIGURES
# benches/sl_driver.sp prints each search's settling time and each driver's
# energy per cycle; this script picks the worst and forms the ratios.
# Searches: 1 is the first after the wake, 2 and 3 equalise, 4 and 5 do not.
proc sl::deck_figures {} {
    variable searches
    variable lines
    set names {vdd_v kept_sl1_mv kept_sl2_mv csl1_ff csl2_ff}
    for {set n 1} {$n <= $searches} {incr n} {
        lappend names settle_ns_$n e_a_fj_$n e_twin_fj_$n e_b_fj_$n
    }
    foreach line $lines {
        lappend names clamp_mv_$line tclamp_ns_$line
    }
    return $names
}

proc sl::mean {values} {
    expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}
}

# FIGURES
# The column's part of a flip is driver A on its column less its twin
# without one. C_SL is the mean of the two lines' capacitance.
proc sl::figures {deck} {
    variable lines
    set vdd [dict get $deck vdd_v]
    if {$vdd <= 0} {
        error "sl_check: vdd_v = $vdd, not a supply"
    }
    set column {}
    foreach n {1 2 3 4 5} {
        dict set column $n [expr {[dict get $deck e_a_fj_$n] - [dict get $deck e_twin_fj_$n]}]
    }
    set csl [mean [list [dict get $deck csl1_ff] [dict get $deck csl2_ff]]]
    if {$csl <= 0} {
        error "sl_check: C_SL = $csl fF, not a capacitance"
    }
    set e_eq [mean [list [dict get $column 2] [dict get $column 3]]]
    set e_noeq [mean [list [dict get $column 4] [dict get $column 5]]]
    if {$e_noeq <= 0} {
        error "sl_check: a flip without equalisation takes $e_noeq fJ, not an energy"
    }

    set result [dict create]
    dict set result settle_ns [tcl::mathfunc::max {*}[lmap n {1 2 3 4 5} {dict get $deck settle_ns_$n}]]
    dict set result settle_first_ns [dict get $deck settle_ns_1]
    dict set result settle_eq_ns [tcl::mathfunc::max [dict get $deck settle_ns_2] [dict get $deck settle_ns_3]]
    dict set result settle_noeq_ns [tcl::mathfunc::max [dict get $deck settle_ns_4] [dict get $deck settle_ns_5]]
    dict set result e_first_fj [dict get $column 1]
    dict set result e_eq_fj $e_eq
    dict set result e_noeq_fj $e_noeq
    dict set result e_ratio [expr {$e_eq / $e_noeq}]
    dict set result e_driver_eq_fj [mean [list [dict get $deck e_twin_fj_2] [dict get $deck e_twin_fj_3]]]
    dict set result e_driver_noeq_fj [mean [list [dict get $deck e_twin_fj_4] [dict get $deck e_twin_fj_5]]]
    dict set result e_kept_fj [mean [list [dict get $deck e_b_fj_2] [dict get $deck e_b_fj_3]]]
    dict set result kept_mv [tcl::mathfunc::max [dict get $deck kept_sl1_mv] [dict get $deck kept_sl2_mv]]
    dict set result clamp_mv [tcl::mathfunc::max {*}[lmap line $lines {dict get $deck clamp_mv_$line}]]
    dict set result t_clamp_ns [tcl::mathfunc::max {*}[lmap line $lines {dict get $deck tclamp_ns_$line}]]
    dict set result csl_ff $csl
    dict set result eq_hand_ratio [expr {$e_eq / ($csl * $vdd * $vdd / 2.0)}]
    dict set result noeq_hand_ratio [expr {$e_noeq / ($csl * $vdd * $vdd)}]
    return $result
}

proc sl::report {result} {
    set lines {}
    dict for {name value} $result {
        lappend lines [format "%s = %.6g" $name $value]
    }
    join $lines \n
}

proc sl::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "sl_check: SIGNOFF_DIR is not set"
    }
    set deck [deck_log::read sl_check [file join $env(SIGNOFF_DIR) run.log] [deck_figures]]
    puts [report [figures $deck]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sl::main} message]} {
        puts stderr $message
        exit 1
    }
}
