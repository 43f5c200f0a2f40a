# Leakage balance tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Synthetic table
#
# Every current below is a pure exponential wherever the solver meets it, so
# the solver's logarithmic interpolation is exact and each answer has a
# closed form. The access nMOS draws 1 fA with its gate and drain at 0 V and
# rises by e for each 0.1 V on its gate or on its drain over its source. The
# off pMOS delivers 1 pA into a node at 0 V with its gate at vdd, falls by e
# for each 0.05 V on its drain and for each 0.1 V its gate rises. With the
# word line at vneg, the stored-0 node then settles where
#
#     1e-15 exp(vneg / 0.1) exp(q / 0.1) = 1e-12 exp(-q / 0.05)
#
# that is at q = ln(1000 exp(-vneg / 0.1)) * 0.1 * 0.05 / 0.15. The on pMOS
# conducts 1 mS to vdd, so the stored-1 node sits 0.16 uV below vdd.

set vdd 1.2
set accessCurrent 1e-15
set offCurrent 1e-12
set onConductance 1e-3

# Give the stored-0 node where an access current meets an off pMOS current at 0 V
proc settle {access off} {
    return [expr {log($off / $access) * 0.1 * 0.05 / 0.15}]
}

# Tell whether a value lies within a tolerance of the expected one
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return [format "%.9g, expected %.9g" $value $expected]
}

# Give a solver result as held with its stored-0 node checked, or as lost
proc outcome {result expected tolerance} {
    if {[dict get $result state] ne "held"} {
        return [format "lost, collapse at %.4f V" [dict get $result collapse_v]]
    }
    return [list held [near [dict get $result stored0_v] $expected $tolerance]]
}

# Access nMOS
proc access {amplitude vg vd vs} {
    return [list [expr {$amplitude * exp($vg / 0.1) * exp(($vd - $vs) / 0.1)}] 0]
}

# Off latch pMOS
proc off {amplitude vg vd vs} {
    return [list [expr {-$amplitude * exp(($::vdd - $vg) / 0.1) * exp(-$vd / 0.05)}] 0]
}

# Latch pMOS with no gate dependence, delivering its amplitude at one drain level
proc flat {amplitude at vg vd vs} {
    return [list [expr {-$amplitude * exp(-($vd - $at) / 0.05)}] 0]
}

# Latch pMOS, on with its gate at or below 0.3 V and off from 0.6 V
proc latch {vg vd vs} {
    if {$vg <= 0.3} {
        return [list [expr {-$::onConductance * ($::vdd - $vd)}] 0]
    }
    return [off $::offCurrent $vg $vd $vs]
}

# Latch pMOS whose gate current flows out of its gate into the node it sits on
proc leaky {vg vd vs} {
    return [list [lindex [latch $vg $vd $vs] 0] [expr {-1e-12 * exp(-$vg / 0.05)}]]
}

# On pMOS that weakens by e for each 20 mV its gate rises
proc cut {vg vd vs} {
    return [list [expr {-$::cutCurrent * exp(-$vg / 0.02) * (exp(-$vd / 0.1) - exp(-$::vdd / 0.1))}] 0]
}

# Access nMOS that outgrows the off pMOS only in a narrow band around 0.105 V
# and again above 0.3 V
proc bump {vg vd vs} {
    set ratio [dict get {0 0.5 0.05 0.5 0.08 0.5 0.1 0.5 0.11 2 0.12 0.01 0.2 0.01 0.4 100 0.8 100 1.2 100} $vd]
    return [list [expr {$ratio * $::offCurrent * exp(-$vd / 0.05)}] 0]
}

# Access nMOS whose drain current is least at one gate level with the drain at
# vdd and at another with the drain at 0 V
proc knee {atVdd atZero vg vd vs} {
    set center [expr {$vd == $::vdd ? $atVdd : $atZero}]
    return [list [expr {1e-15 * exp(20 * ($vg - $center) ** 2)}] 0]
}

