namespace eval figures {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable limits [file join $root signoff fm_tcam16x16.limits.toml]
    variable crossings [file join $root signoff fm_crossings.toml]
    variable sizes [file join $root lib framematch sizes.tcl]
    variable sense_sizes [file join $root lib framematch sense_sizes.tcl]
    variable bias_netlist [file join $root build spice fm_bias.spice]
    variable tile [file join $root build extracted fm_tcam_tile.spice]
    variable sense [file join $root build extracted fm_ml_sense.spice]
    variable table [file join $root doc figures devices.tsv]
    variable decks_dir [file join $root tools figures]
    variable runs_dir [file join $root build figures]

    # DECKS AND CANDIDATES
    variable decks {pair cellpair trip tsa bias ramp cap inv tile mismatch}
    variable samples 40
    variable volts {0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80}
    # matchline levels of the source paths that the ramp deck measures, up
    # to the highest trip; nine more paths hold their lines at 0.3 V, so that
    # 18 switch in all
    variable ramp_volts {0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1.0}
    variable sense_widths {0.42 0.84 1.26 1.68}
    # fm::ml_sense draws every device of the sense in fingers of this width,
    # and the decks draw them so (NF, MEN_NF). The wrappers' parameter is
    # "fingers": one named nf left the kit device at the whole width in a
    # probe with ngspice-45.
    variable finger_um 0.42
    variable keeper_lengths {0.5 1 2 4}
    variable res_length 21    ;# um, xhigh_po 0.35 um wide
    variable processes {tt ss ff sf fs}
    variable crossing_rc {ss low ff high}    ;# the opposite of the whole form's
    variable supply_ends {1.62 1v62 1.98 1v98}
    variable temperature_ends {-40 m40c 125 125c}
}

# LIMITS FILE
# Only the [[corner]] tables are read. Every other table is skipped, but
# a line that is neither a table header, a key = value pair nor a comment
# is refused wherever it stands.
proc figures::read_corners {path} {
    if {[catch {open $path} channel]} {
        error "figures: cannot read the limits file $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z0-9_.]+)\]\]?$} $text -> table]} {
            if {$inside} {
                lappend corners [check_corner $path $current]
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current [dict create line $number]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "figures: $path:$number: cannot parse '$text'"
        }
        if {!$inside} {
            continue
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            error "figures: $path:$number: '$key' has the unparsable value '$value'"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [check_corner $path $current]
    }
    if {[llength $corners] == 0} {
        error "figures: $path holds no \[\[corner\]\] entry"
    }
    return $corners
}

# CROSSING LIST
# The list must hold exactly the eight crossings, each named from its
# fields (ss_lowrc_1v62_m40c), so that a corner cannot go missing or carry
# the res and cap of the locked corner beside it.
proc figures::read_crossings {path} {
    variable crossing_rc
    variable supply_ends
    variable temperature_ends
    if {![file readable $path]} {
        error "figures: cannot read the crossing list $path"
    }
    set corners [read_corners $path]

    set seen {}
    foreach corner $corners {
        dict with corner {}
        if {![dict exists $crossing_rc $process]} {
            error "figures: $path: corner $name has process $process, but a crossing is ss or ff"
        }
        set rc [dict get $crossing_rc $process]
        foreach {field value} [list res $res cap $cap] {
            if {$value ne $rc} {
                error "figures: $path: corner $name has $field '$value', but a crossing of $process has $field '$rc'"
            }
        }
        set supply [end_name $supply_ends $vdd]
        set temperature [end_name $temperature_ends $temp]
        if {$supply eq "" || $temperature eq ""} {
            error "figures: $path: corner $name is at $vdd V and $temp C, not at the ends of 1.62 to 1.98 V and -40 to 125 C"
        }
        set expected ${process}_${rc}rc_${supply}_$temperature
        if {$name ne $expected} {
            error "figures: $path: corner $name should be named $expected"
        }
        if {[dict exists $seen $name]} {
            error "figures: $path: corner $name is given twice"
        }
        dict set seen $name 1
    }
    if {[dict size $seen] != 8} {
        error "figures: $path holds [dict size $seen] crossings, not 8"
    }
    return $corners
}

proc figures::end_name {ends value} {
    foreach {end name} $ends {
        if {abs($value - $end) < 1e-9} {
            return $name
        }
    }
    return ""
}

# the limits file's corners, then the crossings, each name once
proc figures::all_corners {limits crossings} {
    set corners [read_corners $limits]
    set names [lmap corner $corners {dict get $corner name}]
    foreach corner [read_crossings $crossings] {
        set name [dict get $corner name]
        if {$name in $names} {
            error "figures: corner $name is both in $limits and in $crossings"
        }
        lappend corners $corner
        lappend names $name
    }
    return $corners
}

proc figures::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "figures: the limits file has no corner $name"
}

