fm::new_cell fm_mloff_gate
set fm::built(fm_mloff_gate) [fm::mloff_gate]
fm::place 0 0 0 0
foreach name {MLOFF_B MLEN EN_B VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $fm::built(fm_mloff_gate) pins $name]
}
fm::save_cell fm_mloff_gate $fm::out

fm::floorplan_start fm_mloff_gate [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $fm::built(fm_mloff_gate) strips] 0 0
fm::floorplan_write $fm::out