# Access nMOS whose drain current falls or rises with its gate all the way
proc slope {sign vg vd vs} {
    return [list [expr {1e-15 * exp($sign * $vg / 0.1)}] 0]
}

# Write a table of devices, each {name type gates drains sources function}, in
# the columns of bonsize::leakage::write, and give its path
proc table {folder devices} {
    set path [bonsize::leakage::path $folder tt 27 $::vdd]
    file mkdir $folder
    set handle [open $path w]
    puts $handle device,type,params,w_um,l_um,corner,temp_C,vdd_V,vg_V,vd_V,vs_V,vb_V,id_A,ig_A,is_A,ib_A,legal
    foreach device $devices {
        lassign $device name type gates drains sources function
        set size [expr {$type eq "nmos" ? {0.3 2.5} : {0.15 0.13}}]
        set vb [expr {$type eq "nmos" ? 0 : $::vdd}]
        foreach vs $sources {
            foreach vg $gates {
                foreach vd $drains {
                    lassign [{*}$function $vg $vd $vs] id ig
                    set currents [lmap current [list $id $ig [expr {-$id - $ig}] 0] {format %.10g $current}]
                    puts $handle [join [concat [list $name $type {}] $size [list tt 27 $::vdd $vg $vd $vs $vb] $currents 1] ,]
                }
            }
        }
    }
    close $handle
    return $path
}

# The solver counts the stored-1 node as collapsed once it comes within this
# much of the stored-0 node
set separation [expr {[info exists bonsize::balance::separation] ? $bonsize::balance::separation * $vdd : 0.0}]

# The cut pMOS holds the stored-1 node where 1e-15 exp(qb / 0.1) meets
# cutCurrent exp(-q / 0.02) exp(-qb / 0.1), so qb = (L - 50 q) / 20 with
# L = ln(cutCurrent / 1e-15). It has no root above q = L / 70, and the
# solver's collapse lies at q = (L / 20 - separation) / 3.5, here 0.29 V
# without a separation.
set cutCurrent [expr {1e-15 * exp(70 * 0.29)}]
set cutLimit [expr {(log($cutCurrent / 1e-15) / 20 - $separation) / 3.5}]
set fold [expr {log($cutCurrent / 1e-15) / 70}]
set heldLevel [expr {$cutLimit - 0.0025}]
set closeLevel [expr {$cutLimit - 0.0002}]
set lostLevel [expr {$fold + 0.015}]

set nmosGates {-0.6 -0.4 -0.3 -0.2 -0.1 -0.05 -0.025 0 0.6 1.2}
set nmosDrains {0 0.05 0.1 0.123 0.2 0.3 0.4 0.6 0.8 1.0 1.2}
set levels {0 0.01 0.02 0.05 0.1 1.2}
set pmosGates {-0.2 0 0.3 0.6 0.9 1.2 1.4}
set pmosDrains {0 0.05 0.1 0.123 0.2 0.3 0.4 0.6 0.8 1.0 1.1 1.19 1.199 1.1999 1.19999 1.199999 1.2}
set flatGates {-0.2 1.4}
set kneeGates {-0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.6 1.2}
set bumpDrains {0 0.05 0.08 0.1 0.11 0.12 0.2 0.4 0.8 1.2}

# Each grid-point pMOS meets the access current exactly at its drain level
set gridCurrent [format %.10g [expr {$accessCurrent * exp(0.2 / 0.1)}]]
set betweenCurrent [format %.10g [expr {$accessCurrent * exp(0.123 / 0.1)}]]

