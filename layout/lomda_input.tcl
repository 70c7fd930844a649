# lomda_input: PMOS input pair and tail over the NMOS cascode load mirror

set cell lomda_input
set out build/layout
source [file join [file dirname [info script]] common.tcl]

# The cell is drawn about its vertical axis, and shift moves x by half the
# width so that the lower left corner of the cell is at the origin.
set half 52.4
set shift $half

# One diffusion of n gates with a contact and Metal1 strip between every two,
# over the whole width or over the span that cover gives for each strip.
# Returns the x of each strip.
proc fingers {kind x0 y0 w l n {cover {}}} {
    set pitch [expr {$l + 0.38}]
    rect ${kind}diff $x0 $y0 [expr {$x0 + 0.30 + $n * $pitch}] [expr {$y0 + $w}]
    set strips {}
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x0 + 0.15 + $k * $pitch}]
        lappend strips $x
        lassign [lindex $cover $k] lo hi
        if {$lo eq ""} {lassign [list 0.07 [expr {$w - 0.07}]] lo hi}
        rect ${kind}dc [expr {$x - 0.08}] [expr {$y0 + $lo}] [expr {$x + 0.08}] [expr {$y0 + $hi}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 + $lo}] [expr {$x + 0.13}] [expr {$y0 + $hi}]
        if {$k < $n} {
            rect poly [expr {$x + 0.19}] [expr {$y0 - 0.18}] [expr {$x + 0.19 + $l}] [expr {$y0 + $w + 0.18}]
        }
    }
    return $strips
}

# Metal1 extension of the strips of one net, from y1 to y2
proc extend {strips nets net y1 y2} {
    foreach x $strips n $nets {
        if {$n eq $net} {rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}
    }
}

# Poly bar with a row of contacts, strapped in Metal1, centred on yc
proc gatebar {x1 x2 yc} {
    rect poly $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
    rect pc [expr {$x1 + 0.07}] [expr {$yc - 0.08}] [expr {$x2 - 0.07}] [expr {$yc + 0.08}]
    rect m1 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
}

# Contact on the end of a single gate, beyond the diffusion edge ye (dir 1 up, -1 down)
proc gatetie {x l ye dir} {
    set a [expr {$ye + $dir * 0.21}]
    set b [expr {$ye + $dir * 0.37}]
    rect poly $x $ye [expr {$x + $l}] [expr {$ye + $dir * 0.45}]
    rect pc [expr {$x + 0.07}] $a [expr {$x + $l - 0.07}] $b
}

# Via1 columns from the strips of one net up to a Metal2 bus, which is kept
# in a list for the trunks of that net
proc bus {strips nets net y1 y2} {
    set x1 [expr {[lindex $strips 0] - 0.2}]
    set x2 [expr {[lindex $strips end] + 0.2}]
    rect m2 $x1 $y1 $x2 $y2
    lappend ::buses($net) [list $x1 $x2 $y1 $y2]
    set margin [expr {min(0.1, ($y2 - $y1 - 0.2) / 2.0)}]
    foreach x $strips n $nets {
        if {$n eq $net} {
            rect via1 [expr {$x - 0.1}] [expr {$y1 + $margin}] [expr {$x + 0.1}] [expr {$y2 - $margin}]
        }
    }
}

