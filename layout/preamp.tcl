# Nagmira sense-amplifier preamplifier, drawn in Magic

namespace eval preamp {
    variable ox 0.0
    variable oy 0.0
}

# Snap a length to the 5 nm grid
proc preamp::snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# Paint one rectangle, coordinates in um from the block origin
proc preamp::rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    box [format %.3fum [expr {$ox + $x1}]] [format %.3fum [expr {$oy + $y1}]] \
        [format %.3fum [expr {$ox + $x2}]] [format %.3fum [expr {$oy + $y2}]]
    paint $layer
}

# Label a port on a painted rectangle
proc preamp::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Draw a device island with nf fingers and return its terminal centres.
# Each terminal gets a contact with a li1 strip; with metal it also gets mcon
# and a met1 strip. Gates get their end caps only.
proc preamp::island {kind x y l w nf {metal 1}} {
    if {$kind eq "n"} {
        set diff ndiff
        set contact ndiffc
    } else {
        set diff pdiff
        set contact pdiffc
    }
    set pitch [expr {$l + 0.33}]
    rect $diff $x $y [expr {$x + 0.62 + $nf * $l + ($nf - 1) * 0.33}] [expr {$y + $w}]
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x + 0.31 + $i * $pitch}]
        rect poly $g [expr {$y - 0.13}] [expr {$g + $l}] [expr {$y + $w + 0.13}]
    }
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        set t [expr {$x + 0.145 + $i * $pitch}]
        lappend terminals $t
        rect li [expr {$t - 0.085}] [expr {$y - 0.02}] [expr {$t + 0.085}] [expr {$y + $w + 0.02}]
        rect $contact [expr {$t - 0.085}] [expr {$y + 0.06}] [expr {$t + 0.085}] [expr {$y + $w - 0.06}]
        if {$metal} {
            rect metal1 [expr {$t - 0.115}] $y [expr {$t + 0.115}] [expr {$y + $w}]
            rect viali [expr {$t - 0.085}] [expr {$y + 0.06}] [expr {$t + 0.085}] [expr {$y + $w - 0.06}]
        }
    }
    return $terminals
}

# Draw a poly contact at (x, y bottom of the cut) with li1 that extends sideways.
# With metal it also gets mcon and a met1 pad.
proc preamp::gate_contact {x y {metal 0}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.08}] [expr {$x + 0.165}] [expr {$y + 0.25}]
    rect li [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y + 0.17}]
    rect pc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    if {$metal} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.06}] [expr {$x + 0.145}] [expr {$y + 0.23}]
        rect viali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
}

