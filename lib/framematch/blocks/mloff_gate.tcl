# The logic runs from VDDP on a metal1 rail under VDD, while its pfets sit in
# the n-well that the end strips tie to VDD.
#
# The NAND's islands are laid out on slots 0.36 um apart, contacts on even
# slots and gates on odd ones, with the pfet row's slots above the nfet
# row's, so that a gate line crosses both rows and an output joins its two
# rows with one li riser.

namespace eval fm {
    # li down from each VSS contact to the rail, widened at the contact
    proc ground_contacts {island level} {
        set yc_n [dict get $level yc_n]
        foreach x [contact_x $island VSS all] {
            rail_tap $x $yc_n [dict get $level plan] VSS
            rect li [expr {$x - 0.165}] [expr {$yc_n - 0.085}] [expr {$x + 0.165}] [expr {$yc_n + 0.085}]
        }
    }

    proc periphery_contacts {island level} {
        foreach x [contact_x $island VDDP all] {
            drop $x [dict get $level yc_p] [dict get $level vddp_y]
        }
    }

    # output contacts of both rows onto the metal1 track at t3, by a riser
    # where the two rows meet in one column; returns the contacts' x
    proc output_contacts {n p net level} {
        dict with level {}
        set n_x [contact_x $n $net all]
        set p_x [contact_x $p $net all]
        set all [lsort -real -unique [concat $n_x $p_x]]
        foreach x $all {
            set in_n [expr {[lsearch -real $n_x $x] >= 0}]
            set in_p [expr {[lsearch -real $p_x $x] >= 0}]
            if {$in_n && $in_p} {
                riser $x $yc_n $yc_p
                drop $x $yc_n $t3
            } elseif {$in_n} {
                drop $x $yc_n $t3
            } else {
                drop $x $yc_p $t3
            }
        }
        return $all
    }

    # NAND
    # Each nfet stack runs VSS, B, NX, A, OUT and the next one back, so the
    # stacks share their VSS and OUT contacts; the pfets alternate OUT and
    # VDDP contacts on the same slots and share each gate line. B takes its
    # poly contacts under the nfet row at t0, A between the rows at t2.
    proc mloff_nand {x0 fingers a b out level} {
        dict with level {}
        set n_items {{c VSS}}
        set p_items [list [list c $out]]
        for {set k 0} {$k < $fingers} {incr k} {
            if {$k % 2} {
                set stack [list $a $out $b VSS]
            } else {
                set stack [list $b VSS $a $out]
            }
            lassign $stack first from second to
            set first_level [expr {$first eq $a ? $t2 : $t0}]
            set second_level [expr {$second eq $a ? $t2 : $t0}]
            lappend n_items [list g $first 0.15 $first_level] {c NX} [list g $second 0.15 $second_level] [list c $to]
            lappend p_items [list g $first 0.15 0] {c VDDP} [list g $second 0.15 0] [list c $out]
        }
        set n [island n [expr {$x0 - 0.145}] $yn0 $unit $n_items]
        set p [island p [expr {$x0 - 0.145}] $yp0 $unit $p_items]

        foreach gate [dict get $n gates] {
            set x [lindex $gate 0]
            rect poly [expr {$x - 0.075}] [expr {$yn0 + $unit}] [expr {$x + 0.075}] $yp0
        }

        ground_contacts $n $level
        periphery_contacts $p $level

        # a lone stack node keeps to li, since its metal1 pad alone would be
        # below metal1's minimum area
        set stack_x [contact_x $n NX all]
        if {[llength $stack_x] > 1} {
            foreach x $stack_x { drop $x $yc_n $t1 }
            track [lindex $stack_x 0] [lindex $stack_x end] $t1
        } else {
            rect li [expr {$stack_x - 0.085}] [expr {$yc_n - 0.165}] [expr {$stack_x + 0.085}] [expr {$yc_n + 0.165}]
        }

        set a_x [gate_x $n $a all]
        foreach x $a_x { drop $x $t2 $t2 }
        track [lindex $a_x 0] [lindex $a_x end] $t2

        set b_x [gate_x $n $b all]
        foreach x $b_x { drop $x $t0 $t0 }

        set outputs [output_contacts $n $p $out $level]
        track [lindex $outputs 0] [lindex $outputs end] $t3
        return [dict create a_x [lindex $a_x 0] b_x $b_x out_x [lindex $outputs 0] \
            x_end [dict get $p x_end]]
    }

