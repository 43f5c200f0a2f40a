# Search pass 1, the solver screen

namespace eval bonsize::screen {
    # Export every procedure, so that bonsize::search can import it under its old name
    namespace export *
}

# Give the table devices of some geometries as drawn, since the extracted cell's
# devices take pre_layout=0 and judge hold lower than the schematic's
proc bonsize::screen::devices {geometries} {
    set found {}
    foreach geometry $geometries {
        foreach device [bonsize::leakage::devices $geometry $bonsize::search::drawn] {
            if {$device ni $found} {
                lappend found $device
            }
        }
    }
    return [lsort -dictionary -index 1 $found]
}

# Give the table roles of a geometry
proc bonsize::screen::Cell {geometry} {
    return [bonsize::balance::cell {*}[lmap device [bonsize::leakage::devices $geometry] {dict get $device name}]]
}

# Give the bitline duty of the column in use at a supply
proc bonsize::screen::Duty {vdd} {
    namespace upvar ::bonsize::search readLevel readLevel
    namespace upvar ::bonsize::search readShare readShare
    namespace upvar ::bonsize::search writeShare writeShare
    return [list [list $readLevel $readShare] [list $vdd $writeShare] \
        [list 0 [expr {1.0 - $readShare - $writeShare}]]]
}

# Give the worst stored-0 voltage over the hold conditions, or lost. The
# last tightest condition of the cell goes first, since a level that fails
# there needs no other solve.
proc bonsize::screen::Hold {tables cell vneg} {
    variable Tightest
    set worst -1.0
    set at ""
    set order [dict keys $tables]
    if {[info exists Tightest($cell)]} {
        set order [concat [list $Tightest($cell)] [lsearch -all -inline -not -exact $order $Tightest($cell)]]
    }
    foreach condition $order {
        set table [dict get $tables $condition]
        set result [bonsize::balance::solve $table $cell -vneg $vneg]
        if {[dict get $result state] ne "held"} {
            set Tightest($cell) $condition
            return [list lost $condition]
        }
        if {[dict get $result stored0_v] > $worst} {
            set worst [dict get $result stored0_v]
            set at $condition
        }
        if {[Over $worst]} {
            break
        }
    }
    set Tightest($cell) $at
    return [list $worst $at]
}

# Give the standby ratios at TT and 27 C at each supply, and one bit's current at 1.2 V
proc bonsize::screen::Standby {tables cell vneg} {
    variable Zero
    set ratios {}
    set idda ""
    foreach vdd {1.08 1.2 1.32} {
        set condition [list tt 27 $vdd]
        if {![dict exists $tables $condition]} {
            error "no table at TT, 27 C, $vdd V for the standby estimate"
        }
        set table [dict get $tables $condition]

        # Solve the 0 V level once for each cell and supply
        set key [list $cell $vdd]
        if {![info exists Zero($key)]} {
            set Zero($key) [bonsize::balance::solve $table $cell -vneg 0.0]
        }
        set zero $Zero($key)
        set low [bonsize::balance::solve $table $cell -vneg $vneg]
        if {[dict get $zero state] ne "held" || [dict get $low state] ne "held" || [dict get $zero idda_a] <= 0} {
            lappend ratios lost
            continue
        }
        lappend ratios [expr {[dict get $low idda_a] / [dict get $zero idda_a]}]
        if {$vdd == 1.2} {
            set idda [dict get $low idda_a]
        }
    }
    return [list $ratios $idda]
}

# Find the four-sigma point of the stored-0 voltage at one condition
proc bonsize::screen::Sigma4 {table geometry vneg duty} {
    namespace upvar ::bonsize::search radius radius
    namespace upvar ::bonsize::search evaluations evaluations
    set sigmas [Sigmas $geometry]
    set command [list bonsize::screen::Shifted $table [Cell $geometry] $vneg $duty $sigmas]
    set worst [bonsize::mismatch::worst $command $radius -evaluations $evaluations]
    dict set worst shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} $sigmas [dict get $worst point]]
    return $worst
}

proc bonsize::screen::Sigmas {geometry} {
    dict with geometry {}
    return [bonsize::mismatch::sigmas [dict create \
        access0 [list nmos $access_w $access_l] access1 [list nmos $access_w $access_l] \
        latch0 [list pmos $latch_w $latch_l] latch1 [list pmos $latch_w $latch_l]]]
}

proc bonsize::screen::Shifted {table cell vneg duty sigmas z} {
    set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} $sigmas $z]
    set result [bonsize::balance::solve $table $cell -vneg $vneg -shifts $shifts -bl $duty -blb $duty]
    if {[dict get $result state] ne "held"} {
        return lost
    }
    return [dict get $result stored0_v]
}

