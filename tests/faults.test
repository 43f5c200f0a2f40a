# Planted fault tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set patch [file join $root tests faults double_access_width.patch]

# Copy the sources without build output
proc copyProject {name} {
    set copy [file join $::scratch $name]
    file mkdir $copy
    exec rsync -a --exclude build --exclude .git $::root/ $copy/
    return $copy
}

test fault-header {the double-width patch says it is a deliberate test bug} -body {
    set handle [open $patch r]
    set first [gets $handle]
    close $handle
    string match -nocase "*deliberate test bug*" $first
} -result 1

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

finish
