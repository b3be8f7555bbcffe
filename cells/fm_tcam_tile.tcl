# 2 x 2 cells between tap strips, the upper row mirrored onto the shared VDD
# rail. The sign-off tile of the cell and the netlist of the cell bench.

set cell $fm::built(fm_tcam_cell)
set plan [dict get $cell plan]
lassign [dict get $cell bbox] x0 y0 cell_width height
set strip_width [lindex [dict get $fm::built(fm_tap_strip) bbox] 2]

fm::new_cell fm_tcam_tile
foreach row {0 1} {
    set y [expr {$row * $height}]
    fm::instance fm_tap_strip strip_r${row}_0 0 $y $row
    foreach column {0 1} {
        set x [expr {$strip_width + $column * $cell_width}]
        fm::instance fm_tcam_cell xr${row}c${column} $x $y $row
    }
    fm::instance fm_tap_strip strip_r${row}_1 [expr {$strip_width + 2 * $cell_width}] $y $row
}

# PORTS
fm::place 0 0 0 0
proc mirror {row y1 y2} {
    upvar height height
    if {$row == 0} { return [list $y1 $y2] }
    return [list [expr {2 * $height - $y2}] [expr {2 * $height - $y1}]]
}
set x_strip [expr {$strip_width / 2.0}]
foreach row {0 1} {
    foreach name {WL ML} {
        lassign [dict get $cell pins $name] layer x1 y1 x2 y2
        lassign [mirror $row $y1 $y2] bottom top
        fm::port_pad $name$row $layer [expr {$x_strip - 0.15}] $bottom [expr {$x_strip + 0.15}] $top
    }
}
set yn0 [dict get $plan yn0]
foreach column {0 1} {
    set x0 [expr {$strip_width + $column * $cell_width}]
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lassign [dict get $cell pins $name] layer x1 y1 x2 y2
        fm::port_pad ${name}_$column $layer [expr {$x0 + $x1}] $yn0 [expr {$x0 + $x2}] [expr {$yn0 + 0.3}]
    }
}
set rail [dict get $plan rail]
fm::rail_ports [expr {$strip_width + 0.6}] $plan [expr {$height + $rail}]
fm::save_cell fm_tcam_tile $fm::out

fm::floorplan_start fm_tcam_tile [fm::rule tap_distance]
foreach row {0 1} {
    set y [expr {$row * $height}]
    foreach end {0 1} x [list 0 [expr {$strip_width + 2 * $cell_width}]] {
        fm::floorplan_strip strip_r${row}_$end [list $x $y [expr {$x + $strip_width}] [expr {$y + $height}]]
    }
}
fm::floorplan_write $fm::out
