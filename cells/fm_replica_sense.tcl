fm::new_cell fm_replica_sense
set fm::built(fm_replica_sense) [fm::ml_sense -legs $fm::sense(replica_legs) -sn_out 1]
set sense $fm::built(fm_replica_sense)
foreach name {ML MLRST MLRST_B EN_B VBP PG_EN MLSO SN VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $sense pins $name]
}
fm::save_cell fm_replica_sense $fm::out

fm::floorplan_start fm_replica_sense [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $sense strips] 0 0
fm::floorplan_write $fm::out
