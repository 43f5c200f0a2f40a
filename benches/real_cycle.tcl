#!/usr/bin/env tclsh
# Real against stretched cycle of hold_access

# Give it the run folder of a hold_access bench that signoff left, which holds
# the extracted netlist and the model header of its condition. The study
# (Column in use) gives the command.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh benches/real_cycle.tcl SIGNOFF_RUN_FOLDER WORK_FOLDER \[REAL_CYCLES\]"
    exit 1
}
lassign $argv run work cycles
if {$cycles eq ""} {
    set cycles 2000
}

# Read the run's netlist, header and four-sigma point
foreach name {cells.spice header.spice} {
    if {![file readable [file join $run $name]]} {
        puts stderr "real_cycle: $run has no $name"
        exit 1
    }
}
set netlist [exec cat [file join $run cells.spice]]
set header [exec cat [file join $run header.spice]]
if {![regexp {\* (\w+) temp=(\S+) vdd=(\S+)} $header -> corner temp vdd]} {
    puts stderr "real_cycle: the header does not name its condition"
    exit 1
}
set record [bonsize::sigma::point [bonsize::sigma::read [bonsize::sigma::File hold_access]] hold_access \
    [list $corner $temp $vdd]]

# Run both cycles and compare
file delete -force $work
set runs [bonsize::sigma::compare $netlist [dict get $record shifts] $header $work $cycles]
foreach kind {nominal sigma4} {
    set stretchedMean [dict get $runs stretched ${kind}_mean]
    set realMean [dict get $runs real ${kind}_mean]
    set stretchedHigh [dict get $runs stretched ${kind}_3]
    set realHigh [dict get $runs real ${kind}_3]
    set drift [expr {1e3 * ([dict get $runs real ${kind}_3] - [dict get $runs real ${kind}_1])}]
    puts [format "real_cycle: %s mean %.4f V stretched, %.4f V real; highest %.4f V stretched, %.4f V real; drift %.3f mV over the real run" \
        $kind $stretchedMean $realMean $stretchedHigh $realHigh $drift]
}
puts [format "real_cycle: ripple %.2f mV stretched, %.2f mV real" \
    [dict get $runs stretched ripple_mv] [dict get $runs real ripple_mv]]
