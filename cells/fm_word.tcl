# Sixteen data cells in pairs between tap strips, bit 15 at the far end and
# bit 0 next to the sense amplifier.

set row [fm::word_row -name fm_word -cell fm_tcam_cell -sense fm_ml_sense]
fm::save_cell fm_word $fm::out

fm::floorplan_start fm_word [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $row strips] 0 0
fm::floorplan_write $fm::out
