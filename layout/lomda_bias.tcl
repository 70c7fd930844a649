# lomda_bias layout: wide-swing cascode bias generator

set cell lomda_bias
set out build/layout
source [file join [file dirname [info script]] common.tcl]

proc build {} {
    global cell out
    open_cell $cell $out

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
    tracks $reach $track_y

    # ports
    pin VDD metal3 0 28.3 $width $top power bidirectional
    pin VSS metal3 0 0 $width 3.0 ground bidirectional
    edge_port IREF 0.6 $gate_y w
    edge_port VCN [expr {$width - 0.6}] $vcn_y e
    edge_port VBP [expr {$width - 0.6}] [dict get $track_y VBP] e
    foreach net {TAIL_HI TAIL_LO TH_HI TH_LO} {
        edge_port $net 0.6 [dict get $track_y $net] w
    }

    write_layout $cell $out
    add_extblock $out/$cell.gds $cell
}

run_build