    # The gate that ends the charging: EN_B = NAND(MLEN, MLOFF_B), where
    # MLOFF_B is the delay line's sense node. It drives the MEN gates of every
    # word, the replica's among them. MLOFF_B arrives on metal3 at the left
    # edge, at the height where fm::ml_sense brings its sense node out, and
    # also on a metal2 strap, as MLEN and EN_B do.
    proc mloff_gate {args} {
        variable sense
        set caller fm::mloff_gate
        set opt [options $caller [dict create origin {0 0} nand_n_w $sense(en_nand_w) nand_p_w $sense(en_nand_w)] $args]
        dict with opt {}
        check_point $caller origin $origin
        set unit 0.42
        set fingers [dict create]
        foreach name {nand_n_w nand_p_w} {
            set width [set $name]
            check_width $caller $name $width
            dict set fingers $name [fingers $caller $name $width $unit]
        }
        if {[dict get $fingers nand_n_w] != [dict get $fingers nand_p_w]} {
            error "$caller: nand_n_w ($nand_n_w) and nand_p_w ($nand_p_w) must be equal, because each NAND pfet\
                shares its gate line with an nfet"
        }

        # HEIGHTS
        # the levels of fm::ml_sense, so that the rails and tracks line up
        # with the sense amplifier's
        set level [logic_levels $unit]
        dict with level {}
        set height [dict get $plan height]
        set rail [dict get $plan rail]
        set t3 [dict get $level t3]

        lassign $origin x0 y0

        # STRIPS AND COLUMNS
        set left [tap_strip -origin [list $x0 $y0] -wn $unit -wp $unit -wordline 0]
        set strip_width [expr {[lindex [dict get $left bbox] 2] - $x0}]
        place $x0 $y0 0 0
        set nand [mloff_nand [expr {$strip_width + 0.6 + 0.145}] [dict get $fingers nand_n_w] MLEN MLOFF_B EN_B $level]
        set right_x [expr {[dict get $nand x_end] + 0.6}]
        set width [up [expr {$right_x + $strip_width}]]

        # MLOFF_B's gates joined at t0
        set b_x [dict get $nand b_x]
        track [lindex $b_x 0] [lindex $b_x end] $t0
        set x_b [lindex $b_x 0]

        # WELL AND RAILS
        rect nwell 0 [dict get $plan nwell] $width $height
        rect m1 0 0 $width $rail
        rect m1 0 [expr {$height - $rail}] $width $height
        rect m1 0 2.215 $width 2.515

        # STRAPS
        set pins [dict create]
        dict set pins MLOFF_B [control_strap $x_b $t0 $height]
        # the metal3 input from the left edge, at the height of the line's
        # SN, then down to t1, where its via reaches the strap clear of EN_B's
        # via at t3; painted after the strap, so that the strap's metal2 does
        # not cut into the via
        set t1 [dict get $level t1]
        rect m2 [expr {$x_b - 0.14}] [expr {$t1 - 0.185}] [expr {$x_b + 0.14}] [expr {$t1 + 0.185}]
        cut via2 $x_b $t1 0.28
        rect m3 0 [expr {$t3 - 0.15}] [expr {$x_b + 0.165}] [expr {$t3 + 0.15}]
        rect m3 [expr {$x_b - 0.165}] [expr {$t1 - 0.165}] [expr {$x_b + 0.165}] [expr {$t3 + 0.15}]
        dict set pins MLEN [control_strap [dict get $nand a_x] $t2 $height]
        dict set pins EN_B [control_strap [dict get $nand out_x] $t3 $height]

        set right [tap_strip -origin [list [expr {$x0 + $right_x}] $y0] -wn $unit -wp $unit -wordline 0]
        place $x0 $y0 0 0

        dict set pins VDDP [list m1 0 2.215 $width 2.515]
        dict set pins VSS [list m1 0 0 $width $rail]
        dict set pins VDD [list m1 0 [expr {$height - $rail}] $width $height]
        dict for {name pin} $pins {
            dict set pins $name [list [lindex $pin 0] {*}[map_rect {*}[lrange $pin 1 end]]]
        }
        set strips {}
        foreach {name drawn} [list left $left right $right] {
            lappend strips [list strip $name {*}[dict get $drawn bbox]]
        }
        return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] pins $pins plan $plan \
            strips $strips]
    }
}
