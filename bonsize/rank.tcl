# Search ranking

namespace eval bonsize::rank {
    # Export every procedure, so that bonsize::search can import it under its old name
    namespace export *

    # Rank by standby current among cells whose areas lie within this share of the least
    variable band 0.05
}

# Choose each geometry's level in the middle of its passing levels, and rank
# the geometries by drawn area and standby current (pass 1). A window of vneg
# narrower than the rail's error on either side is a miss.
proc bonsize::rank::choose {summaries} {
    namespace upvar ::bonsize::grid fine fine
    namespace upvar ::bonsize::search limits limits
    set chosen {}
    foreach summary $summaries {
        set records [dict get $summary records]
        set best ""
        if {[dict get $summary low] ne ""} {
            set high [dict get $summary high]
            set low [dict get $summary low]
            set middle [bonsize::grid::Round [expr {$fine * round(($high + $low) / 2 / $fine)}]]
            foreach record $records {
                if {abs([dict get $record vneg] - $middle) < $fine / 2} {
                    set best [dict merge $record [dict create tolerance_v [expr {min($high - $middle, $middle - $low)}]]]
                }
            }
        }
        if {$best eq ""} {
            # Keep the most fully solved level that misses the fewest rows by the least
            foreach key {hold4_v hold_v} {
                foreach record $records {
                    if {[dict get $record $key] eq ""} {
                        continue
                    }
                    if {$best eq "" || [Worse $best $record]} {
                        set best $record
                    }
                }
                if {$best ne ""} {
                    break
                }
            }
            if {$best eq ""} {
                set best [lindex $records 0]
            }
            dict set best tolerance_v ""
        }
        set window [dict get $limits vneg_window]
        set tolerance [dict get $best tolerance_v]
        if {$tolerance ne "" && $tolerance < $window - 1e-9} {
            dict set best misses vneg_window [expr {1 - $tolerance / $window}]
        }
        if {![dict exists $best area_um2]} {
            dict set best area_um2 [bonsize::grid::Area $best]
        }
        lappend chosen $best
    }
    return [Order $chosen]
}

# Tell whether record a misses more, or by more, than record b
proc bonsize::rank::Worse {a b} {
    set ma [dict get $a misses]
    set mb [dict get $b misses]
    if {[dict size $ma] != [dict size $mb]} {
        return [expr {[dict size $ma] > [dict size $mb]}]
    }
    return [expr {[Sum $ma] > [Sum $mb]}]
}

proc bonsize::rank::Sum {misses} {
    set total 0.0
    dict for {row over} $misses {
        set total [expr {$total + $over}]
    }
    return $total
}

# Order records as the plan's Search section ranks them. Records that miss no
# row come first: the least drawn area, except that among areas within the
# band of the least one the least standby current per bit goes first. The
# band makes no pairwise order, so the least area left sets the band at each
# step. Records with misses follow, the fewest and smallest misses first.
proc bonsize::rank::Order {records} {
    variable band
    set clean {}
    set missing {}
    foreach record $records {
        if {[dict size [dict get $record misses]] == 0} {
            lappend clean $record
        } else {
            lappend missing $record
        }
    }

    # Take the least standby current within the band of the least area left
    set ordered {}
    set left [lsort -command bonsize::rank::Smaller $clean]
    while {[llength $left] > 0} {
        set top [expr {[dict get [lindex $left 0] area_um2] * (1 + $band) + 1e-9}]
        set best 0
        for {set index 1} {$index < [llength $left] && [dict get [lindex $left $index] area_um2] <= $top} {incr index} {
            if {[Leaner [lindex $left $index] [lindex $left $best]] < 0} {
                set best $index
            }
        }
        lappend ordered [lindex $left $best]
        set left [lreplace $left $best $best]
    }
    return [concat $ordered [lsort -command bonsize::rank::Rank $missing]]
}

