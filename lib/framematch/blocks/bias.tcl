# Self-biased reference for the source legs. Every device is a finger row
# drawn by fm::mirror in its own guard ring, stacked in one column. Each pin
# is lifted to metal2 just inside its row and carried right to a metal3 bus
# of its net, so no row needs wiring of its own beyond its diode strap.

namespace eval fm {
    # one entry per finger row: name, type, finger w and l, reference and
    # output fingers, extra outputs, and the nets of source, gate, reference
    # and output; a reference is always diode-connected
    proc bias_rows {boost} {
        variable bias
        variable sense
        set leg_w $sense(src_w)
        set leg_l $sense(src_l)
        set n_w $bias(logic_n_w)
        set p_w $bias(logic_p_w)
        set logic_l $bias(logic_l)
        set core_w $bias(core_n_w)
        set core_l $bias(core_n_l)

        # CORE
        # VBP is the core's own diode: I_leg = V_GS(MN1) / (2 R). NA sits on the
        # nfet diode MD, which MN2 mirrors onto VBP; the diode gives NA a low
        # impedance, so that VBP's large capacitance is the loop's only slow pole.
        set rows {}
        lappend rows [list core_p p $leg_w $leg_l $bias(diode) $bias(leg_nr) [list NA $bias(leg_na)] \
            VDDP VBP VBP NR]
        lappend rows [list core_mn1 n $core_w $core_l 0 2 {} VSS NR {} NA]
        lappend rows [list core_mn2 n $core_w $core_l $bias(md) $bias(diode) {} VSS NA NA VBP]
        # the rows on NR and NA follow the core, and the chain of R follows
        # core_mn2 (bias_chain_after), so that NR's wiring stays short: on its
        # 217 kOhm, every 10 fF of it is a 2 ns pole in the loop
        lappend rows [list clamp_nr n $bias(gate_switch_w) $bias(switch_l) 0 2 {} VSS CLAMP {} NR]
        lappend rows [list release n $bias(release_w) $bias(release_l) 0 2 {} VSS NR {} X]
        lappend rows [list switch_g n $bias(gate_switch_w) $bias(switch_l) 0 2 {} NA BOOST {} BG]

        # WAKE BOOST
        # copies of the diode and of MN2, switched in while BOOST is high;
        # switch_g above connects the copies' gates to NA
        lappend rows [list boost_p p $leg_w $leg_l 0 [expr {$bias(diode) * $boost}] {} VDDP VBP {} BD]
        lappend rows [list boost_mn2 n $core_w $core_l 0 [expr {$bias(diode) * $boost}] {} VSS BG {} VBP]
        lappend rows [list switch_d n $bias(switch_w) $bias(switch_l) 0 $bias(switch_fingers) {} BD BOOST {} VBP]
        lappend rows [list ground_g n $bias(gate_switch_w) $bias(switch_l) 0 2 {} VSS BOOST_B {} BG]

        # START-UP
        # a weak pull-up on X; release (above, gate NR) holds X low once NR is
        # up, else kick pulls VBP down
        lappend rows [list pullup_diode p $bias(pullup_diode_w) $bias(pullup_diode_l) 0 2 {} VDDP SU0 {} SU0]
        lappend rows [list pullup_a p $bias(pullup_w) $bias(pullup_l) 0 2 {} SU0 VSS {} SU1]
        lappend rows [list pullup_b p $bias(pullup_w) $bias(pullup_l) 0 2 {} SU1 VSS {} SU2]
        lappend rows [list pullup_c p $bias(pullup_w) $bias(pullup_l) 0 2 {} SU2 VSS {} X]
        lappend rows [list kick n $bias(kick_w) $bias(kick_l) 0 2 {} VSS X {} VBP]
        lappend rows [list cap_x p $bias(small_cap_w) $bias(small_cap_l) 0 2 {} VSS X {} VSS]

        # DECOUPLING AND SLEEP CLAMP
        lappend rows [list cap_vbp p $bias(cap_w) $bias(cap_l) 0 $bias(cap_fingers) {} VSS VBP {} VSS]
        lappend rows [list clamp n $bias(clamp_w) $bias(clamp_l) 0 $bias(clamp_fingers) {} VSS CLAMP {} VBP]

        # WAKE TIMING
        foreach {name in out} {inv1 PG_EN PG_EN_B inv2 M1 D1 inv3 D1 D1_B inv4 M2 D2 inv5 BOOST BOOST_B} {
            lappend rows [list ${name}_n n $n_w $logic_l 0 2 {} VSS $in {} $out]
            lappend rows [list ${name}_p p $p_w $logic_l 0 2 {} VDD $in {} $out]
        }
        lappend rows [list delay1_c p $bias(small_cap_w) $bias(small_cap_l) 0 2 {} VSS M1 {} VSS]
        lappend rows [list delay2_c p $bias(small_cap_w) $bias(small_cap_l) 0 2 {} VSS M2 {} VSS]
        lappend rows [list nand_n1 n $n_w $logic_l 0 2 {} VSS D1 {} NC]
        lappend rows [list nand_n2 n $n_w $logic_l 0 2 {} NC PG_EN {} CLAMP]
        lappend rows [list nand_p1 p $p_w $logic_l 0 2 {} VDD PG_EN {} CLAMP]
        lappend rows [list nand_p2 p $p_w $logic_l 0 2 {} VDD D1 {} CLAMP]
        lappend rows [list nor_n1 n $n_w $logic_l 0 2 {} VSS D1_B {} BOOST]
        lappend rows [list nor_n2 n $n_w $logic_l 0 2 {} VSS D2 {} BOOST]
        lappend rows [list nor_p1 p $p_w $logic_l 0 2 {} VDD D2 {} NB]
        lappend rows [list nor_p2 p $p_w $logic_l 0 2 {} NB D1_B {} BOOST]
        return $rows
    }

