# Four-sigma points and mismatch benches

namespace eval bonsize::sigma {
    namespace export hold disturb write read point tightest netlist settled bench compare

    variable roles {access0 access1 latch0 latch1}
    variable rows {hold hold_access disturb}

    # Search four sigma at this many conditions, those with the highest nominal figure
    variable candidates 5

    # Limit the disturb search's simulations
    variable simulations 60

    # Stretch the column's shortest cycle of 10 ns 200 times, and run 1,500
    # stretched cycles with windows of 100 cycles for the settling check
    variable column {
        cycle_ns    10
        stretch     200
        cycles      1500
        window      100
    }

    # Take a node as settled when the rise still to come is at most 2 mV, or
    # when it moves by at most 0.1 mV from one window to the next
    variable remainingLimit 2e-3
    variable flat 1e-4
}

# Give the bitline levels of the column in use, each with its share of the
# cycle: the stored-0 side at the input level in reads and at vdd in writes of
# other words, the stored-1 side at the input level in reads and at ground in
# writes, which is the harder case for the stored-0 node
proc bonsize::sigma::Column {vdd} {
    set level $bonsize::search::readLevel
    set read $bonsize::search::readShare
    set write $bonsize::search::writeShare
    set bl [list [list $level $read] [list $vdd $write] [list 0 [expr {1.0 - $read - $write}]]]
    set blb [list [list $level $read] [list 0 [expr {1.0 - $read}]]]
    return [list $bl $blb]
}

# Solve the stored-0 voltage at a point in normalised shifts, or lost
proc bonsize::sigma::Solved {table cell vneg sigmas duty point} {
    variable roles
    lassign $duty bl blb
    set shifts [bonsize::mismatch::shifts $roles $sigmas $point]
    set result [bonsize::balance::solve $table $cell -vneg $vneg -shifts $shifts -bl $bl -blb $blb]
    if {[dict get $result state] ne "held"} {
        return lost
    }
    return [dict get $result stored0_v]
}

# Find the four-sigma points of hold and of hold with the column in use from
# the leakage tables, at the conditions where the nominal stored-0 voltage is
# highest. Gives one record a point.
proc bonsize::sigma::hold {tables sizes} {
    variable roles
    variable candidates
    set cell [bonsize::search::Cell $sizes]
    set sigmas [bonsize::search::Sigmas $sizes]
    set vneg [dict get $sizes vneg]
    set radius $bonsize::search::radius
    set evaluations $bonsize::search::evaluations

    set records {}
    foreach row {hold hold_access} {
        # Solve every condition nominally
        set nominal {}
        dict for {condition table} $tables {
            set vdd [lindex $condition 2]
            set duty [expr {$row eq "hold" ? [list {{0 1}} {{0 1}}] : [Column $vdd]}]
            set value [Solved $table $cell $vneg $sigmas $duty {0 0 0 0}]
            lappend nominal [list $condition $value $duty]
        }
        set order [lsort -command bonsize::sigma::Higher -index 1 $nominal]
        puts "sigma4: $row is highest nominally at [join [lindex $order 0 0]]"

        # Search four sigma at the highest
        set found {}
        foreach entry [lrange $order 0 [expr {$candidates - 1}]] {
            lassign $entry condition value duty
            set table [dict get $tables $condition]
            set worst [bonsize::mismatch::worst [list bonsize::sigma::Solved $table $cell $vneg $sigmas $duty] \
                $radius -evaluations $evaluations]
            set shifts [bonsize::mismatch::shifts $roles $sigmas [dict get $worst point]]
            lappend found [dict create row $row condition $condition nominal $value \
                sigma4 [dict get $worst value] shifts $shifts tightest 0]
            puts [format "sigma4: %s at %s: nominal %s V, four sigma %s V" $row $condition $value [dict get $worst value]]
        }
        set highest [lindex [lsort -command bonsize::sigma::Higher -index 1 \
            [lmap record $found {list [dict get $record condition] [dict get $record sigma4]}]] 0 0]
        foreach record $found {
            if {[dict get $record condition] eq $highest} {
                dict set record tightest 1
            }
            lappend records $record
        }
    }
    return $records
}

