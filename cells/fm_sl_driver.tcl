fm::new_cell fm_sl_driver
set fm::built(fm_sl_driver) [fm::sl_driver -strips 1]
fm::place 0 0 0 0
foreach name {K M EQ PG_EN_B SL1 SL2 VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $fm::built(fm_sl_driver) pins $name]
}
fm::save_cell fm_sl_driver $fm::out

fm::floorplan_start fm_sl_driver [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $fm::built(fm_sl_driver) strips] 0 0
fm::floorplan_write $fm::out
