# lomda_bias layout: wide-swing cascode bias generator

set cell lomda_bias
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
    set lower [lindex {- metal1 metal2} $n]
    set upper [lindex {- metal2 metal3} $n]
    square $lower $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square $upper $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square [lindex {- via1 via2} $n] $x $y 0.1
}

proc via1 {x y} { via 1 $x $y }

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

# supply strap on metal1 to metal3, with via rows
proc strap {x1 x2 y1 y2} {
    foreach layer {metal1 metal2 metal3} { rect $layer $x1 $y1 $x2 $y2 }
    set yc [expr {($y1 + $y2) / 2}]
    foreach via {via1 via2} {
        rect $via [expr {$x1 + 0.3}] [expr {$yc - 0.3}] [expr {$x2 - 0.3}] [expr {$yc + 0.3}]
    }
}

# metal3 port pad on a cell edge, fed from metal1 at (x, y)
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

proc build {} {
    global cell out
    file mkdir $out
    drc off
    snap internal
    units internal
    load $cell -silent
    box values 0 0 0 0

    # rows
    set mirror_y 3.5
    set mirror_l 2.2
    set finger_w 3.0
    set cascode_y 13.4
    set cascode_l 1.0
    set pmos_y 23.2
    set top 31.3

    # Channel and drain tracks. Those with a port on the west edge are 1.6 um apart, which
    # leaves room between their 1 um pads.
    set track_y {
        vcn_feed 7.4 TAIL_HI 8.2 ref_mid 9.0 TAIL_LO 9.8 pref_mid 10.6 th_hi_mid 11.4 th_lo_mid 12.2
        IREF 17.4 TH_HI 18.2 VBP 19.0 TH_LO 19.8
    }
    set gate_y [expr {$mirror_y + $finger_w + 0.27}]
    set vcn_y [expr {$cascode_y + $finger_w + 0.27}]
    set source_y 13.025

    # mirror row, mirrored about the threshold pair
    set drain {R ref_mid S vcn_feed P pref_mid H TAIL_HI L TAIL_LO}
    set half {R P H L H L H L H L P S}
    set strips {}
    foreach {side units lead trail} [list left $half 2 1 right [lreverse $half] 1 2] {
        set nets [lrepeat [expr {$lead + 1}] VSS]
        set gate_nets [lrepeat $lead VSS]
        foreach unit $units {
            lappend nets [dict get $drain $unit] VSS
            lappend gate_nets IREF IREF
        }
        lappend nets {*}[lrepeat $trail VSS]
        lappend gate_nets {*}[lrepeat $trail VSS]
        lappend strips [list $nets $gate_nets]
        if {$side eq "left"} {
            # Mth_hi and Mth_lo as ABBA. Its outer columns are drains, so it needs a
            # diffusion of its own.
            lappend strips [list {th_hi_mid VSS th_lo_mid VSS th_hi_mid} {IREF IREF IREF IREF}]
        }
    }

    set x 1.5
    set mirror_vss {}
    set reach {}
    foreach strip $strips {
        lassign $strip nets gate_nets
        lassign [strip n $x $mirror_y $finger_w $mirror_l [llength $nets]] columns gates
        foreach cx $columns net $nets {
            if {$net eq "VSS"} {
                rect metal1 [expr {$cx - 0.15}] 3.0 [expr {$cx + 0.15}] [expr {$mirror_y + 0.1}]
                lappend mirror_vss $cx
            } else {
                drain_up $cx $mirror_y $finger_w [dict get $track_y $net]
                dict lappend reach $net $cx
            }
        }
        foreach gl $gates net $gate_nets left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
            if {$net eq "IREF"} {
                gate_contact $gl $mirror_l [expr {$mirror_y + $finger_w}] 1
            } else {
                gate_contact $gl $mirror_l $mirror_y -1
                rect metal1 [expr {$left - 0.15}] 3.0 [expr {$right + 0.15}] [expr {$mirror_y - 0.12}]
            }
        }
        if {[lindex $nets 0] ne "VSS"} { set window $columns }
        set x [expr {[lindex $columns end] + 0.15 + 0.6}]
    }
    set mirror_right [expr {$x - 0.6}]
    set width [expr {$mirror_right + 1.5}]
    rect metal1 0 [expr {$gate_y - 0.15}] $mirror_right [expr {$gate_y + 0.15}]

    # cascode row, centred on the window pair
    set segments {
        ref_mid IREF 16 pref_mid VBP 12 th_hi_mid TH_HI 6
        th_lo_mid TH_LO 6 pref_mid VBP 12 ref_mid IREF 16
    }
    set row_width -0.6
    foreach {s d n} $segments {
        set row_width [expr {$row_width + 0.68 + ($n - 1) * 0.38 + $n * $cascode_l + 0.6}]
    }
    set centre [expr {([lindex $window 0] + [lindex $window end]) / 2}]
    set x [expr {$centre - $row_width / 2}]
    set cascode_left $x
    set used {}
    foreach {s d n} $segments {
        set ncols [expr {$n + 1}]
        lassign [strip n $x $cascode_y $finger_w $cascode_l $ncols] columns gates
        set i 0
        foreach cx $columns {
            if {$i % 2 == 0} {
                rect metal1 [expr {$cx - 0.15}] [expr {$source_y - 0.175}] \
                    [expr {$cx + 0.15}] [expr {$cascode_y + 0.1}]
            } else {
                drain_up $cx $cascode_y $finger_w [dict get $track_y $d]
                dict lappend reach $d $cx
            }
            incr i
        }
        foreach gl $gates {
            gate_contact $gl $cascode_l [expr {$cascode_y + $finger_w}] 1
        }
        set right [expr {[lindex $columns end] + 0.15}]
        rect metal1 $x [expr {$source_y - 0.175}] $right [expr {$source_y + 0.175}]

        # jumper to the channel, over a mirror source column
        set mid [expr {($x + $right) / 2}]
        set best {}
        foreach cx $mirror_vss {
            if {$cx > $x + 0.5 && $cx < $right - 0.5 && $cx ni $used &&
                ($best eq "" || abs($cx - $mid) < abs($best - $mid))} {
                set best $cx
            }
        }
        lappend used $best
        riser $best [dict get $track_y $s] $source_y
        dict lappend reach $s $best
        set x [expr {$right + 0.6}]
    }
    rect metal1 $cascode_left [expr {$vcn_y - 0.15}] [expr {$width - 0.1}] [expr {$vcn_y + 0.15}]

    # supply straps and ties
    strap 0 $width 0 3.0
    tie p 0.3 [expr {$width - 0.3}] 1.5
    strap 0 $width 28.3 $top
    set tie_y 21.0

    # Mfeed and Mvcn_src on one diffusion. The pair is placed so that its vcn_feed column
    # lies over a mirror source column, which carries no metal2, and drops straight to its track.
    set feed_x [lindex $mirror_vss end-2]
    set vss_x [lindex $mirror_vss end]
    set pair_x [expr {$feed_x - 0.15}]
    lassign [strip p $pair_x $pmos_y 4.0 1.0 3] pair_columns pair_gates
    lassign $pair_columns feed_col vdd_col vcn_col
    foreach gl $pair_gates { gate_contact $gl 1.0 $pmos_y -1 }
    rect metal1 [expr {$feed_col - 0.15}] [expr {$pmos_y - 0.42}] \
        [expr {[lindex $pair_gates 1] + 0.94}] [expr {$pmos_y - 0.12}]
    drain_up $feed_col $pmos_y 4.0 [dict get $track_y vcn_feed]
    via1 $feed_col [expr {$pmos_y - 0.27}]
    dict lappend reach vcn_feed $feed_col
    drain_up $vcn_col $pmos_y 4.0 $vcn_y
    rect metal1 [expr {$vdd_col - 0.15}] [expr {$pmos_y + 3.9}] [expr {$vdd_col + 0.15}] 28.3

    # Mpref, diode-connected through its gate strap
    set pref_x [expr {$pair_x - 1.5 - (0.68 + 3 * 0.38 + 4.0)}]
    lassign [strip p $pref_x $pmos_y 4.5 1.0 5] pref_columns pref_gates
    foreach gl $pref_gates { gate_contact $gl 1.0 $pmos_y -1 }
    rect metal1 [expr {[lindex $pref_gates 0] + 0.06}] [expr {$pmos_y - 0.42}] \
        [expr {[lindex $pref_gates end] + 0.94}] [expr {$pmos_y - 0.12}]
    foreach cx $pref_columns i {0 1 2 3 4} {
        if {$i % 2 == 0} {
            rect metal1 [expr {$cx - 0.15}] [expr {$pmos_y + 4.4}] [expr {$cx + 0.15}] 28.3
        } else {
            drain_up $cx $pmos_y 4.5 [expr {$pmos_y - 0.27}]
        }
    }
    set vbp_x [lindex $pref_columns 3]
    riser $vbp_x [dict get $track_y VBP] [expr {$pmos_y - 0.27}]
    dict lappend reach VBP $vbp_x

    set well_left [expr {$pref_x - 1.0}]
    set well_right [expr {[lindex $pair_columns end] + 1.15}]
    rect nwell $well_left 22.3 $well_right 30.0
    tie n [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] 29.1

    # Rvcn, then the Mvcn diode
    set res_x [expr {$well_left - 1.5 - 20.86}]
    box values [um $res_x] [um 23.5] [um $res_x] [um 23.5]
    magic::gencell sg13g2::rppd rvcn {*}[dict merge [sg13g2::rppd_defaults] \
        {w 1 l 20 bar 0 guard 0 doports 0}]
    select cell rvcn
    rotate 90
    flatten -doinplace rvcn
    select clear
    set res_right [expr {$res_x + 20.86 - 0.19}]
    via1 $res_right $vcn_y
    rect metal2 [expr {$res_right - 0.15}] $vcn_y [expr {$res_right + 0.15}] 23.6

    set mvcn_x [expr {$res_x - 1.5 - 2.88}]
    lassign [strip n $mvcn_x 22.2 3.5 2.2 2] mvcn_columns mvcn_gates
    lassign $mvcn_columns mvcn_source mvcn_drain
    gate_contact [lindex $mvcn_gates 0] 2.2 25.7 1
    rect metal1 [expr {$mvcn_drain - 0.15}] 25.6 [expr {$mvcn_drain + 0.15}] 26.12
    rect metal1 [expr {[lindex $mvcn_gates 0] + 0.06}] 25.82 [expr {$mvcn_drain + 0.15}] 26.12
    rect metal1 $mvcn_drain 23.7 [expr {$res_x + 0.045}] 24.3
    rect metal1 [expr {$mvcn_source - 0.15}] 21.6 [expr {$mvcn_source + 0.15}] 22.3

    tie p [expr {$mvcn_x - 0.5}] [expr {$width - 0.3}] $tie_y
    riser $vss_x 1.5 $tie_y

    # channel and drain tracks, each across what it reaches
    dict lappend reach IREF 3.0
    riser 3.0 $gate_y [dict get $track_y IREF]
    foreach net {TAIL_HI TAIL_LO TH_HI TH_LO} { dict lappend reach $net 0.6 }
    dict lappend reach VBP [expr {$width - 0.6}]
    dict for {net xs} $reach {
        set y [dict get $track_y $net]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }

    # ports
    supply_port VDD 0 28.3 $width $top power
    supply_port VSS 0 0 $width 3.0 ground
    edge_port IREF 0.6 $gate_y w
    edge_port VCN [expr {$width - 0.6}] $vcn_y e
    edge_port VBP [expr {$width - 0.6}] [dict get $track_y VBP] e
    foreach net {TAIL_HI TAIL_LO TH_HI TH_LO} {
        edge_port $net 0.6 [dict get $track_y $net] w
    }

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
