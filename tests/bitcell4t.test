# 4T cell drawing

source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [bonsize::params::read [case bitcell4t sizes_base.tcl]]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Give the base sizes with some sizes changed
proc with {args} {
    return [dict merge $::base $args]
}

# Give the painted area of the base sizes with some sizes changed
proc painted {args} {
    return [dict get [bonsize::cells::area bitcell4t [with {*}$args]] painted]
}

# Drawable range, each end and a step past it

foreach {key low high} {access_w 0.15 6.0 access_l 0.13 5.0 latch_w 0.15 0.6 latch_l 0.13 2.0} {
    test range-$key-low "$key at its least drawable $low um passes" -body {
        dict get [bonsize::params::check [with $key $low] bitcell4t] $key
    } -result $low
    test range-$key-below "$key 5 nm below $low um fails" -body {
        bonsize::params::check [with $key [expr {$low - 0.005}]] bitcell4t
    } -returnCodes error -match glob -result "$key * um is outside the range $low to $high um that bitcell4t can draw"
    test range-$key-high "$key at its greatest drawable $high um passes" -body {
        dict get [bonsize::params::check [with $key $high] bitcell4t] $key
    } -result $high
    test range-$key-above "$key 5 nm above $high um fails" -body {
        bonsize::params::check [with $key [expr {$high + 0.005}]] bitcell4t
    } -returnCodes error -match glob -result "$key * um is outside the range $low to $high um that bitcell4t can draw"
}

test range-fingers-ends {one and two access fingers pass} -body {
    lmap fingers {1 2} {dict get [bonsize::params::check [with access_fingers $fingers] bitcell4t] access_fingers}
} -result {1 2}

test range-fingers-three {three access fingers fail} -body {
    bonsize::params::check [with access_fingers 3] bitcell4t
} -returnCodes error -result {access_fingers 3 fingers is outside the range 1 to 2 fingers that bitcell4t can draw}

test range-fingers-none {no access fingers fail} -body {
    bonsize::params::check [with access_fingers 0] bitcell4t
} -returnCodes error -result {access_fingers is 0 fingers, not positive}

test range-fingers-fraction {a finger count between one and two fails in the arithmetic} -body {
    bonsize::cells::area bitcell4t [with access_fingers 1.5]
} -returnCodes error -result {access_fingers 1.5 is not 1 or 2}

test range-ends-draw {the arithmetic places every end of every range with either finger count} -body {
    set covers {}
    foreach fingers {1 2} accessLow {0.15 0.30} {
        foreach sizes [list [list $accessLow 0.13 0.15 0.13] {6.0 5.0 0.6 2.0} [list $accessLow 5.0 0.6 0.13] \
                [list 6.0 0.13 0.15 2.0]] {
            lassign $sizes accessWidth accessLength latchWidth latchLength
            set area [bonsize::cells::area bitcell4t [with access_w $accessWidth access_l $accessLength \
                access_fingers $fingers latch_w $latchWidth latch_l $latchLength]]
            puts [format "bitcell4t: access %s/%s um in %s, latch %s/%s um, painted %.4f um2" $accessWidth \
                $accessLength [expr {$fingers == 1 ? "1 finger" : "2 fingers"}] $latchWidth $latchLength \
                [dict get $area painted]]
            lappend covers [expr {[dict get $area painted] > [dict get $area outline]}]
        }
    }
    return $covers
} -result {1 1 1 1 1 1 1 1}

# Fingers

test fingers-grid {two fingers off the 5 nm grid fail} -body {
    bonsize::cells::area bitcell4t [with access_w 0.305 access_fingers 2]
} -returnCodes error -result {access_w 0.305 um in 2 fingers gives fingers of 0.1525 um, off the 5 nm grid}

test fingers-narrow {two fingers under 0.15 um fail} -body {
    bonsize::cells::area bitcell4t [with access_w 0.25 access_fingers 2]
} -returnCodes error -result {access_w 0.25 um in 2 fingers gives fingers of 0.125 um, under the least width of 0.15 um}

test fingers-least {two fingers of 0.15 um pass} -body {
    expr {[painted access_w 0.30 access_fingers 2] > 0}
} -result 1

test fingers-one-grid {one finger keeps the 5 nm grid} -body {
    bonsize::cells::area bitcell4t [with access_w 0.302]
} -returnCodes error -result {access_w 0.302 um is not on the 5 nm grid}

