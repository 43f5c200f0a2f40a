# Four-sigma points and mismatch benches

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [bonsize::params::read [file join $root design sizes.tcl]]

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a file in the scratch folder and give its path
proc spill {name text} {
    set path [file join [temporaryDirectory] $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Read a case shift file, giving the error where it fails
proc shifts {name} {
    bonsize::sigma::read [case sigma $name.tcl]
}

# Give the schematic of a parameter file as drawn
proc schematic {sizes} {
    bonsize::sigma::Schematic $sizes
}

# Set up a signoff run of a command bench at one condition, mismatch or not
proc environment {name condition netlist {seed {}}} {
    global env
    lassign $condition corner temp vdd
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set section [expr {$seed eq "" ? "mos_$corner" : "mos_${corner}_mismatch"}]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [join [list "* $corner temp=$temp vdd=$vdd" ".lib [file join $models cornerMOSlv.lib] $section" \
        ".option seed=[expr {$seed eq {} ? 1 : $seed}]" ".temp $temp" ".param vdd=$vdd"] \n]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [spill $name/header.spice $header] \
        SIGNOFF_NETLIST [spill $name/cells.spice $netlist] SIGNOFF_CORNER $corner SIGNOFF_TEMP $temp \
        SIGNOFF_VDD $vdd]
}

proc forget {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD
            BONSIZE_SIGMA4 BONSIZE_SIZES} {
        unset -nocomplain env($name)
    }
}

# Give the values a bench printed for the row
proc row {result} {
    lassign $result figures list
    return [lmap {name value} $list {set value}]
}

# Read the shift file

test sigma-read {a shift file gives each row's points and tightest condition} -body {
    set records [shifts hold]
    list [llength $records] [bonsize::sigma::tightest $records hold] [bonsize::sigma::tightest $records hold_access] \
        [dict get [bonsize::sigma::point $records hold_access {sf 0 1.32}] shifts latch0] \
        [dict get [bonsize::sigma::point $records hold_access {fs 0 1.32}] sigma4]
} -result {4 {sf 0 1.32} {sf 0 1.32} -0.032061 lost}

test sigma-read-missing {a missing shift file fails and names the command that writes it} -body {
    bonsize::sigma::read [case sigma absent.tcl]
} -returnCodes error -match glob -result {*absent.tcl: no shift file; make writes it with tclsh bin/bonsize sigma4}

