# Row plan shared by every cell of the array: rails at the bottom (VSS) and top
# (VDD) edges, the word line just above VSS, the nfet row, the cross-coupling
# tracks, the pfet row under VDD. Rows are mirrored, so each rail is drawn
# half inside the cell.

namespace eval fm {
    proc row_plan {wn wp} {
        # contacts on a rail keep half their spacing from the cell edge, so
        # the mirrored row's contacts stand clear of them
        set rail 0.30
        set wl_bottom [expr {$rail + [rule m1_space]}]
        set wl_mid [expr {$wl_bottom + 0.115}]
        set wl_top [expr {$wl_bottom + 0.23}]

        # nfet row clears the word-line poly contacts
        set yn0 [expr {$wl_mid + 0.085 + [rule pc_diff]}]
        set yn1 [expr {$yn0 + $wn}]

        # cross-coupling links; poly pads of the two links are kept a poly
        # space apart diagonally, hence the 0.21 between them
        set link1 [expr {$yn1 + [rule pc_diff] - 0.08}]
        set link2 [expr {$link1 + 0.33 + [rule poly_space]}]

        set yp0 [expr {$link2 + 0.08 + 0.17 + [rule pc_pdiff]}]
        set yp1 [expr {$yp0 + $wp}]
        set height [up [expr {$yp1 + [rule poly_endcap] + [rule poly_space] / 2.0}]]
        set nwell [expr {$yp0 - [rule nwell_pdiff] - 0.1}]

        # metal1 jumper levels above the nfet row
        set level_d [expr {$yn1 + [rule pc_diff] + 0.085}]
        set level_s1 [expr {$level_d + 0.115 + [rule m1_space] + 0.16}]
        # 0.48 keeps the stack's poly pads on the two search levels a poly space apart
        set level_s2 [expr {$level_s1 + 0.48}]

        return [dict create rail $rail wl_bottom $wl_bottom wl_mid $wl_mid \
            wl_top $wl_top yn0 $yn0 yn1 $yn1 link1 $link1 link2 $link2 \
            yp0 $yp0 yp1 $yp1 height $height nwell $nwell \
            level_d $level_d level_s1 $level_s1 level_s2 $level_s2 \
            ml_y [expr {$yn0 + $wn / 2.0}]]
    }

    # rails, word line and n-well across a slice of the row
    proc row_common {width plan {with_wl 1}} {
        set height [dict get $plan height]
        set rail [dict get $plan rail]
        rect m1 0 0 $width $rail
        rect m1 0 [expr {$height - $rail}] $width $height
        rect nwell 0 [dict get $plan nwell] $width $height
        if {$with_wl} {
            rect m1 0 [dict get $plan wl_bottom] $width [dict get $plan wl_top]
        }
    }

    # diffusion contact with li strapped to a rail or a level
    proc rail_tap {x yc plan which} {
        set height [dict get $plan height]
        if {$which eq "VSS"} {
            set ym 0.18
        } else {
            set ym [expr {$height - 0.18}]
        }
        set lo [expr {min($ym, $yc) - 0.085}]
        set hi [expr {max($ym, $yc) + 0.085}]
        rect li [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi
        cut mcon $x $ym 0.17
    }
}
