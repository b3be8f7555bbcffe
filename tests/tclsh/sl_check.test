package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools sl_check.tcl]
set cases [file join $root tests cases]
set good [deck_log::read sl_check [file join $cases sl_run.txt] [sl::deck_figures]]

proc rounded {result names} {
    lmap name $names { format %.5g [dict get $result $name] }
}

# Runs the check as signoff does, from the project root, on a copy of a case log.
proc run_check {log} {
    global root
    set folder [makeDirectory sl_check_run]
    file copy -force $log [file join $folder run.log]
    set here [pwd]
    cd $root
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $root tools sl_check.tcl] 2>@1} output]
    cd $here
    removeDirectory sl_check_run
    list $status $output
}

# The bounds of a row of fm_word_benches.toml, read from the row itself.
proc bounds {figure} {
    global root
    set channel [open [file join $root signoff fm_word_benches.toml]]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {![regexp "figure = \"sl_driver.$figure\"" $block]} continue
        foreach key {min max} {
            if {[regexp "\n$key = (\[0-9.\]+)" $block -> value]} { dict set found $key $value }
        }
    }
    if {![dict size $found]} {
        error "no bounded row for sl_driver.$figure in fm_word_benches.toml"
    }
    return $found
}

proc printed {report name} {
    if {![regexp -line "^$name = (\\S+)\$" $report -> value]} {
        error "$name is not printed"
    }
    return $value
}

# DECK LOG
test log-1 {a good log} -body {
    dict get $good settle_ns_3
} -result 0.95

