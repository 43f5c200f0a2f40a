# Static margins

namespace eval bonsize::margins {
    namespace export sweep butterfly ncurve snm
    variable rootHalf [expr {sqrt(0.5)}]

    # Fewest points a forcing sweep may hold
    variable minimumPoints 20

    # Band within which the butterfly's difference counts as touching zero, in V
    variable voltageBand 50e-6

    # N-curve band as a share of the curve's largest current, and its floor in A.
    # Scale the band with the curve, since a read at a low word line leaves a
    # whole lobe below a nanoampere. The floor is ngspice's default abstol.
    variable currentShare 1e-6
    variable currentFloor 1e-12
}

# Read the rows of numbers of a wrdata file, each of the same count
proc bonsize::margins::Rows {path columns} {
    if {![file readable $path]} {
        error "$path: no such output file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns numbers, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Read a wrdata file into columns; every row must hold the same count of numbers
proc bonsize::margins::sweep {path columns} {
    variable minimumPoints
    set rows [Rows $path $columns]
    if {[llength $rows] < $minimumPoints} {
        error "$path: [llength $rows] points, fewer than $minimumPoints"
    }

    # Check the forced voltage rises
    set previous {}
    foreach row $rows {
        set forced [lindex $row 0]
        if {$previous ne "" && $forced <= $previous} {
            error "$path: the forced voltage does not rise at $forced V"
        }
        set previous $forced
    }
    return $rows
}

# Interpolate a curve given as sorted {u v} pairs at u
proc bonsize::margins::Interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    if {$u1 == $u0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# Find the zero crossings of sampled {x y} pairs by linear interpolation. A sign
# counts only once |y| passes the tolerance, so noise about a near-tangent point
# gives one crossing or none, not a cluster. A curve that starts or ends inside
# the band has a zero there, since a stable point can sit on a rail.
proc bonsize::margins::Zeros {points tolerance} {
    set zeros {}
    set state 0
    set candidate {}
    set previous {}
    set edge [expr {[llength $points] > 0 && abs([lindex $points 0 1]) <= $tolerance}]
    foreach point $points {
        lassign $point x y

        # Note the latest raw change of sign
        if {$y == 0} {
            set candidate $x
        } elseif {$previous ne ""} {
            lassign $previous x0 y0
            if {$y0 != 0 && ($y0 < 0) != ($y < 0)} {
                set candidate [expr {$x0 - $y0 * ($x - $x0) / ($y - $y0)}]
            }
        }
        set previous $point

        # Record it once the curve leaves the band on the other side
        if {abs($y) > $tolerance} {
            set sign [expr {$y > 0 ? 1 : -1}]
            if {($state != 0 && $sign != $state) || ($state == 0 && $edge)} {
                lappend zeros [expr {$candidate ne "" ? $candidate : [lindex $points 0 0]}]
            }
            set state $sign
            set candidate {}
        }
    }
    if {$state != 0 && abs($y) <= $tolerance} {
        lappend zeros [expr {$candidate ne "" ? $candidate : $x}]
    }
    return $zeros
}

# Largest squares between two transfer curves; forward is {q qb} with q forced,
# backward is {qb q} with qb forced. Sizes are in the sweep's unit.
proc bonsize::margins::butterfly {forward backward} {
    variable rootHalf

    # Rotate both curves by 45 degrees: u along x - y, v along x + y
    set one {}
    foreach pair $forward {
        lassign $pair x y
        lappend one [list [expr {($x - $y) * $rootHalf}] [expr {($x + $y) * $rootHalf}]]
    }
    set two {}
    foreach pair $backward {
        lassign $pair y x
        lappend two [list [expr {($x - $y) * $rootHalf}] [expr {($x + $y) * $rootHalf}]]
    }
    set one [lsort -real -index 0 $one]
    set two [lsort -real -index 0 $two]
    foreach curve [list $one $two] {
        set previous {}
        foreach point $curve {
            if {$previous ne "" && [lindex $point 0] == $previous} {
                error "a transfer curve rises as steeply as it is forced, so it is not a transfer curve"
            }
            set previous [lindex $point 0]
        }
    }

    # Compare on the u span that both curves cover
    set low [expr {max([lindex $one 0 0], [lindex $two 0 0])}]
    set high [expr {min([lindex $one end 0], [lindex $two end 0])}]
    if {$low >= $high} {
        error "the two transfer curves do not overlap"
    }
    set grid {}
    foreach point [concat $one $two] {
        set u [lindex $point 0]
        if {$u >= $low && $u <= $high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]

    # Take the difference along v
    set difference {}
    foreach u $grid {
        lappend difference [list $u [expr {[Interpolate $one $u] - [Interpolate $two $u]}]]
    }

    # Turn each crossing back into the q, qb plane
    variable voltageBand
    set zeros [Zeros $difference $voltageBand]
    set count [llength $zeros]
    Count "the transfer curves cross" $count
    set crossings {}
    foreach u $zeros {
        set v [Interpolate $one $u]
        lappend crossings [list [expr {($u + $v) * $rootHalf}] [expr {($v - $u) * $rootHalf}]]
    }

    # A cell with one equilibrium point has no lobe and no margin
    if {$count == 1} {
        return [dict create lobes {} margin 0.0 crossings $crossings]
    }

    # Check that a third stable point holds no data
    #
    # Five crossings at a high word line put a third stable point between the
    # data states, with both nodes part way down. Fail when it sits in the outer
    # quarter next to a data state, since a wiggle there leaves no lobe to measure.
    if {$count == 5 && [Beside $zeros]} {
        lassign [lindex $crossings 2] q qb
        error [format "the transfer curves cross 5 times with the middle stable point at (%.4g, %.4g) V beside a data state, so the read margin is undefined" $q $qb]
    }

    # Take the lobe next to each outer crossing, away from the wings outside them.
    # Noise that carries a data state past its nearest unstable crossing loses
    # the data, so the middle lobes of five crossings do not count.
    lassign [lrange $zeros 0 1] lowStart lowEnd
    lassign [lrange $zeros end-1 end] highStart highEnd
    set lobes {0.0 0.0}
    foreach point $difference {
        lassign $point u d
        if {$u > $lowStart && $u < $lowEnd} {
            lset lobes 0 [expr {max([lindex $lobes 0], abs($d))}]
        } elseif {$u > $highStart && $u < $highEnd} {
            lset lobes 1 [expr {max([lindex $lobes 1], abs($d))}]
        }
    }

    # The square's diagonal lies along v, so its side is the diagonal over root two
    set lobes [list [expr {[lindex $lobes 0] * $rootHalf}] [expr {[lindex $lobes 1] * $rootHalf}]]
    return [dict create lobes $lobes margin [tcl::mathfunc::min {*}$lobes] crossings $crossings]
}

# Say whether the middle of five zeros lies in the outer quarter of their span
proc bonsize::margins::Beside {zeros} {
    set first [lindex $zeros 0]
    set last [lindex $zeros end]
    set quarter [expr {($last - $first) / 4.0}]
    set middle [lindex $zeros 2]
    return [expr {$middle < $first + $quarter || $middle > $last - $quarter}]
}

# Accept one, three or five crossings of a curve
proc bonsize::margins::Count {curve count} {
    if {$count % 2 == 0} {
        error "$curve $count times, not once, three or five times"
    }
    if {$count > 5} {
        error "$curve $count times, more than the five of a cell with a stable middle point"
    }
}

# Static voltage and current margins from the N-curve, given {v i} with i into the node
proc bonsize::margins::ncurve {points} {
    variable currentShare
    variable currentFloor

    # Scale the band to the largest current
    set peak 0.0
    foreach point $points {
        set peak [expr {max($peak, abs([lindex $point 1]))}]
    }
    set zeros [Zeros $points [expr {max($currentFloor, $currentShare * $peak)}]]
    set count [llength $zeros]
    Count "the N-curve crosses zero" $count
    if {$count == 1} {
        return [dict create zeros $zeros voltage 0.0 current 0.0]
    }

    # Take the peak current of the lobe next to each outer zero
    lassign [lrange $zeros 0 1] lowStart lowEnd
    lassign [lrange $zeros end-1 end] highStart highEnd
    set rise 0.0
    set fall 0.0
    foreach point $points {
        lassign $point v i
        if {$v > $lowStart && $v < $lowEnd} {
            set rise [expr {max($rise, $i)}]
        } elseif {$v > $highStart && $v < $highEnd} {
            set fall [expr {max($fall, -$i)}]
        }
    }
    return [dict create zeros $zeros \
        voltage [expr {min($lowEnd - $lowStart, $highEnd - $highStart)}] \
        current [expr {min($rise, $fall)}]]
}

# Read both forcing sweeps from a run folder and give the read figures. The
# sweeps are PREFIX_forward.dat and PREFIX_backward.dat.
proc bonsize::margins::snm {folder {prefix snm}} {
    set forward {}
    set ncurve {}
    set path [file join $folder ${prefix}_forward.dat]
    foreach row [sweep $path 4] {
        lassign $row q qb q2 current
        if {$q != $q2} {
            error "$path: the two columns of forced voltage differ at $q V"
        }
        lappend forward [list $q $qb]

        # Take the current into the node, which is minus the source's branch current
        lappend ncurve [list $q [expr {-$current}]]
    }
    set backward {}
    foreach row [sweep [file join $folder ${prefix}_backward.dat] 2] {
        lappend backward $row
    }

    set square [butterfly $forward $backward]
    set curve [ncurve $ncurve]

    # Match the equilibrium points of both views
    set crossings [dict get $square crossings]
    set zeros [dict get $curve zeros]
    if {[llength $crossings] != [llength $zeros]} {
        error "the butterfly has [llength $crossings] equilibrium points and the N-curve [llength $zeros]"
    }
    set apart 0.0
    foreach crossing $crossings zero $zeros {
        set apart [expr {max($apart, abs([lindex $crossing 0] - $zero))}]
    }

    set read [dict get $square margin]
    set voltage [dict get $curve voltage]
    set agree [expr {($read > 0) == ($voltage > 0)}]
    set ratio [expr {$read != 0 ? $voltage / $read : 0.0}]
    return [dict create \
        read_mv [expr {$read * 1e3}] \
        svnm_mv [expr {$voltage * 1e3}] \
        sinm_ua [expr {[dict get $curve current] * 1e6}] \
        points_apart_mv [expr {$apart * 1e3}] \
        views_agree $agree \
        svnm_over_read $ratio]
}

# Read the read-current operating point of a run folder, where each vector of
# wrdata follows a column of its plot's scale. Give no current for a cell
# that has lost its state, since its bitline current then reads no stored 1.
proc bonsize::margins::current {folder} {
    set path [file join $folder read_current.dat]
    set rows [Rows $path 16]
    if {[llength $rows] != 1} {
        error "$path: [llength $rows] rows, expected one operating point"
    }
    set values [lmap {scale value} [lindex $rows 0] {set value}]
    lassign $values supply level stored0(xa) stored1(xa) current(xa) stored0(xb) stored1(xb) current(xb)
    set middle [expr {$supply / 2.0}]
    foreach cell {xa xb} {
        if {$stored1($cell) <= $middle || $stored0($cell) >= $middle} {
            error [format "%s: %s has lost its state, with the stored-0 node at %.3f V and the stored-1 node at %.3f V,\
                so it gives no read current" $path $cell $stored0($cell) $stored1($cell)]
        }
    }
    return [dict create \
        read_ua [expr {1e6 * min($current(xa), $current(xb))}] \
        read_level_v $level]
}
