# Nagmira column group layout

# Column pitch and row pitch of the bitcell in um
set column_pitch 2.81
set column_row 3.55

# Heights of the periphery cells, rail centre to rail centre
set column_precharge_height 2.88
set column_mux_height 4.785
set column_write_height 6.55

# Placement origin used by column_rect
set column_ox 0
set column_oy 0

# Paint a rectangle given in um relative to the origin
proc column_rect {layer x0 y0 x1 y1} {
    global column_ox column_oy
    box [format %.3fum [expr {$column_ox + $x0}]] [format %.3fum [expr {$column_oy + $y0}]] \
        [format %.3fum [expr {$column_ox + $x1}]] [format %.3fum [expr {$column_oy + $y1}]]
    paint $layer
}

# Paint a square cut of the given size centred on x y
proc column_cut {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    column_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack licon, mcon and via1 on one spot, with met1 and met2 pads
proc column_stack {contact x y} {
    column_cut $contact $x $y
    column_cut mcon $x $y
    column_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    column_cut via1 $x $y 0.26
    column_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Put a port label on a rectangle in um relative to the origin
proc column_label {name layer x0 y0 x1 y1} {
    global column_ox column_oy
    box [format %.3fum [expr {$column_ox + $x0}]] [format %.3fum [expr {$column_oy + $y0}]] \
        [format %.3fum [expr {$column_ox + $x1}]] [format %.3fum [expr {$column_oy + $y1}]]
    label $name c $layer
}

# Open a new cell for editing. Create it in memory first, because the kit's
# SRAM library on Magic's search path has cells with the same names.
proc column_open {name} {
    if {![cellname list exists $name]} { cellname create $name }
    load $name
}

# Draw a full-width substrate tap strip under a VSS rail at height y
proc column_vss_rail {x0 x1 y contacts} {
    column_rect psd $x0 [expr {$y - 0.125}] $x1 [expr {$y + 0.125}]
    column_rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    foreach x $contacts {
        column_rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
        column_cut psc $x $y
        column_cut mcon $x $y
    }
}

# Draw a full-width n-well tap strip under a VDD rail at height y
proc column_vdd_rail {x0 x1 y contacts} {
    column_rect nsd $x0 [expr {$y - 0.125}] $x1 [expr {$y + 0.125}]
    column_rect metal1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    foreach x $contacts {
        column_rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
        column_cut nsc $x $y
        column_cut mcon $x $y
    }
}

# Draw a poly contact at x y with a met1 landing when asked
proc column_poly_contact {x y {metal 1}} {
    column_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    column_rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    column_cut pc $x $y
    if {$metal} { column_cut mcon $x $y }
}

# Bitcell, matches ip/bitcell.spice (XL and XR half-cells)
# VSS rail on the bottom edge, VDD rail on the top edge, WL on met1 above VSS,
# BL and BLB on met2. Q sits on the BL side.
proc column_bitcell_draw {ox oy} {
    global column_ox column_oy column_pitch column_row
    set column_ox $ox
    set column_oy $oy
    set w $column_pitch
    set h $column_row

    # Draw rails and well ties
    column_vss_rail 0 $w 0 {1.405}
    column_vdd_rail 0 $w $h {1.405}
    column_rect nwell -0.18 2.555 [expr {$w + 0.18}] [expr {$h + 0.305}]

    # Draw the NMOS strip, narrow for the access devices, tall for the pull-downs
    column_rect ndiff 0.14 0.72 2.67 1.14
    column_rect ndiff 0.755 0.72 2.055 1.72

    # Draw the PMOS strip
    column_rect pdiff 0.67 2.735 2.14 3.155

    # Draw the access gates (XL.XA, XR.XA) with their WL contacts
    foreach x {0.55 2.26} {
        column_rect poly [expr {$x - 0.125}] 0.28 [expr {$x + 0.125}] 1.27
        column_poly_contact $x 0.445
    }
    column_rect metal1 0 0.33 $w 0.56

    # Draw the inverter gates, 0.15 over the NMOS and 0.2 over the PMOS
    foreach x {1.155 1.655} {
        column_rect poly [expr {$x - 0.075}] 0.59 [expr {$x + 0.075}] 2.58
        column_rect poly [expr {$x - 0.1}] 2.58 [expr {$x + 0.1}] 3.285
    }

    # Cross-couple Q to the right gate and QB to the left gate
    column_rect poly 1.52 1.83 1.79 2.16
    column_rect li 1.57 1.83 1.74 2.16
    column_cut pc 1.655 1.995
    column_rect poly 1.02 2.25 1.29 2.58
    column_rect li 1.07 2.25 1.24 2.58
    column_cut pc 1.155 2.415
    column_rect li 0.73 1.91 1.74 2.08
    column_rect li 1.07 2.33 2.08 2.50

    # Connect the storage nodes from NMOS to PMOS
    column_rect li 0.73 0.765 0.9 3.11
    column_rect li 1.91 0.765 2.08 3.11
    foreach x {0.815 1.995} {
        column_cut ndc $x 0.93
        column_cut pdc $x 2.945
    }

    # Tie the pull-down sources to VSS and the pull-up sources to VDD
    column_rect li 1.32 -0.165 1.49 1.095
    column_cut ndc 1.405 0.93
    column_rect li 1.32 2.78 1.49 [expr {$h + 0.165}]
    column_cut pdc 1.405 2.945

    # Bring BL and BLB up to met2
    foreach x {0.285 2.525} {
        column_rect li [expr {$x - 0.085}] 0.765 [expr {$x + 0.085}] 1.095
        column_stack ndc $x 0.93
        column_rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $h
    }
}

# Build the bitcell as its own cell with port labels
proc column_bitcell {} {
    global column_row
    column_open bitcell
    column_bitcell_draw 0 0
    set h $column_row
    column_label BL metal2 0.215 1.5 0.355 1.7
    column_label BLB metal2 2.455 1.5 2.595 1.7
    column_label WL metal1 0.8 0.33 1.0 0.56
    column_label VSS metal1 0.2 -0.15 0.4 0.15
    column_label VDD metal1 0.2 [expr {$h - 0.15}] 0.4 [expr {$h + 0.15}]
    save bitcell
}

# Array of two columns by sixteen rows, matches XCOL0_R0..XCOL1_R15 of ip/slice.spice
# Odd rows are mirrored so that neighbouring rows share a VDD or a VSS rail.
proc column_array {ox oy {rows 16} {columns 2}} {
    global column_pitch column_row
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [format %.3fum [expr {$ox + $column * $column_pitch}]]
            if {$row % 2 == 0} {
                set y [format %.3fum [expr {$oy + $row * $column_row}]]
                getcell bitcell child 0 0 parent $x $y
            } else {
                set y [format %.3fum [expr {$oy + ($row + 1) * $column_row}]]
                getcell bitcell child 0 0 parent $x $y v
            }
        }
    }
}

