#!/usr/bin/env tclsh
# Read margin map of the search grid

# The reads run at FS, 0 C and 1.08 V, where the clamped read level is lowest.
# doc/feasibility_map.py draws the map from results/read_map.csv.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

namespace eval read_map {
    variable columns {
        access_w access_l latch_w latch_l pullup_w pullup_l clamp_w clamp_l read_mv read_level_v status
    }
    variable condition {fs 0 1.08}
    variable workers 6

    # The snm bench uses neither vneg nor the word-line edges, so they take
    # fixed values only to make a full parameter dict
    variable unused {vneg -0.03 read_edge 2.0 write_rise 1.0 wl_fall 6.0}
}

# Say why a run gave no read margin, or ok
proc read_map::status {result} {
    if {[dict get $result status] ne "ok"} {
        set message [string trim [regsub -all {\s+} [dict get $result figures] " "]]
        return "failed: [expr {$message eq "" ? "no message" : $message}]"
    }
    if {![dict exists $result figures read_mv]} {
        return "failed: the snm run printed no read margin"
    }
    return ok
}

# Give one CSV row of a geometry and read path
proc read_map::row {result} {
    variable columns
    set status [status $result]
    set fields {}
    foreach column $columns {
        switch -- $column {
            status {
                set value $status
            }
            read_mv - read_level_v {
                set value ""
                if {$status eq "ok" && [dict exists $result figures $column]} {
                    set value [format %.6g [dict get $result figures $column]]
                }
            }
            default {
                set value [dict get $result sizes $column]
            }
        }
        lappend fields [bonsize::search::Field $value]
    }
    return [join $fields ,]
}

# Give the least and greatest of some values, or none
proc read_map::span {values format} {
    if {[llength $values] == 0} {
        return none
    }
    return "[format $format [tcl::mathfunc::min {*}$values]] to [format $format [tcl::mathfunc::max {*}$values]]"
}

proc read_map::main {argv} {
    variable columns
    variable condition
    variable workers
    variable unused
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/read_map.tcl"
        exit 1
    }
    set grid [bonsize::search::grid [file join $bonsize::home design grid.tcl]]
    set geometries [bonsize::search::geometries $grid]
    set drivers [bonsize::search::drivers $grid]
    set work [file join $bonsize::home build read_map]
    set output [file join $bonsize::home results read_map.csv]

    # Give each geometry and read path one snm job
    set jobs {}
    foreach geometry $geometries {
        foreach driver $drivers {
            set sizes [dict merge $unused $geometry $driver]
            lappend jobs [dict create id [format r%04d [llength $jobs]] bench snm condition $condition \
                sizes $sizes options {}]
        }
    }
    puts "read map: [llength $geometries] geometries by [llength $drivers] read paths,\
        [llength $jobs] snm runs at [join $condition { }] on $workers workers in $work"

    # Run them all in a cleared folder, so that no run of an earlier grid is left beside them
    set started [clock milliseconds]
    file delete -force $work
    file mkdir $work
    set results [bonsize::search::Simulate $jobs $work $workers]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Write one row for each run, failed ones with their reason
    set lines [list [join $columns ,]]
    set failed 0
    foreach result $results {
        lappend lines [row $result]
        if {[status $result] ne "ok"} {
            incr failed
        }
    }
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts [format "read map: %d runs in %.0f s, written to %s" [llength $results] $seconds $output]

    # Sum up each clamp width
    foreach width [dict get $grid clamp_w] {
        set margins {}
        set levels {}
        set meeting 0
        set runs 0
        foreach result $results {
            if {[dict get $result sizes clamp_w] != $width} {
                continue
            }
            incr runs
            if {[status $result] ne "ok"} {
                continue
            }
            set margin [dict get $result figures read_mv]
            lappend margins $margin
            if {[dict exists $result figures read_level_v]} {
                lappend levels [dict get $result figures read_level_v]
            }
            if {$margin >= [dict get $bonsize::search::limits read_mv]} {
                incr meeting
            }
        }
        puts "read map: clamp $width um, read margin [span $margins %.1f] mV, read level [span $levels %.3f] V,\
            $meeting of $runs runs meet [dict get $bonsize::search::limits read_mv] mV"
    }

    # List the runs without a read margin, which the CSV keeps with their status
    if {$failed > 0} {
        puts "read map: $failed of [llength $results] runs gave no read margin, listed with their reason in the status column"
        foreach result $results {
            if {[status $result] ne "ok"} {
                puts "read map: [bonsize::search::Name [dict get $result sizes]], pull-up\
                    [dict get $result sizes pullup_w]/[dict get $result sizes pullup_l] um, clamp\
                    [dict get $result sizes clamp_w]/[dict get $result sizes clamp_l] um: [status $result]"
            }
        }
    } else {
        puts "read map: every run gave a read margin"
    }
}

# Run the map only when called as a script, so that the tests can source the procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    read_map::main $argv
}
