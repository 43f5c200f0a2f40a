#!/usr/bin/env tclsh
# Read window map of the search grid

# Each geometry runs the read_level bench twice, at FS, 85 C, 1.08 V, where the
# read margin is least, and at SS, 0 C, 1.08 V, where the read current is least.
# doc/feasibility_map.py draws the map from results/read_map.csv.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

namespace eval read_map {
    variable columns {
        access_w access_l latch_w latch_l margin_top_v current_bottom_v window_low_v window_high_v status
    }
    variable marginCondition {fs 85 1.08}
    variable currentCondition {ss 0 1.08}
    variable workers 6

    # The read_level bench drives the word line from its own sources and uses
    # none of these, so they take fixed values only to make a full parameter dict
    variable unused {vneg -0.03 vread 0.40 read_edge 2.0 write_rise 1.0 wl_fall 6.0}
}

# Name the run folder of a geometry at a condition
proc read_map::folder {geometry condition} {
    dict with geometry {}
    set folded [expr {[info exists access_fingers] && $access_fingers > 1 ? "_f$access_fingers" : ""}]
    return [format "access_%g_%g%s_latch_%g_%g_%s_%s_%s" $access_w $access_l $folded $latch_w $latch_l {*}$condition]
}

# Give the highest level that keeps the read margin, reading no level above
# the first one below the floor
proc read_map::top {levels folder} {
    set floor [bonsize::vread::Floor read_mv]
    return [bonsize::vread::Highest [bonsize::vread::margins $folder $levels $floor] $floor]
}

# Give the lowest level that gives the read current. Hand the map no levels,
# since this run serves the current alone.
proc read_map::bottom {folder} {
    set map [bonsize::vread::map $folder {}]
    return [bonsize::vread::Lowest [dict get $map currents] [bonsize::vread::Floor read_ua]]
}

# Read one figure of a run, failing with the run's condition and error. A run
# is its folder and the pool's result, ok with figures or error with a message.
proc read_map::Figure {runs condition reader} {
    lassign [dict get $runs $condition] folder result
    lassign $result status message
    if {$status eq "ok"} {
        if {![catch {{*}$reader $folder} value]} {
            return $value
        }
        set message $value
    }
    set message [string trim [regsub -all {\s+} $message " "]]
    error "at [bonsize::vread::Place $condition], [expr {$message eq "" ? "no message" : $message}]"
}

# Give a geometry's record from its two runs, given as a dict of condition to run
proc read_map::measure {geometry runs levels tolerance} {
    variable marginCondition
    variable currentCondition
    set record [dict merge $geometry [dict create margin_top_v "" current_bottom_v "" \
        window_low_v "" window_high_v "" status ok]]

    # Read the top from the margin run and the bottom from the current run
    if {[catch {
        set top [Figure $runs $marginCondition [list read_map::top $levels]]
        set bottom [Figure $runs $currentCondition read_map::bottom]
    } message]} {
        dict set record status "failed: $message"
        return $record
    }
    dict set record margin_top_v $top
    dict set record current_bottom_v $bottom

    # Leave the tolerance and the settling inside both ends, as bonsize::vread::window does
    if {$top ne "none" && $bottom ne "none"} {
        dict set record window_low_v [expr {$bottom + $tolerance + $bonsize::vread::settling}]
        dict set record window_high_v [expr {$top - $tolerance}]
    }
    return $record
}

# Tell whether a record has a window of vread
proc read_map::found {record} {
    set low [dict get $record window_low_v]
    set high [dict get $record window_high_v]
    return [expr {$low ne "" && $high ne "" && $low <= $high}]
}

# Give one CSV row of a record
proc read_map::row {record} {
    variable columns
    set fields {}
    foreach column $columns {
        set value [dict get $record $column]
        if {[string match *_v $column] && [string is double -strict $value]} {
            set value [format %.4f $value]
        }
        lappend fields [bonsize::results::Field $value]
    }
    return [join $fields ,]
}

