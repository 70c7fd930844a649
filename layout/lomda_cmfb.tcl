# lomda_cmfb layout: common-mode feedback with the output sense network

set cell lomda_cmfb
set out build/layout
source [file join [file dirname [info script]] common.tcl]

# kit generator cell, flattened into the layout with its lower left corner at (x, y)
proc place {device name x y params {turn 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    if {$turn} { rotate 90 }
    flatten -doinplace $name
    select clear
}

# Join the tracks of a band to the lines of their nets
proc to_lines {lines track_y} {
    upvar reach reach
    dict for {net y} $track_y {
        if {![dict exists $lines $net]} continue
        dict lappend reach $net [dict get $lines $net]
        line_point $net [dict get $lines $net] $y
    }
    tracks $reach $track_y
}

proc build {} {
    global cell out
    open_cell $cell $out

    # columns
    # cms leaves its straps to the west and VCMO to the east, so the west dummies of the
    # pairs are contacted above and the east ones below.
    set lines {VBN 0.6 sa 1.2 ra 1.8 sb 2.4 rb 3.0 cms 3.6 dump 50.6 fold 51.2 VCMO 51.8}
    set array_x 4.5
    set spine_x1 48.5
    set spine_x2 50.0
    set width 52.4

    # split tails, one interdigitated strip a pair, between dummies
    set tail_l 2.2
    set tail_a [concat [lrepeat 3 sa VSS ra VSS] sa VSS ra]
    set tail_b [concat [lrepeat 3 rb VSS sb VSS] rb VSS sb]
    set dummy {{VSS VSS} {VSS}}
    set ties {1.5}
    set y 3.7
    set vbn_y [expr {$y + 3.27}]
    foreach tail [list $tail_a $tail_b] band {{sa ra} {rb sb}} {
        set strips [list $dummy [list $tail [lrepeat 14 VBN]] $dummy]
        set track_y {}
        foreach net $band i {0 1} { dict set track_y $net [expr {$y + 3.9 + 0.8 * $i}] }
        set reach {}
        set tie_y [expr {$y + 5.75}]
        lassign [finger_row n $array_x $y 3.0 $tail_l $strips $track_y {VBN 1 VSS -1} \
            [list [lindex $ties end] $tie_y]] row gates
        to_lines $lines $track_y
        set gate_y [expr {$y + 3.27}]
        rect metal1 [expr {[dict get $lines VBN] - 0.15}] [expr {$gate_y - 0.15}] \
            [expr {[lindex [columns_of $gates VBN] end] + $tail_l - 0.06}] [expr {$gate_y + 0.15}]
        line_point VBN [dict get $lines VBN] $gate_y
        lappend ties $tie_y
        set y [expr {$tie_y + 1.3}]
    }

    # Pairs in two equal rows of sense, reference, reference and sense strips, mirrored so
    # that all four devices share one centroid. Sources fall to the band under each row.
    set pair_x [expr {$array_x + [strip_width 1.0 3] + 0.6}]
    set sense {sa dump sb dump sa dump sb}
    set ref {ra fold rb fold ra fold rb}
    set pairs [list [list $sense [lrepeat 6 cms]] [list $ref [lrepeat 6 VCMO]] \
        [list [lreverse $ref] [lrepeat 6 VCMO]] [list [lreverse $sense] [lrepeat 6 cms]]]
    set east_x [expr {$pair_x + 4 * ([strip_width 1.0 7] + 0.6)}]
    set dummy {{VSS VSS VSS} {VSS VSS}}
    set sources {sa ra sb rb}
    set rows_y {26.55 39.65}
    set tie_y 35.3
    lappend ties $tie_y
    foreach y $rows_y vss_y [list [list [lindex $ties 2] $tie_y] [list $tie_y]] {
        set track_y {}
        foreach net $sources i {0 1 2 3} { dict set track_y $net [expr {$y - 0.9 - 0.8 * $i}] }
        dict set track_y dump [expr {$y + 6.9}]
        dict set track_y fold [expr {$y + 7.7}]
        set reach {}
        finger_row n $array_x $y 6.0 1.0 [list $dummy] {} {VSS 1} $vss_y
        lassign [finger_row n $pair_x $y 6.0 1.0 $pairs $track_y {cms -1 VCMO 1}] row gates
        finger_row n $east_x $y 6.0 1.0 [list $dummy] {} {VSS -1} $vss_y
        if {$y == [lindex $rows_y 0]} { set pair_row $row }
        to_lines $lines $track_y

        set cms_y [expr {$y - 0.27}]
        set vcmo_y [expr {$y + 6.27}]
        rect metal1 [expr {[dict get $lines cms] - 0.15}] [expr {$cms_y - 0.15}] \
            [expr {[lindex [columns_of $gates cms] end] + 0.94}] [expr {$cms_y + 0.15}]
        rect metal1 [expr {[lindex [columns_of $gates VCMO] 0] + 0.06}] [expr {$vcmo_y - 0.15}] \
            [expr {[dict get $lines VCMO] + 0.15}] [expr {$vcmo_y + 0.15}]
        line_point cms [dict get $lines cms] $cms_y
        line_point VCMO [dict get $lines VCMO] $vcmo_y
    }

    # Degeneration resistors between the tails and the pairs. Their ends rise to the
    # source band between source columns of the first pair row.
    set source_x [lsort -real [concat {*}[lmap net $sources {columns_of $pair_row $net}]]]
    set pair_y [lindex $rows_y 0]
    foreach name {rdega rdegb} y {18.0 20.8} index {0 1} nets {{sa ra} {rb sb}} {
        set x [expr {([lindex $source_x $index] + [lindex $source_x [expr {$index + 1}]]) / 2 - 0.15}]
        place rppd $name $x $y {w 2 l 30 bar 0 guard 0 doports 0 vias 0} 1
        foreach end [list [expr {$x + 0.15}] [expr {$x + 30.71}]] net $nets {
            set track [expr {$pair_y - 0.9 - 0.8 * [lsearch $sources $net]}]
            riser $end [expr {$y + 1.0}] $track
            set near [lindex [columns_of $pair_row $net] 0]
            foreach cx [columns_of $pair_row $net] {
                if {abs($cx - $end) < abs($near - $end)} { set near $cx }
            }
            rect metal1 [expr {min($end, $near) - 0.2}] [expr {$track - 0.2}] \
                [expr {max($end, $near) + 0.2}] [expr {$track + 0.2}]
        }
    }

    # PMOS: Mfold between the halves of Mfold_out, then Mdump, over the middle of the
    # pairs, and Mfixed to their west
    set lref_y [expr {[lindex $rows_y 1] + 8.5}]
    set pmos_y [expr {$lref_y + 0.9}]
    set pgate_y [expr {$pmos_y - 0.27}]
    set mirror_x [expr {($pair_x + $east_x - 0.6 - [strip_width 0.5 9]) / 2}]
    set fixed_w 3.7
    set fixed_x [expr {$mirror_x - 1.0 - [strip_width 1.0 4]}]
    set track_y [dict create dump [expr {$lref_y - 1.6}] fold [expr {$lref_y - 0.8}] LREF $lref_y]
    set reach {}
    lassign [strip p $fixed_x $pmos_y $fixed_w 1.0 4] fixed_columns fixed_gates
    foreach gl $fixed_gates { gate_contact $gl 1.0 $pmos_y -1 }
    set vbp_x [expr {[dict get $lines cms] + 0.6}]
    rect metal1 [expr {$vbp_x - 0.15}] [expr {$pgate_y - 0.15}] \
        [expr {[lindex $fixed_gates end] + 0.94}] [expr {$pgate_y + 0.15}]
    set mirror_nets {VDD LREF VDD fold VDD LREF VDD dump VDD}
    lassign [strip p $mirror_x $pmos_y 6.0 0.5 9] mirror_columns mirror_gates
    foreach gl $mirror_gates { gate_contact $gl 0.5 $pmos_y -1 }
    rect metal1 [expr {[lindex $mirror_gates 0] + 0.06}] [expr {$pgate_y - 0.15}] \
        [expr {[lindex $mirror_gates 5] + 0.44}] [expr {$pgate_y + 0.15}]
    rect metal1 [expr {[lindex $mirror_gates 6] + 0.06}] [expr {$pgate_y - 0.15}] \
        [expr {[lindex $mirror_gates 7] + 0.44}] [expr {$pgate_y + 0.15}]
    set fixed_nets {VDD LREF VDD LREF}
    set vdd_y [expr {$pmos_y + 6.6}]
    foreach columns [list $fixed_columns $mirror_columns] nets [list $fixed_nets $mirror_nets] w [list $fixed_w 6.0] {
        foreach cx $columns net $nets {
            if {$net eq "VDD"} {
                rect metal1 [expr {$cx - 0.15}] [expr {$pmos_y + $w - 0.1}] [expr {$cx + 0.15}] $vdd_y
                continue
            }
            drain_up $cx $pmos_y $w [dict get $track_y $net]
            dict lappend reach $net $cx
            # the diodes take their gates from the drain riser
            if {$net ne "LREF"} { via1 $cx $pgate_y }
        }
    }
    dict lappend reach LREF 0.6
    tracks $reach $track_y
    set well_left [expr {$fixed_x - 1.0}]
    set well_right [expr {[lindex $mirror_columns end] + 1.15}]
    rect nwell $well_left [expr {$pmos_y - 0.9}] $well_right [expr {$vdd_y + 1.7}]
    tie n [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] [expr {$vdd_y + 0.8}]

    # VSS spine, with the ties out to it
    vss_spine $ties [expr {$array_x - 0.3}] $spine_x1 $spine_x2 0.35
    rect metal3 $spine_x1 0 $spine_x2 [expr {[lindex $rows_y 1] + 6.0}]

    # Rsensep and Rsensen as 16 segments each, interleaved PNNP so that both share a
    # centroid. Series links alternate between the ends, and all four free ends are at
    # the top. A link that jumps over the other resistor is on metal2, and one between
    # neighbours on metal1.
    set seg_l 23.75
    set res_x 5.0
    set res_y [expr {$vdd_y + 3.0 + 0.25 + 0.95}]
    set res_top [expr {$res_y + $seg_l + 0.86}]
    set pitch 1.2
    set centres {}
    for {set i 0} {$i < 32} {incr i} {
        set x [expr {$res_x + $i * $pitch}]
        place rppd rs$i $x $res_y [list w 0.5 l $seg_l bar 0 guard 0 doports 0 vias 0]
        lappend centres [expr {$x + 0.25}]
    }
    set ends [list [expr {$res_top - 0.15}] [expr {$res_y + 0.15}]]
    for {set k 0} {$k < 32} {incr k 4} {
        foreach {a b end} [list [expr {$k + 1}] [expr {$k + 2}] 1 [expr {$k + 3}] [expr {$k + 4}] 0] {
            if {$b > 31} continue
            set y [lindex $ends $end]
            rect metal1 [expr {[lindex $centres $a] - 0.23}] [expr {$y - 0.13}] \
                [expr {[lindex $centres $b] + 0.23}] [expr {$y + 0.13}]
        }
        foreach {a b end} [list $k [expr {$k + 3}] 1 [expr {$k + 2}] [expr {$k + 5}] 0] {
            if {$b > 31} continue
            set y [lindex $ends $end]
            set yj [expr {$end ? $y - 0.95 : $y + 0.95}]
            foreach i [list $a $b] {
                rect metal1 [expr {[lindex $centres $i] - 0.15}] $y [expr {[lindex $centres $i] + 0.15}] $yj
                via1 [lindex $centres $i] $yj
            }
            rect metal2 [lindex $centres $a] [expr {$yj - 0.15}] [lindex $centres $b] [expr {$yj + 0.15}]
        }
    }

    # cms end of both chains, over the top to the cms line and the capacitors' bridge
    set y [lindex $ends 0]
    set cms_top [expr {$res_top + 2.4}]
    set cms_x [expr {$res_x - 0.8}]
    rect metal1 [expr {$cms_x - 0.15}] [expr {$y - 0.13}] \
        [expr {[lindex $centres 1] + 0.23}] [expr {$y + 0.13}]
    rect metal1 [expr {$cms_x - 0.15}] [expr {$y - 0.13}] [expr {$cms_x + 0.15}] [expr {$cms_top + 0.15}]
    line_point cms [dict get $lines cms] $cms_top

    # SENSEN and SENSEP ends, out to the east edge
    set sensen_y [expr {$res_top + 0.95}]
    set sensep_y [expr {$res_top + 1.75}]
    set sensep_cap_y [expr {$res_top + 3.2}]
    set sensen_x $spine_x1
    set sensep_x [expr {$spine_x2 - 0.5}]
    foreach i {30 31} yj [list $sensen_y $sensep_y] x [list $sensen_x $sensep_x] {
        rect metal1 [expr {[lindex $centres $i] - 0.15}] $y [expr {[lindex $centres $i] + 0.15}] $yj
        via1 [lindex $centres $i] $yj
        rect metal2 [lindex $centres $i] [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
    }
    rect metal2 [expr {$sensep_x - 0.15}] $sensep_y [expr {$sensep_x + 0.15}] $sensep_cap_y

    # Bypass capacitors side by side over the resistors. A TopMetal1 bridge joins the top
    # plates to a via stack onto cms north of the gap. Each bottom plate takes a tab on
    # its north side down to its sense line.
    set plate 21.2
    set cap_gap 3.0
    set cap_x 3.9
    set cap_y [expr {$res_top + 0.6 - $plate}]
    set cap_n_x [expr {$cap_x + $plate + $cap_gap}]
    place cap_cmim cbypp $cap_x $cap_y {w 20 l 20 doports 0}
    place cap_cmim cbypn $cap_n_x $cap_y {w 20 l 20 doports 0}
    set gap_x [expr {$cap_x + $plate}]
    set bridge_x [expr {$gap_x + $cap_gap / 2}]
    set plate_top [expr {$cap_y + $plate}]
    rect metal6 [expr {$gap_x - 1.2}] [expr {$plate_top - 2.5}] [expr {$gap_x + $cap_gap + 1.2}] [expr {$plate_top - 0.8}]
    rect metal6 [expr {$bridge_x - 0.82}] [expr {$plate_top - 2.5}] [expr {$bridge_x + 0.82}] [expr {$cms_top + 0.82}]
    square metal5 $bridge_x $cms_top 0.5
    square via5 $bridge_x $cms_top 0.31
    foreach n {1 2 3 4} { via $n $bridge_x $cms_top }
    rect metal1 [expr {[dict get $lines cms] - 0.15}] [expr {$cms_top - 0.15}] $bridge_x [expr {$cms_top + 0.15}]

    foreach tab_x [list [expr {$gap_x - 2.4}] [expr {$cap_n_x + $plate - 2.4}]] ty [list $sensep_cap_y $sensen_y] {
        rect metal5 [expr {$tab_x - 0.6}] [expr {$plate_top - 0.6}] [expr {$tab_x + 0.6}] [expr {$ty + 0.5}]
        foreach n {2 3 4} { via $n $tab_x $ty }
    }
    rect metal2 [expr {$gap_x - 2.4}] [expr {$sensep_cap_y - 0.15}] [expr {$sensep_x + 0.15}] [expr {$sensep_cap_y + 0.15}]
    draw_lines

    # Supply straps and the substrate tie. The VDD strap starts east of the cms line,
    # which runs past it to the top.
    set strap_x [expr {[dict get $lines cms] + 0.45}]
    strap 0 $width 0 3.0
    tie p 0.3 [expr {$width - 0.3}] 1.5
    strap $strap_x $width $vdd_y [expr {$vdd_y + 3.0}]

    # ports
    pin VDD metal3 $strap_x $vdd_y $width [expr {$vdd_y + 3.0}] power bidirectional
    pin VSS metal3 0 0 $width 3.0 ground bidirectional
    edge_port SENSEP $sensep_x $sensep_cap_y $width
    edge_port SENSEN $sensen_x $sensen_y $width
    edge_port VCMO [dict get $lines VCMO] [expr {[lindex $rows_y 1] + 6.27}] $width
    edge_port VBN [dict get $lines VBN] $vbn_y 0
    via1 $vbp_x $pgate_y
    set vbp_port_y [expr {$lref_y + 1.85}]
    rect metal2 [expr {$vbp_x - 0.15}] $pgate_y [expr {$vbp_x + 0.15}] $vbp_port_y
    edge_port VBP $vbp_x $vbp_port_y 0
    via1 0.6 $lref_y
    edge_port LREF 0.6 $lref_y 0

    write_layout $cell $out
    add_extblock $out/$cell.gds $cell
}

run_build
