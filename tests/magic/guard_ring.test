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

# every test draws in a cell of its own, which is saved at most once
set ring_count 0
proc ring_scratch {} {
    set ::ring_cell ring_[incr ::ring_count]
    fm::new_cell $::ring_cell
    fm::place 0 0 0 0
}

set ring_dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fm_guard_ring_[pid]]
file mkdir $ring_dir

# Magic keeps no area figure, so the cell is saved and its tiles are read
# back from the .mag, where the tiles of one layer never overlap. Saving a
# cell again after new paint makes Magic complain about its timestamp.
proc mag_rects {layers} {
    set file [file join $::ring_dir $::ring_cell.mag]
    if {![file exists $file]} {
        cellname filepath $::ring_cell $::ring_dir
        save
    }
    set unit 0.01
    set layer ""
    set rects {}
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale 1 2} $line]} {
            set unit 0.005
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $channel
    return $rects
}

# area of the layers inside a rectangle, in um2
proc area_in {layers rect} {
    lassign $rect x1 y1 x2 y2
    set area 0.0
    foreach tile [mag_rects $layers] {
        lassign $tile a b c d
        set width [expr {min($c, $x2) - max($a, $x1)}]
        set height [expr {min($d, $y2) - max($b, $y1)}]
        if {$width > 0 && $height > 0} {
            set area [expr {$area + $width * $height}]
        }
    }
    format %.4f $area
}

proc rect_area {rect} {
    lassign $rect x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}

proc ring_area {outer inner} {
    format %.4f [expr {[rect_area $outer] - [rect_area $inner]}]
}

proc grow {rect by} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

set p_tap {psubdiff psubdiffcont}
set n_tap {nsubdiff nsubdiffcont}
set metal1 {metal1 viali}

# BOUNDING BOX
# p ring of 0.29 um at 0.27 um from a 1 um box: 0.56 um all round
test ring-1 {p ring: box and painted extent, worked by hand} -setup ring_scratch -body {
    set ring [fm::guard_ring -box {0 0 1 1} -type p]
    list [fmt [dict get $ring bbox]] [extent]
} -result {{-0.560 -0.560 1.560 1.560} {-0.560 -0.560 1.560 1.560}}

# n ring: the well adds the kit's 0.18 um round the tap, 0.74 um in all
test ring-2 {n ring: the well sets the box} -setup ring_scratch -body {
    set ring [fm::guard_ring -box {0 0 1 1} -type n -well 1]
    list [fmt [dict get $ring bbox]] [extent]
} -result {{-0.740 -0.740 1.740 1.740} {-0.740 -0.740 1.740 1.740}}

# a 0.17 um ring takes 0.23 um of metal1 over its mcons, 0.03 um each side
test ring-3 {narrow ring: metal1 is wider than the tap} -setup ring_scratch -body {
    set metal [fm::guard_ring -box {0 0 1 2} -type p -width 0.17]
    set metal_extent [extent]
    ring_scratch
    set li [fm::guard_ring -box {0 0 1 2} -type p -width 0.17 -metal li]
    list [fmt [dict get $metal bbox]] $metal_extent [fmt [dict get $li bbox]] [extent]
} -result {{-0.470 -0.470 1.470 2.470} {-0.470 -0.470 1.470 2.470} {-0.440 -0.440 1.440 2.440} {-0.440 -0.440 1.440 2.440}}

test ring-4 {wider ring and space} -setup ring_scratch -body {
    set ring [fm::guard_ring -box {1 2 3 3} -type p -width 0.5 -space 0.4]
    list [fmt [dict get $ring bbox]] [extent]
} -result {{0.100 1.100 3.900 3.900} {0.100 1.100 3.900 3.900}}

test ring-5 {mirrored frame: box, inside and sides land where mirrored} -setup ring_scratch -body {
    fm::place 5 1 4 1
    set ring [fm::guard_ring -box {0 0 1 1} -type p]
    set pins [dict get $ring pins]
    list [fmt [dict get $ring bbox]] [extent] [fmt [dict get $pins inside]] \
        [fmt [lrange [dict get $pins left] 1 end]] [fmt [lrange [dict get $pins right] 1 end]]
} -result {{7.440 0.440 9.560 2.560} {7.440 0.440 9.560 2.560} {8.000 1.000 9.000 2.000} {7.440 0.440 7.730 2.560} {9.270 0.440 9.560 2.560}}

