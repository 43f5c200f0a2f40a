# 6T comparison cell

source [file join [file dirname [file normalize [info script]]] common.tcl]

set chosen [bonsize::params::read [case bitcell6t sizes_chosen.tcl] bitcell6t]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Read a whole file
proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Give the chosen sizes with one size changed
proc with {key value} {
    dict set ::chosen $key $value
    set sizes $::chosen
    dict set ::chosen $key [dict get [bonsize::params::read [case bitcell6t sizes_chosen.tcl] bitcell6t] $key]
    return $sizes
}

# Parameter file of its own

test sizes6t-reads {the 6T file reads with its own keys} -body {
    dict size $chosen
} -result 6

test sizes6t-missing {a 6T file without pullup_l fails naming the file} -body {
    bonsize::params::read [case bitcell6t sizes_missing.tcl] bitcell6t
} -returnCodes error -match glob -result {*sizes_missing.tcl: missing key pullup_l}

test sizes6t-foreign-key {a 4T key in the 6T file fails naming its line} -body {
    bonsize::params::read [case bitcell6t sizes_4t_key.tcl] bitcell6t
} -returnCodes error -match glob -result {*sizes_4t_key.tcl: line 9 is garbled (unknown key vneg)}

test sizes6t-garbled {a garbled width fails naming its line} -body {
    bonsize::params::read [case bitcell6t sizes_garbled.tcl] bitcell6t
} -returnCodes error -match glob -result {*sizes_garbled.tcl: line 5 is garbled (pulldown_w is '0.3O', not a number)}

test sizes6t-not-4t {the 4T file does not serve the 6T cell} -body {
    bonsize::params::read [file join $root design sizes.tcl] bitcell6t
} -returnCodes error -match glob -result {*sizes.tcl: line * is garbled (unknown key vneg)}

test sizes6t-path {the 6T file is design/sizes6t.tcl, and BONSIZE_SIZES6T moves it alone} -setup {
    set saved [array get env BONSIZE_SIZES*]
    unset -nocomplain env(BONSIZE_SIZES) env(BONSIZE_SIZES6T)
} -body {
    set plain [bonsize::params::path bitcell6t]
    set env(BONSIZE_SIZES6T) [case bitcell6t sizes_chosen.tcl]
    set env(BONSIZE_SIZES) [case sizes_good.tcl]
    list [file tail $plain] [file tail [bonsize::params::path bitcell6t]] [file tail [bonsize::params::path bitcell4t]]
} -cleanup {
    unset -nocomplain env(BONSIZE_SIZES) env(BONSIZE_SIZES6T)
    array set env $saved
} -result {sizes6t.tcl sizes_chosen.tcl sizes_good.tcl}

test sizes6t-fill {make's fill takes the 6T file with --cell} -body {
    set out [file join [temporaryDirectory] bitcell6t.spice]
    exec env BONSIZE_SIZES6T=[case bitcell6t sizes_narrow.tcl] [info nameofexecutable] [file join $root bin bonsize] \
        fill --cell bitcell6t [file join $root cells bitcell6t.spice] $out
    regexp -all -inline {w=\S+ l=\S+} [slurp $out]
} -result {{w=0.15u l=0.20u} {w=0.15u l=0.20u} {w=0.50u l=0.13u} {w=0.50u l=0.13u} {w=0.15u l=0.13u} {w=0.15u l=0.13u}}

# Drawable range, each end and a step past it

foreach {key low high} {pass_w 0.15 0.6 pass_l 0.13 0.5 pulldown_w 0.15 0.8 pulldown_l 0.13 0.5 pullup_w 0.15 0.6 pullup_l 0.13 0.5} {
    test range-$key-low "$key at its least drawable $low um passes" -body {
        dict get [bonsize::params::check [with $key $low] bitcell6t] $key
    } -result $low
    test range-$key-below "$key 5 nm below $low um fails" -body {
        bonsize::params::check [with $key [expr {$low - 0.005}]] bitcell6t
    } -returnCodes error -match glob -result "$key * um is outside the range $low to $high um that bitcell6t can draw"
    test range-$key-high "$key at its greatest drawable $high um passes" -body {
        dict get [bonsize::params::check [with $key $high] bitcell6t] $key
    } -result $high
    test range-$key-above "$key 5 nm above $high um fails" -body {
        bonsize::params::check [with $key [expr {$high + 0.005}]] bitcell6t
    } -returnCodes error -match glob -result "$key * um is outside the range $low to $high um that bitcell6t can draw"
}

