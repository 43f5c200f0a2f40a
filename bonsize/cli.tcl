# Command line

namespace eval bonsize::cli {
    variable usage {usage: bonsize COMMAND ...
  fill IN OUT [KEEP ...]   fill the parameter file into a netlist or deck; KEEP names placeholders left for signoff
  check CELL ...           check design/sizes.tcl against the cells' drawable ranges
  snm [FOLDER]             print the read margins of an snm run (FOLDER defaults to $SIGNOFF_DIR)
  help                     this text}
}

proc bonsize::cli::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    switch -- $command {
        fill {
            if {[llength $arguments] < 2} {
                error $usage
            }
            set keep [lassign $arguments in out]
            set handle [open $in r]
            set text [read $handle]
            close $handle
            set text [bonsize::params::fill $text [bonsize::params::read [bonsize::params::path]] $keep]
            file mkdir [file dirname $out]
            set handle [open $out w]
            puts -nonewline $handle $text
            close $handle
        }
        check {
            set sizes [bonsize::params::read [bonsize::params::path]]
            foreach cell $arguments {
                bonsize::params::check $sizes $cell
                puts "bonsize: $cell can draw the sizes in [bonsize::params::path]"
            }
        }
        snm {
            set figures [bonsize::margins::snm [Folder $arguments]]
            dict for {name value} $figures {
                puts [format "%s = %.6g" $name $value]
            }
        }
        help - "" {
            puts $usage
        }
        default {
            error "bonsize: unknown command '$command'\n$usage"
        }
    }
}

# Find the run folder
proc bonsize::cli::Folder {arguments} {
    global env
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "bonsize: give a run folder or set SIGNOFF_DIR"
    }
    return $env(SIGNOFF_DIR)
}
