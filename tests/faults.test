# Planted fault tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set patch [file join $root tests faults double_access_width.patch]
set fastEdge [file join $root tests faults fast_read_edge.patch]

# Copy the sources without build output
proc copyProject {name} {
    set copy [file join $::scratch $name]
    file mkdir $copy
    exec rsync -a --exclude build --exclude .git $::root/ $copy/
    return $copy
}

test fault-header {every patch says in its first line that it is a deliberate test bug} -body {
    set found {}
    foreach path [lsort [glob [file join $root tests faults *.patch]]] {
        set handle [open $path r]
        set first [gets $handle]
        close $handle
        lappend found [file tail $path] [string match -nocase "*deliberate test bug*" $first]
    }
    set found
} -result {double_access_width.patch 1 fast_read_edge.patch 1}

test fault-double-width-builds {the patched copy still draws, fills and builds} -body {
    set copy [copyProject double_width]
    puts "faults: applying the double-width patch"
    exec patch -p1 -d $copy -i $patch
    set sizes [bonsize::params::read [file join $copy design sizes.tcl]]
    set original [bonsize::params::read [file join $root design sizes.tcl]]

    # Build the layout, netlist and benches of the copy
    puts "faults: building the patched copy"
    exec make -C $copy netlists layouts benches >@ stdout 2>@ stderr

    set handle [open [file join $copy build netlist bitcell4t.spice] r]
    set netlist [read $handle]
    close $handle
    list [expr {[dict get $sizes access_w] == 2 * [dict get $original access_w]}] \
        [string match "*w=[dict get $sizes access_w]u*" $netlist] \
        [expr {[file size [file join $copy build gds bitcell4t.gds]] > 0}]
} -cleanup {
    file delete -force $copy
} -result {1 1 1}

test fault-fast-edge-builds {the fast-edge copy builds and its read bench ramps the word line in 0.4 ns} -body {
    set copy [copyProject fast_edge]
    puts "faults: applying the fast-edge patch"
    exec patch -p1 -d $copy -i $fastEdge
    puts "faults: building the patched copy"
    exec make -C $copy netlists layouts benches >@ stdout 2>@ stderr
    set handle [open [file join $copy build benches disturb.sp] r]
    set deck [read $handle]
    close $handle
    list [dict get [bonsize::params::read [file join $copy design sizes.tcl]] read_edge] \
        [regexp {\.param rise = \{1\.25 \* 0\.4 \* 1n\}} $deck]
} -cleanup {
    file delete -force $copy
} -result {0.4 1}

finish
