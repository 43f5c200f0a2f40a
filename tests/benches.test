# Cell benches in ngspice

source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizes [bonsize::params::read [file join $root design sizes.tcl]]
set supply 1.2
set benches {snm read_current disturb write}
set folders {}

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Build a bench deck on the schematic at TT, 27 C and 1.2 V, as signoff does
proc deck {bench} {
    set cell [bonsize::params::fill [slurp [file join $::root cells bitcell4t.spice]] $::sizes]
    set text [bonsize::params::fill [slurp [file join $::root benches $bench.sp]] $::sizes vdd]
    set lines [split $text \n]
    return [join [list [lindex $lines 0] [bonsize::ngspice::header tt 27] ".param vdd=$::supply" $cell \
        {*}[lrange $lines 1 end]] \n]
}

# Add netlist lines before the control block, and control lines at its end
proc extend {deck {netlist {}} {control {}}} {
    set at [string first "\n.control\n" $deck]
    set deck [string replace $deck $at $at "\n[join $netlist \n]\n"]
    set at [string last "\n.endc\n" $deck]
    return [string replace $deck $at $at "\n[join $control \n]\n"]
}

# Run a deck in its own folder and report the time it took
proc simulate {name deck} {
    set folder [file join [temporaryDirectory] $name]
    lappend ::folders $folder
    set start [clock milliseconds]
    set figures [bonsize::ngspice::run $deck $folder]
    puts [format "benches: ran %s at TT, 27 C, %.2f V in %.1f s" $name $::supply \
        [expr {([clock milliseconds] - $start) / 1e3}]]
    return [list $folder $figures]
}

# Run each plain bench once, on first use
proc plain {bench} {
    variable Plain
    if {![info exists Plain($bench)]} {
        set Plain($bench) [simulate $bench [deck $bench]]
    }
    return $Plain($bench)
}

# Give one figure of a plain run, failing where the bench did not print it
proc figure {bench name} {
    set figures [lindex [plain $bench] 1]
    if {![dict exists $figures $name]} {
        error "$bench printed no $name"
    }
    return [dict get $figures $name]
}

# Give the drain, gate and source of every device of a subcircuit, named in an instance
proc terminals {cellText cell instance nets} {
    set inside 0
    set found {}
    foreach line [split $cellText \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {[lindex $words 1] eq $cell} {
                    set inside 1
                    set ports [lrange $words 2 end]
                }
            }
            .ends {
                set inside 0
            }
            x* {
                if {!$inside} {
                    continue
                }
                set device {}
                foreach net [lrange $words 1 3] {
                    set port [lsearch -exact $ports $net]
                    if {$port >= 0} {
                        lappend device [lindex $nets $port]
                    } else {
                        lappend device $instance.$net
                    }
                }
                lappend found $device
            }
        }
    }
    return $found
}

# Give the nodes and the devices' terminals of the named bitcell4t instances of a deck
proc checked {deck instances} {
    set devices {}
    foreach instance $instances {
        if {![regexp -line "^$instance\\s+(.*)\\s+bitcell4t\\s*\$" $deck -> nets]} {
            error "no instance $instance of bitcell4t"
        }
        lappend devices {*}[terminals [slurp [file join $::root cells bitcell4t.spice]] bitcell4t $instance $nets]
    }
    set nodes [lsort -unique [lsearch -all -inline -not -exact [concat {*}$devices] 0]]
    return [list $nodes $devices]
}

# Work out the largest terminal-to-terminal voltage from written waveforms
proc waveformMaximum {path nodes devices} {
    set worst 0.0
    set rows 0
    foreach line [split [slurp $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $nodes] + 1} {
            error "$path: expected [expr {[llength $nodes] + 1}] columns, found [llength $fields]"
        }
        set volts(0) 0.0
        foreach node $nodes value [lrange $fields 1 end] {
            set volts($node) $value
        }
        foreach device $devices {
            lassign $device drain gate source
            set worst [expr {max($worst, abs($volts($gate) - $volts($source)),
                abs($volts($gate) - $volts($drain)), abs($volts($drain) - $volts($source)))}]
        }
        incr rows
    }
    if {$rows < 100} {
        error "$path: only $rows samples"
    }
    return $worst
}

