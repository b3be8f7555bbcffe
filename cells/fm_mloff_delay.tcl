# The MLOFF chain as the macro places it, next to the replica word: the
# delay line with the EN_B gate against its sense amplifier, where the
# line's SN meets the gate's MLOFF_B input on metal3. The gate's left tap
# strip lies on the amplifier's right one, because two strips side by side
# leave their metal2 0.04 um apart.

set line $fm::built(fm_mloff_line)
set gate $fm::built(fm_mloff_gate)
set sense $fm::built(fm_line_sense)
set line_width [lindex [dict get $line bbox] 2]
set sense_x [expr {$line_width - [lindex [dict get $sense bbox] 2]}]
set strip_width [lindex [dict get $fm::built(fm_tap_strip) bbox] 2]

set gate_x [expr {$line_width - $strip_width}]

fm::new_cell fm_mloff_delay
fm::instance fm_mloff_line xline 0 0
fm::instance fm_mloff_gate xgate $gate_x 0

# VDDP
# the amplifier's rail stops at its precharge pfets, so it is carried on at
# the same height over the output stage to the gate's rail
fm::place 0 0 0 0
lassign [dict get $sense pins VDDP] layer x1 y1 x2 y2
fm::rect m1 [expr {$sense_x + $x1}] 2.215 [expr {$gate_x + $strip_width}] 2.515

# PORTS
# the line's enable is the replica's SN, DEN_B; EN_B is the gate's output
lassign [dict get $sense pins ML] layer x1 y1 x2 y2
fm::port_pad ML $layer [expr {$strip_width / 2.0 - 0.15}] $y1 [expr {$strip_width / 2.0 + 0.15}] $y2
foreach {name pin} {MLRST MLRST MLRST_B MLRST_B DEN_B EN_B VBP VBP PG_EN PG_EN} {
    lassign [dict get $sense pins $pin] layer x1 y1 x2 y2
    fm::port_pad $name $layer [expr {$sense_x + $x1}] 0.05 [expr {$sense_x + $x2}] 0.25
}
foreach {name pin} {MLOFF MLSO MLOFF_B SN} {
    lassign [dict get $sense pins $pin] layer x1 y1 x2 y2
    fm::port_pad $name $layer [expr {$sense_x + $x1}] $y1 [expr {$sense_x + $x2}] $y2
}
foreach name {MLEN EN_B} {
    lassign [dict get $gate pins $name] layer x1 y1 x2 y2
    fm::port_pad $name $layer [expr {$gate_x + $x1}] 0.05 [expr {$gate_x + $x2}] 0.25
}
lassign [dict get $sense pins VDDP] layer x1 y1 x2 y2
fm::port_pad VDDP $layer [expr {$sense_x + $x1}] 0.05 [expr {$sense_x + $x2}] 0.25
fm::rail_ports [expr {$strip_width + 0.6}] [dict get $sense plan] [dict get [dict get $sense plan] height]
fm::save_cell fm_mloff_delay $fm::out

fm::floorplan_start fm_mloff_delay [fm::rule tap_distance]
fm::floorplan_merge line_ [dict get $line strips] 0 0
fm::floorplan_merge gate_ [dict get $gate strips] $gate_x 0
fm::floorplan_write $fm::out
