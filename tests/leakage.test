# Leakage table tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set nmos [bonsize::leakage::device nmos 0.3 2.5]
set pmos [bonsize::leakage::device pmos 0.15 0.13]

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write lines to a file in the scratch folder and give its path
proc scratch {name lines} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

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

# Device specs

test device-named {a device without a name is named from its type and size} -body {
    bonsize::leakage::device nmos 0.30 2.50
} -result {name nmos_0.3_2.5 type nmos w 0.30 l 2.50 params {}}

test device-params {a named device keeps its instance parameters} -body {
    dict get [bonsize::leakage::device pmos 0.15 0.13 latch0 {ad=0.1005p as=55.5f}] params
} -result {ad=0.1005p as=55.5f}

test device-type {a device that is neither nmos nor pmos fails} -body {
    bonsize::leakage::device cmos 0.3 2.5
} -returnCodes error -result {device type 'cmos' is neither nmos nor pmos}

test device-width {a zero width fails} -body {
    bonsize::leakage::device nmos 0 2.5
} -returnCodes error -result {device w '0' is not a positive number of um}

test device-name {a name with a space fails} -body {
    bonsize::leakage::device nmos 0.3 2.5 {access 0}
} -returnCodes error -result {device name 'access 0' may hold only letters, digits, '_' and '.'}

test device-param {a parameter without a value fails} -body {
    bonsize::leakage::device nmos 0.3 2.5 access0 {ad=}
} -returnCodes error -result {device parameter 'ad=' is not NAME=VALUE}

test devices-sizes {the parameter file gives the access and latch devices} -body {
    lmap spec [bonsize::leakage::devices [bonsize::params::read [case sizes_good.tcl]]] {dict get $spec name}
} -result {nmos_0.3_2 pmos_0.15_0.13}

# Grids and conditions

test conditions-all {the cell rows have 45 conditions} -body {
    set conditions [bonsize::leakage::conditions]
    list [llength $conditions] [lindex $conditions 0] [lindex $conditions end]
} -result {45 {tt 0 1.08} {fs 85 1.32}}

test path-condition {a condition's table is named from its corner, temperature and supply} -body {
    bonsize::leakage::path tables sf 0 1.32
} -result [file join tables sf_0_1.32.csv]

test gates-nmos {the nMOS gate runs from -0.6 V to vdd in 20 mV steps} -body {
    set gates [bonsize::leakage::gates nmos 1.2]
    list [llength $gates] [lindex $gates 0] [lindex $gates 30] [lindex $gates end]
} -result {91 -0.6 0.0 1.2}

test gates-pmos {the pMOS gate runs from -0.2 V to 0.2 V above vdd} -body {
    set gates [bonsize::leakage::gates pmos 1.32]
    list [llength $gates] [lindex $gates 0] [lindex $gates end]
} -result {87 -0.2 1.52}

test gates-off-grid {a supply off the 20 mV grid fails} -body {
    bonsize::leakage::gates nmos 1.21
} -returnCodes error -result {vdd 1.21 V is not on the 0.02 V gate grid}

test drains-dense {the drain points close in on the source from both sides} -body {
    set drains [bonsize::leakage::drains 1.2 0.05]
    list [llength $drains] [lrange $drains 2 16] [lindex $drains end]
} -result {74 {0.04 0.045 0.048 0.049 0.0499 0.04999 0.049999 0.05 0.050001 0.05001 0.0501 0.051 0.052 0.055 0.06} 1.2}

test drains-vdd {the drain points beside a source at vdd stay at or below vdd} -body {
    lrange [bonsize::leakage::drains 1.2 1.2] end-4 end
} -result {1.199 1.1999 1.19999 1.199999 1.2}

test legal-floor {an nMOS gate below -0.33 V is not legal} -body {
    list [bonsize::leakage::legal nmos -0.33 0 0 0] [bonsize::leakage::legal nmos -0.34 0 0 0] \
        [bonsize::leakage::legal pmos -0.34 0 0 0]
} -result {1 0 1}

