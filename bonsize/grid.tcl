# Search grid

namespace eval bonsize::grid {
    # Export every procedure, so that bonsize::search can import it under its old name
    namespace export *

    # Keys of a grid file, each with its unit: the vneg walk, the sizes, the map of
    # read levels and the rail's tolerance, the edges, the coarse stage and how many
    # of its cells the fine stage refines, how many geometries each round of pass 2
    # takes and in how many rounds, and how many geometries pass 3 confirms
    variable keys {
        vneg_low V vneg_step V access_w um access_l um access_fingers fingers latch_w um latch_l um
        vread_low V vread_high V vread_step V vread_tolerance V
        read_edge ns write_rise ns wl_fall ns coarse {} refine {} survivors {} rounds {} confirm {}
    }

    # Sizes that make a geometry, in the order of its name
    variable sizeKeys {access_w access_l access_fingers latch_w latch_l}

    # Count at most this many fine levels on each side of a coarse step
    variable fine 0.001
}

# Read a grid file where only 'grid KEY VALUES' exists
proc bonsize::grid::grid {path} {
    variable keys
    set found [bonsize::params::Gather $path grid grid bonsize::grid::Collect]
    foreach {key unit} $keys {
        if {![dict exists $found $key]} {
            error "$path: missing key $key"
        }
    }
    if {[catch {bonsize::vread::levels [dict get $found vread_low] [dict get $found vread_high] [dict get $found vread_step]} message]} {
        error "$path: $message"
    }

    # Keep the coarse stage on the grid's own values
    dict for {key values} [dict get $found coarse] {
        foreach value $values {
            if {[lsearch -real [dict get $found $key] $value] < 0} {
                error "$path: coarse $key $value is not one of the grid's values of $key"
            }
        }
    }

    # Check the sizes against what bitcell4t can draw
    set ranges [bonsize::params::ranges bitcell4t]
    dict for {key range} $ranges {
        lassign $range low high
        set unit [dict get $keys $key]
        foreach value [dict get $found $key] {
            if {$value < $low || $value > $high} {
                error "$path: $key $value $unit is outside the range $low to $high $unit that bitcell4t can draw"
            }
        }
    }

    # Keep the doubled access width drawable for the planted fault
    set widest [tcl::mathfunc::max {*}[dict get $found access_w]]
    set drawable [lindex [dict get $ranges access_w] 1]
    if {2 * $widest > $drawable + 1e-9} {
        error "$path: access_w reaches $widest um, but bitcell4t draws at most $drawable um, less than twice that"
    }
    return $found
}

proc bonsize::grid::Collect {varName key args} {
    variable keys
    upvar 1 $varName found
    if {![dict exists $keys $key]} {
        error "unknown key $key"
    }
    if {[dict exists $found $key]} {
        error "key $key given twice"
    }
    if {[llength $args] != 1 || [llength [lindex $args 0]] == 0} {
        error "expected 'grid $key VALUES'"
    }
    set values [lindex $args 0]
    if {$key eq "coarse"} {
        dict set found coarse [Stage $values]
        return
    }
    if {$key eq "access_fingers"} {
        foreach value $values {
            if {$value ni {1 2}} {
                error "access_fingers has '$value', not 1 or 2"
            }
        }
    }
    foreach value $values {
        if {$key eq "vneg_low"} {
            if {![bonsize::params::IsNumber $value] || [llength $values] != 1} {
                error "vneg_low is '$values', not one level in V"
            }
            if {$value < $bonsize::params::vnegFloor} {
                error "vneg_low $value V is below the $bonsize::params::vnegFloor V floor that the 1.65 V gate limit sets at 1.32 V"
            }
            if {$value >= 0} {
                error "vneg_low $value V is not below 0 V"
            }
            continue
        }
        if {![bonsize::params::IsNumber $value] || $value <= 0} {
            error "$key has '$value', not a positive number"
        }
    }
    if {$key eq "vneg_step"} {
        if {[llength $values] != 1 || $values > 0.1 || $values < 0.002} {
            error "vneg_step is '$values', not one step from 0.002 V to 0.1 V"
        }
    }
    if {$key in {survivors confirm refine rounds}} {
        if {[llength $values] != 1 || ![string is integer -strict $values]} {
            error "$key is '$values', not a whole number"
        }
    }
    if {[string match vread_* $key] && [llength $values] != 1} {
        error "$key is '$values', not one level in V"
    }
    dict set found $key $values
}

