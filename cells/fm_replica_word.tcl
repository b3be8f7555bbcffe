# The replica word: replica cells, which always match, on the wider source
# mirror of fm_replica_sense. Its output DMLSO times the other words' sensing,
# and its sense node DSN turns the MLOFF delay line's source on.

set row [fm::word_row -name fm_replica_word -cell fm_tcam_replica -sense fm_replica_sense -word_line 0 \
    -output DMLSO -sn_port DSN]
fm::save_cell fm_replica_word $fm::out

fm::floorplan_start fm_replica_word [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $row strips] 0 0
fm::floorplan_write $fm::out
