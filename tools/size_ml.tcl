#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing.tcl]

# The levers -candidate, -bias flat and -cell_scale change the figures on
# paper for the energy attempts; a run with any of them writes no file.
proc usage {} {
    puts stderr "usage: tclsh tools/size_ml.tcl ?-figures FILE? ?-limits FILE? ?-crossings FILE? ?-sizes FILE?\
        ?-tables FILE? ?-v1mm FILE? ?-candidate W_L? ?-bias measured|flat? ?-cell_scale FACTOR?"
    exit 2
}

array set option [list \
    -figures [file join $root doc figures devices.tsv] \
    -limits [file join $root signoff fm_tcam16x16.limits.toml] \
    -crossings [file join $root signoff fm_crossings.toml] \
    -sizes [file join $root lib framematch sense_sizes.tcl] \
    -tables [file join $root doc sizing_tables.rst] \
    -v1mm [file join $root signoff fm_v1mm.toml] \
    -candidate {} -bias measured -cell_scale 1]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![info exists option($key)]} usage
    set option($key) $value
}

proc f {format value} { format $format $value }

# {corner value ...} of one prediction, for sizing::worst
proc column {rows key} {
    concat {*}[lmap row $rows {list [dict get $row corner] [dict get $row $key]}]
}

# The design is chosen over the corners of the limits file alone. The
# crossings are only predicted, and stay out of the generated files.
if {[catch {
    set table [sizing::read_table $option(-figures)]
    set corners [sizing::read_corners $option(-limits)]
    set crossings [figures::read_crossings $option(-crossings)]
    foreach corner [concat $corners $crossings] {
        if {![dict exists $table [dict get $corner name]]} {
            error "sizing: the figure table has no corner [dict get $corner name]"
        }
    }
    switch -- $option(-bias) {
        measured {}
        flat { set table [sizing::flat_bias $table $corners] }
        default { error "sizing: -bias is measured or flat, not '$option(-bias)'" }
    }
    set table [sizing::scale_cell $table $option(-cell_scale)]
    set attempt [expr {$option(-candidate) ne {} || $option(-bias) ne "measured" || $option(-cell_scale) != 1}]
    set nominal [figures::corner_named $corners tt_nom]
    set design [sizing::choose $table $corners $option(-candidate)]
    set rows [sizing::predict_all $table $corners $design]
    set crossing_rows [sizing::predict_all $table $crossings $design]
    set energy [sizing::energy $table $nominal $design]
} message]} {
    puts stderr $message
    exit 1
}
dict with design {}

# SIZES
set slow [sizing::worst [concat {*}[lmap corner $corners {list [dict get $corner name] [sizing::figure $table [dict get $corner name] iref_ua]}]] min]
set c_vbp [sizing::c_vbp_pf [lindex $slow 1]]

puts "Chosen sizes"
puts "  MSNS           W [f %.2f $sense_w] um, L $sizing::fixed(sns_l) um"
puts "  MKEEP          W $sizing::fixed(keep_w) um, L [f %.2f $keeper_l] um"
puts "  source legs    $legs units of $sizing::fixed(src_w)/$sizing::fixed(src_l) um per word, $sizing::target(ref_legs) in the reference (ratio [expr {double($legs) / $sizing::target(ref_legs)}])"
puts "  replica legs   $replica_legs units (k = [f %.3f [expr {double($replica_legs) / $legs}]])"
set nominal_row [sizing::predict $table $nominal $design]
puts "  MLOFF line     $mloff_cells matched cells on a copy of the word's sense, C_D [f %.1f [dict get $nominal_row c_delay_ff]] fF at tt_nom"
if {![sizing::chain_timed $rows]} {
    puts "  note: even the strongest replica leads by less than its own sense and the MLOFF gate at some corner"
}
puts "  C_VBP          [f %.3f $c_vbp] pF to VSS (iref [f %.2f [lindex $slow 1]] uA at [lindex $slow 0])"
puts "  v1mm row       the margin bench's V_1mm over this prediction, $sizing::target(v1mm_ratio_min) to $sizing::target(v1mm_ratio_max) at every corner"
puts ""