# Give the record with the widest window of vread, or none
proc read_map::widest {records} {
    set best none
    set width ""
    foreach record $records {
        if {![found $record]} {
            continue
        }
        set this [expr {[dict get $record window_high_v] - [dict get $record window_low_v]}]
        if {$width eq "" || $this > $width} {
            set best $record
            set width $this
        }
    }
    return $best
}

# Give the least and greatest of some values, or none
proc read_map::span {values format} {
    if {[llength $values] == 0} {
        return none
    }
    return "[format $format [tcl::mathfunc::min {*}$values]] to [format $format [tcl::mathfunc::max {*}$values]]"
}

# Say what window a record has, or why it has none
proc read_map::Window {record} {
    if {[found $record]} {
        return [format "vread from %.4f V to %.4f V (%.1f mV wide)" [dict get $record window_low_v] \
            [dict get $record window_high_v] [expr {1e3 * ([dict get $record window_high_v] - [dict get $record window_low_v])}]]
    }
    if {[dict get $record status] ne "ok"} {
        return "no window, [dict get $record status]"
    }
    if {[dict get $record margin_top_v] eq "none"} {
        return [format "no window, the read margin is below %g mV at every level of the map" [bonsize::vread::Floor read_mv]]
    }
    if {[dict get $record current_bottom_v] eq "none"} {
        return [format "no window, the read current is below %g uA at every level where the cell holds" [bonsize::vread::Floor read_ua]]
    }
    return [format "no window, the current needs %.4f V but the margin allows %.4f V" \
        [dict get $record window_low_v] [dict get $record window_high_v]]
}

# Read each geometry whose two runs are done, while the pool goes on with the others
proc read_map::Collect {levels tolerance results} {
    variable Waiting
    variable Records
    set still {}
    foreach entry $Waiting {
        lassign $entry index geometry folders
        set done 1
        dict for {condition path} $folders {
            if {![dict exists $results $path]} {
                set done 0
            }
        }
        if {!$done} {
            lappend still $entry
            continue
        }
        set runs [dict map {condition path} $folders {list $path [dict get $results $path]}]
        dict set Records $index [measure $geometry $runs $levels $tolerance]
        set count [dict size $Records]
        if {$count % 20 == 0} {
            puts "read map: $count geometries read"
        }
    }
    set Waiting $still
}

