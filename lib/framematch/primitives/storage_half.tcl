# 6T latch of one storage half: access nfets at both ends of the nfet row,
# the two inverters in the middle, the pfet pair above. Drawn with BL on the
# left; -flip 1 mirrors it for the right half of a cell.

namespace eval fm {
    proc storage_half {args} {
        variable size
        set caller fm::storage_half
        set opt [options $caller [dict create origin {0 0} flip 0 \
            pu_w $size(latch_pu_w) pu_l $size(latch_pu_l) \
            pd_w $size(latch_pd_w) pd_l $size(latch_pd_l) \
            pg_w $size(latch_pg_w) pg_l $size(latch_pg_l) bl_level ""] $args]
        dict with opt {}
        foreach name {pu_w pd_w pg_w} { check_width $caller $name [set $name] }
        foreach name {pu_l pd_l pg_l} { check_length $caller $name [set $name] }
        check_point $caller origin $origin
        check_flag $caller flip $flip
        if {abs($pd_w - $pg_w) > 1e-9} {
            error "$caller: pd_w ($pd_w) and pg_w ($pg_w) must be equal, because they share one diffusion row"
        }
        if {abs($pu_l - $pd_l) > 1e-9} {
            error "$caller: pu_l ($pu_l) and pd_l ($pd_l) must be equal, because each inverter has one gate line"
        }

        set plan [row_plan $pd_w $pu_w]
        set L $pd_l
        set yn0 [dict get $plan yn0]
        set yn1 [dict get $plan yn1]
        set yp0 [dict get $plan yp0]
        set yp1 [dict get $plan yp1]
        set height [dict get $plan height]
        set link1 [dict get $plan link1]
        set link2 [dict get $plan link2]
        if {$bl_level eq ""} { set bl_level [dict get $plan level_s2] }
        check_number $caller bl_level $bl_level

        # COLUMNS
        set c0 0.28
        set wl0 [expr {$c0 + 0.14 + $pg_l / 2.0}]
        set c1 [expr {$c0 + 0.28 + $pg_l}]
        set gate_a [expr {$c1 + 0.14 + $L / 2.0}]
        set middle [up [expr {max(0.055, (0.375 - $L) / 2.0)}]]
        set c2 [expr {$c1 + 0.14 + $L + $middle + 0.085}]
        set gate_b [expr {$c2 + 0.085 + $middle + $L / 2.0}]
        set c3 [expr {$gate_b + $L / 2.0 + 0.14}]
        set wl1 [expr {$c3 + 0.14 + $pg_l / 2.0}]
        set c4 [expr {$c3 + 0.28 + $pg_l}]
        set width [up [expr {$c4 + 0.145 + [rule diff_space] / 2.0}]]
        set pad_a [expr {$c1 + 0.34}]
        set pad_b [expr {$c3 - 0.34}]

        lassign $origin x0 y0
        place $x0 $y0 $width $flip
        row_common $width $plan

        # NFET ROW
        rect ndiff [expr {$c0 - 0.145}] $yn0 [expr {$c4 + 0.145}] $yn1
        foreach {x l} [list $wl0 $pg_l $gate_a $L $gate_b $L $wl1 $pg_l] {
            set h [expr {$l / 2.0}]
            set top [expr {$x == $wl0 || $x == $wl1 ? $yn1 + [rule poly_endcap] : $yp1 + [rule poly_endcap]}]
            set bottom [expr {$x == $wl0 || $x == $wl1 ? [dict get $plan wl_mid] : $yn0 - [rule poly_endcap]}]
            rect poly [expr {$x - $h}] $bottom [expr {$x + $h}] $top
        }
        set yc [expr {($yn0 + $yn1) / 2.0}]
        foreach x [list $c0 $c1 $c2 $c3 $c4] {
            diff_contact ndc $x $yc [expr {$x == $c2}]
        }

        # PFET ROW
        rect pdiff [expr {$c1 - 0.145}] $yp0 [expr {$c3 + 0.145}] $yp1
        set yq [expr {($yp0 + $yp1) / 2.0}]
        foreach x [list $c1 $c2 $c3] {
            diff_contact pdc $x $yq [expr {$x == $c2}]
        }

        # SUPPLIES
        rail_tap $c2 $yc $plan VSS
        rail_tap $c2 $yq $plan VDD

        # WORD LINE
        foreach x [list $wl0 $wl1] {
            gate_contact $x [dict get $plan wl_mid]
        }

        # STORAGE NODES AND CROSS-COUPLING
        foreach x [list $c1 $c3] {
            rect li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$yq + 0.165}]
        }
        rect li [expr {$c1 - 0.085}] $link1 [expr {$pad_b + 0.085}] [expr {$link1 + 0.33}]
        gate_contact $pad_b [expr {$link1 + 0.165}] 0
        rect li [expr {$pad_a - 0.085}] $link2 [expr {$c3 + 0.085}] [expr {$link2 + 0.33}]
        gate_contact $pad_a [expr {$link2 + 0.165}] 0

        # BIT LINES
        foreach x [list $c0 $c4] {
            rect li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$bl_level + 0.085}]
            via_stack $x $bl_level
        }

        set pins [dict create]
        dict set pins BL [map_rect [expr {$c0 - 0.13}] [expr {$bl_level - 0.16}] [expr {$c0 + 0.13}] [expr {$bl_level + 0.16}]]
        dict set pins BLB [map_rect [expr {$c4 - 0.13}] [expr {$bl_level - 0.16}] [expr {$c4 + 0.13}] [expr {$bl_level + 0.16}]]
        dict set pins D [list [map_x $c1] [dict get $plan level_d]]
        dict set pins DB [list [map_x $c3] [dict get $plan level_d]]
        dict set pins WL [map_rect 0 [dict get $plan wl_bottom] $width [dict get $plan wl_top]]
        dict set pins VSS [map_rect 0 0 $width [dict get $plan rail]]
        dict set pins VDD [map_rect 0 [expr {$height - [dict get $plan rail]}] $width $height]
        dict set pins columns [list [map_x $c0] [map_x $c2] [map_x $c4]]
        return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] \
            pins $pins plan $plan]
    }
}