proc figures::check_corner {path corner} {
    variable processes
    set line [dict get $corner line]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "figures: $path:$line: the corner lacks '$key'"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "figures: $path:$line: '$key' is not a number"
        }
    }
    if {[dict get $corner process] ni $processes} {
        error "figures: $path:$line: unknown process '[dict get $corner process]'"
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key ""
        } elseif {[dict get $corner $key] ni {high low}} {
            error "figures: $path:$line: '$key' must be high or low, not '[dict get $corner $key]'"
        }
    }
    dict unset corner line
    return $corner
}

# CORNER HEADER
proc figures::corner_header {corner {seed 1} {mismatch 0}} {
    variable pdk_root
    set combined [file join $pdk_root sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set res_param [expr {$res eq "" ? "nom" : $res}]
    set cap_param [expr {$cap eq "" ? "nom" : $cap}]
    set rescap [format "res_%s__cap_%s" \
        [expr {$res eq "" ? "typical" : $res}] [expr {$cap eq "" ? "typical" : $cap}]]

    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res_param.spice \
        continuous/parameters_cap_$cap_param.spice]
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$name.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice

    set text ""
    append text ".param MC_MM_SWITCH=$mismatch\n"
    append text ".param MC_PR_SWITCH=0\n"
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    foreach name $files {
        set path [file join $combined $name]
        if {![file exists $path]} {
            error "figures: corner [dict get $corner name]: the kit has no $path"
        }
        append text ".include $path\n"
    }
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    append text ".option seed=$seed\n"
    return $text
}

# TEMPLATES
# A template's lines between "*%each LIST" and "*%end" are written once
# per item of LIST. Items come from the runner, or follow the list's name
# as "*%each LIST = word word ...", each word giving %ID%.
proc figures::expand {template tokens lists} {
    set lines [split $template \n]
    set output {}
    set block {}
    set list ""
    foreach line $lines {
        if {[regexp {^\*%each\s+(\w+)(?:\s*=\s*(.*))?$} $line -> list words]} {
            if {$words ne ""} {
                set items {}
                foreach word $words {
                    lappend items [dict create ID $word]
                }
                dict set lists $list $items
            } elseif {![dict exists $lists $list]} {
                error "figures: the template repeats over an unknown list '$list'"
            }
            set block {}
            continue
        }
        if {$list ne "" && [regexp {^\*%end\s*$} $line]} {
            foreach item [dict get $lists $list] {
                set map {}
                dict for {key value} $item {
                    lappend map %$key% $value
                }
                foreach body $block {
                    lappend output [string map $map $body]
                }
            }
            set list ""
            continue
        }
        if {$list ne ""} {
            lappend block $line
        } else {
            lappend output $line
        }
    }
    if {$list ne ""} {
        error "figures: the template's block over '$list' has no *%end"
    }

    set map {}
    dict for {key value} $tokens {
        lappend map %$key% $value
    }
    set text [string map $map [join $output \n]]
    if {[regexp {%[A-Z_]+%} $text token]} {
        error "figures: the template leaves $token unreplaced"
    }
    return $text
}

# The title line of the template stays first, and the corner's header
# follows it.
proc figures::deck_text {template header tokens lists} {
    set text [expand $template $tokens $lists]
    set cut [string first \n $text]
    set devices [file join $figures::decks_dir devices.spice]
    return "[string range $text 0 $cut]\n$header.include $devices\n[string range $text $cut+1 end]"
}

# OUTPUT PARSING
# Each entry of wanted is one figure name, or a list of names of which
# exactly one must be printed.
proc figures::parse {text wanted} {
    set known {}
    foreach entry $wanted {
        foreach name $entry {
            dict set known $name 1
        }
    }
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![dict exists $known $name]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure $name has the unparsable value '$value'"
        }
        dict set found $name [format %.6g $value]
    }
    foreach entry $wanted {
        set present {}
        foreach name $entry {
            if {[dict exists $found $name]} {
                lappend present $name
            }
        }
        if {[llength $entry] == 1 && [llength $present] == 0} {
            error "figure $entry is missing"
        }
        if {[llength $present] != 1} {
            error "exactly one of [join $entry {, }] must be printed"
        }
    }
    return $found
}

