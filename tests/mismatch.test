# Threshold mismatch tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set radius 4.0

# Give a linear figure a.z
proc linear {slopes point} {
    set sum 0.0
    foreach slope $slopes value $point {
        set sum [expr {$sum + $slope * $value}]
    }
    return $sum
}

# Give a quadratic figure a.z + z'Bz with B diagonal
proc quadratic {slopes curvatures point} {
    set sum 0.0
    foreach slope $slopes curvature $curvatures value $point {
        set sum [expr {$sum + $slope * $value + $curvature * $value * $value}]
    }
    return $sum
}

# Give the highest point of a quadratic figure on the sphere and its value.
#
# Where the gradient a + 2Bz is parallel to z, z_i = a_i / (2 (m - B_i)) for
# a multiplier m. The highest point has m above every B_i, and there |z|
# falls as m rises, so m is bisected until |z| meets the radius.
proc lagrange {slopes curvatures radius} {
    set low [tcl::mathfunc::max {*}$curvatures]
    set high [expr {$low + 1.0}]
    while {[Length [Stationary $slopes $curvatures $high]] > $radius} {
        set high [expr {$low + 2 * ($high - $low)}]
    }
    for {set round 0} {$round < 200} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[Length [Stationary $slopes $curvatures $middle]] > $radius} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set point [Stationary $slopes $curvatures $high]
    return [list $point [quadratic $slopes $curvatures $point]]
}

proc Stationary {slopes curvatures multiplier} {
    return [lmap slope $slopes curvature $curvatures {expr {$slope / (2 * ($multiplier - $curvature))}}]
}

