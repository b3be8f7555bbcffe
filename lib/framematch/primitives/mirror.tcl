# Current mirror in one finger row. Fingers share diffusion in pairs around
# each drain contact, so the reference and output legs are whole pairs, and
# the pairs are interleaved along the row. A dummy finger stands at each end,
# its gate tied to the source rail. The row is drawn with the source rail
# above and the drain lines below, and an nfet mirror is the same drawing
# turned upside down.

namespace eval fm {
    # pair positions of the reference, spread evenly over the row; each extra
    # output (NET PAIRS ...) is then spread evenly over the pairs still free
    proc mirror_pattern {ref_pairs total_pairs {extra {}}} {
        set pattern [lrepeat $total_pairs out]
        for {set k 0} {$k < $ref_pairs} {incr k} {
            set position [expr {int(floor(($k + 0.5) * $total_pairs / double($ref_pairs)))}]
            lset pattern $position ref
        }
        foreach {net pairs} $extra {
            set free [lsearch -all $pattern out]
            for {set k 0} {$k < $pairs} {incr k} {
                set slot [expr {int(floor(($k + 0.5) * [llength $free] / double($pairs)))}]
                lset pattern [lindex $free $slot] $net
            }
        }
        return $pattern
    }

    proc check_count {caller name value min max {step 1}} {
        if {![string is integer -strict $value]} {
            error "$caller: $name = '$value' is not a whole number"
        }
        if {$value < $min || $value > $max} {
            error "$caller: $name = $value is outside $min to $max"
        }
        if {$value % $step} {
            error "$caller: $name = $value must be a multiple of $step, because fingers share each drain in pairs"
        }
    }

