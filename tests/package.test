# Package loading tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set version [package present bonsize]

test package-tclsh {package require bonsize works in a fresh tclsh} -body {
    exec [info nameofexecutable] << "lappend auto_path [list [file join $root bonsize]]
        package require bonsize
        puts \[package present bonsize\]"
} -result $version

# Magic returns 0 even when its script fails, so the test reads its output
test package-magic {package require bonsize works in Magic's console in batch mode} -body {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set output [exec timeout 60 magic -dnull -noconsole -rcfile $magicrc [case magic_require.tcl] < /dev/null 2>@1]
    list [regexp -line "^bonsize $version loaded in Magic$" $output] [regexp -nocase {error} $output]
} -result {1 0}

# Characterise one condition and solve it from Magic's console
test package-magic-commands {bonsize characterise and bonsize solve run in Magic's console} -setup {
    set tables [file join [temporaryDirectory] magic_leakage]
} -body {
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    puts "package: characterising tt, 27 C, 1.2 V in Magic"
    set output [exec env BONSIZE_TEST_TABLES=$tables timeout 120 magic -dnull -noconsole -rcfile $magicrc \
        [case magic_leakage.tcl] < /dev/null 2>@1]
    list [regexp -line {^leakage: wrote 1 tables under } $output] \
        [regexp -line {^tt 27 C 1.2 V: stored0_v = 0\.\d+ stored1_v = 1\.\d+ idda_a = \S+$} $output] \
        [regexp {bonsize failed in Magic} $output] [file exists [file join $tables tt_27_1.2.csv]]
} -cleanup {
    file delete -force $tables
} -result {1 1 0 1}

finish
