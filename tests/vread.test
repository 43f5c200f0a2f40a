# Window of the read rail

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give a made-up map whose margin falls and whose current rises linearly with the level
proc linear {margin0 marginSlope current0 currentSlope {levels {0.30 0.35 0.40 0.45 0.50}}} {
    set margins {}
    set currents {}
    foreach level $levels {
        lappend margins [list $level [expr {$margin0 + $marginSlope * ($level - 0.30)}]]
        lappend currents [list $level [expr {$current0 + $currentSlope * ($level - 0.30)}]]
    }
    return [dict create margins $margins currents $currents]
}

# Keep one figure of a window to four places
proc ends {window} {
    list [format %.4f [dict get $window low]] [format %.4f [dict get $window high]] \
        [dict get $window low_at] [dict get $window high_at] [format %.3f [dict get $window vread]]
}

# Levels of the map

test levels-grid {the grid's map runs from 0.30 V to 0.55 V in 26 levels} -body {
    set levels [bonsize::vread::levels 0.30 0.55 0.010]
    list [llength $levels] [lindex $levels 0] [lindex $levels 10] [lindex $levels end]
} -result {26 0.3 0.4 0.55}

test levels-backward {a high level below the low one fails} -body {
    bonsize::vread::levels 0.45 0.35 0.05
} -returnCodes error -result {no levels from 0.45 V to 0.35 V in steps of 0.05 V}

test levels-step {a step of 0 V fails} -body {
    bonsize::vread::levels 0.35 0.45 0
} -returnCodes error -result {no levels from 0.35 V to 0.45 V in steps of 0 V}

test levels-word {a word for a level fails} -body {
    bonsize::vread::levels 0.35 high 0.05
} -returnCodes error -result {vread_high is 'high', not a number}

# Ends of one map

test highest-between {the margin's 80 mV is interpolated between the points around it} -body {
    format %.4f [bonsize::vread::Highest {{0.40 123} {0.42 83} {0.44 43}} 80]
} -result 0.4215

test highest-order {the points may come in either order} -body {
    format %.4f [bonsize::vread::Highest {{0.44 43} {0.40 123} {0.42 83}} 80]
} -result 0.4215

test highest-first-dip {the first dip below the floor ends the range, even if the figure recovers} -body {
    format %.4f [bonsize::vread::Highest {{0.40 100} {0.41 60} {0.42 100} {0.43 40}} 80]
} -result 0.4050

test highest-undecided {an undecided level ends the range at the level below it} -body {
    list [bonsize::vread::Highest {{0.40 123} {0.42 undecided} {0.44 43}} 80] \
        [bonsize::vread::Highest {{0.40 undecided} {0.42 83}} 80]
} -result {0.40 none}

test lowest-undecided {an undecided current fails, since only margins may be undecided} -body {
    bonsize::vread::Lowest {{0.36 0.5} {0.38 undecided}} 1.0
} -returnCodes error -result {'0.38 undecided' is not a level and a number}

test highest-none {a margin below its floor at the lowest level gives none} -body {
    bonsize::vread::Highest {{0.40 79.9} {0.42 60}} 80
} -result none

test highest-top {a margin that meets its floor everywhere gives the top of the map} -body {
    bonsize::vread::Highest {{0.40 120} {0.42 80}} 80
} -result 0.42

test lowest-between {the current's 1.0 uA is interpolated between the points around it} -body {
    format %.4f [bonsize::vread::Lowest {{0.36 0.9} {0.38 1.28} {0.42 2.29}} 1.0]
} -result 0.3653

test lowest-bottom {a current that meets its floor everywhere gives the bottom of the map} -body {
    format %.4f [bonsize::vread::Lowest {{0.38 1.2} {0.36 1.0}} 1.0]
} -result 0.3600

test lowest-none {a current below its floor at the highest level gives none} -body {
    bonsize::vread::Lowest {{0.36 0.5} {0.38 0.99}} 1.0
} -result none

test lowest-garbled {a point that is not a level and a number fails} -body {
    bonsize::vread::Lowest {{0.36 0.5} {0.38 1.O}} 1.0
} -returnCodes error -result {'0.38 1.O' is not a level and a number}

test margin-before-undecided {the margin is read below the first undecided level, and past it fails} -body {
    set map [dict create margins {{0.40 120} {0.42 80} {0.44 undecided} {0.46 20}}]
    list [format %.1f [bonsize::vread::margin $map 0.41]] [catch {bonsize::vread::margin $map 0.45} message] $message
} -result {100.0 1 {level 0.4500 V is outside the points from 0.4000 V to 0.4200 V}}

test current-past-collapse {above the last held point the current is none} -body {
    set map [dict create currents {{0.30 1.0} {0.40 2.0}}]
    list [format %.4f [bonsize::vread::current $map 0.35]] [bonsize::vread::current $map 0.4001]
} -result {1.5000 0.0}

