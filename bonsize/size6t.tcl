# 6T comparison cell sizing

namespace eval bonsize::size6t {
    namespace export grid candidates judge choose run figures

    variable keys {pass_w pass_l pulldown_w pulldown_l pullup_w pullup_l}

    # The 6T rows that the sizes must meet, as signoff/sram4t.toml states them
    variable limits {read_mv 80.0 write_ns 1.0}

    # Areas closer than this count as equal, in um2
    variable same 1e-6
}

# Read the sizing grid, one 'grid KEY {VALUES}' line per size of bitcell6t
proc bonsize::size6t::grid {path} {
    variable keys
    set found [bonsize::params::Gather $path grid grid bonsize::size6t::Collect]

    # Require every size, inside the drawable ranges
    set ranges [bonsize::params::ranges bitcell6t]
    foreach key $keys {
        if {![dict exists $found $key]} {
            error "$path: missing key $key"
        }
        lassign [dict get $ranges $key] low high
        foreach value [dict get $found $key] {
            if {$value < $low || $value > $high} {
                error "$path: $key $value um is outside the range $low to $high um that bitcell6t can draw"
            }
        }
    }
    return $found
}

proc bonsize::size6t::Collect {varName args} {
    variable keys
    upvar 1 $varName found
    if {[llength $args] != 2} {
        error "expected 'grid KEY VALUES', got 'grid $args'"
    }
    lassign $args key values
    if {$key ni $keys} {
        error "unknown key $key"
    }
    if {[dict exists $found $key]} {
        error "key $key given twice"
    }
    if {[llength $values] == 0} {
        error "$key has no values"
    }
    foreach value $values {
        if {![bonsize::params::IsNumber $value] || $value <= 0} {
            error "$key value '$value' is not a positive number"
        }
    }
    dict set found $key $values
}

# Give every candidate of the grid with its drawn areas, the smallest painted area first
proc bonsize::size6t::candidates {grid {cells {}}} {
    variable keys
    set combinations [list {}]
    foreach key $keys {
        set next {}
        foreach combination $combinations {
            foreach value [dict get $grid $key] {
                lappend next [dict merge $combination [dict create $key $value]]
            }
        }
        set combinations $next
    }
    set candidates {}
    foreach sizes $combinations {
        set area [bonsize::cells::area bitcell6t $sizes $cells]
        lappend candidates [dict merge $sizes [dict create \
            painted_um2 [dict get $area painted] outline_um2 [dict get $area outline] \
            cell_ratio [Ratio $sizes pulldown] pullup_ratio [Ratio $sizes pullup]]]
    }
    return [lsort -command bonsize::size6t::Smaller $candidates]
}

# Give a device's W/L over the access device's W/L
proc bonsize::size6t::Ratio {sizes device} {
    set strength [expr {[dict get $sizes ${device}_w] / [dict get $sizes ${device}_l]}]
    return [expr {$strength / ([dict get $sizes pass_w] / [dict get $sizes pass_l])}]
}