test log-2 {a missing log} -body {
    deck_log::read sl_check [file join $cases no_such.log] [sl::deck_figures]
} -returnCodes error -match glob -result {sl_check: cannot read the deck's log *no_such.log}

test log-3 {a figure that the log lacks} -body {
    deck_log::read sl_check [file join $cases sl_run_missing.txt] [sl::deck_figures]
} -returnCodes error -match glob -result {sl_check: *sl_run_missing.txt does not give csl2_ff}

test log-4 {a failed measure} -body {
    deck_log::read sl_check [file join $cases sl_run_garbled.txt] [sl::deck_figures]
} -returnCodes error -match glob -result {sl_check: *sl_run_garbled.txt gives kept_sl2_mv as 'failed', not a number}

test log-5 {a figure printed twice} -body {
    deck_log::read sl_check [file join $cases sl_run_twice.txt] [sl::deck_figures]
} -returnCodes error -match glob -result {sl_check: *sl_run_twice.txt gives settle_ns_3 twice}

# FIGURES WORKED BY HAND
# column parts 70.7467 - 42.6588 = 28.0879, then 15.381, 14.801, 27.6644 and
# 24.541 fJ, so 15.091 and 26.1027 fJ with and without equalisation; C_SL
# (8.97361 + 8.95421) / 2 = 8.96391 fF at 1.8 V, so
# C_SL vdd^2 = 29.0431 fJ
test hand-1 {settling, worst and by kind} -body {
    rounded [sl::figures $good] {settle_ns settle_first_ns settle_eq_ns settle_noeq_ns}
} -result {0.95 0.53 0.95 0.61}

test hand-2 {energies and their ratio} -body {
    rounded [sl::figures $good] {e_first_fj e_eq_fj e_noeq_fj e_ratio e_driver_eq_fj e_driver_noeq_fj e_kept_fj}
} -result {28.088 15.091 26.103 0.57814 101.68 87.478 0.30238}

test hand-3 {column capacitance and the hand ratios, 15.091 / 14.5215 and 26.1027 / 29.0431} -body {
    rounded [sl::figures $good] {csl_ff eq_hand_ratio noeq_hand_ratio}
} -result {8.9639 1.0392 0.89876}

test hand-4 {kept swing, clamp level and clamp time} -body {
    rounded [sl::figures $good] {kept_mv clamp_mv t_clamp_ns}
} -result {6.8139 0.066297 0.485}

# WORST IN BOTH ORDERS
test worst-1 {the later equalised search is the slower} -body {
    dict get [sl::figures [dict replace $good settle_ns_2 0.7 settle_ns_3 1.2]] settle_ns
} -result 1.2

test worst-2 {the earlier equalised search is the slower} -body {
    dict get [sl::figures [dict replace $good settle_ns_2 1.2 settle_ns_3 0.7]] settle_ns
} -result 1.2

test worst-3 {the first search is the slowest} -body {
    set result [sl::figures [dict replace $good settle_ns_1 1.4]]
    list [dict get $result settle_ns] [dict get $result settle_first_ns]
} -result {1.4 1.4}

test worst-4 {the second search without equalisation is the slower} -body {
    dict get [sl::figures [dict replace $good settle_ns_4 0.5 settle_ns_5 0.8]] settle_noeq_ns
} -result 0.8

test worst-5 {SL2 of the kept column swings more} -body {
    dict get [sl::figures [dict replace $good kept_sl1_mv 3 kept_sl2_mv 9]] kept_mv
} -result 9

test worst-6 {SL1 of the kept column swings more} -body {
    dict get [sl::figures [dict replace $good kept_sl1_mv 9 kept_sl2_mv 3]] kept_mv
} -result 9

test worst-7 {the last line in the list is the highest in sleep} -body {
    dict get [sl::figures [dict replace $good clamp_mv_sl1_a 1 clamp_mv_sl2_b 7]] clamp_mv
} -result 7

test worst-8 {the first line in the list is the highest in sleep} -body {
    dict get [sl::figures [dict replace $good clamp_mv_sl1_a 7 clamp_mv_sl2_b 1]] clamp_mv
} -result 7

test worst-9 {the latest line to fall on sleep entry, first or last in the list} -body {
    list [dict get [sl::figures [dict replace $good tclamp_ns_sl1_a 2 tclamp_ns_sl2_b 0]] t_clamp_ns] \
        [dict get [sl::figures [dict replace $good tclamp_ns_sl1_a 0 tclamp_ns_sl1_b 0 tclamp_ns_sl2_b 2]] t_clamp_ns]
} -result {2 2}

# GARBLED FIGURES
test bad-1 {no energy in a flip without equalisation} -body {
    sl::figures [dict replace $good e_a_fj_4 71.053 e_a_fj_5 103.904]
} -returnCodes error -result {sl_check: a flip without equalisation takes 0.0 fJ, not an energy}

test bad-2 {no column capacitance} -body {
    sl::figures [dict replace $good csl1_ff 0 csl2_ff 0]
} -returnCodes error -result {sl_check: C_SL = 0.0 fF, not a capacitance}

test bad-3 {no supply} -body {
    sl::figures [dict replace $good vdd_v 0]
} -returnCodes error -result {sl_check: vdd_v = 0, not a supply}

# JUST PAST EACH BOUND
# Each case moves one deck figure so that the printed figure lands 0.01%
# past its row's bound; the printed digits must keep it there.
proc past {figure factor} {
    global good
    set deck $good
    switch $figure {
        settle_ns { dict set deck settle_ns_5 [expr {1.5 * $factor}] }
        kept_mv { dict set deck kept_sl2_mv [expr {50.0 * $factor}] }
        clamp_mv { dict set deck clamp_mv_sl2_b [expr {50.0 * $factor}] }
        e_ratio {
            # the equalised searches take the given fraction of 26.1027 fJ
            foreach n {2 3} {
                dict set deck e_a_fj_$n [expr {[dict get $deck e_twin_fj_$n] + 0.7 * $factor * 26.1027}]
            }
        }
    }
    printed [sl::report [sl::figures $deck]] $figure
}

foreach figure {settle_ns kept_mv clamp_mv e_ratio} {
    set limit [dict get [bounds $figure] max]
    test past-$figure "$figure 0.01% over $limit" -body {
        expr {[past $figure 1.0001] > $limit}
    } -result 1
    test inside-$figure "$figure 0.01% under $limit" -body {
        expr {[past $figure 0.9999] <= $limit}
    } -result 1
}

# the no-equalisation flips scaled to put noeq_hand_ratio at the given value
proc hand_at {value} {
    global good
    set deck $good
    set target [expr {$value * 8.96391 * 1.8 * 1.8}]
    foreach n {4 5} {
        dict set deck e_a_fj_$n [expr {[dict get $deck e_twin_fj_$n] + $target}]
    }
    printed [sl::report [sl::figures $deck]] noeq_hand_ratio
}

set hand [bounds noeq_hand_ratio]
test past-hand-low "noeq_hand_ratio 0.01% under [dict get $hand min]" -body {
    expr {[hand_at [expr {[dict get $hand min] * 0.9999}]] < [dict get $hand min]}
} -result 1
test past-hand-high "noeq_hand_ratio 0.01% over [dict get $hand max]" -body {
    expr {[hand_at [expr {[dict get $hand max] * 1.0001}]] > [dict get $hand max]}
} -result 1
test eq-hand-bounds {the equalised ratio has the same bounds} -body {
    expr {[bounds eq_hand_ratio] eq $hand}
} -result 1

# AS SIGNOFF RUNS IT
test run-1 {the script prints its figures from run.log} -body {
    lassign [run_check [file join $cases sl_run.txt]] status output
    list $status [printed $output e_ratio]
} -result {0 0.578139}

test run-2 {a garbled log fails the script} -body {
    lassign [run_check [file join $cases sl_run_garbled.txt]] status output
    list $status $output
} -match glob -result {1 {sl_check: *run.log gives kept_sl2_mv as 'failed', not a number*}}

test run-3 {without SIGNOFF_DIR} -body {
    set here [pwd]
    cd $root
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $root tools sl_check.tcl] 2>@1} output]
    cd $here
    list $status $output
} -match glob -result {1 {sl_check: SIGNOFF_DIR is not set*}}

cleanupTests
