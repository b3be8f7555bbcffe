lappend auto_path [file join [pwd] lib]
package require framematch

# start from an empty folder, so that no stale cell is read back
set fm::out build/mag
file delete -force $fm::out
file mkdir $fm::out
addpath $fm::out
drc off

foreach cell {fm_tap_strip fm_tcam_cell fm_half_tile fm_stack_tile fm_ring_tile fm_mirror_tile fm_ml_sense fm_tcam_tile fm_tcam_dummy fm_test_array fm_word fm_bias fm_mloff_gate fm_tcam_replica fm_replica_sense fm_replica_word fm_line_sense fm_mloff_line fm_mloff_delay fm_sl_driver fm_sl_column} {
    source [file join cells $cell.tcl]
}
quit -noprompt