test sigma-read-short {a point without a shift fails naming its line} -body {
    shifts short
} -returnCodes error -match glob -result {*short.tcl: line 3 is garbled (expected 'point ROW CORNER TEMP VDD*}

test sigma-read-number {a shift that is not a number fails} -body {
    shifts number
} -returnCodes error -match glob -result {*number.tcl: line 3 is garbled (shift of latch0 is '-0.03O259', not a number)*}

test sigma-read-corner {an unknown corner fails} -body {
    shifts corner
} -returnCodes error -match glob -result {*corner.tcl: line 3 is garbled (unknown corner 'sx')*}

test sigma-read-brace {an unbalanced brace fails} -body {
    shifts brace
} -returnCodes error -match glob -result {*brace.tcl: line 3 is garbled (not a list of words)*}

test sigma-read-twice {two tightest conditions of one row fail} -body {
    shifts twice
} -returnCodes error -match glob -result {*twice.tcl: hold has 2 tightest conditions, not one}

test sigma-read-repeated {one condition given twice fails} -body {
    shifts repeated
} -returnCodes error -match glob -result {*repeated.tcl: line 4 gives hold at sf 0 1.32 twice}

test sigma-read-none {a file without a point fails} -body {
    shifts none
} -returnCodes error -match glob -result {*none.tcl: no four-sigma point}

test sigma-point-absent {a condition without a point fails} -body {
    bonsize::sigma::point [shifts hold] hold {ss 85 1.08}
} -returnCodes error -result {no four-sigma point of hold at ss 85 1.08}

test sigma-write-read {written records read back, lost included} -body {
    set path [file join [temporaryDirectory] written.tcl]
    set records [list \
        [dict create row hold condition {sf 0 1.32} nominal 0.08 sigma4 lost tightest 1 \
            shifts {access0 0.001 access1 -0.002 latch0 0.003 latch1 -0.004}] \
        [dict create row disturb condition {ff 85 1.08} nominal 0.8 sigma4 0.79 tightest 1 \
            shifts {access0 -0.005 access1 0.006 latch0 -0.007 latch1 0.008}]]
    bonsize::sigma::write $path $records {{Test points}}
    set back [bonsize::sigma::read $path]
    list [dict get [lindex $back 0] sigma4] [dict get [lindex $back 1] shifts] [bonsize::sigma::tightest $back disturb]
} -result {lost {access0 -0.005000 access1 0.006000 latch0 -0.007000 latch1 0.008000} {ff 85 1.08}}

test sigma-record-elsewhere {a run away from the row's tightest condition fails and says where to move} -setup {
    set env(BONSIZE_SIGMA4) [case sigma]
} -body {
    bonsize::sigma::Record hold {sf 0 1.2}
} -cleanup {
    forget
} -returnCodes error -match glob -result {*hold.tcl puts the tightest hold condition at sf 0 1.32, not at this run's sf 0 1.2; move the row there}

# Take read disturb at each condition of its row

# Give a folder holding a case file as the shift file of read disturb
proc disturbFolder {name} {
    set folder [file join [temporaryDirectory] shifts_$name]
    file mkdir $folder
    file copy -force [case sigma $name.tcl] [file join $folder disturb.tcl]
    return $folder
}

test sigma-disturb-conditions {disturb_mismatch runs at every corner at 1.08 V, at 0 C and 85 C} -body {
    bonsize::sigma::DisturbConditions
} -result {{tt 0 1.08} {tt 85 1.08} {ss 0 1.08} {ss 85 1.08} {ff 0 1.08} {ff 85 1.08} {sf 0 1.08} {sf 85 1.08} {fs 0 1.08} {fs 85 1.08}}

test sigma-disturb-record-ends {each end of the row takes its own point, whichever end is tightest} -body {
    set found {}
    foreach name {disturb_row_first disturb_row_last} {
        set env(BONSIZE_SIGMA4) [disturbFolder $name]
        foreach condition {{tt 0 1.08} {fs 85 1.08}} {
            set record [bonsize::sigma::Record disturb $condition]
            lappend found [list [dict get $record condition] [dict get $record nominal] [dict get $record tightest]]
        }
    }
    set found
} -cleanup {
    forget
} -result {{{tt 0 1.08} 0.700000 1} {{fs 85 1.08} 0.818000 0} {{tt 0 1.08} 0.800000 0} {{fs 85 1.08} 0.700000 1}}

test sigma-disturb-record-absent {a condition outside the row fails and says how to make its point} -setup {
    set env(BONSIZE_SIGMA4) [disturbFolder disturb_row_first]
} -body {
    bonsize::sigma::Record disturb {ss 85 1.32}
} -cleanup {
    forget
} -returnCodes error -match glob -result {bench: *disturb.tcl holds no four-sigma point of disturb at ss 85 1.32; make sigma4 writes one at each condition of disturb_mismatch}

test sigma-nearest-orders {the closest read wins in both orders, and a lost read before any number} -body {
    list [bonsize::sigma::Nearest {{{ff 85 1.08} 0.81} {{sf 85 1.08} 0.83}}] \
        [bonsize::sigma::Nearest {{{sf 85 1.08} 0.83} {{ff 85 1.08} 0.81}}] \
        [bonsize::sigma::Nearest {{{ff 85 1.08} 0.81} {{sf 0 1.08} lost}}] \
        [bonsize::sigma::Nearest {{{sf 0 1.08} lost} {{ff 85 1.08} 0.81}}]
} -result {{{ff 85 1.08} 0.81} {{ff 85 1.08} 0.81} {{sf 0 1.08} lost} {{sf 0 1.08} lost}}

test sigma-mark-orders {the record closest at four sigma is the tightest in both orders, not the closest nominally} -body {
    set a [dict create condition {fs 85 1.08} nominal 0.816 sigma4 0.786 tightest 0]
    set b [dict create condition {sf 0 1.08} nominal 0.883 sigma4 0.762 tightest 0]
    list [lmap record [bonsize::sigma::Mark [list $a $b]] {dict get $record tightest}] \
        [lmap record [bonsize::sigma::Mark [list $b $a]] {dict get $record tightest}]
} -result {{0 1} {1 0}}

test sigma-listed-lost {a lost read at a listed condition stays in the row to be judged} -body {
    lassign [bonsize::sigma::Listed {{{tt 0 1.08} 0.9} {{ss 85 1.32} 0.95} {{fs 85 1.08} lost}} \
        {{tt 0 1.08} {fs 85 1.08}}] inside outside
    list $inside $outside
} -result {{{{tt 0 1.08} 0.9} {{fs 85 1.08} lost}} {}}

test sigma-listed-outside {a closest read outside the row is named, in both orders} -body {
    set conditions {{tt 0 1.08} {fs 85 1.08}}
    list [lindex [bonsize::sigma::Listed {{{tt 0 1.08} 0.9} {{ss 85 1.32} 0.7} {{fs 85 1.08} 0.8}} $conditions] 1] \
        [lindex [bonsize::sigma::Listed {{{fs 85 1.08} 0.8} {{ss 85 1.32} 0.7} {{tt 0 1.08} 0.9}} $conditions] 1]
} -result {{{{ss 85 1.32} 0.7}} {{{ss 85 1.32} 0.7}}}

test sigma-listed-missing {a listed condition without a nominal read fails} -body {
    bonsize::sigma::Listed {{{tt 0 1.08} 0.9}} {{tt 0 1.08} {fs 85 1.08}}
} -returnCodes error -result {sigma4: no single nominal read at fs 85 1.08}

test sigma-disturb-where {read disturb is searched only at the tightest read or at the row's conditions} -body {
    bonsize::sigma::disturb $sizes [temporaryDirectory] 1 everywhere
} -returnCodes error -result {sigma4: read disturb is searched at 'tightest' or 'row', not 'everywhere'}

test sigma-bench-disturb-ends {disturb_mismatch judges a sample and its point at both ends of the row, whichever end is tightest} -body {
    set found {}
    foreach name {disturb_row_last disturb_row_first} condition {{tt 0 1.08} {fs 85 1.08}} {
        environment disturb_$name $condition [schematic $sizes] 5
        set env(BONSIZE_SIGMA4) [disturbFolder $name]
        lassign [bonsize::sigma::bench disturb_mismatch] figures list
        puts [format "sigma: disturb_mismatch at %s keeps %.3f V in the sample and %.3f V at the point" \
            [join $condition] [dict get $figures sample_kept_v] [dict get $figures sigma4_kept_v]]
        lappend found [lmap {name value} $list {expr {$value > 0.1 ? $name : "lost"}}]
        forget
    }
    set found
} -cleanup {
    forget
} -result {{kept_v kept_v} {kept_v kept_v}}

# Shift the extracted netlist

set unequal {access0 0.011 access1 0.022 latch0 -0.033 latch1 -0.044}

test sigma-netlist-roles {each copy puts each role's shift in series with its gate, mirrored for a 0 on qb} -body {
    set text [bonsize::sigma::netlist [slurp [case agree extracted.spice]] $unequal]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^v(access|latch)} $line]} {
            lappend found $line
        }
    }
    set found
} -result {{vlatch0 g_latch0 qb -0.033} {vlatch1 g_latch1 q -0.044} {vaccess1 wl g_access1 0.022} {vaccess0 wl g_access0 0.011} {vlatch1 g_latch1 qb -0.044} {vlatch0 g_latch0 q -0.033} {vaccess0 wl g_access0 0.011} {vaccess1 wl g_access1 0.022}}