# Order stored-0 voltages highest first, with lost above every number
proc bonsize::sigma::Higher {a b} {
    if {$a eq $b} {
        return 0
    }
    if {$a eq "lost"} {
        return -1
    }
    if {$b eq "lost"} {
        return 1
    }
    return [expr {$a > $b ? -1 : ($a < $b ? 1 : 0)}]
}

# Find the four-sigma points of read disturb on the drawn schematic. The
# figure is the closest approach of the checked cells' nodes, since the kept
# margin 5 ns after the read hardly moves until the state is lost. Each cell
# takes the point of its own stored-0 node, as in the sign-off bench. With
# 'tightest' the sphere is searched only where a nominal read comes closest,
# as the search screens it, and with 'row' at each condition of the row
# disturb_mismatch, each with its own point.
proc bonsize::sigma::disturb {sizes folder workers {where tightest}} {
    variable roles
    variable simulations
    variable Batch
    if {$where ni {tightest row}} {
        error "sigma4: read disturb is searched at 'tightest' or 'row', not '$where'"
    }
    set sigmas [bonsize::search::Sigmas $sizes]
    set text [Schematic $sizes]
    file mkdir $folder
    set plain [file normalize [file join $folder cells.spice]]
    Spill $plain $text

    # Read at every condition nominally
    set runs {}
    set conditions [bonsize::leakage::conditions]
    foreach condition $conditions {
        lappend runs [file join $folder nominal [join $condition _]] [Reading $sizes $condition $plain {}]
    }
    puts "sigma4: disturb reads at [llength $conditions] conditions"
    set results [bonsize::ngspice::pool $runs $workers]
    set reads [lmap condition $conditions {
        list $condition [Closest [dict get $results [file join $folder nominal [join $condition _]]] $condition]
    }]

    # Take the conditions to search
    if {$where eq "tightest"} {
        set searched [list [Closer $reads]]
        lassign [lindex $searched 0] condition nominal
        puts [format "sigma4: disturb comes closest at %s, %.4f V apart" [join $condition] $nominal]
    } else {
        lassign [Nearest $reads] condition nominal
        puts "sigma4: disturb comes closest at [join $condition], [expr {$nominal eq {lost} ? {lost} : [format {%.4f V apart} $nominal]}]"
        lassign [Listed $reads [DisturbConditions]] searched outside
        foreach read $outside {
            puts "sigma4: disturb comes closest at [join [lindex $read 0]], which disturb_mismatch does not hold"
        }
    }

    # Search the sphere in batches of reads at each condition
    set records {}
    foreach read $searched {
        lassign $read condition nominal
        if {$nominal eq "lost"} {
            # Keep a lost nominal read as a point of no shift, so that the row judges the loss
            puts "sigma4: the nominal read at [join $condition] loses the state"
            set sigma4 lost
            set point {0 0 0 0}
        } else {
            set Batch 0
            set command [list bonsize::sigma::Reads $sizes $sigmas $text $condition \
                [file join $folder [join $condition _]] $workers]
            set worst [bonsize::mismatch::worst $command $bonsize::search::radius -evaluations $simulations -batch 1]
            set value [dict get $worst value]
            set sigma4 [expr {$value eq "lost" ? "lost" : -$value}]
            set point [dict get $worst point]
            puts [format "sigma4: disturb at %s, %.4f V apart nominally, comes %s close at four sigma after %d reads" \
                [join $condition] $nominal [expr {$sigma4 eq "lost" ? "lost" : [format "%.4f V" $sigma4]}] \
                [dict get $worst evaluations]]
        }
        lappend records [dict create row disturb condition $condition nominal $nominal sigma4 $sigma4 \
            shifts [bonsize::mismatch::shifts $roles $sigmas $point] tightest 0]
    }
    return [Mark $records]
}

# Mark as tightest the record whose four-sigma read comes closest
proc bonsize::sigma::Mark {records} {
    set tightest [lindex [Nearest [lmap record $records {
        list [dict get $record condition] [dict get $record sigma4]
    }]] 0]
    return [lmap record $records {dict replace $record tightest [Same [dict get $record condition] $tightest]}]
}