proc Length {point} {
    set sum 0.0
    foreach value $point {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc Distance {a b} {
    return [Length [lmap x $a y $b {expr {$x - $y}}]]
}

# Check a search's answer against the expected point and value, within 1% of
# the value and 1% of the radius, and on the sphere
proc check {name found point value} {
    global radius
    set misses {}
    set distance [Distance [dict get $found point] $point]
    puts [format "mismatch: %s, value %.6g against %.6g, %.4f from the expected point, %d evaluations" \
        $name [dict get $found value] $value $distance [dict get $found evaluations]]
    if {abs([dict get $found value] - $value) > 0.01 * abs($value)} {
        lappend misses [format "value %.6g, expected %.6g" [dict get $found value] $value]
    }
    if {$distance > 0.01 * $radius} {
        lappend misses "point {[dict get $found point]}, expected {$point}"
    }
    if {abs([Length [dict get $found point]] - $radius) > 1e-9} {
        lappend misses "point {[dict get $found point]} lies off the sphere"
    }
    if {[dict get $found lost] != 0} {
        lappend misses "the search calls a held point lost"
    }
    return $misses
}

# Count the figure's evaluations
proc counted {command point} {
    incr ::calls
    return [{*}$command $point]
}

# Evaluate a figure at a list of points, noting the size of each call
proc batched {command points} {
    lappend ::sizes [llength $points]
    return [lmap point $points {{*}$command $point}]
}

# Give a figure that is lost where one coordinate passes a level
proc beyond {axis sign level command point} {
    if {$sign * [lindex $point $axis] > $level} {
        return lost
    }
    return [{*}$command $point]
}

# Spread coefficients

test mismatch-spread-kit {the kit's library gives 0.0039 for the nMOS and 0.0022 for the pMOS} -body {
    set found [list [bonsize::mismatch::spread sg13_lv_nmos] [bonsize::mismatch::spread sg13_lv_pmos]]
    puts "mismatch: kit spread nmos [lindex $found 0] V um, pmos [lindex $found 1] V um"
    lappend found [expr {[bonsize::mismatch::spread nmos] == [lindex $found 0]}]
} -result {0.0039 0.0022 1}

test mismatch-spread-folder {a library in a given folder is read in place of the kit's} -body {
    list [bonsize::mismatch::spread sg13_lv_nmos [case mismatch good]] [bonsize::mismatch::spread sg13_lv_pmos [case mismatch good]]
} -result {0.0041 0.0025}

test mismatch-spread-missing-line {a library with no nMOS line fails for the nMOS only} -body {
    set pmos [bonsize::mismatch::spread sg13_lv_pmos [case mismatch missing]]
    list $pmos [catch {bonsize::mismatch::spread sg13_lv_nmos [case mismatch missing]} message] $message
} -match glob -result {0.0022 1 {*: no line sets sg13g2_lv_nmos_delvto_mm}}

test mismatch-spread-garbled {a garbled pMOS value fails for the pMOS only} -body {
    set nmos [bonsize::mismatch::spread sg13_lv_nmos [case mismatch garbled]]
    list $nmos [catch {bonsize::mismatch::spread sg13_lv_pmos [case mismatch garbled]} message] $message
} -match glob -result {0.0039 1 {*: line 7 does not set sg13g2_lv_pmos_delvto_mm to a positive number: *0.00z2}}

test mismatch-spread-twice {a coefficient set twice fails} -body {
    bonsize::mismatch::spread sg13_lv_nmos [case mismatch twice]
} -returnCodes error -match glob -result {*: sg13g2_lv_nmos_delvto_mm is set twice, on lines 2 and 11}

test mismatch-spread-no-file {a folder without the library fails} -body {
    bonsize::mismatch::spread sg13_lv_nmos [case mismatch]
} -returnCodes error -match glob -result {*sg13g2_moslv_mismatch.lib: the mismatch library is missing}

test mismatch-spread-type {an unknown device type fails} -body {
    bonsize::mismatch::spread sg13_hv_nmos
} -returnCodes error -result {device type 'sg13_hv_nmos' is neither sg13_lv_nmos nor sg13_lv_pmos}

# Sigmas

test mismatch-sigmas {sigmas of a 0.30 um by 2.50 um access nMOS and a 0.15 um by 0.13 um latch pMOS} -body {
    set sizes {access0 {sg13_lv_nmos 0.30 2.50} access1 {sg13_lv_nmos 0.30 2.50}
        latch0 {sg13_lv_pmos 0.15 0.13} latch1 {sg13_lv_pmos 0.15 0.13}}
    set found [dict map {role sigma} [bonsize::mismatch::sigmas $sizes] {format %.2f [expr {1e3 * $sigma}]}]
    puts "mismatch: sigmas in mV $found"
    return $found
} -result {access0 4.50 access1 4.50 latch0 15.75 latch1 15.75}

test mismatch-sigmas-unequal {unequal sizes give each role its own sigma, in both orders} -body {
    set found {}
    foreach sizes {
        {access0 {nmos 0.30 2.50} access1 {nmos 0.30 0.75} latch0 {pmos 0.15 0.13} latch1 {pmos 0.60 0.13}}
        {access0 {nmos 0.30 0.75} access1 {nmos 0.30 2.50} latch0 {pmos 0.60 0.13} latch1 {pmos 0.15 0.13}}
    } {
        lappend found [dict values [dict map {role sigma} [bonsize::mismatch::sigmas $sizes] {format %.2f [expr {1e3 * $sigma}]}]]
    }
    return $found
} -result {{4.50 8.22 15.75 7.88} {8.22 4.50 7.88 15.75}}

test mismatch-sigmas-missing-role {sizes without latch1 fail} -body {
    bonsize::mismatch::sigmas {access0 {nmos 0.3 2.5} access1 {nmos 0.3 2.5} latch0 {pmos 0.15 0.13}}
} -returnCodes error -result {the cell sizes name no device for latch1}

test mismatch-sigmas-garbled {a size that is not a positive number fails} -body {
    bonsize::mismatch::sigmas {access0 {nmos 0.3 2.5} access1 {nmos 0.3 -2.5} latch0 {pmos 0.15 0.13} latch1 {pmos 0.15 0.13}}
} -returnCodes error -result {length of access1 is '-2.5', not a positive number of um}

# Shifts

test mismatch-shifts {normalised shifts map to volts role by role} -body {
    set sigmas {access0 0.0045 access1 0.0045 latch0 0.01575 latch1 0.01575}
    set found [bonsize::mismatch::shifts {access0 access1 latch0 latch1} $sigmas {2 0 -1 0.5}]
    dict map {role shift} $found {format %.5f $shift}
} -result {access0 0.00900 access1 0.00000 latch0 -0.01575 latch1 0.00788}

test mismatch-shifts-length {a point of the wrong length fails} -body {
    bonsize::mismatch::shifts {access0 latch0} {access0 0.0045 latch0 0.01575} {1 2 3}
} -returnCodes error -result {3 normalised shifts for 2 roles}

# Closed forms
#
# A linear figure a.z is highest at radius a/|a|, where it is radius |a|. A
# quadratic one with B diagonal is highest where the Lagrange condition holds
# (see lagrange). Its curvature moves the highest point well away from the
# first-order point, so a search that stops there misses by more than 1%.

test mismatch-linear {a linear figure is highest along its slope} -body {
    set slopes {0.03 0.01 -0.02 0.005}
    set length [Length $slopes]
    set point [lmap slope $slopes {expr {$radius * $slope / $length}}]
    check linear [bonsize::mismatch::worst [list linear $slopes] $radius] $point [expr {$radius * $length}]
} -result {}

test mismatch-quadratic {a curved figure is found past its first-order point} -body {
    set slopes {0.03 0.01 -0.02 0.005}
    set curvatures {0.002 0.01 -0.003 0.0}
    lassign [lagrange $slopes $curvatures $radius] point value
    set found [bonsize::mismatch::worst [list quadratic $slopes $curvatures] $radius]
    set first [dict get $found first value]
    puts [format "mismatch: quadratic first-order point %.6g, %.1f%% short" $first [expr {100 * ($value - $first) / $value}]]
    set misses [check quadratic $found $point $value]
    if {$value - $first < 0.05 * $value} {
        lappend misses "the first-order point is too close to the answer to tell a climb from none"
    }
    return $misses
} -result {}

test mismatch-saddle {a first-order point at a saddle climbs off it} -body {
    # The slope points along the first axis, where the sphere crosses a
    # saddle. No slope lies along the second axis, so the multiplier sits at
    # its curvature, the first coordinate is 0.01 / (2 * 0.02) and the rest of
    # the radius lies along the second axis at either end.
    set slopes {0.01 0 0 0}
    set curvatures {0 0.02 0 0}
    set first 0.25
    set second [expr {sqrt($radius * $radius - $first * $first)}]
    set found [bonsize::mismatch::worst [list quadratic $slopes $curvatures] $radius]
    if {[lindex [dict get $found point] 1] < 0} {
        set second [expr {-$second}]
    }
    set point [list $first $second 0 0]
    check saddle $found $point [quadratic $slopes $curvatures $point]
} -result {}

# Two peaks
#
# The figure rises along the first axis to a peak of about 1 at its end, and
# a broad bump of height 2 centred at radius (0, 0.6, 0.8, 0) makes a higher
# peak that the slope at nominal does not point at. Both peaks lie on the
# great circle through the first axis and the bump's centre, so a fine scan
# of that circle gives the answer.

proc peaks {point} {
    set distance [Distance $point {0.0 2.4 3.2 0.0}]
    return [expr {[lindex $point 0] / 4.0 + 2.0 * exp(-$distance * $distance / 4.5)}]
}

test mismatch-peaks {a lower peak along the slope does not hide a higher one} -body {
    set best {}
    for {set step 0} {$step <= 200000} {incr step} {
        set angle [expr {acos(-1) * $step / 200000}]
        set point [list [expr {$radius * cos($angle)}] [expr {0.6 * $radius * sin($angle)}] \
            [expr {0.8 * $radius * sin($angle)}] 0.0]
        set value [peaks $point]
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $point $value]
        }
    }
    set found [bonsize::mismatch::worst peaks $radius]
    puts [format "mismatch: two peaks, first-order point %.4f" [dict get $found first value]]
    check "two peaks" $found {*}$best
} -result {}

