# Search of sizes and word-line levels

namespace eval bonsize::search {
    namespace export grid count screen run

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

    # Limits of the specification and of the project's rows
    variable limits {
        hold_v 0.6
        ratio 0.5
        read_mv 80
        write_ns 1.0
        kept_v 0.1
        device_v 1.65
        read_ua 1.0
        vneg_window 0.010
    }

    # Rank by standby current among cells whose areas lie within this share of the least
    variable band 0.05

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
proc bonsize::search::Stage {values} {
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

# Give every cell geometry of the grid, or of its coarse stage. A folded
# access device is kept only where it draws a smaller cell than one finger.
proc bonsize::search::geometries {grid {stage fine}} {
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
proc bonsize::search::Folds {geometry} {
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
proc bonsize::search::Area {geometry} {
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
proc bonsize::search::count {grid {geometries ""}} {
    if {$geometries eq ""} {
        set geometries [geometries $grid]
    }
    return [expr {[llength $geometries] * [Each $grid]}]
}

# Give the candidates of one geometry
proc bonsize::search::Each {grid} {
    variable fine
    set levels [expr {int(floor(-[dict get $grid vneg_low] / $fine + 1e-6)) + 1}]
    return [expr {$levels * [llength [Reads $grid]] * [llength [edges $grid]]}]
}

# Give the levels of the read map of the grid
proc bonsize::search::Reads {grid} {
    return [bonsize::vread::levels [dict get $grid vread_low] [dict get $grid vread_high] [dict get $grid vread_step]]
}

# Give the coarse stage's count of candidates, failing where it passes the limit
proc bonsize::search::Limit {grid limit} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "search: the count limit '$limit' is not a whole number of at least 1"
    }
    set total [count $grid [geometries $grid coarse]]
    if {$total > $limit} {
        error "search: the coarse stage holds $total candidates, over the limit of $limit"
    }
    return $total
}

# Give the table devices of some geometries as drawn, since the extracted cell's
# devices take pre_layout=0 and judge hold lower than the schematic's
proc bonsize::search::devices {geometries} {
    set found {}
    foreach geometry $geometries {
        foreach device [bonsize::leakage::devices $geometry {pre_layout=0}] {
            if {$device ni $found} {
                lappend found $device
            }
        }
    }
    return [lsort -dictionary -index 1 $found]
}

# Give the table roles of a geometry
proc bonsize::search::Cell {geometry} {
    return [bonsize::balance::cell {*}[lmap device [bonsize::leakage::devices $geometry] {dict get $device name}]]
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

        # Try the top of the window first, since a geometry that fails there has no window
        set index -1
        if {[MismatchTest $tables $geometry [lindex $window 0]]} {
            set index [Bisect $window [list bonsize::search::MismatchTest $tables $geometry]]
        }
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

    # Load the tables of this job's devices
    set tables [Tables $folders $geometries]
    set names [dict keys [dict get [lindex [dict values $tables] 0] devices]]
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
    set folded [expr {[info exists access_fingers] && $access_fingers > 1 ? " in $access_fingers fingers" : ""}]
    return [format "access %g/%g%s latch %g/%g" $access_w $access_l $folded $latch_w $latch_l]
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

# Screen geometries in worker processes, one access device to a job
proc bonsize::search::Screen {geometries grid folders work workers} {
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

# Choose each geometry's level in the middle of its passing levels, and rank
# the geometries by drawn area and standby current (pass 1). A window of vneg
# narrower than the rail's error on either side is a miss.
proc bonsize::search::choose {summaries} {
    variable fine
    variable limits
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
        set window [dict get $limits vneg_window]
        set tolerance [dict get $best tolerance_v]
        if {$tolerance ne "" && $tolerance < $window - 1e-9} {
            dict set best misses vneg_window [expr {1 - $tolerance / $window}]
        }
        if {![dict exists $best area_um2]} {
            dict set best area_um2 [Area $best]
        }
        lappend chosen $best
    }
    return [Order $chosen]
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

# Order records as the plan's Search section ranks them. Records that miss no
# row come first: the least drawn area, except that among areas within the
# band of the least one the least standby current per bit goes first. The
# band makes no pairwise order, so the least area left sets the band at each
# step. Records with misses follow, the fewest and smallest misses first.
proc bonsize::search::Order {records} {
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
    set left [lsort -command bonsize::search::Smaller $clean]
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
    return [concat $ordered [lsort -command bonsize::search::Rank $missing]]
}

# Order by drawn area, then as Leaner does
proc bonsize::search::Smaller {a b} {
    set difference [expr {[dict get $a area_um2] - [dict get $b area_um2]}]
    if {abs($difference) > 1e-9} {
        return [expr {$difference < 0 ? -1 : 1}]
    }
    return [Leaner $a $b]
}

# Order by standby current per bit, then by the shorter fall, which shortens the cycle
proc bonsize::search::Leaner {a b} {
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
proc bonsize::search::Rank {a b} {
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

# Give the fine stage's geometries around some seeds: for each size, the
# grid's values that lie between the coarse values on either side of the
# seed's, with both finger counts where they fold
proc bonsize::search::Neighbours {seeds grid} {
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
proc bonsize::search::Bounds {choice grid} {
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
proc bonsize::search::simulate {survivors grid folder workers} {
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
    set first [Simulate $jobs $folder $workers]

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
    set second [Simulate $jobs $folder $workers]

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
    return [Order $candidates]
}

# Simulate ranked pass-1 geometries a round at a time, in rank order, until
# enough geometries meet every row or the rounds run out (pass 2). Only
# geometries that meet every pass-1 row go, unless none does, when the
# least missing go in one round so that the search can still finish.
proc bonsize::search::Rounds {ranked grid folder workers stage rounds} {
    set size [dict get $grid survivors]
    set wanted [dict get $grid confirm]
    set clean [lmap record $ranked {expr {[dict size [dict get $record misses]] == 0 ? $record : [continue]}}]
    if {[llength $clean] == 0} {
        set clean [lrange $ranked 0 [expr {$size - 1}]]
        set rounds 1
    }
    set simulated {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set batch [lrange $clean [expr {($round - 1) * $size}] [expr {$round * $size - 1}]]
        if {[llength $batch] == 0} {
            break
        }
        puts "search: pass 2 round $round of the $stage stage simulates [llength $batch] geometries"
        lappend simulated {*}[simulate $batch $grid [file join $folder ${stage}_$round] $workers]
        set meeting [Distinct [Meeting $simulated] $wanted]
        puts "search: after round $round, [llength $meeting] of the $wanted geometries wanted meet every row"
        if {[llength $meeting] >= $wanted} {
            break
        }
    }
    return [Order $simulated]
}

# Give the records that miss no row, in rank order
proc bonsize::search::Meeting {records} {
    return [Order [lmap record $records {expr {[dict size [dict get $record misses]] == 0 ? $record : [continue]}}]]
}

# Number the pass-1 records of some summaries after a count
proc bonsize::search::Number {summaries start} {
    set index $start
    return [lmap summary $summaries {
        dict set summary records [lmap record [dict get $summary records] {dict set record id [format s%05d [incr index]]}]
    }]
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
        # Keep the misses of the solver's rows, which pass 3 does not simulate again
        dict set candidate misses [dict filter [dict get $candidate misses] key standby hold_mismatch hold_access vneg_window vread_window]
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

    # Find read disturb's own four-sigma point of each candidate and read there under both models
    set confirmed {}
    foreach candidate $judged {
        set id [dict get $candidate id]
        puts "search: pass 3 finds the four-sigma point of read disturb of [Name $candidate]"
        set point [Disturb4 $candidate [file join $work pass3 disturb4_$id] $workers]
        if {[dict exists $point condition]} {
            dict set candidate disturb_at [dict get $point condition]
            dict set candidate disturb4_closest_v [dict get $point sigma4]
        } else {
            dict set candidate note "no four-sigma point of read disturb: [dict get $point reason]"
        }
        foreach kind {sigma4 sigma4_nqs} key {kept kept_nqs} {
            Check candidate disturb4_$kind {*}[dict get $point $key] [dict get $limits kept_v] min
        }
        lappend confirmed $candidate
    }

    # Read from settled standby over samples at the tightest condition of read disturb
    set jobs {}
    foreach candidate $confirmed {
        set at [expr {[dict exists $candidate disturb_at] ? [dict get $candidate disturb_at] : {sf 0 1.32}}]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [dict create id [dict get $candidate id] bench disturb kind sample condition $at \
                sizes [Sizes $candidate] options [list -seed $seed]]
        }
    }
    puts "search: pass 3 runs [llength $jobs] read-disturb samples at the tightest conditions"
    set second [Simulate $jobs [file join $work pass3] $workers]
    set confirmed [lmap candidate $confirmed {
        set id [dict get $candidate id]
        set runs [lmap result $second {expr {[dict get $result id] eq $id ? $result : [continue]}}]
        foreach {key value} [Samples $runs kept_v [dict get $limits kept_v] min] {
            dict set candidate disturb_samples_$key $value
        }
        if {[dict get $candidate disturb_samples_failing] > 0} {
            dict set candidate misses disturb_samples [dict get $candidate disturb_samples_failing]
        }
        set candidate
    }]
    return [Order $confirmed]
}

# Find the four-sigma point of read disturb on the candidate's schematic, as
# the sign-off row takes it, and give the kept margin of a read there under
# each model, each as {value condition}
proc bonsize::search::Disturb4 {candidate folder workers} {
    set sizes [Sizes $candidate]
    if {[catch {lindex [bonsize::sigma::disturb $sizes $folder $workers] 0} point]} {
        return [dict create kept {missing {}} kept_nqs {missing {}} reason $point]
    }
    set condition [dict get $point condition]
    set runs {}
    foreach rfmode {0 1} {
        set text [bonsize::sigma::Schematic $sizes]
        if {$rfmode} {
            set text [join [lmap line [split $text \n] {
                expr {[regexp -nocase {^x\S*\s.*\ysg13_lv_[np]mos\y} $line] ? "$line rfmode=1" : $line}
            }] \n]
        }
        set run [file join $folder point_rfmode$rfmode]
        file delete -force $run
        set cells [file normalize [file join $run cells.spice]]
        bonsize::sigma::Spill $cells [bonsize::sigma::netlist $text [dict get $point shifts]]
        lappend runs $run [bonsize::sigma::Reading $sizes $condition $cells {xa q xb qb xc q xd qb}]
    }
    set results [bonsize::ngspice::pool $runs $workers]
    foreach rfmode {0 1} kind {kept kept_nqs} {
        lassign [dict get $results [file join $folder point_rfmode$rfmode]] status figures
        if {$status ne "ok" || ![dict exists $figures kept_v]} {
            dict set point $kind [list missing $condition]
        } else {
            dict set point $kind [list [dict get $figures kept_v] $condition]
        }
    }
    return $point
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

# Characterise some devices unless the folder already holds them
proc bonsize::search::Characterise {devices folder workers} {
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
proc bonsize::search::Tables {folders geometries} {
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
    variable band
    set started [clock milliseconds]

    # Hold the coarse stage to the count limit
    set grid [grid ${-grid}]
    set all [geometries $grid]
    set coarse [geometries $grid coarse]
    set total [count $grid $all]
    Limit $grid ${-limit}
    puts "search: the grid holds [llength $all] geometries, [llength [Reads $grid]] levels of vread and\
        [llength [edges $grid]] edge sets, $total candidates; the coarse stage holds [llength $coarse] geometries,\
        [count $grid $coarse] candidates (limit ${-limit})"

    # Characterise and screen the coarse stage with the solver
    set folders [list [file join ${-work} leakage]]
    Characterise [devices $coarse] [lindex $folders 0] ${-workers}
    set summaries [Number [Screen $coarse $grid $folders [file join ${-work} screen] ${-workers}] 0]
    set chosen [choose $summaries]

    # Simulate the coarse stage's best geometries until enough meet every row
    set simulated [Rounds $chosen $grid [file join ${-work} pass2] ${-workers} coarse [dict get $grid rounds]]

    # Refine around the smallest cells that meet every row, within the limit
    set screened $coarse
    set seeds [Distinct [Meeting $simulated] [dict get $grid refine]]
    if {[llength $seeds] == 0} {
        puts "search: no coarse geometry meets every row, so the fine stage has no seed"
    }
    set added {}
    set used 0
    foreach seed $seeds {
        # Take only neighbours that could outrank the seed by area
        set top [expr {[dict get $seed area_um2] * (1 + $band) + 1e-9}]
        set more [lmap geometry [Neighbours [list $seed] $grid] {
            expr {$geometry in $screened || $geometry in $added || [Area $geometry] > $top ? [continue] : $geometry}
        }]
        if {[count $grid [concat $screened $added $more]] > ${-limit}} {
            puts "search: the limit of ${-limit} candidates stops the fine stage before the cells around [Name $seed]"
            break
        }
        lappend added {*}$more
        incr used
        puts "search: the fine stage adds [llength $more] geometries around [Name $seed], [format %.2f [dict get $seed area_um2]] um2"
    }
    if {[llength $added] > 0} {
        set known [devices $coarse]
        set fresh [lmap device [devices $added] {expr {$device in $known ? [continue] : $device}}]
        if {[llength $fresh] > 0} {
            lappend folders [file join ${-work} leakage_fine]
            Characterise $fresh [lindex $folders end] ${-workers}
        }
        set count 0
        foreach summary $summaries {
            incr count [llength [dict get $summary records]]
        }
        set fine [Number [Screen $added $grid $folders [file join ${-work} screen_fine] ${-workers}] $count]
        lappend summaries {*}$fine
        set screened [concat $screened $added]

        # Simulate the fine geometries that meet every pass-1 row, best first, in one round
        set simulated [Order [concat $simulated [Rounds [choose $fine] $grid [file join ${-work} pass2] ${-workers} fine 1]]]
    }
    set ran [count $grid $screened]
    puts "search: pass 1 screened [llength $screened] of [llength $all] geometries, $ran of $total candidates\
        (limit ${-limit}), [llength $coarse] coarse and [llength $added] fine around $used cells"

    # Rank every screened geometry and mark those that pass 2 simulated
    set chosen [choose $summaries]
    Front $chosen
    set survivors [lsort -unique [lmap record $simulated {dict get $record id}]]
    set ranks {}
    set rank 0
    foreach record $chosen {
        dict set ranks [dict get $record id] [list rank [incr rank] tolerance_v [dict get $record tolerance_v] \
            area_um2 [dict get $record area_um2] misses [dict get $record misses]]
    }
    set screenedRecords {}
    set levels 0
    foreach summary $summaries {
        incr levels [dict get $summary levels]
        foreach record [dict get $summary records] {
            set id [dict get $record id]
            if {[dict exists $ranks $id]} {
                set record [dict merge $record [dict get $ranks $id]]
            }
            lappend screenedRecords [Verdict $record [expr {$id in $survivors ? "simulated" : ""}]]
        }
    }
    puts "search: pass 1 decided $levels levels of [llength $summaries] geometries, solving [llength $screenedRecords];\
        pass 2 simulated [llength $survivors] geometries"

    # Confirm the best candidate of each of the best geometries
    set index 0
    set simulated [lmap record $simulated {dict merge $record [dict create id [format c%04d [incr index]] rank $index decided simulation]}]
    set best [Distinct $simulated [dict get $grid confirm]]
    set tables [Tables $folders $best]
    set confirmed [confirm $best $tables ${-work} ${-workers} ${-samples}]
    set index 0
    set confirmed [lmap record $confirmed {dict merge $record [dict create rank [incr index] decided simulation]}]
    set sent [lmap record $best {dict get $record id}]
    set simulated [lmap record $simulated {Verdict $record [expr {[dict get $record id] in $sent ? "confirmed" : ""}]}]
    set confirmed [lmap record $confirmed {Verdict $record [expr {[dict get $record rank] == 1 ? "chosen" : ""}]}]
    results ${-results} $screenedRecords $simulated $confirmed

    # Write the chosen point and say what it misses
    set winner [lindex $confirmed 0]
    Write ${-sizes} $winner ${-command}
    foreach line [Say $winner] {
        puts "search: $line"
    }

    # Name every edge of the grid that the choice sits on
    set bounds [Bounds $winner $grid]
    foreach bound $bounds {
        lassign $bound key side value
        puts "search: the choice sits on the $side edge of the grid in $key, $value"
    }
    if {[llength $bounds] == 0} {
        puts "search: the choice sits inside the grid in every variable"
    }

    # Report the share decided without simulation
    set perLevel [expr {[llength [Reads $grid]] * [llength [edges $grid]]}]
    set simulatedCount [expr {[llength $survivors] * $perLevel}]
    set share [expr {1.0 - double($simulatedCount) / $ran}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "search: ran %d of the grid's %d candidates (limit %d), simulated %d, %.2f%% decided by the solver alone, %.0f s on %d workers" \
        $ran $total ${-limit} $simulatedCount [expr {100 * $share}] $seconds ${-workers}]
    return [dict create winner $winner candidates $total ran $ran simulated $simulatedCount share $share seconds $seconds bounds $bounds]
}

# Say whether the winner meets every row, or what it misses and by how much
proc bonsize::search::Say {winner} {
    set misses [dict get $winner misses]
    set name "[Name $winner] at vneg [dict get $winner vneg] V"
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
proc bonsize::search::Distinct {records count} {
    variable sizeKeys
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
proc bonsize::search::front {records} {
    set clean [lmap record $records {
        expr {[dict size [dict get $record misses]] == 0 && [dict get $record idda_a] ne "" ? $record : [continue]}
    }]
    set found {}
    set least ""
    foreach record [lsort -command bonsize::search::Smaller $clean] {
        set idda [dict get $record idda_a]
        if {$least eq "" || $idda < $least} {
            lappend found $record
            set least $idda
        }
    }
    return $found
}

# Print the front of area against standby current per bit
proc bonsize::search::Front {records} {
    set found [front $records]
    puts "search: the front of area against standby current per bit at TT, 27 C, 1.2 V holds [llength $found] geometries"
    foreach record $found {
        puts [format "search:   %-40s %7.2f um2 %8.1f pA at vneg %.3f V" [Name $record] [dict get $record area_um2] \
            [expr {1e12 * [dict get $record idda_a]}] [dict get $record vneg]]
    }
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