# Give the conditions of the row disturb_mismatch: every corner at the lowest
# supply, at the coldest and the hottest temperature. The read level is a
# rail of its own, so the latch pMOS is weakest against the access device at
# the lowest supply, and the reads come closest at an end of the temperature
# range.
proc bonsize::sigma::DisturbConditions {} {
    set conditions [bonsize::leakage::conditions]
    set temps [lsort -real -unique [lmap condition $conditions {lindex $condition 1}]]
    set lowest [lindex [lsort -real [lmap condition $conditions {lindex $condition 2}]] 0]
    set ends [list [lindex $temps 0] [lindex $temps end]]
    return [lmap condition $conditions {
        lassign $condition corner temp vdd
        expr {$vdd == $lowest && $temp in $ends ? $condition : [continue]}
    }]
}

# Split nominal reads into those at the listed conditions, in the list's
# order, and the closest read of all where it lies outside the list
proc bonsize::sigma::Listed {reads conditions} {
    set inside {}
    foreach condition $conditions {
        set found [lmap read $reads {expr {[Same [lindex $read 0] $condition] ? $read : [continue]}}]
        if {[llength $found] != 1} {
            error "sigma4: no single nominal read at [join $condition]"
        }
        lappend inside [lindex $found 0]
    }
    set outside {}
    set closest [Nearest $reads]
    if {[lsearch -exact $inside $closest] < 0} {
        lappend outside $closest
    }
    return [list $inside $outside]
}

# Give the read whose nodes come closest, a lost read before any number
proc bonsize::sigma::Nearest {reads} {
    if {[llength $reads] == 0} {
        error "sigma4: no read to choose from"
    }
    set closest [lindex $reads 0]
    foreach read $reads {
        set value [lindex $read 1]
        set best [lindex $closest 1]
        if {$best eq "lost"} {
            break
        }
        if {$value eq "lost" || $value < $best} {
            set closest $read
        }
    }
    return $closest
}

# Give the condition and figure of the read whose nodes come closest. A
# nominal read that loses the state fails, since the cell misses read_disturb.
proc bonsize::sigma::Closer {reads} {
    foreach read $reads {
        lassign $read condition value
        if {$value eq "lost"} {
            error "sigma4: the nominal read at [join $condition] loses the state"
        }
    }
    return [Nearest $reads]
}

# Give the schematic of bitcell4t with the devices as drawn, since the
# extracted cell's devices take pre_layout=0
proc bonsize::sigma::Schematic {sizes} {
    set text [bonsize::params::fill [Slurp [file join $bonsize::home cells bitcell4t.spice]] $sizes]
    return [join [lmap line [split $text \n] {
        expr {[regexp -nocase {^x\S*\s.*\ysg13_lv_[np]mos\y} $line] ? "$line $bonsize::search::drawn" : $line}
    }] \n]
}

# Give a read deck at a condition, with named instances on the four-sigma copies
proc bonsize::sigma::Reading {sizes condition cells instances} {
    lassign $condition corner temp vdd
    set header [join [list [bonsize::ngspice::header $corner $temp] ".param vdd=$vdd"] \n]
    return [Compose disturb $sizes $header $cells $instances]
}

# Give the closest approach of a read's nodes, or lost where a node ends on
# the wrong side. A failed run or a missing figure fails.
proc bonsize::sigma::Closest {result condition} {
    lassign $result status figures
    if {$status ne "ok"} {
        error "sigma4: the read at [join $condition] failed: $figures"
    }
    foreach name {kept_v closest_v} {
        if {![dict exists $figures $name]} {
            error "sigma4: the read at [join $condition] printed no $name"
        }
    }
    if {[dict get $figures kept_v] <= 0} {
        return lost
    }
    return [dict get $figures closest_v]
}

# Run reads at a batch of points and give each the negated closest approach
proc bonsize::sigma::Reads {sizes sigmas text condition folder workers points} {
    variable roles
    variable Batch
    incr Batch
    set runs {}
    set index 0
    foreach point $points {
        set run [file join $folder [format batch%03d $Batch] [format point%02d $index]]
        file delete -force $run
        set cells [file normalize [file join $run cells.spice]]
        Spill $cells [netlist $text [bonsize::mismatch::shifts $roles $sigmas $point]]
        lappend runs $run [Reading $sizes $condition $cells {xa q xb qb xc q xd qb}]
        incr index
    }
    set results [bonsize::ngspice::pool $runs $workers]
    set values {}
    foreach {run deck} $runs {
        set value [Closest [dict get $results $run] $condition]
        lappend values [expr {$value eq "lost" ? "lost" : -$value}]
    }
    return $values
}