test legal-spread {more than 1.65 V across a device is not legal} -body {
    list [bonsize::leakage::legal nmos -0.32 1.32 0 0] [bonsize::leakage::legal nmos -0.3 1.36 0 0] \
        [bonsize::leakage::legal pmos -0.2 0 1.44 1.44] [bonsize::leakage::legal pmos -0.2 0 1.46 1.46]
} -result {1 0 1 0}

# Write the decks

test deck-pmos {the pMOS deck biases the bulk at vdd and sweeps the gate at every drain point} -body {
    set lines [split [bonsize::leakage::deck pmos [list $nmos $pmos] tt 27 1.2 "* models"] \n]
    list [lsearch -inline $lines "vb *"] [string trimright [lsearch -inline $lines "x1 *"]] \
        [llength [lsearch -all $lines "alter vs *"]] [llength [lsearch -all $lines "dc vg -0.2 1.4 0.02"]] \
        [lsearch -inline $lines "wrdata *"] [lsearch -inline $lines ".options *"]
} -result {{vb b 0 1.2} {x1 d1 g1 s1 b1 sg13_lv_pmos w=0.15u l=0.13u} 1 68 {wrdata table.dat v(g) v(d) v(s) v(b) i(vmd1) i(vmg1) i(vms1) i(vmb1)} {.options num_threads=1 abstol=1e-15}}

test deck-nmos {the nMOS deck steps through every bitline level and vdd} -body {
    set lines [split [bonsize::leakage::deck nmos [list $nmos $pmos] tt 27 1.2 "* models"] \n]
    list [lsearch -inline $lines "vb *"] [lmap line [lsearch -all -inline $lines "alter vs *"] {lindex $line end}]
} -result {{vb b 0 0} {0 0.01 0.02 0.05 0.1 1.2}}

test deck-none {a deck without a device of its type fails} -body {
    bonsize::leakage::deck pmos [list $nmos] tt 27 1.2 "* models"
} -returnCodes error -result {no pmos device to characterise}

# Read sweep output
#
# The sweeps are two pMOS devices at a 0.2 V supply, which keeps the grid to
# 558 points. The second device draws twice the first one's current.

# Give the lines that ngspice's wrdata writes for the deck's sweeps
proc sweep {} {
    set vdd 0.2
    set lines {}
    foreach source [bonsize::leakage::sources pmos $vdd] {
        foreach drain [bonsize::leakage::drains $vdd $source] {
            lappend lines " v-sweep v(g) v(d) v(s) v(b) i(vmd1) i(vmg1) i(vms1) i(vmb1) i(vmd2) i(vmg2) i(vms2) i(vmb2)"
            foreach gate [bonsize::leakage::gates pmos $vdd] {
                set fields [list $gate $gate $drain $source $vdd]
                foreach scale {1 2} {
                    set id [expr {-$scale * 1e-12 * exp(($vdd - $gate) / 0.1) * ($source - $drain)}]
                    set ig [expr {$scale * 1e-18}]
                    set ib [expr {-$scale * 3e-18}]
                    lappend fields $id $ig [expr {-($id + $ig + $ib)}] $ib
                }
                lappend lines " [join [lmap field $fields {format %.10e $field}] { }]"
            }
        }
    }
    return $lines
}

set sweepLines [sweep]
set sweepDevices [list $pmos [bonsize::leakage::device pmos 0.3 0.13]]

# Parse a sweep file written from lines
proc parse {lines} {
    bonsize::leakage::parse [scratch table.dat $lines] pmos $::sweepDevices tt 27 0.2
}

test parse-good {every point of both devices becomes a row, with zero currents where all terminals meet} -body {
    set rows [parse $sweepLines]
    set equal [lsearch -all -inline -index 8 [lsearch -all -inline -index 9 $rows 0.2] 0.2]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1 12] [lindex $rows end 0] $equal
} -result {1116 {pmos_0.15_0.13 pmos {} 0.15 0.13 tt 27 0.2 -0.2 0.0 0.2 0.2 -1.091963e-11 1e-18 1.091963e-11 -3e-18 1} -2.183926e-11 pmos_0.3_0.13 {{pmos_0.15_0.13 pmos {} 0.15 0.13 tt 27 0.2 0.2 0.2 0.2 0.2 0 0 0 0 1} {pmos_0.3_0.13 pmos {} 0.3 0.13 tt 27 0.2 0.2 0.2 0.2 0.2 0 0 0 0 1}}}

