# Window of the read rail

namespace eval bonsize::vread {
    namespace export map margins levels window margin current Floor

    # Take the read margin at the level plus the rail's tolerance, and the read
    # current at the level less the tolerance and the settling that the word line
    # may still lack when saen fires (plan, Read timing)
    variable settling 0.010
}

# Give the floor of read_mv or read_ua from the search's limits
proc bonsize::vread::Floor {figure} {
    return [dict get $bonsize::search::limits $figure]
}

# Give the levels of a read_level run from its lowest and highest level and step
proc bonsize::vread::levels {low high step} {
    foreach {name value} [list vread_low $low vread_high $high vread_step $step] {
        if {![bonsize::params::IsNumber $value]} {
            error "$name is '$value', not a number"
        }
    }
    if {$step <= 0 || $high < $low} {
        error "no levels from $low V to $high V in steps of $step V"
    }
    set found {}
    for {set index 0} {$low + $index * $step < $high + $step / 2} {incr index} {
        lappend found [expr {round(($low + $index * $step) * 1e4) / 1e4}]
    }
    return $found
}

# Read a read_level run folder: the read margin at each level of the map, and
# the read current against the word-line level up to where the cell loses its state.
# A level where the butterfly and the N-curve find different equilibrium points
# is undecided, which the window counts as a miss of the margin, since near
# collapse the N-curve can cross zero twice more than the butterfly.
proc bonsize::vread::map {folder levels} {
    set margins [margins $folder $levels]

    # Keep the current while the stored-1 node stays above mid-supply and the stored-0 node below
    set path [file join $folder level_current.dat]
    set currents {}
    foreach row [bonsize::margins::sweep $path 8] {
        lassign $row level stored0 - stored1 - current - supply
        if {$stored1 <= $supply / 2 || $stored0 >= $supply / 2} {
            break
        }
        lappend currents [list $level [expr {1e6 * $current}]]
    }
    if {[llength $currents] == 0} {
        error "$path: the cell holds no state at the lowest level of the sweep"
    }
    return [dict create margins $margins currents $currents]
}

# Read the read margin at each level of a read_level run, from the lowest level
# up. With a floor, stop after the first level that is undecided or below it,
# since no level above it can be in the window.
proc bonsize::vread::margins {folder levels {floor ""}} {
    set found {}
    set index 0
    foreach level $levels {
        if {[catch {bonsize::margins::snm $folder level_$index} figures]} {
            if {![string match "the butterfly has * equilibrium points and the N-curve *" $figures]} {
                error $figures
            }
            lappend found [list $level undecided]
        } else {
            lappend found [list $level [dict get $figures read_mv]]
        }
        if {$floor ne "" && ([lindex $found end 1] eq "undecided" || [lindex $found end 1] < $floor)} {
            break
        }
        incr index
    }
    return $found
}

# Give the highest level at which a falling figure still meets its floor,
# counted from the lowest level up and interpolated between points. A floor
# met at every point gives the top of the map, and one met nowhere gives none.
# An undecided point ends the range at the point below it.
proc bonsize::vread::Highest {points floor} {
    set points [lsort -real -index 0 [Checked $points undecided]]
    lassign [lindex $points 0] level value
    if {$value eq "undecided" || $value < $floor} {
        return none
    }
    foreach point [lrange $points 1 end] {
        lassign $point next nextValue
        if {$nextValue eq "undecided"} {
            return $level
        }
        if {$nextValue < $floor} {
            return [expr {$level + ($next - $level) * ($value - $floor) / ($value - $nextValue)}]
        }
        set level $next
        set value $nextValue
    }
    return $level
}

# Give the lowest level from which a rising figure meets its floor, counted
# from the highest level down, as Highest does on the mirrored levels
proc bonsize::vread::Lowest {points floor} {
    set mirrored [lmap point [Checked $points] {list [expr {-[lindex $point 0]}] [lindex $point 1]}]
    set level [Highest $mirrored $floor]
    return [expr {$level eq "none" ? "none" : -$level}]
}

# Give the middle of two levels, rounded down to 1 mV
proc bonsize::vread::Middle {low high} {
    return [expr {floor(500.0 * ($low + $high)) / 1000.0}]
}

