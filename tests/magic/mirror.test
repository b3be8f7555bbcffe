package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

proc extent {} {
    select top cell
    set box [box values]
    select clear
    lmap value $box { format %.3f [expr {$value / 200.0}] }
}

proc fmt {values} {
    lmap value $values { format %.3f $value }
}

proc scratch {} {
    fm::new_cell scratch
}

# PATTERN
test pattern-1 {one reference pair sits in the middle of three} -body {
    fm::mirror_pattern 1 3
} -result {out ref out}

test pattern-2 {two reference pairs spread over six} -body {
    fm::mirror_pattern 2 6
} -result {out ref out out ref out}

test pattern-3 {no reference pair} -body {
    fm::mirror_pattern 0 2
} -result {out out}

# GEOMETRY
# 2 + 4 fingers and a dummy at each end: 9 contacts at 1.28 um pitch for
# L 1.0, the first at 0.145 + 0.18 = 0.325 so that the n-well fits, the
# last at 0.325 + 8 x 1.28 = 10.565 and the row 0.325 beyond it. In height,
# the drain lines start at 0.15 and the source rail ends at 2.585.
test mirror-1 {box of a 2 + 4 finger pfet mirror, with the paint inside it} -setup scratch -body {
    set mirror [fm::mirror -type p -ref 2 -out 4 -w 0.84 -l 1.0]
    list [fmt [dict get $mirror bbox]] [extent] [dict get $mirror fingers] [dict get $mirror pattern]
} -result {{0.000 0.000 10.890 2.655} {0.000 0.150 10.890 2.585} 6 {out ref out}}

test mirror-2 {a dummy gate at each end, one pitch inside the outer contacts} -setup scratch -body {
    set mirror [fm::mirror -type p -ref 2 -out 4 -w 0.84 -l 1.0]
    fmt [dict get $mirror dummies]
} -result {0.965 9.925}

test mirror-3 {two dummies at each end} -setup scratch -body {
    set mirror [fm::mirror -type p -ref 2 -out 4 -w 0.84 -l 1.0 -dummies 2]
    fmt [dict get $mirror dummies]
} -result {0.965 2.245 11.205 12.485}

test mirror-4 {pins of a pfet mirror: source rail above, drain lines below} -setup scratch -body {
    set pins [dict get [fm::mirror -type p -ref 2 -out 4 -w 0.84 -l 1.0] pins]
    list [lrange [dict get $pins source] 0 0] [fmt [lrange [dict get $pins source] 2 2]] \
        [fmt [lrange [dict get $pins ref] 2 2]] [fmt [lrange [dict get $pins out] 2 2]]
} -result {m1 2.285 0.520 0.150}

test mirror-5 {an nfet mirror is the same drawing upside down} -setup scratch -body {
    set pins [dict get [fm::mirror -type n -ref 2 -out 4 -w 0.84 -l 1.0] pins]
    list [fmt [lrange [dict get $pins source] 2 2]] [fmt [lrange [dict get $pins out] 4 4]]
} -result {0.070 2.505}

test mirror-6 {an output-only mirror has no reference line} -setup scratch -body {
    set mirror [fm::mirror -type p -ref 0 -out 20 -w 0.84 -l 1.0]
    list [dict exists $mirror pins ref] [fmt [dict get $mirror bbox]]
} -result {0 {0.000 0.000 28.810 2.285}}

test mirror-7 {the guard ring sets the box and its paint fills it} -setup scratch -body {
    set mirror [fm::mirror -type p -ref 2 -out 4 -w 0.84 -l 1.0 -guard 1]
    set box [dict get $mirror bbox]
    list [fmt [lrange $box 0 1]] [expr {[lindex [dict get $mirror pins source] 1] > [lindex $box 0]}] \
        [dict exists $mirror ring] [expr {[fmt $box] eq [extent]}]
} -result {{0.000 0.000} 1 1 1}

# EXTRA OUTPUTS
test pattern-4 {an extra output is spread over the pairs that the reference leaves} -body {
    fm::mirror_pattern 1 6 {NA 2}
} -result {out NA out ref NA out}

test pattern-5 {the second extra output takes what the first leaves} -body {
    fm::mirror_pattern 1 3 {NA 1 VBP 1}
} -result {VBP ref NA}

