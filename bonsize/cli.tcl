# Command line

namespace eval bonsize::cli {
    variable usage {usage: bonsize COMMAND ...
  fill [--cell C] IN OUT [KEEP ...]  fill a parameter file into a netlist or deck; KEEP names placeholders
                           left for signoff, and --cell takes the file of a cell with its own (bitcell6t)
  check CELL ...           check each cell's parameter file against its drawable ranges
  snm [FOLDER]             print the read margins of an snm run (FOLDER defaults to $SIGNOFF_DIR)
  read_current [FOLDER]    print the read current of a read_current run (the same default)
  characterise [OPTIONS]   write leakage tables of the access and latch devices
  solve [OPTIONS]          solve the standby state of the cell from the tables
  knee [OPTIONS]           print the access device's knee at each condition
  drift [OPTIONS]          print the stored-0 voltage against vneg
  standby [OPTIONS]        print one bit's vdda current and the ratio of vneg to 0 V word lines
  agree                    compare the solver with the extracted cell (a signoff bench)
  sigma4 hold|disturb [OPTIONS]  write the four-sigma points of hold and hold_access, or of read disturb
  bench NAME               run hold_mismatch, hold_access or disturb_mismatch (a signoff bench)
  search --limit N [OPTIONS]  search sizes, vneg and vread, writing results and design/sizes.tcl
  screen JOB               pass 1 of the search for one job file (run by search)
  size6t --limit N [OPTIONS]  size bitcell6t to the least drawn area that meets its rows, writing
                           results/size6t.csv and design/sizes6t.tcl
  help                     this text

Options (each condition option may repeat; the default is all 45 conditions):
  --corner C --temp T --vdd V    pick conditions, off the 45 too for characterise, solve, knee, drift and standby
  --tables DIR                   leakage tables (build/leakage)
  --device TYPE:W:L              characterise this device (repeat; default: design/sizes.tcl)
  --workers N                    ngspice runs at a time (default: the number of cores)
  --kit NAME                     the kit under $PDK_ROOT (ihp-sg13g2)
  --access NAME --latch NAME     table devices of the cell (default: from design/sizes.tcl)
  --vneg V                       word-line level (default: design/sizes.tcl)
  --shift ROLE=V                 threshold shift of access0, access1, latch0 or latch1 (repeat)
  --bl LEVEL:SHARE,...           bitline levels on the stored-0 side and their shares of the cycle
  --blb LEVEL:SHARE,...          the same on the stored-1 side
  --levels V,V,...               word-line levels for drift
  --grid FILE --limit N          search grid (design/grid.tcl, or design/grid6t.tcl for size6t) and its count limit
  --work DIR --results FILE      search run folder (build/search) and results (results/search.csv)
  --samples N                    mismatch samples of pass 3 (40)
  --out FILE                     shift file of sigma4 (build/sigma4/hold.tcl or disturb.tcl)}

    # Procedure of each command
    variable commands {
        fill Fill check Check snm Snm read_current ReadCurrent characterise Characterise solve Solve
        knee Knee drift Drift standby Standby agree Agree sigma4 Sigma4 bench Bench search Search
        size6t Size6t screen Screen help Help {} Help
    }
}

# Run a command from Magic's console or any Tcl shell as on the command line
proc ::bonsize {args} {
    bonsize::cli::main $args
}

# Run a command through its procedure
proc bonsize::cli::main {arguments} {
    variable usage
    variable commands
    set arguments [lassign $arguments command]
    if {![dict exists $commands $command]} {
        error "bonsize: unknown command '$command'\n$usage"
    }
    return [[dict get $commands $command] $arguments]
}

# Fill a parameter file into a netlist or deck
proc bonsize::cli::Fill {arguments} {
    variable usage
    set cell ""
    if {[lindex $arguments 0] eq "--cell"} {
        set arguments [lassign $arguments - cell]
    }
    if {[llength $arguments] < 2} {
        error $usage
    }
    set keep [lassign $arguments in out]
    set handle [open $in r]
    set text [read $handle]
    close $handle
    set text [bonsize::params::fill $text [bonsize::params::read [bonsize::params::path $cell] $cell] $keep]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}

# Check each cell's parameter file against its drawable ranges
proc bonsize::cli::Check {arguments} {
    foreach cell $arguments {
        bonsize::params::load $cell
        puts "bonsize: $cell can draw the sizes in [bonsize::params::path $cell]"
    }
}

