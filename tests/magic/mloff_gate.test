package require tcltest 2
namespace import -force ::tcltest::*
package require framematch

set mloff_count 0
proc mloff_scratch {} {
    set ::mloff_cell mloff_[incr ::mloff_count]
    fm::new_cell $::mloff_cell
}

proc mloff_extent {} {
    select top cell
    set box [box values]
    select clear
    lmap value $box { format %.3f [expr {$value / 200.0}] }
}

set mloff_dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] fm_mloff_gate_[pid]]
file mkdir $mloff_dir

# Magic keeps no area figure, so the cell is saved and the channel tiles are
# read back from the .mag
proc mloff_channel_area {layer} {
    fm::save_cell $::mloff_cell $::mloff_dir
    set channel [open [file join $::mloff_dir $::mloff_cell.mag]]
    set unit 0.01
    set current ""
    set area 0.0
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale 1 2} $line]} {
            set unit 0.005
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set area [expr {$area + ($c - $a) * ($d - $b) * $unit * $unit}]
        }
    }
    close $channel
    return $area
}

# BOX
# strip 0.86, 0.6 to the first island and 0.145 to its slot 0, the NAND's
# 12 stacks of 4 slots, then 0.145, 0.6 and the second strip: 0.86 + 0.745 +
# 17.28 + 0.745 + 0.86 = 20.49
test mloff-1 {box of the default gate, worked by hand, and the paint fills it} -setup mloff_scratch -body {
    set gate [fm::mloff_gate]
    list [lmap value [dict get $gate bbox] { format %.3f $value }] [mloff_extent]
} -result {{0.000 0.000 20.490 3.040} {0.000 0.000 20.490 3.040}}

test mloff-2 {six fewer stacks take 24 slots off} -setup mloff_scratch -body {
    set gate [fm::mloff_gate -nand_n_w 2.52 -nand_p_w 2.52]
    format %.3f [lindex [dict get $gate bbox] 2]
} -result 11.850

# CHANNELS
# two series nfets and two parallel pfets of 5.04 um, all at 0.15
test mloff-3 {drawn channel widths add up to the devices' widths} -setup mloff_scratch -body {
    fm::mloff_gate
    list [format %.3f [expr {[mloff_channel_area nmos] / 0.15}]] [format %.3f [expr {[mloff_channel_area pmos] / 0.15}]]
} -result {10.080 10.080}

# PORTS
test mloff-4 {signals on metal2 straps the cell's height, supplies on metal1 rails} -setup mloff_scratch -body {
    set pins [dict get [fm::mloff_gate -origin {2 3}] pins]
    set result {}
    foreach name {MLOFF_B MLEN EN_B VDDP VDD VSS} {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        lappend result [list $name $layer [format %.3f $y1] [format %.3f $y2]]
    }
    set result
} -result {{MLOFF_B m2 3.000 6.040} {MLEN m2 3.000 6.040} {EN_B m2 3.000 6.040} {VDDP m1 5.215 5.515}\
    {VDD m1 5.740 6.040} {VSS m1 3.000 3.300}}

# metal3 rectangles of the saved cell, in um
proc mloff_metal3 {} {
    fm::save_cell $::mloff_cell $::mloff_dir
    set channel [open [file join $::mloff_dir $::mloff_cell.mag]]
    set unit 0.01
    set current ""
    set found {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale 1 2} $line]} {
            set unit 0.005
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {$current eq "metal3" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [lmap value [list $a $b $c $d] { format %.3f [expr {$value * $unit}] }]
        }
    }
    close $channel
    return $found
}

# The line's amplifier, drawn with -sn_out 1, ends its SN on metal3 at its
# right edge; the gate placed against that edge must start the same track.
test mloff-5 {MLOFF_B enters on metal3 at the left edge, level with the line's SN} -setup mloff_scratch -body {
    set sense [fm::ml_sense -sn_out 1]
    lassign [dict get $sense pins SN] layer x1 y1 x2 y2
    mloff_scratch
    fm::mloff_gate
    set edge {}
    foreach rect [mloff_metal3] {
        lassign $rect a b c d
        if {$a == 0.0 && $b <= $y1 && $d >= $y2} {
            lappend edge $rect
        }
    }
    list $layer [format %.3f $y1] [format %.3f $y2] [llength $edge]
} -result {m3 1.775 2.075 1}

# REFUSALS
test mloff-refuse-1 {a NAND width that is not whole fingers} -setup mloff_scratch -body {
    fm::mloff_gate -nand_n_w 1.5 -nand_p_w 1.5
} -returnCodes error -result {fm::mloff_gate: nand_n_w = 1.5 um is not a whole number of 0.42 um fingers}

test mloff-refuse-2 {the NAND's pfets and nfets share gate lines} -setup mloff_scratch -body {
    fm::mloff_gate -nand_p_w 2.52
} -returnCodes error -result {fm::mloff_gate: nand_n_w (5.04) and nand_p_w (2.52) must be equal, because each NAND pfet shares its gate line with an nfet}

test mloff-refuse-3 {a NAND below the kit's minimum} -setup mloff_scratch -body {
    fm::mloff_gate -nand_n_w 0.4 -nand_p_w 0.4
} -returnCodes error -result {fm::mloff_gate: nand_n_w = 0.4 um is below the kit's minimum of 0.42 um}

test mloff-refuse-4 {an unknown option} -setup mloff_scratch -body {
    fm::mloff_gate -den_n_w 0.42
} -returnCodes error -result {fm::mloff_gate: unknown option -den_n_w (known: origin, nand_n_w, nand_p_w)}

file delete -force $mloff_dir
cleanupTests
