fm::new_cell fm_half_tile
set strip [fm::tap_strip]
set half [fm::storage_half -origin [list [lindex [dict get $strip bbox] 2] 0]]
fm::place 0 0 0 0
set pins [dict get $half pins]
foreach name {WL VDD VSS} {
    fm::port_label $name m1 {*}[dict get $pins $name]
}
foreach name {BL BLB} {
    fm::port_label $name m2 {*}[dict get $pins $name]
}
fm::save_cell fm_half_tile $fm::out

fm::floorplan_start fm_half_tile [fm::rule tap_distance]
fm::floorplan_strip strip [dict get $strip bbox]
fm::floorplan_write $fm::out
