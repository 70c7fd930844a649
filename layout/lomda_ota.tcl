# lomda_ota: the op-amp core, its four leaves placed and wired

set cell lomda_ota
set out build/layout
source [file join [file dirname [info script]] common.tcl]

# leaf sizes, as the leaf scripts draw them
set size {
    lomda_bias {53.0 75.65}
    lomda_input {104.8 76.65}
    lomda_output {103.0 57.4}
    lomda_cmfb {52.4 88.16}
}

# Where the top level meets the bias and the cmfb, in leaf coordinates: the heights of
# their ports, the x spans of their VSS spines and the west end of the cmfb VDD strap
set port_y {
    lomda_bias {IREF 6.97 TAIL_HI 8.57 TAIL_LO 10.17 TH_HI 52.25 VBP 62.55 TH_LO 63.30 VCN 65.75 VDD 72.65}
    lomda_cmfb {VBN 6.97 VCMO 45.92 LREF 48.15 VBP 50.0 VDD 55.65 SENSEN 85.41 SENSEP 87.66}
}
set spine {lomda_bias {46.1 48.1} lomda_cmfb {48.5 50.0}}
set cmfb_strap_x 4.05

# leaf at x y, checked against the size that the floorplan takes
proc place {leaf x y} {
    lassign [dict get $::size $leaf] width height
    getcell $leaf child 0 0 parent [um $x] [um $y]
    lassign [box values] x1 y1 x2 y2
    if {abs($x2 - $x1 - $width) > 0.001 || abs($y2 - $y1 - $height) > 0.001} {
        error "$leaf is [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, the floorplan takes $width x $height"
    }
}

# Metal3 pad of 1 um, stacked up to the Metal5 track over it
proc drop {x y} {
    stack 3 5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}

