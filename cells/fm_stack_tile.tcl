fm::new_cell fm_stack_tile
set strip [fm::tap_strip]
set stack [fm::compare_stack -origin [list [lindex [dict get $strip bbox] 2] 0]]
fm::place 0 0 0 0
set pins [dict get $stack pins]
fm::port_label ML m3 {*}[dict get $pins ML]
foreach name {SL1 SL2 D1 D2} {
    lassign [dict get $pins $name] x y
    fm::port_label $name m1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach name {VDD VSS} {
    fm::port_label $name m1 {*}[dict get $pins $name]
}
fm::save_cell fm_stack_tile $fm::out

fm::floorplan_start fm_stack_tile [fm::rule tap_distance]
fm::floorplan_strip strip [dict get $strip bbox]
fm::floorplan_write $fm::out
