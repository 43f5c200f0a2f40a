# bitcell6t conventional 6T cell

bonsize::drawable bitcell6t {pass_w {0.15 0.6} pass_l {0.13 0.5} pulldown_w {0.15 0.8} pulldown_l {0.13 0.5} pullup_w {0.15 0.6} pullup_l {0.13 0.5}}

namespace eval bitcell6t {}

# Place every shape of the cell from its sizes, without Magic, giving each coordinate by
# name with the outline (width, height) and the painted extent (bbox).
# Run one n strip and one p strip across the cell, the inverter gates crossing both, with the
# access gates at the ends of the n strip. Straddle the top and bottom edges with the ties and
# rails as bitcell4t does, so that rows mirrored about those edges share them.
proc bitcell6t::geometry {sizes} {
    set given [draw::sizes $sizes {pass_w pass_l pulldown_w pulldown_l pullup_w pullup_l}]
    dict with given {}

    # Take the SG13G2 rules in use
    set rules $draw::rules
    dict with rules {}

    # Set the rail, strap and line widths (um)
    set railHalf 0.11
    set strapHalf 0.10
    set lineHalf 0.12

    # Size the contact pads
    set pad [draw::snap [expr {$cont + 2 * $contActive}]]
    set pitch [draw::snap [expr {$cont + $contSpace}]]
    set half [expr {$cont / 2}]
    set tieHalf [expr {$pad / 2}]
    set viaPadHalf [expr {$via / 2 + $viaEndcap}]
    set viaPadRise [expr {$via / 2 + $viaEnclosure}]
    set padRise [expr {$half + $metalEndcap}]

    # Give each contact column its diffusion height, bl to blb
    set down [expr {max($pad, $pulldown_w)}]
    set nColumns [list [expr {max($pad, $pass_w)}] [expr {max($down, $pass_w)}] $down \
        [expr {max($down, $pass_w)}] [expr {max($pad, $pass_w)}]]
    set pColumn [expr {max($pad, $pullup_w)}]

    # Move a contact away from a gate where its column stands taller than the channel, so
    # that the column keeps the poly-to-diffusion space from the gate's end cap
    set gates {}
    foreach index {0 1 2 3} {
        set left [lindex $nColumns $index]
        set right [lindex $nColumns [expr {$index + 1}]]
        if {$index == 0 || $index == 3} {
            set length $pass_l
            set leftGap [Gap $left $pass_w $contGate $polyActive $contActive]
            set rightGap [Gap $right $pass_w $contGate $polyActive $contActive]
        } else {
            set length [expr {max($pulldown_l, $pullup_l)}]
            set leftGap [expr {max([Gap $left $pulldown_w $contGate $polyActive $contActive],
                [Gap $pColumn $pullup_w $contGate $polyActive $contActive])}]
            set rightGap [expr {max([Gap $right $pulldown_w $contGate $polyActive $contActive],
                [Gap $pColumn $pullup_w $contGate $polyActive $contActive])}]
        }
        lappend gates [list $length $leftGap $rightGap]
    }

    # Place the columns and gate centres
    set xs [list [draw::snap [expr {$activeSpace / 2 + $pad / 2}]]]
    set gateXs {}
    foreach gate $gates {
        lassign $gate length leftGap rightGap
        set x [lindex $xs end]
        lappend gateXs [expr {$x + $half + $leftGap + $length / 2}]
        lappend xs [draw::snap [expr {$x + $cont + $leftGap + $length + $rightGap}]]
    }
    lassign $xs c0 c1 c2 c3 c4
    lassign $gateXs accessAX inverterAX inverterBX accessBX
    set width [draw::snap [expr {$c4 + $pad / 2 + $activeSpace / 2}]]

    # Stack the word line over the vss rail and its tie
    set yWord [draw::snap [expr {max($railHalf + $metalSpace + $strapHalf, $tieHalf + $polyActive + $pad / 2)}]]
    set wordBottom [expr {$yWord - $polyWidth / 2}]
    set wordTop [expr {$yWord + $polyWidth / 2}]

    # Stack the n strip, whose inverter gates end a poly space above the word line
    set nBottom [draw::snap [expr {max($wordTop + $polySpace + $polyEndcap, $yWord + $pad / 2 + $polyActive,
        $yWord + $strapHalf + $metalSpace + $padRise - $pad / 2)}]]
    set nTop [expr {$nBottom + [tcl::mathfunc::max {*}$nColumns]}]
    set yN [expr {$nBottom + $pad / 2}]

    # Reach the via pads down to a metal space above the strap, for Metal1's least area (M1.d)
    set viaPadBottom [expr {$yWord + $strapHalf + $metalSpace}]

    # Place the cross-coupling contacts in the gap, a metal space from the q and qb lines
    set padAX [draw::snap [expr {max($inverterAX, $c1 + $half + $metalSpace + $half)}]]
    set padBX [draw::snap [expr {min($inverterBX, $c3 - $half - $metalSpace - $half)}]]
    set yLow [draw::snap [expr {max($nTop + $polyContActive + $half,
        $yN + $viaPadRise + $metalSpace + $padRise, $yN + $padRise + $metalSpace + $half)}]]

    # Keep both poly pads apart, and both metal pads from the other route
    set apart [expr {$padBX - $padAX - $pad}]
    set rise [expr {$apart >= $polySpace ? $padRise + $metalSpace + $half : max($pad + $polySpace,
        $padRise + $metalSpace + $half)}]
    set yHigh [draw::snap [expr {$yLow + $rise}]]

    # Stack the n-well edge and the p strip
    set wellBottom [draw::snap [expr {$nTop + $wellActive}]]
    set pBottom [draw::snap [expr {max($wellBottom + $wellActive, $yHigh + $polyContActive + $half,
        $yHigh + $padRise + $metalSpace + $padRise - $pad / 2)}]]
    set pTop [expr {$pBottom + $pColumn}]
    set yP [expr {$pBottom + $pad / 2}]

    # Close the cell with the n-well tie and the vdda rail
    set height [draw::snap [expr {max($pTop + $tapGate + $tieHalf,
        $pBottom + $pullup_w + $polyEndcap + $polyActive + $tieHalf,
        $yP + $padRise + $metalSpace + $railHalf)}]]
    set wellSide $wellTie
    set wellTop [expr {$height + $tieHalf + $wellTie}]

    # Bound the paint: the n-well at the sides and top, the substrate tie at the bottom
    set bbox [list -$wellSide [expr {-max($tieHalf, $viaPadHalf)}] [expr {$width + $wellSide}] $wellTop]

    return [draw::collect]
}

