# Static margin tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Round a list of numbers to 1 uV or 1 nA
proc rounded {values {scale 1e6}} {
    lmap value $values {expr {round($value * $scale) / $scale}}
}

# Round a list of points
proc points {values} {
    lmap point $values {rounded $point}
}

# Butterfly with a hand-worked square
#
# Both inverters hold 1.1 V up to a 0.5 V input, fall in a straight line to
# 0.1 V at 0.7 V and hold 0.1 V above it. In the q, qb plane the forward curve
# turns at (0.5, 1.1) and (0.7, 0.1), and the mirrored backward curve turns at
# (0.1, 0.7) and (1.1, 0.5). The curves cross at (0.1, 1.1), (0.6, 0.6) and
# (1.1, 0.1). In the upper lobe the backward turn (0.1, 0.7) and the forward
# turn (0.5, 1.1) are 0.4 V apart in both q and qb, so they are opposite
# corners of a 0.4 V square. Both curves are straight between turns, so no
# other corner pair lies further apart along the diagonal, and the lower lobe
# is the mirror image. Each lobe holds a 0.4 V square.

test butterfly-hand {a symmetric butterfly gives the hand-worked 0.4 V square} -body {
    set curve [inverter 1.1 0.1 0.5 0.7]
    set square [bonsize::margins::butterfly $curve $curve]
    list [rounded [dict get $square margin]] [rounded [dict get $square lobes]] \
        [points [dict get $square crossings]]
} -result {0.4 {0.4 0.4} {{0.1 1.1} {0.6 0.6} {1.1 0.1}}}

# Ideal inverters that reach both rails
#
# Each falls from 1.2 V at 0.5 V to 0 V at 0.7 V. The stable points sit on the
# corners of the sweep, (0, 1.2) and (1.2, 0), where the two curves end
# together. In the upper lobe the backward turn (0, 0.7) and the forward turn
# (0.5, 1.2) are 0.5 V apart both ways, so each lobe holds a 0.5 V square.

test butterfly-rails {ideal rail-to-rail inverters give the hand-worked 0.5 V square} -body {
    set curve [inverter 1.2 0.0 0.5 0.7]
    set square [bonsize::margins::butterfly $curve $curve]
    list [rounded [dict get $square margin]] [rounded [dict get $square lobes]] \
        [points [dict get $square crossings]]
} -result {0.5 {0.5 0.5} {{0.0 1.2} {0.6 0.6} {1.2 0.0}}}

# Unequal lobes
#
# The forward inverter falls from 1.1 V at 0.5 V to 0.1 V at 0.8 V, the
# backward one from 1.1 V at 0.4 V to 0.1 V at 0.7 V. In the upper lobe the
# backward turn (0.1, 0.7) and the forward turn (0.5, 1.1) are 0.4 V apart both
# ways, so it holds 0.4 V. In the lower lobe the forward turn (0.8, 0.1) and the
# backward turn (1.1, 0.4) are 0.3 V apart both ways, so it holds 0.3 V. The
# margin is the smaller, 0.3 V. Swapping the sweeps mirrors the plot and swaps
# the lobes.

test butterfly-upper-larger {the smaller lower lobe sets the margin} -body {
    set square [bonsize::margins::butterfly [inverter 1.1 0.1 0.5 0.8] [inverter 1.1 0.1 0.4 0.7]]
    list [rounded [dict get $square margin]] [rounded [dict get $square lobes]]
} -result {0.3 {0.4 0.3}}

test butterfly-lower-larger {the smaller upper lobe sets the margin} -body {
    set square [bonsize::margins::butterfly [inverter 1.1 0.1 0.4 0.7] [inverter 1.1 0.1 0.5 0.8]]
    list [rounded [dict get $square margin]] [rounded [dict get $square lobes]]
} -result {0.3 {0.3 0.4}}

# Two inverters with a gain of 0.5 cross once, at q = qb = 0.9 V / 1.5
test butterfly-one-crossing {curves that cross once have no lobe and no margin} -body {
    set curve [inverter 0.9 0.3 0.0 1.2]
    set square [bonsize::margins::butterfly $curve $curve]
    list [rounded [dict get $square margin]] [rounded [dict get $square lobes]] \
        [points [dict get $square crossings]]
} -result {0.0 {} {{0.6 0.6}}}

