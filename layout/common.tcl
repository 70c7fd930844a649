# Drawing procs shared by the layout scripts, all in um

# drawing frame
# While mirror is set, x is reflected about mirror_axis, and every x is then
# moved right by shift. The input and output stages are drawn about their
# centre lines this way.
set shift 0.0
set mirror 0
set mirror_axis 0.0
set line_y {}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc frame_x {x} {
    if {$::mirror} {set x [expr {2 * $::mirror_axis - $x}]}
    return [expr {$x + $::shift}]
}

# Magic only warns about a layer name that it does not know, so rect checks
# each name once and stops the build.
proc rect {layer x1 y1 x2 y2} {
    if {![info exists ::known($layer)]} {
        if {[tech layers $layer] eq ""} {error "unknown layer $layer"}
        set ::known($layer) 1
    }
    set x1 [frame_x $x1]
    set x2 [frame_x $x2]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias
# via between metal n and n + 1, with 0.3 um pads (0.4 um above metal2 for the area rule)
proc via {n x y} {
    set lower [lindex {- metal1 metal2 metal3 metal4} $n]
    set upper [lindex {- metal2 metal3 metal4 metal5} $n]
    square $lower $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square $upper $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square [lindex {- via1 via2 via3 via4} $n] $x $y 0.1
}

proc via1 {x y} { via 1 $x $y }

# metals from low to high over one rectangle, with vias between
proc stack {low high x1 y1 x2 y2} {
    set metal {- m1 m2 m3 m4 m5}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metal $level] $x1 $y1 $x2 $y2
        if {$level < $high} {
            rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
                [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        }
    }
}

# M2 riser from (x, y1) to (x, y2) with a via1 at each end
proc riser {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# devices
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

# Metal1 track of each net at its height, across every x that the net reaches
proc tracks {reach track_y} {
    dict for {net xs} $reach {
        set y [dict get $track_y $net]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }
}

# One row of diffusion strips from x along the bottom edge y, each strip a list of column
# nets and a list of gate nets. Columns of a net in tracks rise or fall on metal2 to its
# track, VSS columns carry metal2 through the ties at the heights in vss_y, and the
# rest are left to the caller. Gates are contacted on the side that gate_side gives
# their net, and VSS gates are joined to the columns beside them. Returns the columns
# as {x net} pairs and the left edges of the gates as {x net} pairs.
proc finger_row {type x y w l strips tracks gate_side {vss_y {}}} {
    upvar reach reach
    set row {}
    set row_gates {}
    foreach strip $strips {
        lassign $strip nets gate_nets
        lassign [strip $type $x $y $w $l [llength $nets]] columns gates
        foreach cx $columns net $nets {
            if {[dict exists $tracks $net]} {
                drain_up $cx $y $w [dict get $tracks $net]
                dict lappend reach $net $cx
            } elseif {$net eq "VSS" && [llength $vss_y]} {
                rect via1 [expr {$cx - 0.1}] [expr {$y + 0.12}] [expr {$cx + 0.1}] [expr {$y + $w - 0.12}]
                set ys [list {*}$vss_y [expr {$y + $w / 2}]]
                rect metal2 [expr {$cx - 0.15}] [tcl::mathfunc::min {*}$ys] \
                    [expr {$cx + 0.15}] [tcl::mathfunc::max {*}$ys]
                foreach tie_y $vss_y { via1 $cx $tie_y }
            }
            lappend row [list $cx $net]
        }
        foreach gl $gates net $gate_nets left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
            set side [dict get $gate_side $net]
            set edge [expr {$side > 0 ? $y + $w : $y}]
            gate_contact $gl $l $edge $side
            if {$net eq "VSS"} {
                set y1 [expr {$side > 0 ? $y + $w - 0.07 : $y + 0.07}]
                rect metal1 [expr {$left - 0.15}] $y1 [expr {$right + 0.15}] [expr {$edge + $side * 0.42}]
            }
            lappend row_gates [list $gl $net]
        }
        set x [expr {[lindex $columns end] + 0.15 + 0.6}]
    }
    return [list $row $row_gates]
}

