package ifneeded bonsize 0.1 [list source [file join $dir bonsize.tcl]]