test sigma-netlist-devices {each copy's devices take the inner gates and keep their other terminals} -body {
    set text [bonsize::sigma::netlist [slurp [case agree extracted.spice]] $unequal]
    set copy [lrange [split [lindex [split $text "*"] end] \n] 1 end]
    lmap line $copy {expr {[string match X* $line] ? [lrange $line 0 5] : [continue]}}
} -result {{X0 vdda g_latch1 q vdda sg13_lv_pmos} {X1 qb g_latch0 vdda vdda sg13_lv_pmos} {X2 qb g_access0 blb vss sg13_lv_nmos} {X3 q g_access1 bl vss sg13_lv_nmos}}

test sigma-netlist-nominal {with -nominal every device line turns its mismatch off, copies included} -body {
    set text [bonsize::sigma::netlist [slurp [case agree extracted.spice]] $unequal -nominal 1]
    set devices [lmap line [split $text \n] {expr {[string match X* $line] ? $line : [continue]}}]
    list [llength $devices] [llength [lmap line $devices {expr {[string match "* mm_ok=0" $line] ? 1 : [continue]}}]]
} -result {12 12}

test sigma-netlist-plain {without -nominal no device line changes its mismatch} -body {
    string match *mm_ok* [bonsize::sigma::netlist [slurp [case agree extracted.spice]] $unequal]
} -result 0

