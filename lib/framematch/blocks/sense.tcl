# Matchline sense amplifier of one word, at the word's pitch: the source
# mirror on the left, then the logic in the cell's nfet and pfet rows. Device
# islands are drawn at a relaxed contact pitch, so that contacts and gate
# contacts never crowd each other. Each output joins its nfet and pfet drains
# with an li riser in one column, gate contacts reach metal1 tracks, and the
# controls arrive on metal2 straps that run through every word.

namespace eval fm {
    proc contact_x {island net {which 0}} {
        set found [lsearch -all -inline -index 1 [dict get $island contacts] $net]
        if {$which eq "all"} { return [lmap item $found {lindex $item 0}] }
        return [lindex $found $which 0]
    }

    proc gate_x {island net {which 0}} {
        set found [lsearch -all -inline -index 1 [dict get $island gates] $net]
        if {$which eq "all"} { return [lmap item $found {lindex $item 0}] }
        return [lindex $found $which 0]
    }

    # a control strap in metal2 up the whole word, fed by a via1 at each
    # level; returns its pin
    proc control_strap {x levels height} {
        foreach y $levels {
            via1_on $x $y
        }
        strap $x $height
        list m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
    }

    # metal1 track levels and device rows of the periphery logic at the
    # word's pitch, shared by the sense amplifier and the MLOFF gate
    proc logic_levels {unit} {
        set plan [row_plan $unit $unit]
        set t0 0.57
        set yn0 [expr {$t0 + 0.085 + [rule pc_diff]}]
        set yc_n [expr {$yn0 + $unit / 2.0}]
        set t2 [expr {$yn0 + $unit + [rule pc_diff] + 0.085}]
        set yp0 [dict get $plan yp0]
        dict create plan $plan unit $unit t0 $t0 t1 $yc_n t2 $t2 t3 [expr {$t2 + 0.385}] \
            yn0 $yn0 yc_n $yc_n yp0 $yp0 yc_p [expr {$yp0 + $unit / 2.0}] vddp_y 2.365
    }