test mismatch-slopes-orders {unequal slopes, in both orders} -body {
    set found {}
    foreach slopes {{0.03 0.01 0 0} {0.01 0.03 0 0}} {
        set length [Length $slopes]
        set point [lmap slope $slopes {expr {$radius * $slope / $length}}]
        set result [bonsize::mismatch::worst [list linear $slopes] $radius]
        lappend found [check "linear {$slopes}" $result $point [expr {$radius * $length}]]
        set values [lmap value [dict get $result point] {expr {abs($value)}}]
        lappend found [lsearch -exact $values [tcl::mathfunc::max {*}$values]]
    }
    return $found
} -result {{} 0 {} 1}

test mismatch-curvatures-orders {unequal curvatures put the highest point on the other axis when swapped} -body {
    set found {}
    foreach curvatures {{0.02 0.01 0 0} {0.01 0.02 0 0}} {
        set slopes {0.002 0.002 0 0}
        lassign [lagrange $slopes $curvatures $radius] point value
        set result [bonsize::mismatch::worst [list quadratic $slopes $curvatures] $radius]
        lappend found [check "quadratic {$curvatures}" $result $point $value]
        set values [lmap value [dict get $result point] {expr {abs($value)}}]
        lappend found [lsearch -exact $values [tcl::mathfunc::max {*}$values]]
    }
    return $found
} -result {{} 0 {} 1}

