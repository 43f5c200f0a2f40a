#!/usr/bin/env tclsh
# Hand sweep of bitcell4t sizes

# Each candidate is a name, then vneg access_w access_l latch_w latch_l.
# Run from the repository root:
#   tclsh benches/hand_sweep.tcl OUT.csv BENCH[,BENCH] NAME:VNEG:AW:AL:LW:LL ...
# Every candidate runs in its own copy under build/sweep/, on the schematic, at
# every corner and condition that signoff gives the cell rows.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] bonsize]
package require bonsize

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh benches/hand_sweep.tcl OUT.csv BENCH\[,BENCH\] NAME:VNEG:AW:AL:LW:LL ..."
    exit 1
}
set candidates [lassign $argv out benches]
set root [pwd]
set rows {}

foreach candidate $candidates {
    set fields [split $candidate :]
    if {[llength $fields] != 6} {
        puts stderr "hand sweep: '$candidate' is not NAME:VNEG:AW:AL:LW:LL"
        exit 1
    }
    lassign $fields name vneg access_w access_l latch_w latch_l
    set sizes [dict create vneg $vneg access_w $access_w access_l $access_l latch_w $latch_w latch_l $latch_l]

    # Copy the sources and write the candidate's sizes
    set copy [file join $root build sweep $name]
    file mkdir $copy
    exec rsync -a --delete --exclude build --exclude .git $root/ $copy/
    bonsize::params::write [file join $copy design sizes.tcl] $sizes [list "hand sweep candidate $name"]
    exec make -C $copy netlists benches >@ stdout 2>@ stderr

    # Run each bench on the schematic and gather its figures
    foreach bench [split $benches ,] {
        puts "hand sweep: $name $bench"
        set failed [catch {exec sh -c "cd $copy && signoff sim signoff/sram4t.toml $bench --schematic 2>&1"} output]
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
            lappend rows [list $name $vneg $access_w $access_l $latch_w $latch_l $bench $corner $temp $vdd [join $figures " "]]
        }
    }
}

# Write one line per run
set handle [open $out w]
puts $handle "candidate,vneg,access_w,access_l,latch_w,latch_l,bench,corner,temp,vdd,figures"
foreach row $rows {
    puts $handle [join $row ,]
}
close $handle
puts "hand sweep: [llength $rows] runs written to $out"
