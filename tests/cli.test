# Command line tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run bin/bonsize and give its exit status and output
proc bonsize {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin bonsize] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Point the command line at the test sizes and away from any run folder
set saved [array get env SIGNOFF_DIR]
set env(BONSIZE_SIZES) [case sizes_good.tcl]
unset -nocomplain env(SIGNOFF_DIR)

test cli-fill {fill writes the filled deck and keeps vdd} -setup {
    set out [file join [temporaryDirectory] filled deck.sp]
} -body {
    list [bonsize fill [case fill_deck.sp] $out vdd] [slurp $out]
} -cleanup {
    file delete -force [file dirname $out]
} -result [list {0 {}} {fill test deck
xna bl wl q vss sg13_lv_nmos w=0.30u l=2.00u
vdda vdda 0 {vdd}
vwl wl 0 -0.028
.end
}]

test cli-fill-unknown {fill fails on an unknown placeholder and writes nothing} -setup {
    set out [file join [temporaryDirectory] unfilled.sp]
} -body {
    list {*}[bonsize fill [case fill_unknown.sp] $out] [file exists $out]
} -result {1 {placeholder {driver_w} has no value in the parameter file} 0}

test cli-fill-bad-sizes {fill fails on a garbled parameter file} -setup {
    set env(BONSIZE_SIZES) [case sizes_brace.tcl]
    set out [file join [temporaryDirectory] unfilled.sp]
} -body {
    list {*}[bonsize fill [case fill_deck.sp] $out vdd] [file exists $out]
} -cleanup {
    set env(BONSIZE_SIZES) [case sizes_good.tcl]
} -match glob -result {1 {*sizes_brace.tcl: garbled parameter file (missing close-brace)} 0}

test cli-snm {snm prints the figures of a run folder} -body {
    set result [bonsize snm [case snm_symmetric]]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] read_mv*]
} -result {0 {read_mv = 400}}

test cli-snm-no-folder {snm without a folder or SIGNOFF_DIR fails} -body {
    bonsize snm
} -result {1 {bonsize: give a run folder or set SIGNOFF_DIR}}

test cli-snm-signoff-dir {snm takes its folder from SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) [case snm_symmetric]
} -body {
    set result [bonsize snm]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] svnm_mv*]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {0 {svnm_mv = 500}}

test cli-unknown {an unknown command fails} -body {
    set result [bonsize frobnicate]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
} -result {1 {bonsize: unknown command 'frobnicate'}}

# Restore the environment
unset env(BONSIZE_SIZES)
array set env $saved

finish