proc figures::name {number} {
    return [string map {. p} $number]
}

# DECK ITEMS AND FIGURES
# the whole number of fingers of figures::finger_um in a width
proc figures::fingers {width} {
    variable finger_um
    if {![string is double -strict $width] || $width <= 0} {
        error "figures: the width '$width' is not a positive number"
    }
    set count [expr {round($width / $finger_um)}]
    if {$count < 1 || abs($count * $finger_um - $width) > 1e-6} {
        error "figures: $width um is not a whole number of $finger_um um fingers"
    }
    return $count
}

proc figures::candidates {} {
    variable sense_widths
    variable keeper_lengths
    set items {}
    foreach width $sense_widths {
        foreach length $keeper_lengths {
            lappend items [dict create ID n[name $width]_k[name $length] N $width K $length NF [fingers $width]]
        }
    }
    return $items
}

proc figures::lists {deck {trips {}}} {
    variable volts
    switch $deck {
        pair - cellpair {
            return [dict create volt [lmap volt $volts {dict create ID [name $volt] V $volt}]]
        }
        trip - mismatch {
            return [dict create candidate [candidates]]
        }
        ramp {
            variable ramp_volts
            set paths [lmap volt $ramp_volts {dict create ID p[name $volt] V $volt}]
            set others {}
            for {set k 1} {$k <= [llength $ramp_volts]} {incr k} {
                lappend others [dict create ID o$k]
            }
            return [dict create path $paths other $others]
        }
        tsa {
            set items {}
            foreach item [candidates] {
                set key trip_v@[dict get $item N]_[dict get $item K]
                if {[dict exists $trips $key]} {
                    lappend items [dict merge $item [dict create TRIP [dict get $trips $key]]]
                }
            }
            return [dict create candidate $items]
        }
        default {
            return {}
        }
    }
}

proc figures::wanted {deck lists} {
    switch $deck {
        pair {
            set names {}
            foreach item [dict get $lists volt] {
                lappend names pair_ua@[dict get $item V] pair2l_ua@[dict get $item V]
            }
            return $names
        }
        trip {
            return [lmap item [dict get $lists candidate] {
                set tag [dict get $item N]_[dict get $item K]
                list trip_v@$tag notrip_sn_v@$tag
            }]
        }
        tsa {
            set names {}
            foreach item [dict get $lists candidate] {
                set tag [dict get $item N]_[dict get $item K]
                foreach slope {0.4 1.2} {
                    lappend names tsa_ps@$tag@$slope tsai_ps@$tag@$slope tripdyn_v@$tag@$slope \
                        tsnr_ps@$tag@$slope tenl_ps@$tag@$slope
                }
            }
            return $names
        }
        mismatch {
            return [concat ileg_a_ua ileg_b_ua [lmap item [dict get $lists candidate] {
                string cat trip_v@ [dict get $item N]_[dict get $item K]
            }]]
        }
        bias {
            return {iref_ua vbp_v ileg_ua ileg_lo_ua}
        }
        cellpair {
            return [concat data_held [lmap item [dict get $lists volt] {
                string cat pairx_ua@ [dict get $item V]
            }]]
        }
        ramp {
            return [concat ibias_ua vbp_bias_v kick_mv ramp_legs [concat {*}[lmap item [dict get $lists path] {
                list iml_ua@[dict get $item V] qstep_fc@[dict get $item V] imllate_ua@[dict get $item V]
            }]]]
        }
        cap {
            return {cg_n_ff_um cg_p_ff_um cd_n_ff_um cd_p_ff_um}
        }
        inv {
            return {t_inv_ps}
        }
        tile {
            return {cml_match_ff cml_mask_ff csl_ff data_held}
        }
    }
    error "figures: unknown deck '$deck'"
}

# Figures that a deck prints for the runner's checks and that stay out of the table
proc figures::tabled {name} {
    return [expr {![string match notrip_* $name] && $name ne "data_held"}]
}