# Metal3 wire 1 um wide at height y
proc hwire {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# height of a port in its leaf
proc leaf_y {leaf net} {
    return [dict get $::port_y $leaf $net]
}

proc build {} {
    global cell out size spine cmfb_strap_x
    # The leaves are read from their GDS, which keeps the EXTBlock that their
    # scripts add, and gds write copies them unchanged.
    drc off
    gds readonly true
    foreach leaf [dict keys $size] {
        set gds [file normalize $out/$leaf.gds]
        if {![file exists $gds]} {error "$gds is missing"}
        gds read $gds
    }
    open_cell $cell $out

    # floorplan
    # The input sits on the output with the VSS straps touching and the D1 ports on top
    # of each other. The bias and the cmfb stand either side of them, between the input
    # and output wires to the side edges, at the heights that line up VCN of the bias
    # with the input's and LREF of the cmfb with the input's.
    set bias_right 53.0
    set output_x [expr {$bias_right + 10.4}]
    set output_y 6.5
    set input_x [expr {$output_x - 0.9}]
    set input_y [expr {$output_y + 56.9}]
    set input_right [expr {$input_x + 104.8}]
    set output_right [expr {$output_x + 103.0}]
    set bias_y [expr {$input_y + 15.12 - [leaf_y lomda_bias VCN]}]
    set cmfb_x [expr {$input_right + 12.0}]
    set cmfb_y [expr {$input_y + 6.28 - [leaf_y lomda_cmfb LREF]}]
    set right [expr {$cmfb_x + 52.4}]
    set top [expr {$input_y + 76.65}]
    place lomda_bias 0 $bias_y
    place lomda_output $output_x $output_y
    place lomda_input $input_x $input_y
    place lomda_cmfb $cmfb_x $cmfb_y

    # tracks
    # Metal5 runs up the channels beside the input, Metal4 along the bottom.
    set vdd_left [expr {$bias_right + 1.0}]
    set vbp_left [expr {$vdd_left + 5.0}]
    set vdd_right [expr {$input_right + 1.0}]
    set vbp_right [expr {$vdd_right + 5.0}]
    set iref_right [expr {$vbp_right + 3.0}]
    set iref_left 2.0
    set iref_y 0.0
    set vbp_y 3.0

    # VSS across the block, onto the VSS spines of the bias and the cmfb
    set vss_y1 [expr {$output_y + 53.9}]
    set vss_y2 [expr {$input_y + 3.7}]
    rect metal4 0 $vss_y1 $right $vss_y2
    foreach leaf {lomda_bias lomda_cmfb} x0 [list 0 $cmfb_x] {
        lassign [dict get $spine $leaf] x1 x2
        rect via3 [expr {$x0 + $x1 + 0.3}] [expr {$vss_y1 + 0.3}] [expr {$x0 + $x2 - 0.3}] [expr {$vss_y2 - 0.3}]
    }

    # VDD
    # The input strap runs along the top edge, and a Metal5 riser in each channel joins
    # it to the output strap and to the bias and cmfb straps.
    set vdd_top [expr {$top - 3.2}]
    set vdd_output [expr {$output_y + 10.44}]
    set vdd_bias [expr {$bias_y + [leaf_y lomda_bias VDD]}]
    set vdd_cmfb [expr {$cmfb_y + [leaf_y lomda_cmfb VDD]}]
    rect metal4 $vdd_left $vdd_top [expr {$vdd_right + 4.0}] $top
    rect metal4 $vdd_left $vdd_output [expr {$vdd_right + 4.0}] [expr {$vdd_output + 3.5}]
    rect metal4 0 $vdd_bias [expr {$vdd_left + 4.0}] [expr {$vdd_bias + 3.0}]
    stack 3 4 0 $vdd_bias $bias_right [expr {$vdd_bias + 3.0}]
    rect metal4 $vdd_right $vdd_cmfb $right [expr {$vdd_cmfb + 3.0}]
    stack 3 4 [expr {$cmfb_x + $cmfb_strap_x}] $vdd_cmfb $right [expr {$vdd_cmfb + 3.0}]
    foreach x [list $vdd_left $vdd_right] {
        rect metal5 $x $vdd_output [expr {$x + 4.0}] $top
        stack 4 5 $x $vdd_output [expr {$x + 4.0}] [expr {$vdd_output + 3.5}]
        stack 4 5 $x $vdd_top [expr {$x + 4.0}] $top
    }
    stack 4 5 $vdd_left $vdd_bias [expr {$vdd_left + 4.0}] [expr {$vdd_bias + 3.0}]
    stack 4 5 $vdd_right $vdd_cmfb [expr {$vdd_right + 4.0}] [expr {$vdd_cmfb + 3.0}]

    # VBP
    # From the bias up to the input's tail gate, down and along the bottom to the
    # output's current sources, and up the far channel to the cmfb.
    set vbp_bias [expr {$bias_y + [leaf_y lomda_bias VBP]}]
    set vbp_input [expr {$input_y + 69.2}]
    set vbp_cmfb [expr {$cmfb_y + [leaf_y lomda_cmfb VBP]}]
    rect metal4 $vbp_left $vbp_y [expr {$vbp_right + 2.0}] [expr {$vbp_y + 2.0}]
    rect metal5 $vbp_left $vbp_y [expr {$vbp_left + 2.0}] [expr {$vbp_input + 0.5}]
    rect metal5 $vbp_right $vbp_y [expr {$vbp_right + 2.0}] [expr {$vbp_cmfb + 0.5}]
    foreach x [list $vbp_left $vbp_right] {
        stack 4 5 $x $vbp_y [expr {$x + 2.0}] [expr {$vbp_y + 2.0}]
    }
    hwire [expr {$bias_right - 1.0}] [expr {$vbp_left + 2.0}] $vbp_bias
    hwire $vbp_left [expr {$input_x + 1.0}] $vbp_input
    hwire $vbp_right [expr {$cmfb_x + 1.0}] $vbp_cmfb
    foreach y [list $vbp_bias $vbp_input] {drop [expr {$vbp_left + 1.0}] $y}
    drop [expr {$vbp_right + 1.0}] $vbp_cmfb
    set vbp_output [expr {$output_x + 51.5}]
    rect metal4 [expr {$vbp_output - 1.0}] $vbp_y [expr {$vbp_output + 1.0}] [expr {$output_y + 2.0}]
    stack 3 4 [expr {$vbp_output - 1.0}] $output_y [expr {$vbp_output + 1.0}] [expr {$output_y + 2.0}]

    # VCN and LREF straight across the channels
    hwire [expr {$bias_right - 1.0}] [expr {$input_x + 1.0}] [expr {$input_y + 15.12}]
    hwire [expr {$input_right - 1.0}] [expr {$cmfb_x + 1.0}] [expr {$input_y + 6.28}]

    # IREF
    # From the bias's west port down to the bottom, along it and up to the cmfb tail
    # gate (its VBN).
    set iref_bias [expr {$bias_y + [leaf_y lomda_bias IREF]}]
    set iref_cmfb [expr {$cmfb_y + [leaf_y lomda_cmfb VBN]}]
    rect metal5 $iref_left $iref_y [expr {$iref_left + 1.5}] [expr {$iref_bias + 0.5}]
    drop [expr {$iref_left + 0.75}] $iref_bias
    rect metal4 $iref_left $iref_y [expr {$iref_right + 1.5}] [expr {$iref_y + 1.5}]
    rect metal5 $iref_right $iref_y [expr {$iref_right + 1.5}] [expr {$iref_cmfb + 0.5}]
    foreach x [list $iref_left $iref_right] {
        stack 4 5 $x $iref_y [expr {$x + 1.5}] [expr {$iref_y + 1.5}]
    }
    hwire $iref_right [expr {$cmfb_x + 1.0}] $iref_cmfb
    drop [expr {$iref_right + 0.75}] $iref_cmfb

    # inputs and outputs out to the side edges
    set in_y [expr {$input_y + 49.77}]
    hwire 0 [expr {$input_x + 1.0}] $in_y
    hwire [expr {$input_right - 1.0}] $right $in_y
    set out_y1 [expr {$output_y + 2.5}]
    set out_y2 [expr {$output_y + 5.5}]
    rect metal3 0 $out_y1 [expr {$output_x + 3.0}] $out_y2
    rect metal3 [expr {$output_right - 3.0}] $out_y1 $right $out_y2

    # ports, in the order of the schematic
    pin VDD metal4 $vdd_left $vdd_top [expr {$vdd_right + 4.0}] $top power bidirectional
    pin VSS metal4 0 $vss_y1 $right $vss_y2 ground bidirectional
    pin INP metal3 0 [expr {$in_y - 0.5}] 1.0 [expr {$in_y + 0.5}] signal
    pin INN metal3 [expr {$right - 1.0}] [expr {$in_y - 0.5}] $right [expr {$in_y + 0.5}] signal
    pin OUTP metal3 0 $out_y1 1.0 $out_y2 signal
    pin OUTN metal3 [expr {$right - 1.0}] $out_y1 $right $out_y2 signal
    foreach name {SENSEP SENSEN VCMO} {
        set y [expr {$cmfb_y + [leaf_y lomda_cmfb $name]}]
        pin $name metal3 [expr {$right - 1.0}] [expr {$y - 0.5}] $right [expr {$y + 0.5}] signal
    }
    foreach name {IREF TAIL_HI TAIL_LO TH_HI TH_LO} {
        set y [expr {$bias_y + [leaf_y lomda_bias $name]}]
        pin $name metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}] signal
    }

    write_layout $cell $out
}

run_build
