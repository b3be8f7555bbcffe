namespace eval taps {
    # LAYER CLASSES
    # Names as Magic writes them in a .mag. A layer in none of these lists,
    # such as deep n-well, a diode or a diffusion resistor, is refused
    # rather than guessed at.
    variable n_diffusion {ndiff ndiffc nmos nmoslvt nnmos mvndiff mvndiffc mvnmos mvnnmos}
    variable p_diffusion {pdiff pdiffc pmos pmoslvt pmosmvt pmoshvt mvpdiff mvpdiffc mvpmos}
    variable n_tap {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable p_tap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable n_contact {nsubdiffcont mvnsubdiffcont}
    variable p_contact {psubdiffcont mvpsubdiffcont}
    variable other {nwell pwell poly polycont xpolycontact npolyres ppolyres xpolyres
        locali rlocali viali metal1 rmetal1 via1 metal2 rmetal2 via2 metal3 rmetal3 via3
        metal4 rmetal4 via4 metal5 rm5 mimcap mimcapcontact mimcap2 mimcap2contact
        checkpaint comment fence magnet rotate}

    # distances that differ by less than this are equal, in um
    variable tolerance 1e-6

    # The farthest point of a diffusion is searched to within this many um;
    # see farthest_of.
    variable resolution 0.0001

    variable flat_count 0

    # Magic's commands run in the global namespace
    proc magic {args} {
        uplevel #0 $args
    }
}

# UNITS
# um per Magic internal unit; cif scale out holds it as a single-precision
# float, 0.004999999888 um for 0.005 um
proc taps::unit {} {
    expr {round([magic cif scale out] * 1e6) / 1e6}
}

proc taps::um {value} {
    format %.3f [expr {$value * [unit]}]
}

proc taps::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Tcl's expr takes 010 for octal 8, so a floorplan's numbers are read
# through scan, which keeps them decimal
proc taps::decimal {text} {
    scan $text %g
}

proc taps::is_integer {text} {
    regexp {^-?[0-9]+$} $text
}

# FLOORPLAN
proc taps::read_floorplan {path unit} {
    variable tolerance
    if {![file isfile $path] || ![file readable $path]} {
        error "floorplan $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set plan [dict create strips {} rings {}]
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
        if {![llength $fields]} continue
        set values [lassign $fields kind]
        set counts {cell 1 pitch 1 strip 5 ring 7}
        if {![dict exists $counts $kind]} {
            error "$where: unknown record '$kind'"
        }
        if {[llength $values] != [dict get $counts $kind]} {
            error "$where: $kind takes [dict get $counts $kind] fields, not [llength $values]"
        }
        if {$kind in {cell pitch} && [dict exists $plan $kind]} {
            error "$where: a second $kind line"
        }

        switch -- $kind {
            cell {
                dict set plan cell [lindex $values 0]
                continue
            }
            pitch {
                set pitch [lindex $values 0]
                if {![is_number $pitch] || [decimal $pitch] <= 0} {
                    error "$where: pitch '$pitch' is not a positive number"
                }
                dict set plan pitch [decimal $pitch]
                continue
            }
            strip {
                set coordinates [lassign $values name]
            }
            ring {
                set coordinates [lassign $values name type]
                if {$type ni {p n}} {
                    error "$where: ring type '$type' must be p or n"
                }
            }
        }
        if {$name in $names} {
            error "$where: $name appears twice"
        }
        lappend names $name

        # box and width to internal units
        set box {}
        foreach value $coordinates {
            if {![is_number $value]} {
                error "$where: '$value' is not a number"
            }
            set steps [expr {[decimal $value] / $unit}]
            if {abs($steps - round($steps)) * $unit > $tolerance} {
                error "$where: $value is off the $unit um grid"
            }
            lappend box [expr {round($steps)}]
        }
        lassign $box x1 y1 x2 y2 width
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$where: box [lrange $coordinates 0 3] is empty"
        }
        if {$kind eq "strip"} {
            dict lappend plan strips $name [list $x1 $y1 $x2 $y2]
        } else {
            if {$width <= 0 || 2 * $width >= min($x2 - $x1, $y2 - $y1)} {
                error "$where: width [lindex $coordinates 4] does not fit the box"
            }
            dict lappend plan rings $name [list $type $x1 $y1 $x2 $y2 $width]
        }
    }

    foreach kind {cell pitch} {
        if {![dict exists $plan $kind]} {
            error "$path: no $kind line"
        }
    }
    return $plan
}

