# Solver against ngspice

namespace eval bonsize::agree {
    namespace export roles deck operating run
}

# Read the bitcell4t subcircuit of a netlist into the four device roles.
#
# Each role is a device spec whose drain is the storage node, so a device
# drawn the other way round has its drain and source areas swapped.
proc bonsize::agree::roles {text {cell bitcell4t}} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match x* $first]} {
            lappend devices $words
        } elseif {$inside} {
            if {![string match c* $first]} {
                error "$cell: unexpected element '[lindex $words 0]'"
            }
        }
    }
    if {$ports ne {bl blb wl vdda vss}} {
        error "$cell: no subcircuit with the ports bl blb wl vdda vss"
    }

    # Sort the devices into access and latch by their model and nets
    set access {}
    set latch {}
    foreach words $devices {
        lassign $words name d g s b model
        set params {}
        foreach pair [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $pair -> key value]} {
                error "$cell: device $name has the parameter '$pair'"
            }
            dict set params [string tolower $key] $value
        }
        switch -- $model {
            sg13_lv_nmos {
                if {$g ne "wl" || $b ne "vss"} {
                    error "$cell: nmos $name does not have its gate on wl and bulk on vss"
                }
                if {$s in {bl blb}} {
                    dict set access $s [list $name $d $params 0]
                } elseif {$d in {bl blb}} {
                    dict set access $d [list $name $s $params 1]
                } else {
                    error "$cell: nmos $name touches no bitline"
                }
            }
            sg13_lv_pmos {
                if {$b ne "vdda"} {
                    error "$cell: pmos $name does not have its bulk on vdda"
                }
                if {$s eq "vdda"} {
                    dict set latch $d [list $name $g $params 0]
                } elseif {$d eq "vdda"} {
                    dict set latch $s [list $name $g $params 1]
                } else {
                    error "$cell: pmos $name touches no vdda"
                }
            }
            default {
                error "$cell: device $name is a $model"
            }
        }
    }
    if {[dict size $access] != 2 || [dict size $latch] != 2 || [llength $devices] != 4} {
        error "$cell: expected two access nmos on bl and blb and two latch pmos, found [llength $devices] devices"
    }

    # Name the storage nodes from the bitlines and check the cross-coupling
    lassign [dict get $access bl] - node0
    lassign [dict get $access blb] - node1
    foreach node [list $node0 $node1] other [list $node1 $node0] {
        if {![dict exists $latch $node] || [lindex [dict get $latch $node] 1] ne $other} {
            error "$cell: the latch pmos on $node does not have its gate on $other"
        }
    }
    set roles [dict create nodes [list $node0 $node1]]
    foreach role {access0 access1 latch0 latch1} source [list [dict get $access bl] [dict get $access blb] \
            [dict get $latch $node0] [dict get $latch $node1]] {
        lassign $source name - params swapped
        set type [expr {[string match access* $role] ? "nmos" : "pmos"}]
        dict set roles $role [Spec $type $params $swapped $cell $name]
    }
    return $roles
}

# Give a device spec with the storage node as drain
proc bonsize::agree::Spec {type params swapped cell name} {
    set values {}
    foreach key {w l} {
        if {![dict exists $params $key] || ![regexp {^([0-9.eE+-]+)u$} [dict get $params $key] -> number]} {
            error "$cell: device $name has no $key in um"
        }
        dict set values $key $number
        dict unset params $key
    }
    if {$swapped} {
        foreach {one two} {ad as pd ps nrd nrs} {
            set first [expr {[dict exists $params $one] ? [dict get $params $one] : ""}]
            set second [expr {[dict exists $params $two] ? [dict get $params $two] : ""}]
            dict unset params $one
            dict unset params $two
            if {$second ne ""} {
                dict set params $one $second
            }
            if {$first ne ""} {
                dict set params $two $first
            }
        }
    }
    set pairs [lsort [lmap {key value} $params {string cat $key = $value}]]
    return [dict create type $type w [dict get $values w] l [dict get $values l] params $pairs]
}

# Give each distinct device once, named, and the role to name map
proc bonsize::agree::devices {roles} {
    set specs {}
    set cell {}
    foreach role {access0 access1 latch0 latch1} {
        set spec [dict get $roles $role]
        set name ""
        foreach known $specs {
            if {[dict get $known type] eq [dict get $spec type] && [dict get $known w] == [dict get $spec w]
                    && [dict get $known l] == [dict get $spec l] && [dict get $known params] eq [dict get $spec params]} {
                set name [dict get $known name]
            }
        }
        if {$name eq ""} {
            set name $role
            lappend specs [bonsize::leakage::device [dict get $spec type] [dict get $spec w] [dict get $spec l] \
                $name [dict get $spec params]]
        }
        dict set cell $role $name
    }
    return [list $specs $cell]
}

