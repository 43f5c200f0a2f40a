# Characterise and solve in Magic

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bonsize]
package require bonsize

# Run both commands as a user types them in the console
set tables $env(BONSIZE_TEST_TABLES)
if {[catch {
    bonsize characterise --corner tt --temp 27 --vdd 1.2 --tables $tables --workers 2
    bonsize solve --corner tt --temp 27 --vdd 1.2 --tables $tables
} message]} {
    puts "bonsize failed in Magic: $message"
}
quit -noprompt
