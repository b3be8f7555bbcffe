# Delay line of the MLOFF chain: replica cells on the word's own sense
# amplifier, drawn with its sense node out as MLOFF_B. The columns are tied
# off inside the line, so that each cell loads the matchline as a matched
# cell of a searched word does: SL1 high, SL2 and the bit lines low.

set row [fm::word_row -name fm_mloff_line -cell fm_tcam_replica -sense fm_line_sense \
    -cells $fm::sense(mloff_cells) -word_line 0 -columns 0 -output MLOFF -sn_port MLOFF_B \
    -ties {BL1 VSS SL1 VDD BL1B VSS BL2B VSS SL2 VSS BL2 VSS}]
set fm::built(fm_mloff_line) $row
fm::save_cell fm_mloff_line $fm::out

fm::floorplan_start fm_mloff_line [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $row strips] 0 0
fm::floorplan_write $fm::out
