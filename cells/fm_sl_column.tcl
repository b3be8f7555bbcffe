# One column of the macro's array as its search-line driver sees it: the 16
# words and the replica row between dummy rows, with its two tap strips. The
# column wires are labelled in the bottom dummy row, where the driver abuts.

fm::new_cell fm_sl_column
set tile [fm::tile -cell fm_tcam_cell -dummy_cell fm_tcam_dummy -rows 17 -columns 1 -taps 2 -dummies 1]
set plan [dict get $fm::built(fm_tcam_cell) plan]

# PORTS
fm::place 0 0 0 0
fm::tile_row_ports $tile
lassign [fm::tile_row_span [dict get $plan yn0] [expr {[dict get $plan yn0] + 0.3}] 0 \
    [dict get $plan height] [lindex [dict get $tile bbox] 1] 0] bottom top
set column [lindex [dict get $tile columns] 0]
foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
    lassign [dict get $column $name] layer x1 y1 x2 y2
    fm::port_pad $name $layer $x1 $bottom $x2 $top
}
fm::tile_finish fm_sl_column $tile $plan