# Give the space from a contact to a gate beside it
proc bitcell6t::Gap {column channel contGate polyActive contActive} {
    return [expr {$column > $channel + 1e-9 ? $polyActive + $contActive : $contGate}]
}

# Paint the cell at its geometry
proc bitcell6t::draw {sizes} {
    set geometry [geometry $sizes]
    dict with geometry {}
    puts [format "bitcell6t: pass %s/%s um, pull-down %s/%s um, pull-up %s/%s um, cell %.3f x %.3f um" \
        $pass_w $pass_l $pulldown_w $pulldown_l $pullup_w $pullup_l $width $height]

    # Paint the n-well over the p strip and its tie
    draw::rect nwell -$wellSide $wellBottom [expr {$width + $wellSide}] $wellTop

    # Paint the substrate tie and vss rail
    draw::tie psd psc 0 $width $tieHalf $pitch $cont
    draw::rect metal1 0 -$railHalf $width $railHalf

    # Paint the n-well tie and vdda rail
    draw::tie nsd nsc $height $width $tieHalf $pitch $cont
    draw::rect metal1 0 [expr {$height - $railHalf}] $width [expr {$height + $railHalf}]

    # Paint the n strip, each column at its height and each channel at its width
    foreach x $xs column $nColumns {
        draw::rect ndiff [expr {$x - $pad / 2}] $nBottom [expr {$x + $pad / 2}] [expr {$nBottom + $column}]
    }
    foreach index {0 1 2 3} channel [list $pass_w $pulldown_w $pulldown_w $pass_w] {
        draw::rect ndiff [lindex $xs $index] $nBottom [lindex $xs [expr {$index + 1}]] [expr {$nBottom + $channel}]
    }

    # Paint the p strip between q and qb
    foreach x [list $c1 $c2 $c3] {
        draw::rect pdiff [expr {$x - $pad / 2}] $pBottom [expr {$x + $pad / 2}] [expr {$pBottom + $pColumn}]
    }
    draw::rect pdiff $c1 $pBottom $c3 [expr {$pBottom + $pullup_w}]

    # Run the word-line poly and strap, and drop the access gates from it
    draw::rect poly 0 $wordBottom $width $wordTop
    foreach x [list $accessAX $accessBX] {
        draw::rect poly [expr {$x - $pass_l / 2}] $wordBottom [expr {$x + $pass_l / 2}] \
            [expr {$nBottom + $pass_w + $polyEndcap}]
    }
    draw::rect poly [expr {$accessAX - $pad / 2}] [expr {$yWord - $pad / 2}] \
        [expr {$accessAX + $pad / 2}] [expr {$yWord + $pad / 2}]
    draw::cut pc $accessAX $yWord $cont
    draw::rect metal1 0 [expr {$yWord - $strapHalf}] $width [expr {$yWord + $strapHalf}]

    # Run each inverter gate over both strips, at each strip's length up to a poly-to-diffusion
    # space from the strips and at the longer length between, so that no jog leaves a notch
    # beside a contact pad
    set between [expr {max($pulldown_l, $pullup_l)}]
    set betweenBottom [expr {$nTop + $polyActive}]
    set betweenTop [expr {$pBottom - $polyActive}]
    foreach x [list $inverterAX $inverterBX] {
        draw::rect poly [expr {$x - $pulldown_l / 2}] [expr {$nBottom - $polyEndcap}] \
            [expr {$x + $pulldown_l / 2}] $betweenBottom
        draw::rect poly [expr {$x - $between / 2}] $betweenBottom [expr {$x + $between / 2}] $betweenTop
        draw::rect poly [expr {$x - $pullup_l / 2}] $betweenTop \
            [expr {$x + $pullup_l / 2}] [expr {$pBottom + $pullup_w + $polyEndcap}]
    }

    # Contact the n strip, with vias up to the bitlines and the vss line
    foreach x $xs {
        draw::cut ndc $x $yN $cont
    }
    foreach x [list $c0 $c2 $c4] {
        draw::rect metal1 [expr {$x - $viaPadHalf}] $viaPadBottom [expr {$x + $viaPadHalf}] [expr {$yN + $viaPadRise}]
        draw::cut via1 $x $yN $via
    }

    # Contact the p strip and run vdda up to its rail
    foreach x [list $c1 $c2 $c3] {
        draw::cut pdc $x $yP $cont
    }
    draw::rect metal1 [expr {$c2 - $half}] [expr {$yP - $padRise}] [expr {$c2 + $half}] [expr {$height - $railHalf}]

    # Join each storage node's two strips
    foreach x [list $c1 $c3] {
        draw::rect metal1 [expr {$x - $half}] [expr {$yN - $padRise}] [expr {$x + $half}] [expr {$yP + $padRise}]
    }

    # Cross-couple gate B to q low in the gap and gate A to qb above it
    foreach x [list $padBX $padAX] y [list $yLow $yHigh] {
        draw::rect poly [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
        draw::cut pc $x $y $cont
        draw::rect metal1 [expr {$x - $half}] [expr {$y - $padRise}] [expr {$x + $half}] [expr {$y + $padRise}]
    }
    draw::rect metal1 [expr {$c1 - $half}] [expr {$yLow - $half}] [expr {$padBX + $half}] [expr {$yLow + $half}]
    draw::rect metal1 [expr {$padAX - $half}] [expr {$yHigh - $half}] [expr {$c3 + $half}] [expr {$yHigh + $half}]

    # Run the bitlines and the vss line, which meets the rail through a via on the edge
    foreach x [list $c0 $c2 $c4] {
        draw::rect metal2 [expr {$x - $lineHalf}] 0 [expr {$x + $lineHalf}] $height
    }
    draw::rect metal2 [expr {$c2 - $lineHalf}] -$viaPadHalf [expr {$c2 + $lineHalf}] 0
    draw::cut via1 $c2 0 $via

    # Label the ports
    draw::pin bl metal2 1 signal [expr {$c0 - $lineHalf}] 0 [expr {$c0 + $lineHalf}] $height
    draw::pin blb metal2 2 signal [expr {$c4 - $lineHalf}] 0 [expr {$c4 + $lineHalf}] $height
    draw::pin wl metal1 3 signal 0 [expr {$yWord - $strapHalf}] $width [expr {$yWord + $strapHalf}]
    draw::pin vdda metal1 4 power 0 [expr {$height - $railHalf}] $width [expr {$height + $railHalf}]
    draw::pin vss metal1 5 ground 0 -$railHalf $width $railHalf

    # Record the outline for the tiler
    draw::outline $width $height
}
