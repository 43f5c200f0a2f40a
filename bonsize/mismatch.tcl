# Threshold mismatch

namespace eval bonsize::mismatch {
    namespace export spread sigmas shifts worst

    variable library sg13g2_moslv_mismatch.lib
    variable parameters {sg13_lv_nmos sg13g2_lv_nmos_delvto_mm sg13_lv_pmos sg13g2_lv_pmos_delvto_mm}
    variable roles {access0 access1 latch0 latch1}

    # Evaluation limit
    variable evaluations 200

    # Slope probes as a share of the radius
    variable slopeShare 0.1

    # Climb angles on the sphere (rad)
    variable probeLargest 0.1
    variable probeLeast 0.01
    variable reachFirst 0.5
    variable reachLargest 1.0
    variable tolerance 0.001

    # Climbs that end closer than this angle count as one
    variable separation 0.3
}

# Give the threshold spread coefficient of a device type (V um), read from the
# kit's mismatch library or from one in a given folder
proc bonsize::mismatch::spread {type {folder {}}} {
    variable library
    variable parameters
    if {[dict exists $parameters sg13_lv_$type]} {
        set type sg13_lv_$type
    }
    if {![dict exists $parameters $type]} {
        error "device type '$type' is neither sg13_lv_nmos nor sg13_lv_pmos"
    }
    set name [dict get $parameters $type]
    if {$folder eq ""} {
        set folder [file join [bonsize::ngspice::Models] models]
    }
    set path [file join $folder $library]
    if {![file readable $path]} {
        error "$path: the mismatch library is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    # Find the parameter's line
    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp -nocase "^\\s*\\.param\\s+$name\\y" $line]} {
            continue
        }
        if {![regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $line -> value]
                || ![bonsize::params::IsNumber $value] || $value <= 0} {
            error "$path: line $number does not set $name to a positive number: [string trim $line]"
        }
        if {$found ne ""} {
            error "$path: $name is set twice, on lines [lindex $found 0] and $number"
        }
        set found [list $number $value]
    }
    if {$found eq ""} {
        error "$path: no line sets $name"
    }
    return [expr {double([lindex $found 1])}]
}

# Give each role's one-sigma threshold shift (V) from a dict of role to
# {type w l}, with w and l in um
proc bonsize::mismatch::sigmas {sizes {folder {}}} {
    variable roles
    if {[catch {dict size $sizes}]} {
        error "cell sizes '$sizes' are not a dict of role to {type w l}"
    }
    dict for {role size} $sizes {
        if {$role ni $roles} {
            error "unknown device role $role"
        }
    }
    set found {}
    foreach role $roles {
        if {![dict exists $sizes $role]} {
            error "the cell sizes name no device for $role"
        }
        set size [dict get $sizes $role]
        if {[llength $size] != 3} {
            error "size of $role is '$size', not {type w l}"
        }
        lassign $size type width length
        foreach key {width length} {
            set value [set $key]
            if {![bonsize::params::IsNumber $value] || $value <= 0} {
                error "$key of $role is '$value', not a positive number of um"
            }
        }
        dict set found $role [expr {[spread $type $folder] / sqrt($width * $length)}]
    }
    return $found
}

# Give the threshold shift of each role (V) for a point in normalised shifts
proc bonsize::mismatch::shifts {roles sigmas point} {
    if {[llength $roles] != [llength $point]} {
        error "[llength $point] normalised shifts for [llength $roles] roles"
    }
    set found {}
    foreach role $roles value $point {
        if {[dict exists $found $role]} {
            error "role $role is given twice"
        }
        if {![dict exists $sigmas $role]} {
            error "no sigma for role $role"
        }
        if {![bonsize::params::IsNumber $value]} {
            error "normalised shift of $role is '$value', not a number"
        }
        dict set found $role [expr {$value * [dict get $sigmas $role]}]
    }
    return $found
}