    proc ml_sense {args} {
        variable sense
        set caller fm::ml_sense
        set opt [options $caller [dict create origin {0 0} legs $sense(src_legs) sn_out 0] $args]
        dict with opt {}
        check_point $caller origin $origin
        check_flag $caller sn_out $sn_out
        set unit 0.42
        foreach {name count} {inv_n_w 1 inv_p_w 2 nand_n_w 2 nand_p_w 2 out_n_w 2 out_p_w 4 mrst_w 1 mpre_w 1 keep_w 1} {
            if {[fingers $caller $name $sense($name) $unit] != $count} {
                error "$caller: $name = $sense($name) um: the layout draws it as $count fingers of $unit um"
            }
        }
        set sense_fingers [fingers $caller sns_w $sense(sns_w) $unit]
        set enable_fingers [fingers $caller men_w $sense(men_w) $unit]
        foreach name {sns_l mrst_l men_l mpre_l inv_l} {
            if {abs($sense($name) - 0.15) > 1e-9} {
                error "$caller: $name = $sense($name) um: the layout draws it at 0.15 um"
            }
        }

        # HEIGHTS
        set level [logic_levels $unit]
        dict with level {}
        set height [dict get $plan height]
        set rail [dict get $plan rail]
        set p_pc [expr {$yp0 - [rule pc_pdiff] - 0.085}]
        set vddp_bottom 2.215
        set vddp_top 2.515
        set vddp_y 2.365
        set ml_y [dict get $plan ml_y]

        lassign $origin x0 y0

        # SOURCE MIRROR
        # The mirror is drawn in parts around tap strips of its own, two for
        # up to 40 legs and one more pair for each further 40, so that no
        # finger lies farther from an n-tap than the middle of a part of at
        # most 20 legs, which carries an n-tap over its gate contact. The
        # parts' wells stay a well spacing apart below each inner strip's
        # p-tap, which the strip sits in the middle of.
        set left [tap_strip -origin [list $x0 $y0] -wn $unit -wp $unit -wordline 0]
        set strip_width [expr {[lindex [dict get $left bbox] 2] - $x0}]
        set parts [expr {2 * (($legs + 39) / 40)}]
        if {$legs % (2 * $parts)} {
            error "$caller: legs = $legs must be a multiple of [expr {2 * $parts}], $parts parts of whole pairs"
        }
        # the mirror's source rail (2.215 um up its frame) becomes the VDDP rail
        set mirror_y [expr {$vddp_top - 2.215}]
        set halves {}
        set inners {}
        set wells {}
        set gap [rule nwell_space]
        set x $strip_width
        for {set part 0} {$part < $parts} {incr part} {
            set drawn [mirror -type p -ref 0 -out [expr {$legs / $parts}] -origin [list [expr {$x0 + $x}] [expr {$y0 + $mirror_y}]]]
            set source_top [lindex [dict get $drawn pins source] 4]
            if {abs($source_top - ($y0 + $vddp_top)) > 1e-6} {
                error "$caller: the mirror's source rail ends at [expr {$source_top - $y0}] um, not at the VDDP rail's $vddp_top um"
            }
            lappend halves $drawn
            set half_end [expr {[lindex [dict get $drawn bbox] 2] - $x0}]
            lappend wells [list $x $half_end]
            if {$part == 0} {
                set first_end $half_end
            }
            if {$part < $parts - 1} {
                set inner_x [expr {$half_end + ($gap - $strip_width) / 2.0}]
                lappend inners [tap_strip -origin [list [expr {$x0 + $inner_x}] $y0] -wn $unit -wp $unit -wordline 0]
                set x [expr {$half_end + $gap}]
            }
        }
        set mirror [lindex $halves 0]
        set second [lindex $halves end]
        set mirror_end $half_end
        set strip_x $mirror_end
        set strip [tap_strip -origin [list [expr {$x0 + $strip_x}] $y0] -wn $unit -wp $unit]

        # LOGIC COLUMNS
        # MEN's fingers alternate SRC and ML contacts leftwards from the ML
        # contact that it shares with MRST, so each extra finger moves the
        # logic right by one contact pitch pair
        set n0 [expr {$strip_x + $strip_width + 1.0 + 0.72 * ($enable_fingers - 1)}]
        place $x0 $y0 0 0
        set n1_items [list {c ML} [list g MLRST 0.15 $t0] {c VSS}]
        for {set k 0} {$k < $sense_fingers} {incr k} {
            lappend n1_items [list g ML 0.15 $t2] [list c [expr {$k % 2 ? "VSS" : "SN"}]]
        }
        set n1 [island n [expr {$n0 - 0.145}] $yn0 $unit $n1_items]
        set p1_items [list {c ML}]
        for {set k 1} {$k <= $enable_fingers} {incr k} {
            set p1_items [linsert $p1_items 0 [list c [expr {$k % 2 ? "SRC" : "ML"}]] [list g EN_B 0.15 $p_pc]]
        }
        set p1 [island p [expr {$n0 - 0.72 * $enable_fingers - 0.145}] $yp0 $unit $p1_items]
        set p0 [lindex [contact_x $n1 SN all] end]
        set keep_l $sense(keep_l)
        set p2 [island p [expr {$p0 - 0.145}] $yp0 $unit [list {c SN} [list g MLRST_B 0.15 $p_pc] {c VDDP} \
            {g SN 0.15 0} {c INT} [list g SN 0.15 $p_pc] {c VDDP} [list g INT $keep_l $p_pc] {c SN}]]
        set n2a [island n [expr {$p0 + 0.72 - 0.145}] $yn0 $unit [list {c VSS} [list g SN 0.15 $t2] {c INT}]]
        set z [expr {$p0 + 4.6 + ($keep_l - 2.0)}]
        set n2b [island n [expr {$z - 0.145}] $yn0 $unit [list {c VSS} [list g PG_EN 0.15 $t0] {c NX} \
            [list g INT 0.15 $t2] {c NAND} [list g INT 0.15 $t2] {c NX} [list g PG_EN 0.15 $t0] {c VSS}]]
        set n2c [island n [expr {$z + 3.60 - 0.145}] $yn0 $unit [list {c VSS} [list g NAND 0.15 $t2] {c MLSO} \
            [list g NAND 0.15 $t2] {c VSS}]]
        set p3 [island p [expr {$z + 0.72 - 0.145}] $yp0 $unit [list {c VDD} {g INT 0.15 0} {c NAND} \
            {g INT 0.15 0} {c VDD} [list g PG_EN 0.15 $p_pc] {c NAND} [list g PG_EN 0.15 $p_pc] {c VDD} \
            {g NAND 0.15 0} {c MLSO} {g NAND 0.15 0} {c VDD} [list g NAND 0.15 $p_pc] {c MLSO} \
            [list g NAND 0.15 $p_pc] {c VDD}]]
        set right_strip_x [expr {[dict get $p3 x_end] + 0.6}]
        set width [up [expr {$right_strip_x + $strip_width}]]

        # gates that cross both rows, one poly line each
        foreach x [concat [gate_x $n2a SN all] [gate_x $n2b INT all] [gate_x $n2c NAND all]] {
            rect poly [expr {$x - 0.075}] [expr {$yn0 + $unit}] [expr {$x + 0.075}] $yp0
        }

        # WELLS AND RAILS
        rect nwell 0 [expr {$yp0 - [rule nwell_pdiff] - 0.1}] $width $height
        set well_bottom [expr {$mirror_y + 0.48 - [rule nwell_pdiff]}]
        foreach well $wells {
            rect nwell [lindex $well 0] $well_bottom [lindex $well 1] $height
        }
        rect m1 0 0 $width $rail
        rect m1 0 [expr {$height - $rail}] $width $height
        rect m3 0 [expr {$ml_y - 0.165}] $width [expr {$ml_y + 0.165}]
        rect m1 0 $vddp_bottom [dict get $p2 x_end] $vddp_top

        # MIRROR N-TAPS
        # The strips stand only at the ends of each mirror part, so an n-tap
        # over each part's gate contact, in the well under VDD, keeps the
        # middle of a long part (the replica's) within the tap pitch.
        set y_tap [expr {$height - 0.515}]
        foreach half $halves {
            lassign [dict get $half pins gate] layer gx1 gy1 gx2 gy2
            set x [expr {($gx1 + $gx2) / 2.0 - $x0}]
            rect nsd [expr {$x - 0.205}] [expr {$y_tap - 0.205}] [expr {$x + 0.205}] [expr {$y_tap + 0.205}]
            cut nsc $x $y_tap 0.17
            rect li [expr {$x - 0.085}] [expr {$y_tap - 0.165}] [expr {$x + 0.085}] [expr {$height - 0.095}]
            cut mcon $x [expr {$height - 0.18}] 0.17
        }

        # SUPPLY CONTACTS
        foreach island [list $n1 $n2a $n2b $n2c] {
            foreach x [contact_x $island VSS all] {
                rail_tap $x $yc_n $plan VSS
                rect li [expr {$x - 0.165}] [expr {$yc_n - 0.085}] [expr {$x + 0.165}] [expr {$yc_n + 0.085}]
            }
        }
        foreach x [contact_x $p3 VDD all] {
            rail_tap $x $yc_p $plan VDD
            rect li [expr {$x - 0.165}] [expr {$yc_p - 0.085}] [expr {$x + 0.165}] [expr {$yc_p + 0.085}]
        }
        foreach x [contact_x $p2 VDDP all] {
            drop $x $yc_p $vddp_y
        }

        # MATCHLINE
        set x_ml [contact_x $n1 ML]
        via_up $x_ml $yc_n
        rect m2 [expr {$x_ml - 0.14}] [expr {$yc_n - 0.185}] [expr {$x_ml + 0.14}] [expr {$yc_n + 0.185}]
        cut via2 $x_ml $yc_n 0.28
        rect m3 [expr {$x_ml - 0.165}] [expr {$yc_n - 0.165}] [expr {$x_ml + 0.165}] [expr {$yc_n + 0.165}]
        riser $x_ml $yc_n $yc_p
        rect m1 [expr {$x_ml - 0.16}] $yc_n [expr {$x_ml + 0.16}] $t2
        set ml_gates [gate_x $n1 ML all]
        foreach x $ml_gates { drop $x $t2 $t2 }
        set ml_enable [lrange [contact_x $p1 ML all] 0 end-1]
        foreach x $ml_enable { drop $x $yc_p $t2 }
        track [lindex [concat $ml_enable $x_ml] 0] [lindex $ml_gates end] $t2

        # SOURCE NODE
        set x_src [contact_x $p1 SRC all]
        foreach x $x_src { drop $x $yc_p $t0 }
        track [expr {$mirror_end - 0.3}] [lindex $x_src end] $t0

        # SENSE NODE
        set sn_points {}
        foreach x [contact_x $n1 SN all] {
            if {$x == $p0} {
                riser $x $yc_n $yc_p
            }
            drop $x $yc_n $t3
            lappend sn_points $x
        }
        set x_last_sn [contact_x $p2 SN 1]
        drop $x_last_sn $yc_p $t3
        foreach x [gate_x $n2a SN all] { drop $x $t2 $t3 ; lappend sn_points $x }
        foreach x [lrange [gate_x $p2 SN all] 1 end] { drop $x $p_pc $t3 ; lappend sn_points $x }
        lappend sn_points $x_last_sn
        track [lindex $sn_points 0] [tcl::mathfunc::max {*}$sn_points] $t3

        # SENSE NODE OUT
        # Where asked, SN leaves on metal3 at its own track's height for the
        # right edge: the replica's SN turns the delay line's source on, and
        # the line's SN turns every word's source off. The stack stands on
        # the first SN contact, clear of the metal2 straps.
        if {$sn_out} {
            set x_tap [lindex [contact_x $n1 SN all] 0]
            via1_on $x_tap $t3
            rect m2 [expr {$x_tap - 0.14}] [expr {$t3 - 0.185}] [expr {$x_tap + 0.14}] [expr {$t3 + 0.185}]
            cut via2 $x_tap $t3 0.28
            rect m3 [expr {$x_tap - 0.165}] [expr {$t3 - 0.165}] [expr {$x_tap + 0.165}] [expr {$t3 + 0.165}]
        }

        # MLSO_INT
        set x_int [contact_x $n2a INT]
        riser $x_int $yc_n $yc_p
        drop $x_int $yc_n $t2
        set x_keep [gate_x $p2 INT]
        drop $x_keep $p_pc $t2
        foreach x [gate_x $n2b INT all] { drop $x $t2 $t2 }
        track $x_int [lindex [gate_x $n2b INT all] end] $t2

        # NAND NODE
        set nand_points {}
        set x_nand [contact_x $n2b NAND]
        riser $x_nand $yc_n $yc_p
        drop $x_nand $yc_n $t3
        lappend nand_points $x_nand
        foreach x [lrange [contact_x $p3 NAND all] 1 end] { drop $x $yc_p $t3 ; lappend nand_points $x }
        foreach x [gate_x $n2c NAND all] { drop $x $t2 $t3 ; lappend nand_points $x }
        foreach x [lrange [gate_x $p3 NAND all] 2 end] { drop $x $p_pc $t3 ; lappend nand_points $x }
        track [lindex $nand_points 0] [tcl::mathfunc::max {*}$nand_points] $t3

        # NAND STACK NODE
        set nx [contact_x $n2b NX all]
        foreach x $nx { drop $x $yc_n $t1 }
        track [lindex $nx 0] [lindex $nx end] $t1

        # OUTPUT
        set x_out [contact_x $n2c MLSO]
        riser $x_out $yc_n $yc_p
        drop $x_out $yc_n $t1
        set x_out2 [contact_x $p3 MLSO 1]
        drop $x_out2 $yc_p $t1
        track $x_out $width $t1

        # CONTROL STRAPS
        set pins [dict create]
        set x_rst [gate_x $n1 MLRST]
        drop $x_rst $t0 $t0
        dict set pins MLRST [control_strap $x_rst $t0 $height]

        set enable_gates [gate_x $p1 EN_B all]
        foreach x $enable_gates { drop $x $p_pc $t3 }
        set x_en [lindex $enable_gates end]
        track [lindex $enable_gates 0] $x_en $t3
        dict set pins EN_B [control_strap $x_en $t3 $height]

        set x_pre [gate_x $p2 MLRST_B]
        drop $x_pre $p_pc $t2
        dict set pins MLRST_B [control_strap $x_pre $t2 $height]

        set pg_n [gate_x $n2b PG_EN all]
        set pg_p [lrange [gate_x $p3 PG_EN all] 0 1]
        foreach x $pg_n { drop $x $t0 $t0 }
        foreach x $pg_p { drop $x $p_pc $t2 }
        set x_pg [contact_x $p3 NAND 1]
        track [lindex $pg_n 0] $x_pg $t0
        track [lindex $pg_p 0] [lindex $pg_p end] $t2
        dict set pins PG_EN [control_strap $x_pg [list $t0 $t2] $height]

        # the parts' drain lines and gate pads joined across the strips
        foreach name {out gate} {
            lassign [dict get $mirror pins $name] layer ax1 ay1 ax2 ay2
            lassign [dict get $second pins $name] layer bx1 by1 bx2 by2
            rect m1 [expr {$ax1 - $x0}] [expr {$ay1 - $y0}] [expr {$bx2 - $x0}] [expr {$ay2 - $y0}]
        }
        set gate [dict get $mirror pins gate]
        set x_vbp [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 - $x0}]
        set y_vbp [expr {([lindex $gate 2] + [lindex $gate 4]) / 2.0 - $y0}]
        dict set pins VBP [control_strap $x_vbp $y_vbp $height]

