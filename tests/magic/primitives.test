package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

# painted extent of the edit cell, in um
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

proc centre {rect} {
    lassign [lrange $rect end-3 end] x1 y1 x2 y2
    fmt [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# STORAGE HALF
test half-1 {box of the minimum latch, and the paint fills it} -setup scratch -body {
    set half [fm::storage_half]
    list [fmt [dict get $half bbox]] [extent]
} -result {{0.000 0.000 2.400 3.040} {0.000 0.000 2.400 3.040}}

test half-2 {bit-line pins at the ends of the nfet row, on the given level} -setup scratch -body {
    set pins [dict get [fm::storage_half -bl_level 1.94] pins]
    list [centre [dict get $pins BL]] [centre [dict get $pins BLB]] [fmt [dict get $pins D]]
} -result {{0.280 1.940} {2.120 1.940} {0.710 1.525}}

test half-3 {mirrored at an origin: pins swap ends} -setup scratch -body {
    set half [fm::storage_half -origin {5 1} -flip 1]
    set pins [dict get $half pins]
    list [fmt [dict get $half bbox]] [lindex [centre [dict get $pins BL]] 0] \
        [lindex [centre [dict get $pins BLB]] 0] [extent]
} -result {{5.000 1.000 7.400 4.040} 7.120 5.280 {5.000 1.000 7.400 4.040}}

test half-4 {longer inverter gates widen the half} -setup scratch -body {
    set half [fm::storage_half -pu_l 0.3 -pd_l 0.3]
    list [fmt [dict get $half bbox]] [extent]
} -result {{0.000 0.000 2.580 3.040} {0.000 0.000 2.580 3.040}}

test half-5 {word line and rails span the half} -setup scratch -body {
    set pins [dict get [fm::storage_half] pins]
    list [fmt [dict get $pins WL]] [fmt [dict get $pins VSS]] [fmt [dict get $pins VDD]]
} -result {{0.000 0.440 2.400 0.670} {0.000 0.000 2.400 0.300} {0.000 2.740 2.400 3.040}}

foreach {number option value message} {
    1 -pu_w 0.41 {pu_w = 0.41 um is below the kit's minimum of 0.42 um}
    2 -pu_w 100.01 {pu_w = 100.01 um is above the kit's maximum of 100 um}
    3 -pd_w 0.41 {pd_w = 0.41 um is below the kit's minimum of 0.42 um}
    4 -pg_w 100.01 {pg_w = 100.01 um is above the kit's maximum of 100 um}
    5 -pu_l 0.14 {pu_l = 0.14 um is below the kit's minimum of 0.15 um}
    6 -pd_l 100.01 {pd_l = 100.01 um is above the kit's maximum of 100 um}
    7 -pg_l 0.14 {pg_l = 0.14 um is below the kit's minimum of 0.15 um}
    8 -pg_l 0.155 {pg_l = 0.155 um is off the 0.01 um grid}
    9 -pu_w abc {pu_w = 'abc' is not a number}
    10 -pd_l {} {pd_l is missing}
    11 -flip 2 {flip = '2' must be 0 or 1}
    12 -origin {1} {origin = '1' is not an x y pair}
    13 -bl_level x {bl_level = 'x' is not a number}
    14 -width 1 {unknown option -width (known: origin, flip, pu_w, pu_l, pd_w, pd_l, pg_w, pg_l, bl_level)}
} {
    test half-refuse-$number "storage_half refuses $option $value" -setup scratch -body {
        fm::storage_half $option $value
    } -returnCodes error -result "fm::storage_half: $message"
}

test half-refuse-15 {pull-down and access widths share the row} -setup scratch -body {
    fm::storage_half -pd_w 0.5 -pg_w 0.42
} -returnCodes error -result {fm::storage_half: pd_w (0.5) and pg_w (0.42) must be equal, because they share one diffusion row}

test half-refuse-16 {the two inverter lengths share a gate line} -setup scratch -body {
    fm::storage_half -pu_l 0.2 -pd_l 0.15
} -returnCodes error -result {fm::storage_half: pu_l (0.2) and pd_l (0.15) must be equal, because each inverter has one gate line}

# COMPARE STACK
test stack-1 {box of the minimum stack, and the paint fills it} -setup scratch -body {
    set stack [fm::compare_stack]
    list [fmt [dict get $stack bbox]] [extent]
} -result {{0.000 0.000 2.430 3.040} {0.000 0.000 2.430 3.040}}

test stack-2 {gate order along the row and the level of each gate contact} -setup scratch -body {
    set pins [dict get [fm::compare_stack] pins]
    set ml [lindex [centre [dict get $pins ML]] 0]
    list [fmt [dict get $pins D1]] [fmt [dict get $pins SL2]] $ml \
        [fmt [dict get $pins SL1]] [fmt [dict get $pins D2]]
} -result {{0.495 1.525} {0.945 2.420} 1.170 {1.395 1.940} {1.935 1.525}}

# d_l 0.3: D1 at 0.28 + 0.14 + 0.15, SL2 a pad, a space and half a gate
# further, SL1 a contacted pitch on, D2 two pads and a space on
test stack-3 {doubled gate lengths, worked by hand} -setup scratch -body {
    set stack [fm::compare_stack -sl_l 0.3 -d_l 0.3]
    set pins [dict get $stack pins]
    list [fmt [dict get $stack bbox]] [extent] [lindex [fmt [dict get $pins D1]] 0] \
        [lindex [fmt [dict get $pins SL2]] 0] [lindex [fmt [dict get $pins SL1]] 0] \
        [lindex [fmt [dict get $pins D2]] 0]
} -result {{0.000 0.000 2.785 3.040} {0.000 0.000 2.785 3.040} 0.570 1.095 1.675 2.215}

foreach {number option value message} {
    1 -sl_w 0.41 {sl_w = 0.41 um is below the kit's minimum of 0.42 um}
    2 -d_w 100.01 {d_w = 100.01 um is above the kit's maximum of 100 um}
    3 -sl_l 0.14 {sl_l = 0.14 um is below the kit's minimum of 0.15 um}
    4 -d_l 100.01 {d_l = 100.01 um is above the kit's maximum of 100 um}
    5 -sl_l 0.4x {sl_l = '0.4x' is not a number}
    6 -d_w {} {d_w is missing}
    7 -origin {a b} {origin = 'a b' is not an x y pair}
} {
    test stack-refuse-$number "compare_stack refuses $option $value" -setup scratch -body {
        fm::compare_stack $option $value
    } -returnCodes error -result "fm::compare_stack: $message"
}

test stack-refuse-8 {the two stacks share a row} -setup scratch -body {
    fm::compare_stack -sl_w 0.42 -d_w 0.84
} -returnCodes error -result {fm::compare_stack: sl_w (0.42) and d_w (0.84) must be equal, because the stacks share one diffusion row}

# TAP STRIP
test tap-1 {box of the tap strip, and the paint fills it} -setup scratch -body {
    set strip [fm::tap_strip]
    list [fmt [dict get $strip bbox]] [extent]
} -result {{0.000 0.000 0.860 3.040} {0.000 0.000 0.860 3.040}}

test tap-2 {the strip follows the row pitch} -setup scratch -body {
    fmt [dict get [fm::tap_strip -wn 0.84] bbox]
} -result {0.000 0.000 0.860 3.460}

# the p-tap sits under the word line and the n-tap under VDD, so a flipped
# strip swaps their heights about the middle of the row
test tap-3 {a flipped strip mirrors its taps top to bottom} -setup scratch -body {
    set result {}
    foreach flip {0 1} {
        set taps [dict get [fm::tap_strip -origin {0 1} -flip $flip] taps]
        lappend result [centre [dict get $taps p]] [centre [dict get $taps n]]
    }
    set result
} -result {{0.470 1.555} {0.430 3.525} {0.470 3.485} {0.430 1.515}}

foreach {number option value message} {
    1 -wn 0.41 {wn = 0.41 um is below the kit's minimum of 0.42 um}
    2 -wp 100.01 {wp = 100.01 um is above the kit's maximum of 100 um}
    3 -wp x {wp = 'x' is not a number}
    4 -wn {} {wn is missing}
    5 -flip 2 {flip = '2' must be 0 or 1}
} {
    test tap-refuse-$number "tap_strip refuses $option $value" -setup scratch -body {
        fm::tap_strip $option $value
    } -returnCodes error -result "fm::tap_strip: $message"
}

# CELL
test cell-1 {box of the cell, and the paint fills it} -setup scratch -body {
    set cell [fm::tcam_cell]
    list [fmt [dict get $cell bbox]] [extent]
} -result {{0.000 0.000 7.230 3.040} {0.000 0.000 7.230 3.040}}

test cell-2 {column wires in the order BL1 SL1 BL1B BL2B SL2 BL2, full height} -setup scratch -body {
    set pins [dict get [fm::tcam_cell] pins]
    set order {}
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        lappend order [list $name $layer [format %.3f [expr {($x1 + $x2) / 2.0}]] [fmt [list $y1 $y2]]]
    }
    set order
} -result {{BL1 m2 0.280 {0.000 3.040}} {SL1 m2 1.200 {0.000 3.040}} {BL1B m2 2.120 {0.000 3.040}} {BL2B m2 5.110 {0.000 3.040}} {SL2 m2 6.030 {0.000 3.040}} {BL2 m2 6.950 {0.000 3.040}}}

test cell-3 {matchline in metal3 and word line in metal1 across the cell} -setup scratch -body {
    set pins [dict get [fm::tcam_cell] pins]
    list [lrange [dict get $pins ML] 0 0] [fmt [lrange [dict get $pins ML] 1 end]] \
        [lrange [dict get $pins WL] 0 0] [fmt [lrange [dict get $pins WL] 1 end]]
} -result {m3 {0.000 0.875 7.230 1.205} m1 {0.000 0.440 7.230 0.670}}

test cell-refuse-1 {the stacks share the row with the latches} -setup scratch -body {
    fm::tcam_cell -sl_w 0.84 -d_w 0.84
} -returnCodes error -result {fm::tcam_cell: sl_w (0.84) and pd_w (0.42) must be equal, because the stacks and latches share the nfet row}

test cell-refuse-2 {a size out of range is refused by the part that draws it} -setup scratch -body {
    fm::tcam_cell -pg_l 0.14
} -returnCodes error -result {fm::storage_half: pg_l = 0.14 um is below the kit's minimum of 0.15 um}

# JUMPERS
test jumper-1 {a jumper covers the same span drawn either way} -setup scratch -body {
    fm::place 0 0 0 0
    fm::m1_jumper 1.0 3.0 1.0 0
    set forward [extent]
    scratch
    fm::place 0 0 0 0
    fm::m1_jumper 3.0 1.0 1.0 0
    list $forward [extent]
} -result {{0.855 0.885 3.145 1.115} {0.855 0.885 3.145 1.115}}

cleanupTests
