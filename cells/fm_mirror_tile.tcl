# A diode-connected pfet mirror, two reference and four output fingers, in
# its guard ring on VDD.

fm::new_cell fm_mirror_tile
set mirror [fm::mirror -type p -ref 2 -out 4 -guard 1]
fm::place 0 0 0 0

# diode: the gate pad sits over a reference drain, whose li runs down to REF
lassign [dict get $mirror pins gate] layer gx1 gy1 gx2 gy2
lassign [dict get $mirror pins ref] layer rx1 ry1 rx2 ry2
set x [expr {($gx1 + $gx2) / 2.0}]
fm::rect m1 [expr {$x - 0.115}] $ry1 [expr {$x + 0.115}] $gy2

fm::port_label REF m1 $gx1 $gy1 $gx2 $gy2
fm::port_label OUT {*}[dict get $mirror pins out]
fm::port_label VDD {*}[dict get $mirror pins source]
fm::save_cell fm_mirror_tile $fm::out

fm::floorplan_start fm_mirror_tile [fm::rule tap_distance]
fm::floorplan_ring guard [dict get $mirror guard]
fm::floorplan_write $fm::out
