# Search tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [bonsize::search::grid [case search grid_small.tcl]]

# Give a pass-1 record with some misses
proc record {id misses {tolerance ""} {idda 1e-10} {area 20.0}} {
    return [dict create id $id access_w 1.0 access_l 3.0 access_fingers 1 latch_w 0.22 latch_l 0.4 vneg -0.03 \
        misses $misses tolerance_v $tolerance idda_a $idda hold_v 0.3 hold4_v 0.4 area_um2 $area]
}

# Give the ids of records in order
proc ids {records} {
    return [lmap record $records {dict get $record id}]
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
    twice grid_twice.tcl {*line 22 is garbled (key vread_tolerance given twice)}
    negative grid_negative.tcl {*vread_step has '-0.05', not a positive number)}
    fraction grid_fraction.tcl {*survivors is '1.5', not a whole number)}
    floor grid_floor.tcl {*vneg_low -0.331 V is below the -0.33 V floor that the 1.65 V gate limit sets at 1.32 V)}
    range grid_range.tcl {*access_w 6.05 um is outside the range 0.15 to 6.0 um that bitcell4t can draw}
    long grid_long.tcl {*latch_l 2.05 um is outside the range 0.13 to 2.0 um that bitcell4t can draw}
    double grid_wide.tcl {*access_w reaches 3.05 um, but bitcell4t draws at most 6.0 um, less than twice that}
    two_levels grid_vread_two.tcl {*line 10 is garbled (vread_low is '0.35 0.40', not one level in V)}
    backward_map grid_vread_backward.tcl {*grid_vread_backward.tcl: no levels from 0.35 V to 0.30 V in steps of 0.05 V}
} {
    test grid-$name "a grid file that is $name fails" -body {
        bonsize::search::grid [case search $file]
    } -returnCodes error -match glob -result $message
}

# Write a copy of the small grid with one key's line replaced
proc variant {name key line} {
    set handle [open [case search grid_small.tcl] r]
    set text [read $handle]
    close $handle
    set path [file join [tcltest::temporaryDirectory] grid_variant_$name.tcl]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line "^grid $key .*\$" $text $line]
    close $handle
    return $path
}