# Find the point on a sphere of normalised shifts where a figure is highest.
#
# The command is called with the point as one list and gives a number or
# "lost", which ranks above every number. With -batch 1 it is called instead
# with a list of points that do not depend on each other's values, and gives
# a list of values in the same order, so that a slow figure can run them side
# by side. Options: -evaluations the limit of figure evaluations, -dimensions
# the length of a point, -batch 1 to take points in lists (default 0).
proc bonsize::mismatch::worst {command radius args} {
    variable evaluations
    variable State
    if {[llength $args] % 2} {
        error "options '$args' do not come in pairs"
    }
    set options [dict merge [dict create -evaluations $evaluations -dimensions 4 -batch 0] $args]
    foreach key [dict keys $options] {
        if {$key ni {-evaluations -dimensions -batch}} {
            error "unknown option $key"
        }
    }
    if {[llength $command] == 0} {
        error "no figure command"
    }
    if {![bonsize::params::IsNumber $radius] || $radius <= 0} {
        error "radius '$radius' is not a positive number"
    }
    foreach key {-evaluations -dimensions} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$key '$value' is not a whole number of at least 1"
        }
    }
    if {[dict get $options -batch] ni {0 1}} {
        error "-batch '[dict get $options -batch]' is neither 0 nor 1"
    }
    set dimensions [dict get $options -dimensions]
    set limit [dict get $options -evaluations]

    # Refuse a limit that cannot reach the first-order point
    set least [expr {2 * $dimensions + 1}]
    if {$limit < $least} {
        error "a limit of $limit evaluations cannot reach the first-order point in $dimensions dimensions, which takes $least"
    }

    array unset State
    array set State [list command $command batch [dict get $options -batch] radius [expr {double($radius)}] \
        limit $limit count 0 point {} value {} lost 0 first {}]
    try {
        Search $dimensions
    } trap {BONSIZE MISMATCH LIMIT} {} {
    } trap {BONSIZE MISMATCH LOST} {} {
    }
    set found [dict create point $State(point) value $State(value) evaluations $State(count) \
        lost $State(lost) first $State(first)]
    array unset State
    return $found
}

# Evaluate the figure at a point
proc bonsize::mismatch::Figure {point {sphere 1}} {
    return [lindex [Figures [list $point] $sphere] 0]
}