test range-grid {a size off the 5 nm grid fails before any arithmetic} -body {
    bonsize::cells::area bitcell6t [with pass_w 0.302]
} -returnCodes error -result {pass_w 0.302 um is not on the 5 nm grid}

# Area arithmetic against Magic

# Draw a cell in Magic from a parameter file, and give Magic's bounding box and the outline it recorded
proc drawn {cell sizes name} {
    set views [file join [temporaryDirectory] views_$name]
    set variable [expr {$cell eq "bitcell6t" ? "BONSIZE_SIZES6T" : "BONSIZE_SIZES"}]
    set start [clock milliseconds]
    set log [exec env BONSIZE_CELL=$cell $variable=$sizes BONSIZE_VIEWS=$views \
        magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout draw.tcl] </dev/null 2>@1]
    puts [format "bitcell6t: Magic drew %s from %s in %.1f s" $cell [file tail $sizes] \
        [expr {([clock milliseconds] - $start) / 1e3}]]
    if {![regexp -line {^bonsize: bbox (\S+) (\S+) (\S+) (\S+) um$} $log - left bottom right top]} {
        error "Magic gave no bounding box for $cell:\n$log"
    }
    regexp -line {^string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)$} [slurp [file join $views mag $cell.mag]] - x0 y0 x1 y1
    return [dict create bbox [list $left $bottom $right $top] outline [expr {($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}]]
}

# Compare the arithmetic's areas with Magic's to 1e-6 um2
proc compare {cell path name} {
    set magic [drawn $cell $path $name]
    lassign [dict get $magic bbox] left bottom right top
    set painted [expr {($right - $left) * ($top - $bottom)}]
    set area [bonsize::cells::area $cell [bonsize::params::read $path $cell]]
    puts [format "bitcell6t: %s %s painted %.4f um2 by arithmetic, %.4f um2 by Magic, outline %.4f and %.4f um2" \
        $cell [file tail $path] [dict get $area painted] $painted [dict get $area outline] [dict get $magic outline]]
    list [expr {abs([dict get $area painted] - $painted) < 1e-6}] \
        [expr {abs([dict get $area outline] - [dict get $magic outline]) < 1e-6}]
}

test area-chosen {the chosen 6T's areas equal Magic's bounding box and outline} -body {
    compare bitcell6t [case bitcell6t sizes_chosen.tcl] chosen
} -result {1 1}

test area-narrow {a 6T with narrow channels equals Magic's} -body {
    compare bitcell6t [case bitcell6t sizes_narrow.tcl] narrow
} -result {1 1}

test area-long {a 6T with unequal inverter lengths equals Magic's} -body {
    compare bitcell6t [case bitcell6t sizes_long.tcl] long
} -result {1 1}

test area-4t {the 4T's areas equal Magic's for the committed sizes} -body {
    compare bitcell4t [file join $root design sizes.tcl] fourT
} -result {1 1}

test area-grows {widening a channel past the contact pad or narrowing it below grows the cell} -body {
    set base [dict get [bonsize::cells::area bitcell6t $chosen] painted]
    list [expr {[dict get [bonsize::cells::area bitcell6t [with pass_w 0.35]] painted] > $base}] \
        [expr {[dict get [bonsize::cells::area bitcell6t [with pass_w 0.25]] painted] > $base}]
} -result {1 1}

test area-no-script {a cell without a drawing script fails} -body {
    bonsize::cells::area nocell $chosen
} -returnCodes error -match glob -result {*nocell.tcl: no drawing script for cell nocell}

# Sizing grid

test grid-reads {the test grid gives two candidates, the wider pass device the smaller cell} -body {
    set candidates [bonsize::size6t::candidates [bonsize::size6t::grid [case bitcell6t grid_small.tcl]]]
    lmap candidate $candidates {dict get $candidate pass_w}
} -result {0.30 0.20}

test grid-outside {a grid reaching past the drawable range fails} -body {
    bonsize::size6t::grid [case bitcell6t grid_outside.tcl]
} -returnCodes error -match glob -result {*grid_outside.tcl: pass_w 0.605 um is outside the range 0.15 to 0.6 um that bitcell6t can draw}