test butterfly-no-overlap {curves on separate spans fail} -body {
    bonsize::margins::butterfly {{0.0 1.2} {0.1 1.1}} {{0.0 -5.0} {0.1 -5.1}}
} -returnCodes error -result {the two transfer curves do not overlap}

# Round a list of sizes in V to 10 uV, given in mV
proc millivolts {values} {
    lmap value $values {expr {round($value * 1e5) / 100.0}}
}

# Read the butterfly of a run folder as forward and backward curves
proc curves {folder} {
    set forward [lmap row [bonsize::margins::sweep [case $folder snm_forward.dat] 4] {lrange $row 0 1}]
    list $forward [bonsize::margins::sweep [case $folder snm_backward.dat] 2]
}

# Real butterfly with five crossings
#
# margins_five_uneven is an snm run at tt, 27 C and 1.2 V of a cell with
# 0.4/2.0 um access and 0.15/0.40 um latch devices, the clamp at 0.33 um for a
# word line at 0.840 V, and xpb widened to 0.153 um. The curves cross at q near
# 32, 79, 209, 527 and 636 mV. The middle crossing is a third stable point with
# both nodes part way down, and the lobes beside it hold 6.88 mV and 10.84 mV.
# Each data state keeps the lobe next to it, 7.20 mV for q low and 2.38 mV for
# q high, so the margin is 2.38 mV. Swapping the sweeps mirrors the plot.

test butterfly-five-uneven {five crossings give the lobes next to the data states} -body {
    set square [bonsize::margins::butterfly {*}[curves margins_five_uneven]]
    list [millivolts [dict get $square margin]] [millivolts [dict get $square lobes]] \
        [llength [dict get $square crossings]]
} -result {2.38 {7.2 2.38} 5}

test butterfly-five-swapped {swapped sweeps with five crossings swap the lobes} -body {
    lassign [curves margins_five_uneven] forward backward
    set square [bonsize::margins::butterfly $backward $forward]
    list [millivolts [dict get $square margin]] [millivolts [dict get $square lobes]] \
        [llength [dict get $square crossings]]
} -result {2.38 {2.38 7.2} 5}

# A wiggle beside a data state
#
# The backward inverter gives q = 1.2 V - 0.25 qb up to qb = 0.4 V, falls in a
# straight line to 0.1 V at 0.7 V and holds 0.1 V above it. The forward one
# holds 1.1 V up to 0.5 V, falls to 0.4 V at 0.7 V, holds 0.4 V to 1.05 V and
# then wiggles through 0.38, 0.32, 0.18, 0.12 and 0.1 V every 25 mV. The curves
# cross at (0.1, 1.1), (0.6625, 0.53125), (1.1125, 0.35), (1.1375, 0.25) and
# (1.1625, 0.15). The stable point at (1.1125, 0.35) holds the same data as
# (1.1625, 0.15), so no lobe separates the states and the margin is undefined.

test butterfly-wiggle {a stable point beside a data state fails} -body {
    bonsize::margins::butterfly \
        {{0.0 1.1} {0.5 1.1} {0.7 0.4} {1.05 0.4} {1.1 0.38} {1.125 0.32} {1.15 0.18} {1.175 0.12} {1.2 0.1}} \
        {{0.0 1.2} {0.4 1.1} {0.7 0.1} {1.2 0.1}}
} -returnCodes error -result {the transfer curves cross 5 times with the middle stable point at (1.113, 0.35) V beside a data state, so the read margin is undefined}

# The middle stable point of five crossings is beside a data state when it lies
# in the outer quarter of the crossings' span, here 0 to 1 with quarters at 0.25 and 0.75

test beside-low {a middle zero just inside the low quarter is beside, just outside is not} -body {
    list [bonsize::margins::Beside {0 0.1 0.249 0.8 1.0}] [bonsize::margins::Beside {0 0.1 0.251 0.8 1.0}]
} -result {1 0}

