# An nfet in a p+ ring on VSS beside a pfet in an n+ ring on VDD, each drawn
# in its own frame with the ring painted around it.

# one finger, W 0.84 and L 0.15, with source and drain strapped up to
# metal1 and the gate contact above the diffusion
proc ring_fet {type} {
    set w 0.84
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set gate_y [expr {$w + [fm::rule licon] / 2.0 + [fm::rule [expr {$type eq "n" ? "pc_diff" : "pc_pdiff"}]]}]

    fm::rect $diff 0 0 0.72 $w
    fm::rect poly 0.285 [expr {-[fm::rule poly_endcap]}] 0.435 $gate_y
    fm::gate_contact 0.36 $gate_y 1 1

    set pins [dict create]
    foreach {name x} {S 0.145 D 0.575} {
        foreach y {0.25 0.59} {
            fm::cut $contact $x $y 0.17
        }
        fm::rect li [expr {$x - 0.085}] 0.085 [expr {$x + 0.085}] 0.755
        fm::cut mcon $x 0.42 0.17
        fm::rect m1 [expr {$x - 0.115}] 0.12 [expr {$x + 0.115}] 0.72
        dict set pins $name [fm::map_rect [expr {$x - 0.115}] 0.12 [expr {$x + 0.115}] 0.72]
    }
    dict set pins G [fm::map_rect 0.16 [expr {$gate_y - 0.115}] 0.56 [expr {$gate_y + 0.115}]]
    set box [list 0 [expr {-[fm::rule poly_endcap]}] 0.72 [expr {$gate_y + 0.135}]]
    return [dict create box $box pins $pins]
}

fm::new_cell fm_ring_tile

# NFET IN THE P RING
set margin [fm::ring_margin p 0.29 [fm::rule diff_space]]
fm::place $margin [expr {$margin + [fm::rule poly_endcap]}] 0 0
set nfet [ring_fet n]
set p_ring [fm::guard_ring -box [dict get $nfet box] -type p]

# PFET IN THE N RING
# the n ring's well keeps the kit's p-tap spacing from the p ring
set margin [fm::ring_margin n 0.29 [fm::rule diff_space]]
set x [expr {[lindex [dict get $p_ring bbox] 2] + [fm::rule psd_nwell] + $margin}]
fm::place $x [expr {$margin + [fm::rule poly_endcap]}] 0 0
set pfet [ring_fet p]
set n_ring [fm::guard_ring -box [dict get $pfet box] -type n -well 1]

# PORTS
fm::place 0 0 0 0
foreach prefix {N P} device [list $nfet $pfet] {
    foreach name {D G S} {
        fm::port_label $prefix$name m1 {*}[dict get $device pins $name]
    }
}
fm::port_label VDD m1 {*}[lrange [dict get $n_ring pins bottom] 1 end]
fm::port_label VSS m1 {*}[lrange [dict get $p_ring pins bottom] 1 end]

fm::save_cell fm_ring_tile $fm::out

fm::floorplan_start fm_ring_tile [fm::rule tap_distance]
fm::floorplan_ring p_ring [dict get $p_ring ring]
fm::floorplan_ring n_ring [dict get $n_ring ring]
fm::floorplan_write $fm::out