test grid-missing {a grid without pullup_l fails} -body {
    bonsize::size6t::grid [case bitcell6t grid_missing.tcl]
} -returnCodes error -match glob -result {*grid_missing.tcl: missing key pullup_l}

test grid-garbled {a garbled grid value fails naming its line} -body {
    bonsize::size6t::grid [case bitcell6t grid_garbled.tcl]
} -returnCodes error -match glob -result {*grid_garbled.tcl: line 5 is garbled (pulldown_w value '0.3O' is not a positive number)}

test grid-ratios {the cell ratio and pull-up ratio are W/L over the access device's} -body {
    set candidate [lindex [bonsize::size6t::candidates [dict create pass_w 0.2 pass_l 0.13 pulldown_w 0.4 \
        pulldown_l 0.13 pullup_w 0.15 pullup_l 0.26]] 0]
    format "%.3f %.4f" [dict get $candidate cell_ratio] [dict get $candidate pullup_ratio]
} -result {2.000 0.3750}

# Judging and choosing

proc judge {figures} {
    bonsize::size6t::judge $figures
}

proc choose {verdicts} {
    bonsize::size6t::choose $verdicts
}

# Give figures at two conditions
proc figures {read1 write1 read2 write2} {
    dict create {fs 85 1.08} [dict create read_mv $read1 w0_ns $write1 w1_ns 0.3] \
        {sf 0 1.08} [dict create read_mv $read2 w0_ns 0.3 w1_ns $write2]
}

test judge-met {margins above 80 mV and writes under 1 ns meet} -body {
    set verdict [judge [figures 120 0.4 90 0.5]]
    list [dict get $verdict met] [dict get $verdict read_mv] [dict get $verdict read_at] [dict get $verdict write_ns] \
        [dict get $verdict write_of]
} -result {1 90 {sf 0 1.08} 0.5 w1_ns}

test judge-least-read-order {the least read margin is found in both orders} -body {
    list [dict get [judge [figures 85 0.4 120 0.5]] read_at] [dict get [judge [figures 120 0.4 85 0.5]] read_at]
} -result {{fs 85 1.08} {sf 0 1.08}}

test judge-slowest-order {the slowest write is found in both orders} -body {
    list [dict get [judge [figures 100 0.6 100 0.5]] write_at] [dict get [judge [figures 100 0.5 100 0.6]] write_at]
} -result {{fs 85 1.08} {sf 0 1.08}}

test judge-read-below {a read margin 0.1 mV below 80 mV misses} -body {
    dict get [judge [figures 120 0.4 79.9 0.5]] misses
} -result {{read margin 79.9 mV at sf 0 1.08}}

test judge-write-above {a write 1 ps over 1 ns misses} -body {
    dict get [judge [figures 120 1.001 90 0.5]] misses
} -result {{w0_ns 1.001 ns at fs 85 1.08}}

test judge-missing {a condition without a write figure misses} -body {
    set figures [figures 120 0.4 90 0.5]
    dict unset figures {sf 0 1.08} w1_ns
    dict get [judge $figures] met
} -result 0

test judge-garbled {a figure that is not a number misses} -body {
    dict get [judge [figures 120 0.4 nan 0.5]] misses
} -result {{no read_mv at sf 0 1.08}}

test judge-empty {no conditions at all is an error, not a pass} -body {
    judge {}
} -returnCodes error -result {no conditions to judge}

test judge-absent {a condition of the list that has no figures at all misses and is named} -body {
    set verdict [bonsize::size6t::judge [figures 120 0.4 90 0.5] {{fs 85 1.08} {sf 0 1.08} {ss 85 1.08}}]
    list [dict get $verdict met] [dict get $verdict misses]
} -result {0 {{no figures at ss 85 1.08}}}

