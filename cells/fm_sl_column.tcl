# One column of the macro's array as its search-line driver sees it: the 16
# words and the replica row between dummy rows, with its two tap strips. The
# column wires are labelled in the bottom dummy row, where the driver abuts.

fm::new_cell fm_sl_column
set tile [fm::tile -cell fm_tcam_cell -dummy_cell fm_tcam_dummy -rows 17 -columns 1 -taps 2 -dummies 1]
set cell $fm::built(fm_tcam_cell)
set plan [dict get $cell plan]
set strip_width [lindex [dict get $fm::built(fm_tap_strip) bbox] 2]

# PORTS
fm::place 0 0 0 0
set x_strip [expr {$strip_width / 2.0}]
set r 0
foreach row [dict get $tile rows] {
    foreach name {WL ML} {
        lassign [dict get $row $name] layer x1 y1 x2 y2
        fm::port_pad $name$r $layer [expr {$x_strip - 0.15}] $y1 [expr {$x_strip + 0.15}] $y2
    }
    incr r
}
set y0 [lindex [dict get $tile bbox] 1]
lassign [fm::tile_row_span [dict get $plan yn0] [expr {[dict get $plan yn0] + 0.3}] 0 \
    [dict get $plan height] $y0 0] bottom top
set column [lindex [dict get $tile columns] 0]
foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
    lassign [dict get $column $name] layer x1 y1 x2 y2
    fm::port_pad $name $layer $x1 $bottom $x2 $top
}
set rail [dict get $plan rail]
set height [dict get $plan height]
fm::rail_ports [expr {$strip_width + 0.6}] $plan [expr {$height + $rail}]
fm::save_cell fm_sl_column $fm::out

fm::floorplan_start fm_sl_column [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $tile strips] 0 0
fm::floorplan_write $fm::out