set tables [file join [temporaryDirectory] tables]
set path [table $tables [list \
    [list access nmos $nmosGates $nmosDrains $levels [list access $accessCurrent]] \
    [list latch pmos $pmosGates $pmosDrains $vdd latch] \
    [list leaky pmos $pmosGates $pmosDrains $vdd leaky] \
    [list ongrid pmos $flatGates {0 0.1 0.2 0.3 1.2} $vdd [list flat $gridCurrent 0.2]] \
    [list between pmos $flatGates {0 0.1 0.123 0.2 1.2} $vdd [list flat $betweenCurrent 0.123]] \
    [list held pmos $flatGates {0 0.1 0.2 0.3 0.4 0.6 0.8 1.2} $vdd [list flat [expr {1e-15 * exp(30 * $heldLevel)}] 0]] \
    [list close pmos $flatGates {0 0.1 0.2 0.3 0.4 0.6 0.8 1.2} $vdd [list flat [expr {1e-15 * exp(30 * $closeLevel)}] 0]] \
    [list lost pmos $flatGates {0 0.1 0.2 0.3 0.4 0.6 0.8 1.2} $vdd [list flat [expr {1e-15 * exp(30 * $lostLevel)}] 0]] \
    [list cut pmos {-0.2 0 0.2 0.4 0.6 1.2 1.4} {0 0.1 0.2 0.3 0.35 0.4 0.45 0.5 0.6 0.8 1.0 1.2} $vdd cut] \
    [list bump nmos {-0.1 0.1} $bumpDrains 0 bump] \
    [list bumpoff pmos $flatGates $bumpDrains $vdd [list flat $offCurrent 0]] \
    [list kneelow nmos $kneeGates {0 1.2} 0 {knee -0.47 -0.13}] \
    [list kneehigh nmos $kneeGates {0 1.2} 0 {knee -0.13 -0.47}] \
    [list kneefalling nmos $kneeGates {0 1.2} 0 {slope 1}] \
    [list kneerising nmos $kneeGates {0 1.2} 0 {slope -1}] \
    [list kneeuneven nmos {-0.6 -0.4 -0.3 -0.25 -0.1 0 0.6 1.2} {0 1.2} 0 {knee -0.28 -0.28}] \
    [list nozero nmos {-0.1 0} {0 1.2} {0.05 1.2} {slope 1}]]]
set table [bonsize::leakage::read $path]

set cell [bonsize::balance::cell access latch]
set base [settle $accessCurrent $offCurrent]

# Give the cell with some roles on other devices
proc variant {args} {
    return [dict merge $::cell $args]
}

# Give the stored-1 node where the on pMOS carries the access current at vdd
proc stored1 {vneg {shift 0}} {
    return [expr {$::vdd - $::accessCurrent * exp(($vneg - $shift) / 0.1) * exp($::vdd / 0.1) / $::onConductance}]
}

test table-columns {the synthetic table has the columns that bonsize::leakage::write gives} -setup {
    set written [file join [temporaryDirectory] written.csv]
} -body {
    bonsize::leakage::write $written {}
    set handle [open $path r]
    set mine [gets $handle]
    close $handle
    set handle [open $written r]
    set theirs [gets $handle]
    close $handle
    expr {$mine eq $theirs}
} -cleanup {
    file delete $written
} -result 1

# Interpolate

test interpolate-negative {two negative currents interpolate on the logarithm and stay negative} -body {
    list [near [bonsize::balance::interpolate 0 1 -1e-12 -1e-10 0.5] -1e-11 1e-24] \
        [near [bonsize::balance::interpolate 0.2 0.4 -1e-12 -1e-10 0.25] [expr {-1e-12 * 10 ** 0.5}] 1e-24]
} -result {ok ok}

test interpolate-positive {two positive currents interpolate on the logarithm} -body {
    near [bonsize::balance::interpolate 0 1 1e-12 1e-10 0.5] 1e-11 1e-24
} -result ok

test interpolate-sign-change {currents of opposite sign interpolate linearly} -body {
    list [near [bonsize::balance::interpolate 0 1 -1e-12 3e-12 0.5] 1e-12 1e-24] \
        [near [bonsize::balance::interpolate 0 1 3e-12 -1e-12 0.5] 1e-12 1e-24]
} -result {ok ok}

