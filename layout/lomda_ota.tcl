# lomda_ota: the op-amp core, its four leaves placed and wired

set cell lomda_ota
set out build/layout
source [file join [file dirname [info script]] common.tcl]

# leaf sizes, as the leaf scripts draw them
set size {
    lomda_bias {154.74 31.30}
    lomda_input {104.8 76.65}
    lomda_output {103.0 57.4}
    lomda_cmfb {134.65 33.50}
}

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

proc build {} {
    global cell out size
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
    # The input sits on the output with the VSS straps touching and the D1
    # ports on top of each other. VCN of the bias lines up with the input's.
    set output_x 165.64
    set output_y 6.5
    set input_x [expr {$output_x - 0.9}]
    set input_y [expr {$output_y + 56.9}]
    set input_right [expr {$input_x + 104.8}]
    set output_right [expr {$output_x + 103.0}]
    set bias_y 61.85
    set bias_right 154.74
    set cmfb_x [expr {$input_right + 14.5}]
    set cmfb_y $bias_y
    set right [expr {$cmfb_x + 134.65}]
    set top [expr {$input_y + 76.65}]
    place lomda_bias 0 $bias_y
    place lomda_output $output_x $output_y
    place lomda_input $input_x $input_y
    place lomda_cmfb $cmfb_x $cmfb_y

    # tracks
    # Metal5 runs up the channels beside the input, Metal4 along the bottom.
    set vdd_left [expr {$bias_right + 1.0}]
    set vbp_left [expr {$bias_right + 6.5}]
    set lref_x [expr {$input_right + 1.0}]
    set vdd_right [expr {$input_right + 3.0}]
    set vbp_right [expr {$input_right + 8.5}]
    set iref_right [expr {$input_right + 12.0}]
    set iref_left 2.0
    set iref_y 0.0
    set vbp_y 3.0

    # VSS across the block
    set vss_y1 [expr {$output_y + 53.9}]
    set vss_y2 [expr {$input_y + 3.7}]
    rect metal4 0 $vss_y1 $right $vss_y2
    foreach x1 [list 0 $cmfb_x] x2 [list $bias_right $right] {
        stack 3 4 $x1 $bias_y $x2 [expr {$bias_y + 3.0}]
    }

    # VDD
    # The input strap runs along the top edge, and a Metal5 riser in each
    # channel joins it to the output strap and to the bias and cmfb straps.
    set vdd_top [expr {$top - 3.2}]
    set vdd_output [expr {$output_y + 10.44}]
    set vdd_bias [expr {$bias_y + 28.3}]
    set vdd_cmfb [expr {$cmfb_y + 30.5}]
    rect metal4 $vdd_left $vdd_top [expr {$vdd_right + 4.0}] $top
    rect metal4 $vdd_left $vdd_output [expr {$vdd_right + 4.0}] [expr {$vdd_output + 3.5}]
    rect metal4 0 $vdd_bias [expr {$vdd_left + 4.0}] [expr {$vdd_bias + 3.0}]
    stack 3 4 0 $vdd_bias $bias_right [expr {$vdd_bias + 3.0}]
    # The cmfb strap is taken only west of the capacitors' plates.
    set cmfb_strap_end [expr {$cmfb_x + 44.0}]
    rect metal4 $vdd_right $vdd_cmfb $cmfb_strap_end [expr {$vdd_cmfb + 3.0}]
    stack 3 4 $cmfb_x $vdd_cmfb $cmfb_strap_end [expr {$vdd_cmfb + 3.0}]
    foreach x [list $vdd_left $vdd_right] {
        rect metal5 $x $vdd_output [expr {$x + 4.0}] $top
        stack 4 5 $x $vdd_output [expr {$x + 4.0}] [expr {$vdd_output + 3.5}]
        stack 4 5 $x $vdd_top [expr {$x + 4.0}] $top
    }
    stack 4 5 $vdd_left $vdd_bias [expr {$vdd_left + 4.0}] [expr {$vdd_bias + 3.0}]
    stack 4 5 $vdd_right $vdd_cmfb [expr {$vdd_right + 4.0}] [expr {$vdd_cmfb + 3.0}]

    # VBP
    # From the bias up to the input's tail gate, down and along the bottom to
    # the output's current sources, and up the far channel to the cmfb.
    set vbp_bias [expr {$bias_y + 19.0}]
    set vbp_input [expr {$input_y + 69.2}]
    set vbp_cmfb [expr {$cmfb_y + 23.53}]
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

    # VCN
    hwire [expr {$bias_right - 1.0}] [expr {$input_x + 1.0}] [expr {$input_y + 15.12}]

    # IREF
    # From the bias's west port down over the bias, along the bottom and up
    # to the cmfb tail gate (its VBN).
    set iref_bias [expr {$bias_y + 6.77}]
    set iref_cmfb [expr {$cmfb_y + 6.77}]
    hwire 0 [expr {$iref_left + 1.5}] $iref_bias
    rect metal5 $iref_left $iref_y [expr {$iref_left + 1.5}] [expr {$iref_bias + 0.5}]
    drop [expr {$iref_left + 0.75}] $iref_bias
    rect metal4 $iref_left $iref_y [expr {$iref_right + 1.5}] [expr {$iref_y + 1.5}]
    rect metal5 $iref_right $iref_y [expr {$iref_right + 1.5}] [expr {$iref_cmfb + 0.5}]
    foreach x [list $iref_left $iref_right] {
        stack 4 5 $x $iref_y [expr {$x + 1.5}] [expr {$iref_y + 1.5}]
    }
    hwire $iref_right [expr {$cmfb_x + 1.0}] $iref_cmfb
    drop [expr {$iref_right + 0.75}] $iref_cmfb

    # LREF up the near side of the channel
    set lref_input [expr {$input_y + 6.28}]
    set lref_cmfb [expr {$cmfb_y + 21.6}]
    hwire [expr {$input_right - 1.0}] [expr {$lref_x + 1.0}] $lref_input
    rect metal3 $lref_x [expr {$lref_input - 0.5}] [expr {$lref_x + 1.0}] [expr {$lref_cmfb + 0.5}]
    hwire $lref_x [expr {$cmfb_x + 1.0}] $lref_cmfb

    # VCMO up to the top edge, on the IREF track
    set vcmo_cmfb [expr {$cmfb_y + 20.17}]
    hwire $iref_right [expr {$cmfb_x + 1.0}] $vcmo_cmfb
    rect metal5 $iref_right [expr {$vcmo_cmfb - 0.5}] [expr {$iref_right + 1.5}] $top
    drop [expr {$iref_right + 0.75}] $vcmo_cmfb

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
    foreach name {SENSEP SENSEN} y {7.5 9.5} {
        pin $name metal3 [expr {$right - 1.0}] [expr {$cmfb_y + $y}] $right [expr {$cmfb_y + $y + 1.0}] signal
    }
    pin VCMO metal5 $iref_right [expr {$top - 1.0}] [expr {$iref_right + 1.5}] $top signal
    foreach name {IREF TAIL_HI TAIL_LO TH_HI TH_LO} y {6.27 7.70 9.30 17.70 19.30} {
        pin $name metal3 0 [expr {$bias_y + $y}] 1.0 [expr {$bias_y + $y + 1.0}] signal
    }

    write_layout $cell $out
}

run_build