test sigma-netlist-missing-shift {a point without latch1 fails} -body {
    bonsize::sigma::netlist [slurp [case agree extracted.spice]] {access0 0.01 access1 0.02 latch0 0.03}
} -returnCodes error -result {no shift for latch1}

test sigma-netlist-nodes {a cell whose storage nodes are not q and qb fails} -body {
    set text [regsub -all {\yq\y} [regsub -all {\yqb\y} [slurp [case agree extracted.spice]] n1] n0]
    bonsize::sigma::netlist $text $unequal
} -returnCodes error -result {bitcell4t: the storage nodes are not q and qb}

# Judge settling

test sigma-settled-flat {a node that moves by under 0.1 mV between windows is settled one step on} -body {
    lassign [bonsize::sigma::settled 0.30000 0.30005 0.30009] value remaining
    list [format %.5f $value] [format %.5f $remaining]
} -result {0.30013 0.00004}

test sigma-settled-geometric {a node slowing by four each window is settled a third of its last step higher} -body {
    lassign [bonsize::sigma::settled 0.300 0.304 0.305] value remaining
    list [format %.6f $value] [format %.6f $remaining]
} -result {0.305333 0.000333}

test sigma-settled-falling {a falling node is settled where it ends} -body {
    bonsize::sigma::settled 0.310 0.306 0.305
} -result {0.305 0.0}

test sigma-settled-under {a rise still to come of just under 2 mV passes} -body {
    lassign [bonsize::sigma::settled 0.300 0.302 0.303235] value remaining
    expr {$remaining < 2e-3 && $remaining > 1.99e-3}
} -result 1

test sigma-settled-over {a rise still to come of just over 2 mV fails} -body {
    bonsize::sigma::settled 0.300 0.302 0.303237
} -returnCodes error -match glob -result {settling: the node would still rise by 2.01 mV, more than 2.0 mV; run more cycles}

test sigma-settled-speeding {a node whose steps grow is undecided} -body {
    bonsize::sigma::settled 0.300 0.301 0.3025
} -returnCodes error -result {settling: the node moved by 1.000 mV and then 1.500 mV between windows, so it has not settled}