# Order candidates by painted area, then by outline
proc bonsize::size6t::Smaller {one two} {
    variable same
    foreach key {painted_um2 outline_um2} {
        set difference [expr {[dict get $one $key] - [dict get $two $key]}]
        if {abs($difference) > $same} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

# Judge one candidate from its figures at each condition, a dict of condition to
# {read_mv R w0_ns W w1_ns W} where a missing figure fails the candidate. Each
# condition of a given list must be there, and one that is not is a miss.
proc bonsize::size6t::judge {figures {conditions {}}} {
    variable limits
    if {[dict size $figures] == 0 && [llength $conditions] == 0} {
        error "no conditions to judge"
    }
    set read {}
    set write {}
    set misses {}
    foreach condition $conditions {
        if {![dict exists $figures $condition]} {
            lappend misses "no figures at [join $condition]"
        }
    }
    dict for {condition values} $figures {
        foreach key {read_mv w0_ns w1_ns} {
            if {![dict exists $values $key] || ![bonsize::params::IsNumber [dict get $values $key]]} {
                lappend misses "no $key at [join $condition]"
                continue
            }
            set value [dict get $values $key]
            if {$key eq "read_mv"} {
                if {$read eq "" || $value < [lindex $read 0]} {
                    set read [list $value $condition]
                }
            } elseif {$write eq "" || $value > [lindex $write 0]} {
                set write [list $value $condition $key]
            }
        }
    }
    if {$read ne "" && [lindex $read 0] < [dict get $limits read_mv]} {
        lappend misses [format "read margin %.1f mV at %s" {*}[lreplace $read 1 1 [join [lindex $read 1]]]]
    }
    if {$write ne "" && [lindex $write 0] > [dict get $limits write_ns]} {
        lappend misses [format "%s %.3f ns at %s" [lindex $write 2] [lindex $write 0] [join [lindex $write 1]]]
    }
    return [dict create met [expr {[llength $misses] == 0}] misses $misses \
        read_mv [lindex $read 0] read_at [lindex $read 1] \
        write_ns [lindex $write 0] write_at [lindex $write 1] write_of [lindex $write 2]]
}

# Choose from judged candidates of equal area: the met one with the widest least read margin.
# Give the index of the choice, or -1 where none is met.
proc bonsize::size6t::choose {verdicts} {
    set best -1
    set margin ""
    set index 0
    foreach verdict $verdicts {
        if {[dict get $verdict met] && ($margin eq "" || [dict get $verdict read_mv] > $margin)} {
            set best $index
            set margin [dict get $verdict read_mv]
        }
        incr index
    }
    return $best
}

# Give the deck of one 6T bench for one candidate at one condition, with the devices
# as drawn, since the extracted cell's devices take pre_layout=0 as the search's do
proc bonsize::size6t::Deck {bench sizes condition edges} {
    lassign $condition corner temp vdd
    set handle [open [file join $bonsize::home benches $bench.sp] r]
    set rest [lassign [split [read $handle] \n] title]
    close $handle
    set handle [open [file join $bonsize::home cells bitcell6t.spice] r]
    set cell [join [lmap line [split [bonsize::params::fill [read $handle] $sizes] \n] {
        expr {[regexp -nocase {^x\S*\s.*\ysg13_lv_[np]mos\y} $line] ? "$line $bonsize::search::drawn" : $line}
    }] \n]
    close $handle
    set body [bonsize::params::fill [join $rest \n] $edges vdd]
    return [join [list $title [bonsize::ngspice::header $corner $temp] ".param vdd=$vdd" $cell $body] \n]
}

# Simulate candidates in order of area, a whole group of equal area at a time, until a
# group holds a candidate that meets both rows at every condition, or the count limit is
# spent. Give the rows of every simulated candidate and the choice.
proc bonsize::size6t::run {candidates work workers limit edges} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "limit '$limit' is not a whole number of at least 1"
    }
    set conditions [bonsize::leakage::conditions]
    set rows {}
    set spent 0
    set start 0
    while {$start < [llength $candidates]} {
        # Take the next group of equal area
        set first [lindex $candidates $start]
        set end $start
        while {$end + 1 < [llength $candidates] && [Smaller $first [lindex $candidates [expr {$end + 1}]]] == 0} {
            incr end
        }
        set group [lrange $candidates $start $end]
        set start [expr {$end + 1}]
        if {$spent + [llength $group] > $limit} {
            return [dict create rows $rows choice {} spent $spent \
                reason "the limit of $limit candidates is spent before a candidate meets both rows"]
        }
        incr spent [llength $group]
        puts [format "size6t: %d candidates of %.4f um2 at %d conditions" [llength $group] \
            [dict get $first painted_um2] [llength $conditions]]

        # Run both benches of every candidate at every condition. Clear each candidate's
        # folder first, so that no sweep of an earlier run is read as this one's.
        set jobs {}
        set number 0
        foreach sizes $group {
            incr number
            file delete -force [file join $work c${spent}_$number]
            foreach condition $conditions {
                set name [join $condition _]
                foreach bench {snm6t write6t} {
                    lappend jobs [file join $work c${spent}_$number ${bench}_$name] \
                        [Deck $bench $sizes $condition $edges]
                }
            }
        }
        set results [bonsize::ngspice::pool $jobs $workers]

        # Judge each candidate at every condition
        set verdicts {}
        set number 0
        foreach sizes $group {
            incr number
            set figures [figures $results [file join $work c${spent}_$number] $conditions]
            set verdict [judge $figures $conditions]
            lappend verdicts $verdict
            lappend rows [dict merge $sizes $verdict]
        }
        set chosen [choose $verdicts]
        if {$chosen >= 0} {
            return [dict create rows $rows choice [lindex $group $chosen] verdict [lindex $verdicts $chosen] \
                spent $spent reason ""]
        }
    }
    return [dict create rows $rows choice {} spent $spent reason "no candidate of the grid meets both rows"]
}

# Give one candidate's figures from its runs, with every condition present even
# where neither bench gave a figure, so that the judge sees the gap
proc bonsize::size6t::figures {results folder conditions} {
    set figures {}
    foreach condition $conditions {
        set name [join $condition _]
        dict set figures $condition {}

        # Read the margin of a finished read run
        set run [file join $folder snm6t_$name]
        lassign [dict get $results $run] status output
        if {$status eq "ok" && ![catch {bonsize::margins::snm $run} margins]} {
            dict set figures $condition read_mv [dict get $margins read_mv]
        }

        # Take both write times of a finished write run
        lassign [dict get $results [file join $folder write6t_$name]] status output
        if {$status eq "ok"} {
            foreach key {w0_ns w1_ns} {
                if {[dict exists $output $key]} {
                    dict set figures $condition $key [dict get $output $key]
                }
            }
        }
    }
    return $figures
}

# Write the simulated candidates as CSV
proc bonsize::size6t::csv {path rows header} {
    variable keys
    set columns [concat $keys {painted_um2 outline_um2 cell_ratio pullup_ratio read_mv read_at write_ns write_at write_of met misses}]
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines [join $columns ,]
    foreach row $rows {
        lappend lines [join [lmap column $columns {
            set value [dict get $row $column]
            if {$column in {read_at write_at}} {
                join $value " "
            } elseif {$column eq "misses"} {
                join $value "; "
            } elseif {[string is double -strict $value] && $column ni $keys && $column ne "met"} {
                format %.4g $value
            } else {
                set value
            }
        }] ,]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
