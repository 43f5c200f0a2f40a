# Solver against ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]

# The hand-chosen sizes and word-line level, fixed here so that the test
# does not move when the search rewrites design/sizes.tcl
set sizes {access_w 0.30 access_l 2.50 latch_w 0.15 latch_l 0.13}
set vneg -0.025

# A cold condition where the stored-0 node sits near 0.59 V and follows small
# shifts strongly, and a hot one where it settles within tens of microseconds
set cold {sf 0 1.32}
set hot {sf 85 1.32}

# Fail unless ngspice 45 and the kit are there
proc tools {} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![regexp {ngspice-45\y} [exec ngspice -v]]} {
        error "ngspice is not version 45"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]]} {
        error "the IHP SG13G2 kit is not under $env(PDK_ROOT)"
    }
}

# Characterise both conditions once and give the tables by condition
proc tables {} {
    global sizes cold hot Tables
    if {[info exists Tables]} {
        return $Tables
    }
    set folder [file join [temporaryDirectory] leakage]
    set paths [bonsize::leakage::characterise [list $cold $hot] [bonsize::leakage::devices $sizes] $folder -workers 2]
    set Tables [dict create]
    foreach condition [list $cold $hot] path $paths {
        dict set Tables $condition [bonsize::leakage::read $path]
    }
    file delete -force $folder
    return $Tables
}

# Give the cell's roles in a table
proc cell {} {
    global sizes
    lassign [bonsize::leakage::devices $sizes] access latch
    return [bonsize::balance::cell [dict get $access name] [dict get $latch name]]
}

# Fill a case deck's @name@ fields, refusing any left over
proc deck {name values} {
    global sizes
    set handle [open [case agreement $name.sp] r]
    set text [read $handle]
    close $handle
    set map {}
    dict for {key value} [dict merge $sizes $values] {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@\w+@} $text field]} {
        error "deck $name leaves $field unfilled"
    }
    return $text
}

# Run a filled case deck in its own folder and give its figures
proc simulate {name folder values} {
    set folder [file join [temporaryDirectory] $folder]
    file delete -force $folder
    return [bonsize::ngspice::run [deck $name $values] $folder]
}

# Fill the model section and the supply of a condition
proc condition {condition} {
    lassign $condition corner temp vdd
    return [dict create header [bonsize::ngspice::header $corner $temp] vdd $vdd]
}

# Format a solver state as a voltage or as lost
proc state {result} {
    if {[dict get $result state] ne "held"} {
        return lost
    }
    return [format "%.4f V" [dict get $result stored0_v]]
}

# Threshold shifts
#
# Each set runs as its own operating point from the written state. The first
# set is unshifted, and each later one is compared both as a level and as a
# move from the unshifted level. A 5 mV shift of access0 moves q by about
# 0.1 V here, so a swapped sign or a doubled shift misses by far more than
# the limits.

test agreement-shift {threshold shifts move the stored-0 node as in ngspice} -body {
    tools
    set table [dict get [tables] $cold]
    set sets {
        {}
        {access0 0.005}
        {latch0 -0.020}
        {access0 0.005 latch0 -0.020}
        {latch1 0.020}
    }
    set misses {}
    set index 0
    foreach shifts $sets {
        incr index

        # Simulate with the shifts in series with the gates
        set values [dict merge [condition $cold] [dict create vneg $vneg access0 0 access1 0 latch0 0 latch1 0] $shifts]
        set figures [simulate shift shift$index $values]
        set spice [dict get $figures stored0_v]
        foreach role {access0 access1 latch0 latch1} {
            if {abs([dict get $figures applied_$role] - [dict get $values $role]) > 1e-6} {
                lappend misses "deck applied [dict get $figures applied_$role] V to $role, not [dict get $values $role] V"
            }
        }
        if {[dict get $figures stored1_v] < 0.9 * [lindex $cold 2]} {
            lappend misses "ngspice lost the state with shifts {$shifts}"
        }

        # Solve with the same shifts
        set result [bonsize::balance::solve $table [cell] -vneg $vneg -shifts $shifts]
        if {[dict get $result state] ne "held"} {
            puts [format "agreement: shift {%s}, solver lost, ngspice %.4f V" $shifts $spice]
            if {$index == 1} {
                error "the solver loses the unshifted state at $cold"
            }
            lappend misses "the solver loses the state with shifts {$shifts}"
            continue
        }
        set solver [dict get $result stored0_v]
        if {abs($solver - $spice) > 5e-3} {
            lappend misses [format "shifts {%s} give %.4f V in the solver and %.4f V in ngspice" $shifts $solver $spice]
        }

        # Keep the unshifted levels, and compare each later set's move from them
        if {$index == 1} {
            set solverBase $solver
            set spiceBase $spice
            puts [format "agreement: shift none at %s, vneg %g V, solver %.4f V, ngspice %.4f V" \
                $cold $vneg $solver $spice]
            continue
        }
        set solverMove [expr {$solver - $solverBase}]
        set spiceMove [expr {$spice - $spiceBase}]
        puts [format "agreement: shift {%s}, solver %.4f V (moved %+.1f mV), ngspice %.4f V (moved %+.1f mV)" \
            $shifts $solver [expr {1e3 * $solverMove}] $spice [expr {1e3 * $spiceMove}]]
        if {$solverMove * $spiceMove <= 0} {
            lappend misses "shifts {$shifts} move the solver and ngspice in opposite directions"
        }
        if {abs($solverMove - $spiceMove) > 0.1 * abs($spiceMove) + 1e-3} {
            lappend misses [format "shifts {%s} move the solver %.1f mV and ngspice %.1f mV" \
                $shifts [expr {1e3 * $solverMove}] [expr {1e3 * $spiceMove}]]
        }
    }
    return $misses
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] shift*]
} -result {}