test beside-high {a middle zero just inside the high quarter is beside, just outside is not} -body {
    list [bonsize::margins::Beside {0 0.2 0.751 0.9 1.0}] [bonsize::margins::Beside {0 0.2 0.749 0.9 1.0}]
} -result {1 0}

# N-curve with hand-worked margins
#
# The current into the node, sampled every 100 mV from 0 V, is
#   -10 -5 5 15 25 15 5 -5 -15 -5 5 15 25 uA
# The zeros fall midway between samples, at 0.15 V, 0.65 V and 0.95 V. The
# lobes are 0.5 V and 0.3 V wide, so the voltage margin is 0.3 V. The first
# lobe peaks at 25 uA and the second at -15 uA, so the current margin is 15 uA.
# Mirroring the curve about 0.6 V and negating the current puts the narrow,
# weak lobe first and must give the same margins.

set nCurrents {-10 -5 5 15 25 15 5 -5 -15 -5 5 15 25}

# Sample an N-curve every 100 mV from currents in uA
proc ncurve {currents {mirror 0}} {
    set points {}
    set count [llength $currents]
    for {set step 0} {$step < $count} {incr step} {
        if {$mirror} {
            set current [expr {-[lindex $currents end-$step] * 1e-6}]
        } else {
            set current [expr {[lindex $currents $step] * 1e-6}]
        }
        lappend points [list [expr {$step / 10.0}] $current]
    }
    return $points
}

test ncurve-hand {three zeros give the hand-worked margins} -body {
    set curve [bonsize::margins::ncurve [ncurve $nCurrents]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e9]
} -result {{0.15 0.65 0.95} 0.3 1.5e-5}

test ncurve-mirrored {the narrow, weak lobe first gives the same margins} -body {
    set curve [bonsize::margins::ncurve [ncurve $nCurrents 1]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e9]
} -result {{0.25 0.55 1.05} 0.3 1.5e-5}

# The N-curve of the ideal cell draws no current at either rail
test ncurve-rails {zeros at both ends of the sweep count} -body {
    set curve [bonsize::margins::ncurve [ncurve {0 10 20 30 20 10 0 -10 -20 -30 -20 -10 0}]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e9]
} -result {{0.0 0.6 1.2} 0.6 3e-5}

test ncurve-one-zero {a current that rises through zero once has one zero and no margin} -body {
    set curve [bonsize::margins::ncurve [ncurve {-30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30}]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current]]
} -result {0.6 0.0 0.0}

test ncurve-two-zeros {a curve with two zeros fails} -body {
    bonsize::margins::ncurve [ncurve {-10 -5 5 15 25 15 5 -5 -15 -25 -30 -35 -40}]
} -returnCodes error -result {the N-curve crosses zero 2 times, not once, three or five times}

# N-curve with a lobe below a nanoampere
#
# At a low word line the access device holds the low node with a current of
# a few hundred picoamperes, while the other lobe still carries microamperes.
# The current, sampled every 100 mV from 0 V, is
#   -0.4 0.4 0.8 0.4 -0.4 nA, then -8 -16 -24 -12 -4 4 12 20 uA
# The zeros fall midway between samples, at 0.05 V, 0.35 V and 0.95 V. The
# lobes are 0.3 V and 0.6 V wide and peak at 0.8 nA and -24 uA, so the voltage
# margin is 0.3 V and the current margin 0.8 nA. The mirrored curve puts the
# weak lobe last and must give the same margins.

set weakCurrents {-0.0004 0.0004 0.0008 0.0004 -0.0004 -8 -16 -24 -12 -4 4 12 20}

test ncurve-weak-lobe {a lobe of 0.8 nA beside one of 24 uA keeps its zeros} -body {
    set curve [bonsize::margins::ncurve [ncurve $weakCurrents]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e12]
} -result {{0.05 0.35 0.95} 0.3 8e-10}

test ncurve-weak-lobe-mirrored {the weak lobe last gives the same margins} -body {
    set curve [bonsize::margins::ncurve [ncurve $weakCurrents 1]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e12]
} -result {{0.25 0.85 1.15} 0.3 8e-10}