test figures-both-failed {a condition where both benches fail reaches the judge as a miss that names it} -setup {
    rename bonsize::margins::snm saved_snm
    proc bonsize::margins::snm {folder} {
        return [dict create read_mv 120.0]
    }
} -body {
    set folder [file join [temporaryDirectory] stubbed]
    set results [dict create \
        [file join $folder snm6t_fs_85_1.08] {ok {}} \
        [file join $folder write6t_fs_85_1.08] {ok {w0_ns 0.4 w1_ns 0.5}} \
        [file join $folder snm6t_ss_85_1.08] {error {ngspice exited with status 1}} \
        [file join $folder write6t_ss_85_1.08] {error {ngspice exited with status 1}}]
    set conditions {{fs 85 1.08} {ss 85 1.08}}
    set verdict [bonsize::size6t::judge [bonsize::size6t::figures $results $folder $conditions] $conditions]
    list [dict get $verdict met] [dict get $verdict misses]
} -cleanup {
    rename bonsize::margins::snm {}
    rename saved_snm bonsize::margins::snm
} -result {0 {{no read_mv at ss 85 1.08} {no w0_ns at ss 85 1.08} {no w1_ns at ss 85 1.08}}}

test choose-order {the widest least margin of equal areas wins in both orders, a miss never} -body {
    set wide [dict create met 1 read_mv 150]
    set narrow [dict create met 1 read_mv 120]
    set missed [dict create met 0 read_mv 300]
    list [choose [list $wide $narrow]] [choose [list $narrow $wide]] [choose [list $missed $narrow]] [choose [list $missed]]
} -result {0 1 1 -1}

test run-limit-zero {a limit of no candidates is refused} -body {
    bonsize::size6t::run {} [temporaryDirectory] 1 0 {}
} -returnCodes error -result {limit '0' is not a whole number of at least 1}

test run-spent {a group larger than what is left of the limit is not run} -body {
    set candidates [list [dict create painted_um2 10.0 outline_um2 7.0] [dict create painted_um2 10.0 outline_um2 7.0]]
    set outcome [bonsize::size6t::run $candidates [temporaryDirectory] 1 1 {}]
    list [dict get $outcome spent] [dict get $outcome choice] [dict get $outcome reason]
} -result {0 {} {the limit of 1 candidates is spent before a candidate meets both rows}}

