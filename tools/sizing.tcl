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
        k_replica_max    4.0
        t_over_ns        0.15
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
        driver_internal_ff 67.0
        pin_ff           1.5
        gm_over_id       10.0
        vbp_settle_ns    20.0
        vbp_settle_error 0.01
        v1mm_ratio_min   0.75
        v1mm_ratio_max   1.25
        leg_step         2
        line_cells       6
        word_legs        20
        t_step_ns        0.2
        t_early_ns       0.6
        t_late_ns        3.5
        t_window_ns      4.0
        dt_ns            0.02
    }
    # driver_internal_ff is fm_sl_driver's own switched capacitance in one
    # equalised flip, less its equaliser's gate and half of what it hangs on
    # its lines, both of which the budget counts apart: the driver bench's
    # sl_energy_driver of 243.2 fJ at tt_nom is 75.1 fF at 1.8 V, less 3.2
    # and 4.8 fF (signoff sim of fm_cells on the work tree of commit 4721627
    # with the resized driver). The plan had assumed 4 fF.
    # leg_step: fm::mirror draws source legs in pairs that share a drain, so a
    # word's leg count is a multiple of it. fm::ml_sense draws a mirror in two
    # parts up to 40 legs and two more for each further 40, each of whole
    # pairs, and the replica's count must fit that too.
    # line_cells holds the delay line at the 6 cells with which the replica
    # bench keeps every matched word at least 252 ps over its trip at the 29
    # corners (4 cells left 117 ps at fs_1v98_m40c); 0 lets cells_needed
    # choose. The model's own count is 10, because it puts the 80-leg
    # replica's lead 1.3 to 1.9 times over the bench's. The hold is applied
    # after the choice, so that the sense and the legs are chosen on the
    # model's own line.
    # k_replica_max: the replica's own sense and the MLOFF gate take about
    # half a nanosecond at tt, more than the lead of a replica of twice a
    # word's legs, so a stronger replica is needed for the line to time
    # MLOFF.
    # t_over_ns is the replica bench's row replica_t_over: a matched word must
    # stay over its trip this long before EN_B rises.
    # word_legs holds the word's legs at the 20 that the word and the
    # reference were signed off with; 0 lets the chooser take any count. The
    # free choice is 24 legs for 0.1 fJ/bit less, and it moves every bias
    # row and the 1-bit-mismatch level at the crossings with it.
    # t_step, t_early and t_late follow the ramp deck: the step is the charge
    # of the first 0.2 ns after EN_B falls, and the currents are the means over
    # 0.2 to 1.0 ns and 3.0 to 4.0 ns. t_window is how long EN_B stays low in
    # the word bench, which V_1mm is held to.

    # predictions of one line kept while choose runs on one table
    variable memo {}
    variable memo_on 0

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
        drv_n_w 1.68  drv_p_w 3.36  eq_w 2.52
        sl_clamp_w 0.42 sl_decide_w 0.84
        en_nand_w 5.04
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
        foreach key {sns_w keep_l src_legs replica_legs mloff_cells} {
            if {![info exists sense($key)]} {
                error "sizing: $path has no $key"
            }
        }
        dict create sense_w $sense(sns_w) keeper_l $sense(keep_l) legs $sense(src_legs) \
            replica_legs $sense(replica_legs) mloff_cells $sense(mloff_cells)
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

    # current-voltage curve of the compare pair, {V I ...} sorted by V; no
    # current flows at 0 V, which anchors the curve below its first point
    proc pair_curve {table corner {prefix pair_ua}} {
        concat 0.0 0.0 [line_curve $table $corner $prefix]
    }

    # a figure against the matchline's voltage, {V y ...} sorted by V, from
    # the figures named PREFIX@V at one corner
    proc line_curve {table corner prefix} {
        set points {}
        foreach name [dict keys [dict get $table $corner]] {
            if {[regexp "^${prefix}@(\[0-9.\]+)\$" $name -> volts]} {
                lappend points [list $volts [dict get $table $corner $name]]
            }
        }
        if {[llength $points] < 2} {
            error "sizing: the table has no $prefix curve at $corner"
        }
        return [concat {*}[lsort -real -index 0 $points]]
    }

    # a word's source current against its matchline's voltage after the kick
    # of the whole leg load (the ramp deck), in uA
    proc iml_curve {table corner} {
        current_curve $table $corner iml_ua
    }

    # a curve of currents, each of which must be positive
    proc current_curve {table corner prefix} {
        set curve [line_curve $table $corner $prefix]
        foreach {volts current} $curve {
            if {$current <= 0} {
                error "sizing: $prefix@$volts at $corner is not a positive current"
            }
        }
        return $curve
    }

    # the charge in fC that the source node gives a line held at V when MEN
    # turns on (the ramp deck): it falls from vdd to where MEN carries the
    # legs' current, so the charge shrinks as the line rises towards it
    proc qstep_curve {table corner} {
        set curve [line_curve $table $corner qstep_fc]
        foreach {volts charge} $curve {
            if {$charge < 0} {
                error "sizing: qstep_fc@$volts at $corner is negative"
            }
        }
        return $curve
    }

    # the curve at V, linear between points and along the end segments
    # beyond them
    proc curve_at {curve volts} {
        lassign [segment $curve $volts] x0 y0 x1 y1
        expr {$y0 + ($volts - $x0) * ($y1 - $y0) / ($x1 - $x0)}
    }

    # the curve's slope at V, of the same segment
    proc curve_slope {curve volts} {
        lassign [segment $curve $volts] x0 y0 x1 y1
        expr {($y1 - $y0) / ($x1 - $x0)}
    }

    proc segment {curve volts} {
        set n [expr {[llength $curve] / 2}]
        if {$n < 2} {
            error "sizing: a curve needs two points, not '$curve'"
        }
        for {set k 1} {$k < $n} {incr k} {
            set x1 [lindex $curve [expr {2 * $k}]]
            if {$volts <= $x1 || $k == $n - 1} break
        }
        lrange $curve [expr {2 * $k - 2}] [expr {2 * $k + 1}]
    }

    proc scale_curve {curve factor} {
        set scaled {}
        foreach {x y} $curve {
            lappend scaled $x [expr {$y * $factor}]
        }
        return $scaled
    }

    # The step: when MEN turns on, the source node falls from vdd and its
    # charge lifts the line at once. The line settles where its own charge
    # C_ML V equals what the source node gave at that level, q(V), which
    # falls as V rises; returns V.
    proc step_v {q_curve c_ml_ff vdd} {
        set low 0.0
        set high $vdd
        for {set pass 0} {$pass < 40} {incr pass} {
            set middle [expr {($low + $high) / 2.0}]
            if {$c_ml_ff * $middle < [curve_at $q_curve $middle]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        expr {($low + $high) / 2.0}
    }

    # The line's capacitance during the ramp: its own, and that of the
    # source node as far as it follows the line (-dq/dV); while MEN stays
    # saturated the source node holds still and adds nothing.
    proc c_ramp_ff {q_curve c_ml_ff volts} {
        expr {$c_ml_ff + max(0.0, -[curve_slope $q_curve $volts])}
    }

    # time for the source current to carry the line from v_from to v_to,
    # C(V) dV / I(V) summed over 64 steps
    proc ramp_ns {curve q_curve c_ml_ff v_from v_to} {
        if {$v_to <= $v_from} {
            return 0.0
        }
        set steps 64
        set dv [expr {($v_to - $v_from) / $steps}]
        set total 0.0
        for {set k 0} {$k < $steps} {incr k} {
            set volts [expr {$v_from + ($k + 0.5) * $dv}]
            set current [curve_at $curve $volts]
            if {$current <= 0} {
                error "sizing: the source current reaches zero below the trip"
            }
            set total [expr {$total + [c_ramp_ff $q_curve $c_ml_ff $volts] * $dv / $current}]
        }
        return $total
    }

    # the trip as read during a ramp of the given slope in V/ns, from the
    # trips at 0.4 and 1.2 V/ns, linear in 1/slope; a faster slope keeps the
    # 1.2 V/ns figure, and no slope reads below the static trip
    proc trip_on_ramp {table corner tag slope} {
        set static [figure $table $corner trip_v@$tag]
        set slow [figure $table $corner tripdyn_v@$tag@0.4]
        set fast [figure $table $corner tripdyn_v@$tag@1.2]
        if {$slope <= 0} {
            error "sizing: a ramp of slope $slope V/ns has no trip"
        }
        if {$slope >= 1.2} {
            return $fast
        }
        set weight [expr {(1.0 / $slope - 1.0 / 1.2) / (1.0 / 0.4 - 1.0 / 1.2)}]
        expr {max($static, $fast + $weight * ($slow - $fast))}
    }

    # where a line that the pair holds settles against the source current:
    # the first V at which the pair carries the whole curve's current
    proc balance_v {pair curve} {
        set previous {}
        foreach {x y} $pair {
            set excess [expr {$y - [curve_at $curve $x]}]
            if {$previous ne {}} {
                lassign $previous x0 e0
                if {$e0 < 0 && $excess >= 0} {
                    return [expr {$x0 + (0 - $e0) * ($x - $x0) / ($excess - $e0)}]
                }
            }
            set previous [list $x $excess]
        }
        return Inf
    }

    # A pair curve as the drawn cell would carry it: each current of the
    # schematic curve target is moved to a higher voltage by what the drawn
    # stack (drawn) needs beyond the schematic one (schematic) at that
    # current, the drop across the cell's own wiring and contacts.
    proc drawn_curve {target schematic drawn} {
        set moved {}
        foreach {volts current} $target {
            if {$current <= 0} {
                lappend moved $volts $current
                continue
            }
            if {[catch {crossing $schematic $current} v_schematic] || [catch {crossing $drawn $current} v_drawn]} {
                error "sizing: $current uA is outside the pair curves, so the drawn cell's drop there is unknown"
            }
            lappend moved [expr {$volts + $v_drawn - $v_schematic}] $current
        }
        return $moved
    }

    # the current after the kick, read again 3 ns later (the ramp deck)
    proc late_curve {table corner} {
        current_curve $table $corner imllate_ua
    }

    # the source current at t ns after EN_B falls and V on the line: the
    # early figure up to its window's middle, the late one after its own, and
    # a straight line between
    proc source_at {early late t volts} {
        variable target
        set first [curve_at $early $volts]
        if {$t <= $target(t_early_ns)} {
            return $first
        }
        set last [curve_at $late $volts]
        if {$t >= $target(t_late_ns)} {
            return $last
        }
        expr {$first + ($last - $first) * ($t - $target(t_early_ns)) / ($target(t_late_ns) - $target(t_early_ns))}
    }

    # The highest level of a line that a pair holds: from the step at
    # t_step, C_ML dV/dt = I(t, V) - I_pair(V) to the end of the window, in
    # steps of dt (Heun's method). Once the current only falls, a line that
    # falls has passed its peak: at the peak the pair carried the whole
    # current, and it never gets more.
    proc peak_v {early late pair c_ml_ff v0} {
        variable target
        set dt $target(dt_ns)
        set t $target(t_step_ns)
        set volts $v0
        set peak $v0
        set falling_source [expr {[curve_at $late $v0] <= [curve_at $early $v0]}]
        while {$t < $target(t_window_ns) - 1e-9} {
            # uA / fF = V/ns
            set d1 [expr {([source_at $early $late $t $volts] - [curve_at $pair $volts]) / $c_ml_ff}]
            set guess [expr {$volts + $dt * $d1}]
            set d2 [expr {([source_at $early $late [expr {$t + $dt}] $guess] - [curve_at $pair $guess]) / $c_ml_ff}]
            set volts [expr {$volts + $dt * ($d1 + $d2) / 2.0}]
            set t [expr {$t + $dt}]
            if {$volts > $peak} {
                set peak $volts
            } elseif {$falling_source && $t >= $target(t_early_ns) && $d2 <= 0} {
                break
            }
        }
        return $peak
    }

    # the matchline's rise through the step and the ramp to the trip read
    # during it, at the line's slope as it reaches the trip; returns
    # {v_step t_ml_ns v_trip slope}
    proc rise {table corner tag curve q_curve c_ml_ff vdd} {
        set v0 [step_v $q_curve $c_ml_ff $vdd]
        set v_trip [figure $table $corner trip_v@$tag]
        for {set pass 0} {$pass < 8} {incr pass} {
            if {$v_trip <= $v0} {
                return [list $v0 0.0 $v_trip Inf]
            }
            set slope [expr {[curve_at $curve $v_trip] / [c_ramp_ff $q_curve $c_ml_ff $v_trip]}]
            set v_trip [trip_on_ramp $table $corner $tag $slope]
        }
        set slope [expr {[curve_at $curve $v_trip] / [c_ramp_ff $q_curve $c_ml_ff $v_trip]}]
        list $v0 [ramp_ns $curve $q_curve $c_ml_ff $v0 $v_trip] $v_trip $slope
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
    # figure. kind is tsa (to the loaded MLSO), tsai (to MLSO_INT), tsnr (SN
    # to half of vdd under the delay line's MEN gate) or tenl (through the
    # MLOFF gate to EN_B).
    proc sense_delay_ns {table corner tag kind slope} {
        if {$kind ni {tsa tsai tsnr tenl}} {
            error "sizing: no sense delay of kind '$kind'"
        }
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
        c_line_ff $table $corner $sense_w $target(words)
    }

    # a line of matched cells on one sense amplifier: a word's, or the
    # MLOFF delay line's
    proc c_line_ff {table corner sense_w cells} {
        variable fixed
        if {![string is integer -strict $cells] || $cells < 1} {
            error "sizing: a line needs a whole number of cells from 1 up, not '$cells'"
        }
        set cell [figure $table $corner cml_match_ff]
        set gate [expr {[figure $table $corner cg_n_ff_um] * $sense_w}]
        set drains [expr {[figure $table $corner cd_p_ff_um] * $fixed(men_w)
            + [figure $table $corner cd_n_ff_um] * ($fixed(mrst_w) + $fixed(mclamp_w))}]
        expr {$cells * $cell + $gate + $drains}
    }

    # One line of legs source units at a corner: the source current after
    # the kick and 3 ns later and the source node's charge, scaled from the
    # ramp deck's leg count. A matched line steps up on that charge when MEN
    # turns on, then ramps on the current to the trip read during the ramp;
    # a 1-bit-mismatch line rises from the step against the drawn cell's pair
    # (peak_v). Kept in the memo while choose runs. The MLOFF delay line
    # and the replica have no mismatch level, and pass level 0 to skip it.
    proc line {table c tag legs c_ml vdd {level 1}} {
        variable memo
        variable memo_on
        set key $c|$tag|$legs|$c_ml
        if {$memo_on && [dict exists $memo $key]} {
            set result [dict get $memo $key]
            if {!$level || [dict get $result v_1mm] ne {}} {
                return $result
            }
        } else {
            set per_leg [expr {double($legs) / [figure $table $c ramp_legs]}]
            set curve [scale_curve [iml_curve $table $c] $per_leg]
            set late [scale_curve [late_curve $table $c] $per_leg]
            set q_curve [scale_curve [qstep_curve $table $c] $per_leg]
            lassign [rise $table $c $tag $curve $q_curve $c_ml $vdd] v_step t_ml v_trip slope
            set result [dict create curve $curve late $late v_step $v_step t_ml $t_ml v_trip $v_trip slope $slope \
                i_ml [curve_at $curve [expr {($v_step + $v_trip) / 2.0}]] v_balance {} v_1mm {}]
        }

        # the level does not depend on the sense's trip, so candidates that
        # differ only in the keeper share it
        if {$level} {
            set level_key $c|$legs|$c_ml|level
            if {$memo_on && [dict exists $memo $level_key]} {
                lassign [dict get $memo $level_key] v_balance v_1mm
            } else {
                set curve [dict get $result curve]
                set pair [pair_curve $table $c pairx_ua]
                set v_balance [balance_v $pair $curve]
                set v_1mm [peak_v $curve [dict get $result late] $pair $c_ml [dict get $result v_step]]
                if {$memo_on} {
                    dict set memo $level_key [list $v_balance $v_1mm]
                }
            }
            dict set result v_balance $v_balance
            dict set result v_1mm $v_1mm
        }
        if {$memo_on} {
            dict set memo $key $result
        }
        return $result
    }

    proc predict {table corner design} {
        variable target
        dict with design {}
        set c [dict get $corner name]
        set vdd [dict get $corner vdd]
        set c_ml [c_ml_ff $table $c $sense_w]
        set tag ${sense_w}_$keeper_l
        set v_static [figure $table $c trip_v@$tag]
        set t_inv [expr {[figure $table $c t_inv_ps] / 1000.0}]
        set k [expr {double($replica_legs) / $legs}]

        set word [line $table $c $tag $legs $c_ml $vdd]
        dict with word {}
        set replica [line $table $c $tag $replica_legs $c_ml $vdd 0]
        set t_rep [dict get $replica t_ml]
        set v_step_rep [dict get $replica v_step]
        set slope_rep [dict get $replica slope]
        set i_rep [dict get $replica i_ml]

        set t_en [expr {2.0 * $t_inv}]
        set t_sa [sense_delay_ns $table $c $tag tsa $slope]
        set t_replica_sense [sense_delay_ns $table $c $tag tsnr $slope_rep]
        set t_search [expr {$t_en + $t_ml + $t_sa}]
        set margin [expr {$v_trip - $v_1mm}]

        set t_lead [expr {$t_ml - $t_rep}]
        set sigma_unit [expr {[figure $table tt_nom sigma_ileg_pct] / 100.0}]
        set sigma_word [expr {$sigma_unit / sqrt($legs)}]
        set sigma_replica [expr {$sigma_unit / sqrt($replica_legs)}]
        set sigma_trip [expr {[figure $table tt_nom sigma_trip_mv@${sense_w}_$keeper_l] / 1000.0}]
        set spread [spread_ns $t_ml $sigma_word $sigma_replica $v_trip $sigma_trip $target(sigmas)]
        # the margin must hold in every mismatch sample, so it keeps a guard
        # of the trip's and the mismatch level's sigmas
        set margin_need [expr {$target(margin_v) + $target(sigmas) * hypot($sigma_trip, $v_1mm * $sigma_word)}]

        # MLOFF delay line
        set c_delay [c_line_ff $table $c $sense_w $mloff_cells]
        set delay_line [line $table $c $tag $legs $c_delay $vdd 0]
        set t_line [dict get $delay_line t_ml]
        set t_line_sense [sense_delay_ns $table $c $tag tenl [dict get $delay_line slope]]

        # The replica's SN turns the line's MEN on directly, and is counted
        # to half of vdd. The line's SN drives the NAND with MLEN, whose
        # output is EN_B. Note that both figures start at the static trip,
        # while t_rep and t_line end at the trip read during the ramp, so
        # the time from one trip to the other is counted twice, on the
        # replica and on the line.
        set t_intrinsic [expr {$t_replica_sense + $t_line_sense}]
        set t_delay [expr {$t_intrinsic + $t_line}]
        set t_off [expr {$t_en + $t_rep + $t_delay}]

        return [dict create corner $c vdd $vdd c_ml_ff $c_ml v_step $v_step v_trip $v_trip \
            v_trip_static $v_static v_balance $v_balance t_rep_ns $t_rep v_step_rep $v_step_rep \
            iml_curve $curve late_curve $late \
            i_ml_ua $i_ml i_rep_ua $i_rep t_en_ns $t_en t_ml_ns $t_ml slope_v_ns $slope t_sa_ns $t_sa \
            slope_rep_v_ns $slope_rep t_search_ns $t_search v_1mm $v_1mm margin_v $margin margin_need_v $margin_need k_replica $k \
            t_lead_ns $t_lead spread_ns $spread t_intrinsic_ns $t_intrinsic t_delay_ns $t_delay t_off_ns $t_off \
            mloff_cells $mloff_cells c_delay_ff $c_delay v_step_delay [dict get $delay_line v_step] t_line_ns $t_line \
            v_trip_delay [dict get $delay_line v_trip] i_delay_ua [dict get $delay_line i_ml] \
            t_replica_sense_ns $t_replica_sense t_line_sense_ns $t_line_sense \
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

    # The replica must lead by more than its own sense and the MLOFF gate at
    # every corner, so that MLOFF is timed by the delay line; the weakest
    # replica in the allowed range that does so is taken, else the strongest.
    proc replica_legs {table corners design} {
        set choices [replica_choices [dict get $design legs]]
        foreach replica $choices {
            dict set design replica_legs $replica
            if {[chain_timed [predict_all $table $corners $design]]} {
                return $replica
            }
        }
        lindex $choices end
    }

    # replica leg counts that the layout can draw in the allowed range of k
    proc replica_choices {legs} {
        variable target
        set step $target(leg_step)
        set first [expr {$step * int(ceil($target(k_replica_min) * $legs / $step - 1e-9))}]
        set last [expr {$step * int(floor($target(k_replica_max) * $legs / $step + 1e-9))}]
        set choices {}
        for {set replica $first} {$replica <= $last} {incr replica $step} {
            if {[drawable_legs $replica]} {
                lappend choices $replica
            }
        }
        if {$choices eq {}} {
            error "sizing: no replica of $target(k_replica_min) to $target(k_replica_max) times $legs legs can be drawn in whole pairs"
        }
        return $choices
    }

    # the rule of fm::ml_sense: 2 parts up to 40 legs, 2 more per further 40
    proc drawable_legs {legs} {
        set parts [expr {2 * (($legs + 39) / 40)}]
        expr {$legs > 0 && $legs % (2 * $parts) == 0}
    }

    proc chain_timed {rows} {
        foreach row $rows {
            if {[dict get $row t_intrinsic_ns] >= [dict get $row t_lead_ns]} { return 0 }
        }
        return 1
    }

    # Fewest delay-line cells whose delay covers lead and spread and then
    # keeps the slowest matched word over its trip for t_over, everywhere.
    # The need is that of the replica bench's row, an added time rather than
    # a factor on the lead, because the row is held in ps.
    proc cells_needed {table corners design} {
        variable target
        for {set cells 1} {$cells <= $target(words)} {incr cells} {
            dict set design mloff_cells $cells
            set covered 1
            foreach corner $corners {
                set row [predict $table $corner $design]
                set need [expr {[dict get $row t_lead_ns] + [dict get $row spread_ns] + $target(t_over_ns)}]
                if {[dict get $row t_delay_ns] <= $need} {
                    set covered 0
                    break
                }
            }
            if {$covered} { return $cells }
        }
        error "sizing: no delay line of up to $target(words) cells covers the replica's lead, spread and t_over"
    }

    proc choose {table corners {only {}}} {
        variable memo
        variable memo_on
        set memo {}
        set memo_on 1
        set status [catch {choose_on $table $corners $only} result]
        set memo {}
        set memo_on 0
        if {$status} {
            error $result
        }
        return $result
    }

    proc choose_on {table corners only} {
        variable target
        set best {}
        set nominal [figures::corner_named $corners tt_nom]
        foreach candidate [candidates $table $corners] {
            lassign $candidate sense keeper
            if {$only ne {} && "${sense}_$keeper" ne $only} continue
            set first [expr {$target(word_legs) ? $target(word_legs) : $target(leg_step)}]
            set last [expr {$target(word_legs) ? $target(word_legs) : 40}]
            for {set legs $first} {$legs <= $last} {incr legs $target(leg_step)} {
                set design [dict create sense_w $sense keeper_l $keeper legs $legs replica_legs $legs mloff_cells 1]
                set rows [predict_all $table $corners $design]
                if {![feasible $rows]} continue
                dict set design replica_legs [replica_legs $table $corners $design]
                dict set design mloff_cells [cells_needed $table $corners $design]
                set energy [dict get [energy $table $nominal $design] total_fj_bit]
                if {$best eq {} || $energy < [lindex $best 1] - 1e-9} {
                    set best [list $design $energy]
                }
            }
        }
        if {$best eq {}} {
            error "sizing: no candidate meets search time and margin at every corner"
        }
        # the held line replaces the model's count once the choice is made
        set design [lindex $best 0]
        if {$target(line_cells)} {
            dict set design mloff_cells $target(line_cells)
        }
        return $design
    }

    # ENERGY
    # Search-line capacitance of a column over the given number of rows, with
    # what fm_sl_driver hangs on each line: the drains of its output pair, the
    # equaliser and the clamp, and the gate of its decision nfet. The output
    # pfet's own gate counts too, because the pfet that turns on charges it
    # from VDDP through its source and drain. The supply energy of one flip is
    # C VDD^2, or half of it when the two lines are first equalised.
    proc c_sl_driver_ff {table corner} {
        variable fixed
        expr {[figure $table $corner cd_n_ff_um] * ($fixed(drv_n_w) + $fixed(eq_w) + $fixed(sl_clamp_w))
            + ([figure $table $corner cd_p_ff_um] + [figure $table $corner cg_p_ff_um]) * $fixed(drv_p_w)
            + [figure $table $corner cg_n_ff_um] * $fixed(sl_decide_w)}
    }

    proc c_sl_ff {table corner rows} {
        expr {$rows * [figure $table $corner csl_ff] + [c_sl_driver_ff $table $corner]}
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
            "C_SL = 17 x csl_ff (extracted tile) + the driver's part = [format %.1f $c_sl] fF, 8 flips"]

        # matchlines draw their source current until MLOFF
        set charge [expr {([dict get $row i_ml_ua] * $target(words) + [dict get $row i_rep_ua]) \
            * ([dict get $row t_off_ns] - [dict get $row t_en_ns])}]
        lappend terms [list matchlines [expr {$vdd * $charge}] \
            "(16 I_ML + I_rep) x (t_off - t_en), I_ML = [format %.2f [dict get $row i_ml_ua]] uA, t_off - t_en = [format %.3f [expr {[dict get $row t_off_ns] - [dict get $row t_en_ns]}]] ns"]

        # control nets, one full swing each per search
        set c_rst [expr {$rows * $cg_n * $fixed(mrst_w) + $wire}]
        set c_rst_b [expr {$rows * $cg_p * $fixed(mpre_w) + $wire}]
        set c_en_b [expr {$rows * $cg_p * $fixed(men_w) + $wire}]
        set c_control [expr {$c_rst + $c_rst_b + $c_en_b}]
        lappend terms [list control_nets [expr {$c_control * $vdd * $vdd}] \
            "MLRST [format %.1f $c_rst] + MLRST_B [format %.1f $c_rst_b] + EN_B [format %.1f $c_en_b] fF (gates from cg figures, wire 17 x 3.04 um x $target(wire_ff_um) fF/um)"]

        # sense node, MLSO_INT and the loaded output of each matched word and the replica
        set c_sn [expr {$cd_n * $sense_w + $cd_p * ($fixed(keep_w) + $fixed(mpre_w)) + $cg_n * $fixed(inv_n_w) + $cg_p * $fixed(inv_p_w)}]
        set c_int [expr {$cd_n * $fixed(inv_n_w) + $cd_p * $fixed(inv_p_w) + $cg_n * $fixed(nand_n_w) + $cg_p * ($fixed(nand_p_w) + $fixed(keep_w))}]
        set c_out [expr {$cd_n * $fixed(out_n_w) + $cd_p * $fixed(out_p_w) + $target(load_ff)}]
        set switching [expr {$target(n_match) + 1}]
        lappend terms [list sense_outputs [expr {$switching * ($c_sn + $c_int + $c_out) * $vdd * $vdd}] \
            "one matched word and the replica, SN [format %.1f $c_sn] + MLSO_INT [format %.1f $c_int] + output [format %.1f $c_out] fF with a $target(load_ff) fF load"]

        # MLOFF delay line
        # The line's source is not stopped by MLOFF: it runs on until MLRST,
        # lifting the line past the trip. Only the charge to the trip is
        # counted, the step from the source node and the ramp.
        set c_delay [dict get $row c_delay_ff]
        set q_line [expr {$c_delay * [dict get $row v_step_delay] + [dict get $row i_delay_ua] * [dict get $row t_line_ns]}]
        # DEN_B is the replica's own SN, counted with the sense outputs; the
        # line's MEN gate adds to it
        set c_den_b [expr {$cg_p * $fixed(men_w)}]
        set c_mloff_b [expr {$c_sn + ($cg_n + $cg_p) * $fixed(en_nand_w)}]
        set c_mloff [expr {$cd_n * $fixed(out_n_w) + $cd_p * $fixed(out_p_w)}]
        # EN_B itself is a control net; the NAND adds its drains
        set c_nand [expr {($cd_n + 2.0 * $cd_p) * $fixed(en_nand_w)}]
        set c_switched [expr {$c_den_b + $c_mloff_b + $c_int + $c_mloff + $c_nand}]
        lappend terms [list mloff_line [expr {$vdd * $q_line + $c_switched * $vdd * $vdd}] \
            "$mloff_cells cells, C_D [format %.1f $c_delay] fF: step to [format %.3f [dict get $row v_step_delay]] V and [format %.2f [dict get $row i_delay_ua]] uA for [format %.3f [dict get $row t_line_ns]] ns to the trip; MEN gate on DEN_B [format %.1f $c_den_b] + MLOFF_B [format %.1f $c_mloff_b] + MLSO_INT [format %.1f $c_int] + MLOFF [format %.1f $c_mloff] + NAND drains [format %.1f $c_nand] fF"]

        set i_ref [figure $table $c ibias_ua]
        lappend terms [list bias [expr {$i_ref * $vdd * $target(cycle_ns)}] \
            "ibias_ua = [format %.2f $i_ref] uA of fm_bias over the $target(cycle_ns) ns cycle"]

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
    # whose source current after the kick (at 0.5 V on the line) stays at its
    # least value over the given corners, both of a corner's current curves
    # scaled by the same factor, and a cell whose matchline and search-line
    # capacitances are scaled.
    proc flat_bias {table corners} {
        set least {}
        foreach corner $corners {
            set value [curve_at [iml_curve $table [dict get $corner name]] 0.5]
            if {$least eq {} || $value < $least} { set least $value }
        }
        if {$least eq {}} {
            error "sizing: no corner to take the least source current from"
        }
        dict for {corner figures} $table {
            if {[catch {curve_at [iml_curve $table $corner] 0.5} own]} continue
            dict for {name value} $figures {
                if {[string match iml_ua@* $name] || [string match imllate_ua@* $name]} {
                    dict set table $corner $name [expr {$value * $least / $own}]
                }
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
        set clean [dict get $row v_1mm]
        # the doubled stack in the drawn cell: the schematic's doubled-L curve
        # with the drawn cell's own drop at each current
        set faulty_pair [drawn_curve [pair_curve $table $c pair2l_ua] [pair_curve $table $c] [pair_curve $table $c pairx_ua]]
        set faulty [peak_v [dict get $row iml_curve] [dict get $row late_curve] $faulty_pair [dict get $row c_ml_ff] \
            [dict get $row v_step]]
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

    # The delay line cut to one cell, the fewest drawable: MLOFF comes early,
    # and a matched line stops where it finds it.
    proc fault_replica {table corner design} {
        dict set design mloff_cells 1
        set row [predict $table $corner $design]
        set t_stop [expr {[dict get $row t_rep_ns] + [dict get $row t_delay_ns]}]
        set v_step [dict get $row v_step]
        set v_stop [expr {$v_step + ([dict get $row v_trip] - $v_step) * $t_stop / [dict get $row t_ml_ns]}]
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
