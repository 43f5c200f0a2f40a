# Search results

namespace eval bonsize::results {
    # Export every procedure, so that bonsize::search can import it under its old name
    namespace export *

    # Columns of results/search.csv
    variable columns {
        pass id rank verdict decided misses
        access_w access_l access_fingers latch_w latch_l area_um2 vneg vread vread_tolerance read_edge write_rise wl_fall
        hold_v hold_at ratio_1.08 ratio_1.2 ratio_1.32 idda_pa tolerance_mv hold4_v access_v access4_v
        hold4_sim_v vread_low vread_low_at vread_high vread_high_at read_mv read_mv_at read_ua read_ua_at
        w0_ns w1_ns w0_ns_nqs w1_ns_nqs kept_v kept_v_nqs
        device_v device_v_nqs wl_rise_ns solver_apart_mv solver4_apart_mv
        hold_samples_failing hold_samples_mean hold_samples_sd hold_samples_mean4sd
        disturb_at disturb4_closest_v disturb4_sigma4 disturb4_sigma4_nqs
        disturb_samples_failing disturb_samples_mean disturb_samples_sd
        note
    }
}

# Give one record as a CSV row
proc bonsize::results::Row {pass record} {
    variable columns
    set fields {}
    foreach column $columns {
        switch -- $column {
            pass {
                set value $pass
            }
            misses {
                set value [join [lmap {row over} [dict get $record misses] {format %s:%.3g $row $over}] " "]
            }
            ratio_1.08 - ratio_1.2 - ratio_1.32 {
                set index [lsearch -exact {ratio_1.08 ratio_1.2 ratio_1.32} $column]
                set value [expr {[dict exists $record ratios] ? [lindex [dict get $record ratios] $index] : ""}]
            }
            idda_pa {
                set value [expr {[dict exists $record idda_a] && [dict get $record idda_a] ne "" ? 1e12 * [dict get $record idda_a] : ""}]
            }
            tolerance_mv {
                set value [expr {[dict exists $record tolerance_v] && [dict get $record tolerance_v] ne "" ? 1e3 * [dict get $record tolerance_v] : ""}]
            }
            hold_at - read_mv_at - read_ua_at - vread_low_at - vread_high_at - disturb_at {
                set value [expr {[dict exists $record $column] ? [join [dict get $record $column] " "] : ""}]
            }
            default {
                set value [expr {[dict exists $record $column] ? [dict get $record $column] : ""}]
                if {$pass == 1 && $column in {vread vread_tolerance read_edge write_rise wl_fall}} {
                    set value any
                }
            }
        }
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.6g $value]
        }
        lappend fields [Field $value]
    }
    return [join $fields ,]
}

# Quote a CSV field that holds a comma or a quote
proc bonsize::results::Field {value} {
    if {[string match {*[,"]*} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

# Write every record of the three passes
proc bonsize::results::results {path screened simulated confirmed} {
    variable columns
    set lines [list [join $columns ,]]
    foreach pass {1 2 3} records [list $screened $simulated $confirmed] {
        foreach record $records {
            lappend lines [Row $pass $record]
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read results back, failing on a garbled file
proc bonsize::results::records {path} {
    variable columns
    if {![file readable $path]} {
        error "$path: no such results file (run 'bonsize search')"
    }
    package require csv
    set handle [open $path r]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path: the header is not that of search results"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $number has [llength $fields] fields, expected [llength $columns]"
        }
        set record {}
        foreach column $columns field $fields {
            dict set record $column $field
        }
        if {[dict get $record pass] ni {1 2 3}} {
            error "$path: line $number has pass '[dict get $record pass]'"
        }
        foreach key {access_w access_l access_fingers latch_w latch_l vneg} {
            if {![bonsize::params::IsNumber [dict get $record $key]]} {
                error "$path: line $number has $key '[dict get $record $key]', not a number"
            }
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "$path: no candidates"
    }
    return $records
}

# Write the chosen point into the parameter file
proc bonsize::results::Write {path winner command} {
    set header [list "bitcell4t sizes, word-line levels and read rail" \
        "Generated by the search of bonsize; rerun it rather than editing this file:" \
        "  $command" \
        [format "Candidate %s, rank 1 of pass 3; misses: %s" [dict get $winner id] \
            [expr {[dict size [dict get $winner misses]] == 0 ? "none" : [join [dict keys [dict get $winner misses]] ", "]}]]]
    bonsize::params::write $path [bonsize::simulate::Sizes $winner] $header
}
