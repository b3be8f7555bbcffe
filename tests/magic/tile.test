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

# box and orientation of a placed instance
proc use_box {use} {
    select cell $use
    set box [box values]
    select clear
    lmap value $box { format %.3f [expr {$value / 200.0}] }
}

proc use_orientation {use} {
    select cell $use
    set orientation [instance orientation]
    select clear
    return $orientation
}

# SCRATCH CELLS
# fm::tile reads the cells it places from Magic's search path, so the tap
# strip and both cells are drawn and saved in a folder of this file's own.
# The search path and fm::built are put back at the end.
set tile_dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fm_tile_[pid]]
set tile_search [path search]
set tile_built [array get fm::built]
file mkdir $tile_dir
addpath $tile_dir

set tile_build_error ""
if {[catch {
    fm::new_cell fm_tap_strip
    set fm::built(fm_tap_strip) [fm::tap_strip]
    fm::save_cell fm_tap_strip $tile_dir
    fm::new_cell fm_tcam_cell
    set fm::built(fm_tcam_cell) [fm::tcam_cell]
    fm::save_cell fm_tcam_cell $tile_dir
    fm::new_cell fm_tcam_dummy
    set fm::built(fm_tcam_dummy) [fm::tcam_cell -dummy 1]
    fm::save_cell fm_tcam_dummy $tile_dir
} message]} {
    set tile_build_error $message
}

set tile_count 0
proc tile_scratch {} {
    fm::new_cell tile_[incr ::tile_count]
}

test tile-0 {the cells to tile are saved on the search path} -body {
    list $::tile_build_error [lmap cell {fm_tap_strip fm_tcam_cell fm_tcam_dummy} {
        file exists [file join $::tile_dir $cell.mag]
    }]
} -result {{} {1 1 1}}

# SMALL ARRAY
# 2 rows x 3 columns, taps every 2, a dummy row each side. Strips at columns
# 0 and 2 and at the end, so width = 3 * 0.86 + 3 * 7.23 = 24.27; height =
# (2 + 2) * 3.04 = 12.16.
proc small_array {} {
    tile_scratch
    set ::small [fm::tile -cell fm_tcam_cell -rows 2 -columns 3 -taps 2 -dummies 1]
}

test tile-1 {box of a 2 x 3 array worked by hand, and Magic's extent agrees} -setup small_array -body {
    list [fmt [dict get $::small bbox]] [extent] [llength [dict get $::small rows]] \
        [llength [dict get $::small columns]]
} -result {{0.000 0.000 24.270 12.160} {0.000 0.000 24.270 12.160} 2 3}

# group of 2 cells: 2 * 7.23 / 2 + 0.385 (p-tap contact 0.385 um in from the strip edge)
test tile-2 {the array's own latch-up bound} -setup small_array -body {
    format %.3f [dict get $::small farthest]
} -result 7.615

# Row k of the stack, dummies counted, is mirrored when k is odd, so real
# row 0 (k = 1) is mirrored and real row 1 (k = 2) is not. WL is 0.44 to
# 0.67 and ML 0.875 to 1.205 in the cell. Row 0 spans 3.04 to 6.08: WL at
# 6.08 - 0.67 = 5.41 to 6.08 - 0.44 = 5.64, ML at 4.875 to 5.205. Row 1
# spans 6.08 to 9.12: WL at 6.52 to 6.75, ML at 6.955 to 7.285.
test tile-3 {word line and matchline of both real rows, the first mirrored} -setup small_array -body {
    lmap row [dict get $::small rows] {
        list [fmt [list [dict get $row bottom] [dict get $row top]]] [dict get $row flip] \
            [lindex [dict get $row WL] 0] [fmt [lrange [dict get $row WL] 1 end]] \
            [lindex [dict get $row ML] 0] [fmt [lrange [dict get $row ML] 1 end]]
    }
} -result {{{3.040 6.080} 1 m1 {0.000 5.410 24.270 5.640} m3 {0.000 4.875 24.270 5.205}} {{6.080 9.120} 0 m1 {0.000 6.520 24.270 6.750} m3 {0.000 6.955 24.270 7.285}}}

test tile-4 {real rows are placed where the row records say} -setup small_array -body {
    list [use_box xr0c1] [use_orientation xr0c1] [use_box xr1c1] [use_orientation xr1c1]
} -result {{8.090 3.040 15.320 6.080} 180h {8.090 6.080 15.320 9.120} 0}

test tile-5 {dummy rows at the bottom and top} -setup small_array -body {
    list [lmap row [dict get $::small dummy_rows] { list {*}[fmt [lrange $row 0 1]] [lindex $row 2] }] \
        [use_box xd0c0] [use_box xd3c2]
} -result {{{0.000 3.040 0} {9.120 12.160 1}} {0.860 0.000 8.090 3.040} {16.180 9.120 23.410 12.160}}

# column 1 starts at 0.86 + 7.23 = 8.09, so BL1 (0.21 to 0.35 in the cell) runs 8.30 to 8.44
test tile-6 {column wires follow the cell's own pins over the full height} -setup small_array -body {
    set column [lindex [dict get $::small columns] 1]
    set offsets {}
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lassign [dict get $column $name] layer x1 y1 x2 y2
        lassign [dict get $fm::built(fm_tcam_cell) pins $name] cell_layer cx1 cy1 cx2 cy2
        lappend offsets [list [expr {$layer eq $cell_layer}] \
            {*}[fmt [list [expr {$x1 - $cx1}] [expr {$x2 - $cx2}] $y1 $y2]]]
    }
    list [fmt [dict get $column x]] [fmt [lrange [dict get $column BL1] 1 end]] [lsort -unique $offsets]
} -result {8.090 {8.300 0.000 8.440 12.160} {{1 8.090 8.090 0.000 12.160}}}

