# Four words of eight bits between dummy rows, with a tap strip every two
# columns: at 7.23 um a cell, our 10 um tap distance allows no more.

fm::new_cell fm_test_array
set tile [fm::tile -cell fm_tcam_cell -dummy_cell fm_tcam_dummy -rows 4 -columns 8 -taps 2 -dummies 1]
set plan [dict get $fm::built(fm_tcam_cell) plan]

# PORTS
fm::place 0 0 0 0
fm::tile_row_ports $tile
set first [lindex [dict get $tile rows] 0]
lassign [fm::tile_row_span [dict get $plan yn0] [expr {[dict get $plan yn0] + 0.3}] 0 \
    [dict get $plan height] [dict get $first bottom] [dict get $first flip]] bottom top
set j 0
foreach column [dict get $tile columns] {
    foreach name {BL1 SL1 BL1B BL2B SL2 BL2} {
        lassign [dict get $column $name] layer x1 y1 x2 y2
        fm::port_pad ${name}_$j $layer $x1 $bottom $x2 $top
    }
    incr j
}
fm::tile_finish fm_test_array $tile $plan
