# Four words of eight bits between dummy rows, with a tap strip every two
# columns: at 7.23 um a cell, our 10 um tap distance allows no more.

fm::new_cell fm_test_array
set tile [fm::tile -cell fm_tcam_cell -dummy_cell fm_tcam_dummy -rows 4 -columns 8 -taps 2 -dummies 1]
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
set first [lindex [dict get $tile rows] 0]
lassign [fm::tile_row_span [dict get $plan yn0] [expr {[dict get $plan yn0] + 0.3}] 0 \
    [dict get $plan height] [dict get $first bottom] [dict get $first flip]] bottom top
set j 0
foreach column [dict get $tile columns] {
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lassign [dict get $column $name] layer x1 y1 x2 y2
        fm::port_pad ${name}_$j $layer $x1 $bottom $x2 $top
    }
    incr j
}
set rail [dict get $plan rail]
set height [dict get $plan height]
fm::rail_ports [expr {$strip_width + 0.6}] $plan [expr {$height + $rail}]
fm::save_cell fm_test_array $fm::out

fm::floorplan_start fm_test_array [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $tile strips] 0 0
fm::floorplan_write $fm::out
