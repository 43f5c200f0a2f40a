#!/usr/bin/env tclsh
# Hand sweep of bitcell4t sizes

# Run from the repository root:
#   tclsh benches/hand_sweep.tcl OUT.csv BENCH[,BENCH] NAME:VNEG:AW:AL:LW:LL[:EDGE] ...
# Each candidate runs in its own copy under build/sweep/, on the schematic, at every
# corner and condition that signoff gives the cell rows. EDGE replaces the benches'
# word-line edge in ns. The pseudo-bench 'standby' estimates the cell's standby ratio
# at TT and 27 C from the vdda current at vneg and at 0 V.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/hand_sweep.tcl OUT.csv BENCH\[,BENCH\] NAME:VNEG:AW:AL:LW:LL\[:EDGE\] ..."
    exit 1
}
set candidates [lassign $argv out benches]
set root [pwd]
set rows {}

# Give the cell's vdda current in standby at one supply
proc standbyDeck {sizes vdd level} {
    set cell [bonsize::params::fill [exec cat cells/bitcell4t.spice] $sizes]
    return [join [list "* bitcell4t standby current" \
        [bonsize::ngspice::header tt 27] $cell \
        "xa 0 0 wl vdda 0 bitcell4t" \
        "vdda vdda 0 $vdd" \
        "vwl wl 0 $level" \
        ".nodeset v(xa.q)=0 v(xa.qb)=$vdd" \
        ".control" "op" "let idd = -i(vdda)" "print idd" ".endc" ".end"] \n]
}

foreach candidate $candidates {
    set fields [split $candidate :]
    if {[llength $fields] ni {6 7}} {
        puts stderr "hand sweep: '$candidate' is not NAME:VNEG:AW:AL:LW:LL\[:EDGE\]"
        exit 1
    }
    lassign $fields name vneg access_w access_l latch_w latch_l edge
    set sizes [dict create vneg $vneg access_w $access_w access_l $access_l latch_w $latch_w latch_l $latch_l]
    set label [list $name $vneg $access_w $access_l $latch_w $latch_l [expr {$edge eq "" ? 0.4 : $edge}]]

    # Copy the sources and write the candidate's sizes and edge
    set copy [file join $root build sweep $name]
    file mkdir $copy
    exec rsync -a --delete --exclude build --exclude .git $root/ $copy/
    bonsize::params::write [file join $copy design sizes.tcl] $sizes [list "hand sweep candidate $name"]
    if {$edge ne ""} {
        foreach deck [glob [file join $copy benches *.sp]] {
            exec sed -i "s/^\\.param wl_edge = .*/.param wl_edge = ${edge}n/" $deck
        }
    }
    exec make -C $copy netlists benches >/dev/null

    foreach bench [split $benches ,] {
        puts "hand sweep: $name $bench"

        # Estimate the standby ratio from the cell alone
        if {$bench eq "standby"} {
            set jobs {}
            foreach vdd {1.08 1.2 1.32} {
                foreach level [list $vneg 0] {
                    lappend jobs [file join $copy build standby $vdd $level] [standbyDeck $sizes $vdd $level]
                }
            }
            set results [bonsize::ngspice::pool $jobs 6]
            foreach vdd {1.08 1.2 1.32} {
                set low [lindex [dict get $results [file join $copy build standby $vdd $vneg]] 1]
                set zero [lindex [dict get $results [file join $copy build standby $vdd 0]] 1]
                set ratio [expr {[dict get $low idd] / [dict get $zero idd]}]
                lappend rows [concat $label [list standby tt 27 $vdd "ratio=[format %.4f $ratio] idd_a=[dict get $low idd]"]]
            }
            continue
        }

        # Run a bench on the schematic and gather its figures
        catch {exec sh -c "cd $copy && signoff sim signoff/sram4t.toml $bench --schematic 2>&1"} output
        foreach line [split $output \n] {
            if {![regexp "^$bench (\\S+) temp=(\\S+) vdd=(\\S+): (.*)\$" $line -> corner temp vdd rest]} {
                continue
            }
            set figures {}
            foreach pair [split $rest ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                    lappend figures "$key=$value"
                }
            }
            if {[llength $figures] == 0} {
                set figures [list "error=[string map {, ;} [string range $rest 0 80]]"]
            }
            lappend rows [concat $label [list $bench $corner $temp $vdd [join $figures " "]]]
        }
    }
}

# Write one line per run
set handle [open $out w]
puts $handle "candidate,vneg,access_w,access_l,latch_w,latch_l,wl_edge_ns,bench,corner,temp,vdd,figures"
foreach row $rows {
    puts $handle [join $row ,]
}
close $handle
puts "hand sweep: [llength $rows] runs written to $out"

# Print each candidate's worst figure of each row
set worst {}
foreach row $rows {
    lassign $row name vneg access_w access_l latch_w latch_l edge bench corner temp vdd figures
    foreach pair $figures {
        lassign [split $pair =] key value
        set senses {stored0_v max read_mv min w0_ns max w1_ns max kept_v min ratio max error max}
        if {![dict exists $senses $key]} {
            continue
        }
        set sense [dict get $senses $key]
        if {$key eq "error"} {
            dict set worst $name $key [list $value "$corner $temp C $vdd V"]
            continue
        }
        set place "$corner $temp C $vdd V"
        if {![dict exists $worst $name $key]
                || ($sense eq "max" && $value > [lindex [dict get $worst $name $key] 0])
                || ($sense eq "min" && $value < [lindex [dict get $worst $name $key] 0])} {
            dict set worst $name $key [list $value $place]
        }
    }
}
dict for {name found} $worst {
    dict for {key pair} $found {
        puts [format "hand sweep: %-8s %-10s %-12s at %s" $name $key [lindex $pair 0] [lindex $pair 1]]
    }
}