test parse-short-line {a last point cut short fails} -body {
    set lines $sweepLines
    lset lines end [join [lrange [lindex $lines end] 0 end-1] { }]
    parse $lines
} -returnCodes error -match glob -result "*table.dat: sweep line does not have 13 fields: *"

test parse-missing-point {output that stops one point early fails} -body {
    parse [lrange $sweepLines 0 end-1]
} -returnCodes error -match glob -result {*table.dat: sweep output ends after 557 points}

test parse-extra-point {output with a point past the grid fails} -body {
    parse [concat $sweepLines [lrange $sweepLines end end]]
} -returnCodes error -match glob -result {*table.dat: sweep output has 559 points, expected 558}

test parse-nan {a NaN current fails} -body {
    set lines $sweepLines
    lset lines 40 [string map {1.0000000000e-18 nan} [lindex $lines 40]]
    parse $lines
} -returnCodes error -match glob -result {*table.dat: a sweep value is not a number in: *nan*}

test parse-off-grid {a point at another gate than the deck's fails} -body {
    set lines $sweepLines
    set fields [lindex $lines 5]
    lset fields 1 [format %.10e [expr {[lindex $fields 1] + 0.001}]]
    lset lines 5 " [join $fields { }]"
    parse $lines
} -returnCodes error -match glob -result {*table.dat: point 5 is at gate -1.19*e-01, drain *, source *, expected -0.12, 0.0, 0.2}

test parse-unbalanced {a point whose terminal currents do not add up fails} -body {
    set lines $sweepLines
    set fields [lindex $lines 3]
    lset fields 6 1.0e-13
    lset lines 3 " [join $fields { }]"
    parse $lines
} -returnCodes error -match glob -result {*table.dat: terminal currents at gate -0.16, drain 0.0, source 0.2 add up to 1e-13 A, not zero}

test parse-no-file {a run that wrote no sweep output fails} -body {
    bonsize::leakage::parse [file join [temporaryDirectory] none.dat] pmos $sweepDevices tt 27 0.2
} -returnCodes error -match glob -result {*none.dat: ngspice wrote no sweep output}

file delete [file join [temporaryDirectory] table.dat]

# Check currents and logs

test balanced-good {currents that add up to zero pass} -body {
    bonsize::leakage::Balanced run.dat {2e-12 -1e-18 -2e-12 1e-18} 0 1.2 0
} -result {}

test balanced-leak {a picoampere left on the gate fails} -body {
    bonsize::leakage::Balanced run.dat {2e-12 1e-12 -2e-12 0} -0.1 1.2 0
} -returnCodes error -result {run.dat: terminal currents at gate -0.1, drain 1.2, source 0 add up to 1e-12 A, not zero}

# The limit is 2e-3 of the largest current plus 10 fA, 2.01 pA for 1 nA
test balanced-just-inside {a sum just inside the limit passes} -body {
    bonsize::leakage::Balanced run.dat {1e-9 2.0e-12 -1e-9 0} 0.5 1.2 0
} -result {}

test balanced-just-past {a sum just past the limit fails} -body {
    bonsize::leakage::Balanced run.dat {1e-9 2.02e-12 -1e-9 0} 0.5 1.2 0
} -returnCodes error -result {run.dat: terminal currents at gate 0.5, drain 1.2, source 0 add up to 2.02e-12 A, not zero}

test converged-clean {a log without a convergence failure passes} -body {
    bonsize::leakage::Converged [case leakage run_clean.txt]
} -result {}

test converged-gmin {a log with a failed gmin stepping fails} -body {
    bonsize::leakage::Converged [case leakage run_gmin.txt]
} -returnCodes error -match glob -result {*run_gmin.txt: ngspice did not converge (Warning: gmin stepping failed)}

test converged-no-log {a run without a log fails} -body {
    bonsize::leakage::Converged [case leakage run_none.log]
} -returnCodes error -match glob -result {*run_none.log: ngspice left no log}

# Write and read tables