foreach {name key line message} {
    coarse-off-grid coarse {grid coarse {access_w {0.6 0.8}}} {*coarse access_w 0.8 is not one of the grid's values of access_w}
    coarse-unknown coarse {grid coarse {wl_fall {6.0}}} {*coarse names wl_fall, not one of access_w, access_l, latch_w and latch_l)}
    coarse-garbled coarse {grid coarse {access_w}} {*coarse is 'access_w', not a list of KEY {VALUES})}
    coarse-word coarse {grid coarse {access_w {wide}}} {*coarse access_w has 'wide', not a positive number)}
    fingers-three access_fingers {grid access_fingers {1 3}} {*access_fingers has '3', not 1 or 2)}
    rounds-fraction rounds {grid rounds {1.5}} {*rounds is '1.5', not a whole number)}
} {
    test grid-$name "a grid whose $key line is $name fails" -body {
        bonsize::search::grid [variant $name $key $line]
    } -cleanup {
        file delete [file join [tcltest::temporaryDirectory] grid_variant_$name.tcl]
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
} -returnCodes error -result {search: the coarse stage holds 306 candidates, over the limit of 305}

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

test order-area {the smaller cell ranks first whatever its standby current, in both orders} -body {
    set a [record a {} 0.012 9e-11 10.0]
    set b [record b {} 0.012 2e-11 12.0]
    list [ids [bonsize::search::Order [list $a $b]]] [ids [bonsize::search::Order [list $b $a]]]
} -result {{a b} {a b}}

test order-band {within 5% of the least area the lesser standby current ranks first, in both orders} -body {
    set a [record a {} 0.012 9e-11 10.0]
    set b [record b {} 0.012 8e-11 10.49]
    list [ids [bonsize::search::Order [list $a $b]]] [ids [bonsize::search::Order [list $b $a]]]
} -result {{b a} {b a}}

test order-band-past {an area just past 5% of the least loses to it despite less standby, in both orders} -body {
    set a [record a {} 0.012 9e-11 10.0]
    set b [record b {} 0.012 8e-11 10.51]
    list [ids [bonsize::search::Order [list $a $b]]] [ids [bonsize::search::Order [list $b $a]]]
} -result {{a b} {a b}}

test order-band-moves {the band follows the least area left, so a chain of close areas keeps its order} -body {
    set a [record a {} 0.012 9e-11 10.0]
    set b [record b {} 0.012 8e-11 10.4]
    set c [record c {} 0.012 1e-11 10.8]
    ids [bonsize::search::Order [list $c $a $b]]
} -result {b a c}

test order-misses-last {a cell that misses a row ranks after a larger one that misses none, in both orders} -body {
    set a [record a {hold 0.01} "" 1e-11 5.0]
    set b [record b {} 0.012 9e-11 30.0]
    list [ids [bonsize::search::Order [list $a $b]]] [ids [bonsize::search::Order [list $b $a]]]
} -result {{b a} {b a}}

test order-fall {the shorter fall breaks a tie of area and standby, in both orders} -body {
    set a [dict replace [record a {} 0.012 9e-11] wl_fall 8.0]
    set b [dict replace [record b {} 0.012 9e-11] wl_fall 4.0]
    list [ids [bonsize::search::Order [list $a $b]]] [ids [bonsize::search::Order [list $b $a]]]
} -result {{b a} {b a}}

proc window {id low high} {
    set records {}
    for {set level $high} {$level >= $low - 1e-9} {set level [expr {round(1000 * ($level - 0.001)) / 1000.0}]} {
        lappend records [dict replace [record $id {}] vneg $level]
    }
    return [dict create records $records low $low high $high]
}

test choose-window-narrow {a window of 9 mV on one side is a miss and ranks after a wider one, in both orders} -body {
    set narrow [window a -0.048 -0.030]
    set wide [window b -0.050 -0.030]
    set first [bonsize::search::choose [list $narrow $wide]]
    set second [bonsize::search::choose [list $wide $narrow]]
    list [ids $first] [ids $second] [dict keys [dict get [lindex $first 1] misses]] \
        [format %.1f [expr {1e3 * [dict get [lindex $first 1] tolerance_v]}]]
} -result {{b a} {b a} vneg_window 9.0}

test choose-window-ten {a window of 10 mV each side is no miss} -body {
    dict get [lindex [bonsize::search::choose [list [window a -0.050 -0.030]]] 0] misses
} -result {}

test order-all-fail {a grid whose every geometry misses still ranks the least missing first and says why} -body {
    set a [record a {hold_access 0.20}]
    set b [record b {hold_access 0.05 standby 0.01}]
    set c [record c {hold_access 0.02}]
    set ordered [bonsize::search::Order [list $a $b $c]]
    list [ids $ordered] [bonsize::search::Say [lindex $ordered 0]]
} -result {{c a b} {{no candidate meets every row; access 1/3 latch 0.22/0.4 at vneg -0.03 V misses the fewest by the least} {misses hold_access (2.0% past its limit)}}}

# Edges of the grid

test bounds-low {a choice at the least value of a size is on its low edge} -body {
    bonsize::search::Bounds [dict create access_w 0.6 access_l 3.0 latch_w 0.22 latch_l 0.40 vneg -0.03] \
        [dict merge $small {access_w {0.6 1.0} latch_l {0.40 0.60}}]
} -result {{access_w low 0.6} {latch_l low 0.40}}

test bounds-high {a choice at the greatest value of a size is on its high edge} -body {
    bonsize::search::Bounds [dict create access_w 1.0 access_l 3.0 latch_w 0.22 latch_l 0.60 vneg -0.03] \
        [dict merge $small {access_w {0.6 1.0} latch_l {0.40 0.60}}]
} -result {{access_w high 1.0} {latch_l high 0.60}}

test bounds-inside {a choice inside every list sits on no edge} -body {
    bonsize::search::Bounds [dict create access_w 0.8 access_l 3.0 latch_w 0.22 latch_l 0.50 vneg -0.03 vread 0.40 wl_fall 6.0] \
        [dict merge $small {access_w {0.6 0.8 1.0} latch_l {0.40 0.50 0.60} wl_fall {4.0 6.0 8.0}}]
} -result {}

test bounds-levels {vneg at its floor and vread at the top of the map are edges} -body {
    bonsize::search::Bounds [dict create access_w 0.8 access_l 3.0 latch_w 0.22 latch_l 0.50 vneg -0.05 vread 0.40 \
        vread_high_at {top of the map}] [dict merge $small {access_w {0.6 0.8 1.0} latch_l {0.40 0.50 0.60}}]
} -result {{vneg low -0.05} {vread high 0.40}}

# Stages

test neighbours-around {the fine stage takes the grid's values between the seed's coarse neighbours} -body {
    set grid [dict merge $small {access_w {0.3 0.45 0.6 0.8 1.0 1.2 1.5} access_l {0.5 0.75 1.0 1.5 2.0}
        latch_w {0.15 0.22 0.30} latch_l {0.13 0.25 0.40} access_fingers {1}
        coarse {access_w {0.3 0.6 1.0 1.5} access_l {0.5 1.0 2.0} latch_w {0.15 0.30} latch_l {0.13 0.40}}}]
    set seed [dict create access_w 1.0 access_l 0.5 access_fingers 1 latch_w 0.30 latch_l 0.13]
    set found [bonsize::search::Neighbours [list $seed] $grid]
    list [llength $found] [lsort -real -unique [lmap g $found {dict get $g access_w}]] \
        [lsort -real -unique [lmap g $found {dict get $g access_l}]] [lsort -real -unique [lmap g $found {dict get $g latch_w}]] \
        [lsort -real -unique [lmap g $found {dict get $g latch_l}]]
} -result {24 {0.8 1.0 1.2} {0.5 0.75} {0.22 0.30} {0.13 0.25}}

test access-one-finger {one finger keeps the plain table name and no ng} -body {
    set device [bonsize::leakage::access 1.0 0.5 1 {pre_layout=0}]
    list [dict get $device name] [dict get $device params]
} -result {nmos_1_0.5 pre_layout=0}

test access-two-fingers {two fingers name their table and pass ng to the kit's device} -body {
    set device [bonsize::leakage::access 2.0 0.5 2 {pre_layout=0}]
    list [dict get $device name] [dict get $device w] [dict get $device params]
} -result {nmos_2_0.5_f2 2.0 {pre_layout=0 ng=2}}

test access-no-fingers {a finger count that is not a whole number of at least 1 fails} -body {
    list [catch {bonsize::leakage::access 1.0 0.5 0} a] $a [catch {bonsize::leakage::access 1.0 0.5 two} b] $b
} -result {1 {access fingers '0' is not a whole number of at least 1} 1 {access fingers 'two' is not a whole number of at least 1}}

test devices-shared {geometries that share devices characterise each once, folded ones apart} -body {
    set one [dict create access_w 2.0 access_l 0.5 access_fingers 1 latch_w 0.15 latch_l 1.0]
    set two [dict replace $one access_fingers 2]
    set three [dict replace $one latch_l 0.4]
    lmap device [bonsize::search::devices [list $one $two $three]] {dict get $device name}
} -result {nmos_2_0.5 nmos_2_0.5_f2 pmos_0.15_0.4 pmos_0.15_1}

test folds-smaller {two fingers are kept where they draw the smaller cell and dropped where not} -body {
    set wide [dict create access_w 3.0 access_l 0.5 access_fingers 2 latch_w 0.15 latch_l 1.0]
    set narrow [dict create access_w 0.6 access_l 3.0 access_fingers 2 latch_w 0.15 latch_l 0.40]
    list [bonsize::search::Folds $wide] [bonsize::search::Folds $narrow] \
        [expr {[bonsize::search::Area $wide] < [bonsize::search::Area [dict replace $wide access_fingers 1]]}] \
        [expr {[bonsize::search::Area $narrow] > [bonsize::search::Area [dict replace $narrow access_fingers 1]]}]
} -result {1 0 1 1}

test folds-undrawable {two fingers under 0.15 um or off the 5 nm grid are dropped} -body {
    set base [dict create access_l 0.5 access_fingers 2 latch_w 0.15 latch_l 0.13]
    list [bonsize::search::Folds [dict merge $base {access_w 0.29}]] [bonsize::search::Folds [dict merge $base {access_w 0.305}]] \
        [bonsize::search::Folds [dict merge $base {access_w 0.3 access_fingers 1}]]
} -result {0 0 1}

test tables-uncharacterised {a device that no stage characterised fails} -setup {
    set folder [file join [tcltest::temporaryDirectory] stage_tables]
    file mkdir $folder
    set handle [open [file join $folder devices.txt] w]
    puts $handle [bonsize::leakage::device nmos 1.0 0.5 {} {pre_layout=0}]
    close $handle
} -body {
    bonsize::search::Tables [list $folder] [list [dict create access_w 2.0 access_l 0.5 access_fingers 1 latch_w 0.15 latch_l 0.13]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {search: no stage characterised device nmos_2_0.5}

# Plot of the front

proc plot {name {interpreter ""}} {
    if {$interpreter eq ""} {
        set interpreter [python]
    }
    set out [file join [tcltest::temporaryDirectory] front_$name.png]
    file delete $out
    set failed [catch {exec $interpreter [file join $::root doc front.py] --search [case search front_$name.csv] --out $out 2>@1} text]
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
    return [list $failed [lindex $lines end] [file exists $out]]
}

test front-plot {the plot takes the geometries that meet every row and draws the two on the front} -body {
    plot good
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] front_good.png]
} -match glob -result {0 {front: 2 geometries on the front, written to *front_good.png} 1}

test front-plot-garbled {a standby current that is not a number fails naming its line} -body {
    plot garbled
} -result {1 {front: line 3 has idda_pa 'sixty', not a number} 0}

test front-plot-unchosen {results without a chosen candidate fail} -body {
    lrange [plot unchosen] 0 0
} -result 1

test front-plot-missing {a missing results file fails} -body {
    lrange [plot none] 0 0
} -result 1

test front-plot-no-matplotlib {a Python without matplotlib fails and names the module} -body {
    plot good [case search python_no_matplotlib]
} -result {1 {ModuleNotFoundError: No module named 'matplotlib'} 0}

test distinct-geometries {pass 3 takes the best candidate of each geometry} -body {
    set a [dict replace [record a {}] wl_fall 4.0]
    set b [dict replace [record b {}] wl_fall 6.0]
    set c [dict replace [record c {}] access_w 1.2]
    set d [dict replace [record d {}] latch_l 0.6]
    ids [bonsize::search::Distinct [list $a $b $c $d] 3]
} -result {a c d}

test front-dominated {a larger cell with more standby current leaves the front, in both orders} -body {
    set a [record a {} 0.012 9e-11 10.0]
    set b [record b {} 0.012 5e-11 12.0]
    set c [record c {} 0.012 7e-11 14.0]
    set d [record d {hold 0.1} 0.012 1e-11 8.0]
    list [ids [bonsize::search::front [list $a $b $c $d]]] [ids [bonsize::search::front [list $d $c $b $a]]]
} -result {{a b} {a b}}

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

set sizes [dict create vneg -0.03 access_w 1.0 access_l 3.0 access_fingers 1 latch_w 0.22 latch_l 0.40 vread 0.40 vread_tolerance 0.010 \
    read_edge 2.0 write_rise 1.0 wl_fall 6.0]

test netlist-shifts {shifts go in series with the gates, weakening for a positive value} -body {
    set text [bonsize::search::Netlist $sizes {access0 0.01 access1 -0.02 latch0 0.03 latch1 -0.04}]
    lmap line [split $text \n] {expr {[regexp {^(v|x)} $line] ? $line : [continue]}}
} -result {{vaccess0 wl g_access0 0.01} {xna bl g_access0 q vss sg13_lv_nmos w=1.0u l=3.0u ng=1} {vaccess1 wl g_access1 -0.02} {xnb blb g_access1 qb vss sg13_lv_nmos w=1.0u l=3.0u ng=1} {vlatch0 g_latch0 qb 0.03} {xpa q g_latch0 vdda vdda sg13_lv_pmos w=0.22u l=0.40u} {vlatch1 g_latch1 q -0.04} {xpb qb g_latch1 vdda vdda sg13_lv_pmos w=0.22u l=0.40u}}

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
