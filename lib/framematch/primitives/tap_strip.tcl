# Tap column for one row pitch: a p-tap under the word line, an n-tap under
# VDD, metal2 straps that tie the rails of every row of the column, and the
# word line and matchline carried across.

namespace eval fm {
    variable tap_strip_width 0.86

    proc tap_strip {args} {
        variable size
        variable tap_strip_width
        set caller fm::tap_strip
        set opt [options $caller [dict create origin {0 0} \
            wn $size(latch_pd_w) wp $size(latch_pu_w) wordline 1 flip 0] $args]
        dict with opt {}
        check_width $caller wn $wn
        check_width $caller wp $wp
        check_point $caller origin $origin
        check_flag $caller wordline $wordline
        check_flag $caller flip $flip

        set plan [row_plan $wn $wp]
        set height [dict get $plan height]
        set width $tap_strip_width
        lassign $origin x0 y0
        # -flip 1 mirrors the strip top to bottom, for a mirrored row
        place $x0 $y0 $width 0 $height $flip
        row_common $width $plan $wordline
        set ml_y [dict get $plan ml_y]
        rect m3 0 [expr {$ml_y - 0.165}] $width [expr {$ml_y + 0.165}]

        # P-TAP
        set xp 0.47
        set yp [dict get $plan wl_mid]
        rect psd [expr {$xp - 0.205}] [expr {$yp - 0.205}] [expr {$xp + 0.205}] [expr {$yp + 0.205}]
        cut psc $xp $yp 0.17
        rect li [expr {$xp - 0.085}] 0.095 [expr {$xp + 0.085}] [expr {$yp + 0.165}]
        cut mcon $xp 0.18 0.17

        # N-TAP
        set xn 0.43
        set yq [expr {$height - 0.515}]
        rect nsd [expr {$xn - 0.205}] [expr {$yq - 0.205}] [expr {$xn + 0.205}] [expr {$yq + 0.205}]
        cut nsc $xn $yq 0.17
        rect li [expr {$xn - 0.085}] [expr {$yq - 0.165}] [expr {$xn + 0.085}] [expr {$height - 0.095}]
        cut mcon $xn [expr {$height - 0.18}] 0.17

        # RAIL STRAPS
        rect m2 0.02 0 0.34 $height
        cut via1 0.18 0.16 0.26
        rect m2 0.52 0 0.84 $height
        cut via1 0.68 [expr {$height - 0.16}] 0.26

        set pins [dict create \
            VSS [map_rect 0 0 $width [dict get $plan rail]] \
            VDD [map_rect 0 [expr {$height - [dict get $plan rail]}] $width $height]]
        set taps [dict create \
            p [map_rect [expr {$xp - 0.085}] [expr {$yp - 0.085}] [expr {$xp + 0.085}] [expr {$yp + 0.085}]] \
            n [map_rect [expr {$xn - 0.085}] [expr {$yq - 0.085}] [expr {$xn + 0.085}] [expr {$yq + 0.085}]]]
        return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] \
            pins $pins plan $plan taps $taps]
    }
}