test ring-6 {frame flipped top to bottom: the frame's bottom side is the top pin} -setup ring_scratch -body {
    fm::place 0 0 0 0 5 1
    set ring [fm::guard_ring -box {0 0 1 2} -type p]
    set pins [dict get $ring pins]
    list [fmt [dict get $ring bbox]] [extent] [fmt [lrange [dict get $pins top] 1 end]] \
        [fmt [lrange [dict get $pins bottom] 1 end]]
} -result {{-0.560 2.440 1.560 5.560} {-0.560 2.440 1.560 5.560} {-0.560 5.270 1.560 5.560} {-0.560 2.440 1.560 2.730}}

# CLOSED RING
test ring-closed-1 {p ring: tap and metal1 fill the whole ring and nothing inside it} -setup ring_scratch -body {
    fm::guard_ring -box {0 0 1 1} -type p
    set outer {-0.56 -0.56 1.56 1.56}
    set inner {-0.27 -0.27 1.27 1.27}
    list [expr {[area_in $p_tap $outer] == [ring_area $outer $inner]}] \
        [expr {[area_in $metal1 $outer] == [ring_area $outer $inner]}] \
        [area_in $p_tap $inner] [area_in $metal1 $inner]
} -result {1 1 0.0000 0.0000}

test ring-closed-2 {n ring: closed tap in a solid well} -setup ring_scratch -body {
    fm::guard_ring -box {0 0 2 1} -type n -well 1
    set outer {-0.56 -0.56 2.56 1.56}
    set inner {-0.27 -0.27 2.27 1.27}
    list [expr {[area_in $n_tap $outer] == [ring_area $outer $inner]}] \
        [area_in $n_tap $inner] \
        [expr {[area_in nwell [grow $outer 1]] == [format %.4f [rect_area [grow $outer 0.18]]]}]
} -result {1 0.0000 1}

# the open well takes the kit's 0.84 um n-well width, and the ring keeps
# 0.34 um from the box to the well's inner edge, 0.71 um in all
test ring-closed-3 {n ring without -well: the well is a band with an opening} -setup ring_scratch -body {
    set ring [fm::guard_ring -box {0 0 2 2} -type n]
    set well {-1.18 -1.18 3.18 3.18}
    set opening {-0.34 -0.34 2.34 2.34}
    list [fmt [dict get $ring bbox]] [expr {[area_in nwell $well] == [ring_area $well $opening]}] \
        [area_in nwell $opening] [area_in {nsubdiff nsubdiffcont} {-0.71 -0.71 2.71 2.71}]
} -result {{-1.180 -1.180 3.180 3.180} 1 0.0000 0.0000}

# CONTACTS
# 0.36 um pitch: 5 on each 1.71 um top and bottom run, 4 on each 1.11 um side run
test ring-contacts-1 {fill at the mcon pitch} -setup ring_scratch -body {
    fm::guard_ring -box {0 0 1 1} -type p
    list [llength [mag_rects psubdiffcont]] [llength [mag_rects viali]]
} -result {18 18}

# 0.34 um pitch with li only: 6 on each run, 4 on each side, and no mcon
test ring-contacts-2 {fill at the licon pitch with li only} -setup ring_scratch -body {
    fm::guard_ring -box {0 0 1 1} -type p -metal li
    list [llength [mag_rects psubdiffcont]] [llength [mag_rects {viali metal1}]]
} -result {20 0}

test ring-contacts-3 {a set pitch, two on every side} -setup ring_scratch -body {
    fm::guard_ring -box {0 0 1 1} -type n -well 1 -contacts 1.0
    llength [mag_rects nsubdiffcont]
} -result 8

# PINS
test ring-pins-1 {one metal1 rectangle per side, and the inside box} -setup ring_scratch -body {
    set pins [dict get [fm::guard_ring -box {0 0 1 1} -type p] pins]
    lmap side {bottom top left right inside} {
        set rect [dict get $pins $side]
        if {[llength $rect] == 5} {
            list [lindex $rect 0] {*}[fmt [lrange $rect 1 end]]
        } else {
            fmt $rect
        }
    }
} -result {{m1 -0.560 -0.560 1.560 -0.270} {m1 -0.560 1.270 1.560 1.560} {m1 -0.560 -0.560 -0.270 1.560} {m1 1.270 -0.560 1.560 1.560} {0.000 0.000 1.000 1.000}}

