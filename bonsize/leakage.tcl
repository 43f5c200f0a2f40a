# Leakage characterisation

namespace eval bonsize::leakage {
    namespace export conditions device devices characterise deck path read write

    # The gate and drain grid step, and the extra drain points beside each
    # source. Below about 4 kT/q from the source the drain current is far from
    # exponential in the drain voltage, so the points there are close.
    variable step 0.02
    variable dense {1e-6 1e-5 1e-4 1e-3 2e-3 5e-3 1e-2}

    # Bitline levels for the access device's source: held by the sense
    # amplifier up to 0.1 V, or driven to vdd by a write to another row
    variable levels {0 0.01 0.02 0.05 0.1}

    # Gate ranges below 0 and above vdd. The nMOS goes past the word-line
    # floor to find the knee, the pMOS past both rails for threshold shifts.
    variable gateBelow {nmos -0.6 pmos -0.2}
    variable gateAbove {nmos 0.0 pmos 0.2}

    # Voltage limits (SG13G2 Process Specification, Sections 2.1 to 2.3)
    variable gateFloor -0.33
    variable deviceLimit 1.65

    variable columns {device type params w_um l_um corner temp_C vdd_V vg_V vd_V vs_V vb_V id_A ig_A is_A ib_A legal}
    variable processes {tt ss ff sf fs}
    variable supplies {1.08 1.2 1.32}
    variable temperatures {0 27 85}
}

# Give the 45 conditions of the cell rows as {corner temp vdd} triples
proc bonsize::leakage::conditions {} {
    variable processes
    variable supplies
    variable temperatures
    set found {}
    foreach corner $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                lappend found [list $corner $temp $vdd]
            }
        }
    }
    return $found
}

# Give the table file of one condition
proc bonsize::leakage::path {folder corner temp vdd} {
    return [::file join $folder [format %s_%s_%s.csv $corner $temp $vdd]]
}

# Give a device spec from TYPE:W:L, optionally named and with instance parameters
proc bonsize::leakage::device {type w l {name {}} {params {}}} {
    if {$type ni {nmos pmos}} {
        error "device type '$type' is neither nmos nor pmos"
    }
    foreach {key value} [list w $w l $l] {
        if {![bonsize::params::IsNumber $value] || $value <= 0} {
            error "device $key '$value' is not a positive number of um"
        }
    }
    if {$name eq ""} {
        set name [format %s_%g_%g $type $w $l]
    }
    if {![regexp {^[A-Za-z0-9_.]+$} $name]} {
        error "device name '$name' may hold only letters, digits, '_' and '.'"
    }
    foreach pair $params {
        if {![regexp {^[a-z_]+=[0-9.eE+-]+[a-z]*$} $pair]} {
            error "device parameter '$pair' is not NAME=VALUE"
        }
    }
    return [dict create name $name type $type w $w l $l params $params]
}

# Give the access and latch devices of a parameter file, each with the given
# device parameters
proc bonsize::leakage::devices {sizes {params {}}} {
    set fingers [expr {[dict exists $sizes access_fingers] ? [dict get $sizes access_fingers] : 1}]
    return [list \
        [access [dict get $sizes access_w] [dict get $sizes access_l] $fingers $params] \
        [device pmos [dict get $sizes latch_w] [dict get $sizes latch_l] {} $params]]
}

# Give the access device of a total width in fingers. A folded device keeps
# its total width and takes the kit's ng, which the drawn cell's LVS ignores
# after merging the fingers.
proc bonsize::leakage::access {w l fingers {params {}}} {
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "access fingers '$fingers' is not a whole number of at least 1"
    }
    if {$fingers == 1} {
        return [device nmos $w $l {} $params]
    }
    return [device nmos $w $l [format nmos_%g_%g_f%d $w $l $fingers] [concat $params ng=$fingers]]
}

# Round a voltage to the microvolt so that grid points compare exactly
proc bonsize::leakage::Volt {value} {
    return [expr {round($value * 1e6) / 1e6}]
}

# Give the gate points of one device type
proc bonsize::leakage::gates {type vdd} {
    variable step
    variable gateBelow
    variable gateAbove
    set low [dict get $gateBelow $type]
    set high [expr {$vdd + [dict get $gateAbove $type]}]
    set count [expr {round(($high - $low) / $step)}]
    if {abs($low + $count * $step - $high) > 1e-9} {
        error "vdd $vdd V is not on the $step V gate grid"
    }
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [Volt [expr {$low + $k * $step}]]
    }
    return $points
}

