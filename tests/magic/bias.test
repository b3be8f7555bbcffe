package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

proc scratch {} {
    fm::new_cell scratch
}

# ROWS
# Every row must be drawable as a finger row in pairs, and a reference is
# always the diode of its own gate.
test rows-1 {every row has an even finger count and a diode reference} -body {
    set bad {}
    foreach row [fm::bias_rows $fm::bias(boost)] {
        lassign $row name type w l ref out outputs source gate ref_net
        foreach count [concat $ref $out [dict values $outputs]] {
            if {$count % 2} { lappend bad $name }
        }
        if {$ref > 0 && $ref_net ne $gate} { lappend bad $name }
    }
    set bad
} -result {}

test rows-2 {the boost copies the diode and MN2 as many times over} -body {
    set rows [fm::bias_rows 3]
    list [lindex [lsearch -inline -index 0 $rows boost_p] 5] [lindex [lsearch -inline -index 0 $rows boost_mn2] 5]
} -result [list [expr {3 * $fm::bias(diode)}] [expr {3 * $fm::bias(diode)}]]

test rows-3 {rings of nfets not sourced from VSS and of the series pfet go to the supplies} -body {
    list [fm::bias_ring_net n BD] [fm::bias_ring_net n VSS] [fm::bias_ring_net p NB] \
        [fm::bias_ring_net p VDDP] [fm::bias_ring_net p VSS]
} -result {VSS VSS VDD VDDP VSS}

test rows-4 {MN2 mirrors the nfet diode MD on NA} -body {
    set row [lsearch -inline -index 0 [fm::bias_rows 1] core_mn2]
    lassign $row name type w l ref out outputs source gate ref_net out_net
    list $ref $gate $ref_net $out $out_net
} -result [list $fm::bias(md) NA NA $fm::bias(diode) VBP]

test rows-5 {the NA legs carry MN1's current and MD's, so that MN1 runs at the NR legs' current} -body {
    # MN2 has as many fingers as the diode has legs, so MD carries the diode's
    # current per finger pair; MN1 carries the rest of the NA legs' current
    set row [lsearch -inline -index 0 [fm::bias_rows 1] core_p]
    set na [dict get [lindex $row 6] NA]
    expr {$na - $fm::bias(md) * $fm::bias(diode) / $fm::bias(diode) == $fm::bias(leg_nr)}
} -result 1

# PORTS
test bias-1 {the block gives a metal3 bus for each port} -setup scratch -body {
    set pins [dict get [fm::bias] pins]
    lmap name {VBP PG_EN VDDP VDD VSS} { lindex [dict get $pins $name] 0 }
} -result {m3 m3 m3 m3 m3}

test bias-2 {NR and the middle of its resistor chain have short buses beside the core} -setup scratch -body {
    set pins [dict get [fm::bias] pins]
    set field [lindex [dict get $pins VBP] 1]
    list [expr {[lindex [dict get $pins NR] 3] < $field}] [expr {[lindex [dict get $pins RES_1] 3] < $field}] \
        [expr {[lindex [dict get $pins NR] 4] - [lindex [dict get $pins NR] 2] < 60}]
} -result {1 1 1}

test rows-6 {each chain that bias_chain_after places follows a row of bias_rows} -body {
    set names [lmap row [fm::bias_rows 1] { lindex $row 0 }]
    set chains [lsort -unique [lmap segment [fm::bias_resistors] { lindex $segment 4 }]]
    set bad {}
    dict for {chain row} [fm::bias_chain_after] {
        if {$row ni $names || $chain ni $chains} { lappend bad $chain }
    }
    set bad
} -result {}

# a local net that no row carries, and a chain placed after a row that does
# not exist, stop the generator
test bias-refuse-11 {a local net on no row} -setup {
    scratch
    rename fm::bias_local_nets saved_local_nets
    proc fm::bias_local_nets {} { list NR NOWHERE }
} -body {
    fm::bias
} -cleanup {
    rename fm::bias_local_nets {}
    rename saved_local_nets fm::bias_local_nets
} -returnCodes error -result {fm::bias: local net NOWHERE is on no row}

test bias-refuse-12 {a chain after a row that bias_rows does not give} -setup {
    scratch
    rename fm::bias_chain_after saved_chain_after
    proc fm::bias_chain_after {} { dict create res no_such_row }
} -body {
    fm::bias
} -cleanup {
    rename fm::bias_chain_after {}
    rename saved_chain_after fm::bias_chain_after
} -returnCodes error -result {fm::bias: a resistor chain follows a row that bias_rows does not give}

# REFUSALS
foreach {number option value message} {
    1 -boost 0 {boost = 0 is outside 1 to 40}
    2 -boost 41 {boost = 41 is outside 1 to 40}
    3 -boost x {boost = 'x' is not a whole number}
    4 -gap 1.25 {gap = 1.25 um leaves less than the kit's 1.27 um between n-wells}
    5 -gap abc {gap = 'abc' is not a number}
    6 -pitch 0.62 {pitch = 0.62 um is below the 0.63 um that two metal3 buses need}
    7 -pitch {} {pitch is missing}
    8 -origin {0 0.001} {origin = '0 0.001' is off the 0.005 um grid}
    9 -legs 20 {unknown option -legs (known: origin, boost, gap, pitch)}
} {
    test bias-refuse-$number "bias refuses $option '$value'" -setup scratch -body {
        fm::bias $option $value
    } -returnCodes error -result "fm::bias: $message"
}

test bias-refuse-10 {an option without a value} -setup scratch -body {
    fm::bias -boost
} -returnCodes error -result {fm::bias: option -boost has no value}

cleanupTests