# Bitline precharge and equalizer, matches ip/precharge.spice
# VSS rail on the bottom edge, shared with the top row of the array.
proc column_precharge_draw {ox oy} {
    global column_ox column_oy column_pitch column_precharge_height
    set column_ox $ox
    set column_oy $oy
    set w $column_pitch
    set h $column_precharge_height

    # Draw rails, well ties and the n-well
    column_vss_rail 0 $w 0 {1.405}
    column_vdd_rail 0 $w $h {1.405}
    column_rect nwell -0.18 0.585 [expr {$w + 0.18}] [expr {$h + 0.305}]

    # Draw the equalizer XEQ and the precharge pair XPBL, XPBLB
    column_rect pdiff 0.14 0.765 2.67 1.185
    column_rect pdiff 0.14 1.485 2.67 2.485

    # Draw the PRE_N gates joined by one poly bar
    column_rect poly 1.33 0.28 1.48 1.41
    column_rect poly 0.77 1.26 2.04 1.41
    column_rect poly 0.77 1.26 0.92 2.615
    column_rect poly 1.89 1.26 2.04 2.615
    column_poly_contact 1.405 0.445
    column_rect metal1 0 0.33 $w 0.56

    # Connect BL and BLB of both strips and bring them to met2
    foreach x {0.285 2.525} {
        column_rect li [expr {$x - 0.085}] 0.81 [expr {$x + 0.085}] 2.405
        column_stack pdc $x 0.975
        column_cut pdc $x 1.73
        column_cut pdc $x 2.24
        column_rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 1.135
    }

    # Tie the precharge sources to VDD
    column_rect li 1.32 1.565 1.49 [expr {$h + 0.165}]
    column_cut pdc 1.405 1.73
    column_cut pdc 1.405 2.24
}

