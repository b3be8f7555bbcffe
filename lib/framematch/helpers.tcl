namespace eval fm {
    # CONTACTS
    # diffusion contact; its li pad is widened sideways unless a strap
    # carries the li on past the contact
    proc diff_contact {type x yc {side 1}} {
        if {$side} {
            rect li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
        }
        cut $type $x $yc 0.17
    }

    # poly contact on a gate, with an optional mcon stacked on it (li pad
    # sideways) or li running along the gate; the poly
    # pad is long across the gate (wide 1) or along it
    proc gate_contact {x yc {mcon 1} {wide 0}} {
        if {$wide} {
            rect poly [expr {$x - 0.165}] [expr {$yc - 0.135}] [expr {$x + 0.165}] [expr {$yc + 0.135}]
        } else {
            rect poly [expr {$x - 0.135}] [expr {$yc - 0.165}] [expr {$x + 0.135}] [expr {$yc + 0.165}]
        }
        if {$mcon} {
            rect li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
        } else {
            rect li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$yc + 0.165}]
        }
        cut pc $x $yc 0.17
        if {$mcon} {
            # a lone gate pad needs the width for metal1's minimum area
            set half [expr {$wide ? 0.2 : 0.145}]
            rect m1 [expr {$x - $half}] [expr {$yc - 0.115}] [expr {$x + $half}] [expr {$yc + 0.115}]
            cut mcon $x $yc 0.17
        }
    }

    # VIAS
    # m1 pad, via1 and m2 pad on an li strap
    proc via_stack {x yc} {
        rect li [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        cut mcon $x $yc 0.17
        rect m1 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
        cut via1 $x $yc 0.26
        rect m2 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
    }

    # via1 on metal1, onto metal2; the metal1 pad is wide and the metal2 pad
    # tall, so that the pad stays within a track's height plus 0.015, or wide
    # too when the via feeds a horizontal metal2 stub
    proc via1_on {x y {wide 0}} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        cut via1 $x $y 0.26
        if {$wide} {
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }

    # a contact's li, mcon and via1 stacked, onto metal2
    proc via_up {x y} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
        cut mcon $x $y 0.17
        via1_on $x $y
    }

    # WIRES
    # li from a contact or poly contact (from) to a metal1 track (to), with
    # its mcon; the li overhangs the contact by 0.08 along the strap
    proc drop {x from to} {
        if {$from == $to} {
            rect li [expr {$x - 0.085}] [expr {$to - 0.165}] [expr {$x + 0.085}] [expr {$to + 0.165}]
        } elseif {$from < $to} {
            rect li [expr {$x - 0.085}] [expr {$from - 0.165}] [expr {$x + 0.085}] [expr {$to + 0.085}]
        } else {
            rect li [expr {$x - 0.085}] [expr {$to - 0.085}] [expr {$x + 0.085}] [expr {$from + 0.165}]
        }
        cut mcon $x $to 0.17
        rect m1 [expr {$x - 0.145}] [expr {$to - 0.115}] [expr {$x + 0.145}] [expr {$to + 0.115}]
    }

    proc track {x1 x2 y} {
        rect m1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.115}]
    }

    # li joining an nfet and a pfet contact in one column
    proc riser {x yc_n yc_p} {
        rect li [expr {$x - 0.085}] [expr {$yc_n - 0.165}] [expr {$x + 0.085}] [expr {$yc_p + 0.165}]
    }

    proc strap {x height} {
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
    }

    proc m1_jumper {x1 x2 level tall} {
        set h [expr {$tall ? 0.16 : 0.115}]
        rect m1 [expr {min($x1, $x2) - 0.145}] [expr {$level - $h}] [expr {max($x1, $x2) + 0.145}] [expr {$level + $h}]
    }

    # DEVICE ISLANDS
    # one diffusion island: items {c NET} or {g NET L LEVEL}, LEVEL the y of
    # the gate's poly contact (0 for none); returns contact and gate positions
    proc island {type x0 y0 w items} {
        set pitch 0.36
        set contacts {}
        set gates {}
        set x [expr {$x0 + 0.145}]
        foreach item $items {
            lassign $item kind net l level
            if {$kind eq "c"} {
                lappend contacts [list $x $net]
                set x [expr {$x + $pitch}]
            } else {
                set x [expr {$x + $l / 2.0 - 0.075}]
                lappend gates [list $x $net $l $level]
                set x [expr {$x + $l / 2.0 - 0.075 + $pitch}]
            }
        }
        set x_end [expr {[lindex $contacts end 0] + 0.145}]
        set y1 [expr {$y0 + $w}]
        set yc [expr {($y0 + $y1) / 2.0}]
        rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x0 $y0 $x_end $y1
        foreach contact $contacts {
            cut [expr {$type eq "n" ? "ndc" : "pdc"}] [lindex $contact 0] $yc 0.17
        }
        foreach gate $gates {
            lassign $gate x net l level
            set h [expr {$l / 2.0}]
            set bottom [expr {$y0 - [rule poly_endcap]}]
            set top [expr {$y1 + [rule poly_endcap]}]
            if {$level ne "" && $level != 0} {
                set bottom [expr {min($bottom, $level)}]
                set top [expr {max($top, $level)}]
                gate_contact $x $level 0 0
            }
            rect poly [expr {$x - $h}] $bottom [expr {$x + $h}] $top
        }
        return [dict create contacts $contacts gates $gates x_end $x_end yc $yc]
    }

    proc fingers {caller name width unit} {
        set count [expr {round($width / $unit)}]
        if {$count < 1 || abs($count * $unit - $width) > 1e-6} {
            error "$caller: $name = $width um is not a whole number of $unit um fingers"
        }
        return $count
    }
}
