# StrongARM latch and sense-line precharge layouts of the Nagmira sense amplifier

# Coordinates are in um from the origin that the block procedure was given.
# Drawing procedures take a mirror sign s, which maps x to s*x about the origin.

proc latch_unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc latch_rect {s layer x1 y1 x2 y2} {
    global latch_ox latch_oy
    set xa [expr {$s * $x1}]
    set xb [expr {$s * $x2}]
    set left [expr {min($xa, $xb) + $latch_ox}]
    set right [expr {max($xa, $xb) + $latch_ox}]
    set bottom [expr {min($y1, $y2) + $latch_oy}]
    set top [expr {max($y1, $y2) + $latch_oy}]
    box [latch_unit $left] [latch_unit $bottom] [latch_unit $right] [latch_unit $top]
    paint $layer
}

# Diffusion strip with contacts and gates
# Each element is {c width ?offset?} for a contact zone (contact centre at offset
# from the zone's left edge, default the middle), {g length} for a gate or
# {n width} for a plain diffusion gap. Returns the element centres.
proc latch_strip {s type x0 y0 w elements} {
    if {$type eq "n"} {
        set diffusion ndiff
        set contact ndiffc
    } else {
        set diffusion pdiff
        set contact pdiffc
    }
    set x $x0
    set centres {}
    set zones {}
    foreach element $elements {
        set kind [lindex $element 0]
        set width [lindex $element 1]
        if {$kind eq "c" && [llength $element] > 2} {
            set centre [expr {$x + [lindex $element 2]}]
        } else {
            set centre [expr {$x + $width / 2.0}]
        }
        lappend centres $centre
        lappend zones [list $kind $x [expr {$x + $width}] $centre]
        set x [expr {$x + $width}]
    }
    latch_rect $s $diffusion $x0 $y0 $x [expr {$y0 + $w}]
    foreach zone $zones {
        lassign $zone kind left right centre
        if {$kind eq "c"} {
            latch_rect $s $contact [expr {$centre - 0.085}] [expr {$y0 + 0.06}] \
                [expr {$centre + 0.085}] [expr {$y0 + $w - 0.06}]
        }
    }
    foreach zone $zones {
        lassign $zone kind left right centre
        if {$kind eq "g"} {
            latch_rect $s poly $left [expr {$y0 - 0.13}] $right [expr {$y0 + $w + 0.13}]
        }
    }
    # Extend the local interconnect 0.08 um past each contact column end
    foreach zone $zones {
        lassign $zone kind left right centre
        if {$kind eq "c"} {
            latch_rect $s locali [expr {$centre - 0.085}] [expr {$y0 - 0.02}] \
                [expr {$centre + 0.085}] [expr {$y0 + $w + 0.02}]
        }
    }
    return $centres
}

# Poly contact with its pad, li of lw by lh
proc latch_pcon {s x y {lw 0.37} {lh 0.17}} {
    latch_rect $s poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    latch_rect $s polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    latch_rect $s locali [expr {$x - $lw / 2.0}] [expr {$y - $lh / 2.0}] \
        [expr {$x + $lw / 2.0}] [expr {$y + $lh / 2.0}]
}

# Li to metal1 contact with a metal1 pad of mw by mh
proc latch_mcon {s x y {mw 0.23} {mh 0.29}} {
    latch_rect $s locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    latch_rect $s viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    latch_rect $s metal1 [expr {$x - $mw / 2.0}] [expr {$y - $mh / 2.0}] \
        [expr {$x + $mw / 2.0}] [expr {$y + $mh / 2.0}]
}