# Samples of 5 pA either side of zero beside a 24 uA lobe are solver noise, not
# a lobe. The curve keeps one falling zero in the noise and the rising one at
# 0.95 V, so it has no stable low point and fails.
test ncurve-noise-lobe {a lobe no larger than solver noise does not count} -body {
    bonsize::margins::ncurve [ncurve {-0.000005 0.000005 -0.000005 0.000005 -0.000005 -8 -16 -24 -12 -4 4 12 20}]
} -returnCodes error -result {the N-curve crosses zero 2 times, not once, three or five times}

# With a largest current of 24 uA the band is 24 pA, so a weak lobe of 25 pA
# keeps its zeros and one of 23 pA falls inside the band and fails
test ncurve-band-edge {a lobe just past the scaled band counts, one just inside does not} -body {
    set kept [bonsize::margins::ncurve [ncurve {-0.000025 0.000025 0.000025 0.000025 -0.000025 -8 -16 -24 -12 -4 4 12 20}]]
    set lost [catch {bonsize::margins::ncurve [ncurve {-0.000023 0.000023 0.000023 0.000023 -0.000023 -8 -16 -24 -12 -4 4 12 20}]} message]
    list [rounded [dict get $kept zeros]] $lost $message
} -result {{0.05 0.35 0.95} 1 {the N-curve crosses zero 2 times, not once, three or five times}}

# N-curve with a stable middle point
#
# The current, sampled every 100 mV from 0 V, is
#   -5 5 -5 -15 -5 5 15 5 -5 -15 -25 -5 5 uA
# It crosses zero at 0.05, 0.15, 0.45, 0.75 and 1.15 V. The data states sit at
# 0.05 V and 1.15 V, each held by the lobe next to it, 0.1 V wide with 5 uA and
# 0.4 V wide with -25 uA. The middle lobes belong to the stable point at 0.45 V
# and do not count, so the margins are 0.1 V and 5 uA. The mirrored curve puts
# the narrow, weak lobe last.

set fiveCurrents {-5 5 -5 -15 -5 5 15 5 -5 -15 -25 -5 5}

test ncurve-five {five zeros give the margins of the outer lobes} -body {
    set curve [bonsize::margins::ncurve [ncurve $fiveCurrents]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e9]
} -result {{0.05 0.15 0.45 0.75 1.15} 0.1 5e-6}

test ncurve-five-mirrored {the narrow, weak outer lobe last gives the same margins} -body {
    set curve [bonsize::margins::ncurve [ncurve $fiveCurrents 1]]
    list [rounded [dict get $curve zeros]] [rounded [dict get $curve voltage]] \
        [rounded [dict get $curve current] 1e9]
} -result {{0.05 0.45 0.75 1.05 1.15} 0.1 5e-6}

test ncurve-seven-zeros {a curve with seven zeros fails} -body {
    bonsize::margins::ncurve [ncurve {-5 5 -5 5 -5 5 -5 5 15 25 35 45 55}]
} -returnCodes error -result {the N-curve crosses zero 7 times, more than the five of a cell with a stable middle point}

# Read sweep files

test sweep-good {a good two-column sweep reads} -body {
    set rows [bonsize::margins::sweep [case sweep_good.dat] 2]
    list [llength $rows] [rounded [lindex $rows 11]]
} -result {25 {0.55 0.85}}

test sweep-short {a sweep of 10 points fails} -body {
    bonsize::margins::sweep [case sweep_short.dat] 2
} -returnCodes error -match glob -result {*sweep_short.dat: 10 points, fewer than 20}

test sweep-cut {a sweep whose last line lost a column fails} -body {
    bonsize::margins::sweep [case sweep_cut.dat] 2
} -returnCodes error -match glob -result {*sweep_cut.dat line 25: expected 2 numbers, found 1}

test sweep-garbled {a letter O in a number fails} -body {
    bonsize::margins::sweep [case sweep_garbled.dat] 2
} -returnCodes error -match glob -result {*sweep_garbled.dat line 7: '1.1000O000e+00' is not a number}

test sweep-missing {a missing sweep file fails} -body {
    bonsize::margins::sweep [case sweep_none.dat] 2
} -returnCodes error -match glob -result {*sweep_none.dat: no such output file}

