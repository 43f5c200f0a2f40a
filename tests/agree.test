# Extracted cell and comparison tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read a case netlist
proc netlist {name} {
    set handle [open [case agree $name.spice] r]
    set text [read $handle]
    close $handle
    return $text
}

# Give one role's spec as a flat list
proc role {roles name} {
    set spec [dict get $roles $name]
    return [list [dict get $spec type] [dict get $spec w] [dict get $spec l] [dict get $spec params]]
}

set latchSpec {pmos 0.15 0.13 {ad=0.1005p as=55.5f pd=1.34u pre_layout=0 ps=0.74u}}
set accessSpec {nmos 0.3 2.5 {ad=0.102p as=0.102p pd=1.28u pre_layout=0 ps=1.28u}}

# Read the roles

test roles-extracted {the extracted cell gives both storage nodes and four roles} -body {
    set roles [bonsize::agree::roles [netlist extracted]]
    list [dict get $roles nodes] [role $roles access0] [role $roles access1] [role $roles latch0] [role $roles latch1]
} -result [list {q qb} $accessSpec $accessSpec $latchSpec $latchSpec]

# X0 has vdda on its drain in the extracted cell, so its areas swap there and
# not in the flipped one, while X1 swaps the other way
test roles-flipped {a latch pMOS drawn the other way round keeps its storage-node area as ad} -body {
    set roles [bonsize::agree::roles [netlist flipped]]
    list [role $roles latch0] [role $roles latch1] \
        [expr {$roles eq [bonsize::agree::roles [netlist extracted]]}]
} -result [list $latchSpec $latchSpec 1]

test roles-access-flipped {an access nMOS with its drain on the bitline takes the storage-node area as ad} -body {
    set roles [bonsize::agree::roles [netlist access_flipped]]
    list [role $roles access0] [role $roles access1]
} -result [list {nmos 0.3 2.5 {ad=0.102p as=0.09p pd=1.28u pre_layout=0 ps=1.2u}} $accessSpec]

test roles-continued {continuation lines join and another subcircuit is left alone} -body {
    expr {[bonsize::agree::roles [netlist continued]] eq [bonsize::agree::roles [netlist extracted]]}
} -result 1

test roles-missing {a cell without its blb access device fails} -body {
    bonsize::agree::roles [netlist missing]
} -returnCodes error -result {bitcell4t: expected two access nmos on bl and blb and two latch pmos, found 3 devices}

test roles-ports {a subcircuit with other ports fails} -body {
    bonsize::agree::roles [netlist ports]
} -returnCodes error -result {bitcell4t: no subcircuit with the ports bl blb wl vdda vss}

test roles-no-cell {a netlist without the cell fails} -body {
    bonsize::agree::roles [netlist extracted] sram4t_16x16
} -returnCodes error -result {sram4t_16x16: no subcircuit with the ports bl blb wl vdda vss}

test roles-gate {a latch pMOS with its gate off the other storage node fails} -body {
    bonsize::agree::roles [netlist gate]
} -returnCodes error -result {bitcell4t: the latch pmos on qb does not have its gate on q}

test roles-no-bitline {an access nMOS that touches no bitline fails} -body {
    bonsize::agree::roles [netlist nobitline]
} -returnCodes error -result {bitcell4t: nmos X3 touches no bitline}

test roles-length {a device parameter without a value fails} -body {
    bonsize::agree::roles [netlist length]
} -returnCodes error -result {bitcell4t: device X2 has the parameter 'l='}

# Name the distinct devices

test devices-shared {equal roles share one table device} -body {
    lassign [bonsize::agree::devices [bonsize::agree::roles [netlist extracted]]] specs cell
    list [lmap spec $specs {dict get $spec name}] $cell [dict get [lindex $specs 1] params]
} -result [list {access0 latch0} {access0 access0 access1 access0 latch0 latch0 latch1 latch0} [lindex $latchSpec 3]]

test devices-distinct {an access device with other areas gets its own table device} -body {
    lassign [bonsize::agree::devices [bonsize::agree::roles [netlist access_flipped]]] specs cell
    list [lmap spec $specs {dict get $spec name}] $cell
} -result {{access0 access1 latch0} {access0 access0 access1 access1 latch0 latch0 latch1 latch0}}

