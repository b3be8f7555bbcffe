fm::new_cell fm_tcam_dummy
set fm::built(fm_tcam_dummy) [fm::tcam_cell -dummy 1]
foreach name {BL1 SL1 BL1B BL2B SL2 BL2 VDD VSS VPB} {
    fm::port_label $name {*}[dict get $fm::built(fm_tcam_dummy) pins $name]
}
fm::save_cell fm_tcam_dummy $fm::out
