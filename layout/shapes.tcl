# Leaf cell shapes in Magic

namespace eval draw {
    variable grid 0.005

    # SG13G2 rules in use (um). Magic draws Via1 5 nm larger on each side than the cut it writes.
    variable rules {
        activeWidth    0.15
        activeSpace    0.21
        polyWidth      0.13
        polySpace      0.18
        polyEndcap     0.18
        polyActive     0.07
        cont           0.16
        contSpace      0.18
        contActive     0.07
        contGate       0.11
        polyContActive 0.14
        metalSpace     0.18
        metalWideSpace 0.22
        metalWideRun   1.0
        metalEndcap    0.05
        metalArea      0.09
        wellActive     0.31
        wellTie        0.24
        tapGate        0.33
        via            0.20
        viaEnclosure   0.005
        viaEndcap      0.045
    }
}

# Give the named sizes of a cell, refusing any off the 5 nm grid
proc draw::sizes {sizes keys} {
    variable grid
    set given {}
    foreach key $keys {
        set value [dict get $sizes $key]
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "$key $value um is not on the 5 nm grid"
        }
        dict set given $key $value
    }
    return $given
}

# Snap a length in micrometres to the 5 nm grid
proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Set the box to a rectangle given by two corners in micrometres
proc draw::place {x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    if {$left == $right || $bottom == $top} {
        error "empty rectangle ($x1 $y1) ($x2 $y2)"
    }
    box values ${left}um ${bottom}um ${right}um ${top}um
}

# Paint one rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a square contact of the given size centred on a point
proc draw::cut {layer x y size} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a rectangle of metal as a numbered port
proc draw::pin {name layer index use x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
    port use $use
    port class inout
}

# Record the cell's outline for the tiler
proc draw::outline {width height} {
    set scale [cif scale out]
    set values [lmap value [list 0 0 $width $height] {expr {round([snap $value] / $scale)}}]

    # Give the values in internal units, since Magic reads them in the units in force
    set saved [lindex [units] 0]
    units internal
    property FIXED_BBOX $values
    units $saved
}

# Paint a tie across a cell's width, centred on an edge, with a row of contacts
proc draw::tie {diffusion contact y width half pitch cont} {
    rect $diffusion 0 [expr {$y - $half}] $width [expr {$y + $half}]

    # Keep contacts half a contact space from the sides so that neighbours' rows stay apart
    set count [expr {int(floor(($width - $pitch) / $pitch + 1e-9)) + 1}]
    for {set i 0} {$i < $count} {incr i} {
        cut $contact [expr {$width / 2 + ($i - ($count - 1) / 2.0) * $pitch}] $y $cont
    }
}

# Give the calling geometry procedure's variables as a dict, all but its sizes
proc draw::collect {} {
    set geometry {}
    foreach name [uplevel 1 {info locals}] {
        if {$name ne "sizes"} {
            dict set geometry $name [uplevel 1 [list set $name]]
        }
    }
    return $geometry
}

# Give a cell geometry's outline area and painted area in um2
proc draw::area {geometry} {
    lassign [dict get $geometry bbox] left bottom right top
    return [dict create outline [expr {[dict get $geometry width] * [dict get $geometry height]}] \
        painted [expr {($right - $left) * ($top - $bottom)}]]
}
