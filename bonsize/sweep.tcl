# Sweep results

namespace eval bonsize::sweep {
    namespace export parse worst

    # Which way each row's figure gets worse
    variable senses {stored0_v max read_mv min w0_ns max w1_ns max kept_v min ratio max}
}

# Read the per-run lines that 'signoff sim' prints for one bench into
# {corner temp vdd figures} entries; a run without figures gives {error TEXT}
proc bonsize::sweep::parse {output bench} {
    set runs {}
    foreach line [split $output \n] {
        if {![regexp "^[list $bench] (\\S+) temp=(\\S+) vdd=(\\S+): (.*)\$" $line -> corner temp vdd rest]} {
            continue
        }
        set figures {}
        set garbled 0
        foreach pair [split $rest ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value] && [string is double -strict $value]} {
                dict set figures $key $value
            } else {
                set garbled 1
            }
        }
        if {$garbled || [dict size $figures] == 0} {
            set figures [dict create error [string trim $rest]]
        }
        lappend runs [list $corner $temp $vdd $figures]
    }
    return $runs
}

# Find each candidate's worst figure of each row from {name corner temp vdd figures} entries
proc bonsize::sweep::worst {rows} {
    variable senses
    set found {}
    foreach row $rows {
        lassign $row name corner temp vdd figures
        set place "$corner $temp C $vdd V"
        dict for {key value} $figures {
            if {$key eq "error"} {
                dict set found $name error [list $value $place]
                continue
            }
            if {![dict exists $senses $key]} {
                continue
            }
            if {![string is double -strict $value]} {
                error "$name $key at $place is '$value', not a number"
            }
            set sense [dict get $senses $key]
            if {![dict exists $found $name $key]
                    || ($sense eq "max" && $value > [lindex [dict get $found $name $key] 0])
                    || ($sense eq "min" && $value < [lindex [dict get $found $name $key] 0])} {
                dict set found $name $key [list $value $place]
            }
        }
    }
    return $found
}