proc read_map::main {argv} {
    variable columns
    variable marginCondition
    variable currentCondition
    variable workers
    variable unused
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh benches/read_map.tcl"
        exit 1
    }
    set grid [bonsize::grid::grid [file join $bonsize::home design grid.tcl]]
    set geometries [bonsize::grid::geometries $grid]
    set levels [bonsize::vread::levels [dict get $grid vread_low] [dict get $grid vread_high] [dict get $grid vread_step]]
    set tolerance [dict get $grid vread_tolerance]
    set rail [dict filter $grid key vread_low vread_high vread_step vread_tolerance]
    set work [file join $bonsize::home build read_map]
    set output [file join $bonsize::home results read_map.csv]

    # Give each geometry one read_level run at each condition
    set conditions [list $marginCondition $currentCondition]
    set decks {}
    foreach geometry $geometries {
        set sizes [dict merge $unused $rail $geometry]
        foreach condition $conditions {
            lappend decks [file join $work [folder $geometry $condition]] \
                [bonsize::simulate::Deck read_level $sizes $condition -params pre_layout=0]
        }
    }
    puts "read map: [llength $geometries] geometries, [expr {[llength $decks] / 2}] read_level runs at\
        [join [lmap condition $conditions {bonsize::vread::Place $condition}] { and }] with [llength $levels]\
        levels from [dict get $grid vread_low] V to [dict get $grid vread_high] V, on $workers workers in $work"

    # Run them all in a cleared folder, so that no run of an earlier grid is left beside them
    variable Waiting {}
    variable Records {}
    foreach geometry $geometries {
        set folders {}
        foreach condition $conditions {
            dict set folders $condition [file join $work [folder $geometry $condition]]
        }
        lappend Waiting [list [llength $Waiting] $geometry $folders]
    }
    set started [clock milliseconds]
    file delete -force $work
    file mkdir $work
    set results [bonsize::ngspice::pool $decks $workers [list read_map::Collect $levels $tolerance]]
    Collect $levels $tolerance $results
    if {[llength $Waiting] > 0} {
        error "read map: [llength $Waiting] geometries have no result from the pool"
    }
    set records [lmap index [lsort -integer [dict keys $Records]] {dict get $Records $index}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "read map: %d runs run and %d geometries read in %.0f s" [dict size $results] [llength $records] $seconds]

    # Write one row for each geometry, failed ones with their reason
    set lines [list "# Generated by benches/read_map.tcl. Rerun it rather than editing this file." [join $columns ,]]
    foreach record $records {
        lappend lines [row $record]
    }
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts "read map: [llength $records] geometries written to $output"

    # Sum up the windows
    set read [lmap record $records {expr {[dict get $record window_low_v] ne "" ? $record : [continue]}}]
    set opened [lmap record $records {expr {[found $record] ? $record : [continue]}}]
    puts "read map: [llength $opened] of [llength $records] geometries have a window of vread"
    set best [widest $records]
    if {$best ne "none"} {
        puts "read map: the widest is [bonsize::grid::Name $best], [Window $best]"
    }
    puts "read map: over the [llength $read] geometries with both ends, the low end runs\
        [span [lmap record $read {dict get $record window_low_v}] %.4f] V and the high end\
        [span [lmap record $read {dict get $record window_high_v}] %.4f] V"

    # Count the high ends that the top of the map cuts off
    set last [lindex $levels end]
    set capped [lmap record $read {expr {abs([dict get $record margin_top_v] - $last) < 1e-9 ? $record : [continue]}}]
    if {[llength $capped] > 0} {
        set shut [llength [lmap record $capped {expr {[found $record] ? [continue] : 1}}]]
        puts "read map: [llength $capped] geometries keep [format %g [bonsize::vread::Floor read_mv]] mV up to the top of the map at $last V,\
            so their high end is at least the one written, and $shut of them have no window below it"
    }
    foreach column {margin_top_v current_bottom_v} text [list "keep [format %g [bonsize::vread::Floor read_mv]] mV at no level of the map" \
            "give [format %g [bonsize::vread::Floor read_ua]] uA at no level where the cell holds"] {
        set count [llength [lmap record $records {expr {[dict get $record $column] eq "none" ? 1 : [continue]}}]]
        if {$count > 0} {
            puts "read map: $count geometries $text"
        }
    }

    # Give the window of the chosen cell
    if {[catch {bonsize::params::read [bonsize::params::path]} chosen]} {
        puts "read map: no chosen cell to report ($chosen)"
    } else {
        set mine [lmap record $records {
            expr {[bonsize::grid::Name $record] eq [bonsize::grid::Name $chosen] ? $record : [continue]}
        }]
        if {[llength $mine] == 0} {
            puts "read map: the chosen cell, [bonsize::grid::Name $chosen], is not a geometry of the grid"
        } else {
            puts "read map: the chosen cell, [bonsize::grid::Name $chosen], has [Window [lindex $mine 0]]"
        }
    }

    # List the geometries without figures, which the CSV keeps with their status
    set failed [lmap record $records {expr {[dict get $record status] ne "ok" ? $record : [continue]}}]
    foreach record $failed {
        puts "read map: [bonsize::grid::Name $record] [dict get $record status]"
    }
    if {[llength $failed] > 0} {
        puts "read map: [llength $failed] of [llength $records] geometries failed, listed with their reason in the status column"
        exit 1
    }
    puts "read map: every geometry gave both ends"
}

# Run the map only when called as a script, so that the tests can source the procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    read_map::main $argv
}