proc figures::tokens {} {
    variable sizes
    variable sense_sizes
    variable bias_netlist
    variable tile
    variable sense
    variable res_length
    set tokens [dict create TILE $tile SENSE $sense RES_L $res_length BIAS_NETLIST $bias_netlist]
    foreach {path array pairs} [list $sizes fm::size {SL_W stack_sl_w SL_L stack_sl_l D_W stack_d_w D_L stack_d_l} \
            $sense_sizes fm::sense {SRC_W src_w SRC_L src_l LEGS src_legs MEN_W men_w}] {
        set reader [interp create]
        set status [catch {$reader eval [list source $path]; $reader eval [list array get $array]} size]
        interp delete $reader
        if {$status} {
            error "figures: cannot read $path: $size"
        }
        foreach {token key} $pairs {
            if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
                error "figures: $path has no size $key"
            }
            dict set tokens $token [dict get $size $key]
        }
    }
    dict set tokens MEN_NF [fingers [dict get $tokens MEN_W]]
    return $tokens
}

# RUNS
proc figures::start {job} {
    variable runs_dir
    variable decks_dir
    variable running
    set deck [dict get $job deck]
    set corner [dict get $job corner]
    set folder [file join $runs_dir $deck [dict get $corner name]]
    set seed 1
    if {[dict exists $job seed]} {
        set seed [dict get $job seed]
        set folder [file join $folder seed$seed]
    }
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $decks_dir $deck.sp]]
    set template [read $channel]
    close $channel
    set deck_file [open [file join $folder run.sp] w]
    puts -nonewline $deck_file [deck_text $template [corner_header $corner $seed [dict exists $job seed]] \
        [dict get $job tokens] [dict get $job lists]]
    close $deck_file
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init

    # ngspice reads .spiceinit from SPICE_USERINIT_DIR, and the pipe
    # inherits the environment and folder at the moment it opens.
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -b run.sp 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    dict set job folder $folder
    dict set job started [clock milliseconds]
    dict set job output ""
    dict set running $pipe $job
    fileevent $pipe readable [list figures::finish $pipe]
}

proc figures::finish {pipe} {
    variable running
    variable results
    variable failures
    variable costs
    variable queue
    dict with running $pipe {
        append output [read $pipe]
    }
    if {![eof $pipe]} {
        return
    }
    set job [dict get $running $pipe]
    dict unset running $pipe
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set output [dict get $job output]
    set log [file join [dict get $job folder] run.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel

    set deck [dict get $job deck]
    set corner [dict get [dict get $job corner] name]
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    dict lappend costs $deck $seconds

    if {$status} {
        lappend failures "$deck at $corner: ngspice failed ($message), see $log"
    } else {
        if {[catch {parse $output [dict get $job wanted]} found]} {
            lappend failures "$deck at $corner: $found, see $log"
        } elseif {$deck eq "mismatch"} {
            variable samples_found
            dict set samples_found [dict get $job seed] $found
        } else {
            dict set results $corner $deck $found
            if {$deck in {tile cellpair} && [dict get $found data_held] != 1} {
                lappend failures "$deck at $corner: the stored data flipped during the run, see $log"
            }
            if {$deck eq "trip"} {
                queue_sense_delay $job $found
            }
        }
    }
    launch
}

proc figures::queue_sense_delay {job found} {
    variable queue
    dict for {name value} $found {
        if {[string match notrip_sn_v@* $name]} {
            set tag [string range $name [string length notrip_sn_v@] end]
            puts stderr "figures: no trip for $tag at [dict get $job corner name] (SN stays at $value V with ML at vdd)"
        }
    }
    set lists [lists tsa $found]
    if {[llength [dict get $lists candidate]] > 0} {
        dict set job deck tsa
        dict set job lists $lists
        dict set job wanted [wanted tsa $lists]
        set queue [linsert $queue 0 $job]
    }
}

proc figures::launch {} {
    variable queue
    variable running
    variable jobs
    variable done
    while {[dict size $running] < $jobs && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {start $job} message]} {
            variable failures
            lappend failures "[dict get $job deck] at [dict get $job corner name]: $message"
        }
    }
    if {[dict size $running] == 0 && [llength $queue] == 0} {
        set done 1
    }
}