# Order by drawn area, then as Leaner does
proc bonsize::rank::Smaller {a b} {
    set difference [expr {[dict get $a area_um2] - [dict get $b area_um2]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    return [Leaner $a $b]
}

# Order by standby current per bit, then by the shorter fall, which shortens the cycle
proc bonsize::rank::Leaner {a b} {
    set ia [dict get $a idda_a]
    set ib [dict get $b idda_a]
    if {$ia ne $ib} {
        if {$ia eq ""} {
            return 1
        }
        if {$ib eq ""} {
            return -1
        }
        if {$ia != $ib} {
            return [expr {$ia < $ib ? -1 : 1}]
        }
    }
    if {[dict exists $a wl_fall] && [dict exists $b wl_fall] && [dict get $a wl_fall] != [dict get $b wl_fall]} {
        return [expr {[dict get $a wl_fall] < [dict get $b wl_fall] ? -1 : 1}]
    }
    return 0
}

# Order records with misses: fewer misses first, then smaller misses, then the smaller cell
proc bonsize::rank::Rank {a b} {
    if {[Worse $a $b]} {
        return 1
    }
    if {[Worse $b $a]} {
        return -1
    }
    if {[dict exists $a area_um2] && [dict exists $b area_um2]} {
        return [Smaller $a $b]
    }
    return [Leaner $a $b]
}

# Give the records that miss no row, in rank order
proc bonsize::rank::Meeting {records} {
    return [Order [lmap record $records {expr {[dict size [dict get $record misses]] == 0 ? $record : [continue]}}]]
}

# Number the pass-1 records of some summaries after a count
proc bonsize::rank::Number {summaries start} {
    set index $start
    return [lmap summary $summaries {
        dict set summary records [lmap record [dict get $summary records] {dict set record id [format s%05d [incr index]]}]
    }]
}

# Say whether the winner meets every row, or what it misses and by how much
proc bonsize::rank::Say {winner} {
    set misses [dict get $winner misses]
    set name "[bonsize::grid::Name $winner] at vneg [dict get $winner vneg] V"
    if {[dict size $misses] == 0} {
        return [list "$name meets every row of the search"]
    }
    set lines [list "no candidate meets every row; $name misses the fewest by the least"]
    dict for {row over} $misses {
        set at [expr {[dict exists $winner ${row}_at] ? " at [join [dict get $winner ${row}_at]]" : ""}]
        set figure [expr {[dict exists $winner $row] && [dict get $winner $row] ne "" ? " with [dict get $winner $row]" : ""}]
        lappend lines [format "misses %s%s%s (%.1f%% past its limit)" $row $at $figure [expr {100 * $over}]]
    }
    return $lines
}

# Give the best candidate of each of the best geometries, up to a count
proc bonsize::rank::Distinct {records count} {
    namespace upvar ::bonsize::grid sizeKeys sizeKeys
    set seen {}
    set found {}
    foreach record $records {
        set key [lmap name $sizeKeys {dict get $record $name}]
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        lappend found $record
        if {[llength $found] == $count} {
            break
        }
    }
    return $found
}

# Give the geometries that meet every pass-1 row and that no other beats in
# both drawn area and standby current per bit, smallest first
proc bonsize::rank::front {records} {
    set clean [lmap record $records {
        expr {[dict size [dict get $record misses]] == 0 && [dict get $record idda_a] ne "" ? $record : [continue]}
    }]
    set found {}
    set least ""
    foreach record [lsort -command bonsize::rank::Smaller $clean] {
        set idda [dict get $record idda_a]
        if {$least eq "" || $idda < $least} {
            lappend found $record
            set least $idda
        }
    }
    return $found
}

# Print the front of area against standby current per bit
proc bonsize::rank::Front {records} {
    set found [front $records]
    puts "search: the front of area against standby current per bit at TT, 27 C, 1.2 V holds [llength $found] geometries"
    foreach record $found {
        puts [format "search:   %-40s %7.2f um2 %8.1f pA at vneg %.3f V" [bonsize::grid::Name $record] [dict get $record area_um2] \
            [expr {1e12 * [dict get $record idda_a]}] [dict get $record vneg]]
    }
}

# Label a record chosen, failing, sent on to the next pass or ranked out
proc bonsize::rank::Verdict {record onward} {
    if {[dict exists $record verdict] && [dict get $record verdict] ne ""} {
        return $record
    }
    if {![dict exists $record decided]} {
        dict set record decided solver
    }
    if {$onward eq "chosen"} {
        dict set record verdict chosen
    } elseif {[dict size [dict get $record misses]] > 0} {
        dict set record verdict fails
    } elseif {$onward ne ""} {
        dict set record verdict $onward
    } else {
        dict set record verdict ranked_out
    }
    return $record
}
