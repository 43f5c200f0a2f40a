# Shared test setup

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root bonsize]
package require bonsize

# Report every test as it finishes
fconfigure stdout -buffering line
configure -verbose {body pass skip error} {*}$argv
set argv {}

# Keep scratch files out of the repository
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) bonsize-tests-[pid]]
} else {
    set scratch [file join /tmp bonsize-tests-[pid]]
}
file mkdir $scratch
configure -tmpdir $scratch

# Name the project's Python, which make exports, or ask make for it
proc python {} {
    global env
    if {[info exists env(BONSIZE_PYTHON)] && $env(BONSIZE_PYTHON) ne ""} {
        return $env(BONSIZE_PYTHON)
    }
    return [exec make -s --no-print-directory -C $::root python]
}

# Name a case file
proc case {args} {
    return [file join $::cases {*}$args]
}

# Sample a piecewise-linear inverter from 0 V to 1.2 V in 50 mV steps, as {forced response} pairs
proc inverter {high low start end} {
    set curve {}
    for {set step 0} {$step <= 24} {incr step} {
        set forced [expr {$step / 20.0}]
        if {$forced <= $start} {
            set response $high
        } elseif {$forced >= $end} {
            set response $low
        } else {
            set response [expr {$high + ($low - $high) * ($forced - $start) / ($end - $start)}]
        }
        lappend curve [list $forced $response]
    }
    return $curve
}

# Report and clear the scratch folder
proc finish {} {
    cleanupTests
    file delete -force $::scratch
}