# Judge one level of a geometry on the solver's rows, filling in what it lacks
proc bonsize::screen::Judge {record} {
    namespace upvar ::bonsize::search limits limits
    set misses {}
    set hold [dict get $record hold_v]
    if {$hold eq "lost"} {
        dict set misses hold 1.0
    } elseif {$hold ne "" && $hold > [dict get $limits hold_v]} {
        dict set misses hold [expr {$hold / [dict get $limits hold_v] - 1}]
    }
    foreach ratio [dict get $record ratios] {
        if {$ratio eq "lost"} {
            dict set misses standby 1.0
        } elseif {$ratio > [dict get $limits ratio]} {
            set over [expr {$ratio / [dict get $limits ratio] - 1}]
            if {![dict exists $misses standby] || [dict get $misses standby] < $over} {
                dict set misses standby $over
            }
        }
    }
    foreach {key row} {hold4_v hold_mismatch access_v hold_access access4_v hold_access} {
        set value [dict get $record $key]
        if {$value eq "lost"} {
            dict set misses $row 1.0
        } elseif {$value ne "" && $value > [dict get $limits hold_v]} {
            set over [expr {$value / [dict get $limits hold_v] - 1}]
            if {![dict exists $misses $row] || [dict get $misses $row] < $over} {
                dict set misses $row $over
            }
        }
    }
    dict set record misses $misses
    return $record
}

# Screen one geometry with the solver alone (pass 1). The stored-0 voltage
# rises as vneg falls and the array current falls, so hold and the mismatch
# rows are met above an edge and standby below one. The coarse levels are
# walked down from 0 V, and each edge is then found on the 1 mV grid by
# bisection, so the levels between solved ones are decided by that order.
proc bonsize::screen::screen {tables geometry grid} {
    namespace upvar ::bonsize::grid fine fine
    variable Solved
    array unset Solved
    set cell [Cell $geometry]
    set coarse [bonsize::grid::Coarse $grid]

    # Walk the coarse levels, solving hold down to its first failing level
    set holdLow ""
    set holdFail ""
    set standbyHigh ""
    set standbyAbove ""
    set previous ""
    foreach vneg $coarse {
        # Stop once hold has failed and standby has been met, since neither edge lies deeper
        if {$holdFail ne "" && $standbyHigh ne ""} {
            break
        }
        set record [Level $tables $cell $vneg [expr {$holdFail eq ""}]]
        if {[dict get $record hold_v] ne ""} {
            if {[Over [dict get $record hold_v]]} {
                set holdFail $vneg
            } else {
                set holdLow $vneg
            }
        }
        if {$standbyHigh eq "" && [Meets [dict get $record ratios]]} {
            set standbyHigh $vneg
            set standbyAbove $previous
        }
        set previous $vneg
    }
    set levels [llength $coarse]

    # Find the lowest level that meets hold
    set holdEdge $holdLow
    if {$holdLow ne "" && $holdFail ne ""} {
        set between [Between $holdLow $holdFail]
        incr levels [llength $between]
        set index [Bisect $between [list bonsize::screen::HoldTest $tables $cell]]
        if {$index >= 0} {
            set holdEdge [lindex $between $index]
        }
    }

    # Find the highest level that meets standby
    set standbyEdge $standbyHigh
    if {$standbyHigh ne "" && $standbyAbove ne ""} {
        set between [Between $standbyAbove $standbyHigh]
        incr levels [llength $between]
        set index [Bisect $between [list bonsize::screen::StandbyTest $tables $cell]]
        if {$index < [llength $between] - 1} {
            set standbyEdge [lindex $between [expr {$index + 1}]]
        }
    }

    # Find the lowest level of the window that meets the mismatch rows
    set low ""
    set high ""
    if {$holdEdge ne "" && $standbyEdge ne "" && $holdEdge <= $standbyEdge + $fine / 2} {
        set window [concat [list $standbyEdge] [Between $standbyEdge $holdEdge]]
        if {$holdEdge < $standbyEdge - $fine / 2} {
            lappend window $holdEdge
        }

        # Try the top of the window first, since a geometry that fails there has no window
        set index -1
        if {[MismatchTest $tables $geometry [lindex $window 0]]} {
            set index [Bisect $window [list bonsize::screen::MismatchTest $tables $geometry]]
        }
        if {$index >= 0} {
            set high $standbyEdge
            set low [lindex $window $index]

            # Solve every row at the middle of the passing levels
            set middle [bonsize::grid::Round [expr {$fine * round(($high + $low) / 2 / $fine)}]]
            HoldTest $tables $cell $middle
            MismatchTest $tables $geometry $middle
        }
    }

    # Judge every solved level
    set records {}
    foreach vneg [lsort -real -decreasing [array names Solved]] {
        lappend records [Judge [dict merge $geometry $Solved($vneg)]]
    }
    return [dict create geometry $geometry records $records levels $levels low $low high $high]
}

