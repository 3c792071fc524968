# Drawn gilbert_core from kit cells, run by layout/draw.sh in build/layout

set kit_cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set cells [file normalize cells]

# Kit cells and PCells, kept exactly as drawn
gds readonly true
gds rescale false
gds read $kit_cells
foreach name {pmos_bleed rppd_degen rppd_iso rppd_load cmim_if} {
    gds read $cells/$name.gds
}
load gilbert_core
drc off

# Drawing helpers, in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc place {cell x y {orient ""}} {
    getcell $cell child 0 0 parent $x $y {*}$orient
}

# Magic cuts a via area into squares on a fixed grid (0.19 um cuts at a 0.41 um pitch, 0.48 um
# once the area is 1.42 um square; TopVia1 0.42 um at 0.84 um). The span below holds n cuts
# whatever the grid's phase, so an array never comes out smaller than asked.
proc cut_span {level n large} {
    if {$level == 5} {
        return [expr {$n * 0.84 + 0.62}]
    }
    expr {$n * ($large ? 0.48 : 0.41) + 0.2}
}

proc via {low high x y {nx 2} {ny 2}} {
    for {set level $low} {$level < $high} {incr level} {
        set width [cut_span $level $nx 0]
        set height [cut_span $level $ny 0]
        if {$width >= 1.42 && $height >= 1.42} {
            set width [cut_span $level $nx 1]
            set height [cut_span $level $ny 1]
        }
        set hx [expr {$width / 2.0}]
        set hy [expr {$height / 2.0}]
        set px [expr {$hx + 0.1}]
        set py [expr {$hy + 0.1}]
        rect metal$level [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        rect metal[expr {$level + 1}] [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        rect via$level [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# Horizontal tracks (y bottom, y top)
array set track {
    gnd         {0.0 2.0}
    emit_lower  {4.4 5.4}
    emit_cross  {6.0 7.0}
    emit_upper  {7.6 8.6}
    shield      {9.2 10.0}
    rf_lower    {10.6 11.2}
    rf_cross    {11.8 12.4}
    rf_upper    {13.0 13.6}
    tank_lower  {20.6 21.4}
    tank_cross  {22.2 23.0}
    tank_upper  {23.8 24.6}
    lo_n        {27.9 28.5}
    lo_p        {35.6 36.2}
    if_lower    {45.6 46.4}
    if_cross    {47.2 48.0}
    if_upper    {48.8 49.6}
    vdd         {63.0 65.0}
}
set cell_edge 31.6
set cell_top 65.6

proc mid {name} {
    global track
    lassign $track($name) low high
    expr {($low + $high) / 2.0}
}
proc bus {name layer x1 x2} {
    global track
    lassign $track($name) low high
    rect $layer $x1 $low $x2 $high
}

# Net of a side: the left half carries the p nets, the right half the n nets
proc own {side net} { expr {$side < 0 ? "${net}_p" : "${net}_n"} }
proc other {side net} { expr {$side < 0 ? "${net}_n" : "${net}_p"} }

# Every differential pair (emit, rf, tank, if) runs in two lanes, each net in the upper lane on its
# own side, so the two halves are mirror images apart from the crossover on the axis
proc lane {side net} {
    set group [lindex [split $net _] 0]
    expr {$net eq [own $side $group] ? "${group}_upper" : "${group}_lower"}
}

# A lane ends next to the crossover: p lanes at its Metal4 vias, n lanes across the axis
proc lane_wire {side net outer} {
    set inner [expr {[string match *_p $net] ? $side * 1.4 : -$side * 0.5}]
    bus [lane $side $net] metal3 $inner [expr {$side * $outer}]
}

# p steps over on Metal4, n turns on Metal3 on the axis
proc crossover {group} {
    set upper [mid ${group}_upper]
    set cross [mid ${group}_cross]
    set lower [mid ${group}_lower]
    via 3 4 -1.4 $upper
    rect metal4 -2.01 [expr {$cross - 0.5}] -0.79 $upper
    rect metal4 -2.01 [expr {$cross - 0.5}] 2.01 [expr {$cross + 0.5}]
    rect metal4 0.79 $lower 2.01 [expr {$cross + 0.5}]
    via 3 4 1.4 $lower
    rect metal3 -0.5 [expr {$lower - 0.5}] 0.5 [expr {$upper + 0.5}]
}

# Right-hand copies of the kit cells are flipped so that each half mirrors the other
proc flip {side} { expr {$side < 0 ? "" : "h"} }

# Substrate tie: p tap with its contact strip and Metal1
proc tie {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {min($x1, $x2) + 0.15}] [expr {min($y1, $y2) + 0.15}] [expr {max($x1, $x2) - 0.15}] [expr {max($y1, $y2) - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# The npn13G2 cell has its collector on Metal1 at y 1.01 to 1.25 about its origin, its base
# on Metal1 at -1.26 to -1.02 and its emitter on Metal2 at -0.785 to 0.77, all within x 0.975.

# Gm pair: eight units in one row, A B B A B A A B, common centroid and mirrored
set gm_y 16.5
foreach side {-1 1} {
    foreach offset {3.75 11.25 18.75 26.25} kind {own other other own} {
        set x [expr {$side * $offset}]
        set tank [$kind $side tank]
        set rf [$kind $side rf]
        set emit [$kind $side emit]
        place npn13G2 $x $gm_y [flip $side]

        # collector up to its tank lane
        set yt [mid [lane $side $tank]]
        rect metal1 [expr {$x - 0.4}] [expr {$gm_y + 1.1}] [expr {$x + 0.4}] $yt
        via 1 3 $x $yt

        # base down to its RF lane, on the side away from the emitter strap; the via steps out
        # so that its Metal2 pad clears the emitter riser
        set xb [expr {$x - $side * 0.575}]
        set xv [expr {$x - $side * 1.2}]
        set yr [mid [lane $side $rf]]
        rect metal1 [expr {min($xb, $xv) - 0.4}] $yr [expr {max($xb, $xv) + 0.4}] [expr {$gm_y - 1.1}]
        via 1 3 $xv $yr

        # emitter down to its emitter lane
        set xe [expr {$x + $side * 0.525}]
        set ye [mid [lane $side $emit]]
        rect metal2 [expr {$xe - 0.4}] [expr {$gm_y - 0.785}] [expr {$xe + 0.4}] $ye
        via 2 3 $xe $ye
    }

    # lanes: the own tank lane runs out to the cell side for the inductor
    lane_wire $side [own $side tank] $cell_edge
    lane_wire $side [other $side tank] 19.9
    lane_wire $side [own $side emit] 27.4
    lane_wire $side [other $side emit] 19.9
    lane_wire $side [own $side rf] 25.9
    lane_wire $side [other $side rf] 18.4
}
crossover tank
crossover emit
crossover rf

# Ground track between the RF and emitter pairs, tied at both ends to the side ties
bus shield metal3 -$cell_edge $cell_edge

# Degeneration: R1 and R2 between dummies, emitter lane above, ground below. Each carries its
# side's 1.5 mA, so the riser is 1.6 um of Metal1 with a 3 by 2 via array.
set degen_y 2.5
set degen_length 0.73
foreach side {-1 1} {
    foreach origin {1.0 6.0} role {resistor dummy} {
        set x [expr {$side < 0 ? -$origin - 4.0 : $origin}]
        place rppd_degen [expr {$side < 0 ? $x : $x + 4.0}] $degen_y [flip $side]
        rect metal1 [expr {$x + 0.2}] 1.2 [expr {$x + 3.8}] [expr {$degen_y - 0.13}]
        set top [expr {$degen_y + $degen_length + 0.13}]
        if {$role eq "resistor"} {
            set xt [expr {$side * 2.6}]
            set ye [mid [lane $side [own $side emit]]]
            rect metal1 [expr {$xt - 0.8}] $top [expr {$xt + 0.8}] $ye
            via 1 3 $xt $ye 3 2
        } else {
            # dummy shorted to ground on its outer side
            set xs [expr {$side < 0 ? $x - 0.8 : $x + 4.4}]
            rect metal1 $xs 1.2 [expr {$xs + 0.4}] [expr {$top + 0.3}]
            rect metal1 [expr {min($xs, $x + 0.02)}] $top [expr {max($xs + 0.4, $x + 3.98)}] [expr {$top + 0.3}]
        }
    }
}

# Substrate ties on ground: bottom row and both sides
rect ptap -31.4 0.2 31.4 1.0
rect ptapc -31.25 0.35 31.25 0.85
rect metal1 -$cell_edge 0.0 $cell_edge 1.2
foreach side {-1 1} {
    set x [expr {$side * 31.0}]
    rect ptap [expr {$x - 0.4}] 0.2 [expr {$x + 0.4}] 48.0
    rect ptapc [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 47.85
    rect metal1 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] 48.2
    via 1 3 [expr {$side * 30.9}] [mid shield]
}

# Ground strap on Metal3 along the bottom edge; the stacks at 2 and 4 um take the
# degeneration currents straight down
bus gnd metal3 -$cell_edge $cell_edge
foreach x {2.0 4.0 9.0 15.0 21.0 27.0 30.8} {
    via 1 3 $x 0.62
    via 1 3 -$x 0.62
}

# Ties between the gm units, dropped on Metal2 to the ground track
foreach x {-22.5 -15.0 -7.5 0.0 7.5 15.0 22.5} {
    tie [expr {$x - 0.3}] [expr {$gm_y - 2.9}] [expr {$x + 0.3}] [expr {$gm_y + 3.4}]
    via 1 2 $x [expr {$gm_y - 2.2}]
    rect metal2 [expr {$x - 0.3}] [mid shield] [expr {$x + 0.3}] [expr {$gm_y - 2.2}]
    via 2 3 $x [expr {[mid shield] - 0.1}]
}

# Quad: 2 x 2 cross-coupled, LO+ bases in the upper row, LO- in the lower row
set quad_low 31.0
set quad_high 40.5
foreach side {-1 1} {
    set x [expr {$side * 5.0}]
    set tank [own $side tank]
    place npn13G2 $x $quad_low [flip $side]
    place npn13G2 $x $quad_high [flip $side]

    # emitters to the tank trunk on the outer side
    set trunk [expr {$side * 9.0}]
    foreach y [list $quad_low $quad_high] {
        rect metal2 $x [expr {$y - 0.5}] [expr {$trunk + $side * 0.5}] [expr {$y + 0.5}]
    }

    # trunk: the gm side's 1.5 mA comes up here and splits into the quad and the bleeder
    set yt [mid [lane $side $tank]]
    rect metal2 [expr {$trunk - 0.5}] [expr {$yt - 0.6}] [expr {$trunk + 0.5}] [expr {$quad_high + 0.5}]
    via 2 3 $trunk $yt 3 2

    # bases to the LO tracks below each row
    foreach y [list $quad_low $quad_high] lo {lo_n lo_p} {
        rect metal1 [expr {$x - 0.4}] [expr {$y - 1.1}] [expr {$x + 0.4}] [mid $lo]
        via 1 3 $x [mid $lo]
    }

    # upper collector straight up: Q3 to if_n, Q5 to if_p
    set upper [other $side if]
    set yu [mid [lane $side $upper]]
    rect metal1 [expr {$x - 0.4}] [expr {$quad_high + 1.1}] [expr {$x + 0.4}] $yu
    via 1 3 $x $yu

    # lower collector through the centre channel: Q4 to if_p, Q6 to if_n
    set lower [own $side if]
    set channel [expr {$side * 2.6}]
    set yc [expr {$quad_low + 2.1}]
    set yl [mid [lane $side $lower]]
    rect metal1 [expr {$x - 0.4}] [expr {$quad_low + 1.1}] [expr {$x + 0.4}] $yc
    via 1 2 $x $yc
    rect metal2 $x [expr {$yc - 0.4}] [expr {$channel - $side * 0.3}] [expr {$yc + 0.4}]
    rect metal2 [expr {$channel - 0.3}] $yc [expr {$channel + 0.3}] $yl

    # The channel passes under the lo_p track on its way up, so it is carried on below the
    # lo_n track too: both LO nets then see the same collector overlap.
    rect metal2 [expr {$channel - 0.3}] [expr {[mid lo_n] - 0.6}] [expr {$channel + 0.3}] $yc
    via 2 3 $channel $yl

    # IF lanes
    lane_wire $side [own $side if] 14.9
    lane_wire $side [other $side if] 5.8

    # ties on the quad's outer side, joined round the trunk on Metal1 to the tie below
    tie [expr {$side * 10.2 - 0.3}] 27.6 [expr {$side * 10.2 + 0.3}] 45.0
    rect metal1 [expr {$side * 7.5}] 26.7 [expr {$side * 8.0}] 28.0
    rect metal1 [expr {$side * 7.5}] 27.4 [expr {$side * 10.5}] 28.0
}
crossover if
bus lo_p metal3 -5.8 5.8
bus lo_n metal3 -5.8 5.8

# Ties below the quad and between its columns, joined to the gm ties on the axis
tie -8.0 26.7 8.0 27.3
tie -0.3 26.7 0.3 45.0
rect metal2 -0.3 [expr {$gm_y - 2.2}] 0.3 27.0
via 1 2 0.0 27.0

# LO feeds on Metal5 from the bottom edge, mirror images of each other: up at x = 5, in to
# the axis below the quad, and up beside it past both LO tracks. Each lands on its own track.
set lo_x 5.0
set lo_turn 26.3
set lo_end [expr {[mid lo_p] + 0.61}]
foreach side {-1 1} {
    set lo [own $side lo]
    set x [expr {$side * $lo_x}]
    set xa [expr {$side * 0.6}]
    rect metal5 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$lo_turn + 0.2}]
    rect metal5 $x [expr {$lo_turn - 0.2}] $xa [expr {$lo_turn + 0.2}]
    rect metal5 [expr {$xa - 0.2}] [expr {$lo_turn - 0.2}] [expr {$xa + 0.2}] $lo_end
    via 3 5 $xa [mid $lo]
}

# RF feeds on Metal5 from the bottom edge
set rf_x 13.0
foreach side {-1 1} {
    set rf [own $side rf]
    set x [expr {$side * $rf_x}]
    rect metal5 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] [mid [lane $side $rf]]
    via 3 5 $x [mid [lane $side $rf]]
}

# Bleeders M1 and M2 with isolation R3 and R4, mirrored. Each carries 1.1 mA, so its source
# stubs, source bar, drain bar and supply column are widened and every via is an array.
set pmos_y 30.0
set top [expr {$pmos_y + 20.0}]
proc strip {k} { global first inward; expr {$first + $inward * (0.15 + 0.98 * $k)} }
proc gate {k} { global first inward; expr {$first + $inward * (0.64 + 0.98 * $k)} }
foreach side {-1 1} {
    # PCell strip k is centred 0.15 + k * 0.98 from its origin towards the axis, sources even, drains odd
    set inward [expr {-$side}]
    set first [expr {$side * 22.98}]
    place pmos_bleed $first $pmos_y [flip $side]

    # gates: poly bar under the fingers with a contact on each, vb_bleed bar out to both sides
    set gate_bottom [expr {$pmos_y - 0.9}]
    rect poly [expr {[gate 0] - $inward * 0.5}] $gate_bottom [expr {[gate 8] + $inward * 0.5}] [expr {$pmos_y - 0.18}]
    for {set k 0} {$k < 9} {incr k} {
        rect pc [expr {[gate $k] - 0.25}] [expr {$pmos_y - 0.8}] [expr {[gate $k] + 0.25}] [expr {$pmos_y - 0.3}]
    }
    set outer [expr {$first + $side * 0.9}]
    rect metal1 [expr {$outer + $side * 0.4}] $gate_bottom [expr {[gate 8] + $inward * 0.3}] [expr {$pmos_y - 0.2}]
    via 1 4 $outer [expr {$pmos_y - 0.55}]
    rect metal4 [expr {$side * $cell_edge}] [expr {$pmos_y - 0.95}] [expr {$side * 11.0}] [expr {$pmos_y - 0.15}]

    # Across the quad the bar runs between the two LO tracks, 1.7 um nearer lo_n, which
    # evens out lo_p's larger overlap with the IF collectors (extracted, 1.1% apart).
    set bar [expr {([mid lo_p] + [mid lo_n]) / 2.0 - 1.7}]
    rect metal4 [expr {$side * 11.8}] [expr {$pmos_y - 0.95}] [expr {$side * 11.0}] [expr {$bar + 0.4}]
    rect metal4 [expr {$side * 11.8}] [expr {$bar - 0.4}] 0 [expr {$bar + 0.4}]

    # drains: Metal2 over each odd strip, joined below the gate bar
    set drain_low [expr {$pmos_y - 2.6}]
    for {set k 1} {$k < 10} {incr k 2} {
        set dx [strip $k]
        rect metal1 [expr {$dx - 0.4}] [expr {$pmos_y + 0.2}] [expr {$dx + 0.4}] [expr {$top - 0.2}]
        rect metal2 [expr {$dx - 0.4}] $drain_low [expr {$dx + 0.4}] [expr {$top - 0.2}]
        rect via1 [expr {$dx - 0.3}] [expr {$pmos_y + 0.3}] [expr {$dx + 0.3}] [expr {$top - 0.3}]
    }
    rect metal2 [expr {[strip 1] - $inward * 0.4}] $drain_low [expr {[strip 9] + $inward * 0.4}] [expr {$drain_low + 1.0}]

    # sources: Metal1 stubs up to a bar above the fingers
    for {set k 0} {$k < 10} {incr k 2} {
        rect metal1 [expr {[strip $k] - 0.25}] [expr {$top - 0.1}] [expr {[strip $k] + 0.25}] [expr {$top + 0.8}]
    }
    set well [expr {$side * 25.6}]
    rect metal1 [expr {$well + $inward * 0.4}] [expr {$top + 0.8}] [expr {[strip 8] + $inward * 0.25}] [expr {$top + 2.4}]

    # bulk: n tap beside the thick-oxide marker, tied to the source bar and up to vdd; the
    # column also carries the bleeder's supply current
    rect nwell [expr {$well + $side * 0.2}] [expr {$pmos_y - 0.62}] [expr {$first + $inward * 0.5}] [expr {$top + 0.62}]
    rect ntap [expr {$well + $inward * 0.5}] [expr {$pmos_y + 1.0}] [expr {$well + $inward * 1.3}] [expr {$top - 1.0}]
    rect ntapc [expr {$well + $inward * 0.65}] [expr {$pmos_y + 1.15}] [expr {$well + $inward * 1.15}] [expr {$top - 1.15}]
    rect metal1 [expr {$well + $inward * 0.3}] [expr {$pmos_y + 0.9}] [expr {$well + $inward * 1.9}] [mid vdd]
    via 1 3 [expr {$well + $inward * 1.1}] [mid vdd] 2 3

    # isolation resistor across, bleed end under the drain bar, tank end to the quad's trunk
    set rx [expr {$side * 17.2}]
    set ry [expr {$pmos_y - 3.2}]
    place rppd_iso $rx $ry [expr {$side < 0 ? "90" : "90h"}]
    set bleed_end [expr {$rx + $side * 0.28}]
    set tank_end [expr {$rx - $side * 7.725}]
    set bleed_via [expr {$bleed_end + $side * 0.45}]
    rect metal1 [expr {$bleed_end - $side * 0.15}] [expr {$ry - 1.98}] [expr {$bleed_end + $side * 1.45}] [expr {$drain_low + 0.5}]
    via 1 2 $bleed_via [expr {$drain_low + 0.5}]
    set tank_via [expr {$tank_end - $side * 0.25}]
    via 1 2 $tank_via [expr {$ry - 1.0}]
    rect metal2 $tank_via [expr {$ry - 1.6}] [expr {$side * 9.0}] [expr {$ry - 0.4}]
}

# Loads R5 and R6 between dummies, IF lanes below, vdd above
set load_y 50.0
set load_top [expr {$load_y + 10.915 + 0.13}]
foreach side {-1 1} {
    foreach origin {1.0 5.0} role {resistor dummy} {
        set x [expr {$side < 0 ? -$origin - 2.0 : $origin}]
        place rppd_load [expr {$side < 0 ? $x : $x + 2.0}] $load_y [flip $side]
        set xm [expr {$x + 1.0}]
        rect metal1 [expr {$xm - 0.4}] $load_top [expr {$xm + 0.4}] [mid vdd]
        via 1 3 $xm [mid vdd]
        if {$role eq "resistor"} {
            set if [own $side if]
            set xi [expr {$xm + $side * 0.3}]
            set yi [mid [lane $side $if]]
            rect metal1 [expr {$xi - 0.4}] $yi [expr {$xi + 0.4}] [expr {$load_y - 0.13}]
            via 1 3 $xi $yi
        } else {
            # dummy shorted to vdd on its outer side
            set xs [expr {$side < 0 ? $x - 0.8 : $x + 2.4}]
            rect metal1 $xs [expr {$load_y - 0.43}] [expr {$xs + 0.4}] [expr {$load_top + 0.3}]
            foreach y [list [expr {$load_y - 0.43}] $load_top] {
                rect metal1 [expr {min($xs, $x + 0.02)}] $y [expr {max($xs + 0.4, $x + 1.98)}] [expr {$y + 0.3}]
            }
        }
    }
}

# IF capacitors C1 and C2: top plate on vdd through TopMetal1, bottom plate down to the IF lane
set cap_y 52.0
foreach side {-1 1} {
    place cmim_if [expr {$side * 18.4}] $cap_y [flip $side]
    set xc [expr {$side * 14.3}]
    set yi [mid [lane $side [own $side if]]]

    rect metal5 [expr {$xc - 0.8}] $yi [expr {$xc + 0.8}] [expr {$cap_y - 0.6}]
    via 3 5 $xc $yi

    rect metal6 [expr {$xc - 1.6}] [expr {$cap_y + 7.88 - 0.5}] [expr {$xc + 1.6}] [expr {[mid vdd] + 1.6}]
    rect metal5 [expr {$xc - 1.6}] [expr {[mid vdd] - 1.6}] [expr {$xc + 1.6}] [expr {[mid vdd] + 1.6}]
    rect via5 [expr {$xc - 1.2}] [expr {[mid vdd] - 1.2}] [expr {$xc + 1.2}] [expr {[mid vdd] + 1.2}]
    via 3 5 $xc [mid vdd] 3 2
}
bus vdd metal3 -$cell_edge $cell_edge

# IF outputs on Metal5 up to the top edge, between the loads and the capacitors
set if_x 8.4
foreach side {-1 1} {
    set x [expr {$side * $if_x}]
    set yi [mid [lane $side [own $side if]]]
    rect metal5 [expr {$x - 0.3}] $yi [expr {$x + 0.3}] $cell_top
    via 3 5 $x $yi
}

# Ports at the cell edge, labelled on metal in the top cell: RF and LO at the bottom,
# IF at the top, tank and vb_bleed on both sides, supplies as full-width straps
lassign $track(gnd) low high
pin gnd metal3 -$cell_edge $low $cell_edge $high
lassign $track(vdd) low high
pin vdd metal3 -$cell_edge $low $cell_edge $high
foreach side {-1 1} {
    set x [expr {$side * $rf_x}]
    pin [own $side rf] metal5 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 0.6
    set x [expr {$side * $lo_x}]
    pin [own $side lo] metal5 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.6
    set x [expr {$side * $if_x}]
    pin [own $side if] metal5 [expr {$x - 0.3}] [expr {$cell_top - 0.6}] [expr {$x + 0.3}] $cell_top
    lassign $track(tank_upper) low high
    set x [expr {$side * $cell_edge}]
    pin [own $side tank] metal3 [expr {min($x, $x - $side * 0.6)}] $low [expr {max($x, $x - $side * 0.6)}] $high
}
pin vb_bleed metal4 -$cell_edge [expr {$pmos_y - 0.95}] [expr {-$cell_edge + 0.6}] [expr {$pmos_y - 0.15}]
pin vb_bleed metal4 [expr {$cell_edge - 0.6}] [expr {$pmos_y - 0.95}] $cell_edge [expr {$pmos_y - 0.15}]

select top cell
gds write gilbert_core.gds
quit -noprompt