    proc mirror {args} {
        variable sense
        set caller fm::mirror
        set opt [options $caller [dict create origin {0 0} type p w $sense(src_w) l $sense(src_l) \
            ref 2 out 4 outputs {} dummies 1 guard 0 tie 1 spread 0] $args]
        dict with opt {}
        if {$type ni {p n}} {
            error "$caller: type = '$type' must be p or n"
        }
        check_width $caller w $w
        check_length $caller l $l
        check_count $caller ref $ref 0 40 2
        check_count $caller out $out 2 80 2
        # extra outputs, each on a drain line of its own between the output
        # line and the reference line, so that a diode strap from the
        # reference line to the gate crosses none of them
        if {[llength $outputs] % 2} {
            error "$caller: outputs = '$outputs' must be pairs of a net and a finger count"
        }
        set extra_pairs {}
        set extra_fingers 0
        foreach {net count} $outputs {
            if {$net in {ref out source gate dummy} || [dict exists $extra_pairs $net]} {
                error "$caller: outputs names '$net' twice or as a net of the row itself"
            }
            check_count $caller "outputs $net" $count 2 80 2
            dict set extra_pairs $net [expr {$count / 2}]
            incr extra_fingers $count
        }
        if {$ref + $out + $extra_fingers > 120} {
            error "$caller: [expr {$ref + $out + $extra_fingers}] fingers is more than 120"
        }
        check_count $caller dummies $dummies 1 4
        check_flag $caller guard $guard
        check_flag $caller tie $tie
        check_flag $caller spread $spread
        check_point $caller origin $origin

        # the guard ring (n+ for a pfet mirror, p+ for an nfet one) goes
        # around the plain mirror and is tied to its source rail, unless tie
        # is 0 for a device whose source is not the ring's supply
        if {$guard} {
            set ring [expr {$type eq "p" ? "n" : "p"}]
            set margin [ring_margin $ring 0.29 [ring_space_min $ring 0.29 [expr {$ring eq "n"}]]]
            lassign $origin x0 y0
            set inner [mirror -origin [list [expr {$x0 + $margin}] [expr {$y0 + $margin}]] -type $type \
                -w $w -l $l -ref $ref -out $out -outputs $outputs -dummies $dummies -guard 0 -spread $spread]
            place 0 0 0 0
            set box [dict get $inner bbox]
            set drawn [guard_ring -box $box -type $ring -well [expr {$ring eq "n"}]]
            lassign [dict get $inner pins source] layer sx1 sy1 sx2 sy2
            lassign [dict get $drawn pins left] layer lx1 ly1 lx2 ly2
            lassign [dict get $drawn pins right] layer rx1 ry1 rx2 ry2
            if {$tie} {
                rect m1 $lx1 $sy1 $sx1 $sy2
                rect m1 $sx2 $sy1 $rx2 $sy2
            }
            dict set inner bbox [dict get $drawn bbox]
            dict set inner ring [dict get $drawn pins]
            dict set inner guard [dict get $drawn ring]
            return $inner
        }

        set pattern [mirror_pattern [expr {$ref / 2}] [expr {($ref + $out + $extra_fingers) / 2}] $extra_pairs]

        # TERMINALS ALONG THE ROW
        # each entry is {kind net}: c a contact, g a gate
        set row {}
        for {set k 0} {$k < $dummies} {incr k} {
            lappend row {c source} {g dummy}
        }
        lappend row {c source}
        foreach leg $pattern {
            lappend row {g gate} [list c $leg] {g gate} {c source}
        }
        for {set k 0} {$k < $dummies} {incr k} {
            lappend row {g dummy} {c source}
        }

        # HEIGHTS
        # with extra outputs, or when asked, the lines are spread to leave
        # room for a via1 on any of them
        set line_out 0.265
        set pitch [expr {[dict size $extra_pairs] || $spread ? 0.40 : 0.37}]
        set extra_lines [dict create]
        set line [expr {$line_out + $pitch}]
        foreach net [dict keys $extra_pairs] {
            dict set extra_lines $net $line
            set line [expr {$line + $pitch}]
        }
        set line_ref $line
        set lines_top [expr {($ref > 0 ? $line_ref : $line - $pitch) + 0.115}]
        set yd0 [up [expr {$lines_top + 0.1}]]
        set yd1 [expr {$yd0 + $w}]
        set yc [expr {($yd0 + $yd1) / 2.0}]
        set strap_bottom [expr {$yd1 + [rule poly_endcap]}]
        set strap_top [expr {$strap_bottom + 0.2}]
        set gate_y [expr {$yd1 + 0.085 + [rule pc_pdiff]}]
        # room for a via1 on the gate pad under the source rail
        set rail_bottom [expr {$gate_y + 0.13 + [rule m1_space] + 0.005}]
        set rail_top [expr {$rail_bottom + 0.3}]
        set rail_y [expr {$rail_bottom + 0.15}]
        set height [up [expr {$rail_top + 0.07}]]

        # X POSITIONS
        # the row's ends leave room for the n-well around a pfet row
        set first [expr {0.145 + [rule nwell_pdiff]}]
        set x $first
        set contacts {}
        set gates {}
        foreach item $row {
            lassign $item kind net
            if {$kind eq "c"} {
                lappend contacts [list $x $net]
                set x [expr {$x + 0.085 + 0.055 + $l / 2.0}]
            } else {
                lappend gates [list $x $net]
                set x [expr {$x + $l / 2.0 + 0.055 + 0.085}]
            }
        }
        set last [lindex $contacts end 0]
        set width [up [expr {$last + $first}]]

        lassign $origin x0 y0
        place $x0 $y0 $width 0 $height [expr {$type eq "n"}]
        set diffusion [expr {$type eq "p" ? "pdiff" : "ndiff"}]
        set contact [expr {$type eq "p" ? "pdc" : "ndc"}]
        if {$type eq "p"} {
            rect nwell 0 [expr {$yd0 - [rule nwell_pdiff]}] $width [expr {$yd1 + [rule nwell_pdiff]}]
        }

        # DEVICES
        rect $diffusion [expr {$first - 0.145}] $yd0 [expr {$last + 0.145}] $yd1
        set half [expr {$l / 2.0}]
        set middle_x [expr {$width / 2.0}]
        set active {}
        foreach gate $gates {
            lassign $gate x net
            if {$net eq "gate"} {
                rect poly [expr {$x - $half}] [expr {$yd0 - [rule poly_endcap]}] [expr {$x + $half}] $strap_top
                lappend active $x
            } else {
                # the tie sits over the outer source contact and shares its li
                set outer [expr {$x < $middle_x ? $x - 0.14 - $half : $x + 0.14 + $half}]
                rect poly [expr {$x - $half}] [expr {$yd0 - [rule poly_endcap]}] [expr {$x + $half}] [expr {$gate_y + 0.165}]
                rect poly [expr {min($x, $outer) - 0.135}] [expr {$gate_y - 0.165}] [expr {max($x, $outer) + 0.135}] [expr {$gate_y + 0.165}]
                gate_contact $outer $gate_y 0 0
            }
        }
        rect poly [expr {[lindex $active 0] - $half}] $strap_bottom [expr {[lindex $active end] + $half}] $strap_top

        # SOURCE RAIL AND DRAIN LINES
        rect m1 0 $rail_bottom $width $rail_top
        rect m1 0 [expr {$line_out - 0.115}] $width [expr {$line_out + 0.115}]
        if {$ref > 0} {
            rect m1 0 [expr {$line_ref - 0.115}] $width [expr {$line_ref + 0.115}]
        }
        dict for {net line} $extra_lines {
            rect m1 0 [expr {$line - 0.115}] $width [expr {$line + 0.115}]
        }
        set drains {}
        foreach item $contacts {
            lassign $item x net
            cut $contact $x $yc 0.17
            switch $net {
                source {
                    rect li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$rail_y + 0.085}]
                    cut mcon $x $rail_y 0.17
                }
                default {
                    set line [expr {$net eq "ref" ? $line_ref : $net eq "out" ? $line_out : [dict get $extra_lines $net]}]
                    rect li [expr {$x - 0.085}] [expr {$line - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.165}]
                    cut mcon $x $line 0.17
                    lappend drains $x
                }
            }
        }

        # GATE CONTACT
        # over a drain contact, whose li runs the other way
        set middle [lindex $drains [expr {[llength $drains] / 2}]]
        gate_contact $middle $gate_y 1 1

        set pins [dict create \
            gate [list m1 {*}[map_rect [expr {$middle - 0.2}] [expr {$gate_y - 0.115}] [expr {$middle + 0.2}] [expr {$gate_y + 0.115}]]] \
            source [list m1 {*}[map_rect 0 $rail_bottom $width $rail_top]] \
            out [list m1 {*}[map_rect 0 [expr {$line_out - 0.115}] $width [expr {$line_out + 0.115}]]]]
        if {$ref > 0} {
            dict set pins ref [list m1 {*}[map_rect 0 [expr {$line_ref - 0.115}] $width [expr {$line_ref + 0.115}]]]
        }
        dict for {net line} $extra_lines {
            dict set pins $net [list m1 {*}[map_rect 0 [expr {$line - 0.115}] $width [expr {$line + 0.115}]]]
        }
        set dummy_x {}
        foreach gate $gates {
            if {[lindex $gate 1] eq "dummy"} { lappend dummy_x [map_x [lindex $gate 0]] }
        }
        return [dict create bbox [map_rect 0 0 $width $height] pins $pins pattern $pattern \
            dummies $dummy_x fingers [expr {$ref + $out + $extra_fingers}]]
    }
}