# Write a shift file from records
proc bonsize::sigma::write {path records header} {
    variable roles
    set lines [lmap line $header {string cat "# " $line}]
    lappend lines ""
    foreach record $records {
        set words [list point [dict get $record row] {*}[dict get $record condition] \
            nominal [Number [dict get $record nominal]] sigma4 [Number [dict get $record sigma4]]]
        foreach role $roles {
            lappend words $role [format %.6f [dict get $record shifts $role]]
        }
        lappend words tightest [dict get $record tightest]
        lappend lines [join $words]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc bonsize::sigma::Number {value} {
    return [expr {$value eq "lost" ? "lost" : [format %.6f $value]}]
}

# Read a shift file into records, naming the line of any fault
proc bonsize::sigma::read {path} {
    if {![file readable $path]} {
        error "$path: no shift file; make writes it with tclsh bin/bonsize sigma4"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle
    set records {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {Line $text} record]} {
            error "$path: line $number is garbled ($record): $text"
        }
        foreach other $records {
            if {[dict get $other row] eq [dict get $record row] && [dict get $other condition] eq [dict get $record condition]} {
                error "$path: line $number gives [dict get $record row] at [dict get $record condition] twice"
            }
        }
        lappend records $record
    }
    foreach row [lsort -unique [lmap record $records {dict get $record row}]] {
        set count [llength [lmap record $records {
            expr {[dict get $record row] eq $row && [dict get $record tightest] ? 1 : [continue]}
        }]]
        if {$count != 1} {
            error "$path: $row has $count tightest conditions, not one"
        }
    }
    if {[llength $records] == 0} {
        error "$path: no four-sigma point"
    }
    return $records
}

# Read one 'point' line
proc bonsize::sigma::Line {text} {
    variable roles
    variable rows
    if {![string is list $text]} {
        error "not a list of words"
    }
    set words $text
    set expected [expr {5 + 2 * ([llength $roles] + 3)}]
    if {[llength $words] != $expected || [lindex $words 0] ne "point"} {
        error "expected 'point ROW CORNER TEMP VDD nominal V sigma4 V' with four shifts and tightest"
    }
    lassign $words - row corner temp vdd
    if {$row ni $rows} {
        error "unknown row '$row'"
    }
    if {$corner ni [bonsize::ngspice::corners]} {
        error "unknown corner '$corner'"
    }
    foreach value [list $temp $vdd] {
        if {![bonsize::params::IsNumber $value]} {
            error "'$value' is not a number"
        }
    }
    set pairs [lrange $words 5 end]
    set names [lmap {key value} $pairs {set key}]
    if {$names ne [list nominal sigma4 {*}$roles tightest]} {
        error "fields '$names' are not nominal, sigma4, [join $roles {, }] and tightest"
    }
    set record [dict create row $row condition [list $corner $temp $vdd] shifts {}]
    foreach {key value} $pairs {
        if {$key eq "tightest"} {
            if {$value ni {0 1}} {
                error "tightest is '$value', not 0 or 1"
            }
            dict set record tightest $value
        } elseif {$key in {nominal sigma4}} {
            if {$value ne "lost" && ![bonsize::params::IsNumber $value]} {
                error "$key is '$value', neither a number nor lost"
            }
            dict set record $key $value
        } else {
            if {![bonsize::params::IsNumber $value]} {
                error "shift of $key is '$value', not a number"
            }
            dict set record shifts $key $value
        }
    }
    return $record
}

# Give the record of a row at a condition
proc bonsize::sigma::point {records row condition} {
    foreach record $records {
        if {[dict get $record row] eq $row && [Same [dict get $record condition] $condition]} {
            return $record
        }
    }
    error "no four-sigma point of $row at [join $condition]"
}

# Give the tightest condition of a row
proc bonsize::sigma::tightest {records row} {
    foreach record $records {
        if {[dict get $record row] eq $row && [dict get $record tightest]} {
            return [dict get $record condition]
        }
    }
    error "no tightest condition of $row"
}

proc bonsize::sigma::Same {a b} {
    lassign $a corner1 temp1 vdd1
    lassign $b corner2 temp2 vdd2
    return [expr {$corner1 eq $corner2 && $temp1 == $temp2 && $vdd1 == $vdd2}]
}

# Give the cell netlist with two copies of bitcell4t at a four-sigma point,
# bitcell4t_sigma4_q for a stored 0 on q and bitcell4t_sigma4_qb for one on
# qb. Each shift is a source in series with the device's gate, since the kit's
# subcircuits hold delvto at 0. With -nominal every device line gets mm_ok=0,
# which turns the kit's mismatch off in a sample run, so that the copies stand
# at the point alone.
proc bonsize::sigma::netlist {text shifts args} {
    variable roles
    set options [dict merge {-nominal 0} $args]
    if {[dict get [bonsize::agree::roles $text] nodes] ne {q qb}} {
        error "bitcell4t: the storage nodes are not q and qb"
    }
    foreach role $roles {
        if {![dict exists $shifts $role] || ![bonsize::params::IsNumber [dict get $shifts $role]]} {
            error "no shift for $role"
        }
    }

    # Turn mismatch off where asked
    set lines {}
    foreach line [Lines $text] {
        if {[dict get $options -nominal] && [regexp -nocase {^x\S*\s.*\ysg13_lv_[np]mos\y} $line]} {
            append line " mm_ok=0"
        }
        lappend lines $line
    }

    # Copy the cell once for each stored-0 node
    set body [Body $lines]
    foreach node {q qb} {
        lappend lines "" "* bitcell4t at the four-sigma point of a stored 0 on $node"
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                lappend lines [join [lreplace $words 1 1 bitcell4t_sigma4_$node]]
                continue
            }
            if {![string match x* $first] || ![regexp {^sg13_lv_([np])mos$} [lindex $words 5] -> type]} {
                lappend lines $line
                continue
            }
            lassign $words name drain gate source
            set role [Role $type $drain $source $node]
            set shift [dict get $shifts $role]
            set inner g_$role
            if {$type eq "n"} {
                lappend lines [format "v%s %s %s %.9g" $role $gate $inner $shift]
            } else {
                lappend lines [format "v%s %s %s %.9g" $role $inner $gate $shift]
            }
            lappend lines [join [lreplace $words 2 2 $inner]]
        }
    }
    return [join $lines \n]
}