# Metal3 trunk with via2 onto every bus of its net that it crosses. It spans
# those buses unless it is given its own ends.
proc trunk {net x w {y1 ""} {y2 ""}} {
    set lo 1e9
    set hi -1e9
    foreach b $::buses($net) {
        lassign $b x1 x2 b1 b2
        if {$x < $x1 || $x > $x2} continue
        set margin [expr {min(0.15, ($b2 - $b1 - 0.2) / 2.0)}]
        rect via2 [expr {$x - 0.1}] [expr {$b1 + $margin}] [expr {$x + 0.1}] [expr {$b2 - $margin}]
        set lo [expr {min($lo, $b1)}]
        set hi [expr {max($hi, $b2)}]
    }
    if {$y1 eq ""} {set y1 $lo}
    if {$y2 eq ""} {set y2 $hi}
    rect m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Via column at x y from metal bottom up to metal top, n by n cuts, with pads between
proc via_column {x y bottom top {n 1}} {
    set s [expr {$n == 1 ? 0.1 : 0.305}]
    set px [expr {$n == 1 ? 0.3 : 0.355}]
    set py [expr {$s + 0.05}]
    for {set i $bottom} {$i < $top} {incr i} {
        rect via$i [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
        if {$i + 1 < $top} {
            rect m[expr {$i + 1}] [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        }
    }
}

# Tap ring inside a rectangle, sides of width t and a bottom of its own width
proc ring {kind x1 y1 x2 y2 t bottom} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $bottom}] \
                           $x1 [expr {$y2 - $t}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $t}] $y2 \
                           [expr {$x2 - $t}] $y1 $x2 $y2] {
        set inset [expr {min(0.17, (min($c - $a, $d - $b) - 0.16) / 2.0)}]
        rect ${kind}sd $a $b $c $d
        rect m1 $a $b $c $d
        rect ${kind}sc [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

proc build {} {
    global cell out half
    open_cell $cell $out
    set vcn_bars {}

    # load mirror row: lref (R) twice the width of each load (P, N), two dummies at each end
    set units {R P N R R N P R R P N R  R N P R R P N R R N P R}
    set drain {R lref_mid P loadp_mid N loadn_mid}
    set y0 3.0
    set strips [fingers n -49.03 $y0 3.0 1.5 52]
    set nets {}
    for {set k 0} {$k <= 52} {incr k} {
        if {$k < 3 || $k > 49 || $k % 2 == 0} {
            lappend nets VSS
        } else {
            lappend nets [dict get $drain [lindex $units [expr {($k - 3) / 2}]]]
        }
    }
    extend $strips $nets VSS 2.0 3.07
    foreach g {1 2 51 52} {
        gatetie [expr {[lindex $strips [expr {$g - 1}]] + 0.19}] 1.5 $y0 -1
    }
    rect m1 [expr {[lindex $strips 0] - 0.13}] 2.0 [expr {[lindex $strips 2] + 0.13}] 2.84
    rect m1 [expr {[lindex $strips 50] - 0.13}] 2.0 [expr {[lindex $strips 52] + 0.13}] 2.84
    set mirror_bar [expr {$y0 + 3.28}]
    gatebar [expr {[lindex $strips 2] + 0.19}] [expr {[lindex $strips 50] - 0.19}] $mirror_bar
    bus $strips $nets loadp_mid 3.15 3.75
    bus $strips $nets lref_mid 4.2 4.8
    bus $strips $nets loadn_mid 5.25 5.85

    # reference cascode, two rows of 72
    foreach y0 {7.6 11.6} {
        set strips [fingers n -49.83 $y0 3.0 1.0 72]
        set nets {}
        for {set k 0} {$k <= 72} {incr k} {
            lappend nets [expr {$k % 2 ? "LREF" : "lref_mid"}]
        }
        lappend vcn_bars [expr {$y0 - 0.28}]
        gatebar [expr {[lindex $strips 0] + 0.19}] [expr {[lindex $strips end] - 0.19}] [lindex $vcn_bars end]
        bus $strips $nets lref_mid [expr {$y0 + 0.15}] [expr {$y0 + 1.35}]
        bus $strips $nets LREF [expr {$y0 + 1.65}] [expr {$y0 + 2.85}]
    }

    # load cascodes: islands of 12, N P N P under P N P N.
    # The mids go up to a channel above each row, which leaves only the two D1
    # buses over the diffusion, well apart. Each D1 strip is contacted only on
    # the half under its own bus, which keeps the other D1 bus off it, and is
    # plenty for the 1 uA of a finger.
    # row, islands, D1 buses low and high, mid buses low and high
    set rows {
        15.4 {N P N P} {D1P D1N} {loadn_mid loadp_mid}
        21.25 {P N P N} {D1N D1P} {loadp_mid loadn_mid}
    }
    foreach {y0 order drains mids} $rows {
        set strips {}
        set nets {}
        foreach side $order island {0 1 2 3} {
            set mid [expr {$side eq "P" ? "loadp_mid" : "loadn_mid"}]
            set d1 [expr {$side eq "P" ? "D1P" : "D1N"}]
            set span [expr {$d1 eq [lindex $drains 0] ? {0.07 1.6} : {1.4 2.93}}]
            set cover {}
            for {set j 0} {$j <= 12} {incr j} {
                lappend nets [expr {$j % 2 ? $d1 : $mid}]
                lappend cover [expr {$j % 2 ? $span : {0.07 2.93}}]
            }
            set s [fingers n [expr {-34.17 + 17.16 * $island}] $y0 3.0 1.0 12 $cover]
            lappend strips {*}$s
        }
        lappend vcn_bars [expr {$y0 - 0.28}]
        gatebar [expr {[lindex $strips 0] + 0.19}] [expr {[lindex $strips end] - 0.19}] [lindex $vcn_bars end]
        rect m1 -40.5 [expr {$y0 - 0.43}] 40.5 [expr {$y0 - 0.13}]
        foreach net $drains {b1 b2} {0.3 0.6 2.4 2.7} {
            bus $strips $nets $net [expr {$y0 + $b1}] [expr {$y0 + $b2}]
        }
        foreach net $mids {b1 b2} {3.6 4.0 4.5 4.9} {
            extend $strips $nets $net [expr {$y0 + 2.93}] [expr {$y0 + 4.9}]
            bus $strips $nets $net [expr {$y0 + $b1}] [expr {$y0 + $b2}]
        }
    }

    # substrate ring
    ring p -51.33 1.0 51.33 27.15 0.5 1.0

    # input pair: Minp (A) and Minn (B) in two rows, AB over BA, a dummy at each end
    set base 28.05
    set low [expr {$base + 1.8}]
    set high [expr {$base + 22.0}]
    rect nwell -17.23 $base 17.23 [expr {$base + 47.9}]
    ring n -16.83 [expr {$base + 0.4}] 16.83 [expr {$base + 47.5}] 0.5 0.5
    # row, drains left and right, outer side, buses
    set pair [list \
        $high {D1P D1N} 1 {tail 1.0 2.5 D1N 8.75 9.25 D1P 16.0 16.5} \
        $low {D1N D1P} -1 {D1N 1.5 2.0 D1P 8.75 9.25 tail 15.5 17.0}]
    foreach {y0 drains dir buses} $pair {
        set strips [fingers p -9.55 $y0 18.0 1.5 10]
        set nets {}
        for {set k 0} {$k <= 10} {incr k} {
            lappend nets [expr {$k % 2 ? "tail" : [lindex $drains [expr {$k > 5}]]}]
        }
        foreach {net b1 b2} $buses {
            bus $strips $nets $net [expr {$y0 + $b1}] [expr {$y0 + $b2}]
        }
        set bar [expr {$dir > 0 ? $y0 - 0.28 : $y0 + 18.28}]
        gatebar -9.21 -0.19 $bar
        gatebar 0.19 9.21 $bar

        # dummies tied to the ring on the outer side of the row
        set edge [expr {$dir > 0 ? $y0 + 18.0 : $y0}]
        set comb [expr {$edge + $dir * 0.29}]
        foreach x0 {-12.03 9.85} ring_x {-16.33 16.33} {
            set dummy [fingers p $x0 $y0 18.0 1.5 1]
            gatetie [expr {$x0 + 0.34}] 1.5 $edge $dir
            extend $dummy {VDD VDD} VDD [expr {$edge - $dir * 0.07}] [expr {$comb + $dir * 0.13}]
            set inner [lindex $dummy [expr {$x0 < 0}]]
            rect m1 $ring_x [expr {$comb - 0.13}] [expr {$inner - $ring_x / abs($ring_x) * 0.13}] [expr {$comb + 0.13}]
        }
    }

    # gate crossing between the rows: INN on Metal1, INP on Metal2
    set lower_bar [expr {$low + 18.28}]
    set upper_bar [expr {$high - 0.28}]
    set middle [expr {$low + 18.95}]
    rect m1 0.87 $middle 1.13 [expr {$upper_bar - 0.15}]
    rect m1 -1.13 $middle 1.13 [expr {$middle + 0.3}]
    rect m1 -1.13 [expr {$lower_bar + 0.15}] -0.87 [expr {$middle + 0.3}]
    rect m2 -$half [expr {$upper_bar - 0.15}] -0.2 [expr {$upper_bar + 0.15}]
    rect m2 -0.5 [expr {$lower_bar - 0.15}] -0.2 [expr {$upper_bar + 0.15}]
    rect m2 -0.5 [expr {$lower_bar - 0.15}] 9.4 [expr {$lower_bar + 0.15}]
    rect m2 0.3 [expr {$upper_bar - 0.15}] $half [expr {$upper_bar + 0.15}]
    foreach x {-8.0 -5.0 -2.0} {via_column $x $upper_bar 1 2}
    foreach x {2.0 5.0 8.0} {via_column $x $lower_bar 1 2}
    foreach x {3.0 6.0 9.0} {via_column $x $upper_bar 1 2}

    # tail: 18 fingers with two dummies at each end, sources up to the ring
    set y0 [expr {$base + 41.43}]
    set strips [fingers p -15.33 $y0 4.5 1.0 22]
    set nets {}
    for {set k 0} {$k <= 22} {incr k} {
        lappend nets [expr {$k < 3 || $k > 19 || $k % 2 == 0 ? "VDD" : "tail"}]
    }
    extend $strips $nets VDD [expr {$y0 + 4.43}] [expr {$y0 + 4.77}]
    foreach g {1 2 21 22} {
        gatetie [expr {[lindex $strips [expr {$g - 1}]] + 0.19}] 1.0 [expr {$y0 + 4.5}] 1
    }
    rect m1 -16.33 [expr {$y0 + 4.66}] 16.33 [expr {$base + 47.5}]
    set tail_bar [expr {$y0 - 0.28}]
    gatebar -12.23 12.23 $tail_bar
    bus $strips $nets tail [expr {$y0 + 1.25}] [expr {$y0 + 3.25}]
    rect m2 -$half [expr {$tail_bar - 0.15}] -4.8 [expr {$tail_bar + 0.15}]
    foreach x {-11.0 -8.0 -5.0} {via_column $x $tail_bar 1 2}

    # trunks
    foreach side {-1 1} d1 {D1P D1N} mid {loadp_mid loadn_mid} {
        trunk $d1 [expr {$side * 3.0}] 0.4 0.0 [expr {$high + 16.5}]
        trunk $mid [expr {$side * 8.0}] 0.8
        trunk lref_mid [expr {$side * 20.0}] 0.8
        trunk LREF [expr {$side * 28.0}] 0.8 [expr {$mirror_bar - 0.15}]
        via_column [expr {$side * 28.0}] $mirror_bar 1 3
        set x [expr {$side * 40.0}]
        rect m3 [expr {$x - 0.4}] [expr {[lindex $vcn_bars 0] - 0.15}] [expr {$x + 0.4}] [expr {[lindex $vcn_bars end] + 0.15}]
        foreach y $vcn_bars {via_column $x $y 1 3}
    }
    trunk tail 0.0 0.8

    # supply straps
    set top [expr {$base + 48.6}]
    foreach x {6 14 24 34 44} {
        via_column $x 1.5 1 4 2
        via_column -$x 1.5 1 4 2
    }
    foreach x {0 4 8 12 15.3} {
        via_column $x [expr {$base + 46.8}] 1 4 2
        if {$x != 0} {via_column -$x [expr {$base + 46.8}] 1 4 2}
    }

    # ports, in the order of the schematic
    set edge [expr {$half - 1.0}]
    pin VDD m4 -$half [expr {$top - 3.2}] $half $top
    pin VSS m4 -$half 0.5 $half 3.7
    pin INP m3 -$half [expr {$upper_bar - 0.5}] -$edge [expr {$upper_bar + 0.5}]
    via_column [expr {-$edge - 0.5}] $upper_bar 2 3
    pin INN m3 $edge [expr {$upper_bar - 0.5}] $half [expr {$upper_bar + 0.5}]
    via_column [expr {$edge + 0.5}] $upper_bar 2 3
    pin D1P m3 -3.5 0.0 -2.5 1.0
    pin D1N m3 2.5 0.0 3.5 1.0
    pin VBP m3 -$half [expr {$tail_bar - 0.5}] -$edge [expr {$tail_bar + 0.5}]
    via_column [expr {-$edge - 0.5}] $tail_bar 2 3
    set vcn [lindex $vcn_bars 2]
    rect m2 -$half [expr {$vcn - 0.15}] -40.0 [expr {$vcn + 0.15}]
    pin VCN m3 -$half [expr {$vcn - 0.5}] -$edge [expr {$vcn + 0.5}]
    via_column [expr {-$edge - 0.5}] $vcn 2 3
    rect m1 44.9 [expr {$mirror_bar - 0.15}] 50.3 [expr {$mirror_bar + 0.15}]
    via_column 50.1 $mirror_bar 1 2
    rect m2 49.9 [expr {$mirror_bar - 0.15}] $half [expr {$mirror_bar + 0.15}]
    pin LREF m3 $edge [expr {$mirror_bar - 0.5}] $half [expr {$mirror_bar + 0.5}]
    via_column [expr {$edge + 0.5}] $mirror_bar 2 3

    write_layout $cell $out
}

run_build
