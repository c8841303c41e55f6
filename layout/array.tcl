# PITCH
set cell_width 4.42
set cell_height 3.32

# DRAWING STATE
set shapes [dict create]
set origin_x 0.0
set origin_y 0.0
set flipped 0
set layer_order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc li mcon m1 via1 m2}

proc place_cell {x y flip} {
    global origin_x origin_y flipped
    set origin_x $x
    set origin_y $y
    set flipped $flip
}

# Shapes are in um from the placed cell's corner. A flipped cell is mirrored top to bottom, so
# that each pair of rows shares its taps, n-well and rail.
proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y flipped cell_height shapes
    if {$flipped} {
        set low [expr {$cell_height - $y2}]
        set y2 [expr {$cell_height - $y1}]
        set y1 $low
    }
    dict lappend shapes $layer [list [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]]
}

# A shape of the left half and its mirror image in the right half
proc pair {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

proc side_rect {side layer x1 y1 x2 y2} {
    global cell_width
    if {$side eq "right"} {
        rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# Layer by layer, each contact over the layers that it joins
proc paint_shapes {} {
    global shapes layer_order
    foreach layer $layer_order {
        if {![dict exists $shapes $layer]} continue
        foreach shape [dict get $shapes $layer] {
            lassign $shape x1 y1 x2 y2
            box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
            paint $layer
        }
    }
    set shapes [dict create]
}

# BITLINE CONTACT
# On the column's metal 2 bitline, or (mode ground, the replica row) strapped in metal 1 to the cell's VSS
proc bitline_contact {side mode} {
    side_rect $side ndc 0.63 1.435 0.80 1.605
    side_rect $side li 0.63 1.355 0.80 1.685
    side_rect $side mcon 0.63 1.435 0.80 1.605
    side_rect $side m1 0.585 1.36 0.845 1.68
    if {$mode eq "ground"} {
        side_rect $side m1 0.585 1.39 2.34 1.65
    } else {
        side_rect $side via1 0.585 1.39 0.845 1.65
    }
}

# WORDLINE PADS
# driven: the pad is on its row's metal 1 track. tied: the pad is tied to VSS and the track
# passes over it (edge columns). grounded: tied to VSS and on the track, which is then VSS.
proc wordline_pad {mode pc_x1 pc_y1 pc_x2 pc_y2 tie_x1} {
    if {$mode ne "tied"} {
        pair mcon $pc_x1 $pc_y1 $pc_x2 $pc_y2
    }
    if {$mode ne "driven"} {
        pair li $tie_x1 $pc_y1 2.21 $pc_y2
    }
}

# BITCELL
proc bitcell {column row flip bitlines wordline write_wordline} {
    global cell_width cell_height
    place_cell [expr {$column * $cell_width}] [expr {$row * $cell_height}] $flip

    # wells and taps
    rect nwell 0 2.10 $cell_width $cell_height
    rect psd 2.005 -0.145 2.415 0.145
    rect psc 2.125 -0.085 2.295 0.085
    rect nsd 2.005 3.175 2.415 3.465
    rect nsc 2.125 3.235 2.295 3.405

    # n-fet strip: NL | MAXL | BL | MAWL | Q | MNL2 | NL | MNL1 | VSS, both halves
    pair ndiff 0.135 1.31 2.21 1.73
    pair ndiff 0.63 0.89 1.28 1.73
    pair ndiff 1.585 0.89 2.21 1.73
    # p-fet strip: Q | MPL | VDDA, both halves
    pair pdiff 1.095 2.48 2.21 2.90

    # gates
    pair poly 0.40 0.105 0.55 1.86
    pair poly 0.27 0.105 0.60 0.375
    pair poly 0.88 0.45 1.03 1.86
    pair poly 0.82 0.45 1.09 0.78
    pair poly 1.36 1.18 1.51 2.17
    # MPL 0.25 long for standby
    pair poly 1.36 2.17 1.61 3.03
    pair poly 1.86 0.76 2.01 1.805
    pair poly 1.36 1.805 2.01 2.17
    pair pc 0.35 0.155 0.52 0.325
    pair pc 0.87 0.53 1.04 0.70
    pair pc 1.60 1.92 1.77 2.09

    # diffusion contacts
    pair ndc 0.175 1.435 0.345 1.605
    pair ndc 1.11 1.435 1.28 1.605
    pair ndc 1.63 1.015 1.80 1.185
    rect ndc 2.125 1.435 2.295 1.605
    pair pdc 1.135 2.605 1.305 2.775
    rect pdc 2.125 2.605 2.295 2.775
    bitline_contact left $bitlines
    bitline_contact right $bitlines

    # local interconnect
    pair li 0.265 0.155 0.605 0.325
    pair li 0.785 0.53 1.125 0.70
    pair li 0.175 1.015 0.345 1.685
    pair li 0.175 1.015 1.88 1.185
    pair li 1.11 1.355 1.305 2.855
    pair li 1.515 1.92 1.855 2.09
    rect li 2.125 -0.165 2.295 1.685
    rect li 2.045 2.605 2.375 2.775
    rect li 2.125 2.605 2.295 3.485

    # cross-coupling
    # The two routes must cross once: Q crosses in local interconnect, QB in metal 1 above it.
    rect li 1.11 2.26 2.905 2.43
    rect li 2.565 1.92 2.905 2.43
    rect mcon 3.13 2.26 3.30 2.43
    rect mcon 1.60 1.92 1.77 2.09
    rect m1 1.54 2.23 3.36 2.46
    rect m1 1.57 1.86 1.80 2.46

    # wordlines
    wordline_pad $wordline 0.35 0.155 0.52 0.325 0.265
    wordline_pad $write_wordline 0.87 0.53 1.04 0.70 0.785
    # Tracks are minimum width between their pads, to keep the wordlines' coupling low.
    rect m1 0 0.17 $cell_width 0.31
    rect m1 0 0.545 $cell_width 0.685
    pair m1 0.29 0.125 0.58 0.355
    pair m1 0.81 0.50 1.10 0.73

    # supplies
    rect mcon 2.125 1.435 2.295 1.605
    rect m1 2.08 1.36 2.34 1.68
    rect via1 2.08 1.39 2.34 1.65
    rect mcon 2.125 3.235 2.295 3.405
    rect m1 0 3.15 $cell_width $cell_height

    # bitlines and VSS in metal 2
    pair m2 0.585 0 0.845 $cell_height
    rect m2 2.08 0 2.34 $cell_height
}

# PRECHARGE
# One column's precharge above the array: MBL and MBLB (W 1) in the upper strip, MEQ (W 0.5)
# in the lower one, gates tied by a poly bar and contacted from the PCHB track below.
proc precharge {column y} {
    global cell_width
    place_cell [expr {$column * $cell_width}] $y 0

    rect nwell 0 0.28 $cell_width 3.0
    rect nsd 2.005 2.53 2.415 2.82
    rect nsc 2.125 2.59 2.295 2.76

    pair pdiff 0.59 1.26 2.21 2.26
    rect pdiff 1.87 0.46 2.55 0.96

    pair poly 0.855 0.105 1.005 2.39
    pair poly 0.765 0.105 1.095 0.375
    rect poly 0.855 1.035 3.565 1.185
    rect poly 2.135 0.33 2.285 1.185
    pair pc 0.845 0.155 1.015 0.325

    pair pdc 0.63 1.42 0.80 1.59
    pair pdc 0.63 1.93 0.80 2.10
    rect pdc 2.125 1.42 2.295 1.59
    rect pdc 2.125 1.93 2.295 2.10
    pair pdc 1.91 0.625 2.08 0.795

    pair li 0.765 0.155 1.095 0.325
    pair li 0.63 0.625 0.80 2.18
    pair li 0.63 0.625 2.08 0.795
    pair li 1.91 0.545 2.08 0.875
    rect li 2.125 1.34 2.295 2.84

    pair mcon 0.845 0.155 1.015 0.325
    pair m1 0.785 0.125 1.075 0.355
    pair mcon 0.63 1.42 0.80 1.59
    rect mcon 2.125 2.59 2.295 2.76
    pair m1 0.585 1.345 0.845 1.665
    pair via1 0.585 1.375 0.845 1.635
    pair m2 0.585 0 0.845 1.665
}

# ARRAY
# Columns 0 and 17 and rows 0 (bottom dummy) and 17 (replica) ring the 16 x 16 cells.
set columns 18
set rows 18
set width [expr {$columns * $cell_width}]
set top [expr {$rows * $cell_height}]
set margin 0.7

drc off
load array -force

# CELLS
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        # edge columns: bitlines on VDD, wordlines at VSS
        set edge [expr {$column == 0 || $column == $columns - 1}]
        if {$row == 0} {
            # bottom dummy row: wordlines at VSS
            set modes {column grounded grounded}
        } elseif {$row == $rows - 1} {
            # replica row: bitlines and WWL at VSS, WL on RWL
            set modes [expr {$edge ? {column tied grounded} : {ground driven grounded}}]
        } else {
            set modes [expr {$edge ? {column tied tied} : {column driven driven}}]
        }
        bitcell $column $row [expr {$row % 2}] {*}$modes
    }
}

# PRECHARGE ROW
for {set column 1} {$column < $columns - 1} {incr column} {
    precharge $column $top
}
place_cell 0 0 0
rect m1 -$margin [expr {$top + 0.17}] [expr {$width + $margin}] [expr {$top + 0.31}]
rect m1 -$margin [expr {$top + 2.45}] [expr {$width + $margin}] [expr {$top + 2.90}]
# edge columns' bitlines are VDD
foreach column [list 0 [expr {$columns - 1}]] {
    set x [expr {$column * $cell_width}]
    foreach offset [list 0.585 [expr {$cell_width - 0.845}]] {
        set left [expr {$x + $offset}]
        rect m2 $left $top [expr {$left + 0.26}] [expr {$top + 2.90}]
        rect via1 $left [expr {$top + 2.545}] [expr {$left + 0.26}] [expr {$top + 2.805}]
    }
}

# VDDA STRAPS
# The rails between row pairs meet a metal 2 strap at either side of the array.
foreach strap [list -0.6 [expr {$width + 0.2}]] {
    rect m2 $strap [expr {$cell_height - 0.3}] [expr {$strap + 0.4}] [expr {($rows - 1) * $cell_height + 0.3}]
}
for {set row 1} {$row < $rows} {incr row 2} {
    set y [expr {$row * $cell_height}]
    rect m1 -$margin [expr {$y - 0.17}] 0 [expr {$y + 0.17}]
    rect m1 $width [expr {$y - 0.17}] [expr {$width + $margin}] [expr {$y + 0.17}]
    rect via1 -0.53 [expr {$y - 0.13}] -0.27 [expr {$y + 0.13}]
    rect via1 [expr {$width + 0.27}] [expr {$y - 0.13}] [expr {$width + 0.53}] [expr {$y + 0.13}]
}

# WORDLINE ENDS
proc track {row which} {
    global cell_height
    set low [expr {$which eq "WL" ? 0.17 : 0.545}]
    set high [expr {$low + 0.14}]
    if {$row % 2} {
        return [list [expr {($row + 1) * $cell_height - $high}] [expr {($row + 1) * $cell_height - $low}]]
    }
    return [list [expr {$row * $cell_height + $low}] [expr {$row * $cell_height + $high}]]
}
for {set row 1} {$row < $rows} {incr row} {
    foreach which {WL WWL} {
        lassign [track $row $which] low high
        rect m1 -$margin $low 0 $high
    }
}

# BITLINE ENDS
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $cell_width}]
    foreach offset [list 0.585 2.08 [expr {$cell_width - 0.845}]] {
        rect m2 [expr {$x + $offset}] -0.5 [expr {$x + $offset + 0.26}] 0
    }
}