# Join continuation lines
proc bonsize::sigma::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Give the lines of the bitcell4t subcircuit
proc bonsize::sigma::Body {lines} {
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "bitcell4t"} {
            set inside 1
        }
        if {$inside} {
            lappend body $line
        }
        if {$inside && $first eq ".ends"} {
            return $body
        }
    }
    error "bitcell4t: no complete subcircuit"
}

# Name a device's role from the storage node it touches and the stored-0 node
proc bonsize::sigma::Role {type drain source stored0} {
    set node [expr {$drain in {q qb} ? $drain : $source}]
    if {$node ni {q qb}} {
        error "bitcell4t: a device touches neither q nor qb"
    }
    set side [expr {$node eq $stored0 ? 0 : 1}]
    return [expr {$type eq "n" ? "access$side" : "latch$side"}]
}

# Run a mismatch bench at one sign-off condition and give its figures
proc bonsize::sigma::bench {name} {
    switch -- $name {
        hold_mismatch {
            return [Mismatch hold hold {xa q xb qb} stored0_v]
        }
        disturb_mismatch {
            return [Mismatch disturb disturb {xa q xb qb xc q xd qb} kept_v]
        }
        hold_access {
            return [Access]
        }
        default {
            error "bonsize bench: unknown bench '$name', expected hold_mismatch, disturb_mismatch or hold_access"
        }
    }
}

# Give the shift file of a row, from BONSIZE_SIGMA4 or build/sigma4
proc bonsize::sigma::File {row} {
    global env
    set folder [file join $bonsize::home build sigma4]
    if {[info exists env(BONSIZE_SIGMA4)] && $env(BONSIZE_SIGMA4) ne ""} {
        set folder $env(BONSIZE_SIGMA4)
    }
    return [file join $folder [expr {$row eq "disturb" ? "disturb.tcl" : "hold.tcl"}]]
}

