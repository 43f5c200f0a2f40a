# Drawn cell areas

namespace eval bonsize::cells {
    namespace export area
}

# Give a cell's outline and painted areas in um2 from its drawing script's own
# arithmetic, without Magic. The script runs in a child interpreter that holds
# only the shape helpers, so nothing is painted.
proc bonsize::cells::area {cell sizes {cells {}}} {
    if {$cells eq ""} {
        set cells [file join $bonsize::home cells]
    }
    set script [file join $cells $cell.tcl]
    if {![file readable $script]} {
        error "$script: no drawing script for cell $cell"
    }
    dict for {key value} $sizes {
        if {![bonsize::params::IsNumber $value]} {
            error "$key is '$value', not a number"
        }
    }
    bonsize::params::fits $sizes $cell $cells

    set child [interp create]
    try {
        $child eval [list source [file join $bonsize::home layout shapes.tcl]]
        $child eval {
            namespace eval bonsize {}
            proc bonsize::drawable {cell ranges} {
                return $ranges
            }
        }
        $child eval [list source $script]
        if {[$child eval [list info commands ${cell}::geometry]] eq ""} {
            error "$script: no ${cell}::geometry"
        }
        set geometry [$child eval [list ${cell}::geometry $sizes]]
        set area [$child eval [list draw::area $geometry]]
    } finally {
        interp delete $child
    }
    return $area
}