test write-read {written rows read back as grids, gate by gate} -setup {
    set path [file join [temporaryDirectory] written tt_27_1.2.csv]
} -body {
    set rows {}
    foreach gate {0 -0.1} {
        foreach drain {1.2 0} {
            set id [expr {$drain * ($gate + 1) * 1e-12}]
            lappend rows [list n1 nmos {} 0.3 2.5 tt 27 1.2 $gate $drain 0 0 $id 0 [expr {-$id}] 0 1]
        }
    }
    bonsize::leakage::write $path $rows
    set table [bonsize::leakage::read $path]
    list [lindex [split [slurp $path] \n] 0] [file exists $path.part] [dict get $table vdd] \
        [dict get $table devices n1 levels 0.0 gates] [dict get $table devices n1 levels 0.0 d]
} -cleanup {
    file delete -force [file dirname $path]
} -result {device,type,params,w_um,l_um,corner,temp_C,vdd_V,vg_V,vd_V,vs_V,vb_V,id_A,ig_A,is_A,ib_A,legal 0 1.2 {-0.1 0.0} {0.0 1.08e-12 0.0 1.2e-12}}

test read-good {a table reads into each device's grid per source level} -body {
    set table [bonsize::leakage::read [case leakage good.csv]]
    set n1 [dict get $table devices n1]
    set p1 [dict get $table devices p1]
    list [dict get $table corner] [dict get $table temp] [lsort [dict keys [dict get $table devices]]] \
        [dict remove $n1 levels] [dict keys [dict get $n1 levels]] [dict get $n1 levels 0.0 drains] \
        [dict get $n1 levels 0.0 d] [dict get $p1 params] [dict keys [dict get $p1 levels]] [dict get $p1 levels 1.2 g]
} -result {tt 27 {n1 p1} {type nmos w 0.3 l 2.5 params {}} 0.0 {0.0 1.2} {0.0 2e-15 0.0 3e-13} nf=1 1.2 {-1e-18 0.0 0.0 0.0}}

test read-missing {a missing table fails} -body {
    bonsize::leakage::read [case leakage none.csv]
} -returnCodes error -match glob -result {*none.csv: no such leakage table (run 'bonsize characterise')}

test read-garbled {a line without its last field fails} -body {
    bonsize::leakage::read [case leakage garbled.csv]
} -returnCodes error -match glob -result {*garbled.csv: line 3 has 16 fields, expected 17}

test read-nan {a NaN current fails} -body {
    bonsize::leakage::read [case leakage nan.csv]
} -returnCodes error -match glob -result {*nan.csv: line 4 *not a number*}

test read-inf {an infinite current fails} -body {
    bonsize::leakage::read [case leakage inf.csv]
} -returnCodes error -match glob -result {*inf.csv: line 4 *not a number*}

test read-word {a word for a drain voltage fails} -body {
    bonsize::leakage::read [case leakage word.csv]
} -returnCodes error -match glob -result {*word.csv: line 6 *not a number*}

test read-no-column {a table without a gate current column fails} -body {
    bonsize::leakage::read [case leakage no_ig.csv]
} -returnCodes error -match glob -result {*no_ig.csv: the table has no column ig_A}

test read-ragged {a grid with a point missing fails} -body {
    bonsize::leakage::read [case leakage ragged.csv]
} -returnCodes error -match glob -result {*ragged.csv: device n1 at source 0.0 has 3 points, not a full grid of 2 gates by 2 drains}

test read-repeat {a repeated point fails} -body {
    bonsize::leakage::read [case leakage repeat.csv]
} -returnCodes error -match glob -result {*repeat.csv: line 4 repeats device n1 at gate -0.1, drain 0.0, source 0.0}

test read-mixed {a line at another corner fails} -body {
    bonsize::leakage::read [case leakage mixed.csv]
} -returnCodes error -match glob -result {*mixed.csv: line 5 is at ss 27 1.2, the table at tt 27 1.2}

test read-empty {a table without points fails} -body {
    bonsize::leakage::read [case leakage empty.csv]
} -returnCodes error -match glob -result {*empty.csv: the table holds no points}

