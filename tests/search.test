# Search tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [bonsize::search::grid [case search grid_small.tcl]]

# Give a pass-1 record with some misses
proc record {id misses {tolerance ""} {idda 1e-10}} {
    return [dict create id $id access_w 1.0 access_l 3.0 latch_w 0.22 latch_l 0.4 vneg -0.03 \
        misses $misses tolerance_v $tolerance idda_a $idda hold_v 0.3 hold4_v 0.4]
}

# Give a simulated result with one figure
proc result {condition figure value {status ok}} {
    return [dict create condition $condition status $status figures [dict create $figure $value]]
}

# Grid files

test grid-small {a small grid reads with every key} -body {
    list [dict get $small access_w] [dict get $small vneg_low] [dict get $small survivors]
} -result {{0.6 1.0} -0.05 1}

test grid-missing-file {a missing grid file fails} -body {
    bonsize::search::grid [case search grid_none.tcl]
} -returnCodes error -match glob -result {*grid_none.tcl: no such grid file}

foreach {name file message} {
    garbled grid_garbled.tcl {*grid_garbled.tcl: line 5 is garbled (missing close-brace)}
    missing grid_missing.tcl {*missing key wl_fall}
    unknown grid_unknown.tcl {*unknown key rise_edge)}
    twice grid_twice.tcl {*line 18 is garbled (key vread_tolerance given twice)}
    negative grid_negative.tcl {*vread_step has '-0.05', not a positive number)}
    fraction grid_fraction.tcl {*survivors is '1.5', not a whole number)}
    floor grid_floor.tcl {*vneg_low -0.331 V is below the -0.33 V floor that the 1.65 V gate limit sets at 1.32 V)}
    range grid_range.tcl {*access_w 3.05 um is outside the range 0.15 to 3.0 um that bitcell4t can draw}
    long grid_long.tcl {*latch_l 0.81 um is outside the range 0.13 to 0.8 um that bitcell4t can draw}
    double grid_wide.tcl {*access_w reaches 1.55 um, but bitcell4t draws at most 3.0 um, less than twice that}
    two_levels grid_vread_two.tcl {*line 9 is garbled (vread_low is '0.35 0.40', not one level in V)}
    backward_map grid_vread_backward.tcl {*grid_vread_backward.tcl: no levels from 0.35 V to 0.30 V in steps of 0.05 V}
} {
    test grid-$name "a grid file that is $name fails" -body {
        bonsize::search::grid [case search $file]
    } -returnCodes error -match glob -result $message
}

test grid-at-floor {vneg_low at the -0.33 V floor reads} -body {
    dict get [bonsize::search::grid [case search grid_at_floor.tcl]] vneg_low
} -result -0.33

# Count limit

test count-small {the small grid counts geometries by levels of vneg by levels of vread by edges} -body {
    bonsize::search::count $small
} -result [expr {2 * 51 * 3 * 1}]

test limit-reached {a limit equal to the count passes} -body {
    bonsize::search::Limit $small 306
} -result 306

test limit-passed {a limit one short of the count fails} -body {
    bonsize::search::Limit $small 305
} -returnCodes error -result {search: the grid holds up to 306 candidates, over the limit of 305}

test limit-garbled {a limit that is not a whole number fails} -body {
    bonsize::search::Limit $small 2e2
} -returnCodes error -result {search: the count limit '2e2' is not a whole number of at least 1}

test coarse-levels {coarse levels run from 0 V to the lowest level} -body {
    bonsize::search::Coarse $small
} -result {0.0 -0.01 -0.02 -0.03 -0.04 -0.05}

test between-levels {fine levels lie strictly between two levels} -body {
    bonsize::search::Between -0.02 -0.025
} -result {-0.021 -0.022 -0.023 -0.024}

# Bisection on monotone tests

proc above {edge vneg} {
    return [expr {$vneg >= $edge}]
}

test bisect-middle {the last passing level is found} -body {
    bonsize::search::Bisect {0.0 -0.01 -0.02 -0.03 -0.04} {above -0.025}
} -result 2

