# Stored-0 leakage balance

namespace eval bonsize::balance {
    namespace export interpolate current cell solve knee drift standby

    # Walk step, the finer step around a near miss, and the final width of the
    # stored-0 search, and the stored-1 width
    variable walk 0.02
    variable fine 0.001
    variable width 1e-7
    variable innerWidth 1e-12

    # The stored-1 node counts as collapsed once it is this share of vdd or
    # less above the stored-0 node. Near the fold both nodes drift towards vdd
    # a few millivolts apart, where no read tells the state from its mirror
    # and the tables cannot say on which side the nodes end.
    variable separation 0.1

    # Source levels between table levels are interpolated only up to this
    # level, since the table holds nothing between 0.1 V and vdd
    variable levelSpan 0.1

    # Figures of the 4-kb negative word-line paper, for comparison only
    variable paper {knee -0.4 drift 1.23 vdd 1.8}

    variable roles {access0 access1 latch0 latch1}
}

# Interpolate on the logarithm of the magnitude with the sign kept, or
# linearly where the ends differ in sign or one of them is zero
proc bonsize::balance::interpolate {x0 x1 y0 y1 x} {
    if {$x == $x0} {
        return $y0
    }
    if {$x == $x1} {
        return $y1
    }
    set t [expr {($x - $x0) / ($x1 - $x0)}]
    if {$y0 == 0 || $y1 == 0 || ($y0 < 0) != ($y1 < 0)} {
        return [expr {$y0 + $t * ($y1 - $y0)}]
    }
    set logarithm [expr {log(abs($y0)) + $t * (log(abs($y1)) - log(abs($y0)))}]
    return [expr {$y0 < 0 ? -exp($logarithm) : exp($logarithm)}]
}

# Find the interval of a sorted grid that holds a value
proc bonsize::balance::Bracket {grid x what} {
    set last [expr {[llength $grid] - 1}]
    if {!($x >= [lindex $grid 0] - 1e-12 && $x <= [lindex $grid end] + 1e-12)} {
        error [format "%s %.6g V lies outside the table (%g V to %g V)" $what $x [lindex $grid 0] [lindex $grid end]]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) >> 1}]
        if {[lindex $grid $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate one terminal current on a gate-drain grid, along the drain first
proc bonsize::balance::Grid {grid terminal vg vd} {
    set gates [dict get $grid gates]
    set drains [dict get $grid drains]
    set values [dict get $grid $terminal]
    set i [Bracket $gates $vg gate]
    set j [Bracket $drains $vd drain]
    set vg [expr {min(max($vg, [lindex $gates 0]), [lindex $gates end])}]
    set vd [expr {min(max($vd, [lindex $drains 0]), [lindex $drains end])}]
    set columns [llength $drains]
    set d0 [lindex $drains $j]
    set d1 [lindex $drains [expr {$j + 1}]]
    set at [expr {$i * $columns + $j}]
    set low [interpolate $d0 $d1 [lindex $values $at] [lindex $values [expr {$at + 1}]] $vd]
    incr at $columns
    set high [interpolate $d0 $d1 [lindex $values $at] [lindex $values [expr {$at + 1}]] $vd]
    return [interpolate [lindex $gates $i] [lindex $gates [expr {$i + 1}]] $low $high $vg]
}

# Give the table levels that a source voltage needs, one if it is on a level
proc bonsize::balance::Levels {device vs name} {
    variable levelSpan
    set levels [lsort -real [dict keys [dict get $device levels]]]
    foreach level $levels {
        if {abs($level - $vs) < 1e-9} {
            return [list $level]
        }
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        if {$low < $vs && $vs < $high} {
            if {$high > $levelSpan + 1e-9} {
                break
            }
            return [list $low $high]
        }
    }
    error [format "source level %.6g V of %s lies outside the table's levels (%s V)" $vs $name [join $levels ", "]]
}

# Give a terminal current (d, g, s or b, into the terminal) of a device in a table
proc bonsize::balance::current {table name terminal vg vd {vs {}}} {
    if {![dict exists $table devices $name]} {
        error "the table has no device $name"
    }
    set device [dict get $table devices $name]
    if {$vs eq ""} {
        set vs [lindex [dict keys [dict get $device levels]] 0]
    }
    set levels [Levels $device $vs $name]
    set low [lindex $levels 0]
    set value [Grid [dict get $device levels $low] $terminal $vg $vd]
    if {[llength $levels] == 1} {
        return $value
    }
    set high [lindex $levels 1]
    set other [Grid [dict get $device levels $high] $terminal $vg $vd]
    return [interpolate $low $high $value $other $vs]
}

# Give the cell roles from an access and a latch device, the same on both sides
proc bonsize::balance::cell {access latch} {
    return [dict create access0 $access access1 $access latch0 $latch latch1 $latch]
}

# Check a bitline's list of {level share} pairs
proc bonsize::balance::Duty {bitline pairs} {
    if {[llength $pairs] == 0} {
        error "bitline $bitline has no levels"
    }
    set total 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "bitline $bitline: '$pair' is not a level and its share"
        }
        lassign $pair level share
        if {![bonsize::params::IsNumber $level] || ![bonsize::params::IsNumber $share]} {
            error "bitline $bitline: '$pair' is not a level and its share"
        }
        if {$share < 0 || $share > 1} {
            error "bitline $bitline: share $share lies outside 0 to 1"
        }
        set total [expr {$total + $share}]
    }
    if {abs($total - 1.0) > 1e-9} {
        error "bitline $bitline: the shares add up to $total, not 1"
    }
    return $pairs
}

