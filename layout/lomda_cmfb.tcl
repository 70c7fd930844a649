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

# One finger row of diffusion strips, each a list of column nets and a list of gate nets.
# VSS columns of the bottom row run down to the supply strap on metal1, and other columns
# rise or fall on metal2 to the track of their net. Returns the columns as {x net} pairs.
proc finger_row {x y w l strips track_y gate_side} {
    upvar reach reach
    set row {}
    foreach strip $strips {
        lassign $strip nets gate_nets
        lassign [strip n $x $y $w $l [llength $nets]] columns gates
        foreach cx $columns net $nets {
            if {$net ne "VSS"} {
                drain_up $cx $y $w [dict get $track_y $net]
                dict lappend reach $net $cx
            } elseif {$y < 4} {
                rect metal1 [expr {$cx - 0.15}] 3.0 [expr {$cx + 0.15}] [expr {$y + 0.1}]
            }
            lappend row [list $cx $net]
        }
        foreach gl $gates net $gate_nets left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
            set side [dict get $gate_side $net]
            set edge [expr {$side > 0 ? $y + $w : $y}]
            gate_contact $gl $l $edge $side
            if {$net eq "VSS"} {
                # dummy gate joined to its columns beside the diffusion
                set y1 [expr {$side > 0 ? $y + $w - 0.07 : $y + 0.07}]
                set y2 [expr {$y < 4 ? 3.0 : $edge + $side * 0.42}]
                rect metal1 [expr {$left - 0.15}] $y1 [expr {$right + 0.15}] $y2
            }
        }
        set x [expr {[lindex $columns end] + 0.15 + 0.6}]
    }
    return $row
}

proc columns_of {row net} {
    set xs {}
    foreach column $row {
        if {[lindex $column 1] eq $net} { lappend xs [lindex $column 0] }
    }
    return $xs
}

