package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

# RULE TABLE
test rule-1 {a known rule} -body {
    fm::rule poly_space
} -result 0.21

test rule-2 {an unknown rule is refused} -body {
    fm::rule poly_spacing
} -returnCodes error -result {fm::rule: no rule named 'poly_spacing'}

# DEVICE SIZE CHECKS
test size-1 {the kit's least width passes} -body {
    fm::check_width t w 0.42
} -result {}

test size-2 {just under the least width} -body {
    fm::check_width t w 0.41
} -returnCodes error -result {t: w = 0.41 um is below the kit's minimum of 0.42 um}

test size-3 {the greatest width passes} -body {
    fm::check_width t w 100
} -result {}

test size-4 {just over the greatest width} -body {
    fm::check_width t w 100.01
} -returnCodes error -result {t: w = 100.01 um is above the kit's maximum of 100 um}

test size-5 {just under the least length} -body {
    fm::check_length t l 0.14
} -returnCodes error -result {t: l = 0.14 um is below the kit's minimum of 0.15 um}

test size-6 {just over the greatest length} -body {
    fm::check_length t l 100.01
} -returnCodes error -result {t: l = 100.01 um is above the kit's maximum of 100 um}

test size-7 {off the size grid} -body {
    fm::check_length t l 0.155
} -returnCodes error -result {t: l = 0.155 um is off the 0.01 um grid}

test size-8 {garbled} -body {
    fm::check_width t w 0.4x
} -returnCodes error -result {t: w = '0.4x' is not a number}

test size-9 {missing} -body {
    fm::check_width t w ""
} -returnCodes error -result {t: w is missing}

test flag-1 {a flag other than 0 or 1} -body {
    fm::check_flag t flip 2
} -returnCodes error -result {t: flip = '2' must be 0 or 1}

test point-1 {a point with one coordinate} -body {
    fm::check_point t origin 1.0
} -returnCodes error -result {t: origin = '1.0' is not an x y pair}

test point-2 {a point off the drawing grid} -body {
    fm::check_point t origin {0.002 0}
} -returnCodes error -result {t: origin = '0.002 0' is off the 0.005 um grid}

# OPTIONS
test options-1 {an unknown option names the known ones} -body {
    fm::options t {w 1 l 2} {-x 3}
} -returnCodes error -result {t: unknown option -x (known: w, l)}

test options-2 {an option without a value} -body {
    fm::options t {w 1 l 2} {-w}
} -returnCodes error -result {t: option -w has no value}

test options-3 {defaults are kept} -body {
    fm::options t {w 1 l 2} {-l 3}
} -result {w 1 l 3}

# GRID AND TRANSFORM
test grid-1 {snapping up} -body {
    list [fm::up 0.1125] [fm::up 0.11]
} -result {0.115 0.11}

test transform-1 {a mirrored rectangle comes out in order, whichever corner comes first} -body {
    fm::place 0 0 10 1
    list [fm::map_rect 1 0 2 1] [fm::map_rect 2 1 1 0]
} -result {{8 0 9 1} {8 0 9 1}}

test transform-3 {mirrored top to bottom inside a 5 um frame} -body {
    fm::place 0 1 10 0 5 1
    list [fm::map_rect 1 0 2 1] [fm::map_y 4]
} -result {{1 5 2 6} 2}

test transform-2 {an unmirrored placement only shifts} -body {
    fm::place 5 2 10 0
    fm::map_rect 1 0 2 1
} -result {6 2 7 3}

# ROW PLAN
# rail 0.30 + space 0.14 + half word line 0.115 + half contact 0.085 + 0.19
# to diffusion gives the nfet row at 0.83; the pfet row ends at 2.805 and the
# gate end cap plus half a poly space gives the pitch
test plan-1 {row plan of the minimum devices, worked by hand} -body {
    set plan [fm::row_plan 0.42 0.42]
    lmap key {yn0 yn1 yp0 yp1 height level_d level_s1 level_s2} {
        format %.3f [dict get $plan $key]
    }
} -result {0.830 1.250 2.385 2.805 3.040 1.525 1.940 2.420}

test plan-2 {wider devices grow the pitch by their widths} -body {
    set a [dict get [fm::row_plan 0.42 0.42] height]
    set b [dict get [fm::row_plan 0.84 0.42] height]
    set c [dict get [fm::row_plan 0.42 1.00] height]
    list [format %.3f [expr {$b - $a}]] [format %.3f [expr {$c - $a}]]
} -result {0.420 0.580}

# SIZES
test sizes-1 {every device size is inside the kit's range} -body {
    set bad {}
    foreach {name value} [array get fm::size] {
        if {[string match *_w $name]} {
            if {[catch {fm::check_width sizes $name $value} message]} { lappend bad $message }
        } elseif {[catch {fm::check_length sizes $name $value} message]} {
            lappend bad $message
        }
    }
    set bad
} -result {}

cleanupTests
