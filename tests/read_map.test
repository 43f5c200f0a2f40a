# Read map tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches read_map.tcl]
package require csv

# Run folders of the read_level bench
#
# read_map/margin holds two levels of the map. level_0 is the butterfly and
# N-curve of snm_symmetric, a read margin of 400 mV, and level_1 those of
# snm_single, with no margin left. level_2_forward.dat is cut short on its
# tenth line. At levels of 0.40 V and 0.50 V the margin falls to 80 mV at
# 0.40 V + 0.10 V * 320 / 400 = 0.48 V.
#
# read_map/no_margin holds only the level of snm_single.
#
# read_map/current holds a current sweep of 5 uA/V * level - 0.3 uA from 0 V to
# 0.5 V in 25 mV steps, with the stored-1 node at 1.0 V until the cell loses
# its state at 0.45 V. The current reaches 1.0 uA at 0.26 V.

set geometry {access_w 1.5 access_l 2.0 latch_w 0.15 latch_l 0.40}

# Give the two runs of a geometry, each a folder and a pool result
proc runs {margin current {marginResult {ok {}}} {currentResult {ok {}}}} {
    return [dict create {fs 85 1.08} [list $margin $marginResult] {ss 0 1.08} [list $current $currentResult]]
}

# Give a record of a geometry with its figures
proc record {top bottom low high {status ok}} {
    return [dict merge $::geometry [dict create margin_top_v $top current_bottom_v $bottom \
        window_low_v $low window_high_v $high status $status]]
}

# Folders and levels

test folder-name {a run folder names the geometry and the condition} -body {
    read_map::folder $geometry {fs 85 1.08}
} -result access_1.5_2_latch_0.15_0.4_fs_85_1.08

# Ends of the window

test top-falls {the top lies where the margin falls through 80 mV} -body {
    format %.4f [read_map::top {0.40 0.50} [case read_map margin]]
} -result 0.4800

test top-stops {the top reads no level above the first one below the floor} -body {
    list [catch {bonsize::vread::map [case read_map margin] {0.40 0.50 0.60}}] \
        [format %.4f [read_map::top {0.40 0.50 0.60} [case read_map margin]]]
} -result {1 0.4800}

test top-kept {a margin kept at every level gives the top of the map} -body {
    read_map::top {0.40} [case read_map margin]
} -result 0.40

test top-none {a margin below the floor at the lowest level gives none} -body {
    read_map::top {0.40 0.50} [case read_map no_margin]
} -result none

test bottom-rises {the bottom lies where the current rises through 1.0 uA} -body {
    format %.4f [read_map::bottom [case read_map current]]
} -result 0.2600

# Records

test measure-window {a geometry's window leaves the tolerance and the settling inside both ends} -body {
    set found [read_map::measure $geometry [runs [case read_map margin] [case read_map current]] {0.40 0.50} 0.010]
    lmap column {margin_top_v current_bottom_v window_low_v window_high_v status} {
        set value [dict get $found $column]
        if {[string is double -strict $value]} {
            set value [format %.4f $value]
        }
        set value
    }
} -result {0.4800 0.2600 0.2800 0.4700 ok}

test measure-agrees {the window is the one bonsize::vread::window leaves at the two conditions} -body {
    set found [read_map::measure $geometry [runs [case read_map margin] [case read_map current]] {0.40 0.50} 0.010]

    # Give each condition only the end it sets, with the other end out of the way
    set currents [dict get [bonsize::vread::map [case read_map current] {}] currents]
    set maps [dict create \
        {fs 85 1.08} [dict create margins {{0.40 400.0} {0.50 0.0}} currents {{0.0 5.0} {0.5 5.0}}] \
        {ss 0 1.08} [dict create margins {{0.40 400.0} {0.50 400.0}} currents $currents]]
    set window [bonsize::vread::window $maps 0.010]
    list [dict get $window low_at] [dict get $window high_at] \
        [expr {abs([dict get $window low] - [dict get $found window_low_v]) < 1e-9}] \
        [expr {abs([dict get $window high] - [dict get $found window_high_v]) < 1e-9}]
} -result {{ss 0 1.08} {fs 85 1.08} 1 1}

test measure-no-top {a margin kept at no level leaves no window but reads ok} -body {
    set found [read_map::measure $geometry [runs [case read_map no_margin] [case read_map current]] {0.40 0.50} 0.010]
    list [dict get $found margin_top_v] [format %.4f [dict get $found current_bottom_v]] \
        [dict get $found window_low_v] [dict get $found window_high_v] [dict get $found status] [read_map::found $found]
} -result {none 0.2600 {} {} ok 0}

test measure-failed {a failed run gives a failed status with its message on one line} -body {
    set found [read_map::measure $geometry [runs [case read_map margin] [case read_map current] \
        [list error "ngspice failed: child process exited abnormally\n  in deck.sp"]] {0.40 0.50} 0.010]
    list [dict get $found status] [dict get $found margin_top_v] [dict get $found window_low_v]
} -result {{failed: at fs, 85 C, 1.08 V, ngspice failed: child process exited abnormally in deck.sp} {} {}}

