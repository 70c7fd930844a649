# lomda_output: second stages with current sources and Miller compensation

set cell lomda_output
set build [file normalize build/layout]
source [file join [file dirname [info script]] common.tcl]

# The right half is the left half mirrored about x = centre.
set width 103.0
set centre [expr {$width / 2}]
set mirror_axis $centre
set height 57.4

# Rz centre
set resistor_at {35.8 34.0}

proc place {name x y} {
    set flip [expr {$::mirror ? "h" : ""}]
    getcell $name {*}$flip child 0 0 parent [um [frame_x $x]] [um $y]
}

# One row of fingers with the active's lower left at x0 y0. The gate bar is
# on the side "bar" (top or bottom), sources run out the other side to y =
# bus, and drains get Via1 from y = via_low to via_high. Even strips are
# sources.
proc fingers {type x0 y0 nf l w bar bus via_low via_high} {
    set pitch [expr {$l + 0.38}]
    set top [expr {$y0 + $w}]
    rect ${type}diff $x0 $y0 [expr {$x0 + $nf * $pitch + 0.30}] $top

    if {$bar eq "top"} {
        set poly_low [expr {$y0 - 0.18}]
        set poly_high [expr {$top + 0.37}]
        set bar_low [expr {$top + 0.07}]
    } else {
        set poly_low [expr {$y0 - 0.37}]
        set poly_high [expr {$top + 0.18}]
        set bar_low [expr {$y0 - 0.37}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gate [expr {$x0 + 0.34 + $i * $pitch}]
        rect poly $gate $poly_low [expr {$gate + $l}] $poly_high
    }
    set first [expr {$x0 + 0.34}]
    set last [expr {$x0 - 0.04 + $nf * $pitch}]
    rect poly $first $bar_low $last [expr {$bar_low + 0.30}]
    rect pc [expr {$first + 0.07}] [expr {$bar_low + 0.07}] \
        [expr {$last - 0.07}] [expr {$bar_low + 0.23}]
    rect m1 [expr {$first + 0.02}] [expr {$bar_low + 0.07}] \
        [expr {$last - 0.02}] [expr {$bar_low + 0.23}]

    for {set k 0} {$k <= $nf} {incr k} {
        set mid [expr {$x0 + 0.15 + $k * $pitch}]
        rect ${type}dc [expr {$mid - 0.08}] [expr {$y0 + 0.15}] \
            [expr {$mid + 0.08}] [expr {$top - 0.15}]
        set low [expr {$y0 + 0.10}]
        set high [expr {$top - 0.10}]
        if {$k % 2 == 0} {
            if {$bar eq "top"} { set low $bus } else { set high $bus }
        } else {
            rect via1 [expr {$mid - 0.10}] $via_low [expr {$mid + 0.10}] $via_high
        }
        rect m1 [expr {$mid - 0.13}] $low [expr {$mid + 0.13}] $high
    }
}

# tap ring of diffusion, contacts and Metal1
proc ring {tap x1 y1 x2 y2 size} {
    set contact [dict get {nsubdiff nsc psubdiff psc} $tap]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $size}]] \
        [list $x1 [expr {$y2 - $size}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $size}] $y2] \
        [list [expr {$x2 - $size}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect $contact [expr {$a + 0.07}] [expr {$b + 0.07}] \
            [expr {$c - 0.07}] [expr {$d - 0.07}]
        rect m1 $a $b $c $d
    }
}

# Msrc: 4 rows of 30 fingers, 4.5 um by 1 um, in their own NWell
proc current_source {} {
    rect nwell 3.3 0.3 49.6 24.08
    ring nsubdiff 3.6 0.6 49.3 23.78 1.0

    set x0 5.4
    set rows {
        {2.10  top    1.60}
        {7.04  bottom 11.69}
        {12.84 top    12.69}
        {17.78 bottom 22.78}
    }
    foreach row $rows {
        lassign $row y0 bar bus
        fingers p $x0 $y0 30 1.0 4.5 $bar $bus [expr {$y0 + 0.7}] [expr {$y0 + 3.8}]
        rect m2 0.3 [expr {$y0 + 0.6}] 45.9 [expr {$y0 + 3.9}]
        rect via2 0.4 [expr {$y0 + 0.7}] 2.9 [expr {$y0 + 3.8}]
    }

    # gate bars out to the VBP spine
    foreach y {6.82 17.56} {
        rect m1 46.7 [expr {$y - 0.08}] 47.85 [expr {$y + 0.08}]
        rect m1 47.35 [expr {$y - 0.25}] 47.85 [expr {$y + 0.25}]
        rect via1 47.45 [expr {$y - 0.15}] 47.75 [expr {$y + 0.15}]
        rect m2 47.35 [expr {$y - 0.25}] 50.9 [expr {$y + 0.25}]
    }
    rect m2 50.1 0.3 50.9 17.81

    # source bus between rows 1 and 2, up to the VDD strap
    rect m1 3.6 11.69 49.3 12.69
    stack 1 4 5.4 11.69 47.1 12.69

    # drains out to the OUT spine
    rect m3 0.0 2.5 3.0 22.0
}

