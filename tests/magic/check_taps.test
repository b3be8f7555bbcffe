package require tcltest 2
namespace import -force ::tcltest::*

set taps_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set taps_script [file join $taps_root tools check_taps.tcl]
set taps_cases [file join $taps_root tests cases taps]

# The tool runs main only when it is named on Magic's command line, and
# magic_all.tcl empties argv, so sourcing it here just defines taps::.
source $taps_script

proc taps_case {name} {
    file join $::taps_cases $name
}

proc taps_measure {cell {floorplan ""}} {
    if {$floorplan eq ""} {
        set floorplan $cell
    }
    taps::measure [taps_case $cell.mag] [taps_case $floorplan.floorplan]
}

proc taps_check {cell {floorplan ""}} {
    if {$floorplan eq ""} {
        set floorplan $cell
    }
    taps::check [taps_case $cell.mag] [taps_case $floorplan.floorplan]
}

proc taps_farthest {cell} {
    set result [taps_measure $cell]
    list [format %.3f [dict get $result farthest]] [dict get $result at]
}

# COMMAND LINE
# The rcfile is found the way the Makefile finds it. A missing magic or
# rcfile is an error, so the tests that need them fail rather than skip.
proc taps_magicrc {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [tech name]
    set rcfile [file join $root $kit libs.tech magic $kit.magicrc]
    if {![file isfile $rcfile]} {
        error "no rcfile at $rcfile"
    }
    return $rcfile
}