# Read the coarse stage: a coarser list of values for some sizes
proc bonsize::grid::Stage {values} {
    if {[catch {dict size $values}]} {
        error "coarse is '$values', not a list of KEY {VALUES}"
    }
    dict for {key list} $values {
        if {$key ni {access_w access_l latch_w latch_l}} {
            error "coarse names $key, not one of access_w, access_l, latch_w and latch_l"
        }
        if {[llength $list] == 0} {
            error "coarse $key has no values"
        }
        foreach value $list {
            if {![bonsize::params::IsNumber $value] || $value <= 0} {
                error "coarse $key has '$value', not a positive number"
            }
        }
    }
    return $values
}

# Give the coarse word-line levels from 0 V down to the floor
proc bonsize::grid::Coarse {grid} {
    set step [dict get $grid vneg_step]
    set floor [dict get $grid vneg_low]
    set levels {}
    for {set k 0} {-$k * $step >= $floor - 1e-9} {incr k} {
        lappend levels [Round [expr {-$k * $step}]]
    }
    return $levels
}

proc bonsize::grid::Round {vneg} {
    return [expr {round($vneg * 1e4) / 1e4}]
}

# Give every cell geometry of the grid, or of its coarse stage. A folded
# access device is kept only where it draws a smaller cell than one finger.
proc bonsize::grid::geometries {grid {stage fine}} {
    variable sizeKeys
    if {$stage eq "coarse"} {
        set grid [dict merge $grid [dict get $grid coarse]]
    }
    set found {}
    foreach geometry [Product $grid $sizeKeys] {
        if {[Folds $geometry]} {
            lappend found $geometry
        }
    }
    return $found
}

# Tell whether a geometry is worth drawing: one finger always, and two where
# each finger is drawable and the cell comes out smaller than with one
proc bonsize::grid::Folds {geometry} {
    if {[dict get $geometry access_fingers] == 1} {
        return 1
    }
    set finger [expr {[dict get $geometry access_w] / 2.0}]
    if {$finger < 0.15 - 1e-9 || abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
        return 0
    }
    return [expr {[Area $geometry] < [Area [dict replace $geometry access_fingers 1]]}]
}

# Give the painted area of a geometry's drawn cell, in um2
proc bonsize::grid::Area {geometry} {
    variable AreaOf
    variable sizeKeys
    set key [lmap name $sizeKeys {dict get $geometry $name}]
    if {![info exists AreaOf($key)]} {
        set sizes [dict filter $geometry key {*}$sizeKeys]
        set AreaOf($key) [dict get [bonsize::cells::area bitcell4t $sizes] painted]
    }
    return $AreaOf($key)
}

# Give every choice of edges of the grid
proc bonsize::grid::edges {grid} {
    return [Product $grid {read_edge write_rise wl_fall}]
}

# Give every combination of the values of some grid keys, the first key varying slowest
proc bonsize::grid::Product {grid keys} {
    set found [list {}]
    foreach key $keys {
        set next {}
        foreach partial $found {
            foreach value [dict get $grid $key] {
                lappend next [dict merge $partial [dict create $key $value]]
            }
        }
        set found $next
    }
    return $found
}

# Count the grid's candidates, with vneg on the 1 mV grid from 0 V down to
# its lowest level and vread at each level of the map. The coarse walk and the
# bisections decide every level of vneg, and the map every level of vread.
proc bonsize::grid::count {grid {geometries ""}} {
    if {$geometries eq ""} {
        set geometries [geometries $grid]
    }
    return [expr {[llength $geometries] * [Each $grid]}]
}