test run-none-met {a grid whose every candidate misses finishes and says why} -setup {
    set saved $bonsize::size6t::limits
    dict set bonsize::size6t::limits read_mv 1000.0
} -body {
    set candidates [lrange [bonsize::size6t::candidates [bonsize::size6t::grid [case bitcell6t grid_small.tcl]]] 0 0]
    set start [clock milliseconds]
    set outcome [bonsize::size6t::run $candidates [file join [temporaryDirectory] none] 4 10 \
        [bonsize::params::read [file join $root design sizes.tcl]]]
    puts [format "bitcell6t: one candidate at 45 conditions in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]
    set row [lindex [dict get $outcome rows] 0]
    list [dict get $outcome spent] [dict get $outcome choice] [dict get $outcome reason] [dict get $row met] \
        [string match "read margin * mV at fs 85 1.08" [lindex [dict get $row misses] 0]]
} -cleanup {
    set bonsize::size6t::limits $saved
} -result {1 {} {no candidate of the grid meets both rows} 0 1}

# 6T benches on the schematic at TT, 27 C and 1.2 V

# Build a 6T bench deck on the schematic, as the sizing does
proc deck {bench} {
    bonsize::size6t::Deck $bench $::chosen {tt 27 1.2} [bonsize::params::read [file join $::root design sizes.tcl]]
}

proc simulate {name deck} {
    set start [clock milliseconds]
    set figures [bonsize::ngspice::run $deck [file join [temporaryDirectory] $name]]
    puts [format "bitcell6t: ran %s at TT, 27 C, 1.2 V in %.1f s" $name [expr {([clock milliseconds] - $start) / 1e3}]]
    return $figures
}

test benches6t-form {each 6T deck names its stand-in sources and runs on one thread} -body {
    lmap bench {hold6t snm6t write6t} {
        set text [slurp [file join $root benches $bench.sp]]
        list $bench [string match "*from ideal sources*" [lindex [split $text \n] 0]] \
            [regexp -line {^\.options num_threads=1$} $text]
    }
} -result {{hold6t 1 1} {snm6t 1 1} {write6t 1 1}}

test benches6t-write {both writes of the chosen 6T cross within 1 ns} -body {
    set figures [simulate write6t [deck write6t]]
    puts [format "bitcell6t: w0_ns %.3f, w1_ns %.3f" [dict get $figures w0_ns] [dict get $figures w1_ns]]
    list [expr {[dict get $figures w0_ns] > 0 && [dict get $figures w0_ns] < 1}] \
        [expr {[dict get $figures w1_ns] > 0 && [dict get $figures w1_ns] < 1}]
} -result {1 1}

test benches6t-read {the read sweeps of the chosen 6T give a margin that both views agree on} -body {
    simulate snm6t [deck snm6t]
    set margins [bonsize::margins::snm [file join [temporaryDirectory] snm6t]]
    puts [format "bitcell6t: read_mv %.1f, points_apart_mv %.4f" [dict get $margins read_mv] [dict get $margins points_apart_mv]]
    list [expr {[dict get $margins read_mv] > 80}] [dict get $margins views_agree] \
        [expr {[dict get $margins points_apart_mv] < 5}]
} -result {1 1 1}

# Check the per-bit standby by a second simulation: each state's cell alone, its own
# sources' currents added by hand and the two averaged
test benches6t-standby {bit_standby_pa is the mean over both states of the current from every source at vdd} -body {
    set figures [simulate hold6t [deck hold6t]]
    set alone {}
    foreach state {0 1} {
        set text [deck hold6t]
        set at [string first "\n.control\n" $text]
        set netlist [string range $text 0 $at]
        regsub -all -line {^xb .*$|^v(blb|blbb) .*$} $netlist "" netlist
        set check [expr {$state == 0 ? {v(xa.q)=0 v(xa.qb)={vdd}} : {v(xa.q)={vdd} v(xa.qb)=0}}]
        regsub -line {^\.nodeset .*$} $netlist ".nodeset [string map [list \{vdd\} 1.2] $check]" netlist
        set single [simulate alone$state [join [list $netlist \
            ".options num_threads=1" ".control" "op" \
            "let each_pa = -1e12 * (i(vdda) + i(vbla) + i(vblba))" "print each_pa" ".endc" ".end"] \n]]
        lappend alone [dict get $single each_pa]
    }
    set mean [expr {([lindex $alone 0] + [lindex $alone 1]) / 2}]
    puts [format "bitcell6t: bit_standby_pa %.3f, by states alone %.3f and %.3f, mean %.3f" \
        [dict get $figures bit_standby_pa] {*}$alone $mean]
    list [expr {abs([dict get $figures bit_standby_pa] - $mean) < 1e-3 * $mean}] [expr {$mean > 0}]
} -result {1 1}

# Check the 4T's per-bit standby the same way, from vdda alone since its bitlines sink current
test benches4t-standby {hold's bit_standby_pa is the mean over both states of the current from vdda} -body {
    set sizes [bonsize::params::read [file join $root design sizes.tcl]]
    set cell [bonsize::params::fill [slurp [file join $root cells bitcell4t.spice]] $sizes]
    set lines [split [bonsize::params::fill [slurp [file join $root benches hold.sp]] $sizes vdd] \n]
    set text [join [list [lindex $lines 0] [bonsize::ngspice::header tt 27] ".param vdd=1.2" $cell \
        {*}[lrange $lines 1 end]] \n]
    set figures [simulate hold4t $text]
    set netlist [string range $text 0 [string first "\n.control\n" $text]]
    regsub -all -line {^xb .*$|^v(blb|blbb) .*$|^\.nodeset .*$} $netlist "" netlist
    set alone {}
    foreach state {0 1} check {{v(xa.q)=0 v(xa.qb)=1.2} {v(xa.q)=1.2 v(xa.qb)=0}} {
        set single [simulate alone4t$state [join [list $netlist ".nodeset $check" \
            ".options num_threads=1" ".control" "op" "let each_pa = -1e12 * i(vdda)" "print each_pa" ".endc" ".end"] \n]]
        lappend alone [dict get $single each_pa]
    }
    set mean [expr {([lindex $alone 0] + [lindex $alone 1]) / 2}]
    puts [format "bitcell6t: 4T bit_standby_pa %.3f, by states alone %.3f and %.3f, mean %.3f" \
        [dict get $figures bit_standby_pa] {*}$alone $mean]
    list [expr {abs([dict get $figures bit_standby_pa] - $mean) < 1e-3 * $mean}] [expr {$mean > 0}]
} -result {1 1}

# Remove the run folders and views
foreach item [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $item
}
finish
