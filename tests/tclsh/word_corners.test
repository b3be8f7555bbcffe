package require tcltest 2
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools figures.tcl]
set sweep [file join $root signoff fm_word_corners.toml]
set limits [file join $root signoff fm_tcam16x16.limits.toml]
set crossings [file join $root signoff fm_crossings.toml]
set cells [file join $root signoff fm_cells.toml]

# Every table of a configuration as {header fields}, with the top-level
# keys under the header "top". Quotes are kept off strings.
proc tables {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set tables {}
    set header top
    set fields {}
    foreach line $lines {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {[regexp {^\[\[?([A-Za-z0-9_.]+)\]\]?$} $text -> name]} {
            lappend tables [list $header $fields]
            set header $name
            set fields {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path: cannot parse '$text'"
        }
        regexp {^"(.*)"$} $value -> value
        dict set fields $key $value
    }
    lappend tables [list $header $fields]
    return $tables
}

proc entries {path header} {
    set found {}
    foreach table [tables $path] {
        if {[lindex $table 0] eq $header} {
            lappend found [lindex $table 1]
        }
    }
    return $found
}

proc named {path header name} {
    foreach fields [entries $path $header] {
        if {[dict exists $fields name] && [dict get $fields name] eq $name} {
            return $fields
        }
    }
    error "$path has no $header $name"
}

proc fields {corners} {
    lmap corner $corners {
        dict with corner {}
        list $name $process [expr {double($vdd)}] [expr {double($temp)}] $res $cap
    }
}

# CORNERS
test corners-1 {the sweep's own corners are the 21 of the locked limits, in order and field by field} -body {
    set own [fields [figures::read_corners $sweep]]
    set locked [fields [figures::read_corners $limits]]
    list [llength $own] [expr {$own eq $locked}]
} -result {21 1}

test corners-2 {the sweep takes its crossings from the corner list and its benches from the shared file} -body {
    dict get [lindex [entries $sweep top] 0] include
} -result {["signoff/fm_crossings.toml", "signoff/fm_word_benches.toml"]}

test corners-3 {the sweep runs at 29 corners} -body {
    set names [lmap corner [concat [figures::read_corners $sweep] [figures::read_crossings $crossings]] {
        dict get $corner name
    }]
    list [llength $names] [llength [lsort -unique $names]]
} -result {29 29}

# BENCH AND ROWS
set shared [file join $root signoff fm_word_benches.toml]

test bench-1 {fm_cells takes the word and bias benches from the file that the sweep includes} -body {
    dict get [lindex [entries $cells top] 0] include
} -result {["signoff/fm_word_benches.toml"]}

test bench-2 {the shared file holds the six benches and no corner of its own} -body {
    list [lmap bench [entries $shared bench] { dict get $bench name }] [llength [entries $shared corner]]
} -result {{word bias bias_dc bias_step replica sl_driver} 0}

test bench-3 {neither configuration has a bench of its own} -body {
    list [llength [entries $cells bench]] [llength [entries $sweep bench]]
} -result {1 0}

cleanupTests
