# Search passes 2 and 3 on the schematic

namespace eval bonsize::simulate {
    # Export every procedure, so that bonsize::search can import it under its old name
    namespace export *

    # Conditions of the simulated passes, where pass 1 and the study found each row tightest.
    # The read rail is flat, so read disturb is also taken where the read margin is least.
    variable writeConditions {{ss 85 1.08} {sf 85 1.08} {sf 0 1.08} {ss 0 1.32}}
    variable disturbConditions {{sf 0 1.32} {ss 0 1.32} {ff 85 1.08} {fs 85 1.08}}
}

# Give the cell's schematic with the candidate's sizes. Threshold shifts go
# in series with the gates as independent sources, since the kit's device
# subcircuits hold delvto at 0 and a controlled source would drop the gate
# current. Each extra device parameter is added to every device line.
proc bonsize::simulate::Netlist {sizes {shifts {}} {params {}}} {
    set handle [open [file join $bonsize::home cells bitcell4t.spice] r]
    set text [bonsize::params::fill [read $handle] $sizes]
    close $handle
    set roles {xna {access0 wl} xnb {access1 wl} xpa {latch0 qb} xpb {latch1 q}}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(x\w+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name drain gate rest] && [dict exists $roles $name]
                && [regexp {sg13_lv_[np]mos} $rest]} {
            if {[dict size $shifts] > 0} {
                lassign [dict get $roles $name] role node
                set shift [dict get $shifts $role]
                set inner g_$role
                if {[string match access* $role]} {
                    lappend lines [format "v%s %s %s %.9g" $role $node $inner $shift]
                } else {
                    lappend lines [format "v%s %s %s %.9g" $role $inner $node $shift]
                }
                set gate $inner
            }
            set line [string trimright "$name $drain $gate $rest [join $params]"]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Give a bench deck filled for a candidate at one condition. With a seed the
# kit's mismatch section draws one sample, one to an ngspice run.
proc bonsize::simulate::Deck {bench sizes condition args} {
    set options [dict merge {-shifts {} -params {} -rfmode 0 -seed ""} $args]
    lassign $condition corner temp vdd
    set handle [open [file join $bonsize::home benches $bench.sp] r]
    set text [read $handle]
    close $handle
    set rest [lassign [split $text \n] title]
    set body [bonsize::params::fill [join $rest \n] $sizes vdd]

    # Give every device the non-quasi-static model where asked
    set params [dict get $options -params]
    if {[dict get $options -rfmode]} {
        lappend params rfmode=1
        set body [join [lmap line [split $body \n] {
            expr {[regexp {^x\S*\s.*sg13_lv_[np]mos} $line] ? "$line rfmode=1" : $line}
        }] \n]
    }
    if {[dict get $options -seed] ne ""} {
        set header [join [list ".lib cornerMOSlv.lib mos_${corner}_mismatch" ".temp $temp" \
            ".options savecurrents=0" ".option seed=[dict get $options -seed]"] \n]
    } else {
        set header [bonsize::ngspice::header $corner $temp]
    }
    return [join [list $title $header ".param vdd=$vdd" \
        [Netlist $sizes [dict get $options -shifts] $params] $body] \n]
}

# Run bench jobs in ngspice and give each job with its figures or its error
proc bonsize::simulate::Simulate {jobs work workers} {
    set runs {}
    set byFolder {}
    set index 0
    foreach job $jobs {
        dict with job {}
        set model [expr {[dict exists $options -rfmode] && [dict get $options -rfmode] ? "nqs" : "qs"}]
        set folder [file join $work [format %05d_%s_%s_%s_%s_%s $index $bench {*}$condition $model]]
        file delete -force $folder
        lappend runs $folder [Deck $bench $sizes $condition {*}$options]
        dict set byFolder $folder $job
        incr index
    }
    set results [bonsize::ngspice::pool $runs $workers]

    # Add the read margins of each snm run from its sweeps
    set found {}
    dict for {folder job} $byFolder {
        lassign [dict get $results $folder] status figures
        set bench [dict get $job bench]
        if {$status eq "ok" && $bench in {snm read_current}} {
            set reader [expr {$bench eq "snm" ? "snm" : "current"}]
            if {[catch {bonsize::margins::$reader $folder} more]} {
                set status error
                set figures $more
            } else {
                set figures [dict merge $figures $more]
            }
        }
        lappend found [dict merge $job [dict create status $status figures $figures folder $folder]]
    }
    return $found
}

# Give a candidate's sizes for the parameter file
proc bonsize::simulate::Sizes {candidate} {
    set sizes {}
    foreach {key unit} $bonsize::params::keys {
        dict set sizes $key [dict get $candidate $key]
    }
    return $sizes
}

# Take the worst of one figure over jobs: the largest, or the least with -least.
# A job that failed or lacks the figure makes it missing, which is worse than any value.
proc bonsize::simulate::Worst {results figure args} {
    set least [expr {"-least" in $args}]
    set worst ""
    set at ""
    foreach result $results {
        if {[dict get $result status] ne "ok" || ![dict exists $result figures $figure]} {
            return [list missing [dict get $result condition]]
        }
        set value [dict get $result figures $figure]
        if {$worst eq "" || ($least ? $value < $worst : $value > $worst)} {
            set worst $value
            set at [dict get $result condition]
        }
    }
    return [list $worst $at]
}

# Record a simulated figure against its limit as a miss where it fails
proc bonsize::simulate::Check {candidateName row figure at limit sense} {
    upvar 1 $candidateName candidate
    dict set candidate $row $figure
    dict set candidate ${row}_at $at
    if {$figure eq "missing"} {
        dict set candidate misses $row 1.0
    } elseif {$sense eq "max" && $figure > $limit} {
        dict set candidate misses $row [expr {$figure / $limit - 1}]
    } elseif {$sense eq "min" && $figure < $limit} {
        dict set candidate misses $row [expr {1 - $figure / $limit}]
    }
}

# Give the map of read levels and the rail's tolerance of the grid as bench sizes
proc bonsize::simulate::Rail {grid} {
    return [dict filter $grid key vread_low vread_high vread_step vread_tolerance]
}

# Simulate the survivors of pass 1 on their schematics (pass 2)
proc bonsize::simulate::simulate {survivors grid folder workers} {
    variable writeConditions
    variable disturbConditions
    namespace upvar ::bonsize::search limits limits
    namespace upvar ::bonsize::search drawn drawn
    set rail [Rail $grid]
    set tolerance [dict get $grid vread_tolerance]
    set levels [bonsize::grid::Reads $grid]

    # Run hold at the four-sigma point and map the read level at every condition
    set jobs {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        set sizes [dict merge $survivor [dict create vread [dict get $grid vread_low] vread_tolerance $tolerance] \
            [lindex [bonsize::grid::edges $grid] 0]]
        set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} [bonsize::screen::Sigmas $survivor] [dict get $survivor point4]]
        lappend jobs [dict create id $id edge "" level "" bench hold condition [dict get $survivor hold_at] \
            sizes [Sizes $sizes] options [list -shifts $shifts -params $drawn]]
        foreach condition [bonsize::leakage::conditions] {
            lappend jobs [dict create id $id edge "" level "" bench read_level condition $condition \
                sizes [dict merge [Sizes $sizes] $rail] options [list -params $drawn]]
        }
    }
    puts "search: pass 2 runs [llength $jobs] hold and read-level simulations"
    set first [Simulate $jobs $folder $workers]

    # Find each survivor's window of vread from its maps
    set windows {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        dict set windows $id [Window [lmap result $first {
            expr {[dict get $result id] eq $id && [dict get $result bench] eq "read_level" ? $result : [continue]}
        }] $levels $tolerance]
        set window [dict get $windows $id]
        if {[dict get $window found]} {
            puts [format "search: %s has vread from %.4f V (%s) to %.4f V (%s)" [bonsize::grid::Name $survivor] [dict get $window low] \
                [join [dict get $window low_at]] [dict get $window high] [join [dict get $window high_at]]]
        } else {
            puts "search: [bonsize::grid::Name $survivor] has no window of vread: [dict get $window reason]"
        }
    }

    # Run writes, and read disturb at the ends and the middle of each window under both models
    set jobs {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        set window [dict get $windows $id]
        foreach edge [bonsize::grid::edges $grid] {
            set sizes [dict merge $survivor [dict create vread [dict get $grid vread_low] vread_tolerance $tolerance] $edge]
            foreach condition $writeConditions {
                foreach rfmode {0 1} {
                    lappend jobs [dict create id $id edge $edge level "" bench write condition $condition \
                        sizes [Sizes $sizes] options [list -rfmode $rfmode]]
                }
            }
            if {![dict get $window found]} {
                continue
            }
            foreach level [Tried $window] {
                foreach condition $disturbConditions {
                    foreach rfmode {0 1} {
                        lappend jobs [dict create id $id edge $edge level $level bench disturb condition $condition \
                            sizes [Sizes [dict merge $sizes [dict create vread $level]]] options [list -rfmode $rfmode]]
                    }
                }
            }
        }
    }
    puts "search: pass 2 runs [llength $jobs] write and read-disturb simulations"
    set second [Simulate $jobs $folder $workers]

    # Judge every candidate of edges at the middle of its window
    set candidates {}
    foreach survivor $survivors {
        set id [dict get $survivor id]
        set holds [lmap result $first {expr {[dict get $result id] eq $id && [dict get $result bench] eq "hold" ? $result : [continue]}}]
        set maps [lmap result $first {expr {[dict get $result id] eq $id && [dict get $result bench] eq "read_level" ? $result : [continue]}}]
        foreach edge [bonsize::grid::edges $grid] {
            set candidate [dict merge $survivor $edge [dict create vread_tolerance $tolerance]]
            Check candidate hold4_sim_v {*}[Worst $holds stored0_v] [dict get $limits hold_v] max
            set mine [lmap result $second {expr {[dict get $result id] eq $id && [dict get $result edge] eq $edge ? $result : [continue]}}]
            set window [Disturbed [dict get $windows $id] [lmap result $mine {
                expr {[dict get $result bench] eq "disturb" ? $result : [continue]}
            }]]
            foreach key {low high low_at high_at} {
                dict set candidate vread_$key [expr {[dict exists $window $key] ? [dict get $window $key] : ""}]
            }
            if {![dict get $window found]} {
                # Keep a level to confirm and write, between the ends where both are known
                if {[dict exists $window low] && [dict exists $window high]} {
                    set level [bonsize::vread::Middle [dict get $window low] [dict get $window high]]
                } else {
                    set level [lindex $levels [expr {[llength $levels] / 2}]]
                }
                dict set candidate vread [expr {max($level, $tolerance + $bonsize::vread::settling + 0.001)}]
                dict set candidate note "no window of vread: [dict get $window reason]"
                dict set candidate misses vread_window 1.0
                Judge2 candidate [lmap result $mine {expr {[dict get $result bench] eq "write" ? $result : [continue]}}]
                lappend candidates $candidate
                continue
            }
            set vread [dict get $window vread]
            dict set candidate vread $vread
            Read candidate $maps $levels $vread $tolerance

            # Judge read disturb at the lowest level tried at or above the chosen one
            set at [lindex [lsort -real [lmap level [Tried [dict get $windows $id]] {
                expr {$level >= $vread - 1e-9 ? $level : [continue]}
            }]] 0]
            Judge2 candidate [lmap result $mine {
                expr {[dict get $result bench] eq "write" || [dict get $result level] == $at ? $result : [continue]}
            }]
            lappend candidates $candidate
        }
    }
    return [bonsize::rank::Order $candidates]
}

