# The two compare stacks of one cell in one nfet row:
#   VSS | D1 | NB | SL2 | ML | SL1 | NA | D2 | VSS
# The search-line devices share the matchline contact, which is stacked up to
# the metal3 matchline. Gate contacts sit on the jumper levels of the row plan.

namespace eval fm {
    proc compare_stack {args} {
        variable size
        set caller fm::compare_stack
        set opt [options $caller [dict create origin {0 0} \
            sl_w $size(stack_sl_w) sl_l $size(stack_sl_l) \
            d_w $size(stack_d_w) d_l $size(stack_d_l) \
            pu_w $size(latch_pu_w)] $args]
        dict with opt {}
        foreach name {sl_w d_w pu_w} { check_width $caller $name [set $name] }
        foreach name {sl_l d_l} { check_length $caller $name [set $name] }
        check_point $caller origin $origin
        if {abs($sl_w - $d_w) > 1e-9} {
            error "$caller: sl_w ($sl_w) and d_w ($d_w) must be equal, because the stacks share one diffusion row"
        }

        set plan [row_plan $sl_w $pu_w]
        set yn0 [dict get $plan yn0]
        set yn1 [dict get $plan yn1]
        set yc [expr {($yn0 + $yn1) / 2.0}]

        # COLUMNS
        # each poly pad keeps a poly space from the next gate line, and the
        # pads on the SL1 and D levels, which are close in height, keep it
        # sideways too
        set space [rule poly_space]
        set pad_d [expr {max(0.165, $d_l / 2.0)}]
        set pad_sl [expr {max(0.165, $sl_l / 2.0)}]
        set v0 0.28
        set g_d1 [expr {$v0 + 0.14 + $d_l / 2.0}]
        set g_sl2 [expr {$g_d1 + $pad_d + $space + $sl_l / 2.0}]
        set g_sl1 [expr {$g_sl2 + max($pad_sl + $space + $sl_l / 2.0, $sl_l + 0.28)}]
        set g_d2 [expr {$g_sl1 + max($pad_d + $space + $sl_l / 2.0, $pad_sl + $space + $pad_d)}]
        set ml [expr {($g_sl2 + $g_sl1) / 2.0}]
        set v1 [expr {$g_d2 + $d_l / 2.0 + 0.14}]
        set width [up [expr {$v1 + 0.145 + [rule diff_space] / 2.0}]]

        lassign $origin x0 y0
        place $x0 $y0 $width 0
        row_common $width $plan

        # DEVICES
        rect ndiff [expr {$v0 - 0.145}] $yn0 [expr {$v1 + 0.145}] $yn1
        set levels [dict create D1 level_d SL2 level_s2 SL1 level_s1 D2 level_d]
        set gates [list D1 $g_d1 $d_l SL2 $g_sl2 $sl_l SL1 $g_sl1 $sl_l D2 $g_d2 $d_l]
        set pins [dict create]
        foreach {name x l} $gates {
            set level [dict get $plan [dict get $levels $name]]
            set h [expr {$l / 2.0}]
            rect poly [expr {$x - $h}] [expr {$yn0 - [rule poly_endcap]}] [expr {$x + $h}] $level
            gate_contact $x $level 1 1
            dict set pins $name [list [map_x $x] $level]
        }
        foreach x [list $v0 $v1] {
            diff_contact ndc $x $yc
            rail_tap $x $yc $plan VSS
        }
        diff_contact ndc $ml $yc 0

        # MATCHLINE STACK
        rect li [expr {$ml - 0.085}] [expr {$yc - 0.165}] [expr {$ml + 0.085}] [expr {$yc + 0.165}]
        cut mcon $ml $yc 0.17
        rect m1 [expr {$ml - 0.16}] [expr {$yc - 0.16}] [expr {$ml + 0.16}] [expr {$yc + 0.16}]
        cut via1 $ml $yc 0.26
        rect m2 [expr {$ml - 0.185}] [expr {$yc - 0.16}] [expr {$ml + 0.185}] [expr {$yc + 0.16}]
        cut via2 $ml $yc 0.28
        rect m3 0 [expr {$yc - 0.165}] $width [expr {$yc + 0.165}]
        dict set pins ML [map_rect [expr {$ml - 0.165}] [expr {$yc - 0.165}] [expr {$ml + 0.165}] [expr {$yc + 0.165}]]

        set height [dict get $plan height]
        dict set pins VSS [map_rect 0 0 $width [dict get $plan rail]]
        dict set pins VDD [map_rect 0 [expr {$height - [dict get $plan rail]}] $width $height]
        return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] \
            pins $pins plan $plan]
    }
}
