# Read margin against ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read columns of numbers from a file
proc columns {path} {
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $handle
    return $rows
}

# Interpolate a sampled function, holding the end values outside its span
proc value {along values at} {
    if {$at <= [lindex $along 0]} {
        return [lindex $values 0]
    }
    if {$at >= [lindex $along end]} {
        return [lindex $values end]
    }
    set low 0
    set high [expr {[llength $along] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $along $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fraction [expr {($at - [lindex $along $low]) / ([lindex $along $high] - [lindex $along $low])}]
    return [expr {[lindex $values $low] + $fraction * ([lindex $values $high] - [lindex $values $low])}]
}

# Grow a square from its lower-left corner at (x, y) until its upper-right
# corner meets a falling curve, given as response against forced voltage. The
# curve is qb against q when it is the forward sweep and q against qb when it
# is the backward one.
proc grow {forced response x y sweep} {
    if {$sweep eq "forward"} {
        set room [expr {[value $forced $response $x] - $y}]
    } else {
        set room [expr {[value $forced $response $y] - $x}]
    }
    if {$room <= 0} {
        return 0.0
    }
    set inside 0.0
    set outside $room
    for {set step 0} {$step < 40} {incr step} {
        set side [expr {($inside + $outside) / 2}]
        if {$sweep eq "forward"} {
            set gap [expr {[value $forced $response [expr {$x + $side}]] - $y - $side}]
        } else {
            set gap [expr {[value $forced $response [expr {$y + $side}]] - $x - $side}]
        }
        if {$gap > 0} {
            set inside $side
        } else {
            set outside $side
        }
    }
    return $inside
}

# Find the largest square in each lobe by brute force, in the q, qb plane
#
# The forward sweep gives qb = f(q) and the backward sweep q = g(qb). A square
# in the upper lobe stands on the backward curve and touches the forward curve
# with its upper-right corner, and the lower lobe the other way round. Every
# sample of the standing curve is tried as the lower-left corner. Corners
# beyond the middle crossing are left out, because outside the butterfly the
# curves and the sweep's edge also enclose squares.
proc brute {forward backward} {
    set q {}
    set qb {}
    foreach row $forward {
        lappend q [lindex $row 0]
        lappend qb [lindex $row 1]
    }
    set forcedBack {}
    set answered {}
    foreach row $backward {
        lappend forcedBack [lindex $row 0]
        lappend answered [lindex $row 1]
    }

    # Find the middle crossing where g(f(q)) - q changes sign
    set flips {}
    set last 0
    foreach x $q y $qb {
        set gap [expr {[value $forcedBack $answered $y] - $x}]
        set sign [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
        if {$sign != 0 && $last != 0 && $sign != $last} {
            lappend flips [list $x $y]
        }
        if {$sign != 0} {
            set last $sign
        }
    }
    if {[llength $flips] == 1} {
        return {0.0 0.0}
    }
    if {[llength $flips] != 3} {
        error "brute force found [llength $flips] crossings"
    }
    lassign [lindex $flips 1] middleQ middleQb

    # Stand squares on the backward curve above the middle crossing
    set upper 0.0
    foreach y $forcedBack x $answered {
        if {$y > $middleQb} {
            set upper [expr {max($upper, [grow $q $qb $x $y forward])}]
        }
    }

    # Stand squares on the forward curve right of the middle crossing
    set lower 0.0
    foreach x $q y $qb {
        if {$x > $middleQ} {
            set lower [expr {max($lower, [grow $forcedBack $answered $x $y backward])}]
        }
    }
    return [list $upper $lower]
}

# Check the reference on the hand-worked folder first
test brute-hand {the brute-force search finds the hand-worked 0.4 V squares} -body {
    set forward [lmap row [columns [case snm_symmetric snm_forward.dat]] {lrange $row 0 1}]
    set backward [columns [case snm_symmetric snm_backward.dat]]
    lmap side [brute $forward $backward] {format %.4f $side}
} -result {0.4000 0.4000}

test brute-unequal {the brute-force search keeps unequal lobes apart} -body {
    lmap side [brute [inverter 1.1 0.1 0.5 0.8] [inverter 1.1 0.1 0.4 0.7]] {format %.4f $side}
} -result {0.4000 0.3000}

# Run the deck the way bonsize runs its benches
test simulation-read-margin {read_mv agrees with a brute-force search on ngspice curves} -setup {
    set folder [file join [temporaryDirectory] snm_tt]
    file mkdir $folder
    set here [pwd]
} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![regexp {ngspice-45\y} [exec ngspice -v]]} {
        error "ngspice is not version 45"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    file copy [case snm_tt.sp] [file join $folder deck.sp]
    cd $folder
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp >& run.log
    cd $here

    set figures [bonsize::margins::snm $folder]
    set forward [lmap row [columns [file join $folder snm_forward.dat]] {lrange $row 0 1}]
    set backward [columns [file join $folder snm_backward.dat]]
    set sides [brute $forward $backward]
    set reference [expr {1e3 * min([lindex $sides 0], [lindex $sides 1])}]
    puts [format "simulation: read_mv %.3f, brute force %.3f mV (lobes %.3f and %.3f mV), points apart %.4f mV" \
        [dict get $figures read_mv] $reference {*}[lmap side $sides {expr {1e3 * $side}}] \
        [dict get $figures points_apart_mv]]

    # Require a real margin, so that two zeros cannot agree
    list [expr {$reference > 50.0}] \
        [expr {abs([dict get $figures read_mv] - $reference) < 2.0}] \
        [expr {[dict get $figures points_apart_mv] < 5.0}] \
        [dict get $figures views_agree]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 1 1 1}

finish