# Simulate ranked pass-1 geometries a round at a time, in rank order, until
# enough geometries meet every row or the rounds run out (pass 2). Only
# geometries that meet every pass-1 row go, unless none does, when the
# least missing go in one round so that the search can still finish.
proc bonsize::simulate::Rounds {ranked grid folder workers stage rounds} {
    set size [dict get $grid survivors]
    set wanted [dict get $grid confirm]
    set clean [lmap record $ranked {expr {[dict size [dict get $record misses]] == 0 ? $record : [continue]}}]
    if {[llength $clean] == 0} {
        set clean [lrange $ranked 0 [expr {$size - 1}]]
        set rounds 1
    }
    set simulated {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set batch [lrange $clean [expr {($round - 1) * $size}] [expr {$round * $size - 1}]]
        if {[llength $batch] == 0} {
            break
        }
        puts "search: pass 2 round $round of the $stage stage simulates [llength $batch] geometries"
        lappend simulated {*}[simulate $batch $grid [file join $folder ${stage}_$round] $workers]
        set meeting [bonsize::rank::Distinct [bonsize::rank::Meeting $simulated] $wanted]
        puts "search: after round $round, [llength $meeting] of the $wanted geometries wanted meet every row"
        if {[llength $meeting] >= $wanted} {
            break
        }
    }
    return [bonsize::rank::Order $simulated]
}

