# Parameter file

namespace eval bonsize::params {
    namespace export read write ranges check load fill

    # The keys of design/sizes.tcl and their units
    variable keys {
        vneg       V
        access_w   um
        access_l   um
        access_fingers fingers
        latch_w    um
        latch_l    um
        vread      V
        vread_tolerance V
        read_edge  ns
        write_rise ns
        wl_fall    ns
    }

    # Cells with a parameter file of their own, its name in design/, the variable that
    # may move it and its keys; every other cell reads design/sizes.tcl
    variable own {
        bitcell6t {
            file sizes6t.tcl
            variable BONSIZE_SIZES6T
            keys {
                pass_w     um
                pass_l     um
                pulldown_w um
                pulldown_l um
                pullup_w   um
                pullup_l   um
            }
        }
    }

    # The access device of a deselected cell sees vdd - vneg across its gate,
    # so vneg stays at or above 1.65 V - 1.32 V (SG13G2 Process Specification, Section 2.1).
    variable vnegFloor -0.33
    variable vnegCeiling 0.0

    # The read rail lies between ground and the lowest supply of the cell rows
    variable vreadCeiling 1.08
}

# Record the sizes a drawing script can draw; ranges reads the same declaration from the file
proc bonsize::drawable {cell ranges} {
    variable drawn
    dict set drawn $cell $ranges
    return $ranges
}

# Tell whether a value is a number, refusing NaN, which passes every comparison
proc bonsize::params::IsNumber {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]}]
}

# Give a cell's parameter file, which BONSIZE_SIZES (or the cell's own variable) may move
# for tests and sweeps
proc bonsize::params::path {{cell {}}} {
    global env
    variable own
    set name sizes.tcl
    set variable BONSIZE_SIZES
    if {[dict exists $own $cell]} {
        set name [dict get $own $cell file]
        set variable [dict get $own $cell variable]
    }
    if {[info exists env($variable)] && $env($variable) ne ""} {
        return [file normalize $env($variable)]
    }
    return [file join $bonsize::home design $name]
}

# Give the keys and units of a cell's parameter file
proc bonsize::params::Keys {cell} {
    variable own
    variable keys
    if {[dict exists $own $cell]} {
        return [dict get $own $cell keys]
    }
    return $keys
}

# Read a cell's parameter file into a dict
proc bonsize::params::read {path {cell {}}} {
    set keys [Keys $cell]
    set found [Gather $path parameter param [list bonsize::params::Collect $keys]]

    # Check every key is there
    foreach {key unit} $keys {
        if {![dict exists $found $key]} {
            error "$path: missing key $key"
        }
    }
    return $found
}

# Read a file where only one command exists, such as 'param' or 'grid', into the dict
# that its collector fills, naming the file and line of any fault
proc bonsize::params::Gather {path kind command collector} {
    if {![file readable $path]} {
        error "$path: no such $kind file"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    if {[catch {Evaluate $text $command $collector} found options]} {
        error "$path: [Where $options] is garbled ($found)"
    }
    return $found
}

# Evaluate a file in a safe interpreter where only one command exists, which
# calls a collector with the name of the dict it fills and the command's words.
# A failing command raises an error whose code names its first line.
proc bonsize::params::Evaluate {text command collector} {
    set safe [interp create -safe]
    set found {}
    interp alias $safe $command {} {*}$collector found
    foreach name [$safe eval {info commands}] {
        if {$name ni [list $command rename]} {
            $safe eval [list rename $name {}]
        }
    }
    $safe eval {rename rename {}}

    # Run one complete command at a time to know its line
    set failed 0
    set pending ""
    set first 1
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending eq ""} {
            set first $number
        }
        append pending $line \n
        if {![info complete $pending]} {
            continue
        }
        set failed [catch {$safe eval $pending} message]
        set pending ""
        if {$failed} {
            break
        }
    }
    interp delete $safe
    if {!$failed && $pending ne ""} {
        set failed 1
        set message "missing close-brace"
    }
    if {$failed} {
        return -code error -errorcode [list BONSIZE LINE $first] $message
    }
    return $found
}

# Name the line that an Evaluate error came from
proc bonsize::params::Where {options} {
    set code [dict get $options -errorcode]
    if {[lrange $code 0 1] eq {BONSIZE LINE}} {
        return "line [lindex $code 2]"
    }
    return "the file"
}

proc bonsize::params::Collect {keys varName args} {
    upvar 1 $varName found
    if {[llength $args] != 3} {
        error "expected 'param NAME VALUE UNIT', got 'param $args'"
    }
    lassign $args key value unit
    if {![dict exists $keys $key]} {
        error "unknown key $key"
    }
    if {[dict exists $found $key]} {
        error "key $key given twice"
    }
    if {![IsNumber $value]} {
        error "$key is '$value', not a number"
    }
    if {$unit ne [dict get $keys $key]} {
        error "$key is in '$unit', expected [dict get $keys $key]"
    }
    dict set found $key $value
}