# width of a strip of ncols columns
proc strip_width {l ncols} {
    return [expr {0.68 + ($ncols - 2) * 0.38 + ($ncols - 1) * $l}]
}

# the x of every column or gate of a net in a row
proc columns_of {row net} {
    set xs {}
    foreach column $row {
        if {[lindex $column 1] eq $net} { lappend xs [lindex $column 0] }
    }
    return $xs
}

# Metal2 line of a net down the side of a cell, with a via1 onto each metal1 track that
# reaches it. Points are collected in ::line_y first and drawn together by draw_lines.
proc line_point {net x y} {
    via1 $x $y
    dict lappend ::line_y $net $y
    set ::line_x($net) $x
}

proc draw_lines {} {
    dict for {net ys} $::line_y {
        set x $::line_x($net)
        rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
    set ::line_y {}
}

# straps and ports
# Supply strap on metal1 to metal3 with via rows. The metal3 can run on past
# x2 to metal3_end.
proc strap {x1 x2 y1 y2 {metal3_end ""}} {
    if {$metal3_end eq ""} {set metal3_end $x2}
    foreach layer {metal1 metal2} { rect $layer $x1 $y1 $x2 $y2 }
    rect metal3 $x1 $y1 $metal3_end $y2
    set yc [expr {($y1 + $y2) / 2}]
    foreach via {via1 via2} {
        rect $via [expr {$x1 + 0.3}] [expr {$yc - 0.3}] [expr {$x2 - 0.3}] [expr {$yc + 0.3}]
    }
}

proc pin {name layer x1 y1 x2 y2 {use ""} {class ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    if {$use ne ""} {port use $use}
    if {$class ne ""} {port class $class}
}

# Metal3 port on the cell edge at x = edge, fed through a via2 from metal2 at (x, y).
# The port itself is the 1 um of the pad at the edge.
proc edge_port {name x y edge} {
    via 2 $x $y
    set inner [expr {$edge < $x ? $x + 0.2 : $x - 0.2}]
    rect metal3 $edge [expr {$y - 0.5}] $inner [expr {$y + 0.5}]
    set pad [expr {$edge < $x ? $edge + 1.0 : $edge - 1.0}]
    pin $name metal3 $edge [expr {$y - 0.5}] $pad [expr {$y + 0.5}]
}

# cell and files
proc open_cell {cell out} {
    file mkdir $out
    file delete $out/$cell.gds $out/$cell.mag
    drc off
    snap internal
    load $cell -silent
    box values 0 0 0 0
}

# save names a cell after the path that it is given, so the views go to the
# folder through each cell's file path instead. Generated subcells that are
# listed are written with the cell.
proc write_layout {cell out {children {}}} {
    set folder [file normalize $out]
    foreach each [list $cell {*}$children] {
        cellname filepath $each $folder
    }
    writeall force $cell {*}$children
    gds write $folder/$cell.gds
    foreach file [list $out/$cell.gds $out/$cell.mag] {
        if {![file exists $file]} {error "$file was not written"}
    }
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

# Every script ends here, and a failed build exits 1 for make.
proc run_build {} {
    if {[catch build message]} {
        puts stderr "$::cell: $message"
        exit 1
    }
    quit -noprompt
}

# VSS spine of a leaf, with every tie row but the first run out to it
proc vss_spine {ties tie_x1 spine_x1 spine_x2 inset} {
    foreach ty [lrange $ties 1 end] {
        tie p $tie_x1 $spine_x2 $ty
        foreach x [list [expr {$spine_x1 + $inset}] [expr {$spine_x2 - $inset}]] {
            via 1 $x $ty
            via 2 $x $ty
        }
    }
}