proc build {} {
    global cell out
    open_cell $cell $out

    # rows
    set tail_y 3.5
    set pair_y 13.9
    set pmos_y 23.8
    set top 33.5
    set vbn_y [expr {$tail_y + 3.0 + 0.27}]
    set cms_y [expr {$pair_y - 0.27}]
    set vcmo_y [expr {$pair_y + 6.0 + 0.27}]
    set pgate_y [expr {$pmos_y - 0.27}]
    # Tail drains rise and pair sources fall to the same four tracks. In this order, and with
    # both rows starting at x = 1.5, no riser of one net crosses a riser of another.
    set track_y {sa 7.4 ra 8.2 sb 9.0 rb 9.8 fold 20.8 LREF 21.6 dump 22.4}
    set reach {}

    # split tails, one interdigitated strip a pair, between dummies
    set tail_a [concat [lrepeat 3 sa VSS ra VSS] sa VSS ra]
    set tail_b [concat [lrepeat 3 rb VSS sb VSS] rb VSS sb]
    set dummy [list {VSS VSS VSS} {VSS VSS}]
    set strips [list $dummy [list $tail_a [lrepeat 14 VBN]] [list $tail_b [lrepeat 14 VBN]] $dummy]
    set tail [finger_row 1.5 $tail_y 3.0 2.2 $strips $track_y {VBN 1 VSS -1}]
    set tail_vss [columns_of $tail VSS]
    rect metal1 0 [expr {$vbn_y - 0.15}] [expr {[lindex $tail end 0] + 0.15}] [expr {$vbn_y + 0.15}]

    # Pairs as sense, reference, reference and sense strips, mirrored so that all four
    # devices share one centroid. The left dummies are contacted below and the right
    # ones above, clear of the cms and VCMO straps.
    set sense {sa dump sb dump sa dump sb}
    set ref {ra fold rb fold ra fold rb}
    set strips [list $dummy [list $sense [lrepeat 6 cms]] [list $ref [lrepeat 6 VCMO]] \
        [list [lreverse $ref] [lrepeat 6 VCMO]] [list [lreverse $sense] [lrepeat 6 cms]]]
    set pair [finger_row 1.5 $pair_y 6.0 1.0 $strips $track_y {cms -1 VCMO 1 VSS -1}]
    riser [lindex $tail_vss 0] 1.5 $cms_y

    set dummy_x [expr {[lindex $pair end 0] + 0.15 + 0.6}]
    lassign [strip n $dummy_x $pair_y 6.0 1.0 3] columns gates
    foreach gl $gates { gate_contact $gl 1.0 [expr {$pair_y + 6.0}] 1 }
    # right dummies down to the first tail source column past them
    foreach cx $tail_vss {
        if {$cx > $dummy_x + 3.5} { set vss_x $cx; break }
    }
    rect metal1 $dummy_x [expr {$pair_y + 5.93}] [expr {$vss_x + 0.15}] [expr {$vcmo_y + 0.15}]
    riser $vss_x 1.5 $vcmo_y
    set pair_right [expr {[lindex $columns end] + 0.15}]

    # gate straps, with cms carried on under the capacitors to the sense resistors
    set cap_x 46.0
    set plate 21.2
    set cap_gap 3.0
    set cap_n_x [expr {$cap_x + $plate + $cap_gap}]
    set res_x [expr {$cap_n_x + $plate + 2.6}]
    set cms_left [expr {[lindex $pair 3 0] + 0.25}]
    rect metal1 $cms_left [expr {$cms_y - 0.15}] [expr {$res_x - 0.65}] [expr {$cms_y + 0.15}]
    set ref_right [lindex [columns_of $pair fold] end]
    rect metal1 0 [expr {$vcmo_y - 0.15}] [expr {$ref_right + 1.5}] [expr {$vcmo_y + 0.15}]

    # degeneration resistors between each pair's sources, with their ends clear of the risers
    foreach x {2.5 44.5} name {rdega rdegb} nets {{sa ra} {rb sb}} {
        place rppd $name $x 10.6 {w 2 l 40 bar 0 guard 0 doports 0 vias 0} 1
        foreach tx [list [expr {$x + 0.15}] [expr {$x + 40.71}]] net $nets {
            riser $tx [dict get $track_y $net] 11.0
            dict lappend reach $net $tx
        }
    }

    # PMOS: Mfold between the halves of Mfold_out, then Mdump, over the middle of the pairs,
    # and Mfixed to their left
    set mirror_x [expr {(1.5 + $pair_right) / 2 - 3.67}]
    set mfixed_x [expr {$mirror_x - 1.0 - 4.44}]
    lassign [strip p $mfixed_x $pmos_y 4.5 1.0 4] fixed_columns fixed_gates
    foreach gl $fixed_gates { gate_contact $gl 1.0 $pmos_y -1 }
    rect metal1 0 [expr {$pgate_y - 0.15}] [expr {[lindex $fixed_gates end] + 0.94}] [expr {$pgate_y + 0.15}]
    set mirror_nets {VDD LREF VDD fold VDD LREF VDD dump VDD}
    lassign [strip p $mirror_x $pmos_y 6.0 0.5 9] mirror_columns mirror_gates
    foreach gl $mirror_gates { gate_contact $gl 0.5 $pmos_y -1 }
    rect metal1 [expr {[lindex $mirror_gates 0] + 0.06}] [expr {$pgate_y - 0.15}] \
        [expr {[lindex $mirror_gates 5] + 0.44}] [expr {$pgate_y + 0.15}]
    rect metal1 [expr {[lindex $mirror_gates 6] + 0.06}] [expr {$pgate_y - 0.15}] \
        [expr {[lindex $mirror_gates 7] + 0.44}] [expr {$pgate_y + 0.15}]
    set fixed_nets {VDD LREF VDD LREF}
    foreach columns [list $fixed_columns $mirror_columns] nets [list $fixed_nets $mirror_nets] w {4.5 6.0} {
        foreach cx $columns net $nets {
            if {$net eq "VDD"} {
                rect metal1 [expr {$cx - 0.15}] [expr {$pmos_y + $w - 0.1}] [expr {$cx + 0.15}] 30.5
                continue
            }
            drain_up $cx $pmos_y $w [dict get $track_y $net]
            dict lappend reach $net $cx
            # the diodes take their gates from the drain riser
            if {$net ne "LREF"} { via1 $cx $pgate_y }
        }
    }
    set well_left [expr {$mfixed_x - 1.0}]
    set well_right [expr {[lindex $mirror_columns end] + 1.15}]
    rect nwell $well_left 22.9 $well_right 32.2
    tie n [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] 31.3

    # tracks
    dict lappend reach LREF 0.6
    tracks $reach $track_y

    # Rsensep and Rsensen as 16 segments each, interleaved PNNP so that both share a centroid.
    # Series links alternate between the ends. A link that jumps over the other resistor is on
    # metal2, and one between neighbours on metal1.
    set seg_l 23.75
    set res_y 5.4
    set res_top [expr {$res_y + $seg_l + 0.86}]
    set pitch 1.2
    set centres {}
    for {set i 0} {$i < 32} {incr i} {
        set x [expr {$res_x + $i * $pitch}]
        place rppd rs$i $x $res_y [list w 0.5 l $seg_l bar 0 guard 0 doports 0 vias 0]
        lappend centres [expr {$x + 0.25}]
    }
    set ends [list [expr {$res_y + 0.15}] [expr {$res_top - 0.15}]]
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
            set yj [expr {$end ? $y + 0.95 : $y - 0.95}]
            foreach i [list $a $b] {
                rect metal1 [expr {[lindex $centres $i] - 0.15}] $y [expr {[lindex $centres $i] + 0.15}] $yj
                via1 [lindex $centres $i] $yj
            }
            rect metal2 [lindex $centres $a] [expr {$yj - 0.15}] [lindex $centres $b] [expr {$yj + 0.15}]
        }
    }

    # cms end of both chains, up to the strap
    set y [lindex $ends 0]
    rect metal1 [expr {$res_x - 0.95}] [expr {$y - 0.13}] \
        [expr {[lindex $centres 1] + 0.23}] [expr {$y + 0.13}]
    rect metal1 [expr {$res_x - 0.95}] [expr {$y - 0.13}] [expr {$res_x - 0.65}] [expr {$cms_y + 0.15}]

    # SENSEP and SENSEN ends, out to the east edge and back to the capacitors
    set width [expr {[lindex $centres 31] + 3.2}]
    set sensep_x [expr {[lindex $centres 31] + 1.0}]
    set sensen_x [expr {[lindex $centres 31] + 1.8}]
    set sensep_y 18.2
    set sensen_y 19.0
    set low_y [list [expr {$y - 0.95}] [expr {$y - 1.75}]]
    foreach i {31 30} x [list $sensep_x $sensen_x] yj $low_y reach_y [list $sensep_y $sensen_y] {
        rect metal1 [expr {[lindex $centres $i] - 0.15}] $y [expr {[lindex $centres $i] + 0.15}] $yj
        via1 [lindex $centres $i] $yj
        rect metal2 [lindex $centres $i] [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$yj - 0.15}] [expr {$x + 0.15}] [expr {$reach_y + 0.15}]
    }

    # Bypass capacitors. Each bottom plate takes a tab on its east side, down to its sense
    # line, and a TopMetal1 bridge joins the top plates to a via stack onto cms in the gap.
    set cap_y 12.0
    place cap_cmim cbypp $cap_x $cap_y {w 20 l 20 doports 0}
    place cap_cmim cbypn $cap_n_x $cap_y {w 20 l 20 doports 0}
    foreach plate_x [list $cap_x $cap_n_x] y [list $sensep_y $sensen_y] from [list $sensep_x $sensen_x] {
        set tab_x [expr {$plate_x + $plate}]
        set x [expr {$tab_x + 0.6}]
        rect metal5 $tab_x [expr {$y - 0.6}] [expr {$tab_x + 1.2}] [expr {$y + 0.6}]
        foreach n {2 3 4} { via $n $x $y }
        rect metal2 $x [expr {$y - 0.15}] $from [expr {$y + 0.15}]
    }
    set bridge_x [expr {$cap_x + $plate + 1.7}]
    set bridge_y 15.0
    rect metal6 [expr {$bridge_x - 2.9}] [expr {$bridge_y - 0.82}] \
        [expr {$bridge_x + 2.5}] [expr {$bridge_y + 0.82}]
    square metal5 $bridge_x $bridge_y 0.5
    square via5 $bridge_x $bridge_y 0.31
    foreach n {1 2 3 4} { via $n $bridge_x $bridge_y }
    rect metal1 [expr {$bridge_x - 0.15}] $cms_y [expr {$bridge_x + 0.15}] $bridge_y

    # supply straps and the substrate tie
    strap 0 $width 0 3.0
    tie p 0.3 [expr {$width - 0.3}] 1.5
    strap 0 [expr {$res_x - 1.2}] 30.5 $top $width

    # ports
    pin VDD metal3 0 30.5 $width $top power bidirectional
    pin VSS metal3 0 0 $width 3.0 ground bidirectional
    via1 $sensep_x 8.0
    rect metal1 $sensep_x 7.85 [expr {$width - 0.6}] 8.15
    edge_port SENSEP [expr {$width - 0.6}] 8.0 e
    rect metal2 $sensen_x 9.85 [expr {$width - 0.6}] 10.15
    edge_port SENSEN [expr {$width - 0.6}] 10.0 e
    edge_port VCMO 0.6 $vcmo_y w
    edge_port VBN 0.6 $vbn_y w
    edge_port VBP 0.6 $pgate_y w
    edge_port LREF 0.6 [dict get $track_y LREF] w

    write_layout $cell $out
    add_extblock $out/$cell.gds $cell
}

run_build