# Give the window of vread of one survivor from its read_level runs, or the reason for none
proc bonsize::simulate::Window {runs levels tolerance} {
    set maps {}
    foreach result $runs {
        set condition [dict get $result condition]
        if {[dict get $result status] ne "ok"} {
            return [dict create found 0 reason "the read-level run at [join $condition] failed:\
                [string trim [regsub -all {\s+} [dict get $result figures] " "]]"]
        }
        if {[catch {Map [dict get $result folder] $levels} map]} {
            return [dict create found 0 reason "the read-level run at [join $condition] gave no map: $map"]
        }
        dict set maps $condition $map
    }
    return [bonsize::vread::window $maps $tolerance]
}

# Read a read_level run's map once, since each takes most of a second and every edge set reads it
proc bonsize::simulate::Map {folder levels} {
    variable Maps
    set key [list $folder $levels]
    if {![info exists Maps($key)]} {
        set Maps($key) [bonsize::vread::map $folder $levels]
    }
    return $Maps($key)
}

# Give the levels of vread at which read disturb is tried: the ends and the middle of the window
proc bonsize::simulate::Tried {window} {
    set low [expr {ceil(1000.0 * [dict get $window low]) / 1000.0}]
    set high [expr {floor(1000.0 * [dict get $window high]) / 1000.0}]
    return [lsort -real -unique [list $low [dict get $window vread] $high]]
}