test sigma-settled-turning {a node that turns back by more than 0.1 mV is undecided} -body {
    bonsize::sigma::settled 0.300 0.301 0.3008
} -returnCodes error -match glob -result {settling: the node moved by 1.000 mV and then -0.200 mV*}

test sigma-settled-garbled {a window maximum that is not a number fails} -body {
    bonsize::sigma::settled 0.300 nan 0.301
} -returnCodes error -result {settling: window maximum 'nan' is not a number}

# Judge a read for the disturb search

test sigma-closest {a kept read gives its closest approach} -body {
    bonsize::sigma::Closest {ok {kept_v 0.54 closest_v 0.81}} {ff 85 1.08}
} -result 0.81

test sigma-closest-lost {a read that leaves a node on the wrong side is lost} -body {
    bonsize::sigma::Closest {ok {kept_v -0.52 closest_v -1.05}} {ff 85 1.08}
} -result lost

test sigma-closest-failed {a failed read fails the search} -body {
    bonsize::sigma::Closest {error {ngspice failed: timestep too small}} {ff 85 1.08}
} -returnCodes error -result {sigma4: the read at ff 85 1.08 failed: ngspice failed: timestep too small}

test sigma-closest-missing {a read that printed no closest approach fails the search} -body {
    bonsize::sigma::Closest {ok {kept_v 0.54}} {ff 85 1.08}
} -returnCodes error -result {sigma4: the read at ff 85 1.08 printed no closest_v}

test sigma-schematic-drawn {the search's schematic takes every device as drawn} -body {
    set devices [lmap line [split [bonsize::sigma::Schematic $sizes] \n] {
        expr {[string match x* $line] ? [lindex $line end] : [continue]}
    }]
    lsort -unique $devices
} -result pre_layout=0

# Pick the tightest conditions

test sigma-higher-orders {stored-0 voltages sort highest first in both orders, lost above every number} -body {
    list [lsort -command bonsize::sigma::Higher {0.1 0.3}] [lsort -command bonsize::sigma::Higher {0.3 0.1}] \
        [lsort -command bonsize::sigma::Higher {0.3 lost 0.1}]
} -result {{0.3 0.1} {0.3 0.1} {lost 0.3 0.1}}

test sigma-closer-orders {the read whose nodes come closest wins in both orders} -body {
    list [bonsize::sigma::Closer {{{ff 85 1.08} 0.81} {{sf 85 1.08} 0.83}}] \
        [bonsize::sigma::Closer {{{sf 85 1.08} 0.83} {{ff 85 1.08} 0.81}}]
} -result {{{ff 85 1.08} 0.81} {{ff 85 1.08} 0.81}}

test sigma-closer-lost {a nominal read that loses the state fails} -body {
    bonsize::sigma::Closer {{{ff 85 1.08} 0.81} {{sf 85 1.08} lost}}
} -returnCodes error -result {sigma4: the nominal read at sf 85 1.08 loses the state}

test sigma-closer-empty {no read fails} -body {
    bonsize::sigma::Closer {}
} -returnCodes error -result {sigma4: no read to choose from}

# Fill the decks

test sigma-compose {named instances take the copies and the other cells stay nominal} -body {
    set deck [bonsize::sigma::Compose disturb $sizes "* header" cells.spice {xa q xd qb} 1]
    set lines [split $deck \n]
    list [lindex $lines 1] [lindex $lines 2] \
        [lsearch -inline -glob $lines {xa *}] [lsearch -inline -glob $lines {xb *}] [lsearch -inline -glob $lines {xd *}]
} -result {{* header} {.include cells.spice} {xa bla blba wl vdda 0 bitcell4t_sigma4_q} {xb blb blbb wl vdda 0 bitcell4t} {xd bld blbd wl vdda 0 bitcell4t_sigma4_qb}}

