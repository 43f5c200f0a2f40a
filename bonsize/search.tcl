# Search of sizes and word-line levels

namespace eval bonsize::search {
    namespace export grid count screen run

    # Keys of a grid file, each with its unit: the vneg walk, the sizes, the map of
    # read levels and the rail's tolerance, the edges, and how many candidates go on
    # to passes 2 and 3
    variable keys {
        vneg_low V vneg_step V access_w um access_l um latch_w um latch_l um
        vread_low V vread_high V vread_step V vread_tolerance V
        read_edge ns write_rise ns wl_fall ns survivors {} confirm {}
    }

    # Limits of the specification and of the project's rows
    variable limits {
        hold_v 0.6
        ratio 0.5
        read_mv 80
        write_ns 1.0
        kept_v 0.1
        device_v 1.65
        read_ua 1.0
    }

    # Search the four-sigma point within this many solves
    variable radius 4.0
    variable evaluations 60

    # Count at most this many fine levels on each side of a coarse step
    variable fine 0.001

    # Take the column in use from the plan (Operation): the stored-0 bitline at
    # the input stage's 20 mV for a fifth of the cycle and at vdd for the
    # write share of other rows
    variable readLevel 0.02
    variable readShare 0.20
    variable writeShare 0.15

    # Order the figures of a pass-1 record in results
    variable screenColumns {
        vneg hold_v hold_at ratio_1.08 ratio_1.2 ratio_1.32 idda_pa hold4_v access_v access4_v
    }
}

