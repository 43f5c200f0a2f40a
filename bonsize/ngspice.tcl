# ngspice runner

namespace eval bonsize::ngspice {
    namespace export header run pool figures corners
    variable program ngspice
    variable kit ihp-sg13g2
}

# Give the kit's ngspice folder, failing where the kit is not installed
proc bonsize::ngspice::Models {} {
    global env
    variable kit
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) $kit libs.tech ngspice]
    if {![file isdirectory $folder]} {
        error "kit $kit has no ngspice set-up under $env(PDK_ROOT)"
    }
    return $folder
}

# Give the process corners that the kit's cornerMOSlv.lib holds
proc bonsize::ngspice::corners {} {
    variable Corners
    variable kit
    if {[info exists Corners($kit)]} {
        return $Corners($kit)
    }
    set path [file join [Models] models cornerMOSlv.lib]
    if {![file readable $path]} {
        error "$path: the kit's corner library is missing"
    }
    set handle [open $path r]
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.lib\s+mos_(\w+)\s*$} $line -> corner] && ![string match *_* $corner]} {
            lappend found [string tolower $corner]
        }
    }
    close $handle
    set Corners($kit) $found
    return $found
}

# Give the kit's model section for a process corner
proc bonsize::ngspice::header {process temp} {
    if {$process ni [corners]} {
        error "unknown process corner '$process'"
    }
    return [join [list \
        ".lib cornerMOSlv.lib mos_$process" \
        ".temp $temp" \
        ".options savecurrents=0"] \n]
}

# Prepare a run folder with the deck and the kit's .spiceinit
proc bonsize::ngspice::Prepare {deck folder} {
    set spiceinit [file join [Models] .spiceinit]
    if {![file readable $spiceinit]} {
        error "$spiceinit: the kit's .spiceinit is missing"
    }
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
}

proc bonsize::ngspice::Command {folder} {
    variable program
    variable kit
    return [list env PDK=$kit OMP_NUM_THREADS=1 $program -b deck.sp]
}

# Read 'name = number' lines; an error line or a failed measure fails
proc bonsize::ngspice::figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\y} $line] || [regexp {\ymeas(ure)?\y.*\yfailed\y} $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.()]*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Run one deck in its own folder and return its figures
proc bonsize::ngspice::run {deck folder} {
    Prepare $deck $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}[Command $folder] 2>@1} output]
    cd $here
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$failed} {
        error "ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    return [figures $output]
}

# Run many decks, a few at a time, and return a dict of folder to figures or
# error. A given command is called with the results so far after each run, so
# the caller can work on finished runs while the others go on.
proc bonsize::ngspice::pool {jobs workers {finished {}}} {
    variable Pool
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers '$workers' is not a whole number of at least 1"
    }
    set Pool(queue) $jobs
    set Pool(running) 0
    set Pool(results) {}
    set total [expr {[llength $jobs] / 2}]
    while {[llength $Pool(queue)] > 0 || $Pool(running) > 0} {
        while {$Pool(running) < $workers && [llength $Pool(queue)] > 0} {
            set Pool(queue) [lassign $Pool(queue) folder deck]
            Prepare $deck $folder
            set here [pwd]
            cd $folder
            set pipe [open |[concat [Command $folder] {2>@1}] r]
            cd $here
            fconfigure $pipe -blocking 0
            set Pool(out,$pipe) ""
            fileevent $pipe readable [list bonsize::ngspice::Gather $pipe $folder]
            incr Pool(running)
        }
        vwait bonsize::ngspice::Pool(running)
        if {$finished ne ""} {
            if {[catch {{*}$finished $Pool(results)} message options]} {
                Stop
                return -options $options $message
            }
        }
        set done [dict size $Pool(results)]
        if {$done % 50 == 0 || $done == $total} {
            puts "ngspice: $done of $total runs done"
        }
    }
    return $Pool(results)
}

# Stop the runs still going and forget the queue
proc bonsize::ngspice::Stop {} {
    variable Pool
    set Pool(queue) {}
    foreach name [array names Pool out,*] {
        set pipe [string range $name 4 end]
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
        unset Pool($name)
    }
    set Pool(running) 0
}

proc bonsize::ngspice::Gather {pipe folder} {
    variable Pool
    append Pool(out,$pipe) [::read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set output $Pool(out,$pipe)
    unset Pool(out,$pipe)
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    if {$failed || [catch {figures $output} result]} {
        if {$failed} {
            set result "ngspice failed: $message"
        }
        dict set Pool(results) $folder [list error $result]
    } else {
        dict set Pool(results) $folder [list ok $result]
    }
    incr Pool(running) -1
}

# Read the signoff environment of a command bench, naming the bench in errors
proc bonsize::ngspice::environment {who} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$who: $name is not set; run it as a signoff bench"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            error "$who: $env($name) from $name cannot be read"
        }
    }
    set handle [open $env(SIGNOFF_HEADER) r]
    set header [::read $handle]
    close $handle
    return [dict create folder $env(SIGNOFF_DIR) netlist $env(SIGNOFF_NETLIST) header $header \
        condition [list $env(SIGNOFF_CORNER) $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)] \
        mismatch [regexp {\ymos_\w+_mismatch\y} $header]]
}