        set x_vddp [expr {$strip_width + ($first_end - $strip_width) / 4.0}]
        dict set pins VDDP [control_strap $x_vddp $vddp_y $height]

        set right [tap_strip -origin [list [expr {$x0 + $right_strip_x}] $y0] -wn $unit -wp $unit -wordline 0]
        place $x0 $y0 0 0

        dict set pins ML [list m3 0 [expr {$ml_y - 0.165}] $width [expr {$ml_y + 0.165}]]
        dict set pins MLSO [list m1 [expr {$width - 0.3}] [expr {$t1 - 0.115}] $width [expr {$t1 + 0.115}]]
        if {$sn_out} {
            rect m3 [expr {$x_tap - 0.165}] [expr {$t3 - 0.15}] $width [expr {$t3 + 0.15}]
            dict set pins SN [list m3 [expr {$width - 0.3}] [expr {$t3 - 0.15}] $width [expr {$t3 + 0.15}]]
        }
        dict set pins VSS [list m1 0 0 $width $rail]
        dict set pins VDD [list m1 0 [expr {$height - $rail}] $width $height]
        set strips {}
        set named [list left $left]
        foreach inner $inners {
            lappend named [expr {[llength $named] == 2 ? "mirror" : "mirror[expr {[llength $named] / 2 - 1}]"}] $inner
        }
        foreach {name drawn} [concat $named [list middle $strip right $right]] {
            lappend strips [list strip $name {*}[dict get $drawn bbox]]
        }
        return [dict create bbox [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]] pins $pins plan $plan \
            strips $strips]
    }

    # a saved amplifier cell with its ports and floorplan, from the options
    # of ml_sense
    proc sense_cell {name args} {
        variable built
        variable out
        new_cell $name
        set built($name) [ml_sense {*}$args]
        set sense $built($name)
        place 0 0 0 0
        foreach pin {ML MLRST MLRST_B EN_B VBP PG_EN MLSO SN VDDP VDD VSS} {
            if {[dict exists $sense pins $pin]} {
                port_label $pin {*}[dict get $sense pins $pin]
            }
        }
        save_cell $name $out

        floorplan_start $name [rule tap_distance]
        floorplan_merge "" [dict get $sense strips] 0 0
        floorplan_write $out
    }
}