# Build the precharge as its own cell with port labels
proc column_precharge {} {
    global column_pitch column_precharge_height
    column_open precharge
    column_precharge_draw 0 0
    set h $column_precharge_height
    column_label BL metal2 0.215 0.2 0.355 0.4
    column_label BLB metal2 2.455 0.2 2.595 0.4
    column_label PRE_N metal1 0.2 0.33 0.4 0.56
    column_label VSS metal1 0.2 -0.15 0.4 0.15
    column_label VDD metal1 0.2 [expr {$h - 0.15}] 0.4 [expr {$h + 0.15}]
    save precharge
}

# 2:1 column mux, matches ip/column_mux.spice
# VDD rail on the bottom edge, VSS rail on the top edge under row 0 of the array.
# BL0, BLB0, BL1, BLB1 enter from the top on met2, SL and SLB leave at the bottom on met2.
proc column_mux_draw {ox oy} {
    global column_ox column_oy column_pitch column_mux_height
    set column_ox $ox
    set column_oy $oy
    set w [expr {2 * $column_pitch}]
    set h $column_mux_height

    # Draw rails, well ties and the n-well
    column_vdd_rail 0 $w 0 {2.81}
    column_vss_rail 0 $w $h {2.81}
    column_rect nwell -0.18 -0.305 [expr {$w + 0.18}] 2.275

    # Draw the PMOS strips (XP0, XP1 and XPB0, XPB1) and the NMOS strips (XN0, XN1 and XNB0, XNB1)
    foreach x0 {0.14 3.75} {
        column_rect pdiff $x0 1.095 [expr {$x0 + 1.73}] 2.095
        column_rect ndiff $x0 2.695 [expr {$x0 + 1.73}] 3.695
    }

    # Draw the select lines on met1
    set lines {CSEL_N1 0.405 CSEL_N0 0.775 CSEL0 3.97 CSEL1 4.34}
    foreach {name y} $lines {
        column_rect metal1 0 [expr {$y - 0.115}] $w [expr {$y + 0.115}]
    }

    # Draw the gates, NMOS gates contacted above and PMOS gates below
    foreach {x n p} {0.645 3.97 0.775 1.365 4.34 0.405 4.255 3.97 0.775 4.975 4.34 0.405} {
        column_rect poly [expr {$x - 0.075}] 2.565 [expr {$x + 0.075}] $n
        column_poly_contact $x $n
        column_rect poly [expr {$x - 0.075}] $p [expr {$x + 0.075}] 2.225
        column_poly_contact $x $p
    }

    # Join each NMOS contact column to its PMOS column
    foreach x {0.285 1.005 1.725 3.895 4.615 5.335} {
        column_rect li [expr {$x - 0.085}] 1.23 [expr {$x + 0.085}] 3.56
        column_cut pdc $x 1.395
        column_cut pdc $x 1.795
        column_cut ndc $x 2.895
        column_cut ndc $x 3.395
    }

    # Bring BL0 and SL to met2 on the lower track, SLB and BLB1 on the upper track
    column_stack ndc 0.285 2.895
    column_rect metal2 0.215 2.895 0.355 $h
    column_stack ndc 1.005 2.895
    column_rect metal2 0.935 -0.15 1.075 2.895
    column_stack ndc 4.615 3.395
    column_rect metal2 4.545 -0.15 4.685 3.395
    column_stack ndc 5.335 3.395
    column_rect metal2 5.265 3.395 5.405 $h

    # Jump BL1 left on the upper track and BLB0 right on the lower track
    column_cut mcon 1.725 3.395
    column_rect metal1 1.58 3.265 3.255 3.525
    column_cut via1 3.095 3.395 0.26
    column_rect metal2 2.965 3.235 3.225 3.555
    column_rect metal2 3.025 3.395 3.165 $h
    column_cut mcon 3.895 2.895
    column_rect metal1 2.365 2.765 4.04 3.025
    column_cut via1 2.525 2.895 0.26
    column_rect metal2 2.395 2.735 2.655 3.055
    column_rect metal2 2.455 2.895 2.595 $h
}