test read-one-drain {a device with a single drain point fails} -body {
    bonsize::leakage::read [case leakage one_drain.csv]
} -returnCodes error -match glob -result {*one_drain.csv: device p1 at source 1.2 needs at least two gate and two drain points}

# Characterise
#
# A stand-in for ngspice reads each deck and writes balanced currents, so the
# runs need the kit's set-up but not ngspice. The 0.2 V supply keeps the grid
# small.

test characterise-stand-in {a run through the stand-in writes a table that reads back} -setup {
    set folder [file join [temporaryDirectory] characterised]
    set saved $bonsize::ngspice::program
    set bonsize::ngspice::program [case leakage ngspice_stand_in]
} -body {
    puts "leakage.test: characterising two devices with the stand-in"
    set paths [bonsize::leakage::characterise {{tt 27 0.2}} [list $nmos $pmos] $folder -workers 2]
    set table [bonsize::leakage::read [lindex $paths 0]]
    set n [dict get $table devices nmos_0.3_2.5]
    set expected [expr {1e-13 * exp(0.1 / 0.1) * 0.14}]
    set illegal {}
    foreach line [lrange [split [slurp [lindex $paths 0]] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields end] eq "0"} {
            dict set illegal [lindex $fields 8] 1
        }
    }
    list [file tail [lindex $paths 0]] [lsort [dict keys [dict get $table devices]]] [dict keys [dict get $n levels]] \
        [llength [dict get $n levels 0.0 gates]] [llength [dict get $n levels 0.05 drains]] \
        [dict keys [dict get $table devices pmos_0.15_0.13 levels]] \
        [expr {abs([bonsize::balance::current $table nmos_0.3_2.5 d 0.1 0.14 0] / $expected - 1) < 1e-6}] \
        [bonsize::balance::current $table nmos_0.3_2.5 g 0 0 0] [bonsize::balance::current $table nmos_0.3_2.5 g 0 0.02 0] \
        [lsort -real [dict keys $illegal]]
} -cleanup {
    set bonsize::ngspice::program $saved
    file delete -force $folder
} -result {tt_27_0.2.csv {nmos_0.3_2.5 pmos_0.15_0.13} {0.0 0.01 0.02 0.05 0.1 0.2} 41 24 0.2 1 0.0 1e-16 {-0.6 -0.58 -0.56 -0.54 -0.52 -0.5 -0.48 -0.46 -0.44 -0.42 -0.4 -0.38 -0.36 -0.34}}

# A repeated condition must be refused like a repeated device, or
# characterised once
test characterise-twice {a condition given twice fails or gives a table that reads} -setup {
    set folder [file join [temporaryDirectory] twice]
    set saved $bonsize::ngspice::program
    set bonsize::ngspice::program [case leakage ngspice_stand_in]
} -body {
    if {[catch {bonsize::leakage::characterise {{tt 27 0.2} {tt 27 0.2}} [list $nmos] $folder -workers 2} message]} {
        set outcome [expr {[string match *twice* $message] ? "refused" : $message}]
    } elseif {[catch {bonsize::leakage::read [lindex $message 0]} message]} {
        set outcome $message
    } else {
        set outcome read
    }
    expr {$outcome in {refused read} ? "ok" : $outcome}
} -cleanup {
    set bonsize::ngspice::program $saved
    file delete -force $folder
} -result ok

test characterise-nokit {a kit that is not installed fails} -body {
    bonsize::leakage::characterise {{tt 27 1.2}} [list $nmos] [file join [temporaryDirectory] nokit] -kit nokit
} -cleanup {
    set bonsize::ngspice::kit ihp-sg13g2
} -returnCodes error -result "kit nokit has no ngspice set-up under $env(PDK_ROOT)"

test characterise-nokit-kept {a refused kit leaves the package on the kit it had} -body {
    catch {bonsize::leakage::characterise {{tt 27 1.2}} [list $nmos] [file join [temporaryDirectory] nokit] -kit nokit}
    list $bonsize::ngspice::kit [bonsize::ngspice::header tt 27]
} -cleanup {
    set bonsize::ngspice::kit ihp-sg13g2
} -result [list ihp-sg13g2 ".lib cornerMOSlv.lib mos_tt\n.temp 27\n.options savecurrents=0"]