# Drift against the word-line level
#
# The stored-0 node climbs from about 0.16 V at a 0 V word line to about
# 1.09 V at -50 mV, where the state still holds with the stored-1 node at
# vdd, and at -70 mV both nodes sit near vdd a few millivolts apart, which the
# solver and this comparison both count as lost.

test agreement-drift {the stored-0 node follows vneg as in ngspice, and both lose the state together} -body {
    tools
    set table [dict get [tables] $cold]
    set vdd [lindex $cold 2]
    set levels {0 -0.01 -0.02 -0.03 -0.04 -0.05 -0.07}
    set misses {}
    foreach pair [bonsize::balance::drift $table [cell] $levels] index [lsearch -all $levels *] {
        lassign $pair level solver

        # Simulate the unshifted cell at this level
        set values [dict merge [condition $cold] [dict create vneg $level access0 0 access1 0 latch0 0 latch1 0]]
        set figures [simulate shift drift$index $values]
        set spice [dict get $figures stored0_v]
        set held [expr {[dict get $figures stored1_v] - $spice >= $bonsize::balance::separation * $vdd}]
        puts [format "agreement: drift at %g V, solver %s, ngspice %.4f V (%s)" $level \
            [expr {$solver eq "lost" ? "lost" : [format "%.4f V" $solver]}] $spice [expr {$held ? "held" : "lost"}]]
        if {($solver eq "lost") != !$held} {
            lappend misses "at $level V the solver says [expr {$solver eq "lost" ? "lost" : "held"}] and ngspice [expr {$held ? "held" : "lost"}]"
        } elseif {$held && abs($solver - $spice) > 5e-3} {
            lappend misses [format "at %g V the solver gives %.4f V and ngspice %.4f V" $level $solver $spice]
        }
    }
    return $misses
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] drift*]
} -result {}

# Duty averaging
#
# The stored-0 bitline spends 30% of each 100 ns cycle at 0.1 V and the rest
# at 0 V. The node settles with a time constant of about 5 us at this
# condition, 50 cycles, so it follows the cycle's average current. Two cells
# start 0.1 V below and above the solver's answer, and both must reach it.
# With the bitline held at 0 V the node sits near 0.41 V, and at 0.1 V or at
# the cycle's mean level of 0.03 V the cell loses its state, so a solver that
# does not average the current fails the limit by far.

