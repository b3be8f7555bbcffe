# The ring is painted in the caller's frame (fm::place) and is not placed
# itself, so that it can surround a device drawn in the same frame.

namespace eval fm {
    # kit rules that only the ring needs, and the ring's own upper limits
    variable ring_rule
    array set ring_rule {
        licon_space     0.17
        mcon_space      0.19
        nwell_nsd       0.18
        nwell_space     1.27
        width_max       2.0
        space_max       10.0
        pitch_max       5.0
    }

    proc ring_limit {name} {
        variable ring_rule
        return $ring_rule($name)
    }

    proc check_span {caller name value min max grid} {
        check_number $caller $name $value
        if {$value < $min - 1e-9} {
            error "$caller: $name = $value um is below the kit's minimum of $min um"
        }
        if {$value > $max + 1e-9} {
            error "$caller: $name = $value um is above the ring's limit of $max um"
        }
        if {![on_grid $value $grid]} {
            error "$caller: $name = $value um is off the $grid um grid"
        }
    }

    # metal1 is widened over a narrow ring to enclose its mcons
    proc ring_m1_width {width} {
        return [expr {max($width, [rule mcon] + 2 * [rule m1_mcon])}]
    }

    # width of the n-well band round a ring whose well is left open inside
    proc ring_well_band {width} {
        return [expr {max($width + 2 * [ring_limit nwell_nsd], [rule nwell_w])}]
    }

    # An open n-well band reaches past the tap into the ring, so the space
    # to the box grows by that reach plus the kit's n-well to n-diffusion
    # spacing, because the inside of such a ring is substrate.
    proc ring_space_min {type width well} {
        if {$type eq "n" && !$well} {
            set reach [expr {[ring_well_band $width] - [ring_limit nwell_nsd] - $width}]
            return [expr {max([rule diff_space], $reach + [rule nwell_ndiff])}]
        }
        return [rule diff_space]
    }

    # distance from the inside box to the outer edge of everything the ring paints
    proc ring_margin {type width space {metal m1}} {
        set outside 0.0
        if {$type eq "n"} {
            set outside [ring_limit nwell_nsd]
        } elseif {$metal eq "m1"} {
            set outside [expr {([ring_m1_width $width] - $width) / 2.0}]
        }
        return [expr {$space + $width + $outside}]
    }

    # contact centres along one side, as many as fit at the pitch and
    # centred on the span
    proc ring_run {start end pitch} {
        set length [expr {$end - $start}]
        if {$length < -1e-9} {
            return {}
        }
        set count [expr {int(floor($length / $pitch + 1e-9)) + 1}]
        set grid [rule grid]
        set offset [expr {floor(($length - ($count - 1) * $pitch) / 2.0 / $grid + 1e-6) * $grid}]
        set centres {}
        for {set i 0} {$i < $count} {incr i} {
            lappend centres [expr {$start + $offset + $i * $pitch}]
        }
        return $centres
    }