# Check the comparison with the folded area first and with the single first, so that
# neither order leaves a state behind in the arithmetic
test fold-wide-short {folding a wide short access device paints less than one finger} -body {
    set foldedFirst [painted access_w 3.0 access_l 0.5 access_fingers 2 latch_l 1.0]
    set singleAfter [painted access_w 3.0 access_l 0.5 access_fingers 1 latch_l 1.0]
    set singleFirst [painted access_w 3.0 access_l 0.5 access_fingers 1 latch_l 1.0]
    set foldedAfter [painted access_w 3.0 access_l 0.5 access_fingers 2 latch_l 1.0]
    puts [format "bitcell4t: access 3.0/0.5 um painted %.4f um2 in one finger, %.4f um2 in two" $singleFirst $foldedFirst]
    list [expr {$foldedFirst < $singleAfter}] [expr {$singleFirst > $foldedAfter}] \
        [expr {$foldedFirst == $foldedAfter && $singleFirst == $singleAfter}]
} -result {1 1 1}

test fold-narrow-long {folding a narrow long access device paints more than one finger} -body {
    set foldedFirst [painted access_w 0.6 access_l 3.0 access_fingers 2]
    set singleAfter [painted access_w 0.6 access_l 3.0 access_fingers 1]
    set singleFirst [painted access_w 0.6 access_l 3.0 access_fingers 1]
    set foldedAfter [painted access_w 0.6 access_l 3.0 access_fingers 2]
    puts [format "bitcell4t: access 0.6/3.0 um painted %.4f um2 in one finger, %.4f um2 in two" $singleFirst $foldedFirst]
    list [expr {$foldedFirst > $singleAfter}] [expr {$singleFirst < $foldedAfter}] \
        [expr {$foldedFirst == $foldedAfter && $singleFirst == $singleAfter}]
} -result {1 1 1}

# Area arithmetic against Magic

# Draw the cell in Magic from sizes, and give Magic's bounding box and the outline it recorded
proc drawn {sizes name} {
    set views [file join [temporaryDirectory] views_$name]
    set path [file join [temporaryDirectory] sizes_$name.tcl]
    bonsize::params::write $path $sizes [list "bitcell4t sizes for the $name drawing test"]
    set start [clock milliseconds]
    set log [exec env BONSIZE_CELL=bitcell4t BONSIZE_SIZES=$path BONSIZE_VIEWS=$views \
        magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout draw.tcl] </dev/null 2>@1]
    puts [format "bitcell4t: Magic drew %s in %.1f s" $name [expr {([clock milliseconds] - $start) / 1e3}]]
    if {![regexp -line {^bonsize: bbox (\S+) (\S+) (\S+) (\S+) um$} $log - left bottom right top]} {
        error "Magic gave no bounding box for $name:\n$log"
    }
    regexp -line {^string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)$} [slurp [file join $views mag bitcell4t.mag]] - x0 y0 x1 y1
    return [dict create bbox [list $left $bottom $right $top] outline [expr {($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}]]
}

# Compare the arithmetic's areas with Magic's to 1e-6 um2
proc compare {name sizes} {
    set magic [drawn $sizes $name]
    lassign [dict get $magic bbox] left bottom right top
    set painted [expr {($right - $left) * ($top - $bottom)}]
    set area [bonsize::cells::area bitcell4t $sizes]
    puts [format "bitcell4t: %s painted %.4f um2 by arithmetic, %.4f um2 by Magic, outline %.4f and %.4f um2" \
        $name [dict get $area painted] $painted [dict get $area outline] [dict get $magic outline]]
    list [expr {abs([dict get $area painted] - $painted) < 1e-6}] \
        [expr {abs([dict get $area outline] - [dict get $magic outline]) < 1e-6}]
}

test area-base {the base sizes' areas equal Magic's bounding box and outline} -body {
    compare base $base
} -result {1 1}

test area-folded {a folded access device's areas equal Magic's} -body {
    compare folded [with access_fingers 2]
} -result {1 1}

test area-long-latch {a long latch's areas equal Magic's} -body {
    compare long [with access_w 3.0 access_l 0.5 latch_l 1.0]
} -result {1 1}

test area-narrow-folded {narrow folded fingers of a long device beside the longest latch equal Magic's} -body {
    compare narrow [with access_w 0.30 access_l 5.0 access_fingers 2 latch_l 2.0]
} -result {1 1}

test area-widest {the widest single access device beside the widest latch equals Magic's} -body {
    compare widest [with access_w 6.0 access_l 0.13 latch_w 0.6 latch_l 0.13]
} -result {1 1}

# Remove the views
foreach item [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $item
}
finish
