# Leaf cell drawing in Magic batch mode

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval draw {
    variable grid 0.005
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

# Draw the cell that BONSIZE_CELL names
set failed [catch {
    if {![info exists env(BONSIZE_CELL)] || $env(BONSIZE_CELL) eq ""} {
        error "set BONSIZE_CELL to the cell to draw"
    }
    set cell $env(BONSIZE_CELL)
    set script [file join $root cells $cell.tcl]
    set magPath [file join $root build mag $cell.mag]
    set gdsPath [file join $root build gds $cell.gds]

    # Remove the last run's views so that a failed run leaves none behind
    file delete -force $magPath $gdsPath
    file mkdir [file dirname $magPath] [file dirname $gdsPath]

    # Load the package
    lappend auto_path [file join $root bonsize]
    package require bonsize
    puts "bonsize: drawing $cell from [file tail $script]"

    # Open a new empty cell
    drc off
    cellname create $cell
    load $cell

    # Draw it
    source $script

    # Write the views
    cellname filepath $cell [file dirname $magPath]
    save
    puts "bonsize: wrote [file join build mag $cell.mag]"
    gds write $gdsPath
    if {![file exists $gdsPath]} {
        error "Magic wrote no GDS for $cell"
    }
    puts "bonsize: wrote [file join build gds $cell.gds]"
} message]

# Stop with a failure status on any error, leaving no views
if {$failed} {
    puts "bonsize: drawing failed: $message"
    puts $errorInfo
    if {[info exists magPath]} {
        file delete -force $magPath $gdsPath
    }
    exit 1
}
puts "bonsize: drew $cell"
quit -noprompt