# Give the supply that the gate grid runs to. A supply off the grid takes the
# next grid point above it, so that the gates keep the same 20 mV points at
# every supply.
proc bonsize::leakage::Reach {vdd} {
    variable step
    return [Volt [expr {ceil($vdd / $step - 1e-6) * $step}]]
}

# Give the drain points for one source level, dense beside the source
proc bonsize::leakage::drains {vdd source} {
    variable step
    variable dense
    set count [expr {round($vdd / $step)}]
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [Volt [expr {min($k * $step, $vdd)}]]
    }
    lappend points [Volt $vdd] [Volt $source]
    foreach offset $dense {
        foreach side {-1 1} {
            set point [expr {$source + $side * $offset}]
            if {$point >= 0 && $point <= $vdd} {
                lappend points [Volt $point]
            }
        }
    }
    return [lsort -real -unique $points]
}

# Give the source levels of one device type
proc bonsize::leakage::sources {type vdd} {
    variable levels
    if {$type eq "pmos"} {
        return [list [Volt $vdd]]
    }
    return [concat $levels [list [Volt $vdd]]]
}

# Tell whether a bias point keeps to the voltage limits
proc bonsize::leakage::legal {type vg vd vs vb} {
    variable gateFloor
    variable deviceLimit
    if {$type eq "nmos" && $vg < $gateFloor - 1e-9} {
        return 0
    }
    return [expr {max($vg, $vd, $vs, $vb) - min($vg, $vd, $vs, $vb) <= $deviceLimit + 1e-9}]
}