# Lower a window's high end to the highest level tried where read disturb keeps
# the data at every condition under both models, and take its middle again
proc bonsize::simulate::Disturbed {window runs} {
    namespace upvar ::bonsize::search limits limits
    if {![dict get $window found]} {
        return $window
    }
    set kept {}
    set failed {}
    foreach level [Tried $window] {
        set mine [lmap result $runs {expr {[dict get $result level] == $level ? $result : [continue]}}]
        if {[llength $mine] == 0} {
            return [dict merge $window [dict create found 0 reason [format "no read-disturb run at vread %.4f V" $level]]]
        }
        lassign [Worst $mine kept_v -least] worst at
        if {$worst ne "missing" && $worst >= [dict get $limits kept_v]} {
            lappend kept $level
        } elseif {[llength $failed] == 0} {
            set failed [list $level $at]
        }
    }
    if {[llength $kept] == 0} {
        return [dict merge $window [dict create found 0 reason [format "read disturb loses the data at %s with vread\
            at %.4f V, the low end of the window" [join [lindex $failed 1]] [lindex $failed 0]]]]
    }
    set top [tcl::mathfunc::max {*}$kept]
    if {$top < [lindex [Tried $window] end] - 1e-9} {
        dict set window high $top
        dict set window high_at [list disturb {*}[lindex $failed 1]]
        dict set window vread [bonsize::vread::Middle [dict get $window low] $top]
    }
    return $window
}

# Record the read margin at vread plus the tolerance and the read current at
# vread less the tolerance and the settling, interpolated from the maps
proc bonsize::simulate::Read {candidateName maps levels vread tolerance} {
    namespace upvar ::bonsize::search limits limits
    upvar 1 $candidateName candidate
    set margin ""
    set current ""
    foreach result $maps {
        set map [Map [dict get $result folder] $levels]
        set value [bonsize::vread::margin $map [expr {$vread + $tolerance}]]
        if {$margin eq "" || $value < $margin} {
            set margin $value
            set marginAt [dict get $result condition]
        }
        set value [bonsize::vread::current $map [expr {$vread - $tolerance - $bonsize::vread::settling}]]
        if {$current eq "" || $value < $current} {
            set current $value
            set currentAt [dict get $result condition]
        }
    }
    Check candidate read_mv $margin $marginAt [dict get $limits read_mv] min
    Check candidate read_ua $current $currentAt [dict get $limits read_ua] min
}