test mismatch-dimensions {a search in two dimensions} -body {
    set slopes {-0.02 0.01}
    set length [Length $slopes]
    set point [lmap slope $slopes {expr {$radius * $slope / $length}}]
    check "two dimensions" [bonsize::mismatch::worst [list linear $slopes] $radius -dimensions 2] $point [expr {$radius * $length}]
} -result {}

# Evaluation limit
#
# The first-order point takes two evaluations on each axis and one on the
# sphere, nine in four dimensions.

test mismatch-limit-reached {a limit of nine evaluations gives the first-order point} -body {
    set ::calls 0
    set slopes {0.03 0.01 -0.02 0.005}
    set found [bonsize::mismatch::worst [list counted [list quadratic $slopes {0.002 0.01 -0.003 0}]] $radius -evaluations 9]
    puts "mismatch: limit 9, $::calls calls, [dict get $found evaluations] counted"
    list $::calls [dict get $found evaluations] [expr {[dict get $found point] eq [dict get $found first point]}]
} -result {9 9 1}

test mismatch-limit-passed {a limit of eight evaluations cannot reach the first-order point} -body {
    set ::calls 0
    list [catch {bonsize::mismatch::worst [list counted [list linear {1 0 0 0}]] $radius -evaluations 8} message] $message $::calls
} -result {1 {a limit of 8 evaluations cannot reach the first-order point in 4 dimensions, which takes 9} 0}

test mismatch-limit-cut {a climb cut short by the limit stops at it and keeps its best point} -body {
    set found {}
    foreach limit {29 30 31} {
        set ::calls 0
        set result [bonsize::mismatch::worst [list counted [list quadratic {0.03 0.01 -0.02 0.005} {0.002 0.01 -0.003 0}]] \
            $radius -evaluations $limit]
        puts [format "mismatch: limit %d, %d calls, %d counted, value %.6g" $limit $::calls [dict get $result evaluations] [dict get $result value]]
        lappend found $::calls [dict get $result evaluations] [expr {[dict get $result value] >= [dict get $result first value]}]
    }
    return $found
} -result {29 29 1 30 30 1 31 31 1}

test mismatch-limit-default {the default limit holds and the count is honest} -body {
    set ::calls 0
    set found [bonsize::mismatch::worst [list counted [list quadratic {0.01 0 0 0} {0 0.02 0 0}]] $radius]
    puts "mismatch: default limit, $::calls calls, [dict get $found evaluations] counted"
    list [expr {$::calls <= 200}] [expr {$::calls == [dict get $found evaluations]}]
} -result {1 1}

# Failing figures

test mismatch-figure-error {a figure that fails fails the search} -body {
    bonsize::mismatch::worst {error "no table"} $radius
} -returnCodes error -result {the figure failed at {0.4 0 0 0}: no table}

test mismatch-figure-garbage {a figure that is neither a number nor lost fails the search} -body {
    bonsize::mismatch::worst {apply {point {return held}}} $radius
} -returnCodes error -result {the figure gave 'held' at {0.4 0 0 0}, neither a number nor lost}

test mismatch-figure-empty {an empty figure fails the search} -body {
    bonsize::mismatch::worst {apply {point {return ""}}} $radius
} -returnCodes error -result {the figure gave '' at {0.4 0 0 0}, neither a number nor lost}