# Give the candidates of one geometry
proc bonsize::grid::Each {grid} {
    variable fine
    set levels [expr {int(floor(-[dict get $grid vneg_low] / $fine + 1e-6)) + 1}]
    return [expr {$levels * [llength [Reads $grid]] * [llength [edges $grid]]}]
}

# Give the levels of the read map of the grid
proc bonsize::grid::Reads {grid} {
    return [bonsize::vread::levels [dict get $grid vread_low] [dict get $grid vread_high] [dict get $grid vread_step]]
}

# Give the coarse stage's count of candidates, failing where it passes the limit
proc bonsize::grid::Limit {grid limit} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "search: the count limit '$limit' is not a whole number of at least 1"
    }
    set total [count $grid [geometries $grid coarse]]
    if {$total > $limit} {
        error "search: the coarse stage holds $total candidates, over the limit of $limit"
    }
    return $total
}

proc bonsize::grid::Name {geometry} {
    dict with geometry {}
    set folded [expr {[info exists access_fingers] && $access_fingers > 1 ? " in $access_fingers fingers" : ""}]
    return [format "access %g/%g%s latch %g/%g" $access_w $access_l $folded $latch_w $latch_l]
}

# Give the fine stage's geometries around some seeds: for each size, the
# grid's values that lie between the coarse values on either side of the
# seed's, with both finger counts where they fold
proc bonsize::grid::Neighbours {seeds grid} {
    set found {}
    foreach seed $seeds {
        set around $grid
        foreach key {access_w access_l latch_w latch_l} {
            set values [dict get $grid $key]
            set coarse [expr {[dict exists $grid coarse $key] ? [lsort -real [dict get $grid coarse $key]] : $values}]
            set value [dict get $seed $key]
            set at [lsearch -real $coarse $value]
            set below [expr {$at > 0 ? [lindex $coarse [expr {$at - 1}]] : -Inf}]
            set above [expr {$at >= 0 && $at < [llength $coarse] - 1 ? [lindex $coarse [expr {$at + 1}]] : Inf}]
            if {$at < 0} {
                set below $value
                set above $value
            }
            set kept {}
            foreach candidate $values {
                if {($candidate > $below && $candidate < $above) || $candidate == $value} {
                    lappend kept $candidate
                }
            }
            dict set around $key $kept
        }
        foreach geometry [geometries [dict remove $around coarse]] {
            if {$geometry ni $found} {
                lappend found $geometry
            }
        }
    }
    return $found
}

# Give the variables of a choice that sit on an edge of the grid, each as
# {KEY low|high VALUE}. The finger count has no edge that a wider grid could pass.
proc bonsize::grid::Bounds {choice grid} {
    variable fine
    set found {}
    foreach key {access_w access_l latch_w latch_l wl_fall} {
        if {![dict exists $choice $key]} {
            continue
        }
        set values [lsort -real [dict get $grid $key]]
        set value [dict get $choice $key]
        if {[llength $values] > 1 && abs($value - [lindex $values 0]) < 1e-9} {
            lappend found [list $key low $value]
        } elseif {[llength $values] > 1 && abs($value - [lindex $values end]) < 1e-9} {
            lappend found [list $key high $value]
        }
    }
    set vneg [dict get $choice vneg]
    if {$vneg <= [dict get $grid vneg_low] + $fine / 2} {
        lappend found [list vneg low $vneg]
    }
    if {$vneg >= -$fine / 2} {
        lappend found [list vneg high $vneg]
    }
    if {[dict exists $choice vread] && [string is double -strict [dict get $choice vread]]} {
        set vread [dict get $choice vread]
        set tolerance [dict get $grid vread_tolerance]
        if {$vread - $tolerance - $bonsize::vread::settling <= [dict get $grid vread_low] + 1e-9} {
            lappend found [list vread low $vread]
        }
        if {$vread + $tolerance >= [dict get $grid vread_high] - 1e-9
                || ([dict exists $choice vread_high_at] && [dict get $choice vread_high_at] eq "top of the map")} {
            lappend found [list vread high $vread]
        }
    }
    return $found
}
