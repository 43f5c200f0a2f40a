# bonsize package

namespace eval bonsize {
    variable version 0.1
    variable home [file dirname [file dirname [file normalize [info script]]]]
}

# Load the parts, the search's steps before search.tcl, since it imports their procedures
foreach part {params cells ngspice margins sweep leakage balance mismatch agree vread grid screen rank simulate results search sigma size6t cli} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide bonsize $bonsize::version