# Window over conditions

# The current sets the low end at cold SS and the margin the high end at hot FS, as on the chosen cell
set cold [linear 300 -1000 0.1 20]
set hot [linear 250 -2000 1.5 20]

test window-ends {the low end comes from the current and the high end from the margin} -body {
    ends [bonsize::vread::window [dict create {ss 0 1.08} $cold {fs 85 1.08} $hot] 0.010]
} -result {0.3650 0.3750 {ss 0 1.08} {fs 85 1.08} 0.370}

test window-ends-order {the same window comes when the conditions are found the other way round} -body {
    ends [bonsize::vread::window [dict create {fs 85 1.08} $hot {ss 0 1.08} $cold] 0.010]
} -result {0.3650 0.3750 {ss 0 1.08} {fs 85 1.08} 0.370}

test window-ends-one-condition {both ends come from one condition where it has the lower margin as well} -body {
    set warm [linear 250 -2500 0.4 20]
    ends [bonsize::vread::window [dict create {ss 0 1.08} $warm {fs 85 1.08} $hot] 0.010]
} -result {0.3500 0.3580 {ss 0 1.08} {ss 0 1.08} 0.354}

test window-wide {a window from 0.345 V to 0.403 V takes 0.374 V, rounded down to 1 mV} -body {
    set cool [linear 300 -1000 0.5 20]
    set warm [linear 250 -1500 1.5 20]
    ends [bonsize::vread::window [dict create {ss 0 1.08} $cool {fs 85 1.08} $warm] 0.010]
} -result {0.3450 0.4033 {ss 0 1.08} {fs 85 1.08} 0.374}

test window-map-top {a margin kept at every level of the map sets the high end at the top of the map} -body {
    set strong [linear 300 -100 1.5 20]
    ends [bonsize::vread::window [dict create {ss 0 1.08} $cold {fs 85 1.08} $strong] 0.010]
} -result {0.3650 0.4900 {ss 0 1.08} {top of the map} 0.427}

test window-none-at-map-top {a window closed by the top of the map says so} -body {
    set strong [linear 300 -100 1.5 20]
    set dim [linear 300 -1000 0.0 5]
    dict get [bonsize::vread::window [dict create {ss 0 1.08} $dim {fs 85 1.08} $strong] 0.010] reason
} -result {the read current at ss, 0 C, 1.08 V needs vread at 0.5200 V or above, but the read margin at the top of the map allows at most 0.4900 V}

test window-none {a window whose ends cross gives the reason and no level} -body {
    set dim [linear 300 -1000 0.0 10]
    set window [bonsize::vread::window [dict create {ss 0 1.08} $dim {fs 85 1.08} $hot] 0.010]
    list [dict get $window found] [dict exists $window vread] [dict get $window reason]
} -result {0 0 {the read current at ss, 0 C, 1.08 V needs vread at 0.4200 V or above, but the read margin at fs, 85 C, 1.08 V allows at most 0.3750 V}}

test window-no-margin {a margin below its floor at every level gives the reason} -body {
    set weak [linear 70 -1000 1.5 20]
    dict get [bonsize::vread::window [dict create {ss 0 1.08} $cold {fs 0 1.08} $weak] 0.010] reason
} -result {the read margin at fs, 0 C, 1.08 V is below 80 mV at every level of the map}

test window-no-current {a current below its floor at every level gives the reason} -body {
    set dark [linear 300 -1000 0.1 1]
    dict get [bonsize::vread::window [dict create {ss 0 1.08} $dark {fs 85 1.08} $hot] 0.010] reason
} -result {the read current at ss, 0 C, 1.08 V is below 1 uA at every level where the cell holds}

test window-empty {no condition fails} -body {
    bonsize::vread::window {} 0.010
} -returnCodes error -result {no condition to find the window of vread at}

# Read disturb in the window

proc disturbRun {level condition kept} {
    return [dict create level $level condition $condition status ok figures [dict create kept_v $kept]]
}

set found [dict create found 1 low 0.3801 high 0.4119 low_at {ss 0 1.08} high_at {fs 85 1.08} vread 0.396]

test tried-levels {read disturb is tried at both ends, each rounded inward to 1 mV, and the middle} -body {
    bonsize::search::Tried $found
} -result {0.381 0.396 0.411}

test disturbed-kept {a window where read disturb keeps the data at every level stays} -body {
    set runs [lmap level {0.381 0.396 0.411} {disturbRun $level {ff 85 1.08} 0.5}]
    ends [bonsize::search::Disturbed $found $runs]
} -result {0.3801 0.4119 {ss 0 1.08} {fs 85 1.08} 0.396}

