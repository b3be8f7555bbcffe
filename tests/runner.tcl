package require tcltest 2

namespace eval ::unit {
    variable passed 0
    variable failed 0
    variable skipped 0
}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::unit::passed $numTests(Passed)
    incr ::unit::failed $numTests(Failed)
    incr ::unit::skipped $numTests(Skipped)
}

# a file that does not load counts as a failure, and so does a folder with
# no test in it
proc ::unit::run {folder label} {
    variable passed
    variable failed
    variable skipped
    set files [lsort [glob -nocomplain -directory $folder *.test]]
    foreach file $files {
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "$file: did not run: $message"
            incr failed
        }
    }
    if {$passed + $failed == 0} {
        puts "$folder: no test ran"
        incr failed
    }
    puts "$label: $passed passed, $failed failed, $skipped skipped"
    return [expr {$failed > 0}]
}