test bisect-none {no passing level gives -1} -body {
    bonsize::search::Bisect {0.0 -0.01 -0.02} {above 0.01}
} -result -1

test bisect-all {all passing gives the last index} -body {
    bonsize::search::Bisect {0.0 -0.01 -0.02} {above -0.5}
} -result 2

# Ranking

test rank-fewer-misses {fewer misses rank first, in both orders} -body {
    set a [record a {hold 0.5}]
    set b [record b {hold 0.01 standby 0.01}]
    list [bonsize::search::Rank $a $b] [bonsize::search::Rank $b $a]
} -result {-1 1}

test rank-smaller-miss {a smaller miss ranks first, in both orders} -body {
    set a [record a {hold 0.02}]
    set b [record b {standby 0.01}]
    list [bonsize::search::Rank $a $b] [bonsize::search::Rank $b $a]
} -result {1 -1}

test rank-tolerance {more room for vneg ranks first, in both orders} -body {
    set a [record a {} 0.004]
    set b [record b {} 0.006]
    list [bonsize::search::Rank $a $b] [bonsize::search::Rank $b $a]
} -result {1 -1}

test rank-standby {less standby current breaks a tie, in both orders} -body {
    set a [record a {} 0.005 9e-11]
    set b [record b {} 0.005 8e-11]
    list [bonsize::search::Rank $a $b] [bonsize::search::Rank $b $a]
} -result {1 -1}

test rank-fall {the shorter fall breaks the last tie, in both orders} -body {
    set a [dict replace [record a {} 0.005 9e-11] wl_fall 8.0]
    set b [dict replace [record b {} 0.005 9e-11] wl_fall 4.0]
    list [bonsize::search::Rank $a $b] [bonsize::search::Rank $b $a]
} -result {1 -1}

test choose-middle {a geometry's level is the middle of its passing levels} -body {
    set records {}
    foreach vneg {-0.024 -0.030 -0.036} {
        lappend records [dict replace [record r$vneg {}] vneg $vneg]
    }
    set summary [dict create records $records low -0.036 high -0.024]
    set chosen [lindex [bonsize::search::choose [list $summary]] 0]
    list [dict get $chosen vneg] [format %.4f [dict get $chosen tolerance_v]]
} -result {-0.030 0.0060}

test choose-infeasible {without a passing level the least missing level is kept} -body {
    set records [list [dict replace [record a {hold 0.3}] vneg -0.02] [dict replace [record b {hold 0.1}] vneg -0.01] \
        [dict replace [record c {hold 0.2 standby 0.1}] vneg 0.0]]
    set summary [dict create records $records low "" high ""]
    set chosen [lindex [bonsize::search::choose [list $summary]] 0]
    list [dict get $chosen id] [dict get $chosen tolerance_v]
} -result {b {}}

# Worst and least picks

test worst-largest {the largest value is the worst, in both orders} -body {
    set a [result {sf 0 1.32} device_v 1.60]
    set b [result {ss 85 1.32} device_v 1.70]
    list [bonsize::search::Worst [list $a $b] device_v] [bonsize::search::Worst [list $b $a] device_v]
} -result {{1.70 {ss 85 1.32}} {1.70 {ss 85 1.32}}}

test worst-least {the least value is the worst with -least, in both orders} -body {
    set a [result {fs 0 1.08} read_mv 81]
    set b [result {fs 85 1.08} read_mv 120]
    list [bonsize::search::Worst [list $a $b] read_mv -least] [bonsize::search::Worst [list $b $a] read_mv -least]
} -result {{81 {fs 0 1.08}} {81 {fs 0 1.08}}}

test worst-failed-run {a failed run makes the figure missing} -body {
    set a [result {fs 0 1.08} read_mv 81]
    set b [result {fs 85 1.08} read_mv 120 error]
    bonsize::search::Worst [list $a $b] read_mv -least
} -result {missing {fs 85 1.08}}

test worst-lacking {a run without the figure makes it missing} -body {
    bonsize::search::Worst [list [result {ss 85 1.08} w1_ns 0.5]] w0_ns
} -result {missing {ss 85 1.08}}