test ring-pins-2 {adjacent sides overlap at every corner} -setup ring_scratch -body {
    set pins [dict get [fm::guard_ring -box {0 0 1 1} -type n -well 1 -metal li] pins]
    set corners {}
    foreach {a b} {bottom left bottom right top left top right} {
        lassign [lrange [dict get $pins $a] 1 end] ax1 ay1 ax2 ay2
        lassign [lrange [dict get $pins $b] 1 end] bx1 by1 bx2 by2
        lappend corners [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
    }
    list [lindex [dict get $pins top] 0] $corners
} -result {li {1 1 1 1}}

# REFUSALS
foreach {number arguments message} {
    1 {-width 0.16} {width = 0.16 um is below the kit's minimum of 0.17 um}
    2 {-width 2.01} {width = 2.01 um is above the ring's limit of 2.0 um}
    3 {-width 0.295} {width = 0.295 um is off the 0.01 um grid}
    4 {-width 0.3x} {width = '0.3x' is not a number}
    5 {-width {}} {width is missing}
    6 {-space 0.265} {space = 0.265 um is below the kit's minimum of 0.27 um}
    7 {-space 10.005} {space = 10.005 um is above the ring's limit of 10.0 um}
    8 {-space 0.2725} {space = 0.2725 um is off the 0.005 um grid}
    9 {-contacts 0.355} {contacts = 0.355 um is below the kit's minimum of 0.36 um}
    10 {-contacts 0.335 -metal li} {contacts = 0.335 um is below the kit's minimum of 0.34 um}
    11 {-contacts 5.005} {contacts = 5.005 um is above the ring's limit of 5.0 um}
    12 {-contacts dense} {contacts = 'dense' is not a number}
    13 {-metal m2} {metal = 'm2' must be li or m1}
    14 {-well 2} {well = '2' must be 0 or 1}
    15 {-well 1} {well = 1 needs -type n, because only an n ring sits in a well}
    16 {-gap 1} {unknown option -gap (known: box, type, width, space, contacts, metal, well)}
    17 {-width} {option -width has no value}
} {
    test ring-refuse-$number "guard_ring refuses $arguments" -setup ring_scratch -body {
        fm::guard_ring -box {0 0 1 1} -type p {*}$arguments
    } -returnCodes error -result "fm::guard_ring: $message"
}

foreach {number arguments message} {
    1 {-box {0 0 1 1} -type x} {type = 'x' must be p or n}
    2 {-box {0 0 1 1}} {type is missing}
    3 {-type p} {box is missing}
    4 {-box {} -type p} {box is missing}
    5 {-box {a b c d} -type p} {box = 'a b c d' is not four numbers x1 y1 x2 y2}
    6 {-box {0 0 1} -type p} {box = '0 0 1' is not four numbers x1 y1 x2 y2}
    7 {-box {0 0 1.0025 1} -type p} {box = '0 0 1.0025 1' is off the 0.005 um grid}
    8 {-box {2 0 1 1} -type p} {box = '2 0 1 1' has x2 below x1}
    9 {-box {0 2 1 1} -type p} {box = '0 2 1 1' has y2 below y1}
    10 {-box {0 0 0.585 0.585} -type n} {the n-well opening inside the ring is 1.265 um across, below the kit's n-well spacing of 1.27 um; use -well 1 or a larger box}
    11 {-box {0 0 2 2} -type n -space 0.705} {space = 0.705 um is below the kit's minimum of 0.71 um}
    12 {-box {0 0 2 2} -type n -width 0.5 -space 0.515} {space = 0.515 um is below the kit's minimum of 0.52 um}
} {
    test ring-refuse-box-$number "guard_ring refuses $arguments" -setup ring_scratch -body {
        fm::guard_ring {*}$arguments
    } -returnCodes error -result "fm::guard_ring: $message"
}

test ring-refuse-box-13 {the smallest open well is drawn} -setup ring_scratch -body {
    fmt [dict get [fm::guard_ring -box {0 0 0.59 0.59} -type n] bbox]
} -result {-1.180 -1.180 1.770 1.770}

test ring-refuse-box-14 {a refused ring paints nothing} -setup ring_scratch -body {
    catch {fm::guard_ring -box {0 0 0.5 0.5} -type n}
    area_in {nwell nsubdiff nsubdiffcont locali metal1} {-5 -5 5 5}
} -result 0.0000

file delete -force $ring_dir
cleanupTests
