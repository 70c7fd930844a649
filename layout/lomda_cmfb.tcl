# lomda_cmfb layout: common-mode feedback with the output sense network

set cell lomda_cmfb
set out build/layout

# drawing helpers (um in, 5 nm internal units)
proc um {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via between metal n and n + 1, with 0.3 um pads (0.4 um above metal2 for the area rule)
proc via {n x y} {
    set lower [lindex {- metal1 metal2 metal3 metal4} $n]
    set upper [lindex {- metal2 metal3 metal4 metal5} $n]
    square $lower $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square $upper $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square [lindex {- via1 via2 via3 via4} $n] $x $y 0.1
}

proc via1 {x y} { via 1 $x $y }

# via stack from metal1 up to metal5
proc stack {x y} {
    foreach n {1 2 3 4} { via $n $x $y }
}

# M2 riser from (x, y1) to (x, y2) with a via1 at each end
proc riser {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# One diffusion strip of fingers. Returns the contact column centres and
# the left edges of the gates.
proc strip {type x y w l ncols} {
    lassign [dict get {n {ndiff ndiffc nmos} p {pdiff pdiffc pmos}} $type] diff cont gate
    set width [expr {0.68 + ($ncols - 2) * 0.38 + ($ncols - 1) * $l}]
    rect $diff $x $y [expr {$x + $width}] [expr {$y + $w}]
    set columns {}
    set gates {}
    set left $x
    for {set i 0} {$i < $ncols} {incr i} {
        set cx [expr {$i == 0 ? $x + 0.15 : $left + 0.19}]
        rect metal1 [expr {$cx - 0.15}] [expr {$y + 0.07}] [expr {$cx + 0.15}] [expr {$y + $w - 0.07}]
        rect $cont [expr {$cx - 0.08}] [expr {$y + 0.07}] [expr {$cx + 0.08}] [expr {$y + $w - 0.07}]
        lappend columns $cx
        if {$i < $ncols - 1} {
            set gl [expr {$i == 0 ? $x + 0.34 : $left + 0.38}]
            rect $gate $gl $y [expr {$gl + $l}] [expr {$y + $w}]
            rect poly $gl [expr {$y - 0.18}] [expr {$gl + $l}] [expr {$y + $w + 0.18}]
            lappend gates $gl
            set left [expr {$gl + $l}]
        }
    }
    return [list $columns $gates]
}

# poly contact on a gate, above (dir 1) or below (dir -1) the diffusion edge
proc gate_contact {gl l edge dir} {
    rect poly $gl $edge [expr {$gl + $l}] [expr {$edge + $dir * 0.37}]
    rect polycont [expr {$gl + 0.11}] [expr {$edge + $dir * 0.14}] \
        [expr {$gl + $l - 0.11}] [expr {$edge + $dir * 0.30}]
    rect metal1 [expr {$gl + 0.06}] [expr {$edge + $dir * 0.12}] \
        [expr {$gl + $l - 0.06}] [expr {$edge + $dir * 0.42}]
}

# via1 strip and M2 on a contact column, from the diffusion to y2
proc drain_up {cx y w y2} {
    rect via1 [expr {$cx - 0.1}] [expr {$y + 0.12}] [expr {$cx + 0.1}] [expr {$y + $w - 0.12}]
    set y1 [expr {$y2 > $y ? $y + 0.07 : $y + $w - 0.07}]
    rect metal2 [expr {$cx - 0.15}] $y1 [expr {$cx + 0.15}] $y2
    via1 $cx $y2
}

# substrate or well tie, 1 um tall, under a metal1 strip
proc tie {type x1 x2 yc} {
    lassign [dict get {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}} $type] diff cont
    rect $diff $x1 [expr {$yc - 0.5}] $x2 [expr {$yc + 0.5}]
    rect $cont [expr {$x1 + 0.07}] [expr {$yc - 0.43}] [expr {$x2 - 0.07}] [expr {$yc + 0.43}]
    rect metal1 $x1 [expr {$yc - 0.6}] $x2 [expr {$yc + 0.6}]
}

# supply strap, metal3 over x1..x3 and metal1, metal2 with via rows over x1..x2
proc strap {x1 x2 x3 y1 y2} {
    rect metal3 $x1 $y1 $x3 $y2
    foreach layer {metal1 metal2} { rect $layer $x1 $y1 $x2 $y2 }
    set yc [expr {($y1 + $y2) / 2}]
    foreach via {via1 via2} {
        rect $via [expr {$x1 + 0.3}] [expr {$yc - 0.3}] [expr {$x2 - 0.3}] [expr {$yc + 0.3}]
    }
}

# metal3 port pad on a cell edge, fed from metal1 or metal2 at (x, y)
proc edge_port {name x y side} {
    via 1 $x $y
    via 2 $x $y
    set x2 [expr {$side eq "w" ? $x - 0.6 : $x + 0.6}]
    rect metal3 [expr {$x2 + ($side eq "w" ? 1 : -1)}] [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    label $name $side metal3
    port make
}

proc supply_port {name x1 y1 x2 y2 use} {
    rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make
    port use $use
    port class bidirectional
}

# kit generator cell, flattened into the layout with its lower left corner at (x, y)
proc place {device name x y params {turn 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
    select cell $name
    if {$turn} { rotate 90 }
    flatten -doinplace $name
    select clear
}

# Magic writes rppd without EXTBlock (111/0), and both the DRC deck and the GDS reader
# of the extraction need it, so it is added 0.18 um round the resistor poly as in the PCell.
proc add_extblock {gds top} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
path, name = sys.argv[1:]
layout = db.Layout()
layout.read(path)
top = layout.cell(name)
um = lambda value: int(round(value / layout.dbu))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly + body).merged().interacting(body).sized(um(0.18))
block = block.sized(um(0.155)).sized(-um(0.155))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
} $gds $top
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
    file mkdir $out
    drc off
    snap internal
    units internal
    load $cell -silent
    box values 0 0 0 0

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
    dict for {net xs} $reach {
        set y [dict get $track_y $net]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }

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
    stack $bridge_x $bridge_y
    rect metal1 [expr {$bridge_x - 0.15}] $cms_y [expr {$bridge_x + 0.15}] $bridge_y

    # supply straps and the substrate tie
    strap 0 $width $width 0 3.0
    tie p 0.3 [expr {$width - 0.3}] 1.5
    strap 0 [expr {$res_x - 1.2}] $width 30.5 $top

    # ports
    supply_port VDD 0 30.5 $width $top power
    supply_port VSS 0 0 $width 3.0 ground
    via1 $sensep_x 8.0
    rect metal1 $sensep_x 7.85 [expr {$width - 0.6}] 8.15
    edge_port SENSEP [expr {$width - 0.6}] 8.0 e
    rect metal2 $sensen_x 9.85 [expr {$width - 0.6}] 10.15
    edge_port SENSEN [expr {$width - 0.6}] 10.0 e
    edge_port VCMO 0.6 $vcmo_y w
    edge_port VBN 0.6 $vbn_y w
    edge_port VBP 0.6 $pgate_y w
    edge_port LREF 0.6 [dict get $track_y LREF] w

    # saved from inside the folder, since Magic names the cell after the path it is saved to
    set here [pwd]
    cd $out
    save $cell
    gds write $cell
    cd $here
    add_extblock $out/$cell.gds $cell
}

if {[catch build message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