# Run a copy of a bench that writes the checked cells' terminals, and work out device_v in Tcl
#
# A source line may be swapped for another, so that a chosen terminal pair sets the maximum.
proc crossCheck {bench instances {swap {}}} {
    set text [deck $bench]
    foreach {old new} $swap {
        if {[string first $old $text] < 0} {
            error "$bench has no line '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    lassign [checked $text $instances] nodes devices
    set vectors [lmap node $nodes {format v(%s) $node}]
    set copy [extend $text {} [list "set wr_singlescale" "wrdata terminals.dat $vectors"]]
    lassign [simulate ${bench}_terminals $copy] folder figures
    set worked [waveformMaximum [file join $folder terminals.dat] $nodes $devices]
    puts [format "benches: %s device_v %.6f V from the deck, %.6f V from %d devices' waveforms" \
        $bench [dict get $figures device_v] $worked [llength $devices]]
    return [list [dict get $figures device_v] $worked [llength $devices]]
}

# Force a write cell's storage nodes through switches after the write, to set the figures
#
# xw0.q is held at check0 from 4 ns after the word line is down, which spans the
# state check at 5 ns, and is then taken to late0. xw1.qb is taken to late1 after
# the check. Each forced node then sits vdd + |late| below vdda.
proc forcedWrite {name check0 late0 late1} {
    set lines [list \
        ".model forcer sw vt=0.5 vh=0.1 ron=1m roff=1e15" \
        "sforce0 xw0.q force0 shut0 0 forcer" \
        "sforce1 xw1.qb force1 shut1 0 forcer" \
        "vshut0 shut0 0 pwl(0 0 'down + 4n' 0 'down + 4.01n' 1)" \
        "vshut1 shut1 0 pwl(0 0 'down + 5.1n' 0 'down + 5.11n' 1)" \
        "vforce0 force0 0 pwl(0 $check0 'down + 5.1n' $check0 'down + 5.2n' $late0)" \
        "vforce1 force1 0 $late1"]
    return [simulate $name [extend [deck write] $lines]]
}

# Decks take only the supply and keys of the parameter file, and no sizes of the cell

test benches-placeholders {the decks use only vdd and parameter-file keys, and no cell size} -body {
    set wrong {}
    foreach bench $benches {
        set text [slurp [file join $root benches $bench.sp]]
        foreach {whole name} [regexp -all -inline {\{([A-Za-z_][A-Za-z0-9_]*)\}} $text] {
            if {$name ne "vdd" && ![dict exists $bonsize::params::keys $name]
                    || $name in {access_w access_l latch_w latch_l}} {
                lappend wrong $bench:$name
            }
        }
    }
    lsort -unique $wrong
} -result {}

test benches-form {each deck says it is interim and runs on one thread} -body {
    lmap bench $benches {
        set text [slurp [file join $root benches $bench.sp]]
        list $bench [string match "*interim bench*" [lindex [split $text \n] 0]] \
            [regexp -line {^\.options num_threads=1$} $text]
    }
} -result {{snm 1 1} {read_current 1 1} {disturb 1 1} {write 1 1}}

test benches-missing-key {make's fill of the disturb bench fails on a parameter file without wl_fall} -body {
    exec env BONSIZE_SIZES=[case benches sizes_no_fall.tcl] [info nameofexecutable] [file join $root bin bonsize] \
        fill [file join $root benches disturb.sp] [file join [temporaryDirectory] disturb.sp] vdd
} -returnCodes error -match glob -result {*sizes_no_fall.tcl: missing key wl_fall*}

test benches-unfilled-key {the disturb bench needs read_edge from the parameter file} -body {
    bonsize::params::fill [slurp [file join $root benches disturb.sp]] [dict remove $sizes read_edge] vdd
} -returnCodes error -result {placeholder {read_edge} has no value in the parameter file}

# Read margin with the word line at the top of the read rail's tolerance

test benches-snm {the read bench holds the word line at vread plus its tolerance and gives a margin from its sweeps} -body {
    set folder [lindex [plain snm] 0]
    set level [figure snm read_level_v]
    set margins [bonsize::margins::snm $folder]
    puts [format "benches: snm read_level_v %.4f V, read_mv %.1f" $level [dict get $margins read_mv]]
    list [expr {abs($level - [dict get $sizes vread] - [dict get $sizes vread_tolerance]) < 1e-6}] \
        [expr {[dict get $margins read_mv] > 0}] [dict get $margins views_agree]
} -result {1 1 1}

# Read disturb with the word line raised to the read rail

test benches-disturb-kept {a read at TT keeps every node on its own side and kicks the stored-0 nodes below vdd} -body {
    list [expr {[figure disturb kept_v] > 0.1}] \
        [expr {[figure disturb peak0_v] > 0 && [figure disturb peak0_v] < $supply}] \
        [expr {[figure disturb standby0_v] >= 0 && [figure disturb standby0_v] < 0.3}]
} -result {1 1 1}

test benches-disturb-level {the word line rises to the level of the read bench and no higher} -body {
    set level [figure disturb read_level_v]
    set high [figure disturb wl_high_v]
    puts [format "benches: disturb read_level_v %.4f V, wl_high_v %.4f V" $level $high]
    list [expr {abs($level - [figure snm read_level_v]) < 1e-6}] [expr {abs($high - $level) < 1e-3}]
} -result {1 1}

test benches-disturb-edges {the word-line edges lie near read_edge and wl_fall at TT} -body {
    set rise [figure disturb wl_rise_ns]
    set fall [figure disturb wl_fall_ns]
    puts [format "benches: disturb wl_rise_ns %.3f (read_edge %s), wl_fall_ns %.3f (wl_fall %s)" \
        $rise [dict get $sizes read_edge] $fall [dict get $sizes wl_fall]]
    list [expr {abs($rise / [dict get $sizes read_edge] - 1) < 0.3}] \
        [expr {abs($fall / [dict get $sizes wl_fall] - 1) < 0.3}]
} -result {1 1}

test benches-disturb-device {disturb's device_v spans at least a load's vdda to its stored-0 node} -body {
    set device [figure disturb device_v]
    list [expr {$device > $supply - 0.05}] [expr {$device < 2 * $supply}]
} -result {1 1}

test benches-disturb-cross {disturb's device_v agrees with the terminals' waveforms} -body {
    lassign [crossCheck disturb {xa xb xc xd}] deck worked count
    list $count [expr {abs($deck - $worked) < 5e-6}]
} -result {16 1}

# Work out the closest approach of each checked cell's nodes from written waveforms
proc closestFromWaves {path from} {
    set pairs {xa {qb q} xb {q qb} xc {qb q} xd {q qb}}
    set least {}
    set rows 0
    foreach line [split [slurp $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 9} {
            error "$path: expected 9 columns, found [llength $fields]"
        }
        set rest [lassign $fields time]
        incr rows
        if {$time <= $from} {
            continue
        }
        foreach {cell nodes} $pairs {a b} $rest {
            set apart [expr {[lindex $nodes 0] eq "qb" ? $b - $a : $a - $b}]
            if {![dict exists $least $cell] || $apart < [dict get $least $cell]} {
                dict set least $cell $apart
            }
        }
    }
    if {$rows < 100} {
        error "$path: only $rows samples"
    }
    set order [lsort -real -stride 2 -index 1 $least]
    return [lrange $order 0 1]
}

# Run disturb with one node drawn down by 3 uA during the pulse, and give the
# deck's closest approach beside the one worked out from the waveforms
proc closestCheck {name node} {
    set lines {}
    if {$node ne ""} {
        lappend lines "idrag $node 0 pwl(0 0 'start' 0 'start + 0.1n' 3u 'fall_start' 3u 'fall_start + 0.1n' 0)"
    }
    set vectors {v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(xc.q) v(xc.qb) v(xd.q) v(xd.qb)}
    set copy [extend [deck disturb] $lines [list "set wr_singlescale" "wrdata nodes.dat $vectors"]]
    lassign [simulate $name $copy] folder figures
    lassign [closestFromWaves [file join $folder nodes.dat] 1e-9] cell worked
    puts [format "benches: %s closest_v %.5f V from the deck, %.5f V at %s from the waveforms" \
        $name [dict get $figures closest_v] $worked $cell]
    return [list [dict get $figures closest_v] $worked $cell]
}

test benches-disturb-closest {closest_v agrees with the waveforms and follows the cell drawn closest, in both orders} -body {
    set found {}
    foreach {name node} {disturb_plain {} disturb_drag_a xa.qb disturb_drag_d xd.q} {
        lassign [closestCheck $name $node] deck worked cell
        lappend found [expr {abs($deck - $worked) < 1e-3}]
        if {$node ne ""} {
            lappend found $cell
        }
        set value($name) $deck
    }
    lappend found [expr {$value(disturb_drag_a) < $value(disturb_plain) - 0.01}] \
        [expr {$value(disturb_drag_d) < $value(disturb_plain) - 0.01}]
} -result {1 1 xa 1 xd 1 1}

# Read current at the low end of the read rail

# Give the read_current bench's figures from its post-processor, as signoff runs it
proc readCurrent {} {
    variable ReadCurrent
    if {![info exists ReadCurrent]} {
        set folder [lindex [plain read_current] 0]
        set ReadCurrent [bonsize::margins::current $folder]
    }
    return $ReadCurrent
}

test benches-read-current {the read current is taken at vread less its tolerance and 10 mV, and is positive} -body {
    set figures [readCurrent]
    puts [format "benches: read_current read_ua %.4f uA at %.4f V" [dict get $figures read_ua] [dict get $figures read_level_v]]
    list [expr {abs([dict get $figures read_level_v] - ([dict get $sizes vread] - [dict get $sizes vread_tolerance] - 0.010)) < 1e-6}] \
        [expr {[dict get $figures read_ua] > 0}]
} -result {1 1}

# Raise the disturb bench's word line to the read-current level, so that both read one bias
test benches-read-current-transient {the transient read_ua of disturb at the same level lies within 5% of the operating point} -body {
    set level [dict get [readCurrent] read_level_v]
    set lowered [dict replace $::sizes vread [expr {$level - [dict get $::sizes vread_tolerance]}]]
    set cell [bonsize::params::fill [slurp [file join $::root cells bitcell4t.spice]] $lowered]
    set text [bonsize::params::fill [slurp [file join $::root benches disturb.sp]] $lowered vdd]
    set lines [split $text \n]
    set deck [join [list [lindex $lines 0] [bonsize::ngspice::header tt 27] ".param vdd=$::supply" $cell \
        {*}[lrange $lines 1 end]] \n]
    lassign [simulate disturb_low $deck] folder figures
    set transient [dict get $figures read_ua]
    set steady [dict get [readCurrent] read_ua]
    puts [format "benches: disturb read_ua %.4f uA at %.4f V, operating point %.4f uA at %.4f V" $transient \
        [dict get $figures read_level_v] $steady $level]
    list [expr {abs([dict get $figures read_level_v] - $level) < 1e-6}] [expr {abs($transient - $steady) < 0.05 * $steady}]
} -result {1 1}

# Sweep the word line of one cell and read the current at the level from the sweep
test benches-read-current-sweep {a DC sweep of the word line gives the read current within 1% at the same level} -body {
    set level [dict get [readCurrent] read_level_v]
    set cell [bonsize::params::fill [slurp [file join $::root cells bitcell4t.spice]] $::sizes]
    set deck [join [list "* bitcell4t read current against the word line" [bonsize::ngspice::header tt 27] \
        ".param vdd=$::supply" $cell "xb blb blbb wl vdda 0 bitcell4t" "vdda vdda 0 $::supply" "vwl wl 0 0" \
        "vblb blb 0 20m" "vblbb blbb 0 20m" ".nodeset v(xb.q)=$::supply v(xb.qb)=0" ".options num_threads=1" \
        ".control" "dc vwl 0 0.6 5m" "wrdata sweep.dat i(vblb) v(xb.q) v(xb.qb)" ".endc" ".end"] \n]
    lassign [simulate read_sweep $deck] folder figures
    set points {}
    foreach row [bonsize::margins::sweep [file join $folder sweep.dat] 6] {
        lassign $row wl current - stored1 - stored0
        if {$stored1 > $::supply / 2 && $stored0 < $::supply / 2} {
            lappend points [list $wl [expr {1e6 * $current}]]
        }
    }
    set swept [bonsize::margins::Interpolate $points $level]
    set steady [dict get [readCurrent] read_ua]
    puts [format "benches: swept read current %.4f uA, operating point %.4f uA at %.4f V" $swept $steady $level]
    expr {abs($swept - $steady) < 0.01 * $steady}
} -result 1

# Writes with the budgeted edges

test benches-write {both writes cross within 1 ns and the written-0 node dips below ground} -body {
    puts [format "benches: write w0_ns %.3f, w1_ns %.3f, dip_v %.3f, device_v %.3f" [figure write w0_ns] \
        [figure write w1_ns] [figure write dip_v] [figure write device_v]]
    list [expr {[figure write w0_ns] > 0 && [figure write w0_ns] < 1}] \
        [expr {[figure write w1_ns] > 0 && [figure write w1_ns] < 1}] \
        [expr {[figure write dip_v] < 0 && [figure write dip_v] > -$supply}] \
        [expr {[figure write device_v] > $supply - 0.05 && [figure write device_v] < 2 * $supply}]
} -result {1 1 1 1}

# Drive one bitline to 2.5 V after the state check, so that a bitline pair sets the maximum
test benches-write-cross {write's device_v agrees with the terminals' waveforms, a bitline past the rails} -body {
    lassign [crossCheck write {xw0 xw1} {"vblb1 blb1 0 0" "vblb1 blb1 0 pwl(0 0 'down + 5.2n' 0 'down + 5.3n' 2.5)"}] \
        deck worked count
    list $count [expr {abs($deck - $worked) < 5e-6}] [expr {$deck > 2.5}]
} -result {8 1 1}

test benches-write-past {a written 0 forced 5 mV above vdd/2 at the check is not held} -body {
    set middle [expr {$supply / 2}]
    lassign [forcedWrite write_past [expr {$middle + 5e-3}] -0.8 -0.7] folder figures
    list [dict exists $figures w0_ns] [dict exists $figures w1_ns] \
        [string match "*written 0 is not held*" [slurp [file join $folder run.log]]] \
        [format %.3f [dict get $figures device_v]]
} -result {0 1 1 2.000}

test benches-write-inside {a written 0 forced 5 mV below vdd/2 at the check is held} -body {
    set middle [expr {$supply / 2}]
    lassign [forcedWrite write_inside [expr {$middle - 5e-3}] -0.7 -0.8] folder figures
    list [expr {abs([dict get $figures w0_ns] - [figure write w0_ns]) < 1e-3}] \
        [format %.3f [dict get $figures device_v]]
} -result {1 2.000}

# Remove the run folders
foreach folder $folders {
    file delete -force $folder
}
finish