test disturbed-top {a read that loses the data at the high end lowers it to the middle} -body {
    set runs [list [disturbRun 0.381 {ff 85 1.08} 0.5] [disturbRun 0.396 {ff 85 1.08} 0.1] \
        [disturbRun 0.411 {ff 85 1.08} 0.5] [disturbRun 0.411 {sf 0 1.32} 0.0999]]
    ends [bonsize::search::Disturbed $found $runs]
} -result {0.3801 0.3960 {ss 0 1.08} {disturb sf 0 1.32} 0.388}

test disturbed-none {a read that loses the data at the low end leaves no window} -body {
    set runs [lmap level {0.381 0.396 0.411} {disturbRun $level {ff 85 1.08} 0.05}]
    set window [bonsize::search::Disturbed $found $runs]
    list [dict get $window found] [dict get $window reason]
} -result {0 {read disturb loses the data at ff 85 1.08 with vread at 0.3810 V, the low end of the window}}

test disturbed-missing {a read-disturb run that failed counts as losing the data} -body {
    set runs [list [disturbRun 0.381 {ff 85 1.08} 0.5] [disturbRun 0.396 {ff 85 1.08} 0.5] \
        [dict create level 0.411 condition {ff 85 1.08} status error figures "timestep too small"]]
    dict get [bonsize::search::Disturbed $found $runs] high
} -result 0.396

test disturbed-no-runs {a level without read-disturb runs leaves no window} -body {
    set runs [lmap level {0.381 0.396} {disturbRun $level {ff 85 1.08} 0.5}]
    dict get [bonsize::search::Disturbed $found $runs] reason
} -result {no read-disturb run at vread 0.4110 V}

# Window of a survivor in the search

test search-window-failed-run {a read-level run that failed gives no window and names its condition} -body {
    set runs [list [dict create condition {ss 0 1.08} status error figures "ngspice: Error: timestep\n too small" folder none]]
    bonsize::search::Window $runs {0.40} 0.010
} -result {found 0 reason {the read-level run at ss 0 1.08 failed: ngspice: Error: timestep too small}}

test search-window-no-map {a read-level run without its sweeps gives no window and says why} -body {
    set runs [list [dict create condition {fs 85 1.08} status ok figures {} folder [file join [temporaryDirectory] map_none]]]
    dict get [bonsize::search::Window $runs {0.40} 0.010] reason
} -match glob -result {the read-level run at fs 85 1.08 gave no map: *level_0_forward.dat: no such output file}

# Map of a read_level run against the signed-off benches

set sizes [bonsize::params::read [file join $root design sizes.tcl]]
set tolerance [dict get $sizes vread_tolerance]
set top [expr {[dict get $sizes vread] + $tolerance}]

# Run read_level, snm and read_current at TT, 27 C, 1.2 V on the schematic
proc runs {} {
    variable Runs
    if {![info exists Runs]} {
        set rail [dict create vread_low [expr {$::top - 0.01}] vread_high $::top vread_step 0.01]
        set jobs {}
        foreach bench {read_level snm read_current} {
            set folder [file join [temporaryDirectory] map_$bench]
            lappend jobs $folder [bonsize::search::Deck $bench [dict merge $::sizes $rail] {tt 27 1.2} -params pre_layout=0]
        }
        puts "vread: running read_level, snm and read_current at TT, 27 C, 1.2 V"
        set Runs [bonsize::ngspice::pool $jobs 3]
    }
    return $Runs
}

test map-against-benches {the map's margin at vread plus its tolerance and its current 20 mV lower match the benches} -body {
    runs
    set map [bonsize::vread::map [file join [temporaryDirectory] map_read_level] [list [expr {$top - 0.01}] $top]]
    set margin [bonsize::vread::margin $map $top]
    set current [bonsize::vread::current $map [expr {$top - 2 * $tolerance - 0.01}]]
    set snm [dict get [bonsize::margins::snm [file join [temporaryDirectory] map_snm]] read_mv]
    set read [dict get [bonsize::margins::current [file join [temporaryDirectory] map_read_current]] read_ua]
    puts [format "vread: map %.2f mV and %.4f uA, benches %.2f mV and %.4f uA" $margin $current $snm $read]
    list [expr {abs($margin - $snm) < 0.01}] [expr {abs($current - $read) < 0.01 * $read}]
} -result {1 1}

test map-missing-level {a map whose run lacks a level's sweeps fails} -body {
    runs
    bonsize::vread::map [file join [temporaryDirectory] map_read_level] [list [expr {$top - 0.01}] $top [expr {$top + 0.01}]]
} -returnCodes error -match glob -result {*level_2_forward.dat: no such output file}

test map-no-folder {a map of a run folder that does not exist fails} -body {
    bonsize::vread::map [file join [temporaryDirectory] map_none] {0.40}
} -returnCodes error -match glob -result {*map_none/level_0_forward.dat: no such output file}

foreach bench {read_level snm read_current} {
    file delete -force [file join [temporaryDirectory] map_$bench]
}
finish