test interpolate-zero-end {a zero at either end gives a straight line and no logarithm of zero} -body {
    list [near [bonsize::balance::interpolate 0 1 0 -4e-12 0.25] -1e-12 1e-24] \
        [near [bonsize::balance::interpolate 0 1 -4e-12 0 0.25] -3e-12 1e-24] \
        [near [bonsize::balance::interpolate 0 1 0 0.0 0.5] 0 0] \
        [near [bonsize::balance::interpolate 0 1 -0.0 2e-12 0.5] 1e-12 1e-24]
} -result {ok ok ok ok}

test interpolate-ends {the end points give their values exactly} -body {
    list [bonsize::balance::interpolate 0.1 0.2 5e-12 7e-12 0.1] [bonsize::balance::interpolate 0.1 0.2 5e-12 7e-12 0.2] \
        [bonsize::balance::interpolate 0.1 0.2 0 7e-12 0.1] [bonsize::balance::interpolate 0.1 0.2 -5e-12 0 0.2]
} -result {5e-12 7e-12 0 0}

# Look up currents

test current-grid-point {a grid point gives its table value} -body {
    list [expr {[bonsize::balance::current $table access d 0 0.2 0] == $gridCurrent}] \
        [bonsize::balance::current $table latch d 0 1.2] [bonsize::balance::current $table leaky g 0.3 0.6]
} -result [list 1 0.0 [format %.10g [expr {-1e-12 * exp(-0.3 / 0.05)}]]]

test current-between {a point between gate, drain and source levels is exact on an exponential} -body {
    set value [bonsize::balance::current $table access d -0.033 0.17 0.015]
    near [expr {$value / [lindex [access $accessCurrent -0.033 0.17 0.015] 0]}] 1 1e-9
} -result ok

