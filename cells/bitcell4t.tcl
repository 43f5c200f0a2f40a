# bitcell4t loadless 4T cell

bonsize::drawable bitcell4t {access_w {0.15 6.0} access_l {0.13 5.0} access_fingers {1 2} latch_w {0.15 0.6} latch_l {0.13 2.0}}

namespace eval bitcell4t {}

# Place every shape of the cell from its sizes, without Magic, giving each coordinate by
# name with the outline (width, height) and the painted extent (bbox).
# Straddle the top and bottom edges with the ties and rails, so that rows mirrored about
# those edges share them. The word line, n-well and ties run to both sides to join the next column.
# Two access fingers fold each access device about its storage row, with a bitline row above and below.
proc bitcell4t::geometry {sizes} {
    set given [draw::sizes $sizes {access_w access_l latch_w latch_l}]
    dict with given {}

    # Take the SG13G2 rules in use
    set rules $draw::rules
    dict with rules {}

    # Split each access device into its fingers
    set access_fingers [dict get $sizes access_fingers]
    if {$access_fingers != 1 && $access_fingers != 2} {
        error "access_fingers $access_fingers is not 1 or 2"
    }
    set folded [expr {$access_fingers == 2}]
    set finger [expr {double($access_w) / $access_fingers}]
    if {abs($finger / $draw::grid - round($finger / $draw::grid)) > 1e-6} {
        error "access_w $access_w um in $access_fingers fingers gives fingers of [format %g $finger] um, off the 5 nm grid"
    }
    if {$finger < $activeWidth - 1e-9} {
        error "access_w $access_w um in $access_fingers fingers gives fingers of [format %g $finger] um, under the least width of $activeWidth um"
    }

    # Set the rail, strap and bitline widths (um)
    set railHalf 0.11
    set strapHalf 0.10
    set bitlineHalf 0.12

    # Size the contact pads
    set pad [draw::snap [expr {$cont + 2 * $contActive}]]
    set pitch [draw::snap [expr {$cont + $contSpace}]]
    set accessPad [expr {max($finger, $pad)}]
    set latchPad [expr {max($latch_w, $pad)}]

    # Move contacts away from a gate where the diffusion widens beside it, so that the
    # wide part keeps the poly-to-diffusion space from the gate's end cap
    set accessGap [expr {$finger < $pad ? $polyActive + $contActive : $contGate}]
    set latchGap [expr {$latch_w < $pad ? $polyActive + $contActive : $contGate}]
    set accessContacts [expr {max(1, int(floor(($accessPad - 2 * $contActive + $contSpace) / $pitch + 1e-9)))}]

    # Size the bitline pads and the storage route that passes the upper one on the inner side
    set contactXs {}
    for {set i 0} {$i < $accessContacts} {incr i} {
        lappend contactXs [expr {($i - ($accessContacts - 1) / 2.0) * $pitch}]
    }
    set contactsHalf [expr {[lindex $contactXs end] + $cont / 2}]
    set bitPadHalf [expr {max($via / 2 + $viaEndcap, $contactsHalf + $metalEndcap)}]
    set routeOffset [expr {$bitPadHalf + $metalSpace + $cont / 2}]

    # Place the columns, apart enough for both storage routes when folded
    set edge [expr {$activeSpace / 2}]
    set xA [draw::snap [expr {$edge + $accessPad / 2}]]
    set gatePitch [expr {$cont / 2 + $latchGap + $latch_l / 2}]
    set span [expr {max(4 * $gatePitch, $accessPad + 2 * $polyContActive + $cont)}]
    if {$folded} {
        set span [expr {max($span, 2 * ($routeOffset + $cont / 2) + $metalSpace)}]
    }
    set xB [draw::snap [expr {$xA + $span}]]
    set xMid [draw::snap [expr {($xA + $xB) / 2}]]
    set width [draw::snap [expr {$xB + $accessPad / 2 + $edge}]]
    set g1Left [draw::snap [expr {$xA + $gatePitch - $latch_l / 2}]]
    set g1Right [expr {$g1Left + $latch_l}]
    set g2Right [draw::snap [expr {$xB - $gatePitch + $latch_l / 2}]]
    set g2Left [expr {$g2Right - $latch_l}]
    set accessLeft {}
    foreach x [list $xA $xB] {
        lappend accessLeft [draw::snap [expr {$x - $finger / 2}]]
    }

    # Size the storage pads and space the pads from the full-width rail and strap. A pad
    # longer than 1 um beside those wide lines needs the wide-line space of M1.e. A folded
    # storage pad reaches on to its route.
    set storePadHalf [expr {$contactsHalf + $metalEndcap}]
    set storeInner [expr {$folded ? $routeOffset + $cont / 2 : $storePadHalf}]
    set bitPadSpace [expr {2 * $bitPadHalf > $metalWideRun ? $metalWideSpace : $metalSpace}]
    set storePadSpace [expr {$storePadHalf + $storeInner > $metalWideRun ? $metalWideSpace : $metalSpace}]

    # Stack the access rows
    set tieHalf [expr {$pad / 2}]
    set accessBottom [expr {$tieHalf + $activeSpace}]
    set yBitline [expr {$accessBottom + $contActive + $cont / 2}]
    set bitPadBottom [expr {$railHalf + $bitPadSpace}]
    set bitPadTop [expr {$yBitline + $via / 2 + $viaEnclosure}]
    set gateBottom [draw::snap [expr {max($yBitline + $cont / 2 + $accessGap,
        $bitPadTop + $bitPadSpace + $strapHalf - $access_l / 2)}]]
    set gateTop [expr {$gateBottom + $access_l}]
    set yWord [draw::snap [expr {($gateBottom + $gateTop) / 2}]]
    set storeBottom [draw::snap [expr {max($gateTop + $accessGap, $yWord + $strapHalf + $storePadSpace)}]]
    set yStore [expr {$storeBottom + $cont / 2}]
    set storeTop [expr {$storeBottom + $cont}]
    set accessTop [expr {$storeTop + $contActive}]

    # Stack the upper finger and its bitline row when folded. The upper bitline pad reaches
    # down towards the gate, since one via and one contact leave it short of the Metal1 area.
    set qPadBottom [expr {$accessTop + $polyActive}]
    if {$folded} {
        set upperGateBottom [draw::snap [expr {$storeTop + $accessGap}]]
        set upperGateTop [expr {$upperGateBottom + $access_l}]
        set padHalf [expr {$via / 2 + $viaEnclosure}]
        set upperPadHeight [expr {max(2 * $padHalf,
            ceil($metalArea / (2 * $bitPadHalf) / $draw::grid - 1e-6) * $draw::grid)}]
        set yUpperBitline [draw::snap [expr {max($upperGateTop + $accessGap + $cont / 2,
            $storeTop + max($storePadSpace, $bitPadSpace) + $upperPadHeight - $padHalf)}]]
        set upperPadTop [expr {$yUpperBitline + $padHalf}]
        set upperPadBottom [draw::snap [expr {$upperPadTop - $upperPadHeight}]]
        set accessTop [expr {$yUpperBitline + $cont / 2 + $contActive}]

        # Jog each storage route back to its column above the upper bitline pad, level
        # with the q poly contact so that the jog gives that contact its end cap
        set qPadBottom [draw::snap [expr {max($accessTop + $polyActive,
            $upperPadTop + $bitPadSpace - ($pad - $cont) / 2)}]]
        set jogBottom [expr {$qPadBottom + ($pad - $cont) / 2}]
        set jogTop [expr {$jogBottom + $cont}]
    }

    # Stack the latch rows
    set qPadTop [expr {$qPadBottom + $pad}]
    set wellBottom [expr {$accessTop + $wellActive}]
    set yLatch [draw::snap [expr {max($wellBottom + $wellActive + $latchPad / 2,
        $qPadTop + $polySpace + $polyEndcap + $latch_w / 2)}]]
    set channelBottom [draw::snap [expr {$yLatch - $latch_w / 2}]]
    set channelTop [expr {$channelBottom + $latch_w}]
    set routeBottom [expr {$channelTop + $polyEndcap + $polySpace}]
    set routeTop [expr {$routeBottom + $pad}]
    set qbContactTop [expr {$routeBottom + $contActive + $cont}]
    set height [draw::snap [expr {max($routeTop + $polyActive + $tieHalf,
        $channelTop + $tapGate + $tieHalf,
        $qbContactTop + $metalSpace + $railHalf)}]]
    set wellSide [expr {max($wellTie, $wellActive - ($xA - $pad / 2))}]
    set wellTop [expr {$height + $tieHalf + $wellTie}]
    set polyLeft [expr {min(0, [lindex $accessLeft 0] - $polyEndcap)}]
    set polyRight [expr {max($width, [lindex $accessLeft 1] + $finger + $polyEndcap)}]

    # Bound the paint: the n-well at the sides and top, the substrate tie at the bottom
    set bbox [list [expr {min(-$wellSide, $polyLeft)}] [expr {-$tieHalf}] \
        [expr {max($width + $wellSide, $polyRight)}] $wellTop]

    return [draw::collect]
}