test mismatch-figure-nan {a figure of NaN fails the search} -body {
    bonsize::mismatch::worst {apply {point {return NaN}}} $radius
} -returnCodes error -result {the figure gave 'NaN' at {0.4 0 0 0}, neither a number nor lost}

test mismatch-figure-late {a figure that fails partway fails the search} -body {
    set ::calls 0
    bonsize::mismatch::worst {apply {point {
        if {[incr ::calls] > 20} {
            return garbled
        }
        return [lindex $point 0]
    }}} $radius
} -returnCodes error -match glob -result {the figure gave 'garbled' at {*}, neither a number nor lost}

# Lost state

test mismatch-lost-slope {a figure lost past a plane across its slope gives a lost point past the plane} -body {
    set command [list beyond 0 1 3.0 [list linear {0.03 0.01 -0.02 0.005}]]
    set found [bonsize::mismatch::worst $command $radius]
    set point [dict get $found point]
    puts "mismatch: lost past z1 = 3, {[bonsize::mismatch::Format $point]} after [dict get $found evaluations] evaluations"
    list [dict get $found value] [dict get $found lost] [{*}$command $point] [expr {abs([Length $point] - $radius) < 1e-9}]
} -result {lost 1 lost 1}

test mismatch-lost-aside {a figure lost only away from its slope still gives a lost point} -body {
    # The figure climbs along the first axis, and the state is lost only
    # past -3.5 on the third, which ranks above any number
    set command [list beyond 2 -1 3.5 [list linear {0.03 0.01 0 0}]]
    set found [bonsize::mismatch::worst $command $radius]
    set point [dict get $found point]
    puts "mismatch: lost past z3 = -3.5, {[bonsize::mismatch::Format $point]} after [dict get $found evaluations] evaluations"
    list [dict get $found value] [dict get $found lost] [{*}$command $point] [dict get $found first value]
} -result {lost 1 lost 0.12649110640673517}

test mismatch-lost-near {a figure lost within the slope probes gives a lost point} -body {
    set command [list beyond 1 -1 0.2 [list linear {0.03 0.01 0 0}]]
    set found [bonsize::mismatch::worst $command $radius]
    list [dict get $found value] [dict get $found lost] [dict get $found point] [dict get $found evaluations]
} -result {lost 1 {0.0 -4.0 0.0 0.0} 9}

test mismatch-held {a held answer says lost 0} -body {
    dict get [bonsize::mismatch::worst {linear {0 0 0 1}} $radius] lost
} -result 0

# Batches
#
# A batch run evaluates the same points as a sequential one, so where no
# point is lost it gives the same answer after the same count. The first
# calls take the 8 slope probes, the first-order point, the 8 signed axes and
# the 9 probes of the first climb step in 4 dimensions.

test mismatch-batch-same {batch and sequential runs give the same point, value and count} -body {
    set found {}
    foreach {name figure} {
        quadratic {quadratic {0.03 0.01 -0.02 0.005} {0.002 0.01 -0.003 0.0}}
        saddle {quadratic {0.01 0 0 0} {0 0.02 0 0}}
    } {
        set ::sizes {}
        set single [bonsize::mismatch::worst $figure $radius]
        set batch [bonsize::mismatch::worst [list batched $figure] $radius -batch 1]
        set points [tcl::mathop::+ {*}$::sizes]
        puts [format "mismatch: %s in batches, value %.6g, %d calls, %d points, %d counted" \
            $name [dict get $batch value] [llength $::sizes] $points [dict get $batch evaluations]]
        lappend found [expr {$batch eq $single}] [expr {$points == [dict get $batch evaluations]}]
    }
    return $found
} -result {1 1 1 1}

test mismatch-batch-calls {the batch command takes each group of probes in one call} -body {
    set ::sizes {}
    set found [bonsize::mismatch::worst [list batched {quadratic {0.03 0.01 -0.02 0.005} {0.002 0.01 -0.003 0.0}}] \
        $radius -batch 1]
    puts "mismatch: batch sizes [lrange $::sizes 0 9] ..."
    list [lrange $::sizes 0 4] [expr {[llength $::sizes] < [dict get $found evaluations]}]
} -result {{8 1 8 9 1} 1}

