# lomda_bias layout: wide-swing cascode bias generator

set cell lomda_bias
set out build/layout
source [file join [file dirname [info script]] common.tcl]

proc build {} {
    global cell out
    open_cell $cell $out

    # columns
    # Lines of the nets with a port on the west edge run down that edge, the others
    # down the east side, beyond the VSS spine.
    set finger_w 3.0
    set mirror_l 2.2
    set cascode_l 1.0
    set array_x 3.9
    set lines {
        TAIL_HI 0.6 TAIL_LO 1.2 TH_HI 1.8 TH_LO 2.4 IREF 3.0
        ref_mid 48.8 pref_mid 49.4 th_hi_mid 50.0 th_lo_mid 50.6 vcn_feed 51.2 VBP 51.8 VCN 52.4
    }
    set spine_x1 46.1
    set spine_x2 48.1
    set width 53.0

    # Mirror rows of six units, each unit two fingers about a drain. The rows are
    # point-symmetric about the threshold pair in the middle row, so every device
    # has its centroid at the centre of the array.
    set drain {R ref_mid P pref_mid H TAIL_HI L TAIL_LO S vcn_feed}
    set lower {{R P H L H L} {H L H L P S}}
    set upper [lreverse [lmap units $lower {lreverse $units}]]
    set rows [list {*}$lower threshold {*}$upper]
    set row_y0 3.7
    set row_pitch 8.65
    set array_width [strip_width $mirror_l 17]
    set centre [expr {$array_x + $array_width / 2}]
    set ties {1.5}

    set k 0
    foreach units $rows {
        set y [expr {$row_y0 + $k * $row_pitch}]
        set tie_below [lindex $ties end]
        set tie_above [expr {$y + 7.35}]
        lappend ties $tie_above
        set gate_y [expr {$y + $finger_w + 0.27}]
        if {$units eq "threshold"} {
            # Mth_hi and Mth_lo as ABBA. Its outer columns are drains, so the dummies
            # are strips of their own.
            set band {th_hi_mid th_lo_mid}
            set dummy {{VSS VSS VSS} {VSS VSS}}
            set strips [list $dummy {{th_hi_mid VSS th_lo_mid VSS th_hi_mid} {IREF IREF IREF IREF}} $dummy]
            set x [expr {$centre - ([strip_width $mirror_l 3] * 2 + [strip_width $mirror_l 5] + 1.2) / 2}]
        } else {
            set band {TAIL_HI TAIL_LO}
            set nets {VSS VSS VSS}
            set gate_nets {VSS VSS}
            foreach unit $units {
                set net [dict get $drain $unit]
                if {$net ni $band} { lappend band $net }
                lappend nets $net VSS
                lappend gate_nets IREF IREF
            }
            lappend nets VSS VSS
            lappend gate_nets VSS VSS
            set strips [list [list $nets $gate_nets]]
            set x $array_x
        }
        set track_y {}
        foreach net $band i {0 1 2 3} {
            if {$net ne ""} { dict set track_y $net [expr {$y + $finger_w + 0.9 + 0.8 * $i}] }
        }
        set reach {}
        lassign [finger_row n $x $y $finger_w $mirror_l $strips $track_y {IREF 1 VSS -1} \
            [list $tie_below $tie_above]] row gates
        dict for {net ty} $track_y {
            dict lappend reach $net [dict get $lines $net]
            line_point $net [dict get $lines $net] $ty
        }
        tracks $reach $track_y

        # gate strap out to the IREF line
        set iref_gates [columns_of $gates IREF]
        rect metal1 [expr {[dict get $lines IREF] - 0.15}] [expr {$gate_y - 0.15}] \
            [expr {[lindex $iref_gates end] + $mirror_l - 0.06}] [expr {$gate_y + 0.15}]
        line_point IREF [dict get $lines IREF] $gate_y
        incr k
    }

    # Cascode rows. Each segment is a source net, a drain net and a number of fingers.
    # Sources run down to a bar under the row, on two levels where a row has two
    # segments, and the bars run out to the east lines.
    set cascodes {
        {ref_mid IREF 16 th_hi_mid TH_HI 6}
        {pref_mid VBP 24}
        {ref_mid IREF 16 th_lo_mid TH_LO 6}
    }
    set edge [expr {[lindex $ties end] + 0.6}]
    set drain_y {}
    foreach segments $cascodes {
        set depth [expr {[llength $segments] == 6 ? 1.05 : 0.5}]
        set y [expr {$edge + 0.25 + $depth}]
        set strips {}
        set band {}
        set row_width -0.6
        foreach {source drain_net n} $segments {
            set nets {}
            for {set i 0} {$i <= $n} {incr i} {
                lappend nets [expr {$i % 2 ? $drain_net : $source}]
            }
            lappend strips [list $nets [lrepeat $n VCN]]
            lappend band $drain_net
            set row_width [expr {$row_width + [strip_width $cascode_l [expr {$n + 1}]] + 0.6}]
        }
        set track_y {}
        foreach net $band i {0 1} {
            if {$net ne ""} { dict set track_y $net [expr {$y + $finger_w + 0.9 + 0.8 * $i}] }
        }
        set reach {}
        lassign [finger_row n [expr {$centre - $row_width / 2}] $y $finger_w $cascode_l $strips \
            $track_y {VCN 1}] row gates
        dict for {net ty} $track_y {
            dict lappend reach $net [dict get $lines $net]
            line_point $net [dict get $lines $net] $ty
            dict set drain_y $net $ty
        }
        tracks $reach $track_y
        set edge [expr {[tcl::mathfunc::max {*}[dict values $track_y]] + 0.2}]

        set levels [expr {$depth > 0.5 ? {-0.9 -0.35} : {-0.35}}]
        foreach {source drain_net n} $segments level $levels {
            set bar_y [expr {$y + $level}]
            set xs [columns_of $row $source]
            foreach cx $xs {
                rect metal1 [expr {$cx - 0.15}] [expr {$bar_y - 0.15}] [expr {$cx + 0.15}] [expr {$y + 0.1}]
            }
            set line [dict get $lines $source]
            rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$bar_y - 0.15}] \
                [expr {$line + 0.15}] [expr {$bar_y + 0.15}]
            line_point $source $line $bar_y
        }

        # gate strap out to the VCN line
        set gate_y [expr {$y + $finger_w + 0.27}]
        rect metal1 [expr {[lindex $gates 0 0] + 0.06}] [expr {$gate_y - 0.15}] \
            [expr {[dict get $lines VCN] + 0.15}] [expr {$gate_y + 0.15}]
        line_point VCN [dict get $lines VCN] $gate_y
    }
    set tie_y [expr {$edge + 0.85}]
    lappend ties $tie_y

    # PMOS, Rvcn and the Mvcn diode over the last tie, with their tracks under the gates
    set pmos_y [expr {$tie_y + 3.2}]
    set vcn_y [expr {$tie_y + 1.4}]
    set vbp_y [expr {$tie_y + 2.2}]
    set pgate_y [expr {$pmos_y - 0.27}]
    set top [expr {$pmos_y + 8.1}]
    set reach {}

    set mvcn_x [expr {$array_x + 0.6}]
    set mvcn_y [expr {$tie_y + 1.3}]
    lassign [strip n $mvcn_x $mvcn_y 3.5 2.2 2] mvcn_columns mvcn_gates
    lassign $mvcn_columns mvcn_source mvcn_drain
    set mvcn_top [expr {$mvcn_y + 3.5}]
    gate_contact [lindex $mvcn_gates 0] 2.2 $mvcn_top 1
    rect metal1 [expr {$mvcn_source - 0.15}] $tie_y [expr {$mvcn_source + 0.15}] [expr {$mvcn_y + 0.1}]
    rect metal1 [expr {$mvcn_drain - 0.15}] [expr {$mvcn_top - 0.1}] [expr {$mvcn_drain + 0.15}] [expr {$mvcn_top + 0.42}]
    rect metal1 [expr {[lindex $mvcn_gates 0] + 0.06}] [expr {$mvcn_top + 0.12}] \
        [expr {$mvcn_drain + 0.15}] [expr {$mvcn_top + 0.42}]

    set res_x [expr {$mvcn_drain + 1.5}]
    set res_y [expr {$tie_y + 2.0}]
    box values [um $res_x] [um $res_y] [um $res_x] [um $res_y]
    magic::gencell sg13g2::rppd rvcn {*}[dict merge [sg13g2::rppd_defaults] \
        {w 1 l 20 bar 0 guard 0 doports 0 vias 0}]
    select cell rvcn
    rotate 90
    flatten -doinplace rvcn
    select clear
    rect metal1 [expr {$mvcn_drain - 0.15}] [expr {$res_y + 0.2}] [expr {$res_x + 0.23}] [expr {$res_y + 0.8}]
    set res_right [expr {$res_x + 20.71}]
    rect metal1 [expr {$res_right - 0.15}] [expr {$vcn_y - 0.2}] [expr {$res_right + 0.15}] [expr {$res_y + 0.8}]
    dict lappend reach VCN $res_right

    # Mpref, diode-connected through its gate strap
    set pref_x [expr {$res_right + 2.5}]
    lassign [strip p $pref_x $pmos_y 4.5 1.0 5] pref_columns pref_gates
    foreach gl $pref_gates { gate_contact $gl 1.0 $pmos_y -1 }
    rect metal1 [expr {[lindex $pref_gates 0] + 0.06}] [expr {$pgate_y - 0.15}] \
        [expr {[lindex $pref_gates end] + 0.94}] [expr {$pgate_y + 0.15}]
    foreach cx $pref_columns i {0 1 2 3 4} {
        if {$i % 2 == 0} {
            rect metal1 [expr {$cx - 0.15}] [expr {$pmos_y + 4.4}] [expr {$cx + 0.15}] [expr {$pmos_y + 5.2}]
        } else {
            drain_up $cx $pmos_y 4.5 $vbp_y
            via1 $cx $pgate_y
            dict lappend reach VBP $cx
        }
    }

    # Mfeed and Mvcn_src on one diffusion, Mfeed diode-connected
    set pair_x [expr {[lindex $pref_columns end] + 0.15 + 1.5}]
    lassign [strip p $pair_x $pmos_y 4.0 1.0 3] pair_columns pair_gates
    lassign $pair_columns feed_column vdd_column vcn_column
    foreach gl $pair_gates { gate_contact $gl 1.0 $pmos_y -1 }
    set feed_line [dict get $lines vcn_feed]
    rect metal1 [expr {$feed_column - 0.15}] [expr {$pgate_y - 0.15}] \
        [expr {$feed_line + 0.15}] [expr {$pgate_y + 0.15}]
    line_point vcn_feed $feed_line $pgate_y
    drain_up $feed_column $pmos_y 4.0 $pgate_y
    drain_up $vcn_column $pmos_y 4.0 $vcn_y
    dict lappend reach VCN $vcn_column
    rect metal1 [expr {$vdd_column - 0.15}] [expr {$pmos_y + 3.9}] [expr {$vdd_column + 0.15}] [expr {$pmos_y + 5.2}]

    set track_y [dict create VCN $vcn_y VBP $vbp_y]
    dict for {net ty} $track_y {
        dict lappend reach $net [dict get $lines $net]
        line_point $net [dict get $lines $net] $ty
    }
    tracks $reach $track_y

    set well_left [expr {$pref_x - 1.0}]
    set well_right [expr {[lindex $pair_columns end] + 1.15}]
    rect nwell $well_left [expr {$tie_y + 1.4}] $well_right [expr {$pmos_y + 6.8}]
    tie n [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] [expr {$pmos_y + 5.9}]

    # VSS spine, with the ties out to it
    vss_spine $ties [expr {$array_x - 0.3}] $spine_x1 $spine_x2 0.5
    rect metal3 $spine_x1 0 $spine_x2 [expr {$tie_y + 0.6}]
    draw_lines

    # supply straps and the substrate tie
    strap 0 $width 0 3.0
    tie p 0.3 [expr {$width - 0.3}] 1.5
    strap 0 $width [expr {$pmos_y + 5.1}] $top

    # ports
    pin VDD metal3 0 [expr {$pmos_y + 5.1}] $width $top power bidirectional
    pin VSS metal3 0 0 $width 3.0 ground bidirectional
    set gate_y [expr {$row_y0 + $finger_w + 0.27}]
    set port_y [dict create IREF $gate_y TAIL_HI [expr {$gate_y + 1.6}] TAIL_LO [expr {$gate_y + 3.2}]]
    foreach net {TH_HI TH_LO} { dict set port_y $net [dict get $drain_y $net] }
    dict for {net y} $port_y {
        edge_port $net [dict get $lines $net] $y 0
    }
    edge_port VCN [dict get $lines VCN] $vcn_y $width
    edge_port VBP [dict get $lines VBP] [expr {$vbp_y - 4.0}] $width

    write_layout $cell $out
    add_extblock $out/$cell.gds $cell
}

run_build