# Judge the transient figures of one candidate under both models
proc bonsize::simulate::Judge2 {candidateName results} {
    namespace upvar ::bonsize::search limits limits
    upvar 1 $candidateName candidate
    foreach model {qs nqs} rfmode {0 1} suffix {"" _nqs} {
        set runs [lmap result $results {expr {[dict get $result options] eq [list -rfmode $rfmode] ? $result : [continue]}}]
        set writes [lmap result $runs {expr {[dict get $result bench] eq "write" ? $result : [continue]}}]
        set reads [lmap result $runs {expr {[dict get $result bench] eq "disturb" ? $result : [continue]}}]
        Check candidate w0_ns$suffix {*}[Worst $writes w0_ns] [dict get $limits write_ns] max
        Check candidate w1_ns$suffix {*}[Worst $writes w1_ns] [dict get $limits write_ns] max
        Check candidate device_v$suffix {*}[Worst $runs device_v] [dict get $limits device_v] max

        # Leave read disturb out where no window of vread was found to read at
        if {[llength $reads] > 0} {
            Check candidate kept_v$suffix {*}[Worst $reads kept_v -least] [dict get $limits kept_v] min
            lassign [Worst $reads wl_rise_ns -least] rise
            dict set candidate wl_rise_ns$suffix $rise
        }
    }
}

