# Parameter file tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set good [bonsize::params::read [case sizes_good.tcl]]
set stubs [case cells]

# Give the good sizes with one value changed
proc sizes {key value} {
    set sizes $::good
    dict set sizes $key $value
    return $sizes
}

# Read and write

test params-roundtrip {a good file reads back unchanged after a write} -setup {
    set path [file join [temporaryDirectory] roundtrip.tcl]
} -body {
    bonsize::params::write $path $good {{Test sizes} {Written by params.test}}
    set again [bonsize::params::read $path]
    set handle [open $path r]
    set first [gets $handle]
    close $handle
    list $first [expr {[lsort -stride 2 $again] eq [lsort -stride 2 $good]}] \
        [dict get $again vneg] [dict get $again access_l]
} -cleanup {
    file delete $path
} -result {{# Test sizes} 1 -0.028 2.00}

test params-write-missing {write refuses sizes without every key} -body {
    bonsize::params::write [file join [temporaryDirectory] never.tcl] [dict remove $good latch_w] {}
} -returnCodes error -result "cannot write [file join [temporaryDirectory] never.tcl]: missing key latch_w"

test params-no-file {a missing parameter file fails} -body {
    bonsize::params::read [case sizes_none.tcl]
} -returnCodes error -match glob -result {*sizes_none.tcl: no such parameter file}

test params-missing-key {a file without latch_l fails} -body {
    bonsize::params::read [case sizes_missing.tcl]
} -returnCodes error -match glob -result {*sizes_missing.tcl: missing key latch_l}

test params-brace {an unbalanced brace fails} -body {
    bonsize::params::read [case sizes_brace.tcl]
} -returnCodes error -match glob -result {*sizes_brace.tcl: line 4 is garbled (missing close-brace)}

test params-not-param {a line that is not a param line fails} -body {
    bonsize::params::read [case sizes_command.tcl]
} -returnCodes error -match glob -result {*sizes_command.tcl: line 4 is garbled (invalid command name "set")}

test params-fields {a param line without its unit fails} -body {
    bonsize::params::read [case sizes_fields.tcl]
} -returnCodes error -match glob -result {*sizes_fields.tcl: line 4 is garbled (expected 'param NAME VALUE UNIT', got 'param access_w 0.30')}

test params-unknown-key {an unknown key fails} -body {
    bonsize::params::read [case sizes_unknown.tcl]
} -returnCodes error -match glob -result {*sizes_unknown.tcl: line 9 is garbled (unknown key driver_w)}

test params-twice {a key given twice fails} -body {
    bonsize::params::read [case sizes_twice.tcl]
} -returnCodes error -match glob -result {*sizes_twice.tcl: line 9 is garbled (key access_l given twice)}

test params-not-number {a word for a width fails} -body {
    bonsize::params::read [case sizes_word.tcl]
} -returnCodes error -match glob -result {*sizes_word.tcl: line 4 is garbled (access_w is 'wide', not a number)}

# Tcl takes NaN for a double, and NaN passes every comparison in check
test params-nan {NaN for vneg fails} -body {
    bonsize::params::read [case sizes_nan.tcl]
} -returnCodes error -match glob -result {*sizes_nan.tcl: line 3 is garbled (vneg is 'NaN', not a number)}

test params-unit {vneg in mV fails} -body {
    bonsize::params::read [case sizes_unit.tcl]
} -returnCodes error -match glob -result {*sizes_unit.tcl: line 3 is garbled (vneg is in 'mV', expected V)}

# Check the word-line level

test check-vneg-below-floor {vneg just below -0.33 V fails} -body {
    bonsize::params::check [sizes vneg -0.3301] stubcell $stubs
} -returnCodes error -result {vneg -0.3301 V is below the -0.33 V floor that the 1.65 V gate limit sets at 1.32 V}

test check-vneg-floor {vneg at -0.33 V passes} -body {
    dict get [bonsize::params::check [sizes vneg -0.33] stubcell $stubs] vneg
} -result -0.33

test check-vneg-above-zero {vneg just above 0 V fails} -body {
    bonsize::params::check [sizes vneg 0.0001] stubcell $stubs
} -returnCodes error -result {vneg 0.0001 V is above 0 V}

test check-vneg-zero {vneg at 0 V passes} -body {
    dict get [bonsize::params::check [sizes vneg 0.0] stubcell $stubs] vneg
} -result 0.0

test check-nan {NaN for vneg from anywhere but the file fails} -body {
    bonsize::params::check [sizes vneg NaN] stubcell $stubs
} -returnCodes error -result {vneg is 'NaN', not a number}

test check-edge-zero {a fall time of 0 ns fails} -body {
    bonsize::params::check [sizes wl_fall 0] stubcell $stubs
} -returnCodes error -result {wl_fall is 0 ns, not positive}

test check-latch-negative {a latch width just below 0 um fails} -body {
    bonsize::params::check [sizes latch_w -0.001] stubcell $stubs
} -returnCodes error -result {latch_w is -0.001 um, not positive}

# Check the read rail

test params-vread-missing {a file without vread fails naming the file} -body {
    bonsize::params::read [case sizes_no_vread.tcl]
} -returnCodes error -match glob -result {*sizes_no_vread.tcl: missing key vread}

test params-vread-garbled {a garbled vread fails naming the file and line} -body {
    bonsize::params::read [case sizes_vread_garbled.tcl]
} -returnCodes error -match glob -result {*sizes_vread_garbled.tcl: line 9 is garbled (vread is '0.4O', not a number)}

test params-vread-unit {vread in mV fails naming the line} -body {
    bonsize::params::read [case sizes_vread_unit.tcl]
} -returnCodes error -match glob -result {*sizes_vread_unit.tcl: line 9 is garbled (vread is in 'mV', expected V)}

test check-vread-low {vread just below its tolerance above ground fails} -body {
    bonsize::params::check [dict merge $good {vread 0.0099 vread_tolerance 0.010}] stubcell $stubs
} -returnCodes error -result {vread 0.0099 V with its tolerance of 0.010 V leaves the range 0 V to 1.08 V}

test check-vread-high {vread just above the lowest supply less its tolerance fails} -body {
    bonsize::params::check [dict merge $good {vread 1.0701 vread_tolerance 0.010}] stubcell $stubs
} -returnCodes error -result {vread 1.0701 V with its tolerance of 0.010 V leaves the range 0 V to 1.08 V}

test check-vread-inside {vread inside both ends passes} -body {
    list [dict get [bonsize::params::check [dict merge $good {vread 0.0101 vread_tolerance 0.010}] stubcell $stubs] vread] \
        [dict get [bonsize::params::check [dict merge $good {vread 1.0699 vread_tolerance 0.010}] stubcell $stubs] vread]
} -result {0.0101 1.0699}

test check-vread-absent {sizes without vread fail the check} -body {
    bonsize::params::check [dict remove $good vread] stubcell $stubs
} -returnCodes error -result {the sizes lack vread}

test check-vread-tolerance {a negative tolerance fails} -body {
    bonsize::params::check [dict merge $good {vread_tolerance -0.001}] stubcell $stubs
} -returnCodes error -result {vread_tolerance -0.001 V is negative}

test check-edge-small {a read edge just above 0 ns passes} -body {
    dict get [bonsize::params::check [sizes read_edge 0.001] stubcell $stubs] read_edge
} -result 0.001

# Check the drawable ranges

test check-below-range {access_w just below the stub's 0.15 um fails} -body {
    bonsize::params::check [sizes access_w 0.1499] stubcell $stubs
} -returnCodes error -result {access_w 0.1499 um is outside the range 0.15 to 4.00 um that stubcell can draw}

test check-inside-low {access_w just above the stub's 0.15 um passes} -body {
    dict get [bonsize::params::check [sizes access_w 0.1501] stubcell $stubs] access_w
} -result 0.1501

test check-above-range {access_l just above the stub's 8 um fails} -body {
    bonsize::params::check [sizes access_l 8.0001] stubcell $stubs
} -returnCodes error -result {access_l 8.0001 um is outside the range 0.13 to 8.00 um that stubcell can draw}

test check-inside-high {access_l just below the stub's 8 um passes} -body {
    dict get [bonsize::params::check [sizes access_l 7.9999] stubcell $stubs] access_l
} -result 7.9999

test check-lacks-key {a size the cell draws but the file lacks fails} -body {
    bonsize::params::check $good extrakey $stubs
} -returnCodes error -result {cell extrakey draws driver_w, which the parameter file lacks}

test check-load {load reads and checks in one step} -body {
    dict get [bonsize::params::load stubcell [case sizes_good.tcl] $stubs] latch_l
} -result 0.13

test path-default {without BONSIZE_SIZES the parameter file is design/sizes.tcl} -setup {
    set saved [array get env BONSIZE_SIZES]
    unset -nocomplain env(BONSIZE_SIZES)
} -body {
    bonsize::params::path
} -cleanup {
    array set env $saved
} -result [file join $root design sizes.tcl]

test load-moved {load reads the file that BONSIZE_SIZES names} -setup {
    set saved [array get env BONSIZE_SIZES]
    set env(BONSIZE_SIZES) [case sizes_good.tcl]
} -body {
    list [bonsize::params::path] [dict get [bonsize::params::load stubcell {} $stubs] latch_l]
} -cleanup {
    unset -nocomplain env(BONSIZE_SIZES)
    array set env $saved
} -result [list [case sizes_good.tcl] 0.13]

# Read the drawable declarations

test ranges-good {a declaration over several lines reads} -body {
    set ranges [bonsize::params::ranges stubcell $stubs]
    list [dict get $ranges access_w] [dict get $ranges latch_l]
} -result {{0.15 4.00} {0.13 1.00}}

test ranges-no-script {a cell without a drawing script fails} -body {
    bonsize::params::ranges nocell $stubs
} -returnCodes error -match glob -result {*nocell.tcl: no drawing script for cell nocell}

test ranges-missing {a script without a declaration fails} -body {
    bonsize::params::ranges nodeclare $stubs
} -returnCodes error -match glob -result {*nodeclare.tcl: no complete 'bonsize::drawable' declaration}

test ranges-unclosed {a declaration that never closes fails} -body {
    bonsize::params::ranges unclosed $stubs
} -returnCodes error -match glob -result {*unclosed.tcl: no complete 'bonsize::drawable' declaration}

test ranges-misnamed {a declaration naming another cell fails} -body {
    bonsize::params::ranges misnamed $stubs
} -returnCodes error -match glob -result {*misnamed.tcl: expected 'bonsize::drawable misnamed {KEY {MIN MAX} ...}'}

test ranges-odd {a key without a range fails} -body {
    bonsize::params::ranges oddrange $stubs
} -returnCodes error -match glob -result {*oddrange.tcl: drawable ranges are not a list of KEY {MIN MAX}}

test ranges-reversed {a range given high to low fails} -body {
    bonsize::params::ranges reversed $stubs
} -returnCodes error -match glob -result {*reversed.tcl: drawable range of access_w is '4.00 0.15', not MIN MAX}

test ranges-word {a word for a range end fails} -body {
    bonsize::params::ranges wordrange $stubs
} -returnCodes error -match glob -result {*wordrange.tcl: drawable range of access_w is '0.15 wide', not MIN MAX}

test ranges-nan {NaN for a range end fails} -body {
    bonsize::params::ranges nanrange $stubs
} -returnCodes error -match glob -result {*nanrange.tcl: drawable range of access_w is '0.15 NaN', not MIN MAX}

# Fill placeholders

test fill-substitutes {every known placeholder takes its value} -body {
    bonsize::params::fill {xna bl wl q vss sg13_lv_nmos w={access_w}u l={access_l}u} $good
} -result {xna bl wl q vss sg13_lv_nmos w=0.30u l=2.00u}

test fill-keeps {a kept placeholder stays as written} -body {
    bonsize::params::fill "vdda vdda 0 {vdd}\nvwl wl 0 {vneg}\nvbl bl 0 {vdd}" $good vdd
} -result "vdda vdda 0 {vdd}\nvwl wl 0 -0.028\nvbl bl 0 {vdd}"

test fill-unknown {a placeholder with no value fails} -body {
    bonsize::params::fill "vdda vdda 0 {vdd}\nvwl wl 0 {vneg}" $good
} -returnCodes error -result {placeholder {vdd} has no value in the parameter file}

finish