# exit status and the lines the tool printed, Magic's own chatter left out
proc taps_run {args} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set status [catch {
        exec {*}$magic -dnull -noconsole -rcfile [taps_magicrc] $::taps_script {*}$args </dev/null 2>@1
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    list $status [lsearch -all -inline -glob [split $output \n] check_taps*]
}

# PITCH
# tap 0 0 34 34, diffusion corner 274 354: hypot(240, 320) = 400 units = 2.000 um
test taps-pitch-1 {a diffusion exactly at the pitch passes} -body {
    set result [taps_measure taps_pitch]
    list [dict get $result findings] [format %.3f [dict get $result farthest]] [dict get $result at]
} -result {{} 2.000 {1.370 1.770}}

# same 2.000 um against a pitch of 1.995 um, one grid step shorter
test taps-pitch-2 {a pitch one grid step shorter fails} -body {
    taps_check taps_pitch taps_pitch_short
} -result {{n diffusion at 1.370 1.770: 2.000 um from the nearest p-tap, beyond 1.995 um}}

# corner 275 354: hypot(241, 320) = 400.60 units = 2.003 um
test taps-pitch-3 {a diffusion one grid step farther fails} -body {
    taps_check taps_pitch_far
} -result {{n diffusion at 1.375 1.770: 2.003 um from the nearest p-tap, beyond 2.000 um}}

# pitch 010 is ten um; read as octal it would be 8 um
test taps-pitch-4 {floorplan numbers with a leading zero are decimal} -body {
    dict get [taps_measure taps_pitch taps_pitch_decimal] limit
} -result 10.0

# GUARD RINGS
# n ring 0 0 400 400, 60 wide, contact 150 0 250 60; pdiff corner 180 220 is 220 - 60 = 160 units = 0.800 um off
test taps-ring-1 {the closed ring passes} -body {
    set result [taps_measure taps_ring]
    list [dict get $result findings] [format %.3f [dict get $result farthest]]
} -result {{} 0.800}

# left side tap stops at y 180 and starts again at 220: 0.900 to 1.100 um
test taps-ring-2 {a gap in one side of the ring fails} -body {
    taps_check taps_ring_open
} -result {{ring guard: left side open from y 0.900 to 1.100 um}}

# WELL ISLANDS
# well 400 0 600 200 = 2.000 0.000 3.000 1.000 um
test taps-island-1 {an n-well island with no n-tap fails} -body {
    taps_check taps_island
} -result {{n-well 2.000 0.000 3.000 1.000: no n-tap}}

# FARTHEST DIFFUSION
# These layouts lie on the 0.01 um grid, which Magic saves at magscale 1 1.
# Magic writes rectangles from the top down, so the higher diffusion is
# measured first.
# near: tap 0 0 34 34 to corner 154 194, hypot(120, 160) = 200 units = 1.000 um;
# far: tap 1000 200 1034 234 to corner 1214 474, hypot(180, 240) = 300 units = 1.500 um
test taps-farthest-1 {the farther diffusion first in the file is the figure} -body {
    taps_farthest taps_far_first
} -result {1.500 {6.070 2.370}}

# near: tap 0 200 34 234 to corner 154 394, 1.000 um;
# far: tap 1000 0 1034 34 to corner 1214 274, hypot(180, 240) = 300 units = 1.500 um
test taps-farthest-2 {the farther diffusion last in the file is the figure} -body {
    taps_farthest taps_far_last
} -result {1.500 {6.070 1.370}}

# BROKEN INPUTS
test taps-input-1 {a missing cell is an error} -body {
    taps_check taps_none taps_pitch
} -returnCodes error -match glob -result {layout */taps_none.mag is missing or unreadable}

test taps-input-2 {a missing floorplan is an error} -body {
    taps_check taps_pitch taps_none
} -returnCodes error -match glob -result {floorplan */taps_none.floorplan is missing or unreadable}

test taps-input-3 {a strip with a non-number is an error} -body {
    taps_check taps_pitch taps_bad_number
} -returnCodes error -match glob -result {*taps_bad_number.floorplan line 3: '0.0x0' is not a number}

test taps-input-4 {an unknown record is an error} -body {
    taps_check taps_pitch taps_bad_record
} -returnCodes error -match glob -result {*taps_bad_record.floorplan line 3: unknown record 'wall'}

test taps-input-5 {a strip with four fields is an error} -body {
    taps_check taps_pitch taps_bad_count
} -returnCodes error -match glob -result {*taps_bad_count.floorplan line 3: strip takes 5 fields, not 4}

# TAP STRIPS
# strip west 0 0 41 324 holds both contacts; farthest is 271 - 29 = 242 units of 0.01 um = 2.420 um
test taps-strip-1 {the strip in place passes} -body {
    set result [taps_measure taps_fixed]
    list [dict get $result findings] [format %.3f [dict get $result farthest]]
} -result {{} 2.420}

test taps-strip-2 {a strip deleted from the layout is named} -body {
    lsearch -all -inline -glob [taps_check taps_stripless] "strip west: *"
} -result {{strip west: no n-tap} {strip west: no p-tap}}

# SUBSTRATE
# ndiff 0 0 100 50 outside the well and no p-tap anywhere
test taps-substrate-1 {an n diffusion in a substrate with no p-tap fails} -body {
    taps_check taps_substrate
} -result {{substrate: no p-tap}}

# pmos in a well with an n-tap; corner 240 200 from contact 20 20 54 54
# is hypot(186, 146) = 236.46 units = 1.182 um
test taps-substrate-2 {a p-only block in a tapped n-well passes without a p-tap} -body {
    set result [taps_measure taps_nwell_only]
    list [dict get $result findings] [format %.3f [dict get $result farthest]]
} -result {{} 1.182}

# EXIT STATUS
test taps-main-1 {a finding prints its line and ends in exit 1} -body {
    taps_run [taps_case taps_pitch_far.mag] [taps_case taps_pitch_far.floorplan]
} -result {1 {{check_taps taps_pitch_far: n diffusion at 1.375 1.770: 2.003 um from the nearest p-tap, beyond 2.000 um}}}

test taps-main-2 {a clean cell prints its summary and ends in exit 0} -body {
    taps_run [taps_case taps_pitch.mag] [taps_case taps_pitch.floorplan]
} -result {0 {{check_taps taps_pitch: 0 strips, 0 rings, 1 diffusions, farthest 2.000 um from a tap at 1.370 1.770 (limit 2.000 um)}}}

test taps-main-3 {cell and floorplan named by the environment, as make check-taps does} -setup {
    set ::env(CHECK_TAPS_CELL) [taps_case taps_ring.mag]
    set ::env(CHECK_TAPS_FLOORPLAN) [taps_case taps_ring.floorplan]
} -body {
    taps_run
} -cleanup {
    unset ::env(CHECK_TAPS_CELL) ::env(CHECK_TAPS_FLOORPLAN)
} -result {0 {{check_taps taps_ring: 0 strips, 1 rings, 1 diffusions, farthest 0.800 um from a tap at 0.900 1.100 (limit 2.000 um)}}}

test taps-main-4 {a missing floorplan ends in exit 1} -body {
    lassign [taps_run [taps_case taps_pitch.mag] [taps_case taps_none.floorplan]] status lines
    list $status [string match "check_taps: floorplan */taps_none.floorplan is missing or unreadable" [lindex $lines 0]]
} -result {1 1}

cleanupTests