# Metal1 to metal2 via, drawn 0.26 um square as Magic's via1 needs
proc latch_via1 {s x y} {
    latch_rect $s via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    latch_rect $s metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    latch_rect $s metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Substrate or well tap row from x1 to x2 centred on y, strapped to metal1
proc latch_tap {type x1 x2 y} {
    if {$type eq "p"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    latch_rect 1 $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    latch_rect 1 $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    latch_rect 1 locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    latch_rect 1 viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc latch_label {name layer x1 y1 x2 y2} {
    global latch_ox latch_oy
    box [latch_unit [expr {$x1 + $latch_ox}]] [latch_unit [expr {$y1 + $latch_oy}]] \
        [latch_unit [expr {$x2 + $latch_ox}]] [latch_unit [expr {$y2 + $latch_oy}]]
    label $name c $layer
}

# One half of the SR latch row, drawn for the right (s = 1) and mirrored for the left
# The right half is the RST NAND (OUTB, Q in, QB out) and the DOUT driver.
# The left half is the SET NAND (OUTA, QB in, Q out) and the dummy driver on Q.
# cross_y is the pad height of the gate fed across the axis, driver_y that of
# the driver gate, so that the Q and QB lines cross on two heights.
proc latch_sr_half {s cross_y driver_y} {
    # Draw the NAND pull-down in series, QB side outermost
    latch_strip $s n 1.9 -1.44 0.84 {{c 0.4 0.175} {g 0.15} {n 0.45} {g 0.15} {c 0.495 0.35}}
    # Draw the NAND pull-up, the input from OUTA or OUTB as two fingers
    latch_strip $s p 1.3 -3.74 0.84 {{c 0.35} {g 0.25} {c 0.35} {g 0.25} {c 0.35} {g 0.25} {c 0.445 0.3}}
    # Draw the driver, DOUT on the right and QDUMMY on the left
    latch_strip $s n 3.9 -1.6 1.0 {{c 0.42 0.145} {g 0.15} {c 0.42 0.275}}
    latch_strip $s p 3.9 -4.9 2.0 {{c 0.37 0.145} {g 0.25} {c 0.37 0.225}}

    # Join the NAND gates fed from OUTA or OUTB with a poly bar
    latch_rect $s poly 2.3 -2.505 2.45 -0.47
    latch_rect $s poly 1.61 -2.77 2.5 -2.34
    latch_pcon $s 1.775 -2.505
    # Run OUTA or OUTB down from the core in li
    latch_rect $s locali 1.625 -2.505 1.795 0.0

    # Join the NAND gates fed across the axis
    latch_rect $s poly 2.9 $cross_y 3.05 -0.47
    latch_rect $s poly 2.85 -3.87 3.1 $cross_y
    latch_pcon $s 2.975 $cross_y 0.35 0.17
    latch_mcon $s 2.975 $cross_y

    # Join the NAND outputs through metal1
    latch_mcon $s 3.4 -1.02
    latch_mcon $s 3.4 -3.2
    latch_mcon $s 2.075 -3.2
    latch_rect $s metal1 3.285 -3.345 3.515 -0.875
    latch_rect $s metal1 1.96 -3.345 3.515 -3.055

    # Tie the NAND sources to the rails
    latch_rect $s locali 1.99 -0.6 2.16 0.0
    latch_rect $s locali 1.39 -5.45 1.56 -3.6
    latch_rect $s locali 2.59 -5.45 2.76 -3.6

    # Join the driver gates and reach them from the Q or QB line
    latch_rect $s poly 4.32 $driver_y 4.47 -0.47
    latch_rect $s poly 4.27 -5.03 4.52 $driver_y
    latch_pcon $s 4.395 $driver_y 0.17 0.41
    latch_mcon $s 4.395 $driver_y
    # Join the driver drains in li
    latch_rect $s locali 4.66 -2.9 4.83 -1.6
    # Tie the driver sources to the rails
    latch_rect $s locali 3.96 -0.6 4.13 0.0
    latch_rect $s locali 3.96 -5.45 4.13 -4.8
}

# StrongARM latch with its NAND SR latch and DOUT driver (ip/latch.spice, cell latch)
# The origin is on the symmetry axis at the centre of the VSS rail. The block spans
# x -5.45 to 5.45 and y -5.9 to 9.0 from it.
proc latch_block {x0 y0} {
    global latch_ox latch_oy
    set latch_ox $x0
    set latch_oy $y0
    puts "latch: drawing at ($x0, $y0)"

    # Draw the wells
    latch_rect 1 nwell -3.15 6.02 3.15 8.5
    latch_rect 1 nwell -5.1 -5.9 5.1 -2.62

    # Draw the rails and their taps, with gaps where li passes under a rail
    latch_rect 1 metal1 -5.45 -0.24 5.45 0.24
    latch_rect 1 metal1 -5.45 7.86 5.45 8.34
    latch_rect 1 metal1 -5.45 -5.69 5.45 -5.21
    latch_tap p -4.9 -1.95 0.0
    latch_tap p -1.4 1.4 0.0
    latch_tap p 1.95 4.9 0.0
    latch_tap n -2.9 2.9 8.1
    latch_tap n -4.8 4.8 -5.45

    # Draw the tail on the axis as two fingers of 1 um, matched left to right
    latch_strip 1 n -0.585 0.6 1.0 {{c 0.29} {g 0.15} {c 0.29} {g 0.15} {c 0.29}}
    latch_rect 1 poly -0.295 1.6 -0.145 2.08
    latch_rect 1 poly 0.145 1.6 0.295 2.08
    latch_rect 1 poly -0.765 1.75 0.765 2.08
    foreach s {-1 1} {
        latch_rect $s polycont 0.515 1.83 0.685 2.0
        latch_rect $s locali 0.415 1.83 0.785 2.0
        latch_mcon $s 0.6 1.915
        # Tie the tail sources to VSS
        latch_rect $s locali 0.355 0.0 0.525 0.6
    }
    latch_rect 1 metal1 -0.745 1.77 4.315 2.06
    # Join the tail to the input pair sources
    latch_rect 1 locali -0.085 1.6 0.085 2.9

    # Draw the NMOS strip, mirror images about the axis, matching XINP to XINN and
    # XCROSSNP to XCROSSNN: OUTA, XCROSSNP, DRAINP, XINP, STAIL, XINN, DRAINN, XCROSSNN, OUTB
    latch_strip 1 n -1.855 2.9 2.0 {{c 0.405 0.145} {g 0.3} {c 0.55} {g 0.3} {c 0.6} {g 0.3} {c 0.55} {g 0.3} {c 0.405 0.26}}
    foreach s {-1 1} {
        # Bring INP or INN to the input gate from below
        latch_rect $s poly 0.3 2.6 0.6 2.77
        latch_pcon $s 0.45 2.6
        latch_mcon $s 0.45 2.6
        latch_rect $s metal1 0.305 2.455 3.715 2.745
        latch_rect $s metal1 3.485 2.455 3.715 7.145
        latch_mcon $s 3.6 7.0
        latch_rect $s locali 3.515 6.915 3.685 8.785
        latch_mcon $s 3.6 8.7
        latch_rect $s metal1 3.45 8.5 3.75 9.0
        # Run OUTA or OUTB down to the SR latch in li
        latch_rect $s locali 1.625 0.0 1.795 2.9
        # Join the NMOS and PMOS drains of OUTA or OUTB in metal1
        latch_mcon $s 1.71 4.6
        latch_rect $s metal1 1.595 4.455 1.825 7.095
    }

    # Cross-couple the NMOS and PMOS pairs, gate poly running through both strips
    # The left gate takes OUTB at y 5.75 and the right gate OUTA at y 5.25, the one
    # place where the mirror image breaks.
    latch_rect 1 poly -1.45 2.77 -1.15 5.75
    latch_rect 1 poly -1.375 5.75 -1.225 7.33
    latch_pcon 1 -1.3 5.75 0.17 0.41
    latch_mcon 1 -1.3 5.75
    latch_rect 1 poly 1.15 2.77 1.45 5.25
    latch_rect 1 poly 1.225 5.25 1.375 7.33
    latch_pcon 1 1.3 5.25 0.17 0.41
    latch_mcon 1 1.3 5.25
    latch_rect 1 metal1 -1.825 5.135 1.415 5.365
    latch_rect 1 metal1 -1.415 5.635 1.825 5.865

    # Draw the cross-coupled PMOS pair, mirror images matching XCROSSPP to XCROSSPN
    latch_strip 1 p 0.935 6.2 1.0 {{c 0.29} {g 0.15} {c 0.48 0.335}}
    latch_strip -1 p 0.935 6.2 1.0 {{c 0.29} {g 0.15} {c 0.48 0.335}}
    # Draw the output resets, mirror images matching XRESETA to XRESETB
    latch_strip 1 p 2.2 6.7 0.5 {{c 0.29} {g 0.15} {c 0.29}}
    latch_strip -1 p 2.2 6.7 0.5 {{c 0.29} {g 0.15} {c 0.29}}
    # Draw the internal-node resets on the axis, matching XRESETP to XRESETN
    latch_strip 1 p -0.585 6.7 0.5 {{c 0.29} {g 0.15} {c 0.29} {g 0.15} {c 0.29}}

    foreach s {-1 1} {
        # Join the output reset drain to the cross-coupled drain
        latch_mcon $s 2.345 6.95
        latch_mcon $s 1.71 6.95
        latch_rect $s metal1 1.595 6.805 2.46 7.095
        # Tie the PMOS sources to VDD
        foreach x {1.08 2.785} {
            latch_mcon $s $x 6.95
            latch_rect $s metal1 [expr {$x - 0.115}] 6.805 [expr {$x + 0.115}] 7.9
        }
        # Bring DRAINP or DRAINN up to its reset in li
        latch_rect $s locali 0.79 4.9 0.96 5.97
        latch_rect $s locali 0.355 5.8 0.96 5.97
        latch_rect $s locali 0.355 5.8 0.525 6.7
        # Give the output reset gate its pad
        latch_rect $s poly 2.4 7.3 2.73 7.695
    }
    latch_mcon 1 0.0 6.95
    latch_rect 1 metal1 -0.115 6.805 0.115 7.9

    # Join all reset gates to SAE along an li line above the PMOS row
    latch_rect 1 poly -0.385 7.3 0.385 7.695
    latch_rect 1 polycont -0.085 7.445 0.085 7.615
    latch_rect 1 polycont -2.65 7.445 -2.48 7.615
    latch_rect 1 polycont 2.48 7.445 2.65 7.615
    latch_rect 1 locali -2.73 7.435 3.335 7.625
    latch_mcon 1 3.25 7.53
    latch_rect 1 metal1 3.105 7.385 4.315 7.675
    # Run SAE down the right side to the tail and out to the right edge
    latch_rect 1 metal1 4.085 1.77 4.315 7.675
    latch_rect 1 metal1 4.085 3.85 5.45 4.15

    # Join the two VDD rails down the left edge, in li under the VSS rail
    latch_rect 1 metal1 -5.315 0.455 -5.085 8.34
    latch_mcon 1 -5.2 0.6
    latch_rect 1 locali -5.285 -0.685 -5.115 0.685
    latch_mcon 1 -5.2 -0.6
    latch_rect 1 metal1 -5.315 -5.69 -5.085 -0.455

    # Draw the SR latch row, the right half mirrored into the left
    # XSETN1/XSETN2 match XRSTN1/XRSTN2, XSETP1/XSETP2 match XRSTP1/XRSTP2, and the
    # dummy driver XDUMMYP/XDUMMYN on Q matches the DOUT driver XDRIVEP/XDRIVEN on QB.
    latch_sr_half 1 -2.0 -2.5
    latch_sr_half -1 -2.5 -2.0
    # Cross Q and QB over the axis on two heights
    latch_rect 1 metal1 -4.51 -2.115 3.09 -1.885
    latch_rect 1 metal1 -3.09 -2.615 4.51 -2.385
    # Take DOUT out to the right edge
    latch_mcon 1 4.745 -1.1
    latch_rect 1 metal1 4.63 -1.245 5.45 -0.955

    # Label the ports and the nets that benches set with .ic
    latch_label INP metal1 -3.75 8.5 -3.45 9.0
    latch_label INN metal1 3.45 8.5 3.75 9.0
    latch_label SAE metal1 5.15 3.85 5.45 4.15
    latch_label DOUT metal1 5.15 -1.245 5.45 -0.955
    latch_label VDD metal1 -0.5 7.86 0.5 8.34
    latch_label VSS metal1 -0.5 -0.24 0.5 0.24
    latch_label OUTA metal1 -1.825 6.0 -1.595 6.3
    latch_label OUTB metal1 1.595 6.0 1.825 6.3
    latch_label Q metal1 -3.515 -1.6 -3.285 -1.3
    latch_label QB metal1 3.285 -1.6 3.515 -1.3
}

# Sense-line precharge of ip/sense_amp.spice (cell sense_precharge)
# XPRESL and XPRESLB share one strip, w_pre by l_pre, with VDD on the axis, and match
# each other. XEQUAL, w_eq by l_eq, sits above them between the same SL and SLB
# columns. SL and SLB run through as vertical met2 lines. The origin is on the axis
# at the centre of the VDD rail.
proc sense_precharge {x0 y0 {w_pre 1.0} {l_pre 0.15} {w_eq 1.0} {l_eq 0.15}} {
    global latch_ox latch_oy
    set latch_ox $x0
    set latch_oy $y0
    puts "sense_precharge: drawing at ($x0, $y0), precharge $w_pre/$l_pre, equalizer $w_eq/$l_eq"

    # Place the SL and SLB columns far enough apart for both strips and the met2 lines
    set x_line [expr {max(0.145 + $l_pre + 0.195, $l_eq / 2.0 + 0.26, 0.5)}]
    set outer [expr {$x_line + 0.145}]
    set y_pre 0.55
    set y_channel [expr {$y_pre + $w_pre + 0.35}]
    set y_eq [expr {$y_pre + $w_pre + 0.75}]
    set top [expr {$y_eq + $w_eq + 0.45}]
    set edge [expr {$outer + 0.45}]

    latch_rect 1 nwell [expr {-$edge}] -0.45 $edge $top
    latch_rect 1 metal1 [expr {-$edge}] -0.24 $edge 0.24
    latch_tap n [expr {0.3 - $edge}] [expr {$edge - 0.3}] 0.0

    # Draw XPRESL, VDD, XPRESLB as mirror images about the axis
    set zone [expr {$outer - 0.145 - $l_pre}]
    latch_strip 1 p [expr {-$outer}] $y_pre $w_pre \
        [list [list c $zone 0.145] [list g $l_pre] {c 0.29} [list g $l_pre] [list c $zone [expr {$zone - 0.145}]]]
    latch_rect 1 locali -0.085 0.0 0.085 $y_pre
    # Draw XEQUAL between the same columns
    set zone [expr {$outer - $l_eq / 2.0}]
    latch_strip 1 p [expr {-$outer}] $y_eq $w_eq \
        [list [list c $zone 0.145] [list g $l_eq] [list c $zone [expr {$zone - 0.145}]]]

    # Join all three gates to PRE_N with a poly bar between the strips
    set bar_left [expr {-0.145 - $l_pre}]
    latch_rect 1 poly $bar_left [expr {$y_channel - 0.165}] [expr {-$bar_left}] [expr {$y_channel + 0.165}]
    latch_rect 1 poly [expr {-$l_eq / 2.0}] [expr {$y_channel}] [expr {$l_eq / 2.0}] $y_eq
    latch_rect 1 poly [expr {-0.145 - $l_pre}] [expr {$y_pre + $w_pre}] -0.145 $y_channel
    latch_rect 1 poly 0.145 [expr {$y_pre + $w_pre}] [expr {0.145 + $l_pre}] $y_channel
    latch_pcon 1 0.0 $y_channel
    latch_mcon 1 0.0 $y_channel 0.29 0.23
    latch_rect 1 metal1 [expr {-$edge}] [expr {$y_channel - 0.115}] 0.145 [expr {$y_channel + 0.115}]

    # Run SL and SLB through as met2 lines with a via on each of their contacts
    foreach s {-1 1} {
        latch_rect $s metal2 [expr {$x_line - 0.15}] -0.45 [expr {$x_line + 0.15}] $top
        foreach y [list [expr {$y_pre + $w_pre / 2.0}] [expr {$y_eq + $w_eq / 2.0}]] {
            latch_mcon $s $x_line $y 0.32 0.35
            latch_via1 $s $x_line $y
        }
    }

    latch_label SL metal2 [expr {-$x_line - 0.15}] [expr {$top - 0.3}] [expr {-$x_line + 0.15}] $top
    latch_label SLB metal2 [expr {$x_line - 0.15}] [expr {$top - 0.3}] [expr {$x_line + 0.15}] $top
    latch_label PRE_N metal1 [expr {-$edge}] [expr {$y_channel - 0.115}] [expr {0.3 - $edge}] [expr {$y_channel + 0.115}]
    latch_label VDD metal1 -0.3 -0.24 0.3 0.24
    return [list [format %.3f [expr {-$edge}]] -0.450 [format %.3f $edge] [format %.3f $top]]
}