    # nets whose bus runs beside the rows that they join, not at the column's
    # right edge: NR carries 217 kOhm, and RES_1 is the middle of that chain
    proc bias_local_nets {} {
        list NR RES_1
    }

    # the row after which each resistor chain is drawn; a chain not named
    # here is drawn after the last row
    proc bias_chain_after {} {
        dict create res core_mn2
    }

    # resistor segments of the series chains: name, net at each end, length
    # and chain; the nets between segments are named after the chain
    proc bias_resistors {} {
        variable bias
        set found {}
        foreach {chain first last} {res NR VSS rc1 PG_EN_B M1 rc2 D1_B M2} {
            set segments $bias(${chain}_segments)
            for {set k 1} {$k <= $segments} {incr k} {
                set from [expr {$k == 1 ? $first : "[string toupper $chain]_[expr {$k - 1}]"}]
                set to [expr {$k == $segments ? $last : "[string toupper $chain]_$k"}]
                lappend found [list ${chain}_$k $from $to $bias(${chain}_segment_l) $chain]
            }
        }
        return $found
    }

    # the net that a row's guard ring is tied to: its source where that is
    # the ring's own supply, else VSS under an nfet and VDD around a pfet
    proc bias_ring_net {type source} {
        if {$type eq "n"} {
            return VSS
        }
        expr {$source in {VDDP VDD VSS} ? $source : "VDD"}
    }

    proc via2_along {x y} {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        cut via2 $x $y 0.28
        rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    }

    proc pin_centre {pin} {
        lassign $pin layer x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }

    # one xhigh_po segment of length l along x from x0; returns the two
    # terminal points to lift: the left one 0.6 um above the body, so that
    # the two stubs pass each other. The kit's resistor is 0.16 um longer
    # than its xpolyres body, as the kit's own generator draws it.
    proc resistor_segment {x0 y0 l} {
        set contact 2.16
        set w 0.35
        set yc [expr {$y0 + $w / 2.0}]
        set x1 [expr {$x0 + $contact}]
        set x2 [expr {$x1 + $l - 0.16}]
        set x3 [expr {$x2 + $contact}]
        rect xpolycontact $x0 $y0 $x1 [expr {$y0 + $w}]
        rect xpolyres $x1 $y0 $x2 [expr {$y0 + $w}]
        rect xpolycontact $x2 $y0 $x3 [expr {$y0 + $w}]
        foreach {a b} [list $x0 $x1 $x2 $x3] {
            rect mcon [expr {$a + 0.085}] [expr {$y0 + 0.08}] [expr {$b - 0.09}] [expr {$y0 + 0.27}]
            rect m1 [expr {$a + 0.025}] [expr {$yc - 0.125}] [expr {$b - 0.03}] [expr {$yc + 0.125}]
        }
        set left [expr {$x0 + $contact / 2.0}]
        set right [expr {$x2 + $contact / 2.0}]
        set lift [expr {$yc + 0.6}]
        rect m1 [expr {$left - 0.125}] $yc [expr {$left + 0.125}] [expr {$lift + 0.13}]
        return [list [list $left $lift] [list $right $yc] [list $x0 $y0 $x3 [expr {$lift + 0.13}]]]
    }