# Draw an mcon with a met1 pad on an existing li1 shape
proc preamp::mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.03}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    rect viali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# Draw the preamp with its lower left corner at (x0, y0) um and return its
# size and port centres. Sizes are those of ip/preamp.spice (um).
proc preamp {x0 y0 {w_pair 8.455} {l_pair 0.66} {l_load 19.425} \
             {w_switch 9.675} {l_switch 0.15} {w_leg 1.31} {l_leg 0.15} \
             {w_source 2.255} {l_source 1.0}} {
    set preamp::ox $x0
    set preamp::oy $y0

    # Split the pair and the load switches into two fingers each
    set wp [preamp::snap [expr {$w_pair / 2.0}]]
    set lp [preamp::snap $l_pair]
    set ws [preamp::snap [expr {$w_switch / 2.0}]]
    set lsw [preamp::snap $l_switch]
    set wl [preamp::snap $w_leg]
    set ll [preamp::snap $l_leg]
    set wt [preamp::snap $w_source]
    set lt [preamp::snap $l_source]

    # Plan the columns of the tail and the channel of the outputs
    set tail_x0 0.78
    set source_width [expr {0.62 + $lt}]
    set switch_width [expr {0.62 + $ll}]
    set column_pitch [expr {max($source_width, $switch_width) + 0.27}]
    set tail_right [expr {$tail_x0 + 5 * $column_pitch + $source_width}]
    set channel_n [expr {$tail_right + 0.6}]
    set channel_p [expr {$channel_n + 0.6}]
    set width [expr {$channel_p + 0.115}]

    # ---- Load resistors ----
    # Ten segments in one row, columns c0 to c9 from the left. c0 and c9 are
    # dummies, c1 to c8 hold P0 N0 N1 P1 P2 N2 N3 P3 (positions 7 to 0 of
    # PNNPPNNP), so the P and N loads share one centroid.
    set c9_centre [expr {$channel_n - 0.115 - 0.6 - 0.125}]
    set res_left [preamp::snap [expr {$c9_centre - 0.175 - 9 * 0.83}]]
    set res_bottom 1.0
    box [format %.3fum [expr {$x0 + $res_left}]] [format %.3fum [expr {$y0 + $res_bottom}]] \
        [format %.3fum [expr {$x0 + $res_left}]] [format %.3fum [expr {$y0 + $res_bottom}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xload l $l_load nx 10 guard 0
    select cell xload
    set bounds [box values]
    box 0 0 1um 1um
    set unit [lindex [box values] 2]
    select clear
    set res_top [expr {[lindex $bounds 3] / double($unit) - $y0}]
    set res_top [preamp::snap $res_top]
    puts "preamp: load row from y $res_bottom to $res_top um"
    for {set c 0} {$c < 10} {incr c} {
        set xc($c) [expr {$res_left + 0.175 + 0.83 * $c}]
    }
    set pad_low [expr {$res_bottom + 0.03}]
    set pad_high [expr {$res_top - 0.03}]

    # Link the bottom ends: VDD to P0 and N0, P1 to P2, N1 around to N2
    preamp::rect metal1 [expr {$xc(0) - 0.125}] [expr {$res_bottom + 0.6}] [expr {$xc(2) + 0.125}] [expr {$res_bottom + 1.6}]
    preamp::rect metal1 [expr {$xc(4) - 0.125}] [expr {$res_bottom + 0.6}] [expr {$xc(5) + 0.125}] [expr {$res_bottom + 1.6}]
    foreach c {3 6} {
        preamp::rect metal1 [expr {$xc($c) - 0.125}] [expr {$res_bottom - 0.5}] [expr {$xc($c) + 0.125}] [expr {$pad_low + 0.5}]
    }
    preamp::rect metal1 [expr {$xc(3) - 0.125}] [expr {$res_bottom - 0.5}] [expr {$xc(6) + 0.125}] [expr {$res_bottom - 0.27}]

    # Link the top ends: P0 to P1 and P2 to P3 over the top, N0 to N1 and N2 to N3 side by side
    foreach {a b} {1 4 5 8} {
        foreach c [list $a $b] {
            preamp::rect metal1 [expr {$xc($c) - 0.125}] [expr {$pad_high - 0.5}] [expr {$xc($c) + 0.125}] [expr {$res_top + 0.43}]
        }
        preamp::rect metal1 [expr {$xc($a) - 0.125}] [expr {$res_top + 0.2}] [expr {$xc($b) + 0.125}] [expr {$res_top + 0.43}]
    }
    foreach {a b} {2 3 6 7} {
        preamp::rect metal1 [expr {$xc($a) - 0.125}] [expr {$res_top - 1.6}] [expr {$xc($b) + 0.125}] [expr {$res_top - 0.6}]
    }
    # Bring N3's top out on li1, under the P2 to P3 link
    set axis [expr {($xc(6) + $xc(7)) / 2.0}]
    set riser [expr {$axis - 0.1}]
    preamp::rect li [expr {$xc(6) - 0.175}] [expr {$res_top - 0.5}] [expr {$xc(7) + 0.175}] [expr {$res_top + 0.1}]

    # Tie the dummy segments. c0 carries VDD to the bottom ends, c9 is shorted along its body.
    preamp::rect li [expr {$xc(9) - 0.175}] $res_bottom [expr {$xc(9) + 0.175}] $res_top

    # Route the outputs down over P3 and N3 to the bottom edge
    set out_p_y [preamp::snap [expr {($res_bottom + $res_top) / 2.0 - 0.5}]]
    set out_n_y [expr {$out_p_y + 0.5}]
    preamp::rect metal1 [expr {$xc(8) - 0.125}] 0 [expr {$xc(8) + 0.125}] [expr {$out_p_y + 0.23}]
    preamp::rect metal1 [expr {$xc(7) - 0.125}] 0 [expr {$xc(7) + 0.125}] [expr {$out_n_y + 0.23}]
    preamp::rect metal1 [expr {$xc(8) - 0.125}] $out_p_y [expr {$channel_p + 0.115}] [expr {$out_p_y + 0.23}]
    preamp::rect metal1 [expr {$xc(7) - 0.125}] $out_n_y [expr {$channel_n + 0.115}] [expr {$out_n_y + 0.23}]

    # ---- Load switches ----
    # XSOUTN and XSOUTP mirrored about the axis between N2 and N3, so the
    # fast-mode short matches between the P and N loads
    set switch_island [expr {0.62 + 2 * $lsw + 0.33}]
    set left_n [expr {$axis - 0.3 - $switch_island}]
    set left_p [expr {$axis + 0.3}]
    set pmos_bottom [expr {$res_top + 1.2}]
    set pmos_top [expr {$pmos_bottom + $ws}]
    set tn [preamp::island p $left_n $pmos_bottom $lsw $ws 2]
    set tp [preamp::island p $left_p $pmos_bottom $lsw $ws 2]
    set drain_bus [expr {$res_top + 0.7}]
    # Join each switch's drains and take them to OUTN_3 and OUTP_3
    foreach t [concat [lindex $tn 0] [lindex $tn 2] [lindex $tp 0] [lindex $tp 2]] {
        preamp::rect metal1 [expr {$t - 0.115}] $drain_bus [expr {$t + 0.115}] $pmos_bottom
    }
    preamp::rect metal1 [expr {[lindex $tn 0] - 0.115}] $drain_bus [expr {$riser + 0.145}] [expr {$drain_bus + 0.23}]
    preamp::rect metal1 [expr {[lindex $tp 0] - 0.115}] $drain_bus [expr {[lindex $tp 2] + 0.115}] [expr {$drain_bus + 0.23}]
    preamp::rect li [expr {$riser - 0.085}] [expr {$res_top - 0.5}] [expr {$riser + 0.085}] [expr {$drain_bus + 0.2}]
    preamp::rect viali [expr {$riser - 0.085}] [expr {$drain_bus + 0.03}] [expr {$riser + 0.085}] [expr {$drain_bus + 0.2}]
    preamp::rect metal1 [expr {[lindex $tp 0] - 0.115}] [expr {$res_top + 0.2}] [expr {[lindex $tp 0] + 0.115}] $drain_bus
    # Join the gates over each switch and contact them on the outer side
    set bar_y [expr {$pmos_top + 0.16}]
    preamp::rect poly [expr {[lindex $tn 0] - 0.165}] $bar_y [expr {[lindex $tn 1] + 0.165 + $lsw}] [expr {$bar_y + 0.33}]
    preamp::rect poly [expr {[lindex $tp 1] - 0.165 - $lsw}] $bar_y [expr {[lindex $tp 2] + 0.165}] [expr {$bar_y + 0.33}]
    foreach t [list [lindex $tn 1] [lindex $tp 1]] {
        foreach side {-1 1} {
            set g [expr {$t + $side * (0.165 + $lsw / 2.0)}]
            preamp::rect poly [expr {$g - $lsw / 2.0}] $pmos_top [expr {$g + $lsw / 2.0}] [expr {$bar_y + 0.33}]
        }
    }
    preamp::gate_contact [lindex $tn 0] [expr {$bar_y + 0.08}] 1
    preamp::gate_contact [lindex $tp 2] [expr {$bar_y + 0.08}] 1
    set fast_n_y [expr {$bar_y + 0.02}]
    preamp::rect metal1 [expr {[lindex $tn 0] - 0.145}] $fast_n_y [expr {[lindex $tp 2] + 0.145}] [expr {$fast_n_y + 0.29}]
    # Take FAST_N up on a met2 line
    preamp::rect metal1 [expr {$axis - 0.16}] [expr {$fast_n_y - 0.05}] [expr {$axis + 0.16}] [expr {$fast_n_y + 0.34}]
    preamp::rect via1 [expr {$axis - 0.13}] [expr {$fast_n_y + 0.015}] [expr {$axis + 0.13}] [expr {$fast_n_y + 0.275}]

    # VDD rail with the n-well tap over the switches
    set vdd_y [expr {$pmos_top + 0.7}]
    preamp::rect metal1 0 $vdd_y [expr {$xc(9) + 0.125}] [expr {$vdd_y + 0.48}]
    set tap_left [expr {$left_n - 0.05}]
    set tap_right [expr {$left_p + $switch_island + 0.05}]
    preamp::rect nsubdiff $tap_left [expr {$vdd_y + 0.05}] $tap_right [expr {$vdd_y + 0.43}]
    preamp::rect li [expr {$tap_left + 0.04}] [expr {$vdd_y + 0.155}] [expr {$tap_right - 0.04}] [expr {$vdd_y + 0.325}]
    preamp::rect nsubdiffcont [expr {$tap_left + 0.12}] [expr {$vdd_y + 0.155}] [expr {$tap_right - 0.12}] [expr {$vdd_y + 0.325}]
    preamp::rect viali [expr {$tap_left + 0.12}] [expr {$vdd_y + 0.155}] [expr {$tap_right - 0.12}] [expr {$vdd_y + 0.325}]
    preamp::rect nwell [expr {$tap_left - 0.2}] [expr {$pmos_bottom - 0.18}] [expr {$tap_right + 0.2}] [expr {$vdd_y + 0.61}]
    # Tie the sources up to the tap
    foreach t [list [lindex $tn 1] [lindex $tp 1]] {
        preamp::rect li [expr {$t - 0.085}] $pmos_top [expr {$t + 0.085}] [expr {$vdd_y + 0.325}]
    }
    # Take VDD down over c0 to the bottom ends, and tie c9 to VDD
    preamp::rect metal1 [expr {$xc(0) - 0.125}] $pad_low [expr {$xc(0) + 0.125}] $vdd_y
    preamp::rect metal1 [expr {$xc(9) - 0.125}] [expr {$pad_high - 0.5}] [expr {$xc(9) + 0.125}] $vdd_y

    # ---- VSS rail with the substrate tap ----
    set vss_y [expr {$vdd_y + 0.75}]
    preamp::rect metal1 0 $vss_y [expr {$tail_right + 0.1}] [expr {$vss_y + 0.48}]
    preamp::rect psubdiff 0.25 [expr {$vss_y + 0.1}] [expr {$tail_right + 0.05}] [expr {$vss_y + 0.38}]
    preamp::rect li 0.29 [expr {$vss_y + 0.155}] [expr {$tail_right + 0.01}] [expr {$vss_y + 0.325}]
    preamp::rect psubdiffcont 0.37 [expr {$vss_y + 0.155}] [expr {$tail_right - 0.07}] [expr {$vss_y + 0.325}]
    preamp::rect viali 0.37 [expr {$vss_y + 0.155}] [expr {$tail_right - 0.07}] [expr {$vss_y + 0.325}]

    # ---- Tail legs ----
    # Legs 0 to 3 in columns 1 to 4, dummies in columns 0 and 5. All legs
    # are the same cell translated, so the four currents match.
    set source_y [expr {$vss_y + 0.8}]
    set switch_y [expr {$source_y + $wt + 0.8}]
    set switch_top [expr {$switch_y + $wl}]
    set on_y [expr {$switch_top + 0.15}]
    set fast_y [expr {$switch_top + 0.58}]
    set tail_y [expr {$switch_top + 1.01}]
    set vbn_y [expr {$source_y + $wt + 0.15}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$tail_x0 + $k * $column_pitch}]
        set ts [preamp::island n $x $source_y $lt $wt 1]
        set tw [preamp::island n $x $switch_y $ll $wl 1]
        set leg [lindex $ts 0]
        set source_gate [expr {$x + 0.31 + $lt / 2.0}]
        set tail_tap [lindex $tw 1]
        set dummy [expr {$k == 0 || $k == 5}]
        # Source gate contact above the source, switch gate contact above LEG
        preamp::rect poly [expr {$x + 0.31}] [expr {$source_y + $wt}] [expr {$x + 0.31 + $lt}] [expr {$source_y + $wt + 0.46}]
        preamp::gate_contact $source_gate [expr {$source_y + $wt + 0.21}] [expr {!$dummy}]
        preamp::rect poly [expr {$leg - 0.165}] [expr {$switch_top + 0.13}] [expr {$x + 0.31 + $ll}] [expr {$switch_top + 0.46}]
        preamp::gate_contact $leg [expr {$switch_top + 0.21}] [expr {!$dummy}]
        # LEG from the switch down to the source, VSS down to the rail
        preamp::rect li [expr {$leg - 0.085}] [expr {$source_y + $wt}] [expr {$leg + 0.085}] $switch_y
        set ground [lindex $ts 1]
        preamp::rect li [expr {$ground - 0.085}] [expr {$vss_y + 0.155}] [expr {$ground + 0.085}] $source_y
        preamp::rect metal1 [expr {$ground - 0.115}] [expr {$vss_y + 0.4}] [expr {$ground + 0.115}] $source_y
        if {$dummy} {
            # Tie the dummy's gates and ends to VSS on li1
            preamp::rect li [expr {$leg - 0.085}] [expr {$source_y + $wt + 0.21}] [expr {$ground + 0.085}] [expr {$source_y + $wt + 0.38}]
            preamp::rect li [expr {$ground - 0.085}] [expr {$source_y + $wt}] [expr {$ground + 0.085}] [expr {$source_y + $wt + 0.38}]
            preamp::rect li [expr {$leg - 0.085}] $switch_top [expr {$leg + 0.085}] [expr {$switch_top + 0.3}]
            preamp::rect li [expr {$leg - 0.165}] [expr {$switch_top + 0.21}] [expr {$tail_tap + 0.085}] [expr {$switch_top + 0.38}]
            set dummy_tap($k) $tail_tap
        } else {
            # TAIL up to the tail bus
            preamp::rect li [expr {$tail_tap - 0.085}] $switch_top [expr {$tail_tap + 0.085}] [expr {$tail_y + 0.25}]
            preamp::rect viali [expr {$tail_tap - 0.085}] [expr {$tail_y + 0.06}] [expr {$tail_tap + 0.085}] [expr {$tail_y + 0.23}]
            set leg_tap([expr {$k - 1}]) $tail_tap
            set leg_gate([expr {$k - 1}]) $leg
            set source_gates([expr {$k - 1}]) $source_gate
        }
    }
    # Gate lines to the left edge: TAIL_ON for leg 0, FAST for legs 1 to 3, VBN for all sources
    preamp::rect metal1 0 $on_y [expr {$leg_gate(0) + 0.145}] [expr {$on_y + 0.29}]
    preamp::rect metal1 0 $fast_y [expr {$leg_gate(3) + 0.145}] [expr {$fast_y + 0.29}]
    foreach k {1 2 3} {
        preamp::rect metal1 [expr {$leg_gate($k) - 0.115}] $on_y [expr {$leg_gate($k) + 0.115}] [expr {$fast_y + 0.29}]
    }
    preamp::rect metal1 0 $vbn_y [expr {$source_gates(3) + 0.145}] [expr {$vbn_y + 0.29}]
    preamp::rect metal1 [expr {$leg_tap(0) - 0.145}] $tail_y [expr {$leg_tap(3) + 0.145}] [expr {$tail_y + 0.29}]

    # ---- Input pair ----
    # ABBA: fingers INP INN INN INP around drains OUTN OUTP OUTN, with a
    # dummy island at each end, so both halves share one centroid.
    set centre [expr {$tail_x0 + 2.5 * $column_pitch + $source_width / 2.0}]
    set pair_width [expr {0.62 + 4 * $lp + 3 * 0.33}]
    set pair_left [expr {$centre - $pair_width / 2.0}]
    set dummy_width [expr {0.62 + $lp}]
    set out_n_low [expr {$switch_top + 1.44}]
    set out_p_low [expr {$switch_top + 1.84}]
    set pair_y [expr {$out_p_low + 0.23 + 1.17}]
    set pair_top [expr {$pair_y + $wp}]
    set route_y [expr {$switch_top + 1.45}]
    set t [preamp::island n $pair_left $pair_y $lp $wp 4]
    set left_dummy [preamp::island n [expr {$pair_left - 0.27 - $dummy_width}] $pair_y $lp $wp 1 0]
    set right_dummy [preamp::island n [expr {$pair_left + $pair_width + 0.27}] $pair_y $lp $wp 1 0]
    # Drains and sources under the pair: TAIL and OUTN on li1 buses
    set tail_bus [expr {$pair_y - 0.48}]
    set out_bus [expr {$pair_y - 0.92}]
    foreach i {1 3} {
        preamp::rect li [expr {[lindex $t $i] - 0.085}] $tail_bus [expr {[lindex $t $i] + 0.085}] $pair_y
    }
    preamp::rect li [expr {[lindex $t 1] - 0.085}] $tail_bus [expr {[lindex $t 3] + 0.085}] [expr {$tail_bus + 0.25}]
    preamp::rect li [expr {[lindex $t 0] - 0.085}] $out_bus [expr {[lindex $t 0] + 0.085}] $pair_y
    preamp::rect li [expr {[lindex $t 4] - 0.085}] $out_n_low [expr {[lindex $t 4] + 0.085}] $pair_y
    preamp::rect li [expr {[lindex $t 0] - 0.085}] $out_bus [expr {[lindex $t 4] + 0.085}] [expr {$out_bus + 0.25}]
    # TAIL down to the tail bus, OUTP and OUTN across to the channel
    preamp::rect metal1 [expr {[lindex $t 1] - 0.115}] $tail_y [expr {[lindex $t 1] + 0.115}] $pair_y
    preamp::rect metal1 [expr {[lindex $t 2] - 0.115}] $out_p_low [expr {[lindex $t 2] + 0.115}] $pair_y
    preamp::rect metal1 [expr {[lindex $t 2] - 0.115}] $out_p_low [expr {$channel_p + 0.115}] [expr {$out_p_low + 0.23}]
    preamp::mcon [lindex $t 4] [expr {$out_n_low + 0.03}]
    preamp::rect metal1 [expr {[lindex $t 4] - 0.145}] $out_n_low [expr {$channel_n + 0.115}] [expr {$out_n_low + 0.23}]
    preamp::rect metal1 [expr {$channel_p - 0.115}] $out_p_y [expr {$channel_p + 0.115}] [expr {$out_p_low + 0.23}]
    preamp::rect metal1 [expr {$channel_n - 0.115}] $out_n_y [expr {$channel_n + 0.115}] [expr {$out_n_low + 0.23}]
    # Gates: INN fingers joined by a poly bar, INP fingers on a met1 bus
    set pad_y [expr {$pair_top + 0.13}]
    set gates {}
    for {set i 0} {$i < 4} {incr i} {
        set g [expr {$pair_left + 0.31 + $i * ($lp + 0.33)}]
        lappend gates [expr {$g + $lp / 2.0}]
        preamp::rect poly $g $pair_top [expr {$g + $lp}] [expr {$pad_y + 0.33}]
    }
    preamp::rect poly [expr {[lindex $gates 1] - $lp / 2.0}] $pad_y [expr {[lindex $gates 2] + $lp / 2.0}] [expr {$pad_y + 0.33}]
    preamp::gate_contact [lindex $gates 0] [expr {$pad_y + 0.08}] 1
    preamp::gate_contact [lindex $gates 3] [expr {$pad_y + 0.08}] 1
    preamp::gate_contact [lindex $t 2] [expr {$pad_y + 0.08}] 0
    set inp_y [expr {$pad_y + 0.02}]
    set inn_y [expr {$pad_y + 0.45}]
    set top [expr {$inn_y + 0.29 + 0.4}]
    preamp::rect metal1 [expr {[lindex $gates 0] - 0.145}] $inp_y [expr {[lindex $gates 3] + 0.145}] [expr {$inp_y + 0.29}]
    preamp::rect li [expr {[lindex $t 2] - 0.085}] [expr {$pad_y + 0.08}] [expr {[lindex $t 2] + 0.085}] [expr {$inn_y + 0.31}]
    preamp::rect viali [expr {[lindex $t 2] - 0.085}] [expr {$inn_y + 0.06}] [expr {[lindex $t 2] + 0.085}] [expr {$inn_y + 0.23}]
    preamp::rect metal1 [expr {[lindex $t 2] - 0.145}] $inn_y [expr {[lindex $gates 3] + 0.115}] [expr {$inn_y + 0.29}]
    # Dummies: gate and both ends tied on li1, then down to the tail dummies
    foreach d [list $left_dummy $right_dummy] {
        set gx [expr {([lindex $d 0] + [lindex $d 1]) / 2.0}]
        preamp::rect poly [expr {$gx - $lp / 2.0}] $pair_top [expr {$gx + $lp / 2.0}] [expr {$pad_y + 0.33}]
        preamp::gate_contact $gx [expr {$pad_y + 0.08}] 0
        preamp::rect li [expr {[lindex $d 0] - 0.085}] [expr {$pair_top - 0.1}] [expr {[lindex $d 1] + 0.085}] [expr {$pad_y + 0.25}]
    }
    set x_left [lindex $left_dummy 0]
    preamp::rect li [expr {$x_left - 0.085}] $route_y [expr {$x_left + 0.085}] $pair_y
    preamp::rect li [expr {$dummy_tap(0) - 0.085}] $route_y [expr {$x_left + 0.085}] [expr {$route_y + 0.17}]
    preamp::rect li [expr {$dummy_tap(0) - 0.085}] $switch_top [expr {$dummy_tap(0) + 0.085}] [expr {$route_y + 0.17}]
    set x_right [lindex $right_dummy 1]
    preamp::rect li [expr {$x_right - 0.085}] $route_y [expr {$x_right + 0.085}] $pair_y
    preamp::rect li [expr {min($x_right, $dummy_tap(5)) - 0.085}] $route_y [expr {max($x_right, $dummy_tap(5)) + 0.085}] [expr {$route_y + 0.17}]
    preamp::rect li [expr {$dummy_tap(5) - 0.085}] $switch_top [expr {$dummy_tap(5) + 0.085}] [expr {$route_y + 0.17}]

    # FAST_N met2 line from the switch gates to the top edge
    preamp::rect metal2 [expr {$axis - 0.16}] [expr {$fast_n_y - 0.05}] [expr {$axis + 0.16}] $top

    # ---- Ports ----
    set inp_x [lindex $gates 0]
    set inn_x [lindex $gates 3]
    preamp::rect metal1 [expr {$inp_x - 0.115}] $inp_y [expr {$inp_x + 0.115}] $top
    preamp::rect metal1 [expr {$inn_x - 0.115}] $inn_y [expr {$inn_x + 0.115}] $top
    set ports [dict create]
    foreach {name layer x1 y1 x2 y2} [list \
        INP metal1 [expr {$inp_x - 0.115}] [expr {$top - 0.3}] [expr {$inp_x + 0.115}] $top \
        INN metal1 [expr {$inn_x - 0.115}] [expr {$top - 0.3}] [expr {$inn_x + 0.115}] $top \
        OUTP metal1 [expr {$xc(8) - 0.125}] 0 [expr {$xc(8) + 0.125}] 0.3 \
        OUTN metal1 [expr {$xc(7) - 0.125}] 0 [expr {$xc(7) + 0.125}] 0.3 \
        VBN metal1 0 $vbn_y 0.3 [expr {$vbn_y + 0.29}] \
        TAIL_ON metal1 0 $on_y 0.3 [expr {$on_y + 0.29}] \
        FAST metal1 0 $fast_y 0.3 [expr {$fast_y + 0.29}] \
        FAST_N metal2 [expr {$axis - 0.16}] [expr {$top - 0.3}] [expr {$axis + 0.16}] $top \
        VDD metal1 0 $vdd_y 0.3 [expr {$vdd_y + 0.48}] \
        VSS metal1 0 $vss_y 0.3 [expr {$vss_y + 0.48}]] {
        preamp::pin $name $layer $x1 $y1 $x2 $y2
        dict set ports $name [list $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return [list size [list $width $top] ports $ports]
}
