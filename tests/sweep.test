# Hand sweep result tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc readFile {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

test sweep-parse {the per-run lines of signoff sim become figures} -body {
    set runs [bonsize::sweep::parse [readFile [file join $root tests fixtures signoff_sim_hold.txt]] hold]
    list [llength $runs] [lrange [lindex $runs 0] 0 2] [dict get [lindex $runs 0 3] stored0_v]
} -result {3 {sf 0 1.32} 0.59102}

test sweep-parse-other-bench {lines of another bench and summary lines are left out} -body {
    bonsize::sweep::parse [readFile [file join $root tests fixtures signoff_sim_hold.txt]] snm
} -result {}

test sweep-parse-garbled {a value that is not a number or a run without figures gives an error entry} -body {
    set runs [bonsize::sweep::parse [readFile [case sim_garbled.txt]] hold]
    list [llength $runs] [dict keys [lindex $runs 0 3]] [dict keys [lindex $runs 1 3]]
} -result {2 error error}

# Hold gets worse upwards and the read margin downwards
set high {a ss 85 1.08 {stored0_v 0.58 read_mv 95}}
set low {a sf 0 1.32 {stored0_v 0.41 read_mv 81}}

test sweep-worst-order {the worst is found whichever run comes first} -body {
    list [bonsize::sweep::worst [list $high $low]] [bonsize::sweep::worst [list $low $high]]
} -result [lrepeat 2 {a {stored0_v {0.58 {ss 85 C 1.08 V}} read_mv {81 {sf 0 C 1.32 V}}}}]

test sweep-worst-candidates {each candidate keeps its own worst} -body {
    dict keys [bonsize::sweep::worst [list $high {b tt 27 1.2 {kept_v 0.3}} $low {b ff 0 1.32 {kept_v 0.1}}]]
} -result {a b}

test sweep-worst-kept {the smallest kept_v is the worst} -body {
    dict get [bonsize::sweep::worst {{b tt 27 1.2 {kept_v 0.3}} {b ff 0 1.32 {kept_v -0.1}} {b ss 85 1.08 {kept_v 0.2}}}] b kept_v
} -result {-0.1 {ff 0 C 1.32 V}}

test sweep-worst-error {an error run is reported beside the figures} -body {
    dict get [bonsize::sweep::worst {{c ss 85 1.08 {error {ngspice failed}}}}] c error
} -result {{ngspice failed} {ss 85 C 1.08 V}}

test sweep-worst-garbled {a figure that is not a number fails} -body {
    bonsize::sweep::worst {{c ss 85 1.08 {stored0_v high}}}
} -returnCodes error -result {c stored0_v at ss 85 C 1.08 V is 'high', not a number}

finish
