# A deck's measures come out in run.log as "name = value", some followed by
# "at= time". A measure that failed prints "failed" in place of its value.
# The caller's name leads every error.
namespace eval deck_log {}

proc deck_log::read {caller path names} {
    if {[catch {open $path} channel]} {
        error "$caller: cannot read the deck's log $path"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set found [dict create]
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "$caller: $path gives $name twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$caller: $path gives $name as '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$caller: $path does not give $name"
        }
    }
    return $found
}
