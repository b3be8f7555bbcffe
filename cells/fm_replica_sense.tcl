fm::new_cell fm_replica_sense
set fm::built(fm_replica_sense) [fm::ml_sense -legs $fm::sense(replica_legs)]
set sense $fm::built(fm_replica_sense)
fm::place 0 0 0 0

# MIRROR N-TAPS
# fm::ml_sense puts tap strips only at the ends of each mirror half, which
# leaves the middle of an 18-leg half 13.7 um from an n-tap. An n-tap above
# each half's middle drain, where the gate contact sits, brings it within the
# pitch; the second half is the first moved across the inner strip.
set height [dict get $sense plan height]
foreach record [dict get $sense strips] {
    lassign $record kind name x1 y1 x2 y2
    set strip_box($name) [list $x1 $x2]
}
set x_gate [expr {([lindex [dict get $sense pins VBP] 1] + [lindex [dict get $sense pins VBP] 3]) / 2.0}]
set shift [expr {([lindex $strip_box(mirror) 0] + [lindex $strip_box(mirror) 1]) / 2.0 \
    + [fm::rule nwell_space] / 2.0 - [lindex $strip_box(left) 1]}]
set y_tap [expr {$height - 0.515}]
foreach x [list $x_gate [expr {$x_gate + $shift}]] {
    fm::rect nsd [expr {$x - 0.205}] [expr {$y_tap - 0.205}] [expr {$x + 0.205}] [expr {$y_tap + 0.205}]
    fm::cut nsc $x $y_tap 0.17
    fm::rect li [expr {$x - 0.085}] [expr {$y_tap - 0.165}] [expr {$x + 0.085}] [expr {$height - 0.095}]
    fm::cut mcon $x [expr {$height - 0.18}] 0.17
}

foreach name {ML MLRST MLRST_B EN_B VBP PG_EN MLSO VDDP VDD VSS} {
    fm::port_label $name {*}[dict get $sense pins $name]
}
fm::save_cell fm_replica_sense $fm::out

fm::floorplan_start fm_replica_sense [fm::rule tap_distance]
fm::floorplan_merge "" [dict get $sense strips] 0 0
fm::floorplan_write $fm::out
