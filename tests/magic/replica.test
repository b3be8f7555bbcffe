package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

# painted extent of the edit cell, in um
proc replica_extent {} {
    select top cell
    set box [box values]
    select clear
    lmap value $box { format %.3f [expr {$value / 200.0}] }
}

proc replica_fmt {values} {
    lmap value $values { format %.3f $value }
}

# SCRATCH FOLDER
# The line's script places the saved strip, replica cell and amplifier, so
# they are drawn into a folder of this file's own. The search path, fm::built,
# fm::out and the sense array are put back at the end.
set replica_dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fm_replica_[pid]]
set replica_search [path search]
set replica_built [array get fm::built]
set replica_out [expr {[info exists fm::out] ? $fm::out : ""}]
set replica_sense [array get fm::sense]
set replica_cells_before [cellname list allcells]
file mkdir $replica_dir
addpath $replica_dir

set replica_count 0
proc replica_scratch {} {
    fm::new_cell replica_[incr ::replica_count]
}

# OPTIONS
test replica-refuse-1 {a replica dummy is refused} -setup replica_scratch -body {
    fm::tcam_cell -dummy 1 -replica 1
} -returnCodes error -result {fm::tcam_cell: dummy and replica exclude each other; a dummy's matchline is tied to VSS}

test replica-refuse-2 {replica is a flag} -setup replica_scratch -body {
    fm::tcam_cell -replica yes
} -returnCodes error -result {fm::tcam_cell: replica = 'yes' must be 0 or 1}

# CELL
test replica-1 {the replica cell's box is the data cell's, as drawn and as painted} -body {
    replica_scratch
    set data [fm::tcam_cell]
    set data_extent [replica_extent]
    replica_scratch
    set replica [fm::tcam_cell -replica 1]
    list [expr {[replica_fmt [dict get $replica bbox]] eq [replica_fmt [dict get $data bbox]]}] \
        [expr {[replica_extent] eq $data_extent}] [replica_fmt [dict get $replica bbox]]
} -result {1 1 {0.000 0.000 7.230 3.040}}

test replica-2 {the replica records the data cell's pins but the word line} -setup replica_scratch -body {
    set data [dict get [fm::tcam_cell] pins]
    set replica [dict get [fm::tcam_cell -replica 1] pins]
    list [lsort [dict keys $replica]] [expr {[dict remove $data WL] eq $replica}]
} -result {{BL1 BL1B BL2 BL2B ML SL1 SL2 VDD VPB VSS} 1}

# SENSE NODE OUT
test replica-6 {the amplifier brings SN out on metal3 at its right edge only when asked} -setup replica_scratch -body {
    set plain [fm::ml_sense]
    replica_scratch
    set out [fm::ml_sense -sn_out 1]
    set width [lindex [dict get $out bbox] 2]
    lassign [dict get $out pins SN] layer x1 y1 x2 y2
    list [dict exists $plain pins SN] $layer [format %.3f [expr {$width - $x1}]] [format %.3f [expr {$width - $x2}]] \
        [format %.3f $y1] [format %.3f $y2] [expr {[replica_fmt [dict get $plain bbox]] eq [replica_fmt [dict get $out bbox]]}]
} -result {0 m3 0.300 0.000 1.775 2.075 1}

test replica-refuse-3 {sn_out is a flag} -setup replica_scratch -body {
    fm::ml_sense -sn_out 2
} -returnCodes error -result {fm::ml_sense: sn_out = '2' must be 0 or 1}

# MIRROR PARTS
# Two parts up to 40 legs and two more for each further 40, so 80 legs are
# four parts of 20 between three inner strips, and 60 legs, four parts of 15,
# are no whole pairs.
test replica-7 {an 80-leg mirror is drawn in four parts between strips} -setup replica_scratch -body {
    lmap record [dict get [fm::ml_sense -legs 80] strips] { lindex $record 1 }
} -result {left mirror mirror1 mirror2 middle right}

test replica-8 {the word's 20 legs keep two parts} -setup replica_scratch -body {
    lmap record [dict get [fm::ml_sense -legs 20] strips] { lindex $record 1 }
} -result {left mirror middle right}

test replica-refuse-4 {legs that do not fill the parts with whole pairs} -setup replica_scratch -body {
    list [catch {fm::ml_sense -legs 60} sixty] $sixty [catch {fm::ml_sense -legs 22} odd] $odd
} -result {1 {fm::ml_sense: legs = 60 must be a multiple of 8, 4 parts of whole pairs} 1 {fm::ml_sense: legs = 22 must be a multiple of 4, 2 parts of whole pairs}}

# DELAY LINE
# Replica cells in pairs behind tap strips, then fm_line_sense, whose width
# follows the sense sizes and is measured here: 4 cells are
# 4 * 7.23 + 2 * 0.86 um = 30.64 um before the amplifier, and each further
# pair adds a group of 15.32 um.
set replica_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set replica_build_error ""
set replica_sense_width 0
if {[catch {
    set fm::out $replica_dir
    foreach cell {fm_tap_strip fm_tcam_replica fm_ml_sense fm_line_sense} {
        source [file join $replica_root cells $cell.tcl]
    }
    set replica_sense_width [lindex [replica_extent] 2]
} message]} {
    set replica_build_error $message
}

proc replica_line {count} {
    set fm::sense(mloff_cells) $count
    set fm::out [file join $::replica_dir line$count]
    file mkdir $fm::out
    source [file join $::replica_root cells fm_mloff_line.tcl]
    set width [lindex [replica_extent] 2]
    # the saved line is renamed after its path, and the next build would
    # read it back, so both names go
    load
    foreach cell [cellname list allcells] {
        if {[string match *fm_mloff_line $cell]} {
            cellname delete $cell
        }
    }
    return $width
}
test replica-3 {the line's parts are saved on the search path} -body {
    list $::replica_build_error [lmap cell {fm_tap_strip fm_tcam_replica fm_line_sense} {
        file exists [file join $::replica_dir $cell.mag]
    }]
} -result {{} {1 1 1}}

# widths less the amplifier's
test replica-4 {the line's width follows mloff_cells} -body {
    lmap count {4 6} { format %.3f [expr {[replica_line $count] - $::replica_sense_width}] }
} -result {30.640 45.960}

test replica-5 {an odd count ends on a single cell} -body {
    format %.3f [expr {[replica_line 5] - $::replica_sense_width}]
} -result 38.730

test replica-refuse-5 {a port on SN needs an amplifier drawn with its SN out} -setup replica_scratch -body {
    fm::word_row -name replica_row -cell fm_tcam_replica -sense fm_ml_sense -cells 2 -word_line 0 -columns 0 \
        -sn_port MLOFF_B
} -returnCodes error -result {fm::word_row: fm_ml_sense draws no SN pin; its script must call fm::ml_sense with -sn_out 1}

# CLEAN UP
load
foreach cell [cellname list allcells] {
    if {[regexp {^replica_\d+$} $cell] || [string match $replica_dir/* $cell]
            || ($cell ni $replica_cells_before && $cell in {fm_tap_strip fm_tcam_replica fm_ml_sense fm_line_sense})} {
        cellname delete $cell
    }
}
path search $replica_search
array unset fm::built
array set fm::built $replica_built
array unset fm::sense
array set fm::sense $replica_sense
if {$replica_out eq ""} {
    unset -nocomplain fm::out
} else {
    set fm::out $replica_out
}
file delete -force $replica_dir
cleanupTests