test measure-failed-current {a failed current run names its own condition} -body {
    set found [read_map::measure $geometry [runs [case read_map margin] [case read_map current] \
        {ok {}} {error {ngspice: Error on line 12}}] {0.40 0.50} 0.010]
    dict get $found status
} -result {failed: at ss, 0 C, 1.08 V, ngspice: Error on line 12}

test measure-failed-empty {a failed run without a message still says it failed} -body {
    set found [read_map::measure $geometry [runs [case read_map margin] [case read_map current] \
        {error {}}] {0.40 0.50} 0.010]
    dict get $found status
} -result {failed: at fs, 85 C, 1.08 V, no message}

test measure-no-figure {a run that wrote no sweep fails} -body {
    set empty [makeDirectory no_figures]
    set found [read_map::measure $geometry [runs $empty [case read_map current]] {0.40 0.50} 0.010]
    expr {[dict get $found status] eq "failed: at fs, 85 C, 1.08 V, [file join $empty level_0_forward.dat]: no such output file"}
} -cleanup {
    removeDirectory no_figures
} -result 1

test measure-no-current {a current run that wrote no sweep fails} -body {
    set empty [makeDirectory no_current]
    set found [read_map::measure $geometry [runs [case read_map margin] $empty] {0.40 0.50} 0.010]
    expr {[dict get $found status] eq "failed: at ss, 0 C, 1.08 V, [file join $empty level_current.dat]: no such output file"}
} -cleanup {
    removeDirectory no_current
} -result 1

# Rows

test row-ok {a row gives the sizes, both ends, the window and ok} -body {
    read_map::row [record 0.421474469 0.36557571 0.38557571 0.411474469]
} -result {1.5,2.0,0.15,0.40,0.4215,0.3656,0.3856,0.4115,ok}

test row-none {a row keeps none for an end the map could not place} -body {
    read_map::row [record none 0.26 "" ""]
} -result {1.5,2.0,0.15,0.40,none,0.2600,,,ok}

test row-failed {a failed row leaves every figure empty and quotes its reason} -body {
    read_map::row [record "" "" "" "" {failed: at fs, 85 C, 1.08 V, ngspice: Error on line 12, "unknown model"}]
} -result {1.5,2.0,0.15,0.40,,,,,"failed: at fs, 85 C, 1.08 V, ngspice: Error on line 12, ""unknown model"""}

test row-columns {a row has one field for each column} -body {
    llength [csv::split [read_map::row [record "" "" "" "" {failed: a, b, c}]]]
} -result 9

# Windows

test found-open {a low end at or below the high end is a window} -body {
    list [read_map::found [record 0.42 0.36 0.38 0.41]] [read_map::found [record 0.40 0.38 0.40 0.39]] \
        [read_map::found [record 0.40 0.37 0.39 0.39]] [read_map::found [record "" "" "" "" failed]]
} -result {1 0 1 0}

test widest-order {the widest window is found whatever the order} -body {
    set narrow [dict merge [record 0.42 0.36 0.38 0.41] {access_w 0.8}]
    set wide [dict merge [record 0.46 0.33 0.35 0.45] {access_w 1.2}]
    list [dict get [read_map::widest [list $narrow $wide]] access_w] [dict get [read_map::widest [list $wide $narrow]] access_w]
} -result {1.2 1.2}

test widest-skips {a geometry without a window is never the widest} -body {
    set closed [dict merge [record 0.30 0.50 0.52 0.29] {access_w 0.4}]
    set open [dict merge [record 0.42 0.36 0.38 0.41] {access_w 1.5}]
    list [dict get [read_map::widest [list $closed $open]] access_w] [read_map::widest [list $closed]]
} -result {1.5 none}

test window-text {a record says its window or why it has none} -body {
    list [read_map::Window [record 0.42 0.36 0.38 0.41]] [read_map::Window [record 0.30 0.50 0.52 0.29]] \
        [read_map::Window [record none 0.26 "" ""]] [read_map::Window [record 0.42 none "" ""]] [read_map::Window [record "" "" "" "" {failed: at fs, 85 C, 1.08 V, no message}]]
} -result {{vread from 0.3800 V to 0.4100 V (30.0 mV wide)} {no window, the current needs 0.5200 V but the margin allows 0.2900 V} {no window, the read margin is below 80 mV at every level of the map} {no window, the read current is below 1 uA at every level where the cell holds} {no window, failed: at fs, 85 C, 1.08 V, no message}}

# Spans

test span-order {a span gives the least first, whatever the order} -body {
    list [read_map::span {3.0 1.5 2.25} %.2f] [read_map::span {1.5 3.0} %.2f] [read_map::span {3.0 1.5} %.2f]
} -result {{1.50 to 3.00} {1.50 to 3.00} {1.50 to 3.00}}

test span-empty {no values give none} -body {
    read_map::span {} %.1f
} -result none

finish