test sweep-not-rising {a forced voltage that repeats fails} -body {
    bonsize::margins::sweep [case sweep_falling.dat] 2
} -returnCodes error -match glob -result {*sweep_falling.dat: the forced voltage does not rise at 5.50000000e-01 V}

test sweep-columns {a two-column file read as the forward sweep fails} -body {
    bonsize::margins::sweep [case sweep_good.dat] 4
} -returnCodes error -match glob -result {*sweep_good.dat line 1: expected 4 numbers, found 2}

# Read a run folder
#
# snm_symmetric holds the butterfly of butterfly-hand, sampled every 50 mV,
# and an N-curve of 100 uA/V^3 (v - 0.1)(v - 0.6)(v - 1.1) into the node. The
# forward file stores the forcing source's branch current, which is minus that.
# The read margin is 400 mV, the N-curve zeros sit on the butterfly crossings,
# and both N-curve lobes are 500 mV wide. The largest sample of the current is
# 4.8 uA at 0.3 V and 0.9 V.

test snm-symmetric {a symmetric folder gives the hand-worked figures} -body {
    set figures [bonsize::margins::snm [case snm_symmetric]]
    list [rounded [dict get $figures read_mv] 1e3] [rounded [dict get $figures svnm_mv] 1e3] \
        [rounded [dict get $figures sinm_ua] 1e3] [expr {[dict get $figures points_apart_mv] < 1e-6}] \
        [dict get $figures views_agree]
} -result {400.0 500.0 4.8 1 1}

# snm_single holds the one-crossing curves of butterfly-one-crossing and a
# current into the node of 20 uA/V (v - 0.6), so both views see one point
test snm-single {a folder with one equilibrium point gives no margin} -body {
    set figures [bonsize::margins::snm [case snm_single]]
    list [rounded [dict get $figures read_mv]] [rounded [dict get $figures svnm_mv]] \
        [rounded [dict get $figures points_apart_mv]] [dict get $figures views_agree]
} -result {0.0 0.0 0.0 1}

# snm_mismatch holds the butterfly of snm_symmetric with a current that
# crosses zero only at 0.6 V
test snm-mismatch {a butterfly of three crossings with an N-curve of one zero fails} -body {
    bonsize::margins::snm [case snm_mismatch]
} -returnCodes error -result {the butterfly has 3 equilibrium points and the N-curve 1}

# Real runs of the snm bench
#
# Each margins_ folder holds the deck and cell of an ngspice run at tt, 27 C and
# 1.2 V, with the sweeps thinned to the rows that linear interpolation needs.
# All use 0.4/2.0 um access devices.
#
# | Folder                 | Latch        | xpb width | Clamp   | Word line | Crossings |
# |------------------------|--------------|-----------|---------|-----------|-----------|
# | margins_low_read       | 0.15/0.13 um | 0.15 um   | 2.1 um  | 87.3 mV   | 3         |
# | margins_five_crossings | 0.15/0.40 um | 0.15 um   | 0.33 um | 840 mV    | 5         |
# | margins_five_uneven    | 0.15/0.40 um | 0.153 um  | 0.33 um | 840 mV    | 5         |
#
# At the low word line the access device holds the low node against the off
# pMOS with at most 0.672 nA, while the other lobe peaks at 19 uA. The N-curve
# crosses zero at 20.2 mV, 962.1 mV and 1199.99 mV, on the butterfly's points.

test ncurve-low-read {the real N-curve at a low word line has three zeros} -body {
    set points [lmap row [bonsize::margins::sweep [case margins_low_read snm_forward.dat] 4] {
        list [lindex $row 0] [expr {-[lindex $row 3]}]
    }]
    set curve [bonsize::margins::ncurve $points]
    list [rounded [dict get $curve zeros] 1e5] [rounded [dict get $curve current] 1e12]
} -result {{0.02022 0.96213 1.19999} 6.72e-10}

test snm-low-read {a low word line gives the read margin and the weak lobe's current} -body {
    set figures [bonsize::margins::snm [case margins_low_read]]
    list [rounded [dict get $figures read_mv] 1e2] [rounded [dict get $figures svnm_mv] 1e2] \
        [rounded [dict get $figures sinm_ua] 1e6] [expr {[dict get $figures points_apart_mv] < 0.1}] \
        [dict get $figures views_agree]
} -result {220.43 237.86 0.000672 1 1}