# Read a deck with a device of its own from a home of test benches
test sigma-compose-own-device {a deck's own device loses its mismatch at the four-sigma point} -setup {
    set home $bonsize::home
    set bonsize::home [case sigma home]
} -body {
    set deck [bonsize::sigma::Compose own_device $sizes "* header" cells.spice {xa q} 1]
    set lines [split $deck \n]
    list [lsearch -inline -glob $lines {xa *}] [lsearch -inline -glob $lines {xload *}]
} -cleanup {
    set bonsize::home $home
} -result {{xa bla blba wl vdda 0 bitcell4t_sigma4_q} {xload wl 0 0 0 sg13_lv_nmos w=1.0u l=0.13u mm_ok=0}}

test sigma-compose-absent {an instance the deck lacks fails} -body {
    bonsize::sigma::Compose hold $sizes "* header" cells.spice {xa q xc q}
} -returnCodes error -result {bench: hold.sp has no single bitcell4t instance xc}

# Run the benches as signoff would

test sigma-bench-outside {a bench outside a signoff run fails} -setup {
    forget
} -body {
    bonsize::sigma::bench hold_mismatch
} -returnCodes error -result {bench: SIGNOFF_HEADER is not set; run it as a signoff bench}

test sigma-bench-unknown {an unknown bench fails} -body {
    bonsize::sigma::bench hold_sample
} -returnCodes error -match glob -result {bonsize bench: unknown bench 'hold_sample'*}

test sigma-bench-nominal-header {hold_mismatch refuses a header without a mismatch section} -setup {
    environment nominal_header {sf 0 1.32} [schematic $sizes]
    set env(BONSIZE_SIGMA4) [case sigma]
} -body {
    bonsize::sigma::bench hold_mismatch
} -cleanup {
    forget
} -returnCodes error -result {bench: the header has no mismatch section; run this bench as mismatch samples}

test sigma-bench-missing-file {hold_access without a shift file fails and says how to make it} -setup {
    environment missing_file {sf 0 1.32} [schematic $sizes]
    set env(BONSIZE_SIGMA4) [file join [temporaryDirectory] nowhere]
} -body {
    bonsize::sigma::bench hold_access
} -cleanup {
    forget
} -returnCodes error -match glob -result {*hold.tcl: no shift file; make writes it with tclsh bin/bonsize sigma4}

test sigma-bench-garbled-file {disturb_mismatch with a garbled shift file fails naming the line} -setup {
    environment garbled_file {ff 85 1.08} [schematic $sizes] 1
    set folder [file join [temporaryDirectory] garbled_shifts]
    file mkdir $folder
    file copy -force [case sigma number.tcl] [file join $folder disturb.tcl]
    set env(BONSIZE_SIGMA4) $folder
} -body {
    bonsize::sigma::bench disturb_mismatch
} -cleanup {
    forget
} -returnCodes error -match glob -result {*disturb.tcl: line 3 is garbled*}

# Solve the four-sigma points of the chosen sizes at SF, 0 C and 1.32 V once
proc solved {} {
    global sizes Solved
    if {[info exists Solved]} {
        return $Solved
    }
    set folder [file join [temporaryDirectory] leakage]
    puts "sigma: characterising the drawn devices at SF, 0 C, 1.32 V"
    set path [bonsize::leakage::characterise [list {sf 0 1.32}] \
        [bonsize::leakage::devices $sizes $bonsize::search::drawn] $folder -workers 2]
    set tables [dict create {sf 0 1.32} [bonsize::leakage::read [lindex $path 0]]]
    set records [bonsize::sigma::hold $tables $sizes]
    set Solved [file join [temporaryDirectory] solved]
    bonsize::sigma::write [file join $Solved hold.tcl] $records {{Solved for the sigma tests}}
    return $Solved
}

