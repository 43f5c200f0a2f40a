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

test cli-solve-no-tables {solve fails on a folder without tables} -body {
    bonsize solve --tables [file join [temporaryDirectory] none] --corner tt --temp 27 --vdd 1.2
} -match glob -result {1 {*tt_27_1.2.csv: no such leakage table (run 'bonsize characterise')}}

test cli-solve-unknown-option {solve fails on an unknown option} -body {
    lindex [split [lindex [bonsize solve --frobnicate 1] 1] \n] 0
} -result {bonsize: unknown option '--frobnicate'}

test cli-solve-no-condition {solve fails when no condition matches} -body {
    bonsize solve --corner tt --temp 26
} -result {1 {bonsize: no condition matches --corner tt --temp 26}}

test cli-solve-bad-level {solve fails on a bitline level without its share} -body {
    bonsize solve --corner tt --temp 27 --vdd 1.2 --bl 0.02
} -result {1 {bonsize: bitline level '0.02' is not LEVEL:SHARE}}

test cli-solve-bad-shift {solve fails on a shift that is not ROLE=V} -body {
    bonsize solve --corner tt --temp 27 --vdd 1.2 --shift access0
} -result {1 {bonsize: shift 'access0' is not ROLE=V}}

test cli-characterise-bad-device {characterise fails on a device that is not TYPE:W:L} -body {
    bonsize characterise --device nmos:0.3 --corner tt --temp 27 --vdd 1.2
} -result {1 {bonsize: device 'nmos:0.3' is not TYPE:W:L}}

test cli-characterise-bad-type {characterise fails on a device type other than nmos and pmos} -body {
    bonsize characterise --device npn:0.3:2.5 --corner tt --temp 27 --vdd 1.2
} -result {1 {device type 'npn' is neither nmos nor pmos}}

test cli-characterise-workers {characterise fails on zero workers} -body {
    bonsize characterise --workers 0 --corner tt --temp 27 --vdd 1.2
} -result {1 {bonsize: --workers needs a whole number of at least 1}}

test cli-characterise-nokit {characterise fails on a kit that is not installed} -body {
    bonsize characterise --kit nokit --corner tt --temp 27 --vdd 1.2 --tables [file join [temporaryDirectory] nokit]
} -match glob -result {1 {kit nokit has no ngspice set-up under *}}

test cli-agree-outside-signoff {agree fails outside a signoff run} -body {
    bonsize agree
} -result {1 {agree: SIGNOFF_HEADER is not set; run it as a signoff bench}}

# Restore the environment
unset env(BONSIZE_SIZES)
array set env $saved

finish