# Confirm the best candidates at every condition, at their four-sigma points
# and over fixed-seed mismatch samples (pass 3)
proc bonsize::simulate::confirm {candidates tables work workers samples} {
    namespace upvar ::bonsize::search limits limits
    namespace upvar ::bonsize::search drawn drawn

    # Run every bench at the 45 conditions, the twins at the extremes, and hold at the four-sigma point and over samples
    set jobs {}
    foreach candidate $candidates {
        set id [dict get $candidate id]
        set sizes [Sizes $candidate]
        set shifts [bonsize::mismatch::shifts {access0 access1 latch0 latch1} [bonsize::screen::Sigmas $candidate] [dict get $candidate point4]]
        foreach condition [bonsize::leakage::conditions] {
            lassign $condition corner temp vdd
            lappend jobs [dict create id $id bench hold kind nominal condition $condition sizes $sizes options [list -params $drawn]]
            lappend jobs [dict create id $id bench snm kind nominal condition $condition sizes $sizes options [list -params $drawn]]
            foreach bench {write disturb} {
                lappend jobs [dict create id $id bench $bench kind nominal condition $condition sizes $sizes options {}]
            }
            lappend jobs [dict create id $id bench read_current kind nominal condition $condition sizes $sizes \
                options [list -params $drawn]]
            if {$temp != 27 && $vdd != 1.2} {
                foreach bench {write disturb} {
                    lappend jobs [dict create id $id bench $bench kind nqs condition $condition sizes $sizes options {-rfmode 1}]
                }
            }
        }
        set at [dict get $candidate hold_at]
        lappend jobs [dict create id $id bench hold kind sigma4 condition $at sizes $sizes options [list -shifts $shifts -params $drawn]]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [dict create id $id bench hold kind sample condition $at sizes $sizes options [list -seed $seed -params $drawn]]
        }
    }
    puts "search: pass 3 runs [llength $jobs] simulations"
    set first [Simulate $jobs [file join $work pass3] $workers]

    # Judge the nominal rows and compare the solver with ngspice
    set judged {}
    foreach candidate $candidates {
        set id [dict get $candidate id]
        # Keep the misses of the solver's rows, which pass 3 does not simulate again
        dict set candidate misses [dict filter [dict get $candidate misses] key standby hold_mismatch hold_access vneg_window vread_window]
        set mine [lmap result $first {expr {[dict get $result id] eq $id ? $result : [continue]}}]
        foreach kind {nominal nqs sigma4 sample} {
            set $kind [lmap result $mine {expr {[dict get $result kind] eq $kind ? $result : [continue]}}]
        }
        set hold [lmap result $nominal {expr {[dict get $result bench] eq "hold" ? $result : [continue]}}]
        Check candidate hold_v {*}[Worst $hold stored0_v] [dict get $limits hold_v] max
        Check candidate read_mv {*}[Worst [Bench $nominal snm] read_mv -least] [dict get $limits read_mv] min
        Check candidate read_ua {*}[Worst [Bench $nominal read_current] read_ua -least] [dict get $limits read_ua] min
        Check candidate w0_ns {*}[Worst [Bench $nominal write] w0_ns] [dict get $limits write_ns] max
        Check candidate w1_ns {*}[Worst [Bench $nominal write] w1_ns] [dict get $limits write_ns] max
        Check candidate kept_v {*}[Worst [Bench $nominal disturb] kept_v -least] [dict get $limits kept_v] min
        Check candidate device_v {*}[Worst [concat [Bench $nominal write] [Bench $nominal disturb]] device_v] \
            [dict get $limits device_v] max
        Check candidate w0_ns_nqs {*}[Worst [Bench $nqs write] w0_ns] [dict get $limits write_ns] max
        Check candidate w1_ns_nqs {*}[Worst [Bench $nqs write] w1_ns] [dict get $limits write_ns] max
        Check candidate kept_v_nqs {*}[Worst [Bench $nqs disturb] kept_v -least] [dict get $limits kept_v] min
        Check candidate device_v_nqs {*}[Worst $nqs device_v] [dict get $limits device_v] max
        lassign [Worst [Bench $nominal disturb] wl_rise_ns -least] rise
        dict set candidate wl_rise_ns $rise
        dict set candidate solver_apart_mv [Apart $tables $candidate $hold]

        # Take hold at the four-sigma point and over the samples
        Check candidate hold4_sim_v {*}[Worst $sigma4 stored0_v] [dict get $limits hold_v] max
        set solved [dict get $candidate hold4_v]
        set simulated [dict get $candidate hold4_sim_v]
        dict set candidate solver4_apart_mv [expr {[string is double -strict $solved] && [string is double -strict $simulated]
            ? 1e3 * abs($solved - $simulated) : "missing"}]
        foreach {key value} [Samples $sample stored0_v [dict get $limits hold_v] max] {
            dict set candidate hold_samples_$key $value
        }
        if {[dict get $candidate hold_samples_failing] > 0} {
            dict set candidate misses hold_samples [dict get $candidate hold_samples_failing]
        }

        # Find the tightest read-disturb condition for the second round
        lassign [Worst [Bench $nominal disturb] kept_v -least] kept at
        dict set candidate disturb_at [expr {$kept eq "missing" ? {sf 0 1.32} : $at}]
        lappend judged $candidate
    }

    # Find read disturb's own four-sigma point of each candidate and read there under both models
    set confirmed {}
    foreach candidate $judged {
        set id [dict get $candidate id]
        puts "search: pass 3 finds the four-sigma point of read disturb of [bonsize::grid::Name $candidate]"
        set point [Disturb4 $candidate [file join $work pass3 disturb4_$id] $workers]
        if {[dict exists $point condition]} {
            dict set candidate disturb_at [dict get $point condition]
            dict set candidate disturb4_closest_v [dict get $point sigma4]
        } else {
            dict set candidate note "no four-sigma point of read disturb: [dict get $point reason]"
        }
        foreach kind {sigma4 sigma4_nqs} key {kept kept_nqs} {
            Check candidate disturb4_$kind {*}[dict get $point $key] [dict get $limits kept_v] min
        }
        lappend confirmed $candidate
    }

    # Read from settled standby over samples at the tightest condition of read disturb
    set jobs {}
    foreach candidate $confirmed {
        set at [expr {[dict exists $candidate disturb_at] ? [dict get $candidate disturb_at] : {sf 0 1.32}}]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend jobs [dict create id [dict get $candidate id] bench disturb kind sample condition $at \
                sizes [Sizes $candidate] options [list -seed $seed]]
        }
    }
    puts "search: pass 3 runs [llength $jobs] read-disturb samples at the tightest conditions"
    set second [Simulate $jobs [file join $work pass3] $workers]
    set confirmed [lmap candidate $confirmed {
        set id [dict get $candidate id]
        set runs [lmap result $second {expr {[dict get $result id] eq $id ? $result : [continue]}}]
        foreach {key value} [Samples $runs kept_v [dict get $limits kept_v] min] {
            dict set candidate disturb_samples_$key $value
        }
        if {[dict get $candidate disturb_samples_failing] > 0} {
            dict set candidate misses disturb_samples [dict get $candidate disturb_samples_failing]
        }
        set candidate
    }]
    return [bonsize::rank::Order $confirmed]
}