# Paint the cell at its geometry
proc bitcell4t::draw {sizes} {
    set geometry [geometry $sizes]
    dict with geometry {}
    puts [format "bitcell4t: access %s/%s um in %s, latch %s/%s um, cell %.3f x %.3f um" \
        $access_w $access_l [expr {$folded ? "2 fingers" : "1 finger"}] $latch_w $latch_l $width $height]

    # Paint the n-well over the latch and its tie
    draw::rect nwell -$wellSide $wellBottom [expr {$width + $wellSide}] $wellTop

    # Paint the substrate tie and vss rail
    draw::tie psd psc 0 $width $tieHalf $pitch $cont
    draw::rect metal1 0 -$railHalf $width $railHalf

    # Paint the n-well tie and vdda rail
    draw::tie nsd nsc $height $width $tieHalf $pitch $cont
    draw::rect metal1 0 [expr {$height - $railHalf}] $width [expr {$height + $railHalf}]

    # Paint the access diffusions, widened at their contacts when narrow
    foreach x [list $xA $xB] left $accessLeft {
        draw::rect ndiff $left $accessBottom [expr {$left + $finger}] $accessTop
        if {$finger < $pad} {
            draw::rect ndiff [expr {$x - $pad / 2}] $accessBottom [expr {$x + $pad / 2}] \
                [expr {$yBitline + $cont / 2 + $contActive}]
            draw::rect ndiff [expr {$x - $pad / 2}] [expr {$storeBottom - $contActive}] \
                [expr {$x + $pad / 2}] [expr {$storeTop + $contActive}]
            if {$folded} {
                draw::rect ndiff [expr {$x - $pad / 2}] [expr {$yUpperBitline - $cont / 2 - $contActive}] \
                    [expr {$x + $pad / 2}] $accessTop
            }
        }
    }

    # Run the word-line poly and strap
    draw::rect poly $polyLeft $gateBottom $polyRight $gateTop
    draw::rect poly [expr {$xMid - $pad / 2}] [expr {$yWord - $pad / 2}] \
        [expr {$xMid + $pad / 2}] [expr {$yWord + $pad / 2}]
    draw::cut pc $xMid $yWord $cont
    draw::rect metal1 0 [expr {$yWord - $strapHalf}] $width [expr {$yWord + $strapHalf}]

    # Run the upper word-line poly, joined to the lower between the columns
    if {$folded} {
        draw::rect poly $polyLeft $upperGateBottom $polyRight $upperGateTop
        draw::rect poly [expr {$xMid - $polyWidth / 2}] $gateTop [expr {$xMid + $polyWidth / 2}] $upperGateBottom
    }

    # Contact the bitlines and storage nodes
    foreach x [list $xA $xB] {
        foreach offset $contactXs {
            draw::cut ndc [expr {$x + $offset}] $yBitline $cont
            draw::cut ndc [expr {$x + $offset}] $yStore $cont
        }
        draw::rect metal1 [expr {$x - $bitPadHalf}] $bitPadBottom [expr {$x + $bitPadHalf}] $bitPadTop
        draw::cut via1 $x $yBitline $via
        if {!$folded} {
            draw::rect metal1 [expr {$x - $storePadHalf}] $storeBottom \
                [expr {$x + $storePadHalf}] [expr {$storeBottom + $cont}]
        }
    }

    # Contact the upper bitline rows and route each storage node past its upper bitline pad
    if {$folded} {
        set half [expr {$cont / 2}]
        foreach x [list $xA $xB] inward {1 -1} {
            foreach offset $contactXs {
                draw::cut ndc [expr {$x + $offset}] $yUpperBitline $cont
            }
            draw::rect metal1 [expr {$x - $bitPadHalf}] $upperPadBottom [expr {$x + $bitPadHalf}] $upperPadTop
            draw::cut via1 $x $yUpperBitline $via
            set route [expr {$x + $inward * $routeOffset}]
            draw::rect metal1 [expr {$x - $inward * $storePadHalf}] $storeBottom \
                [expr {$x + $inward * $storeInner}] $storeTop
            draw::rect metal1 [expr {$route - $half}] $storeBottom [expr {$route + $half}] $jogTop
            draw::rect metal1 [expr {$x - $inward * ($half + $metalEndcap)}] $jogBottom \
                [expr {$route + $inward * $half}] $jogTop
        }
    }

    # Paint the latch diffusion, widened at its contacts when narrow
    draw::rect pdiff [expr {$xA - $pad / 2}] $channelBottom [expr {$xB + $pad / 2}] $channelTop
    if {$latch_w < $pad} {
        set padBottom [expr {$yLatch - $pad / 2}]
        set padTop [expr {$yLatch + $pad / 2}]
        set inset [expr {$latchGap - $contActive}]
        draw::rect pdiff [expr {$xA - $pad / 2}] $padBottom [expr {$g1Left - $inset}] $padTop
        draw::rect pdiff [expr {$g1Right + $inset}] $padBottom [expr {$g2Left - $inset}] $padTop
        draw::rect pdiff [expr {$g2Right + $inset}] $padBottom [expr {$xB + $pad / 2}] $padTop
    }
    foreach x [list $xA $xMid $xB] {
        draw::cut pdc $x $yLatch $cont
    }

    # Route the q-side load gate over the latch to qb
    draw::rect poly $g1Left [expr {$channelBottom - $polyEndcap}] $g1Right [expr {$routeBottom + $polyWidth}]
    draw::rect poly $g1Left $routeBottom [expr {$xB + $pad / 2}] [expr {$routeBottom + $polyWidth}]
    draw::rect poly [expr {$xB - $pad / 2}] $routeBottom [expr {$xB + $pad / 2}] $routeTop
    draw::cut pc $xB [expr {$routeBottom + $pad / 2}] $cont

    # Route the qb-side load gate under the latch to q
    draw::rect poly $g2Left [expr {$qPadTop - $polyWidth}] $g2Right [expr {$channelTop + $polyEndcap}]
    draw::rect poly [expr {$xA - $pad / 2}] [expr {$qPadTop - $polyWidth}] $g2Right $qPadTop
    draw::rect poly [expr {$xA - $pad / 2}] $qPadBottom [expr {$xA + $pad / 2}] $qPadTop
    draw::cut pc $xA [expr {$qPadBottom + $pad / 2}] $cont

    # Join q, qb and the load sources, from the jogs when folded
    set half [expr {$cont / 2}]
    set joinBottom [expr {$folded ? $jogBottom : $storeBottom}]
    draw::rect metal1 [expr {$xA - $half}] $joinBottom [expr {$xA + $half}] [expr {$yLatch + $half + $metalEndcap}]
    draw::rect metal1 [expr {$xB - $half}] $joinBottom [expr {$xB + $half}] $qbContactTop
    draw::rect metal1 [expr {$xB - $half - $metalEndcap}] [expr {$qbContactTop - $cont}] \
        [expr {$xB + $half + $metalEndcap}] $qbContactTop
    draw::rect metal1 [expr {$xMid - $half}] [expr {$yLatch - $half - $metalEndcap}] \
        [expr {$xMid + $half}] [expr {$height - $railHalf}]

    # Run the bitlines
    foreach x [list $xA $xB] {
        draw::rect metal2 [expr {$x - $bitlineHalf}] 0 [expr {$x + $bitlineHalf}] $height
    }

    # Label the ports
    draw::pin bl metal2 1 signal [expr {$xA - $bitlineHalf}] 0 [expr {$xA + $bitlineHalf}] $height
    draw::pin blb metal2 2 signal [expr {$xB - $bitlineHalf}] 0 [expr {$xB + $bitlineHalf}] $height
    draw::pin wl metal1 3 signal 0 [expr {$yWord - $strapHalf}] $width [expr {$yWord + $strapHalf}]
    draw::pin vdda metal1 4 power 0 [expr {$height - $railHalf}] $width [expr {$height + $railHalf}]
    draw::pin vss metal1 5 ground 0 -$railHalf $width $railHalf

    # Record the outline for the tiler
    draw::outline $width $height
}