test characterise-corner {a corner that cornerMOSlv.lib lacks fails} -body {
    bonsize::leakage::characterise {{xx 27 1.2}} [list $nmos] [file join [temporaryDirectory] xx]
} -returnCodes error -result {cornerMOSlv.lib of ihp-sg13g2 has no corner 'xx'}

test characterise-failed-run {an ngspice run that exits with an error fails, naming the run and its log} -setup {
    set folder [file join [temporaryDirectory] failed]
    set saved $bonsize::ngspice::program
    set bonsize::ngspice::program false
} -body {
    set failed [catch {bonsize::leakage::characterise {{tt 27 1.2}} [list $nmos] $folder} message]
    list $failed $message [file exists [bonsize::leakage::path $folder tt 27 1.2]]
} -cleanup {
    set bonsize::ngspice::program $saved
    file delete -force $folder
} -match glob -result {1 {leakage: nmos run at tt, 27 C, 1.2 V failed: * (see */failed/runs/tt_27_1.2_nmos/run.log)} 0}

test characterise-failed-stale {a failed run leaves no table from an earlier run behind} -setup {
    set folder [file join [temporaryDirectory] stale]
    file mkdir $folder
    file copy [case leakage good.csv] [bonsize::leakage::path $folder tt 27 1.2]
    set saved $bonsize::ngspice::program
    set bonsize::ngspice::program false
} -body {
    set failed [catch {bonsize::leakage::characterise {{tt 27 1.2}} [list $nmos] $folder}]
    list $failed [file exists [bonsize::leakage::path $folder tt 27 1.2]]
} -cleanup {
    set bonsize::ngspice::program $saved
    file delete -force $folder
} -result {1 0}

test characterise-no-convergence {a run whose log shows a failed gmin stepping fails} -setup {
    set folder [file join [temporaryDirectory] unconverged]
    set saved $bonsize::ngspice::program
    set bonsize::ngspice::program [case leakage ngspice_no_convergence]
} -body {
    bonsize::leakage::characterise {{tt 27 1.2}} [list $nmos] $folder
} -cleanup {
    set bonsize::ngspice::program $saved
    file delete -force $folder
} -returnCodes error -match glob -result {*/unconverged/runs/tt_27_1.2_nmos/run.log: ngspice did not converge (Warning: gmin stepping failed)}

# Run characterise in a child tclsh under a time limit, so that a pool left
# waiting without workers fails the test instead of hanging the suite
test characterise-workers {no workers fails with a message about the workers} -setup {
    set folder [file join [temporaryDirectory] idle]
    set script [scratch idle.tcl [list \
        [list lappend auto_path [file join $root bonsize]] {package require bonsize} \
        [list set bonsize::ngspice::program [case leakage ngspice_stand_in]] \
        [list bonsize::leakage::characterise {{tt 27 0.2}} [list $nmos] $folder -workers 0]]]
} -body {
    set status 0
    if {[catch {exec timeout 1 [info nameofexecutable] $script 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lindex [split $output \n] 0]
} -cleanup {
    file delete -force $folder $script
} -match glob -result {1 *workers*}

test cli-characterise-nokit {the command line refuses a kit that is not installed and writes nothing} -setup {
    set folder [file join [temporaryDirectory] cli_nokit]
    set env(BONSIZE_SIZES) [case sizes_good.tcl]
} -body {
    list {*}[bonsize characterise --kit nokit --corner tt --temp 27 --vdd 1.2 --tables $folder] [file exists $folder]
} -cleanup {
    unset env(BONSIZE_SIZES)
} -result [list 1 "kit nokit has no ngspice set-up under $env(PDK_ROOT)" 0]

test cli-characterise-corner {the command line refuses a corner that the kit does not have} -body {
    bonsize characterise --device nmos:0.3:2.5 --corner xx --temp 27 --vdd 1.2 --tables [file join [temporaryDirectory] cli_xx]
} -result {1 {bonsize: corner 'xx' is not a section of cornerMOSlv.lib of ihp-sg13g2 (tt, ss, ff, sf, fs)}}

finish
