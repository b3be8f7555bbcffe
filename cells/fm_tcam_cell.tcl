fm::new_cell fm_tcam_cell
set fm::built(fm_tcam_cell) [fm::tcam_cell]
foreach name {WL ML BL1 SL1 BL1B BL2B SL2 BL2 VDD VSS VPB} {
    fm::port_label $name {*}[dict get $fm::built(fm_tcam_cell) pins $name]
}
fm::save_cell fm_tcam_cell $fm::out