    proc bias {args} {
        variable bias
        set caller fm::bias
        set opt [options $caller [dict create origin {0 0} boost $bias(boost) gap 1.5 pitch 0.8] $args]
        dict with opt {}
        check_point $caller origin $origin
        check_count $caller boost $boost 1 40
        check_number $caller gap $gap
        if {$gap < 1.3 - 1e-9} {
            error "$caller: gap = $gap um leaves less than the kit's 1.27 um between n-wells"
        }
        check_number $caller pitch $pitch
        if {$pitch < 0.63 - 1e-9} {
            error "$caller: pitch = $pitch um is below the 0.63 um that two metal3 buses need"
        }
        lassign $origin x0 y0

        # ROWS AND RESISTOR CHAINS
        # in the order of bias_rows, each chain after the row that
        # bias_chain_after names for it, and the others at the end
        set after [bias_chain_after]
        set segments [bias_resistors]
        set items {}
        foreach row [bias_rows $boost] {
            lappend items [list row $row]
            dict for {chain name} $after {
                if {$name eq [lindex $row 0]} {
                    foreach segment [lsearch -all -inline -index 4 $segments $chain] {
                        lappend items [list segment $segment]
                    }
                }
            }
        }
        foreach segment $segments {
            if {![dict exists $after [lindex $segment 4]]} {
                lappend items [list segment $segment]
            }
        }
        if {[llength [lsearch -all -index 0 $items segment]] != [llength $segments]} {
            error "$caller: a resistor chain follows a row that bias_rows does not give"
        }

        set rings {}
        set stubs {}
        set y $y0
        set right $x0
        foreach item $items {
            lassign $item kind entry
            if {$kind eq "segment"} {
                lassign $entry name from to length
                lassign [resistor_segment $x0 $y $length] lifted plain box
                set edge [lindex $box 2]
                lappend stubs [list $from {*}$lifted $edge] [list $to {*}$plain $edge]
                set right [expr {max($right, [lindex $box 2])}]
                set y [up [expr {[lindex $box 3] + $gap}]]
                continue
            }
            set row $entry
            lassign $row name type w l ref out outputs source gate ref_net out_net
            set extra {}
            set extra_nets {}
            foreach {net count} $outputs {
                lappend extra $name.$net $count
                dict set extra_nets $name.$net $net
            }
            set ring_net [bias_ring_net $type $source]
            set tie [expr {$ring_net eq $source}]
            set drawn [mirror -origin [list $x0 $y] -type $type -w $w -l $l -ref $ref -out $out \
                -outputs $extra -guard 1 -tie $tie -spread 1]
            place 0 0 0 0
            lappend rings $name [dict get $drawn guard]
            set pins [dict get $drawn pins]
            set edge [lindex [dict get $drawn bbox] 2]

            lassign [pin_centre [dict get $pins gate]] gx gy
            lappend stubs [list $gate $gx $gy $edge]
            if {$ref > 0} {
                if {$ref_net ne $gate} {
                    error "$caller: row $name has a reference that is not its diode"
                }
                lassign [dict get $pins ref] layer rx1 ry1 rx2 ry2
                rect m1 [expr {$gx - 0.115}] [expr {min($ry1, $gy)}] [expr {$gx + 0.115}] [expr {max($ry2, $gy)}]
            }
            foreach {pin net} [concat [list source $source out $out_net] [dict get $extra_nets]] {
                lassign [dict get $pins $pin] layer px1 py1 px2 py2
                lappend stubs [list $net [expr {$px2 - 0.3}] [expr {($py1 + $py2) / 2.0}] $edge]
            }
            if {!$tie} {
                lassign [pin_centre [dict get $drawn ring right]] rx
                lassign [pin_centre [dict get $drawn ring bottom]] bx by
                lappend stubs [list $ring_net $rx $by $edge]
            }
            lassign [dict get $drawn bbox] bx1 by1 bx2 by2
            set right [expr {max($right, $bx2)}]
            set y [up [expr {$by2 + $gap}]]
        }
        set top [expr {$y - $gap}]

        # BUSES
        # A local net's bus runs just right of the widest row or segment that
        # it touches; every other bus runs right of the whole column.
        set nets [lsort -unique [lmap stub $stubs {lindex $stub 0}]]
        set bus_x [dict create]
        set count 0
        foreach net [bias_local_nets] {
            if {$net ni $nets} {
                error "$caller: local net $net is on no row"
            }
            set edge [tcl::mathfunc::max {*}[lmap stub $stubs {
                expr {[lindex $stub 0] eq $net ? [lindex $stub 3] : $x0}
            }]]
            dict set bus_x $net [up [expr {$edge + 1.0 + $count * $pitch}]]
            incr count
        }
        set x [up [expr {$right + 1.0}]]
        foreach net $nets {
            if {[dict exists $bus_x $net]} {
                continue
            }
            dict set bus_x $net $x
            set x [expr {$x + $pitch}]
        }
        set width [up [expr {$x - $pitch + 0.5 - $x0}]]
        set span [dict create]
        foreach stub $stubs {
            lassign $stub net sx sy
            set bx [dict get $bus_x $net]
            via1_on $sx $sy 1
            rect m2 [expr {$sx - 0.16}] [expr {$sy - 0.07}] [expr {$bx + 0.185}] [expr {$sy + 0.07}]
            via2_along $bx $sy
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] low high
                dict set span $net [list [expr {min($low, $sy)}] [expr {max($high, $sy)}]]
            } else {
                dict set span $net [list $sy $sy]
            }
        }
        set pins [dict create]
        dict for {net range} $span {
            lassign $range low high
            set bx [dict get $bus_x $net]
            rect m3 [expr {$bx - 0.165}] [expr {$low - 0.165}] [expr {$bx + 0.165}] [expr {$high + 0.165}]
            dict set pins $net [list m3 [expr {$bx - 0.165}] [expr {$low - 0.165}] [expr {$bx + 0.165}] [expr {$high + 0.165}]]
        }
        return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] $top] pins $pins rings $rings]
    }
}