    proc guard_ring {args} {
        set caller fm::guard_ring
        set opt [options $caller [dict create box "" type "" \
            width 0.29 space "" contacts fill metal m1 well 0] $args]
        dict with opt {}

        # CHECKS
        foreach name {box type} {
            if {[set $name] eq ""} {
                error "$caller: $name is missing"
            }
        }
        if {$type ni {p n}} {
            error "$caller: type = '$type' must be p or n"
        }
        if {[llength $box] != 4} {
            error "$caller: box = '$box' is not four numbers x1 y1 x2 y2"
        }
        foreach value $box {
            if {![string is double -strict $value]} {
                error "$caller: box = '$box' is not four numbers x1 y1 x2 y2"
            }
            if {![on_grid $value]} {
                error "$caller: box = '$box' is off the [rule grid] um grid"
            }
        }
        lassign $box bx1 by1 bx2 by2
        if {$bx2 < $bx1} {
            error "$caller: box = '$box' has x2 below x1"
        }
        if {$by2 < $by1} {
            error "$caller: box = '$box' has y2 below y1"
        }
        if {$metal ni {li m1}} {
            error "$caller: metal = '$metal' must be li or m1"
        }
        check_flag $caller well $well
        if {$well && $type eq "p"} {
            error "$caller: well = 1 needs -type n, because only an n ring sits in a well"
        }
        check_span $caller width $width [rule licon] [ring_limit width_max] [rule size_grid]
        set space_min [expr {round([ring_space_min $type $width $well] / [rule grid]) * [rule grid]}]
        if {$space eq ""} {
            set space $space_min
        }
        check_span $caller space $space $space_min [ring_limit space_max] [rule grid]
        set pitch_min [expr {$metal eq "m1"
            ? [rule mcon] + [ring_limit mcon_space]
            : [rule licon] + [ring_limit licon_space]}]
        if {$contacts eq "fill"} {
            set pitch $pitch_min
        } else {
            check_span $caller contacts $contacts $pitch_min [ring_limit pitch_max] [rule grid]
            set pitch $contacts
        }

        # OUTLINE
        set x1 [expr {$bx1 - $space - $width}]
        set y1 [expr {$by1 - $space - $width}]
        set x2 [expr {$bx2 + $space + $width}]
        set y2 [expr {$by2 + $space + $width}]
        set ix1 [expr {$bx1 - $space}]
        set iy1 [expr {$by1 - $space}]
        set ix2 [expr {$bx2 + $space}]
        set iy2 [expr {$by2 + $space}]
        set sides [dict create \
            bottom [list $x1 $y1 $x2 $iy1] top [list $x1 $iy2 $x2 $y2] \
            left [list $x1 $y1 $ix1 $y2] right [list $ix2 $y1 $x2 $y2]]

        # a well that stays open inside needs the kit's well width round the
        # ring and the kit's well spacing across the opening
        if {$type eq "n"} {
            set enclosure [ring_limit nwell_nsd]
            set well_box [list [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] \
                [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]]
            set band [ring_well_band $width]
            lassign $well_box wx1 wy1 wx2 wy2
            set opening [list [expr {$wx1 + $band}] [expr {$wy1 + $band}] \
                [expr {$wx2 - $band}] [expr {$wy2 - $band}]]
            lassign $opening ox1 oy1 ox2 oy2
            set narrow [expr {min($ox2 - $ox1, $oy2 - $oy1)}]
            if {!$well && $narrow < [ring_limit nwell_space] - 1e-9} {
                error [format "%s: the n-well opening inside the ring is %.3f um across, below the kit's n-well spacing of %s um; use -well 1 or a larger box" \
                    $caller $narrow [ring_limit nwell_space]]
            }
        }

        # TAP AND STRAPS
        set tap [expr {$type eq "p" ? "psd" : "nsd"}]
        set cut [expr {$type eq "p" ? "psc" : "nsc"}]
        set overhang [expr {([ring_m1_width $width] - $width) / 2.0}]
        dict for {side rect} $sides {
            rect $tap {*}$rect
            rect li {*}$rect
            if {$metal eq "m1"} {
                lassign $rect a b c d
                rect m1 [expr {$a - $overhang}] [expr {$b - $overhang}] \
                    [expr {$c + $overhang}] [expr {$d + $overhang}]
            }
        }

        # CONTACTS
        # the end contacts of the top and bottom runs keep the kit's tap
        # enclosure from the outer corner, and the side runs keep the
        # smallest pitch from them
        set half [expr {$width / 2.0}]
        set end [expr {[rule licon] / 2.0 + [rule tap_licon_end]}]
        set points {}
        foreach x [ring_run [expr {$x1 + $end}] [expr {$x2 - $end}] $pitch] {
            lappend points $x [expr {$y1 + $half}] $x [expr {$y2 - $half}]
        }
        foreach y [ring_run [expr {$y1 + $half + $pitch_min}] [expr {$y2 - $half - $pitch_min}] $pitch] {
            lappend points [expr {$x1 + $half}] $y [expr {$x2 - $half}] $y
        }
        foreach {x y} $points {
            cut $cut $x $y [rule licon]
            if {$metal eq "m1"} {
                cut mcon $x $y [rule mcon]
            }
        }

        # WELL
        if {$type eq "n"} {
            if {$well} {
                rect nwell {*}$well_box
            } else {
                rect nwell $wx1 $wy1 $wx2 $oy1
                rect nwell $wx1 $oy2 $wx2 $wy2
                rect nwell $wx1 $wy1 $ox1 $wy2
                rect nwell $ox2 $wy1 $wx2 $wy2
            }
        }

        # RESULT
        # sides are named where they land, which a mirrored frame changes
        set mapped [dict create]
        dict for {side rect} $sides {
            lassign $rect a b c d
            if {$metal eq "m1"} {
                set rect [list [expr {$a - $overhang}] [expr {$b - $overhang}] \
                    [expr {$c + $overhang}] [expr {$d + $overhang}]]
            }
            dict set mapped $side [map_rect {*}$rect]
        }
        set pins [dict create]
        foreach {low high index} {bottom top 1 left right 0} {
            set first [dict get $mapped $low]
            set second [dict get $mapped $high]
            if {[lindex $first $index] > [lindex $second $index]} {
                lassign [list $first $second] second first
            }
            dict set pins $low [list $metal {*}$first]
            dict set pins $high [list $metal {*}$second]
        }
        dict set pins inside [map_rect {*}$box]
        set margin [ring_margin $type $width $space $metal]
        set bbox [map_rect [expr {$bx1 - $margin}] [expr {$by1 - $margin}] \
            [expr {$bx2 + $margin}] [expr {$by2 + $margin}]]
        set ring [list $type {*}[map_rect $x1 $y1 $x2 $y2] $width]
        return [dict create bbox $bbox pins $pins ring $ring]
    }
}