# Evaluate the figure at a list of points and give their values in order.
# Only the points the limit leaves room for are evaluated, and the limit
# error follows once their values are kept. A batch is counted whole even
# where a lost point inside it ends the search.
proc bonsize::mismatch::Figures {points {sphere 1}} {
    variable State
    set taken [lrange $points 0 [expr {$State(limit) - $State(count) - 1}]]
    set values {}
    if {$State(batch) && [llength $taken] > 0} {
        # Evaluate the batch in one call
        set size [llength $taken]
        set start [Format [lindex $taken 0]]
        incr State(count) $size
        if {[catch {uplevel #0 [linsert $State(command) end $taken]} found]} {
            error "the figure failed on $size points starting at {$start}: $found"
        }
        if {[catch {llength $found} length]} {
            error "the figure gave '$found' for $size points starting at {$start}, not a list of values"
        }
        if {$length != $size} {
            error "the figure gave $length values for $size points starting at {$start}"
        }
        foreach point $taken value $found {
            lappend values [Keep $point $value $sphere]
        }
    } else {
        # Evaluate one point at a time
        foreach point $taken {
            incr State(count)
            if {[catch {uplevel #0 [linsert $State(command) end $point]} value]} {
                error "the figure failed at {[Format $point]}: $value"
            }
            lappend values [Keep $point $value $sphere]
        }
    }
    if {[llength $taken] < [llength $points]} {
        return -code error -errorcode {BONSIZE MISMATCH LIMIT} "the limit of $State(limit) evaluations is spent"
    }
    return $values
}

# Check a figure's value and keep the best point on the sphere. A lost point
# on the sphere ends the search, since nothing ranks above it.
proc bonsize::mismatch::Keep {point value sphere} {
    variable State
    if {$value eq "lost"} {
        if {$sphere} {
            set State(point) $point
            set State(value) lost
            set State(lost) 1
            return -code error -errorcode {BONSIZE MISMATCH LOST} "the state is lost at {[Format $point]}"
        }
        return lost
    }
    if {![bonsize::params::IsNumber $value] || [string match -nocase *inf* $value]} {
        error "the figure gave '$value' at {[Format $point]}, neither a number nor lost"
    }
    if {$sphere && ($State(value) eq "" || $value > $State(value))} {
        set State(point) $point
        set State(value) $value
    }
    return $value
}

# Search from the first-order point and the signed axes
proc bonsize::mismatch::Search {dimensions} {
    variable State
    variable slopeShare
    variable separation
    set radius $State(radius)
    set offset [expr {$slopeShare * $radius}]

    # Take the slope at nominal by central differences. A lost probe points
    # the first-order step straight at itself.
    set probes {}
    for {set axis 0} {$axis < $dimensions} {incr axis} {
        lappend probes [Axis $dimensions $axis $offset] [Axis $dimensions $axis [expr {-$offset}]]
    }
    set values [Figures $probes 0]
    set slope {}
    set toward {}
    for {set axis 0} {$axis < $dimensions} {incr axis} {
        set up [lindex $values [expr {2 * $axis}]]
        set down [lindex $values [expr {2 * $axis + 1}]]
        if {$toward eq "" && $up eq "lost"} {
            set toward [Axis $dimensions $axis 1]
        }
        if {$toward eq "" && $down eq "lost"} {
            set toward [Axis $dimensions $axis -1]
        }
        lappend slope [expr {$up eq "lost" || $down eq "lost" ? 0.0 : ($up - $down) / (2 * $offset)}]
    }

    # Step to the sphere along the slope, or along the first axis where the
    # figure has no slope at nominal
    if {$toward ne ""} {
        set direction $toward
    } elseif {[Norm $slope] > 0} {
        set direction $slope
    } else {
        set direction [Axis $dimensions 0 1]
    }
    set first [Scale $direction [expr {$radius / [Norm $direction]}]]
    set State(first) [dict create point $first value lost]
    dict set State(first) value [Figure $first]
    set starts [list [list $first [dict get $State(first) value]]]

    # Try the signed axes, the most promising first
    set axes {}
    foreach gradient $slope axis [lsearch -all $slope *] {
        lappend axes [list $axis 1 $gradient] [list $axis -1 [expr {-$gradient}]]
    }
    set points {}
    foreach entry [lsort -real -decreasing -index 2 $axes] {
        lassign $entry axis sign
        set point [Axis $dimensions $axis [expr {$sign * $radius}]]
        if {[Angle $point $first] > 1e-9} {
            lappend points $point
        }
    }
    foreach point $points value [Figures $points] {
        lappend starts [list $point $value]
    }

    # Climb from each start, the highest first
    set ends {}
    foreach start [lsort -real -decreasing -index 1 $starts] {
        lassign $start point value
        set near 0
        foreach end $ends {
            if {[Angle $point $end] < $separation} {
                set near 1
                break
            }
        }
        if {!$near} {
            lappend ends [Climb $point $value $ends]
        }
    }
}

# Climb on the sphere from a point with a quadratic model of the figure in
# the tangent plane, inside a trust radius, and give the end point. A climb
# that comes near where an earlier one ended stops there.
proc bonsize::mismatch::Climb {point value ends} {
    variable separation
    variable probeLargest
    variable probeLeast
    variable reachFirst
    variable reachLargest
    variable tolerance
    set probe $probeLargest
    set reach $reachFirst
    while 1 {
        set basis [Tangents $point]
        set count [llength $basis]
        if {$count == 0} {
            return $point
        }
        set candidates {}

        # Probe along each tangent and along each pair for the cross terms
        set offsets {}
        for {set k 0} {$k < $count} {incr k} {
            lappend offsets [Axis $count $k $probe] [Axis $count $k [expr {-$probe}]]
        }
        for {set j 0} {$j < $count} {incr j} {
            for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
                set offset [lrepeat $count 0.0]
                lset offset $j $probe
                lset offset $k $probe
                lappend offsets $offset
            }
        }
        set values [Figures [lmap offset $offsets {Rotate $point $basis $offset}]]
        foreach offset $offsets found $values {
            lappend candidates [list $offset $found probe]
        }

        # Fit the gradient and the diagonal
        set gradient {}
        set hessian {}
        set ups {}
        for {set k 0} {$k < $count} {incr k} {
            set up [lindex $values [expr {2 * $k}]]
            set down [lindex $values [expr {2 * $k + 1}]]
            lappend ups $up
            lappend gradient [expr {($up - $down) / (2 * $probe)}]
            lappend hessian [lrepeat $count 0.0]
            lset hessian $k $k [expr {($up + $down - 2 * $value) / ($probe * $probe)}]
        }

        # Fit the cross terms
        set index [expr {2 * $count}]
        for {set j 0} {$j < $count} {incr j} {
            for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
                set both [lindex $values $index]
                incr index
                set cross [expr {($both - [lindex $ups $j] - [lindex $ups $k] + $value) / ($probe * $probe)}]
                lset hessian $j $k $cross
                lset hessian $k $j $cross
            }
        }

        # Step inside the trust radius
        set step [Step $gradient $hessian $reach]
        set length [Norm $step]
        set predicted [expr {[Dot $gradient $step] + 0.5 * [Dot $step [Product $hessian $step]]}]
        set trial ""
        if {$length > 0} {
            set trial [Figure [Rotate $point $basis $step]]
            lappend candidates [list $step $trial step]
        }

        # Move to the best point
        set best [lindex [lsort -real -decreasing -index 1 $candidates] 0]
        lassign $best offset highest kind
        set previous $value
        if {$highest > $value} {
            set point [Rotate $point $basis $offset]
            set value $highest
        } else {
            set kind none
        }

        foreach end $ends {
            if {[Angle $point $end] < $separation} {
                return $point
            }
        }

        # Stop where the model's step is below the tolerance, unless a probe
        # found higher ground, as it does beside a saddle
        if {$length < $tolerance && $kind ne "probe"} {
            return $point
        }

        # Shrink after a failed step
        if {$kind eq "none"} {
            set reach [expr {$reach / 4}]
            set probe [expr {max($probeLeast, $probe / 4)}]
            if {$reach < $tolerance} {
                return $point
            }
            continue
        }

        # Resize the trust radius
        if {$kind eq "step"} {
            set ratio [expr {$predicted > 0 ? ($trial - $previous) / $predicted : 0.0}]
            if {$ratio > 0.75 && $length > 0.9 * $reach} {
                set reach [expr {min($reachLargest, 2 * $reach)}]
            } elseif {$ratio < 0.25} {
                set reach [expr {max($tolerance, $length / 2)}]
            }
            set probe [expr {min($probeLargest, max($probeLeast, $length))}]
        }
    }
}

# Give the highest point of a quadratic model g.s + s'Hs/2 with |s| at most a
# reach, raising a shift on the diagonal until the step fits
proc bonsize::mismatch::Step {gradient hessian reach} {
    set step [Solve $hessian 0.0 $gradient]
    if {$step ne "" && [Norm $step] <= $reach} {
        return $step
    }
    if {[Norm $gradient] == 0} {
        return [lrepeat [llength $gradient] 0.0]
    }

    # Bisect the diagonal shift
    set widest 0.0
    foreach row $hessian {
        set sum 0.0
        foreach entry $row {
            set sum [expr {$sum + abs($entry)}]
        }
        set widest [expr {max($widest, $sum)}]
    }
    set low 0.0
    set high [expr {$widest + [Norm $gradient] / $reach}]
    set step [Solve $hessian $high $gradient]
    for {set round 0} {$round < 60 && $high - $low > 1e-12 * $high} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        set trial [Solve $hessian $middle $gradient]
        if {$trial eq "" || [Norm $trial] > $reach} {
            set low $middle
        } else {
            set high $middle
            set step $trial
        }
    }
    return $step
}

# Solve (shift I - H) s = g by Cholesky, or give "" where the matrix is not positive definite
proc bonsize::mismatch::Solve {hessian shift gradient} {
    set count [llength $gradient]
    set factor {}
    for {set i 0} {$i < $count} {incr i} {
        lappend factor [lrepeat $count 0.0]
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $i} {incr j} {
            set sum [expr {($i == $j ? $shift : 0.0) - [lindex $hessian $i $j]}]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $factor $i $k] * [lindex $factor $j $k]}]
            }
            if {$i == $j} {
                if {$sum <= 0} {
                    return ""
                }
                lset factor $i $i [expr {sqrt($sum)}]
            } else {
                lset factor $i $j [expr {$sum / [lindex $factor $j $j]}]
            }
        }
    }

    # Substitute forward and back
    set middle {}
    for {set i 0} {$i < $count} {incr i} {
        set sum [lindex $gradient $i]
        for {set k 0} {$k < $i} {incr k} {
            set sum [expr {$sum - [lindex $factor $i $k] * [lindex $middle $k]}]
        }
        lappend middle [expr {$sum / [lindex $factor $i $i]}]
    }
    set step [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $middle $i]
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $factor $k $i] * [lindex $step $k]}]
        }
        lset step $i [expr {$sum / [lindex $factor $i $i]}]
    }
    return $step
}