# Print the read margins of an snm run
proc bonsize::cli::Snm {arguments} {
    set figures [bonsize::margins::snm [Folder $arguments]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Print the read current of a read_current run
proc bonsize::cli::ReadCurrent {arguments} {
    set figures [bonsize::margins::current [Folder $arguments]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Write leakage tables of the access and latch devices
proc bonsize::cli::Characterise {arguments} {
    set options [Options $arguments {--corner --temp --vdd --device --tables --workers --kit}]
    if {[dict exists $options --device]} {
        set devices [lmap text [dict get $options --device] {Device $text}]
    } else {
        # Take the devices as drawn, as the search does, since the extracted cell's devices
        # take pre_layout=0
        set devices [bonsize::leakage::devices [bonsize::params::read [bonsize::params::path]] \
            $bonsize::search::drawn]
    }
    set kit [expr {[dict exists $options --kit] ? [lindex [dict get $options --kit] end] : "ihp-sg13g2"}]
    bonsize::leakage::characterise [Conditions $options] $devices [Tables $options] \
        -workers [Workers $options] -kit $kit
}

# Solve the standby state of the cell from the tables
proc bonsize::cli::Solve {arguments} {
    set options [Options $arguments {--corner --temp --vdd --tables --access --latch --vneg --shift --bl --blb}]
    set settings [Settings $options]
    foreach condition [Conditions $options] {
        set table [Table $options $condition]
        set result [bonsize::balance::solve $table [Cell $options] {*}$settings]
        if {[dict get $result state] eq "held"} {
            puts [format "%s: stored0_v = %.5f stored1_v = %.7f idda_a = %.4g" [Place $condition] \
                [dict get $result stored0_v] [dict get $result stored1_v] [dict get $result idda_a]]
        } else {
            puts [format "%s: lost, the stored-1 node collapses with the stored-0 node at %.3f V" \
                [Place $condition] [dict get $result collapse_v]]
        }
    }
}

# Print the access device's knee at each condition
proc bonsize::cli::Knee {arguments} {
    set options [Options $arguments {--corner --temp --vdd --tables --access}]
    set paper [dict get $bonsize::balance::paper knee]
    foreach condition [Conditions $options] {
        set knee [bonsize::balance::knee [Table $options $condition] [dict get [Cell $options] access0]]
        set note [expr {[dict get $knee edge] eq "" ? "" : " (at the [dict get $knee edge] end of the table)"}]
        puts [format "%s: knee_v = %.3f at %.3g A%s, paper %.1f V at 1.8 V" [Place $condition] \
            [dict get $knee knee_v] [dict get $knee current_a] $note $paper]
    }
}

# Print the stored-0 voltage against vneg
proc bonsize::cli::Drift {arguments} {
    set options [Options $arguments {--corner --temp --vdd --tables --access --latch --levels}]
    set levels {0 -0.01 -0.02 -0.025 -0.03 -0.04 -0.05 -0.075 -0.1 -0.15 -0.2 -0.25 -0.3 -0.33}
    if {[dict exists $options --levels]} {
        set levels [split [lindex [dict get $options --levels] end] ,]
    }
    set drift [dict get $bonsize::balance::paper drift]
    set paperVdd [dict get $bonsize::balance::paper vdd]
    foreach condition [Conditions $options] {
        set vdd [lindex $condition 2]
        foreach pair [bonsize::balance::drift [Table $options $condition] [Cell $options] $levels] {
            lassign $pair vneg stored0
            if {$stored0 eq "lost"} {
                puts [format "%s: vneg %.3f V: lost" [Place $condition] $vneg]
            } else {
                puts [format "%s: vneg %.3f V: stored0_v = %.4f (%.0f%% of vdd), paper %.2f V at %.1f V (%.0f%%)" \
                    [Place $condition] $vneg $stored0 [expr {100 * $stored0 / $vdd}] $drift $paperVdd \
                    [expr {100 * $drift / $paperVdd}]]
            }
        }
    }
}

# Print one bit's vdda current and the ratio of vneg to 0 V word lines
proc bonsize::cli::Standby {arguments} {
    set options [Options $arguments {--corner --temp --vdd --tables --access --latch --vneg}]
    set vneg [dict get [Settings $options] -vneg]
    foreach condition [Conditions $options] {
        set standby [bonsize::balance::standby [Table $options $condition] [Cell $options] $vneg]
        puts [format "%s: idda_a = %.4g at %g V, %.4g at 0 V, ratio = %.4f" [Place $condition] \
            [dict get $standby idda_a] $vneg [dict get $standby idda_zero_a] [dict get $standby ratio]]
    }
}

# Compare the solver with the extracted cell
proc bonsize::cli::Agree {arguments} {
    variable usage
    if {[llength $arguments] > 0} {
        error $usage
    }
    dict for {name value} [bonsize::agree::run] {
        puts [format "%s = %.6g" $name $value]
    }
}

# Write the four-sigma points of hold and hold_access, or of read disturb
proc bonsize::cli::Sigma4 {arguments} {
    variable usage
    set rest [lassign $arguments kind]
    set options [Options $rest {--tables --workers --work --out}]
    set sizes [bonsize::params::read [bonsize::params::path]]
    set out [expr {[dict exists $options --out] ? [lindex [dict get $options --out] end]
        : [bonsize::sigma::File $kind]}]
    switch -- $kind {
        hold {
            set tables {}
            foreach condition [bonsize::leakage::conditions] {
                dict set tables $condition [Table $options $condition]
            }
            set records [bonsize::sigma::hold $tables $sizes]
            set about "hold and hold_access, solved from the leakage tables"
        }
        disturb {
            set work [expr {[dict exists $options --work] ? [lindex [dict get $options --work] end]
                : [file join $bonsize::home build sigma4 disturb]}]
            set records [bonsize::sigma::disturb $sizes $work [Workers $options] row]
            set about "read disturb at each condition of disturb_mismatch, simulated on the schematic"
        }
        default {
            error "bonsize sigma4: give hold or disturb\n$usage"
        }
    }
    bonsize::sigma::write $out $records [list "Four-sigma points of bitcell4t for $about" \
        "Generated by tclsh bin/bonsize sigma4 $kind from the parameter file, and rebuilt by make"]
    puts "sigma4: wrote $out"
}

# Run a signoff bench
proc bonsize::cli::Bench {arguments} {
    variable usage
    if {[llength $arguments] != 1} {
        error $usage
    }
    lassign [bonsize::sigma::bench [lindex $arguments 0]] figures row
    dict for {name value} $figures {
        puts [expr {[string is double -strict $value] ? [format "%s = %.6g" $name $value] : "$name: $value"}]
    }
    foreach {name value} $row {
        puts [format "%s = %.6g" $name $value]
    }
}

# Search sizes, vneg and vread
proc bonsize::cli::Search {arguments} {
    set options [Options $arguments {--grid --limit --work --results --samples --workers}]
    set settings [list -workers [Workers $options] -command "tclsh bin/bonsize search [join $arguments]"]
    foreach {option key} {--grid -grid --limit -limit --work -work --results -results --samples -samples} {
        if {[dict exists $options $option]} {
            lappend settings $key [lindex [dict get $options $option] end]
        }
    }
    if {![dict exists $options --limit]} {
        error "bonsize search: give the count limit with --limit N"
    }
    bonsize::search::run {*}$settings
}

# Size bitcell6t to the least drawn area that meets its rows
proc bonsize::cli::Size6t {arguments} {
    set options [Options $arguments {--grid --limit --work --results --workers}]
    if {![dict exists $options --limit]} {
        error "bonsize size6t: give the count limit with --limit N"
    }
    set limit [lindex [dict get $options --limit] end]
    set grid [Given $options --grid [file join $bonsize::home design grid6t.tcl]]
    set work [Given $options --work [file join $bonsize::home build size6t]]
    set results [Given $options --results [file join $bonsize::home results size6t.csv]]
    set candidates [bonsize::size6t::candidates [bonsize::size6t::grid $grid]]
    puts "size6t: [llength $candidates] candidates in [file tail $grid], simulating at most $limit"

    # Take the 4T write bench's word-line edges, so that both cells write with the same pulse
    set edges [bonsize::params::read [bonsize::params::path]]
    set outcome [bonsize::size6t::run $candidates $work [Workers $options] $limit $edges]
    set command "tclsh bin/bonsize size6t [join $arguments]"
    bonsize::size6t::csv $results [dict get $outcome rows] [list \
        "bitcell6t candidates in order of drawn area, simulated on the schematic at the 45 conditions" \
        "Generated by $command; rerun it rather than editing this file" \
        "[dict get $outcome spent] of [llength $candidates] candidates simulated"]
    puts "size6t: wrote $results"
    set choice [dict get $outcome choice]
    if {$choice eq ""} {
        error "bonsize size6t: [dict get $outcome reason]"
    }
    set verdict [dict get $outcome verdict]
    set path [bonsize::params::path bitcell6t]
    bonsize::params::write $path $choice [list "bitcell6t sizes" \
        "Generated by the 6T sizing of bonsize; rerun it rather than editing this file:" "  $command" \
        [format "Least drawn area of the grid that meets read_snm_6t, write0_6t and write1_6t, %.3f um2 painted" \
            [dict get $choice painted_um2]] \
        [format "Least read margin %.1f mV at %s, slowest write %.3f ns at %s, on the schematic" \
            [dict get $verdict read_mv] [join [dict get $verdict read_at]] \
            [dict get $verdict write_ns] [join [dict get $verdict write_at]]]] bitcell6t
    puts "size6t: wrote $path"
}

# Run pass 1 of the search for one job file
proc bonsize::cli::Screen {arguments} {
    variable usage
    if {[llength $arguments] != 1} {
        error $usage
    }
    bonsize::screen::work [lindex $arguments 0]
}

# Print the usage
proc bonsize::cli::Help {arguments} {
    variable usage
    puts $usage
}

# Give an option's last value or a default
proc bonsize::cli::Given {options name default} {
    if {[dict exists $options $name]} {
        return [lindex [dict get $options $name] end]
    }
    return $default
}

# Find the run folder
proc bonsize::cli::Folder {arguments} {
    global env
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "bonsize: give a run folder or set SIGNOFF_DIR"
    }
    return $env(SIGNOFF_DIR)
}

# Read --name value pairs; condition, device and shift options may repeat
proc bonsize::cli::Options {arguments allowed} {
    variable usage
    set options {}
    foreach {name value} $arguments {
        if {$name ni $allowed} {
            error "bonsize: unknown option '$name'\n$usage"
        }
        if {$value eq ""} {
            error "bonsize: option $name needs a value"
        }
        dict lappend options $name $value
    }
    return $options
}

# Give the {corner temp vdd} conditions that the options pick. Each condition
# option picks its own values, standard or not, and an option left out takes
# the standard values of its axis.
proc bonsize::cli::Conditions {options} {
    set standard [bonsize::leakage::conditions]
    foreach name {--corner --temp --vdd} index {0 1 2} {
        # Take the axis's standard values
        set known {}
        foreach condition $standard {
            set value [lindex $condition $index]
            if {$value ni $known} {
                lappend known $value
            }
        }
        if {![dict exists $options $name]} {
            set axis($name) $known
            continue
        }

        # Check and spell each pick
        set values {}
        foreach value [dict get $options $name] {
            switch -- $name {
                --corner {set value [Corner $options $value $known]}
                --temp {set value [Temperature $value $known]}
                --vdd {set value [Supply $value $known]}
            }
            if {$value ni $values} {
                lappend values $value
            }
        }

        # Order the picks as standard
        if {$name eq "--corner"} {
            set axis($name) [concat [lmap value $known {expr {$value in $values ? $value : [continue]}}] \
                [lmap value $values {expr {$value ni $known ? $value : [continue]}}]]
        } else {
            set axis($name) [lsort -real $values]
        }
    }

    # Build the product
    set picked {}
    foreach corner $axis(--corner) {
        foreach temp $axis(--temp) {
            foreach vdd $axis(--vdd) {
                lappend picked [list $corner $temp $vdd]
            }
        }
    }
    return $picked
}

# Check a picked corner against the kit's cornerMOSlv.lib. A standard corner
# passes without reading the kit, so that solving from tables needs no kit.
proc bonsize::cli::Corner {options corner known} {
    if {$corner in $known} {
        return $corner
    }
    set kit [expr {[dict exists $options --kit] ? [lindex [dict get $options --kit] end] : $bonsize::ngspice::kit}]
    set saved $bonsize::ngspice::kit
    set bonsize::ngspice::kit $kit
    try {
        set sections [bonsize::ngspice::corners]
    } finally {
        set bonsize::ngspice::kit $saved
    }
    if {$corner ni $sections} {
        error "bonsize: corner '$corner' is not a section of cornerMOSlv.lib of $kit ([join $sections {, }])"
    }
    return $corner
}

# Check a picked temperature against -40 C to 125 C, ends included, the range
# over which SG13G2 Process Specification, Section 1.2, extracts the models'
# temperature coefficients
proc bonsize::cli::Temperature {temp known} {
    set coolest -40
    set hottest 125
    if {![bonsize::params::IsNumber $temp]} {
        error "bonsize: temperature '$temp' is not a number"
    }
    if {!($temp >= $coolest && $temp <= $hottest)} {
        error "bonsize: temperature $temp C lies outside the kit models' range of $coolest C to $hottest C"
    }
    return [Spell $temp $known]
}

# Check a picked supply against the thin-oxide limit (SG13G2 Process
# Specification, Section 2.1)
proc bonsize::cli::Supply {vdd known} {
    set limit $bonsize::leakage::deviceLimit
    if {![bonsize::params::IsNumber $vdd]} {
        error "bonsize: supply '$vdd' is not a number"
    }
    if {!($vdd > 0)} {
        error "bonsize: supply $vdd V is not positive"
    }
    if {$vdd > $limit} {
        error "bonsize: supply $vdd V is above the $limit V thin-oxide limit"
    }
    return [Spell $vdd $known]
}

# Spell a number as the standard value it equals, or else in its shortest
# form, so that characterise and solve name the same table however it is typed
proc bonsize::cli::Spell {value known} {
    foreach standard $known {
        if {$standard == $value} {
            return $standard
        }
    }
    set value [expr {double($value)}]
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc bonsize::cli::Tables {options} {
    if {[dict exists $options --tables]} {
        return [lindex [dict get $options --tables] end]
    }
    return [file join $bonsize::home build leakage]
}

proc bonsize::cli::Table {options condition} {
    return [bonsize::leakage::read [bonsize::leakage::path [Tables $options] {*}$condition]]
}

proc bonsize::cli::Workers {options} {
    if {[dict exists $options --workers]} {
        set workers [lindex [dict get $options --workers] end]
        if {![string is integer -strict $workers] || $workers < 1} {
            error "bonsize: --workers needs a whole number of at least 1"
        }
        return $workers
    }
    # Ask nproc without the OpenMP limit, which CI sets to one for ngspice
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores] || ![string is integer -strict $cores]} {
        return 1
    }
    return $cores
}

# Read TYPE:W:L
proc bonsize::cli::Device {text} {
    set fields [split $text :]
    if {[llength $fields] != 3} {
        error "bonsize: device '$text' is not TYPE:W:L"
    }
    return [bonsize::leakage::device {*}$fields]
}

# Give the cell's table devices, from the options or the parameter file
proc bonsize::cli::Cell {options} {
    if {[dict exists $options --access] && [dict exists $options --latch]} {
        return [bonsize::balance::cell [lindex [dict get $options --access] end] [lindex [dict get $options --latch] end]]
    }
    set names [lmap spec [bonsize::leakage::devices [bonsize::params::read [bonsize::params::path]]] {
        dict get $spec name
    }]
    foreach option {--access --latch} index {0 1} {
        if {[dict exists $options $option]} {
            lset names $index [lindex [dict get $options $option] end]
        }
    }
    return [bonsize::balance::cell {*}$names]
}

# Give the solver's options: word-line level, shifts and bitline duty
proc bonsize::cli::Settings {options} {
    if {[dict exists $options --vneg]} {
        set vneg [lindex [dict get $options --vneg] end]
    } else {
        set vneg [dict get [bonsize::params::read [bonsize::params::path]] vneg]
    }
    set settings [dict create -vneg $vneg]
    if {[dict exists $options --shift]} {
        set shifts {}
        foreach text [dict get $options --shift] {
            if {![regexp {^(\w+)=(\S+)$} $text -> role value]} {
                error "bonsize: shift '$text' is not ROLE=V"
            }
            dict set shifts $role $value
        }
        dict set settings -shifts $shifts
    }
    foreach name {--bl --blb} {
        if {[dict exists $options $name]} {
            set pairs {}
            foreach text [split [lindex [dict get $options $name] end] ,] {
                set pair [split $text :]
                if {[llength $pair] != 2} {
                    error "bonsize: bitline level '$text' is not LEVEL:SHARE"
                }
                lappend pairs $pair
            }
            dict set settings [string range $name 1 end] $pairs
        }
    }
    return $settings
}

proc bonsize::cli::Place {condition} {
    lassign $condition corner temp vdd
    return "$corner $temp C $vdd V"
}
