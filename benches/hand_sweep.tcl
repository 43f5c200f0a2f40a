#!/usr/bin/env tclsh
# Hand sweep of bitcell4t sizes

# Each candidate runs on the schematic in its own copy under build/sweep/, at every
# corner and condition of the cell rows. The study (Hand sweep) gives the commands.
# Keys a candidate does not give come from design/sizes.tcl.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/hand_sweep.tcl OUT.csv BENCH\[,BENCH\] NAME:VNEG:AW:AL:LW:LL\[:READ_EDGE_NS\] ..."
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
        puts stderr "hand sweep: '$candidate' is not NAME:VNEG:AW:AL:LW:LL\[:READ_EDGE_NS\]"
        exit 1
    }
    lassign $fields name vneg access_w access_l latch_w latch_l edge
    set sizes [dict merge [bonsize::params::read [bonsize::params::path]] \
        [dict create vneg $vneg access_w $access_w access_l $access_l latch_w $latch_w latch_l $latch_l]]
    if {$edge ne ""} {
        dict set sizes read_edge $edge
    }
    set label [list $name $vneg $access_w $access_l $latch_w $latch_l [dict get $sizes read_edge]]

    # Copy the sources and write the candidate's sizes and word-line edge in ns
    set copy [file join $root build sweep $name]
    file mkdir $copy
    exec rsync -a --delete --exclude build --exclude .git $root/ $copy/
    bonsize::params::write [file join $copy design sizes.tcl] $sizes [list "hand sweep candidate $name"]
    exec make -C $copy netlists benches >/dev/null

    foreach bench [split $benches ,] {
        puts "hand sweep: $name $bench"

        # Estimate the standby ratio at TT and 27 C from one cell's vdda current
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
                lappend rows [concat $label [list standby tt 27 $vdd [dict create ratio [format %.4f $ratio] idd_a [dict get $low idd]]]]
            }
            continue
        }

        # Run a bench on the schematic and gather its figures
        catch {exec sh -c "cd $copy && signoff sim signoff/sram4t.toml $bench --schematic 2>&1"} output
        set runs [bonsize::sweep::parse $output $bench]
        if {[llength $runs] == 0} {
            set runs [list [list all - - [dict create error "signoff sim printed no runs"]]]
        }
        foreach run $runs {
            lappend rows [concat $label [list $bench] $run]
        }
    }
}

# Write one line per run
set handle [open $out w]
puts $handle "candidate,vneg,access_w,access_l,latch_w,latch_l,wl_edge_ns,bench,corner,temp,vdd,figures"
foreach row $rows {
    set figures {}
    dict for {key value} [lindex $row end] {
        lappend figures "$key=[string map {, ;} $value]"
    }
    puts $handle [join [concat [lrange $row 0 end-1] [list [join $figures " "]]] ,]
}
close $handle
puts "hand sweep: [llength $rows] runs written to $out"

# Print each candidate's worst figure of each row
set entries {}
foreach row $rows {
    lassign $row name vneg access_w access_l latch_w latch_l edge bench corner temp vdd figures
    lappend entries [list $name $corner $temp $vdd $figures]
}
dict for {name found} [bonsize::sweep::worst $entries] {
    dict for {key pair} $found {
        puts [format "hand sweep: %-8s %-10s %-12s at %s" $name $key [lindex $pair 0] [lindex $pair 1]]
    }
}