# Build the column mux as its own cell with port labels
proc column_mux {} {
    global column_pitch column_mux_height
    column_open column_mux
    column_mux_draw 0 0
    set w [expr {2 * $column_pitch}]
    set h $column_mux_height
    column_label BL0 metal2 0.215 4.4 0.355 4.6
    column_label BLB0 metal2 2.455 4.4 2.595 4.6
    column_label BL1 metal2 3.025 4.4 3.165 4.6
    column_label BLB1 metal2 5.265 4.4 5.405 4.6
    column_label SL metal2 0.935 0.2 1.075 0.4
    column_label SLB metal2 4.545 0.2 4.685 0.4
    foreach {name y} {CSEL_N1 0.405 CSEL_N0 0.775 CSEL0 3.97 CSEL1 4.34} {
        column_label $name metal1 0.05 [expr {$y - 0.115}] 0.25 [expr {$y + 0.115}]
    }
    column_label VDD metal1 0.05 -0.15 0.25 0.15
    column_label VSS metal1 0.05 [expr {$h - 0.15}] 0.25 [expr {$h + 0.15}]
    save column_mux
}

# Write driver, matches ip/write_driver.spice
# VSS rail on the bottom edge, VDD rail on the top edge under the mux.
# SL and SLB cross the cell on met2 from edge to edge. stack is the width of
# XE0, XD0, XE1 and XD1, drawn as one finger each.
proc column_write_driver_draw {ox oy {stack 4.0}} {
    global column_ox column_oy column_pitch column_write_height
    set column_ox $ox
    set column_oy $oy
    set w [expr {2 * $column_pitch}]
    set column_write_height [expr {$stack + 2.55}]
    set h $column_write_height
    set top [expr {0.72 + $stack}]
    set gate [expr {$top + 0.275}]

    # Draw rails, well ties and the n-well
    column_vss_rail 0 $w 0 {0.36 2.81}
    column_vdd_rail 0 $w $h {0.36}
    column_rect nwell -0.18 [expr {$top + 0.415}] [expr {$w + 0.18}] [expr {$h + 0.305}]

    # Draw the pull-down strip SL, XE0, XD0, VSS, XD1, XE1, SLB
    column_rect ndiff 1.66 0.72 3.96 $top
    foreach x {2.02 3.6} {
        column_rect poly [expr {$x - 0.075}] 0.28 [expr {$x + 0.075}] [expr {$top + 0.13}]
        column_poly_contact $x 0.445
    }
    column_rect metal1 0 0.33 $w 0.56
    foreach {x metal} {2.57 0 3.05 1} {
        column_rect poly [expr {$x - 0.075}] 0.59 [expr {$x + 0.075}] $gate
        column_rect poly [expr {$x - 0.135}] [expr {$gate - 0.165}] [expr {$x + 0.135}] [expr {$gate + 0.165}]
        column_rect li [expr {$x - 0.085}] [expr {$gate - 0.165}] [expr {$x + 0.085}] [expr {$gate + 0.165}]
        column_cut pc $x $gate
        if {$metal} { column_cut mcon $x $gate }
    }
    column_rect metal1 0 [expr {$gate - 0.115}] $w [expr {$gate + 0.115}]
    set last 0.97
    for {set y 0.97} {$y < $top - 0.249} {set y [expr {$y + 0.5}]} { set last $y }
    foreach x {1.805 2.81 3.815} {
        column_rect li [expr {$x - 0.085}] 0.805 [expr {$x + 0.085}] [expr {$last + 0.165}]
        for {set y 0.97} {$y <= $last} {set y [expr {$y + 0.5}]} { column_cut ndc $x $y }
    }
    column_rect li 2.725 -0.165 2.895 0.805

    # Bring SL and SLB to met2
    column_cut mcon 1.805 1.72
    column_rect metal1 0.845 1.59 1.95 1.85
    column_cut via1 1.005 1.72 0.26
    column_rect metal2 0.875 1.56 1.135 1.88
    column_rect metal2 0.935 -0.15 1.075 [expr {$h + 0.15}]
    column_cut mcon 3.815 1.72
    column_rect metal1 3.67 1.59 4.775 1.85
    column_cut via1 4.615 1.72 0.26
    column_rect metal2 4.485 1.56 4.745 1.88
    column_rect metal2 4.545 -0.15 4.685 [expr {$h + 0.15}]

    # Draw the data inverter XIN, XIP
    set n0 [expr {$top - 0.42}]
    set p0 [expr {$gate + 0.32}]
    column_rect ndiff 0.215 $n0 1.185 $top
    column_rect pdiff 0.215 $p0 1.185 [expr {$p0 + 0.84}]
    column_rect poly 0.625 [expr {$n0 - 0.13}] 0.775 [expr {$gate + 0.165}]
    column_rect poly 0.6 [expr {$gate + 0.165}] 0.8 [expr {$p0 + 0.97}]
    column_rect poly 0.565 [expr {$gate - 0.165}] 0.835 [expr {$gate + 0.165}]
    column_rect li 0.615 [expr {$gate - 0.165}] 0.785 [expr {$gate + 0.165}]
    column_cut pc 0.7 $gate
    column_cut mcon 0.7 $gate
    column_rect li 0.275 -0.165 0.445 [expr {$n0 + 0.375}]
    column_cut ndc 0.36 [expr {$n0 + 0.21}]
    column_rect li 0.275 [expr {$p0 + 0.07}] 0.445 [expr {$h + 0.165}]
    column_cut pdc 0.36 [expr {$p0 + 0.235}]
    column_cut pdc 0.36 [expr {$p0 + 0.605}]

    # Route DQ_N from the inverter output to the XD0 gate
    column_rect li 0.955 [expr {$n0 + 0.045}] 1.125 [expr {$p0 + 0.77}]
    column_cut ndc 1.04 [expr {$n0 + 0.21}]
    column_cut pdc 1.04 [expr {$p0 + 0.235}]
    column_cut pdc 1.04 [expr {$p0 + 0.605}]
    column_rect li 0.955 [expr {$gate - 0.085}] 2.655 [expr {$gate + 0.085}]
}