# Give a row's four-sigma record at a run's condition. Read disturb has a
# point at each condition of its row, and the hold rows run only at their
# tightest condition.
proc bonsize::sigma::Record {row condition} {
    set path [File $row]
    set records [read $path]
    if {$row eq "disturb"} {
        if {[catch {point $records $row $condition} record]} {
            error "bench: $path holds no four-sigma point of disturb at [join $condition]; make sigma4 writes one at each condition of disturb_mismatch"
        }
        return $record
    }
    set tightest [tightest $records $row]
    if {![Same $tightest $condition]} {
        error "bench: $path puts the tightest $row condition at [join $tightest], not at this run's [join $condition]; move the row there"
    }
    return [point $records $row $condition]
}

# Fill a bench deck for a cell netlist. Named instances take the four-sigma
# copies, and with nominal the deck's own devices lose their mismatch too.
proc bonsize::sigma::Compose {bench values header netlist {instances {}} {nominal 0}} {
    set text [bonsize::params::fill [Slurp [file join $bonsize::home benches $bench.sp]] $values vdd]
    set rest [lassign [split $text \n] title]
    set found {}
    set body {}
    foreach line $rest {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[dict exists $instances $name] && [lindex $words end] eq "bitcell4t"} {
            set line [join [lreplace $words end end bitcell4t_sigma4_[dict get $instances $name]]]
            lappend found $name
        } elseif {$nominal && [regexp -nocase {^x\S*\s.*\ysg13_lv_[np]mos\y} $line]} {
            append line " mm_ok=0"
        }
        lappend body $line
    }
    foreach name [dict keys $instances] {
        if {[llength [lsearch -all -exact $found $name]] != 1} {
            error "bench: $bench.sp has no single bitcell4t instance $name"
        }
    }
    return [join [list $title [string trimright $header] ".include $netlist" {*}$body] \n]
}

# Run a sample and the four-sigma point in separate ngspice runs, since a
# sample past its fold stops Newton for the rest of a netlist
proc bonsize::sigma::Mismatch {row bench instances figure} {
    set setup [bonsize::ngspice::environment bench]
    dict with setup {}
    if {!$mismatch} {
        error "bench: the header has no mismatch section; run this bench as mismatch samples"
    }
    set record [Record $row $condition]
    set shifts [dict get $record shifts]
    set sizes [bonsize::params::read [bonsize::params::path]]
    set text [Slurp $netlist]
    set shifted [file normalize [file join $folder sigma4.spice]]
    Spill $shifted [netlist $text $shifts -nominal 1]

    puts "bench: $row sample at [join $condition]"
    set sample [bonsize::ngspice::run [Compose $bench $sizes $header $netlist] [file join $folder sample]]
    puts "bench: $row at the four-sigma point"
    set sigma4 [bonsize::ngspice::run [Compose $bench $sizes $header $shifted $instances 1] [file join $folder sigma4]]

    set figures [Shifts $shifts]
    dict set figures solved_sigma4 [dict get $record sigma4]
    foreach {prefix values} [list sample $sample sigma4 $sigma4] {
        if {![dict exists $values $figure]} {
            error "bench: the $prefix run printed no $figure"
        }
        dict for {key value} $values {
            dict set figures ${prefix}_$key $value
        }
    }
    return [list $figures [list $figure [dict get $sample $figure] $figure [dict get $sigma4 $figure]]]
}

# Give the applied shifts in mV
proc bonsize::sigma::Shifts {shifts} {
    variable roles
    set figures {}
    foreach role $roles {
        dict set figures shift_${role}_mv [expr {1e3 * [dict get $shifts $role]}]
    }
    return $figures
}