# Write the operating-point deck: both data states at vneg and at 0 V
proc bonsize::agree::deck {header netlist vdd vneg nodes} {
    lassign $nodes node0 node1
    return [join [list "* bitcell4t hold operating points against the solver" $header \
        ".options num_threads=1" ".include $netlist" \
        "xa 0 0 wl vdda 0 bitcell4t" "xb 0 0 wl vdda 0 bitcell4t" \
        "vdda vdda 0 $vdd" "vwl wl 0 $vneg" \
        ".nodeset v(xa.$node0)=0 v(xa.$node1)=$vdd v(xb.$node0)=$vdd v(xb.$node1)=0" \
        ".control" "op" \
        "let a0 = v(xa.$node0)" "let a1 = v(xa.$node1)" "let b0 = v(xb.$node0)" "let b1 = v(xb.$node1)" \
        "let idda = -i(vdda) / 2" "print a0 a1 b0 b1 idda" \
        "alter vwl dc = 0" "op" "let idda_zero = -i(vdda) / 2" "print idda_zero" \
        ".endc" ".end"] \n]
}

# Compare the solver with the operating points; a state held by one and lost by
# the other fails. An operating point counts as lost where its nodes lie as
# close as the solver's collapse.
proc bonsize::agree::compare {solved op vdd} {
    set apart [expr {$bonsize::balance::separation * $vdd}]
    set figures {}
    set worst0 -1
    set worst1 -1
    foreach state {a b} {
        set result [dict get $solved $state]
        if {$state eq "a"} {
            set stored0 [dict get $op a0]
            set stored1 [dict get $op a1]
        } else {
            set stored0 [dict get $op b1]
            set stored1 [dict get $op b0]
        }
        if {$stored1 - $stored0 < $apart} {
            if {[dict get $result state] eq "held"} {
                error [format "state %s: the solver holds the state at %.4f V, ngspice lost it" $state [dict get $result stored0_v]]
            }
            continue
        }
        if {[dict get $result state] ne "held"} {
            error [format "state %s: the solver loses the state, ngspice holds it at %.4f V" $state $stored0]
        }
        set apart0 [expr {1e3 * abs([dict get $result stored0_v] - $stored0)}]
        set apart1 [expr {1e3 * abs([dict get $result stored1_v] - $stored1)}]
        dict set figures stored0_solver_v_$state [dict get $result stored0_v]
        dict set figures stored0_op_v_$state $stored0
        set worst0 [expr {max($worst0, $apart0)}]
        set worst1 [expr {max($worst1, $apart1)}]
    }
    if {$worst0 < 0} {
        error "ngspice lost both states and the solver agrees, so there is nothing to compare"
    }
    dict set figures stored0_apart_mv $worst0
    dict set figures stored1_apart_mv $worst1
    return $figures
}

# Run the comparison at one sign-off condition from the signoff environment
proc bonsize::agree::run {} {
    set setup [bonsize::ngspice::environment agree]
    set folder [dict get $setup folder]
    set netlist [dict get $setup netlist]
    set header [dict get $setup header]
    lassign [dict get $setup condition] corner temp vdd
    set vneg [dict get [bonsize::params::read [bonsize::params::path]] vneg]

    # Characterise the extracted devices as Magic wrote them
    set roles [roles [Slurp $netlist]]
    lassign [devices $roles] specs cell
    puts "agree: characterising [llength $specs] devices at $corner, $temp C, $vdd V"
    set tables [file join $folder leakage]
    bonsize::leakage::characterise [list [list $corner $temp $vdd]] $specs $tables -workers 2 -header $header
    set table [bonsize::leakage::read [bonsize::leakage::path $tables $corner $temp $vdd]]

    # Run the operating points
    puts "agree: operating points of the extracted cell"
    set op [bonsize::ngspice::run [deck $header $netlist $vdd $vneg [dict get $roles nodes]] \
        [file join $folder op]]
    foreach name {a0 a1 b0 b1 idda idda_zero} {
        if {![dict exists $op $name]} {
            error "agree: the operating point printed no $name"
        }
    }

    # Solve both data states, the second with the sides exchanged
    set mirror [dict create access0 [dict get $cell access1] access1 [dict get $cell access0] \
        latch0 [dict get $cell latch1] latch1 [dict get $cell latch0]]
    set solved [dict create a [bonsize::balance::solve $table $cell -vneg $vneg] \
        b [bonsize::balance::solve $table $mirror -vneg $vneg]]
    set figures [compare $solved $op $vdd]

    # Estimate one bit's standby current and ratio, averaged over both data states
    set idda 0.0
    set zero 0.0
    foreach roles [list $cell $mirror] {
        set standby [bonsize::balance::standby $table $roles $vneg]
        set idda [expr {$idda + 0.5 * [dict get $standby idda_a]}]
        set zero [expr {$zero + 0.5 * [dict get $standby idda_zero_a]}]
    }
    dict set figures idda_solver_pa [expr {1e12 * $idda}]
    dict set figures idda_op_pa [expr {1e12 * [dict get $op idda]}]
    dict set figures ratio_solver [expr {$idda / $zero}]
    dict set figures ratio_op [expr {[dict get $op idda] / [dict get $op idda_zero]}]
    return $figures
}

proc bonsize::agree::Slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