test agreement-duty {the duty-averaged stored-0 node matches a switching bitline in ngspice} -body {
    tools
    set table [dict get [tables] $hot]
    set low 0.0
    set high 0.1
    set share 0.3
    set period 100e-9
    set edge 0.2e-9
    set stop 60e-6
    set misses {}

    # Solve the averaged bitline and each level alone
    set duty [list [list $low [expr {1 - $share}]] [list $high $share]]
    set result [bonsize::balance::solve $table [cell] -vneg $vneg -bl $duty]
    if {[dict get $result state] ne "held"} {
        error "the solver loses the state with the bitline at {$duty}"
    }
    set solver [dict get $result stored0_v]
    set mean [expr {$low + $share * ($high - $low)}]
    set alone {}
    foreach level [list $low $high $mean] {
        dict set alone $level [bonsize::balance::solve $table [cell] -vneg $vneg -bl [list [list $level 1]]]
    }

    # Simulate the switching bitline for 600 cycles
    set values [dict merge [condition $hot] [dict create vneg $vneg low $low high $high \
        edge $edge width [expr {$share * $period - $edge}] period $period \
        below [format %.4f [expr {$solver - 0.1}]] above [format %.4f [expr {$solver + 0.1}]] \
        step 0.1e-9 maxstep 5e-9 stop $stop \
        late [expr {$stop - 10 * $period}] early [expr {$stop - 110 * $period}] \
        early_end [expr {$stop - 100 * $period}]]]
    set figures [simulate duty duty $values]
    set below [dict get $figures below_v]
    set above [dict get $figures above_v]
    set spice [expr {0.5 * ($below + $above)}]
    set drift [expr {$spice - 0.5 * ([dict get $figures below_early_v] + [dict get $figures above_early_v])}]
    puts [format "agreement: duty %g V for %g of %g ns at %s, solver %.4f V, ngspice %.4f V (from below %.4f V, from above %.4f V, drift %+.2f mV over 10 us)" \
        $high $share [expr {1e9 * $period}] $hot $solver $spice $below $above [expr {1e3 * $drift}]]
    puts [format "agreement: duty bitline held at %g V %s, at %g V %s, at the mean %g V %s" \
        $low [state [dict get $alone $low]] $high [state [dict get $alone $high]] $mean [state [dict get $alone $mean]]]

    # Check that ngspice settled
    if {abs($below - $above) > 1e-3} {
        lappend misses [format "the two cells end %.2f mV apart" [expr {1e3 * abs($below - $above)}]]
    }
    if {abs($drift) > 1e-3} {
        lappend misses [format "the node still drifts %.2f mV over the last 10 us" [expr {1e3 * $drift}]]
    }
    if {[dict get $figures stored1_v] < 0.9 * [lindex $hot 2]} {
        lappend misses "ngspice lost the state"
    }

    # Compare the solver with ngspice and with each level alone
    if {abs($solver - $spice) > 5e-3} {
        lappend misses [format "the solver gives %.4f V, ngspice %.4f V" $solver $spice]
    }
    dict for {level result} $alone {
        if {[dict get $result state] eq "held" && abs([dict get $result stored0_v] - $spice) < 0.05} {
            lappend misses [format "the bitline held at %g V gives %.4f V, too close to ngspice's %.4f V to tell averaging apart" \
                $level [dict get $result stored0_v] $spice]
        }
    }
    return $misses
} -cleanup {
    file delete -force [file join [temporaryDirectory] duty]
} -result {}

# Knee
#
# The sweep steps the gate by 1 mV, against the table's 20 mV grid.

test agreement-knee {the knee of the access device matches an ngspice sweep} -body {
    tools
    lassign [bonsize::leakage::devices $sizes] access
    set misses {}
    foreach condition [list $cold $hot] {
        lassign $condition corner temp vdd
        set table [dict get [tables] $condition]
        set knee [bonsize::balance::knee $table [dict get $access name]]

        # Sweep the gate and take the least drain current
        set folder [format knee_%s_%s_%s $corner $temp $vdd]
        simulate knee $folder [dict merge [condition $condition] {first -0.6 last 0 step 1e-3}]
        set handle [open [file join [temporaryDirectory] $folder knee.dat] r]
        set least {}
        set count 0
        foreach line [split [read $handle] \n] {
            if {[llength $line] != 2} {
                continue
            }
            incr count
            lassign $line gate current
            set current [expr {abs($current)}]
            if {$least eq "" || $current < [lindex $least 1]} {
                set least [list $gate $current]
            }
        }
        close $handle
        if {$count != 601} {
            error "the knee sweep at $condition gave $count points, not 601"
        }
        lassign $least gate current
        puts [format "agreement: knee at %s, solver %.4f V at %.4g A, ngspice %.4f V at %.4g A" \
            $condition [dict get $knee knee_v] [dict get $knee current_a] $gate $current]

        if {[dict get $knee edge] ne ""} {
            lappend misses "the solver's knee at $condition lies on the [dict get $knee edge] edge of the table"
        }
        if {abs([dict get $knee knee_v] - $gate) > 0.02} {
            lappend misses [format "the knee at %s is %.4f V in the solver and %.4f V in ngspice" \
                $condition [dict get $knee knee_v] $gate]
        }
        if {abs([dict get $knee current_a] - $current) > 0.1 * $current} {
            lappend misses [format "the least current at %s is %.4g A in the solver and %.4g A in ngspice" \
                $condition [dict get $knee current_a] $current]
        }
    }
    return $misses
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] knee_*]
} -result {}

finish