# Interpolate a figure at a level inside its points. Above the last point of
# the current the cell has lost its state, which gives no current.
proc bonsize::vread::At {points level} {
    set points [lsort -real -index 0 [Checked $points]]
    lassign [lindex $points 0] first
    lassign [lindex $points end] last
    if {$level < $first - 1e-9 || $level > $last + 1e-9} {
        error [format "level %.4f V is outside the points from %.4f V to %.4f V" $level $first $last]
    }
    return [bonsize::margins::Interpolate $points $level]
}

# Give the read margin of a map at a level below its first undecided level
proc bonsize::vread::margin {map level} {
    set points {}
    foreach point [lsort -real -index 0 [Checked [dict get $map margins] undecided]] {
        if {[lindex $point 1] eq "undecided"} {
            break
        }
        lappend points $point
    }
    if {[llength $points] == 0} {
        error [format "no decided read margin at %.4f V" $level]
    }
    return [At $points $level]
}

# Give the read current of a map at a level, none above the level where the cell lost its state
proc bonsize::vread::current {map level} {
    set points [lsort -real -index 0 [Checked [dict get $map currents]]]
    if {$level > [lindex $points end 0] + 1e-9} {
        return 0.0
    }
    return [At $points $level]
}

proc bonsize::vread::Checked {points {allowed {}}} {
    if {[llength $points] == 0} {
        error "no points"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![bonsize::params::IsNumber [lindex $point 0]]
                || !([bonsize::params::IsNumber [lindex $point 1]] || [lindex $point 1] in $allowed)} {
            error "'$point' is not a level and a number"
        }
    }
    return $points
}

# Find the window of vread from the maps of every condition, given as a dict
# of condition and map. The low end leaves the tolerance and the settling
# above the lowest level that gives the read current everywhere, and the high
# end leaves the tolerance below the highest level that keeps the read margin
# everywhere. Give the window with the condition that sets each end, or the
# reason why there is none.
proc bonsize::vread::window {maps tolerance} {
    variable settling
    set marginFloor [Floor read_mv]
    set currentFloor [Floor read_ua]
    if {[dict size $maps] == 0} {
        error "no condition to find the window of vread at"
    }
    set low ""
    set high ""
    foreach condition [lsort [dict keys $maps]] {
        set map [dict get $maps $condition]
        set top [Highest [dict get $map margins] $marginFloor]
        set bottom [Lowest [dict get $map currents] $currentFloor]
        if {$top eq "none"} {
            return [dict create found 0 reason [format "the read margin at %s is below %g mV at every level of the map" \
                [Place $condition] $marginFloor]]
        }
        if {$bottom eq "none"} {
            return [dict create found 0 reason [format "the read current at %s is below %g uA at every level where the cell holds" \
                [Place $condition] $currentFloor]]
        }
        if {$high eq "" || $top - $tolerance < $high} {
            set high [expr {$top - $tolerance}]
            set highAt $condition
        }

        # Name the top of the map where the margin holds at every level, since the window may reach higher
        set mapTop [tcl::mathfunc::max {*}[lmap point [dict get $map margins] {lindex $point 0}]]
        if {abs($high - ($mapTop - $tolerance)) < 1e-9} {
            set highAt {top of the map}
        }
        if {$low eq "" || $bottom + $tolerance + $settling > $low} {
            set low [expr {$bottom + $tolerance + $settling}]
            set lowAt $condition
        }
    }
    if {$low > $high} {
        return [dict create found 0 low $low high $high low_at $lowAt high_at $highAt reason [format \
            "the read current at %s needs vread at %.4f V or above, but the read margin at %s allows at most %.4f V" \
            [Place $lowAt] $low [Place $highAt] $high]]
    }
    return [dict create found 1 low $low high $high low_at $lowAt high_at $highAt vread [Middle $low $high]]
}

proc bonsize::vread::Place {condition} {
    if {[llength $condition] != 3} {
        return "the $condition"
    }
    lassign $condition corner temp vdd
    return "$corner, $temp C, $vdd V"
}