# LAYOUT FILES
# Reads a .mag strictly: a line Magic would skip or misread is an error
# here. Returns the file's tech, magscale, subcell uses and, by layer, its
# rectangles in the file's units.
proc taps::read_mag {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set result [dict create tech "" magscale {1 1} uses {}]
    set layers [dict create]
    set section ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set values [lassign $fields key]
        set bad 0
        if {$ended} {
            set bad 1
        } elseif {$number == 1} {
            set bad [expr {$line ne "magic"}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            set ended [expr {$section eq "end"}]
        } elseif {$section in {labels properties}} {
            set bad [expr {$key ni {rlabel flabel port string}}]
        } else {
            switch -- $key {
                tech {
                    set bad [expr {[llength $values] != 1}]
                    dict set result tech [lindex $values 0]
                }
                magscale {
                    set bad [expr {[llength $values] != 2 || ![is_integer [lindex $values 0]]
                        || ![is_integer [lindex $values 1]]}]
                    dict set result magscale $values
                }
                timestamp {
                    set bad [expr {[llength $values] != 1 || ![is_integer $values]}]
                }
                use {
                    set bad [expr {[llength $values] ni {2 3}}]
                    dict lappend result uses [lindex $values 0] [lindex $values 2]
                }
                rect - box - transform - array {
                    set count [dict get {rect 4 box 4 transform 6 array 6} $key]
                    set bad [expr {[llength $values] != $count}]
                    foreach value $values {
                        if {![is_integer $value]} { set bad 1 }
                    }
                    if {$key eq "rect" && !$bad} {
                        if {$section eq ""} {
                            set bad 1
                        } else {
                            dict lappend layers $section $values
                        }
                    }
                }
                default {
                    set bad 1
                }
            }
        }
        if {$bad} {
            error "layout $path line $number: cannot read '[string trim $line]'"
        }
    }
    if {!$ended} {
        error "layout $path ends without << end >>"
    }
    dict set result layers $layers
    return $result
}

# Every file of the hierarchy that lies where its parent's use line says is
# read strictly, because Magic reads past a garbled line with only a
# warning. A subcell that Magic finds on its search path instead is left
# to it.
proc taps::check_files {path {seen {}}} {
    set mag [read_mag $path]
    if {[dict get $mag tech] ne [magic tech name]} {
        error "layout $path is for tech '[dict get $mag tech]', not [magic tech name]"
    }
    lappend seen [file normalize $path]
    set folder [file dirname $path]
    foreach {cell where} [dict get $mag uses] {
        set child [file normalize [file join $folder $where $cell.mag]]
        if {$child ni $seen && [file isfile $child]} {
            set seen [check_files $child $seen]
        }
    }
    return $seen
}

proc taps::missing_cells {cell} {
    set missing {}
    foreach child [magic cellname list children $cell] {
        if {"not-found" in [magic cellname flags $child]} {
            lappend missing $child
        } else {
            lappend missing {*}[missing_cells $child]
        }
    }
    return [lsort -unique $missing]
}

# Loads the cell, flattens it into a scratch cell and reads that cell back
# from a scratch folder. Returns the rectangles by layer, in internal units.
proc taps::flat_layers {path} {
    variable flat_count
    global env
    if {[file extension $path] ne ".mag"} {
        error "layout $path is not a .mag file"
    }
    check_files $path
    set cell [file rootname [file tail $path]]

    magic load [file normalize $path]
    set missing [missing_cells $cell]
    if {[llength $missing]} {
        error "layout $path: Magic found no layout of [join $missing {, }]"
    }

    set flat taps_flat_[pid]_[incr flat_count]
    set temporary [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $temporary $flat]
    file mkdir $folder
    magic flatten -nolabels $flat
    magic load $flat
    magic save [file join $folder $flat]
    magic load $cell
    magic cellname delete $flat
    set status [catch {read_mag [file join $folder $flat.mag]} mag]
    file delete -force $folder
    if {$status} {
        error "flattened $cell: $mag"
    }

    # Magic saves a cell at the coarsest scale that holds its geometry, so a
    # layout drawn on the 0.01 um grid comes back without magscale 1 2 and
    # is scaled up here to internal units.
    lassign [dict get $mag magscale] file_up file_down
    lassign [magic tech lambda] lambda_up lambda_down
    set up [expr {$file_up * $lambda_down}]
    set down [expr {$file_down * $lambda_up}]
    set layers [dict create]
    dict for {layer rects} [dict get $mag layers] {
        foreach rect $rects {
            foreach value $rect {
                if {$value * $up % $down} {
                    error "flattened $cell has magscale [dict get $mag magscale], finer than Magic's [magic tech lambda]"
                }
            }
            dict lappend layers $layer [lmap value $rect { expr {$value * $up / $down} }]
        }
    }
    return $layers
}

