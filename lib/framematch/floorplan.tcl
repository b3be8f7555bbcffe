# A block's generator records its tap strips and guard rings as it draws them,
# and writes them next to its layout as NAME.floorplan, which
# tools/check_taps.tcl reads. One record a line, in um in the block's frame:
#
#   cell NAME
#   pitch DISTANCE                      farthest a diffusion may lie from a tap of its own well
#   strip NAME X1 Y1 X2 Y2              a tap strip, which must hold an n-tap and a p-tap
#   ring NAME TYPE X1 Y1 X2 Y2 WIDTH    a closed p or n guard ring, by its outer box

namespace eval fm {
    variable floorplan {}

    proc floorplan_start {cell pitch} {
        variable floorplan
        check_number fm::floorplan_start pitch $pitch
        set floorplan [dict create cell $cell pitch $pitch records {}]
    }

    proc floorplan_record {kind name args} {
        variable floorplan
        if {$floorplan eq ""} {
            error "fm::floorplan_$kind: no floorplan started"
        }
        foreach value $args {
            if {$value ni {p n}} {
                check_number fm::floorplan_$kind $name $value
            }
        }
        dict lappend floorplan records [list $kind $name {*}$args]
    }

    proc floorplan_strip {name box} {
        floorplan_record strip $name {*}$box
    }

    # ring is what fm::guard_ring returns under its key ring
    proc floorplan_ring {name ring} {
        floorplan_record ring $name {*}$ring
    }

    # the strips and rings of a placed subcell, moved by x y
    proc floorplan_merge {prefix records x y} {
        foreach record $records {
            set values [lassign $record kind name]
            if {$kind eq "strip"} {
                lassign $values x1 y1 x2 y2
                floorplan_strip $prefix$name [list [expr {$x1 + $x}] [expr {$y1 + $y}] \
                    [expr {$x2 + $x}] [expr {$y2 + $y}]]
            } else {
                lassign $values type x1 y1 x2 y2 width
                floorplan_ring $prefix$name [list $type [expr {$x1 + $x}] [expr {$y1 + $y}] \
                    [expr {$x2 + $x}] [expr {$y2 + $y}] $width]
            }
        }
    }

    proc floorplan_records {} {
        variable floorplan
        return [dict get $floorplan records]
    }

    proc floorplan_write {directory} {
        variable floorplan
        set cell [dict get $floorplan cell]
        set out [open [file join $directory $cell.floorplan] w]
        puts $out "cell $cell"
        puts $out "pitch [dict get $floorplan pitch]"
        foreach record [dict get $floorplan records] {
            set line {}
            foreach value $record {
                if {[string is double -strict $value]} {
                    set value [format %.3f $value]
                }
                lappend line $value
            }
            puts $out [join $line " "]
        }
        close $out
        set floorplan {}
    }
}
