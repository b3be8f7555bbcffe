fm::new_cell fm_ml_sense
set fm::built(fm_ml_sense) [fm::ml_sense]
fm::place 0 0 0 0
foreach name {ML MLRST MLRST_B EN_B VBP PG_EN MLSO VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $fm::built(fm_ml_sense) pins $name]
}
fm::save_cell fm_ml_sense $fm::out

fm::floorplan_start fm_ml_sense [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $fm::built(fm_ml_sense) strips] 0 0
fm::floorplan_write $fm::out