# Build the write driver as its own cell with port labels
proc column_write_driver {} {
    global column_pitch column_write_height
    column_open write_driver
    column_write_driver_draw 0 0
    set h $column_write_height
    column_label SL metal2 0.935 0.2 1.075 0.4
    column_label SLB metal2 4.545 0.2 4.685 0.4
    column_label WDE metal1 0.05 0.33 0.25 0.56
    set gate [expr {$h - 1.555}]
    column_label DQ metal1 0.05 [expr {$gate - 0.115}] 0.25 [expr {$gate + 0.115}]
    column_label VSS metal1 0.05 -0.15 0.25 0.15
    column_label VDD metal1 0.05 [expr {$h - 0.15}] 0.25 [expr {$h + 0.15}]
    save write_driver
}

# Column group: precharge, array, mux and write driver stacked on shared rails,
# matches XCOL0_R0..XCOL1_R15, XPRE0, XPRE1, XMUX and XWRITE of ip/slice.spice.
# The write driver sits at the origin; SL and SLB leave at the bottom edge on met2.
# Every VDD and VSS rail is a separate labelled piece that the slice joins.
proc column_columns_place {ox oy} {
    global column_pitch column_row column_write_height column_mux_height
    set mux_y [expr {$oy + $column_write_height}]
    set array_y [expr {$mux_y + $column_mux_height}]
    set precharge_y [expr {$array_y + 16 * $column_row}]
    getcell write_driver child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
    getcell column_mux child 0 0 parent [format %.3fum $ox] [format %.3fum $mux_y]
    column_array $ox $array_y
    for {set column 0} {$column < 2} {incr column} {
        set x [expr {$ox + $column * $column_pitch}]
        getcell precharge child 0 0 parent [format %.3fum $x] [format %.3fum $precharge_y]
    }
}

