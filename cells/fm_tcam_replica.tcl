fm::new_cell fm_tcam_replica
set fm::built(fm_tcam_replica) [fm::tcam_cell -replica 1]
foreach name {ML BL1 SL1 BL1B BL2B SL2 BL2 VDD VSS VPB} {
    fm::port_label $name {*}[dict get $fm::built(fm_tcam_replica) pins $name]
}
fm::save_cell fm_tcam_replica $fm::out