# Net current out of each storage node into the devices, with the stored-0
# node q on side 0 and the stored-1 node qb on side 1
proc bonsize::balance::Node {setup side q qb} {
    dict with setup {}
    if {$side == 0} {
        set node $q
        set other $qb
        set access access0
        set latch latch0
        set opposite latch1
        set duty $bl
    } else {
        set node $qb
        set other $q
        set access access1
        set latch latch1
        set opposite latch0
        set duty $blb
    }
    set sum 0.0
    set gate [expr {$vneg - [dict get $shifts $access]}]
    foreach pair $duty {
        lassign $pair level share
        if {$share > 0} {
            set sum [expr {$sum + $share * [current $table [dict get $cell $access] d $gate $node $level]}]
        }
    }
    set sum [expr {$sum + [current $table [dict get $cell $latch] d [expr {$other + [dict get $shifts $latch]}] $node]}]
    set sum [expr {$sum + [current $table [dict get $cell $opposite] g [expr {$node + [dict get $shifts $opposite]}] $other]}]
    return $sum
}

# Solve the stored-1 node for a stored-0 voltage, or give "" where it has collapsed
proc bonsize::balance::Stored1 {setup q} {
    variable innerWidth
    set vdd [dict get $setup vdd]
    set low $q
    set high $vdd
    set fHigh [Node $setup 1 $q $high]
    if {$fHigh == 0} {
        return $high
    }
    if {$fHigh < 0} {
        error [format "the stored-1 node would rise above vdd with the stored-0 node at %.6g V" $q]
    }
    set fLow [Node $setup 1 $q $low]
    if {$fLow >= 0} {
        return ""
    }

    # Take false-position steps with the Illinois weighting, and bisect every
    # third step so that a lopsided interval still closes
    set keep 0
    for {set step 1} {$high - $low > $innerWidth} {incr step} {
        if {$step > 400} {
            error [format "the stored-1 node did not converge with the stored-0 node at %.6g V" $q]
        }
        if {$step % 3 == 0} {
            set middle [expr {0.5 * ($low + $high)}]
        } else {
            set middle [expr {$low - $fLow * ($high - $low) / ($fHigh - $fLow)}]
            if {!($middle > $low && $middle < $high)} {
                set middle [expr {0.5 * ($low + $high)}]
            }
        }
        set f [Node $setup 1 $q $middle]
        if {$f == 0} {
            return $middle
        }
        if {$f < 0} {
            set low $middle
            set fLow $f
            if {$keep == 1} {
                set fHigh [expr {$fHigh / 2}]
            }
            set keep 1
        } else {
            set high $middle
            set fHigh $f
            if {$keep == -1} {
                set fLow [expr {$fLow / 2}]
            }
            set keep -1
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Give the stored-0 node's net current with the stored-1 node solved, or "" where it collapsed
proc bonsize::balance::Stored0 {setup q} {
    variable separation
    set qb [Stored1 $setup $q]
    if {$qb eq "" || $qb - $q < $separation * [dict get $setup vdd]} {
        return ""
    }
    return [list [Node $setup 0 $q $qb] $qb]
}

# Solve the standby state of a cell that was written with q at 0 V.
#
# Options: -vneg the word-line level (V), -shifts a dict of role to threshold
# shift (V, positive raises the threshold magnitude and weakens the device),
# -bl and -blb lists of {level share} pairs for each bitline.
proc bonsize::balance::solve {table cell args} {
    variable walk
    variable width
    variable roles
    set options [dict merge [dict create -vneg 0.0 -shifts {} -bl {{0 1}} -blb {{0 1}}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-vneg -shifts -bl -blb}} {
            error "unknown option $key"
        }
    }
    set shifts {}
    foreach role $roles {
        if {![dict exists $cell $role]} {
            error "the cell names no device for $role"
        }
        set shift [expr {[dict exists $options -shifts $role] ? [dict get $options -shifts $role] : 0.0}]
        if {![bonsize::params::IsNumber $shift]} {
            error "threshold shift of $role is '$shift', not a number"
        }
        dict set shifts $role $shift
    }
    dict for {role shift} [dict get $options -shifts] {
        if {$role ni $roles} {
            error "unknown device role $role"
        }
    }
    set vneg [dict get $options -vneg]
    if {![bonsize::params::IsNumber $vneg]} {
        error "word-line level '$vneg' is not a number"
    }
    foreach role $roles type {nmos nmos pmos pmos} {
        set name [dict get $cell $role]
        if {![dict exists $table devices $name]} {
            error "the table has no device $name for $role"
        }
        if {[dict get $table devices $name type] ne $type} {
            error "device $name for $role is not an $type"
        }
    }
    set setup [dict create table $table cell $cell vdd [dict get $table vdd] vneg $vneg shifts $shifts \
        bl [Duty bl [dict get $options -bl]] blb [Duty blb [dict get $options -blb]]]
    set vdd [dict get $table vdd]

    # Check every bitline level against the table, those with no share too
    foreach bitline {bl blb} role {access0 access1} {
        set device [dict get $table devices [dict get $cell $role]]
        foreach pair [dict get $setup $bitline] {
            if {[catch {Levels $device [lindex $pair 0] [dict get $cell $role]} message]} {
                error "bitline $bitline: $message"
            }
        }
    }

    # Start from the written state
    set found [Stored0 $setup 0.0]
    if {$found eq ""} {
        return [dict create state lost collapse_v 0.0]
    }
    lassign $found fLow qbLow
    if {$fLow == 0} {
        return [Result $setup 0.0 $qbLow]
    }
    if {$fLow > 0} {
        error "the stored-0 node would settle below 0 V, outside the table"
    }

    # Walk upward until the net current into the node changes sign. Where the
    # current rises towards zero and turns back, or the stored-1 node
    # collapses, walk the last two steps again finely, since a stable and an
    # unstable root close together can both lie inside one coarse step.
    set low 0.0
    set high ""
    set walked [list [list 0.0 $fLow]]
    for {set k 1} {$high eq ""} {incr k} {
        set q [expr {min($k * $walk, $vdd)}]
        set found [Stored0 $setup $q]
        if {$found ne ""} {
            lassign $found f qb
            if {$f == 0} {
                return [Result $setup $q $qb]
            }
            if {$f > 0} {
                set high $q
                break
            }
        }
        set turned [expr {$found ne "" && [llength $walked] >= 2
            && [lindex $walked end 1] > [lindex $walked end-1 1] && [lindex $walked end 1] > $f}]
        if {$found eq "" || $turned || $q >= $vdd} {
            set start [lindex $walked [expr {max(0, [llength $walked] - 2)}] 0]
            set crossing [Fine $setup $start $q]
            if {[lindex $crossing 0] eq "collapse"} {
                return [dict create state lost collapse_v [lindex $crossing 1]]
            }
            if {$crossing ne ""} {
                lassign $crossing low high
                break
            }
            if {$found eq "" || $q >= $vdd} {
                return [dict create state lost collapse_v $q]
            }
        }
        lappend walked [list $q $f]
        set low $q
    }

    # Bisect the first crossing
    while {$high - $low > $width} {
        set middle [expr {0.5 * ($low + $high)}]
        set found [Stored0 $setup $middle]
        if {$found eq ""} {
            error [format "the stored-1 node collapsed at %.6g V inside a bracket that held at %.6g V" $middle $high]
        }
        lassign $found f qb
        if {$f == 0} {
            return [Result $setup $middle $qb]
        }
        if {$f < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set q [expr {0.5 * ($low + $high)}]
    return [Result $setup $q [Stored1 $setup $q]]
}

# Walk an interval in fine steps and give the first {below above} pair
# around a sign change, or {collapse V} where the stored-1 node collapses
# first, or "" where neither happens
proc bonsize::balance::Fine {setup start end} {
    variable fine
    variable width
    set count [expr {max(1, int(ceil(($end - $start) / $fine)))}]
    set low $start
    for {set k 1} {$k <= $count} {incr k} {
        set q [expr {$start + ($end - $start) * $k / $count}]
        set found [Stored0 $setup $q]
        if {$found eq ""} {

            # Close in on the collapse, since a root may lie just below it
            set high $q
            set alive $low
            while {$high - $alive > $width} {
                set middle [expr {0.5 * ($alive + $high)}]
                set found [Stored0 $setup $middle]
                if {$found eq ""} {
                    set high $middle
                } elseif {[lindex $found 0] >= 0} {
                    return [list $low $middle]
                } else {
                    set alive $middle
                }
            }
            return [list collapse $high]
        }
        if {[lindex $found 0] >= 0} {
            return [list $low $q]
        }
        set low $q
    }
    return ""
}

# Give a held state with its array supply current.
#
# The supply current is taken as the latch devices' drain and gate currents,
# which equal their source and bulk currents by Kirchhoff's law. The source
# current of the on pMOS is nearly linear in its drain voltage within a
# microvolt of vdda and keeps its sign there, so interpolating it on the
# logarithm would miss it by a factor of ten or more.
proc bonsize::balance::Result {setup q qb} {
    dict with setup {}
    set idda 0.0
    foreach latch {latch0 latch1} gate [list [expr {$qb + [dict get $shifts latch0]}] [expr {$q + [dict get $shifts latch1]}]] \
            drain [list $q $qb] {
        foreach terminal {d g} {
            set idda [expr {$idda - [current $table [dict get $cell $latch] $terminal $gate $drain]}]
        }
    }
    return [dict create state held stored0_v $q stored1_v $qb idda_a $idda]
}

# Find the knee of an access device: the gate level below which its drain
# current at vdd, with the source at 0 V, no longer falls
proc bonsize::balance::knee {table name} {
    if {![dict exists $table devices $name]} {
        error "the table has no device $name"
    }
    set device [dict get $table devices $name]
    if {[dict get $device type] ne "nmos"} {
        error "device $name is not an nmos"
    }
    set vdd [dict get $table vdd]
    set level [Levels $device 0 $name]
    if {[llength $level] != 1} {
        error "device $name has no table at source 0 V"
    }
    set grid [dict get $device levels [lindex $level 0]]
    set gates [lmap gate [dict get $grid gates] {expr {$gate <= 0 ? $gate : [break]}}]
    if {[llength $gates] < 3} {
        error "device $name has fewer than three gate points at or below 0 V"
    }

    # Take the least drain current on the grid
    set currents [lmap gate $gates {expr {abs([Grid $grid d $gate $vdd])}}]
    set least 0
    foreach current $currents index [lsearch -all $currents *] {
        if {$current < [lindex $currents $least]} {
            set least $index
        }
    }
    if {[lindex $currents $least] <= 0} {
        error "device $name has no drain current at the knee"
    }

    # Refine it with a parabola through the logarithms of the three nearest points
    set edge [expr {$least == 0 ? "low" : ($least == [llength $gates] - 1 ? "high" : "")}]
    set knee [lindex $gates $least]
    if {$edge eq ""} {
        lassign [lrange $gates [expr {$least - 1}] [expr {$least + 1}]] x0 x1 x2
        lassign [lmap current [lrange $currents [expr {$least - 1}] [expr {$least + 1}]] {expr {log($current)}}] y0 y1 y2
        set slope0 [expr {($y1 - $y0) / ($x1 - $x0)}]
        set slope1 [expr {($y2 - $y1) / ($x2 - $x1)}]
        set curvature [expr {($slope1 - $slope0) / ($x2 - $x0)}]
        if {$curvature > 0} {
            set knee [expr {0.5 * ($x0 + $x1) - $slope0 / (2 * $curvature)}]
        }
    }
    return [dict create knee_v $knee current_a [lindex $currents $least] edge $edge]
}

# Give the stored-0 voltage against the word-line level, "lost" where the state is lost
proc bonsize::balance::drift {table cell levels args} {
    set found {}
    foreach vneg $levels {
        set result [solve $table $cell -vneg $vneg {*}$args]
        if {[dict get $result state] eq "held"} {
            lappend found [list $vneg [dict get $result stored0_v]]
        } else {
            lappend found [list $vneg lost]
        }
    }
    return $found
}

# Estimate one bit's array supply current at a word-line level and at 0 V, and their ratio
proc bonsize::balance::standby {table cell vneg args} {
    set low [solve $table $cell -vneg $vneg {*}$args]
    set zero [solve $table $cell -vneg 0.0 {*}$args]
    foreach result [list $low $zero] level [list $vneg 0] {
        if {[dict get $result state] ne "held"} {
            error "the cell loses its state with the word line at $level V, so it has no standby current"
        }
    }
    set idda [dict get $low idda_a]
    set reference [dict get $zero idda_a]
    if {$reference <= 0} {
        error "the array current with the word line at 0 V is [format %.3g $reference] A, not positive"
    }
    return [dict create idda_a $idda idda_zero_a $reference ratio [expr {$idda / $reference}]]
}