# PER CORNER
proc corner_table {rows} {
    set columns {corner I_ML(uA) C_ML(fF) V_trip t_ml t_sa t_search V_1mm margin lead spread delay ok}
    set format "%-19s %8s %8s %7s %7s %7s %8s %7s %7s %7s %7s %7s %3s"
    puts [format $format {*}$columns]
    foreach row $rows {
        dict with row {}
        puts [format $format $corner [f %.2f $i_ml_ua] [f %.1f $c_ml_ff] [f %.3f $v_trip] [f %.3f $t_ml_ns] \
            [f %.3f $t_sa_ns] [f %.3f $t_search_ns] [f %.3f $v_1mm] [f %.3f $margin_v] [f %.3f $t_lead_ns] \
            [f %.3f $spread_ns] [f %.3f $t_delay_ns] [expr {$delay_ok ? "yes" : "NO"}]]
    }
    puts "(times in ns, voltages in V; ok: MLOFF delay > lead + spread)"
    set least_margin [sizing::worst [column $rows margin_v] min]
    set longest [sizing::worst [column $rows t_search_ns] max]
    puts "worst margin [f %.1f [expr {1000 * [lindex $least_margin 1]}]] mV at [lindex $least_margin 0];\
        longest search [f %.3f [lindex $longest 1]] ns at [lindex $longest 0]"
    puts ""
}

corner_table $rows
puts "Crossing corners, predicted for the chosen design"
corner_table $crossing_rows

# ENERGY
puts "Energy per search at tt_nom, 50% search-line activity"
foreach term [dict get $energy terms] {
    lassign $term name fj source
    puts [format "  %-14s %7.1f fJ  %5.2f fJ/bit  %s" $name $fj [expr {$fj / 256.0}] $source]
}
set total [dict get $energy total_fj_bit]
puts [format "  %-14s %7.1f fJ  %5.2f fJ/bit  against 3 fJ/bit: %s" total [dict get $energy total_fj] $total \
    [expr {$total <= 3.0 ? "met" : "NOT MET"}]]
puts ""

# FAULTS
set faults {}
foreach corner $corners {
    lappend faults [list [dict get $corner name] [sizing::fault_stack_l $table $corner $design] \
        [sizing::fault_mirror $table $corner $design] [sizing::fault_replica $table $corner $design]]
}
proc verdict {flag} { expr {$flag ? "caught" : "escapes"} }

# corner, then figure and verdict of each fault's row
proc fault_cells {fault} {
    lassign $fault name stack mirror replica
    list $name [f %.3f [dict get $stack v_1mm]] [f %.2f [dict get $stack ratio]] [verdict [dict get $stack caught_v1mm]] \
        [f %.3f [dict get $stack margin_v]] [verdict [dict get $stack caught_margin]] \
        [f %.3f [dict get $mirror margin_v]] [verdict [dict get $mirror caught_margin]] \
        [f %.3f [dict get $replica v_stop]] [verdict [dict get $replica caught]]
}

puts "Planted faults on paper"
set format "%-14s %10s %6s %8s %10s %8s %10s %8s %10s %8s"
puts [format $format corner L2:v1mm ratio row L2:margin row x4:margin row cells1:stop row]
set caught {stack_l_v1mm 0 stack_l_margin 0 mirror 0 replica 0}
foreach fault $faults {
    lassign $fault name stack mirror replica
    dict incr caught stack_l_v1mm [dict get $stack caught_v1mm]
    dict incr caught stack_l_margin [dict get $stack caught_margin]
    dict incr caught mirror [dict get $mirror caught_margin]
    dict incr caught replica [dict get $replica caught]
    puts [format $format {*}[fault_cells $fault]]
}
dict for {name count} $caught {
    puts "  $name: fails its row at $count of [llength $corners] corners"
}

if {$attempt} {
    puts "\nA paper attempt: no file written."
    exit 0
}