# Give an orthonormal basis of the plane tangent to the sphere at a point,
# built from the axes least aligned with the point
proc bonsize::mismatch::Tangents {point} {
    set count [llength $point]
    set unit [Scale $point [expr {1.0 / [Norm $point]}]]
    set order [lsort -real -index 1 [lmap value $unit axis [lsearch -all $unit *] {list $axis [expr {abs($value)}]}]]
    set basis {}
    foreach entry $order {
        if {[llength $basis] == $count - 1} {
            break
        }
        set vector [Axis $count [lindex $entry 0] 1.0]
        foreach other [concat [list $unit] $basis] {
            set vector [Add $vector [Scale $other [expr {-[Dot $vector $other]}]]]
        }
        set length [Norm $vector]
        if {$length > 1e-6} {
            lappend basis [Scale $vector [expr {1.0 / $length}]]
        }
    }
    return $basis
}

# Turn a point on the sphere along a tangent offset given in radians
proc bonsize::mismatch::Rotate {point basis offset} {
    set angle [Norm $offset]
    if {$angle == 0} {
        return $point
    }
    set radius [Norm $point]
    set direction [lrepeat [llength $point] 0.0]
    foreach vector $basis value $offset {
        set direction [Add $direction [Scale $vector [expr {$value / $angle}]]]
    }
    set turned [Add [Scale $point [expr {cos($angle)}]] [Scale $direction [expr {$radius * sin($angle)}]]]
    return [Scale $turned [expr {$radius / [Norm $turned]}]]
}

# Vector arithmetic

proc bonsize::mismatch::Axis {count axis value} {
    set vector [lrepeat $count 0.0]
    lset vector $axis [expr {double($value)}]
    return $vector
}

proc bonsize::mismatch::Dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

proc bonsize::mismatch::Norm {vector} {
    return [expr {sqrt([Dot $vector $vector])}]
}

proc bonsize::mismatch::Scale {vector factor} {
    return [lmap x $vector {expr {$x * $factor}}]
}

proc bonsize::mismatch::Add {a b} {
    return [lmap x $a y $b {expr {$x + $y}}]
}

proc bonsize::mismatch::Product {matrix vector} {
    return [lmap row $matrix {Dot $row $vector}]
}

proc bonsize::mismatch::Angle {a b} {
    set cosine [expr {[Dot $a $b] / ([Norm $a] * [Norm $b])}]
    return [expr {acos(max(-1.0, min(1.0, $cosine)))}]
}

proc bonsize::mismatch::Format {point} {
    return [join [lmap value $point {format %.4g $value}] " "]
}
