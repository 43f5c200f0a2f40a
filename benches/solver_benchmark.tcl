#!/usr/bin/env tclsh
# Solver against ngspice operating points, timed

# Both sides work on one core: the solver reads the tables and solves the
# chosen cell at the 45 conditions, then ngspice runs the same 45 operating
# points on the schematic one after another. The study (Solver speed) gives
# the command and its figures.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh benches/solver_benchmark.tcl \[TABLES\]"
    exit 1
}
set tables [expr {[llength $argv] == 1 ? [lindex $argv 0] : [file join $bonsize::home build leakage]}]
set sizes [bonsize::params::read [bonsize::params::path]]
set vneg [dict get $sizes vneg]
lassign [bonsize::leakage::devices $sizes] access latch
set cell [bonsize::balance::cell [dict get $access name] [dict get $latch name]]
set conditions [bonsize::leakage::conditions]

# Fill the schematic once, with the devices as drawn, since make leakage tables them so
set schematic [bonsize::simulate::Netlist $sizes {} $bonsize::search::drawn]

# Load the tables
puts "benchmark: loading [llength $conditions] tables from $tables"
set start [clock microseconds]
foreach condition $conditions {
    set table($condition) [bonsize::leakage::read [bonsize::leakage::path $tables {*}$condition]]
}
set loading [expr {([clock microseconds] - $start) * 1e-6}]

# Solve every condition
puts "benchmark: solving [llength $conditions] conditions"
set start [clock microseconds]
foreach condition $conditions {
    set solved($condition) [bonsize::balance::solve $table($condition) $cell -vneg $vneg]
}
set solving [expr {([clock microseconds] - $start) * 1e-6}]

# Run the same operating points in ngspice, one at a time
puts "benchmark: running [llength $conditions] ngspice operating points"
set folder [file join $bonsize::home build benchmark]
set start [clock microseconds]
foreach condition $conditions {
    lassign $condition corner temp vdd
    set deck [join [list "* bitcell4t hold operating point" [bonsize::ngspice::header $corner $temp] \
        ".options num_threads=1" $schematic "xa 0 0 wl vdda 0 bitcell4t" "vdda vdda 0 $vdd" "vwl wl 0 $vneg" \
        ".nodeset v(xa.q)=0 v(xa.qb)=$vdd" ".control" "op" "let stored0 = v(xa.q)" "print stored0" ".endc" ".end"] \n]
    set op($condition) [dict get [bonsize::ngspice::run $deck [file join $folder [join $condition _]]] stored0]
}
set simulating [expr {([clock microseconds] - $start) * 1e-6}]

# Compare the answers and the times
set worst 0.0
set place ""
foreach condition $conditions {
    if {[dict get $solved($condition) state] ne "held"} {
        puts "benchmark: [join $condition { }]: the solver loses the state, ngspice holds it at $op($condition) V"
        continue
    }
    set apart [expr {1e3 * abs([dict get $solved($condition) stored0_v] - $op($condition))}]
    if {$apart > $worst} {
        set worst $apart
        set place [join $condition { }]
    }
}
puts [format "benchmark: largest stored-0 difference %.2f mV at %s" $worst $place]
puts [format "benchmark: tables loaded in %.2f s, solved in %.2f s (%.1f ms a condition)" \
    $loading $solving [expr {1e3 * $solving / [llength $conditions]}]]
puts [format "benchmark: ngspice operating points in %.2f s (%.1f ms a condition)" \
    $simulating [expr {1e3 * $simulating / [llength $conditions]}]]
puts [format "benchmark: ngspice over solver %.1f, over solver with loading %.1f" \
    [expr {$simulating / $solving}] [expr {$simulating / ($solving + $loading)}]]
