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
    gnd      {0.0 1.2}
    emit_p   {5.6 6.4}
    emit_n   {6.8 7.6}
    rf_p     {8.4 9.0}
    rf_n     {9.6 10.2}
    tank_p   {20.0 20.8}
    tank_n   {21.6 22.4}
    lo_n     {24.0 24.6}
    lo_p     {33.6 34.2}
    if_p     {44.0 44.6}
    if_n     {45.2 45.8}
    vdd      {61.0 62.5}
}
proc mid {net} {
    global track
    lassign $track($net) low high
    expr {($low + $high) / 2.0}
}
proc bus {net layer x1 x2} {
    global track
    lassign $track($net) low high
    rect $layer $x1 $low $x2 $high
}

# Net of a side: the left half carries the p nets, the right half the n nets
proc own {side net} { expr {$side < 0 ? "${net}_p" : "${net}_n"} }
proc other {side net} { expr {$side < 0 ? "${net}_n" : "${net}_p"} }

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
        place npn13G2 $x $gm_y

        # collector up to its tank track
        rect metal1 [expr {$x - 0.4}] [expr {$gm_y + 1.1}] [expr {$x + 0.4}] [expr {[mid $tank] + 0.4}]
        via 1 3 $x [mid $tank]

        # base down to its RF track, on the side away from the emitter strap
        set xb [expr {$x - $side * 0.575}]
        rect metal1 [expr {$xb - 0.4}] [expr {$gm_y - 1.1}] [expr {$xb + 0.4}] [expr {[mid $rf] - 0.4}]
        via 1 3 $xb [mid $rf]

        # emitter down to its emitter track
        set xe [expr {$x + $side * 0.525}]
        rect metal2 [expr {$xe - 0.4}] [expr {$gm_y - 0.785}] [expr {$xe + 0.4}] [expr {[mid $emit] - 0.4}]
        via 2 3 $xe [mid $emit]
    }
}
foreach net {emit_p emit_n rf_p rf_n tank_p tank_n} {
    bus $net metal3 -27.5 27.5
}

