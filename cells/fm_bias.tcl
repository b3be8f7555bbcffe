# The VBP reference with its start-up, sleep clamp and wake boost.

fm::new_cell fm_bias
set bias [fm::bias]
fm::place 0 0 0 0
foreach name {VBP PG_EN VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $bias pins $name]
}

# inner nets named on their buses, so that benches can probe them
dict for {name pin} [dict get $bias pins] {
    if {$name ni {VBP PG_EN VDDP VDD VSS}} {
        fm::pin $name {*}$pin
    }
}
fm::save_cell fm_bias $fm::out

fm::floorplan_start fm_bias [fm::rule tap_distance]
foreach {name ring} [dict get $bias rings] {
    fm::floorplan_ring $name $ring
}
fm::floorplan_write $fm::out
