# Search of sizes and word-line levels

namespace eval bonsize::search {
    namespace export grid count screen run

    # Limits of the specification and of the project's rows
    variable limits {
        hold_v 0.6
        ratio 0.5
        read_mv 80
        write_ns 1.0
        kept_v 0.1
        device_v 1.65
        read_ua 1.0
        vneg_window 0.010
    }

    # Search the four-sigma point within this many solves
    variable radius 4.0
    variable evaluations 60

    # Take the column in use from the plan (Operation): the stored-0 bitline at
    # the input stage's 20 mV for a fifth of the cycle and at vdd for the
    # write share of other rows
    variable readLevel 0.02
    variable readShare 0.20
    variable writeShare 0.15

    # Device parameter that takes each device as drawn, as in the extracted cell
    variable drawn {pre_layout=0}

    # Take in the procedures of every step, so that callers keep naming them bonsize::search::NAME
    namespace import ::bonsize::grid::* ::bonsize::screen::* ::bonsize::rank::* ::bonsize::simulate::* ::bonsize::results::*
}

# Search the grid in three passes, write the results and the chosen sizes
proc bonsize::search::run {args} {
    set options [dict merge [dict create -grid [file join $bonsize::home design grid.tcl] -limit "" \
        -work [file join $bonsize::home build search] -workers 1 -samples 40 \
        -results [file join $bonsize::home results search.csv] -sizes [bonsize::params::path] -command ""] $args]
    foreach key [dict keys $options] {
        if {$key ni {-grid -limit -work -workers -samples -results -sizes -command}} {
            error "unknown option $key"
        }
    }
    dict with options {}
    namespace upvar ::bonsize::rank band band
    set started [clock milliseconds]

    # Hold the coarse stage to the count limit
    set grid [grid ${-grid}]
    set all [geometries $grid]
    set coarse [geometries $grid coarse]
    set total [count $grid $all]
    Limit $grid ${-limit}
    puts "search: the grid holds [llength $all] geometries, [llength [Reads $grid]] levels of vread and\
        [llength [edges $grid]] edge sets, $total candidates; the coarse stage holds [llength $coarse] geometries,\
        [count $grid $coarse] candidates (limit ${-limit})"

    # Characterise and screen the coarse stage with the solver
    set folders [list [file join ${-work} leakage]]
    Characterise [devices $coarse] [lindex $folders 0] ${-workers}
    set summaries [Number [Screen $coarse $grid $folders [file join ${-work} screen] ${-workers}] 0]
    set chosen [choose $summaries]

    # Simulate the coarse stage's best geometries until enough meet every row
    set simulated [Rounds $chosen $grid [file join ${-work} pass2] ${-workers} coarse [dict get $grid rounds]]

    # Refine around the smallest cells that meet every row, within the limit
    set screened $coarse
    set seeds [Distinct [Meeting $simulated] [dict get $grid refine]]
    if {[llength $seeds] == 0} {
        puts "search: no coarse geometry meets every row, so the fine stage has no seed"
    }
    set added {}
    set used 0
    foreach seed $seeds {
        # Take only neighbours that could outrank the seed by area
        set top [expr {[dict get $seed area_um2] * (1 + $band) + 1e-9}]
        set more [lmap geometry [Neighbours [list $seed] $grid] {
            expr {$geometry in $screened || $geometry in $added || [Area $geometry] > $top ? [continue] : $geometry}
        }]
        if {[count $grid [concat $screened $added $more]] > ${-limit}} {
            puts "search: the limit of ${-limit} candidates stops the fine stage before the cells around [Name $seed]"
            break
        }
        lappend added {*}$more
        incr used
        puts "search: the fine stage adds [llength $more] geometries around [Name $seed], [format %.2f [dict get $seed area_um2]] um2"
    }
    if {[llength $added] > 0} {
        set known [devices $coarse]
        set fresh [lmap device [devices $added] {expr {$device in $known ? [continue] : $device}}]
        if {[llength $fresh] > 0} {
            lappend folders [file join ${-work} leakage_fine]
            Characterise $fresh [lindex $folders end] ${-workers}
        }
        set count 0
        foreach summary $summaries {
            incr count [llength [dict get $summary records]]
        }
        set fine [Number [Screen $added $grid $folders [file join ${-work} screen_fine] ${-workers}] $count]
        lappend summaries {*}$fine
        set screened [concat $screened $added]

        # Simulate the fine geometries that meet every pass-1 row, best first, in one round
        set simulated [Order [concat $simulated [Rounds [choose $fine] $grid [file join ${-work} pass2] ${-workers} fine 1]]]
    }
    set ran [count $grid $screened]
    puts "search: pass 1 screened [llength $screened] of [llength $all] geometries, $ran of $total candidates\
        (limit ${-limit}), [llength $coarse] coarse and [llength $added] fine around $used cells"

    # Rank every screened geometry and mark those that pass 2 simulated
    set chosen [choose $summaries]
    Front $chosen
    set survivors [lsort -unique [lmap record $simulated {dict get $record id}]]
    set ranks {}
    set rank 0
    foreach record $chosen {
        dict set ranks [dict get $record id] [list rank [incr rank] tolerance_v [dict get $record tolerance_v] \
            area_um2 [dict get $record area_um2] misses [dict get $record misses]]
    }
    set screenedRecords {}
    set levels 0
    foreach summary $summaries {
        incr levels [dict get $summary levels]
        foreach record [dict get $summary records] {
            set id [dict get $record id]
            if {[dict exists $ranks $id]} {
                set record [dict merge $record [dict get $ranks $id]]
            }
            lappend screenedRecords [Verdict $record [expr {$id in $survivors ? "simulated" : ""}]]
        }
    }
    puts "search: pass 1 decided $levels levels of [llength $summaries] geometries, solving [llength $screenedRecords];\
        pass 2 simulated [llength $survivors] geometries"

    # Confirm the best candidate of each of the best geometries
    set index 0
    set simulated [lmap record $simulated {dict merge $record [dict create id [format c%04d [incr index]] rank $index decided simulation]}]
    set best [Distinct $simulated [dict get $grid confirm]]
    set tables [Tables $folders $best]
    set confirmed [confirm $best $tables ${-work} ${-workers} ${-samples}]
    set index 0
    set confirmed [lmap record $confirmed {dict merge $record [dict create rank [incr index] decided simulation]}]
    set sent [lmap record $best {dict get $record id}]
    set simulated [lmap record $simulated {Verdict $record [expr {[dict get $record id] in $sent ? "confirmed" : ""}]}]
    set confirmed [lmap record $confirmed {Verdict $record [expr {[dict get $record rank] == 1 ? "chosen" : ""}]}]
    results ${-results} $screenedRecords $simulated $confirmed

    # Write the chosen point and say what it misses
    set winner [lindex $confirmed 0]
    Write ${-sizes} $winner ${-command}
    foreach line [Say $winner] {
        puts "search: $line"
    }

    # Name every edge of the grid that the choice sits on
    set bounds [Bounds $winner $grid]
    foreach bound $bounds {
        lassign $bound key side value
        puts "search: the choice sits on the $side edge of the grid in $key, $value"
    }
    if {[llength $bounds] == 0} {
        puts "search: the choice sits inside the grid in every variable"
    }

    # Report the share decided without simulation
    set perLevel [expr {[llength [Reads $grid]] * [llength [edges $grid]]}]
    set simulatedCount [expr {[llength $survivors] * $perLevel}]
    set share [expr {1.0 - double($simulatedCount) / $ran}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "search: ran %d of the grid's %d candidates (limit %d), simulated %d, %.2f%% decided by the solver alone, %.0f s on %d workers" \
        $ran $total ${-limit} $simulatedCount [expr {100 * $share}] $seconds ${-workers}]
    return [dict create winner $winner candidates $total ran $ran simulated $simulatedCount share $share seconds $seconds bounds $bounds]
}
