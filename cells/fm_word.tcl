# Sixteen cells in pairs between tap strips, bit 15 at the far end and bit 0
# next to the sense amplifier, whose own first strip closes the last pair.

set cell $fm::built(fm_tcam_cell)
set plan [dict get $cell plan]
lassign [dict get $cell bbox] x0 y0 cell_width height
set strip_width [lindex [dict get $fm::built(fm_tap_strip) bbox] 2]
set group [expr {$strip_width + 2 * $cell_width}]

fm::new_cell fm_word
set columns {}
for {set g 0} {$g < 8} {incr g} {
    fm::instance fm_tap_strip strip$g [expr {$g * $group}] 0
    for {set k 0} {$k < 2} {incr k} {
        set bit [expr {15 - 2 * $g - $k}]
        set x [expr {$g * $group + $strip_width + $k * $cell_width}]
        fm::instance fm_tcam_cell xb$bit $x 0
        dict set columns $bit $x
    }
}
set sense_x [expr {8 * $group}]
fm::instance fm_ml_sense xsense $sense_x 0
set sense $fm::built(fm_ml_sense)

# PORTS
fm::place 0 0 0 0
set x_strip [expr {$strip_width / 2.0}]
foreach name {WL ML} {
    lassign [dict get $cell pins $name] layer x1 y1 x2 y2
    fm::port_pad $name $layer [expr {$x_strip - 0.15}] $y1 [expr {$x_strip + 0.15}] $y2
}
foreach name {MLRST MLRST_B EN_B VBP PG_EN} {
    lassign [dict get $sense pins $name] layer x1 y1 x2 y2
    fm::port_pad $name $layer [expr {$sense_x + $x1}] 0.05 [expr {$sense_x + $x2}] 0.25
}
lassign [dict get $sense pins MLSO] layer x1 y1 x2 y2
fm::port_pad MLSO $layer [expr {$sense_x + $x1}] $y1 [expr {$sense_x + $x2}] $y2
set yn0 [dict get $plan yn0]
for {set bit 0} {$bit < 16} {incr bit} {
    set x0 [dict get $columns $bit]
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lassign [dict get $cell pins $name] layer x1 y1 x2 y2
        fm::port_pad ${name}_$bit $layer [expr {$x0 + $x1}] $yn0 [expr {$x0 + $x2}] [expr {$yn0 + 0.3}]
    }
}
lassign [dict get $sense pins VDDP] layer x1 y1 x2 y2
fm::port_pad VDDP $layer [expr {$sense_x + $x1}] 0.05 [expr {$sense_x + $x2}] 0.25
set rail [dict get $plan rail]
fm::rail_ports [expr {$strip_width + 0.6}] $plan $height
fm::save_cell fm_word $fm::out

fm::floorplan_start fm_word [fm::rule tap_distance]
for {set g 0} {$g < 8} {incr g} {
    set x [expr {$g * $group}]
    fm::floorplan_strip strip$g [list $x 0 [expr {$x + $strip_width}] $height]
}
fm::floorplan_merge sense_ [dict get $sense strips] $sense_x 0
fm::floorplan_write $fm::out
