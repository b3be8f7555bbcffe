fm::new_cell fm_tap_strip
set fm::built(fm_tap_strip) [fm::tap_strip]
fm::place 0 0 0 0
foreach name {VDD VSS} {
    fm::port_label $name m1 {*}[dict get $fm::built(fm_tap_strip) pins $name]
}
fm::save_cell fm_tap_strip $fm::out
