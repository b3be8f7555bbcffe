namespace eval fm {
    # ROWS
    # From the bottom: the n and p widths of the row plan (and of its tap
    # strips), the flip, the islands and the routes. An island is a side, a
    # diffusion width, the x of its first item and its items 0.36 um apart:
    # c:NET a contact, u:NET a pfet contact in the upper half of a 0.84 um
    # island, g:NET or g:NET:LEVEL a gate with its pad at LEVEL. A gate listed
    # at one x on both sides is one poly line. A route is a net, a level, the
    # x of the terminals that it joins there and the x of its vias to metal2;
    # the level bar joins upper contacts with li. Two islands of one side may
    # share an end contact, which lets a device change width there (the
    # precharge pfet's 0.42 um finger beside its 0.84 um one).
    variable driver_rows {
        {0.84 0.42 1
         {{n 0.42 0.28 {c:KDD g:KBD:c2 c:VSS g:KD:c1 c:KBD}}
          {n 0.42 2.28 {c:KB g:K:t0 c:VSS g:K:t0 c:KB}}
          {n 0.42 4.60 {c:MB g:M:t0 c:VSS g:KB:c0 c:KD}}
          {p 0.42 0.28 {c:KDD g:KBD c:VDDP g:KD c:KBD}}
          {p 0.42 2.28 {c:KB g:K c:VDDP g:K c:KB}}
          {p 0.42 4.60 {c:MB g:M c:VDDP g:KB c:KD}}}
         {{KDD t0 {0.28} {1.56}}
          {K t0 {2.64 3.36} {2.64}}
          {M t0 {4.96} {4.96}}
          {MB t1 {4.60} {2.28}}
          {KB c0 {2.28 3.72 5.68} {1.92}}
          {KD c1 {1.36 6.04} {0.64}}
          {KBD c2 {0.64 1.72} {4.24}}}}
        {0.84 0.84 0
         {{n 0.84 0.84 {c:X g:SL1:t0 c:Y1 g:KB:t0 c:VSS g:K:t0 c:Y2 g:SL2:t0 c:X g:EQ:c0 c:EQL_B}}
          {n 0.84 5.16 {c:EQL g:EQL_B:c1 c:VSS}}
          {p 0.84 3.72 {c:VDDP g:EQ c:EQL_B}}
          {p 0.42 4.44 {c:EQL_B g:EQ:c0 c:VDDP}}
          {p 0.84 5.16 {c:VDDP g:EQL_B c:EQL g:EQL_B:c1 c:VDDP}}}
         {{X t1 {0.84 3.72} {}}
          {SL1 t0 {1.20} {1.20}}
          {KB t0 {1.92} {1.92}}
          {K t0 {2.64} {2.64}}
          {SL2 t0 {3.36} {6.03}}
          {EQ c0 {4.08 4.80} {3.60}}
          {EQL_B c1 {4.44 5.52 6.24} {2.80}}
          {EQL t1b {5.16 5.88} {4.96}}}}
        {0.84 0.42 1
         {{n 0.84 0.28 {c:PU1_B g:KD:c1 c:U1A g:MB:t0 c:U1B g:EQL_B:c0 c:VSS g:EQL_B:c0 c:U2B g:MB:t0 c:U2A
                        g:KBD:c1 c:PU2_B}}
          {p 0.42 0.28 {c:PU1_B g:KD c:VDDP g:MB c:PU1_B g:EQL_B c:VDDP g:EQL_B c:PU2_B g:MB c:VDDP g:KBD
                        c:PU2_B}}}
         {{KD c1 {0.64} {0.64}}
          {MB t0 {1.36 3.52} {2.28}}
          {EQL_B c0 {2.08 2.80} {2.80}}
          {KBD c1 {4.24} {4.24}}
          {PU1_B t1b {0.28 1.72} {0.64}}
          {PU2_B t1b {3.16 4.60} {3.88}}}}
        {0.42 0.84 0
         {{n 0.42 0.28 {c:VSS g:EQL:c1 c:PD1 g:KDD:t0 c:D1A g:MB:c0 c:VSS}}
          {n 0.42 3.16 {c:VSS g:MB:c0 c:D2A g:KBD:t0 c:PD2 g:EQL:c1 c:VSS}}
          {p 0.84 0.28 {c:PD1 g:EQL u:D1P g:KDD c:VDDP g:MB u:D1P}}
          {p 0.84 3.16 {u:D2P g:MB c:VDDP g:KBD u:D2P g:EQL c:PD2}}}
         {{EQL c1 {0.64 4.96} {4.96}}
          {KDD t0 {1.36} {1.56}}
          {MB c0 {2.08 3.52} {2.28}}
          {KBD t0 {4.24} {4.24}}
          {PD1 c0 {0.28 1.00} {0.28}}
          {PD2 c0 {4.60 5.32} {5.50}}
          {D1P bar {1.00 2.44} {}}
          {D2P bar {3.16 4.60} {}}}}
        {0.84 0.84 1
         {{n 0.84 0.28 {c:VSS g:PD1:t0 c:SL1 g:PD1:t0 c:VSS}}
          {n 0.42 2.32 {c:SL1 g:PG_EN_B:t0 c:VSS g:PG_EN_B:t0 c:SL2}}
          {n 0.84 4.60 {c:VSS g:PD2:t0 c:SL2 g:PD2:t0 c:VSS}}
          {p 0.84 0.46 {c:VDDP g:PU1_B:c1 c:SL1 g:PU1_B:c1 c:VDDP g:PU1_B:c1 c:SL1 g:PU1_B:c1 c:VDDP
                        g:PU2_B:c1 c:SL2 g:PU2_B:c1 c:VDDP g:PU2_B:c1 c:SL2 g:PU2_B:c1 c:VDDP}}}
         {{PD1 t0 {0.64 1.36} {0.28}}
          {PG_EN_B t0 {2.68 3.40} {2.92}}
          {PD2 t0 {4.96 5.68} {5.50}}
          {SL1 t1 {1.00 2.32} {1.20}}
          {SL2 t1 {3.76 5.32} {6.03}}
          {PU1_B c1 {0.82 1.54 2.26 2.98} {0.64}}
          {PU2_B c1 {3.70 4.42 5.14 5.86} {3.88}}
          {SL1 c0 {1.18 2.62} {1.20}}
          {SL2 c0 {4.06 5.50} {6.03}}}}
        {0.84 0.42 0
         {{n 0.84 1.20 {c:SL1 g:EQL:t0 c:SL2 g:EQL:t0 c:SL1 g:EQL:t0 c:SL2}}}
         {{EQL t0 {1.56 2.28 3.00} {4.96}}
          {SL1 t1 {1.20 2.64} {1.20}}
          {SL2 t1b {1.92 3.36} {6.03}}}}
    }

    # metal3 inputs: the row, the lane's x and the height in the row's frame
    # where each one drops to metal2 (a tap strip's stub height)
    variable driver_inputs {EQ {1 3.60 1.25} VDDP {2 6.50 1.25} PG_EN_B {4 2.92 1.25}}
    variable driver_vddp_x 6.50
    # the search-line lanes that the rows were laid out around
    variable driver_lanes {SL1 1.20 SL2 6.03}
    # finger widths that the rows draw for each device, in um
    variable driver_drawn {drv_p_w {0.84 0.84 0.84 0.84} drv_n_w {0.84 0.84} eq_w {0.84 0.84 0.84}
        inv_n_w {0.42} inv_p_w {0.42} kb_n_w {0.42 0.42} kb_p_w {0.42 0.42} eqd_n_w {0.84}
        eqd_p_w {0.84 0.42} eql_n_w {0.84} eql_p_w {0.84 0.84} pu_n_w {0.84} pu_p_w {0.42} pd_n_w {0.42}
        pd_p_w {0.84} clamp_w {0.42}}

    # LEVELS
    # metal1 tracks below the nfets (t0), on the nfet contacts (t1), over the
    # upper half of a 0.84 um nfet row (t1b) and in the channel (c0 to c2),
    # in a row's own frame
    proc driver_levels {wn wp n_width} {
        set plan [row_plan $wn $wp]
        # the nfets stand where the periphery's logic rows put them
        set base [logic_levels 0.42]
        set t0 [dict get $base t0]
        set yn0 [dict get $base yn0]
        set n_top [expr {$yn0 + $n_width}]
        set yp0 [dict get $plan yp0]
        set levels [dict create plan $plan yn0 $yn0 yp0 $yp0 yc_n [expr {$yn0 + 0.21}] \
            yc_p [expr {$yp0 + 0.21}] yu_p [expr {$yp0 + 0.63}] vddp_y [expr {$yp0 - 0.02}] \
            t0 $t0 t1 [expr {$yn0 + 0.21}] t1b [expr {$yn0 + 0.63}]]
        # the channel's tracks keep a metal1 space below the VDDP rail
        set y [expr {$n_top + 0.275}]
        foreach name {c0 c1 c2} {
            if {$y + 0.13 + [rule m1_space] > $yp0 - 0.17 + 1e-9} break
            dict set levels $name $y
            set y [expr {$y + 0.385}]
        }
        return $levels
    }

    # the cell's width and the x of its search-line columns, from the saved
    # cell when there is one, else from a cell drawn into a scratch cell
    proc driver_column {} {
        variable built
        if {![info exists built(fm_tcam_cell)]} {
            set here [magic cellname list self]
            magic load fm_sl_driver_scratch -silent
            set cell [tcam_cell]
            magic load $here -silent
            magic cellname delete fm_sl_driver_scratch
        } else {
            set cell $built(fm_tcam_cell)
        }
        lassign [dict get $cell bbox] x1 y1 x2 y2
        set result [dict create width [expr {$x2 - $x1}]]
        foreach name {SL1 SL2} {
            lassign [dict get $cell pins $name] layer a b c d
            dict set result $name [expr {($a + $c) / 2.0 - $x1}]
        }
        return $result
    }

    # the narrowest pitch that the rows fit: half a diffusion space beyond
    # the last diffusion and half a metal space beyond the last track or via
    proc driver_pitch_needed {} {
        variable driver_rows
        variable driver_inputs
        variable driver_vddp_x
        set needed 0.0
        foreach row $driver_rows {
            foreach island [lindex $row 3] {
                lassign $island side width x0 items
                set edge [expr {$x0 + 0.36 * ([llength $items] - 1) + 0.145 + [rule diff_space] / 2.0}]
                set needed [expr {max($needed, $edge)}]
            }
            foreach route [lindex $row 4] {
                foreach x [concat [lindex $route 2] [lindex $route 3]] {
                    set needed [expr {max($needed, $x + 0.16 + [rule m1_space] / 2.0)}]
                }
            }
        }
        foreach x [concat $driver_vddp_x [lmap {name input} $driver_inputs {lindex $input 1}]] {
            set needed [expr {max($needed, $x + 0.16 + [rule m2_space] / 2.0)}]
        }
        return [up $needed]
    }

    # one row in the current frame; returns its vias to metal2 as
    # {net x y} in the frame
    proc driver_row {wn wp islands routes pitch} {
        variable driver_vddp_x
        set n_width 0.0
        foreach island $islands {
            lassign $island side width
            if {$side eq "n"} { set n_width [expr {max($n_width, $width)}] }
        }
        set level [driver_levels $wn $wp $n_width]
        dict with level {}
        set height [dict get $plan height]
        set rail [dict get $plan rail]
        set endcap [rule poly_endcap]

        # RAILS AND WELL
        rect m1 0 0 $pitch $rail
        rect m1 0 [expr {$height - $rail}] $pitch $height
        rect m1 0 [expr {$yp0 - 0.17}] $pitch [expr {$yp0 + 0.13}]
        rect nwell 0 [dict get $plan nwell] $pitch $height

        # ISLANDS
        set contacts [dict create]
        set gates [dict create]
        foreach island $islands {
            lassign $island side width x0 items
            set y0 [expr {$side eq "n" ? $yn0 : $yp0}]
            set y1 [expr {$y0 + $width}]
            set x $x0
            foreach item $items {
                lassign [split $item :] kind net pad
                set key [format %.3f $x]
                switch -- $kind {
                    c - u {
                        if {$kind eq "u" && ($side ne "p" || $width < 0.84)} {
                            error "fm::sl_driver: $item at $key: an upper contact needs a 0.84 um pfet island"
                        }
                        set y [expr {$side eq "n" ? $yc_n : ($kind eq "u" ? $yu_p : $yc_p)}]
                        dict set contacts $side,$key [list $net $y]
                    }
                    g {
                        if {[dict exists $gates $key]} {
                            set gate [dict get $gates $key]
                            if {[dict get $gate net] ne $net} {
                                error "fm::sl_driver: two gates at $key ([dict get $gate net] and $net)"
                            }
                        } else {
                            set gate [dict create net $net pad "" lo $y0 hi $y1]
                        }
                        if {$pad ne ""} { dict set gate pad $pad }
                        dict set gate lo [expr {min([dict get $gate lo], $y0)}]
                        dict set gate hi [expr {max([dict get $gate hi], $y1)}]
                        dict set gates $key $gate
                    }
                    default {
                        error "fm::sl_driver: unknown item $item"
                    }
                }
                set x [expr {$x + 0.36}]
            }
            set last [expr {$x - 0.36}]
            rect [expr {$side eq "n" ? "ndiff" : "pdiff"}] [expr {$x0 - 0.145}] $y0 [expr {$last + 0.145}] $y1
        }

        # GATES
        # a gate on both sides is one line through the channel; its pad sits
        # below the nfets (t0) or in the channel
        dict for {key gate} $gates {
            set lo [expr {[dict get $gate lo] - $endcap}]
            set hi [expr {[dict get $gate hi] + $endcap}]
            set pad [dict get $gate pad]
            if {$pad ne ""} {
                if {![dict exists $level $pad]} {
                    error "fm::sl_driver: gate [dict get $gate net] at $key: no level $pad in this row"
                }
                set y [dict get $level $pad]
                set lo [expr {min($lo, $y - 0.165)}]
                set hi [expr {max($hi, $y + 0.165)}]
                gate_contact $key $y 0 0
            }
            rect poly [expr {$key - 0.075}] $lo [expr {$key + 0.075}] $hi
        }

        # CONTACTS
        dict for {place contact} $contacts {
            lassign [split $place ,] side key
            lassign $contact net y
            cut [expr {$side eq "n" ? "ndc" : "pdc"}] $key $y 0.17
            if {$side eq "n" && $net eq "VSS"} {
                rect li [expr {$key - 0.085}] 0.095 [expr {$key + 0.085}] [expr {$y + 0.165}]
                cut mcon $key 0.18 0.17
            } elseif {$side eq "p" && $net eq "VDDP"} {
                drop $key $y $vddp_y
            } else {
                rect li [expr {$key - 0.085}] [expr {$y - 0.165}] [expr {$key + 0.085}] [expr {$y + 0.165}]
            }
            if {$side eq "n" && [dict exists $contacts p,$key]} {
                lassign [dict get $contacts p,$key] p_net p_y
                if {$p_net eq $net} {
                    riser $key $y $p_y
                }
            }
        }

        # ROUTES
        set vias [list [list VDDP $driver_vddp_x $vddp_y]]
        via1_on $driver_vddp_x $vddp_y
        foreach route $routes {
            lassign $route net name xs via_xs
            if {$name eq "bar"} {
                set ys {}
                foreach x $xs {
                    set key [format %.3f $x]
                    if {![dict exists $contacts p,$key] || [lindex [dict get $contacts p,$key] 0] ne $net} {
                        error "fm::sl_driver: no pfet contact of $net at $key"
                    }
                    lappend ys [lindex [dict get $contacts p,$key] 1]
                }
                set y [lindex $ys 0]
                rect li [expr {[lindex $xs 0] - 0.165}] [expr {$y - 0.085}] [expr {[lindex $xs end] + 0.165}] \
                    [expr {$y + 0.085}]
                continue
            }
            if {![dict exists $level $name]} {
                error "fm::sl_driver: route of $net: no level $name in this row"
            }
            set y [dict get $level $name]
            foreach x $xs {
                set key [format %.3f $x]
                set found 0
                if {[dict exists $gates $key] && [dict get $gates $key net] eq $net} {
                    set pad [dict get $gates $key pad]
                    if {$pad eq ""} {
                        error "fm::sl_driver: route of $net at $name: the gate at $key has no pad"
                    }
                    drop $key [dict get $level $pad] $y
                    set found 1
                }
                set n_y ""
                set p_y ""
                if {[dict exists $contacts n,$key] && [lindex [dict get $contacts n,$key] 0] eq $net} {
                    set n_y [lindex [dict get $contacts n,$key] 1]
                }
                if {[dict exists $contacts p,$key] && [lindex [dict get $contacts p,$key] 0] eq $net} {
                    set p_y [lindex [dict get $contacts p,$key] 1]
                }
                if {$n_y ne "" && $p_y ne "" && $y >= $n_y && $y <= $p_y} {
                    drop $key $y $y
                    set found 1
                } elseif {$n_y ne "" && ($p_y eq "" || $y < $n_y)} {
                    drop $key $n_y $y
                    set found 1
                } elseif {$p_y ne ""} {
                    drop $key $p_y $y
                    set found 1
                }
                if {!$found} {
                    error "fm::sl_driver: route of $net at $name: no terminal of $net at $key"
                }
            }
            foreach x $via_xs {
                via1_on $x $y
                lappend vias [list $net $x $y]
            }
            set all [lsort -real [concat $xs $via_xs]]
            track [lindex $all 0] [lindex $all end] $y
        }
        return $vias
    }

    proc sl_driver {args} {
        variable sense
        variable driver
        variable driver_rows
        variable driver_inputs
        variable driver_lanes
        variable driver_drawn
        variable tap_strip_width
        set caller fm::sl_driver
        set defaults [dict create origin {0 0} pitch "" strips 0 l $driver(l)]
        foreach name {drv_p_w drv_n_w eq_w} {
            dict set defaults $name $sense($name)
        }
        foreach name {inv_n_w inv_p_w kb_n_w kb_p_w eqd_n_w eqd_p_w eql_n_w eql_p_w pu_n_w pu_p_w pd_n_w pd_p_w clamp_w} {
            dict set defaults $name $driver($name)
        }
        set opt [options $caller $defaults $args]
        dict with opt {}
        check_point $caller origin $origin
        check_flag $caller strips $strips

        # DEVICES
        dict for {name fingers} $driver_drawn {
            set width [set $name]
            check_width $caller $name $width
            if {abs($width - [tcl::mathop::+ {*}$fingers]) > 1e-6} {
                set count [llength $fingers]
                set widths [lsort -unique -real -decreasing $fingers]
                if {[llength $widths] == 1} {
                    set drawn [format "%d finger%s of %.2f um" $count [expr {$count > 1 ? "s" : ""}] $widths]
                } else {
                    set drawn "fingers of [join [lmap finger $fingers { format %.2f $finger }] { and }] um"
                }
                error "$caller: $name = $width um: the rows draw it as $drawn"
            }
        }
        check_length $caller l $l
        if {abs($l - 0.15) > 1e-9} {
            error "$caller: l = $l um: the layout draws every device at 0.15 um"
        }

        # PITCH
        set column [driver_column]
        dict for {name x} $driver_lanes {
            if {abs([dict get $column $name] - $x) > 1e-6} {
                error [format "%s: the TCAM cell's %s column is at %.3f um, but the rows were laid out for %.3f um" \
                    $caller $name [dict get $column $name] $x]
            }
        }
        if {$pitch eq ""} {
            set pitch [dict get $column width]
        }
        check_number $caller pitch $pitch
        if {![on_grid $pitch]} {
            error "$caller: pitch = $pitch um is off the [rule grid] um grid"
        }
        set needed [driver_pitch_needed]
        if {$pitch < $needed - 1e-9} {
            error [format "%s: pitch = %s um is narrower than the %.3f um that the driver's rows need" \
                $caller $pitch $needed]
        }

        # STRIPS AND ROWS
        lassign $origin ox oy
        set strip_width [expr {$strips ? $tap_strip_width : 0.0}]
        set x0 [expr {$ox + $strip_width}]
        set cell_width [expr {$pitch + 2 * $strip_width}]
        set strip_list {}
        set vias {}
        set bases {}
        set y_row $oy
        foreach row $driver_rows {
            lassign $row wn wp flip islands routes
            set plan [row_plan $wn $wp]
            set height [dict get $plan height]
            if {$strips} {
                set r [llength $bases]
                set left [tap_strip -origin [list $ox $y_row] -wn $wn -wp $wp -wordline 0 -flip $flip]
                set right [tap_strip -origin [list [expr {$x0 + $pitch}] $y_row] -wn $wn -wp $wp -wordline 0 \
                    -flip $flip]
                lappend strip_list [list strip left$r {*}[dict get $left bbox]] [list strip right$r {*}[dict get $right bbox]]
            }
            place $x0 $y_row $pitch 0 $height $flip
            foreach via [driver_row $wn $wp $islands $routes $pitch] {
                lassign $via net x y
                lappend vias [list $net $x [map_y $y]]
            }
            lappend bases [list $y_row $height $flip]
            set y_row [expr {$y_row + $height}]
        }
        set top $y_row

        # METAL3 INPUTS
        set pins [dict create]
        place $x0 $oy $pitch 0
        dict for {name input} $driver_inputs {
            lassign $input r x y
            lassign [lindex $bases $r] base height flip
            set y [expr {$base - $oy + ($flip ? $height - $y : $y)}]
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            cut via2 $x $y 0.28
            lappend vias [list $name $x [expr {$oy + $y}]]
            rect m3 [expr {-$strip_width}] [expr {$y - 0.165}] [expr {$pitch + $strip_width}] [expr {$y + 0.165}]
            dict set pins $name [list m3 {*}[map_rect [expr {-$strip_width}] [expr {$y - 0.165}] \
                [expr {$pitch + $strip_width}] [expr {$y + 0.165}]]]
        }

        # LANES
        # every net's vias at one x are joined by a metal2 lane; K and M come
        # in at the bottom edge, the search lines leave at the top
        set lanes [dict create]
        foreach via $vias {
            lassign $via net x y
            dict lappend lanes "$net [format %.3f $x]" [expr {$y - $oy}]
        }
        dict for {lane ys} $lanes {
            lassign $lane net x
            set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
            set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
            if {$net in {K M}} {
                set lo 0
                dict set pins $net [list m2 {*}[map_rect [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.3]]
            }
            if {$net in {SL1 SL2}} {
                set hi [expr {$top - $oy}]
                dict set pins $net [list m2 {*}[map_rect [expr {$x - 0.07}] [expr {$hi - 0.3}] [expr {$x + 0.07}] $hi]]
            }
            rect m2 [expr {$x - 0.07}] $lo [expr {$x + 0.07}] $hi
        }

        # SUPPLY PINS
        lassign [lindex $bases 0] base height flip
        set rail [dict get [row_plan {*}[lrange [lindex $driver_rows 0] 0 1]] rail]
        set vss_y [expr {$flip ? $height : 0.0}]
        set vdd_y [expr {$flip ? 0.0 : $height}]
        place $ox $oy $cell_width 0
        dict set pins VSS [list m1 {*}[map_rect 0 [expr {max(0.0, $vss_y - $rail)}] $cell_width [expr {$vss_y + $rail}]]]
        dict set pins VDD [list m1 {*}[map_rect 0 [expr {max(0.0, $vdd_y - $rail)}] $cell_width [expr {$vdd_y + $rail}]]]

        return [dict create bbox [list $ox $oy [expr {$ox + $cell_width}] $top] pins $pins strips $strip_list \
            rows [llength $driver_rows] pitch $pitch column [list $x0 [expr {$x0 + $pitch}]]]
    }
}