# Write the operating-point deck

test deck-states {state a holds 0 V on the bl node and state b on the blb node} -body {
    set deck [bonsize::agree::deck "* models" cell.spice 1.2 -0.025 {q qb}]
    list [lsearch -inline [split $deck \n] .nodeset*] [lsearch -inline [split $deck \n] "vwl *"] \
        [lsearch -inline [split $deck \n] "let b1 *"]
} -result {{.nodeset v(xa.q)=0 v(xa.qb)=1.2 v(xb.q)=1.2 v(xb.qb)=0} {vwl wl 0 -0.025} {let b1 = v(xb.qb)}}

# Compare with the operating points
#
# In state b the blb node holds the 0, so its stored-0 voltage is b1.

# Give a held solver state
proc held {stored0 stored1} {
    return [dict create state held stored0_v $stored0 stored1_v $stored1 idda_a 1e-12]
}

# Give the comparison's figures rounded to the microvolt
proc compared {solved op} {
    set figures [bonsize::agree::compare $solved $op 1.2]
    return [dict map {name value} $figures {format %.3f $value}]
}

test compare-a-worse {state a apart more on stored 0, state b on stored 1} -body {
    compared [dict create a [held 0.105 1.1999] b [held 0.101 1.1998]] \
        {a0 0.102 a1 1.1995 b0 1.1990 b1 0.100 idda 1e-12 idda_zero 2e-12}
} -result {stored0_solver_v_a 0.105 stored0_op_v_a 0.102 stored0_solver_v_b 0.101 stored0_op_v_b 0.100 stored0_apart_mv 3.000 stored1_apart_mv 0.800}

test compare-b-worse {state b apart more on stored 0, state a on stored 1} -body {
    compared [dict create a [held 0.101 1.1998] b [held 0.105 1.1999]] \
        {a0 0.100 a1 1.1990 b0 1.1995 b1 0.102 idda 1e-12 idda_zero 2e-12}
} -result {stored0_solver_v_a 0.101 stored0_op_v_a 0.100 stored0_solver_v_b 0.105 stored0_op_v_b 0.102 stored0_apart_mv 3.000 stored1_apart_mv 0.800}

test compare-lost-both {a state lost by both is left out of the comparison} -body {
    compared [dict create a [held 0.101 1.1998] b {state lost collapse_v 0.4}] \
        {a0 0.100 a1 1.1990 b0 0.62 b1 0.60 idda 1e-12 idda_zero 2e-12}
} -result {stored0_solver_v_a 0.101 stored0_op_v_a 0.100 stored0_apart_mv 1.000 stored1_apart_mv 0.800}

test compare-solver-lost {a state that only the solver loses fails} -body {
    bonsize::agree::compare [dict create a [held 0.101 1.1998] b {state lost collapse_v 0.4}] \
        {a0 0.100 a1 1.1990 b0 1.1995 b1 0.102} 1.2
} -returnCodes error -result {state b: the solver loses the state, ngspice holds it at 0.1020 V}

test compare-spice-lost {a state that only ngspice loses fails} -body {
    bonsize::agree::compare [dict create a [held 0.101 1.1998] b [held 0.105 1.1999]] \
        {a0 0.62 a1 0.60 b0 1.1995 b1 0.102} 1.2
} -returnCodes error -result {state a: the solver holds the state at 0.1010 V, ngspice lost it}

test compare-all-lost {two states lost by both fail} -body {
    bonsize::agree::compare [dict create a {state lost collapse_v 0.4} b {state lost collapse_v 0.4}] \
        {a0 0.62 a1 0.60 b0 0.60 b1 0.62} 1.2
} -returnCodes error -result {ngspice lost both states and the solver agrees, so there is nothing to compare}

# Run as a signoff bench

test run-outside-signoff {agree outside a signoff run fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
} -body {
    bonsize::agree::run
} -cleanup {
    array set env $saved
} -returnCodes error -result {agree: SIGNOFF_HEADER is not set; run it as a signoff bench}

finish