# With extra outputs the lines sit 0.40 um apart from the output line (0.15
# to 0.38) up, so with two extras the reference line moves from 0.52 up to
# 0.15 + 3 x 0.40 = 1.35, and the row rises by the same 0.83 um.
test mirror-8 {drain lines of a mirror with two extra outputs} -setup scratch -body {
    set mirror [fm::mirror -type p -ref 2 -out 2 -outputs {NA 2 NB 2} -w 0.84 -l 1.0]
    set pins [dict get $mirror pins]
    list [fmt [lrange [dict get $pins out] 2 2]] [fmt [lrange [dict get $pins NA] 2 2]] \
        [fmt [lrange [dict get $pins NB] 2 2]] [fmt [lrange [dict get $pins ref] 2 2]] \
        [fmt [lindex [dict get $mirror bbox] 3]] [dict get $mirror fingers]
} -result {0.150 0.550 0.950 1.350 3.485 8}

test mirror-9 {an output-only nfet mirror with an extra output} -setup scratch -body {
    set mirror [fm::mirror -type n -ref 0 -out 2 -outputs {BS 4} -w 0.84 -l 1.0]
    list [dict exists $mirror pins ref] [dict exists $mirror pins BS] [dict get $mirror pattern]
} -result {0 1 {BS out BS}}

test mirror-13 {a spread mirror has its reference line 0.40 um above the output line} -setup scratch -body {
    set pins [dict get [fm::mirror -type p -ref 2 -out 4 -w 0.84 -l 1.0 -spread 1] pins]
    fmt [expr {[lindex [dict get $pins ref] 2] - [lindex [dict get $pins out] 2]}]
} -result 0.400

test mirror-10 {120 fingers are drawn} -setup scratch -body {
    dict get [fm::mirror -type n -ref 2 -out 4 -outputs {NA 80 NB 34} -w 0.42 -l 0.15] fingers
} -result 120

# metal1 in the gap between the source rail and the ring's right side
proc tie_metal {tie} {
    set mirror [fm::mirror -type n -ref 0 -out 2 -w 0.42 -l 0.15 -guard 1 -tie $tie]
    lassign [dict get $mirror pins source] layer sx1 sy1 sx2 sy2
    lassign [dict get $mirror ring right] layer rx1 ry1 rx2 ry2
    box values [fm::internal [expr {$sx2 + 0.02}]] [fm::internal $sy1] [fm::internal [expr {$rx1 - 0.02}]] [fm::internal $sy2]
    select area metal1
    set found [llength [lindex [what -list] 0]]
    select clear
    return $found
}

test mirror-11 {a tied ring is joined to the source rail in metal1} -setup scratch -body {
    tie_metal 1
} -result 1

test mirror-12 {an untied ring is not} -setup scratch -body {
    tie_metal 0
} -result 0

# REFUSALS
foreach {number option value message} {
    1 -ref 1 {ref = 1 must be a multiple of 2, because fingers share each drain in pairs}
    2 -ref 42 {ref = 42 is outside 0 to 40}
    3 -out 0 {out = 0 is outside 2 to 80}
    4 -out 82 {out = 82 is outside 2 to 80}
    5 -out 3 {out = 3 must be a multiple of 2, because fingers share each drain in pairs}
    6 -dummies 0 {dummies = 0 is outside 1 to 4}
    7 -dummies 5 {dummies = 5 is outside 1 to 4}
    8 -dummies x {dummies = 'x' is not a whole number}
    9 -type q {type = 'q' must be p or n}
    10 -w 0.41 {w = 0.41 um is below the kit's minimum of 0.42 um}
    11 -l 100.01 {l = 100.01 um is above the kit's maximum of 100 um}
    12 -l abc {l = 'abc' is not a number}
    13 -guard 2 {guard = '2' must be 0 or 1}
    14 -ratio 4 {unknown option -ratio (known: origin, type, w, l, ref, out, outputs, dummies, guard, tie, spread)}
    15 -outputs {NA} {outputs = 'NA' must be pairs of a net and a finger count}
    16 -outputs {NA 0} {outputs NA = 0 is outside 2 to 80}
    17 -outputs {NA 82} {outputs NA = 82 is outside 2 to 80}
    18 -outputs {NA 3} {outputs NA = 3 must be a multiple of 2, because fingers share each drain in pairs}
    19 -outputs {NA 2 NA 2} {outputs names 'NA' twice or as a net of the row itself}
    20 -outputs {ref 2} {outputs names 'ref' twice or as a net of the row itself}
    21 -outputs {NA 80 NB 36} {122 fingers is more than 120}
    22 -tie 2 {tie = '2' must be 0 or 1}
    23 -spread -1 {spread = '-1' must be 0 or 1}
} {
    test mirror-refuse-$number "mirror refuses $option $value" -setup scratch -body {
        fm::mirror $option $value
    } -returnCodes error -result "fm::mirror: $message"
}

cleanupTests