test sigma-bench-hold-solver {hold_mismatch's four-sigma point lies within 10 mV of the solver's and prints its shifts} -setup {
    environment hold_solver {sf 0 1.32} [schematic $sizes] 3
    set env(BONSIZE_SIGMA4) [solved]
} -body {
    set record [bonsize::sigma::point [bonsize::sigma::read [file join [solved] hold.tcl]] hold {sf 0 1.32}]
    lassign [bonsize::sigma::bench hold_mismatch] figures
    set bench [dict get $figures sigma4_stored0_v]
    set solver [dict get $record sigma4]
    puts [format "sigma: hold at four sigma %.4f V in ngspice, %.4f V solved" $bench $solver]
    list [expr {abs($bench - $solver) < 0.010}] \
        [expr {abs([dict get $figures shift_latch0_mv] - 1e3 * [dict get $record shifts latch0]) < 1e-6}] \
        [expr {[dict get $figures sample_stored0_v] < $bench}]
} -cleanup {
    forget
} -result {1 1 1}

test sigma-bench-sample-lost {a sample that loses its state prints a stored-0 voltage over the 0.6 V limit} -setup {
    set deep [file join [temporaryDirectory] sizes_deep.tcl]
    bonsize::params::write $deep [dict replace $sizes vneg -0.300] {{The chosen sizes with the word line at -0.30 V}}
    environment sample_lost {sf 0 1.32} [schematic [bonsize::params::read $deep]] 1
    set env(BONSIZE_SIGMA4) [solved]
    set env(BONSIZE_SIZES) $deep
} -body {
    lassign [bonsize::sigma::bench hold_mismatch] figures
    puts [format "sigma: the sample at vneg -0.30 V holds its stored-0 node at %.3f V" [dict get $figures sample_stored0_v]]
    expr {[dict get $figures sample_stored0_v] > 0.6}
} -cleanup {
    forget
} -result 1

test sigma-bench-access-solver {hold_access's means lie within 10 mV of the solver's duty-weighted balance} -setup {
    environment access_solver {sf 0 1.32} [schematic $sizes]
    set env(BONSIZE_SIGMA4) [solved]
} -body {
    set record [bonsize::sigma::point [bonsize::sigma::read [file join [solved] hold.tcl]] hold_access {sf 0 1.32}]
    lassign [bonsize::sigma::bench hold_access] figures list
    puts [format "sigma: hold_access means %.4f V and %.4f V, solved %.4f V and %.4f V" \
        [dict get $figures nominal_mean] [dict get $figures sigma4_mean] [dict get $record nominal] [dict get $record sigma4]]
    list [expr {abs([dict get $figures nominal_mean] - [dict get $record nominal]) < 0.010}] \
        [expr {abs([dict get $figures sigma4_mean] - [dict get $record sigma4]) < 0.010}] \
        [llength $list]
} -cleanup {
    forget
} -result {1 1 4}

test sigma-access-real-cycle {the real 10 ns cycle from where the stretched one ends keeps each node within 2 mV} -setup {
    set folder [file join [temporaryDirectory] real_cycle]
    file delete -force $folder
    environment real_cycle {sf 0 1.32} [schematic $sizes]
} -body {
    set record [bonsize::sigma::point [bonsize::sigma::read [file join [solved] hold.tcl]] hold_access {sf 0 1.32}]
    set runs [bonsize::sigma::compare [schematic $sizes] [dict get $record shifts] [slurp $env(SIGNOFF_HEADER)] $folder]
    set found {}
    foreach kind {nominal sigma4} {
        set stretched [dict get $runs stretched ${kind}_mean]
        set real [dict get $runs real ${kind}_mean]
        set drift [expr {[dict get $runs real ${kind}_3] - [dict get $runs real ${kind}_1]}]
        puts [format "sigma: %s mean %.4f V stretched, %.4f V real, drifting %.3f mV over the real run" \
            $kind $stretched $real [expr {1e3 * $drift}]]
        lappend found [expr {abs($stretched - $real) < 0.002 && abs($drift) < 0.0005}]
    }
    set found
} -cleanup {
    forget
} -result {1 1}

finish
