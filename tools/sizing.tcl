# Hand-equation sizing of the current-race matchline: reads the device
# figures of tools/figures.tcl, chooses the sense and source sizes, and
# predicts search time, trip, 1-bit-mismatch level, margin, replica timing
# and energy at every corner.

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval sizing {
    # DESIGN TARGETS
    # The chosen design keeps a guard inside each limit for what the hand
    # model leaves out (sense-amplifier wiring, mismatch beyond its sigma).
    variable target
    array set target {
        t_search_ns      3.0
        t_search_guard   0.9
        margin_v         0.150
        k_replica_min    1.5
        k_replica_max    2.0
        delay_guard      1.2
        sigmas           3.0
        cycle_ns         5.0
        words            16
        bits             16
        n_flip           8
        n_match          1
        load_ff          25.0
        wire_ff_um       0.15
        cell_height_um   3.04
        ref_legs         2
        driver_internal_ff 4.0
        pin_ff           1.5
        gm_over_id       10.0
        vbp_settle_ns    20.0
        vbp_settle_error 0.01
        v1mm_ratio_min   0.75
        v1mm_ratio_max   1.25
    }

    # device sizes of the sense amplifier that the sizing does not choose
    variable fixed
    array set fixed {
        men_w 2.52    men_l 0.15
        mrst_w 0.42   mrst_l 0.15
        mpre_w 0.42   mpre_l 0.15
        mclamp_w 0.42 mclamp_l 0.15
        inv_n_w 0.42  inv_p_w 0.84  inv_l 0.15
        out_n_w 0.84  out_p_w 1.68
        nand_n_w 0.84 nand_p_w 0.84
        src_w 0.84    src_l 1.0
        keep_w 0.42   sns_l 0.15
        drv_n_w 0.84  drv_p_w 1.68  eq_w 0.84
    }

    # INPUT
    proc read_table {path} {
        if {![file exists $path]} {
            error "sizing: no figure table at $path (run make figures)"
        }
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set table [dict create]
        set header 0
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            set fields [split $line \t]
            if {!$header} {
                if {$fields ne {corner figure value}} {
                    error "sizing: $path:$number: expected the header 'corner figure value', found '$line'"
                }
                set header 1
                continue
            }
            if {[llength $fields] != 3} {
                error "sizing: $path:$number: expected three tab-separated fields, found '$line'"
            }
            lassign $fields corner figure value
            if {![string is double -strict $value]} {
                error "sizing: $path:$number: the value of $figure at $corner is not a number: '$value'"
            }
            if {[dict exists $table $corner $figure]} {
                error "sizing: $path:$number: $figure at $corner is given twice"
            }
            dict set table $corner $figure $value
        }
        if {!$header} {
            error "sizing: $path holds no table"
        }
        return $table
    }

    # corners in the order of a limits file, each with process, vdd and temp
    proc read_corners {path} {
        figures::read_corners $path
    }

    # the chosen design, as tools/size_ml.tcl wrote it for the generators
    proc read_design {path} {
        if {![file exists $path]} {
            error "sizing: no sense sizes at $path"
        }
        set reader [interp create]
        set status [catch {$reader eval [list source $path]; $reader eval {array get fm::sense}} sizes]
        interp delete $reader
        if {$status} {
            error "sizing: cannot read $path: $sizes"
        }
        array set sense $sizes
        foreach key {sns_w keep_l src_legs replica_legs mloff_stages} {
            if {![info exists sense($key)]} {
                error "sizing: $path has no $key"
            }
        }
        dict create sense_w $sense(sns_w) keeper_l $sense(keep_l) legs $sense(src_legs) \
            replica_legs $sense(replica_legs) stages $sense(mloff_stages)
    }

    proc figure {table corner name} {
        if {![dict exists $table $corner $name]} {
            error "sizing: the table has no $name at $corner"
        }
        return [dict get $table $corner $name]
    }

    # EQUATIONS
    # points {x y ...} in rising x; the x at which y first reaches level
    proc crossing {points level} {
        set previous {}
        foreach {x y} $points {
            if {$previous ne {}} {
                lassign $previous x0 y0
                if {($y0 - $level) * ($y - $level) <= 0 && $y != $y0} {
                    return [expr {$x0 + ($level - $y0) * ($x - $x0) / ($y - $y0)}]
                }
            }
            set previous [list $x $y]
        }
        error "sizing: the level $level is outside the curve"
    }

    # current-voltage curve of the compare pair, {V I ...} sorted by V
    proc pair_curve {table corner {prefix pair_ua}} {
        set points {}
        foreach name [dict keys [dict get $table $corner]] {
            if {[regexp "^${prefix}@(\[0-9.\]+)\$" $name -> volts]} {
                lappend points [list $volts [dict get $table $corner $name]]
            }
        }
        if {[llength $points] < 2} {
            error "sizing: the table has no $prefix curve at $corner"
        }
        # no current flows at 0 V, which anchors the curve below its first point
        return [concat 0.0 0.0 {*}[lsort -real -index 0 $points]]
    }

    # settled level of a line that one conducting pair holds against I_ML;
    # a current beyond the measured curve lifts the line past its last point
    proc v1mm {curve current_ua} {
        if {$current_ua > [lindex $curve end]} {
            return Inf
        }
        crossing $curve $current_ua
    }

    proc t_ml_ns {c_ml_ff v_trip current_ua} {
        expr {$c_ml_ff * $v_trip / $current_ua}
    }

    proc t_lead_ns {t_ml k_replica} {
        expr {$t_ml * (1.0 - 1.0 / $k_replica)}
    }

    # replica against the slowest matched word: the source mismatch of each
    # (relative, already divided down by its leg count) and the trip mismatch
    # of both, taken at the given number of sigmas
    proc spread_ns {t_ml sigma_word sigma_replica v_trip sigma_trip_v sigmas} {
        set relative [expr {hypot(hypot($sigma_word, $sigma_replica), sqrt(2.0) * $sigma_trip_v / $v_trip)}]
        expr {$sigmas * $relative * $t_ml}
    }

    proc worst {values {sense max}} {
        set best {}
        foreach {corner value} $values {
            if {$best eq {} || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
                set best [list $corner $value]
            }
        }
        if {$best eq {}} {
            error "sizing: no value to pick the worst of"
        }
        return $best
    }

    proc margin_met {margin_v limit_v} {
        expr {$margin_v >= $limit_v - 1e-12}
    }

    proc delay_met {t_delay t_lead spread} {
        expr {$t_delay > $t_lead + $spread}
    }

    # PER-CORNER PREDICTION
    proc candidates {table corners} {
        set found {}
        foreach name [dict keys [dict get $table [dict get [lindex $corners 0] name]]] {
            if {[regexp {^trip_v@([0-9.]+)_([0-9.]+)$} $name -> sense keeper]} {
                set everywhere 1
                foreach corner $corners {
                    set c [dict get $corner name]
                    if {![dict exists $table $c $name] || ![dict exists $table $c tsa_ps@${sense}_$keeper@0.4]} {
                        set everywhere 0
                    }
                }
                if {$everywhere} { lappend found [list $sense $keeper] }
            }
        }
        return $found
    }

    # Sense delay at a matchline slope in V/ns, from the delays measured at
    # 0.4 and 1.2 V/ns, linear in 1/slope; a faster slope keeps the 1.2 V/ns
    # figure. kind is tsa (to the loaded MLSO) or tsai (to MLSO_INT).
    proc sense_delay_ns {table corner tag kind slope} {
        set slow [figure $table $corner ${kind}_ps@$tag@0.4]
        set fast [figure $table $corner ${kind}_ps@$tag@1.2]
        if {$slope >= 1.2} {
            return [expr {$fast / 1000.0}]
        }
        set weight [expr {(1.0 / $slope - 1.0 / 1.2) / (1.0 / 0.4 - 1.0 / 1.2)}]
        expr {($fast + $weight * ($slow - $fast)) / 1000.0}
    }

    proc c_ml_ff {table corner sense_w} {
        variable target
        variable fixed
        set cell [figure $table $corner cml_match_ff]
        set gate [expr {[figure $table $corner cg_n_ff_um] * $sense_w}]
        set drains [expr {[figure $table $corner cd_p_ff_um] * $fixed(men_w)
            + [figure $table $corner cd_n_ff_um] * ($fixed(mrst_w) + $fixed(mclamp_w))}]
        expr {$target(words) * $cell + $gate + $drains}
    }

    proc predict {table corner design} {
        variable target
        dict with design {}
        set c [dict get $corner name]
        set vdd [dict get $corner vdd]
        set c_ml [c_ml_ff $table $c $sense_w]
        set v_trip [figure $table $c trip_v@${sense_w}_$keeper_l]
        set t_inv [expr {[figure $table $c t_inv_ps] / 1000.0}]
        set leg [figure $table $c ileg_ua]
        set i_ml [expr {$legs * $leg}]
        set i_rep [expr {$replica_legs * $leg}]
        set k [expr {double($replica_legs) / $legs}]

        set t_en [expr {2.0 * $t_inv}]
        set t_ml [t_ml_ns $c_ml $v_trip $i_ml]
        set slope [expr {$v_trip / $t_ml}]
        set tag ${sense_w}_$keeper_l
        set t_sa [sense_delay_ns $table $c $tag tsa $slope]
        set t_replica_sense [sense_delay_ns $table $c $tag tsai [expr {$k * $slope}]]
        set t_search [expr {$t_en + $t_ml + $t_sa}]
        set v_1mm [v1mm [pair_curve $table $c] $i_ml]
        set margin [expr {$v_trip - $v_1mm}]

        set t_lead [t_lead_ns $t_ml $k]
        set sigma_unit [expr {[figure $table tt_nom sigma_ileg_pct] / 100.0}]
        set sigma_word [expr {$sigma_unit / sqrt($legs)}]
        set sigma_replica [expr {$sigma_unit / sqrt($replica_legs)}]
        set sigma_trip [expr {[figure $table tt_nom sigma_trip_mv@${sense_w}_$keeper_l] / 1000.0}]
        set spread [spread_ns $t_ml $sigma_word $sigma_replica $v_trip $sigma_trip $target(sigmas)]
        # the margin must hold in every mismatch sample, so it keeps a guard
        # of the trip's and the mismatch level's sigmas
        set margin_need [expr {$target(margin_v) + $target(sigmas) * hypot($sigma_trip, $v_1mm * $sigma_word)}]
        # MLOFF starts from the replica's MLSO_INT, not from the loaded DMLSO;
        # then the chain and the gate that raises EN_B
        set t_intrinsic [expr {$t_replica_sense + $t_inv}]
        set t_delay [expr {$t_intrinsic + $stages * $t_inv}]
        set t_off [expr {$t_en + $t_ml / $k + $t_delay}]

        return [dict create corner $c vdd $vdd c_ml_ff $c_ml v_trip $v_trip \
            i_ml_ua $i_ml i_rep_ua $i_rep t_en_ns $t_en t_ml_ns $t_ml slope_v_ns $slope t_sa_ns $t_sa \
            t_search_ns $t_search v_1mm $v_1mm margin_v $margin margin_need_v $margin_need k_replica $k \
            t_lead_ns $t_lead spread_ns $spread t_intrinsic_ns $t_intrinsic t_delay_ns $t_delay t_off_ns $t_off \
            delay_ok [delay_met $t_delay $t_lead $spread]]
    }

    proc predict_all {table corners design} {
        set rows {}
        foreach corner $corners {
            lappend rows [predict $table $corner $design]
        }
        return $rows
    }

    # CHOICE
    proc feasible {rows} {
        variable target
        foreach row $rows {
            if {[dict get $row t_search_ns] > $target(t_search_ns) * $target(t_search_guard)} { return 0 }
            if {[dict get $row margin_v] < [dict get $row margin_need_v]} { return 0 }
        }
        return 1
    }

    # The replica must lead by more than its own sense and gate delay at every
    # corner, so that MLOFF is timed by the delay chain; the weakest replica in
    # the allowed range that does so is taken, else the strongest.
    proc replica_legs {table corners design} {
        variable target
        set legs [dict get $design legs]
        set first [expr {int(ceil($target(k_replica_min) * $legs - 1e-9))}]
        set last [expr {int(floor($target(k_replica_max) * $legs + 1e-9))}]
        for {set replica $first} {$replica <= $last} {incr replica} {
            dict set design replica_legs $replica
            if {[chain_timed [predict_all $table $corners $design]]} {
                return $replica
            }
        }
        return $last
    }

    proc chain_timed {rows} {
        foreach row $rows {
            if {[dict get $row t_intrinsic_ns] >= [dict get $row t_lead_ns]} { return 0 }
        }
        return 1
    }

    # fewest delay stages that cover lead plus spread, with a guard, everywhere
    proc stages_needed {table corners design} {
        variable target
        for {set stages 0} {$stages <= 40} {incr stages 2} {
            dict set design stages $stages
            set covered 1
            foreach row [predict_all $table $corners $design] {
                set need [expr {$target(delay_guard) * ([dict get $row t_lead_ns] + [dict get $row spread_ns])}]
                if {[dict get $row t_delay_ns] <= $need} { set covered 0 }
            }
            if {$covered} { return $stages }
        }
        error "sizing: no delay chain of up to 40 stages covers the replica's lead and spread"
    }

    proc choose {table corners {only {}}} {
        variable target
        set best {}
        set nominal [figures::corner_named $corners tt_nom]
        foreach candidate [candidates $table $corners] {
            lassign $candidate sense keeper
            if {$only ne {} && "${sense}_$keeper" ne $only} continue
            for {set legs 1} {$legs <= 40} {incr legs} {
                set design [dict create sense_w $sense keeper_l $keeper legs $legs replica_legs $legs stages 0]
                set rows [predict_all $table $corners $design]
                if {![feasible $rows]} continue
                dict set design replica_legs [replica_legs $table $corners $design]
                dict set design stages [stages_needed $table $corners $design]
                set energy [dict get [energy $table $nominal $design] total_fj_bit]
                if {$best eq {} || $energy < [lindex $best 1] - 1e-9} {
                    set best [list $design $energy]
                }
            }
        }
        if {$best eq {}} {
            error "sizing: no candidate meets search time and margin at every corner"
        }
        return [lindex $best 0]
    }

    # ENERGY
    # Search-line capacitance of a column over the given number of rows, with
    # the driver's drains, and the supply energy of one flip: C VDD^2, or half
    # of it when the two lines are first equalised.
    proc c_sl_ff {table corner rows} {
        variable fixed
        set c_driver [expr {[figure $table $corner cd_n_ff_um] * ($fixed(drv_n_w) + $fixed(eq_w))
            + [figure $table $corner cd_p_ff_um] * $fixed(drv_p_w)}]
        expr {$rows * [figure $table $corner csl_ff] + $c_driver}
    }

    proc flip_fj {c_ff vdd equalised} {
        expr {$c_ff * $vdd * $vdd / ($equalised ? 2.0 : 1.0)}
    }

    # terms at one corner, each {name fJ source}
    proc energy {table corner design} {
        variable target
        variable fixed
        set c [dict get $corner name]
        set vdd [dict get $corner vdd]
        set row [predict $table $corner $design]
        dict with design {}
        set cg_n [figure $table $c cg_n_ff_um]
        set cg_p [figure $table $c cg_p_ff_um]
        set cd_n [figure $table $c cd_n_ff_um]
        set cd_p [figure $table $c cd_p_ff_um]
        set rows [expr {$target(words) + 1}]
        set wire [expr {$rows * $target(cell_height_um) * $target(wire_ff_um)}]
        set terms {}

        set c_sl [c_sl_ff $table $c $rows]
        lappend terms [list search_lines [expr {$target(n_flip) * [flip_fj $c_sl $vdd 1]}] \
            "C_SL = 17 x csl_ff (extracted tile) + driver drains = [format %.1f $c_sl] fF, 8 flips"]

        # matchlines draw their source current until MLOFF
        set charge [expr {([dict get $row i_ml_ua] * $target(words) + [dict get $row i_rep_ua]) \
            * ([dict get $row t_off_ns] - [dict get $row t_en_ns])}]
        lappend terms [list matchlines [expr {$vdd * $charge}] \
            "(16 I_ML + I_rep) x (t_off - t_en), I_ML = [format %.2f [dict get $row i_ml_ua]] uA, t_off - t_en = [format %.3f [expr {[dict get $row t_off_ns] - [dict get $row t_en_ns]}]] ns"]

        # control nets, one full swing each per search
        set c_rst [expr {$rows * $cg_n * $fixed(mrst_w) + $wire}]
        set c_rst_b [expr {$rows * $cg_p * $fixed(mpre_w) + $wire}]
        set c_en_b [expr {$rows * $cg_p * $fixed(men_w) + $wire}]
        set c_stage [expr {($cg_n + $cd_n) * $fixed(inv_n_w) + ($cg_p + $cd_p) * $fixed(inv_p_w)}]
        set c_chain [expr {($stages + 1) * $c_stage}]
        set c_control [expr {$c_rst + $c_rst_b + $c_en_b + $c_chain}]
        lappend terms [list control_nets [expr {$c_control * $vdd * $vdd}] \
            "MLRST [format %.1f $c_rst] + MLRST_B [format %.1f $c_rst_b] + EN_B [format %.1f $c_en_b] fF (gates from cg figures, wire 17 x 3.04 um x $target(wire_ff_um) fF/um), MLOFF chain [format %.1f $c_chain] fF"]

        # sense node, MLSO_INT and the loaded output of each matched word and the replica
        set c_sn [expr {$cd_n * $sense_w + $cd_p * ($fixed(keep_w) + $fixed(mpre_w)) + $cg_n * $fixed(inv_n_w) + $cg_p * $fixed(inv_p_w)}]
        set c_int [expr {$cd_n * $fixed(inv_n_w) + $cd_p * $fixed(inv_p_w) + $cg_n * $fixed(nand_n_w) + $cg_p * ($fixed(nand_p_w) + $fixed(keep_w))}]
        set c_out [expr {$cd_n * $fixed(out_n_w) + $cd_p * $fixed(out_p_w) + $target(load_ff)}]
        set switching [expr {$target(n_match) + 1}]
        lappend terms [list sense_outputs [expr {$switching * ($c_sn + $c_int + $c_out) * $vdd * $vdd}] \
            "one matched word and the replica, SN [format %.1f $c_sn] + MLSO_INT [format %.1f $c_int] + output [format %.1f $c_out] fF with a $target(load_ff) fF load"]

        set i_ref [figure $table $c iref_ua]
        lappend terms [list bias [expr {$i_ref * $vdd * $target(cycle_ns)}] \
            "iref_ua = [format %.2f $i_ref] uA over the $target(cycle_ns) ns cycle"]

        set c_pins [expr {2 * $target(pin_ff) + $target(n_flip) * $target(pin_ff) / 2.0}]
        set c_drivers [expr {$target(n_flip) * ($target(driver_internal_ff) + $cg_n * $fixed(eq_w))}]
        lappend terms [list drivers_pins [expr {($c_pins + $c_drivers) * $vdd * $vdd}] \
            "MLRST and MLEN pins, 8 key pins at $target(pin_ff) fF, $target(driver_internal_ff) fF of driver logic and the equaliser gate per flip"]

        set total 0.0
        foreach term $terms { set total [expr {$total + [lindex $term 1]}] }
        set bits [expr {$target(words) * $target(bits)}]
        return [dict create terms $terms total_fj $total total_fj_bit [expr {$total / $bits}]]
    }

    # LEVERS
    # Paper changes to the figures, for the energy attempts: a reference
    # whose leg current stays at its least value over the given corners, and
    # a cell whose matchline and search-line capacitances are scaled.
    proc flat_bias {table corners} {
        set least {}
        foreach corner $corners {
            set value [figure $table [dict get $corner name] ileg_ua]
            if {$least eq {} || $value < $least} { set least $value }
        }
        if {$least eq {}} {
            error "sizing: no corner to take the least ileg_ua from"
        }
        dict for {corner figures} $table {
            if {[dict exists $figures ileg_ua]} {
                dict set table $corner ileg_ua $least
            }
        }
        return $table
    }

    proc scale_cell {table factor} {
        if {![string is double -strict $factor] || $factor <= 0} {
            error "sizing: the cell scale must be a positive number, not '$factor'"
        }
        dict for {corner figures} $table {
            foreach name {cml_match_ff csl_ff} {
                if {[dict exists $figures $name]} {
                    dict set table $corner $name [expr {$factor * [dict get $figures $name]}]
                }
            }
        }
        return $table
    }

    # FAULTS ON PAPER
    # the stack-L fault against the row v1mm_ratio: the faulty line's level
    # over the clean prediction at the same corner
    proc fault_stack_l {table corner design} {
        variable target
        set c [dict get $corner name]
        set row [predict $table $corner $design]
        set faulty [v1mm [pair_curve $table $c pair2l_ua] [dict get $row i_ml_ua]]
        set clean [dict get $row v_1mm]
        if {$clean == Inf} {
            error "sizing: no 1-bit-mismatch level is predicted at $c, so the stack-L fault has no ratio there"
        }
        set ratio [expr {$faulty / $clean}]
        set margin [expr {[dict get $row v_trip] - $faulty}]
        dict create v_1mm $faulty ratio $ratio caught_v1mm [ratio_caught $ratio] \
            caught_margin [expr {![margin_met $margin $target(margin_v)]}] margin_v $margin
    }

    proc ratio_caught {ratio} {
        variable target
        expr {$ratio > $target(v1mm_ratio_max) || $ratio < $target(v1mm_ratio_min)}
    }

    proc fault_mirror {table corner design} {
        variable target
        dict set design legs [expr {4 * [dict get $design legs]}]
        dict set design replica_legs [expr {4 * [dict get $design replica_legs]}]
        set row [predict $table $corner $design]
        dict create v_1mm [dict get $row v_1mm] margin_v [dict get $row margin_v] \
            caught_margin [expr {![margin_met [dict get $row margin_v] $target(margin_v)]}]
    }

    # with the delay chain gone, matched lines stop where MLOFF finds them
    proc fault_replica {table corner design} {
        dict set design stages 0
        set row [predict $table $corner $design]
        set t_stop [expr {[dict get $row t_ml_ns] / [dict get $row k_replica] + [dict get $row t_delay_ns]}]
        set v_stop [expr {[dict get $row v_trip] * $t_stop / [dict get $row t_ml_ns]}]
        dict create v_stop $v_stop caught [expr {$v_stop < [dict get $row v_trip]}]
    }

    # VBP DECOUPLING
    # The diode must settle VBP within the budget after wake-up, with a
    # capacitor to VSS; gm of the long diode is taken from gm/Id.
    proc c_vbp_pf {i_ref_ua} {
        variable target
        set gm_us [expr {$target(gm_over_id) * $i_ref_ua}]
        set tau_ns [expr {$target(vbp_settle_ns) / log(1.0 / $target(vbp_settle_error))}]
        expr {$tau_ns * $gm_us / 1000.0}
    }
}