# Write a cell's parameter file from a dict, with the given header lines
proc bonsize::params::write {path sizes header {cell {}}} {
    set keys [Keys $cell]
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines ""
    foreach {key unit} $keys {
        if {![dict exists $sizes $key]} {
            error "cannot write $path: missing key $key"
        }
        lappend lines [format "param %-15s %9s %s" $key [dict get $sizes $key] $unit]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the drawable ranges that a cell's drawing script declares
proc bonsize::params::ranges {cell {cells {}}} {
    if {$cells eq ""} {
        set cells [file join $bonsize::home cells]
    }
    set path [file join $cells $cell.tcl]
    if {![file readable $path]} {
        error "$path: no drawing script for cell $cell"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # Take the first complete 'bonsize::drawable' command
    set command ""
    foreach line [split $text \n] {
        if {$command eq "" && ![regexp {^\s*bonsize::drawable\s} $line]} {
            continue
        }
        append command $line \n
        if {[info complete $command]} {
            break
        }
    }
    if {$command eq "" || ![info complete $command]} {
        error "$path: no complete 'bonsize::drawable' declaration"
    }
    if {[llength $command] != 3 || [lindex $command 1] ne $cell} {
        error "$path: expected 'bonsize::drawable $cell {KEY {MIN MAX} ...}'"
    }
    set ranges [lindex $command 2]
    if {[catch {dict size $ranges}]} {
        error "$path: drawable ranges are not a list of KEY {MIN MAX}"
    }
    dict for {key range} $ranges {
        if {[llength $range] != 2 || ![IsNumber [lindex $range 0]] || ![IsNumber [lindex $range 1]]
                || [lindex $range 0] > [lindex $range 1]} {
            error "$path: drawable range of $key is '$range', not MIN MAX"
        }
    }
    return $ranges
}

# Check sizes against the gate limit and a cell's drawable ranges
proc bonsize::params::check {sizes cell {cells {}}} {
    set keys [Keys $cell]

    # Refuse values that are not numbers
    dict for {key value} $sizes {
        if {![IsNumber $value]} {
            error "$key is '$value', not a number"
        }
    }

    # Refuse sizes and edges that are not positive
    foreach {key unit} $keys {
        if {$unit ne "V" && [dict exists $sizes $key] && [dict get $sizes $key] <= 0} {
            error "$key is [dict get $sizes $key] $unit, not positive"
        }
    }

    # Check the word-line levels of cells that read design/sizes.tcl
    if {[dict exists $keys vneg]} {
        CheckLevels $sizes
    }
    return [fits $sizes $cell $cells]
}

# Check sizes against a cell's drawable ranges alone, as an area estimate needs
proc bonsize::params::fits {sizes cell {cells {}}} {
    set keys [Keys $cell]
    dict for {key range} [ranges $cell $cells] {
        if {![dict exists $sizes $key]} {
            error "cell $cell draws $key, which the parameter file lacks"
        }
        lassign $range low high
        set value [dict get $sizes $key]
        if {$value < $low || $value > $high} {
            set unit [expr {[dict exists $keys $key] ? [dict get $keys $key] : "um"}]
            error "$key $value $unit is outside the range $low to $high $unit that $cell can draw"
        }
    }
    return $sizes
}

# Check vneg against the gate limit and vread against the supplies
proc bonsize::params::CheckLevels {sizes} {
    variable vnegFloor
    variable vnegCeiling
    variable vreadCeiling
    set vneg [dict get $sizes vneg]
    if {$vneg < $vnegFloor} {
        error "vneg $vneg V is below the $vnegFloor V floor that the 1.65 V gate limit sets at 1.32 V"
    }
    if {$vneg > $vnegCeiling} {
        error "vneg $vneg V is above 0 V"
    }

    # Keep the read rail and its tolerance between ground and the lowest supply
    foreach key {vread vread_tolerance} {
        if {![dict exists $sizes $key]} {
            error "the sizes lack $key"
        }
    }
    set vread [dict get $sizes vread]
    set tolerance [dict get $sizes vread_tolerance]
    if {$tolerance < 0} {
        error "vread_tolerance $tolerance V is negative"
    }
    if {$vread - $tolerance <= 0 || $vread + $tolerance >= $vreadCeiling} {
        error "vread $vread V with its tolerance of $tolerance V leaves the range 0 V to $vreadCeiling V"
    }
}

# Read and check the sizes that one cell draws
proc bonsize::params::load {cell {path {}} {cells {}}} {
    if {$path eq ""} {
        set path [path $cell]
    }
    return [check [read $path $cell] $cell $cells]
}

# Fill {name} placeholders from the sizes; any other placeholder fails unless kept
proc bonsize::params::fill {text sizes {keep {}}} {
    set out ""
    set start 0
    foreach {whole inner} [regexp -all -inline -indices {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
        lassign $whole first last
        set name [string range $text {*}$inner]
        if {[dict exists $sizes $name]} {
            append out [string range $text $start [expr {$first - 1}]] [dict get $sizes $name]
            set start [expr {$last + 1}]
        } elseif {$name ni $keep} {
            error "placeholder \{$name\} has no value in the parameter file"
        }
    }
    append out [string range $text $start end]
    return $out
}
