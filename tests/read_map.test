# Read map tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches read_map.tcl]

# Give a simulated snm result of one geometry and read path
proc snm {status figures} {
    return [dict create id r0000 bench snm condition {fs 0 1.08} options {} status $status figures $figures \
        sizes [dict create vneg -0.03 access_w 0.6 access_l 3.0 latch_w 0.22 latch_l 0.4 \
            pullup_w 2.0 pullup_l 0.8 clamp_w 0.5 clamp_l 0.8 read_edge 2.0 write_rise 1.0 wl_fall 6.0]]
}

# Status

test status-ok {a run with a read margin is ok} -body {
    read_map::status [snm ok {read_mv 104.2 read_level_v 0.41}]
} -result ok

test status-zero {a run with no margin left is still ok} -body {
    read_map::status [snm ok {read_mv 0.0 read_level_v 0.9}]
} -result ok

test status-no-margin {a run that printed no read margin fails} -body {
    read_map::status [snm ok {read_level_v 0.41}]
} -result {failed: the snm run printed no read margin}

test status-error {a failed run gives its message on one line} -body {
    read_map::status [snm error "the transfer curves cross 2 times,\n  not once or three times"]
} -result {failed: the transfer curves cross 2 times, not once or three times}

test status-empty {a failed run without a message still says it failed} -body {
    read_map::status [snm error ""]
} -result {failed: no message}

# Rows

test row-ok {a row gives the sizes, both figures and ok} -body {
    read_map::row [snm ok {read_mv 104.25 read_level_v 0.4123456789}]
} -result {0.6,3.0,0.22,0.4,2.0,0.8,0.5,0.8,104.25,0.412346,ok}

test row-failed {a failed row leaves both figures empty and quotes its reason} -body {
    read_map::row [snm error {ngspice: Error on line 12, "unknown model"}]
} -result {0.6,3.0,0.22,0.4,2.0,0.8,0.5,0.8,,,"failed: ngspice: Error on line 12, ""unknown model"""}

test row-columns {a row has one field for each column} -body {
    llength [csv::split [read_map::row [snm error {a, b, c}]]]
} -setup {
    package require csv
} -result 11

# Spans

test span-order {a span gives the least first, whatever the order} -body {
    list [read_map::span {3.0 1.5 2.25} %.2f] [read_map::span {1.5 3.0} %.2f]
} -result {{1.50 to 3.00} {1.50 to 3.00}}

test span-empty {no values give none} -body {
    read_map::span {} %.1f
} -result none

cleanupTests