# GENERATED FILES
set header "# Generated by tools/size_ml.tcl from [file tail $option(-figures)]; do not edit."
set channel [open $option(-sizes) w]
puts $channel $header
puts $channel ""
puts $channel "namespace eval fm {"
puts $channel "    variable sense"
puts $channel "    array set sense {"
set fixed_sizes {}
foreach key [lsort [array names sizing::fixed]] {
    if {$key ni {sns_l keep_w src_w src_l}} {
        lappend fixed_sizes $key $sizing::fixed($key)
    }
}
foreach {key value} [concat [list \
    sns_w $sense_w sns_l $sizing::fixed(sns_l) keep_w $sizing::fixed(keep_w) keep_l $keeper_l \
    src_w $sizing::fixed(src_w) src_l $sizing::fixed(src_l) src_legs $legs ref_legs $sizing::target(ref_legs) \
    replica_legs $replica_legs mloff_cells $mloff_cells c_vbp_pf [f %.3f $c_vbp] \
    load_ff $sizing::target(load_ff)] $fixed_sizes] {
    puts $channel [format "        %-14s %s" $key $value]
}
puts $channel "    }"
puts $channel "}"
close $channel

# V1MM ROW
set channel [open $option(-v1mm) w]
puts $channel "$header"
puts $channel "# The project's own row: the highest 1-bit-mismatch level of the margin"
puts $channel "# bench over the level that tools/sizing.tcl predicts for the same corner,"
puts $channel "# which the bench's post script computes, held at every corner."
puts $channel ""
puts $channel {[[spec]]}
puts $channel {name = "v1mm_ratio"}
puts $channel {figure = "margin.v1mm_ratio"}
puts $channel "min = $sizing::target(v1mm_ratio_min)"
puts $channel "max = $sizing::target(v1mm_ratio_max)"
puts $channel {cell = "fm_tcam16x16"}
puts $channel {about = "highest level that either 1-bit-mismatch matchline reaches in the margin bench, over the hand model's V_1mm for the corner (tools/sizing.tcl)"}
close $channel

# TABLES FOR THE NOTES
proc list_table {channel header rows} {
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            puts $channel [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    puts $channel ""
}

set channel [open $option(-tables) w]
puts $channel ".. Generated by tools/size_ml.tcl from [file tail $option(-figures)]; do not edit."
puts $channel ""
puts $channel "Per-corner predictions"
puts $channel "~~~~~~~~~~~~~~~~~~~~~~"
puts $channel ""
list_table $channel {Corner {I_ML (uA)} {C_ML (fF)} {V_trip (V)} {t_ml (ns)} {t_search (ns)} {V_1mm (V)} {Margin (V)} {Lead (ns)} {Spread (ns)} {Delay (ns)}} \
    [lmap row $rows {
        dict with row {}
        list $corner [f %.2f $i_ml_ua] [f %.1f $c_ml_ff] [f %.3f $v_trip] [f %.3f $t_ml_ns] [f %.3f $t_search_ns] \
            [f %.3f $v_1mm] [f %.3f $margin_v] [f %.3f $t_lead_ns] [f %.3f $spread_ns] [f %.3f $t_delay_ns]
    }]
puts $channel "Energy at tt_nom"
puts $channel "~~~~~~~~~~~~~~~~"
puts $channel ""
list_table $channel {Term {Energy (fJ)} {fJ/bit} {Capacitance or current used}} \
    [concat [lmap term [dict get $energy terms] {
        lassign $term name fj source
        list $name [f %.1f $fj] [f %.2f [expr {$fj / 256.0}]] $source
    }] [list [list total [f %.1f [dict get $energy total_fj]] [f %.2f [dict get $energy total_fj_bit]] {against 3 fJ/bit}]]]
puts $channel "Planted faults"
puts $channel "~~~~~~~~~~~~~~"
puts $channel ""
list_table $channel {Corner {Stack L doubled: V_1mm (V)} {over the clean prediction} {v1mm_ratio row} {Stack L doubled: margin (V)} {margin row} {Mirror x4: margin (V)} {margin row} {Delay line of one cell: line stops at (V)} {search_correct row}} [lmap fault $faults {fault_cells $fault}]
close $channel
