# Read-current outputs for the post-processor tests
# The values are set by hand. Run from this folder with tclsh to write each case's read_current.dat.

# Write one operating point as wrdata does, each vector after a column of the plot's scale
proc write {name values {replace {}}} {
    file mkdir $name
    set fields {}
    foreach value $values {
        lappend fields [format " %.8e  %.8e" 0.02 $value]
    }
    set line [string map $replace [join $fields " "]]
    set handle [open [file join $name read_current.dat] w]
    puts $handle $line
    close $handle
    return $line
}

# Order each case as supply, word line, then stored-0, stored-1 and current of xa and of xb
set held {1.08 0.38 0.0200003 1.0366403 1.21e-06 0.0200003 1.0366403 1.27879554e-06}
write a_lower $held
write b_lower {1.08 0.38 0.0200003 1.0366403 1.27879554e-06 0.0200003 1.0366403 1.21e-06}
write collapsed {1.08 0.38 0.0200003 1.0366403 1.27879554e-06 0.11036978 0.11036978 5.63e-06}
write stored0_high {1.08 0.38 0.55 1.0366403 1.27879554e-06 0.0200003 1.0366403 1.27879554e-06}
write garbled $held {1.21000000e-06 1.21000000e-O6}
set line [write two_rows $held]
set handle [open [file join two_rows read_current.dat] a]
puts $handle $line
close $handle
set line [write short $held]
set handle [open [file join short read_current.dat] w]
puts $handle [join [lrange $line 0 13]]
close $handle
file mkdir missing
set handle [open [file join missing README] w]
puts $handle "A run folder without read_current.dat, for the missing-output test."
close $handle
puts "read_current cases: wrote 8 folders"