# Find the four-sigma point of read disturb on the candidate's schematic, as
# the sign-off row takes it, and give the kept margin of a read there under
# each model, each as {value condition}
proc bonsize::simulate::Disturb4 {candidate folder workers} {
    set sizes [Sizes $candidate]
    if {[catch {lindex [bonsize::sigma::disturb $sizes $folder $workers] 0} point]} {
        return [dict create kept {missing {}} kept_nqs {missing {}} reason $point]
    }
    set condition [dict get $point condition]
    set runs {}
    foreach rfmode {0 1} {
        set text [bonsize::sigma::Schematic $sizes]
        if {$rfmode} {
            set text [join [lmap line [split $text \n] {
                expr {[regexp -nocase {^x\S*\s.*\ysg13_lv_[np]mos\y} $line] ? "$line rfmode=1" : $line}
            }] \n]
        }
        set run [file join $folder point_rfmode$rfmode]
        file delete -force $run
        set cells [file normalize [file join $run cells.spice]]
        bonsize::sigma::Spill $cells [bonsize::sigma::netlist $text [dict get $point shifts]]
        lappend runs $run [bonsize::sigma::Reading $sizes $condition $cells {xa q xb qb xc q xd qb}]
    }
    set results [bonsize::ngspice::pool $runs $workers]
    foreach rfmode {0 1} kind {kept kept_nqs} {
        lassign [dict get $results [file join $folder point_rfmode$rfmode]] status figures
        if {$status ne "ok" || ![dict exists $figures kept_v]} {
            dict set point $kind [list missing $condition]
        } else {
            dict set point $kind [list [dict get $figures kept_v] $condition]
        }
    }
    return $point
}

proc bonsize::simulate::Bench {results bench} {
    return [lmap result $results {expr {[dict get $result bench] eq $bench ? $result : [continue]}}]
}

# Sum up a figure over mismatch samples: how many fail, and the mean and standard deviation
proc bonsize::simulate::Samples {results figure limit sense} {
    set values {}
    set failing 0
    foreach result $results {
        if {[dict get $result status] ne "ok" || ![dict exists $result figures $figure]} {
            incr failing
            continue
        }
        set value [dict get $result figures $figure]
        lappend values $value
        if {($sense eq "max" && $value > $limit) || ($sense eq "min" && $value < $limit)} {
            incr failing
        }
    }
    set count [llength $values]
    if {$count < 2} {
        return [list failing $failing count $count mean "" sd "" mean4sd ""]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sd [expr {sqrt($square / ($count - 1))}]
    set far [expr {$sense eq "max" ? $mean + 4 * $sd : $mean - 4 * $sd}]
    return [list failing $failing count $count mean $mean sd $sd mean4sd $far]
}

# Give the largest stored-0 difference between the solver and the hold runs, in mV
proc bonsize::simulate::Apart {tables candidate holds} {
    set cell [bonsize::screen::Cell $candidate]
    set apart 0.0
    foreach result $holds {
        if {[dict get $result status] ne "ok" || ![dict exists $result figures stored0_v]} {
            return missing
        }
        set condition [dict get $result condition]
        set solved [bonsize::balance::solve [dict get $tables $condition] $cell -vneg [dict get $candidate vneg]]
        if {[dict get $solved state] ne "held"} {
            return missing
        }
        set apart [expr {max($apart, 1e3 * abs([dict get $solved stored0_v] - [dict get $result figures stored0_v]))}]
    }
    return $apart
}