# Give the index of the last level, in a list from high to low, that passes a
# test which holds above some level and fails below it, or -1
proc bonsize::screen::Bisect {levels test} {
    set pass -1
    set fail [llength $levels]
    while {$fail - $pass > 1} {
        set middle [expr {($pass + $fail) / 2}]
        if {[{*}$test [lindex $levels $middle]]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return $pass
}

# Solve one level once, adding hold or the mismatch rows when asked
proc bonsize::screen::Level {tables cell vneg hold} {
    variable Solved
    if {![info exists Solved($vneg)]} {
        set record [dict create vneg $vneg hold_v "" hold_at "" ratios {} idda_a "" \
            hold4_v "" access_v "" access4_v "" point4 "" access_point4 ""]
        lassign [Standby $tables $cell $vneg] ratios idda
        dict set record ratios $ratios
        dict set record idda_a $idda
        set Solved($vneg) $record
    }
    if {$hold && [dict get $Solved($vneg) hold_v] eq ""} {
        lassign [Hold $tables $cell $vneg] worst at
        dict set Solved($vneg) hold_v $worst
        dict set Solved($vneg) hold_at $at
    }
    return $Solved($vneg)
}

proc bonsize::screen::HoldTest {tables cell vneg} {
    return [expr {![Over [dict get [Level $tables $cell $vneg 1] hold_v]]}]
}

# Tell whether standby misses, which holds above the standby edge
proc bonsize::screen::StandbyTest {tables cell vneg} {
    return [expr {![Meets [dict get [Level $tables $cell $vneg 0] ratios]]}]
}

proc bonsize::screen::MismatchTest {tables geometry vneg} {
    variable Solved
    set record [Level $tables [Cell $geometry] $vneg 1]
    if {[Over [dict get $record hold_v]]} {
        return 0
    }
    if {[dict get $record hold4_v] eq ""} {
        set record [Sigma $tables $geometry $record $vneg]
        set Solved($vneg) $record
    }
    return [expr {![Over [dict get $record hold4_v]] && ![Over [dict get $record access_v]]
        && ![Over [dict get $record access4_v]]}]
}

proc bonsize::screen::Over {value} {
    return [expr {$value eq "lost" || ($value ne "" && $value > [dict get [set bonsize::search::limits] hold_v])}]
}

# Give the fine levels strictly between two levels, from high to low
proc bonsize::screen::Between {high low} {
    namespace upvar ::bonsize::grid fine fine
    set found {}
    set steps [expr {int(round(($high - $low) / $fine))}]
    for {set k 1} {$k < $steps} {incr k} {
        lappend found [bonsize::grid::Round [expr {$high - $k * $fine}]]
    }
    return $found
}

proc bonsize::screen::Meets {ratios} {
    if {[llength $ratios] == 0} {
        return 0
    }
    foreach ratio $ratios {
        if {$ratio eq "lost" || $ratio > [dict get [set bonsize::search::limits] ratio]} {
            return 0
        }
    }
    return 1
}

proc bonsize::screen::Sigma {tables geometry record vneg} {
    set at [dict get $record hold_at]
    set table [dict get $tables $at]
    set vdd [dict get $table vdd]
    set cell [Cell $geometry]

    # Take hold with grounded bitlines
    set worst [Sigma4 $table $geometry $vneg {{0 1}}]
    dict set record hold4_v [dict get $worst value]
    dict set record point4 [dict get $worst point]

    # Take hold with the column in use, nominally and at four sigma
    set duty [Duty $vdd]
    set nominal [bonsize::balance::solve $table $cell -vneg $vneg -bl $duty -blb $duty]
    dict set record access_v [expr {[dict get $nominal state] eq "held" ? [dict get $nominal stored0_v] : "lost"}]
    set worst [Sigma4 $table $geometry $vneg $duty]
    dict set record access4_v [dict get $worst value]
    dict set record access_point4 [dict get $worst point]
    return $record
}

# Run pass 1 of one job file in this process and write its records
proc bonsize::screen::work {job} {
    set handle [open $job r]
    set spec [read $handle]
    close $handle
    dict with spec {}

    # Load the tables of this job's devices
    set tables [Tables $folders $geometries]
    set names [dict keys [dict get [lindex [dict values $tables] 0] devices]]
    puts "search: [file tail $job] loaded [dict size $tables] tables of [llength $names] devices"

    # Screen each geometry and keep its records as it finishes
    set out [open $output w]
    foreach geometry $geometries {
        puts $out [screen $tables $geometry $grid]
        flush $out
        puts "search: [file tail $job] screened [bonsize::grid::Name $geometry]"
    }
    close $out
}

# Run command lines a few at a time and fail if any fails
proc bonsize::screen::Processes {commands workers} {
    variable Process
    set Process(queue) $commands
    set Process(running) 0
    set Process(failed) {}
    while {[llength $Process(queue)] > 0 || $Process(running) > 0} {
        while {$Process(running) < $workers && [llength $Process(queue)] > 0} {
            set Process(queue) [lassign $Process(queue) command]
            set pipe [open |[concat $command {2>@1}] r]
            fconfigure $pipe -blocking 0 -buffering line
            fileevent $pipe readable [list bonsize::screen::Echo $pipe]
            incr Process(running)
        }
        vwait bonsize::screen::Process(running)
    }
    if {[llength $Process(failed)] > 0} {
        error "search: [llength $Process(failed)] screening jobs failed: [lindex $Process(failed) 0]"
    }
}

proc bonsize::screen::Echo {pipe} {
    variable Process
    while {[gets $pipe line] >= 0} {
        puts $line
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend Process(failed) $message
    }
    incr Process(running) -1
}

# Screen geometries in worker processes, one access device to a job
proc bonsize::screen::Screen {geometries grid folders work workers} {
    set byAccess {}
    foreach geometry $geometries {
        dict lappend byAccess [dict get [lindex [bonsize::leakage::devices $geometry] 0] name] $geometry
    }

    # Give each worker one job, so that each loads the tables once
    set count [expr {min($workers, [dict size $byAccess])}]
    set jobs {}
    set index 0
    dict for {key geometries} $byAccess {
        dict lappend jobs [format %02d [expr {$index % $count}]] {*}$geometries
        incr index
    }
    file mkdir $work
    set commands {}
    set outputs {}
    dict for {key geometries} $jobs {
        set job [file join $work screen_$key.job]
        set output [file join $work screen_$key.out]
        # Give a job only the grid's levels, so that a change of read path or edges keeps pass 1
        set spec [dict create grid [dict filter $grid key vneg_low vneg_step] folders $folders geometries $geometries output $output]
        lappend outputs $output

        # Keep the output of the same job from an earlier run
        if {[file readable $job] && [file readable $output]} {
            set handle [open $job r]
            set before [string trim [read $handle]]
            close $handle
            set handle [open $output r]
            set done [llength [split [string trim [read $handle]] \n]]
            close $handle
            if {$before eq $spec && $done == [llength $geometries]} {
                puts "search: keeping [file tail $output] from an earlier run of the same job"
                continue
            }
        }
        set handle [open $job w]
        puts $handle $spec
        close $handle
        file delete $output
        lappend commands [list [info nameofexecutable] [file join $bonsize::home bin bonsize] screen $job]
    }
    Processes $commands $workers

    # Gather the summaries of every job
    set summaries {}
    foreach output $outputs {
        set handle [open $output r]
        foreach line [split [string trim [read $handle]] \n] {
            lappend summaries $line
        }
        close $handle
    }
    return $summaries
}

# Characterise some devices unless the folder already holds them
proc bonsize::screen::Characterise {devices folder workers} {
    set marker [file join $folder devices.txt]
    set complete [file readable $marker]
    foreach condition [bonsize::leakage::conditions] {
        if {![file readable [bonsize::leakage::path $folder {*}$condition]]} {
            set complete 0
        }
    }
    if {$complete} {
        set handle [open $marker r]
        set held [string trim [::read $handle]]
        close $handle
        if {$held eq [join $devices \n]} {
            puts "search: the tables in $folder hold the stage's [llength $devices] devices"
            return
        }
    }
    file delete $marker
    bonsize::leakage::characterise [bonsize::leakage::conditions] $devices $folder -workers $workers
    set handle [open $marker w]
    puts $handle [join $devices \n]
    close $handle
}

# Load the tables of some geometries at every condition from the folders of
# the stages, each device from the folder that characterised it
proc bonsize::screen::Tables {folders geometries} {
    set names [lsort -unique [concat {*}[lmap geometry $geometries {dict values [Cell $geometry]}]]]
    set from {}
    set byFolder {}
    foreach folder $folders {
        set handle [open [file join $folder devices.txt] r]
        foreach line [split [string trim [::read $handle]] \n] {
            set name [dict get $line name]
            if {$name in $names && ![dict exists $from $name]} {
                dict lappend byFolder $folder $name
                dict set from $name $folder
            }
        }
        close $handle
    }
    foreach name $names {
        if {![dict exists $from $name]} {
            error "search: no stage characterised device $name"
        }
    }
    set tables {}
    foreach condition [bonsize::leakage::conditions] {
        set table ""
        dict for {folder held} $byFolder {
            set part [bonsize::leakage::read [bonsize::leakage::path $folder {*}$condition] $held]
            if {$table eq ""} {
                set table $part
            } else {
                dict set table devices [dict merge [dict get $table devices] [dict get $part devices]]
            }
        }
        dict set tables $condition $table
    }
    return $tables
}