# Write the deck of one device type at one condition.
#
# The deck tightens abstol, because at the default of 1 pA a DC sweep
# accepts each point after one step from the last point's linearisation, and
# reported picoampere currents 15% to 20% low against an operating point.
proc bonsize::leakage::deck {type devices corner temp vdd {header {}}} {
    variable step
    if {$header eq ""} {
        set header [bonsize::ngspice::header $corner $temp]
    }
    set lines [list "* bonsize leakage characterisation, $type at $corner, $temp C, $vdd V" \
        $header ".options num_threads=1 abstol=1e-15" \
        "vg g 0 0" "vd d 0 0" "vs s 0 0" \
        [expr {$type eq "pmos" ? "vb b 0 $vdd" : "vb b 0 0"}]]

    # Put a zero-volt ammeter on every terminal of every device
    set saved {v(g) v(d) v(s) v(b)}
    set index 0
    foreach spec $devices {
        if {[dict get $spec type] ne $type} {
            continue
        }
        incr index
        foreach terminal {d g s b} {
            lappend lines "vm$terminal$index $terminal $terminal$index 0"
            lappend saved "i(vm$terminal$index)"
        }
        lappend lines [format "x%d d%d g%d s%d b%d sg13_lv_%s w=%gu l=%gu %s" $index $index $index $index $index \
            $type [dict get $spec w] [dict get $spec l] [join [dict get $spec params]]]
    }
    if {$index == 0} {
        error "no $type device to characterise"
    }

    # Sweep the gate at each source level and drain point
    set gates [gates $type [Reach $vdd]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set appendwrite" "option numdgt=10"
    foreach source [sources $type $vdd] {
        lappend lines "alter vs dc = $source"
        foreach drain [drains $vdd $source] {
            lappend lines "alter vd dc = $drain" \
                "dc vg [lindex $gates 0] [lindex $gates end] $step" \
                "wrdata table.dat $saved"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Read ngspice's sweep output into rows of one device type, checking the grid
proc bonsize::leakage::parse {path type devices corner temp vdd} {
    if {![::file readable $path]} {
        error "$path: ngspice wrote no sweep output"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    if {[regexp -nocase -line {^.*\y(nan|inf)\y.*$} $text line]} {
        error "$path: a sweep value is not a number in: $line"
    }

    set chosen [lmap spec $devices {expr {[dict get $spec type] eq $type ? $spec : [continue]}}]
    set width [expr {5 + 4 * [llength $chosen]}]
    set data {}
    foreach line [split $text \n] {
        set fields [string trim $line]
        if {$fields eq "" || [string match v-sweep* $fields]} {
            continue
        }
        if {[catch {llength $fields} count] || $count != $width} {
            error "$path: sweep line does not have $width fields: $line"
        }
        lappend data $fields
    }

    # Give each device's fixed columns and current columns once
    set heads {}
    set places {}
    foreach spec $chosen number [lsearch -all $chosen *] {
        lappend heads [list [dict get $spec name] $type [join [dict get $spec params]] \
            [dict get $spec w] [dict get $spec l] $corner $temp $vdd]
        lappend places [expr {5 + 4 * $number}]
    }

    # Walk the grid, turning a value that is not a number into a clear failure
    set failed [catch {Walk $path $type $vdd $data $heads $places} rows options]
    if {$failed} {
        if {[string match "can't use*" $rows] || [string match "expected floating*" $rows]} {
            error "$path: a sweep value is not a number ($rows)"
        }
        return -options $options $rows
    }
    return $rows
}

# Give the table rows in the order the deck swept the grid
proc bonsize::leakage::Walk {path type vdd data heads places} {
    set gates [gates $type [Reach $vdd]]
    set rows {}
    set index 0
    foreach source [sources $type $vdd] {
        foreach drain [drains $vdd $source] {
            foreach gate $gates {
                set fields [lindex $data $index]
                incr index
                if {$fields eq ""} {
                    error "$path: sweep output ends after [expr {$index - 1}] points"
                }
                lassign $fields scale vg vd vs vb
                if {abs($vg - $gate) > 1e-6 || abs($vd - $drain) > 1e-9 || abs($vs - $source) > 1e-9} {
                    error "$path: point $index is at gate $vg, drain $vd, source $vs, expected $gate, $drain, $source"
                }
                set vb [Volt $vb]
                set allEqual [expr {$gate == $drain && $drain == $source && $source == $vb}]
                set ok [legal $type $gate $drain $source $vb]
                foreach head $heads place $places {
                    lassign [lrange $fields $place [expr {$place + 3}]] id ig is ib
                    Balanced $path [list $id $ig $is $ib] $gate $drain $source
                    if {$allEqual} {
                        set currents {0 0 0 0}
                    } else {
                        set currents [list [format %.7g $id] [format %.7g $ig] [format %.7g $is] [format %.7g $ib]]
                    }
                    lappend rows [concat $head [list $gate $drain $source $vb] $currents [list $ok]]
                }
            }
        }
    }
    if {$index != [llength $data]} {
        error "$path: sweep output has [llength $data] points, expected $index"
    }
    return $rows
}

# Refuse a point whose terminal currents do not add up to zero. A failed
# convergence step in ngspice once left a picoampere gmin current on the gate
# ammeter for the rest of a run, which only this sum showed.
proc bonsize::leakage::Balanced {path currents gate drain source} {
    set sum 0.0
    set largest 0.0
    foreach current $currents {
        set sum [expr {$sum + $current}]
        set largest [expr {max($largest, abs($current))}]
    }
    if {abs($sum) > 2e-3 * $largest + 1e-14} {
        error [format "%s: terminal currents at gate %s, drain %s, source %s add up to %.3g A, not zero" \
            $path $gate $drain $source $sum]
    }
}

# Refuse a run whose log shows a convergence failure
proc bonsize::leakage::Converged {log} {
    if {![::file readable $log]} {
        error "$log: ngspice left no log"
    }
    set handle [open $log r]
    set text [::read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {stepping failed|timestep too small|iteration limit|singular matrix|no convergence} $line]} {
            error "$log: ngspice did not converge ($line)"
        }
    }
}

# Write table rows as CSV with units in the header line
proc bonsize::leakage::write {path rows} {
    variable columns
    ::file mkdir [::file dirname $path]
    set handle [open $path.part w]
    puts $handle [join $columns ,]
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
    ::file rename -force $path.part $path
}

# Characterise devices at a list of {corner temp vdd} conditions, one ngspice run
# per condition and device type, and write one table per condition.
#
# Options: -workers runs at a time, -header the model lines in place of the
# kit's corner section (as signoff gives them), -kit the kit under PDK_ROOT.
proc bonsize::leakage::characterise {conditions devices folder args} {
    set options [dict merge {-workers 1 -header {} -kit ihp-sg13g2} $args]
    foreach key [dict keys $options] {
        if {$key ni {-workers -header -kit}} {
            error "unknown option $key"
        }
    }
    set workers [dict get $options -workers]
    set header [dict get $options -header]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers '$workers' is not a whole number of at least 1"
    }
    set kit $bonsize::ngspice::kit
    set bonsize::ngspice::kit [dict get $options -kit]
    try {
        return [Characterise $conditions $devices $folder $workers $header]
    } finally {
        set bonsize::ngspice::kit $kit
    }
}

proc bonsize::leakage::Characterise {conditions devices folder workers header} {
    if {[llength $conditions] == 0} {
        error "no condition to characterise"
    }
    if {[llength $devices] == 0} {
        error "no device to characterise"
    }
    foreach condition $conditions {
        if {[llength $condition] != 3} {
            error "condition '$condition' is not {corner temp vdd}"
        }
        lassign $condition corner temp vdd
        if {$header eq "" && $corner ni [bonsize::ngspice::corners]} {
            error "cornerMOSlv.lib of $bonsize::ngspice::kit has no corner '$corner'"
        }
        if {![bonsize::params::IsNumber $temp] || ![bonsize::params::IsNumber $vdd]} {
            error "condition '$condition' has a temperature or supply that is not a number"
        }
        if {[info exists asked($corner,$temp,$vdd)]} {
            error "condition $corner, $temp C, $vdd V is given twice"
        }
        set asked($corner,$temp,$vdd) 1
    }
    set names {}
    foreach spec $devices {
        if {[dict get $spec name] in $names} {
            error "device [dict get $spec name] is given twice"
        }
        lappend names [dict get $spec name]
    }
    set jobs {}
    set runs {}
    foreach condition $conditions {
        lassign $condition corner temp vdd
        foreach type {nmos pmos} {
            if {[lsearch -exact [lmap spec $devices {dict get $spec type}] $type] < 0} {
                continue
            }
            ::file delete -force [path $folder $corner $temp $vdd]
            set run [::file join $folder runs [format %s_%s_%s_%s $corner $temp $vdd $type]]
            ::file delete -force [::file join $run table.dat]
            lappend jobs $run [deck $type $devices $corner $temp $vdd $header]
            lappend runs [list $run $type $corner $temp $vdd]
        }
    }
    puts "leakage: [llength $runs] ngspice runs for [llength $conditions] conditions, $workers at a time"
    variable Finished {}
    bonsize::ngspice::pool $jobs $workers [list bonsize::leakage::Finish $runs $devices $folder]
    set written {}
    foreach condition $conditions {
        lappend written [path $folder {*}$condition]
    }
    puts "leakage: wrote [llength $written] tables under $folder"
    return $written
}

# Write a condition's table as soon as its runs are done, while others go on
proc bonsize::leakage::Finish {runs devices folder results} {
    variable Finished
    foreach entry $runs {
        lassign $entry run type corner temp vdd
        set condition [list $corner $temp $vdd]
        if {$condition in $Finished || ![dict exists $results $run]} {
            continue
        }
        set mine [lmap other $runs {expr {[lrange $other 2 4] eq $condition ? $other : [continue]}}]
        if {[llength [lmap other $mine {expr {[dict exists $results [lindex $other 0]] ? 1 : [continue]}}]] < [llength $mine]} {
            continue
        }
        lappend Finished $condition

        # Gather the condition's rows, failing on any failed run
        set rows {}
        foreach other $mine {
            lassign $other run type
            lassign [dict get $results $run] status detail
            if {$status ne "ok"} {
                error "leakage: $type run at $corner, $temp C, $vdd V failed: $detail (see [::file join $run run.log])"
            }
            Converged [::file join $run run.log]
            lappend rows {*}[parse [::file join $run table.dat] $type $devices $corner $temp $vdd]
        }
        write [path $folder $corner $temp $vdd] $rows
    }
}

# Refuse fields that are not numbers
proc bonsize::leakage::Numbers {path number values} {
    foreach value $values {
        if {![bonsize::params::IsNumber $value]} {
            error "$path: line $number has '$value' where a number belongs"
        }
    }
}

# Read one condition's table into a dict of devices, each with a grid per source level,
# keeping only the named devices when names are given
proc bonsize::leakage::read {path {names {}}} {
    variable columns
    if {![::file readable $path]} {
        error "$path: no such leakage table (run 'bonsize characterise')"
    }
    set handle [open $path r]
    if {$names eq ""} {
        set text [::read $handle]
        close $handle
    } else {
        # Let grep pass only the named devices' lines, which start with the
        # name, since a search table of many devices takes minutes to split in Tcl
        set text [gets $handle]\n
        close $handle
        set patterns [concat {*}[lmap name $names {list -e $name,}]]
        if {[catch {exec grep -F {*}$patterns $path} lines]} {
            set lines ""
        }
        foreach line [split $lines \n] {
            if {[lsearch -exact $names [lindex [split $line ,] 0]] >= 0} {
                append text $line \n
            }
        }
    }
    set lines [split [string trimright $text \n] \n]

    # Find every column by name
    set header [split [lindex $lines 0] ,]
    foreach column $columns {
        set at [lsearch -exact $header $column]
        if {$at < 0} {
            error "$path: the table has no column $column"
        }
        set place($column) $at
    }
    set width [llength $header]
    foreach column $columns {
        set $column $place($column)
    }

    # Gather the points of each device and source level. Only the first line
    # of each device and the condition are checked as numbers one by one,
    # since every later line must repeat them and the rest pass through expr.
    set condition {}
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            error "$path: line $number has [llength $fields] fields, expected $width"
        }
        if {$names ne "" && [lindex $fields $device] ni $names} {
            continue
        }
        set here [list [lindex $fields $corner] [lindex $fields $temp_C] [lindex $fields $vdd_V]]
        if {$condition eq ""} {
            Numbers $path $number [lrange $here 1 2]
            set condition $here
        } elseif {$here ne $condition} {
            error "$path: line $number is at $here, the table at $condition"
        }
        set name [lindex $fields $device]
        set spec [list type [lindex $fields $type] w [lindex $fields $w_um] l [lindex $fields $l_um] \
            params [lindex $fields $params]]
        if {![info exists known($name)]} {
            if {[lindex $spec 1] ni {nmos pmos}} {
                error "$path: line $number has device type '[lindex $spec 1]'"
            }
            Numbers $path $number [list [lindex $spec 3] [lindex $spec 5]]
            set known($name) $spec
        } elseif {$known($name) ne $spec} {
            error "$path: line $number gives device $name another type or size"
        }
        if {[catch {
            set source [expr {double([lindex $fields $vs_V])}]
            set vg [expr {double([lindex $fields $vg_V])}]
            set vd [expr {double([lindex $fields $vd_V])}]
            set point [list $vg $vd [expr {double([lindex $fields $id_A])}] [expr {double([lindex $fields $ig_A])}] \
                [expr {double([lindex $fields $is_A])}] [expr {double([lindex $fields $ib_A])}] \
                [expr {double([lindex $fields $vb_V])}]]
            set sum [expr {$source + $vg + $vd + [lindex $point 2] + [lindex $point 3] + [lindex $point 4] \
                + [lindex $point 5] + [lindex $point 6]}]
        }] || !($sum == $sum && abs($sum) < 1e300)} {
            error "$path: line $number has a value that is not a number"
        }
        set key [list $name $source]
        if {[info exists seen($key,$vg,$vd)]} {
            error "$path: line $number repeats device $name at gate $vg, drain $vd, source $source"
        }
        set seen($key,$vg,$vd) 1
        dict lappend points $key $point
    }
    if {$condition eq ""} {
        error "$path: the table holds no points"
    }
    foreach name $names {
        if {![info exists known($name)]} {
            error "$path: the table has no device $name"
        }
    }

    # Build a rectangular grid of each device and source level
    set table [dict create corner [lindex $condition 0] temp [lindex $condition 1] vdd [lindex $condition 2] devices {}]
    dict for {key list} $points {
        lassign $key name source
        set gates [lsort -real -unique [lmap point $list {lindex $point 0}]]
        set drains [lsort -real -unique [lmap point $list {lindex $point 1}]]
        if {[llength $list] != [llength $gates] * [llength $drains]} {
            error "$path: device $name at source $source has [llength $list] points, not a full grid of\
                [llength $gates] gates by [llength $drains] drains"
        }
        if {[llength $gates] < 2 || [llength $drains] < 2} {
            error "$path: device $name at source $source needs at least two gate and two drain points"
        }
        set sorted [lsort -real -index 0 [lsort -real -index 1 $list]]
        set grid [dict create gates $gates drains $drains]
        foreach terminal {d g s b} column {2 3 4 5} {
            dict set grid $terminal [lmap point $sorted {lindex $point $column}]
        }
        if {![dict exists $table devices $name]} {
            dict set table devices $name [dict merge $known($name) [dict create levels {}]]
        }
        dict set table devices $name levels $source $grid
    }
    return $table
}