test mismatch-batch-limits {every limit gives the same answer in batch and sequential runs} -body {
    set differ {}
    set figure {quadratic {0.03 0.01 -0.02 0.005} {0.002 0.01 -0.003 0.0}}
    for {set limit 9} {$limit <= 60} {incr limit} {
        set single [bonsize::mismatch::worst $figure $radius -evaluations $limit]
        set batch [bonsize::mismatch::worst [list batched $figure] $radius -evaluations $limit -batch 1]
        if {$batch ne $single} {
            lappend differ $limit
        }
    }
    puts "mismatch: limits 9 to 60 compared in batch and sequential runs"
    return $differ
} -result {}

test mismatch-batch-limit-cut {a limit inside a batch keeps the best point evaluated} -body {
    # The limit leaves room for 2 of the 7 signed axes after the first-order
    # point (4, 0, 0, 0), and the first of them, (0, 4, 0, 0), is higher
    set ::sizes {}
    set found [bonsize::mismatch::worst [list batched {quadratic {0.01 0 0 0} {0 0.02 0 0}}] $radius -evaluations 11 -batch 1]
    list $::sizes [dict get $found point] [format %.6g [dict get $found value]] [dict get $found evaluations]
} -result {{8 1 2} {0.0 4.0 0.0 0.0} 0.32 11}

test mismatch-batch-lost {a lost point inside a batch ends the search at that point} -body {
    # The fourth of the 8 signed axes, (0, 0, -4, 0), is lost. The batch is
    # evaluated and counted whole, where a sequential run stops after 13.
    set ::sizes {}
    set command [list beyond 2 -1 3.5 [list linear {0.03 0.01 0 0}]]
    set found [bonsize::mismatch::worst [list batched $command] $radius -batch 1]
    puts "mismatch: lost in a batch at {[bonsize::mismatch::Format [dict get $found point]]} after [dict get $found evaluations] evaluations"
    list $::sizes [dict get $found point] [dict get $found value] [dict get $found lost] [dict get $found evaluations]
} -result {{8 1 8} {0.0 0.0 -4.0 0.0} lost 1 17}

test mismatch-batch-short {a batch command that gives one value too few fails} -body {
    bonsize::mismatch::worst {apply {points {lrange [lmap point $points {lindex $point 0}] 1 end}}} $radius -batch 1
} -returnCodes error -result {the figure gave 7 values for 8 points starting at {0.4 0 0 0}}

test mismatch-batch-garbage {a batch command that gives garbage for one point fails naming it} -body {
    bonsize::mismatch::worst {apply {points {
        lmap point $points {expr {[lindex $point 1] < 0 ? "held" : [lindex $point 0]}}
    }}} $radius -batch 1
} -returnCodes error -result {the figure gave 'held' at {0 -0.4 0 0}, neither a number nor lost}

test mismatch-batch-not-list {a batch command that gives no list fails} -body {
    bonsize::mismatch::worst {apply {points {return {0.1 "0.2}}}} $radius -batch 1
} -returnCodes error -result {the figure gave '0.1 "0.2' for 8 points starting at {0.4 0 0 0}, not a list of values}

test mismatch-batch-error {a batch command that fails fails the search} -body {
    bonsize::mismatch::worst {error "no table"} $radius -batch 1
} -returnCodes error -result {the figure failed on 8 points starting at {0.4 0 0 0}: no table}

# Options

test mismatch-radius {a radius that is not positive fails} -body {
    bonsize::mismatch::worst {linear {1 0 0 0}} 0
} -returnCodes error -result {radius '0' is not a positive number}

test mismatch-option {an unknown option fails} -body {
    bonsize::mismatch::worst {linear {1 0 0 0}} $radius -seconds 10
} -returnCodes error -result {unknown option -seconds}

test mismatch-option-value {a limit that is not a whole number fails} -body {
    bonsize::mismatch::worst {linear {1 0 0 0}} $radius -evaluations 2.5e2
} -returnCodes error -result {-evaluations '2.5e2' is not a whole number of at least 1}

test mismatch-option-batch {a batch flag other than 0 or 1 fails} -body {
    bonsize::mismatch::worst {linear {1 0 0 0}} $radius -batch yes
} -returnCodes error -result {-batch 'yes' is neither 0 nor 1}

finish