paint_shapes

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}
for {set row 1} {$row < $rows - 1} {incr row} {
    foreach which {WL WWL} {
        lassign [track $row $which] low high
        pin $which[expr {$row - 1}] m1 -$margin $low [expr {0.2 - $margin}] $high
    }
}
lassign [track [expr {$rows - 1}] WL] low high
pin RWL m1 -$margin $low [expr {0.2 - $margin}] $high
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $cell_width}]
    pin BL[expr {$column - 1}] m2 [expr {$x + 0.585}] -0.5 [expr {$x + 0.845}] -0.3
    pin BLB[expr {$column - 1}] m2 [expr {$x + $cell_width - 0.845}] -0.5 [expr {$x + $cell_width - 0.585}] -0.3
}
pin PCHB m1 -$margin [expr {$top + 0.17}] [expr {0.2 - $margin}] [expr {$top + 0.31}]
pin VDD m1 -$margin [expr {$top + 2.45}] [expr {0.2 - $margin}] [expr {$top + 2.90}]
pin VDDA m2 -0.6 [expr {$cell_height - 0.3}] -0.2 [expr {$cell_height}]
pin VSS m2 2.08 -0.5 2.34 -0.3

# INNER NET NAMES
# The replica and edge cells are symmetric in the netlist, so the comparison can't tell their Q
# from QB and the extraction would leave both unnamed. These labels name them for the preloads.
proc name_storage {column row instance} {
    global cell_width cell_height
    set y [expr {$row * $cell_height + ($row % 2 ? $cell_height - 2.0 : 2.0)}]
    foreach {node x} {q 1.2 qb 3.22} {
        set at [format %.3fum [expr {$column * $cell_width + $x}]]
        box $at [format %.3fum $y] $at [format %.3fum $y]
        label $instance.$node c li
    }
}
for {set row 0} {$row < $rows} {incr row} {
    name_storage 0 $row xleft$row
    name_storage [expr {$columns - 1}] $row xright$row
}
for {set column 1} {$column < $columns - 1} {incr column} {
    name_storage $column [expr {$rows - 1}] xreplica[expr {$column - 1}]
}

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/array.gds
quit -noprompt