# Read a grid file where only 'grid KEY VALUES' exists
proc bonsize::search::grid {path} {
    variable keys
    set found [bonsize::params::Gather $path grid grid bonsize::search::Collect]
    foreach {key unit} $keys {
        if {![dict exists $found $key]} {
            error "$path: missing key $key"
        }
    }
    if {[catch {bonsize::vread::levels [dict get $found vread_low] [dict get $found vread_high] [dict get $found vread_step]} message]} {
        error "$path: $message"
    }

    # Check the sizes against what bitcell4t can draw
    set ranges [bonsize::params::ranges bitcell4t]
    dict for {key range} $ranges {
        lassign $range low high
        foreach value [dict get $found $key] {
            if {$value < $low || $value > $high} {
                error "$path: $key $value um is outside the range $low to $high um that bitcell4t can draw"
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

proc bonsize::search::Collect {varName key args} {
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
    if {$key in {survivors confirm}} {
        if {[llength $values] != 1 || ![string is integer -strict $values]} {
            error "$key is '$values', not a whole number"
        }
    }
    if {[string match vread_* $key] && [llength $values] != 1} {
        error "$key is '$values', not one level in V"
    }
    dict set found $key $values
}

# Give the coarse word-line levels from 0 V down to the floor
proc bonsize::search::Coarse {grid} {
    set step [dict get $grid vneg_step]
    set floor [dict get $grid vneg_low]
    set levels {}
    for {set k 0} {-$k * $step >= $floor - 1e-9} {incr k} {
        lappend levels [Round [expr {-$k * $step}]]
    }
    return $levels
}

proc bonsize::search::Round {vneg} {
    return [expr {round($vneg * 1e4) / 1e4}]
}

# Give every cell geometry of the grid
proc bonsize::search::geometries {grid} {
    return [Product $grid {access_w access_l latch_w latch_l}]
}

# Give every choice of edges of the grid
proc bonsize::search::edges {grid} {
    return [Product $grid {read_edge write_rise wl_fall}]
}

# Give every combination of the values of some grid keys, the first key varying slowest
proc bonsize::search::Product {grid keys} {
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
proc bonsize::search::count {grid} {
    variable fine
    set levels [expr {int(floor(-[dict get $grid vneg_low] / $fine + 1e-6)) + 1}]
    return [expr {[llength [geometries $grid]] * $levels * [llength [Reads $grid]] * [llength [edges $grid]]}]
}

# Give the levels of the read map of the grid
proc bonsize::search::Reads {grid} {
    return [bonsize::vread::levels [dict get $grid vread_low] [dict get $grid vread_high] [dict get $grid vread_step]]
}

# Give the grid's count of candidates, failing where it passes the limit
proc bonsize::search::Limit {grid limit} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "search: the count limit '$limit' is not a whole number of at least 1"
    }
    set total [count $grid]
    if {$total > $limit} {
        error "search: the grid holds up to $total candidates, over the limit of $limit"
    }
    return $total
}

# Give the table devices of the grid as drawn, since the extracted cell's
# devices take pre_layout=0 and judge hold lower than the schematic's
proc bonsize::search::devices {grid} {
    set found {}
    foreach w [dict get $grid access_w] {
        foreach l [dict get $grid access_l] {
            lappend found [bonsize::leakage::device nmos $w $l {} {pre_layout=0}]
        }
    }
    foreach w [dict get $grid latch_w] {
        foreach l [dict get $grid latch_l] {
            lappend found [bonsize::leakage::device pmos $w $l {} {pre_layout=0}]
        }
    }
    return $found
}

# Give the table roles of a geometry
proc bonsize::search::Cell {geometry} {
    dict with geometry {}
    return [bonsize::balance::cell [format nmos_%g_%g $access_w $access_l] [format pmos_%g_%g $latch_w $latch_l]]
}

# Give the bitline duty of the column in use at a supply
proc bonsize::search::Duty {vdd} {
    variable readLevel
    variable readShare
    variable writeShare
    return [list [list $readLevel $readShare] [list $vdd $writeShare] \
        [list 0 [expr {1.0 - $readShare - $writeShare}]]]
}

# Give the worst stored-0 voltage over the hold conditions, or lost. The
# last tightest condition of the cell goes first, since a level that fails
# there needs no other solve.
proc bonsize::search::Hold {tables cell vneg} {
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
proc bonsize::search::Standby {tables cell vneg} {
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
proc bonsize::search::Sigma4 {table geometry vneg duty} {
    variable radius
    variable evaluations
    set sigmas [Sigmas $geometry]
    set command [list bonsize::search::Shifted $table [Cell $geometry] $vneg $duty $sigmas]
    set worst [bonsize::mismatch::worst $command $radius -evaluations $evaluations]
    dict set worst shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} $sigmas [dict get $worst point]]
    return $worst
}

proc bonsize::search::Sigmas {geometry} {
    dict with geometry {}
    return [bonsize::mismatch::sigmas [dict create \
        access0 [list nmos $access_w $access_l] access1 [list nmos $access_w $access_l] \
        latch0 [list pmos $latch_w $latch_l] latch1 [list pmos $latch_w $latch_l]]]
}

proc bonsize::search::Shifted {table cell vneg duty sigmas z} {
    set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} $sigmas $z]
    set result [bonsize::balance::solve $table $cell -vneg $vneg -shifts $shifts -bl $duty -blb $duty]
    if {[dict get $result state] ne "held"} {
        return lost
    }
    return [dict get $result stored0_v]
}

# Judge one level of a geometry on the solver's rows, filling in what it lacks
proc bonsize::search::Judge {record} {
    variable limits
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
proc bonsize::search::screen {tables geometry grid} {
    variable fine
    variable Solved
    array unset Solved
    set cell [Cell $geometry]
    set coarse [Coarse $grid]

    # Walk the coarse levels, solving hold down to its first failing level
    set holdLow ""
    set holdFail ""
    set standbyHigh ""
    set standbyAbove ""
    set previous ""
    foreach vneg $coarse {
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
        set index [Bisect $between [list bonsize::search::HoldTest $tables $cell]]
        if {$index >= 0} {
            set holdEdge [lindex $between $index]
        }
    }

    # Find the highest level that meets standby
    set standbyEdge $standbyHigh
    if {$standbyHigh ne "" && $standbyAbove ne ""} {
        set between [Between $standbyAbove $standbyHigh]
        incr levels [llength $between]
        set index [Bisect $between [list bonsize::search::StandbyTest $tables $cell]]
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
        set index [Bisect $window [list bonsize::search::MismatchTest $tables $geometry]]
        if {$index >= 0} {
            set high $standbyEdge
            set low [lindex $window $index]

            # Solve every row at the middle of the passing levels
            set middle [Round [expr {$fine * round(($high + $low) / 2 / $fine)}]]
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
proc bonsize::search::Bisect {levels test} {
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
proc bonsize::search::Level {tables cell vneg hold} {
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

proc bonsize::search::HoldTest {tables cell vneg} {
    return [expr {![Over [dict get [Level $tables $cell $vneg 1] hold_v]]}]
}

# Tell whether standby misses, which holds above the standby edge
proc bonsize::search::StandbyTest {tables cell vneg} {
    return [expr {![Meets [dict get [Level $tables $cell $vneg 0] ratios]]}]
}

proc bonsize::search::MismatchTest {tables geometry vneg} {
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

proc bonsize::search::Over {value} {
    return [expr {$value eq "lost" || ($value ne "" && $value > [dict get [set bonsize::search::limits] hold_v])}]
}

# Give the fine levels strictly between two levels, from high to low
proc bonsize::search::Between {high low} {
    variable fine
    set found {}
    set steps [expr {int(round(($high - $low) / $fine))}]
    for {set k 1} {$k < $steps} {incr k} {
        lappend found [Round [expr {$high - $k * $fine}]]
    }
    return $found
}

proc bonsize::search::Meets {ratios} {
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

proc bonsize::search::Sigma {tables geometry record vneg} {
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
proc bonsize::search::work {job} {
    set handle [open $job r]
    set spec [read $handle]
    close $handle
    dict with spec {}
    set names [lsort -unique [concat {*}[lmap geometry $geometries {dict values [Cell $geometry]}]]]

    # Load the tables of this job's devices
    set tables [dict create]
    foreach condition [bonsize::leakage::conditions] {
        dict set tables $condition [bonsize::leakage::read [bonsize::leakage::path $folder {*}$condition] $names]
    }
    puts "search: [file tail $job] loaded [dict size $tables] tables of [llength $names] devices"

    # Screen each geometry and keep its records as it finishes
    set out [open $output w]
    foreach geometry $geometries {
        puts $out [screen $tables $geometry $grid]
        flush $out
        puts "search: [file tail $job] screened [Name $geometry]"
    }
    close $out
}

proc bonsize::search::Name {geometry} {
    dict with geometry {}
    return [format "access %g/%g latch %g/%g" $access_w $access_l $latch_w $latch_l]
}

# Run command lines a few at a time and fail if any fails
proc bonsize::search::Processes {commands workers} {
    variable Process
    set Process(queue) $commands
    set Process(running) 0
    set Process(failed) {}
    while {[llength $Process(queue)] > 0 || $Process(running) > 0} {
        while {$Process(running) < $workers && [llength $Process(queue)] > 0} {
            set Process(queue) [lassign $Process(queue) command]
            set pipe [open |[concat $command {2>@1}] r]
            fconfigure $pipe -blocking 0 -buffering line
            fileevent $pipe readable [list bonsize::search::Echo $pipe]
            incr Process(running)
        }
        vwait bonsize::search::Process(running)
    }
    if {[llength $Process(failed)] > 0} {
        error "search: [llength $Process(failed)] screening jobs failed: [lindex $Process(failed) 0]"
    }
}

proc bonsize::search::Echo {pipe} {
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

# Screen every geometry in worker processes, one access device to a job
proc bonsize::search::Screen {grid folder work workers} {
    set byAccess {}
    foreach geometry [geometries $grid] {
        dict lappend byAccess [format %g_%g [dict get $geometry access_w] [dict get $geometry access_l]] $geometry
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
        set spec [dict create grid [dict filter $grid key vneg_low vneg_step] folder $folder geometries $geometries output $output]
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

# Choose each geometry's level in the middle of its passing levels, and rank
# the geometries by how far vneg may move either way (pass 1)
proc bonsize::search::choose {summaries} {
    variable fine
    set chosen {}
    foreach summary $summaries {
        set records [dict get $summary records]
        set best ""
        if {[dict get $summary low] ne ""} {
            set high [dict get $summary high]
            set low [dict get $summary low]
            set middle [Round [expr {$fine * round(($high + $low) / 2 / $fine)}]]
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
        lappend chosen $best
    }
    return [lsort -command bonsize::search::Rank $chosen]
}

# Tell whether record a misses more, or by more, than record b
proc bonsize::search::Worse {a b} {
    set ma [dict get $a misses]
    set mb [dict get $b misses]
    if {[dict size $ma] != [dict size $mb]} {
        return [expr {[dict size $ma] > [dict size $mb]}]
    }
    return [expr {[Sum $ma] > [Sum $mb]}]
}

proc bonsize::search::Sum {misses} {
    set total 0.0
    dict for {row over} $misses {
        set total [expr {$total + $over}]
    }
    return $total
}

# Order records: fewer misses first, then smaller misses, then more room for
# vneg, then less standby current, then the shorter fall
proc bonsize::search::Rank {a b} {
    if {[Worse $a $b]} {
        return 1
    }
    if {[Worse $b $a]} {
        return -1
    }
    set ta [dict get $a tolerance_v]
    set tb [dict get $b tolerance_v]
    if {$ta ne "" && $tb ne "" && abs($ta - $tb) > 1e-9} {
        return [expr {$ta > $tb ? -1 : 1}]
    }
    set ia [dict get $a idda_a]
    set ib [dict get $b idda_a]
    if {$ia ne "" && $ib ne "" && $ia != $ib} {
        return [expr {$ia < $ib ? -1 : 1}]
    }

    # Prefer the shorter word-line fall, which shortens the cycle
    if {[dict exists $a wl_fall] && [dict exists $b wl_fall] && [dict get $a wl_fall] != [dict get $b wl_fall]} {
        return [expr {[dict get $a wl_fall] < [dict get $b wl_fall] ? -1 : 1}]
    }
    return 0
}

# Give the cell's schematic with the candidate's sizes. Threshold shifts go
# in series with the gates as independent sources, since the kit's device
# subcircuits hold delvto at 0 and a controlled source would drop the gate
# current. Each extra device parameter is added to every device line.
proc bonsize::search::Netlist {sizes {shifts {}} {params {}}} {
    set handle [open [file join $bonsize::home cells bitcell4t.spice] r]
    set text [bonsize::params::fill [read $handle] $sizes]
    close $handle
    set roles {xna {access0 wl} xnb {access1 wl} xpa {latch0 qb} xpb {latch1 q}}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name drain gate rest] && [dict exists $roles $name]
                && [regexp {sg13_lv_[np]mos} $rest]} {
            if {[dict size $shifts] > 0} {
                lassign [dict get $roles $name] role node
                set shift [dict get $shifts $role]
                set inner g_$role
                if {[string match access* $role]} {
                    lappend lines [format "v%s %s %s %.9g" $role $node $inner $shift]
                } else {
                    lappend lines [format "v%s %s %s %.9g" $role $inner $node $shift]
                }
                set gate $inner
            }
            set line [string trimright "$name $drain $gate $rest [join $params]"]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Give a bench deck filled for a candidate at one condition. With a seed the
# kit's mismatch section draws one sample, one to an ngspice run.
proc bonsize::search::Deck {bench sizes condition args} {
    set options [dict merge {-shifts {} -params {} -rfmode 0 -seed ""} $args]
    lassign $condition corner temp vdd
    set handle [open [file join $bonsize::home benches $bench.sp] r]
    set text [read $handle]
    close $handle
    set rest [lassign [split $text \n] title]
    set body [bonsize::params::fill [join $rest \n] $sizes vdd]

    # Give every device the non-quasi-static model where asked
    set params [dict get $options -params]
    if {[dict get $options -rfmode]} {
        lappend params rfmode=1
        set body [join [lmap line [split $body \n] {
            expr {[regexp {^x\S*\s.*sg13_lv_[np]mos} $line] ? "$line rfmode=1" : $line}
        }] \n]
    }
    if {[dict get $options -seed] ne ""} {
        set header [join [list ".lib cornerMOSlv.lib mos_${corner}_mismatch" ".temp $temp" \
            ".options savecurrents=0" ".option seed=[dict get $options -seed]"] \n]
    } else {
        set header [bonsize::ngspice::header $corner $temp]
    }
    return [join [list $title $header ".param vdd=$vdd" \
        [Netlist $sizes [dict get $options -shifts] $params] $body] \n]
}

# Run bench jobs in ngspice and give each job with its figures or its error
proc bonsize::search::Simulate {jobs work workers} {
    set runs {}
    set byFolder {}
    set index 0
    foreach job $jobs {
        dict with job {}
        set model [expr {[dict exists $options -rfmode] && [dict get $options -rfmode] ? "nqs" : "qs"}]
        set folder [file join $work [format %05d_%s_%s_%s_%s_%s $index $bench {*}$condition $model]]
        file delete -force $folder
        lappend runs $folder [Deck $bench $sizes $condition {*}$options]
        dict set byFolder $folder $job
        incr index
    }
    set results [bonsize::ngspice::pool $runs $workers]

    # Add the read margins of each snm run from its sweeps
    set found {}
    dict for {folder job} $byFolder {
        lassign [dict get $results $folder] status figures
        set bench [dict get $job bench]
        if {$status eq "ok" && $bench in {snm read_current}} {
            set reader [expr {$bench eq "snm" ? "snm" : "current"}]
            if {[catch {bonsize::margins::$reader $folder} more]} {
                set status error
                set figures $more
            } else {
                set figures [dict merge $figures $more]
            }
        }
        lappend found [dict merge $job [dict create status $status figures $figures folder $folder]]
    }
    return $found
}

# Give a candidate's sizes for the parameter file
proc bonsize::search::Sizes {candidate} {
    set sizes {}
    foreach {key unit} $bonsize::params::keys {
        dict set sizes $key [dict get $candidate $key]
    }
    return $sizes
}

# Take the worst of one figure over jobs: the largest, or the least with -least.
# A job that failed or lacks the figure makes it missing, which is worse than any value.
proc bonsize::search::Worst {results figure args} {
    set least [expr {"-least" in $args}]
    set worst ""
    set at ""
    foreach result $results {
        if {[dict get $result status] ne "ok" || ![dict exists $result figures $figure]} {
            return [list missing [dict get $result condition]]
        }
        set value [dict get $result figures $figure]
        if {$worst eq "" || ($least ? $value < $worst : $value > $worst)} {
            set worst $value
            set at [dict get $result condition]
        }
    }
    return [list $worst $at]
}

# Record a simulated figure against its limit as a miss where it fails
proc bonsize::search::Check {candidateName row figure at limit sense} {
    upvar 1 $candidateName candidate
    dict set candidate $row $figure
    dict set candidate ${row}_at $at
    if {$figure eq "missing"} {
        dict set candidate misses $row 1.0
    } elseif {$sense eq "max" && $figure > $limit} {
        dict set candidate misses $row [expr {$figure / $limit - 1}]
    } elseif {$sense eq "min" && $figure < $limit} {
        dict set candidate misses $row [expr {1 - $figure / $limit}]
    }
}

# Conditions of the simulated passes, where pass 1 and the study found each row tightest.
# The read rail is flat, so read disturb is also taken where the read margin is least.
namespace eval bonsize::search {
    variable writeConditions {{ss 85 1.08} {sf 85 1.08} {sf 0 1.08} {ss 0 1.32}}
    variable disturbConditions {{sf 0 1.32} {ss 0 1.32} {ff 85 1.08} {fs 85 1.08}}
    variable drawn {pre_layout=0}
}

# Give the map of read levels and the rail's tolerance of the grid as bench sizes
proc bonsize::search::Rail {grid} {
    return [dict filter $grid key vread_low vread_high vread_step vread_tolerance]
}

# Simulate the survivors of pass 1 on their schematics (pass 2)
proc bonsize::search::simulate {survivors grid work workers} {
    variable writeConditions
    variable disturbConditions
    variable limits
    variable drawn
    set rail [Rail $grid]
    set tolerance [dict get $grid vread_tolerance]
    set levels [Reads $grid]

    # Run hold at the four-sigma point and map the read level at every condition
    set jobs {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        set sizes [dict merge $survivor [dict create vread [dict get $grid vread_low] vread_tolerance $tolerance] \
            [lindex [edges $grid] 0]]
        set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} [Sigmas $survivor] [dict get $survivor point4]]
        lappend jobs [dict create id $id edge "" level "" bench hold condition [dict get $survivor hold_at] \
            sizes [Sizes $sizes] options [list -shifts $shifts -params $drawn]]
        foreach condition [bonsize::leakage::conditions] {
            lappend jobs [dict create id $id edge "" level "" bench read_level condition $condition \
                sizes [dict merge [Sizes $sizes] $rail] options [list -params $drawn]]
        }
    }
    puts "search: pass 2 runs [llength $jobs] hold and read-level simulations"
    set first [Simulate $jobs [file join $work pass2] $workers]

    # Find each survivor's window of vread from its maps
    set windows {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        dict set windows $id [Window [lmap result $first {
            expr {[dict get $result id] eq $id && [dict get $result bench] eq "read_level" ? $result : [continue]}
        }] $levels $tolerance]
        set window [dict get $windows $id]
        if {[dict get $window found]} {
            puts [format "search: %s has vread from %.4f V (%s) to %.4f V (%s)" [Name $survivor] [dict get $window low] \
                [join [dict get $window low_at]] [dict get $window high] [join [dict get $window high_at]]]
        } else {
            puts "search: [Name $survivor] has no window of vread: [dict get $window reason]"
        }
    }

    # Run writes, and read disturb at the ends and the middle of each window under both models
    set jobs {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        set window [dict get $windows $id]
        foreach edge [edges $grid] {
            set sizes [dict merge $survivor [dict create vread [dict get $grid vread_low] vread_tolerance $tolerance] $edge]
            foreach condition $writeConditions {
                foreach rfmode {0 1} {
                    lappend jobs [dict create id $id edge $edge level "" bench write condition $condition \
                        sizes [Sizes $sizes] options [list -rfmode $rfmode]]
                }
            }
            if {![dict get $window found]} {
                continue
            }
            foreach level [Tried $window] {
                foreach condition $disturbConditions {
                    foreach rfmode {0 1} {
                        lappend jobs [dict create id $id edge $edge level $level bench disturb condition $condition \
                            sizes [Sizes [dict merge $sizes [dict create vread $level]]] options [list -rfmode $rfmode]]
                    }
                }
            }
        }
    }
    puts "search: pass 2 runs [llength $jobs] write and read-disturb simulations"
    set second [Simulate $jobs [file join $work pass2] $workers]

    # Judge every candidate of edges at the middle of its window
    set candidates {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        set holds [lmap result $first {expr {[dict get $result id] eq $id && [dict get $result bench] eq "hold" ? $result : [continue]}}]
        set maps [lmap result $first {expr {[dict get $result id] eq $id && [dict get $result bench] eq "read_level" ? $result : [continue]}}]
        foreach edge [edges $grid] {
            set candidate [dict merge $survivor $edge [dict create vread_tolerance $tolerance]]
            Check candidate hold4_sim_v {*}[Worst $holds stored0_v] [dict get $limits hold_v] max
            set mine [lmap result $second {expr {[dict get $result id] eq $id && [dict get $result edge] eq $edge ? $result : [continue]}}]
            set window [Disturbed [dict get $windows $id] [lmap result $mine {
                expr {[dict get $result bench] eq "disturb" ? $result : [continue]}
            }]]
            foreach key {low high low_at high_at} {
                dict set candidate vread_$key [expr {[dict exists $window $key] ? [dict get $window $key] : ""}]
            }
            if {![dict get $window found]} {
                # Keep a level to confirm and write, between the ends where both are known
                if {[dict exists $window low] && [dict exists $window high]} {
                    set level [bonsize::vread::Middle [dict get $window low] [dict get $window high]]
                } else {
                    set level [lindex $levels [expr {[llength $levels] / 2}]]
                }
                dict set candidate vread [expr {max($level, $tolerance + $bonsize::vread::settling + 0.001)}]
                dict set candidate note "no window of vread: [dict get $window reason]"
                dict set candidate misses vread_window 1.0
                Judge2 candidate [lmap result $mine {expr {[dict get $result bench] eq "write" ? $result : [continue]}}]
                lappend candidates $candidate
                continue
            }
            set vread [dict get $window vread]
            dict set candidate vread $vread
            Read candidate $maps $levels $vread $tolerance

            # Judge read disturb at the lowest level tried at or above the chosen one
            set at [lindex [lsort -real [lmap level [Tried [dict get $windows $id]] {
                expr {$level >= $vread - 1e-9 ? $level : [continue]}
            }]] 0]
            Judge2 candidate [lmap result $mine {
                expr {[dict get $result bench] eq "write" || [dict get $result level] == $at ? $result : [continue]}
            }]
            lappend candidates $candidate
        }
    }
    return [lsort -command bonsize::search::Rank $candidates]
}

# Give the window of vread of one survivor from its read_level runs, or the reason for none
proc bonsize::search::Window {runs levels tolerance} {
    set maps {}
    foreach result $runs {
        set condition [dict get $result condition]
        if {[dict get $result status] ne "ok"} {
            return [dict create found 0 reason "the read-level run at [join $condition] failed:\
                [string trim [regsub -all {\s+} [dict get $result figures] " "]]"]
        }
        if {[catch {Map [dict get $result folder] $levels} map]} {
            return [dict create found 0 reason "the read-level run at [join $condition] gave no map: $map"]
        }
        dict set maps $condition $map
    }
    return [bonsize::vread::window $maps $tolerance]
}

# Read a read_level run's map once, since each takes most of a second and every edge set reads it
proc bonsize::search::Map {folder levels} {
    variable Maps
    set key [list $folder $levels]
    if {![info exists Maps($key)]} {
        set Maps($key) [bonsize::vread::map $folder $levels]
    }
    return $Maps($key)
}

# Give the levels of vread at which read disturb is tried: the ends and the middle of the window
proc bonsize::search::Tried {window} {
    set low [expr {ceil(1000.0 * [dict get $window low]) / 1000.0}]
    set high [expr {floor(1000.0 * [dict get $window high]) / 1000.0}]
    return [lsort -real -unique [list $low [dict get $window vread] $high]]
}

# Lower a window's high end to the highest level tried where read disturb keeps
# the data at every condition under both models, and take its middle again
proc bonsize::search::Disturbed {window runs} {
    variable limits
    if {![dict get $window found]} {
        return $window
    }
    set kept {}
    set failed {}
    foreach level [Tried $window] {
        set mine [lmap result $runs {expr {[dict get $result level] == $level ? $result : [continue]}}]
        if {[llength $mine] == 0} {
            return [dict merge $window [dict create found 0 reason [format "no read-disturb run at vread %.4f V" $level]]]
        }
        lassign [Worst $mine kept_v -least] worst at
        if {$worst ne "missing" && $worst >= [dict get $limits kept_v]} {
            lappend kept $level
        } elseif {[llength $failed] == 0} {
            set failed [list $level $at]
        }
    }
    if {[llength $kept] == 0} {
        return [dict merge $window [dict create found 0 reason [format "read disturb loses the data at %s with vread\
            at %.4f V, the low end of the window" [join [lindex $failed 1]] [lindex $failed 0]]]]
    }
    set top [tcl::mathfunc::max {*}$kept]
    if {$top < [lindex [Tried $window] end] - 1e-9} {
        dict set window high $top
        dict set window high_at [list disturb {*}[lindex $failed 1]]
        dict set window vread [bonsize::vread::Middle [dict get $window low] $top]
    }
    return $window
}

# Record the read margin at vread plus the tolerance and the read current at
# vread less the tolerance and the settling, interpolated from the maps
proc bonsize::search::Read {candidateName maps levels vread tolerance} {
    variable limits
    upvar 1 $candidateName candidate
    set margin ""
    set current ""
    foreach result $maps {
        set map [Map [dict get $result folder] $levels]
        set value [bonsize::vread::margin $map [expr {$vread + $tolerance}]]
        if {$margin eq "" || $value < $margin} {
            set margin $value
            set marginAt [dict get $result condition]
        }
        set value [bonsize::vread::current $map [expr {$vread - $tolerance - $bonsize::vread::settling}]]
        if {$current eq "" || $value < $current} {
            set current $value
            set currentAt [dict get $result condition]
        }
    }
    Check candidate read_mv $margin $marginAt [dict get $limits read_mv] min
    Check candidate read_ua $current $currentAt [dict get $limits read_ua] min
}

# Judge the transient figures of one candidate under both models
proc bonsize::search::Judge2 {candidateName results} {
    variable limits
    upvar 1 $candidateName candidate
    foreach model {qs nqs} rfmode {0 1} suffix {"" _nqs} {
        set runs [lmap result $results {expr {[dict get $result options] eq [list -rfmode $rfmode] ? $result : [continue]}}]
        set writes [lmap result $runs {expr {[dict get $result bench] eq "write" ? $result : [continue]}}]
        set reads [lmap result $runs {expr {[dict get $result bench] eq "disturb" ? $result : [continue]}}]
        Check candidate w0_ns$suffix {*}[Worst $writes w0_ns] [dict get $limits write_ns] max
        Check candidate w1_ns$suffix {*}[Worst $writes w1_ns] [dict get $limits write_ns] max
        Check candidate device_v$suffix {*}[Worst $runs device_v] [dict get $limits device_v] max

        # Leave read disturb out where no window of vread was found to read at
        if {[llength $reads] > 0} {
            Check candidate kept_v$suffix {*}[Worst $reads kept_v -least] [dict get $limits kept_v] min
            lassign [Worst $reads wl_rise_ns -least] rise
            dict set candidate wl_rise_ns$suffix $rise
        }
    }
}

# Confirm the best candidates at every condition, at their four-sigma points
# and over fixed-seed mismatch samples (pass 3)
proc bonsize::search::confirm {candidates tables work workers samples} {
    variable limits
    variable drawn

    # Run every bench at the 45 conditions, the twins at the extremes, and hold at the four-sigma point and over samples
    set jobs {}
    foreach candidate $candidates {
        set id [dict get $candidate id]
        set sizes [Sizes $candidate]
        set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} [Sigmas $candidate] [dict get $candidate point4]]
        foreach condition [bonsize::leakage::conditions] {
            lassign $condition corner temp vdd
            lappend jobs [dict create id $id bench hold kind nominal condition $condition sizes $sizes options [list -params $drawn]]
            foreach bench {snm write disturb} {
                lappend jobs [dict create id $id bench $bench kind nominal condition $condition sizes $sizes options {}]
            }
            lappend jobs [dict create id $id bench read_current kind nominal condition $condition sizes $sizes \
                options [list -params $drawn]]
            if {$temp != 27 && $vdd != 1.2} {
                foreach bench {write disturb} {
                    lappend jobs [dict create id $id bench $bench kind nqs condition $condition sizes $sizes options {-rfmode 1}]
                }
            }
        }
        set at [dict get $candidate hold_at]
        lappend jobs [dict create id $id bench hold kind sigma4 condition $at sizes $sizes options [list -shifts $shifts -params $drawn]]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [dict create id $id bench hold kind sample condition $at sizes $sizes options [list -seed $seed -params $drawn]]
        }
    }
    puts "search: pass 3 runs [llength $jobs] simulations"
    set first [Simulate $jobs [file join $work pass3] $workers]

    # Judge the nominal rows and compare the solver with ngspice
    set judged {}
    foreach candidate $candidates {
        set id [dict get $candidate id]
        dict set candidate misses {}
        set mine [lmap result $first {expr {[dict get $result id] eq $id ? $result : [continue]}}]
        foreach kind {nominal nqs sigma4 sample} {
            set $kind [lmap result $mine {expr {[dict get $result kind] eq $kind ? $result : [continue]}}]
        }
        set hold [lmap result $nominal {expr {[dict get $result bench] eq "hold" ? $result : [continue]}}]
        Check candidate hold_v {*}[Worst $hold stored0_v] [dict get $limits hold_v] max
        Check candidate read_mv {*}[Worst [Bench $nominal snm] read_mv -least] [dict get $limits read_mv] min
        Check candidate read_ua {*}[Worst [Bench $nominal read_current] read_ua -least] [dict get $limits read_ua] min
        Check candidate w0_ns {*}[Worst [Bench $nominal write] w0_ns] [dict get $limits write_ns] max
        Check candidate w1_ns {*}[Worst [Bench $nominal write] w1_ns] [dict get $limits write_ns] max
        Check candidate kept_v {*}[Worst [Bench $nominal disturb] kept_v -least] [dict get $limits kept_v] min
        Check candidate device_v {*}[Worst [concat [Bench $nominal write] [Bench $nominal disturb]] device_v] \
            [dict get $limits device_v] max
        Check candidate w0_ns_nqs {*}[Worst [Bench $nqs write] w0_ns] [dict get $limits write_ns] max
        Check candidate w1_ns_nqs {*}[Worst [Bench $nqs write] w1_ns] [dict get $limits write_ns] max
        Check candidate kept_v_nqs {*}[Worst [Bench $nqs disturb] kept_v -least] [dict get $limits kept_v] min
        Check candidate device_v_nqs {*}[Worst $nqs device_v] [dict get $limits device_v] max
        lassign [Worst [Bench $nominal disturb] wl_rise_ns -least] rise
        dict set candidate wl_rise_ns $rise
        dict set candidate solver_apart_mv [Apart $tables $candidate $hold]

        # Take hold at the four-sigma point and over the samples
        Check candidate hold4_sim_v {*}[Worst $sigma4 stored0_v] [dict get $limits hold_v] max
        set solved [dict get $candidate hold4_v]
        set simulated [dict get $candidate hold4_sim_v]
        dict set candidate solver4_apart_mv [expr {[string is double -strict $solved] && [string is double -strict $simulated]
            ? 1e3 * abs($solved - $simulated) : "missing"}]
        foreach {key value} [Samples $sample stored0_v [dict get $limits hold_v] max] {
            dict set candidate hold_samples_$key $value
        }
        if {[dict get $candidate hold_samples_failing] > 0} {
            dict set candidate misses hold_samples [dict get $candidate hold_samples_failing]
        }

        # Find the tightest read-disturb condition for the second round
        lassign [Worst [Bench $nominal disturb] kept_v -least] kept at
        dict set candidate disturb_at [expr {$kept eq "missing" ? {sf 0 1.32} : $at}]
        lappend judged $candidate
    }

    # Read from settled standby at the four-sigma point of hold and over samples
    set jobs {}
    foreach candidate $judged {
        set id [dict get $candidate id]
        set sizes [Sizes $candidate]
        set at [dict get $candidate disturb_at]
        set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} [Sigmas $candidate] [dict get $candidate point4]]
        foreach rfmode {0 1} kind {sigma4 sigma4_nqs} {
            lappend jobs [dict create id $id bench disturb kind $kind condition $at sizes $sizes options [list -shifts $shifts -rfmode $rfmode]]
        }
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [dict create id $id bench disturb kind sample condition $at sizes $sizes options [list -seed $seed]]
        }
    }
    puts "search: pass 3 runs [llength $jobs] read-disturb simulations at the tightest conditions"
    set second [Simulate $jobs [file join $work pass3] $workers]
    set confirmed {}
    foreach candidate $judged {
        set id [dict get $candidate id]
        set mine [lmap result $second {expr {[dict get $result id] eq $id ? $result : [continue]}}]
        foreach kind {sigma4 sigma4_nqs sample} {
            set runs [lmap result $mine {expr {[dict get $result kind] eq $kind ? $result : [continue]}}]
            if {$kind eq "sample"} {
                foreach {key value} [Samples $runs kept_v [dict get $limits kept_v] min] {
                    dict set candidate disturb_samples_$key $value
                }
                if {[dict get $candidate disturb_samples_failing] > 0} {
                    dict set candidate misses disturb_samples [dict get $candidate disturb_samples_failing]
                }
            } else {
                Check candidate disturb4_$kind {*}[Worst $runs kept_v -least] [dict get $limits kept_v] min
            }
        }
        lappend confirmed $candidate
    }
    return [lsort -command bonsize::search::Rank $confirmed]
}

proc bonsize::search::Bench {results bench} {
    return [lmap result $results {expr {[dict get $result bench] eq $bench ? $result : [continue]}}]
}

# Sum up a figure over mismatch samples: how many fail, and the mean and standard deviation
proc bonsize::search::Samples {results figure limit sense} {
    set values {}
    set failing 0
    foreach result $results {
        if {[dict get $result status] ne "ok" || ![dict exists $result figures $figure]} {
            incr failing
            continue
        }
        set value [dict get $result figures $figure]
        lappend values $value
        if {($sense eq "max" && $value > $limit) || ($sense eq "min" && $value < $limit)} {
            incr failing
        }
    }
    set count [llength $values]
    if {$count < 2} {
        return [list failing $failing count $count mean "" sd "" mean4sd ""]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sd [expr {sqrt($square / ($count - 1))}]
    set far [expr {$sense eq "max" ? $mean + 4 * $sd : $mean - 4 * $sd}]
    return [list failing $failing count $count mean $mean sd $sd mean4sd $far]
}

# Give the largest stored-0 difference between the solver and the hold runs, in mV
proc bonsize::search::Apart {tables candidate holds} {
    set cell [Cell $candidate]
    set apart 0.0
    foreach result $holds {
        if {[dict get $result status] ne "ok" || ![dict exists $result figures stored0_v]} {
            return missing
        }
        set condition [dict get $result condition]
        set solved [bonsize::balance::solve [dict get $tables $condition] $cell -vneg [dict get $candidate vneg]]
        if {[dict get $solved state] ne "held"} {
            return missing
        }
        set apart [expr {max($apart, 1e3 * abs([dict get $solved stored0_v] - [dict get $result figures stored0_v]))}]
    }
    return $apart
}

# Columns of results/search.csv
namespace eval bonsize::search {
    variable columns {
        pass id rank verdict decided misses
        access_w access_l latch_w latch_l vneg vread vread_tolerance read_edge write_rise wl_fall
        hold_v hold_at ratio_1.08 ratio_1.2 ratio_1.32 idda_pa tolerance_mv hold4_v access_v access4_v
        hold4_sim_v vread_low vread_low_at vread_high vread_high_at read_mv read_mv_at read_ua read_ua_at
        w0_ns w1_ns w0_ns_nqs w1_ns_nqs kept_v kept_v_nqs
        device_v device_v_nqs wl_rise_ns solver_apart_mv solver4_apart_mv
        hold_samples_failing hold_samples_mean hold_samples_sd hold_samples_mean4sd
        disturb4_sigma4 disturb4_sigma4_nqs disturb_samples_failing disturb_samples_mean disturb_samples_sd
        note
    }
}

# Give one record as a CSV row
proc bonsize::search::Row {pass record} {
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
            hold_at - read_mv_at - read_ua_at - vread_low_at - vread_high_at {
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
proc bonsize::search::Field {value} {
    if {[string match {*[,"]*} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

# Write every record of the three passes
proc bonsize::search::results {path screened simulated confirmed} {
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
proc bonsize::search::records {path} {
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
        foreach key {access_w access_l latch_w latch_l vneg} {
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

# Characterise the grid's devices unless the folder already holds them
proc bonsize::search::Characterise {grid folder workers} {
    set devices [devices $grid]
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
            puts "search: the tables in $folder hold the grid's [llength $devices] devices"
            return
        }
    }
    file delete $marker
    bonsize::leakage::characterise [bonsize::leakage::conditions] $devices $folder -workers $workers
    set handle [open $marker w]
    puts $handle [join $devices \n]
    close $handle
}

# Load the tables of some geometries at every condition
proc bonsize::search::Tables {folder geometries} {
    set names [lsort -unique [concat {*}[lmap geometry $geometries {dict values [Cell $geometry]}]]]
    set tables {}
    foreach condition [bonsize::leakage::conditions] {
        dict set tables $condition [bonsize::leakage::read [bonsize::leakage::path $folder {*}$condition] $names]
    }
    return $tables
}

# Search the grid in three passes, write the results and the chosen sizes
proc bonsize::search::run {args} {
    set options [dict merge [dict create -grid [file join $bonsize::home design grid.tcl] -limit "" \
        -work [file join $bonsize::home build search] -workers 1 -samples 40 \
        -results [file join $bonsize::home results search.csv] -sizes [bonsize::params::path] -command ""] $args]
    foreach key [dict keys $options] {
        if {$key ni {-grid -limit -work -workers -samples -results -sizes -command}} {
            error "unknown option $key"
        }
    }
    dict with options {}
    set started [clock milliseconds]

    # Hold the grid to the count limit
    set grid [grid ${-grid}]
    set total [Limit $grid ${-limit}]
    puts "search: [llength [geometries $grid]] geometries, [llength [Reads $grid]] levels of vread,\
        [llength [edges $grid]] edge sets, up to $total candidates (limit ${-limit})"

    # Characterise and screen every geometry with the solver
    set folder [file join ${-work} leakage]
    Characterise $grid $folder ${-workers}
    set summaries [Screen $grid $folder [file join ${-work} screen] ${-workers}]
    set index 0
    set summaries [lmap summary $summaries {
        dict set summary records [lmap record [dict get $summary records] {dict set record id [format s%05d [incr index]]}]
    }]
    set chosen [choose $summaries]
    set survivors [lrange $chosen 0 [expr {[dict get $grid survivors] - 1}]]
    set ranks {}
    set rank 0
    foreach record $chosen {
        dict set ranks [dict get $record id] [list rank [incr rank] tolerance_v [dict get $record tolerance_v]]
    }
    set screened {}
    set levels 0
    foreach summary $summaries {
        incr levels [dict get $summary levels]
        foreach record [dict get $summary records] {
            set id [dict get $record id]
            if {[dict exists $ranks $id]} {
                set record [dict merge $record [dict get $ranks $id]]
            }
            set onward [expr {[dict exists $record rank] && [dict get $record rank] <= [llength $survivors] ? "simulated" : ""}]
            lappend screened [Verdict $record $onward]
        }
    }
    puts "search: pass 1 decided $levels levels of [llength $summaries] geometries, solving [llength $screened];\
        [llength $survivors] geometries go on"

    # Simulate the survivors and confirm the best
    set simulated [simulate $survivors $grid ${-work} ${-workers}]
    set index 0
    set simulated [lmap record $simulated {dict merge $record [dict create id [format c%04d [incr index]] rank $index decided simulation]}]
    set best [lrange $simulated 0 [expr {[dict get $grid confirm] - 1}]]
    set tables [Tables $folder $best]
    set confirmed [confirm $best $tables ${-work} ${-workers} ${-samples}]
    set index 0
    set confirmed [lmap record $confirmed {dict merge $record [dict create rank [incr index] decided simulation]}]
    set simulated [lmap record $simulated {Verdict $record [expr {[dict get $record rank] <= [llength $best] ? "confirmed" : ""}]}]
    set confirmed [lmap record $confirmed {Verdict $record [expr {[dict get $record rank] == 1 ? "chosen" : ""}]}]
    results ${-results} $screened $simulated $confirmed

    # Write the chosen point and say what it misses
    set winner [lindex $confirmed 0]
    Write ${-sizes} $winner ${-command}
    set misses [dict get $winner misses]
    if {[dict size $misses] == 0} {
        puts "search: [Name $winner] at vneg [dict get $winner vneg] V meets every row of the search"
    } else {
        puts "search: no candidate meets every row; [Name $winner] at vneg [dict get $winner vneg] V misses the fewest by the least"
        dict for {row over} $misses {
            set at [expr {[dict exists $winner ${row}_at] ? " at [dict get $winner ${row}_at]" : ""}]
            set figure [expr {[dict exists $winner $row] ? [dict get $winner $row] : ""}]
            puts "search: misses $row$at with $figure ([format %.1f [expr {100 * $over}]]% past its limit)"
        }
    }

    # Report the share decided without simulation
    set perLevel [expr {[llength [Reads $grid]] * [llength [edges $grid]]}]
    set candidates $total
    set simulatedCount [expr {[llength $survivors] * $perLevel}]
    set share [expr {1.0 - double($simulatedCount) / $candidates}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "search: %d candidates, %d simulated, %.2f%% decided by the solver alone, %.0f s on %d workers" \
        $candidates $simulatedCount [expr {100 * $share}] $seconds ${-workers}]
    return [dict create winner $winner candidates $candidates simulated $simulatedCount share $share seconds $seconds]
}

# Label a record chosen, failing, sent on to the next pass or ranked out
proc bonsize::search::Verdict {record onward} {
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

# Write the chosen point into the parameter file
proc bonsize::search::Write {path winner command} {
    set header [list "bitcell4t sizes, word-line levels and read rail" \
        "Generated by the search of bonsize; rerun it rather than editing this file:" \
        "  $command" \
        [format "Candidate %s, rank 1 of pass 3; misses: %s" [dict get $winner id] \
            [expr {[dict size [dict get $winner misses]] == 0 ? "none" : [join [dict keys [dict get $winner misses]] ", "]}]]]
    bonsize::params::write $path [Sizes $winner] $header
}