test check-past-max {a write just past 1 ns is a miss} -body {
    set candidate [dict create misses {}]
    bonsize::search::Check candidate w0_ns 1.001 {ss 85 1.08} 1.0 max
    format %.4f [dict get $candidate misses w0_ns]
} -result 0.0010

test check-at-max {a write of 1 ns is no miss} -body {
    set candidate [dict create misses {}]
    bonsize::search::Check candidate w0_ns 1.0 {ss 85 1.08} 1.0 max
    dict size [dict get $candidate misses]
} -result 0

test check-past-min {a read margin just under 80 mV is a miss} -body {
    set candidate [dict create misses {}]
    bonsize::search::Check candidate read_mv 79.9 {fs 0 1.08} 80 min
    dict exists $candidate misses read_mv
} -result 1

test samples-sum {samples give their failures, mean and standard deviation} -body {
    set runs [list [result {sf 0 1.32} stored0_v 0.4] [result {sf 0 1.32} stored0_v 0.5] \
        [result {sf 0 1.32} stored0_v 0.61] [result {sf 0 1.32} stored0_v 0.2 error]]
    set sum [bonsize::search::Samples $runs stored0_v 0.6 max]
    list [dict get $sum failing] [dict get $sum count] [format %.4f [dict get $sum mean]] [format %.4f [dict get $sum sd]]
} -result {2 3 0.5033 0.1050}

test hold-test-over {a stored-0 node just past 0.6 V fails hold, and lost fails} -body {
    list [bonsize::search::Over 0.6001] [bonsize::search::Over 0.6] [bonsize::search::Over lost] [bonsize::search::Over ""]
} -result {1 0 1 0}

test meets-standby {a ratio just past 0.5 at one supply misses standby} -body {
    list [bonsize::search::Meets {0.49 0.5 0.45}] [bonsize::search::Meets {0.49 0.5001 0.45}] \
        [bonsize::search::Meets {0.4 lost 0.4}] [bonsize::search::Meets {}]
} -result {1 0 0 0}

# Decks of the simulated passes

set sizes [dict create vneg -0.03 access_w 1.0 access_l 3.0 latch_w 0.22 latch_l 0.40 vread 0.40 vread_tolerance 0.010 \
    read_edge 2.0 write_rise 1.0 wl_fall 6.0]

test netlist-shifts {shifts go in series with the gates, weakening for a positive value} -body {
    set text [bonsize::search::Netlist $sizes {access0 0.01 access1 -0.02 latch0 0.03 latch1 -0.04}]
    lmap line [split $text \n] {expr {[regexp {^(v|x)} $line] ? $line : [continue]}}
} -result {{vaccess0 wl g_access0 0.01} {xna bl g_access0 q vss sg13_lv_nmos w=1.0u l=3.0u} {vaccess1 wl g_access1 -0.02} {xnb blb g_access1 qb vss sg13_lv_nmos w=1.0u l=3.0u} {vlatch0 g_latch0 qb 0.03} {xpa q g_latch0 vdda vdda sg13_lv_pmos w=0.22u l=0.40u} {vlatch1 g_latch1 q -0.04} {xpb qb g_latch1 vdda vdda sg13_lv_pmos w=0.22u l=0.40u}}

test netlist-drawn {device parameters go on every device line} -body {
    set text [bonsize::search::Netlist $sizes {} {pre_layout=0 rfmode=1}]
    llength [regexp -all -inline {pre_layout=0 rfmode=1} $text]
} -result 4

