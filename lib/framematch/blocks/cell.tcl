# The 16T NOR TCAM cell: storage half 1 (BL1 side), the compare stacks, and
# storage half 2 mirrored, with the column wires in metal2 and the matchline
# in metal3. Metal1 jumpers carry D1, D2, SL1 and SL2 to the stack gates.
# -dummy 1 draws the edge-row variant: the search-line jumpers stop short of
# the columns, and the word line, matchline and search-line gates go to VSS.
# -replica 1 draws the always-matching cell of the replica words: both data
# gates and storage nodes and the word line go to VSS, and the rest is drawn
# as in a data cell.

namespace eval fm {
    proc tcam_cell {args} {
        variable size
        set caller fm::tcam_cell
        set opt [options $caller [dict create origin {0 0} \
            pu_w $size(latch_pu_w) pu_l $size(latch_pu_l) \
            pd_w $size(latch_pd_w) pd_l $size(latch_pd_l) \
            pg_w $size(latch_pg_w) pg_l $size(latch_pg_l) \
            sl_w $size(stack_sl_w) sl_l $size(stack_sl_l) \
            d_w $size(stack_d_w) d_l $size(stack_d_l) dummy 0 replica 0] $args]
        dict with opt {}
        check_point $caller origin $origin
        check_flag $caller dummy $dummy
        check_flag $caller replica $replica
        if {$dummy && $replica} {
            error "$caller: dummy and replica exclude each other; a dummy's matchline is tied to VSS"
        }
        if {abs($sl_w - $pd_w) > 1e-9} {
            error "$caller: sl_w ($sl_w) and pd_w ($pd_w) must be equal, because the stacks and latches share the nfet row"
        }
        lassign $origin x0 y0
        set devices [list pu_w $pu_w pu_l $pu_l pd_w $pd_w pd_l $pd_l pg_w $pg_w pg_l $pg_l]
        set plan [row_plan $pd_w $pu_w]

        set half1 [storage_half -origin $origin {*}$devices]
        set x1 [lindex [dict get $half1 bbox] 2]
        set stack [compare_stack -origin [list $x1 $y0] -sl_w $sl_w -sl_l $sl_l -d_w $d_w -d_l $d_l -pu_w $pu_w]
        set x2 [lindex [dict get $stack bbox] 2]
        set half2 [storage_half -origin [list $x2 $y0] -flip 1 {*}$devices -bl_level [dict get $plan level_s1]]
        set x3 [lindex [dict get $half2 bbox] 2]
        set height [dict get $plan height]

        # everything below is drawn in cell coordinates
        place $x0 $y0 [expr {$x3 - $x0}] 0
        set p1 [dict get $half1 pins]
        set ps [dict get $stack pins]
        set p2 [dict get $half2 pins]

        # MATCHLINE
        set ml_y [dict get $plan ml_y]
        rect m3 0 [expr {$ml_y - 0.165}] [expr {$x3 - $x0}] [expr {$ml_y + 0.165}]

        # COLUMN WIRES
        set columns [concat [dict get $p1 columns] [lreverse [dict get $p2 columns]]]
        set names {BL1 SL1 BL1B BL2B SL2 BL2}
        set pins [dict create]
        foreach name $names x $columns {
            set x [expr {$x - $x0}]
            rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
            dict set pins $name [list m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height]
        }

        # DATA JUMPERS
        set level_d [dict get $plan level_d]
        foreach {node gate} {D1 D1 D2 D2} part [list $p1 $p2] {
            set from [expr {[lindex [dict get $part D] 0] - $x0}]
            set to [expr {[lindex [dict get $ps $gate] 0] - $x0}]
            m1_jumper $from $to $level_d 0
            cut mcon $from $level_d 0.17
        }

        # SEARCH-LINE JUMPERS
        foreach name {SL1 SL2} level {level_s1 level_s2} {
            set y [dict get $plan $level]
            set from [expr {[lindex $columns [lsearch $names $name]] - $x0}]
            set to [expr {[lindex [dict get $ps $name] 0] - $x0}]
            m1_jumper $from $to $y 1
            if {!$dummy} {
                cut via1 $from $y 0.26
                rect m2 [expr {$from - 0.13}] [expr {$y - 0.16}] [expr {$from + 0.13}] [expr {$y + 0.16}]
            }
        }

        # DUMMY TIES
        # The matchline contact is strapped in li under the word line to the
        # VSS rail, and a metal1 riser joins both search-line jumpers to the
        # matchline pad above it.
        if {$dummy} {
            lassign [dict get $ps ML] mx1 my1 mx2 my2
            set ml [expr {($mx1 + $mx2) / 2.0 - $x0}]
            set yc [expr {($my1 + $my2) / 2.0 - $y0}]
            rail_tap $ml $yc $plan VSS
            rect m1 [expr {$ml - 0.07}] $yc [expr {$ml + 0.07}] [dict get $plan level_s2]
        }

        # REPLICA TIES
        # The li of each outer stack contact, on VSS, rises to the pad of the
        # data gate beside it, so that the data jumpers hold D1 and D2 at VSS.
        # The contacts stand 0.14 um outside the data gates.
        if {$replica} {
            set yc [expr {([dict get $plan yn0] + [dict get $plan yn1]) / 2.0}]
            set reach [expr {$d_l / 2.0 + 0.14}]
            foreach gate {D1 D2} side {-1 1} {
                set x [expr {[lindex [dict get $ps $gate] 0] - $x0 + $side * $reach}]
                rect li [expr {$x - 0.085}] $yc [expr {$x + 0.085}] [expr {$level_d + 0.085}]
            }
        }

        # WORD-LINE TIE
        # a metal1 bridge from the VSS rail to the word line
        if {$dummy || $replica} {
            lassign [dict get $ps ML] mx1 my1 mx2 my2
            set ml [expr {($mx1 + $mx2) / 2.0 - $x0}]
            rect m1 [expr {$ml - 0.16}] [dict get $plan rail] [expr {$ml + 0.16}] [dict get $plan wl_bottom]
        }

        set width [expr {$x3 - $x0}]
        if {!$replica} {
            dict set pins WL [list m1 0 [dict get $plan wl_bottom] $width [dict get $plan wl_top]]
        }
        dict set pins ML [list m3 0 [expr {$ml_y - 0.165}] $width [expr {$ml_y + 0.165}]]
        dict set pins VSS [list m1 0 0 $width [dict get $plan rail]]
        dict set pins VDD [list m1 0 [expr {$height - [dict get $plan rail]}] $width $height]
        dict set pins VPB [list nwell 0 [dict get $plan nwell] $width $height]
        return [dict create bbox [list $x0 $y0 $x3 [expr {$y0 + $height}]] pins $pins plan $plan]
    }
}