# GEOMETRY
# Rectangles are {x1 y1 x2 y2} in internal units. An index files each
# rectangle's position in a list under every bucket it reaches.
proc taps::index {rects size} {
    set buckets [dict create]
    set position 0
    foreach rect $rects {
        foreach key [bucket_keys $rect $size] {
            dict lappend buckets $key $position
        }
        incr position
    }
    return [list $size $buckets]
}

# keys of the buckets a box reaches, edges included
proc taps::bucket_keys {box size} {
    lassign $box x1 y1 x2 y2
    set keys {}
    for {set i [expr {int(floor($x1 / $size))}]} {$i <= int(floor($x2 / $size))} {incr i} {
        for {set j [expr {int(floor($y1 / $size))}]} {$j <= int(floor($y2 / $size))} {incr j} {
            lappend keys "$i $j"
        }
    }
    return $keys
}

# positions of the rectangles filed near a box
proc taps::near {index x1 y1 x2 y2} {
    lassign $index size buckets
    set found {}
    foreach key [bucket_keys [list $x1 $y1 $x2 $y2] $size] {
        if {[dict exists $buckets $key]} {
            lappend found {*}[dict get $buckets $key]
        }
    }
    return [lsort -integer -unique $found]
}

# rectangles by the number that numbers gives each, in order
proc taps::group {rects numbers} {
    set groups [dict create]
    foreach rect $rects number $numbers {
        dict lappend groups $number $rect
    }
    return $groups
}

# rectangles that share an edge of some length, or overlap, are joined;
# returns a component number for each rectangle
proc taps::components {rects size} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    dict for {key members} [lindex [index $rects $size] 1] {
        foreach a $members {
            lassign [lindex $rects $a] ax1 ay1 ax2 ay2
            foreach b $members {
                if {$b <= $a} continue
                lassign [lindex $rects $b] bx1 by1 bx2 by2
                set ix [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set iy [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$ix >= 0 && $iy >= 0 && ($ix > 0 || $iy > 0)} {
                    set ra [root parent $a]
                    set rb [root parent $b]
                    if {$ra != $rb} {
                        set parent($ra) $rb
                    }
                }
            }
        }
    }
    set numbers [dict create]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set r [root parent $i]
        if {![dict exists $numbers $r]} {
            dict set numbers $r [dict size $numbers]
        }
        lappend result [dict get $numbers $r]
    }
    return $result
}