# MISMATCH
# sigma of one unit leg, from the difference of two legs on one VBP, and
# sigma of each candidate's trip, over the fixed seeds
proc figures::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "figures: a deviation needs two samples or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc figures::mismatch_figures {samples} {
    set steps {}
    set trips {}
    # Seeds in order, so that the sums do not depend on which run ended first.
    foreach seed [lsort -integer [dict keys $samples]] {
        set found [dict get $samples $seed]
        set a [dict get $found ileg_a_ua]
        set b [dict get $found ileg_b_ua]
        lappend steps [expr {2.0 * ($a - $b) / ($a + $b)}]
        dict for {name value} $found {
            if {[string match trip_v@* $name]} {
                dict lappend trips [string range $name 7 end] $value
            }
        }
    }
    set figures [dict create sigma_ileg_pct [expr {100.0 * [lindex [deviation $steps] 1] / sqrt(2.0)}]]
    dict for {tag values} $trips {
        dict set figures sigma_trip_mv@$tag [expr {1000.0 * [lindex [deviation $values] 1]}]
    }
    dict set figures mismatch_samples [dict size $samples]
    return $figures
}

# TABLE
proc figures::revision {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "figures: cannot read the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "figures: cannot read the work tree's status: $changes"
    }
    return [expr {$changes eq "" ? $commit : "$commit+changes"}]
}

proc figures::ngspice_version {} {
    catch {exec ngspice -v} output
    if {![regexp {ngspice-\S+} $output version]} {
        error "figures: cannot read the ngspice version"
    }
    return $version
}

proc figures::write_table {path corners revision version} {
    variable results
    variable decks
    set lines {}
    lappend lines "# Generated by tools/figures.tcl from the decks in tools/figures. Do not edit."
    lappend lines "# commit $revision"
    lappend lines "# $version"
    lappend lines "corner\tfigure\tvalue"
    foreach corner $corners {
        set name [dict get $corner name]
        foreach deck $decks {
            if {![dict exists $results $name $deck]} {
                continue
            }
            dict for {figure value} [dict get $results $name $deck] {
                if {[tabled $figure]} {
                    lappend lines "$name\t$figure\t$value"
                }
            }
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# MAIN
proc figures::main {arguments} {
    variable limits
    variable crossings
    variable tile
    variable table
    variable decks
    variable queue {}
    variable running {}
    variable results {}
    variable failures {}
    variable costs {}
    variable jobs
    variable done 0
    variable samples
    variable samples_found {}

    set jobs [exec getconf _NPROCESSORS_ONLN]
    foreach {option value} $arguments {
        if {$option ne "-j" || ![string is integer -strict $value] || $value < 1} {
            error "usage: tclsh tools/figures.tcl ?-j JOBS?"
        }
        set jobs $value
    }
    if {[auto_execok ngspice] eq ""} {
        error "figures: ngspice is not on PATH"
    }
    if {![file exists $tile]} {
        error "figures: $tile is missing; run make and signoff extract signoff/fm_cells.toml fm_tcam_tile"
    }
    variable sense
    if {![file exists $sense]} {
        error "figures: $sense is missing; run make and signoff extract signoff/fm_cells.toml fm_ml_sense"
    }
    variable bias_netlist
    if {![file exists $bias_netlist]} {
        error "figures: $bias_netlist is missing; run make"
    }
    set corners [all_corners $limits $crossings]
    set revision [revision]
    set version [ngspice_version]
    set tokens [tokens]

    # The tile decks are the longest, so they start first.
    foreach deck {tile ramp cellpair trip pair bias cap inv} {
        foreach corner $corners {
            set lists [lists $deck]
            lappend queue [dict create deck $deck corner $corner tokens $tokens \
                lists $lists wanted [wanted $deck $lists]]
        }
    }
    set nominal [corner_named $corners tt_nom]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set lists [lists mismatch]
        lappend queue [dict create deck mismatch corner $nominal seed $seed tokens $tokens \
            lists $lists wanted [wanted mismatch $lists]]
    }
    set started [clock milliseconds]
    launch
    if {!$done} {
        vwait figures::done
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    dict for {deck seconds} $costs {
        set total [tcl::mathop::+ {*}$seconds]
        puts stderr [format "figures: %-5s %3d runs, %7.1f s ngspice in all, %5.2f s each" \
            $deck [llength $seconds] $total [expr {$total / [llength $seconds]}]]
    }
    puts stderr [format "figures: wall time %.1f s at -j %d" $wall $jobs]

    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "figures: $failure"
        }
        puts stderr "figures: [llength $failures] run(s) failed, $table not written"
        return 1
    }
    if {[dict size $samples_found] != $samples} {
        puts stderr "figures: [dict size $samples_found] of $samples mismatch samples ran, $table not written"
        return 1
    }
    dict set results tt_nom mismatch [mismatch_figures $samples_found]
    write_table $table $corners $revision $version
    puts "figures: wrote $table"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
