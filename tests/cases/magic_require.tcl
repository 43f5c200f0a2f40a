# Load bonsize in Magic

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bonsize]
package require bonsize
puts "bonsize [package present bonsize] loaded in Magic"
quit -noprompt