# The symmetric cell at 840 mV crosses at q near 37, 64, 224, 522 and 637 mV.
# The outer lobes hold 2.64 mV and the middle ones 9.94 mV, which only bound
# the stable point at q = qb = 224 mV. The N-curve's outer lobes are 26.9 mV
# and 115.5 mV wide.

test snm-five-crossings {five crossings give the outer lobes' margins} -body {
    set figures [bonsize::margins::snm [case margins_five_crossings]]
    list [rounded [dict get $figures read_mv] 1e2] [rounded [dict get $figures svnm_mv] 1e2] \
        [rounded [dict get $figures sinm_ua] 1e4] [expr {[dict get $figures points_apart_mv] < 0.1}] \
        [dict get $figures views_agree]
} -result {2.64 26.95 0.0795 1 1}

test snm-five-uneven {five uneven crossings give the smaller outer lobe} -body {
    set figures [bonsize::margins::snm [case margins_five_uneven]]
    list [rounded [dict get $figures read_mv] 1e2] [rounded [dict get $figures svnm_mv] 1e2] \
        [rounded [dict get $figures sinm_ua] 1e4] [expr {[dict get $figures points_apart_mv] < 0.1}] \
        [dict get $figures views_agree]
} -result {2.38 46.91 0.0718 1 1}

# The sweeps of the double_access_width fault at TT, 85 C and 1.32 V, from the
# extracted cell with a 3.0/2.0 um access device, as the fault run of the sign-off wrote them
test snm-five-fault {the doubled-width fault's five crossings give a margin under 80 mV} -body {
    set figures [bonsize::margins::snm [case margins_five_fault]]
    list [rounded [dict get $figures read_mv] 1e2] [rounded [dict get $figures svnm_mv] 1e2] \
        [expr {[dict get $figures read_mv] < 80}] [dict get $figures views_agree]
} -result {22.25 100.53 1 1}

test snm-no-backward {a folder without the backward sweep fails} -body {
    bonsize::margins::snm [case snm_nobackward]
} -returnCodes error -match glob -result {*snm_backward.dat: no such output file}

test snm-no-folder {a missing folder fails} -body {
    bonsize::margins::snm [case snm_none]
} -returnCodes error -match glob -result {*snm_forward.dat: no such output file}

# Read current from a saved operating point

test current-a-lower {the lesser current is taken when xa reads less} -body {
    set figures [bonsize::margins::current [case read_current a_lower]]
    list [format %.4f [dict get $figures read_ua]] [format %.3f [dict get $figures read_level_v]]
} -result {1.2100 0.380}

test current-b-lower {the lesser current is taken when xb reads less} -body {
    format %.4f [dict get [bonsize::margins::current [case read_current b_lower]] read_ua]
} -result 1.2100

test current-collapsed {a cell whose stored-1 node has collapsed gives no current} -body {
    bonsize::margins::current [case read_current collapsed]
} -returnCodes error -match glob -result {*read_current.dat: xb has lost its state, with the stored-0 node at 0.110 V and the stored-1 node at 0.110 V, so it gives no read current}

test current-stored0-high {a stored-0 node above mid-supply gives no current} -body {
    bonsize::margins::current [case read_current stored0_high]
} -returnCodes error -match glob -result {*xa has lost its state, with the stored-0 node at 0.550 V*}

test current-missing {a run without its output fails} -body {
    bonsize::margins::current [case read_current missing]
} -returnCodes error -match glob -result {*missing/read_current.dat: no such output file}

test current-garbled {a letter O in a current fails} -body {
    bonsize::margins::current [case read_current garbled]
} -returnCodes error -match glob -result {*read_current.dat line 1: '1.21000000e-O6' is not a number}

test current-short {a row without its last vector fails} -body {
    bonsize::margins::current [case read_current short]
} -returnCodes error -match glob -result {*read_current.dat line 1: expected 16 numbers, found 14}

test current-two-rows {two rows are not one operating point} -body {
    bonsize::margins::current [case read_current two_rows]
} -returnCodes error -match glob -result {*read_current.dat: 2 rows, expected one operating point}

finish
