# ngspice runner tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read figures

test figures-one {a name = number line gives one figure} -body {
    bonsize::ngspice::figures "name = 1.5e-3"
} -result {name 1.5e-3}

test figures-padded {print output with ngspice's padding reads} -body {
    bonsize::ngspice::figures "No. of Data Rows : 120\ntgood               =  1.500000e-09\nstored0_v = 4.2e-02\n"
} -result {tgood 1.500000e-09 stored0_v 4.2e-02}

test figures-error {an Error line fails} -body {
    bonsize::ngspice::figures "tgood = 1.5e-09\nError: no such vector v(xf.q)\n"
} -returnCodes error -result {ngspice: Error: no such vector v(xf.q)}

# ngspice 45 prints these two lines for a measure that finds nothing, the
# first on stderr, so each alone must fail
test figures-measure-error {the error line of a failed measure fails} -body {
    bonsize::ngspice::figures "Error: measure  tbad  when(WHEN) : out of interval"
} -returnCodes error -result {ngspice: Error: measure  tbad  when(WHEN) : out of interval}

test figures-measure-control {a failed measure in a control section fails} -body {
    bonsize::ngspice::figures "tgood = 1.5e-09\n meas tran tbad when v(a)=2 rise=1 failed!\n"
} -returnCodes error -result {ngspice:  meas tran tbad when v(a)=2 rise=1 failed!}

test figures-measure-netlist {a failed .meas line fails} -body {
    bonsize::ngspice::figures " .meas tran tbad when v(a)=2 rise=1 failed!"
} -returnCodes error -result {ngspice:  .meas tran tbad when v(a)=2 rise=1 failed!}

# Give model sections

test header-tt {the tt section names the kit's corner library} -body {
    bonsize::ngspice::header tt 27
} -result ".lib cornerMOSlv.lib mos_tt\n.temp 27\n.options savecurrents=0"

test header-unknown {an unknown corner fails} -body {
    bonsize::ngspice::header typical 27
} -returnCodes error -result {unknown process corner 'typical'}

finish