# Run hold with the column in use, nominally and at the four-sigma point
proc bonsize::sigma::Access {} {
    variable column
    set setup [bonsize::ngspice::environment bench]
    dict with setup {}
    if {$mismatch} {
        error "bench: hold_access runs nominally and at the four-sigma point, not as mismatch samples"
    }
    set record [Record hold_access $condition]
    set shifts [dict get $record shifts]
    set values [dict merge [bonsize::params::read [bonsize::params::path]] [Cycle]]
    set shifted [file normalize [file join $folder sigma4.spice]]
    Spill $shifted [netlist [Slurp $netlist] $shifts]

    puts "bench: hold_access at [join $condition] on a cycle stretched [dict get $column stretch] times"
    set run [bonsize::ngspice::run [Compose hold_access $values $header $shifted {xc q xd qb}] [file join $folder run]]
    set figures [Shifts $shifts]
    dict set figures solved_nominal [dict get $record nominal]
    dict set figures solved_sigma4 [dict get $record sigma4]
    set list {}
    foreach kind {nominal sigma4} {
        set windows {}
        foreach window {1 2 3} {
            set name ${kind}_$window
            if {![dict exists $run $name]} {
                error "bench: hold_access printed no $name"
            }
            lappend windows [dict get $run $name]
            dict set figures $name [dict get $run $name]
        }
        lassign [settled {*}$windows] value remaining
        dict set figures ${kind}_stored0_v $value
        dict set figures ${kind}_remaining_mv [expr {1e3 * $remaining}]
        lappend list stored0_v $value
    }
    foreach name {nominal_mean sigma4_mean ripple_mv} {
        if {![dict exists $run $name]} {
            error "bench: hold_access printed no $name"
        }
        dict set figures $name [dict get $run $name]
    }
    return [list $figures $list]
}

# Run hold_access on its stretched cycle, then on the real cycle from where
# the stretched run ends, and give both runs' figures
proc bonsize::sigma::compare {text shifts header folder {cycles 2000}} {
    set shifted [file normalize [file join $folder sigma4.spice]]
    Spill $shifted [netlist $text $shifts]
    set sizes [bonsize::params::read [bonsize::params::path]]
    set values [dict merge $sizes [Cycle]]
    puts "compare: hold_access on the cycle stretched [dict get $values stretch] times"
    set stretched [bonsize::ngspice::run [Compose hold_access $values $header $shifted {xc q xd qb}] \
        [file join $folder stretched]]

    # Start the real cycle where the stretched run ends
    set starts {}
    foreach cell {a b c d} {
        foreach node {q qb} {
            set name end_${cell}_$node
            if {![dict exists $stretched $name]} {
                error "compare: the stretched run printed no $name"
            }
            lappend starts [format "v(x%s.%s)=%.9g" $cell $node [dict get $stretched $name]]
        }
    }
    dict set values stretch 1
    dict set values cycles $cycles
    dict set values window [expr {$cycles / 4}]
    set deck [Compose hold_access $values $header $shifted {xc q xd qb}]
    set at [string first "\n.control\n" $deck]
    set deck [string replace $deck $at $at "\n.ic [join $starts]\n"]
    puts "compare: hold_access on the real cycle for $cycles cycles"
    set real [bonsize::ngspice::run $deck [file join $folder real]]
    return [dict create stretched $stretched real $real]
}

# Give the cycle values of the hold_access deck
proc bonsize::sigma::Cycle {} {
    variable column
    return [dict merge $column [dict create read_level $bonsize::search::readLevel \
        read_share $bonsize::search::readShare write_share $bonsize::search::writeShare]]
}

# Judge three window maxima of a settling node, each a fixed time after the
# last, and give the settled value with the rise still to come. A node that
# still moves and does not slow down geometrically is undecided and fails.
proc bonsize::sigma::settled {first second third} {
    variable remainingLimit
    variable flat
    foreach value [list $first $second $third] {
        if {![bonsize::params::IsNumber $value]} {
            error "settling: window maximum '$value' is not a number"
        }
    }
    set step1 [expr {$second - $first}]
    set step2 [expr {$third - $second}]
    if {abs($step2) <= $flat} {
        set remaining [expr {max(0.0, $step2)}]
    } elseif {$step1 != 0 && $step2 / $step1 > 0 && $step2 / $step1 < 1} {
        set ratio [expr {$step2 / $step1}]
        set remaining [expr {max(0.0, $step2 * $ratio / (1 - $ratio))}]
    } else {
        error [format "settling: the node moved by %.3f mV and then %.3f mV between windows, so it has not settled" \
            [expr {1e3 * $step1}] [expr {1e3 * $step2}]]
    }
    if {$remaining > $remainingLimit} {
        error [format "settling: the node would still rise by %.2f mV, more than %.1f mV; run more cycles" \
            [expr {1e3 * $remaining}] [expr {1e3 * $remainingLimit}]]
    }
    return [list [expr {$third + $remaining}] $remaining]
}

proc bonsize::sigma::Slurp {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

proc bonsize::sigma::Spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}
