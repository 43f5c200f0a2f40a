# bonsize test suite

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

# Read the known misses
set known {}
set listing [file join $here known_misses.txt]
if {[file readable $listing]} {
    set handle [open $listing r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> test reason
        dict set known $test $reason
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
fconfigure stdout -buffering line

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"

    # Run each file in its own tclsh and relay its report line by line
    set pipe [open |[list $tclsh $file 2>@1] r]
    set total ""
    set failures {}
    set passes {}
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> ran ok skipped bad]} {
            set total [list $ok $skipped $bad]
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failures $test
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            lappend passes $test
        }
    }
    set crashed [catch {close $pipe} message]

    # Count a file that stopped early as one failure after its passes
    if {$total eq ""} {
        puts "$name: stopped before its summary ($message)"
        incr passed [llength $passes]
        incr failed
        continue
    }
    lassign $total ok skipped bad
    if {$crashed} {
        puts "$name: exited with an error ($message)"
        incr bad
    }

    # Count skips as failures, since no test in the suite is optional
    if {$skipped > 0} {
        puts "$name: $skipped skipped, counted as failed"
        incr bad $skipped
    }

    # Take listed misses out of the failures
    foreach test $failures {
        if {[dict exists $known $test]} {
            lappend missed $test
            incr bad -1
        }
    }
    foreach test $passes {
        if {[dict exists $known $test]} {
            puts "$test passes now, take it off tests/known_misses.txt"
        }
    }
    puts "$name: $ok passed, $bad failed"
    incr passed $ok
    incr failed $bad
}

# Report the known misses
foreach test $missed {
    puts "known miss: $test ([dict get $known $test])"
}
if {[llength $missed] > 0} {
    puts "known misses: [llength $missed], not counted as failed (tests/known_misses.txt)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
