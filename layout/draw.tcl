# Leaf cell drawing in Magic batch mode

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root layout shapes.tcl]

# Draw the cell that BONSIZE_CELL names
set failed [catch {
    if {![info exists env(BONSIZE_CELL)] || $env(BONSIZE_CELL) eq ""} {
        error "set BONSIZE_CELL to the cell to draw"
    }
    set cell $env(BONSIZE_CELL)
    set script [file join $root cells $cell.tcl]

    # Write the views under build/, or under BONSIZE_VIEWS for tests
    set views [file join $root build]
    if {[info exists env(BONSIZE_VIEWS)] && $env(BONSIZE_VIEWS) ne ""} {
        set views [file normalize $env(BONSIZE_VIEWS)]
    }
    set magPath [file join $views mag $cell.mag]
    set gdsPath [file join $views gds $cell.gds]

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

    # Draw it from its parameter file
    source $script
    ${cell}::draw [bonsize::params::load $cell]

    # Write the views
    cellname filepath $cell [file dirname $magPath]
    save
    puts "bonsize: wrote $magPath"
    gds write $gdsPath
    if {![file exists $gdsPath]} {
        error "Magic wrote no GDS for $cell"
    }
    puts "bonsize: wrote $gdsPath"

    # Report Magic's bounding box of the cell, which the area arithmetic is checked against
    select top cell
    units microns
    puts "bonsize: bbox [box values] um"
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