# strips at x = 0, 0.86 + 2 * 7.23 = 15.32 and 15.32 + 0.86 + 7.23 = 23.41, in all four rows
test tile-7 {strip records sit where the strips were placed} -setup small_array -body {
    set strips [dict get $::small strips]
    set misplaced {}
    foreach record $strips {
        lassign $record kind name x1 y1 x2 y2
        if {[fmt [list $x1 $y1 $x2 $y2]] ne [use_box $name]} {
            lappend misplaced $name
        }
    }
    list [llength $strips] [lsort -unique [lmap record $strips { format %.3f [lindex $record 2] }]] \
        [lsort -unique [lmap record $strips { lindex $record 0 }]] $misplaced
} -result {12 {0.000 15.320 23.410} strip {}}

test tile-8 {strips in mirrored rows are mirrored with them} -setup small_array -body {
    lmap use {s0_0 s1_0 s2_1 s3_2} { use_orientation $use }
} -result {0 180h 0 180h}

# LATCH-UP DISTANCE
# 4 * 7.23 / 2 + 0.385 = 14.845 is inside 15 um; 5 * 7.23 / 2 + 0.385 = 18.46 is not
test tile-latchup-1 {taps every 4 columns is the widest the kit allows} -setup tile_scratch -body {
    format %.3f [dict get [fm::tile -cell fm_tcam_cell -rows 1 -columns 5 -taps 4] farthest]
} -result 14.845

test tile-latchup-2 {taps every 5 columns is refused} -setup tile_scratch -body {
    fm::tile -cell fm_tcam_cell -rows 1 -columns 5 -taps 5
} -returnCodes error -result {fm::tile: taps = 5 puts a diffusion 18.460 um from a tap, beyond the kit's latch-up distance of 15.0 um}

# 3 * 7.23 / 2 + 0.385
test tile-latchup-3 {a tap pitch wider than the array is bounded by the array} -setup tile_scratch -body {
    format %.3f [dict get [fm::tile -cell fm_tcam_cell -rows 1 -columns 3 -taps 5] farthest]
} -result 11.230

# REFUSALS
foreach {number arguments message} {
    1 {-rows 0} {rows = '0' must be a whole number of at least 1}
    2 {-columns 0} {columns = '0' must be a whole number of at least 1}
    3 {-dummies 0} {dummies = '0' must be a whole number of at least 1}
    4 {-columns three} {columns = 'three' must be a whole number of at least 1}
    5 {-rows 1.5} {rows = '1.5' must be a whole number of at least 1}
    6 {-cell nocell} {unknown cell 'nocell'; its script has not built it}
    7 {-dummy_cell nocell} {unknown cell 'nocell'; its script has not built it}
    8 {-origin {1 x}} {origin = '1 x' is not an x y pair}
    9 {-gap 1} {unknown option -gap (known: origin, cell, dummy_cell, strip, rows, columns, taps, dummies)}
} {
    test tile-refuse-$number "tile refuses $arguments" -setup tile_scratch -body {
        fm::tile -cell fm_tcam_cell -rows 2 -columns 3 -taps 2 {*}$arguments
    } -returnCodes error -result "fm::tile: $message"
}

test tile-refuse-10 {a cell built but not saved is refused} -setup tile_scratch -body {
    set fm::built(tile_unsaved) $fm::built(fm_tcam_cell)
    fm::tile -cell tile_unsaved -rows 1 -columns 1 -taps 1
} -cleanup {
    unset -nocomplain fm::built(tile_unsaved)
} -returnCodes error -result {fm::tile: cell 'tile_unsaved' is not saved on Magic's search path}

test tile-refuse-11 {a cell without the array's wires is refused} -setup tile_scratch -body {
    fm::tile -cell fm_tap_strip -dummy_cell fm_tap_strip -rows 1 -columns 1 -taps 1
} -returnCodes error -result {fm::tile: cell fm_tap_strip records no WL pin}

test tile-refuse-12 {a refused array places nothing} -setup tile_scratch -body {
    set cell tile_$::tile_count
    foreach arguments {{-taps 5} {-dummies 0} {-cell fm_tap_strip -dummy_cell fm_tap_strip}} {
        catch {fm::tile -cell fm_tcam_cell -rows 1 -columns 5 -taps 4 {*}$arguments}
    }
    cellname list children $cell
} -result {}

# CLEAN UP
# Saving renames a cell after its full path, and fm::tile then reads a second
# copy back by its bare name, so both are deleted, arrays first.
load
foreach cell [cellname list allcells] {
    if {[regexp {^tile_\d+$} $cell] || [string match $tile_dir/* $cell]} {
        cellname delete $cell
    }
}
foreach cell {fm_tap_strip fm_tcam_cell fm_tcam_dummy} {
    if {$cell in [cellname list allcells]} {
        cellname delete $cell
    }
}
path search $tile_search
array unset fm::built
array set fm::built $tile_built
file delete -force $tile_dir
cleanupTests
