# Writes the xschem schematic of the tiled test array, fm_test_array: rows of
# fm_tcam_cell between dummy rows whose word line, matchline and search-line
# gates go to VSS. make renews build/xschem/fm_test_array.sch, and signoff's
# rebuilt check compares it with the committed xschem/fm_test_array.sch;
# `tclsh tools/array_schematic.tcl xschem/fm_test_array.sch` renews that.

# the array that cells/fm_test_array.tcl tiles
set rows 4
set columns 8
set dummies 1

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/array_schematic.tcl OUT.sch"
    exit 2
}

set lines {}
lappend lines "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"

# PORTS
set ports {}
for {set r 0} {$r < $rows} {incr r} {
    lappend ports WL$r ML$r
}
for {set j 0} {$j < $columns} {incr j} {
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lappend ports ${name}_$j
    }
}
lappend ports VDD VSS
set y [expr {-20 * [llength $ports] - 400}]
set count 0
foreach port $ports {
    lappend lines "C {iopin.sym} -200 $y 0 1 {name=p[incr count] lab=$port}"
    incr y 20
}

# CELLS
# left pins of the symbol from the top: WL ML VDD VSS VPB VNB; right pins:
# BL1 SL1 BL1B BL2B SL2 BL2
set label 0
for {set k 0} {$k < $rows + 2 * $dummies} {incr k} {
    set real [expr {$k >= $dummies && $k < $dummies + $rows}]
    set r [expr {$k - $dummies}]
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {500 * $j}]
        set y [expr {2000 - 200 * $k}]
        if {$real} {
            set name xr${r}c$j
            set left [list WL$r ML$r VDD VSS VDD VSS]
            set right [list BL1_$j SL1_$j BL1B_$j BL2B_$j SL2_$j BL2_$j]
        } else {
            set name xd${k}c$j
            set left {VSS VSS VDD VSS VDD VSS}
            set right [list BL1_$j VSS BL1B_$j BL2B_$j VSS BL2_$j]
        }
        lappend lines "C {fm_tcam_cell.sym} $x $y 0 0 {name=$name}"
        foreach net $left offset {-50 -30 -10 10 30 50} {
            lappend lines "C {lab_pin.sym} [expr {$x - 130}] [expr {$y + $offset}] 0 0 {name=l[incr label] sig_type=std_logic lab=$net}"
        }
        foreach net $right offset {-50 -30 -10 10 30 50} {
            lappend lines "C {lab_pin.sym} [expr {$x + 130}] [expr {$y + $offset}] 0 1 {name=l[incr label] sig_type=std_logic lab=$net}"
        }
    }
}

set out [open [lindex $argv 0] w]
puts $out [join $lines \n]
close $out
