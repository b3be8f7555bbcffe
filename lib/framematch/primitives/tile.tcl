# An array of a saved cell in rows and columns, rows mirrored in turn so that
# neighbours share rails, with tap strips between groups of columns and at
# both ends, and rows of a dummy cell at the top and bottom edges.

namespace eval fm {
    proc tile {args} {
        variable built
        set caller fm::tile
        set opt [options $caller [dict create origin {0 0} cell "" dummy_cell fm_tcam_dummy \
            strip fm_tap_strip rows "" columns "" taps "" dummies 1] $args]
        dict with opt {}
        foreach name {rows columns taps dummies} {
            set value [set $name]
            if {![string is integer -strict $value] || $value < 1} {
                error "$caller: $name = '$value' must be a whole number of at least 1"
            }
        }
        check_point $caller origin $origin
        foreach name {cell dummy_cell strip} {
            tile_check_cell $caller [set $name]
        }
        # Look for the row and column wires now, before anything is placed,
        # so that a cell without them leaves no half-drawn array behind.
        foreach name {WL ML BL1 SL1 BL1B BL2B SL2 BL2} {
            if {![dict exists $built($cell) pins $name]} {
                error "$caller: cell $cell records no $name pin"
            }
        }

        # GEOMETRY
        lassign [dict get $built($cell) bbox] cx1 cy1 cx2 cy2
        set cell_width [expr {$cx2 - $cx1}]
        set height [expr {$cy2 - $cy1}]
        lassign [dict get $built($dummy_cell) bbox] dx1 dy1 dx2 dy2
        if {abs($dx2 - $dx1 - $cell_width) > 1e-6 || abs($dy2 - $dy1 - $height) > 1e-6} {
            error "$caller: dummy cell $dummy_cell is not the size of $cell"
        }
        set strip_geometry $built($strip)
        lassign [dict get $strip_geometry bbox] sx1 sy1 sx2 sy2
        set strip_width [expr {$sx2 - $sx1}]
        if {abs($sy2 - $sy1 - $height) > 1e-6} {
            error "$caller: strip $strip is not the height of $cell"
        }

        # LATCH-UP DISTANCE
        # No point of a group lies farther than half the group's width from
        # one of its two strips, and that strip's tap contact sits a little
        # further in from the strip's edge.
        if {![dict exists $strip_geometry taps]} {
            error "$caller: strip $strip records no taps"
        }
        set inset 0.0
        foreach {type contact} [dict get $strip_geometry taps] {
            lassign $contact tx1 ty1 tx2 ty2
            set inset [expr {max($inset, $tx1 - $sx1, $sx2 - $tx2)}]
        }
        set group [expr {min($taps, $columns)}]
        set farthest [expr {$group * $cell_width / 2.0 + $inset}]
        if {$farthest > [rule latchup] + 1e-9} {
            error [format "%s: taps = %d puts a diffusion %.3f um from a tap, beyond the kit's latch-up distance of %s um" \
                $caller $taps $farthest [rule latchup]]
        }

        # COLUMN POSITIONS
        lassign $origin x0 y0
        set strip_xs {}
        set cell_xs {}
        set x $x0
        for {set j 0} {$j < $columns} {incr j} {
            if {$j % $taps == 0} {
                lappend strip_xs $x
                set x [expr {$x + $strip_width}]
            }
            lappend cell_xs $x
            set x [expr {$x + $cell_width}]
        }
        lappend strip_xs $x
        set x_end [expr {$x + $strip_width}]
        set row_count [expr {$rows + 2 * $dummies}]
        set y_end [expr {$y0 + $row_count * $height}]

        # INSTANCES
        set rows_out {}
        set dummy_rows {}
        set strips {}
        for {set k 0} {$k < $row_count} {incr k} {
            set y [expr {$y0 + $k * $height}]
            set flip [expr {$k % 2}]
            set real [expr {$k >= $dummies && $k < $dummies + $rows}]
            set s 0
            foreach x $strip_xs {
                instance $strip s${k}_$s $x $y $flip
                lappend strips [list strip s${k}_$s $x $y [expr {$x + $strip_width}] [expr {$y + $height}]]
                incr s
            }
            for {set j 0} {$j < $columns} {incr j} {
                set x [lindex $cell_xs $j]
                if {$real} {
                    instance $cell xr[expr {$k - $dummies}]c$j $x $y $flip
                } else {
                    instance $dummy_cell xd${k}c$j $x $y $flip
                }
            }
            if {!$real} {
                lappend dummy_rows [list $y [expr {$y + $height}] $flip]
                continue
            }
            set row [dict create bottom $y top [expr {$y + $height}] flip $flip]
            foreach name {WL ML} {
                lassign [dict get $built($cell) pins $name] layer px1 py1 px2 py2
                lassign [tile_row_span $py1 $py2 $cy1 $height $y $flip] bottom top
                dict set row $name [list $layer $x0 $bottom $x_end $top]
            }
            lappend rows_out $row
        }

        # COLUMN WIRES
        set columns_out {}
        foreach x $cell_xs {
            set column [dict create x $x]
            foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
                lassign [dict get $built($cell) pins $name] layer px1 py1 px2 py2
                dict set column $name [list $layer [expr {$x + $px1 - $cx1}] $y0 [expr {$x + $px2 - $cx1}] $y_end]
            }
            lappend columns_out $column
        }

        return [dict create bbox [list $x0 $y0 $x_end $y_end] rows $rows_out dummy_rows $dummy_rows \
            columns $columns_out strips $strips farthest $farthest]
    }

    proc tile_check_cell {caller name} {
        variable built
        if {![info exists built($name)]} {
            error "$caller: unknown cell '$name'; its script has not built it"
        }
        # fm::save_cell renames a cell after its file, so it is looked for
        # on disk, not among the cells in memory
        foreach directory [magic path search] {
            if {[file exists [file join $directory $name.mag]]} { return }
        }
        error "$caller: cell '$name' is not saved on Magic's search path"
    }

    # a cell's y range placed in a row at y, mirrored top to bottom on flip
    proc tile_row_span {y1 y2 cell_y height y flip} {
        set y1 [expr {$y1 - $cell_y}]
        set y2 [expr {$y2 - $cell_y}]
        if {$flip} {
            return [list [expr {$y + $height - $y2}] [expr {$y + $height - $y1}]]
        }
        return [list [expr {$y + $y1}] [expr {$y + $y2}]]
    }

    # PORTS OF A TILED BLOCK
    # A word line and matchline pad over the left strip for every real row
    proc tile_row_ports {tile} {
        variable built
        set x_strip [expr {[lindex [dict get $built(fm_tap_strip) bbox] 2] / 2.0}]
        set r 0
        foreach row [dict get $tile rows] {
            foreach name {WL ML} {
                lassign [dict get $row $name] layer x1 y1 x2 y2
                port_pad $name$r $layer [expr {$x_strip - 0.15}] $y1 [expr {$x_strip + 0.15}] $y2
            }
            incr r
        }
    }

    # the rails' ports, the saved cell and its floorplan
    proc tile_finish {name tile plan} {
        variable built
        variable out
        set strip_width [lindex [dict get $built(fm_tap_strip) bbox] 2]
        set rail [dict get $plan rail]
        rail_ports [expr {$strip_width + 0.6}] $plan [expr {[dict get $plan height] + $rail}]
        save_cell $name $out
        floorplan_start $name [rule tap_distance]
        floorplan_merge "" [dict get $tile strips] 0 0
        floorplan_write $out
    }
}
