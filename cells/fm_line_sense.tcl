# The MLOFF delay line's sense amplifier: the word's, with its sense node
# brought out on metal3, which the EN_B gate reads as MLOFF_B.
fm::new_cell fm_line_sense
set fm::built(fm_line_sense) [fm::ml_sense -sn_out 1]
set sense $fm::built(fm_line_sense)
foreach name {ML MLRST MLRST_B EN_B VBP PG_EN MLSO SN VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $sense pins $name]
}
fm::save_cell fm_line_sense $fm::out

fm::floorplan_start fm_line_sense [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $sense strips] 0 0
fm::floorplan_write $fm::out