# Degeneration: R1 and R2 between dummies, emitter track above, ground below
set degen_y 2.5
foreach side {-1 1} {
    foreach origin {1.0 6.0} role {resistor dummy} {
        set x [expr {$side < 0 ? -$origin - 4.0 : $origin}]
        place rppd_degen $x $degen_y
        rect metal1 [expr {$x + 0.2}] 1.2 [expr {$x + 3.8}] [expr {$degen_y - 0.13}]
        set top [expr {$degen_y + 0.885 + 0.13}]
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
rect metal1 -31.6 0.0 31.6 1.2
foreach side {-1 1} {
    set x [expr {$side * 31.0}]
    rect ptap [expr {$x - 0.4}] 0.2 [expr {$x + 0.4}] 46.0
    rect ptapc [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 45.85
    rect metal1 [expr {$x - 0.6}] 0.0 [expr {$x + 0.6}] 46.2
}

# Quad: 2 x 2 cross-coupled, LO+ bases in the upper row, LO- in the lower row
set quad_low 29.0
set quad_high 38.5
foreach side {-1 1} {
    set x [expr {$side * 5.0}]
    set tank [own $side tank]
    place npn13G2 $x $quad_low
    place npn13G2 $x $quad_high

    # emitters to the tank trunk on the outer side
    set trunk [expr {$side * 8.0}]
    foreach y [list $quad_low $quad_high] {
        rect metal2 $x [expr {$y - 0.5}] [expr {$trunk + $side * 0.3}] [expr {$y + 0.5}]
    }
    rect metal2 [expr {$trunk - 0.3}] [expr {[mid $tank] - 0.4}] [expr {$trunk + 0.3}] [expr {$quad_high + 0.5}]
    via 2 3 $trunk [mid $tank]

    # bases to the LO tracks below each row
    foreach y [list $quad_low $quad_high] lo {lo_n lo_p} {
        rect metal1 [expr {$x - 0.4}] [expr {$y - 1.1}] [expr {$x + 0.4}] [expr {[mid $lo] - 0.4}]
        via 1 3 $x [mid $lo]
    }

    # upper collector straight up: Q3 to if_n, Q5 to if_p
    set upper [other $side if]
    rect metal1 [expr {$x - 0.4}] [expr {$quad_high + 1.1}] [expr {$x + 0.4}] [expr {[mid $upper] + 0.4}]
    via 1 3 $x [mid $upper]

    # lower collector through the centre channel: Q4 to if_p, Q6 to if_n
    set lower [own $side if]
    set channel [expr {$side * 1.0}]
    set yc [expr {$quad_low + 2.1}]
    rect metal1 [expr {$x - 0.4}] [expr {$quad_low + 1.1}] [expr {$x + 0.4}] [expr {$yc + 0.4}]
    via 1 2 $x $yc
    rect metal2 $x [expr {$yc - 0.4}] [expr {$channel - $side * 0.3}] [expr {$yc + 0.4}]
    rect metal2 [expr {$channel - 0.3}] [expr {$yc - 0.4}] [expr {$channel + 0.3}] [expr {[mid $lower] + 0.4}]
    via 2 3 $channel [mid $lower]
}
bus lo_p metal3 -5.6 5.6
bus lo_n metal3 -5.6 5.6
bus if_p metal3 -14.6 5.6
bus if_n metal3 -5.6 14.6

# Bleeders M1 and M2 with isolation R3 and R4, mirrored
set pmos_y 28.0
set top [expr {$pmos_y + 20.0}]
proc strip {k} { global first inward; expr {$first + $inward * (0.15 + 0.98 * $k)} }
proc gate {k} { global first inward; expr {$first + $inward * (0.64 + 0.98 * $k)} }
foreach side {-1 1} {
    # PCell strip k is centred 0.15 + k * 0.98 from its origin towards the axis, sources even, drains odd
    set inward [expr {-$side}]
    set first [expr {$side * 22.98}]
    place pmos_bleed $first $pmos_y [expr {$side < 0 ? "" : "h"}]

    # gates: poly bar under the fingers with a contact on each
    set gate_bottom [expr {$pmos_y - 0.9}]
    rect poly [expr {[gate 0] - $inward * 0.5}] $gate_bottom [expr {[gate 8] + $inward * 0.5}] [expr {$pmos_y - 0.18}]
    for {set k 0} {$k < 9} {incr k} {
        rect pc [expr {[gate $k] - 0.25}] [expr {$pmos_y - 0.8}] [expr {[gate $k] + 0.25}] [expr {$pmos_y - 0.3}]
    }
    set outer [expr {$first + $side * 0.7}]
    rect metal1 [expr {$outer + $side * 0.4}] $gate_bottom [expr {[gate 8] + $inward * 0.3}] [expr {$pmos_y - 0.2}]
    via 1 4 $outer [expr {$pmos_y - 0.55}]
    rect metal4 [expr {$outer + $side * 0.4}] [expr {$pmos_y - 0.95}] 0 [expr {$pmos_y - 0.15}]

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
    if {$side < 0} {
        place rppd_iso $rx $ry 90
    } else {
        place rppd_iso $rx [expr {$ry - 2.0}] 270
    }
    set bleed_end [expr {$rx + $side * 0.28}]
    set tank_end [expr {$rx - $side * 7.725}]
    rect metal1 [expr {$bleed_end - 0.15}] [expr {$ry - 1.98}] [expr {$bleed_end + 0.15}] [expr {$drain_low + 0.6}]
    via 1 2 $bleed_end [expr {$drain_low + 0.3}]
    set tank_via [expr {$tank_end - $side * 0.25}]
    via 1 2 $tank_via [expr {$ry - 1.0}]
    rect metal2 $tank_via [expr {$ry - 1.4}] [expr {$side * 8.0}] [expr {$ry - 0.6}]
}

# Loads R5 and R6 between dummies, IF tracks below, vdd above
set load_y 48.0
set load_top [expr {$load_y + 10.915 + 0.13}]
foreach side {-1 1} {
    foreach origin {1.0 5.0} role {resistor dummy} {
        set x [expr {$side < 0 ? -$origin - 2.0 : $origin}]
        place rppd_load $x $load_y
        set xm [expr {$x + 1.0}]
        rect metal1 [expr {$xm - 0.4}] $load_top [expr {$xm + 0.4}] [expr {[mid vdd] + 0.4}]
        via 1 3 $xm [mid vdd]
        if {$role eq "resistor"} {
            set if [own $side if]
            set xi [expr {$xm + $side * 0.3}]
            rect metal1 [expr {$xi - 0.4}] [expr {[mid $if] - 0.4}] [expr {$xi + 0.4}] [expr {$load_y - 0.13}]
            via 1 3 $xi [mid $if]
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

# IF capacitors C1 and C2: top plate on vdd through TopMetal1, bottom plate down to the IF track
set cap_y 50.0
foreach side {-1 1} {
    set x [expr {$side < 0 ? -18.4 : 10.2}]
    place cmim_if $x $cap_y
    set xc [expr {$x + 4.1}]
    set if [own $side if]

    rect metal5 [expr {$xc - 0.8}] [expr {[mid $if] - 0.4}] [expr {$xc + 0.8}] [expr {$cap_y - 0.6}]
    via 3 5 $xc [mid $if]

    rect metal6 [expr {$xc - 1.6}] [expr {$cap_y + 7.88 - 0.5}] [expr {$xc + 1.6}] [expr {[mid vdd] + 1.6}]
    rect metal5 [expr {$xc - 1.6}] [expr {[mid vdd] - 1.6}] [expr {$xc + 1.6}] [expr {[mid vdd] + 1.6}]
    rect via5 [expr {$xc - 1.2}] [expr {[mid vdd] - 1.2}] [expr {$xc + 1.2}] [expr {[mid vdd] + 1.2}]
    foreach dx {-0.8 0.8} {
        via 3 5 [expr {$xc + $dx}] [mid vdd]
    }
}
bus vdd metal3 -26.3 26.3

# Ports, labelled on metal in the top cell
pin vdd metal3 -1.0 [lindex $track(vdd) 0] 1.0 [lindex $track(vdd) 1]
pin gnd metal1 -1.0 0.0 1.0 1.2
pin rf_p metal3 -27.5 [lindex $track(rf_p) 0] -26.5 [lindex $track(rf_p) 1]
pin rf_n metal3 26.5 [lindex $track(rf_n) 0] 27.5 [lindex $track(rf_n) 1]
pin lo_p metal3 -5.6 [lindex $track(lo_p) 0] -4.6 [lindex $track(lo_p) 1]
pin lo_n metal3 4.6 [lindex $track(lo_n) 0] 5.6 [lindex $track(lo_n) 1]
pin vb_bleed metal4 -0.5 [expr {$pmos_y - 0.95}] 0.5 [expr {$pmos_y - 0.15}]
pin tank_p metal3 -27.5 [lindex $track(tank_p) 0] -26.5 [lindex $track(tank_p) 1]
pin tank_n metal3 26.5 [lindex $track(tank_n) 0] 27.5 [lindex $track(tank_n) 1]
pin if_p metal3 -14.6 [lindex $track(if_p) 0] -13.6 [lindex $track(if_p) 1]
pin if_n metal3 13.6 [lindex $track(if_n) 0] 14.6 [lindex $track(if_n) 1]

select top cell
gds write gilbert_core.gds
quit -noprompt
