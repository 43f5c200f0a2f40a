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

# Give the conditions that condition options pick, read as the command line reads them
proc pick {args} {
    return [bonsize::cli::Conditions [bonsize::cli::Options $args {--corner --temp --vdd}]]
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
} -match glob -result {1 {*sizes_brace.tcl: line 4 is garbled (missing close-brace)} 0}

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

test cli-conditions-standard {standard picks give the standard conditions in their usual order} -body {
    set sf [lmap condition [bonsize::leakage::conditions] {expr {[lindex $condition 0] eq "sf" ? $condition : [continue]}}]
    list [expr {[pick] eq [bonsize::leakage::conditions]}] [expr {[pick --corner sf] eq $sf}] \
        [pick --corner ff --corner tt --temp 27.0 --vdd 1.20 --vdd 1.08]
} -result {1 1 {{tt 27 1.08} {tt 27 1.2} {ff 27 1.08} {ff 27 1.2}}}

test cli-conditions-off-standard {a temperature and supply off the standard set give one condition} -body {
    list [pick --corner sf --temp 12 --vdd 1.15] [pick --corner sf --temp 12.0 --vdd 1.150 --temp 12]
} -result {{{sf 12 1.15}} {{sf 12 1.15}}}

test cli-conditions-range-ends {the ends of the temperature range and the thin-oxide limit are allowed} -body {
    pick --corner tt --temp 125 --temp -40 --vdd 1.65
} -result {{tt -40 1.65} {tt 125 1.65}}

test cli-solve-off-standard-table {solve names a table off the standard set as characterise does} -body {
    bonsize solve --tables [file join [temporaryDirectory] none] --corner sf --temp 12.0 --vdd 1.150
} -match glob -result {1 {*none/sf_12_1.15.csv: no such leakage table (run 'bonsize characterise')}}

test cli-conditions-corner {a corner outside the kit's cornerMOSlv.lib fails} -body {
    bonsize characterise --corner sx --temp 27 --vdd 1.2 --tables [file join [temporaryDirectory] sx]
} -result {1 {bonsize: corner 'sx' is not a section of cornerMOSlv.lib of ihp-sg13g2 (tt, ss, ff, sf, fs)}}

test cli-conditions-cold {a temperature just below -40 C fails} -body {
    bonsize solve --corner tt --temp -40.1 --vdd 1.2
} -result {1 {bonsize: temperature -40.1 C lies outside the kit models' range of -40 C to 125 C}}

test cli-conditions-hot {a temperature just above 125 C fails} -body {
    bonsize knee --corner tt --temp 125.1 --vdd 1.2
} -result {1 {bonsize: temperature 125.1 C lies outside the kit models' range of -40 C to 125 C}}

test cli-conditions-temperature-word {a temperature that is not a number fails} -body {
    bonsize drift --corner tt --temp warm --vdd 1.2
} -result {1 {bonsize: temperature 'warm' is not a number}}

test cli-conditions-zero-supply {a supply of 0 V fails} -body {
    bonsize standby --corner tt --temp 27 --vdd 0
} -result {1 {bonsize: supply 0 V is not positive}}

test cli-conditions-negative-supply {a negative supply fails} -body {
    bonsize solve --corner tt --temp 27 --vdd -1.2
} -result {1 {bonsize: supply -1.2 V is not positive}}

test cli-conditions-high-supply {a supply just above the 1.65 V thin-oxide limit fails} -body {
    bonsize characterise --corner tt --temp 27 --vdd 1.651 --tables [file join [temporaryDirectory] high]
} -result {1 {bonsize: supply 1.651 V is above the 1.65 V thin-oxide limit}}

test cli-conditions-supply-word {a supply that is not a number fails} -body {
    bonsize solve --corner tt --temp 27 --vdd high
} -result {1 {bonsize: supply 'high' is not a number}}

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

# Characterise the devices of design/sizes.tcl at a condition off the standard
# set, solve the cell from the table, and hold the result against an ngspice
# operating point of the schematic. Three ngspice runs in all.
test cli-off-standard-agree {the solver agrees with ngspice within 50 mV at sf, 12 C, 1.15 V} -setup {
    unset env(BONSIZE_SIZES)
    set folder [file join [temporaryDirectory] off_standard]
    set condition {sf 12 1.15}
} -body {
    # Characterise the drawn devices
    puts "cli: characterising the devices of [bonsize::params::path] at sf, 12 C, 1.15 V"
    lassign [bonsize characterise --corner sf --temp 12 --vdd 1.15 --tables $folder --workers 2] status output
    puts $output
    if {$status != 0} {
        error "characterise failed"
    }

    # Solve the stored-0 node from the table
    lassign [bonsize solve --corner sf --temp 12 --vdd 1.15 --tables $folder] status output
    puts $output
    if {$status != 0 || ![regexp {stored0_v = (\S+)} $output -> solved]} {
        error "solve gave no stored0_v"
    }

    # Run the hold bench on the schematic with the tables' device parameters
    puts "cli: hold operating point of the schematic at sf, 12 C, 1.15 V"
    set deck [bonsize::search::Deck hold [bonsize::params::read [bonsize::params::path]] $condition -params pre_layout=0]
    if {![string match "*.options num_threads=1*" $deck]} {
        error "the hold deck does not hold ngspice to one thread"
    }
    set figures [bonsize::ngspice::run $deck [file join $folder hold]]
    if {![dict exists $figures stored0_v]} {
        error "the hold bench printed no stored0_v"
    }

    # Compare against the solver_agree limit of 50 mV
    set simulated [dict get $figures stored0_v]
    set apart [expr {1e3 * abs($solved - $simulated)}]
    puts [format "cli: stored0_v solver %.5f V, ngspice %.5f V, %.2f mV apart" $solved $simulated $apart]
    list [file exists [file join $folder sf_12_1.15.csv]] [expr {$apart <= 50}]
} -cleanup {
    set env(BONSIZE_SIZES) [case sizes_good.tcl]
    file delete -force $folder
} -result {1 1}

# Restore the environment
unset env(BONSIZE_SIZES)
array set env $saved

finish
