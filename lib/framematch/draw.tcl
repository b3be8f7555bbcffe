# Painting in um through a placement transform. Every primitive draws in its
# own frame, lower left at 0 0, and fm::place maps that frame into the edit
# cell, mirrored left to right or top to bottom when asked.

namespace eval fm {
    variable frame {0 0 0 0 0 0}

    # Magic's commands run in the global namespace; some of them fail when
    # called from inside a namespace
    proc magic {args} {
        uplevel #0 $args
    }

    proc internal {value} {
        return [expr {round($value * 200.0)}]
    }

    proc on_grid {value {grid ""}} {
        if {$grid eq ""} { set grid [rule grid] }
        set steps [expr {$value / $grid}]
        return [expr {abs($steps - round($steps)) < 1e-6}]
    }

    # snap up to the drawing grid
    proc up {value} {
        set grid [rule grid]
        return [expr {ceil($value / $grid - 1e-9) * $grid}]
    }

    proc place {x0 y0 width flip {height 0} {flip_y 0}} {
        variable frame
        set frame [list $x0 $y0 $width $flip $height $flip_y]
    }

    proc map_x {x} {
        variable frame
        lassign $frame x0 y0 width flip
        if {$flip} {
            return [expr {$x0 + $width - $x}]
        }
        return [expr {$x0 + $x}]
    }

    proc map_y {y} {
        variable frame
        lassign $frame x0 y0 width flip height flip_y
        if {$flip_y} {
            return [expr {$y0 + $height - $y}]
        }
        return [expr {$y0 + $y}]
    }

    proc map_rect {x1 y1 x2 y2} {
        set a [map_x $x1]
        set b [map_x $x2]
        if {$a > $b} { lassign [list $a $b] b a }
        set c [map_y $y1]
        set d [map_y $y2]
        if {$c > $d} { lassign [list $c $d] d c }
        return [list $a $c $b $d]
    }

    proc rect {layer x1 y1 x2 y2} {
        lassign [map_rect $x1 $y1 $x2 $y2] a b c d
        magic box values [internal $a] [internal $b] [internal $c] [internal $d]
        magic paint $layer
    }

    # a square contact of size s centred on x y
    proc cut {layer x y s} {
        set h [expr {$s / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc pin {name layer x1 y1 x2 y2} {
        lassign [map_rect $x1 $y1 $x2 $y2] a b c d
        magic box values [internal $a] [internal $b] [internal $c] [internal $d]
        magic label $name c $layer
        return [list $layer $a $b $c $d]
    }

    # OPTIONS AND PARAMETER CHECKS
    proc options {caller defaults arguments} {
        set result $defaults
        if {[llength $arguments] % 2} {
            error "$caller: option [lindex $arguments end] has no value"
        }
        foreach {key value} $arguments {
            set name [string trimleft $key -]
            if {![dict exists $defaults $name]} {
                error "$caller: unknown option $key (known: [join [dict keys $defaults] {, }])"
            }
            dict set result $name $value
        }
        return $result
    }

    proc check_number {caller name value} {
        if {$value eq ""} {
            error "$caller: $name is missing"
        }
        if {![string is double -strict $value]} {
            error "$caller: $name = '$value' is not a number"
        }
    }

    proc check_size {caller name value min max} {
        check_number $caller $name $value
        if {$value < $min - 1e-9} {
            error "$caller: $name = $value um is below the kit's minimum of $min um"
        }
        if {$value > $max + 1e-9} {
            error "$caller: $name = $value um is above the kit's maximum of $max um"
        }
        if {![on_grid $value [rule size_grid]]} {
            error "$caller: $name = $value um is off the [rule size_grid] um grid"
        }
    }

    proc check_width {caller name value} {
        check_size $caller $name $value [rule fet_w_min] [rule fet_w_max]
    }

    proc check_length {caller name value} {
        check_size $caller $name $value [rule fet_l_min] [rule fet_l_max]
    }

    proc check_flag {caller name value} {
        if {$value ni {0 1}} {
            error "$caller: $name = '$value' must be 0 or 1"
        }
    }

    proc check_point {caller name value} {
        if {[llength $value] != 2
                || ![string is double -strict [lindex $value 0]]
                || ![string is double -strict [lindex $value 1]]} {
            error "$caller: $name = '$value' is not an x y pair"
        }
        foreach coordinate $value {
            if {![on_grid $coordinate]} {
                error "$caller: $name = '$value' is off the [rule grid] um grid"
            }
        }
    }
}

# MAGIC CELLS
namespace eval fm {
    variable port_index 0

    proc new_cell {name} {
        variable port_index
        set port_index 0
        magic units internal
        magic snap internal
        magic load $name -silent
        magic cellname writeable $name true
        magic select top cell
        magic erase *
        magic select clear
    }

    proc port_label {name layer x1 y1 x2 y2} {
        variable port_index
        magic box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
        magic label $name c $layer
        magic port make [incr port_index]
    }

    # a port label on a short piece of paint of the cell's own, placed where
    # the wire below carries no contact
    proc port_pad {name layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        port_label $name $layer $x1 $y1 $x2 $y2
    }

    # VDD and VSS pads on the rails of the first row, at x
    proc rail_ports {x plan vdd_top} {
        set rail [dict get $plan rail]
        set height [dict get $plan height]
        port_pad VDD m1 [expr {$x - 0.1}] [expr {$height - $rail}] [expr {$x + 0.1}] $vdd_top
        port_pad VSS m1 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $rail
    }

    proc save_cell {name directory} {
        magic select clear
        magic save [file join $directory $name]
    }

    # place an instance with its lower left at x y; mirrored top to bottom
    # when flip is 1
    proc instance {cell use x y {flip 0}} {
        magic box values [internal $x] [internal $y] [internal $x] [internal $y]
        if {$flip} {
            magic getcell $cell v
        } else {
            magic getcell $cell
        }
        magic identify $use
        magic select clear
    }
}