# Build the column group as cell columns with port labels
proc column_columns {} {
    global column_ox column_oy column_pitch column_row column_write_height
    global column_mux_height column_precharge_height
    column_open columns
    column_columns_place 0 0
    set column_ox 0
    set column_oy 0
    set mux_y $column_write_height
    set array_y [expr {$mux_y + $column_mux_height}]
    set precharge_y [expr {$array_y + 16 * $column_row}]

    # Label the wordlines
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2 == 0} {
            set y [expr {$array_y + $row * $column_row + 0.445}]
        } else {
            set y [expr {$array_y + ($row + 1) * $column_row - 0.445}]
        }
        column_label WL$row metal1 0.8 [expr {$y - 0.115}] 1.0 [expr {$y + 0.115}]
    }

    # Label the control lines of the periphery
    set lines [list PRE_N [expr {$precharge_y + 0.445}] \
        CSEL_N1 [expr {$mux_y + 0.405}] CSEL_N0 [expr {$mux_y + 0.775}] \
        CSEL0 [expr {$mux_y + 3.97}] CSEL1 [expr {$mux_y + 4.34}] WDE 0.445 \
        DQ [expr {$column_write_height - 1.555}]]
    foreach {name y} $lines {
        column_label $name metal1 0.05 [expr {$y - 0.115}] 0.25 [expr {$y + 0.115}]
    }

    # Label the bitlines and the sense lines
    set y [expr {$array_y + 2.0}]
    foreach {name x} [list BL0 0.285 BLB0 2.525 BL1 [expr {$column_pitch + 0.285}] \
        BLB1 [expr {$column_pitch + 2.525}]] {
        column_label $name metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {$y + 0.2}]
    }
    column_label SL metal2 0.935 -0.15 1.075 0.05
    column_label SLB metal2 4.545 -0.15 4.685 0.05

    # Label every rail piece
    set vdd [list $mux_y [expr {$precharge_y + $column_precharge_height}]]
    set vss [list 0 $precharge_y]
    for {set row 0} {$row < 16} {incr row 2} {
        lappend vss [expr {$array_y + $row * $column_row}]
        lappend vdd [expr {$array_y + ($row + 1) * $column_row}]
    }
    foreach y $vdd {
        column_label VDD metal1 0.05 [expr {$y - 0.15}] 0.25 [expr {$y + 0.15}]
    }
    foreach y $vss {
        column_label VSS metal1 0.05 [expr {$y - 0.15}] 0.25 [expr {$y + 0.15}]
    }
    save columns
}