# Mdrv: 8 fingers, 3.875 um by 0.25 um, gate bar on top towards D1
proc driver {} {
    ring psubdiff 33.4 44.0 48.94 54.5 0.8
    fingers n 38.5 48.925 8 0.25 3.875 top 44.8 49.6 52.1
    rect m2 38.9 45.9 44.0 52.2
    rect m2 41.0 18.38 44.0 46.0

    # gate bar, widened for vias at both ends
    rect m1 35.04 52.94 47.3 53.44
    stack 1 3 46.7 52.94 47.3 53.44
    stack 1 3 35.04 52.94 35.6 53.44

    # ring top up to the VSS strap, clear of the D1 riser
    stack 1 4 34.2 53.8 46.1 54.5
}

# Cc with its top plate (TopMetal1) on D1 and its bottom plate (Metal5) on zp
proc compensation {capacitor resistor} {
    global resistor_at
    place $capacitor 17.2 38.4
    place $resistor {*}$resistor_at

    # top plate out past the bottom plate, down to the D1 bar
    rect m3 31.4 52.94 35.6 53.44
    stack 3 5 31.4 51.6 32.4 53.44
    rect via5 31.4 51.6 32.4 53.44
    rect m6 27.5 48.5 32.9 54.1

    # zp: resistor top to the bottom plate
    rect m2 34.87 39.0 36.73 39.5
    stack 2 5 34.87 38.9 36.73 39.6
    rect m5 30.0 38.9 36.73 39.6

    # OUT: resistor bottom to the driver drain
    rect m2 34.87 28.5 44.0 29.0

    # resistor ring to the driver ring
    rect m1 34.16 39.91 37.44 44.2
}

proc half {capacitor resistor} {
    global height
    current_source
    driver
    compensation $capacitor $resistor
    rect m3 46.7 52.94 49.0 53.44
    rect m3 48.0 52.94 49.0 $height
}

# ports, in netlist order
proc ports {} {
    global width centre height mirror
    pin VDD m4 0.0 10.44 $width 13.94 power
    pin VSS m4 0.0 53.9 $width $height ground
    foreach {name side} {D1P 0 D1N 1} {
        set mirror $side
        pin $name m3 48.0 [expr {$height - 1.0}] 49.0 $height signal
    }
    foreach {name side} {OUTP 0 OUTN 1} {
        set mirror $side
        pin $name m3 0.0 2.5 3.0 22.0 signal
    }
    set mirror 0
    pin VBP m3 [expr {$centre - 1.0}] 0.0 [expr {$centre + 1.0}] 2.0 signal
}

proc build {} {
    global cell build width centre height mirror
    open_cell $cell $build

    set capacitor [magic::gencell_makecell sg13g2::cap_cmim \
        {*}[sg13g2::cap_cmim_check [dict merge [sg13g2::cap_cmim_defaults] {w 26 l 26}]]]
    set resistor [magic::gencell_makecell sg13g2::rppd \
        {*}[sg13g2::rppd_check [dict merge [sg13g2::rppd_defaults] {w 2 l 10 bar 0}]]]
    load $cell

    foreach side {0 1} {
        set mirror $side
        half $capacitor $resistor
    }
    set mirror 0

    # VBP crossing between the halves
    rect m2 50.1 0.3 [expr {$width - 50.1}] 1.3
    rect via2 [expr {$centre - 0.9}] 0.4 [expr {$centre + 0.9}] 1.2
    ports

    write_layout $cell $build [list $capacitor $resistor]
    add_extblock $build/$cell.gds $cell
}

run_build
