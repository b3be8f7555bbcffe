# A row of saved cells in pairs between tap strips, the last cell next to a
# saved sense amplifier, whose own first strip closes the last pair. Cell k
# counts from the far end, so bit count - 1 - k sits at x of cell k. The
# words, the replica word and the MLOFF delay line are all drawn by it.
# sn_port names a port on the amplifier's sense node, for an amplifier drawn
# with its SN out.

namespace eval fm {
    proc word_row {args} {
        variable built
        set caller fm::word_row
        set opt [options $caller [dict create name "" cell "" sense "" cells 16 output MLSO \
            word_line 1 columns 1 ties {} sn_port ""] $args]
        dict with opt {}
        if {![string is integer -strict $cells] || $cells < 1} {
            error "$caller: cells = '$cells' must be a whole number of at least 1"
        }
        foreach flag {word_line columns} {
            check_flag $caller $flag [set $flag]
        }
        foreach saved [list $cell $sense fm_tap_strip] {
            if {![info exists built($saved)]} {
                error "$caller: unknown cell '$saved'; its script has not built it"
            }
        }
        if {$sn_port ne "" && ![dict exists $built($sense) pins SN]} {
            error "$caller: $sense draws no SN pin; its script must call fm::ml_sense with -sn_out 1"
        }

        set drawn $built($cell)
        set plan [dict get $drawn plan]
        lassign [dict get $drawn bbox] x0 y0 cell_width height
        set strip_width [lindex [dict get $built(fm_tap_strip) bbox] 2]
        set group [expr {$strip_width + 2 * $cell_width}]

        # CELLS
        new_cell $name
        set columns_x {}
        for {set k 0} {$k < $cells} {incr k} {
            set g [expr {$k / 2}]
            if {$k % 2 == 0} {
                instance fm_tap_strip strip$g [expr {$g * $group}] 0
            }
            set bit [expr {$cells - 1 - $k}]
            set x [expr {$g * $group + $strip_width + ($k % 2) * $cell_width}]
            instance $cell xb$bit $x 0
            dict set columns_x $bit $x
        }
        set sense_x [expr {$x + $cell_width}]
        instance $sense xsense $sense_x 0
        set amplifier $built($sense)

        # COLUMN TIES
        # via1 where a column crosses its rail, the metal2 pad flush with the
        # cell's edge so that the row keeps the cells' height
        place 0 0 0 0
        dict for {bit x} $columns_x {
            foreach {wire supply} $ties {
                lassign [dict get $drawn pins $wire] layer x1 y1 x2 y2
                set xc [expr {$x + ($x1 + $x2) / 2.0}]
                set yc [expr {$supply eq "VSS" ? 0.16 : $height - 0.16}]
                cut via1 $xc $yc 0.26
                rect m2 [expr {$xc - 0.13}] [expr {$yc - 0.16}] [expr {$xc + 0.13}] [expr {$yc + 0.16}]
            }
        }

        # PORTS
        set x_strip [expr {$strip_width / 2.0}]
        foreach wire [expr {$word_line ? {WL ML} : {ML}}] {
            lassign [dict get $drawn pins $wire] layer x1 y1 x2 y2
            port_pad $wire $layer [expr {$x_strip - 0.15}] $y1 [expr {$x_strip + 0.15}] $y2
        }
        foreach control {MLRST MLRST_B EN_B VBP PG_EN} {
            lassign [dict get $amplifier pins $control] layer x1 y1 x2 y2
            port_pad $control $layer [expr {$sense_x + $x1}] 0.05 [expr {$sense_x + $x2}] 0.25
        }
        lassign [dict get $amplifier pins MLSO] layer x1 y1 x2 y2
        port_pad $output $layer [expr {$sense_x + $x1}] $y1 [expr {$sense_x + $x2}] $y2
        if {$sn_port ne ""} {
            lassign [dict get $amplifier pins SN] layer x1 y1 x2 y2
            port_pad $sn_port $layer [expr {$sense_x + $x1}] $y1 [expr {$sense_x + $x2}] $y2
        }
        if {$columns} {
            set yn0 [dict get $plan yn0]
            for {set bit 0} {$bit < $cells} {incr bit} {
                set x [dict get $columns_x $bit]
                foreach wire {BL1 SL1 BL1B BL2B SL2 BL2} {
                    lassign [dict get $drawn pins $wire] layer x1 y1 x2 y2
                    port_pad ${wire}_$bit $layer [expr {$x + $x1}] $yn0 [expr {$x + $x2}] [expr {$yn0 + 0.3}]
                }
            }
        }
        lassign [dict get $amplifier pins VDDP] layer x1 y1 x2 y2
        port_pad VDDP $layer [expr {$sense_x + $x1}] 0.05 [expr {$sense_x + $x2}] 0.25
        rail_ports [expr {$strip_width + 0.6}] $plan $height

        # FLOORPLAN
        set strips {}
        for {set g 0} {$g < ($cells + 1) / 2} {incr g} {
            set x [expr {$g * $group}]
            lappend strips [list strip strip$g $x 0 [expr {$x + $strip_width}] $height]
        }
        foreach record [dict get $amplifier strips] {
            set values [lassign $record kind strip_name x1 y1 x2 y2]
            lappend strips [list strip sense_$strip_name [expr {$x1 + $sense_x}] $y1 [expr {$x2 + $sense_x}] $y2]
        }
        return [dict create bbox [list 0 0 [expr {$sense_x + [lindex [dict get $amplifier bbox] 2]}] $height] \
            strips $strips]
    }
}