test current-level-outside {a source level between 0.1 V and vdd fails} -body {
    bonsize::balance::current $table access d 0 0.2 0.5
} -returnCodes error -result {source level 0.5 V of access lies outside the table's levels (0.0, 0.01, 0.02, 0.05, 0.1, 1.2 V)}

test current-gate-outside {a gate below the table fails} -body {
    bonsize::balance::current $table access d -0.7 0.2 0
} -returnCodes error -result {gate -0.7 V lies outside the table (-0.6 V to 1.2 V)}

test current-no-device {a device that the table lacks fails} -body {
    bonsize::balance::current $table access0 d 0 0.2 0
} -returnCodes error -result {the table has no device access0}

# Solve by hand
#
# The expected level adds the 50 nV that the off pMOS gains with its gate
# 0.16 uV below vdd, which leaves only the solver's 0.1 uV width.

test solve-hand {the stored-0 node settles at the closed form} -body {
    set result [bonsize::balance::solve $table $cell -vneg -0.025]
    set expected [expr {[settle [expr {$accessCurrent * exp(-0.25)}] $offCurrent] + ($vdd - [stored1 -0.025]) / 0.1 / 30}]
    concat [outcome $result $expected 2e-7] [near [dict get $result stored1_v] [stored1 -0.025] 1e-10]
} -result {held ok ok}

test solve-hand-zero {with the word line at 0 V the node settles at ln(1000) / 30} -body {
    set result [bonsize::balance::solve $table $cell]
    list [near [dict get $result stored0_v] $base 2e-7] [near [dict get $result stored0_v] 0.2302585 1e-3]
} -result {ok ok}

# The on pMOS carries the stored-1 side's current across 0.16 uV, so the
# stored-1 node's 0.1 nV width alone leaves a few parts in 10000
test solve-supply {the array current is both access currents at the settled nodes} -body {
    set result [bonsize::balance::solve $table $cell -vneg -0.025]
    set scale [expr {$accessCurrent * exp(-0.25)}]
    set expected [expr {$scale * (exp([dict get $result stored0_v] / 0.1) + exp([dict get $result stored1_v] / 0.1))}]
    near [expr {[dict get $result idda_a] / $expected}] 1 1e-3
} -result ok

test solve-gate-current {the gate current of the pMOS on the stored-0 node pushes it up} -body {
    set result [bonsize::balance::solve $table [bonsize::balance::cell access leaky]]
    near [dict get $result stored0_v] [settle $accessCurrent 2e-12] 2e-7
} -result ok

# Roots on grid points

test solve-grid-point {a balance exactly on a drain point at a walk step is found} -body {
    set result [bonsize::balance::solve $table [variant latch0 ongrid]]
    outcome $result 0.2 1e-7
} -result {held ok}

test solve-grid-point-between {a balance exactly on a drain point between walk steps is found} -body {
    set result [bonsize::balance::solve $table [variant latch0 between]]
    outcome $result 0.123 1e-7
} -result {held ok}

# Bitline levels

test solve-shares {bitline shares that do not add up to one fail} -body {
    bonsize::balance::solve $table $cell -bl {{0 0.5} {0.1 0.4}}
} -returnCodes error -result {bitline bl: the shares add up to 0.9, not 1}

test solve-share-range {a share above one fails} -body {
    bonsize::balance::solve $table $cell -blb {{0 1.5} {0.1 -0.5}}
} -returnCodes error -result {bitline blb: share 1.5 lies outside 0 to 1}

test solve-level-outside {a bitline level outside the table fails} -body {
    bonsize::balance::solve $table $cell -bl {{0 0.5} {0.5 0.5}}
} -returnCodes error -match glob -result {*0.5 V*outside*}

test solve-level-between {a bitline level between 0.01 V and 0.02 V interpolates exactly} -body {
    set result [bonsize::balance::solve $table $cell -bl {{0.015 1}}]
    near [dict get $result stored0_v] [expr {$base + 0.015 / 0.1 / 30}] 2e-7
} -result ok

test solve-duty {a bitline shared between two levels averages their currents} -body {
    set result [bonsize::balance::solve $table $cell -bl {{0 0.5} {0.1 0.5}}]
    near [dict get $result stored0_v] [expr {$base - log(0.5 + 0.5 * exp(-1)) / 30}] 2e-7
} -result ok

# Lost and held
#
# The cut pMOS holds the stored-1 node on its own side, so the off pMOS on the
# stored-0 side decides where the stored-0 node would settle.

test solve-lost {with no root before the stored-1 node collapses the state is lost} -body {
    set result [bonsize::balance::solve $table [variant latch0 lost latch1 cut]]
    list [dict get $result state] [dict exists $result stored0_v]
} -result {lost 0}

test solve-just-held {a root 2.5 mV short of the collapse holds} -body {
    set result [bonsize::balance::solve $table [variant latch0 held latch1 cut]]
    outcome $result $heldLevel 2e-7
} -result {held ok}

# The nodes sit 0.7 mV further apart than the collapse needs, so the state
# holds by the solver's own rule
test solve-just-held-close {a root 0.2 mV short of the collapse holds} -body {
    set result [bonsize::balance::solve $table [variant latch0 close latch1 cut]]
    outcome $result $closeLevel 2e-7
} -result {held ok}

test solve-first-root {a stable root inside one walk step is found before a later one} -body {
    set result [bonsize::balance::solve $table [variant access0 bump latch0 bumpoff]]
    outcome $result 0.105 2e-7
} -result {held ok}

test solve-below-zero {a node that would settle below 0 V fails} -body {
    bonsize::balance::solve $table [variant latch0 ongrid] -vneg 0.6
} -returnCodes error -result {the stored-0 node would settle below 0 V, outside the table}

# Threshold shifts

test shift-access0 {a positive shift on access0 weakens it and raises the stored-0 node} -body {
    set result [bonsize::balance::solve $table $cell -shifts {access0 0.05}]
    list [expr {[dict get $result stored0_v] > $base}] [near [dict get $result stored0_v] [expr {$base + 0.5 / 30}] 2e-7]
} -result {1 ok}

test shift-latch0 {a positive shift on latch0 raises its gate, weakens it and lowers the stored-0 node} -body {
    set result [bonsize::balance::solve $table $cell -shifts {latch0 0.05}]
    list [expr {[dict get $result stored0_v] < $base}] [near [dict get $result stored0_v] [expr {$base - 0.5 / 30}] 2e-7]
} -result {1 ok}

test shift-latch0-negative {a negative shift on latch0 strengthens it and raises the stored-0 node} -body {
    set result [bonsize::balance::solve $table $cell -shifts {latch0 -0.05}]
    near [dict get $result stored0_v] [expr {$base + 0.5 / 30}] 2e-7
} -result ok

test shift-access1 {a positive shift on access1 brings the stored-1 node closer to vdd} -body {
    set result [bonsize::balance::solve $table $cell -shifts {access1 0.05}]
    list [near [dict get $result stored1_v] [stored1 0 0.05] 1e-10] [near [dict get $result stored0_v] $base 2e-7]
} -result {ok ok}

test shift-unknown {a shift on an unknown role fails} -body {
    bonsize::balance::solve $table $cell -shifts {access2 0.05}
} -returnCodes error -result {unknown device role access2}

test shift-word {a shift that is not a number fails} -body {
    bonsize::balance::solve $table $cell -shifts {latch1 high}
} -returnCodes error -result {threshold shift of latch1 is 'high', not a number}

# Knee
#
# The drain current is exp(20 (vg - center)^2) on the logarithm, so a parabola
# through any three points gives the center exactly.

test knee-low {the least current below the middle of the gate range gives the knee} -body {
    set knee [bonsize::balance::knee $table kneelow]
    list [near [dict get $knee knee_v] -0.47 1e-9] [dict get $knee edge] \
        [near [expr {[dict get $knee current_a] / (1e-15 * exp(20 * 0.03 ** 2))}] 1 1e-9]
} -result {ok {} ok}

test knee-high {the least current above the middle of the gate range gives the knee} -body {
    set knee [bonsize::balance::knee $table kneehigh]
    list [near [dict get $knee knee_v] -0.13 1e-9] [dict get $knee edge]
} -result {ok {}}

test knee-low-edge {a current that still falls at -0.6 V puts the knee on the low edge} -body {
    set knee [bonsize::balance::knee $table kneefalling]
    list [dict get $knee knee_v] [dict get $knee edge]
} -result {-0.6 low}

test knee-high-edge {a current that falls up to 0 V puts the knee on the high edge} -body {
    set knee [bonsize::balance::knee $table kneerising]
    list [dict get $knee knee_v] [dict get $knee edge]
} -result {0.0 high}

test knee-uneven {gate points at uneven steps still give the parabola's vertex} -body {
    near [dict get [bonsize::balance::knee $table kneeuneven] knee_v] -0.28 1e-9
} -result ok

test knee-pmos {the knee of a pMOS fails} -body {
    bonsize::balance::knee $table latch
} -returnCodes error -result {device latch is not an nmos}

test knee-no-zero {a device without a table at source 0 V fails} -body {
    bonsize::balance::knee $table nozero
} -returnCodes error -match glob -result {*0 V*nozero*}

# Drift and standby

test drift-levels {the stored-0 node rises as the word line goes below 0 V} -body {
    lmap pair [bonsize::balance::drift $table $cell {0 -0.025 -0.05}] {
        lassign $pair vneg stored0
        list $vneg [near $stored0 [expr {$base - $vneg / 0.1 / 30}] 3e-7]
    }
} -result {{0 ok} {-0.025 ok} {-0.05 ok}}

test drift-lost {a word line far enough below 0 V loses the state} -body {
    set found [bonsize::balance::drift $table [variant latch0 held latch1 cut] {0 -0.3}]
    list [lindex $found 0 0] [near [lindex $found 0 1] $heldLevel 2e-7] [lindex $found 1]
} -result {0 ok {-0.3 lost}}

test standby-ratio {the array current and its ratio follow the settled access currents} -body {
    set standby [bonsize::balance::standby $table $cell -0.025]
    set expected {}
    foreach vneg {-0.025 0} {
        set q [expr {$base - $vneg / 0.1 / 30}]
        set scale [expr {$accessCurrent * exp($vneg / 0.1)}]
        lappend expected [expr {$scale * (exp($q / 0.1) + exp([stored1 $vneg] / 0.1))}]
    }
    lassign $expected low zero
    list [near [expr {[dict get $standby idda_a] / $low}] 1 1e-3] [near [expr {[dict get $standby idda_zero_a] / $zero}] 1 1e-3] \
        [near [dict get $standby ratio] [expr {$low / $zero}] 1e-3]
} -result {ok ok ok}

test standby-lost {a cell that loses its state has no standby current} -body {
    bonsize::balance::standby $table [variant latch0 held latch1 cut] -0.3
} -returnCodes error -result {the cell loses its state with the word line at -0.3 V, so it has no standby current}

# Command line

# Run bin/bonsize and give its exit status and output
proc bonsize {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin bonsize] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

puts "balance.test: running bin/bonsize on the synthetic table"
set env(BONSIZE_SIZES) [case sizes_good.tcl]
set condition [list --tables $tables --corner tt --temp 27 --vdd 1.2]

test cli-solve {solve prints the held state} -body {
    bonsize solve {*}$condition --access access --latch latch --vneg 0
} -result [list 0 [format "tt 27 C 1.2 V: stored0_v = %.5f stored1_v = %.7f idda_a = *" $base [stored1 0]]] -match glob

test cli-solve-shift {solve takes a threshold shift} -body {
    bonsize solve {*}$condition --access access --latch latch --vneg 0 --shift latch0=0.05
} -result [list 0 [format "tt 27 C 1.2 V: stored0_v = %.5f *" [expr {$base - 0.5 / 30}]]] -match glob

test cli-solve-shares {solve refuses bitline shares that do not add up to one} -body {
    bonsize solve {*}$condition --access access --latch latch --vneg 0 --bl 0:0.5,0.1:0.4
} -result {1 {bitline bl: the shares add up to 0.9, not 1}}

test cli-solve-lost {solve reports a lost state} -body {
    lassign [bonsize solve {*}$condition --access access --latch lost --vneg 0] status output
    list $status [string match "tt 27 C 1.2 V: lost*" $output]
} -result {0 1}

test cli-knee {knee prints the access device's knee} -body {
    bonsize knee {*}$condition --access kneelow
} -match glob -result {0 {tt 27 C 1.2 V: knee_v = -0.470 at *}}

test cli-drift {drift prints the stored-0 node at each word-line level} -body {
    lassign [bonsize drift {*}$condition --access access --latch latch --levels 0,-0.05] status output
    list $status [lmap line [split $output \n] {regexp -inline {vneg \S+ V: stored0_v = \S+} $line}]
} -result [list 0 [list [list [format "vneg 0.000 V: stored0_v = %.4f" $base]] \
    [list [format "vneg -0.050 V: stored0_v = %.4f" [expr {$base + 0.5 / 30}]]]]]

test cli-standby {standby prints the array current and its ratio} -body {
    bonsize standby {*}$condition --access access --latch latch --vneg -0.025
} -match glob -result {0 {tt 27 C 1.2 V: idda_a = * at -0.025 V, * at 0 V, ratio = *}}

test cli-no-table {a condition without a table fails, naming the file} -body {
    bonsize solve --tables $tables --corner ss --temp 27 --vdd 1.2 --access access --latch latch --vneg 0
} -result [list 1 "[bonsize::leakage::path $tables ss 27 1.2]: no such leakage table (run 'bonsize characterise')"]

unset env(BONSIZE_SIZES)
file delete -force $tables

finish