test deck-header {a deck carries the corner, temperature and supply after its title} -body {
    set lines [split [bonsize::search::Deck hold $sizes {sf 0 1.32}] \n]
    list [string match hold:* [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] [lsearch -exact $lines {.param vdd=1.32}] \
        [expr {[lsearch -glob $lines {*-0.03}] > 0}]
} -result {1 {.lib cornerMOSlv.lib mos_sf} {.temp 0} 4 1}

test deck-sample {a seed takes the kit's mismatch section} -body {
    set lines [split [bonsize::search::Deck hold $sizes {ss 85 1.08} -seed 7] \n]
    list [lindex $lines 1] [lsearch -exact $lines {.option seed=7}]
} -result {{.lib cornerMOSlv.lib mos_ss_mismatch} 4}

test deck-nqs {rfmode=1 goes on every device of the cell} -body {
    set text [bonsize::search::Deck snm $sizes {fs 0 1.08} -rfmode 1]
    set devices [regexp -all -line -inline {^x\S*\s.*sg13_lv_[np]mos.*$} $text]
    list [expr {[llength $devices] == 4}] [llength [lmap line $devices {expr {[string match *rfmode=1* $line] ? [continue] : $line}}]]
} -result {1 0}

# Results and the parameter file

proc candidate {id} {
    global sizes
    return [dict merge $sizes [dict create id $id rank 1 verdict fails decided simulation misses {device_v 0.02} \
        hold_v 0.41 hold_at {sf 0 1.32} ratios {0.41 0.42 0.43} idda_a 8.5e-11 read_mv 154 device_v 1.68 note {a, "quoted" note}]]
}

test results-roundtrip {results read back with their figures} -setup {
    set path [file join [temporaryDirectory] search.csv]
} -body {
    bonsize::search::results $path [list [candidate s00001]] {} [list [candidate c00001]]
    set records [bonsize::search::records $path]
    list [llength $records] [dict get [lindex $records 0] pass] [dict get [lindex $records 0] vread] \
        [dict get [lindex $records 1] vread] [dict get [lindex $records 1] misses] [dict get [lindex $records 1] note] \
        [dict get [lindex $records 1] idda_pa] [dict get [lindex $records 1] ratio_1.32]
} -cleanup {
    file delete $path
} -result {2 1 any 0.4 device_v:0.02 {a, "quoted" note} 85 0.43}

test results-missing {a missing results file fails} -body {
    bonsize::search::records [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {*none.csv: no such results file (run 'bonsize search')}

test results-header {a file with another header fails} -body {
    bonsize::search::records [case search results_header.csv]
} -returnCodes error -match glob -result {*the header is not that of search results}

test results-short {a line with too few fields fails} -body {
    bonsize::search::records [case search results_short.csv]
} -returnCodes error -match glob -result {*line 3 has 5 fields, expected *}

test results-word {a word for a size fails} -body {
    bonsize::search::records [case search results_word.csv]
} -returnCodes error -match glob -result {*line 2 has access_l 'long', not a number}

test sizes-written {the chosen point reads back and bitcell4t can draw it} -setup {
    set path [file join [temporaryDirectory] sizes.tcl]
} -body {
    bonsize::search::Write $path [candidate c00007] {tclsh bin/bonsize search --limit 300000}
    set handle [open $path r]
    set head [lrange [split [read $handle] \n] 0 2]
    close $handle
    set read [bonsize::params::load bitcell4t $path]
    list $head [dict get $read access_w] [dict get $read wl_fall] [dict get $read vneg]
} -cleanup {
    file delete $path
} -result {{{# bitcell4t sizes, word-line levels and read rail} {# Generated by the search of bonsize; rerun it rather than editing this file:} {#   tclsh bin/bonsize search --limit 300000}} 1.0 6.0 -0.03}

# Verdict labels

test verdict-chosen {the winner is chosen even with misses} -body {
    dict get [bonsize::search::Verdict [dict create misses {device_v 0.02}] chosen] verdict
} -result chosen

test verdict-order {a miss outranks going on, and going on outranks being ranked out} -body {
    list [dict get [bonsize::search::Verdict [dict create misses {read_mv 0.1}] confirmed] verdict] \
        [dict get [bonsize::search::Verdict [dict create misses {}] confirmed] verdict] \
        [dict get [bonsize::search::Verdict [dict create misses {}] ""] verdict] \
        [dict get [bonsize::search::Verdict [dict create misses {}] ""] decided]
} -result {fails confirmed ranked_out solver}

test verdict-kept {a record that has a verdict keeps it} -body {
    dict get [bonsize::search::Verdict [dict create misses {} verdict fails] chosen] verdict
} -result fails
finish
