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
test v1mm-1 {15 uA on a pair that carries 10 uA at 0.1 V and 20 uA at 0.2 V settles at 0.15 V} -body {
    round3 [sizing::v1mm {0 0 0.1 10 0.2 20} 15]
} -result 0.150

test v1mm-2 {a current past the curve lifts the line past it} -body {
    sizing::v1mm {0 0 0.1 10 0.2 20} 25
} -result Inf

test v1mm-3 {the curve read from the table starts at 0 V} -body {
    lrange [sizing::pair_curve $three tt_nom] 0 3
} -result {0.0 0.0 0.05 10.000}

test tml-1 {30 fF charged to 0.6 V by 12 uA takes 1.5 ns} -body {
    round3 [sizing::t_ml_ns 30 0.6 12]
} -result 1.500

test lead-1 {a replica 1.5 times stronger leads by a third of t_ml} -body {
    round3 [sizing::t_lead_ns 1.5 1.5]
} -result 0.500

# 3 x hypot(hypot(0.03, 0.04), sqrt(2) x 0.015 / 0.6) x 1 ns
#   = 3 x hypot(0.05, 0.035355) = 3 x 0.061237 = 0.1837 ns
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
# C_SL = 17 x 1.0 + 0.8 x (0.84 + 0.84) + 0.9 x 1.68 = 19.856 fF;
# 8 x 19.856 fF x 1.8^2 / 2 = 257.33 fJ
test energy-1 {search-line term of the synthetic table at tt_nom} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 stages 6}
    set terms [dict get [sizing::energy $three [lindex $corners 0] $design] terms]
    format %.2f [lindex [lsearch -inline -index 0 $terms search_lines] 1]
} -result 257.33

test energy-2 {matchline term is VDD x charge drawn until MLOFF} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 stages 6}
    set row [sizing::predict $three [lindex $corners 0] $design]
    set expected [expr {1.8 * (16 * 20.0 + 30.0) * ([dict get $row t_off_ns] - [dict get $row t_en_ns])}]
    set terms [dict get [sizing::energy $three [lindex $corners 0] $design] terms]
    expr {abs([lindex [lsearch -inline -index 0 $terms matchlines] 1] - $expected) < 1e-6}
} -result 1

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
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 stages 6}
    set corner [lindex $corners 0]
    set clean [dict get [sizing::predict $three $corner $design] v_1mm]
    set fault [sizing::fault_stack_l $three $corner $design]
    list [expr {abs([dict get $fault ratio] - [dict get $fault v_1mm] / $clean) < 1e-12}] \
        [expr {[dict get $fault caught_v1mm] == ([dict get $fault ratio] > 1.25)}]
} -result {1 1}

test ratio-4 {a corner with no clean level gives the fault no ratio} -body {
    set design {sense_w 0.84 keeper_l 2 legs 10 replica_legs 15 stages 6}
    set corner [lindex $corners 0]
    # a pair that carries almost nothing leaves the clean line unbounded too
    set weak $three
    dict for {name value} [dict get $three tt_nom] {
        if {[string match pair_ua@* $name] || [string match pair2l_ua@* $name]} {
            dict set weak tt_nom $name [expr {$value * 1e-3}]
        }
    }
    sizing::fault_stack_l $weak $corner $design
} -returnCodes error -result {sizing: no 1-bit-mismatch level is predicted at tt_nom, so the stack-L fault has no ratio there}

# CHOICE
test choose-1 {every corner of the chosen design meets time and margin with their guards} -body {
    set design [sizing::choose $three $corners]
    sizing::feasible [sizing::predict_all $three $corners $design]
} -result 1

test choose-2 {the replica is 1.5 to 2 times a word's source} -body {
    set design [sizing::choose $three $corners]
    set k [expr {double([dict get $design replica_legs]) / [dict get $design legs]}]
    expr {$k >= 1.5 && $k <= 2.0}
} -result 1

test choose-3 {the chain covers lead plus spread everywhere} -body {
    set design [sizing::choose $three $corners]
    lsort -unique [lmap row [sizing::predict_all $three $corners $design] { dict get $row delay_ok }]
} -result 1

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
test flat-1 {the flat reference takes the least leg current of the given corners only} -body {
    set flat [sizing::flat_bias $three [lrange $corners 0 0]]
    lsort -unique [lmap corner {tt_nom ss_1v62_m40c sf_1v62_125c} {
        expr {[dict get $flat $corner ileg_ua] == [dict get $three tt_nom ileg_ua]}
    }]
} -result 1

test flat-2 {the flat reference over every corner takes the least of all} -body {
    set least [tcl::mathfunc::min {*}[lmap corner $corners { dict get $three [dict get $corner name] ileg_ua }]]
    expr {[dict get [sizing::flat_bias $three $corners] tt_nom ileg_ua] == $least}
} -result 1

# DESIGN AND CORNER LOOKUP
test corner-named-1 {a corner found by name} -body {
    dict get [figures::corner_named $corners sf_1v62_125c] vdd
} -result 1.62

test corner-named-2 {a corner that the limits do not hold} -body {
    figures::corner_named $corners nokit_nom
} -returnCodes error -result {figures: the limits file has no corner nokit_nom}

test design-1 {the committed sizes give a design} -body {
    lsort [dict keys [sizing::read_design [file join $root lib framematch sense_sizes.tcl]]]
} -result {keeper_l legs replica_legs sense_w stages}

test design-2 {a sizes file without the source legs} -body {
    sizing::read_design [file join $cases sense_sizes_short.tcl]
} -returnCodes error -match glob -result {sizing: *sense_sizes_short.tcl has no src_legs}

test design-3 {no sizes file} -body {
    sizing::read_design [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {sizing: no sense sizes at *no_such.tcl}

cleanupTests