proc taps::root {parents_name i} {
    upvar 1 $parents_name parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

proc taps::bounds {rects} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# the n-well island a rectangle lies in, "substrate" when it touches no
# n-well, or "straddles" when it lies partly in one
proc taps::well_of {rect wells well_index islands} {
    lassign $rect x1 y1 x2 y2
    set area 0
    set island ""
    foreach position [near $well_index $x1 $y1 $x2 $y2] {
        lassign [lindex $wells $position] a b c d
        set width [expr {min($x2, $c) - max($x1, $a)}]
        set height [expr {min($y2, $d) - max($y1, $b)}]
        if {$width > 0 && $height > 0} {
            incr area [expr {$width * $height}]
            set island [lindex $islands $position]
        }
    }
    if {$area == 0} {
        return substrate
    }
    if {$area == ($x2 - $x1) * ($y2 - $y1)} {
        return $island
    }
    return straddles
}

# DISTANCES
# shortest distance from a point to a list of rectangles, flattened to
# x1 y1 x2 y2 x1 y1 ...
proc taps::reach {flat x y} {
    set best Inf
    foreach {x1 y1 x2 y2} $flat {
        set dx [expr {max($x1 - $x, 0, $x - $x2)}]
        set dy [expr {max($y1 - $y, 0, $y - $y2)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$distance < $best} {
            set best $distance
        }
    }
    return $best
}

# Nearest tap from a point, searching rings of buckets outward until no
# unseen bucket can hold a nearer one.
proc taps::nearest {taps x y} {
    lassign [dict get $taps index] size buckets
    lassign [dict get $taps span] imin jmin imax jmax
    set rects [dict get $taps rects]
    set ci [expr {int(floor($x / $size))}]
    set cj [expr {int(floor($y / $size))}]
    set best Inf
    for {set k 0} {1} {incr k} {
        set found {}
        for {set i [expr {$ci - $k}]} {$i <= $ci + $k} {incr i} {
            set step [expr {abs($i - $ci) == $k ? 1 : 2 * $k}]
            for {set j [expr {$cj - $k}]} {$j <= $cj + $k} {incr j $step} {
                if {[dict exists $buckets "$i $j"]} {
                    foreach position [dict get $buckets "$i $j"] {
                        lappend found {*}[lindex $rects $position]
                    }
                }
            }
        }
        set best [expr {min($best, [reach $found $x $y])}]
        if {$best <= $k * $size} break
        if {$ci - $k <= $imin && $ci + $k >= $imax && $cj - $k <= $jmin && $cj + $k >= $jmax} break
    }
    return $best
}

proc taps::tap_set {rects size} {
    set index [index $rects $size]
    set span [list Inf Inf -Inf -Inf]
    foreach key [dict keys [lindex $index 1]] {
        lassign $key i j
        lassign $span imin jmin imax jmax
        set span [list [expr {min($imin, $i)}] [expr {min($jmin, $j)}] [expr {max($imax, $i)}] [expr {max($jmax, $j)}]]
    }
    dict create rects $rects index $index span $span
}

# pieces of a rectangle, none longer than size on a side
proc taps::pieces {rect size} {
    lassign $rect x1 y1 x2 y2
    set across [expr {max(1, int(ceil(($x2 - $x1) / $size)))}]
    set up [expr {max(1, int(ceil(($y2 - $y1) / $size)))}]
    set result {}
    for {set i 0} {$i < $across} {incr i} {
        for {set j 0} {$j < $up} {incr j} {
            lappend result [list \
                [expr {$x1 + ($x2 - $x1) * $i / double($across)}] [expr {$y1 + ($y2 - $y1) * $j / double($up)}] \
                [expr {$x1 + ($x2 - $x1) * ($i + 1) / double($across)}] [expr {$y1 + ($y2 - $y1) * ($j + 1) / double($up)}]]
        }
    }
    return $result
}

# taps that can be the nearest somewhere in a rectangle: none lies farther
# than the centre's nearest plus the half-diagonal
proc taps::candidates {taps rect} {
    lassign $rect x1 y1 x2 y2
    set radius [expr {[nearest $taps [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        + hypot($x2 - $x1, $y2 - $y1) / 2.0}]
    set rects [dict get $taps rects]
    set flat {}
    foreach position [near [dict get $taps index] [expr {$x1 - $radius}] [expr {$y1 - $radius}] \
            [expr {$x2 + $radius}] [expr {$y2 + $radius}]] {
        lassign [lindex $rects $position] a b c d
        if {hypot(max($a - $x2, 0, $x1 - $c), max($b - $y2, 0, $y1 - $d)) <= $radius} {
            lappend flat $a $b $c $d
        }
    }
    return $flat
}

# For a cell a b c d: the distance from its centre to the nearest tap, a
# bound that no point of the cell exceeds, and the taps that can still be
# the nearest inside it. The distance to a rectangle is convex, so over the
# cell it peaks at a corner; the corner farthest from a tap lies
# max(x1 - a, 0, c - x2) across from it and as much up or down.
proc taps::reach_cell {flat a b c d} {
    set x [expr {($a + $c) / 2.0}]
    set y [expr {($b + $d) / 2.0}]
    set best Inf
    set bound Inf
    set nears {}
    foreach {x1 y1 x2 y2} $flat {
        set distance [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
        set far [expr {hypot(max($x1 - $a, 0, $c - $x2), max($y1 - $b, 0, $d - $y2))}]
        lappend nears [expr {hypot(max($x1 - $c, 0, $a - $x2), max($y1 - $d, 0, $b - $y2))}]
        if {$distance < $best} { set best $distance }
        if {$far < $bound} { set bound $far }
    }
    set kept {}
    foreach {x1 y1 x2 y2} $flat near $nears {
        if {$near <= $bound} {
            lappend kept $x1 $y1 $x2 $y2
        }
    }
    list $best $bound $kept
}

# Farthest point of a diffusion from the taps of its well. Every corner of
# the diffusion's pieces is evaluated exactly; cells are then halved until
# a cell's bound can beat the farthest point found by no more than the
# resolution, or can neither pass the ceiling (the pitch) nor beat the
# block's farthest so far by more than the resolution. The distance found
# is thus at most one resolution short of the true one wherever it decides
# a finding or the block's figure; a diffusion that passes below the
# block's farthest may be left with a lower figure.
proc taps::farthest_of {taps tiles ceiling block resolution piece_size} {
    set best -1.0
    set at {}
    set work {}
    foreach tile $tiles {
        foreach piece [pieces $tile $piece_size] {
            set flat [candidates $taps $piece]
            lassign $piece x1 y1 x2 y2
            foreach x [list $x1 $x2] {
                foreach y [list $y1 $y2] {
                    set distance [reach $flat $x $y]
                    if {$distance > $best} {
                        set best $distance
                        set at [list $x $y]
                    }
                }
            }
            lappend work [list {*}$piece $flat]
        }
    }

    while {[llength $work]} {
        lassign [lindex $work end] a b c d flat
        set work [lreplace $work end end]
        lassign [reach_cell $flat $a $b $c $d] distance bound kept
        if {$distance > $best} {
            set best $distance
            set at [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
        }
        if {$bound <= $best + $resolution} continue
        if {$bound <= $ceiling && $bound <= max($block, $best) + $resolution} continue
        if {$c - $a >= $d - $b} {
            set x [expr {($a + $c) / 2.0}]
            lappend work [list $a $b $x $d $kept] [list $x $b $c $d $kept]
        } else {
            set y [expr {($b + $d) / 2.0}]
            lappend work [list $a $b $c $y $kept] [list $a $y $c $d $kept]
        }
    }
    list $best $at
}

# RING SIDES
# stretches along a side's band, from lo to hi on its long axis, that the
# tap does not cover across the band's whole width
proc taps::side_gaps {band axis rects} {
    lassign $band x1 y1 x2 y2
    if {$axis eq "x"} {
        lassign [list $x1 $x2 $y1 $y2] lo hi across_lo across_hi
    } else {
        lassign [list $y1 $y2 $x1 $x2] lo hi across_lo across_hi
    }
    set pieces {}
    set points [list $lo $hi]
    foreach rect $rects {
        lassign $rect a b c d
        set a [expr {max($a, $x1)}]
        set b [expr {max($b, $y1)}]
        set c [expr {min($c, $x2)}]
        set d [expr {min($d, $y2)}]
        if {$c <= $a || $d <= $b} continue
        if {$axis eq "x"} {
            lappend pieces [list $a $c $b $d]
        } else {
            lappend pieces [list $b $d $a $c]
        }
        lappend points {*}[lrange [lindex $pieces end] 0 1]
    }
    set pieces [lsort -integer -index 0 $pieces]
    set points [lsort -integer -unique $points]

    # sweep the long axis, keeping the pieces that span each stretch
    set gaps {}
    set active {}
    set next 0
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        while {$next < [llength $pieces] && [lindex $pieces $next 0] <= $start} {
            lappend active [lindex $pieces $next]
            incr next
        }
        set active [lmap piece $active { if {[lindex $piece 1] > $start} { set piece } else continue }]
        set covered $across_lo
        foreach piece [lsort -integer -index 2 $active] {
            lassign $piece a c b d
            if {$b > $covered} break
            set covered [expr {max($covered, $d)}]
        }
        if {$covered >= $across_hi} continue
        if {[llength $gaps] && [lindex $gaps end 1] == $start} {
            lset gaps end 1 $end
        } else {
            lappend gaps [list $start $end]
        }
    }
    return $gaps
}

# CHECK
# Checks a layout against its floorplan. Returns a dict: findings, one line
# each; the counts strips, rings and diffusions; farthest, the largest
# distance in um from a diffusion to a tap of its own well, and at, the
# point in um where it lies; limit, the floorplan's pitch.
proc taps::measure {cell_path floorplan_path} {
    variable n_diffusion
    variable p_diffusion
    variable n_tap
    variable p_tap
    variable n_contact
    variable p_contact
    variable other
    variable tolerance
    variable resolution

    if {![file isfile $cell_path] || ![file readable $cell_path]} {
        error "layout $cell_path is missing or unreadable"
    }
    set unit [unit]
    set plan [read_floorplan $floorplan_path $unit]
    set cell [file rootname [file tail $cell_path]]
    if {[dict get $plan cell] ne $cell} {
        error "floorplan $floorplan_path is of [dict get $plan cell], not $cell"
    }
    set layers [flat_layers $cell_path]
    set known [concat $n_diffusion $p_diffusion $n_tap $p_tap $other]
    foreach layer [dict keys $layers] {
        if {$layer ni $known} {
            error "layout $cell_path holds $layer, a layer the check does not handle"
        }
    }
    set pitch [dict get $plan pitch]
    set limit [expr {$pitch / $unit}]
    set slack [expr {$tolerance / $unit}]
    set step [expr {$resolution / $unit}]
    set findings {}

    # rectangles of a class of layers
    foreach class {n_diffusion p_diffusion n_tap p_tap n_contact p_contact} {
        set rects($class) {}
        foreach layer [set $class] {
            if {[dict exists $layers $layer]} {
                lappend rects($class) {*}[dict get $layers $layer]
            }
        }
    }
    set wells [expr {[dict exists $layers nwell] ? [dict get $layers nwell] : {}}]

    # STRIPS
    dict for {name box} [dict get $plan strips] {
        lassign $box x1 y1 x2 y2
        foreach class {n_contact p_contact} label {n-tap p-tap} {
            set held 0
            foreach rect $rects($class) {
                lassign $rect a b c d
                if {$a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2} {
                    set held 1
                    break
                }
            }
            if {!$held} {
                lappend findings "strip $name: no $label"
            }
        }
    }

    # RINGS
    set ring_index(n) [index $rects(n_tap) 400]
    set ring_index(p) [index $rects(p_tap) 400]
    dict for {name ring} [dict get $plan rings] {
        lassign $ring type x1 y1 x2 y2 width
        foreach side {bottom top left right} \
                band [list [list $x1 $y1 $x2 [expr {$y1 + $width}]] [list $x1 [expr {$y2 - $width}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1 + $width}] $y2] [list [expr {$x2 - $width}] $y1 $x2 $y2]] \
                axis {x x y y} {
            set near_rects [lmap position [near $ring_index($type) {*}$band] {
                lindex $rects(${type}_tap) $position
            }]
            foreach gap [side_gaps $band $axis $near_rects] {
                lassign $gap lo hi
                lappend findings "ring $name: $side side open from $axis [um $lo] to [um $hi] um"
            }
        }
    }

    # N-WELL ISLANDS
    set islands [components $wells 2000]
    set well_index [index $wells 2000]
    set island_count [expr {[llength $islands] ? [tcl::mathfunc::max {*}$islands] + 1 : 0}]
    for {set i 0} {$i < $island_count} {incr i} {
        set island_taps($i) {}
    }
    set substrate_taps {}
    foreach rect $rects(n_contact) {
        set well [well_of $rect $wells $well_index $islands]
        if {[string is integer -strict $well]} {
            lappend island_taps($well) $rect
        }
    }
    foreach rect $rects(p_contact) {
        if {[well_of $rect $wells $well_index $islands] eq "substrate"} {
            lappend substrate_taps $rect
        }
    }
    set island_wells [group $wells $islands]
    for {set i 0} {$i < $island_count} {incr i} {
        if {![llength $island_taps($i)]} {
            lappend findings "n-well [join [lmap value [bounds [dict get $island_wells $i]] { um $value }]]: no n-tap"
        }
    }

    # The substrate needs a p-tap only under an n device; a block that puts
    # all its devices in n-wells has nothing there to latch.
    set substrate_devices 0
    foreach rect $rects(n_diffusion) {
        if {[well_of $rect $wells $well_index $islands] eq "substrate"} {
            set substrate_devices 1
            break
        }
    }
    if {$substrate_devices && ![llength $substrate_taps]} {
        lappend findings "substrate: no p-tap"
    }

    # DIFFUSIONS
    set bucket [expr {2.0 / $unit}]
    set tap_sets(substrate) [tap_set $substrate_taps $bucket]
    for {set i 0} {$i < $island_count} {incr i} {
        set tap_sets($i) [tap_set $island_taps($i) $bucket]
    }
    set farthest 0.0
    set farthest_at {}
    set region_count 0
    foreach type {n p} {
        set tiles $rects(${type}_diffusion)
        set members [group $tiles [components $tiles 400]]
        incr region_count [dict size $members]

        dict for {region region_tiles} $members {
            set box [join [lmap value [bounds $region_tiles] { um $value }]]
            set wells_seen [lsort -unique [lmap tile $region_tiles { well_of $tile $wells $well_index $islands }]]
            if {[llength $wells_seen] != 1 || "straddles" in $wells_seen} {
                lappend findings "$type diffusion $box: straddles an n-well edge"
                continue
            }
            set well [lindex $wells_seen 0]
            if {$type eq "n" && $well ne "substrate"} {
                lappend findings "n diffusion $box: lies in an n-well"
                continue
            }
            if {$type eq "p" && $well eq "substrate"} {
                lappend findings "p diffusion $box: lies outside every n-well"
                continue
            }
            # a well without a tap is a finding of its own already
            if {![llength [dict get $tap_sets($well) rects]]} continue

            set result [farthest_of $tap_sets($well) $region_tiles [expr {$limit + $slack}] \
                [expr {$farthest / $unit}] $step [expr {2.0 / $unit}]]
            lassign $result distance point
            set point_um [lmap value $point { um $value }]
            if {$distance > $limit + $slack} {
                set tap [expr {$type eq "n" ? "p-tap" : "n-tap of its n-well"}]
                lappend findings [format "%s diffusion at %s: %.3f um from the nearest %s, beyond %.3f um" \
                    $type [join $point_um] [expr {$distance * $unit}] $tap $pitch]
            }
            if {$distance * $unit > $farthest} {
                set farthest [expr {$distance * $unit}]
                set farthest_at $point_um
            }
        }
    }

    dict create findings $findings strips [dict size [dict get $plan strips]] \
        rings [dict size [dict get $plan rings]] diffusions $region_count \
        farthest $farthest at $farthest_at limit $pitch
}

proc taps::check {cell_path floorplan_path} {
    dict get [measure $cell_path $floorplan_path] findings
}

proc taps::summary {cell result} {
    dict with result {}
    if {$diffusions == 0} {
        return [format "check_taps %s: %d strips, %d rings, no diffusion (limit %.3f um)" \
            $cell $strips $rings $limit]
    }
    format "check_taps %s: %d strips, %d rings, %d diffusions, farthest %.3f um from a tap at %s (limit %.3f um)" \
        $cell $strips $rings $diffusions $farthest [join $at] $limit
}

# MAIN
# Magic passes its whole command line to Tcl as argv, its own options
# included, and ignores the words after the script, so the cell and the
# floorplan are the two words that follow this script there. When none
# follow, CHECK_TAPS_CELL and CHECK_TAPS_FLOORPLAN name them, as make
# check-taps does.
proc taps::arguments {words} {
    global env
    if {[llength $words] == 2} {
        return $words
    }
    if {[llength $words] == 0 && [info exists env(CHECK_TAPS_CELL)] && [info exists env(CHECK_TAPS_FLOORPLAN)]} {
        return [list $env(CHECK_TAPS_CELL) $env(CHECK_TAPS_FLOORPLAN)]
    }
    error "usage: magic -dnull -noconsole -rcfile MAGICRC tools/check_taps.tcl CELL.mag CELL.floorplan </dev/null"
}

# Magic ends with status 0 after an error in the script it was given, so
# every error is caught here and ends in exit 1.
proc taps::main {words} {
    if {[catch {
        if {[info commands ::flatten] eq ""} {
            error "must run under Magic"
        }
        lassign [arguments $words] cell_path floorplan_path
        set result [measure $cell_path $floorplan_path]
    } message]} {
        puts "check_taps: [lindex [split $message \n] 0]"
        exit 1
    }
    set cell [file rootname [file tail $cell_path]]
    foreach finding [dict get $result findings] {
        puts "check_taps $cell: $finding"
    }
    if {[llength [dict get $result findings]]} {
        exit 1
    }
    puts [summary $cell $result]
    exit 0
}

apply {{} {
    set script [file normalize [info script]]
    if {[info exists ::argv0] && [file normalize $::argv0] eq $script} {
        taps::main $::argv
    }
    set position [lsearch -exact [lmap word $::argv { file normalize $word }] $script]
    if {$position >= 0} {
        taps::main [lrange $::argv $position+1 end]
    }
}}
