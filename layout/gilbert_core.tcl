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

# Magic places via cuts on a fixed grid, so every cut area is 0.6 um wide to hold at least one cut
proc via {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        rect metal$level [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect metal[expr {$level + 1}] [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# Horizontal tracks (y bottom, y top)
array set track {
    gnd         {0.0 2.0}
    emit_p      {5.6 6.4}
    emit_n      {6.8 7.6}
    rf_p        {8.4 9.0}
    rf_n        {9.6 10.2}
    tank_lower  {18.6 19.4}
    tank_cross  {20.2 21.0}
    tank_upper  {21.8 22.6}
    lo_n        {25.9 26.5}
    lo_p        {33.6 34.2}
    if_lower    {43.6 44.4}
    if_cross    {45.2 46.0}
    if_upper    {46.8 47.6}
    vdd         {61.0 63.0}
}
set cell_edge 31.6
set cell_top 63.6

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

# Tank and IF pairs run in two lanes, each net in the upper lane on its own side, so the
# two halves are mirror images apart from the crossover on the axis
proc lane {side net} {
    set group [lindex [split $net _] 0]
    expr {$net eq [own $side $group] ? "${group}_upper" : "${group}_lower"}
}

# A lane ends next to the crossover: p lanes at its Metal4 vias, n lanes across the axis
proc lane_wire {side net outer} {
    set inner [expr {[string match *_p $net] ? $side * 0.8 : -$side * 0.4}]
    bus [lane $side $net] metal3 $inner [expr {$side * $outer}]
}

# p steps over on Metal4, n turns on Metal3 on the axis
proc crossover {group} {
    set upper [mid ${group}_upper]
    set cross [mid ${group}_cross]
    set lower [mid ${group}_lower]
    via 3 4 -1.2 $upper
    rect metal4 -1.6 [expr {$cross - 0.4}] -0.8 [expr {$upper + 0.4}]
    rect metal4 -1.6 [expr {$cross - 0.4}] 1.6 [expr {$cross + 0.4}]
    rect metal4 0.8 [expr {$lower - 0.4}] 1.6 [expr {$cross + 0.4}]
    via 3 4 1.2 $lower
    rect metal3 -0.4 [expr {$lower - 0.4}] 0.4 [expr {$upper + 0.4}]
}

# Right-hand copies of the kit cells are flipped so that each half mirrors the other
proc flip {side} { expr {$side < 0 ? "" : "h"} }

# The npn13G2 cell has its collector on Metal1 at y 1.01 to 1.25 about its origin, its base
# on Metal1 at -1.26 to -1.02 and its emitter on Metal2 at -0.785 to 0.77, all within x 0.925.

# Gm pair: eight units in one row, A B B A B A A B, common centroid and mirrored
set gm_y 14.5
foreach side {-1 1} {
    foreach offset {3.75 11.25 18.75 26.25} kind {own other other own} {
        set x [expr {$side * $offset}]
        set tank [$kind $side tank]
        set rf [$kind $side rf]
        set emit [$kind $side emit]
        place npn13G2 $x $gm_y [flip $side]

        # collector up to its tank lane
        set yt [mid [lane $side $tank]]
        rect metal1 [expr {$x - 0.4}] [expr {$gm_y + 1.1}] [expr {$x + 0.4}] [expr {$yt + 0.4}]
        via 1 3 $x $yt

        # base down to its RF track, on the side away from the emitter strap
        set xb [expr {$x - $side * 0.575}]
        rect metal1 [expr {$xb - 0.4}] [expr {$gm_y - 1.1}] [expr {$xb + 0.4}] [expr {[mid $rf] - 0.4}]
        via 1 3 $xb [mid $rf]

        # emitter down to its emitter track
        set xe [expr {$x + $side * 0.525}]
        rect metal2 [expr {$xe - 0.4}] [expr {$gm_y - 0.785}] [expr {$xe + 0.4}] [expr {[mid $emit] - 0.4}]
        via 2 3 $xe [mid $emit]
    }

    # tank lanes: the own lane runs out to the cell side for the inductor
    lane_wire $side [own $side tank] $cell_edge
    lane_wire $side [other $side tank] 19.15
}
crossover tank
foreach net {emit_p emit_n rf_p rf_n} {
    bus $net metal3 -27.5 27.5
}

# Degeneration: R1 and R2 between dummies, emitter track above, ground below
set degen_y 2.5
set degen_length 0.73
foreach side {-1 1} {
    foreach origin {1.0 6.0} role {resistor dummy} {
        set x [expr {$side < 0 ? -$origin - 4.0 : $origin}]
        place rppd_degen [expr {$side < 0 ? $x : $x + 4.0}] $degen_y [flip $side]
        rect metal1 [expr {$x + 0.2}] 1.2 [expr {$x + 3.8}] [expr {$degen_y - 0.13}]
        set top [expr {$degen_y + $degen_length + 0.13}]
        if {$role eq "resistor"} {
            set xt [expr {$x + 2.0}]
            set emit [own $side emit]
            rect metal1 [expr {$xt - 0.4}] $top [expr {$xt + 0.4}] [expr {[mid $emit] + 0.4}]
            via 1 3 $xt [mid $emit]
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
    rect ptap [expr {$x - 0.4}] 0.2 [expr {$x + 0.4}] 46.0
    rect ptapc [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 45.85
    rect metal1 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] 46.2
}

# Ground strap on Metal3 along the bottom edge
bus gnd metal3 -$cell_edge $cell_edge
foreach x {3.0 9.0 15.0 21.0 27.0 30.8} {
    via 1 3 $x 0.6
    via 1 3 -$x 0.6
}

# Quad: 2 x 2 cross-coupled, LO+ bases in the upper row, LO- in the lower row
set quad_low 29.0
set quad_high 38.5
foreach side {-1 1} {
    set x [expr {$side * 5.0}]
    set tank [own $side tank]
    place npn13G2 $x $quad_low [flip $side]
    place npn13G2 $x $quad_high [flip $side]

    # emitters to the tank trunk on the outer side
    set trunk [expr {$side * 9.0}]
    foreach y [list $quad_low $quad_high] {
        rect metal2 $x [expr {$y - 0.5}] [expr {$trunk + $side * 0.3}] [expr {$y + 0.5}]
    }
    set yt [mid [lane $side $tank]]
    rect metal2 [expr {$trunk - 0.3}] [expr {$yt - 0.4}] [expr {$trunk + 0.3}] [expr {$quad_high + 0.5}]
    via 2 3 $trunk $yt

    # bases to the LO tracks below each row
    foreach y [list $quad_low $quad_high] lo {lo_n lo_p} {
        rect metal1 [expr {$x - 0.4}] [expr {$y - 1.1}] [expr {$x + 0.4}] [expr {[mid $lo] - 0.4}]
        via 1 3 $x [mid $lo]
    }

    # upper collector straight up: Q3 to if_n, Q5 to if_p
    set upper [other $side if]
    set yu [mid [lane $side $upper]]
    rect metal1 [expr {$x - 0.4}] [expr {$quad_high + 1.1}] [expr {$x + 0.4}] [expr {$yu + 0.4}]
    via 1 3 $x $yu

    # lower collector through the centre channel: Q4 to if_p, Q6 to if_n
    set lower [own $side if]
    set channel [expr {$side * 2.6}]
    set yc [expr {$quad_low + 2.1}]
    set yl [mid [lane $side $lower]]
    rect metal1 [expr {$x - 0.4}] [expr {$quad_low + 1.1}] [expr {$x + 0.4}] [expr {$yc + 0.4}]
    via 1 2 $x $yc
    rect metal2 $x [expr {$yc - 0.4}] [expr {$channel - $side * 0.3}] [expr {$yc + 0.4}]
    rect metal2 [expr {$channel - 0.3}] [expr {$yc - 0.4}] [expr {$channel + 0.3}] [expr {$yl + 0.4}]
    via 2 3 $channel $yl

    # IF lanes
    lane_wire $side [own $side if] 14.7
    lane_wire $side [other $side if] 5.4
}
crossover if
bus lo_p metal3 -5.6 5.6
bus lo_n metal3 -5.6 5.6

# LO feeds on Metal5 from the bottom edge, clear of the tank lanes except where they cross.
# LO+ climbs over the vb_bleed bar, which shields it from the quad emitters, and up the axis.
set lo_x 5.0
set bar_y [expr {28.0 - 0.55}]
rect metal5 [expr {$lo_x - 0.2}] 0.0 [expr {$lo_x + 0.2}] [mid lo_n]
via 3 5 $lo_x [mid lo_n]
rect metal5 [expr {-$lo_x - 0.2}] 0.0 [expr {-$lo_x + 0.2}] [expr {$bar_y + 0.2}]
rect metal5 [expr {-$lo_x - 0.2}] [expr {$bar_y - 0.2}] 0.2 [expr {$bar_y + 0.2}]
rect metal5 -0.2 [expr {$bar_y - 0.2}] 0.2 [mid lo_p]
via 3 5 0.0 [mid lo_p]

# RF feeds on Metal5 from the bottom edge
set rf_x 13.0
foreach side {-1 1} {
    set rf [own $side rf]
    set x [expr {$side * $rf_x}]
    rect metal5 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] [mid $rf]
    via 3 5 $x [mid $rf]
}

# Bleeders M1 and M2 with isolation R3 and R4, mirrored
set pmos_y 28.0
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
    set outer [expr {$first + $side * 0.7}]
    rect metal1 [expr {$outer + $side * 0.4}] $gate_bottom [expr {[gate 8] + $inward * 0.3}] [expr {$pmos_y - 0.2}]
    via 1 4 $outer [expr {$pmos_y - 0.55}]
    rect metal4 [expr {$side * $cell_edge}] [expr {$pmos_y - 0.95}] 0 [expr {$pmos_y - 0.15}]

    # drains: Metal2 over each odd strip, joined below the gate bar
    set drain_low [expr {$pmos_y - 2.4}]
    for {set k 1} {$k < 10} {incr k 2} {
        set dx [strip $k]
        rect metal1 [expr {$dx - 0.4}] [expr {$pmos_y + 0.2}] [expr {$dx + 0.4}] [expr {$top - 0.2}]
        rect metal2 [expr {$dx - 0.4}] $drain_low [expr {$dx + 0.4}] [expr {$top - 0.2}]
        rect via1 [expr {$dx - 0.3}] [expr {$pmos_y + 0.3}] [expr {$dx + 0.3}] [expr {$top - 0.3}]
    }
    rect metal2 [expr {[strip 1] - $inward * 0.4}] $drain_low [expr {[strip 9] + $inward * 0.4}] [expr {$drain_low + 0.6}]

    # sources: Metal1 strips up to a bar above the fingers
    for {set k 0} {$k < 10} {incr k 2} {
        rect metal1 [expr {[strip $k] - 0.08}] [expr {$top - 0.1}] [expr {[strip $k] + 0.08}] [expr {$top + 0.8}]
    }
    set well [expr {$side * 25.6}]
    rect metal1 [expr {$well + $inward * 0.5}] [expr {$top + 0.8}] [expr {[strip 8] + $inward * 0.08}] [expr {$top + 1.4}]

    # bulk: n tap beside the thick-oxide marker, tied to the source bar and up to vdd
    rect nwell [expr {$well + $side * 0.2}] [expr {$pmos_y - 0.62}] [expr {$first + $inward * 0.5}] [expr {$top + 0.62}]
    rect ntap [expr {$well + $inward * 0.5}] [expr {$pmos_y + 1.0}] [expr {$well + $inward * 1.3}] [expr {$top - 1.0}]
    rect ntapc [expr {$well + $inward * 0.65}] [expr {$pmos_y + 1.15}] [expr {$well + $inward * 1.15}] [expr {$top - 1.15}]
    rect metal1 [expr {$well + $inward * 0.4}] [expr {$pmos_y + 0.9}] [expr {$well + $inward * 1.4}] [mid vdd]
    via 1 3 [expr {$well + $inward * 0.9}] [mid vdd]

    # isolation resistor across, bleed end under the drain bar, tank end to the quad's trunk
    set rx [expr {$side * 17.2}]
    set ry [expr {$pmos_y - 3.0}]
    place rppd_iso $rx $ry [expr {$side < 0 ? "90" : "90h"}]
    set bleed_end [expr {$rx + $side * 0.28}]
    set tank_end [expr {$rx - $side * 7.725}]
    rect metal1 [expr {$bleed_end - 0.15}] [expr {$ry - 1.98}] [expr {$bleed_end + 0.15}] [expr {$drain_low + 0.6}]
    via 1 2 $bleed_end [expr {$drain_low + 0.3}]
    set tank_via [expr {$tank_end - $side * 0.25}]
    via 1 2 $tank_via [expr {$ry - 1.0}]
    rect metal2 $tank_via [expr {$ry - 1.4}] [expr {$side * 9.0}] [expr {$ry - 0.6}]
}

# Loads R5 and R6 between dummies, IF lanes below, vdd above
set load_y 48.0
set load_top [expr {$load_y + 10.915 + 0.13}]
foreach side {-1 1} {
    foreach origin {1.0 5.0} role {resistor dummy} {
        set x [expr {$side < 0 ? -$origin - 2.0 : $origin}]
        place rppd_load [expr {$side < 0 ? $x : $x + 2.0}] $load_y [flip $side]
        set xm [expr {$x + 1.0}]
        rect metal1 [expr {$xm - 0.4}] $load_top [expr {$xm + 0.4}] [expr {[mid vdd] + 0.4}]
        via 1 3 $xm [mid vdd]
        if {$role eq "resistor"} {
            set if [own $side if]
            set xi [expr {$xm + $side * 0.3}]
            set yi [mid [lane $side $if]]
            rect metal1 [expr {$xi - 0.4}] [expr {$yi - 0.4}] [expr {$xi + 0.4}] [expr {$load_y - 0.13}]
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
set cap_y 50.0
foreach side {-1 1} {
    place cmim_if [expr {$side * 18.4}] $cap_y [flip $side]
    set xc [expr {$side * 14.3}]
    set yi [mid [lane $side [own $side if]]]

    rect metal5 [expr {$xc - 0.8}] [expr {$yi - 0.4}] [expr {$xc + 0.8}] [expr {$cap_y - 0.6}]
    via 3 5 $xc $yi

    rect metal6 [expr {$xc - 1.6}] [expr {$cap_y + 7.88 - 0.5}] [expr {$xc + 1.6}] [expr {[mid vdd] + 1.6}]
    rect metal5 [expr {$xc - 1.6}] [expr {[mid vdd] - 1.6}] [expr {$xc + 1.6}] [expr {[mid vdd] + 1.6}]
    rect via5 [expr {$xc - 1.2}] [expr {[mid vdd] - 1.2}] [expr {$xc + 1.2}] [expr {[mid vdd] + 1.2}]
    foreach dx {-0.8 0.8} {
        via 3 5 [expr {$xc + $dx}] [mid vdd]
    }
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
